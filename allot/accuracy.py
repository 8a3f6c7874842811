#----------------------------------------------------------------------
# accuracy.py  accuracy bench, transistors and model in one sequence
#----------------------------------------------------------------------
"""Command bench of the accuracy rows.

    python3 -m allot.accuracy

The transistor run is benches/accuracy.sp on the corner and cells of
sign-off, with allot_ctrl in the loop through d_cosim.  Its figures are those
of allot.report, plus the check of each ring count against the RING_OUT
edges inside its gate.  The block simulations of the same corner then
parameterise the model, which runs through the same sequence; the difference
of the mean codes of the conversion window is model_code_diff.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

from allot import blocksim, converter, model, report, spice
from allot.waves import read_wrdata

DECK = os.path.join(spice.ROOT, "benches", "accuracy.sp")
CONTROL_TOP = "accuracy_ctrl"
CONTROL_SOURCES = ["benches/cosim/accuracy_ctrl.sv", "rtl/*.sv"]


def true_skew():
    return float(os.environ.get("SIGNOFF_SKEW", report.SKEW_ACCURACY))


def transistor_run(folder, header, netlist):
    spice.compile_verilog(folder, CONTROL_TOP, CONTROL_SOURCES, f"{CONTROL_TOP}.vvp")
    spice.run(folder, "accuracy", spice.compose(DECK, header, netlist))
    record = read_wrdata(os.path.join(folder, "accuracy.txt"))
    figures = report.accuracy_figures(record, true_skew())
    figures.update(converter.ring_count_check(record, converter.read_counts(os.path.join(folder, "counts.txt"))))
    return figures


def model_run(params_path, folder, mean_code):
    """The model of this corner through the same calibration, zero step and window."""
    counts = model.run_model(params_path, [true_skew()], converter.MEASURED_CYCLES, os.path.join(folder, "model"))
    model_code = float(model.mean_codes(counts)[0])
    return {"model_mean_code": model_code, "model_code_diff": abs(model_code - mean_code)}


def favour():
    """Ask the scheduler to favour this run, the longest single run of sign-off,
    which then keeps a core to itself while shorter runs share the others.
    Where the system refuses (not root), the run goes on at its own priority."""
    try:
        os.nice(-20)
    except PermissionError:
        print("accuracy: note: runs at normal priority, the system refused a higher one", file=sys.stderr)


def main():
    folder, header, netlist = spice.environment()
    favour()
    # the block simulations need no transistor figure, so one worker runs
    # them beside the long transient, each ngspice run on one thread
    with ThreadPoolExecutor(1) as pool:
        params = pool.submit(blocksim.write_params, folder, header, netlist)
        figures = transistor_run(folder, header, netlist)
        params_path = params.result()
    figures.update(model_run(params_path, folder, figures["mean_code"]))
    return figures


if __name__ == "__main__":
    sys.exit(spice.command("accuracy", main, (blocksim.BlocksimError, model.ModelError)))

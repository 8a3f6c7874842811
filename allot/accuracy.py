#----------------------------------------------------------------------
# accuracy.py  accuracy bench, transistors and model
#----------------------------------------------------------------------
"""Command bench of the accuracy rows.

    python3 -m allot.accuracy

The transistor runs are separate transients of allot_core on the corner and
cells of sign-off, side by side, each one ngspice thread in its own folder:
the eight calibration rings (benches/accuracy/ring.sp, clocks running), and
the zero step and the conversion, each from the release of CAL
(benches/accuracy/window.sp).  The controls are PWL sources on the edges
that the sequencer gives them.  tau_k comes from the ring periods, the
calibrated skew from the codes of both windows.  The block simulations of
the same corner then parameterise the model, which runs through the same
sequence; the difference of the mean codes of the conversion window is
model_code_diff.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

from allot import blocksim, converter, model, report, spice
from allot.waves import read_wrdata

RING_DECK = os.path.join(spice.ROOT, "benches", "accuracy", "ring.sp")
WINDOW_DECK = os.path.join(spice.ROOT, "benches", "accuracy", "window.sp")
RINGS = range(8)


def true_skew():
    return float(os.environ.get("SIGNOFF_SKEW", report.SKEW_ACCURACY))


def ring_settings(k, clocks=1, fine=0, window=converter.RING_WINDOW):
    """Deck parameters of ring k (cell k alone inserted, none for k = 0)."""
    return {**({f"sel{k}": 1} if k else {}), "clocks": clocks, "fine": fine, "window": window}


def simulate(folder, name, deck, header, netlist, settings):
    """One transient in its own folder, with settings as .param lines; returns its record."""
    here = os.path.join(folder, name)
    os.makedirs(here, exist_ok=True)
    extra = [f".param {key} = {value}" for key, value in settings.items()]
    spice.run(here, name, spice.compose(deck, header, netlist, extra))
    record = os.path.splitext(os.path.basename(deck))[0] + ".txt"
    return read_wrdata(os.path.join(here, record))


def ring_periods(pool, folder, header, netlist, clocks=1, prefix="ring", fine=0, window=converter.RING_WINDOW):
    """Futures of P_0 .. P_7 (s), each ring in its own transient, measured over window (s)."""
    def period(k):
        record = simulate(folder, f"{prefix}{k}", RING_DECK, header, netlist, ring_settings(k, clocks, fine, window))
        return converter.ring_period(record, window=window)
    return [pool.submit(period, k) for k in RINGS]


def window_runs(pool, folder, header, netlist, skew):
    """Futures of the zero-step and conversion records."""
    return [pool.submit(simulate, folder, name, WINDOW_DECK, header, netlist, {"zero": zero, "skew": skew})
            for name, zero in (("zero", 1), ("conversion", 0))]


def model_run(params_path, folder, skew, mean_code):
    """The model of this corner through the same calibration, zero step and window."""
    counts = model.run_model(params_path, [skew], converter.MEASURED_CYCLES, os.path.join(folder, "model"))
    model_code = float(model.mean_codes(counts)[0])
    return {"model_mean_code": model_code, "model_code_diff": abs(model_code - mean_code)}


def main():
    folder, header, netlist = spice.environment()
    skew = true_skew()

    # The windows, the longest transients, start first. The block
    # simulations need no transistor figure, so they run beside them.
    with ThreadPoolExecutor(len(RINGS) + 3) as pool:
        windows = window_runs(pool, folder, header, netlist, skew)
        params = pool.submit(blocksim.write_params, folder, header, netlist)
        rings = ring_periods(pool, folder, header, netlist)
        periods = [ring.result() for ring in rings]
        zero_record, record = (window.result() for window in windows)
        params_path = params.result()

    zero_edges = converter.zero_edges(zero_record)
    edges = converter.release_edges(record)
    figures = report.window_figures(zero_record, zero_edges, record, edges, converter.ring_delays(periods), skew)
    for k, period in enumerate(periods):
        figures[f"ring{k}_ps"] = period * 1e12
    figures.update(model_run(params_path, folder, skew, figures["mean_code"]))
    return figures


if __name__ == "__main__":
    sys.exit(spice.command("accuracy", main, (blocksim.BlocksimError, model.ModelError)))

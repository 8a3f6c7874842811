#----------------------------------------------------------------------
# model_sweep.py  the model at the skews of the transistor sweep
#----------------------------------------------------------------------
"""Command bench that sets the model beside the transistor sweep.

    ALLOT_SKEWS=-300e-12,0,300e-12 python3 -m allot.model_sweep

At the corner that sign-off sets, the block simulations write the model's
parameter file, and the model runs the calibration, the zero step and one
window of 96 cycles at each skew, as the accuracy bench does on
transistors.  Each window is printed and written to model_sweep.csv in
$SIGNOFF_DIR, for the datasheet.
"""

import os
import sys

from allot import blocksim, converter, model, spice


def skews_from(text):
    try:
        skews = [float(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise ValueError(f"ALLOT_SKEWS {text!r} is not a list of numbers") from None
    if not skews:
        raise ValueError("ALLOT_SKEWS names no skew")
    return skews


def main():
    folder, header, netlist = spice.environment()
    skews = skews_from(os.environ.get("ALLOT_SKEWS", ""))
    corner = os.environ.get("SIGNOFF_CORNER", "")

    params_path = blocksim.write_params(folder, header, netlist)
    params = model.read_params(params_path)
    counts = model.run_model(params_path, skews, converter.MEASURED_CYCLES, os.path.join(folder, "model"))
    calibrated = model.calibrated_skews(params, counts)
    codes = model.mean_codes(counts)
    tau = model.unit_delay(params)

    with open(os.path.join(folder, "model_sweep.csv"), "w") as handle:
        handle.write("corner,skew_s,mean_code,calibrated_s,error_tau\n")
        for skew, code, reading in zip(skews, codes, calibrated):
            handle.write(f"{corner},{skew:.6e},{code:.6f},{reading:.6e},{(reading - skew) / tau:.6f}\n")
    figures = {}
    for index, (skew, code, reading) in enumerate(zip(skews, codes, calibrated)):
        figures[f"skew{index}_ps"] = skew * 1e12
        figures[f"mean_code{index}"] = code
        figures[f"error{index}_tau"] = (reading - skew) / tau
    figures["worst_error_tau"] = max(abs(reading - skew) for skew, reading in zip(skews, calibrated)) / tau
    figures["tau_ps"] = tau * 1e12
    return figures


if __name__ == "__main__":
    sys.exit(spice.command("model_sweep", main, (blocksim.BlocksimError, model.ModelError)))

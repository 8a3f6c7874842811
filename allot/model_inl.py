#----------------------------------------------------------------------
# model_inl.py  model_inl bench, block simulations then the model
#----------------------------------------------------------------------
"""Command bench of the calibrated linearity rows.

    python3 -m allot.model_inl

For the corner and mismatch sample that sign-off sets, the block
simulations write the model's parameter file (extracted line steps and ring
periods, reference line, pump, op-amp offset), and the model runs the whole
calibration and 4096 cycles at each of 64 skews across +-0.9 of full scale.
"""

import os
import sys

from allot import blocksim, calibration, model, spice


def ring_match_pct(params):
    """Worst ring-measured step against the line's own step, in percent."""
    worst = 0.0
    for k in range(1, 8):
        ring = (params[f"p{k}"] - params["p0"]) / 2
        line = params[f"u{k}"]
        if not line > 0:
            raise ValueError(f"line step u{k} = {line} is not positive")
        worst = max(worst, abs(ring / line - 1) * 100)
    return worst


def count_error_ps(params, counts):
    """Worst tau_k from the stored counts against tau_k from the ring periods, in ps."""
    delays = calibration.cell_delays(counts.rings, model.GATE_CYCLES * params["period"])
    periods = [(params[f"p{k}"] - params["p0"]) / 2 for k in range(1, 8)]
    return max(abs(delay - period) for delay, period in zip(delays, periods)) * 1e12


def write_curve(path, params, counts):
    """Skew, mean code and calibrated skew of each window, for the datasheet."""
    calibrated = model.calibrated_skews(params, counts)
    codes = model.mean_codes(counts)
    tau = model.unit_delay(params)
    with open(path, "w") as handle:
        handle.write("skew_s,mean_code,calibrated_s,tau_s\n")
        for skew, code, reading in zip(counts.skews, codes, calibrated):
            handle.write(f"{skew:.6e},{code:.6f},{reading:.6e},{tau:.6e}\n")


def main():
    folder, header, netlist = spice.environment()
    params_path = blocksim.write_params(folder, header, netlist)
    params = model.read_params(params_path)

    counts = model.run_model(params_path, model.inl_skews(params), model.INL_WINDOW, os.path.join(folder, "model"))
    figures = model.figures(params, counts)
    figures["ring_match_pct"] = ring_match_pct(params)
    figures["tau_mean_ps"] = model.unit_delay(params) * 1e12
    figures["ring_count_error_ps"] = count_error_ps(params, counts)
    figures["zero_shift_ps"] = (params["zref3"] + params["zref4"] - params["dref3"] - params["dref4"]) / 2 * 1e12
    write_curve(os.path.join(folder, "inl.csv"), params, counts)
    return figures


if __name__ == "__main__":
    sys.exit(spice.command("model_inl", main, (blocksim.BlocksimError, model.ModelError)))

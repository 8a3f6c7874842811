#----------------------------------------------------------------------
# model.py  model_inl figures from the real-number model
#----------------------------------------------------------------------
"""Linearity of the converter from allot_model, run in Icarus under the
control logic (allot_ctrl) through the whole calibration and one window at
each of a list of skews."""

import argparse
import math
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from allot import calibration, spice

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ([ROOT / "model" / "allot_model.sv", ROOT / "model" / "model_run.sv"]
           + sorted((ROOT / "rtl").glob("*.sv")))

CELLS       = calibration.CELLS
GATE_CYCLES = 1024
FULL_SCALE  = 3.5
INL_SKEWS   = 64
INL_SPAN    = 0.9
INL_WINDOW  = 4096

NAMES = (["period"]
         + [f"u{k}" for k in range(1, CELLS + 1)]
         + ["dref3", "dref4", "zref3", "zref4"]
         + [f"p{k}" for k in range(CELLS + 1)]
         + ["ring_start"]
         + ["iup", "idn", "trst", "ios", "cint", "lambda"]
         + [f"th{k}" for k in range(1, CELLS + 1)])


class ModelError(RuntimeError):
    """The model could not be run, or its output could not be read."""


#----------------------------------------------------------------------
# Parameter file
#----------------------------------------------------------------------
def read_params(path):
    """Parameters of a 'name = value' file, every name of NAMES exactly once."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise ModelError(f"{path}: cannot read the parameter file ({err.strerror})") from err

    params = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        try:
            value = float(value)
        except ValueError:
            value = math.nan
        if not equals or not name or " " in name or not math.isfinite(value):
            raise ModelError(f"{path}:{number}: unreadable line '{line}'")
        if name not in NAMES:
            raise ModelError(f"{path}:{number}: unknown parameter {name}")
        if name in params:
            raise ModelError(f"{path}:{number}: {name} given twice")
        params[name] = value

    missing = [name for name in NAMES if name not in params]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    if params["period"] <= 0 or params["cint"] <= 0 or not 0 <= params["lambda"] < 1:
        raise ModelError(f"{path}: period and cint must be positive and lambda in [0, 1)")
    if any(params[f"p{k}"] <= 0 for k in range(CELLS + 1)):
        raise ModelError(f"{path}: every ring period must be positive")
    if not 0 < params["ring_start"] < params["p0"] / 2:
        raise ModelError(f"{path}: ring_start must lie inside the first half period of the bare ring")
    return params


def unit_delay(params):
    """Mean line step of the parameter file (s), the tau of the figures."""
    return float(np.mean([params[f"u{k}"] for k in range(1, CELLS + 1)]))


def threshold_step(params):
    """Mean flash threshold step (V), one V_LSB."""
    return (params[f"th{CELLS}"] - params["th1"]) / (CELLS - 1)


def inl_skews(params, count=INL_SKEWS, span=INL_SPAN):
    """Skews (s) evenly across +-span of full scale."""
    edge = span * FULL_SCALE * unit_delay(params)
    return np.linspace(-edge, edge, count)


#----------------------------------------------------------------------
# Simulation
#----------------------------------------------------------------------
@dataclass
class Counts:
    rings:         list
    zero_cycles:   int
    zero_inserted: list
    zero_peak:     float
    skews:         np.ndarray
    cycles:        int
    inserted:      np.ndarray
    peaks:         np.ndarray


def tool(name):
    found = shutil.which(name)
    if found is None:
        raise ModelError(f"{name} is not on the PATH")
    return found


def compile_model(folder):
    """Builds the harness and the model into FOLDER/model_run.vvp."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "model_run.vvp"
    command = [tool("iverilog"), "-g2012", "-s", "model_run", "-o", str(image)] + [str(source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def run_model(params_path, skews, window, folder, image=None):
    """Calibration, zero step and one window of WINDOW cycles at each skew."""
    folder = Path(folder)
    if image is None:
        image = compile_model(folder)
    skew_path = folder / "model_skews.txt"
    count_path = folder / "model_counts.txt"
    skew_path.write_text("".join(f"{float(skew):.17g}\n" for skew in skews))
    count_path.unlink(missing_ok=True)

    command = [tool("vvp"), "-N", str(image), f"+params={Path(params_path).resolve()}",
               f"+skews={skew_path}", f"+counts={count_path}", f"+window={window}"]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / "model_run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelError(f"vvp failed (exit {result.returncode}):\n{result.stdout}{result.stderr}")
    return read_counts(count_path, skews, window)


def integers(fields, count, where):
    if len(fields) != count:
        raise ModelError(f"{where}: need {count} counts, got {len(fields)}")
    try:
        return [int(field) for field in fields]
    except ValueError as err:
        raise ModelError(f"{where}: {err}") from err


def read_counts(path, skews, window):
    """Counts written by model_run, checked against the skews and window asked for."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as err:
        raise ModelError(f"{path}: cannot read the counts ({err.strerror})") from err

    rings = zero = None
    windows = []
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        fields = line.split()
        kind = fields[0] if fields else ""
        try:
            if kind == "ring" and rings is None:
                rings = integers(fields[1:], CELLS + 1, where)
            elif kind == "zero" and zero is None:
                zero = (integers(fields[1:-1], CELLS + 1, where), float(fields[-1]))
            elif kind == "window":
                windows.append((float(fields[1]), integers(fields[2:-1], CELLS + 1, where), float(fields[-1])))
            else:
                raise ModelError(f"{where}: unexpected line '{line}'")
        except (IndexError, ValueError) as err:
            raise ModelError(f"{where}: unreadable line '{line}'") from err

    if rings is None or zero is None:
        raise ModelError(f"{path}: ring or zero-step counts missing")
    if len(windows) != len(skews):
        raise ModelError(f"{path}: {len(windows)} windows for {len(skews)} skews")
    for (echo, counts, _), skew in zip(windows, skews):
        if not math.isclose(echo, skew, rel_tol=1e-5, abs_tol=1e-18):
            raise ModelError(f"{path}: window at {echo} s where {skew} s was asked for")
        if counts[0] != window:
            raise ModelError(f"{path}: window of {counts[0]} cycles where {window} were asked for")

    return Counts(rings=rings,
                  zero_cycles=zero[0][0],
                  zero_inserted=zero[0][1:],
                  zero_peak=zero[1],
                  skews=np.asarray(skews, dtype=float),
                  cycles=window,
                  inserted=np.array([counts[1:] for _, counts, _ in windows]),
                  peaks=np.array([peak for _, _, peak in windows]))


#----------------------------------------------------------------------
# Figures
#----------------------------------------------------------------------
def line_residuals(x, y):
    """Residuals of y about its least-squares line in x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or len(x) < 3:
        raise ValueError("need two equal series of at least three points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("series hold a value that is not finite")
    slope, intercept = np.polyfit(x, y, 1)
    return y - (slope * x + intercept)


def worst(values):
    """The entry of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values")
    return float(values[np.argmax(np.abs(values))])


def calibrated_skews(params, counts):
    """Skew (s) of each window from the ring counts and the zero step."""
    delays = calibration.cell_delays(counts.rings, GATE_CYCLES * params["period"])
    return np.array([calibration.zeroed_skew(list(inserted), counts.cycles, counts.zero_inserted,
                                             counts.zero_cycles, delays)
                     for inserted in counts.inserted])


def mean_codes(counts):
    return counts.inserted.sum(axis=1) / counts.cycles


def figures(params, counts):
    tau = unit_delay(params)
    calibrated = calibrated_skews(params, counts)
    return {
        "inl_cal_tau": abs(worst(line_residuals(counts.skews, calibrated))) / tau,
        "inl_raw_tau": abs(worst(line_residuals(counts.skews, mean_codes(counts)))),
        "cal_error_tau": abs(worst(calibrated - counts.skews)) / tau,
        "integrator_peak_lsb": max(counts.zero_peak, float(counts.peaks.max())) / threshold_step(params),
    }


#----------------------------------------------------------------------
# Command
#----------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m allot.model", description="model_inl figures of one parameter file")
    parser.add_argument("params", help="parameter file of the corner and sample")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR, else build/model)")
    parser.add_argument("--window", type=int, default=INL_WINDOW, help="cycles counted at each skew")
    args = parser.parse_args(argv)

    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model")
    def run():
        params = read_params(args.params)
        return figures(params, run_model(args.params, inl_skews(params), args.window, folder))

    return spice.command("model", run, (ModelError,))


if __name__ == "__main__":
    sys.exit(main())

#----------------------------------------------------------------------
# plots.py  datasheet curves from the runs' own output
#----------------------------------------------------------------------
"""Datasheet plots.

    python3 -m allot.plots transfer  OUT.png SWEEP_FOLDER... [--model CSV...]
    python3 -m allot.plots inl       OUT.png INL_CSV...
    python3 -m allot.plots loop_gain OUT.png LOOP_GAIN_TXT...

transfer reads the figures that the accuracy bench printed in each run
folder below the given folders (post.log or command.log), with corner and
skew from the run folder's name, and model points from the CSV files that
allot.model_sweep writes.  inl reads the inl.csv of each model_inl sample,
and loop_gain the loop_gain.txt that integrator_ac writes at a corner.
"""

import csv
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNER_COLORS = {"typ": "tab:blue", "slow_cold": "tab:orange", "slow_hot": "tab:red", "fast_cold": "tab:green"}
RUN_NAME = re.compile(r"^(typ|slow_cold|slow_hot|fast_cold)(?:_skew_(\S+))?$")
FIGURE_LINE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


def printed_figures(path):
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE_LINE.match(line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def sweep_points(runs):
    """(corner, skew, figures) of each accuracy run folder."""
    points = []
    for run in runs:
        run = os.path.normpath(run)
        match = RUN_NAME.match(os.path.basename(run))
        if not match:
            raise ValueError(f"{run} is not named CORNER or CORNER_skew_SKEW")
        logs = [os.path.join(run, name) for name in ("command.log", "post.log")]
        logs = [log for log in logs if os.path.isfile(log)]
        if not logs:
            raise ValueError(f"{run} holds no figures")
        figures = printed_figures(logs[0])
        for name in ("mean_code", "skew_ps"):
            if name not in figures:
                raise ValueError(f"{logs[0]} has no {name}")
        skew = float(match.group(2)) if match.group(2) else 200e-12
        taus = [figures[f"tau{k}_ps"] for k in range(1, 8) if f"tau{k}_ps" in figures]
        if len(taus) != 7:
            raise ValueError(f"{logs[0]} lacks ring-measured tau")
        figures["tau_ps"] = float(np.mean(taus))
        points.append((match.group(1), skew, figures))
    if not points:
        raise ValueError("no accuracy runs given")
    return points


def csv_rows(path, columns):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} holds no rows")
    missing = [name for name in columns if name not in rows[0]]
    if missing:
        raise ValueError(f"{path} lacks the columns {missing}")
    return rows


def read_csv(path, columns):
    rows = csv_rows(path, columns)
    return {name: np.array([float(row[name]) for row in rows]) for name in columns}


def model_rows(path):
    rows = csv_rows(path, ["corner", "skew_s", "mean_code", "error_tau"])
    for row in rows:
        if row["corner"] not in CORNER_COLORS:
            raise ValueError(f"{path}: unknown corner {row['corner']!r}")
    return rows


def transfer(out, folders, models=()):
    points = sweep_points(folders)
    figure, (left, right) = plt.subplots(1, 2, figsize=(10, 4))
    for corner, color in CORNER_COLORS.items():
        chosen = sorted((skew, figures) for name, skew, figures in points if name == corner)
        if not chosen:
            continue
        skews = np.array([skew for skew, _ in chosen]) * 1e12
        codes = np.array([figures["mean_code"] for _, figures in chosen])
        errors = np.array([(figures["skew_ps"] - skew * 1e12) / figures["tau_ps"] for skew, figures in chosen])
        left.plot(skews, codes, "o", color=color, label=f"{corner}, transistors")
        right.plot(skews, errors, "o", color=color, label=f"{corner}, transistors")
    for path in models:
        rows = model_rows(path)
        for corner, color in CORNER_COLORS.items():
            chosen = sorted((float(row["skew_s"]), float(row["mean_code"]), float(row["error_tau"]))
                            for row in rows if row["corner"] == corner)
            if chosen:
                skews, codes, errors = (np.array(values) for values in zip(*chosen))
                left.plot(skews * 1e12, codes, "-", color=color, label=f"{corner}, model")
                right.plot(skews * 1e12, errors, "-", color=color, label=f"{corner}, model")
    for limit in (-0.1, 0.1):
        right.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    left.set_xlabel("skew (ps)")
    left.set_ylabel("mean code over 96 cycles")
    right.set_xlabel("skew (ps)")
    right.set_ylabel("calibrated error (tau)")
    left.grid(True, alpha=0.3)
    right.grid(True, alpha=0.3)
    left.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def inl(out, paths):
    figure, (left, right) = plt.subplots(1, 2, figsize=(10, 4))
    for sample, path in enumerate(paths, start=1):
        data = read_csv(path, ["skew_s", "mean_code", "calibrated_s", "tau_s"])
        skews, tau = data["skew_s"], data["tau_s"][0]
        raw = data["mean_code"] - np.polyval(np.polyfit(skews, data["mean_code"], 1), skews)
        calibrated = data["calibrated_s"] - np.polyval(np.polyfit(skews, data["calibrated_s"], 1), skews)
        left.plot(skews / tau, raw, linewidth=0.8, label=f"sample {sample}")
        right.plot(skews / tau, calibrated / tau, linewidth=0.8)
    for axis, title in ((left, "before calibration"), (right, "after calibration")):
        axis.axhline(0.1, color="grey", linestyle="--", linewidth=0.8)
        axis.axhline(-0.1, color="grey", linestyle="--", linewidth=0.8)
        axis.set_xlabel("skew (tau)")
        axis.set_ylabel("INL (tau)")
        axis.set_title(title)
        axis.grid(True, alpha=0.3)
    left.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def loop_gain(out, paths):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for path in paths:
        corner = os.path.basename(os.path.dirname(path))
        data = np.loadtxt(path, skiprows=1)
        if data.ndim != 2 or data.shape[1] != 5:
            raise ValueError(f"{path} is not a table of frequency, dmdb, dmph, cmdb, cmph")
        magnitude.semilogx(data[:, 0], data[:, 1], label=f"{corner}, differential")
        magnitude.semilogx(data[:, 0], data[:, 3], "--", label=f"{corner}, common mode")
        phase.semilogx(data[:, 0], data[:, 2])
        phase.semilogx(data[:, 0], data[:, 4], "--")
    magnitude.axhline(0, color="grey", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend(fontsize=7)
    magnitude.grid(True, which="both", alpha=0.3)
    phase.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def main(argv):
    if len(argv) < 4 or argv[1] not in ("transfer", "inl", "loop_gain"):
        print(__doc__, file=sys.stderr)
        return 2
    kind, out, inputs = argv[1], argv[2], argv[3:]
    if kind == "transfer":
        models = inputs[inputs.index("--model") + 1:] if "--model" in inputs else []
        folders = inputs[:inputs.index("--model")] if "--model" in inputs else inputs
        transfer(out, folders, models)
    elif kind == "inl":
        inl(out, inputs)
    else:
        loop_gain(out, inputs)
    print(f"{out}: {os.path.getsize(out) // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

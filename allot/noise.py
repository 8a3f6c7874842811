#----------------------------------------------------------------------
# noise.py  noise bench spectra referred to input time
#----------------------------------------------------------------------
"""Device noise of ALLOT referred to its input as time (s rms of skew).

    python3 -m allot.noise [FOLDER]

FOLDER (default $SIGNOFF_DIR) holds what benches/noise.sp wrote: its log
(run.log), the spectra (noise_*.raw) and one rising line edge
(noise_edge.txt).  ngspice has no periodic noise analysis and its devices
are silent in transient, so every figure is an estimate from .noise at held
operating points.  Figures are printed as 'name = value' lines, and any
missing or unreadable input exits non-zero.
"""

import math
import os
import re
import sys

import numpy as np

from allot import spice
from allot.waves import crossings, read_wrdata

PERIOD = 10e-9
CYCLES = 96
CELLS = 7
REFERENCE_CELLS = (3, 4)

# Noise slower than one calibration and conversion (about 100 us) is drift.
# Above 100 GHz the devices' parasitic resistances leave a slowly falling
# floor, far beyond what an edge of 30 ps or more can resolve.
LOW = 10e3
HIGH = 100e9

# upper end of the PFD reset window, as both pump halves are on through it
RESET_PULSE = 300e-12

SLEW_STEP = 20e-3
GAIN_FREQUENCY = 10e6
ROLLOFF = 20


#----------------------------------------------------------------------
# Inputs
#----------------------------------------------------------------------
def read_raw(path):
    """Vectors of an ngspice ascii raw file of real data, by name."""
    with open(path) as handle:
        text = handle.read()
    head, marker, body = text.partition("\nValues:\n")
    if not marker:
        raise ValueError(f"{path}: no 'Values:' section")
    lines = head.split("\n")
    fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count in the header") from None
    if "complex" in fields.get("Flags", ""):
        raise ValueError(f"{path}: complex data, real expected")
    start = lines.index("Variables:") + 1 if "Variables:" in lines else len(lines)
    names = [line.split("\t")[2] for line in lines[start:start + count] if line.count("\t") >= 3]
    if len(names) != count:
        raise ValueError(f"{path}: {len(names)} variable names, header says {count}")

    tokens = body.split()
    if len(tokens) != points * (count + 1):
        raise ValueError(f"{path}: {len(tokens)} values, {points} points of {count} expected")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise ValueError(f"{path}: unparsed value in the data") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise ValueError(f"{path}: point indices out of order")
    return {name: table[:, i + 1] for i, name in enumerate(names)}


def read_log(path, names):
    """Values printed as 'name = value' in a run log, each exactly once."""
    found = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
            if match and match.group(1) in names:
                if match.group(1) in found:
                    raise ValueError(f"{path}: {match.group(1)} printed twice")
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise ValueError(f"{path}: unparsed value in {line.strip()!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path}: no value for {', '.join(missing)}")
    return found


def own_spectrum(vectors, path="spectrum"):
    """Frequency and output noise PSD less the share of upstream devices."""
    for name in ("frequency", "onoise_spectrum"):
        if name not in vectors:
            raise ValueError(f"{path}: no vector {name}")
    freq = vectors["frequency"]
    total = vectors["onoise_spectrum"] ** 2
    upstream = vectors.get("upstream", np.zeros_like(total))

    # Rounding leaves a tiny negative remainder where upstream dominates.
    own = total - upstream
    if np.any(own < -1e-9 * total):
        raise ValueError(f"{path}: upstream noise exceeds the total")
    return freq, np.clip(own, 0.0, None)


#----------------------------------------------------------------------
# Spectra to sampled sequences
#----------------------------------------------------------------------
def check_spectrum(freq, psd, low, high):
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freq.ndim != 1 or freq.shape != psd.shape or len(freq) < 2:
        raise ValueError("frequency and PSD must be equal 1-D arrays of two points or more")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError("frequencies must be positive and rising")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise ValueError("PSD must be finite and not negative")
    # ngspice's last decade point can fall a rounding error short
    if not freq[0] <= low < high <= freq[-1] * (1 + 1e-9):
        raise ValueError(f"band {low:g} to {high:g} Hz lies outside {freq[0]:g} to {freq[-1]:g} Hz")
    return freq, psd


def window_weight(freq, window):
    """|integral of a unit box of the given width|^2 at freq (s^2), or 1 for a sample."""
    if window <= 0:
        return np.ones_like(freq)
    return (np.sin(math.pi * freq * window) / (math.pi * freq)) ** 2


def sequence_variance(freq, psd, period=PERIOD, cycles=1, window=0.0, difference=False, low=LOW,
                      high=HIGH):
    """Variance of the mean of `cycles` samples of a noise taken once a period.

    Each sample is the process at one instant, or its integral over `window`
    seconds, and with `difference` the change from one sample to the next.
    psd is one-sided and is integrated from low to high.  Below half the
    sampling rate the kernel is exact; above it the periodic part is
    replaced by its mean over a period, which holds for spectra that are
    smooth over 1 / period.
    """
    freq, psd = check_spectrum(freq, psd, low, high)
    high = min(high, freq[-1])
    if period <= 0 or cycles < 1 or window < 0 or window >= period:
        raise ValueError("period, cycles or window out of range")
    split = 0.5 / period
    if not low < split < high:
        raise ValueError(f"half the sampling rate {split:g} Hz lies outside the band")

    def spectrum_at(points):
        return np.interp(np.log(points), np.log(freq), psd)

    # up to half the sampling rate
    step = 1.0 / (32 * cycles * period)
    grid = np.union1d(np.geomspace(low, split, 400), np.arange(low, split, step))
    phase = math.pi * grid * period
    if difference:
        periodic = 4 * np.sin(cycles * phase) ** 2 / cycles ** 2
    else:
        periodic = (np.sin(cycles * phase) / (cycles * np.sin(phase))) ** 2
    below = np.trapezoid(spectrum_at(grid) * window_weight(grid, window) * periodic, grid)

    # above it, folded
    upper = np.union1d(freq[(freq > split) & (freq < high)], [split, high])
    if window > 0:
        upper = np.union1d(upper, np.arange(split, high, 1.0 / (16 * window)))
    folded = 2.0 / cycles ** 2 if difference else 1.0 / cycles
    integrand = spectrum_at(upper) * window_weight(upper, window)
    above = folded * np.trapezoid(integrand, upper)

    total = below + above
    if total <= 0 or integrand[-1] * ROLLOFF > integrand.max():
        raise ValueError(f"spectrum has not rolled off by {high:g} Hz")
    return total


def edge_jitter(freq, psd, slew, cycles=1):
    """Rms time error (s) of an edge of the given slew (V/s) through a node
    of this voltage noise, for one edge or the mean of `cycles` edges."""
    if not slew > 0:
        raise ValueError(f"slew {slew!r} V/s is not positive")
    return math.sqrt(sequence_variance(freq, psd, cycles=cycles)) / slew


#----------------------------------------------------------------------
# Line
#----------------------------------------------------------------------
def slew_rate(time, values, level, rising, step=SLEW_STEP):
    """Slope (V/s) of the first edge through level, over level +- step."""
    early = crossings(time, values, level - step if rising else level + step, rising)
    late = crossings(time, values, level + step if rising else level - step, rising)
    if len(early) == 0 or len(late) == 0:
        raise ValueError(f"no {'rising' if rising else 'falling'} edge through {level:.4f} V")
    span = late[0] - early[0]
    if span <= 0:
        raise ValueError(f"edge through {level:.4f} V runs backwards")
    return 2 * step / span


def unit_delay(record, start="v(t0)", inserted="v(t1)", bypassed="v(t2)"):
    """Inserted stage less bypassed stage, from half-supply rising crossings."""
    half = record["v(vdd)"][0] / 2
    times = []
    for name in (start, inserted, bypassed):
        edges = crossings(record.time, record[name], half, rising=True)
        if len(edges) == 0:
            raise ValueError(f"no rising edge on {name}")
        times.append(edges[0])
    tau = (times[1] - times[0]) - (times[2] - times[1])
    if tau <= 0:
        raise ValueError("inserted stage is not slower than a bypassed one")
    return tau


def path_variance(stage, cells, length=CELLS):
    """Variance of a line path with `cells` of its `length` stages inserted."""
    if not 0 <= cells <= length:
        raise ValueError(f"{cells} cells in a line of {length}")
    return (2 * stage["bypass"] + stage["buffer"] + stage["output"]
            + cells * (stage["cell"] + stage["insert"]) + (length - cells) * stage["bypass"])


def worst(values):
    """Largest of a dict of values, with its key."""
    if not values:
        raise ValueError("nothing to choose from")
    key = max(values, key=values.get)
    return key, values[key]


#----------------------------------------------------------------------
# Figures
#----------------------------------------------------------------------
LINE_NODES = {
    # node: (spectrum, probe in the edge record, rising)
    "cell_l1":   ("cell_l1", "v(xt1c.l1)", False),
    "cell_out":  ("cell_out", "v(t1c)", True),
    "insert_m":  ("mux_m", "v(xt1m.m)", True),
    "insert_mb": ("mux_mb", "v(xt1m.mb)", False),
    "insert_y":  ("mux_y", "v(t1)", True),
    "bypass_m":  ("mux_m", "v(xt2m.m)", True),
    "bypass_mb": ("mux_mb", "v(xt2m.mb)", False),
    "bypass_y":  ("mux_y", "v(t2)", True),
    "buf_mid":   ("buf_mid", "v(xtb.mid)", False),
    "buf_out":   ("buf_out", "v(tb)", True),
}

HELD_LEVELS = {
    "cell_l1": "v(xcell.l1)", "cell_out": "v(cout)",
    "mux_m": "v(xmux.m)", "mux_mb": "v(xmux.mb)", "mux_y": "v(mout)",
    "buf_mid": "v(xbuf.mid)", "buf_out": "v(bout)",
}

STAGES = {
    "cell":   ("cell_l1", "cell_out"),
    "insert": ("insert_m", "insert_mb", "insert_y"),
    "bypass": ("bypass_m", "bypass_mb", "bypass_y"),
    "buffer": ("buf_mid", "buf_out"),
    # The line's output buffer has the devices of a mux's restoring pair.
    "output": ("bypass_mb", "bypass_y"),
}

HELD_INPUTS = ["v(cin)", "v(min)", "v(bin)"]

LOG_VALUES = (["op_ok", "icp_ua", "r_rppd_kohm", "r_ideal_kohm", "v(vdd)"]
              + HELD_INPUTS + list(HELD_LEVELS.values()))


def line_figures(folder, log):
    record = read_wrdata(os.path.join(folder, "noise_edge.txt"))
    spectra = {}
    for name in HELD_LEVELS:
        spectra[name] = own_spectrum(read_raw(os.path.join(folder, f"noise_{name}.raw")), name)

    # each node's jitter, per cycle and over the mean
    single, mean, slews = {}, {}, {}
    for node, (spectrum, probe, rising) in LINE_NODES.items():
        slews[node] = slew_rate(record.time, record[probe], log[HELD_LEVELS[spectrum]], rising)
        single[node] = edge_jitter(*spectra[spectrum], slews[node]) ** 2
        mean[node] = edge_jitter(*spectra[spectrum], slews[node], cycles=CYCLES) ** 2

    stage_single = {stage: sum(single[node] for node in nodes) for stage, nodes in STAGES.items()}
    stage_mean = {stage: sum(mean[node] for node in nodes) for stage, nodes in STAGES.items()}

    # worst code of the converting line, worse half of the reference line
    cells, line_a = worst({k: path_variance(stage_single, k) for k in range(CELLS + 1)})
    reference, line_b = worst({k: path_variance(stage_single, k) for k in REFERENCE_CELLS})
    line_mean = path_variance(stage_mean, cells) + path_variance(stage_mean, reference)
    figures = {
        "tau_ps": unit_delay(record) * 1e12,
        "slew_cell_out_v_per_ns": slews["cell_out"] * 1e-9,
        "slew_insert_y_v_per_ns": slews["insert_y"] * 1e-9,
        "jitter_cell_fs": math.sqrt(stage_single["cell"]) * 1e15,
        "jitter_insert_fs": math.sqrt(stage_single["insert"]) * 1e15,
        "jitter_bypass_fs": math.sqrt(stage_single["bypass"]) * 1e15,
        "jitter_buffer_fs": math.sqrt(stage_single["buffer"]) * 1e15,
        "line_cells": cells,
        "line_clka_ps": math.sqrt(line_a) * 1e12,
        "line_clkb_ps": math.sqrt(line_b) * 1e12,
    }
    return figures, line_a + line_b, line_mean


def transimpedance(vectors, frequency):
    """|V out / I in| at frequency from the output and input-referred spectra."""
    gain = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
    return float(np.exp(np.interp(math.log(frequency), np.log(vectors["frequency"]), np.log(gain))))


def loop_gain(vectors, icp):
    """Integrator capacitance and the loop's volts per second of time error."""
    # An ideal integrator falls fourfold over two octaves.
    ratio = transimpedance(vectors, GAIN_FREQUENCY / 2) / transimpedance(vectors, GAIN_FREQUENCY * 2)
    if not 3.6 < ratio < 4.4:
        raise ValueError(f"integrator gain falls {ratio:.2f} times over 5 to 20 MHz, 4 expected")

    # a current between the summing nodes lands on both C_int
    cint = 1 / (math.pi * GAIN_FREQUENCY * transimpedance(vectors, GAIN_FREQUENCY))
    return cint, 2 * icp / cint


def comparator_figures(folder, slope):
    """Comparator noise, referred to input time through the loop's slope.

    Noise at the quantiser enters the code as its change from one strobe
    to the next, so over N cycles it telescopes and falls as 1/N, where
    white noise at the input falls as 1/sqrt(N).
    """
    inputs = {}
    for name in ("cmp7", "cmp4"):
        vectors = read_raw(os.path.join(folder, f"noise_{name}.raw"))
        freq, psd = own_spectrum(vectors, name)
        gain = vectors["onoise_spectrum"][0] / vectors["inoise_spectrum"][0]
        inputs[name] = (freq, psd / gain ** 2)
    name, volts = worst({key: sequence_variance(*spectrum, window=0) for key, spectrum in inputs.items()})
    comparator = sequence_variance(*inputs[name], difference=True) / slope ** 2
    comparator_mean = sequence_variance(*inputs[name], cycles=CYCLES, difference=True) / slope ** 2
    return {"cmp_worst": int(name[-1]), "cmp_in_uv": math.sqrt(volts) * 1e6}, comparator, comparator_mean


def resistor_ratio(vectors, rppd, ideal, frequency=1e6):
    """Noise PSD per ohm of the rppd against an ideal resistor's."""
    log_freq = np.log(vectors["frequency"])
    per_ohm = [np.interp(math.log(frequency), log_freq, vectors[name]) / value
               for name, value in (("rppd", rppd), ("ideal", ideal))]

    # The kit's rppd is a compiled model, whose noise is not a given.
    ratio = per_ohm[0] / per_ohm[1] if per_ohm[1] > 0 else math.nan
    if not 0.8 < ratio < 1.25:
        raise ValueError(f"rppd makes {ratio:.3g} times the noise of an ideal resistor")
    return ratio


def figures(folder):
    log = read_log(os.path.join(folder, "run.log"), LOG_VALUES)
    if log["op_ok"] != 1:
        raise ValueError("operating point has a latch regenerating or the integrator off its rest point")
    for name in HELD_INPUTS + list(HELD_LEVELS.values()):
        if not 0.3 < log[name] / log["v(vdd)"] < 0.7:
            raise ValueError(f"{name} is held at {log[name]:.3f} V, not mid-transition")
    icp = log["icp_ua"] * 1e-6
    if icp <= 0:
        raise ValueError("pump current is not positive")

    resistors = read_raw(os.path.join(folder, "noise_resistor.raw"))
    ratio = resistor_ratio(resistors, log["r_rppd_kohm"], log["r_ideal_kohm"])

    result, line, line_mean = line_figures(folder, log)
    spectra = read_raw(os.path.join(folder, "noise_integrator.raw"))
    cint, slope = loop_gain(spectra, icp)
    flash, comparator, comparator_mean = comparator_figures(folder, slope)
    result.update(flash)
    tau = result["tau_ps"] * 1e-12

    # integrator output over the whole cycle, differenced like the comparator
    freq, psd = own_spectrum(spectra, "integrator")
    integrator = sequence_variance(freq, psd, difference=True) / slope ** 2
    integrator_mean = sequence_variance(freq, psd, cycles=CYCLES, difference=True) / slope ** 2
    paths = sequence_variance(freq, spectra["paths"], difference=True) / slope ** 2

    # pump, both halves through the reset pulse and one through the time error
    pump, pump_mean = 0.0, 0.0
    for name, window in (("pump_both", RESET_PULSE), ("pump_up", tau)):
        freq, psd = own_spectrum(read_raw(os.path.join(folder, f"noise_{name}.raw")), name)
        pump += sequence_variance(freq, psd, window=window) / (2 * icp) ** 2
        pump_mean += sequence_variance(freq, psd, cycles=CYCLES, window=window) / (2 * icp) ** 2

    total = line + comparator + integrator + pump
    total_mean = line_mean + comparator_mean + integrator_mean + pump_mean
    result.update({
        "rppd_noise_ratio": ratio,
        "icp_ua": icp * 1e6,
        "cint_ff": cint * 1e15,
        "slope_mv_per_ps": slope * 1e-9,
        "line_ps": math.sqrt(line) * 1e12,
        "line_mean_ps": math.sqrt(line_mean) * 1e12,
        "cmp_ps": math.sqrt(comparator) * 1e12,
        "cmp_mean_ps": math.sqrt(comparator_mean) * 1e12,
        "int_ps": math.sqrt(integrator) * 1e12,
        "int_mean_ps": math.sqrt(integrator_mean) * 1e12,
        "int_paths_ps": math.sqrt(paths) * 1e12,
        "pump_ps": math.sqrt(pump) * 1e12,
        "pump_mean_ps": math.sqrt(pump_mean) * 1e12,
        "noise_ps": math.sqrt(total) * 1e12,
        "noise_mean_ps": math.sqrt(total_mean) * 1e12,
        "noise_mean_tau_pct": math.sqrt(total_mean) / tau * 100,
    })
    return result


def main(argv):
    if len(argv) > 2:
        print(__doc__, file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", ".")
    return spice.command("noise", lambda: figures(folder), (KeyError,))


if __name__ == "__main__":
    sys.exit(main(sys.argv))

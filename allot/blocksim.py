#----------------------------------------------------------------------
# blocksim.py  block simulations behind the model's parameter file
#----------------------------------------------------------------------
"""Parameters of allot_model from transistor block simulations.

    python3 -m allot.blocksim [--out FILE]
    blocksim.write_params(folder, header, netlist)

Run by a command bench of sign-off, which sets $SIGNOFF_HEADER (models,
corner, seed), $SIGNOFF_NETLIST (the listed cells) and $SIGNOFF_DIR.  The
decks of benches/model are filled with both and run in $SIGNOFF_DIR/blocksim,
and the parameter file (default $SIGNOFF_DIR/model_params.txt) is written
only when every deck ran and every measure was found.  Figures are printed
as 'name = value' lines, and any failure exits non-zero.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

from allot import spice
from allot.model import CELLS, NAMES

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")
CIRCUITS = os.path.join(ROOT, "circuits")

PERIOD = 10e-9

LINE_MEASURES = ([f"delay{c}" for c in range(CELLS + 1)] + [f"period{k}" for k in range(CELLS + 1)]
                 + [f"start{k}" for k in range(CELLS + 1)])
REFERENCE_MEASURES = ([f"{state}{name}{c}" for state in ("", "zero_") for name in ("reference", "select", "line_input")
                       for c in (0, 1)] + ["half_supply"])
PUMP_CYCLES = range(2, 8)
PUMP_MEASURES = [f"{name}{c}" for c in PUMP_CYCLES for name in ("lead", "charge", "overlap")]
INTEGRATOR_WINDOWS = 3
INTEGRATOR_MEASURES = ([f"window{w}_{part}" for w in range(INTEGRATOR_WINDOWS) for part in ("start", "end", "v0", "v1")]
                       + [f"pulse{p}_{part}" for p in (1, 2) for part in ("time", "charge")]
                       + [f"tap{k}" for k in range(1, CELLS + 1)])
MEASURES = {"line": LINE_MEASURES, "reference": REFERENCE_MEASURES, "pump": PUMP_MEASURES,
            "integrator": INTEGRATOR_MEASURES}

# ngspice lines that void a run, a failed measure among them because it keeps its old value
SPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|failed!|"
                         r"no such vector|unknown subckt|unable to open|undefined parameter|"
                         r"too (few|many) parameters for subcircuit", re.IGNORECASE)
MEASURE_LINE = re.compile(r"^(\w+) = (\S+)$")


class BlocksimError(RuntimeError):
    """A block simulation failed, or its measures cannot give a parameter."""


#----------------------------------------------------------------------
# Decks and ngspice runs
#----------------------------------------------------------------------
def stretch(process, vdd, temp):
    """Time scale of the line and reference sequences, 1.6 wherever the line may run slower than typical."""
    if process == "ff" or (process == "tt" and vdd >= 1.19 and temp <= 60):
        return 1.0
    return 1.6


def fill_deck(text, header, netlist, scale=1.0, circuits=CIRCUITS):
    """Deck text with the sign-off header, netlist, time scale and circuit folder in place."""
    for token in ("@HEADER@", "@NETLIST@"):
        if f'.include "{token}"' not in text:
            raise BlocksimError(f"deck does not include {token}")
    text = text.replace("@HEADER@", header).replace("@NETLIST@", netlist).replace("@CIRCUITS@", circuits)
    text = text.replace("@STRETCH@", f"{scale:g}")
    left = sorted(set(re.findall(r"@[A-Z]+@", text)))
    if left:
        raise BlocksimError(f"deck holds unknown placeholders {', '.join(left)}")
    return text


def spice_errors(log):
    return [line.strip() for line in log.splitlines() if SPICE_ERROR.search(line)]


def read_measures(log, names):
    """{name: value} of the 'name = value' lines that a deck echoes, each name exactly once."""
    found = {}
    for line in log.splitlines():
        match = MEASURE_LINE.match(line.strip())
        if not match or match[1] not in names:
            continue
        name = match[1]
        if name in found:
            raise BlocksimError(f"measure {name} printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise BlocksimError(f"unparsed line {line.strip()!r}") from None
        if not math.isfinite(value):
            raise BlocksimError(f"measure {name} is {value}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BlocksimError(f"measures not printed: {', '.join(missing)}")
    return found


def run_timed(argv, folder, environment):
    """(CompletedProcess, CPU seconds of that process alone), read from its own
    exit status, so that runs of other threads do not count."""
    with subprocess.Popen(argv, cwd=folder, env=environment, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process:
        output = process.stdout.read()
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return subprocess.CompletedProcess(argv, process.returncode, output), usage.ru_utime + usage.ru_stime


def run_deck(name, folder, header, netlist, scale=1.0):
    """Run benches/model/NAME.sp in folder; its measures and the CPU seconds it took."""
    with open(os.path.join(DECKS, f"{name}.sp")) as handle:
        deck = fill_deck(handle.read(), header, netlist, scale)
    # ngspice looks for an included file in its working folder first, so a run
    # copy named like a circuit (integrator.sp) would include itself.
    run_name = f"model_{name}"
    with open(os.path.join(folder, f"{run_name}.sp"), "w") as handle:
        handle.write(deck)

    # ngspice is built with OpenMP, so one thread is set here as well as in its start-up file.
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done, cpu = run_timed(["ngspice", "-b", f"{run_name}.sp"], folder, environment)

    log = os.path.join(folder, f"{run_name}.log")
    with open(log, "w") as handle:
        handle.write(done.stdout)
    if done.returncode != 0:
        raise BlocksimError(f"{name}: ngspice exited with {done.returncode}, see {log}")
    errors = spice_errors(done.stdout)
    if errors:
        raise BlocksimError(f"{name}: {errors[0]} (see {log})")
    try:
        return read_measures(done.stdout, MEASURES[name]), cpu
    except BlocksimError as error:
        raise BlocksimError(f"{name}: {error} (see {log})") from None


#----------------------------------------------------------------------
# Line and rings
#----------------------------------------------------------------------
def line_steps(delays):
    """u_1 .. u_7 from the line delays D(0) .. D(7) of codes 0 to 7."""
    if len(delays) != CELLS + 1:
        raise BlocksimError(f"need {CELLS + 1} line delays, got {len(delays)}")
    if any(not 0 < delay < 10e-9 for delay in delays):
        raise BlocksimError(f"line delays {delays} are not all inside a cycle")
    steps = [delays[k] - delays[k - 1] for k in range(1, CELLS + 1)]
    for k, step in enumerate(steps, start=1):
        if not step > 0:
            raise BlocksimError(f"inserting cell {k} did not delay the line ({step * 1e12:.2f} ps)")
    return steps


def ring_periods(periods):
    """p_0 .. p_7, each ring with a cell slower than the bare ring."""
    if len(periods) != CELLS + 1:
        raise BlocksimError(f"need {CELLS + 1} ring periods, got {len(periods)}")
    if not periods[0] > 0:
        raise BlocksimError(f"bare ring period {periods[0]} is not positive (a stopped ring reads -1)")
    for k, period in enumerate(periods[1:], start=1):
        if not period > periods[0]:
            raise BlocksimError(f"ring with cell {k} ran no slower than the bare ring")
    return list(periods)


def ring_start(starts, bare_period):
    """Mean delay (s) from RING_EN to the first rising edge of RING_OUT over the rings."""
    if len(starts) != CELLS + 1:
        raise BlocksimError(f"need {CELLS + 1} ring start delays, got {len(starts)}")
    if any(not 0 < start < bare_period / 2 for start in starts):
        raise BlocksimError(f"ring start delays {starts} are not all inside the first half period")
    return float(np.mean(starts))


def reference_offsets(references, selects, half_supply, line_delay):
    """(dref3, dref4): CKB_D minus CKA_D with the alternate stage out and in.

    references are the reference path delays of two cycles, selects the
    alternate stage's select during each, and line_delay is D(0) of the
    converting path, each from its clock pin.
    """
    if not half_supply > 0:
        raise BlocksimError(f"half supply {half_supply} V")
    if not 0 < line_delay < 10e-9:
        raise BlocksimError(f"line delay of code 0 is {line_delay} s")
    found = {}
    for reference, select in zip(references, selects, strict=True):
        if not 0 < reference < 10e-9:
            raise BlocksimError(f"reference path delay {reference} s is not inside a cycle")
        if select > 1.6 * half_supply:
            units = 4
        elif select < 0.4 * half_supply:
            units = 3
        else:
            raise BlocksimError(f"alternate select at {select:.3f} V during an edge")
        if units in found:
            raise BlocksimError("the alternate stage of ref_line did not toggle between the cycles")
        found[units] = reference - line_delay
    if len(found) != 2:
        raise BlocksimError("need one cycle with the alternate stage out and one with it in")
    if not found[4] > found[3]:
        raise BlocksimError("the alternate stage did not delay the reference path")
    return found[3], found[4]


def zero_line_delay(line_delay, line_inputs, zero_line_inputs):
    """D(0) of the converting path while ZERO is high.

    With ZERO high the CLKA pin drives the zero mux's second pass gate too,
    which moves CLKA_LINE. The shift of the CLKA pin to CLKA_LINE delay
    between the states, measured in the reference deck, is added to the
    line deck's D(0).
    """
    for delay in list(line_inputs) + list(zero_line_inputs):
        if not 0 < delay < 10e-9:
            raise BlocksimError(f"CLKA pin to CLKA_LINE delay {delay} s is not inside a cycle")
    shift = float(np.mean(zero_line_inputs) - np.mean(line_inputs))
    if abs(shift) > 0.1 * line_delay:
        raise BlocksimError(f"CLKA_LINE moves {shift * 1e12:.1f} ps with ZERO, a tenth of the line delay or more")
    return line_delay + shift


#----------------------------------------------------------------------
# Pump
#----------------------------------------------------------------------
@dataclass
class PumpFit:
    iup: float
    idn: float
    trst: float
    misfit_mean: float
    misfit_max: float


def fit_pump(leads, charges, overlaps):
    """I_up, I_dn and t_rst of the model's charge per cycle, I_up (e+ + t_rst) - I_dn (e- + t_rst).

    leads are the time errors e (CKB minus CKA), charges the differential
    charge of each cycle signed as UP, overlaps the time UP and DN were both
    high.  The constant term (I_up - I_dn) t_rst cannot give t_rst while the
    currents match, so t_rst is the mean overlap and the currents are a
    least-squares fit with it.  The misfit is what the model's form leaves.
    """
    lead = np.asarray(leads, dtype=float)
    charge = np.asarray(charges, dtype=float)
    overlap = np.asarray(overlaps, dtype=float)
    if not lead.shape == charge.shape == overlap.shape or lead.ndim != 1:
        raise BlocksimError("pump table columns differ in length")
    if np.count_nonzero(lead > 0) < 2 or np.count_nonzero(lead < 0) < 2:
        raise BlocksimError("pump table needs two time errors of each sign")
    if np.any(overlap <= 0) or np.any(overlap > 1e-9):
        raise BlocksimError(f"UP-DN overlaps {list(overlaps)} are not reset pulses")

    trst = float(np.mean(overlap))
    basis = np.column_stack([np.maximum(lead, 0) + trst, -(np.maximum(-lead, 0) + trst)])
    # solved in units of the longest pulse, to keep the system well scaled
    scale = float(np.max(basis[:, 0] - basis[:, 1]))
    (iup, idn), *_ = np.linalg.lstsq(basis / scale, charge / scale, rcond=None)
    if not (iup > 0 and idn > 0):
        raise BlocksimError(f"charge does not rise with the time error (I_up {iup:.3g} A, I_dn {idn:.3g} A)")
    misfit = charge - basis @ np.array([iup, idn])
    return PumpFit(float(iup), float(idn), trst, float(np.mean(misfit)), float(np.max(np.abs(misfit))))


#----------------------------------------------------------------------
# Integrator and flash
#----------------------------------------------------------------------
@dataclass
class IntegratorFit:
    cint: float
    leak: float
    ios: float
    cint_each: list


def fit_integrator(windows, pulses, period=PERIOD):
    """C_int, lambda and I_os from drift windows around charge pulses.

    windows are (t0, t1, v0, v1) of OUTP - OUTN, one before the first pulse and
    one after each; pulses are (time, charge) with the charge signed as UP.  The
    drift follows dv/dt = 2 I_os / C_int - (lambda / T) v.
    """
    if len(windows) < 2 or len(pulses) != len(windows) - 1:
        raise BlocksimError("need one drift window more than there are pulses")
    spans = np.array([t1 - t0 for t0, t1, _, _ in windows])
    if np.any(spans <= 0):
        raise BlocksimError("a drift window ends before it starts")
    slopes = np.array([(v1 - v0) for _, _, v0, v1 in windows]) / spans
    levels = np.array([(v0 + v1) / 2 for _, _, v0, v1 in windows])
    if np.ptp(levels) < 0.05:
        raise BlocksimError(f"drift windows at {levels} V do not spread enough to give the leak")

    cint_each = []
    for index, (instant, charge) in enumerate(pulses):
        before_start, before_end, _, before_v1 = windows[index]
        after_start, _, after_v0, _ = windows[index + 1]
        if not before_end <= instant <= after_start:
            raise BlocksimError(f"pulse at {instant:.4e} s is not between its drift windows")
        before = before_v1 + slopes[index] * (instant - before_end)
        after = after_v0 - slopes[index + 1] * (after_start - instant)
        step = after - before
        if charge == 0 or step == 0 or (charge > 0) != (step > 0):
            raise BlocksimError(f"pulse {index + 1}: charge {charge:.3g} C moved the output by {step:.3g} V")
        cint_each.append(2 * charge / step)

    basis = np.column_stack([np.ones_like(levels), -levels])
    (rate, decay), *_ = np.linalg.lstsq(basis, slopes, rcond=None)
    cint = float(np.mean(cint_each))
    leak = float(decay * period)
    if not 0 <= leak < 1:
        raise BlocksimError(f"integrator leak {leak:.3g} per cycle is outside [0, 1)")
    return IntegratorFit(cint, leak, float(rate * cint / 2), cint_each)


def flash_thresholds(taps):
    """th_1 .. th_7 (V) from ladder taps T1 .. T7: comparator k compares with T_k - T_(8-k)."""
    if len(taps) != CELLS:
        raise BlocksimError(f"need {CELLS} ladder taps, got {len(taps)}")
    thresholds = [taps[k - 1] - taps[CELLS - k] for k in range(1, CELLS + 1)]
    if any(b <= a for a, b in zip(thresholds, thresholds[1:])):
        raise BlocksimError(f"thresholds {thresholds} do not rise with k")
    return thresholds


#----------------------------------------------------------------------
# Parameter file
#----------------------------------------------------------------------
def parameters(line, reference, pump, integrator):
    """The model's parameters from the measures of the four decks."""
    params = {"period": PERIOD}
    steps = line_steps([line[f"delay{c}"] for c in range(CELLS + 1)])
    for k, step in enumerate(steps, start=1):
        params[f"u{k}"] = step
    dref3, dref4 = reference_offsets([reference["reference0"], reference["reference1"]],
                                     [reference["select0"], reference["select1"]], reference["half_supply"],
                                     line["delay0"])
    params["dref3"], params["dref4"] = dref3, dref4
    zero_delay = zero_line_delay(line["delay0"], [reference["line_input0"], reference["line_input1"]],
                                 [reference["zero_line_input0"], reference["zero_line_input1"]])
    params["zref3"], params["zref4"] = reference_offsets(
        [reference["zero_reference0"], reference["zero_reference1"]],
        [reference["zero_select0"], reference["zero_select1"]], reference["half_supply"], zero_delay)
    for k, period in enumerate(ring_periods([line[f"period{k}"] for k in range(CELLS + 1)])):
        params[f"p{k}"] = period
    params["ring_start"] = ring_start([line[f"start{k}"] for k in range(CELLS + 1)], params["p0"])

    fit = fit_pump([pump[f"lead{c}"] for c in PUMP_CYCLES], [pump[f"charge{c}"] for c in PUMP_CYCLES],
                   [pump[f"overlap{c}"] for c in PUMP_CYCLES])
    params["iup"], params["idn"], params["trst"] = fit.iup, fit.idn, fit.trst

    windows = [tuple(integrator[f"window{w}_{part}"] for part in ("start", "end", "v0", "v1"))
               for w in range(INTEGRATOR_WINDOWS)]
    pulses = [(integrator[f"pulse{p}_time"], integrator[f"pulse{p}_charge"]) for p in (1, 2)]
    drift = fit_integrator(windows, pulses)
    params["ios"], params["cint"], params["lambda"] = drift.ios, drift.cint, drift.leak
    for k, threshold in enumerate(flash_thresholds([integrator[f"tap{k}"] for k in range(1, CELLS + 1)]), start=1):
        params[f"th{k}"] = threshold
    return params, fit, drift


def format_params(params, notes=()):
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise BlocksimError(f"parameters missing: {', '.join(missing)}")
    lines = [f"# {note}" for note in notes]
    lines += [f"{name:<10} = {params[name]:.7g}" for name in NAMES]
    return "\n".join(lines) + "\n"


def figures(params, line, pump_fit, drift, cpu, reference=None):
    """Figures printed for the bench, in the units of the design notes."""
    tau = float(np.mean([params[f"u{k}"] for k in range(1, CELLS + 1)]))
    ring_tau = [(params[f"p{k}"] - params["p0"]) / 2 for k in range(1, CELLS + 1)]
    current = (params["iup"] + params["idn"]) / 2
    result = {
        "tau_ps": tau * 1e12,
        "tau_ring_match_pct": max(abs(r - params[f"u{k}"]) / params[f"u{k}"]
                                  for k, r in enumerate(ring_tau, start=1)) * 100,
        "line_delay0_ps": line["delay0"] * 1e12,
        "dref3_ps": params["dref3"] * 1e12,
        "dref4_ps": params["dref4"] * 1e12,
        "zref3_ps": params["zref3"] * 1e12,
        "zref4_ps": params["zref4"] * 1e12,
        "zero_shift_ps": (params["zref3"] + params["zref4"] - params["dref3"] - params["dref4"]) / 2 * 1e12,
        "ring_bare_mhz": 1e-6 / params["p0"],
        "ring_start_ps": params["ring_start"] * 1e12,
        "ring_start_spread_ps": float(np.ptp([line[f"start{k}"] for k in range(CELLS + 1)])) * 1e12,
        "iup_ua": params["iup"] * 1e6,
        "idn_ua": params["idn"] * 1e6,
        "trst_ps": params["trst"] * 1e12,
        "pump_misfit_mean_ps": pump_fit.misfit_mean / current * 1e12,
        "pump_misfit_max_ps": pump_fit.misfit_max / current * 1e12,
        "ios_na": params["ios"] * 1e9,
        "ios_up_ps": params["ios"] * params["period"] / current * 1e12,
        "cint_ff": params["cint"] * 1e15,
        "cint_spread_pct": (max(drift.cint_each) - min(drift.cint_each)) / params["cint"] * 100,
        "lambda_ppm": params["lambda"] * 1e6,
        "vlsb_mv": (params["th7"] - params["th1"]) / 6 * 1e3,
    }
    if reference is not None:
        result["line_input_shift_ps"] = (reference["zero_line_input0"] + reference["zero_line_input1"]
                                         - reference["line_input0"] - reference["line_input1"]) / 2 * 1e12
    result.update({f"cpu_{name}_s": seconds for name, seconds in cpu.items()})
    return result


def corner_stretch():
    """stretch() of the corner that sign-off sets in SIGNOFF_PROCESS, _VDD and _TEMP."""
    names = ("SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    unset = [name for name in names if not os.environ.get(name)]
    if unset:
        raise BlocksimError(f"{', '.join(unset)} not set; run from a sign-off command bench")
    try:
        return stretch(os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except ValueError:
        raise BlocksimError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None


def build_params(folder, header, netlist, out=None):
    """Run every deck in FOLDER/blocksim and write the parameter file; (its path, the figures)."""
    header, netlist = os.path.abspath(header), os.path.abspath(netlist)
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise BlocksimError(f"{path} does not exist")
    scale = corner_stretch()
    work = os.path.join(folder, "blocksim")
    os.makedirs(work, exist_ok=True)

    measures, cpu = {}, {}
    for name in MEASURES:
        measures[name], cpu[name] = run_deck(name, work, header, netlist, scale)
    params, pump_fit, drift = parameters(measures["line"], measures["reference"], measures["pump"],
                                         measures["integrator"])
    cpu["total"] = sum(cpu.values())
    results = figures(params, measures["line"], pump_fit, drift, cpu, measures["reference"])

    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    seed = os.environ.get("SIGNOFF_SEED") or "none (nominal)"
    notes = ["model_params.txt  written by python3 -m allot.blocksim, do not edit",
             f"corner {corner}, mismatch seed {seed}, decks of benches/model"]
    path = out or os.path.join(folder, "model_params.txt")
    with open(path, "w") as handle:
        handle.write(format_params(params, notes))
    with open(os.path.join(work, "figures.txt"), "w") as handle:
        handle.writelines(f"{name} = {value:.6g}\n" for name, value in results.items())
    return path, results


def write_params(folder, header, netlist, out=None):
    """Path of the parameter file that the block simulations in FOLDER/blocksim wrote."""
    return build_params(folder, header, netlist, out)[0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m allot.blocksim", description=__doc__.split("\n\n")[0])
    parser.add_argument("--out", help="parameter file to write (default $SIGNOFF_DIR/model_params.txt)")
    args = parser.parse_args(argv)

    def run():
        unset = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
        if unset:
            raise BlocksimError(f"{', '.join(unset)} not set; run from a sign-off command bench")
        return build_params(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                            os.environ["SIGNOFF_NETLIST"], args.out)[1]

    return spice.command("blocksim", run, (BlocksimError,))


if __name__ == "__main__":
    sys.exit(main())

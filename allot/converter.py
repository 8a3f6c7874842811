#----------------------------------------------------------------------
# converter.py  figures of a whole-converter transient
#----------------------------------------------------------------------
"""Measures taken on an allot_core transient record.

Codes are read as the control logic reads them: THERM[7:1] sampled on the
rising edge of CLKA.  The record starts in calibration.  Where it holds ZERO,
the zero step is counted from the first rising edge of CLKA after CAL falls
with ZERO high, and conversion from the first one after ZERO falls.  Without
ZERO, conversion is counted from the first rising edge after CAL falls.
"""

import numpy as np

from allot import calibration
from allot.waves import crossings, high_windows, level_at, time_mean

SETTLING_CYCLES = 16
LOOP_SETTLING_CYCLES = 8
MEASURED_CYCLES = 96
RING_SKIP = 2
FLASH_BAND = 20e-3

CLKA = "v(clka)"
CAL = "v(cal)"
ZERO = "v(zero)"
RING_EN = "v(ring_en)"
RING_OUT = "v(ring_out)"
LINE_OUT = "v(xdut.cka_d)"
OUTP = "v(xdut.outp)"
OUTN = "v(xdut.outn)"
VREFP = "v(vrefp)"
VREFN = "v(vrefn)"
THERM = [f"v(therm{k})" for k in range(1, 8)]
CAL_SEL = [f"v(cal_sel{k})" for k in range(1, 8)]


def supply(record):
    """Settled supply voltage, from the record's own v(vdd)."""
    vdd = float(record["v(vdd)"][-1])
    if not vdd > 0.5:
        raise ValueError(f"supply at the end of the record is {vdd} V")
    return vdd


def counted_edges(record, start, end, settling, cycles, window):
    """Rising CLKA edges in (start, end), the first settling ones skipped."""
    half = supply(record) / 2
    edges = crossings(record.time, record[CLKA], half, rising=True)
    edges = edges[(edges > start) & (edges < end)]
    if len(edges) < settling + cycles:
        raise ValueError(f"{len(edges)} CLKA cycles {window}, need {settling + cycles}")
    return edges[settling:settling + cycles]


def calibration_end(record):
    """Time at which CAL last fell (record start if it never did)."""
    half = supply(record) / 2
    if record[CAL][-1] > half:
        raise ValueError("CAL is still high at the end of the record")
    falls = crossings(record.time, record[CAL], half, rising=False)
    return falls[-1] if len(falls) else record.time[0]


def zero_window(record):
    """(start, end) of the zero step, the part of the ZERO pulse after CAL falls."""
    half = supply(record) / 2
    released = calibration_end(record)
    if record[ZERO][-1] > half:
        raise ValueError("ZERO is still high at the end of the record")
    windows = [(max(start, released), end) for start, end in high_windows(record.time, record[ZERO], half)
               if end > released]
    if not windows:
        raise ValueError("ZERO never rose after CAL fell")
    if len(windows) > 1:
        raise ValueError(f"ZERO rose {len(windows)} times after CAL fell")
    return windows[0]


def zero_edges(record, settling=SETTLING_CYCLES, cycles=MEASURED_CYCLES):
    """Rising CLKA edges of the counted zero-step cycles."""
    start, end = zero_window(record)
    return counted_edges(record, start, end, settling, cycles, "while ZERO was high")


def conversion_edges(record, settling=SETTLING_CYCLES, cycles=MEASURED_CYCLES):
    """Rising CLKA edges of the measured cycles, after calibration and any zero step."""
    if ZERO in record:
        return counted_edges(record, zero_window(record)[1], np.inf, settling, cycles, "after ZERO fell")
    return counted_edges(record, calibration_end(record), np.inf, settling, cycles, "after CAL fell")


def release_edges(record, settling=SETTLING_CYCLES, cycles=MEASURED_CYCLES):
    """Rising CLKA edges of the measured cycles after CAL falls, whatever ZERO does."""
    return counted_edges(record, calibration_end(record), np.inf, settling, cycles, "after CAL fell")


def cycle_period(edges):
    """CLKA period (s), from the measured edges."""
    return float(np.median(np.diff(edges)))


def sampled_bits(record, edges):
    """THERM[7:1] as 0/1, one row a cycle, column k-1 for THERM_k."""
    half = supply(record) / 2
    levels = np.array([level_at(record.time, record[name], edges) for name in THERM]).T
    if not np.all(np.isfinite(levels)):
        raise ValueError("a sampled THERM level is not a number")
    return (levels > half).astype(int)


def mean_code(record, edges):
    return float(sampled_bits(record, edges).sum(axis=1).mean())


def edge_count_errors(record, edges):
    """(extra, missing) rising edges of the delayed CLKA against the cycles measured."""
    half = supply(record) / 2
    period = cycle_period(edges)
    line_edges = crossings(record.time, record[LINE_OUT], half, rising=True)
    seen = np.count_nonzero((line_edges >= edges[0]) & (line_edges < edges[-1] + period))
    return max(0, seen - len(edges)), max(0, len(edges) - seen)


def ring_periods(record, skip=RING_SKIP):
    """Mean RING_OUT period (s) for k = 0 .. 7, one ring-enable window each."""
    half = supply(record) / 2
    periods = {}
    ring_edges = crossings(record.time, record[RING_OUT], half, rising=True)
    for start, end in high_windows(record.time, record[RING_EN], half):
        middle = (start + end) / 2
        inserted = [k for k, name in enumerate(CAL_SEL, start=1) if level_at(record.time, record[name], middle) > half]
        if len(inserted) > 1:
            raise ValueError(f"ring window at {start:.3e} s has cells {inserted} inserted together")
        k = inserted[0] if inserted else 0
        if k in periods:
            raise ValueError(f"ring {k} was enabled twice")
        inside = ring_edges[(ring_edges > start) & (ring_edges < end)][skip:]
        if len(inside) < 3:
            raise ValueError(f"ring {k} gave {len(inside)} counted edges; the ring did not run")
        periods[k] = (inside[-1] - inside[0]) / (len(inside) - 1)
    missing = [k for k in range(8) if k not in periods]
    if missing:
        raise ValueError(f"no ring window for k = {missing}")
    return [periods[k] for k in range(8)]


def source_power(record, sources, start, end):
    """Mean power (W) that each named voltage source delivers over [start, end].

    sources maps a source name to its node voltage column.  A source that takes
    power in is counted by magnitude, because a reference that sinks current
    still burns it in its driver.
    """
    total = 0.0
    powers = {}
    for name, node in sources.items():
        delivered = -record[f"i({name})"] * record[node]
        powers[name] = abs(time_mean(record.time, delivered, start, end))
        total += powers[name]
    return total, powers


def cell_delays(record):
    """tau_1 .. tau_7 (s) from this run's rings, as the host computes them."""
    return calibration.cell_delays(calibration.counts_from_periods(ring_periods(record)))


def insertion_counts(record, edges):
    """n_1 .. n_7, the cycles in which each cell was inserted."""
    return sampled_bits(record, edges).sum(axis=0).tolist()


def strobe_times(record, edges):
    """Falling CLKA edge at which the code sampled at each edge was decided."""
    half = supply(record) / 2
    falls = crossings(record.time, record[CLKA], half, rising=False)
    index = np.searchsorted(falls, edges) - 1
    if np.any(index < 0):
        raise ValueError("no falling CLKA edge ahead of the first measured cycle")
    strobes = falls[index]
    if np.any(edges - strobes >= cycle_period(edges)):
        raise ValueError("a measured cycle has no falling CLKA edge in the cycle before it")
    return strobes


def flash_check(record, edges, band=FLASH_BAND):
    """(errors, peak, worst) of the flash decisions over the measured cycles.

    errors counts the cycles in which some sampled THERM_k lies on the wrong
    side of its threshold, at the strobe, by more than band.  peak is the
    largest |OUTP - OUTN| (V) at the strobes and worst the largest
    disagreement (V), inside the band or not.
    """
    strobes = strobe_times(record, edges)
    integrator = record[OUTP] - record[OUTN]
    span = (record.time >= strobes[0]) & (record.time <= edges[-1])
    if not np.all(np.isfinite(integrator[span])):
        raise ValueError("the integrator output is not a number inside the measured cycles")
    held = level_at(record.time, integrator, strobes)
    lsb = level_at(record.time, record[VREFP] - record[VREFN], strobes) / 4
    if not (np.all(np.isfinite(held)) and np.all(np.isfinite(lsb))):
        raise ValueError("the integrator output or the ladder is not a number at a strobe")
    if np.any(lsb <= 0):
        raise ValueError("VREFP is not above VREFN at a strobe")

    # thresholds th_k = (k - 4) V_LSB, one row a cycle
    thresholds = np.outer(lsb, np.arange(1, 8) - 4)
    bits = sampled_bits(record, edges)
    past = np.where(bits == 1, thresholds - held[:, None], held[:, None] - thresholds)
    past = np.clip(past, 0, None)
    errors = int(np.count_nonzero(np.any(past > band, axis=1)))

    return errors, float(np.abs(held).max()), float(past.max())


#----------------------------------------------------------------------
# Counts that the logic's host writes
#----------------------------------------------------------------------
def read_counts(path):
    """Figures that the logic's host wrote as 'name = value' lines."""
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            name, equals, value = line.partition("=")
            name = name.strip()
            if not equals or not name or name in values:
                raise ValueError(f"{path}:{number}: not a new 'name = value' line: {line.strip()!r}")
            try:
                values[name] = float(value)
            except ValueError:
                raise ValueError(f"{path}:{number}: {value.strip()!r} is not a number") from None
    return values


def count_value(counts, name):
    if name not in counts:
        raise ValueError(f"the logic's counts have no {name}")
    return counts[name]


#----------------------------------------------------------------------
# Calibration rings of the split accuracy bench
#----------------------------------------------------------------------
# A ring record starts its ring just after a falling edge of CLKA and is
# measured over whole CLKA cycles from 5 ns after the start.
RING_WINDOW_DELAY = 5e-9
RING_WINDOW = 80e-9


def ring_period(record, delay=RING_WINDOW_DELAY, window=RING_WINDOW):
    """Mean RING_OUT period (s) over the window after RING_EN rises."""
    half = supply(record) / 2
    enabled = crossings(record.time, record[RING_EN], half, rising=True)
    if len(enabled) != 1:
        raise ValueError(f"RING_EN rose {len(enabled)} times, need once")
    start = enabled[0] + delay
    end = start + window
    if record.time[-1] < end:
        raise ValueError(f"record ends at {record.time[-1]:.4e} s, inside the ring window to {end:.4e} s")
    edges = crossings(record.time, record[RING_OUT], half, rising=True)
    inside = edges[(edges >= start) & (edges < end)]
    if len(inside) < 3:
        raise ValueError(f"{len(inside)} RING_OUT edges in the ring window; the ring did not run")
    return float((inside[-1] - inside[0]) / (len(inside) - 1))


def ring_delays(periods):
    """tau_1 .. tau_7 (s) from ring periods P_0 .. P_7, as the host computes them."""
    return calibration.cell_delays(calibration.counts_from_periods(periods))


def ring_pull(running, held):
    """Largest relative change (fraction) of any tau_k, clocks running against held.

    Both are ring periods P_0 .. P_7 (s); tau_k = (P_k - P_0) / 2 is taken
    from the periods directly, so no counter quantum enters the figure.
    """
    for name, periods in (("running", running), ("held", held)):
        if len(periods) != calibration.CELLS + 1 or not all(p > 0 for p in periods):
            raise ValueError(f"clocks {name}: need eight positive ring periods, got {periods}")
    tau_running = [(p - running[0]) / 2 for p in running[1:]]
    tau_held = [(p - held[0]) / 2 for p in held[1:]]
    if any(tau <= 0 for tau in tau_held + tau_running):
        raise ValueError("a ring with a cell inserted ran no slower than the bare ring")
    changes = [abs(r - h) / h for r, h in zip(tau_running, tau_held)]
    worst = max(range(len(changes)), key=changes.__getitem__)
    return changes[worst], worst + 1


#----------------------------------------------------------------------
# Counts of the control logic in the sequence bench
#----------------------------------------------------------------------
def resampled_ring_edges(record, opened, closed):
    """RING_OUT rising edges in (opened, closed], the ring-domain gate edges.

    Both gate edges come from a prescaler flop clocked by a RING_OUT edge
    that the bridge passes on a little later, so an edge that clocks the
    opening is left out and the one that clocks the closing is counted.
    """
    if not closed > opened:
        raise ValueError(f"gate closes at {closed:.4e} s, not after it opens at {opened:.4e} s")
    half = supply(record) / 2
    edges = crossings(record.time, record[RING_OUT], half, rising=True)
    return int(np.count_nonzero((edges > opened) & (edges <= closed)))


def window_codes(record, opened, cycles):
    """n_1 .. n_7 over the first cycles rising CLKA edges after opened (s)."""
    half = supply(record) / 2
    edges = crossings(record.time, record[CLKA], half, rising=True)
    edges = edges[edges > opened][:cycles]
    if len(edges) < cycles:
        raise ValueError(f"{len(edges)} CLKA cycles after {opened:.4e} s, need {cycles}")
    return insertion_counts(record, edges)


def sequence_check(record, counts, rings):
    """Counts of allot_ctrl held exactly against the record.

    counts holds what the host read and wrote (times in ns): for each ring k
    in rings, m{k} and the resampled gate edges gate_open{k} and
    gate_close{k}; the zero step's and the first window's opening times and
    lengths with n0_{k} and n{k}.
    """
    ring_errors = 0
    worst = 0
    for k in rings:
        opened = count_value(counts, f"gate_open{k}") * 1e-9
        closed = count_value(counts, f"gate_close{k}") * 1e-9
        seen = resampled_ring_edges(record, opened, closed)
        if seen == 0:
            raise ValueError(f"ring {k} has no RING_OUT edge between its resampled gate edges")
        miss = abs(count_value(counts, f"m{k}") - seen)
        worst = max(worst, miss)
        ring_errors += miss != 0

    code_errors = 0
    for prefix, window in (("n0_", "zero"), ("n", "window")):
        opened = count_value(counts, f"{window}_open") * 1e-9
        cycles = int(count_value(counts, f"{window}_cycles"))
        for k, inserted in enumerate(window_codes(record, opened, cycles), start=1):
            code_errors += count_value(counts, f"{prefix}{k}") != inserted
    return {"ring_count_errors": ring_errors, "ring_count_worst": worst, "code_count_errors": code_errors}

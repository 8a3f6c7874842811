#----------------------------------------------------------------------
# converter.py  figures of a whole-converter transient
#----------------------------------------------------------------------
"""Measures taken on an allot_core transient record.

Codes are read as the control logic reads them: THERM[7:1] sampled on the
rising edge of CLKA.  The record starts in calibration, and conversion is
counted from the first rising edge of CLKA after CAL falls.
"""

import numpy as np

from allot import calibration
from allot.waves import crossings, high_windows, level_at, time_mean

SETTLING_CYCLES = 16
MEASURED_CYCLES = 96
RING_SKIP = 2

CLKA = "v(clka)"
CAL = "v(cal)"
RING_EN = "v(ring_en)"
RING_OUT = "v(ring_out)"
LINE_OUT = "v(xdut.cka_d)"
THERM = [f"v(therm{k})" for k in range(1, 8)]
CAL_SEL = [f"v(cal_sel{k})" for k in range(1, 8)]


def supply(record):
    """Settled supply voltage, from the record's own v(vdd)."""
    vdd = float(record["v(vdd)"][-1])
    if not vdd > 0.5:
        raise ValueError(f"supply at the end of the record is {vdd} V")
    return vdd


def conversion_edges(record, settling=SETTLING_CYCLES, cycles=MEASURED_CYCLES):
    """Rising CLKA edges of the measured cycles, after calibration is released."""
    half = supply(record) / 2
    time = record.time
    cal_falls = crossings(time, record[CAL], half, rising=False)
    start = cal_falls[-1] if len(cal_falls) else time[0]
    if record[CAL][-1] > half:
        raise ValueError("CAL is still high at the end of the record")
    edges = crossings(time, record[CLKA], half, rising=True)
    edges = edges[edges > start]
    if len(edges) < settling + cycles:
        raise ValueError(f"{len(edges)} CLKA cycles after CAL fell, need {settling + cycles}")
    return edges[settling:settling + cycles]


def cycle_period(edges):
    """CLKA period (s), from the measured edges."""
    return float(np.median(np.diff(edges)))


def sampled_bits(record, edges):
    """THERM[7:1] as 0/1, one row a cycle, column k-1 for THERM_k."""
    half = supply(record) / 2
    return np.array([level_at(record.time, record[name], edges) > half for name in THERM]).T.astype(int)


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


def calibrated_skew(record, edges):
    """Skew (s) from this run's rings and the measured codes, as the host computes it."""
    counts = calibration.counts_from_periods(ring_periods(record))
    delays = calibration.cell_delays(counts)
    inserted = sampled_bits(record, edges).sum(axis=0).tolist()
    return calibration.calibrated_skew(inserted, len(edges), delays), delays

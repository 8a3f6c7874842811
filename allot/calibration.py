#----------------------------------------------------------------------
# calibration.py  ring-count calibration and calibrated skew
#----------------------------------------------------------------------
"""Host arithmetic of the ring-oscillator self-calibration.

The counter reads M_k ring periods in a gate of T_gate seconds with cell k
alone inserted (k = 0: none).  Each cell's delay is

    tau_k = (T_gate / 2) * (1 / M_k - 1 / M_0)

and a record of N cycles, with cell k inserted in n_k of them, gives

    skew = sum_k n_k tau_k / N - 1/2 sum_k tau_k
"""

import math

T_GATE = 1024 * 10e-9
CELLS = 7


def counts_from_periods(periods, t_gate=T_GATE):
    """Counter readings for ring periods (s), as the gated counter truncates."""
    counts = []
    for period in periods:
        if not period > 0 or not math.isfinite(period):
            raise ValueError(f"ring period {period!r} is not a positive number")
        counts.append(math.floor(t_gate / period))
    return counts


def cell_delays(counts, t_gate=T_GATE):
    """tau_1 .. tau_7 (s) from counts M_0 .. M_7."""
    if len(counts) != CELLS + 1:
        raise ValueError(f"need {CELLS + 1} ring counts, got {len(counts)}")
    if any(not isinstance(m, int) or m <= 0 for m in counts):
        raise ValueError(f"ring counts must be positive integers: {counts}")
    m0 = counts[0]
    delays = [t_gate / 2 * (1 / m - 1 / m0) for m in counts[1:]]
    if any(tau <= 0 for tau in delays):
        raise ValueError("a ring with a cell inserted ran no slower than the bare ring")
    return delays


def calibrated_skew(inserted, cycles, delays):
    """Skew (s) from the insertion counts n_1 .. n_7 over a record of N cycles."""
    if len(inserted) != CELLS or len(delays) != CELLS:
        raise ValueError("need seven insertion counts and seven cell delays")
    if cycles <= 0 or cycles % 2:
        raise ValueError(f"record length {cycles} must be a positive even count")
    if any(n < 0 or n > cycles for n in inserted):
        raise ValueError(f"insertion counts {inserted} do not fit {cycles} cycles")
    return sum(n * tau for n, tau in zip(inserted, delays)) / cycles - sum(delays) / 2

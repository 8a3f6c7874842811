#----------------------------------------------------------------------
# calibration.py  ring-count calibration and calibrated skew
#----------------------------------------------------------------------
"""Host arithmetic of the ring-oscillator self-calibration.

The counter reads M_k ring periods in a gate of T_gate seconds with cell k
alone inserted (k = 0: none).  Each cell's delay is

    tau_k = (T_gate / 2) * (1 / M_k - 1 / M_0)

A record of N cycles, with cell k inserted in n_k of them, reads against the
zero step (n0_k of N_0 cycles with both lines on CLKA)

    skew = sum_k (n_k / N - n0_k / N_0) tau_k

and, without the zero step, against half the line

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


def check_counts(inserted, cycles, delays, window="record"):
    """Refuse insertion counts that cannot come from an even window of cycles."""
    if len(inserted) != CELLS or len(delays) != CELLS:
        raise ValueError(f"{window}: need seven insertion counts and seven cell delays")
    if cycles <= 0 or cycles % 2:
        raise ValueError(f"{window}: length {cycles} must be a positive even count")
    if any(n < 0 or n > cycles for n in inserted):
        raise ValueError(f"{window}: insertion counts {inserted} do not fit {cycles} cycles")


def calibrated_skew(inserted, cycles, delays):
    """Skew (s) from the insertion counts n_1 .. n_7 over a record of N cycles, without the zero step."""
    check_counts(inserted, cycles, delays)
    return sum(n * tau for n, tau in zip(inserted, delays)) / cycles - sum(delays) / 2


def zeroed_skew(inserted, cycles, zero_inserted, zero_cycles, delays):
    """Skew (s) referred to the zero step, which counted n0_1 .. n0_7 over N_0 cycles."""
    if zero_inserted is None or len(zero_inserted) == 0 or not zero_cycles:
        raise ValueError("no zero-step record: the zero step needs its counts and N_0")
    check_counts(inserted, cycles, delays)
    check_counts(zero_inserted, zero_cycles, delays, window="zero step")
    return sum((n / cycles - n0 / zero_cycles) * tau for n, n0, tau in zip(inserted, zero_inserted, delays))

#----------------------------------------------------------------------
# model_counter.py  exact ring counts of ring_counter for the model
#----------------------------------------------------------------------
from allot import model

FEMTO = 1e-15
TAIL_CYCLES = 8


def femtoseconds(seconds):
    return round(seconds / FEMTO)


def stored_count(period, start, gate_cycles=model.GATE_CYCLES, clock=10e-9):
    """M that ring_counter stores for allot_model's ring of PERIOD (s).

    Times run from the falling edge that raises RING_EN and releases the
    prescaler. RING_OUT rises START later and then every period, each half
    period rounded to the model's 1 fs step. The prescaled clock ticks on
    rises 0, 4, 8 and so on, and a tick is counted when the gate, high from
    one cycle to GATE + 1 cycles after RING_EN, was high two ticks earlier.
    """
    half = femtoseconds(period / 2)
    first = femtoseconds(start)
    cycle = 2 * femtoseconds(clock / 2)
    opened, closed = cycle, cycle * (gate_cycles + 1)
    stopped = cycle * (gate_cycles + 1 + TAIL_CYCLES)

    count = 0
    tick = 0
    while True:
        instant = first + 4 * tick * 2 * half
        if instant in (opened, closed):
            raise ValueError(f"tick {tick} falls on a gate edge, so the count is not defined")
        if instant > closed:
            break
        if instant > opened:
            count += 1
            if first + 4 * (tick + 2) * 2 * half >= stopped:
                raise ValueError(f"the ring stops before tick {tick} is counted")
        tick += 1
    return 4 * count

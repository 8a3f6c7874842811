#----------------------------------------------------------------------
# test_rings.py  ring periods and the clock pull on the rings
#----------------------------------------------------------------------
import numpy as np
import pytest

from allot import converter
from allot.waves import Record
from tests.cases.synthetic import VDD, level, square

STEP = 5e-12
ENABLE = 35e-9


def ring_record(period, enable=ENABLE, stop=130e-9, running=True):
    time = np.arange(0, stop, STEP)
    rises = np.arange(enable + 0.4e-9, stop - period, period) if running else []
    return Record(time, {"v(vdd)": np.full_like(time, VDD),
                         "v(ring_en)": level(time, [(enable, VDD)]),
                         "v(ring_out)": square(time, rises, period / 2)})


@pytest.mark.parametrize("period", [2.2e-9, 4.07e-9])
def test_ring_period_is_the_known_period(period):
    assert converter.ring_period(ring_record(period)) == pytest.approx(period, rel=1e-4)


def test_ring_period_counts_only_its_window():
    # a ring twice as fast before the window must not move the figure
    record = ring_record(2.5e-9)
    early = (record.time > ENABLE) & (record.time < ENABLE + 4e-9)
    record.columns["v(ring_out)"][early] = square(record.time[early], np.arange(ENABLE, ENABLE + 4e-9, 1.25e-9),
                                                  0.6e-9)[:]
    assert converter.ring_period(record) == pytest.approx(2.5e-9, rel=1e-4)


def test_a_stopped_ring_fails():
    with pytest.raises(ValueError, match="did not run"):
        converter.ring_period(ring_record(2.5e-9, running=False))


def test_a_record_shorter_than_the_window_fails():
    with pytest.raises(ValueError, match="inside the ring window"):
        converter.ring_period(ring_record(2.5e-9, stop=100e-9))


def test_a_ring_never_enabled_fails():
    record = ring_record(2.5e-9)
    record.columns["v(ring_en)"][:] = 0.0
    with pytest.raises(ValueError, match="RING_EN rose 0 times"):
        converter.ring_period(record)


HELD = [2228e-12] + [2228e-12 + 2 * tau for tau in (146e-12, 145e-12, 147e-12, 146e-12, 144e-12, 145e-12, 146e-12)]


@pytest.mark.parametrize("cell", [1, 4, 7])
@pytest.mark.parametrize("sign", [1, -1])
def test_pull_is_the_worst_cell_of_either_sign(cell, sign):
    running = list(HELD)
    running[cell] += sign * 2 * 0.01 * (HELD[cell] - HELD[0]) / 2
    running[2 if cell != 2 else 3] += 2 * 0.002 * 145e-12
    pull, worst = converter.ring_pull(running, HELD)
    assert pull == pytest.approx(0.01, rel=1e-6)
    assert worst == cell


def test_pull_of_the_bare_ring_moves_every_cell():
    running = list(HELD)
    running[0] -= 1.44e-12
    pull, worst = converter.ring_pull(running, HELD)
    assert pull == pytest.approx(0.72e-12 / 144e-12, rel=1e-6)
    assert worst == 5


def test_a_common_pull_cancels():
    pull, _ = converter.ring_pull([p - 1e-12 for p in HELD], HELD)
    assert pull == pytest.approx(0.0, abs=1e-12)


def test_pull_is_taken_against_the_held_rings():
    running = list(HELD)
    running[3] += 2 * 14.7e-12
    pull, _ = converter.ring_pull(running, HELD)
    assert pull == pytest.approx(0.1, rel=1e-6)
    pull, _ = converter.ring_pull(HELD, running)
    assert pull == pytest.approx(14.7 / 161.7, rel=1e-6)


@pytest.mark.parametrize("running, held", [(HELD[:7], HELD), (HELD, HELD[:7]), ([0.0] + HELD[1:], HELD)])
def test_incomplete_rings_fail(running, held):
    with pytest.raises(ValueError, match="eight positive ring periods"):
        converter.ring_pull(running, held)


def test_a_cell_faster_than_the_bare_ring_fails():
    running = list(HELD)
    running[6] = HELD[0] - 1e-12
    with pytest.raises(ValueError, match="no slower than the bare ring"):
        converter.ring_pull(running, HELD)

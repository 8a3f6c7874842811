#----------------------------------------------------------------------
# test_calibration.py  ring-count arithmetic, known answers
#----------------------------------------------------------------------
import pytest

from allot import calibration

TAU = [120e-12, 125e-12, 130e-12, 135e-12, 140e-12, 145e-12, 150e-12]
BARE = 2.0e-9


def ring_counts(delays, bare=BARE):
    periods = [bare] + [bare + 2 * tau for tau in delays]
    return calibration.counts_from_periods(periods)


def test_cell_delays_recover_each_cell():
    delays = calibration.cell_delays(ring_counts(TAU))
    for got, want in zip(delays, TAU):
        assert got == pytest.approx(want, abs=0.5e-12)


def test_counts_truncate_like_the_gated_counter():
    assert calibration.counts_from_periods([2.0e-9, 2.26e-9]) == [5120, 4530]


def test_swapped_counts_are_refused():
    counts = ring_counts(TAU)
    swapped = [counts[1], counts[0]] + counts[2:]
    with pytest.raises(ValueError):
        calibration.cell_delays(swapped)


@pytest.mark.parametrize("counts", [[5120] * 7, [5120, 0, 1, 2, 3, 4, 5, 6], [5120.0] + [4500] * 7])
def test_bad_counts_are_refused(counts):
    with pytest.raises(ValueError):
        calibration.cell_delays(counts)


@pytest.mark.parametrize("period", [0.0, -1e-9, float("nan")])
def test_bad_periods_are_refused(period):
    with pytest.raises(ValueError):
        calibration.counts_from_periods([2e-9, period])


def test_constant_code_gives_its_offset_from_mid_scale():
    delays = [130e-12] * 7
    inserted = [96] * 5 + [0, 0]
    assert calibration.calibrated_skew(inserted, 96, delays) == pytest.approx(195e-12, abs=1e-16)


def test_each_count_pairs_with_its_own_cell():
    # cell 1 alone in every cycle, then cell 7 alone: unequal delays must give unequal answers
    first = calibration.calibrated_skew([96, 0, 0, 0, 0, 0, 0], 96, TAU)
    last = calibration.calibrated_skew([0, 0, 0, 0, 0, 0, 96], 96, TAU)
    half = sum(TAU) / 2
    assert first == pytest.approx(TAU[0] - half, abs=1e-16)
    assert last == pytest.approx(TAU[6] - half, abs=1e-16)


def test_zero_skew_reads_zero_with_alternating_codes():
    delays = [130e-12] * 7
    inserted = [96, 96, 96, 48, 0, 0, 0]
    assert calibration.calibrated_skew(inserted, 96, delays) == pytest.approx(0, abs=1e-16)


@pytest.mark.parametrize("inserted, cycles", [([1] * 7, 95), ([1] * 6, 96), ([97] + [0] * 6, 96), ([0] * 7, 0)])
def test_bad_records_are_refused(inserted, cycles):
    with pytest.raises(ValueError):
        calibration.calibrated_skew(inserted, cycles, [130e-12] * 7)

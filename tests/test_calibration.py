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


def test_zero_step_known_answer_with_unequal_cells():
    inserted = [96, 96, 96, 96, 48, 0, 0]
    zero = [96, 96, 96, 48, 0, 0, 0]
    want = (TAU[3] + TAU[4]) / 2
    assert calibration.zeroed_skew(inserted, 96, zero, 96, TAU) == pytest.approx(want, abs=1e-16)


def test_zero_step_pairs_each_count_with_its_own_cell():
    first = calibration.zeroed_skew([96, 0, 0, 0, 0, 0, 0], 96, [0, 0, 0, 0, 0, 0, 96], 96, TAU)
    assert first == pytest.approx(TAU[0] - TAU[6], abs=1e-16)


def test_zero_step_cancels_a_static_offset():
    # a 37.5 ps offset shows in both readings, each window divided by its own length
    zero = [64, 64, 64, 64, 0, 0, 0]
    inserted = [96, 96, 96, 96, 96, 48, 0]
    offset = calibration.calibrated_skew(zero, 64, TAU)
    assert offset == pytest.approx(37.5e-12, abs=1e-16)
    assert calibration.calibrated_skew(inserted, 96, TAU) == pytest.approx(250e-12, abs=1e-16)
    assert calibration.zeroed_skew(inserted, 96, zero, 64, TAU) == pytest.approx(212.5e-12, abs=1e-16)


@pytest.mark.parametrize("zero, zero_cycles", [([], 0), (None, 0), ([], 96), ([0] * 7, 0)])
def test_a_missing_zero_record_is_refused(zero, zero_cycles):
    with pytest.raises(ValueError):
        calibration.zeroed_skew([48] * 7, 96, zero, zero_cycles, TAU)


@pytest.mark.parametrize("zero, zero_cycles", [([1] * 7, 95), ([1] * 7, -96), ([97] + [0] * 6, 96),
                                               ([-1] + [0] * 6, 96), ([1] * 6, 96), ([1] * 8, 96)])
def test_bad_zero_records_are_refused(zero, zero_cycles):
    with pytest.raises(ValueError):
        calibration.zeroed_skew([48] * 7, 96, zero, zero_cycles, TAU)


@pytest.mark.parametrize("inserted, cycles", [([1] * 7, 95), ([1] * 6, 96), ([97] + [0] * 6, 96)])
def test_bad_conversion_records_are_refused_with_a_zero_step(inserted, cycles):
    with pytest.raises(ValueError):
        calibration.zeroed_skew(inserted, cycles, [48] * 7, 96, TAU)


def test_zero_step_refuses_a_short_delay_list():
    with pytest.raises(ValueError):
        calibration.zeroed_skew([48] * 7, 96, [48] * 7, 96, TAU[:6])

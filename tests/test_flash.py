#----------------------------------------------------------------------
# test_flash.py  flash decisions against the integrator output
#----------------------------------------------------------------------
import numpy as np
import pytest

from allot import converter, report
from tests.cases.synthetic import LOOP_COLUMNS, PERIOD, converter_record, decided, thresholds, write_wrdata

SETTLING = converter.SETTLING_CYCLES
MEASURED = converter.MEASURED_CYCLES
CYCLES = SETTLING + MEASURED
LSB = 0.08
RINGS = {k: 2.0e-9 + 0.26e-9 * k for k in range(8)}


def sweep(count=CYCLES, lsb=LSB):
    """Integrator outputs that walk through every code interval and back."""
    pattern = [(code - 3.5) * lsb for code in list(range(8)) + list(range(6, 0, -1))]
    return [pattern[i % len(pattern)] for i in range(count)]


def flash(record):
    return converter.flash_check(record, converter.conversion_edges(record))


def kick(record, start, end, volts):
    """Add volts to OUTP - OUTN over [start, end]."""
    inside = (record.time >= start) & (record.time <= end)
    record.columns["v(xdut.outp)"] = record["v(xdut.outp)"] + np.where(inside, volts / 2, 0.0)
    record.columns["v(xdut.outn)"] = record["v(xdut.outn)"] - np.where(inside, volts / 2, 0.0)


# agreement
def test_right_decisions_give_no_errors_and_the_known_peak():
    values = sweep()
    figures = report.loop_figures(converter_record(decided(values), integrator=values))
    assert figures["flash_errors"] == 0
    assert figures["int_peak_mv"] == pytest.approx(280, abs=1e-6)
    assert figures["flash_worst_mv"] == 0


@pytest.mark.parametrize("cycle, errors", [
    (converter.LOOP_SETTLING_CYCLES - 1, 0),
    (converter.LOOP_SETTLING_CYCLES, 1),
    (converter.LOOP_SETTLING_CYCLES + 95, 1),
    (converter.LOOP_SETTLING_CYCLES + 96, 0),
])
def test_loop_counts_its_own_window(cycle, errors):
    values = sweep()
    record = converter_record(decided(values), integrator=values, flips=[(cycle, 3)])
    assert report.loop_figures(record)["flash_errors"] == errors


@pytest.mark.parametrize("flips, errors", [
    ([(SETTLING + 40, 3)], 1),
    ([(SETTLING, 7)], 1),
    ([(SETTLING + 40, 3), (SETTLING + 40, 6)], 1),
    ([(SETTLING + 40, 3), (SETTLING + 41, 3)], 2),
    ([(SETTLING - 1, 3)], 0),
])
def test_each_cycle_with_a_wrong_decision_counts_once(flips, errors):
    values = sweep()
    record = converter_record(decided(values), integrator=values, flips=flips)
    counted, _, worst = flash(record)
    assert counted == errors
    measured = [(i, k) for i, k in flips if i >= SETTLING]
    want = max([abs(values[i] - thresholds()[k - 1]) for i, k in measured], default=0.0)
    assert worst == pytest.approx(want, abs=1e-9)


def test_swapped_integrator_outputs_are_wrong_in_every_cycle():
    values = sweep()
    record = converter_record(decided(values), integrator=values)
    record.columns["v(xdut.outp)"], record.columns["v(xdut.outn)"] = record["v(xdut.outn)"], record["v(xdut.outp)"]
    assert flash(record)[0] == MEASURED


# 20 mV band around each threshold
@pytest.mark.parametrize("offset, code, errors", [(0.015, 4, 0), (0.025, 4, 1), (-0.015, 5, 0), (-0.025, 5, 1)])
def test_disagreement_inside_the_band_is_no_error(offset, code, errors):
    values = sweep()
    values[SETTLING + 50] = thresholds()[4] + offset
    codes = decided(values)
    codes[SETTLING + 50] = code
    counted, _, worst = flash(converter_record(codes, integrator=values))
    assert counted == errors
    assert worst == pytest.approx(abs(offset), abs=1e-9)


def test_thresholds_follow_the_record_ladder():
    # 100 mV steps: 70 mV with THERM_5 high is 30 mV short of th_5
    values = sweep(lsb=0.1)
    values[SETTLING + 50] = 0.07
    codes = decided(values, vrefp=0.8, vrefn=0.4)
    codes[SETTLING + 50] = 5
    counted, _, worst = flash(converter_record(codes, integrator=values, vrefp=0.8, vrefn=0.4))
    assert counted == 1
    assert worst == pytest.approx(0.03, abs=1e-9)


# peak over the measured cycles
@pytest.mark.parametrize("first, second", [(-0.31, 0.22), (0.22, -0.31), (0.31, -0.22), (-0.22, 0.31)])
def test_peak_is_the_largest_excursion_of_either_sign(first, second):
    # the larger excursion of a settling cycle must stay out of the peak
    values = [0.04 if i % 2 else -0.04 for i in range(CYCLES)]
    values[SETTLING - 1] = -0.4
    values[SETTLING + 30] = first
    values[SETTLING + 60] = second
    errors, peak, worst = flash(converter_record(decided(values), integrator=values))
    assert (errors, worst) == (0, 0.0)
    assert peak == pytest.approx(0.31, abs=1e-9)


def test_peak_is_taken_at_the_strobes_only():
    # a pump pulse between strobes swings the outputs but is not the peak
    values = sweep()
    record = converter_record(decided(values), integrator=values)
    edges = converter.conversion_edges(record)
    kick(record, edges[30] + 1e-9, edges[30] + 2e-9, 0.5)
    assert flash(record)[1] == pytest.approx(0.28, abs=1e-9)


# strobe timing
def test_disturbance_after_the_strobe_is_no_error():
    values = sweep()
    record = converter_record(decided(values), integrator=values)
    edges = converter.conversion_edges(record)
    edge = edges[20]
    kick(record, edge - PERIOD / 2 + 1e-9, edge + 0.2e-9, 0.2)
    assert flash(record)[0] == 0


def test_disturbance_held_through_the_strobe_is_an_error():
    values = sweep()
    record = converter_record(decided(values), integrator=values)
    edges = converter.conversion_edges(record)
    strobe = converter.strobe_times(record, edges)[20]
    kick(record, strobe - 1e-9, strobe + 0.1e-9, 0.2)
    assert flash(record)[0] == 1


def test_strobes_are_the_falling_edges_half_a_cycle_ahead():
    record = converter_record([4] * CYCLES)
    edges = converter.conversion_edges(record)
    strobes = converter.strobe_times(record, edges)
    assert edges - strobes == pytest.approx(np.full(MEASURED, PERIOD / 2), abs=1e-12)
    assert strobes[0] < edges[0] < strobes[1]


# both windows of the accuracy bench
@pytest.mark.parametrize("zero_flip, flip", [((SETTLING + 68, 7), (SETTLING + 5, 4)),
                                             ((SETTLING + 5, 4), (SETTLING + 68, 7))])
def test_accuracy_adds_errors_and_takes_the_larger_peak_and_worst(zero_flip, flip):
    # sweep index 84 holds -280 mV, 520 mV below th_7, and index 21 holds +280 mV, 280 mV above th_4
    zero_values = sweep()
    zero_values[SETTLING + 10] = -0.3
    values = sweep()
    record = converter_record(decided(values), integrator=values, flips=[flip],
                              zero_codes=decided(zero_values), zero_integrator=zero_values,
                              zero_flips=[zero_flip], rings=RINGS)
    figures = report.accuracy_figures(record)
    assert figures["flash_errors"] == 2
    assert figures["int_peak_mv"] == pytest.approx(300, abs=1e-6)
    assert figures["flash_worst_mv"] == pytest.approx(520, abs=1e-6)


def test_accuracy_peak_may_come_from_the_conversion():
    zero_values = sweep()
    values = sweep()
    values[SETTLING + 10] = 0.33
    record = converter_record(decided(values), integrator=values, zero_codes=decided(zero_values),
                              zero_integrator=zero_values, rings=RINGS)
    figures = report.accuracy_figures(record)
    assert figures["flash_errors"] == 0
    assert figures["int_peak_mv"] == pytest.approx(330, abs=1e-6)


# records that cannot be checked
@pytest.mark.parametrize("column", ["v(xdut.outp)", "v(xdut.outn)", "v(vrefp)", "v(vrefn)", "v(therm4)"])
def test_missing_column_fails(column):
    record = converter_record([4] * CYCLES)
    del record.columns[column]
    with pytest.raises(KeyError):
        report.loop_figures(record)


@pytest.mark.parametrize("column, where", [("v(xdut.outp)", "strobe"), ("v(xdut.outp)", "between"),
                                           ("v(therm3)", "edge"), ("v(vrefn)", "strobe")])
def test_record_that_is_not_a_number_fails(column, where):
    record = converter_record([4] * CYCLES)
    edges = converter.conversion_edges(record)
    instant = {"strobe": edges[30] - PERIOD / 2, "between": edges[30] + 2e-9, "edge": edges[30]}[where]
    index = np.searchsorted(record.time, instant)
    record.columns[column][index - 2:index + 2] = np.nan
    with pytest.raises(ValueError):
        flash(record)


def test_record_file_with_a_nan_fails(tmp_path):
    # ngspice writes nan for a failed point, and float() reads it without complaint
    record = converter_record([4] * CYCLES)
    strobe = converter.strobe_times(record, converter.conversion_edges(record))[50]
    record.columns["v(xdut.outn)"][np.searchsorted(record.time, strobe)] = np.nan
    path = tmp_path / "loop.txt"
    write_wrdata(record, path, LOOP_COLUMNS)
    assert " nan " in path.read_text().lower()
    with pytest.raises(ValueError):
        report.main(["report", "loop", str(path)])


def test_reversed_ladder_fails():
    record = converter_record([4] * CYCLES)
    record.columns["v(vrefp)"], record.columns["v(vrefn)"] = record["v(vrefn)"], record["v(vrefp)"]
    with pytest.raises(ValueError):
        flash(record)

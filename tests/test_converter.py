#----------------------------------------------------------------------
# test_converter.py  whole-converter figures on known records
#----------------------------------------------------------------------
import numpy as np
import pytest

from allot import converter, report
from allot.waves import crossings, read_wrdata
from tests.cases.synthetic import LOOP_COLUMNS, PERIOD, VDD, converter_record, write_wrdata

CYCLES = converter.SETTLING_CYCLES + converter.MEASURED_CYCLES
LOOP_CYCLES = converter.LOOP_SETTLING_CYCLES + converter.MEASURED_CYCLES
TAU = [120e-12, 125e-12, 130e-12, 135e-12, 140e-12, 145e-12, 150e-12]


def alternating(low, high, count=CYCLES):
    return [low if i % 2 else high for i in range(count)]


def test_mean_code_skips_settling_cycles():
    # settling cycles hold code 0, measured ones alternate 5 and 6
    codes = [0] * converter.LOOP_SETTLING_CYCLES + alternating(5, 6, converter.MEASURED_CYCLES)
    figures = report.loop_figures(converter_record(codes))
    assert figures["mean_code"] == pytest.approx(5.5)
    assert figures["code_offset"] == pytest.approx(2.0)
    assert figures["extra_edges"] == 0 and figures["missing_edges"] == 0


def test_code_offset_keeps_its_sign():
    figures = report.loop_figures(converter_record([1] * CYCLES))
    assert figures["code_offset"] == pytest.approx(-2.5)
    assert figures["abs_code_offset"] == pytest.approx(2.5)


def test_extra_and_missing_line_edges_are_counted():
    record = converter_record([3] * CYCLES, extra_line_edges=[20, 40], dropped_line_edges=[30])
    extra, missing = converter.edge_count_errors(record, converter.conversion_edges(record))
    assert (extra, missing) == (1, 0)
    record = converter_record([3] * CYCLES, dropped_line_edges=[30, 31])
    assert converter.edge_count_errors(record, converter.conversion_edges(record)) == (0, 2)


def test_summing_node_common_mode_is_reported():
    figures = report.loop_figures(converter_record([4] * CYCLES, sum_offset=-0.025))
    assert figures["sum_cm_abs_mv"] == pytest.approx(25, abs=0.01)


def test_short_record_fails():
    assert report.loop_figures(converter_record([4] * LOOP_CYCLES))["mean_code"] == 4
    with pytest.raises(ValueError):
        report.loop_figures(converter_record([4] * (LOOP_CYCLES - 1)))


def test_ring_periods_follow_the_inserted_cell():
    periods = {k: 2.0e-9 + 0.26e-9 * k + 0.01e-9 * k * k for k in range(8)}
    record = converter_record([4] * 2, rings=periods)
    for got, k in zip(converter.ring_periods(record), range(8)):
        assert got == pytest.approx(periods[k], rel=1e-3)


def test_a_stopped_ring_fails():
    periods = {k: 2.0e-9 for k in range(8)}
    periods[5] = 100e-9
    with pytest.raises(ValueError):
        converter.ring_periods(converter_record([4] * 2, rings=periods))


def test_accuracy_reads_skew_from_ring_delays():
    # cells of 130 ps except cell 5 of 160 ps; code 5 every cycle, code 4 in the zero step
    delays = [130e-12] * 7
    delays[4] = 160e-12
    periods = {0: 2.0e-9}
    periods.update({k: 2.0e-9 + 2 * tau for k, tau in enumerate(delays, start=1)})
    record = converter_record([5] * CYCLES, rings=periods, zero_codes=[4] * CYCLES)
    figures = report.accuracy_figures(record)
    nozero = sum(delays[:5]) - sum(delays) / 2
    assert figures["skew_nozero_ps"] == pytest.approx(nozero * 1e12, abs=1.0)
    assert figures["zero_ps"] == pytest.approx((sum(delays[:4]) - sum(delays) / 2) * 1e12, abs=1.0)
    assert figures["skew_ps"] == pytest.approx(160, abs=1.0)
    assert figures["error_ps"] == pytest.approx(40, abs=1.0)
    assert figures["tau5_ps"] == pytest.approx(160, abs=0.5)


def test_accuracy_cancels_a_static_offset_with_the_zero_step():
    # unequal cells; the zero step reads 37.5 ps of offset, the conversion 250 ps without the step
    periods = {0: 2.0e-9}
    periods.update({k: 2.0e-9 + 2 * tau for k, tau in enumerate(TAU, start=1)})
    zero_codes = [0] * converter.SETTLING_CYCLES + [4] * converter.MEASURED_CYCLES
    codes = [7] * converter.SETTLING_CYCLES + alternating(5, 6, converter.MEASURED_CYCLES)
    figures = report.accuracy_figures(converter_record(codes, rings=periods, zero_codes=zero_codes))
    assert figures["zero_mean_code"] == pytest.approx(4.0)
    assert figures["mean_code"] == pytest.approx(5.5)
    assert figures["zero_ps"] == pytest.approx(37.5, abs=1.5)
    assert figures["skew_nozero_ps"] == pytest.approx(250, abs=1.5)
    assert figures["skew_ps"] == pytest.approx(212.5, abs=1.5)
    assert figures["error_ps"] == pytest.approx(12.5, abs=1.5)
    for k, tau in enumerate(TAU, start=1):
        assert figures[f"tau{k}_ps"] == pytest.approx(tau * 1e12, abs=0.5)


def test_accuracy_without_a_zero_record_fails():
    periods = {k: 2.0e-9 + 0.26e-9 * k for k in range(8)}
    with pytest.raises(KeyError):
        report.accuracy_figures(converter_record([4] * CYCLES, rings=periods))


def test_power_counts_every_source_by_magnitude():
    periods = {k: 2.0e-9 + 0.26e-9 * k for k in range(8)}
    options = dict(rings=periods, zero_codes=[4] * CYCLES, supply_current=1e-3)
    sinking = converter_record([4] * CYCLES, vcm_current=50e-6, **options)
    sourcing = converter_record([4] * CYCLES, vcm_current=-50e-6, **options)
    want = (1e-3 * 1.2 + 10e-6 * 0.76 + 10e-6 * 0.44 + 50e-6 * 0.6) * 1e3
    assert report.accuracy_figures(sinking)["power_mw"] == pytest.approx(want, rel=1e-6)
    assert report.accuracy_figures(sourcing)["power_mw"] == pytest.approx(want, rel=1e-6)


@pytest.mark.parametrize("delay", [0, 3, -2])
def test_zero_and_conversion_windows_are_found_at_their_cycles(delay):
    # settling codes differ from the counted ones, so a window one cycle off changes the mean
    zero_codes = [7] * converter.SETTLING_CYCLES + alternating(3, 4, converter.MEASURED_CYCLES)
    codes = [0] * converter.SETTLING_CYCLES + alternating(5, 6, converter.MEASURED_CYCLES)
    record = converter_record(codes, zero_codes=zero_codes, zero_delay=delay)
    zero = converter.zero_edges(record)
    edges = converter.conversion_edges(record)
    assert len(zero) == len(edges) == converter.MEASURED_CYCLES
    assert converter.mean_code(record, zero) == pytest.approx(3.5)
    assert converter.mean_code(record, edges) == pytest.approx(5.5)

    half = VDD / 2
    cal_fall = crossings(record.time, record["v(cal)"], half, rising=False)[0]
    zero_rise = crossings(record.time, record["v(zero)"], half, rising=True)[0]
    zero_fall = crossings(record.time, record["v(zero)"], half, rising=False)[0]
    skipped = converter.SETTLING_CYCLES * PERIOD
    assert skipped < zero[0] - max(cal_fall, zero_rise) < skipped + PERIOD
    assert skipped < edges[0] - zero_fall < skipped + PERIOD
    assert zero[-1] < zero_fall
    if delay > 0:
        assert zero_rise - cal_fall == pytest.approx(delay * PERIOD, abs=1e-12)


def zero_step_record():
    return converter_record([4] * CYCLES, zero_codes=[4] * CYCLES, zero_delay=2)


def test_zero_that_never_rises_fails():
    record = zero_step_record()
    record.columns["v(zero)"] = np.zeros_like(record.time)
    for measure in (converter.zero_edges, converter.conversion_edges):
        with pytest.raises(ValueError, match="ZERO never rose"):
            measure(record)


def test_zero_that_falls_too_early_fails():
    record = converter_record([4] * CYCLES, zero_codes=[4] * (CYCLES - 1))
    with pytest.raises(ValueError, match="while ZERO was high"):
        converter.zero_edges(record)


def test_zero_still_high_at_the_end_fails():
    record = zero_step_record()
    zero_rise = crossings(record.time, record["v(zero)"], VDD / 2, rising=True)[0]
    record.columns["v(zero)"] = np.where(record.time > zero_rise, VDD, 0.0)
    for measure in (converter.zero_edges, converter.conversion_edges):
        with pytest.raises(ValueError, match="still high"):
            measure(record)


def test_zero_that_rises_twice_fails():
    record = zero_step_record()
    late = record.time > record.time[-1] - 3 * PERIOD
    record.columns["v(zero)"] = np.where(late, VDD, record["v(zero)"])
    record.columns["v(zero)"][-1] = 0.0
    with pytest.raises(ValueError, match="rose 2 times"):
        converter.zero_edges(record)


def test_zero_pulse_inside_calibration_is_no_zero_step():
    record = zero_step_record()
    cal_fall = crossings(record.time, record["v(cal)"], VDD / 2, rising=False)[0]
    record.columns["v(zero)"] = np.where(record.time < cal_fall - PERIOD, VDD, 0.0)
    with pytest.raises(ValueError, match="ZERO never rose"):
        converter.zero_edges(record)


def test_report_reads_the_record_file(tmp_path, capsys):
    path = tmp_path / "loop.txt"
    write_wrdata(converter_record([6] * CYCLES), path, LOOP_COLUMNS)
    assert report.main(["report", "loop", str(path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["code_offset"]) == pytest.approx(2.5)
    assert float(lines["flash_errors"]) == 0
    assert float(lines["int_peak_mv"]) == pytest.approx(200, abs=1e-3)
    assert read_wrdata(path).time[0] == 0


def test_each_bench_reports_its_own_figures():
    loop = ["mean_code", "code_offset", "abs_code_offset", "extra_edges", "missing_edges", "sum_cm_abs_mv",
            "flash_errors", "int_peak_mv", "flash_worst_mv"]
    accuracy = ["mean_code", "zero_mean_code", "skew_ps", "error_ps", "skew_nozero_ps", "zero_ps", "power_mw",
                "flash_errors", "int_peak_mv", "flash_worst_mv"] + [f"tau{k}_ps" for k in range(1, 8)]
    assert list(report.loop_figures(converter_record([4] * CYCLES))) == loop
    periods = {k: 2.0e-9 + 0.26e-9 * k for k in range(8)}
    record = converter_record([4] * CYCLES, rings=periods, zero_codes=[4] * CYCLES)
    assert list(report.accuracy_figures(record)) == accuracy


def test_report_refuses_an_unknown_bench():
    assert report.main(["report", "nosuchbench"]) == 2


def accuracy_file(tmp_path):
    delays = [130e-12] * 7
    delays[4] = 160e-12
    periods = {0: 2.0e-9}
    periods.update({k: 2.0e-9 + 2 * tau for k, tau in enumerate(delays, start=1)})
    record = converter_record([5] * CYCLES, rings=periods, zero_codes=[4] * CYCLES)
    path = tmp_path / "accuracy.txt"
    write_wrdata(record, path, list(record.columns))
    return path


@pytest.mark.parametrize("setting, error", [(None, 40), ("-100e-12", 260), ("160e-12", 0)])
def test_accuracy_error_is_taken_against_the_swept_skew(tmp_path, capsys, monkeypatch, setting, error):
    # the reading is 160 ps; a sweep gives its own true skew, the deck's 200 ps otherwise
    path = accuracy_file(tmp_path)
    monkeypatch.delenv("SIGNOFF_SKEW", raising=False)
    if setting is not None:
        monkeypatch.setenv("SIGNOFF_SKEW", setting)
    assert report.main(["report", "accuracy", str(path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["error_ps"]) == pytest.approx(error, abs=1.0)


def test_accuracy_refuses_a_garbled_swept_skew(tmp_path, monkeypatch):
    path = accuracy_file(tmp_path)
    monkeypatch.setenv("SIGNOFF_SKEW", "200ps")
    with pytest.raises(ValueError):
        report.main(["report", "accuracy", str(path)])

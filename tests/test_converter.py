#----------------------------------------------------------------------
# test_converter.py  whole-converter figures on known records
#----------------------------------------------------------------------
import pytest

from allot import converter, report
from allot.waves import read_wrdata
from tests.cases.synthetic import converter_record, write_wrdata

CYCLES = converter.SETTLING_CYCLES + converter.MEASURED_CYCLES


def alternating(low, high, count=CYCLES):
    return [low if i % 2 else high for i in range(count)]


def test_mean_code_skips_settling_cycles():
    # settling cycles hold code 0, measured ones alternate 5 and 6
    codes = [0] * converter.SETTLING_CYCLES + alternating(5, 6, converter.MEASURED_CYCLES)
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
    with pytest.raises(ValueError):
        report.loop_figures(converter_record([4] * (CYCLES - 3)))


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
    # cells of 130 ps except cell 5 of 160 ps; code 5 every cycle
    delays = [130e-12] * 7
    delays[4] = 160e-12
    periods = {0: 2.0e-9}
    periods.update({k: 2.0e-9 + 2 * tau for k, tau in enumerate(delays, start=1)})
    record = converter_record([5] * CYCLES, rings=periods)
    figures = report.accuracy_figures(record)
    want = sum(delays[:5]) - sum(delays) / 2
    assert figures["skew_ps"] == pytest.approx(want * 1e12, abs=1.0)
    assert figures["error_ps"] == pytest.approx(abs(want - 200e-12) * 1e12, abs=1.0)
    assert figures["tau5_ps"] == pytest.approx(160, abs=0.5)


def test_power_counts_every_source_by_magnitude():
    periods = {k: 2.0e-9 + 0.26e-9 * k for k in range(8)}
    sinking = converter_record([4] * CYCLES, rings=periods, supply_current=1e-3, vcm_current=50e-6)
    sourcing = converter_record([4] * CYCLES, rings=periods, supply_current=1e-3, vcm_current=-50e-6)
    want = (1e-3 * 1.2 + 10e-6 * 0.76 + 10e-6 * 0.44 + 50e-6 * 0.6) * 1e3
    assert report.accuracy_figures(sinking)["power_mw"] == pytest.approx(want, rel=1e-6)
    assert report.accuracy_figures(sourcing)["power_mw"] == pytest.approx(want, rel=1e-6)


def test_report_reads_the_record_file(tmp_path, capsys):
    path = tmp_path / "loop.txt"
    write_wrdata(converter_record([6] * CYCLES), path)
    assert report.main(["report", "loop", str(path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["code_offset"]) == pytest.approx(2.5)
    assert read_wrdata(path).time[0] == 0


def test_report_refuses_an_unknown_bench():
    assert report.main(["report", "nosuchbench"]) == 2

#----------------------------------------------------------------------
# test_logic_counts.py  allot_ctrl counts and flow check figures
#----------------------------------------------------------------------
import importlib.util
import shutil
from pathlib import Path

import pytest

from allot import converter
from tests.cases.synthetic import converter_record

CYCLES = converter.SETTLING_CYCLES + converter.MEASURED_CYCLES
PERIODS = {k: 2.0e-9 + 0.25e-9 * k for k in range(8)}
RING_WINDOW = 60e-9


def record():
    zero = [3, 4] * (CYCLES // 2)
    codes = [5, 4] * (CYCLES // 2)
    return converter_record(codes, rings=PERIODS, zero_codes=zero)


def counts(**changes):
    # gates 20 ns long inside each synthetic ring window; M in whole periods, a multiple of 4
    values = {}
    for k, period in PERIODS.items():
        opened = (5e-9 + k * RING_WINDOW + 10e-9) * 1e9
        values[f"gate_open{k}"] = opened
        values[f"gate_close{k}"] = opened + 20.0
        values[f"m{k}"] = 4 * round(20e-9 / period / 4)
    for k in range(1, 8):
        values[f"n{k}"] = converter.MEASURED_CYCLES if k <= 4 else (converter.MEASURED_CYCLES // 2 if k == 5 else 0)
        values[f"n0_{k}"] = converter.MEASURED_CYCLES if k <= 3 else (converter.MEASURED_CYCLES // 2 if k == 4 else 0)
    values.update(changes)
    return values


def test_counts_that_match_the_record_pass():
    figures = converter.ring_count_check(record(), counts())
    assert figures["ring_count_errors"] == 0
    assert figures["code_count_errors"] == 0
    assert figures["ring_count_worst"] <= converter.RING_COUNT_STEP


def test_a_doubled_ring_count_is_caught():
    doubled = counts(m3=2 * counts()["m3"])
    assert converter.ring_count_check(record(), doubled)["ring_count_errors"] == 1


def test_a_ring_count_one_step_short_is_caught_only_past_the_step():
    base = counts()
    short = counts(m6=base["m6"] - 8)
    assert converter.ring_count_check(record(), short)["ring_count_errors"] == 1


def test_a_code_count_one_cycle_short_is_caught_in_either_window():
    base = counts()
    assert converter.ring_count_check(record(), counts(n5=base["n5"] - 1))["code_count_errors"] == 1
    assert converter.ring_count_check(record(), counts(n0_4=base["n0_4"] + 1))["code_count_errors"] == 1


def test_swapped_zero_and_conversion_counts_are_caught():
    base = counts()
    swapped = counts(**{f"n{k}": base[f"n0_{k}"] for k in range(1, 8)},
                     **{f"n0_{k}": base[f"n{k}"] for k in range(1, 8)})
    assert converter.ring_count_check(record(), swapped)["code_count_errors"] >= 2


def test_a_missing_count_fails():
    values = counts()
    del values["m7"]
    with pytest.raises(ValueError, match="m7"):
        converter.ring_count_check(record(), values)


def test_a_gate_that_closes_before_it_opens_fails():
    values = counts(gate_close2=counts()["gate_open2"] - 1.0)
    with pytest.raises(ValueError, match="ring 2"):
        converter.ring_count_check(record(), values)


def test_counts_file_is_read_and_a_garbled_one_fails(tmp_path):
    good = tmp_path / "counts.txt"
    good.write_text("gate = 2\nm0 = 8\n")
    assert converter.read_counts(good) == {"gate": 2.0, "m0": 8.0}
    for text in ("m0 8\n", "m0 = eight\n", "m0 = 8\nm0 = 8\n"):
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(ValueError):
            converter.read_counts(bad)


#----------------------------------------------------------------------
# Flow check reports
#----------------------------------------------------------------------
CASES = Path(__file__).parent / "cases"
_spec = importlib.util.spec_from_file_location("violations", Path(__file__).parents[1] / "flow" / "violations.py")
violations = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(violations)


def check_folder(folder, slow_pulse="flow_checks_met.txt", fast_pulse="flow_checks_met.txt"):
    for corner in violations.CORNERS:
        for check in violations.CHECKS:
            source = "flow_checks_met.txt"
            if check == "min_pulse_width":
                source = slow_pulse if corner == "slow" else fast_pulse
            shutil.copy(CASES / source, folder / f"checks_{corner}_{check}.txt")
    return folder


def test_violators_are_counted_exactly():
    text = (CASES / "flow_checks_violated.txt").read_text()
    assert violations.count_violators(text, "violated") == 2
    assert violations.count_violators((CASES / "flow_checks_met.txt").read_text(), "met") == 0


def test_a_report_without_items_fails():
    with pytest.raises(ValueError, match="no checked item"):
        violations.count_violators((CASES / "flow_checks_empty.txt").read_text(), "empty")
    with pytest.raises(ValueError, match="no checked item"):
        violations.count_violators("", "blank")


def test_a_verdict_against_its_slack_fails():
    with pytest.raises(ValueError, match="marked VIOLATED"):
        violations.count_violators((CASES / "flow_checks_garbled.txt").read_text(), "garbled")


def test_corners_are_reported_and_summed_in_either_order(tmp_path):
    slow = tmp_path / "slow"
    fast = tmp_path / "fast"
    slow.mkdir()
    fast.mkdir()
    first = violations.figures(check_folder(slow, slow_pulse="flow_checks_violated.txt"))
    second = violations.figures(check_folder(fast, fast_pulse="flow_checks_violated.txt"))
    assert (first["min_pulse_violations_slow"], first["min_pulse_violations_fast"]) == (2, 0)
    assert (second["min_pulse_violations_slow"], second["min_pulse_violations_fast"]) == (0, 2)
    assert first["min_pulse_violations"] == second["min_pulse_violations"] == 2
    assert first["slew_violations"] == first["cap_violations"] == 0


def test_a_missing_report_fails(tmp_path):
    folder = check_folder(tmp_path)
    (folder / "checks_fast_max_capacitance.txt").unlink()
    with pytest.raises(ValueError, match="checks_fast_max_capacitance.txt: missing"):
        violations.figures(folder)

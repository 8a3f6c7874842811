#----------------------------------------------------------------------
# test_flow_checks.py  violator counts of the flow's check reports
#----------------------------------------------------------------------
import importlib.util
import shutil
from pathlib import Path

import pytest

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

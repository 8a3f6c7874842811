#----------------------------------------------------------------------
# test_logic_counts.py  allot_ctrl counts held against a record
#----------------------------------------------------------------------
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

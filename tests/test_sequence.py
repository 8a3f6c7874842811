#----------------------------------------------------------------------
# test_sequence.py  sequence bench counts held against a record
#----------------------------------------------------------------------
import pytest

from allot import converter
from tests.cases.synthetic import EDGE, converter_record

PERIODS = {0: 2.2e-9, 7: 3.4e-9}
RING_WINDOW = 60e-9
ZERO = [3, 4, 3, 4]
CODES = [5, 6, 5, 4]


def record():
    return converter_record(CODES, rings=PERIODS, zero_codes=ZERO)


def ring_edge(slot, k, index):
    """Half-supply crossing (s) of RING_OUT rising edge index of the synthetic ring in slot."""
    return 5e-9 + slot * RING_WINDOW + 0.3e-9 + index * PERIODS[k] + EDGE / 2


def counts(rec, **changes):
    # gates resampled 1 ps after ring edges 2 and 6, so edges 3 to 6 count
    values = {}
    for slot, k in enumerate(sorted(PERIODS)):
        values[f"gate_open{k}"] = (ring_edge(slot, k, 2) + 1e-12) * 1e9
        values[f"gate_close{k}"] = (ring_edge(slot, k, 6) + 1e-12) * 1e9
        values[f"m{k}"] = 4
    zero_start, zero_end = converter.zero_window(rec)
    values.update(zero_open=zero_start * 1e9, zero_cycles=len(ZERO), window_open=zero_end * 1e9,
                  window_cycles=len(CODES))
    for k in range(1, 8):
        values[f"n0_{k}"] = sum(code >= k for code in ZERO)
        values[f"n{k}"] = sum(code >= k for code in CODES)
    values.update(changes)
    return values


def test_counts_that_match_the_record_pass():
    rec = record()
    figures = converter.sequence_check(rec, counts(rec), sorted(PERIODS))
    assert figures == {"ring_count_errors": 0, "ring_count_worst": 0, "code_count_errors": 0}


@pytest.mark.parametrize("m", [2, 3, 5, 8])
def test_a_ring_count_off_by_one_or_by_twice_fails(m):
    rec = record()
    figures = converter.sequence_check(rec, counts(rec, m7=m), sorted(PERIODS))
    assert figures["ring_count_errors"] == 1
    assert figures["ring_count_worst"] == abs(m - 4)


def test_the_edge_that_clocks_the_opening_is_left_out():
    rec = record()
    opened = ring_edge(0, 0, 2) * 1e9 - 1e-3
    figures = converter.sequence_check(rec, counts(rec, gate_open0=opened), sorted(PERIODS))
    assert figures["ring_count_errors"] == 1


def test_swapped_gate_edges_fail():
    rec = record()
    values = counts(rec)
    values["gate_open0"], values["gate_close0"] = values["gate_close0"], values["gate_open0"]
    with pytest.raises(ValueError, match="not after it opens"):
        converter.sequence_check(rec, values, sorted(PERIODS))


def test_a_gate_outside_the_ring_fails():
    rec = record()
    with pytest.raises(ValueError, match="no RING_OUT edge"):
        converter.sequence_check(rec, counts(rec, gate_open7=1.0, gate_close7=2.0), sorted(PERIODS))


@pytest.mark.parametrize("name, value, errors", [("n3", 3, 1), ("n0_4", 0, 1), ("n5", 4, 1), ("n0_1", 4, 0)])
def test_each_code_count_is_held_against_its_window(name, value, errors):
    rec = record()
    figures = converter.sequence_check(rec, counts(rec, **{name: value}), sorted(PERIODS))
    assert figures["code_count_errors"] == errors


def test_swapped_windows_are_seen():
    rec = record()
    values = counts(rec)
    values["zero_open"], values["window_open"] = values["window_open"], values["zero_open"]
    figures = converter.sequence_check(rec, values, sorted(PERIODS))
    assert figures["code_count_errors"] > 0


@pytest.mark.parametrize("missing", ["m0", "gate_close7", "zero_cycles", "n0_7", "window_open"])
def test_a_missing_count_fails(missing):
    rec = record()
    values = counts(rec)
    del values[missing]
    with pytest.raises(ValueError, match=missing):
        converter.sequence_check(rec, values, sorted(PERIODS))


def test_a_window_longer_than_the_record_fails():
    rec = record()
    with pytest.raises(ValueError, match="CLKA cycles"):
        converter.sequence_check(rec, counts(rec, window_cycles=40), sorted(PERIODS))


def test_counts_file_is_read_and_a_garbled_one_fails(tmp_path):
    good = tmp_path / "counts.txt"
    good.write_text("gate = 2\nm0 = 8\n")
    assert converter.read_counts(good) == {"gate": 2.0, "m0": 8.0}
    for text in ("m0 8\n", "m0 = eight\n", "m0 = 8\nm0 = 8\n"):
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(ValueError):
            converter.read_counts(bad)

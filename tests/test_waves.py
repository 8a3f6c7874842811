#----------------------------------------------------------------------
# test_waves.py  record reading and edge timing
#----------------------------------------------------------------------
import os

import numpy as np
import pytest

from allot.waves import crossings, high_windows, read_wrdata, time_mean

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_crossing_time_is_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.0, 1.2, 1.2])
    assert crossings(time, values, 0.6) == pytest.approx([1.5])
    assert crossings(time, values, 0.3) == pytest.approx([1.25])


def test_rising_and_falling_edges_are_told_apart():
    time = np.arange(6.0)
    values = np.array([0, 1, 1, 0, 0, 1.0])
    assert crossings(time, values, 0.5, rising=True) == pytest.approx([0.5, 4.5])
    assert crossings(time, values, 0.5, rising=False) == pytest.approx([2.5])


def test_windows_include_a_record_that_starts_high():
    time = np.arange(6.0)
    values = np.array([1, 1, 0, 0, 1, 1.0])
    assert high_windows(time, values, 0.5) == [(0.0, 1.5), (3.5, 5.0)]


def test_wrdata_record_is_read_by_name():
    record = read_wrdata(os.path.join(CASES, "wrdata_good.txt"))
    assert list(record.time) == pytest.approx([0, 1e-12, 2e-12])
    assert list(record["v(xdut.cka_d)"]) == pytest.approx([0, 0.6, 1.2])
    with pytest.raises(KeyError):
        record["v(nothere)"]


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "wrdata_no_header.txt",
                                  "wrdata_one_row.txt", "wrdata_backwards.txt"])
def test_bad_records_fail(name):
    with pytest.raises(ValueError):
        read_wrdata(os.path.join(CASES, name))


def test_missing_record_fails():
    with pytest.raises(OSError):
        read_wrdata(os.path.join(CASES, "no_such_record.txt"))


def test_time_mean_weights_uneven_steps():
    # dense sampling of a short -0.3 V spike must not outweigh the long quiet part at 0 V
    time = np.concatenate([np.linspace(0, 1e-10, 101), [5e-9, 10e-9]])
    values = np.concatenate([np.full(101, -0.3), [0.0, 0.0]])
    mean = time_mean(time, values, 0, 10e-9)
    # -0.3 V for 0.1 ns, a ramp to 0 V until 5 ns, then 0 V: (-3e-11 - 7.35e-10) / 10 ns
    assert mean == pytest.approx(-0.0765, rel=1e-6)
    assert values.mean() == pytest.approx(-0.294, abs=1e-3)


def test_time_mean_of_a_ramp_is_its_midpoint():
    time = np.array([0.0, 1.0, 1.5, 4.0])
    assert time_mean(time, 2 * time, 0.0, 4.0) == pytest.approx(4.0)
    assert time_mean(time, -2 * time, 0.0, 4.0) == pytest.approx(-4.0)


def test_time_mean_of_an_empty_window_fails():
    with pytest.raises(ValueError):
        time_mean(np.arange(4.0), np.arange(4.0), 1.2, 1.8)

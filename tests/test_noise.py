#----------------------------------------------------------------------
# test_noise.py  noise spectra referred to input time
#----------------------------------------------------------------------
import math
import os

import numpy as np
import pytest

from allot import noise
from allot.waves import Record

CASES = os.path.join(os.path.dirname(__file__), "cases")

PERIOD = 10e-9
FREQ = np.geomspace(1e3, 1e12, 181)


def close(expected, rel):
    # pytest.approx alone passes anything within 1e-12 of a tiny figure
    return pytest.approx(expected, rel=rel, abs=0)


def one_pole(level, corner):
    return level / (1 + (FREQ / corner) ** 2)


def band_power(level, corner, low=noise.LOW, high=noise.HIGH):
    return level * corner * (math.atan(high / corner) - math.atan(low / corner))


#----------------------------------------------------------------------
# Spectra to sequences
#----------------------------------------------------------------------
def test_sampled_white_noise_has_its_band_power():
    psd = one_pole(1e-16, 1e9)
    assert noise.sequence_variance(FREQ, psd) == close(band_power(1e-16, 1e9), 0.005)


def test_mean_of_white_samples_falls_as_one_over_n():
    psd = one_pole(1e-16, 1e9)
    expected = band_power(1e-16, 1e9) / 96
    assert noise.sequence_variance(FREQ, psd, cycles=96) == close(expected, 0.01)


def test_differenced_samples_double_and_telescope():
    psd = one_pole(1e-16, 1e9)
    power = band_power(1e-16, 1e9)
    assert noise.sequence_variance(FREQ, psd, difference=True) == close(2 * power, 0.01)
    expected = 2 * power / 96 ** 2
    assert noise.sequence_variance(FREQ, psd, cycles=96, difference=True) == close(expected, 0.01)


def test_flicker_does_not_average():
    # Below 1 / (N T) the samples of the mean are all alike.
    psd = 1e-10 * 1e3 / FREQ / (1 + (FREQ / 1e6) ** 2)
    single = noise.sequence_variance(FREQ, psd)
    mean = noise.sequence_variance(FREQ, psd, cycles=96)
    assert mean / single > 0.5


def test_charge_in_a_window_of_white_current():
    # variance of the integral over w of a one-pole process, in closed form
    level, corner, width = 1e-23, 20e9, 300e-12
    expected = level * width / 2 - level * (1 - math.exp(-2 * math.pi * corner * width)) / (4 * math.pi * corner)
    result = noise.sequence_variance(FREQ, one_pole(level, corner), window=width)
    assert result == close(expected, 0.01)


def test_spectrum_that_has_not_rolled_off_fails():
    with pytest.raises(ValueError, match="rolled off"):
        noise.sequence_variance(FREQ, np.full_like(FREQ, 1e-16))


def test_band_outside_the_spectrum_fails():
    with pytest.raises(ValueError, match="outside"):
        noise.sequence_variance(FREQ[FREQ > 1e5], one_pole(1e-16, 1e9)[FREQ > 1e5])


#----------------------------------------------------------------------
# Line
#----------------------------------------------------------------------
def test_edge_jitter_is_noise_over_slew():
    psd = one_pole(1e-16, 1e9)
    expected = math.sqrt(band_power(1e-16, 1e9)) / 10e9
    assert noise.edge_jitter(FREQ, psd, 10e9) == close(expected, 0.005)


def test_edge_jitter_with_swapped_arguments_fails():
    psd = one_pole(1e-16, 1e9)
    with pytest.raises(ValueError):
        noise.edge_jitter(psd, FREQ, 10e9)
    with pytest.raises((ValueError, TypeError)):
        noise.edge_jitter(FREQ, 10e9, psd)
    with pytest.raises(ValueError, match="slew"):
        noise.edge_jitter(FREQ, psd, -10e9)


def ramp(start, rising):
    time = np.linspace(0, 2e-9, 2001)
    values = np.clip((time - start) / 100e-12, 0, 1) * 1.2
    return time, values if rising else 1.2 - values


def test_slew_of_a_known_ramp():
    time, values = ramp(1e-9, rising=True)
    assert noise.slew_rate(time, values, 0.6, rising=True) == close(12e9, 1e-6)
    time, values = ramp(1e-9, rising=False)
    assert noise.slew_rate(time, values, 0.6, rising=False) == close(12e9, 1e-6)


def test_slew_of_the_wrong_edge_fails():
    time, values = ramp(1e-9, rising=True)
    with pytest.raises(ValueError, match="falling"):
        noise.slew_rate(time, values, 0.6, rising=False)
    with pytest.raises(ValueError):
        noise.slew_rate(time, values, 1.5, rising=True)


def steps(**edges):
    time = np.linspace(0, 2e-9, 4001)
    columns = {"v(vdd)": np.full_like(time, 1.2)}
    for name, at in edges.items():
        columns[f"v({name})"] = np.clip((time - at) / 50e-12 + 0.5, 0, 1) * 1.2
    return Record(time, columns)


def test_unit_delay_is_inserted_less_bypassed():
    record = steps(t0=1.0e-9, t1=1.25e-9, t2=1.35e-9)
    assert noise.unit_delay(record) == close(150e-12, 1e-6)


def test_unit_delay_with_swapped_stages_fails():
    record = steps(t0=1.0e-9, t1=1.1e-9, t2=1.35e-9)
    with pytest.raises(ValueError, match="slower"):
        noise.unit_delay(record)


STAGE = {"cell": 4.0, "insert": 2.0, "bypass": 1.0, "buffer": 0.5, "output": 0.25}


def test_path_counts_every_stage_once():
    # two bypass muxes ahead, the buffers, 3 cells with their muxes, 4 bypasses
    assert noise.path_variance(STAGE, 3) == pytest.approx(2 + 0.5 + 0.25 + 3 * 6 + 4)


def test_worst_code_is_picked_either_way():
    assert noise.worst({k: noise.path_variance(STAGE, k) for k in range(8)})[0] == 7
    light = dict(STAGE, cell=0.1, insert=0.1)
    assert noise.worst({k: noise.path_variance(light, k) for k in range(8)})[0] == 0
    assert noise.worst({"cmp7": 2.0, "cmp4": 1.0}) == ("cmp7", 2.0)
    assert noise.worst({"cmp7": 1.0, "cmp4": 2.0}) == ("cmp4", 2.0)


#----------------------------------------------------------------------
# Loop
#----------------------------------------------------------------------
def integrator_vectors(cint, flat=False):
    gain = np.full_like(FREQ, 1e6) if flat else 1 / (math.pi * FREQ * cint)
    inputs = np.full_like(FREQ, 1e-12)
    return {"frequency": FREQ, "onoise_spectrum": inputs * gain, "inoise_spectrum": inputs}


def test_loop_gain_of_an_ideal_integrator():
    cint, slope = noise.loop_gain(integrator_vectors(0.2e-12), 40e-6)
    assert cint == close(0.2e-12, 1e-3)
    assert slope == close(2 * 40e-6 / 0.2e-12, 1e-3)


def test_loop_gain_of_a_flat_transimpedance_fails():
    with pytest.raises(ValueError, match="integrator"):
        noise.loop_gain(integrator_vectors(0.2e-12, flat=True), 40e-6)


def test_rppd_ratio_against_ideal_resistor():
    thermal = 4 * 1.380649e-23 * 300
    vectors = {"frequency": FREQ, "rppd": np.full_like(FREQ, thermal * 97.6e3),
               "ideal": np.full_like(FREQ, thermal * 100e3)}
    assert noise.resistor_ratio(vectors, 97.6, 100) == pytest.approx(1.0)
    vectors["rppd"] = np.zeros_like(FREQ)
    with pytest.raises(ValueError, match="rppd"):
        noise.resistor_ratio(vectors, 97.6, 100)


#----------------------------------------------------------------------
# Inputs
#----------------------------------------------------------------------
def test_raw_spectrum_is_read_and_upstream_taken_out():
    vectors = noise.read_raw(os.path.join(CASES, "noise_spectrum_good.raw"))
    assert list(vectors["frequency"]) == pytest.approx([1e3, 1e6, 1e9])
    freq, psd = noise.own_spectrum(vectors)
    assert list(psd) == pytest.approx([3e-12, 3e-14, 4e-16], rel=1e-9, abs=0)


@pytest.mark.parametrize("name", ["noise_spectrum_garbled.raw", "noise_spectrum_short.raw",
                                  "noise_spectrum_disordered.raw", "noise_spectrum_no_count.raw"])
def test_bad_raw_files_fail(name):
    with pytest.raises(ValueError):
        noise.read_raw(os.path.join(CASES, name))


def test_missing_raw_file_fails():
    with pytest.raises(OSError):
        noise.read_raw(os.path.join(CASES, "noise_spectrum_none.raw"))


def test_upstream_above_total_fails():
    vectors = {"frequency": FREQ, "onoise_spectrum": np.full_like(FREQ, 1e-8),
               "upstream": np.full_like(FREQ, 2e-16)}
    with pytest.raises(ValueError, match="upstream"):
        noise.own_spectrum(vectors)


def test_log_values_are_read():
    log = noise.read_log(os.path.join(CASES, "noise_log_good.txt"), ["op_ok", "icp_ua", "v(vdd)"])
    assert log == {"op_ok": 1.0, "icp_ua": 43.7704, "v(vdd)": 1.2}


@pytest.mark.parametrize("name", ["noise_log_garbled.txt", "noise_log_missing.txt", "noise_log_twice.txt"])
def test_bad_logs_fail(name):
    with pytest.raises(ValueError):
        noise.read_log(os.path.join(CASES, name), ["op_ok", "icp_ua", "v(vdd)"])


def test_run_without_its_files_exits_non_zero(tmp_path):
    assert noise.main(["noise", str(tmp_path)]) == 1

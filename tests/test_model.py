#----------------------------------------------------------------------
# test_model.py  real-number model and model_inl figures
#----------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from allot import calibration, model
from tests.cases.model_counter import stored_count

CASES = Path(__file__).parent / "cases"
N = 4096


def case(name):
    return CASES / f"model_{name}_params.txt"


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("model"))


def convert(image, name, skews, window):
    folder = image.parent / name
    folder.mkdir(exist_ok=True)
    return model.run_model(case(name), skews, window, folder, image)


def steps(params):
    return np.array([params[f"u{k}"] for k in range(1, 8)])


def mean_reference(params):
    return (params["dref3"] + params["dref4"]) / 2


def counted_delays(params):
    """tau_k that the calibration reads from the counts ring_counter stores."""
    rings = [stored_count(params[f"p{k}"], params["ring_start"]) for k in range(8)]
    return calibration.cell_delays(rings, model.GATE_CYCLES * params["period"])


#----------------------------------------------------------------------
# Model through calibration and conversion
#----------------------------------------------------------------------
def test_ideal_line_reads_skew_over_tau_plus_half_scale(image):
    params = model.read_params(case("ideal"))
    tau = model.unit_delay(params)
    skews = model.inl_skews(params, count=16)
    window = 1024
    counts = convert(image, "ideal", skews, window)

    assert np.all(np.abs(model.mean_codes(counts) - (skews / tau + 3.5)) <= 2 / window)
    assert counts.zero_inserted == [96, 96, 96, 48, 0, 0, 0]
    delays = calibration.cell_delays(counts.rings, model.GATE_CYCLES * params["period"])
    assert delays == pytest.approx(counted_delays(params), rel=1e-12)

    # the counts' quantisation reads every cell 0.68 ps short, a gain error
    # that grows to the edge of the range
    results = model.figures(params, counts)
    assert results["inl_cal_tau"] < 0.003
    assert results["inl_raw_tau"] < 0.003
    assert results["cal_error_tau"] == pytest.approx(0.9 * 3.5 * (1 - delays[0] / tau), abs=0.003)


def test_long_cell_bends_the_raw_curve_and_calibration_removes_it(image):
    params = model.read_params(case("long"))
    skews = model.inl_skews(params)
    window = 1024
    counts = convert(image, "long", skews, window)
    tau = model.unit_delay(params)

    # mean delay inserted is exact whatever codes the loop visits
    inserted = counts.inserted @ steps(params) / window
    assert np.all(np.abs(inserted - skews - mean_reference(params)) <= 2 * tau / window)

    delays = calibration.cell_delays(counts.rings, model.GATE_CYCLES * params["period"])
    assert delays == pytest.approx(counted_delays(params), rel=1e-12)
    assert delays[5] == pytest.approx(172.8e-12, abs=1.5e-12)
    assert delays[4] == pytest.approx(144e-12, abs=1.5e-12)

    line = np.concatenate([[0.0], np.cumsum(steps(params))])
    expected = np.interp(skews + mean_reference(params), line, np.arange(8))
    want = model.worst(model.line_residuals(skews, expected))
    got = model.worst(model.line_residuals(skews, model.mean_codes(counts)))
    assert want == pytest.approx(-0.0916, abs=0.001)
    assert got == pytest.approx(want, abs=0.01)

    results = model.figures(params, counts)
    assert results["inl_raw_tau"] == pytest.approx(abs(want), abs=0.01)
    assert results["inl_cal_tau"] < 0.003
    assert results["cal_error_tau"] < 0.02


def test_zero_step_keeps_static_offsets_and_removes_them(image):
    params = model.read_params(case("offset"))
    tau = model.unit_delay(params)
    skews = model.inl_skews(params, count=8)
    window = 1024
    counts = convert(image, "offset", skews, window)

    # 20 ps of reference path and 0.1 uA of offset current against 40 uA
    shift = (20e-12 + 0.1e-6 * 10e-9 / 40e-6) / tau
    assert sum(counts.zero_inserted) / counts.zero_cycles == pytest.approx(3.5 + shift, abs=2 / 96)
    assert np.all(np.abs(model.mean_codes(counts) - (skews / tau + 3.5 + shift)) <= 2 / window)

    # without the zero step the offset stays, scaled by the counted tau
    delays = calibration.cell_delays(counts.rings, model.GATE_CYCLES * params["period"])
    raw = np.array([calibration.calibrated_skew(list(n), window, delays) for n in counts.inserted])
    gain = np.mean(delays) / tau
    assert (raw - skews * gain) / tau == pytest.approx(np.full(len(skews), shift * gain), abs=0.003)
    assert model.figures(params, counts)["cal_error_tau"] < 0.02


def loop_equation(params, skews, window, ignored=16, zero_window=96):
    """Mean codes of the zero step and of each window, cycle by cycle in Python."""
    u = steps(params)
    thresholds = np.array([params[f"th{k}"] for k in range(1, 8)])
    v = 0.0
    select = v > thresholds
    cycle = 0

    def run(skew, skipped, counted, zero=False):
        nonlocal v, select, cycle
        names = ("zref3", "zref4") if zero else ("dref3", "dref4")
        codes = []
        for _ in range(skipped + counted):
            reference = params[names[cycle % 2]] + (0.0 if zero else skew)
            cycle += 1
            codes.append(int(select.sum()))
            error = reference - u[select].sum()
            charge = (params["iup"] * (max(error, 0) + params["trst"]) - params["idn"] * (max(-error, 0) + params["trst"])
                      + params["ios"] * params["period"])
            v = (1 - params["lambda"]) * v + 2 * charge / params["cint"]
            select = v > thresholds
        return np.mean(codes[skipped:])

    # the first ignored cycle after CAL falls is held
    zero = run(0.0, ignored - 1, zero_window, zero=True)
    return zero, np.array([run(skew, ignored, window) for skew in skews])


def test_model_follows_the_loop_equation(image):
    params = model.read_params(case("mixed"))
    tau = model.unit_delay(params)
    skews = np.linspace(-3, 3, 7) * tau + 37e-12
    window = 1024
    counts = convert(image, "mixed", skews, window)
    zero, codes = loop_equation(params, skews, window)

    assert sum(counts.zero_inserted) / counts.zero_cycles == pytest.approx(zero, abs=2 / 96)
    assert np.all(np.abs(model.mean_codes(counts) - codes) <= 2 / window)

    delays = calibration.cell_delays(counts.rings, model.GATE_CYCLES * params["period"])
    assert delays == pytest.approx(counted_delays(params), rel=1e-12)
    assert delays == pytest.approx(list(steps(params)), abs=2.5e-12)


def test_typical_integrator_stays_inside_the_flash_range(image):
    params = model.read_params(case("typ"))
    tau = model.unit_delay(params)
    lsb = model.threshold_step(params)
    skews = np.linspace(-3.5 * tau, 3.5 * tau, 29)
    counts = convert(image, "typ", skews, 256)
    peaks = counts.peaks / lsb

    # one outer threshold plus one cycle of 1.5 tau (last code step and
    # alternating reference stage) at 2 I_CP / C_int
    bound = 3 + 1.5 * tau * 2 * params["iup"] / params["cint"] / lsb
    assert bound == pytest.approx(4.08, abs=0.01)
    assert np.all(peaks <= bound)
    inside = np.abs(skews) <= 0.9 * 3.5 * tau + 1e-15
    assert np.all(peaks[inside] < 4.0)


def test_command_prints_every_figure(tmp_path, capsys):
    assert model.main([str(case("typ")), "--out", str(tmp_path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(lines) == {"inl_cal_tau", "inl_raw_tau", "cal_error_tau", "integrator_peak_lsb"}
    assert float(lines["inl_cal_tau"]) < 0.005
    assert float(lines["cal_error_tau"]) < 0.02
    assert 3.5 < float(lines["integrator_peak_lsb"]) < 4.0


#----------------------------------------------------------------------
# Bad inputs
#----------------------------------------------------------------------
@pytest.mark.parametrize("name", ["garbled", "incomplete"])
def test_bad_parameter_file_is_refused_by_both_readers(image, name):
    with pytest.raises(model.ModelError):
        model.read_params(case(name))
    with pytest.raises(model.ModelError, match="FATAL"):
        convert(image, name, [0.0], 16)


def test_twice_given_and_unknown_parameters_are_refused(image, tmp_path):
    text = case("ideal").read_text()
    for bad in [text + "u3 = 144e-12\n", text + "tau = 144e-12\n"]:
        path = tmp_path / "params.txt"
        path.write_text(bad)
        with pytest.raises(model.ModelError):
            model.read_params(path)
        with pytest.raises(model.ModelError, match="FATAL"):
            model.run_model(path, [0.0], 16, tmp_path, image)


def test_missing_parameter_file_fails(image, tmp_path, capsys):
    with pytest.raises(model.ModelError, match="FATAL"):
        model.run_model(tmp_path / "none.txt", [0.0], 16, tmp_path, image)
    assert model.main([str(tmp_path / "none.txt"), "--out", str(tmp_path)]) == 1


def test_odd_window_fails(image, tmp_path):
    with pytest.raises(model.ModelError, match="FATAL"):
        model.run_model(case("ideal"), [0.0], 15, tmp_path, image)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(model.ModelError, match="iverilog"):
        model.compile_model(tmp_path)
    assert model.main([str(case("typ")), "--out", str(tmp_path)]) == 1


def test_counts_are_read_and_checked():
    counts = model.read_counts(CASES / "model_counts_good.txt", [-1e-10, 1e-10], N)
    assert counts.rings == [4654] + [4116] * 7
    assert counts.zero_inserted == [96, 96, 96, 48, 0, 0, 0]
    assert counts.inserted[1].tolist() == [4096, 4096, 4096, 2000, 0, 0, 0]
    assert counts.peaks.tolist() == [0.102, 0.103]

    with pytest.raises(model.ModelError):
        model.read_counts(CASES / "model_counts_short.txt", [-1e-10, 1e-10], N)
    with pytest.raises(model.ModelError):
        model.read_counts(CASES / "model_counts_garbled.txt", [-1e-10, 1e-10], N)
    with pytest.raises(model.ModelError):
        model.read_counts(CASES / "model_counts_good.txt", [-1e-10, 2e-10], N)
    with pytest.raises(model.ModelError):
        model.read_counts(CASES / "model_counts_good.txt", [-1e-10, 1e-10], 1024)
    with pytest.raises(model.ModelError):
        model.read_counts(CASES / "model_counts_none.txt", [-1e-10, 1e-10], N)


#----------------------------------------------------------------------
# Figure arithmetic
#----------------------------------------------------------------------
@pytest.mark.parametrize("bump", [0.3, -0.3])
def test_residual_of_one_bump_on_a_line(bump):
    x = np.arange(9.0)
    y = 2 + 0.5 * x
    y[2] += bump
    residuals = model.line_residuals(x, y)

    # x mean 4, sum of squares 60
    assert residuals[2] == pytest.approx(bump * (1 - 1 / 9 - 4 / 60))
    assert model.worst(residuals) == pytest.approx(residuals[2])


@pytest.mark.parametrize("values, want", [([0.1, -0.3, 0.2], -0.3), ([0.3, -0.1, 0.2], 0.3),
                                          ([-0.2, 0.1, 0.25], 0.25), ([0.25, 0.1, -0.2], 0.25)])
def test_worst_keeps_the_sign_of_the_largest(values, want):
    assert model.worst(values) == want


@pytest.mark.parametrize("x, y", [([0, 1], [0, 1]), ([0, 1, 2], [0, 1]), ([0, 1, 2], [0, np.nan, 2]), ([], [])])
def test_residuals_refuse_short_or_bad_series(x, y):
    with pytest.raises(ValueError):
        model.line_residuals(x, y)


def synthetic_counts(extra):
    """Counts whose calibrated skews equal the true ones except where extra ones are added."""
    rings = [4654] + [4116] * 7
    tau = calibration.cell_delays(rings, model.GATE_CYCLES * 10e-9)[0]
    params = model.read_params(case("ideal"))
    params.update({f"u{k}": tau for k in range(1, 8)})

    x = np.linspace(-3, 3, 9)
    ones = np.round((x + 3.5) * N).astype(int) + np.asarray(extra)
    inserted = np.array([[min(max(total - k * N, 0), N) for k in range(7)] for total in ones])
    counts = model.Counts(rings=rings, zero_cycles=96, zero_inserted=[96, 96, 96, 48, 0, 0, 0], zero_peak=0.0,
                          skews=x * tau, cycles=N, inserted=inserted, peaks=np.full(9, 0.2))
    return params, counts


@pytest.mark.parametrize("bump", [41, -41])
def test_figures_of_one_bump(bump):
    extra = np.zeros(9, dtype=int)
    extra[6] = bump
    params, counts = synthetic_counts(extra)
    results = model.figures(params, counts)

    # x = 1.5 at index 6, sum of squares 33.75
    residual = bump / N * (1 - 1 / 9 - 1.5 ** 2 / 33.75)
    assert results["inl_cal_tau"] == pytest.approx(abs(residual), rel=1e-6)
    assert results["inl_raw_tau"] == pytest.approx(abs(residual), rel=1e-6)
    assert results["cal_error_tau"] == pytest.approx(abs(bump) / N, rel=1e-6)
    assert results["integrator_peak_lsb"] == pytest.approx(2.5)


@pytest.mark.parametrize("first, second", [(41, -82), (82, -41), (-82, 41)])
def test_calibrated_error_takes_the_largest_of_two(first, second):
    extra = np.zeros(9, dtype=int)
    extra[1], extra[7] = first, second
    params, counts = synthetic_counts(extra)
    assert model.figures(params, counts)["cal_error_tau"] == pytest.approx(82 / N, rel=1e-6)

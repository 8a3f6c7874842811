#----------------------------------------------------------------------
# test_model_counts.py  ring counts through the logic, zero-step reference
#----------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from allot import calibration, model
from tests.cases.model_counter import stored_count

CASES = Path(__file__).parent / "cases"
T_GATE = model.GATE_CYCLES * 10e-9


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("counts"))


def variant(tmp_path, base, **values):
    """A copy of a parameter case with some values replaced."""
    lines = []
    for line in (CASES / f"model_{base}_params.txt").read_text().splitlines():
        name = line.partition("=")[0].strip()
        if name in values:
            line = f"{name:<10} = {values.pop(name)}"
        lines.append(line)
    assert not values, f"names not in the case: {values}"
    path = tmp_path / f"{base}_variant.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(image, path, skews, window=96):
    folder = image.parent / path.stem
    folder.mkdir(exist_ok=True)
    return model.run_model(path, skews, window, folder, image)


#----------------------------------------------------------------------
# Ring counts
#----------------------------------------------------------------------
def test_counter_arithmetic_of_two_rings():
    # 2.2 ns: ticks every 8.8 ns from 50 ps, counted from 17.65 to 10243.25 ns
    assert stored_count(2.2e-9, 50e-12) == 4 * 1163
    # 2.5 ns: ticks every 10 ns, exactly one per cycle of the gate
    assert stored_count(2.5e-9, 50e-12) == 4 * 1024
    with pytest.raises(ValueError):
        stored_count(2.5e-9, 0.0)


def test_ring_counts_are_those_of_the_prescaled_counter(image, tmp_path):
    counts = run(image, CASES / "model_ideal_params.txt", [0.0])

    # 4654.5 and 4115.8 periods in the gate, stored as multiples of four
    assert counts.rings == [4652] + [4116] * 7
    assert all(ring % 4 == 0 for ring in counts.rings)

    delays = calibration.cell_delays(counts.rings, T_GATE)
    assert delays == pytest.approx([143.324e-12] * 7, abs=0.002e-12)


@pytest.mark.parametrize("start, bare", [(50e-12, 4264), (1.0e-9, 4268)])
def test_ring_start_sets_the_phase_of_the_count(image, tmp_path, start, bare):
    # 2.4 ns ring, ticks every 9.6 ns: the first tick inside the gate is
    # number 2 for an early start and number 1 for a late one
    rings = {f"p{k}": 2.688e-9 for k in range(1, 8)}
    path = variant(tmp_path, "ideal", p0=2.4e-9, ring_start=start, **rings)
    counts = run(image, path, [0.0])

    assert counts.rings[0] == bare == stored_count(2.4e-9, start)
    assert counts.rings[1:] == [stored_count(2.688e-9, start)] * 7


def test_unequal_rings_are_stored_under_their_own_cell(image, tmp_path):
    params = model.read_params(CASES / "model_mixed_params.txt")
    counts = run(image, CASES / "model_mixed_params.txt", [0.0])
    assert counts.rings == [stored_count(params[f"p{k}"], params["ring_start"]) for k in range(8)]


def test_count_error_stays_within_one_prescaler_step(image):
    params = model.read_params(CASES / "model_mixed_params.txt")
    counts = run(image, CASES / "model_mixed_params.txt", [0.0])
    for k, ring in enumerate(counts.rings):
        assert abs(ring - T_GATE / params[f"p{k}"]) <= 4

    # four counts of M_k are 4 P_k^2 / (2 T_gate) of tau_k, about 1.2 ps, and
    # four of M_0 are 4 P_0^2 / (2 T_gate), about 1.0 ps more
    delays = calibration.cell_delays(counts.rings, T_GATE)
    steps = [params[f"u{k}"] for k in range(1, 8)]
    bound = [4 * (params[f"p{k}"] ** 2 + params["p0"] ** 2) / (2 * T_GATE) for k in range(1, 8)]
    assert np.all(np.abs(np.array(delays) - steps) <= bound)
    assert bound[0] == pytest.approx(2.2e-12, abs=0.1e-12)


#----------------------------------------------------------------------
# Zero step
#----------------------------------------------------------------------
def test_zero_step_uses_the_reference_delays_of_its_own_state(image):
    # the zero mux's other leg is 20 ps longer, worth 0.139 code
    params = model.read_params(CASES / "model_zero_params.txt")
    tau = model.unit_delay(params)
    counts = run(image, CASES / "model_zero_params.txt", [-tau, 0.0, tau])

    assert sum(counts.zero_inserted) / counts.zero_cycles == pytest.approx(3.5 + 20e-12 / tau, abs=1.5 / 96)
    assert model.mean_codes(counts) == pytest.approx([2.5, 3.5, 4.5], abs=1.5 / 96)

    # the zero step takes 20 ps off every reading
    readings = model.calibrated_skews(params, counts)
    assert readings - counts.skews == pytest.approx(np.full(3, -20e-12), abs=3e-12)


def test_zero_step_with_equal_states_reads_no_offset(image):
    params = model.read_params(CASES / "model_ideal_params.txt")
    counts = run(image, CASES / "model_ideal_params.txt", [0.0])
    assert counts.zero_inserted == [96, 96, 96, 48, 0, 0, 0]
    assert model.calibrated_skews(params, counts)[0] == pytest.approx(0.0, abs=1e-12)


def test_skew_does_not_reach_the_zero_step(image, tmp_path):
    ideal = run(image, CASES / "model_ideal_params.txt", [300e-12])
    zero = run(image, CASES / "model_zero_params.txt", [300e-12])
    assert ideal.zero_inserted == [96, 96, 96, 48, 0, 0, 0]
    assert sum(zero.zero_inserted) > sum(ideal.zero_inserted)


#----------------------------------------------------------------------
# Windows through the logic
#----------------------------------------------------------------------
def test_each_skew_gets_its_own_window(image):
    params = model.read_params(CASES / "model_ideal_params.txt")
    tau = model.unit_delay(params)
    skews = [2 * tau, -2 * tau, 0.5 * tau, -3 * tau]
    counts = run(image, CASES / "model_ideal_params.txt", skews, window=192)

    assert counts.cycles == 192
    assert model.mean_codes(counts) == pytest.approx([5.5, 1.5, 4.0, 0.5], abs=2 / 192)
    assert np.all(counts.peaks > 0)


@pytest.mark.parametrize("name, value", [("ring_start", 0.0), ("ring_start", 1.2e-9), ("zref3", "nan")])
def test_bad_new_parameters_are_refused_by_both_readers(image, tmp_path, name, value):
    path = variant(tmp_path, "ideal", **{name: value})
    with pytest.raises(model.ModelError):
        model.read_params(path)
    if value != "nan":
        with pytest.raises(model.ModelError, match="FATAL"):
            run(image, path, [0.0])


def test_parameter_without_zero_state_is_refused(tmp_path):
    text = (CASES / "model_ideal_params.txt").read_text()
    path = tmp_path / "no_zero.txt"
    path.write_text("".join(line + "\n" for line in text.splitlines() if not line.startswith("zref4")))
    with pytest.raises(model.ModelError, match="zref4"):
        model.read_params(path)

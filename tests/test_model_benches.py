#----------------------------------------------------------------------
# test_model_benches.py  figures of the model_inl and model_sweep benches
#----------------------------------------------------------------------
from types import SimpleNamespace

import pytest

from allot import model_inl, model_sweep


def params(ring_steps, line_steps):
    values = {"p0": 2.0e-9}
    for k, (ring, line) in enumerate(zip(ring_steps, line_steps), start=1):
        values[f"p{k}"] = values["p0"] + 2 * ring
        values[f"u{k}"] = line
    return values


def test_ring_match_is_the_worst_cell_in_percent():
    line = [144e-12] * 7
    ring = [144e-12] * 7
    ring[4] = 144e-12 * 1.02
    assert model_inl.ring_match_pct(params(ring, line)) == pytest.approx(2.0, rel=1e-6)


def test_ring_match_takes_either_sign_and_the_worst_of_two():
    line = [144e-12] * 7
    ring = [144e-12] * 7
    ring[1] = 144e-12 * 0.97
    ring[5] = 144e-12 * 1.01
    assert model_inl.ring_match_pct(params(ring, line)) == pytest.approx(3.0, rel=1e-6)
    ring[1], ring[5] = ring[5], ring[1]
    assert model_inl.ring_match_pct(params(ring, line)) == pytest.approx(3.0, rel=1e-6)


def test_ring_match_refuses_a_missing_or_bad_step():
    values = params([144e-12] * 7, [144e-12] * 7)
    del values["u3"]
    with pytest.raises(KeyError):
        model_inl.ring_match_pct(values)
    with pytest.raises(ValueError):
        model_inl.ring_match_pct(params([144e-12] * 7, [144e-12] * 6 + [0.0]))


def test_sweep_skews_are_read_and_garbled_lists_fail():
    assert model_sweep.skews_from("-300e-12,0,300e-12") == [-300e-12, 0.0, 300e-12]
    for text in ("", "-300e-12,zero", ","):
        with pytest.raises(ValueError):
            model_sweep.skews_from(text)


def ring_counts(rings):
    return SimpleNamespace(rings=rings)


def counted_params():
    values = params([144e-12] * 7, [144e-12] * 7)
    values.update({"p0": 2.2e-9, "period": 10e-9})
    values.update({f"p{k}": 2.488e-9 for k in range(1, 8)})
    return values


def test_count_error_is_the_prescaler_step_of_the_counted_tau():
    # 4652 and 4116 counts read 143.324 ps against the rings' 144 ps
    error = model_inl.count_error_ps(counted_params(), ring_counts([4652] + [4116] * 7))
    assert error == pytest.approx(0.6757, abs=1e-4)


@pytest.mark.parametrize("first, second", [(2, 5), (5, 2)])
def test_count_error_takes_the_worst_cell_of_either_sign(first, second):
    rings = [4652] + [4116] * 7
    rings[first], rings[second] = 4108, 4120
    assert model_inl.count_error_ps(counted_params(), ring_counts(rings)) == pytest.approx(1.8834, abs=1e-4)
    rings[first], rings[second] = 4120, 4108
    assert model_inl.count_error_ps(counted_params(), ring_counts(rings)) == pytest.approx(1.8834, abs=1e-4)


def test_count_error_refuses_missing_or_bad_counts():
    with pytest.raises(ValueError):
        model_inl.count_error_ps(counted_params(), ring_counts([4652] + [4116] * 6))
    with pytest.raises(ValueError):
        model_inl.count_error_ps(counted_params(), ring_counts([4652] + [4116] * 6 + [4700]))
    values = counted_params()
    del values["p4"]
    with pytest.raises(KeyError):
        model_inl.count_error_ps(values, ring_counts([4652] + [4116] * 7))

#----------------------------------------------------------------------
# test_model_benches.py  figures of the model_inl and model_sweep benches
#----------------------------------------------------------------------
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

"""Exit status and printed figures of a command bench (allot.spice.command)."""

import pytest

from allot import spice


class OwnError(RuntimeError):
    pass


def test_figures_are_printed_in_order_with_status_0(capsys):
    status = spice.command("bench", lambda: {"b_ps": 2.5, "a_mv": -0.125})
    out = capsys.readouterr().out.splitlines()
    assert status == 0
    assert out == ["b_ps = 2.5", "a_mv = -0.125"]


@pytest.mark.parametrize("error", [spice.SpiceError("deck failed"), ValueError("odd record"),
                                   OSError("no file"), OwnError("own failure")])
def test_a_failed_run_prints_no_figure_and_returns_1(capsys, error):
    def main():
        raise error

    status = spice.command("bench", main, (OwnError,))
    captured = capsys.readouterr()
    assert status == 1
    assert captured.out == ""
    assert captured.err.strip() == f"bench: {error}"


def test_an_unlisted_error_is_not_swallowed():
    def main():
        raise KeyError("bug")

    with pytest.raises(KeyError):
        spice.command("bench", main)


def test_environment_refuses_a_run_outside_sign_off(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(spice.SpiceError, match="SIGNOFF_DIR"):
        spice.environment()

"""Exit status and printed figures of a command bench (allot.spice.command)."""

import os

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


def fake_ngspice(tmp_path, monkeypatch, body):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    script = bin_folder / "ngspice"
    script.write_text("#!/usr/bin/env python3\n" + body)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")


def test_run_writes_the_cpu_time_of_its_own_process(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "import time\nend = time.process_time() + 0.3\n"
                                        "while time.process_time() < end: pass\nprint('done')\n")
    lines = spice.run(str(tmp_path), "deck", "title\n.end\n")
    assert lines == ["done"]
    name, value = (tmp_path / "deck.cpu").read_text().split("=")
    assert name.strip() == "cpu_s"
    assert 0.25 <= float(value) < 3


@pytest.mark.parametrize("body", ["import sys\nsys.exit(1)\n", "print('Error: no such node')\n"])
def test_run_fails_on_an_exit_status_or_an_error_line(tmp_path, monkeypatch, body):
    fake_ngspice(tmp_path, monkeypatch, body)
    with pytest.raises(spice.SpiceError, match="failed"):
        spice.run(str(tmp_path), "deck", "title\n.end\n")

#----------------------------------------------------------------------
# test_pump_charge.py  pulse charge figures on known waveforms
#----------------------------------------------------------------------
import numpy as np
import pytest

from allot import pump_charge

FIRST, SPACE, SETTLE = 40e-9, 20e-9, 9e-9
WIDTHS = (130, 200, 300, 400)
VCM = 0.6


def write_run(folder, up_mv, dn_mv, drift_mv_per_ns=0.5, peak_scale=1.0, schedule=True):
    """Integrator outputs with the given UP and DN steps, a drift and a ramp during each pulse."""
    time = np.arange(0, FIRST + 8 * SPACE, 5e-12)
    vout = drift_mv_per_ns * 1e-3 * time * 1e9
    for k, width in enumerate(WIDTHS):
        for start, size in ((FIRST + 2 * k * SPACE, up_mv[k]), (FIRST + (2 * k + 1) * SPACE, -dn_mv[k])):
            ramp = np.clip((time - start) / (width * 1e-12), 0, 1)
            vout = vout + size * 1e-3 * ramp * peak_scale
    # drift back towards zero over the run keeps the outputs near VCM
    vout = vout - vout.mean()
    with open(folder / "pump_charge.txt", "w") as handle:
        handle.write("time v(outp) v(outn) v(sump) v(sumn) v(vcm)\n")
        for t, v in zip(time, vout):
            handle.write(f"{t:.6e} {VCM + v / 2:.9e} {VCM - v / 2:.9e} {VCM + 0.01:.6e} {VCM - 0.01:.6e} {VCM}\n")
    lines = ["first_ns = 40", "space_ns = 20", "settle_ns = 9"]
    lines += [f"width{k + 1}_ps = {width}" for k, width in enumerate(WIDTHS)]
    with open(folder / "run.log", "w") as handle:
        handle.write("\n".join(lines if schedule else lines[1:]) + "\n")


def test_known_mismatch(tmp_path):
    write_run(tmp_path, up_mv=(50, 80, 120, 160), dn_mv=(49, 80, 120, 160))
    result = pump_charge.figures(tmp_path)
    assert result["up_step_130ps_mv"] == pytest.approx(50, rel=1e-3)
    assert result["dn_step_130ps_mv"] == pytest.approx(49, rel=1e-3)
    assert result["mismatch_130ps_pct"] == pytest.approx(100 / 49.5, abs=2e-3)
    assert abs(result["mismatch_300ps_pct"]) < 2e-3
    assert result["charge_mismatch_pct"] == pytest.approx(100 / 49.5, abs=2e-3)


def test_drift_is_removed(tmp_path):
    write_run(tmp_path, up_mv=(50, 80, 120, 160), dn_mv=(50, 80, 120, 160), drift_mv_per_ns=3.0)
    assert pump_charge.figures(tmp_path)["charge_mismatch_pct"] < 5e-3


def test_sign_and_worst_in_both_orders(tmp_path):
    write_run(tmp_path, up_mv=(50.5, 80, 117, 160), dn_mv=(50, 80, 120, 160))
    first = pump_charge.figures(tmp_path)
    assert first["mismatch_130ps_pct"] > 0
    assert first["mismatch_300ps_pct"] == pytest.approx(-100 * 3 / 118.5, abs=2e-3)
    assert first["charge_mismatch_pct"] == pytest.approx(100 * 3 / 118.5, abs=2e-3)

    write_run(tmp_path, up_mv=(50, 80, 120, 160), dn_mv=(50.5, 80, 117, 160))
    swapped = pump_charge.figures(tmp_path)
    assert swapped["mismatch_130ps_pct"] < 0
    assert swapped["mismatch_300ps_pct"] == pytest.approx(100 * 3 / 118.5, abs=2e-3)
    assert swapped["charge_mismatch_pct"] == pytest.approx(first["charge_mismatch_pct"], abs=1e-6)


def test_wrong_sign_step_fails(tmp_path):
    write_run(tmp_path, up_mv=(50, 80, 120, 160), dn_mv=(-50, 80, 120, 160))
    with pytest.raises(ValueError, match="wrong sign"):
        pump_charge.figures(tmp_path)


def test_integrator_out_of_range_fails(tmp_path):
    write_run(tmp_path, up_mv=(400, 400, 400, 400), dn_mv=(10, 10, 10, 10))
    with pytest.raises(ValueError, match="beyond"):
        pump_charge.figures(tmp_path)


def test_missing_inputs_fail(tmp_path, capsys):
    assert pump_charge.main(["pump_charge", str(tmp_path)]) == 1
    write_run(tmp_path, up_mv=(50, 80, 120, 160), dn_mv=(50, 80, 120, 160), schedule=False)
    assert pump_charge.main(["pump_charge", str(tmp_path)]) == 1
    assert "first_ns" in capsys.readouterr().err


def test_garbled_waveform_fails(tmp_path):
    write_run(tmp_path, up_mv=(50, 80, 120, 160), dn_mv=(50, 80, 120, 160))
    with open(tmp_path / "pump_charge.txt", "a") as handle:
        handle.write("2.0e-07 0.6 garbled 0.6 0.6 0.6\n")
    assert pump_charge.main(["pump_charge", str(tmp_path)]) == 1


def test_missing_column_fails(tmp_path):
    write_run(tmp_path, up_mv=(50, 80, 120, 160), dn_mv=(50, 80, 120, 160))
    text = (tmp_path / "pump_charge.txt").read_text().replace("v(sumn)", "v(other)")
    (tmp_path / "pump_charge.txt").write_text(text)
    assert pump_charge.main(["pump_charge", str(tmp_path)]) == 1

#----------------------------------------------------------------------
# test_plots.py  datasheet inputs read from run folders
#----------------------------------------------------------------------
import pytest

from allot import plots

FIGURES = "mean_code = 4.9\nskew_ps = 211.9\n" + "".join(f"tau{k}_ps = {140 + k}\n" for k in range(1, 8))


def run_folder(tmp_path, name, text=FIGURES, log="command.log"):
    folder = tmp_path / name
    folder.mkdir()
    (folder / log).write_text("noise line\n" + text)
    return folder


def test_sweep_point_takes_corner_and_skew_from_the_folder(tmp_path):
    points = plots.sweep_points([run_folder(tmp_path, "slow_cold_skew_-3e-10", log="post.log"),
                                 run_folder(tmp_path, "typ")])
    assert [(corner, skew) for corner, skew, _ in points] == [("slow_cold", -3e-10), ("typ", 200e-12)]
    assert points[0][2]["tau_ps"] == pytest.approx(144.0)
    assert points[1][2]["skew_ps"] == pytest.approx(211.9)


def test_a_run_without_figures_or_tau_fails(tmp_path):
    with pytest.raises(ValueError, match="no figures"):
        plots.sweep_points([tmp_path / "typ_skew_0"])
    with pytest.raises(ValueError, match="tau"):
        plots.sweep_points([run_folder(tmp_path, "typ_skew_0", "mean_code = 3.5\nskew_ps = 1\n")])
    with pytest.raises(ValueError, match="named"):
        plots.sweep_points([run_folder(tmp_path, "elsewhere")])


def test_model_rows_refuse_an_unknown_corner(tmp_path):
    path = tmp_path / "model.csv"
    path.write_text("corner,skew_s,mean_code,error_tau\nnocorner,0,3.5,0\n")
    with pytest.raises(ValueError, match="nocorner"):
        plots.model_rows(path)
    path.write_text("corner,skew_s,mean_code\ntyp,0,3.5\n")
    with pytest.raises(ValueError, match="error_tau"):
        plots.model_rows(path)

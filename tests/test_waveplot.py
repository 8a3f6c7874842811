#----------------------------------------------------------------------
# test_waveplot.py  waveform plots of loop and accuracy records
#----------------------------------------------------------------------
import pytest

from allot import waveplot
from tests.cases.synthetic import converter_record


def test_loop_record_is_plotted(tmp_path):
    image = tmp_path / "loop.png"
    waveplot.plot(converter_record([3, 4] * 60), image, 100, 300)
    assert image.stat().st_size > 1000


def test_record_without_summing_nodes_is_plotted(tmp_path):
    record = converter_record([3, 4] * 60)
    del record.columns["v(xdut.sump)"], record.columns["v(xdut.sumn)"]
    image = tmp_path / "accuracy.png"
    waveplot.plot(record, image)
    assert image.stat().st_size > 1000


def test_record_without_integrator_fails(tmp_path):
    record = converter_record([3, 4] * 60)
    del record.columns["v(xdut.outp)"]
    with pytest.raises(KeyError):
        waveplot.plot(record, tmp_path / "none.png")


def test_empty_window_fails(tmp_path):
    with pytest.raises(ValueError):
        waveplot.plot(converter_record([3, 4] * 60), tmp_path / "none.png", 5000, 6000)

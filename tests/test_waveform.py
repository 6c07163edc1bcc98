# ----------------------------------------------------------------------------
# test_waveform.py  wrdata reading and edge finding
# ----------------------------------------------------------------------------

import numpy
import pytest

from wesmar import waveform


def test_read_wrdata_known_answer(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text(" time v(a) v(b)\n 0 0 1.8\n 1e-9 0.9 1.8\n 2e-9 1.8 0\n")
    waves = waveform.read_wrdata(path)
    assert list(waves) == ["time", "a", "b"]
    assert waves["a"][1] == pytest.approx(0.9)


@pytest.mark.parametrize("text", ["", "time v(a)\n0 0\n", "time v(a)\n0 0\n1 x\n2 1\n", "v(a) time\n0 0\n1 1\n2 2\n",
                                  "time v(a)\n0 0 0\n1 1\n2 2\n", "time v(a)\n0 0\n2 1\n1 2\n"])
def test_read_wrdata_fails_on_garbled(tmp_path, text):
    path = tmp_path / "a.dat"
    path.write_text(text)
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(path)


def test_read_wrdata_fails_on_missing(tmp_path):
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(tmp_path / "none.dat")


def test_edges_interpolate_and_keep_direction():
    time = numpy.array([0, 1, 2, 3, 4.0])
    signal = numpy.array([0, 1, 2, 1, 0.0])
    assert waveform.edges(time, signal, 1.5) == pytest.approx([1.5])
    assert waveform.edges(time, signal, 1.5, rising=False) == pytest.approx([2.5])


def test_period_from_clock():
    time = numpy.arange(0, 100e-9, 0.1e-9)
    clock = numpy.where(numpy.mod(time, 10e-9) < 5e-9, 1.8, 0)
    assert waveform.period(time, clock, 0.9) == pytest.approx(10e-9, rel=1e-3)


def test_sample_outside_fails():
    with pytest.raises(waveform.WaveformError):
        waveform.sample(numpy.array([0, 1.0]), numpy.array([0, 1.0]), [2.0])

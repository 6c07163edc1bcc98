# ----------------------------------------------------------------------------
# test_column_post.py  Code reading and settling from a column waveform
# ----------------------------------------------------------------------------

import math

import numpy
import pytest

from wesmar import column_post, waveform

PERIOD = 10e-9
STEP = 0.5e-9
VDD = 1.8


def square(time, start, high, every=None):
    """A logic wave that is high from start for high seconds, repeating every."""
    phase = time - start
    if every:
        phase = numpy.where(phase >= 0, numpy.mod(phase, every), -1)
    return numpy.where((phase >= 0) & (phase < high), VDD, 0.0)


def synthetic(decided, codes, wake=20e-9):
    """A waveform with a bench clock, wake, comparator clock, decisions and valid strobes."""
    clocks = len(decided[0]) + 6 * len(codes) + 20
    time = numpy.arange(0, clocks * PERIOD, STEP)
    waves = {"time": time, "clk": square(time, 0, PERIOD / 2, PERIOD), "wake": square(time, wake, 1)}
    cal_start = wake + 4 * PERIOD
    waves["cclk"] = numpy.zeros_like(time)
    for k in range(len(decided[0])):
        waves["cclk"] += square(time, cal_start + k * PERIOD, PERIOD / 2)
    for index, run in enumerate(decided):
        level = numpy.zeros_like(time)
        for k, bit in enumerate(run):
            level += bit * square(time, cal_start + k * PERIOD, PERIOD)
        waves[f"dec{index + 1}"] = level
    conversion_start = cal_start + (len(decided[0]) + 2) * PERIOD
    waves["valid"] = numpy.zeros_like(time)
    for bit in range(3):
        waves[f"code{bit}"] = numpy.zeros_like(time)
    for k, code in enumerate(codes):
        begin = conversion_start + (4 * k + 3) * PERIOD
        waves["valid"] += square(time, begin, PERIOD)
        for bit in range(3):
            waves[f"code{bit}"] += (code >> bit & 1) * square(time, begin - PERIOD / 4, 1.5 * PERIOD)
    return waves


def settling(after):
    """Thirty-two decisions that step one way for a number of clocks and then dither."""
    return ([1] * after + [0, 1] * 16)[:32]


def test_read_codes_known_answer():
    waves = synthetic([settling(4)] * 7, [0, 3, 5, 7, 6])
    assert column_post.read_codes(waves, VDD / 2) == [0, 3, 5, 7, 6]


def test_settle_clocks_known_answer_and_worst_in_both_orders():
    fast, slow = settling(4), settling(12)
    forward = synthetic([fast] + [slow] + [fast] * 5, [0])
    backward = synthetic([slow] + [fast] * 6, [0])
    worst, each = column_post.settle_clocks(forward, VDD / 2, 28)
    # Wake at 20 ns and calibration clock k at 60 ns + k * 10 ns, so index 0 is
    # clock 4. They settle at index 7 (clock 11) and index 13 (clock 17).
    assert each == [11, 17, 11, 11, 11, 11, 11]
    assert worst == 17
    assert column_post.settle_clocks(backward, VDD / 2, 28)[0] == 17


def test_settle_clocks_value():
    waves = synthetic([settling(12)] * 7, [0])
    worst, each = column_post.settle_clocks(waves, VDD / 2, 28)
    # settle index 13 (see the reversal tests), clock at 60 ns + 130 ns, wake at 20 ns: 17 clocks
    assert each == [17] * 7
    assert worst == 17


def test_unsettled_comparator_gives_nan():
    waves = synthetic([[1] * 28] + [settling(8)] * 6, [0])
    worst, each = column_post.settle_clocks(waves, VDD / 2, 28)
    assert math.isnan(each[0]) and math.isnan(worst)


def test_too_few_comparator_clocks_fail():
    waves = synthetic([settling(4)] * 7, [0])
    with pytest.raises(waveform.WaveformError):
        column_post.settle_clocks(waves, VDD / 2, 500)


def test_read_expected(tmp_path):
    path = tmp_path / "expected.txt"
    path.write_text("# MAC per conversion\n0\n16\n")
    assert column_post.read_expected(path) == [0, 16]
    path.write_text("0\nsixteen\n")
    with pytest.raises(waveform.WaveformError):
        column_post.read_expected(path)


def test_main_counts_errors(tmp_path, capsys):
    waves = synthetic([settling(4)] * 7, [0, 1, 7])
    names = ["time", "clk", "wake", "valid", "code0", "code1", "code2", "cclk"] + [f"dec{k}" for k in range(1, 8)]
    data = tmp_path / "column.dat"
    rows = numpy.column_stack([waves[name] for name in names])
    data.write_text(" ".join(f"v({name})" if name != "time" else name for name in names) + "\n"
                    + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")
    expected = tmp_path / "expected.txt"
    expected.write_text("0\n4\n16\n16\n")
    assert column_post.main(["--data", str(data), "--expected", str(expected), "--vdd", "1.8", "--calibration-clocks", "24"]) == 0
    out = capsys.readouterr().out
    # MAC 4 reads 1 instead of 2, MAC 16 reads 7 and is right, the fourth conversion is missing
    assert "code_errors = 2" in out


def test_main_fails_on_garbled_data(tmp_path):
    data = tmp_path / "column.dat"
    data.write_text("time v(clk)\n0 0\n1e-9 zero\n2e-9 1.8\n")
    expected = tmp_path / "expected.txt"
    expected.write_text("0\n")
    assert column_post.main(["--data", str(data), "--expected", str(expected), "--vdd", "1.8"]) == 1

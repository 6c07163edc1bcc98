# ----------------------------------------------------------------------------
# test_thresholds_post.py  Thresholds from synthetic column search steps
# ----------------------------------------------------------------------------

import numpy
import pytest

from wesmar import thresholds_post, waveform

VDD = 1.8
STEP = 0.1e-9
SPACING = 40e-9
TAPS = {1: 0.683, 4: 1.016, 7: 1.349}

# Top plate less tap at each step, about the threshold, in mV. The closest
# high step is 0.04 mV above it and the closest low one 0.04 mV below.
AROUND = [30.0, -10.0, 5.0, -2.5, 1.0, -0.5, 0.04, -0.04]

# Kickback on the top plate from the start of the comparator clock's 1 ns
# edge, which the reading must not see
KICK = 3e-3


def test_threshold_known_answer():
    differences = [9.30e-3, 9.10e-3, 9.25e-3, 9.15e-3, 12e-3]
    decided = [1, 0, 1, 0, 1]
    value, bracket = thresholds_post.threshold(differences, decided)
    assert value == pytest.approx(9.20e-3, abs=1e-9)
    assert bracket == pytest.approx(0.10e-3, abs=1e-9)


def test_threshold_keeps_its_sign():
    value, bracket = thresholds_post.threshold([-2.30e-3, -2.40e-3, -1.0e-3], [1, 0, 1])
    assert value == pytest.approx(-2.35e-3, abs=1e-9)
    assert bracket == pytest.approx(0.10e-3, abs=1e-9)


def test_threshold_needs_both_decisions():
    with pytest.raises(ValueError):
        thresholds_post.threshold([1e-3, 2e-3, 3e-3], [1, 1, 1])
    with pytest.raises(ValueError):
        thresholds_post.threshold([1e-3, 2e-3], [0, 0])


def test_threshold_rejects_missing_or_garbled_steps():
    with pytest.raises(ValueError):
        thresholds_post.threshold([], [])
    with pytest.raises(ValueError):
        thresholds_post.threshold([1e-3, 2e-3], [1])
    with pytest.raises(ValueError):
        thresholds_post.threshold([1e-3, 2e-3], [1, 2])
    with pytest.raises(ValueError):
        thresholds_post.threshold([1e-3, 2e-3], [1, None])


def test_decision_levels():
    assert thresholds_post.decision(0.05, VDD) == 0
    assert thresholds_post.decision(1.75, VDD) == 1
    with pytest.raises(ValueError):
        thresholds_post.decision(0.9, VDD)


def test_largest_magnitude_in_both_orders():
    assert thresholds_post.largest_magnitude([2.35e-3, 9.2e-3, -5.67e-3]) == pytest.approx(9.2e-3)
    assert thresholds_post.largest_magnitude([9.2e-3, 2.35e-3, -5.67e-3]) == pytest.approx(9.2e-3)
    assert thresholds_post.largest_magnitude([-7e-3, 3e-3]) == pytest.approx(7e-3)
    assert thresholds_post.largest_magnitude([3e-3, -7e-3]) == pytest.approx(7e-3)
    with pytest.raises(ValueError):
        thresholds_post.largest_magnitude([])


def synthetic(thresholds, calibration=4, garble=None, first_wrong=False):
    """Wake, comparator clock, top plate, taps and decisions of calibration and three searches.

    thresholds gives each comparator's threshold in mV. garble names a
    comparator whose third decision sits at half the supply. first_wrong
    turns each search's first decision the wrong way.
    """
    steps = len(AROUND)
    clocks = calibration + 3 * steps
    wake = 20e-9
    first = wake + 40e-9
    time = numpy.arange(0, first + clocks * SPACING + 20e-9, STEP)
    waves = {"time": time, "wake": numpy.where(time >= wake, VDD, 0.0), "cclk": numpy.zeros_like(time)}
    rises = [first + k * SPACING for k in range(clocks)]
    for rise in rises:
        waves["cclk"][(time >= rise) & (time < rise + 5e-9)] = VDD
        edge = (time >= rise) & (time < rise + 1e-9)
        waves["cclk"][edge] = VDD * (time[edge] - rise) / 1e-9
    for comparator, tap in TAPS.items():
        waves[f"tap{comparator}"] = numpy.full_like(time, tap)
        waves[f"dec{comparator}"] = numpy.zeros_like(time)
    waves["top"] = numpy.full_like(time, 0.6)
    for index, comparator in enumerate(thresholds_post.COMPARATORS):
        for step, offset in enumerate(AROUND):
            rise = rises[calibration + index * steps + step]
            difference = (thresholds[comparator] + offset) * 1e-3
            span = (time >= rise - SPACING / 2) & (time < rise + SPACING / 2)
            waves["top"][span] = TAPS[comparator] + difference
            waves["top"][span & (time >= rise)] += KICK
            level = VDD * (difference > thresholds[comparator] * 1e-3)
            if comparator == garble and step == 2:
                level = VDD / 2
            if first_wrong and step == 0:
                level = VDD - level
            waves[f"dec{comparator}"][(time >= rise + 2e-9) & (time < rise + SPACING)] = level
    return waves, calibration, steps


def write(path, waves, until=None):
    names = ["time", "wake", "cclk", "top", "tap1", "tap4", "tap7", "dec1", "dec4", "dec7"]
    rows = numpy.column_stack([waves[name] for name in names])
    if until is not None:
        rows = rows[rows[:, 0] < until]
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line and not line.startswith("*"))}


def run(tmp_path, waves, calibration, steps, until=None):
    data = tmp_path / "thresholds.dat"
    write(data, waves, until)
    return thresholds_post.main(["--data", str(data), "--vdd", str(VDD),
                                 "--calibration-clocks", str(calibration), "--steps", str(steps)])


def test_search_steps_known_answer():
    waves, calibration, steps = synthetic({7: 9.2, 4: -5.67, 1: 2.35})
    searches = thresholds_post.search_steps(waves, VDD, calibration, steps)
    differences, decided = searches[4]
    assert differences[0] == pytest.approx((-5.67 + 30.0) * 1e-3, abs=1e-9)
    assert decided == [1, 0, 1, 0, 1, 0, 1, 0]


def test_main_known_answer_and_worst_in_both_orders(tmp_path, capsys):
    for thresholds, worst in (({7: 9.2, 4: -5.67, 1: 2.35}, 9.2), ({7: 2.35, 4: 5.67, 1: -9.2}, 9.2)):
        waves, calibration, steps = synthetic(thresholds)
        assert run(tmp_path, waves, calibration, steps) == 0
        found = figures(capsys.readouterr().out)
        for comparator, value in thresholds.items():
            assert found[f"tap{comparator}_mv"] == pytest.approx(value, abs=1e-3)
            assert found[f"tap{comparator}_bracket_mv"] == pytest.approx(0.08, abs=1e-3)
        assert found["residual_mv"] == pytest.approx(worst, abs=1e-3)


def test_main_fails_on_a_garbled_decision(tmp_path, capsys):
    waves, calibration, steps = synthetic({7: 9.2, 4: 5.67, 1: 2.35}, garble=4)
    assert run(tmp_path, waves, calibration, steps) == 1
    assert "residual_mv" not in capsys.readouterr().out


def test_main_fails_on_a_run_that_stopped_early(tmp_path, capsys):
    waves, calibration, steps = synthetic({7: 9.2, 4: 5.67, 1: 2.35})
    stop = waves["time"][-1] - 3 * SPACING
    assert run(tmp_path, waves, calibration, steps, until=stop) == 1
    assert "residual_mv" not in capsys.readouterr().out


def test_main_fails_on_a_one_sided_search(tmp_path, capsys):
    waves, calibration, steps = synthetic({7: 9.2, 4: 5.67, 1: 2.35})
    waves["dec1"][:] = VDD
    assert run(tmp_path, waves, calibration, steps) == 1
    assert "residual_mv" not in capsys.readouterr().out


def test_main_fails_on_missing_or_garbled_data(tmp_path):
    assert thresholds_post.main(["--data", str(tmp_path / "none.dat"), "--vdd", "1.8"]) == 1
    data = tmp_path / "thresholds.dat"
    data.write_text("time wake cclk\n0 0 0\n1e-9 high 0\n2e-9 1.8 0\n")
    assert thresholds_post.main(["--data", str(data), "--vdd", "1.8"]) == 1
    waves, calibration, steps = synthetic({7: 9.2, 4: 5.67, 1: 2.35})
    del waves["tap4"]
    names = ["time", "wake", "cclk", "top", "tap1", "tap7", "dec1", "dec4", "dec7"]
    rows = numpy.column_stack([waves[name] for name in names])
    data.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    assert thresholds_post.main(["--data", str(data), "--vdd", "1.8",
                                 "--calibration-clocks", str(calibration), "--steps", str(steps)]) == 1
    with pytest.raises(waveform.WaveformError):
        thresholds_post.search_steps(waves, VDD, calibration, steps)


def test_main_leaves_out_each_search_first_step(tmp_path, capsys):
    # The first conversion of each search decides low 30 mV above its
    # threshold; the later steps bracket the threshold as before.
    thresholds = {7: 9.2, 4: -5.67, 1: 2.35}
    waves, calibration, steps = synthetic(thresholds, first_wrong=True)
    assert run(tmp_path, waves, calibration, steps) == 0
    found = figures(capsys.readouterr().out)
    for comparator, value in thresholds.items():
        assert found[f"tap{comparator}_mv"] == pytest.approx(value, abs=1e-3)
    assert found["residual_mv"] == pytest.approx(9.2, abs=1e-3)

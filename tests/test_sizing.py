# ----------------------------------------------------------------------------
# test_sizing.py  Parsing and figures of the sizing sweeps
# ----------------------------------------------------------------------------

import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sizing import ngspice_io, sweep_delay, sweep_gmid  # noqa: E402

CASES = ROOT / "tests" / "cases"
GM = "@m.xn.msky130_fd_pr__nfet_01v8[gm]"
SWEEP_VECTORS = [GM, "@m.xn.msky130_fd_pr__nfet_01v8[gds]", "@m.xn.msky130_fd_pr__nfet_01v8[id]",
                 "@m.xn.msky130_fd_pr__nfet_01v8[cgg]"]


# ----------------------------------------------------------------------------
# DC sweep tables
# ----------------------------------------------------------------------------

def test_read_table_known_answer():
    table = ngspice_io.read_table(CASES / "sizing_dc_sweep.dat", SWEEP_VECTORS)
    assert list(table["scale"]) == pytest.approx([0.0, 0.6, 1.2, 1.8])
    assert table[GM][2] == pytest.approx(4.5641632e-04, rel=1e-6)
    figures = sweep_gmid.small_signal(table["@m.xn.msky130_fd_pr__nfet_01v8[id]"][2], table[GM][2],
                                      table["@m.xn.msky130_fd_pr__nfet_01v8[gds]"][2],
                                      table["@m.xn.msky130_fd_pr__nfet_01v8[cgg]"][2], 1.0)
    assert figures[4] == pytest.approx(3.1404, rel=1e-3)


def test_read_table_fails_on_missing(tmp_path):
    with pytest.raises(ngspice_io.NgspiceError):
        ngspice_io.read_table(tmp_path / "none.dat", SWEEP_VECTORS)


def test_read_table_fails_on_other_vectors():
    with pytest.raises(ngspice_io.NgspiceError):
        ngspice_io.read_table(CASES / "sizing_dc_sweep.dat", list(reversed(SWEEP_VECTORS)))


@pytest.mark.parametrize("body", ["", " 0 1 2 3 4\n", " 0 1 2 3 4\n 1 1 2 3\n 2 1 2 3 4\n",
                                  " 0 1 2 3 4\n 1 1 2 x 4\n 2 1 2 3 4\n", " 0 1 2 3 4\n 1 1 2 nan 4\n 2 1 2 3 4\n"])
def test_read_table_fails_on_garbled(tmp_path, body):
    path = tmp_path / "garbled.dat"
    header = (CASES / "sizing_dc_sweep.dat").read_text().splitlines()[0]
    path.write_text(header + "\n" + body)
    with pytest.raises(ngspice_io.NgspiceError):
        ngspice_io.read_table(path, SWEEP_VECTORS)


# ----------------------------------------------------------------------------
# Measurements in a log
# ----------------------------------------------------------------------------

def test_read_measures_known_answer():
    log = (CASES / "sizing_inverter.log").read_text()
    values = ngspice_io.read_measures(log, ["tphl_k1_c5", "tplh_k1_c100"])
    assert values["tphl_k1_c5"] == pytest.approx(5.7028e-11)
    assert values["tplh_k1_c100"] == pytest.approx(6.729532e-10)


def test_read_measures_fails_on_missing_name():
    log = (CASES / "sizing_inverter.log").read_text()
    with pytest.raises(ngspice_io.NgspiceError):
        ngspice_io.read_measures(log, ["tphl_k1_c5", "tphl_k2_c5"])


def test_read_measures_fails_on_failed_measure():
    log = (CASES / "sizing_inverter.log").read_text()
    log += " meas tran tphl_k2_c5 trig v(in) val=0.9 rise=1 targ v(out_k2_c5) val=0.9 fall=1 failed!\n"
    with pytest.raises(ngspice_io.NgspiceError):
        ngspice_io.read_measures(log, ["tphl_k1_c5"])


def test_read_measures_fails_on_repeated_name():
    log = (CASES / "sizing_inverter.log").read_text()
    log += "tphl_k1_c5          =  9.000000e-11 targ=  6.070280e-10 trig=  5.500000e-10\n"
    with pytest.raises(ngspice_io.NgspiceError):
        ngspice_io.read_measures(log, ["tphl_k1_c5"])


def test_read_measures_fails_on_empty_log():
    with pytest.raises(ngspice_io.NgspiceError):
        ngspice_io.read_measures("", ["tphl_k1_c5"])


# ----------------------------------------------------------------------------
# Derived figures
# ----------------------------------------------------------------------------

def test_small_signal_known_answer():
    drain_current, gm, gds, cgg, gm_id, id_w, gm_gds, ft = sweep_gmid.small_signal(1e-5, 1e-4, 1e-6, 1e-15, 2.0)
    assert gm_id == pytest.approx(10.0)
    assert id_w == pytest.approx(5e-6)
    assert gm_gds == pytest.approx(100.0)
    assert ft == pytest.approx(1e-4 / (2 * math.pi * 1e-15))


@pytest.mark.parametrize("point", [(0.0, 1e-4, 1e-6, 1e-15, 1.0), (1e-5, 1e-4, 0.0, 1e-15, 1.0),
                                   (1e-5, 1e-4, 1e-6, -1e-15, 1.0)])
def test_small_signal_fails_on_bad_point(point):
    with pytest.raises(ngspice_io.NgspiceError):
        sweep_gmid.small_signal(*point)


def test_drive_figures_known_answer():
    current, per_width, resistance, small = sweep_gmid.drive_figures(2e-6, 5e-5, 0.1, 4.0)
    assert per_width == pytest.approx(5e-7)
    assert resistance == pytest.approx(0.1 / 2e-6 * 4.0)
    assert small == pytest.approx(4.0 / 5e-5)


def test_regeneration_tau_known_answer():
    tau = 20e-12
    start = 1e-3
    time_low = tau * math.log(10e-3 / start)
    time_high = tau * math.log(100e-3 / start)
    assert sweep_delay.regeneration_tau(time_low, time_high) == pytest.approx(tau)


def test_regeneration_tau_fails_on_swapped_times():
    with pytest.raises(ngspice_io.NgspiceError):
        sweep_delay.regeneration_tau(92e-12, 46e-12)


def test_write_csv_names_generator(tmp_path):
    path = tmp_path / "table.csv"
    ngspice_io.write_csv(path, "sizing/example.py", ["a", "b"], [["x", 1.234567]])
    lines = path.read_text().splitlines()
    assert lines == ["# generated by sizing/example.py; do not edit", "a,b", "x,1.2346"]


# ----------------------------------------------------------------------------
# Running ngspice
# ----------------------------------------------------------------------------

def test_run_fails_on_ngspice_error(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = "broken deck\nx1 a 0 nosuch\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(ngspice_io.NgspiceError):
        ngspice_io.run(deck, tmp_path, "broken")


@pytest.mark.parametrize("module", [sweep_gmid, sweep_delay])
def test_main_fails_without_kit(tmp_path, monkeypatch, module):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert module.main(["--corner", "tt", "--out", str(tmp_path / "tables")]) == 1
    assert not (tmp_path / "tables").exists()

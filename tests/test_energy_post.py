# ----------------------------------------------------------------------------
# test_energy_post.py  Energy sum of the energy bench
# ----------------------------------------------------------------------------

import pytest

from wesmar import energy_post

LOG = "e_vdd = 34e-12\ne_vpre = -1e-12\ne_vref = 6.8e-12\ne_vladder = 13.6e-12\n{clock}conversions = 17\n"


def test_energy_known_answer():
    energies = {"e_vdd": 68e-12, "e_vpre": 1.7e-12, "e_vref": 17e-12, "e_vladder": 0, "e_vclk": 8.5e-12}
    assert energy_post.energy_per_conversion(energies, 17) == pytest.approx(5.6e-12)


def test_energy_counts_returned_energy_as_zero():
    energies = {"e_vdd": 10e-12, "e_vpre": -4e-12}
    assert energy_post.energy_per_conversion(energies, 1) == pytest.approx(10e-12)


def test_read_values_takes_last_and_fails_on_missing():
    text = "e_vdd = 1e-12\ne_vdd = 2e-12\nconversions = 17\n"
    assert energy_post.read_values(text, ["e_vdd", "conversions"]) == {"e_vdd": 2e-12, "conversions": 17}
    with pytest.raises(ValueError):
        energy_post.read_values(text, ["e_vref"])


def test_read_values_fails_on_garbled_number():
    with pytest.raises(ValueError):
        energy_post.read_values("e_vdd = failed\n", ["e_vdd"])


def test_main_writes_sum(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(LOG.format(clock="e_vclk = 3.4e-12\n"))
    assert energy_post.main(["--log", str(log)]) == 0
    out = capsys.readouterr().out
    # (34 + 6.8 + 13.6 + 3.4) pJ over 17 conversions, vpre counted as zero
    assert "energy_pj = 3.4000" in out
    assert "e_vclk_pj = 0.2000" in out


def test_main_fails_without_clock_energy(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG.format(clock=""))
    assert energy_post.main(["--log", str(log)]) == 1


def test_main_fails_on_garbled_clock_energy(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG.format(clock="e_vclk = failed\n"))
    assert energy_post.main(["--log", str(log)]) == 1


def test_main_fails_on_missing_log(tmp_path):
    assert energy_post.main(["--log", str(tmp_path / "none.log")]) == 1

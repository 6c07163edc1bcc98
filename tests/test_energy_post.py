# ----------------------------------------------------------------------------
# test_energy_post.py  Energy sum of the energy bench
# ----------------------------------------------------------------------------

import pytest

from wesmar import energy_post


def test_energy_known_answer():
    energies = {"e_vdd": 68e-12, "e_vpre": 1.7e-12, "e_vref": 17e-12, "e_vladder": 0}
    assert energy_post.energy_per_conversion(energies, 17) == pytest.approx(5.1e-12)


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
    log.write_text("e_vdd = 34e-12\ne_vpre = -1e-12\ne_vref = 6.8e-12\ne_vladder = 13.6e-12\nconversions = 17\n")
    assert energy_post.main(["--log", str(log)]) == 0
    assert "energy_pj = 3.2000" in capsys.readouterr().out


def test_main_fails_on_missing_log(tmp_path):
    assert energy_post.main(["--log", str(tmp_path / "none.log")]) == 1

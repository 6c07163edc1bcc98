# ----------------------------------------------------------------------------
# test_search.py  Bench-side threshold search against known thresholds
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASE = Path(__file__).parent / "cases" / "search_known.sp"


def run(tmp_path, threshold, mode=0):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "cases" / "search.sp"
    deck.parent.mkdir()
    benches = tmp_path / "benches"
    benches.mkdir()
    shutil.copy(CASE.parent.parent.parent / "benches" / "search.inc", benches)
    text = CASE.read_text().replace("../../benches/search.inc", str(benches / "search.inc"))
    deck.write_text(text.replace(".param threshold = 7.3m mode = 0", f".param threshold = {threshold} mode = {mode}"))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120, cwd=tmp_path)
    values = dict(re.findall(r"(?m)^(found_mv|guard_count) = (\S+)", done.stdout))
    assert set(values) == {"found_mv", "guard_count"}, done.stdout[-2000:]
    return float(values["found_mv"]), float(values["guard_count"])


@pytest.mark.parametrize("threshold_mv", [7.3, -7.3, 0.4, -21.0])
def test_search_finds_known_threshold(tmp_path, threshold_mv):
    found, guard = run(tmp_path, f"{threshold_mv}m")
    # twelve halvings from 32 mV leave a step of 16 uV
    assert found == pytest.approx(threshold_mv, abs=0.05)
    assert guard < 0.5


def test_search_counts_garbled_decisions(tmp_path):
    _, guard = run(tmp_path, "0", mode=1)
    assert guard > 0.5

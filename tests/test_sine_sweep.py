"""The sine sweep's collector and table (scripts/sine_sweep.py) on the run folders of tests/cases/sine_sweep."""
import shutil
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "scripts"))
import sine_sweep as ss  # noqa: E402

CASES = REPO / "tests" / "cases" / "sine_sweep"


@pytest.fixture
def root(tmp_path):
    shutil.copytree(CASES, tmp_path / "sweep")
    return tmp_path / "sweep"


def test_runs_cover_the_band_and_the_corners():
    assert [k for c, k in ss.RUNS if c == "tt"] == [1, 3, 7, 11, 15]
    assert [k for c, k in ss.RUNS if c == "ss_cold"] == [3, 7] and ("ff_hot", 3) in ss.RUNS


def test_collect_known_answers(root):
    got = {(c, k): r for c, k, r in ss.collect(root)}
    assert got[("tt", 1)] == {"status": "finished", "sndr_db": 68.5, "sndr_min_db": 68.31, "sndr_max_db": 68.72,
                              "vl_peak_mv": 81.5}
    assert got[("ss_cold", 3)]["sndr_db"] == 66.1
    assert got[("tt", 7)]["status"] == "stopped" and "4.18 us" in got[("tt", 7)]["why"]
    assert "sndr_db" not in got[("tt", 7)]
    assert got[("ff_hot", 3)]["status"] == "missing"


def test_table_and_exit(root, tmp_path):
    doc, png = tmp_path / "sweep.md", tmp_path / "sweep.png"
    assert ss.main(["collect", str(root), "--doc", str(doc), "--png", str(png)]) == 1
    text = doc.read_text()
    assert "| tt | 78.1 | 1 | 68.50 | 68.31-68.72 | 82 | finished |" in text
    assert "| tt | 546.9 | 7 | - | - | - | stopped: timestep too small at 4.18 us |" in text
    assert "2 of 8 runs finished" in text
    assert png.stat().st_size > 1000


def test_missing_sweep_info_fails(root):
    (root / "sweep.txt").unlink()
    with pytest.raises(SystemExit):
        ss.main(["collect", str(root), "--doc", str(root / "x.md"), "--png", str(root / "x.png")])

"""The latch-up tie distance (LU.b, point by point) of the drawn bias core, and of three case layouts."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CHECK = ROOT / "tools" / "latchup.py"
CASE = Path(__file__).parent / "cases" / "latchup_strip.py"


def klayout(*args):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    return subprocess.run(["klayout", "-b", *args], capture_output=True, text=True, timeout=300)


def judge(*paths):
    return klayout("-rd", "gds=" + " ".join(str(p) for p in paths), "-r", str(CHECK))


def strip(tmp_path, ties):
    path = tmp_path / f"strip_{ties}.gds"
    made = klayout("-rd", f"out={path}", "-rd", f"ties={ties}", "-r", str(CASE))
    assert made.returncode == 0 and path.is_file(), made.stdout + made.stderr
    return path


def test_bias_core_cells_tie_every_part():
    cells = [ROOT / "build" / "gds" / f"{name}.gds" for name in ("ptat_ref", "bias_mirrors")]
    run = judge(*cells)
    assert run.returncode == 0, run.stdout + run.stderr
    for name in ("ptat_ref", "bias_mirrors"):
        assert f"{name}: 0 parts" in run.stdout


def test_strip_tied_at_one_end_is_flagged(tmp_path):
    run = judge(strip(tmp_path, "left"))
    assert run.returncode == 1
    assert "strip: 1 parts" in run.stdout


def test_strip_tied_at_both_ends_passes(tmp_path):
    run = judge(strip(tmp_path, "both"))
    assert run.returncode == 0, run.stdout
    assert "strip: 0 parts" in run.stdout


def test_square_beyond_a_tie_corner_is_flagged(tmp_path):
    run = judge(strip(tmp_path, "diagonal"))
    assert run.returncode == 1
    assert "strip: 1 parts" in run.stdout


def test_missing_file_fails(tmp_path):
    run = judge(tmp_path / "none.gds")
    assert run.returncode == 1

import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def ngspice_raw(tmp_path):
    """Run a case deck in a scratch folder and return the raw file it writes."""
    def run(deck, raw):
        if shutil.which("ngspice") is None:
            pytest.fail("ngspice is not on PATH")
        shutil.copy(CASES / deck, tmp_path / deck)
        subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, check=True,
                       capture_output=True, timeout=120)
        path = tmp_path / raw
        assert path.is_file(), f"{deck} wrote no {raw}"
        return path
    return run

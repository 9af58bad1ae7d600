import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def run_case(tmp_path_factory):
    """Runs a deck of tests/cases in ngspice in a folder of its own and gives the raw file it writes."""

    def run(deck, raw):
        if shutil.which("ngspice") is None:
            pytest.fail("ngspice is not installed")
        folder = tmp_path_factory.mktemp(Path(deck).stem)
        shutil.copy(CASES / deck, folder)
        subprocess.run(["ngspice", "-b", deck], cwd=folder, check=True, capture_output=True, timeout=300)
        return folder / raw

    return run

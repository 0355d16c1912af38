"""Shared test setup."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def spice_raw(tmp_path_factory):
    """Folder of raw files written by ngspice from the decks in cases/."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("raw")

    # run each deck where its raw files should land
    for deck in sorted(CASES.glob("*.cir")):
        run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
        if run.returncode != 0:
            pytest.fail(f"ngspice failed on {deck.name}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return folder

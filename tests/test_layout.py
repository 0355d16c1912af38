"""Placement checks of the core layout script."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "core.py"
DIFF = (65, 20)


@pytest.fixture(scope="module")
def python():
    """A Python with the klayout module, as make layout uses."""
    candidate = os.environ.get("PYTHON_EXE") or shutil.which("python3") or sys.executable
    run = subprocess.run([candidate, "-c", "import klayout.db"], capture_output=True, text=True)
    if run.returncode != 0:
        pytest.fail(f"{candidate} has no klayout module:\n{run.stderr[-1000:]}")
    return candidate


def draw(python, folder, changes=()):
    """Run a copy of the script with each (old, new) text change made, into folder/gds."""
    text = SCRIPT.read_text()
    for old, new in changes:
        assert text.count(old) == 1, f"the script no longer holds exactly one {old!r}"
        text = text.replace(old, new)
    copy = folder / "core.py"
    copy.write_text(text)
    print(f"drawing {copy} with {len(changes)} changes")
    return subprocess.run([python, str(copy), str(folder / "gds")], capture_output=True, text=True)


def diffusions(python, gds):
    """Diffusion rectangles drawn, and the separate regions they merge into."""
    code = ("import sys, klayout.db as db\n"
            "layout = db.Layout(); layout.read(sys.argv[1])\n"
            f"index = layout.find_layer({DIFF[0]}, {DIFF[1]})\n"
            "region = db.Region(layout.top_cell().begin_shapes_rec(index))\n"
            "print(region.count(), region.merged().count())\n")
    run = subprocess.run([python, "-c", code, str(gds)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    drawn, merged = (int(word) for word in run.stdout.split())
    return drawn, merged


def test_draws_both_cells_with_no_diffusion_merged(python, tmp_path):
    run = draw(python, tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    for name in ("ota", "demod"):
        gds = tmp_path / "gds" / f"{name}.gds"
        assert gds.is_file() and f"written to {gds}" in run.stdout
        drawn, merged = diffusions(python, gds)
        print(f"{name}: {drawn} diffusions, {merged} after merging")
        assert drawn > 10 and merged == drawn


def test_longer_gates_move_the_rows_apart(python, tmp_path):
    # a PMOS cascode of L 5 and a varactor of L 11, both of which once drew merged diffusions
    changes = [('ota_row("pcas_1", pfet_lvt, 4, 4,', 'ota_row("pcas_1", pfet_lvt, 4, 5,'),
               ('ota_row("pcas_2", pfet_lvt, 4, 4,', 'ota_row("pcas_2", pfet_lvt, 4, 5,'),
               ("VARACTOR_L = 10.0", "VARACTOR_L = 11.0")]
    run = draw(python, tmp_path, changes)
    assert run.returncode == 0, run.stdout + run.stderr
    for name in ("ota", "demod"):
        drawn, merged = diffusions(python, tmp_path / "gds" / f"{name}.gds")
        print(f"{name}: {drawn} diffusions, {merged} after merging")
        assert merged == drawn


@pytest.mark.parametrize("name, change, message", [
    ("rows of one OTA band", ("OTA_ROW_GAP = 2.0", "OTA_ROW_GAP = -1.0"), "cmfb_load_r"),
    ("varactor fingers", ("FINGER_GAP = 0.7", "FINGER_GAP = 0.1"), "varactor"),
    ("Cgp plates", ("CGP_MIDDLE_GAP = 1.2", "CGP_MIDDLE_GAP = 0.5"), "MIM"),
])
def test_overlap_stops_the_run_and_writes_nothing(python, tmp_path, name, change, message):
    # a file from an earlier run must not survive a run that stops
    (tmp_path / "gds").mkdir()
    for cell in ("ota", "demod"):
        (tmp_path / "gds" / f"{cell}.gds").write_text("stale")
    run = draw(python, tmp_path, [change])
    print(f"{name}: exit {run.returncode}, {run.stderr.strip()}")
    assert run.returncode != 0
    assert "overlap" in run.stderr and message in run.stderr and "no GDS written" in run.stderr
    assert "written to" not in run.stdout
    assert list((tmp_path / "gds").iterdir()) == []

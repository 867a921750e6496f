# =============================================================================
# test_add_extblock.py  Tests of the EXTBlock step after Magic
# =============================================================================

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "add_extblock.py"
GENERATOR = Path(__file__).resolve().parent / "cases" / "extblock_cases.py"
TIMEOUT_S = 120

# Reads the mended GDS back and prints, for each cell with EXTBlock, its
# polygon count and whether 0.18 um round all of its resistor poly is covered.
PROBE = """
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
grow = round(0.18 / layout.dbu)
for cell in layout.each_cell():
    block = db.Region(cell.shapes(layout.layer(111, 0))).merged()
    if block.is_empty():
        continue
    poly = db.Region(cell.shapes(layout.layer(5, 0))) + db.Region(cell.shapes(layout.layer(128, 0)))
    uncovered = poly.sized(grow) - block
    print(cell.name, block.count(), uncovered.is_empty())
"""


@pytest.fixture
def cases(python_exe, tmp_path):
    run = subprocess.run([python_exe, str(GENERATOR), str(tmp_path)], capture_output=True, text=True,
                         timeout=TIMEOUT_S)
    assert run.returncode == 0, f"case generator failed: {run.stderr}"
    return tmp_path


def mend(python_exe, path):
    return subprocess.run([python_exe, str(SCRIPT), str(path)], capture_output=True, text=True,
                          timeout=TIMEOUT_S)


def blocks(python_exe, path):
    run = subprocess.run([python_exe, "-c", PROBE, str(path)], capture_output=True, text=True,
                         timeout=TIMEOUT_S)
    assert run.returncode == 0, run.stderr
    return [line.split() for line in run.stdout.splitlines()]


def test_resistor_cell_gets_one_enclosing_block(python_exe, cases):
    run = mend(python_exe, cases / "chain.gds")
    assert run.returncode == 0, run.stderr
    assert "EXTBlock added in 1 cells (resistors)" in run.stdout
    # the 0.12 um gap between the two bodies' blocks is closed, the gate gets none
    assert blocks(python_exe, cases / "chain.gds") == [["resistors", "1", "True"]]


def test_layout_without_resistors_is_left_alone(python_exe, cases):
    run = mend(python_exe, cases / "gates_only.gds")
    assert run.returncode == 0, run.stderr
    assert "EXTBlock added in 0 cells (none)" in run.stdout
    assert blocks(python_exe, cases / "gates_only.gds") == []


def test_second_run_is_refused(python_exe, cases):
    assert mend(python_exe, cases / "chain.gds").returncode == 0
    run = mend(python_exe, cases / "chain.gds")
    assert run.returncode == 1
    assert "cell resistors already has EXTBlock" in run.stderr


def test_missing_gds_fails(python_exe, tmp_path):
    run = mend(python_exe, tmp_path / "absent.gds")
    assert run.returncode == 1
    assert "is missing" in run.stderr

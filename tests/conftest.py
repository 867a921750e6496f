# =============================================================================
# conftest.py  Test set-up for the measurement package
# =============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

CASES = Path(__file__).resolve().parent / "cases"
KLAYOUT_PROBE_S = 60


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def write_file(tmp_path):
    def write(text, name="table.txt"):
        path = tmp_path / name
        path.write_text(text)
        return path
    return write


def unity_margin(loop, low=1e5, high=1e10):
    """Unity-gain frequency and phase margin of an analytic loop, by bisection."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop(middle)) > 1:
            low = middle
        else:
            high = middle
    ugf = math.sqrt(low * high)
    return ugf, 180 + math.degrees(np.angle(loop(ugf)))


@pytest.fixture
def margin_of():
    return unity_margin


@pytest.fixture(scope="module")
def python_exe():
    """The Python of $PYTHON_EXE, which must import the klayout module."""
    exe = os.environ.get("PYTHON_EXE")
    if not exe:
        pytest.fail("PYTHON_EXE is not set, it must name a Python with the klayout module")
    if not os.access(exe, os.X_OK):
        pytest.fail(f"PYTHON_EXE={exe} is not an executable file")
    probe = subprocess.run([exe, "-c", "import klayout.db"], capture_output=True, text=True,
                           timeout=KLAYOUT_PROBE_S)
    if probe.returncode != 0:
        pytest.fail(f"{exe} cannot import klayout.db: {probe.stderr.strip()}")
    return exe

# =============================================================================
# conftest.py  Test set-up for the measurement package
# =============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

CASES = Path(__file__).resolve().parent / "cases"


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

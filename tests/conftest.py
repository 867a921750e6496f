# =============================================================================
# conftest.py  Test set-up for the measurement package
# =============================================================================

import sys
from pathlib import Path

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

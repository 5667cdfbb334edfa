# ----------------------------------------------------------------------------
# conftest.py   shared paths and the default specification
# ----------------------------------------------------------------------------

import copy
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DEFAULT = ROOT / "specs" / "fg_bias_cell.yaml"


@pytest.fixture
def raw():
    """The default specification as plain data, free to change."""
    return copy.deepcopy(yaml.safe_load(DEFAULT.read_text()))

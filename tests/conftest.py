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


@pytest.fixture(scope="session")
def drawn_layout(tmp_path_factory):
    """The default specification drawn once: its spec, plan and GDS."""
    from kobfgsizer import layout, spec

    work = tmp_path_factory.mktemp("layout")
    cell = spec.load(DEFAULT)
    plan = layout.build(cell, work / "work", work / "fg_bias_cell.gds")
    return cell, plan, work / "fg_bias_cell.gds"

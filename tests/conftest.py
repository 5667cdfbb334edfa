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
    from kobfgsizer import blocks, layout

    work = tmp_path_factory.mktemp("layout")
    cell = blocks.load(DEFAULT)
    plan = layout.build(cell, blocks.get(cell.block), work / "work", work / "fg_bias_cell.gds")
    return cell, plan, work / "fg_bias_cell.gds"


# li1 and met1 to met4, drawing and label purposes
METAL = {(67, 5), (68, 5), (69, 5), (70, 5), (71, 5), (68, 16), (69, 16), (70, 16), (71, 16)}


def top_labels(found):
    """Every text of a layout's top cell; each must stand on metal."""
    import klayout.db as db

    top = found.top_cell()
    texts = set()
    for index in found.layer_indexes():
        info = found.get_info(index)
        for shape in top.shapes(index).each(db.Shapes.STexts):
            assert (info.layer, info.datatype) in METAL, (shape.text.string, info)
            texts.add(shape.text.string)
    return texts

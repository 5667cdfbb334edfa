# ----------------------------------------------------------------------------
# test_blocks.py   block registry and module imports
# ----------------------------------------------------------------------------

import subprocess
import sys

import pytest

from conftest import ROOT
from kobfgsizer import blocks, space as spaces, veriloga

MODULES = ("area", "bench", "blocks", "crossings", "datasheet", "hand", "layout", "layoutcheck", "lef",
           "montecarlo", "netlist", "programming", "resim", "search", "space", "spec", "symbol", "variant",
           "veriloga", "views")


# The descriptions import hand, area and netlist, which import the
# descriptions back, so each module must import first on its own.
@pytest.mark.parametrize("module", MODULES)
def test_module_imports_first(module):
    result = subprocess.run([sys.executable, "-c", f"import kobfgsizer.{module}"], cwd=ROOT,
                            env={"PYTHONPATH": str(ROOT / "src"), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("name", sorted(blocks.BLOCKS))
def test_every_block_holds_its_search_and_map(name):
    own = spaces.pieces(name)
    assert set(own.SEARCH_BENCHES) <= set(own.BENCHES)
    assert veriloga.block(name).cell == name


def test_unknown_block_fails():
    with pytest.raises(blocks.BlockError, match="nokit_cell"):
        spaces.pieces("nokit_cell")

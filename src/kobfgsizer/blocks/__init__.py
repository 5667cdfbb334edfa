# ----------------------------------------------------------------------------
# blocks   block descriptions read by netlist, layout and benches
# ----------------------------------------------------------------------------

from .. import spec as specs
from . import fg_bias_cell, fg_mirror_p


class BlockError(Exception):
    pass


BLOCKS = {module.NAME: module for module in (fg_bias_cell, fg_mirror_p)}


def get(name):
    """Description of a block by its cell name."""
    if name not in BLOCKS:
        raise BlockError(f"cell: '{name}' has no block description (known: {', '.join(sorted(BLOCKS))})")
    return BLOCKS[name]


def load(path):
    """A specification read against the descriptions of every block."""
    return specs.load(path, BLOCKS)


def instances(block):
    """Every netlist instance as (name, role, nets)."""
    return [item for _, items in block.NETLIST for item in items]

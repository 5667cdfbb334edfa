# ----------------------------------------------------------------------------
# lef.py   LEF abstract of a drawn cell, written by Magic
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

from . import kit as kits, layout, views

# LEF pin class and use of each port direction
PIN_KIND = {
    "supply": ("inout", "power"),
    "ground": ("inout", "ground"),
    "input":  ("input", "analog"),
    "output": ("output", "analog"),
    "inout":  ("bidirectional", "analog"),
}

PIN_LINE = re.compile(r"^\s*PIN\s+(\S+)\s*$")
SIZE_LINE = re.compile(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;\s*$")


class LefError(Exception):
    pass


# ============================================================================
# Magic script
# ============================================================================

def bounding_box(gds, cell):
    """Bounding box of the cell in the GDS, every layer counted (um)."""
    import klayout.db as db

    found = db.Layout()
    try:
        found.read(str(gds))
    except RuntimeError as error:
        raise LefError(f"{gds} cannot be read ({error})") from None
    if not found.has_cell(cell):
        raise LefError(f"{gds} holds no cell {cell}")
    extent = found.cell(cell).dbbox()
    if extent.empty():
        raise LefError(f"{gds}: cell {cell} is empty")
    return extent.left, extent.bottom, extent.right, extent.top


def script(cell, ports, gds, lef, extent):
    """Read the GDS, turn each port's label into a pin in netlist order,
    and write the abstract; every other shape becomes an obstruction."""
    # Magic's own extent leaves out the hvi that GDS output grows around
    # thick-oxide tap, so the abstract takes the GDS extent, the same box
    # whose area the specification holds.
    corners = " ".join(f"{value:.3f}um" for value in extent)
    lines = [
        f"# {cell} LEF abstract, written by kobfgsizer.lef",
        "drc off",
        "gds readonly true",
        f"gds read {gds}",
        f"load {cell}",
        "select top cell",
        "expand",
        f"box {corners}",
        "snap internal",
        "property FIXED_BBOX [box values]",
    ]
    for index, port in enumerate(ports, 1):
        kind, use = PIN_KIND[port.direction]
        lines += [
            f"findlabel {port.name}",
            f"port make {index}",
            f"port class {kind}",
            f"port use {use}",
        ]
    lines += [
        f"lef write {lef}",
        "puts {KOBFG DONE}",
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"


# ============================================================================
# check of the written abstract
# ============================================================================

def read_abstract(text, cell):
    """Pins in written order and the size of the macro."""
    if not re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$", text, re.MULTILINE):
        raise LefError(f"no MACRO {cell}")
    pins = [match[1] for match in map(PIN_LINE.match, text.splitlines()) if match]
    sizes = [match for match in map(SIZE_LINE.match, text.splitlines()) if match]
    if len(sizes) != 1:
        raise LefError(f"{len(sizes)} SIZE lines, not one")
    return pins, (float(sizes[0][1]), float(sizes[0][2]))


def check(text, cell, ports):
    """Every port is a pin, in netlist order, and nothing else is."""
    pins, size = read_abstract(text, cell)
    names = [port.name for port in ports]
    if pins != names:
        raise LefError(f"pins {' '.join(pins)} differ from the ports {' '.join(names)}")
    if min(size) <= 0:
        raise LefError(f"size {size[0]} by {size[1]} um is empty")
    return size


# ============================================================================
# build
# ============================================================================

def write(kit, cell, ports, gds, lef, workdir):
    gds, lef = Path(gds).resolve(), Path(lef).resolve()
    if not gds.is_file():
        raise LefError(f"{gds} does not exist")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    lef.parent.mkdir(parents=True, exist_ok=True)
    lef.unlink(missing_ok=True)

    path = workdir / f"{cell}.lef.tcl"
    path.write_text(script(cell, ports, gds, lef, bounding_box(gds, cell)))
    # Magic goes on past a missing label and still writes the abstract, so
    # the log decides, and a failed run leaves no file behind.
    try:
        log = layout.magic_run(kit, path, workdir, f"{cell}.lef.log")
    except layout.LayoutError as error:
        lef.unlink(missing_ok=True)
        missing = re.search(r"Couldn't find label (\S+)", str(error))
        if missing:
            raise LefError(f"{gds}: port {missing[1]} has no label in {cell}") from None
        raise LefError(str(error)) from None
    if not lef.is_file():
        raise LefError(f"magic wrote no {lef} (log {workdir / (cell + '.lef.log')})")
    text = lef.read_text()
    try:
        size = check(text, cell, ports)
    except LefError:
        lef.unlink()
        raise
    lef.write_text(f"# {cell}.lef: generated by kobfgsizer.lef with Magic's lef write from the layout "
                   f"{gds.name}, do not edit\n" + text)
    return size, log


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kobfgsizer.lef",
                                     description="LEF abstract of a drawn cell, written by Magic.")
    parser.add_argument("gds")
    parser.add_argument("--netlist", required=True, help="schematic netlist with the cell's .subckt")
    parser.add_argument("--views", required=True, help="view text with each port's direction")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--work", required=True)
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        text = views.load(args.views, args.netlist)
        size, _ = write(kits.get(args.kit), text.cell, text.ports, args.gds, args.output, args.work)
    except (LefError, views.ViewError, kits.KitError) as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    print(f"{text.cell}: lef {args.output}, {len(text.ports)} pins, {size[0]:.3f} x {size[1]:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())

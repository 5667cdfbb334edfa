# ----------------------------------------------------------------------------
# symbol.py   xschem symbol of a cell and its port-order check
# ----------------------------------------------------------------------------

import argparse
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

from . import views as cell_views

ROOT = Path(__file__).resolve().parents[2]
XSCHEM = "xschem"
XSCHEM_VERSION = "3.4.7"

SIDES = {"supply": "top", "ground": "bottom", "input": "left", "output": "right", "inout": "right"}
PIN_DIRECTIONS = {"supply": "inout", "ground": "inout", "input": "in", "output": "out", "inout": "inout"}

# geometry (xschem units)
ROW           = 20      # pitch of the left and right pins and of every text row
COLUMN        = 40      # pitch of the top and bottom pins
STUB          = 20      # pin end to box edge
PIN_HALF      = 2.5
GRID          = 10
TEXT_INSET    = 5
LABEL_SIZE    = 0.2
NAME_SIZE     = 0.3
LABEL_CHAR    = 6       # about one character at LABEL_SIZE
NAME_CHAR     = 9       # about one character at NAME_SIZE
LEAST_HALF    = 40


class SymbolError(Exception):
    pass


# ============================================================================
# symbol
# ============================================================================

def _number(value):
    value = float(value)
    if value == 0:
        value = 0.0
    return f"{value:g}"


def _up(value):
    return GRID * math.ceil(value / GRID)


def _shown(path):
    """A path as the header gives it, relative to the project where it can be."""
    path = Path(path).resolve()
    try:
        return path.relative_to(ROOT).as_posix()
    except ValueError:
        return path.as_posix()


def render(cell, netlist, views_file):
    """Text of the .sym of a cell loaded by kobfgsizer.views."""
    # The netlist is named without its folder, because the committed symbol
    # is written from cells/ and the rebuilt one from build/cells/, and
    # signoff compares the two byte for byte.
    source = Path(netlist).name
    for text in [cell.cell, source, _shown(views_file)] + [port.name for port in cell.ports]:
        if any(mark in text for mark in "{}\\") or not text.isprintable():
            raise SymbolError(f"{text!r} cannot stand in an xschem symbol")

    sides = {"top": [], "bottom": [], "left": [], "right": []}
    for port in cell.ports:
        sides[SIDES[port.direction]].append(port)

    def widest(side):
        return max((len(port.name) for port in sides[side]), default=0)

    # box size
    rows = max(len(sides["left"]), len(sides["right"]), 1)
    columns = max(len(sides["top"]), len(sides["bottom"]), 1)
    half = _up(max((widest("left") + widest("right")) * LABEL_CHAR / 2 + 3 * TEXT_INSET,
                   len(cell.cell) * NAME_CHAR / 2 + 2 * TEXT_INSET,
                   (columns - 1) * COLUMN / 2 + max(widest("top"), widest("bottom")) * LABEL_CHAR / 2
                   + 2 * TEXT_INSET,
                   LEAST_HALF))
    above = 1 if sides["top"] else 0
    below = 1 if sides["bottom"] else 0
    count = above + rows + 1 + below
    top = -_up((count + 1) * ROW / 2)
    bottom = top + (count + 1) * ROW
    first_row = top + (above + 1) * ROW
    name_row = first_row + rows * ROW

    lines, pins, texts = [], {}, []

    # outline
    for x1, y1, x2, y2 in ((-half, top, half, top), (half, top, half, bottom),
                           (-half, bottom, half, bottom), (-half, top, -half, bottom)):
        lines.append(f"L 4 {_number(x1)} {_number(y1)} {_number(x2)} {_number(y2)} {{}}")

    # pins, stubs and labels by side
    for side in ("left", "right"):
        sign = -1 if side == "left" else 1
        edge = sign * half
        end = sign * (half + STUB)
        for index, port in enumerate(sides[side]):
            y = first_row + index * ROW
            pins[port.name] = (end, y)
            lines.append(f"L 4 {_number(end)} {_number(y)} {_number(edge)} {_number(y)} {{}}")
            flip = 0 if side == "left" else 1
            texts.append(f"T {{{port.name}}} {_number(edge - sign * TEXT_INSET)} {_number(y)} 0 {flip} "
                         f"{LABEL_SIZE} {LABEL_SIZE} {{vcenter=true}}")
    for side in ("top", "bottom"):
        edge = top if side == "top" else bottom
        end = edge - STUB if side == "top" else edge + STUB
        row = top + ROW if side == "top" else bottom - ROW
        count_side = len(sides[side])
        for index, port in enumerate(sides[side]):
            x = (index - (count_side - 1) / 2) * COLUMN
            pins[port.name] = (x, end)
            lines.append(f"L 4 {_number(x)} {_number(end)} {_number(x)} {_number(edge)} {{}}")
            texts.append(f"T {{{port.name}}} {_number(x)} {_number(row)} 0 0 "
                         f"{LABEL_SIZE} {LABEL_SIZE} {{hcenter=true vcenter=true}}")

    # names
    texts.append(f"T {{{cell.cell}}} 0 {_number(name_row)} 0 0 {NAME_SIZE} {NAME_SIZE} "
                 f"{{hcenter=true vcenter=true}}")
    texts.append(f"T {{@name}} {_number(-half)} {_number(top - ROW + TEXT_INSET)} 0 0 "
                 f"{LABEL_SIZE} {LABEL_SIZE} {{}}")

    # xschem builds @pinlist from the pin boxes in the order they stand in the
    # .sym, unless a pin carries sim_pinnumber. No pin carries one here, so
    # the boxes are written in the .subckt's order.
    boxes = []
    for port in cell.ports:
        x, y = pins[port.name]
        boxes.append(f"B 5 {_number(x - PIN_HALF)} {_number(y - PIN_HALF)} {_number(x + PIN_HALF)} "
                     f"{_number(y + PIN_HALF)} {{name={port.name} dir={PIN_DIRECTIONS[port.direction]}}}")

    # The cell has no xschem schematic. Without spice_primitive xschem writes
    # an empty .subckt of it into every netlist, which would then clash with
    # the cell's own netlist in the simulation.
    header = [
        f"v {{xschem version={XSCHEM_VERSION} file_version=1.2",
        f"* {cell.cell}.sym: generated by kobfgsizer.symbol from the .subckt of {source} "
        f"and from {_shown(views_file)}, do not edit",
        "}",
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        "spice_primitive=true",
        "}",
        "V {}",
        "S {}",
        "E {}",
    ]
    return "\n".join(header + lines + boxes + texts) + "\n"


def build(netlist, views_file, output):
    try:
        cell = cell_views.load(views_file, netlist)
    except cell_views.ViewError as error:
        raise SymbolError(str(error)) from None
    text = render(cell, netlist, views_file)
    output = Path(output)
    try:
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(text)
    except OSError as error:
        raise SymbolError(f"{output} cannot be written ({error.strerror})") from None
    return output


# ============================================================================
# netlisting
# ============================================================================

def _library_entry(folder):
    text = Path(folder).resolve().as_posix()
    if any(mark in text for mark in ":{}\\"):
        raise SymbolError(f"symbol folder {text} holds a character that xschem's library path cannot carry")
    return text


def netlist(schematic, folder, symbols, name=None):
    """SPICE netlist of a schematic by xschem in batch, written into folder,
    with the symbols folder ahead of xschem's devices library."""
    xschem = shutil.which(XSCHEM)
    if xschem is None:
        raise SymbolError("xschem: not found on PATH")
    schematic = Path(schematic).resolve()
    folder = Path(folder).resolve()
    name = name or f"{schematic.stem}.spice"
    target = folder / name

    # xschem exits 1 without a netlist where HOME has no .xschem folder, so
    # every run gets a HOME of its own inside the work folder.
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    rcfile = folder / "xschemrc"
    rcfile.write_text("set XSCHEM_LIBRARY_PATH {}\n"
                      f"append XSCHEM_LIBRARY_PATH {{:{_library_entry(symbols)}}}\n"
                      "append XSCHEM_LIBRARY_PATH :$XSCHEM_SHAREDIR/xschem_library/devices\n")
    if target.exists():
        target.unlink()

    # xschem also looks for symbols in its working folder, so it runs in the
    # work folder, which holds none. Runs that start within one second of
    # each other collide on the undo files unless the undo is kept in memory.
    command = [xschem, "-n", "-s", "-q", "-x", "-r", "--rcfile", str(rcfile), "--tcl", "set undo_type memory",
               "-o", str(folder), "--netlist_filename", name, str(schematic)]
    result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                            env=dict(os.environ, HOME=str(home)))
    log = folder / f"{Path(name).stem}.xschem.log"
    log.write_text(result.stdout + result.stderr)

    # outcome
    if result.returncode != 0:
        raise SymbolError(f"xschem: exit {result.returncode} netlisting {schematic} (log {log})")
    missing = [line.split("Symbol not found:")[1].strip() for line in (result.stdout + result.stderr).splitlines()
               if "Symbol not found:" in line]
    if missing:
        raise SymbolError(f"xschem: symbol {missing[0]} of {schematic} not found (log {log})")
    if not target.is_file():
        raise SymbolError(f"xschem: wrote no netlist of {schematic} (log {log})")
    text = target.read_text()
    for line in text.splitlines():
        if "IS MISSING" in line:
            raise SymbolError(f"xschem: {target.name}: {line.strip('* ')}")
    if not any(not line.startswith(".") for line in cell_views.logical_lines(text)):
        raise SymbolError(f"xschem: netlist {target} of {schematic} holds no instance")
    return target


# ============================================================================
# port order
# ============================================================================

def instance_nets(text, instance, cell):
    """Nets of one subcircuit instance of a netlist, in order."""
    found = [line for line in cell_views.logical_lines(text) if line.split()[0].lower() == instance.lower()]
    if not found:
        raise SymbolError(f"netlist: no instance {instance}")
    if len(found) > 1:
        raise SymbolError(f"netlist: instance {instance} is written {len(found)} times")
    line = found[0]
    words = line.split()

    # trailing parameters, then the subcircuit
    while len(words) > 1 and "=" in words[-1]:
        words.pop()
    if len(words) < 3:
        raise SymbolError(f"netlist: instance {instance} has no nets in {line!r}")
    if words[-1] != cell:
        raise SymbolError(f"netlist: instance {instance} ends in {words[-1]}, not {cell}, in {line!r}")
    nets = words[1:-1]
    for net in nets:
        if any(mark in net for mark in "=@{}\"'()"):
            raise SymbolError(f"netlist: instance {instance} has a garbled net {net!r} in {line!r}")
    return nets


def check_order(nets, ports, instance):
    """The instance's nets must be the .subckt's ports, one for one."""
    for position in range(max(len(nets), len(ports))):
        net = nets[position] if position < len(nets) else None
        port = ports[position] if position < len(ports) else None
        if net != port:
            raise SymbolError(f"{instance}: position {position + 1} holds {net or 'no net'}, "
                              f"where the .subckt has {port or 'no port'}")


def check_schematic(schematic, folder, symbols, netlist_file, cell, instance):
    """Netlist a schematic and check one instance of the cell against the
    port order of the cell's netlist; returns the schematic's netlist."""
    try:
        ports = cell_views.read_ports(netlist_file, cell)
    except cell_views.ViewError as error:
        raise SymbolError(str(error)) from None
    written = netlist(schematic, folder, symbols)
    check_order(instance_nets(written.read_text(), instance, cell), ports, instance)
    return written


# ============================================================================
# command line
# ============================================================================

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m kobfgsizer.symbol",
                                     description="xschem symbol of a cell, from its netlist and views file.")
    parser.add_argument("--netlist", required=True, help="SPICE netlist holding the cell's .subckt")
    parser.add_argument("--views", required=True, help="views file of the cell")
    parser.add_argument("-o", "--output", required=True, help=".sym file to write")
    args = parser.parse_args(argv)
    try:
        written = build(args.netlist, args.views, args.output)
    except SymbolError as error:
        print(f"symbol: {error}", file=sys.stderr)
        return 1
    print(f"symbol: {written}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

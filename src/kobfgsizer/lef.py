# ----------------------------------------------------------------------------
# lef.py   LEF abstract of a drawn cell, written by Magic
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import area, blocks, kit as kits, layout, layoutcheck, views

# LEF pin class of each port direction
PIN_CLASS = {
    "supply": "inout",
    "ground": "inout",
    "input":  "input",
    "output": "output",
    "inout":  "bidirectional",
}

# LEF DIRECTION that Magic writes for each pin class
LEF_DIRECTION = {"inout": "INOUT", "input": "INPUT", "output": "OUTPUT", "bidirectional": "INOUT"}

# routing layer, Magic metal type and obstruction type, kit layers of its metal
OBSTRUCTED = {
    "met1": ("metal1", "obsm1", ("met1.drawing", "met1.pin")),
    "met2": ("metal2", "obsm2", ("met2.drawing", "met2.pin")),
    "met3": ("metal3", "obsm3", ("met3.drawing", "met3.pin")),
    "met4": ("metal4", "obsm4", ("met4.drawing", "met4.pin")),
    "met5": ("metal5", "obsm5", ("met5.drawing", "met5.pin")),
}

# conductor of a GDS label -> Magic type of the pin shape under it
LABEL_TYPES = {"li": "locali", "met1": "metal1", "met2": "metal2", "met3": "metal3",
               "met4": "metal4", "met5": "metal5"}

PIN_LINE = re.compile(r"^\s*PIN\s+(\S+)\s*$")
SIZE_LINE = re.compile(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;\s*$")
ORIGIN_LINE = re.compile(r"^\s*ORIGIN\b(.*)$")
NUMBER = r"-?\d+(?:\.\d+)?"


class LefError(Exception):
    pass


# ============================================================================
# obstruction
# ============================================================================

def open_area(kit, gds, cell, extent):
    """Rectangles of the box that hold no metal, um, by obstruction type."""
    import klayout.db as db

    try:
        layer_map = layoutcheck.read_layer_map(layoutcheck.layer_map_path(kit))
    except layoutcheck.CheckError as error:
        raise LefError(str(error)) from None
    library = db.Layout()
    library.read(str(gds))
    top = library.cell(cell)
    dbu = library.dbu
    grid = round(layout.GRID / dbu)
    whole = db.Region(db.DBox(*extent).to_itype(dbu))

    found = {}
    for layer, (_, obstruction, kit_layers) in OBSTRUCTED.items():
        metal = db.Region()
        for name in kit_layers:
            if name not in layer_map:
                raise LefError(f"kit layer map has no {name}")
            index = library.find_layer(*layer_map[name])
            if index is not None:
                metal += db.Region(top.begin_shapes_rec(index))
        pieces = (whole - metal).merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
        rects = []
        for polygon in pieces.each():
            if not polygon.is_box():
                raise LefError(f"{gds}: {layer} leaves a non-Manhattan gap {polygon.bbox().to_dtype(dbu)}")
            piece = polygon.bbox()
            # Magic rounds paint to its own grid, and a rectangle rounded onto
            # metal would replace that metal with obstruction.
            if any(value % grid for value in (piece.left, piece.bottom, piece.right, piece.top)):
                raise LefError(f"{gds}: {layer} gap {piece.to_dtype(dbu)} um is off the {layout.GRID} um grid")
            rects.append(layout.Rect(*(value * dbu for value in (piece.left, piece.bottom, piece.right, piece.top))))
        found[obstruction] = rects
    return found


# ============================================================================
# Magic script
# ============================================================================

def script(cell, ports, gds, lef, extent, obstructions):
    """Read the GDS, turn each port's label into a pin in netlist order,
    obstruct every metal layer wherever it holds no metal, and write the
    abstract. Every other shape becomes an obstruction too."""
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
        lines += [
            f"findlabel {port.name}",
            f"port make {index}",
            f"port class {PIN_CLASS[port.direction]}",
            f"port use {port.use}",
        ]

    # The obstruction types are locked in the kit's tech file, and painting
    # one over metal1 to metal3 replaces the metal, so each is painted only
    # into the gaps between the metal shapes.
    for obstruction, rects in obstructions.items():
        lines.append(f"tech unlock {obstruction}")
        for rect in rects:
            lines += [f"box {rect.tcl()}", f"paint {obstruction}"]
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
    if not re.search(rf"^\s*END\s+{re.escape(cell)}\s*$", text, re.MULTILINE):
        raise LefError(f"no END {cell}")
    pins = [match[1] for match in map(PIN_LINE.match, text.splitlines()) if match]
    sizes = [match for match in map(SIZE_LINE.match, text.splitlines()) if match]
    if len(sizes) != 1:
        raise LefError(f"{len(sizes)} SIZE lines, not one")
    return pins, (float(sizes[0][1]), float(sizes[0][2]))


def read_origin(text):
    lines = [match[1] for match in map(ORIGIN_LINE.match, text.splitlines()) if match]
    if len(lines) != 1:
        raise LefError(f"{len(lines)} ORIGIN lines, not one")
    match = re.fullmatch(rf"\s*({NUMBER})\s+({NUMBER})\s*;\s*", lines[0])
    if not match:
        raise LefError(f"unreadable ORIGIN{lines[0]}")
    return float(match[1]), float(match[2])


def pin_block(text, name):
    match = re.search(rf"^\s*PIN\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$",
                      text, re.MULTILINE | re.DOTALL)
    return match[1] if match else ""


def check(text, cell, ports):
    """Every port is a pin, in netlist order, with its direction and use,
    and nothing else is."""
    pins, size = read_abstract(text, cell)
    names = [port.name for port in ports]
    if pins != names:
        raise LefError(f"pins {' '.join(pins)} differ from the ports {' '.join(names)}")
    if min(size) <= 0:
        raise LefError(f"size {size[0]} by {size[1]} um is empty")
    for port in ports:
        block = pin_block(text, port.name)
        direction = LEF_DIRECTION[PIN_CLASS[port.direction]]
        if not re.search(rf"^\s*DIRECTION\s+{direction}\s*;", block, re.MULTILINE):
            raise LefError(f"pin {port.name} is not DIRECTION {direction}")
        if not re.search(rf"^\s*USE\s+{port.use.upper()}\s*;", block, re.MULTILINE):
            raise LefError(f"pin {port.name} is not USE {port.use.upper()}")
    return size


# ============================================================================
# read-back
# ============================================================================

@dataclass
class Placed:
    """What Magic made of a LEF macro, in um."""
    box: object = None                             # Rect of FIXED_BBOX
    paint: dict = field(default_factory=dict)      # Magic type -> [Rect]
    pins: dict = field(default_factory=dict)       # port -> [(Magic type, Rect)]
    uses: dict = field(default_factory=dict)       # port -> use


def readback_script(cell, lef, saved):
    lines = [
        f"# {cell} LEF read-back, written by kobfgsizer.lef",
        "drc off",
        f"lef read {lef}",
        f"load {cell}",
        "box 0um 0um 1um 1um",
        'puts "KOBFG UNIT [lindex [box values] 2]"',
        f"save {saved}",
        "puts {KOBFG DONE}",
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"


def read_placed(text, unit):
    """Paint, port labels and box of a .mag file whose coordinates are
    unit to the um. A line of any other kind fails."""
    placed = Placed()
    section, last = None, None

    def rect(words):
        if len(words) != 4:
            raise ValueError(words)
        return layout.Rect(*(int(word) / unit for word in words))

    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        try:
            if not words or words[0] in ("magic", "tech", "magscale", "timestamp"):
                continue
            if words[0] == "<<" and words[-1] == ">>":
                section = " ".join(words[1:-1])
                continue
            if section == "labels" and words[0] == "rlabel":
                sticky = words[2] == "s"
                corners = words[3:7] if sticky else words[2:6]
                name = words[-1]
                last = name
                placed.pins.setdefault(name, []).append((words[1], rect(corners)))
            elif section == "labels" and words[0] == "port" and last is not None:
                placed.uses[last] = words[3]
            elif section == "properties" and words[:2] == ["string", "FIXED_BBOX"]:
                placed.box = rect(words[2:6])
            elif section == "properties" and words[0] == "string":
                continue
            elif section not in (None, "labels", "properties", "end") and words[0] == "rect":
                placed.paint.setdefault(section, []).append(rect(words[1:]))
            else:
                raise ValueError(line)
        except (IndexError, ValueError):
            raise LefError(f"read-back line {number} not understood: {line.strip()}") from None
    if placed.box is None:
        raise LefError("read-back holds no FIXED_BBOX")
    return placed


def fg_footprint(kit, gds, cell, nets):
    """The GDS geometry with its labels, and the outline of each FG net's
    conductors, traced from its label as the layout check traces it."""
    try:
        geometry = layoutcheck.Geometry(gds, cell, layoutcheck.read_layer_map(layoutcheck.layer_map_path(kit)))
        footprint = {}
        for net in nets:
            traced = layoutcheck.trace(geometry, geometry.seed(net))
            outline = geometry.db.Region()
            for region in traced.values():
                outline += region
            footprint[net] = outline.merged()
    except layoutcheck.CheckError as error:
        raise LefError(f"FG trace: {error}") from None
    return geometry, footprint


def um_box(rect):
    return f"({rect.x1:.3f}, {rect.y1:.3f})-({rect.x2:.3f}, {rect.y2:.3f}) um"


def judge(placed, size, ports, labels, footprint, dbu):
    """Faults of a macro as Magic placed it: its box, each port's pin against
    the box and the port's GDS labels, and every metal layer's cover."""
    import klayout.db as db

    faults = []
    width, height = size
    tolerance = 1e-6

    # box
    box = placed.box
    if max(abs(box.x1), abs(box.y1), abs(box.x2 - width), abs(box.y2 - height)) > tolerance:
        faults.append(f"Magic placed the macro's box at {um_box(box)}, not (0.000, 0.000)-"
                      f"({width:.3f}, {height:.3f}) um")

    # pins
    for port in ports:
        shapes = placed.pins.get(port.name, [])
        if not shapes:
            faults.append(f"pin {port.name} has no shape after lef read")
            continue
        if placed.uses.get(port.name) != port.use:
            faults.append(f"pin {port.name} reads back as use {placed.uses.get(port.name)}, not {port.use}")
        for kind, rect in shapes:
            if (rect.x1 < -tolerance or rect.y1 < -tolerance
                    or rect.x2 > width + tolerance or rect.y2 > height + tolerance):
                faults.append(f"pin {port.name}: {kind} {um_box(rect)} lies outside the box")
        for conductor, x, y in labels.get(port.name, []):
            kind = LABEL_TYPES.get(conductor)
            if not any(found == kind and rect.x1 - tolerance <= x <= rect.x2 + tolerance
                       and rect.y1 - tolerance <= y <= rect.y2 + tolerance for found, rect in shapes):
                faults.append(f"pin {port.name} does not cover its GDS label at ({x:.3f}, {y:.3f}) um "
                              f"on {conductor}")
        if not labels.get(port.name):
            faults.append(f"port {port.name} has no label in the GDS")

    # cover of each metal layer
    def region(rects):
        found = db.Region()
        for rect in rects:
            found.insert(db.DBox(rect.x1, rect.y1, rect.x2, rect.y2).to_itype(dbu))
        return found

    whole = region([layout.Rect(0, 0, width, height)])
    for layer, (metal, obstruction, _) in OBSTRUCTED.items():
        covered = region(placed.paint.get(metal, []) + placed.paint.get(obstruction, []))
        holes = (whole - covered).merged()
        if holes.is_empty():
            continue
        pieces = sorted((polygon.bbox().to_dtype(dbu) for polygon in holes.each()),
                        key=lambda piece: (piece.bottom, piece.left))
        first = layout.Rect(pieces[0].left, pieces[0].bottom, pieces[0].right, pieces[0].top)
        text = (f"{layer}: {holes.area() * dbu ** 2:.3f} um2 of the box in "
                f"{layoutcheck.count(len(pieces), 'piece')} is neither obstruction nor pin, "
                f"the lowest at {um_box(first)}")
        over = [f"{(holes & outline).area() * dbu ** 2:.3f} um2 over the FG {net}"
                for net, outline in footprint.items() if not (holes & outline).is_empty()]
        if over:
            text += ", " + ", ".join(over)
        faults.append(text)
    return faults


def readback(kit, lef, gds, cell, ports, workdir, floating):
    """Read a LEF back with Magic and judge it against the GDS it abstracts.
    Returns the size of the macro; any fault or a check that can't run
    raises LefError."""
    lef, gds = Path(lef).resolve(), Path(gds).resolve()
    if not lef.is_file():
        raise LefError(f"{lef}: missing")
    text = lef.read_text(errors="replace")
    size = check(text, cell, ports)
    origin = read_origin(text)
    if origin != (0.0, 0.0):
        raise LefError(f"{lef.name}: ORIGIN {origin[0]:.3f} {origin[1]:.3f} is not the box's lower left (0 0)")
    try:
        extent = area.drawn_bounds(gds, cell)
    except area.AreaError as error:
        raise LefError(str(error)) from None
    if max(abs(extent[0]), abs(extent[1]), abs(extent[2] - size[0]), abs(extent[3] - size[1])) > 1e-6:
        raise LefError(f"{gds.name}: box ({extent[0]:.3f}, {extent[1]:.3f})-({extent[2]:.3f}, "
                       f"{extent[3]:.3f}) um is not the SIZE {size[0]:.3f} by {size[1]:.3f} at the origin")

    # Magic read-back
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    saved = workdir / f"{cell}.readback"
    Path(f"{saved}.mag").unlink(missing_ok=True)
    path = workdir / f"{cell}.readback.tcl"
    path.write_text(readback_script(cell, lef, saved))
    try:
        log = layout.magic_run(kit, path, workdir, f"{cell}.readback.log")
    except layout.LayoutError as error:
        raise LefError(str(error)) from None
    for line in log.splitlines():
        if line.startswith("LEF read, Line") or line.startswith("Creating new cell"):
            raise LefError(f"{lef.name}: Magic: {line.strip()}")
    unit = re.search(r"^KOBFG UNIT (\d+)\s*$", log, re.MULTILINE)
    if not unit or int(unit[1]) <= 0:
        raise LefError(f"Magic gave no unit (log {workdir / (cell + '.readback.log')})")
    if not Path(f"{saved}.mag").is_file():
        raise LefError(f"Magic saved no {saved}.mag")
    placed = read_placed(Path(f"{saved}.mag").read_text(), int(unit[1]))

    # GDS labels and FG outline
    geometry, footprint = fg_footprint(kit, gds, cell, floating)
    labels = {}
    for label in geometry.labels:
        if label.conductor is not None:
            labels.setdefault(label.text, []).append(
                (label.conductor, label.point.x * geometry.dbu, label.point.y * geometry.dbu))

    faults = judge(placed, size, ports, labels, footprint, geometry.dbu)
    if faults:
        raise LefError(f"{lef.name}: " + "; ".join(faults))
    return size


# ============================================================================
# build
# ============================================================================

def write(kit, cell, ports, gds, lef, workdir):
    gds, lef = Path(gds).resolve(), Path(lef).resolve()
    try:
        extent = area.drawn_bounds(gds, cell)
    except area.AreaError as error:
        raise LefError(str(error)) from None
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    lef.parent.mkdir(parents=True, exist_ok=True)
    lef.unlink(missing_ok=True)

    path = workdir / f"{cell}.lef.tcl"
    path.write_text(script(cell, ports, gds, lef, extent, open_area(kit, gds, cell, extent)))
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
                                     description="LEF abstract of a drawn cell, written by Magic and read back.")
    parser.add_argument("gds")
    parser.add_argument("--netlist", required=True, help="schematic netlist with the cell's .subckt")
    parser.add_argument("--views", required=True, help="view text with each port's direction and use")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--work", required=True)
    target = parser.add_mutually_exclusive_group(required=True)
    target.add_argument("-o", "--output", help="abstract to write, then read back")
    target.add_argument("--readback", help="abstract to read back only")
    args = parser.parse_args(argv)
    try:
        text = views.load(args.views, args.netlist)
        kit = kits.get(args.kit)
        floating = tuple(blocks.get(text.cell).FLOATING_GATES)
        lef = args.output or args.readback
        if args.output:
            write(kit, text.cell, text.ports, args.gds, lef, args.work)
        size = readback(kit, lef, args.gds, text.cell, text.ports, args.work, floating)
    except (LefError, views.ViewError, kits.KitError, blocks.BlockError) as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    print(f"{text.cell}: lef {lef}, {len(text.ports)} pins, {size[0]:.3f} x {size[1]:.3f} um, "
          f"read back with met1 to met5 covered and every pin on its label")
    return 0


if __name__ == "__main__":
    sys.exit(main())

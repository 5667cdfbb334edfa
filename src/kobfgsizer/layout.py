# ----------------------------------------------------------------------------
# layout.py   Magic Tcl writer for every block
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path


class LayoutError(Exception):
    pass


# ============================================================================
# geometry
# ============================================================================

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


@dataclass(frozen=True)
class Rect:
    x1: float
    y1: float
    x2: float
    y2: float

    def moved(self, dx, dy):
        return Rect(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def grown(self, d):
        return Rect(self.x1 - d, self.y1 - d, self.x2 + d, self.y2 + d)

    def union(self, other):
        return Rect(min(self.x1, other.x1), min(self.y1, other.y1),
                    max(self.x2, other.x2), max(self.y2, other.y2))

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    def tcl(self):
        return " ".join(f"{snap(v):.3f}um" for v in (self.x1, self.y1, self.x2, self.y2))


def box(x1, y1, x2, y2):
    return Rect(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


# ============================================================================
# device probe
# ============================================================================

# Every MOS is drawn without the generator's guard ring and with its gate
# contact on top only, so the cell's own taps and routes can sit close.
MOS_PARAMS = "m 1 nf 1 guard 0 topc 1 botc 0"
MIM_PARAMS = "tconnect 1 bconnect 0"

PROBE_PITCH = 100.0

GDS_LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "li": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20),
    "met4": (71, 20), "capm": (89, 44), "hvi": (75, 20),
}


@dataclass
class DeviceShape:
    role: str
    origin: tuple           # instance origin minus the box corner given to gencell
    outline: Rect           # n-well of a pFET, hvi of an nFET, met3 of the MiM
    diff: Rect = None
    gate_m1: Rect = None
    left_m1: Rect = None
    right_m1: Rect = None
    left_li: Rect = None
    right_li: Rect = None
    capm: Rect = None
    top_m4: Rect = None


def generator_call(kit, spec, role, name):
    device = spec[role]
    params = MIM_PARAMS if device.device in kit.capacitors else MOS_PARAMS
    return (f"magic::gencell sky130::{device.model} {name} "
            f"w {device.w:g} l {device.l:g} {params}")


def magic_run(kit, script, workdir, log_name):
    magic = shutil.which("magic")
    if magic is None:
        raise LayoutError("magic: not found on PATH")
    if not kit.magicrc.is_file():
        raise LayoutError(f"magic: kit rc file {kit.magicrc} is missing")
    workdir = Path(workdir).resolve()
    log = workdir / log_name
    env = dict(os.environ, HOME=str(workdir))
    with open(log, "w") as handle:
        result = subprocess.run(
            [magic, "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), str(Path(script).resolve())],
            cwd=workdir, stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT,
            env=env, timeout=300)
    text = log.read_text()
    if result.returncode != 0 or "KOBFG DONE" not in text:
        tail = "\n".join(text.splitlines()[-15:])
        raise LayoutError(f"magic: {script} failed (exit {result.returncode}), log {log}:\n{tail}")
    for line in text.splitlines():
        if line.startswith("Error") or "couldn't" in line.lower() and "read" not in line.lower():
            raise LayoutError(f"magic: {script}: {line}")
    return text


def probe(kit, spec, workdir, items=None):
    """Draw each layout item (by default each device role) alone and read
    back where its terminals are."""
    import klayout.db as db

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    items = {role: role for role in spec.devices} if items is None else items
    names, roles = list(items), list(items.values())
    lines = ["load probe -force"]
    for index, (name, role) in enumerate(items.items()):
        x = index * PROBE_PITCH
        lines.append(f"box {x:.3f}um 0um {x:.3f}um 0um")
        lines.append(generator_call(kit, spec, role, f"probe_{name}"))
    lines += ["gds write probe.gds", "puts {KOBFG DONE}", "quit -noprompt"]
    script = workdir / "probe.tcl"
    script.write_text("\n".join(lines) + "\n")
    magic_run(kit, script, workdir, "probe.log")

    layout = db.Layout()
    layout.read(str(workdir / "probe.gds"))
    top = layout.top_cell()
    layer = {name: layout.find_layer(*pair) for name, pair in GDS_LAYERS.items()}

    def region(cell, name):
        if layer[name] is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(layer[name])).merged()

    def rects(cell, name):
        return [Rect(*(v * layout.dbu for v in (p.bbox().left, p.bbox().bottom,
                                                 p.bbox().right, p.bbox().top)))
                for p in region(cell, name).each()]

    def whole(cell, name):
        found = rects(cell, name)
        if not found:
            raise LayoutError(f"probe: no {name} in {cell.name}")
        out = found[0]
        for item in found[1:]:
            out = out.union(item)
        return out

    shapes = {}
    instances = sorted(top.each_inst(), key=lambda inst: inst.dcplx_trans.disp.x)
    if len(instances) != len(items):
        raise LayoutError(f"probe: {len(instances)} devices drawn, {len(items)} expected")
    for index, (name, role, inst) in enumerate(zip(names, roles, instances)):
        cell = inst.cell
        disp = inst.dcplx_trans.disp
        origin = (snap(disp.x - index * PROBE_PITCH), snap(disp.y))
        if spec[role].device in spec.kit.capacitors:
            shapes[name] = DeviceShape(role, origin, whole(cell, "met3"),
                                       capm=whole(cell, "capm"), top_m4=whole(cell, "met4"))
            continue
        kind = spec.kit.mos[spec[role].device]
        outline = whole(cell, "nwell" if kind == "p" else "hvi")
        diff = whole(cell, "diff")
        shape = DeviceShape(role, origin, outline, diff=diff)
        for item in rects(cell, "met1"):
            if item.y1 >= diff.y2:
                shape.gate_m1 = item
            elif item.x2 <= diff.cx:
                shape.left_m1 = item
            else:
                shape.right_m1 = item
        for item in rects(cell, "li"):
            if item.y2 <= diff.y2 + 0.05 and item.x2 <= diff.cx:
                shape.left_li = item
            elif item.y2 <= diff.y2 + 0.05 and item.x1 >= diff.cx:
                shape.right_li = item
        for strip in ("gate_m1", "left_m1", "right_m1", "left_li", "right_li"):
            if getattr(shape, strip) is None:
                raise LayoutError(f"probe: {name} has no {strip.replace('_', ' ')}")
        shapes[name] = shape
    return shapes


# ============================================================================
# floorplan
# ============================================================================

class Drawing:
    def __init__(self):
        self.paint = []          # (layer, Rect, net)
        self.devices = []        # (role, box corner)
        self.labels = []         # (text, layer, Rect)

    def add(self, layer, rect, net=None):
        self.paint.append((layer, rect, net))
        return rect

    def label(self, text, layer, rect):
        self.paint.append((layer, rect, text))
        self.labels.append((text, layer, rect))

    def metal(self, net):
        return [rect for layer, rect, name in self.paint
                if name == net and layer.startswith("metal")]

    def moved(self, dx, dy):
        moved = Drawing()
        moved.paint = [(layer, rect.moved(dx, dy), net) for layer, rect, net in self.paint]
        moved.devices = [(item, (x + dx, y + dy)) for item, (x, y) in self.devices]
        moved.labels = [(text, layer, rect.moved(dx, dy)) for text, layer, rect in self.labels]
        return moved


@dataclass
class Plan:
    drawing: Drawing
    bbox: Rect
    placed: dict             # item -> device-local to cell offset (dx, dy)
    shapes: dict             # item -> shape of its role's device
    terminals: dict          # item -> nets of its left, right and gate strips

    @property
    def area_um2(self):
        return self.bbox.width * self.bbox.height

    def metal(self, net):
        """Every met1 to met4 shape of a net, drawn here or in a device."""
        rects = list(self.drawing.metal(net))
        for item, nets in self.terminals.items():
            shape, (dx, dy) = self.shapes[item], self.placed[item]
            for name, strip in zip(nets, (shape.left_m1, shape.right_m1, shape.gate_m1)):
                if name == net:
                    rects.append(strip.moved(dx, dy))
        return rects

    def moved(self, dx, dy):
        return Plan(self.drawing.moved(dx, dy), self.bbox.moved(dx, dy),
                    {item: (x + dx, y + dy) for item, (x, y) in self.placed.items()},
                    self.shapes, self.terminals)


def via_stack(drawing, x, y, net):
    """met1 to met4 stack centred at (x, y)."""
    pad = 0.3
    square = Rect(x - pad, y - pad, x + pad, y + pad)
    for layer in ("metal1", "metal2", "metal3", "metal4"):
        drawing.add(layer, square, net)
    for layer, half in (("via1", 0.13), ("via2", 0.14), ("via3", 0.16)):
        drawing.add(layer, Rect(x - half, y - half, x + half, y + half), net)
    return square


def well_tap(drawing, rules, shape, dx, dy, side):
    """n-tap beside the diffusion on one side, tied by li to that side's strip."""
    diff = shape.diff.moved(dx, dy)
    space, width, encl = rules["diff_tap_space"], rules["tap_width"], rules["nwell_ntap_encl"]
    if side == "left":
        tap = Rect(diff.x1 - space - width, diff.y1 + 0.05, diff.x1 - space, diff.y2 - 0.05)
        strip = shape.left_li.moved(dx, dy)
    else:
        tap = Rect(diff.x2 + space, diff.y1 + 0.05, diff.x2 + space + width, diff.y2 - 0.05)
        strip = shape.right_li.moved(dx, dy)
    contact = Rect(tap.x1 + 0.12, tap.y1 + 0.12, tap.x2 - 0.12, tap.y2 - 0.12)
    drawing.add("mvnsubdiff", tap)
    drawing.add("mvnsc", contact)
    reach = rules["li_licon_encl"]
    drawing.add("locali", box(contact.x1 if side == "left" else contact.x2, contact.y1 - reach,
                              strip.x2 if side == "left" else strip.x1, contact.y2 + reach))
    return shape.outline.moved(dx, dy).union(tap.grown(encl)).union(diff.grown(rules["nwell_pdiff_encl"]))


def guard_ring(drawing, rules, ring_out):
    """Closed p+ tap ring at VSS whose outer edge is ring_out."""
    ring_in = ring_out.grown(-rules["tap_width"])
    half = (rules["tap_width"] - rules["contact"]) / 2
    sides = [
        Rect(ring_out.x1, ring_out.y1, ring_out.x2, ring_in.y1),
        Rect(ring_out.x1, ring_in.y2, ring_out.x2, ring_out.y2),
        Rect(ring_out.x1, ring_out.y1, ring_in.x1, ring_out.y2),
        Rect(ring_in.x2, ring_out.y1, ring_out.x2, ring_out.y2),
    ]
    for side in sides:
        drawing.add("mvpsubdiff", side)
    for side in sides:
        drawing.add("locali", side.grown(-half + rules["li_licon_encl"]))
    for side in sides:
        drawing.add("mvpsc", side.grown(-half))
    for side in sides:
        drawing.add("viali", side.grown(-half))
    for side in sides:
        drawing.add("metal1", side.grown(-half + 0.06), "VSS")
    drawing.label("VSS", "metal1", sides[0].grown(-half + 0.06))
    return ring_out


# ============================================================================
# Magic script
# ============================================================================

def script(spec, block, plan, gds):
    lines = [
        f"# {spec.cell} layout, written by kobfgsizer.layout",
        "drc off",
        f"load {spec.cell} -force",
        "snap internal",
    ]
    for item, (dx, dy) in plan.drawing.devices:
        ox, oy = plan.shapes[item].origin
        x, y = snap(dx - ox), snap(dy - oy)
        lines.append(f"box {x:.3f}um {y:.3f}um {x:.3f}um {y:.3f}um")
        lines.append(generator_call(spec.kit, spec, block.LAYOUT[item], f"x{item}"))
    lines.append(f"load {spec.cell}")
    for layer, rect, _ in plan.drawing.paint:
        lines.append(f"box {rect.tcl()}")
        lines.append(f"paint {layer}")
    for text, layer, rect in plan.drawing.labels:
        lines.append(f"box {rect.tcl()}")
        lines.append(f"label {text} c {layer}")
    lines += [
        f"gds write {gds}",
        "puts {KOBFG DONE}",
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"


def drawn_bounds(gds, cell):
    """Left, bottom, right and top of a cell's bounding box in a GDS file,
    every layer counted, um."""
    import klayout.db as db

    gds = Path(gds)
    if not gds.is_file():
        raise LayoutError(f"{gds}: missing")
    library = db.Layout()
    try:
        library.read(str(gds))
    except RuntimeError as error:
        raise LayoutError(f"{gds}: cannot read ({error})") from None
    if not library.has_cell(cell):
        raise LayoutError(f"{gds}: no cell {cell}")
    bounds = library.cell(cell).dbbox()
    if bounds.empty() or bounds.width() <= 0 or bounds.height() <= 0:
        raise LayoutError(f"{gds}: cell {cell} is empty")
    return bounds.left, bounds.bottom, bounds.right, bounds.top


def _draw(spec, block, plan, workdir, stem, gds):
    """One Magic run of the plan into gds; the lower left of its box."""
    gds.unlink(missing_ok=True)
    path = workdir / f"{stem}.tcl"
    path.write_text(script(spec, block, plan, gds))
    magic_run(spec.kit, path, workdir, f"{stem}.magic.log")
    if not gds.is_file():
        raise LayoutError(f"magic: {gds} was not written")
    return drawn_bounds(gds, spec.cell)[:2]


def build(spec, block, workdir, gds):
    """Draw a block with the lower left of its GDS box at the origin.

    The hvi that Magic grows round the thick-oxide ring only shows in the
    GDS, so the cell is drawn once where the floorplan puts it, measured,
    and drawn again moved by its own corner."""
    workdir, gds = Path(workdir), Path(gds).resolve()
    shapes = probe(spec.kit, spec, workdir / "probe", block.LAYOUT)
    plan = block.floorplan(spec, shapes)
    gds.parent.mkdir(parents=True, exist_ok=True)
    placed = (workdir / f"{spec.cell}.place.gds").resolve()
    left, bottom = _draw(spec, block, plan, workdir, f"{spec.cell}.place", placed)
    plan = plan.moved(snap(-left), snap(-bottom))
    left, bottom = _draw(spec, block, plan, workdir, spec.cell, gds)
    if max(abs(left), abs(bottom)) > GRID / 10:
        gds.unlink()
        raise LayoutError(f"magic: {spec.cell} was moved to the origin but its box starts at "
                          f"{left:.3f}, {bottom:.3f} um")
    return plan

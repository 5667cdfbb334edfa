# ----------------------------------------------------------------------------
# layout.py   Magic Tcl writer for the FG bias cell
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
    params = MIM_PARAMS if role == "cin" else MOS_PARAMS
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


def probe(kit, spec, workdir):
    """Draw each device alone and read back where its terminals are."""
    import klayout.db as db

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    roles = list(spec.devices)
    lines = ["load probe -force"]
    for index, role in enumerate(roles):
        x = index * PROBE_PITCH
        lines.append(f"box {x:.3f}um 0um {x:.3f}um 0um")
        lines.append(generator_call(kit, spec, role, f"probe_{role}"))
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
    if len(instances) != len(roles):
        raise LayoutError(f"probe: {len(instances)} devices drawn, {len(roles)} expected")
    for index, (role, inst) in enumerate(zip(roles, instances)):
        cell = inst.cell
        disp = inst.dcplx_trans.disp
        origin = (snap(disp.x - index * PROBE_PITCH), snap(disp.y))
        if role == "cin":
            shapes[role] = DeviceShape(role, origin, whole(cell, "met3"),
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
        for name in ("gate_m1", "left_m1", "right_m1", "left_li", "right_li"):
            if getattr(shape, name) is None:
                raise LayoutError(f"probe: {role} has no {name.replace('_', ' ')}")
        shapes[role] = shape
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


# nets on each device's left strip, right strip and gate strip
TERMINALS = {
    "programmer": ("PROG_S", "PROG_D", "fg"),
    "agent_p":    ("VDD", "xp", "fg"),
    "cascode_p":  ("xp", "OUTP", "CASP"),
    "agent_n":    ("xn", "VSS", "fg"),
    "cascode_n":  ("OUTN", "xn", "CASN"),
    "tunnel":     ("VTUN", "VTUN", "fg"),
}


@dataclass
class Plan:
    drawing: Drawing
    bbox: Rect
    placed: dict             # role -> device-local to cell offset (dx, dy)
    shapes: dict

    @property
    def area_um2(self):
        return self.bbox.width * self.bbox.height

    def metal(self, net):
        """Every met1 to met4 shape of a net, drawn here or in a device."""
        rects = list(self.drawing.metal(net))
        for role, nets in TERMINALS.items():
            shape, (dx, dy) = self.shapes[role], self.placed[role]
            for name, strip in zip(nets, (shape.left_m1, shape.right_m1, shape.gate_m1)):
                if name == net:
                    rects.append(strip.moved(dx, dy))
        return rects


def _via_stack(drawing, x, y, net):
    """met1 to met4 stack centred at (x, y)."""
    pad = 0.3
    square = Rect(x - pad, y - pad, x + pad, y + pad)
    for layer in ("metal1", "metal2", "metal3", "metal4"):
        drawing.add(layer, square, net)
    for layer, half in (("via1", 0.13), ("via2", 0.14), ("via3", 0.16)):
        drawing.add(layer, Rect(x - half, y - half, x + half, y + half), net)
    return square


def _well_tap(drawing, rules, shape, dx, dy, side):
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


def floorplan(spec, shapes):
    rules = spec.kit.rules
    drawing = Drawing()
    s = shapes
    diff_space = 0.3

    def at(role, dx, dy):
        drawing.devices.append((role, (dx, dy)))
        return dx, dy

    # ------------------------------------------------------------ row 2: nFET pair
    # The cascode sits left of the agent with the diffusion tops aligned, so
    # xn is one short hop and the agent's gate faces the row above.
    casn, agn = s["cascode_n"], s["agent_n"]
    top2 = max(agn.diff.y2 - agn.outline.y1, casn.diff.y2 - casn.outline.y1)
    casn_at = at("cascode_n", -casn.outline.x1, top2 - casn.diff.y2)
    agn_x = casn_at[0] + casn.diff.x2 + diff_space - agn.diff.x1
    agn_at = at("agent_n", agn_x, top2 - agn.diff.y2)
    casn_box = casn.outline.moved(*casn_at)
    agn_box = agn.outline.moved(*agn_at)
    row2 = casn_box.union(agn_box)

    # ------------------------------------------------------------ row 1: pFETs
    prog, agp, casp = s["programmer"], s["agent_p"], s["cascode_p"]
    well1_bottom = row2.y2 + rules["hvi_space"]
    encl = rules["nwell_pdiff_encl"]
    top1 = well1_bottom + max(max(shape.diff.y2 - shape.outline.y1, shape.diff.height + encl)
                              for shape in (prog, agp, casp))

    tap_reach = rules["diff_tap_space"] + rules["tap_width"] + rules["nwell_ntap_encl"]
    prog_at = at("programmer", tap_reach - prog.diff.x1, top1 - prog.diff.y2)
    prog_well = _well_tap(drawing, rules, prog, *prog_at, "left")
    drawing.add("nwell", prog_well)

    agp_left = prog_well.x2 + rules["nwell_hv_space"]
    agp_at = at("agent_p", agp_left + tap_reach - agp.diff.x1, top1 - agp.diff.y2)
    agp_well = _well_tap(drawing, rules, agp, *agp_at, "left")
    casp_x = agp_at[0] + agp.diff.x2 + diff_space - casp.diff.x1
    casp_at = at("cascode_p", casp_x, top1 - casp.diff.y2)
    vdd_well = agp_well.union(casp.outline.moved(*casp_at))
    vdd_well = vdd_well.union(casp.diff.moved(*casp_at).grown(encl))
    vdd_well = Rect(vdd_well.x1, min(agp_well.y1, well1_bottom), vdd_well.x2, vdd_well.y2)
    drawing.add("nwell", vdd_well)

    # ------------------------------------------------------------ tunnelling device
    tun = s["tunnel"]
    tun_x_left = max(agn_box.x2 + rules["hvi_space"], prog_well.x2 + 0.5)
    tun_top = min(prog_well.y1, vdd_well.y1) - rules["nwell_hv_space"]
    tun_at = at("tunnel", tun_x_left + tap_reach - tun.diff.x1, tun_top - tun.outline.y2)
    tun_well = _well_tap(drawing, rules, tun, *tun_at, "left")
    drawing.add("nwell", tun_well)
    if tun_well.x1 < agn_box.x2 + rules["hvi_space"] - GRID / 2:
        raise LayoutError("floorplan: tunnelling device does not fit beside the nFET pair")

    # both tunnelling terminals to VTUN: a met1 loop under the diffusion
    left, right = tun.left_m1.moved(*tun_at), tun.right_m1.moved(*tun_at)
    loop_y = left.y1 - 0.4
    drawing.add("metal1", Rect(left.x1, loop_y, left.x2, left.y1 + 0.1), "VTUN")
    drawing.add("metal1", Rect(right.x1, loop_y, right.x2, right.y1 + 0.1), "VTUN")
    drawing.add("metal1", Rect(left.x1, loop_y, right.x2, loop_y + 0.3), "VTUN")
    drawing.label("VTUN", "metal1", left)

    # ------------------------------------------------------------ floating gate
    prog_gate = prog.gate_m1.moved(*prog_at)
    agp_gate = agp.gate_m1.moved(*agp_at)
    bus = drawing.add("metal1", Rect(prog_gate.x1, prog_gate.y1, agp_gate.x2, prog_gate.y2), "fg")
    drawing.label("fg", "metal1", Rect(prog_gate.cx - 0.1, bus.y1, prog_gate.cx + 0.1, bus.y2))

    # Drop between the two wells, then a channel between the rows. The nFET
    # gate strips stand above the row's outline, and the drop can land over
    # the cascode's (CASN), so the channel clears both strips and reaches
    # the drop wherever it falls.
    drop_x = (prog_well.x2 + agp_well.x1) / 2
    agn_gate = agn.gate_m1.moved(*agn_at)
    casn_gate = casn.gate_m1.moved(*casn_at)
    tun_gate = tun.gate_m1.moved(*tun_at)
    channel_y = max(row2.y2, agn_gate.y2, casn_gate.y2) + 0.2
    channel = Rect(0, channel_y, 0, channel_y + 0.3)
    stub_agn = agn_gate.x2 - 0.3
    drawing.add("metal1", Rect(drop_x - 0.15, channel.y1, drop_x + 0.15, bus.y2), "fg")
    drawing.add("metal1", Rect(min(stub_agn, drop_x - 0.15), channel.y1, max(tun_gate.x2, drop_x + 0.15),
                               channel.y2), "fg")
    drawing.add("metal1", Rect(stub_agn, agn_gate.y1, stub_agn + 0.3, channel.y2), "fg")
    drawing.add("metal1", Rect(tun_gate.x1, tun_gate.y1, tun_gate.x2, channel.y2), "fg")

    # ------------------------------------------------------------ internal drains
    agp_right, casp_left = agp.right_m1.moved(*agp_at), casp.left_m1.moved(*casp_at)
    hop_y = casp_left.cy
    drawing.label("xp", "metal1", Rect(agp_right.x1, hop_y - 0.15, casp_left.x2, hop_y + 0.15))
    casn_right, agn_left = casn.right_m1.moved(*casn_at), agn.left_m1.moved(*agn_at)
    hop_y = casn_right.cy
    drawing.label("xn", "metal1", Rect(casn_right.x1, hop_y - 0.15, agn_left.x2, hop_y + 0.15))

    # ------------------------------------------------------------ ports on strips
    drawing.label("PROG_S", "metal1", prog.left_m1.moved(*prog_at))
    drawing.label("PROG_D", "metal1", prog.right_m1.moved(*prog_at))
    drawing.label("VDD", "metal1", agp.left_m1.moved(*agp_at))
    drawing.label("OUTP", "metal1", casp.right_m1.moved(*casp_at))
    drawing.label("CASP", "metal1", casp.gate_m1.moved(*casp_at))
    drawing.label("OUTN", "metal1", casn.left_m1.moved(*casn_at))
    drawing.label("CASN", "metal1", casn.gate_m1.moved(*casn_at))

    # ------------------------------------------------------------ control-gate capacitor
    # The FG leaves the top plate on met4 through a stack placed at the
    # bus's left end, outside the bottom plate, so nothing else sits under it.
    cin = s["cin"]
    stack_x = prog_gate.x1 + 0.3
    stack_y = bus.y1 + 0.3
    stack = _via_stack(drawing, stack_x, stack_y, "fg")
    cin_left = max(stack.x2 + rules["plate_m3_space"] - cin.outline.x1,
                   stack.x2 + rules["mim_m3_space"] - cin.capm.x1)
    content = prog_well.union(vdd_well).union(row2).union(tun_well).union(stack)
    ring_in = content.grown(rules["ring_clearance"])
    ring_out = ring_in.grown(rules["tap_width"])
    cin_y = min(ring_in.y2 - cin.outline.y2, stack_y - cin.top_m4.y1 - 0.5)
    cin_y = max(cin_y, ring_in.y1 - cin.outline.y1)
    cin_at = at("cin", cin_left, cin_y)
    top_m4 = cin.top_m4.moved(*cin_at)
    drawing.add("metal4", Rect(stack.x1, stack.y1, top_m4.x1 + 0.5, stack.y2), "fg")
    plate = cin.outline.moved(*cin_at)
    vg = Rect(plate.x2 - 0.45, plate.cy - 0.5, plate.x2 - 0.05, plate.cy + 0.5)
    drawing.label("VG", "metal3", vg)

    # ------------------------------------------------------------ VSS
    agn_right = agn.right_m1.moved(*agn_at)
    drawing.add("metal1", Rect(agn_right.x1, ring_in.y1 - 0.2, agn_right.x2, agn_right.y1 + 0.1), "VSS")

    # ------------------------------------------------------------ guard ring
    # The MiM is a device of the cell, so it lies inside the ring's hole too.
    ring_out = ring_out.union(plate.grown(rules["tap_width"]))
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

    placed = dict((role, corner) for role, corner in drawing.devices)
    return Plan(drawing, ring_out, placed, shapes)


# ============================================================================
# Magic script
# ============================================================================

def script(spec, shapes, plan, gds):
    lines = [
        f"# {spec.cell} layout, written by kobfgsizer.layout",
        "drc off",
        f"load {spec.cell} -force",
        "snap internal",
    ]
    for role, (dx, dy) in plan.drawing.devices:
        ox, oy = shapes[role].origin
        x, y = snap(dx - ox), snap(dy - oy)
        lines.append(f"box {x:.3f}um {y:.3f}um {x:.3f}um {y:.3f}um")
        lines.append(generator_call(spec.kit, spec, role, f"x{role}"))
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


def build(spec, workdir, gds):
    workdir = Path(workdir)
    shapes = probe(spec.kit, spec, workdir / "probe")
    plan = floorplan(spec, shapes)
    text = script(spec, shapes, plan, Path(gds).resolve())
    path = workdir / f"{spec.cell}.tcl"
    path.write_text(text)
    Path(gds).parent.mkdir(parents=True, exist_ok=True)
    magic_run(spec.kit, path, workdir, f"{spec.cell}.magic.log")
    if not Path(gds).is_file():
        raise LayoutError(f"magic: {gds} was not written")
    return plan

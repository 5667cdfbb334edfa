# ----------------------------------------------------------------------------
# fg_mirror_p.py   block description of the cascoded pFET FG mirror
# ----------------------------------------------------------------------------

import math
from pathlib import Path

from .. import bench, hand, layout, netlist
from ..layout import Rect

NAME = "fg_mirror_p"
TITLE = "Cascoded pFET FG current mirror"

# ============================================================================
# ports, devices and nets
# ============================================================================

PORTS = ("VDD", "VSS", "VTUN", "CASP", "PROG_DI", "PROG_DO", "RUN", "RUN_B", "VMID", "CG", "IN", "OUT")

ROLES = {
    "unit":     "p",
    "cascode":  "p",
    "tunnel":   "p",
    "cin":      "cap",
    "switch_n": "n",
    "switch_p": "p",
}

BIAS = {
    "vtun": "voltage",
    "vmid": "voltage",
}

# V_meas feeds both programmers, up to 100 nA each
REPLICAS = {
    "casp":   ("p", 0.0),
    "v_meas": ("p", 10 * 2 * 100e-9),
}

NOTES = ("Each MiM top plate is a floating gate (fg_in, fg_out), and both bottom plates are CG.",)

NETLIST = (
    ("programmers, in the agents' VDD well", (
        ("XPRGI", "unit", ("PROG_DI", "fg_in", "VDD", "VDD")),
        ("XPRGO", "unit", ("PROG_DO", "fg_out", "VDD", "VDD")))),
    ("input agent and cascode", (
        ("XAGI", "unit", ("xin", "fg_in", "VDD", "VDD")),
        ("XCASI", "cascode", ("IN", "CASP", "xin", "VDD")))),
    ("output agent and cascode", (
        ("XAGO", "unit", ("xout", "fg_out", "VDD", "VDD")),
        ("XCASO", "cascode", ("OUT", "CASP", "xout", "VDD")))),
    ("tunnelling capacitors, one n-well at VTUN", (
        ("XTUNI", "tunnel", ("VTUN", "fg_in", "VTUN", "VTUN")),
        ("XTUNO", "tunnel", ("VTUN", "fg_out", "VTUN", "VTUN")))),
    ("control-gate capacitors, top plate first", (
        ("XCINI", "cin", ("fg_in", "CG")),
        ("XCINO", "cin", ("fg_out", "CG")))),
    ("T-gate from IN to CG, closed in run mode", (
        ("XTGN", "switch_n", ("IN", "RUN", "CG", "VSS")),
        ("XTGP", "switch_p", ("IN", "RUN_B", "CG", "VDD")))),
    ("CG and IN held at VMID while the charges are programmed", (
        ("XHCN", "switch_n", ("CG", "RUN_B", "VMID", "VSS")),
        ("XHCP", "switch_p", ("CG", "RUN", "VMID", "VDD")),
        ("XHIN", "switch_n", ("IN", "RUN_B", "VMID", "VSS")),
        ("XHIP", "switch_p", ("IN", "RUN", "VMID", "VDD")))),
)

FLOATING_GATES = {"fg_in": ("xin",), "fg_out": ("xout",)}
FG_GATES = {"fg_in": 3, "fg_out": 3}
LABELS = ("fg_in", "fg_out", "xin", "xout")

# ============================================================================
# layout
# ============================================================================

# nets on each device's left strip, right strip and gate strip
TERMINALS = {
    "agent_out":   ("xout", "VDD", "fg_out"),
    "prog_out":    ("PROG_DO", "VDD", "fg_out"),
    "agent_in":    ("xin", "VDD", "fg_in"),
    "prog_in":     ("PROG_DI", "VDD", "fg_in"),
    "cascode_in":  ("xin", "IN", "CASP"),
    "cascode_out": ("xout", "OUT", "CASP"),
    "tunnel_in":   ("VTUN", "VTUN", "fg_in"),
    "tunnel_out":  ("VTUN", "VTUN", "fg_out"),
    "tgate_p":     ("IN", "CG", "RUN_B"),
    "hold_in_p":   ("IN", "VMID", "RUN"),
    "hold_cg_p":   ("VMID", "CG", "RUN"),
    "tgate_n":     ("IN", "CG", "RUN"),
    "hold_in_n":   ("IN", "VMID", "RUN_B"),
    "hold_cg_n":   ("CG", "VMID", "RUN_B"),
}

# layout items, each drawn from its role's device
LAYOUT = {
    "agent_out":   "unit",
    "prog_out":    "unit",
    "agent_in":    "unit",
    "prog_in":     "unit",
    "cascode_in":  "cascode",
    "cascode_out": "cascode",
    "tunnel_in":   "tunnel",
    "tunnel_out":  "tunnel",
    "cin_in":      "cin",
    "cin_out":     "cin",
    "tgate_n":     "switch_n",
    "tgate_p":     "switch_p",
    "hold_cg_n":   "switch_n",
    "hold_cg_p":   "switch_p",
    "hold_in_n":   "switch_n",
    "hold_in_p":   "switch_p",
}

# the four units, programmer and agent of one floating gate side by side
UNITS = ("agent_out", "prog_out", "agent_in", "prog_in")

# pFETs in the column left of the units, bottom to top
COLUMN = ("cascode_out", "cascode_in", "tgate_p", "hold_in_p")

# ============================================================================
# drawing helpers
# ============================================================================

# diffusion edge to the next diffusion above it in one well: gate poly
# past the diffusion, poly spacing and the next device's poly end
ROW_GAP = 0.85
PAD = 0.16                  # half of a via1 landing pad
STACK = 0.3                 # half of a met1 to met4 via stack
CAPM_VIA2_SPACE = 0.1
CAPM_DRAIN_SPACE = 0.1      # capm past the agents' drain strips
JOG = 0.25                  # met1 jog from an agent's drain to its cascode
JOG_GAP = 0.15
FG_CLEAR = 0.6              # xin jog to the fg_out stack
SLACK = 1e-6                # float rounding let through the placement checks
LATCHUP_REACH = 15.0        # LU.3, any p-diffusion to an n-tap of its well


class Board:
    """Drawing with the cell's own placement and via helpers."""

    def __init__(self, shapes):
        self.drawing = layout.Drawing()
        self.shapes = shapes
        self.placed = {}

    def place(self, item, x1, y1):
        """Device whose diffusion (MiM: capm) lower left corner lands on (x1, y1)."""
        shape = self.shapes[item]
        anchor = shape.diff if shape.diff is not None else shape.capm
        corner = (x1 - anchor.x1, y1 - anchor.y1)
        self.drawing.devices.append((item, corner))
        self.placed[item] = corner
        return corner

    def part(self, item, name):
        return getattr(self.shapes[item], name).moved(*self.placed[item])

    def add(self, layer, rect, net):
        return self.drawing.add(layer, rect, net)

    def via1(self, x, y, net):
        pad = Rect(x - PAD, y - PAD, x + PAD, y + PAD)
        self.add("metal1", pad, net)
        self.add("metal2", pad, net)
        self.add("via1", Rect(x - 0.13, y - 0.13, x + 0.13, y + 0.13), net)
        return pad

    def via2(self, x, y, net):
        pad = Rect(x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        self.add("metal2", Rect(x - 0.2, y - 0.2, x + 0.2, y + 0.2), net)
        self.add("metal3", pad, net)
        self.add("via2", Rect(x - 0.14, y - 0.14, x + 0.14, y + 0.14), net)
        return pad


# ============================================================================
# floorplan
# ============================================================================

def floorplan(spec, shapes):
    """Units 2x2 in one VDD well with the cascodes and the pFET switches in
    a column on their left, the other switches and the tunnelling well above
    them, and the two MiMs stacked over the units."""
    rules = spec.kit.rules
    board = Board(shapes)
    s = shapes
    space, encl, clear = rules["diff_tap_space"], rules["nwell_pdiff_encl"], rules["ring_clearance"]
    diff_space = 0.3
    tap_reach = space + rules["tap_width"] + space
    cas, swn, tun, cin = s["cascode_in"], s["tgate_n"], s["tunnel_in"], s["cin_in"]
    lower, upper = ("agent_out", "prog_out"), ("agent_in", "prog_in")

    def local(item, name):
        """Part of an item whose diffusion (MiM: capm) corner sits at the origin."""
        shape = s[item]
        anchor = shape.diff if shape.diff is not None else shape.capm
        return getattr(shape, name).moved(-anchor.x1, -anchor.y1)

    # ------------------------------------------------------------ units
    # All four drains face left, towards the column, so every unit conducts
    # the same way. The VDD taps sit between the agents and the programmers.
    # The units start right of the cascodes, and further right where a short
    # cascode would bring the capms onto the band's CG via or VMID route, or
    # the FG stacks onto the IN riser.
    x_column = clear + encl
    n_x = clear + (swn.diff.x1 - swn.outline.x1)
    n_step = swn.diff.width + diff_space
    to_capm = local("agent_in", "left_m1").x2 + CAPM_DRAIN_SPACE
    to_stack = to_capm - (cin.capm.x1 - cin.outline.x1) - rules["plate_m3_space"] - STACK
    x_left = max(x_column + cas.diff.width + diff_space,
                 n_x + n_step + local("tgate_n", "right_m1").cx + 0.14 + CAPM_VIA2_SPACE - to_capm,
                 n_x + local("hold_in_n", "right_m1").cx + 0.3 + rules["mim_m3_space"] - to_capm,
                 x_column + local("tgate_p", "left_m1").cx + 0.15 + rules["m2_space"] + STACK - to_stack)
    x_right = x_left + max(s[item].diff.width for item in ("agent_out", "agent_in")) + tap_reach

    # Each FG bus runs at its row's higher gate strip. The units rise over
    # the column base until cascode_out fits under the fg_out stack, the
    # rows part until the rest of the column fits between the stacks, and
    # the whole column lifts until the lower MiM leaves the fg_in bus to
    # the upper one.
    y_low = clear + encl
    capm_gap = 0.84
    bus_out = max(local(item, "gate_m1").cy for item in lower)
    bus_in = max(local(item, "gate_m1").cy for item in upper)
    row = max(s[item].diff.height for item in lower) + ROW_GAP
    rise = max(0.0, local("cascode_out", "gate_m1").y2 + JOG_GAP + STACK - bus_out)
    out_bus = y_low + rise + bus_out
    hold_y = (out_bus + STACK + FG_CLEAR + JOG + JOG_GAP + cas.diff.height + ROW_GAP
              + s["tgate_p"].diff.height + ROW_GAP)
    gate = local("hold_in_p", "gate_m1").moved(0.0, hold_y)
    column_top = max(gate.y2 + JOG_GAP, gate.cy + PAD + rules["m2_space"]) + STACK
    part_rows = max(0.0, column_top - (y_low + rise + row + bus_in))
    in_bus = y_low + rise + row + part_rows + bus_in
    lift = max(0.0, cin.capm.height + capm_gap + STACK - in_bus)

    y_column = y_low + lift
    y_units = y_column + rise
    y_high = y_units + row + part_rows
    board.place("agent_out", x_left, y_units)
    board.place("prog_out", x_right, y_units)
    board.place("agent_in", x_left, y_high)
    board.place("prog_in", x_right, y_high)

    # ------------------------------------------------------------ MiM column
    # The capms start just right of the agents' drain strips, and each FG
    # stack sits in the column at its own bus, capm.11 clear of the capms.
    cin_x = board.part("agent_in", "left_m1").x2 + CAPM_DRAIN_SPACE
    plate_x1 = cin_x - (cin.capm.x1 - cin.outline.x1)
    top_x1 = cin_x + (cin.top_m4.x1 - cin.capm.x1)
    stack_x = plate_x1 - rules["plate_m3_space"] - STACK
    if cin_x - (stack_x + STACK) < rules["mim_m3_space"] - SLACK:
        raise layout.LayoutError("floorplan: FG stacks too close to the capms")
    fg_out_y = max(board.part(item, "gate_m1").cy for item in lower)
    fg_in_y = max(board.part(item, "gate_m1").cy for item in upper)

    # ------------------------------------------------------------ column
    # cascode_out under the fg_out stack, the rest between the two stacks;
    # the xin jog under cascode_in keeps FG_CLEAR from the fg_out stack
    board.place("cascode_out", x_column, y_column)
    cas_in_y = fg_out_y + STACK + FG_CLEAR + JOG + JOG_GAP
    board.place("cascode_in", x_column, cas_in_y)
    board.place("tgate_p", x_column, board.part("cascode_in", "diff").y2 + ROW_GAP)
    board.place("hold_in_p", x_column, board.part("tgate_p", "diff").y2 + ROW_GAP)
    if board.part("cascode_out", "gate_m1").y2 + JOG_GAP > fg_out_y - STACK + SLACK:
        raise layout.LayoutError("floorplan: cascode_out reaches the fg_out stack")
    if board.part("hold_in_p", "gate_m1").y2 + JOG_GAP > fg_in_y - STACK + SLACK:
        raise layout.LayoutError("floorplan: the column reaches the fg_in stack")

    # The column's only taps are the agents', so a long cascode beside a
    # long unit would leave it out of latch-up reach.
    reach = board.part("agent_in", "diff").x2 + space - x_column
    if reach > LATCHUP_REACH + SLACK:
        raise layout.LayoutError(f"floorplan: the column lies {reach:.2f} um from the agents' n-taps, "
                                 f"beyond the {LATCHUP_REACH:g} um latch-up reach")

    unit_well = board.part("agent_out", "outline")
    for item in UNITS + COLUMN:
        unit_well = unit_well.union(board.part(item, "diff").grown(encl)).union(board.part(item, "outline"))
    for item in ("agent_out", "agent_in"):
        unit_well = unit_well.union(layout.well_tap(board.drawing, rules, s[item], *board.placed[item], "right"))
    board.add("nwell", unit_well, None)

    # ------------------------------------------------------------ band above the units
    # nFETs in the top left corner, their IN strips left of the capms
    n_low = unit_well.y2 + rules["hvi_space"] + (swn.diff.y1 - swn.outline.y1)
    board.place("hold_in_n", n_x, n_low)
    board.place("tgate_n", n_x + n_step, n_low)
    board.place("hold_cg_n", n_x + 2 * n_step, n_low)
    if board.part("tgate_n", "right_m1").cx + 0.14 + CAPM_VIA2_SPACE > cin_x + SLACK:
        raise layout.LayoutError("floorplan: the CG via beside tgate_n reaches the capm")
    hvi_right = board.part("hold_cg_n", "outline").x2

    # hold_cg_p in a bump of the unit well, right of the nFETs
    board.place("hold_cg_p", hvi_right + rules["hvi_space"] + encl, n_low)
    cgp = board.part("hold_cg_p", "diff")
    bump = Rect(cgp.x1 - encl, unit_well.y2 - 0.5, cgp.x2 + encl,
                max(cgp.y2 + encl, board.part("hold_cg_p", "outline").y2))
    board.add("nwell", bump, None)

    # tunnelling pair in its own well, tap on the left
    tun_y = unit_well.y2 + rules["nwell_hv_space"] + encl
    tun_x = bump.x2 + rules["nwell_hv_space"] + space + rules["tap_width"] + rules["nwell_ntap_encl"]
    board.place("tunnel_in", tun_x, tun_y)
    board.place("tunnel_out", tun_x + tun.diff.width + 0.9, tun_y)
    tun_well = layout.well_tap(board.drawing, rules, tun, *board.placed["tunnel_in"], "left")
    for item in ("tunnel_in", "tunnel_out"):
        tun_well = tun_well.union(board.part(item, "diff").grown(encl)).union(board.part(item, "outline"))
    board.add("nwell", tun_well, None)

    # ------------------------------------------------------------ MiMs
    # Only the capm must lie inside the ring's hole, so the bottom plate and
    # the generator's CG strap on its right run over the ring. One met3
    # bottom plate spans both capms, so neither sees the other's plate as
    # unrelated met3. cin_out reaches up to its FG bus and cin_in down from
    # the top of the ring's hole.
    band_top = max(tun_well.y2, bump.y2, board.part("hold_cg_n", "outline").y2)
    out_y = max(0.0, fg_out_y + STACK - cin.capm.height)
    height_in = max(band_top + clear, out_y + 2 * cin.capm.height + capm_gap, fg_in_y + STACK)
    width_in = max(unit_well.x2 + clear, tun_well.x2 + clear,
                   cin_x + (cin.outline.x2 - cin.capm.x1) - rules["tap_width"])
    board.place("cin_out", cin_x, out_y)
    board.place("cin_in", cin_x, height_in - cin.capm.height)
    for item, bus_y in (("cin_out", fg_out_y), ("cin_in", fg_in_y)):
        capm = board.part(item, "capm")
        if not capm.y1 + STACK - SLACK <= bus_y <= capm.y2 - STACK + SLACK:
            raise layout.LayoutError(f"floorplan: the FG bus misses the top plate of {item}")
    if board.part("cin_in", "capm").y1 - board.part("cin_out", "capm").y2 < capm_gap - SLACK:
        raise layout.LayoutError("floorplan: the capms overlap")
    plate_out = board.part("cin_out", "outline")
    plate_in = board.part("cin_in", "outline")
    board.add("metal3", Rect(plate_out.x1, plate_out.y2 - 0.1, plate_out.x2, plate_in.y1 + 0.1), "CG")

    routes(board, rules, plate_x1, top_x1, stack_x, cin_x, width_in, y_column - y_low)

    ring_in = Rect(0, 0, width_in, height_in)
    ring_out = layout.guard_ring(board.drawing, rules, ring_in.grown(rules["tap_width"]))
    return layout.Plan(board.drawing, ring_out, dict(board.placed), shapes, TERMINALS)


# ============================================================================
# routes
# ============================================================================

def routes(board, rules, plate_x1, top_x1, stack_x, cin_x, width_in, lift):
    part, label = board.part, board.drawing.label
    m1, m2, m3 = "metal1", "metal2", "metal3"
    w = 0.15

    def strip(item, side):
        return part(item, f"{side}_m1")

    # ------------------------------------------------------------ VDD
    # met2 over each column's source strips, joined under the lower row
    low_y = 0.45 + lift
    for lower, upper in (("agent_out", "agent_in"), ("prog_out", "prog_in")):
        a, b = strip(lower, "right"), strip(upper, "right")
        board.via1(a.cx, a.y1 + PAD, "VDD")
        board.via1(b.cx, b.y1 + PAD, "VDD")
        board.add(m2, Rect(a.cx - w, low_y - w, a.cx + w, b.y1 + 2 * PAD), "VDD")
        board.add(m1, Rect(a.x1, a.y1, a.x2, a.y1 + 0.1), "VDD")
    xa, xb = strip("agent_out", "right").cx, strip("prog_out", "right").cx
    board.add(m2, Rect(xa - w, low_y - w, xb + w, low_y + w), "VDD")
    label("VDD", m1, strip("agent_out", "right"))

    # ------------------------------------------------------------ programmer drains
    label("PROG_DO", m1, strip("prog_out", "left"))
    label("PROG_DI", m1, strip("prog_in", "left"))

    # ------------------------------------------------------------ xout and xin
    # each agent's drain jogs under its cascode, left of the capms
    for agent, cascode, net, jog_y in (("agent_out", "cascode_out", "xout", low_y),
                                        ("agent_in", "cascode_in", "xin", None)):
        drain, source = strip(agent, "left"), strip(cascode, "left")
        if jog_y is None:
            jog_y = source.y1 - JOG_GAP - JOG / 2
        jog = board.add(m1, Rect(source.x1, jog_y - JOG / 2, drain.x2, jog_y + JOG / 2), net)
        for end in (source, drain):
            if end.y1 > jog.y1:
                board.add(m1, Rect(end.x1, jog.y1, end.x2, end.y1 + 0.1), net)
        label(net, m1, jog)
    label("OUT", m1, strip("cascode_out", "right"))

    # ------------------------------------------------------------ CASP
    # met2 up the column's left margin between the two cascode gates
    casp_x = strip("cascode_in", "left").x1 - 0.36
    low, high = part("cascode_out", "gate_m1"), part("cascode_in", "gate_m1")
    for gate in (low, high):
        board.add(m1, Rect(casp_x - PAD, gate.y1, gate.x2, gate.y2), "CASP")
        board.via1(casp_x, gate.cy, "CASP")
    board.add(m2, Rect(casp_x - w, low.cy, casp_x + w, high.cy), "CASP")
    label("CASP", m1, low)

    # ------------------------------------------------------------ band tracks
    # met2 across the band's strips: IN and CG on the lower track, VMID on
    # the upper one; RUN and RUN_B above the band's gates
    band = strip("tgate_n", "left")
    cg_y = band.y1 + 0.215
    vmid_y = band.y2 - 0.245
    gate_top = max(part(item, "gate_m1").y2 for item in ("tgate_n", "hold_cg_p"))
    run_y = gate_top + 0.3
    run_b_y = run_y + 0.5

    # ------------------------------------------------------------ IN
    # met2 riser over the column's IN strips, from cascode_in up to the nFETs
    in_x = strip("tgate_p", "left").cx
    source = strip("cascode_in", "right")
    board.via1(source.cx, source.cy, "IN")
    board.add(m2, Rect(in_x - w, source.cy - w, source.cx, source.cy + w), "IN")
    board.add(m2, Rect(in_x - w, source.cy - w, in_x + w, cg_y + w), "IN")
    for item in ("tgate_p", "hold_in_p"):
        board.via1(in_x, strip(item, "left").cy, "IN")
    far = strip("tgate_n", "left")
    board.via1(in_x, cg_y, "IN")
    board.via1(far.cx, cg_y, "IN")
    board.add(m2, Rect(in_x, cg_y - w, far.cx, cg_y + w), "IN")
    label("IN", m1, strip("tgate_p", "left"))

    # ------------------------------------------------------------ CG
    # tgate_p on met3 straight into the plate; the band's CG strips on met2
    # to a via stack on the plate's left margin, clear of the capm
    source = strip("tgate_p", "right")
    board.via1(source.cx, source.cy, "CG")
    board.via2(source.cx, source.cy, "CG")
    board.add(m3, Rect(source.cx, source.cy - 0.3, plate_x1 + 0.3, source.cy + 0.3), "CG")
    near, far = strip("tgate_n", "right"), strip("hold_cg_p", "right")
    for x in (near.cx, strip("hold_cg_n", "left").cx, far.cx):
        board.via1(x, cg_y, "CG")
    board.add(m2, Rect(near.cx, cg_y - w, far.cx, cg_y + w), "CG")
    pad = board.via2(near.cx, cg_y, "CG")
    label("CG", m1, near)

    # met3 over to the plate's left margin, where a long cascode leaves the
    # via short of the plate
    plate = part("cin_in", "outline")
    if pad.x2 < plate.x1 + 0.1:
        board.add(m3, Rect(pad.x1, pad.y1, plate.x1 + 0.6, pad.y2), "CG")

    # ------------------------------------------------------------ VMID
    # met3 up the column's left edge from hold_in_p to hold_in_n, kept
    # capm.11 clear of the capms, then met2 along the band
    source, target = strip("hold_in_p", "right"), strip("hold_in_n", "right")
    via_x = min(source.cx, cin_x - rules["mim_m3_space"] - 0.3)
    edge_x = 0.45
    board.via1(source.cx, source.cy, "VMID")
    board.add(m2, Rect(via_x, source.cy - w, source.cx, source.cy + w), "VMID")
    board.via2(via_x, source.cy, "VMID")
    board.add(m3, Rect(edge_x - 0.2, source.cy - 0.2, via_x, source.cy + 0.2), "VMID")
    board.add(m3, Rect(edge_x - 0.2, source.cy - 0.2, edge_x + 0.2, vmid_y + 0.2), "VMID")
    board.add(m3, Rect(edge_x - 0.2, vmid_y - 0.2, target.cx, vmid_y + 0.2), "VMID")
    board.via2(target.cx, vmid_y, "VMID")
    end = strip("hold_cg_p", "left")
    for x in (target.cx, strip("hold_cg_n", "right").cx, end.cx):
        board.via1(x, vmid_y, "VMID")
    board.add(m2, Rect(target.cx, vmid_y - w, end.cx, vmid_y + w), "VMID")
    label("VMID", m1, source)

    # ------------------------------------------------------------ RUN and RUN_B
    # from the column's gates on met2 under the capm, up right of the band
    # and back over its gates
    x = strip("hold_cg_p", "right").x2 + 0.4
    for net, column_gate, band_gates, track in (
            ("RUN", "hold_in_p", ("tgate_n", "hold_cg_p"), run_y),
            ("RUN_B", "tgate_p", ("hold_in_n", "hold_cg_n"), run_b_y)):
        gate = part(column_gate, "gate_m1")
        via_x = gate.x2 - 0.15
        board.via1(via_x, gate.cy, net)
        board.add(m2, Rect(via_x, gate.cy - w, x + w, gate.cy + w), net)
        board.add(m2, Rect(x - w, gate.cy - w, x + w, track + w), net)
        first = part(band_gates[0], "gate_m1")
        board.add(m2, Rect(first.cx - w, track - w, x + w, track + w), net)
        for item in band_gates:
            top = part(item, "gate_m1")
            board.add(m1, Rect(top.cx - 0.115, top.y1, top.cx + 0.115, track + PAD), net)
            board.via1(top.cx, track, net)
        label(net, m1, gate)
        x += 0.5

    # ------------------------------------------------------------ VTUN
    left, right = strip("tunnel_in", "left"), strip("tunnel_out", "right")
    loop_y = left.y1 - 0.4
    for item in ("tunnel_in", "tunnel_out"):
        for side in ("left", "right"):
            edge_strip = strip(item, side)
            board.add(m1, Rect(edge_strip.x1, loop_y, edge_strip.x2, edge_strip.y1 + 0.1), "VTUN")
    board.add(m1, Rect(left.x1, loop_y, right.x2, loop_y + 0.3), "VTUN")
    label("VTUN", m1, left)

    # ------------------------------------------------------------ floating gates
    # Each row's gates share a met1 bus at the higher gate strip, which a
    # shorter unit's gate meets through a narrow riser so that no wide met1
    # comes near its strips. A stack in the column takes the FG up to a met4
    # strap into its top plate.
    for agent, prog, net in (("agent_out", "prog_out", "fg_out"), ("agent_in", "prog_in", "fg_in")):
        first, last = part(agent, "gate_m1"), part(prog, "gate_m1")
        high = max(first, last, key=lambda gate: gate.y1)
        bus = board.add(m1, Rect(stack_x, high.y1, last.x2, high.y2), net)
        for gate in (first, last):
            if gate.y1 < high.y1:
                board.add(m1, Rect(gate.cx - 0.115, gate.y1, gate.cx + 0.115, high.y2), net)
        label(net, m1, Rect(first.x1, bus.y1, first.x1 + 0.3, bus.y2))
        stack = layout.via_stack(board.drawing, stack_x, bus.cy, net)
        board.add("metal4", Rect(stack.x1, stack.y1, top_x1 + 0.5, stack.y2), net)

    # fg_in climbs on met1 left of its tunnelling device
    bus = part("agent_in", "gate_m1")
    device, gate = strip("tunnel_in", "left"), part("tunnel_in", "gate_m1")
    up_x = device.x1 - 0.4
    board.add(m1, Rect(up_x, bus.y1, up_x + 0.23, gate.y2), "fg_in")
    board.add(m1, Rect(up_x, gate.y1, gate.x2, gate.y2), "fg_in")

    # fg_out runs up the right edge on met2 and over to its tunnelling device
    bus, gate = part("prog_out", "gate_m1"), part("tunnel_out", "gate_m1")
    edge = width_in - 0.4
    board.add(m1, Rect(bus.x1, bus.y1, edge + PAD, bus.y2), "fg_out")
    board.via1(edge, bus.cy, "fg_out")
    hop_y = gate.y2 + 0.1
    board.add(m1, Rect(gate.x1, gate.y1, gate.x2, hop_y + PAD), "fg_out")
    board.via1(gate.cx, hop_y, "fg_out")
    board.add(m2, Rect(edge - w, bus.cy, edge + w, hop_y + w), "fg_out")
    board.add(m2, Rect(gate.cx, hop_y - w, edge + w, hop_y + w), "fg_out")


# ============================================================================
# benches
# ============================================================================

PORT_NODES = {
    "VDD": "vdd", "VSS": "vss", "VTUN": "vtun", "CASP": "casp", "PROG_DI": "progdi",
    "PROG_DO": "progdo", "RUN": "run", "RUN_B": "runb", "VMID": "vmid", "CG": "cg",
    "IN": "in", "OUT": "out",
}
# nets held through their own probe sources while the couplings are measured
PROBED_PORTS = {"CASP", "PROG_DI", "PROG_DO", "CG", "IN"}
SOURCES = {"VDD": "vvdd", "VSS": "vvss", "VTUN": "vvtun", "VMID": "vvmid", "OUT": "vout",
           "RUN": "vrun", "RUN_B": "vrunb"}

# each floating gate: tag in the deck, and the sense source of its programmer
GATES = (
    {"tag": "i", "fg": "fg_in",  "probe": "vprogdi"},
    {"tag": "o", "fg": "fg_out", "probe": "vprogdo"},
)
DESIGN_RATIO = 1.0
CG_STEP = 0.1

# input levels (A), and u = ln(I / 1 nA) of the input source
LEVELS = {"low": 1e-9, "mid": 10e-9, "full": 100e-9}

# Control-gate sequence: the programming state until release, with no input
# or full-scale input, then run mode at 10 nA; the output must have settled
# to SETTLE between the early and the last reading.
SEQUENCE = {
    "cases":   (("zero", "none"), ("full", "full")),
    "release": 20e-6,
    "measure": "19.9u",
    "early":   "150u",
    "stop":    "200u",
    "step":    "0.1u",
}
SETTLE = 0.005


def _wave(low, high, at):
    return f"pwl(0 {low} {at:g} {low} {at + 0.1e-6:g} {high})"


def bench_values(cell, name):
    """Values of the mirror's bench decks beyond the common ones."""
    release = SEQUENCE["release"]
    waves = {}
    if name == "coupling":
        vmid = cell.bias["vmid"]
        waves["vvmid"] = _wave(vmid, vmid + CG_STEP, 5e-6)
    if name == "sequence":
        waves["vrun"] = _wave(0, "{vsup}", release)
        waves["vrunb"] = _wave("{vsup}", 0, release)
        waves["vu"] = _wave("{u_prog}", "{u_run}", release)
    return {
        "template": f"mirror_{name}",
        "bias": cell.bias, "replicas": cell.replicas, "gates": GATES,
        "u": {**{level: math.log(value / 1e-9) for level, value in LEVELS.items()}, "none": -40.0},
        "sweep": {"low": -0.3, "high": 4.9, "step": 0.02},
        "steps": {"vfg": 0.002, "vq": "0.2m"},
        "step": {"before": "4.9u", "stop": "15u", "size": CG_STEP},
        "sequence": SEQUENCE,
        "ratio": DESIGN_RATIO,
        "waves": waves,
    }


def transfer(values, results, workdir):
    current_in, current_out, _ = bench.read_columns(Path(workdir) / f"{values['bench']}.dat", 3)
    return bench.transfer_figures(current_in, current_out, values["ratio"]) + \
        [("c_total_ff", results["i_c_total"] * 1e15), ("c_total_ff", results["o_c_total"] * 1e15)]


def output(values, results, workdir):
    return bench.output_figures("p", values, workdir)


def coupling(values, results, workdir):
    figures = []
    for gate in values["gates"]:
        tag = gate["tag"]
        bench.check_start(results, tag)
        step, predicted = results[f"{tag}_step"], results[f"{tag}_pred"]
        total = results[f"{tag}_c_total"]
        figures += [("cin_ratio", step / CG_STEP),
                    ("fg_step_error_pct", bench.step_error_pct(predicted, step)),
                    (f"c_total_ff_{tag}", total * 1e15),
                    ("out_fg_ratio", results.get(f"{tag}_c_OUT", 0.0) / total),
                    ("in_fg_ratio", results.get(f"{tag}_c_IN", 0.0) / total)]
    return figures


def mismatch(values, results, workdir):
    return [("ratio", results["ratio"])]


def sequence(values, results, workdir):
    """Mirror ratio after release over the ratio of the programmers measured
    just before it, for each input current of the programming state."""
    figures = []
    for case, _ in values["sequence"]["cases"]:
        names = [f"{case}_{gate['tag']}_{key}" for gate in values["gates"] for key in ("t0", "measured")]
        names += [f"{case}_out", f"{case}_out_early", f"{case}_u"]
        for name in names:
            if name not in results:
                raise bench.BenchError(f"sequence: {name} missing from the log")
        for gate in values["gates"]:
            start, held = results[f"{case}_{gate['tag']}_t0"], results[f"{gate['tag']}_fg"]
            if abs(start - held) > bench.IC_TOLERANCE:
                raise bench.BenchError(f"sequence {case}: {gate['fg']} starts {1e3 * abs(start - held):.2f} mV "
                                       f"off its .ic")
        measured_in, measured_out = results[f"{case}_i_measured"], results[f"{case}_o_measured"]
        out, early = results[f"{case}_out"], results[f"{case}_out_early"]
        if min(measured_in, measured_out, out, early) <= 0:
            raise bench.BenchError(f"sequence {case}: a current is not positive")
        if abs(out / early - 1) > SETTLE:
            raise bench.BenchError(f"sequence {case}: output moved {100 * abs(out / early - 1):.2f} % "
                                   f"after {values['sequence']['early']}, not settled")
        current_in = 1e-9 * math.exp(results[f"{case}_u"])
        run = out / current_in
        figures += [("ratio_over_measured", run / (measured_out / measured_in)), ("run_ratio", run)]
    return figures


BENCHES = {"transfer": transfer, "output": output, "coupling": coupling, "mismatch": mismatch,
           "sequence": sequence}


# ============================================================================
# sizing search
# ============================================================================

# roles that the search sizes and the sizes of each; the tunnelling device
# and the switches keep the sizes of the specification
SIZED = {
    "unit":    ("w", "l"),
    "cascode": ("w", "l"),
    "cin":     ("w", "l"),
}
FOLLOWERS = {"casp": "cascode"}
MARGINS = ("mirror_slope", "mirror_gain", "output_drift", "cin_ratio", "fg_model_agreement", "pelgrom_sigma")

# ============================================================================
# benches and batch deck
# ============================================================================

# The sequence bench is left out, as the bias cell's search leaves out its
# mode bench: it is a 200 us transient of the switches, whose sizes the
# search does not change.
SEARCH_BENCHES = ("transfer", "output", "coupling")
OP_BENCH = "op"
MISMATCH_ROWS = {"ratio": "ratio_sigma"}
DECK = "mirror_search"
MACROS = "mirror_macros.j2"

# coarser programming steps than signoff's, as in the bias cell's search
STEPS = {"vfg": 0.01, "vq": "1m"}

OP_UNITS = {"prog_in": "xdut.xprgi", "agent_in": "xdut.xagi", "prog_out": "xdut.xprgo", "agent_out": "xdut.xago"}
OP_PARAMETERS = ("id", "gm")

# The op bench gave n of 1.995 to 2.003 for all four units at 6x6, 8x8 and
# 10x10 um at typical, so a trial whose floor at n = 2.3 misses the screen
# would miss the estimate too.
N_CEILING = 2.3

# no parasitic allowance yet: the search runs on the bare schematic, and a
# trial's area is its drawn box, not a fitted model
ALLOWANCE = {}
AREA_MODEL = False


def search_values(values):
    """A bench's values as the batch deck runs them."""
    return dict(values, steps=STEPS)


def batch_control(text):
    """A bench's control block inside the batch deck. The mirror's macros
    stop a lone bench with quit 1, which would end the whole batch, so the
    bench's own repeat loop is left instead."""
    return text.replace("quit 1", "break")


def op_values(cell):
    model = cell["unit"].model
    return {"instances": OP_UNITS, "parameters": OP_PARAMETERS, "devices": {item: model for item in OP_UNITS}}


def parameters(sizes, cell):
    """.param names and values of one trial: every device, sized or not."""
    pairs = []
    for role, device in cell.devices.items():
        pairs += [(netlist.parameter("w", role), device.w), (netlist.parameter("l", role), device.l)]
    return [(name, f"{value:g}") for name, value in pairs]


def deck_values(environment, values, trials):
    """Deck-wide values: the CASP replica follows the cascode's parameters,
    and VMID carries the coupling bench's step, which only its transient
    sees."""
    first = values[(0, SEARCH_BENCHES[0])]
    replicas = dict(first["replicas"])
    for role, follows in FOLLOWERS.items():
        replicas[role] = netlist.parametric_replica(replicas[role], follows)
    return {"replicas": replicas, "bench": "search", "params": trials[0]["params"], "trials": trials,
            "waves": values[(0, "coupling")]["waves"]}


def add_allowance(text, cell, allowance):
    if allowance:
        raise ValueError("fg_mirror_p: the search has no parasitic allowance to add")
    return text


# ============================================================================
# Pelgrom screen and estimate
# ============================================================================

def constants(cell):
    kit = cell.kit
    model = cell["unit"].model
    mismatch = hand.threshold_mismatch(kit.model_file("models_fet.spice"), kit.model_file("models_global.spice"), model)
    cin = hand.mim_capacitance(kit.model_file("models_capacitors.spice"), kit.model_file("parameters_cap_nom.spice"),
                               cell["cin"].model, cell["cin"].w, cell["cin"].l)
    return hand.Constants({model: mismatch}, hand.mismatch_factor(kit.library_path), cin)


def unit_sigma(cell, constants):
    unit = cell["unit"]
    return hand.threshold_sigma(constants.mismatch[unit.model], constants.factor, unit.w, unit.l)


def pelgrom_floor(cell, constants, temp=27.0):
    """Least sigma/mean of the ratio that the estimate can give: the four
    units' thresholds, 2 sigma_VT together, at n of N_CEILING."""
    return {"ratio": hand.spread(2 * unit_sigma(cell, constants), N_CEILING, temp)}


def pelgrom_estimate(cell, results, constants, temp):
    """sigma/mean of the ratio with n of each unit from the .op: the sum of
    (sigma_VT gm / I)^2 over the four units."""
    sigma = unit_sigma(cell, constants)
    total = 0.0
    for item in OP_UNITS:
        device = {}
        for parameter in OP_PARAMETERS:
            key = f"unit_{item}_{parameter}"
            if key not in results or not math.isfinite(results[key]):
                raise hand.HandError(f"operating point: {key} missing from the log")
            device[parameter] = results[key]
        total += (sigma / hand.slope_factor(device, temp)) ** 2
    return {"ratio": hand.spread(math.sqrt(total), 1.0, temp)}


# ============================================================================
# re-simulation
# ============================================================================

# Tolerances of the figures that only the mirror prints, on the same
# grounds as the bias cell's (see resim).
TOLERANCES = {
    "c_total_ff_i": ("relative", 3e-4),
    "c_total_ff_o": ("relative", 3e-4),
    "in_fg_ratio":  ("absolute", 1e-6),
    "ratio":        ("relative", 5e-3),
}


# ============================================================================
# Verilog-A current map
# ============================================================================

# The map holds the mirror as the transfer bench programs it, both charges
# set for 10 nA. The output bench programs both for 100 nA, so only its
# relative shift with the OUT voltage is taken.
VERILOGA = {
    "module":      "fg_mirror_p_map",
    "model":       "fg_mirror_p_va",
    "sides":       {"": {"transfer": "transfer", "columns": 3, "output": "output", "port": "OUT"}},
    "drive":       "IN",
    "input_name":  "input",
    "input_volts": 2,
    "groups": {
        "map":    "map at OUT 1.65 V, input 1 nA to 100 nA",
        "input":  "input current with IN at the transfer bench's CG voltage, 1 nA to 100 nA",
        "output": "OUT 0.8 V to 2.5 V, output near 100 nA",
    },
    "side_names":  {},
    "planted":     "tests/cases/veriloga/fg_mirror_p_gain_2.lib",
    "usage":       ".lib fg_mirror_p_map.lib CORNER, then N... fg_mirror_p_va",
}

# ----------------------------------------------------------------------------
# fg_bias_cell.py   block description of the FG bias cell
# ----------------------------------------------------------------------------

import math
from pathlib import Path

from .. import bench, hand, layout, netlist
from ..layout import Rect

NAME = "fg_bias_cell"
TITLE = "FG bias cell"

# ============================================================================
# ports, devices and nets
# ============================================================================

PORTS = ("VDD", "VSS", "VG", "VTUN", "PROG_S", "PROG_D", "CASP", "CASN", "OUTP", "OUTN")

ROLES = {
    "programmer": "p",
    "agent_p":    "p",
    "cascode_p":  "p",
    "agent_n":    "n",
    "cascode_n":  "n",
    "tunnel":     "p",
    "cin":        "cap",
}

# bias values: a current or a voltage between VSS and VDD
BIAS = {
    "crossover_current": "current",
    "vtun":              "voltage",
    "vg":                "voltage",
}

# Bench-periphery replicas: kind of device and the least total current. The
# V_meas follower takes the programmer's current (up to 100 nA), so it must
# run at ten times that.
REPLICAS = {
    "casp":   ("p", 0.0),
    "casn":   ("n", 0.0),
    "v_meas": ("p", 10 * 100e-9),
}

NOTES = ("The MiM top plate is the floating gate (fg).",)

# netlist groups: comment, then (instance, role, nets)
NETLIST = (
    ("programmer, own n-well at PROG_S", (
        ("XPROG", "programmer", ("PROG_D", "fg", "PROG_S", "PROG_S")),)),
    ("pFET source agent and cascode", (
        ("XAGP", "agent_p", ("xp", "fg", "VDD", "VDD")),
        ("XCASP", "cascode_p", ("OUTP", "CASP", "xp", "VDD")))),
    ("nFET sink agent and cascode", (
        ("XAGN", "agent_n", ("xn", "fg", "VSS", "VSS")),
        ("XCASN", "cascode_n", ("OUTN", "CASN", "xn", "VSS")))),
    ("tunnelling capacitor, own n-well at VTUN", (
        ("XTUN", "tunnel", ("VTUN", "fg", "VTUN", "VTUN")),)),
    ("control-gate capacitor, top plate first", (
        ("XCIN", "cin", ("fg", "VG")),)),
)

# each floating gate and the agent drains that must couple to it
FLOATING_GATES = {"fg": ("xp", "xn")}

# MOS gates on each floating gate, and internal nets labelled in the top cell
FG_GATES = {"fg": 4}
LABELS = ("fg", "xp", "xn")

# ============================================================================
# layout
# ============================================================================

# nets on each device's left strip, right strip and gate strip
TERMINALS = {
    "programmer": ("PROG_S", "PROG_D", "fg"),
    "agent_p":    ("VDD", "xp", "fg"),
    "cascode_p":  ("xp", "OUTP", "CASP"),
    "agent_n":    ("xn", "VSS", "fg"),
    "cascode_n":  ("OUTN", "xn", "CASN"),
    "tunnel":     ("VTUN", "VTUN", "fg"),
}

# layout items, each drawn from its role's device
LAYOUT = {role: role for role in ROLES}


def floorplan(spec, shapes):
    """Programmer and pFET pair in n-wells above the nFET pair, the
    tunnelling well beside it, Cin over the devices."""
    rules = spec.kit.rules
    drawing = layout.Drawing()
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
    prog_well = layout.well_tap(drawing, rules, prog, *prog_at, "left")
    drawing.add("nwell", prog_well)

    agp_left = prog_well.x2 + rules["nwell_hv_space"]
    agp_at = at("agent_p", agp_left + tap_reach - agp.diff.x1, top1 - agp.diff.y2)
    agp_well = layout.well_tap(drawing, rules, agp, *agp_at, "left")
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
    tun_well = layout.well_tap(drawing, rules, tun, *tun_at, "left")
    drawing.add("nwell", tun_well)
    if tun_well.x1 < agn_box.x2 + rules["hvi_space"] - layout.GRID / 2:
        raise layout.LayoutError("floorplan: tunnelling device does not fit beside the nFET pair")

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
    stack = layout.via_stack(drawing, stack_x, stack_y, "fg")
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
    ring_out = layout.guard_ring(drawing, rules, ring_out.union(plate.grown(rules["tap_width"])))

    placed = dict((role, corner) for role, corner in drawing.devices)
    return layout.Plan(drawing, ring_out, placed, shapes, TERMINALS)
# ============================================================================
# benches
# ============================================================================

# bench node of each port
PORT_NODES = {
    "VDD": "vdd", "VSS": "vss", "VG": "vg", "VTUN": "vtun", "PROG_S": "progs",
    "PROG_D": "progd", "CASP": "casp", "CASN": "casn", "OUTP": "outp", "OUTN": "outn",
}
# Ports that the bench periphery drives through switches (replicas, buffer)
# are held through their own sources while the couplings are measured.
PROBED_PORTS = {"PROG_S", "PROG_D", "CASP", "CASN"}
SOURCES = {"VDD": "vvdd", "VSS": "vvss", "VG": "vstep", "VTUN": "vvtun",
           "OUTP": "voutp", "OUTN": "voutn"}

# Mode bench: the output is stepped from its measurement value (1.65 V) to
# both ends of its run range, a step every 10 us, each read 0.1 us before the next.
RUN = {
    "currents": ("1n", "10n", "100n"),
    "times": ("4.9u", "14.9u", "24.9u"),
    "stop": "25u",
    "outputs": "pwl(0 1.65 5u 1.65 5.1u 2.5 15u 2.5 15.1u 0.8)",
}
VG_STEP = 0.1

# V_low replica copies and its unity buffer (um, A)
PERIPHERY = {
    "copies":   16,
    "tail":     4e-6,
    "tail_w":   10,  "tail_l":   2,
    "pair_w":   20,  "pair_l":   4,
    "mirror_w": 5,   "mirror_l": 4,
}


def bench_values(cell, name):
    """Values of the bias cell's bench decks beyond the common ones."""
    prog, agent_n = cell["programmer"], cell["agent_n"]
    return {
        "bias": cell.bias, "replicas": cell.replicas,
        "models": {"p": prog.model, "n": agent_n.model},
        "replica": {"pw": prog.w, "pl": prog.l, "nw": agent_n.w, "nl": agent_n.l},
        "periphery": PERIPHERY,
        "sweep": {"below": 0.6, "above": 0.6, "step": "0.5m"},
        "steps": {"vfg": 0.002, "vq": "0.2m"},
        "step": {"at": "5u", "rise": "5.1u", "before": "4.9u", "stop": "15u", "size": VG_STEP},
        "ratio_p": (cell["agent_p"].w / cell["agent_p"].l) / (prog.w / prog.l),
        "waves": {"voutp": RUN["outputs"], "voutn": RUN["outputs"]} if name == "mode" else {},
        "run": RUN,
        "vlow_fixed": None,
        "batch": False,
    }


def transfer_p(values, results, workdir):
    prog, agent, _ = bench.read_columns(Path(workdir) / f"{values['bench']}.dat", 3)
    return bench.transfer_figures(prog, agent, values["ratio_p"]) + [("c_total_ff", results["p_c_total"] * 1e15)]


def transfer_n(values, results, workdir):
    prog, agent, _, _ = bench.read_columns(Path(workdir) / f"{values['bench']}.dat", 4)
    slopes = bench.local_slopes(prog, agent, 1e-9, 100e-9, window=agent)
    inside = [p for p, a in zip(prog, agent) if 1e-9 <= a <= 100e-9]
    least = min(inside)
    if least < 100e-12:
        raise bench.BenchError(f"programmer carries {least:.3g} A inside the range, under 100 pA")
    return [("slope", min(slopes)), ("slope", max(slopes)), ("prog_min_a", least),
            ("c_total_ff", results["n_c_total"] * 1e15)]


def _output(side, values, results, workdir):
    return bench.output_figures(side, values, workdir) + [("c_total_ff", results["cascode_c_total"] * 1e15)]


def output_p(values, results, workdir):
    return _output("p", values, results, workdir)


def output_n(values, results, workdir):
    return _output("n", values, results, workdir)


def coupling(values, results, workdir):
    figures = []
    for tag in ("p", "n"):
        bench.check_start(results, tag)
        step, predicted = results[f"{tag}_step"], results[f"{tag}_pred"]
        figures.append(("cin_ratio", step / VG_STEP))
        figures.append(("fg_step_error_pct", bench.step_error_pct(predicted, step)))
        figures.append((f"c_total_ff_{tag}", results[f"{tag}_c_total"] * 1e15))
        figures.append((f"cin_over_ct_{tag}", results[f"{tag}_c_VG"] / results[f"{tag}_c_total"]
                        if f"{tag}_c_VG" in results else 0.0))
        # an output that does not touch the FG has no coupling of its own
        for output in ("OUTP", "OUTN"):
            coupled = results.get(f"{tag}_c_{output}", 0.0)
            figures.append(("out_fg_ratio", coupled / results[f"{tag}_c_total"]))
    return figures


def mode(values, results, workdir):
    figures = []
    for side in ("p", "n"):
        for current in values["run"]["currents"]:
            tag = f"{side}{current}"
            for key in (f"{tag}_t0", f"{tag}_fg", f"{tag}_i0", f"{tag}_i1", f"{tag}_i2"):
                if key not in results:
                    raise bench.BenchError(f"mode: {key} missing from the log")
            bench.check_start(results, tag)
            measured = results[f"{tag}_i0"]
            if measured <= 0:
                raise bench.BenchError(f"mode: agent current of {tag} is not positive")
            for step in ("i1", "i2"):
                figures.append(("run_over_measured", results[f"{tag}_{step}"] / measured))
    return figures


def mismatch(values, results, workdir):
    return [("ratio_p", results["ratio_p"]), ("ratio_n", results["ratio_n"])]


BENCHES = {"coupling": coupling, "mismatch": mismatch, "mode": mode, "transfer_p": transfer_p,
           "transfer_n": transfer_n, "output_p": output_p, "output_n": output_n}


# ============================================================================
# hand analysis
# ============================================================================

# cell devices and bench periphery at each .op, by hierarchical instance
OP_INSTANCES = {
    "programmer":    "xdut.xprog",
    "agent_p":       "xdut.xagp",
    "cascode_p":     "xdut.xcasp",
    "agent_n":       "xdut.xagn",
    "cascode_n":     "xdut.xcasn",
    "tunnel":        "xdut.xtun",
    "buffer_pair":   "xb1_0",
    "buffer_mirror": "xbm1",
    "casp_replica":  "xrcp0",
    "casn_replica":  "xrcn0",
}
FG_DEVICES = ("programmer", "agent_p", "agent_n", "tunnel")
OP_PARAMETERS = ("id", "gm", "gds", "gmbs", "cgg", "cgd", "cgdo", "cgso", "cgbo")
OP_OUTPUTS = (0.8, 1.65, 2.5)
OP_POINTS = ("source", "sink") + tuple(f"output_{side}_{index}" for side in "pn" for index in range(len(OP_OUTPUTS)))


def op_values(cell):
    """What the hand bench adds to a bench's values."""
    models = {"buffer_pair": cell["programmer"].model, "buffer_mirror": cell["agent_n"].model,
              "casp_replica": cell.replicas["casp"].model, "casn_replica": cell.replicas["casn"].model}
    return {"instances": OP_INSTANCES, "parameters": OP_PARAMETERS, "outputs": OP_OUTPUTS,
            "devices": {role: models.get(role) or cell[role].model for role in OP_INSTANCES}}


def points_of(results):
    points = {}
    for point in OP_POINTS:
        for role in OP_INSTANCES:
            for parameter in OP_PARAMETERS:
                key = f"{point}_{role}_{parameter}"
                if key not in results:
                    raise hand.HandError(f"operating point: {key} missing from the log")
                if not math.isfinite(results[key]):
                    raise hand.HandError(f"operating point: {key} is {results[key]}")
                points.setdefault(point, {}).setdefault(role, {})[parameter] = results[key]
    return points


def total_capacitance(point, cin):
    return cin + sum(hand.gate_capacitance(point[role]) for role in FG_DEVICES)


def drift_pct(points, agent, cascode, cin, span=OP_OUTPUTS[-1] - OP_OUTPUTS[0]):
    """Current change over the output sweep in % of the current at its middle:
    the agent's own conductance plus its drain coupling to the FG, seen
    through the cascode's attenuation, integrated by Simpson's rule."""
    if len(points) != 3:
        raise hand.HandError("drift: three output points are needed")
    terms = []
    for point in points:
        a, c = point[agent], point[cascode]
        coupling = hand.drain_capacitance(a) / total_capacitance(point, cin)
        conductance = abs(a["gds"]) + abs(a["gm"]) * coupling
        attenuation = abs(c["gds"]) / (abs(c["gm"]) + abs(c["gmbs"]) + abs(c["gds"]) + conductance)
        terms.append(conductance * attenuation)
    middle = abs(points[1][agent]["id"])
    if middle <= 0:
        raise hand.HandError("drift: no agent current at the middle of the sweep")
    return 100.0 * span / 6 * (terms[0] + 4 * terms[1] + terms[2]) / middle


def threshold_sigmas(cell, constants):
    """Threshold spread (V) of the programmer and each agent."""
    return {role: hand.threshold_sigma(constants.mismatch[cell[role].model], constants.factor, cell[role].w, cell[role].l)
            for role in ("programmer", "agent_p", "agent_n")}


def prog_s_sigma(cell, constants, sink):
    """Spread of PROG_S in a sink cell: the V_low replica's two diode stacks
    and the unity buffer's pair and mirror."""
    copies = PERIPHERY["copies"]
    p, n = cell["programmer"], cell["agent_n"]
    a_p, a_n, factor = constants.mismatch[p.model], constants.mismatch[n.model], constants.factor
    replica = [hand.threshold_sigma(a_n, factor, n.w, n.l, copies), hand.threshold_sigma(a_p, factor, p.w, p.l, copies)]
    pair = hand.threshold_sigma(a_p, factor, PERIPHERY["pair_w"], PERIPHERY["pair_l"], copies)
    mirror = hand.threshold_sigma(a_n, factor, PERIPHERY["mirror_w"], PERIPHERY["mirror_l"])
    gain = abs(sink["buffer_mirror"]["gm"]) / (copies * abs(sink["buffer_pair"]["gm"]))
    return math.sqrt(sum(s * s for s in replica) + 2 * pair ** 2 + 2 * (gain * mirror) ** 2)


def analyse(cell, points, constants, temp, vdd=None):
    """Hand figures of the cell at one corner, as a name -> Figure dict."""
    source, sink = points["source"], points["sink"]
    n = {
        "programmer_source": hand.slope_factor(source["programmer"], temp),
        "agent_p":           hand.slope_factor(source["agent_p"], temp),
        "programmer_sink":   hand.slope_factor(sink["programmer"], temp),
        "agent_n":           hand.slope_factor(sink["agent_n"], temp),
        "cascode_p":         hand.slope_factor(points["output_p_1"]["cascode_p"], temp),
        "cascode_n":         hand.slope_factor(points["output_n_1"]["cascode_n"], temp),
    }
    about = {
        "programmer_source": "programmer of a source cell at 10 nA",
        "agent_p":           "pFET agent, programmer at 10 nA",
        "programmer_sink":   "programmer of a sink cell, nFET agent at 10 nA",
        "agent_n":           "nFET agent at 10 nA",
        "cascode_p":         "pFET cascode at 100 nA",
        "cascode_n":         "nFET cascode at 100 nA",
    }
    figures = [hand.Figure(f"n_{name}", value, "", about[name]) for name, value in n.items()]
    thermal = bench.thermal_voltage(temp)
    figures.append(hand.Figure("n_ut_programmer_sink", 1e3 * n["programmer_sink"] * thermal, "mV",
                               "n U_T of the programmer of a sink cell"))

    # couplings
    for tag, point, mode in (("p", source, "source"), ("n", sink, "sink")):
        total = total_capacitance(point, constants.cin)
        figures.append(hand.Figure(f"c_total_ff_{tag}", total * 1e15, "fF", f"C_T of a {mode} cell, Cin and .op gate capacitances"))
        figures.append(hand.Figure(f"cin_ratio_{tag}", constants.cin / total, "", f"Cin/C_T of a {mode} cell"))
    for agent, point in (("agent_p", "output_p_1"), ("agent_n", "output_n_1")):
        at = points[point]
        ratio = hand.drain_capacitance(at[agent]) / total_capacitance(at, constants.cin)
        figures.append(hand.Figure(f"drain_ratio_{agent}", ratio, "", "drain-to-FG capacitance over C_T at 100 nA"))

    # transfer slopes and drift
    figures.append(hand.Figure("slope_p", n["programmer_source"] / n["agent_p"], "", "pFET transfer slope at 10 nA"))
    figures.append(hand.Figure("slope_n", -n["programmer_sink"] / n["agent_n"], "", "nFET transfer slope at 10 nA"))
    for side in "pn":
        run = [points[f"output_{side}_{index}"] for index in range(len(OP_OUTPUTS))]
        figures.append(hand.Figure(f"drift_pct_{side}", drift_pct(run, f"agent_{side}", f"cascode_{side}", constants.cin),
                                   "%", "cascoded agent current over 0.8 V to 2.5 V at 100 nA"))

    # headroom of XP and XN at 100 nA
    vdd = cell.vdd if vdd is None else vdd
    for side, low, high in (("p", OP_OUTPUTS[0], OP_OUTPUTS[-1]), ("n", OP_OUTPUTS[0], OP_OUTPUTS[-1])):
        middle = points[f"output_{side}_1"]
        replica = cell.replicas[f"cas{side}"]
        cascode = cell[f"cascode_{side}"]
        rail = hand.cascode_headroom(middle[f"cas{side}_replica"], middle[f"cascode_{side}"],
                                     replica.copies * replica.w / replica.l, cascode.w / cascode.l, temp)
        across = (vdd - high) / thermal - rail if side == "p" else low / thermal - rail
        figures.append(hand.Figure(f"headroom_rail_ut_{side}", rail, "U_T", f"X{side.upper()} from its rail, EKV"))
        figures.append(hand.Figure(f"headroom_out_ut_{side}", across, "U_T",
                                   f"X{side.upper()} across the cascode at the output's far end"))

    # Pelgrom estimate of row 5
    prog, agent_p, agent_n = cell["programmer"], cell["agent_p"], cell["agent_n"]
    sigma = threshold_sigmas(cell, constants)
    ps = prog_s_sigma(cell, constants, sink)
    ratio_p = math.hypot(sigma["programmer"], sigma["agent_p"])
    ratio_n = math.sqrt(sigma["programmer"] ** 2 + sigma["agent_n"] ** 2 + ps ** 2)
    figures += [
        hand.Figure("sigma_vt_programmer_mv", 1e3 * sigma["programmer"], "mV", f"{prog.w:g}/{prog.l:g} um"),
        hand.Figure("sigma_vt_agent_p_mv", 1e3 * sigma["agent_p"], "mV", f"{agent_p.w:g}/{agent_p.l:g} um"),
        hand.Figure("sigma_vt_agent_n_mv", 1e3 * sigma["agent_n"], "mV", f"{agent_n.w:g}/{agent_n.l:g} um"),
        hand.Figure("sigma_prog_s_mv", 1e3 * ps, "mV", "V_low replica and buffer of a sink cell"),
        hand.Figure("ratio_p_sigma", hand.spread(ratio_p, n["agent_p"], temp), "",
                    "agent over programmer, FG set by the programmer, n of the agent"),
        hand.Figure("ratio_n_sigma", hand.spread(ratio_n, n["programmer_sink"], temp), "",
                    "agent over programmer, FG set by the agent, n of the programmer"),
    ]
    return {figure.name: figure for figure in figures}


# ============================================================================
# sizing search
# ============================================================================

# every device sized, Cin square; the replicas follow the cascodes
SIZED = {
    "programmer": ("w", "l"),
    "agent_p":    ("w", "l"),
    "cascode_p":  ("w", "l"),
    "agent_n":    ("w", "l"),
    "cascode_n":  ("w", "l"),
    "tunnel":     ("w", "l"),
    "cin":        ("w",),
}
FOLLOWERS = {"casp": "cascode_p", "casn": "cascode_n"}
MARGINS = ("cin_ratio", "pelgrom_sigma")

SEARCH_BENCHES = ("transfer_p", "transfer_n", "output_p", "output_n", "coupling")
OP_BENCH = "hand"
MISMATCH_ROWS = {"ratio_p": "pfet_ratio_sigma", "ratio_n": "nfet_ratio_sigma"}
DECK = "search"
MACROS = "macros.j2"
TOLERANCES = {}
AREA_MODEL = True

# The sim-free screen takes n above any that the .op gives (2.0 to 2.3 at
# tt), so a trial that it passes over would fail the full screen too.
N_CEILING = 2.6

# Coarser steps than signoff's benches, to save 3/4 of the points. A 1 mV
# sweep step still moves a current by under 3 % at -40 C; the held-FG and
# charge searches only place the operating points.
STEPS = {"vfg": 0.01, "vq": "1m"}
SWEEP_STEP = "1m"


def search_values(values):
    values = dict(values, steps=STEPS)
    values["sweep"] = dict(values["sweep"], step=SWEEP_STEP)
    return values


def batch_control(text):
    return text


def constants(cell):
    return hand.Constants.read(cell, FG_DEVICES)


def parameters(sizes, cell=None):
    """.param names and values of one trial; Cin is square."""
    pairs = [(netlist.parameter(*name.split("_", 1)), value) for name, value in sizes.items()]
    if "w_cin" in sizes:
        pairs.append((netlist.parameter("l", "cin"), sizes["w_cin"]))
    return [(name, f"{value:g}") for name, value in pairs]


def parasitic_lines(allowance):
    return (f"* parasitic allowance from the extracted layouts\n"
            f"CPOUTP OUTP   fg     {allowance['c_outp_fg']:.4g}\n"
            f"CPOUTN OUTN   fg     {allowance['c_outn_fg']:.4g}\n"
            f"CPFG   fg     VSS    {allowance['c_fg_other']:.4g}\n")


def add_allowance(text, cell, allowance):
    """The cell's netlist as the search simulates it."""
    return text.replace(f".ends {cell.cell}", parasitic_lines(allowance) + f"\n.ends {cell.cell}")


def deck_values(environment, values, trials):
    """The periphery's replicas follow the parameters too."""
    first = values[(0, SEARCH_BENCHES[0])]
    return {
        "replicas": {role: netlist.parametric_replica(replica, FOLLOWERS[role]) if role in FOLLOWERS else replica
                     for role, replica in first["replicas"].items()},
        "replica": {key: f"{{{netlist.parameter(kind, role)}}}" for key, kind, role in
                    (("pw", "w", "programmer"), ("pl", "l", "programmer"), ("nw", "w", "agent_n"), ("nl", "l", "agent_n"))},
        "bench": "search", "params": trials[0]["params"], "trials": trials,
        "vg_step": bench.template_block("coupling", "vg_step", first),
    }


def pelgrom_floor(cell, constants, temp=27.0):
    """Least sigma/mean of each ratio that the Pelgrom estimate can give:
    n at its ceiling and the V_low periphery left out."""
    sigma = threshold_sigmas(cell, constants)
    return {"ratio_p": hand.spread(math.hypot(sigma["programmer"], sigma["agent_p"]), N_CEILING, temp),
            "ratio_n": hand.spread(math.hypot(sigma["programmer"], sigma["agent_n"]), N_CEILING, temp)}


def pelgrom_estimate(cell, results, constants, temp):
    figured = analyse(cell, points_of(results), constants, temp)
    return {side: figured[f"{side}_sigma"].value for side in MISMATCH_ROWS}


# ============================================================================
# Verilog-A current map
# ============================================================================

VERILOGA = {
    "module": "fg_bias_cell_map",
    "model": "fg_bias_cell_va",
    "sides": {
        "p": {"transfer": "transfer_p", "columns": 3, "output": "output_p", "port": "OUTP", "flag": "sink=0"},
        "n": {"transfer": "transfer_n", "columns": 4, "output": "output_n", "port": "OUTN", "flag": "sink=1",
              "sink": True, "by_output": True},
    },
    "drive": "iprog",
    "input_name": "programmer",
    "mode": RUN["currents"],
    "groups": {"map": "map at 1.65 V, programmer or sink agent 1 nA to 100 nA",
               "output": "output 0.8 V to 2.5 V, agent at 100 nA",
               "mode": "mode bench, 1, 10 and 100 nA at 1.65, 2.5 and 0.8 V"},
    "side_names": {"p": "source", "n": "sink"},
    "planted": "tests/cases/veriloga/sink_fed_source.lib",
    "usage": ".lib fg_bias_cell_map.lib CORNER, then N... fg_bias_cell_va iprog=... sink=0|1",
}

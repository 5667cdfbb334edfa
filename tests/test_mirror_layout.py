# ----------------------------------------------------------------------------
# test_mirror_layout.py   Magic layout of the cascoded pFET FG mirror
# ----------------------------------------------------------------------------

import dataclasses
import io

import klayout.db as db
import pytest

from conftest import ROOT, top_labels
from kobfgsizer import blocks, layout, layoutcheck, lef, views
from kobfgsizer import space as spaces
from kobfgsizer.blocks import fg_mirror_p

SPEC = ROOT / "specs" / "fg_mirror_p.yaml"
SEARCH = ROOT / "specs" / "fg_mirror_p.search.yaml"
NETLIST = ROOT / "cells" / "fg_mirror_p.spice"
VIEWS = ROOT / "specs" / "fg_mirror_p.views.yaml"
ABSTRACT = ROOT / "cells" / "fg_mirror_p.lef"
PORTS = {"VDD", "VSS", "VTUN", "CASP", "PROG_DI", "PROG_DO", "RUN", "RUN_B", "VMID", "CG", "IN", "OUT"}
INNER = {"fg_in", "fg_out", "xin", "xout"}
UNITS = ("prog_in", "agent_in", "prog_out", "agent_out")

# Points of the search space: W and L of the unit, the cascode and Cin
# (um; none for the specification's own), and whether the output agent is
# drawn at twice the unit's W, as the planted fault output_w_doubled draws
# it. Every point but the specification's parts the unit rows. small and
# tall_plates move the units right, tall_plates also raises them over the
# cascodes and lifts the column under the lower plate, and large and
# short_plates join the band's CG to a plate out of its via's reach.
POINTS = {
    "present":        (None,                                  False),
    "small":          ((6.0,  6.0,  1.0, 0.5,  8.0,   8.0),  False),
    "large":          ((10.0, 10.0, 6.0, 3.0,  22.0,  22.0), False),
    "tall_plates":    ((6.0,  6.0,  6.0, 0.5,  8.0,   22.0), False),
    "short_plates":   ((10.0, 10.0, 6.0, 3.0,  22.0,  8.0),  False),
    "output_doubled": (None,                                  True),
}


def overlaps(a, b):
    return min(a.x2, b.x2) > max(a.x1, b.x1) and min(a.y2, b.y2) > max(a.y1, b.y1)


def output_doubled(call):
    """generator_call with the output agent at twice its W."""
    def doubled(kit, cell, role, name):
        if name.endswith("agent_out"):
            device = dataclasses.replace(cell[role], w=2 * cell[role].w)
            cell = dataclasses.replace(cell, devices={**cell.devices, role: device})
        return call(kit, cell, role, name)
    return doubled


@pytest.fixture(scope="module", params=list(POINTS))
def mirror(request, tmp_path_factory):
    """The mirror drawn at one point: its name, spec, plan, GDS path and layout."""
    sizes, doubled = POINTS[request.param]
    cell = blocks.load(SPEC)
    if sizes is not None:
        space = spaces.load(SEARCH)
        cell = space.sized(dict(zip(space.names, sizes)))
    work = tmp_path_factory.mktemp(request.param)
    gds = work / "fg_mirror_p.gds"
    with pytest.MonkeyPatch.context() as patch:
        if doubled:
            patch.setattr(layout, "generator_call", output_doubled(layout.generator_call))
        plan = layout.build(cell, blocks.get(cell.block), work / "work", gds)
    found = db.Layout()
    found.read(str(gds))
    return request.param, cell, plan, gds, found


def test_ring_encloses_every_device(mirror):
    _, cell, plan, _, _ = mirror
    hole = plan.bbox.grown(-cell.kit.rules["tap_width"])
    for item, corner in plan.placed.items():
        shape = plan.shapes[item]
        body = (shape.capm or shape.outline).moved(*corner)
        assert hole.x1 <= body.x1 and body.x2 <= hole.x2, item
        assert hole.y1 <= body.y1 and body.y2 <= hole.y2, item


def test_one_ring_and_fg_nets_on_gates_and_plates_only(mirror):
    _, _, _, gds, _ = mirror
    report = io.StringIO()
    assert layoutcheck.run(gds, "fg_mirror_p", ["fg_in", "fg_out"], gates=3, out=report), report.getvalue()


def test_every_port_and_inner_net_is_labelled_on_metal(mirror):
    _, _, _, _, found = mirror
    assert PORTS | INNER <= top_labels(found)


def test_no_output_or_drain_route_under_fg_metal(mirror):
    _, _, plan, _, _ = mirror
    plates = [plan.shapes[item].capm.moved(*plan.placed[item]) for item in ("cin_in", "cin_out")]
    fg = plan.metal("fg_in") + plan.metal("fg_out") + plates
    for net in ("OUT", "IN", "xin", "xout"):
        routes = plan.metal(net)
        assert routes, net
        for route in routes:
            for piece in fg:
                assert not overlaps(route, piece), (net, route, piece)


def test_units_share_one_orientation(mirror):
    _, _, plan, _, found = mirror
    # each device's instance sits at its placed corner
    transforms = {(round(inst.dcplx_trans.disp.x, 3), round(inst.dcplx_trans.disp.y, 3)): inst.dcplx_trans
                  for inst in found.top_cell().each_inst()}
    found_units = [transforms[tuple(round(v, 3) for v in plan.placed[item])] for item in UNITS]
    assert {(trans.angle, trans.is_mirror()) for trans in found_units} == {(0.0, False)}
    drains = {fg_mirror_p.TERMINALS[item][0] for item in UNITS}
    assert drains == {"PROG_DI", "xin", "PROG_DO", "xout"}


def test_fg_stacks_stand_clear_of_the_bottom_plates(mirror):
    _, _, plan, _, _ = mirror
    plates = [plan.shapes[item].outline.moved(*plan.placed[item]) for item in ("cin_in", "cin_out")]
    stacks = [rect for layer, rect, net in plan.drawing.paint if layer == "metal3" and net in ("fg_in", "fg_out")]
    assert len(stacks) == 2
    for stack in stacks:
        for plate in plates:
            assert not overlaps(stack, plate), (stack, plate)


def test_capms_are_drawn_at_the_spec_size(mirror):
    _, cell, plan, _, _ = mirror
    for item in ("cin_in", "cin_out"):
        capm = plan.shapes[item].capm
        assert capm.width == pytest.approx(cell.devices["cin"].w, abs=0.005), item
        assert capm.height == pytest.approx(cell.devices["cin"].l, abs=0.005), item


def test_units_are_drawn_at_their_size(mirror):
    name, cell, plan, _, _ = mirror
    doubled = POINTS[name][1]
    for item in UNITS:
        w = cell.devices["unit"].w * (2 if doubled and item == "agent_out" else 1)
        assert plan.shapes[item].diff.height == pytest.approx(w, abs=0.005), item


@pytest.mark.parametrize("mirror", ["present"], indirect=True)
def test_present_box_under_the_area_limit(mirror):
    _, _, _, _, found = mirror
    bbox = found.top_cell().dbbox()
    assert bbox.width() * bbox.height() <= 590.0


def test_column_out_of_latchup_reach_is_refused(tmp_path):
    # a unit and a cascode 0.5 um longer together than the space's longest
    cell = blocks.load(SPEC)
    devices = dict(cell.devices, unit=dataclasses.replace(cell["unit"], l=10.0),
                   cascode=dataclasses.replace(cell["cascode"], l=3.5))
    cell = dataclasses.replace(cell, devices=devices)
    shapes = layout.probe(cell.kit, cell, tmp_path, fg_mirror_p.LAYOUT)
    with pytest.raises(layout.LayoutError, match="latch-up reach"):
        fg_mirror_p.floorplan(cell, shapes)


# ---------------------------------------------------------------- LEF abstract

@pytest.mark.parametrize("mirror", ["present"], indirect=True)
def test_abstract_of_the_layout_equals_the_committed_view(mirror, tmp_path):
    _, cell, _, gds, found = mirror
    text = views.load(VIEWS, NETLIST)
    size, _ = lef.write(cell.kit, text.cell, text.ports, gds, tmp_path / "cell.lef", tmp_path / "work")
    assert (tmp_path / "cell.lef").read_text() == ABSTRACT.read_text()
    box = found.top_cell().dbbox()
    assert size == pytest.approx((box.width(), box.height()), abs=0.001)


@pytest.mark.parametrize("mirror", ["present"], indirect=True)
def test_committed_abstract_reads_back(mirror, tmp_path):
    _, cell, _, gds, _ = mirror
    text = views.load(VIEWS, NETLIST)
    floating = tuple(fg_mirror_p.FLOATING_GATES)
    assert floating == ("fg_in", "fg_out")
    assert lef.readback(cell.kit, ABSTRACT, gds, text.cell, text.ports, tmp_path, floating) == (25.95, 21.03)


def test_run_pins_are_signal_pins():
    written = ABSTRACT.read_text()
    for name, use in (("RUN", "SIGNAL"), ("RUN_B", "SIGNAL"), ("VMID", "ANALOG"), ("IN", "ANALOG")):
        block = lef.pin_block(written, name)
        assert "DIRECTION INPUT ;" in block and f"USE {use} ;" in block, name


@pytest.mark.parametrize("mirror", ["present"], indirect=True)
def test_run_pin_of_analog_use_fails_the_read_back(mirror, tmp_path):
    _, cell, _, gds, _ = mirror
    text = views.load(VIEWS, NETLIST)
    written = ABSTRACT.read_text()
    block = lef.pin_block(written, "RUN_B")
    analog = tmp_path / "analog_run.lef"
    analog.write_text(written.replace(block, block.replace("USE SIGNAL ;", "USE ANALOG ;")))
    with pytest.raises(lef.LefError, match="pin RUN_B is not USE SIGNAL"):
        lef.readback(cell.kit, analog, gds, text.cell, text.ports, tmp_path, ("fg_in", "fg_out"))


@pytest.mark.parametrize("mirror", ["present"], indirect=True)
def test_met5_hole_over_the_output_fg_fails(mirror, tmp_path):
    _, cell, plan, gds, _ = mirror
    text = views.load(VIEWS, NETLIST)
    written = ABSTRACT.read_text()
    full = "      LAYER met5 ;\n        RECT 0.000 0.000 25.950 21.030 ;\n"
    assert written.count(full) == 1
    # cut met5 open over the output FG's met4 strap
    strap = [rect for layer, rect, net in plan.drawing.paint if layer == "metal4" and net == "fg_out"][0]
    cut = (f"      LAYER met5 ;\n        RECT 0.000 0.000 25.950 {strap.y1:.3f} ;\n"
           f"        RECT 0.000 {strap.y2:.3f} 25.950 21.030 ;\n")
    opened = tmp_path / "met5_hole.lef"
    opened.write_text(written.replace(full, cut))
    with pytest.raises(lef.LefError, match=r"met5: .* over the FG fg_out"):
        lef.readback(cell.kit, opened, gds, text.cell, text.ports, tmp_path, ("fg_in", "fg_out"))

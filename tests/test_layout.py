# ----------------------------------------------------------------------------
# test_layout.py   Magic layout of the bias cell
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from conftest import DEFAULT, top_labels
from kobfgsizer import blocks, layout

PORTS = {"VDD", "VSS", "VG", "VTUN", "PROG_S", "PROG_D", "CASP", "CASN", "OUTP", "OUTN"}


def test_every_port_and_inner_net_is_labelled_on_metal(drawn_layout):
    _, _, gds = drawn_layout
    found = db.Layout()
    found.read(str(gds))
    assert PORTS | {"fg", "xp", "xn"} <= top_labels(found)


def test_no_output_or_drain_route_under_fg_metal(drawn_layout):
    _, plan, _ = drawn_layout
    fg = plan.metal("fg")
    assert fg
    for net in ("OUTP", "OUTN", "xp", "xn"):
        routes = plan.metal(net)
        assert routes, net
        for route in routes:
            for piece in fg:
                overlap = (min(route.x2, piece.x2) - max(route.x1, piece.x1),
                           min(route.y2, piece.y2) - max(route.y1, piece.y1))
                assert not (overlap[0] > 0 and overlap[1] > 0), (net, route, piece)


def test_missing_magic(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    cell = blocks.load(DEFAULT)
    with pytest.raises(layout.LayoutError, match="magic: not found"):
        layout.build(cell, blocks.get(cell.block), tmp_path / "work", tmp_path / "cell.gds")
    assert not (tmp_path / "cell.gds").exists()


# ---------------------------------------------------------------- origin

def test_the_box_starts_at_the_origin(drawn_layout):
    _, plan, gds = drawn_layout
    found = db.Layout()
    found.read(str(gds))
    box = found.top_cell().dbbox()
    assert (box.left, box.bottom) == (0.0, 0.0)
    # the plan moves with the drawing, so its ring is where the GDS has it
    assert 0 < plan.bbox.x1 < 1 and 0 < plan.bbox.y1 < 1


def test_a_drawing_that_does_not_reach_the_origin_fails(monkeypatch, tmp_path):
    cell = blocks.load(DEFAULT)
    corners = iter([(-1.525, -1.525), (0.005, 0.0)])
    monkeypatch.setattr(layout, "drawn_bounds", lambda gds, name: (*next(corners), 20.0, 15.0))
    with pytest.raises(layout.LayoutError, match="box starts at 0.005, 0.000 um"):
        layout.build(cell, blocks.get(cell.block), tmp_path / "work", tmp_path / "cell.gds")
    assert not (tmp_path / "cell.gds").exists()


def test_plan_moves_every_shape_and_device():
    drawing = layout.Drawing()
    drawing.add("metal1", layout.Rect(0, 0, 1, 1), "fg")
    drawing.label("VSS", "metal1", layout.Rect(2, 2, 3, 3))
    drawing.devices.append(("agent", (4.0, 5.0)))
    plan = layout.Plan(drawing, layout.Rect(-1, -2, 6, 7), {"agent": (4.0, 5.0)}, {}, {})
    moved = plan.moved(1.0, 2.0)
    assert moved.bbox == layout.Rect(0, 0, 7, 9)
    assert moved.drawing.paint[0][1] == layout.Rect(1, 2, 2, 3)
    assert moved.drawing.labels == [("VSS", "metal1", layout.Rect(3, 4, 4, 5))]
    assert moved.drawing.devices == [("agent", (5.0, 7.0))] and moved.placed == {"agent": (5.0, 7.0)}
    assert plan.bbox == layout.Rect(-1, -2, 6, 7)

# ----------------------------------------------------------------------------
# test_layout.py   Magic layout of the bias cell
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from conftest import DEFAULT
from kobfgsizer import layout, spec

PORTS = {"VDD", "VSS", "VG", "VTUN", "PROG_S", "PROG_D", "CASP", "CASN", "OUTP", "OUTN"}
METAL = {(67, 5), (68, 5), (69, 5), (70, 5), (71, 5), (68, 16), (69, 16), (70, 16), (71, 16)}


def test_every_port_and_inner_net_is_labelled_on_metal(drawn_layout):
    _, _, gds = drawn_layout
    found = db.Layout()
    found.read(str(gds))
    top = found.top_cell()
    texts = set()
    for index in found.layer_indexes():
        info = found.get_info(index)
        for shape in top.shapes(index).each(db.Shapes.STexts):
            assert (info.layer, info.datatype) in METAL, (shape.text.string, info)
            texts.add(shape.text.string)
    assert PORTS | {"fg", "xp", "xn"} <= texts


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
    cell = spec.load(DEFAULT)
    with pytest.raises(layout.LayoutError, match="magic: not found"):
        layout.build(cell, tmp_path / "work", tmp_path / "cell.gds")
    assert not (tmp_path / "cell.gds").exists()

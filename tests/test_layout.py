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

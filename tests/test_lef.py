# ----------------------------------------------------------------------------
# test_lef.py   LEF abstract written by Magic
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from conftest import ROOT
from kobfgsizer import lef, views

NETLIST = ROOT / "cells" / "fg_bias_cell.spice"
VIEWS = ROOT / "specs" / "fg_bias_cell.views.yaml"
COMMITTED = ROOT / "cells" / "fg_bias_cell.lef"


@pytest.fixture(scope="module")
def drawn(drawn_layout):
    cell, _, gds = drawn_layout
    return cell, views.load(VIEWS, NETLIST), gds


def abstract(ports, size="SIZE 21.270 BY 15.620 ;"):
    pins = "\n".join(f"  PIN {name}\n  END {name}" for name in ports)
    return f"MACRO fg_bias_cell\n  CLASS BLOCK ;\n  {size}\n{pins}\nEND fg_bias_cell\n"


# ---------------------------------------------------------------- built abstract

def test_abstract_of_the_layout_equals_the_committed_view(drawn, tmp_path):
    cell, text, gds = drawn
    size, _ = lef.write(cell.kit, text.cell, text.ports, gds, tmp_path / "cell.lef", tmp_path / "work")
    assert (tmp_path / "cell.lef").read_text() == COMMITTED.read_text()

    # the abstract covers the GDS extent whose area the specification holds
    extent = db.Layout()
    extent.read(str(gds))
    box = extent.top_cell().dbbox()
    assert size == pytest.approx((box.width(), box.height()), abs=0.001)
    assert size[0] * size[1] == pytest.approx(332.24, abs=0.01)


def test_pins_follow_the_netlist_with_class_and_use(drawn, tmp_path):
    cell, text, gds = drawn
    lef.write(cell.kit, text.cell, text.ports, gds, tmp_path / "cell.lef", tmp_path / "work")
    written = (tmp_path / "cell.lef").read_text()
    pins, _ = lef.read_abstract(written, "fg_bias_cell")
    assert pins == views.read_ports(NETLIST, "fg_bias_cell")
    block = written.split("PIN VSS")[1].split("END VSS")[0]
    assert "DIRECTION INOUT" in block and "USE GROUND" in block
    block = written.split("PIN OUTP")[1].split("END OUTP")[0]
    assert "DIRECTION OUTPUT" in block and "USE ANALOG" in block
    # inner nets are obstructions, never pins
    assert all(f"PIN {name}\n" not in written for name in ("fg", "xp", "xn"))


def test_port_without_a_label_fails(drawn, tmp_path):
    cell, text, gds = drawn
    layout_db = db.Layout()
    layout_db.read(str(gds))
    top = layout_db.top_cell()
    removed = 0
    for index in layout_db.layer_indexes():
        for shape in list(top.shapes(index).each()):
            if shape.is_text() and shape.text_string == "CASN":
                top.shapes(index).erase(shape)
                removed += 1
    assert removed
    unlabelled = tmp_path / "unlabelled.gds"
    layout_db.write(str(unlabelled))
    with pytest.raises(lef.LefError, match="port CASN has no label"):
        lef.write(cell.kit, text.cell, text.ports, unlabelled, tmp_path / "cell.lef", tmp_path / "work")
    assert not (tmp_path / "cell.lef").exists()


def test_missing_gds_fails(drawn, tmp_path):
    cell, text, _ = drawn
    with pytest.raises(lef.LefError, match="absent.gds: missing"):
        lef.write(cell.kit, text.cell, text.ports, tmp_path / "absent.gds", tmp_path / "cell.lef", tmp_path)


def test_missing_magic_fails(drawn, tmp_path, monkeypatch):
    cell, text, gds = drawn
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(lef.LefError, match="magic: not found"):
        lef.write(cell.kit, text.cell, text.ports, gds, tmp_path / "cell.lef", tmp_path / "work")


# ---------------------------------------------------------------- written abstract

PORTS = [port for port in views.load(VIEWS, NETLIST).ports]
NAMES = [port.name for port in PORTS]


def test_check_passes_the_ports_in_order():
    assert lef.check(abstract(NAMES), "fg_bias_cell", PORTS) == (21.27, 15.62)


@pytest.mark.parametrize("pins, reason", [
    (NAMES[:-1], "a port is no pin"),
    (NAMES + ["fg"], "an inner net is a pin"),
    (NAMES[:8] + [NAMES[9], NAMES[8]], "two pins swapped"),
])
def test_check_fails_pins_that_differ_from_the_ports(pins, reason):
    with pytest.raises(lef.LefError, match="differ from the ports"):
        lef.check(abstract(pins), "fg_bias_cell", PORTS)


@pytest.mark.parametrize("size, message", [
    ("", "0 SIZE lines"),
    ("SIZE 21.1 BY ;", "0 SIZE lines"),
    ("SIZE 0.000 BY 15.480 ;", "is empty"),
])
def test_check_fails_a_missing_or_garbled_size(size, message):
    with pytest.raises(lef.LefError, match=message):
        lef.check(abstract(NAMES, size), "fg_bias_cell", PORTS)


def test_check_fails_another_macro():
    with pytest.raises(lef.LefError, match="no MACRO fg_bias_cell"):
        lef.check(abstract(NAMES).replace("fg_bias_cell", "nokit_cell"), "fg_bias_cell", PORTS)


def test_command_line_reports_a_bad_views_file(tmp_path, capsys):
    bad = tmp_path / "views.yaml"
    bad.write_text(VIEWS.read_text().replace("  OUTN:", "  OUTX:"))
    code = lef.main([str(tmp_path / "any.gds"), "--netlist", str(NETLIST), "--views", str(bad),
                     "--work", str(tmp_path), "-o", str(tmp_path / "cell.lef")])
    assert code == 1
    assert "OUTN is a port of fg_bias_cell but is not described" in capsys.readouterr().err

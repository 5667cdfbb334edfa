# ----------------------------------------------------------------------------
# test_lef.py   LEF abstract written by Magic
# ----------------------------------------------------------------------------

import re

import klayout.db as db
import pytest

from conftest import CASES, ROOT
from kobfgsizer import layout, lef, views

NETLIST = ROOT / "cells" / "fg_bias_cell.spice"
VIEWS = ROOT / "specs" / "fg_bias_cell.views.yaml"
COMMITTED = ROOT / "cells" / "fg_bias_cell.lef"
MET2_HOLE = CASES / "lef" / "fg_bias_cell_met2_hole.lef"
METALS = ("met1", "met2", "met3", "met4", "met5")


@pytest.fixture(scope="module")
def drawn(drawn_layout):
    cell, _, gds = drawn_layout
    return cell, views.load(VIEWS, NETLIST), gds


def abstract(names, size="SIZE 21.270 BY 15.620 ;", use=None):
    """A bare macro with a pin for each name, each with the direction and
    use of the bias cell's port of that name."""
    kinds = {port.name: port for port in views.load(VIEWS, NETLIST).ports}
    pins = []
    for name in names:
        port = kinds.get(name, kinds["PROG_D"])
        direction = lef.LEF_DIRECTION[lef.PIN_CLASS[port.direction]]
        pins.append(f"  PIN {name}\n    DIRECTION {direction} ;\n    USE {(use or port.use).upper()} ;\n  END {name}")
    pins = "\n".join(pins)
    return f"MACRO fg_bias_cell\n  CLASS BLOCK ;\n  {size}\n{pins}\nEND fg_bias_cell\n"


def obstruction_layers(text):
    """Layers named in the OBS section of a LEF."""
    section = text.split("\n  OBS\n")[1].split("\n  END\n")[0]
    return set(re.findall(r"LAYER (\S+) ;", section))


def changed(tmp_path, change, name="changed.lef"):
    """A copy of the committed abstract with one change made to its text."""
    text = COMMITTED.read_text()
    altered = change(text)
    assert altered != text
    path = tmp_path / name
    path.write_text(altered)
    return path


def read_back(drawn, tmp_path, path):
    cell, text, gds = drawn
    return lef.readback(cell.kit, path, gds, text.cell, text.ports, tmp_path / "readback", ("fg",))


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


def test_every_metal_layer_is_obstructed(drawn, tmp_path):
    cell, text, gds = drawn
    lef.write(cell.kit, text.cell, text.ports, gds, tmp_path / "cell.lef", tmp_path / "work")
    written = (tmp_path / "cell.lef").read_text()
    assert set(METALS) <= obstruction_layers(written)
    assert "  ORIGIN 0.000 0.000 ;\n" in written


def test_obstruction_changes_nothing_but_the_obs_section(drawn, tmp_path, monkeypatch):
    cell, text, gds = drawn
    lef.write(cell.kit, text.cell, text.ports, gds, tmp_path / "obstructed.lef", tmp_path / "work")
    monkeypatch.setattr(lef, "open_area", lambda *args: {})
    lef.write(cell.kit, text.cell, text.ports, gds, tmp_path / "bare.lef", tmp_path / "work")
    obstructed, bare = ((tmp_path / name).read_text() for name in ("obstructed.lef", "bare.lef"))
    assert obstructed.split("\n  OBS\n")[0] == bare.split("\n  OBS\n")[0]
    assert "met5" not in obstruction_layers(bare)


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


@pytest.mark.parametrize("use, message", [
    ("signal", "pin VDD is not USE POWER"),
    ("power", "pin VSS is not USE GROUND"),
])
def test_check_fails_a_pin_of_another_use(use, message):
    with pytest.raises(lef.LefError, match=message):
        lef.check(abstract(NAMES, use=use), "fg_bias_cell", PORTS)


def test_check_fails_a_pin_of_another_direction():
    text = abstract(NAMES).replace("PIN OUTP\n    DIRECTION OUTPUT", "PIN OUTP\n    DIRECTION INPUT")
    with pytest.raises(lef.LefError, match="pin OUTP is not DIRECTION OUTPUT"):
        lef.check(text, "fg_bias_cell", PORTS)


def test_command_line_reports_a_bad_views_file(tmp_path, capsys):
    bad = tmp_path / "views.yaml"
    bad.write_text(VIEWS.read_text().replace("  OUTN:", "  OUTX:"))
    code = lef.main([str(tmp_path / "any.gds"), "--netlist", str(NETLIST), "--views", str(bad),
                     "--work", str(tmp_path), "-o", str(tmp_path / "cell.lef")])
    assert code == 1
    assert "OUTN is a port of fg_bias_cell but is not described" in capsys.readouterr().err


# ---------------------------------------------------------------- read-back

def moved_pin(name, dx):
    """A change that moves every shape of one pin by dx um."""
    def change(text):
        block = re.search(rf"  PIN {name}\n.*?  END {name}\n", text, re.DOTALL)[0]
        def shift(match):
            x1, y1, x2, y2 = (float(value) for value in match.groups())
            return f"RECT {x1 + dx:.3f} {y1:.3f} {x2 + dx:.3f} {y2:.3f} ;"
        return text.replace(block, re.sub(r"RECT (\S+) (\S+) (\S+) (\S+) ;", shift, block))
    return change


def added_pin_shape(right):
    """A change that adds a met1 shape to VSS reaching x = right um."""
    def change(text):
        block = re.search(r"  PIN VSS\n.*?  END VSS\n", text, re.DOTALL)[0]
        grown = block.replace("      LAYER met1 ;\n", f"      LAYER met1 ;\n        RECT 20.000 1.000 {right} 2.000 ;\n", 1)
        return text.replace(block, grown)
    return change


def test_committed_abstract_reads_back(drawn, tmp_path):
    assert read_back(drawn, tmp_path, COMMITTED) == (21.27, 15.62)


def test_met2_hole_over_the_fg_fails(drawn, tmp_path):
    with pytest.raises(lef.LefError, match=r"met2: 3\.250 um2 .* the lowest at \(2\.845, 12\.880\)-\(16\.975, "
                                           r"13\.110\) um, 3\.250 um2 over the FG fg"):
        read_back(drawn, tmp_path, MET2_HOLE)


def test_met2_hole_case_is_the_committed_view_but_for_the_hole():
    planted = MET2_HOLE.read_text().splitlines()
    assert planted[0].startswith("# Deliberate test case: a met2 hole over the FG")
    body = "\n".join(line for line in planted if not line.startswith("#"))
    committed = "\n".join(COMMITTED.read_text().splitlines()[1:])
    head, obstruction = committed.split("\n  OBS\n")
    cut = obstruction.replace(
        "      LAYER met2 ;\n        RECT 2.845 12.880 3.445 13.480 ;\n"
        "      LAYER met2 ;\n        RECT 3.445 12.880 21.270 13.480 ;\n",
        "      LAYER met2 ;\n        RECT 2.845 13.110 3.445 13.480 ;\n"
        "      LAYER met2 ;\n        RECT 3.445 13.110 21.270 13.480 ;\n"
        "        RECT 16.975 12.880 21.270 13.110 ;\n")
    assert cut != obstruction
    assert body == head + "\n  OBS\n" + cut


def test_pin_moved_off_its_label_fails(drawn, tmp_path):
    path = changed(tmp_path, moved_pin("CASP", 1.0))
    with pytest.raises(lef.LefError, match=r"pin CASP does not cover its GDS label at \(18\.500, 12\.995\) um on met1"):
        read_back(drawn, tmp_path, path)


def test_pin_on_the_box_edge_reads_back(drawn, tmp_path):
    assert read_back(drawn, tmp_path, changed(tmp_path, added_pin_shape("21.270"))) == (21.27, 15.62)


def test_pin_just_past_the_box_fails(drawn, tmp_path):
    path = changed(tmp_path, added_pin_shape("21.275"))
    with pytest.raises(lef.LefError, match=r"pin VSS: metal1 \(20\.000, 1\.000\)-\(21\.275, 2\.000\) um lies outside"):
        read_back(drawn, tmp_path, path)


@pytest.mark.parametrize("origin", ["0.005 0.000", "0.000 0.005", "1.525 1.525"])
def test_nonzero_origin_fails(drawn, tmp_path, origin):
    path = changed(tmp_path, lambda text: text.replace("ORIGIN 0.000 0.000 ;", f"ORIGIN {origin} ;"))
    with pytest.raises(lef.LefError, match=f"ORIGIN {origin} is not the box's lower left"):
        read_back(drawn, tmp_path, path)


def test_gds_moved_off_the_origin_fails(drawn, tmp_path):
    cell, text, gds = drawn
    library = db.Layout()
    library.read(str(gds))
    library.top_cell().transform(db.DCplxTrans(0.005, 0))
    moved = tmp_path / "moved.gds"
    library.write(str(moved))
    with pytest.raises(lef.LefError, match=r"moved.gds: box \(0\.005, 0\.000\)-\(21\.275, 15\.620\) um is not"):
        lef.readback(cell.kit, COMMITTED, moved, text.cell, text.ports, tmp_path / "readback", ("fg",))


@pytest.mark.parametrize("change, message", [
    (lambda text: text[:len(text) // 2], "no END fg_bias_cell"),
    (lambda text: text.replace("  OBS\n", "  OBS\n      LAYER met9 ;\n        RECT 1.000 2.000 3.000 4.000 ;\n"),
     r"Magic: LEF read, Line \d+ \(Error\)"),
    (lambda text: text.replace("  OBS\n", "  OBS\n      LAYER met2 ;\n        RECT 1.000 2.000 ;\n"),
     r"Magic: LEF read, Line \d+ \(Error\): Bad port geometry"),
    (lambda text: "", "no MACRO fg_bias_cell"),
])
def test_garbled_abstract_fails(drawn, tmp_path, change, message):
    with pytest.raises(lef.LefError, match=message):
        read_back(drawn, tmp_path, changed(tmp_path, change))


def test_missing_abstract_fails(drawn, tmp_path):
    with pytest.raises(lef.LefError, match="absent.lef: missing"):
        read_back(drawn, tmp_path, tmp_path / "absent.lef")


def test_read_back_without_magic_fails(drawn, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(lef.LefError, match="magic: not found"):
        read_back(drawn, tmp_path, COMMITTED)


def test_fg_without_a_label_fails(drawn, tmp_path):
    cell, text, gds = drawn
    with pytest.raises(lef.LefError, match="FG trace: no label fg_absent"):
        lef.readback(cell.kit, COMMITTED, gds, text.cell, text.ports, tmp_path / "readback", ("fg_absent",))


def test_command_line_reads_back_the_committed_view(drawn, tmp_path, capsys):
    _, _, gds = drawn
    code = lef.main([str(gds), "--netlist", str(NETLIST), "--views", str(VIEWS), "--work", str(tmp_path),
                     "--readback", str(MET2_HOLE)])
    assert code == 1
    assert "met2:" in capsys.readouterr().err
    code = lef.main([str(gds), "--netlist", str(NETLIST), "--views", str(VIEWS), "--work", str(tmp_path),
                     "--readback", str(COMMITTED)])
    assert code == 0
    assert "met1 to met5 covered" in capsys.readouterr().out


# ---------------------------------------------------------------- read-back parts

UNIT = 200
MAG_HEAD = "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n"
MAG_TAIL = "<< properties >>\nstring FIXED_BBOX 0 0 2000 2000\nstring LEFview TRUE\n<< end >>\n"


def mag(paint, labels=""):
    return MAG_HEAD + paint + "<< labels >>\n" + labels + MAG_TAIL


def full_cover(box=(0, 0, 10, 10)):
    return {name: [layout.Rect(*box)] for name in ("obsm1", "obsm2", "obsm3", "obsm4", "obsm5")}


def one_pin(rect, kind="metal1", use="analog"):
    port = views.Port("A", "input", "run", "measure", use)
    placed = lef.Placed(layout.Rect(0, 0, 10, 10), full_cover(), {"A": [(kind, layout.Rect(*rect))]}, {"A": "analog"})
    return placed, [port]


def test_read_placed_takes_paint_pins_and_box():
    text = mag("<< metal1 >>\nrect 200 200 400 400\n<< obsm2 >>\nrect 0 0 2000 2000\n",
               "rlabel metal1 s 200 200 400 400 6 A\nport 1 nsew signal input\n"
               "rlabel locali 200 200 300 300 6 A\nport 1 nsew signal input\n")
    placed = lef.read_placed(text, UNIT)
    assert placed.box == layout.Rect(0, 0, 10, 10)
    assert placed.paint == {"metal1": [layout.Rect(1, 1, 2, 2)], "obsm2": [layout.Rect(0, 0, 10, 10)]}
    assert placed.pins["A"] == [("metal1", layout.Rect(1, 1, 2, 2)), ("locali", layout.Rect(1, 1, 1.5, 1.5))]
    assert placed.uses == {"A": "signal"}


@pytest.mark.parametrize("text, message", [
    (mag("<< metal1 >>\nrect 200 200 400\n"), "line 6 not understood: rect 200 200 400"),
    (mag("<< metal1 >>\nrect 200 200 x 400\n"), "not understood"),
    (mag("use other_cell x1\n"), "not understood: use other_cell x1"),
    (MAG_HEAD + "<< metal1 >>\nrect 0 0 1 1\n<< end >>\n", "holds no FIXED_BBOX"),
])
def test_read_placed_fails_a_garbled_file(text, message):
    with pytest.raises(lef.LefError, match=message):
        lef.read_placed(text, UNIT)


@pytest.mark.parametrize("x, passes", [(2.0, True), (2.005, False), (1.0, True), (0.995, False)])
def test_label_on_the_pin_edge_passes_and_just_past_fails(x, passes):
    placed, ports = one_pin((1, 1, 2, 2))
    faults = lef.judge(placed, (10, 10), ports, {"A": [("met1", x, 1.5)]}, {}, 0.001)
    assert (faults == []) == passes, faults
    if not passes:
        assert faults == [f"pin A does not cover its GDS label at ({x:.3f}, 1.500) um on met1"]


def test_label_on_another_layer_than_its_pin_fails():
    placed, ports = one_pin((1, 1, 2, 2), kind="locali")
    faults = lef.judge(placed, (10, 10), ports, {"A": [("met1", 1.5, 1.5)]}, {}, 0.001)
    assert faults == ["pin A does not cover its GDS label at (1.500, 1.500) um on met1"]


@pytest.mark.parametrize("rect, passes", [
    ((9, 9, 10, 10), True), ((9, 9, 10.005, 10), False), ((0, 0, 1, 1), True), ((-0.005, 0, 1, 1), False),
    ((9, 9, 10, 10.005), False), ((0, -0.005, 1, 1), False),
])
def test_pin_on_the_box_edge_passes_and_just_past_fails(rect, passes):
    placed, ports = one_pin(rect)
    label = {"A": [("met1", rect[0] + 0.5, rect[1] + 0.5)]}
    faults = lef.judge(placed, (10, 10), ports, label, {}, 0.001)
    assert (faults == []) == passes, faults


def test_port_without_a_gds_label_or_a_pin_fails():
    placed, ports = one_pin((1, 1, 2, 2))
    assert lef.judge(placed, (10, 10), ports, {}, {}, 0.001) == ["port A has no label in the GDS"]
    placed.pins = {}
    assert lef.judge(placed, (10, 10), ports, {}, {}, 0.001) == ["pin A has no shape after lef read"]


def test_pin_read_back_with_another_use_fails():
    placed, ports = one_pin((1, 1, 2, 2), use="signal")
    faults = lef.judge(placed, (10, 10), ports, {"A": [("met1", 1.5, 1.5)]}, {}, 0.001)
    assert faults == ["pin A reads back as use analog, not signal"]


@pytest.mark.parametrize("box", [(0.005, 0, 10.005, 10), (0, 0, 10, 9.995)])
def test_box_off_the_origin_or_size_fails(box):
    placed, ports = one_pin((1, 1, 2, 2))
    placed.box = layout.Rect(*box)
    faults = lef.judge(placed, (10, 10), ports, {"A": [("met1", 1.5, 1.5)]}, {}, 0.001)
    assert len(faults) == 1 and faults[0].startswith("Magic placed the macro's box at")


def cover_except(*holes):
    """Rectangles of the 10 um box with the holes cut out."""
    region = db.Region(db.Box(0, 0, 10000, 10000))
    for hole in holes:
        region -= db.Region(db.DBox(hole.x1, hole.y1, hole.x2, hole.y2).to_itype(0.001))
    pieces = region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    return [layout.Rect(*(value / 1000 for value in (box.left, box.bottom, box.right, box.top)))
            for box in (polygon.bbox() for polygon in pieces.each())]


@pytest.mark.parametrize("low, high", [
    (layout.Rect(7, 1, 8, 2), layout.Rect(1, 6, 3, 7)),
    (layout.Rect(1, 1, 3, 2), layout.Rect(7, 6, 8, 7)),
])
def test_holes_name_the_lowest_piece_wherever_it_lies(low, high):
    placed, ports = one_pin((1, 1, 2, 2))
    placed.paint["obsm3"] = cover_except(high, low)
    faults = lef.judge(placed, (10, 10), ports, {"A": [("met1", 1.5, 1.5)]}, {}, 0.001)
    assert faults == [f"met3: {low.width + high.width:.3f} um2 of the box in 2 pieces is neither obstruction "
                      f"nor pin, the lowest at {lef.um_box(low)}"]


@pytest.mark.parametrize("order", [1, -1])
def test_hole_names_every_fg_under_it(order):
    placed, ports = one_pin((1, 1, 2, 2))
    placed.paint["obsm2"] = [layout.Rect(0, 0, 10, 4), layout.Rect(0, 5, 10, 10)]
    footprint = {
        "fg_in":  db.Region(db.Box(0, 4000, 2000, 5000)),
        "fg_out": db.Region(db.Box(8000, 3000, 9000, 6000)),
        "xin":    db.Region(db.Box(0, 0, 1000, 1000)),
    }
    footprint = dict(list(footprint.items())[::order])
    faults = lef.judge(placed, (10, 10), ports, {"A": [("met1", 1.5, 1.5)]}, footprint, 0.001)
    assert len(faults) == 1 and faults[0].startswith("met2: 10.000 um2 of the box in 1 piece")
    assert "2.000 um2 over the FG fg_in" in faults[0] and "1.000 um2 over the FG fg_out" in faults[0]
    assert "xin" not in faults[0]

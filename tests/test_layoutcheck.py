# ----------------------------------------------------------------------------
# test_layoutcheck.py   FG net and guard ring checks
# ----------------------------------------------------------------------------

import io

import klayout.db as db
import pytest

from conftest import CASES, DEFAULT
from kobfgsizer import blocks, kit, layout, layoutcheck

CELL = "fg_bias_cell"
KIT_LAYERS = layoutcheck.read_layer_map(layoutcheck.layer_map_path(kit.get("sky130")))


def gds_layer(name):
    return KIT_LAYERS[layoutcheck.LAYERS[name]]


def check(gds, cell=CELL, fg=("fg",), **options):
    out = io.StringIO()
    passed = layoutcheck.run(gds, cell, list(fg), out=out, **options)
    return passed, out.getvalue()


def last_line(text, check_name):
    lines = [line for line in text.splitlines() if line.startswith(f"{check_name}: ")]
    assert lines, text
    return lines[-1]


# ============================================================================
# real layout and copies of it
# ============================================================================

@pytest.fixture(scope="session")
def real_gds(tmp_path_factory):
    """Drawn afresh, so that a stale build/gds is never what passes."""
    work = tmp_path_factory.mktemp("layoutcheck")
    cell = blocks.load(DEFAULT)
    layout.build(cell, blocks.get(cell.block), work / "work", work / f"{CELL}.gds")
    return work / f"{CELL}.gds"


class Copy:
    """The real layout read into KLayout, to be changed and written to tmp_path."""

    def __init__(self, source):
        self.layout = db.Layout()
        self.layout.read(str(source))
        self.top = self.layout.cell(CELL)

    def shapes(self, name):
        return self.top.shapes(self.layout.layer(*gds_layer(name)))

    def region(self, name):
        return db.Region(self.top.begin_shapes_rec(self.layout.layer(*gds_layer(name)))).merged()

    def add(self, name, x1, y1, x2, y2):
        self.shapes(name).insert(db.DBox(x1, y1, x2, y2))

    def write(self, path):
        self.layout.write(str(path))
        return path


def ring_of(copy):
    ptap = (copy.region("tap") & copy.region("psdm")) - copy.region("nwell")
    rings = [polygon for polygon in ptap.each() if polygon.holes()]
    assert len(rings) == 1
    return rings[0]


def fg_spot(copy, source):
    """Centre of a piece of FG met1 with no other layer under it, in um."""
    geometry = layoutcheck.Geometry(source, CELL, KIT_LAYERS)
    fg_met1 = layoutcheck.trace(geometry, geometry.seed("fg"))["met1"]
    busy = db.Region()
    for name in ("nwell", "diff", "tap", "poly", "licon", "li"):
        busy += copy.region(name)
    free = (fg_met1 - busy.sized(500)).merged()
    box = max((polygon.bbox() for polygon in free.each()), key=lambda b: min(b.width(), b.height()))
    assert min(box.width(), box.height()) >= 600
    return box.center().x * 0.001, box.center().y * 0.001


def test_real_layout_fg_net_passes(real_gds):
    passed, text = check(real_gds, checks=("fg_net",))
    assert passed, text
    assert last_line(text, "fg_net") == ("fg_net: PASS fg: 4 MOS gates, 1 capacitor plate, "
                                         "no diffusion, tap or resistor")
    assert "sky130A.tech (model partial)" in text
    assert "fg antenna met1" in text and "kit 400" in text


@pytest.mark.parametrize("gates, passes", [(3, False), (4, True), (5, False)])
def test_real_layout_gate_count(real_gds, gates, passes):
    passed, text = check(real_gds, checks=("fg_net",), gates=gates)
    assert passed is passes, text
    if not passes:
        assert last_line(text, "fg_net") == f"fg_net: FAIL fg reaches 4 MOS gates, {gates} expected"


def test_fg_split_from_a_second_gate(tmp_path):
    second = [("diff", 4, 12, 8, 14), ("poly", 5.5, 11, 6.5, 15)]
    gds = synthetic(tmp_path / "s.gds", add=second)
    passed, text = check(gds, cell="synthetic", checks=("fg_net",), gates=2)
    assert not passed
    assert last_line(text, "fg_net") == "fg_net: FAIL fg reaches 1 MOS gate, 2 expected"
    passed, text = check(gds, cell="synthetic", checks=("fg_net",), gates=1)
    assert passed, text


def test_real_layout_guard_ring_passes(real_gds):
    passed, text = check(real_gds, checks=("guard_ring",))
    assert passed, text


def test_real_layout_guard_ring_is_closed_and_tied(real_gds):
    _, text = check(real_gds, checks=("guard_ring",))
    assert "guard_ring: p+ tap outside n-well: 1 piece, 1 with a hole" in text
    assert "guard_ring: ring net carries labels: VSS" in text


def test_diffusion_contact_on_fg(real_gds, tmp_path):
    copy = Copy(real_gds)
    x, y = fg_spot(copy, real_gds)
    copy.add("diff", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    copy.add("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    copy.add("li", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    copy.add("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    passed, text = check(copy.write(tmp_path / "cell.gds"), checks=("fg_net",))
    assert not passed
    assert last_line(text, "fg_net").startswith("fg_net: FAIL fg reaches source/drain diffusion")


def test_ring_gap_of_one_grid_step(real_gds, tmp_path):
    copy = Copy(real_gds)
    ring = ring_of(copy)
    x = ring.bbox().center().x // 5 * 5
    gap = db.Region(db.Box(x, ring.bbox().bottom - 1000, x + 5, ring.bbox().bottom + 1000))
    tap = db.Region(copy.shapes("tap")) - gap
    copy.shapes("tap").clear()
    copy.shapes("tap").insert(tap)
    _, text = check(copy.write(tmp_path / "cell.gds"), checks=("guard_ring",))
    assert "1 piece, 0 with a hole" in text
    assert last_line(text, "guard_ring") == "guard_ring: FAIL p+ tap forms no closed ring"


def test_ring_not_tied_to_vss(real_gds, tmp_path):
    copy = Copy(real_gds)
    ring = db.Region(ring_of(copy))
    contacts = copy.shapes("licon")
    for shape in list(contacts.each()):
        if not ring.interacting(db.Region(shape.polygon)).is_empty():
            contacts.erase(shape)
    _, text = check(copy.write(tmp_path / "cell.gds"), checks=("guard_ring",))
    assert "guard_ring: ring net carries labels: none" in text
    assert "ring is not tied to VSS (its net carries no label)" in last_line(text, "guard_ring")


def test_device_outside_ring(real_gds, tmp_path):
    copy = Copy(real_gds)
    box = ring_of(copy).bbox().to_dtype(0.001)
    copy.add("diff", box.left - 1.0, box.bottom + 2.0, box.left - 0.5, box.bottom + 2.5)
    _, text = check(copy.write(tmp_path / "cell.gds"), checks=("guard_ring",))
    where = (f"diff ({box.left - 1.0:.3f}, {box.bottom + 2.0:.3f})-"
             f"({box.left - 0.5:.3f}, {box.bottom + 2.5:.3f}) um outside the ring")
    assert f"guard_ring: {where}" in text
    assert last_line(text, "guard_ring").endswith(f"not inside the ring, first {where}")
    assert "ring encloses 19 of 20 device shapes" in text


def test_missing_fg_label(real_gds, tmp_path):
    copy = Copy(real_gds)
    for index in copy.layout.layer_indexes():
        shapes = copy.top.shapes(index)
        for shape in list(shapes.each(db.Shapes.STexts)):
            if shape.text.string == "fg":
                shapes.erase(shape)
    passed, text = check(copy.write(tmp_path / "cell.gds"))
    assert not passed
    assert last_line(text, "fg_net") == f"fg_net: FAIL no label fg in cell {CELL}"


# ============================================================================
# synthetic cell
# ============================================================================

# One nMOS gate whose FG runs on met1 to a via stack and a met4 strap onto a
# MiM top plate, inside a 20 um p+ ring tied to VSS on met1.
SYNTHETIC = {
    "ring": [("tap", 0, 0, 20, 0.5), ("tap", 0, 19.5, 20, 20), ("tap", 0, 0, 0.5, 20),
             ("tap", 19.5, 0, 20, 20), ("psdm", -0.125, -0.125, 20.125, 0.625),
             ("psdm", -0.125, 19.375, 20.125, 20.125), ("psdm", -0.125, -0.125, 0.625, 20.125),
             ("psdm", 19.375, -0.125, 20.125, 20.125)],
    "ring_contact": [("licon", 9.915, 0.165, 10.085, 0.335), ("li", 0.1, 0.1, 19.9, 0.4),
                     ("mcon", 9.915, 0.165, 10.085, 0.335), ("met1", 0.1, 0.1, 19.9, 0.4)],
    "mos": [("diff", 4, 4, 8, 6), ("poly", 5.5, 3, 6.5, 8)],
    "gate_contact": [("licon", 5.915, 7.415, 6.085, 7.585), ("li", 5.5, 7, 6.5, 8),
                     ("mcon", 5.915, 7.415, 6.085, 7.585)],
    "fg_route": [("met1", 5.5, 7, 15, 8), ("via1", 14.4, 7.4, 14.6, 7.6), ("met2", 14, 7, 15, 8),
                 ("via2", 14.4, 7.4, 14.6, 7.6), ("met3", 14, 7, 15, 8),
                 ("via3", 14.4, 7.4, 14.6, 7.6), ("met4", 14, 7, 15, 15)],
    "mim": [("met3", 10, 10, 16, 16), ("capm", 11, 11, 15, 15)],
    "top_plate_via": [("via3", 14.4, 12.4, 14.6, 12.6)],
}
LABELS = [("fg", "met1", 10, 7.5), ("VSS", "met1", 10, 0.25)]


def synthetic(path, leave_out=(), add=(), labels=LABELS):
    layout_ = db.Layout()
    layout_.dbu = 0.001
    top = layout_.create_cell("synthetic")
    for group, shapes in SYNTHETIC.items():
        if group in leave_out:
            continue
        for name, *box in shapes:
            top.shapes(layout_.layer(*gds_layer(name))).insert(db.DBox(*box))
    for name, *box in add:
        top.shapes(layout_.layer(*gds_layer(name))).insert(db.DBox(*box))
    for text, conductor, x, y in labels:
        number = gds_layer(conductor)[0]
        top.shapes(layout_.layer(number, 5)).insert(db.DText(text, x, y))
    layout_.write(str(path))
    return path


def test_synthetic_cell_passes(tmp_path):
    passed, text = check(synthetic(tmp_path / "s.gds"), cell="synthetic")
    assert passed, text
    assert "fg reaches 1 MOS gate (2.000 um2), 1 MiM top plate, 0 MiM bottom plates" in text
    assert "guard_ring: ring encloses 3 of 3 device shapes (diff 1, gate 1, capm 1)" in text
    assert last_line(text, "guard_ring") == ("guard_ring: PASS one p+ ring, 3 device shapes "
                                             "inside, tied to VSS")


def test_antenna_ratios_by_hand(tmp_path):
    gds = synthetic(tmp_path / "s.gds")
    geometry = layoutcheck.Geometry(gds, "synthetic", KIT_LAYERS)
    rules = layoutcheck.read_antenna_rules(CASES / "antenna.tech")
    found = layoutcheck.fg_trace(geometry, "fg")
    rows = {row.conductor: row for row in layoutcheck.antenna(geometry, found, rules)}

    # gate 1 x 2 um; field poly 3 um2 with 10 um of edge; met1 9.5 x 1 um;
    # met2 and met3 1 x 1 um; met4 1 x 8 um, judged on its surface
    assert found.gate_area == pytest.approx(2.0)
    expected = {
        "poly":       (3.0, 1.5, 10 * 0.2 / 2, 50),
        "li":         (1.0, 0.5, 4 * 0.1 / 2, 75),
        "met1":       (9.5, 4.75, 21 * 0.5 / 2, 5),
        "met2":       (1.0, 0.5, 4 * 0.4 / 2, 400),
        "met3":       (1.0, 0.5, 4 * 1.0 / 2, 400),
        "met4":       (8.0, 4.0, 8.0 / 2, 40),
        "cumulative": (20.5, 10.25, 0.2 + 5.25 + 0.8 + 2.0 + 4.0, 40),
    }
    assert set(rows) == set(expected)
    for conductor, (area, area_ratio, kit_ratio, limit) in expected.items():
        row = rows[conductor]
        assert row.area == pytest.approx(area), conductor
        assert row.area_ratio == pytest.approx(area_ratio), conductor
        assert row.kit_ratio == pytest.approx(kit_ratio), conductor
        assert row.limit == limit, conductor
    assert rows["met4"].kind == "surface" and rows["met1"].kind == "sidewall"
    assert rows["cumulative"].kind == "mixed" and rows["cumulative"].limit_of == "met4"


def test_antenna_verdict_both_ways(tmp_path):
    text = io.StringIO()
    geometry = layoutcheck.Geometry(synthetic(tmp_path / "s.gds"), "synthetic", KIT_LAYERS)
    rules = layoutcheck.read_antenna_rules(CASES / "antenna.tech")
    report = layoutcheck.Report("fg_net", text)
    layoutcheck.fg_net(geometry, ["fg"], rules, report)
    lines = text.getvalue().splitlines()
    met1 = next(line for line in lines if "antenna met1" in line)
    met2 = next(line for line in lines if "antenna met2" in line)
    assert met1.endswith("sidewall ratio   5.250 NOT under kit 5")
    assert met2.endswith("sidewall ratio   0.800 under kit 400")
    assert report.finish("done")


def test_kit_antenna_figures():
    rules = layoutcheck.read_antenna_rules(layoutcheck.magic_tech_path(kit.get("sky130")))
    assert rules.model == "partial"
    assert rules.ratio["met1"] == ("sidewall", 400.0)
    assert rules.ratio["li"] == ("sidewall", 75.0)
    assert rules.ratio["poly"] == ("sidewall", 50.0)
    assert rules.thickness["met1"] == pytest.approx(0.36)


def test_kit_antenna_line_missing():
    with pytest.raises(layoutcheck.CheckError, match="no antenna ratio or height for m4"):
        layoutcheck.read_antenna_rules(CASES / "antenna_no_m4.tech")


def test_kit_layer_numbers():
    assert gds_layer("tap") == (65, 44)
    assert gds_layer("licon") == (66, 44)
    assert gds_layer("via3") == (70, 44)
    assert gds_layer("capm") == (89, 44)
    assert gds_layer("rpm") == (86, 20)


def test_tap_on_fg(tmp_path):
    tap = [("tap", 7, 7.1, 7.6, 7.9), ("licon", 7.215, 7.415, 7.385, 7.585),
           ("li", 7.1, 7.2, 7.5, 7.8), ("mcon", 7.215, 7.415, 7.385, 7.585)]
    passed, text = check(synthetic(tmp_path / "s.gds", add=tap), cell="synthetic")
    assert not passed
    assert last_line(text, "fg_net") == ("fg_net: FAIL fg reaches tap (7.000, 7.100)-"
                                         "(7.600, 7.900) um")


def test_poly_resistor_on_fg(tmp_path):
    marker = [("rpm", 5.3, 6.5, 6.7, 6.9)]
    passed, text = check(synthetic(tmp_path / "s.gds", add=marker), cell="synthetic")
    assert not passed
    assert "fg reaches poly resistor body (rpm.drawing)" in last_line(text, "fg_net")


def test_fg_without_capacitor_plate(tmp_path):
    passed, text = check(synthetic(tmp_path / "s.gds", leave_out={"top_plate_via"}),
                         cell="synthetic")
    assert not passed
    assert last_line(text, "fg_net") == "fg_net: FAIL fg reaches no capacitor plate"


def test_via3_over_capm_leaves_bottom_plate_off_fg(tmp_path):
    geometry = layoutcheck.Geometry(synthetic(tmp_path / "s.gds"), "synthetic", KIT_LAYERS)
    found = layoutcheck.fg_trace(geometry, "fg")
    assert found.top_plates == 1 and found.bottom_plates == 0
    assert geometry.area(found.net["met3"]) == pytest.approx(1.0)


def test_fg_without_gate(tmp_path):
    moved = [("diff", 1, 1, 3, 3)]
    passed, text = check(synthetic(tmp_path / "s.gds", leave_out={"mos"},
                                   add=moved + [("poly", 5.5, 3, 6.5, 8)]), cell="synthetic")
    assert not passed
    assert last_line(text, "fg_net") == "fg_net: FAIL fg reaches no MOS gate"


def test_device_touching_ring_from_inside_passes(tmp_path):
    inside = [("diff", 0.5, 10, 1.0, 11)]
    passed, text = check(synthetic(tmp_path / "s.gds", add=inside), cell="synthetic",
                         checks=("guard_ring",))
    assert passed, text


def test_device_one_grid_step_into_ring(tmp_path):
    past = [("diff", 0.495, 10, 1.0, 11)]
    passed, text = check(synthetic(tmp_path / "s.gds", add=past), cell="synthetic",
                         checks=("guard_ring",))
    assert not passed
    assert last_line(text, "guard_ring") == ("guard_ring: FAIL 1 device shape not inside the "
                                             "ring, first diff (0.495, 10.000)-(1.000, 11.000) "
                                             "um over the ring")


def test_two_rings(tmp_path):
    outer = [("tap", -2, -2, 22, -1.5), ("tap", -2, 21.5, 22, 22), ("tap", -2, -2, -1.5, 22),
             ("tap", 21.5, -2, 22, 22), ("psdm", -2.2, -2.2, 22.2, 22.2)]
    passed, text = check(synthetic(tmp_path / "s.gds", add=outer), cell="synthetic",
                         checks=("guard_ring",))
    assert not passed
    assert last_line(text, "guard_ring") == ("guard_ring: FAIL p+ tap forms 2 closed rings, "
                                             "one expected")


def test_ring_tied_to_another_net(tmp_path):
    labels = [("fg", "met1", 10, 7.5), ("VDD", "met1", 10, 0.25)]
    passed, text = check(synthetic(tmp_path / "s.gds", labels=labels), cell="synthetic",
                         checks=("guard_ring",))
    assert not passed
    assert last_line(text, "guard_ring") == ("guard_ring: FAIL ring is not tied to VSS "
                                             "(its net carries VDD)")


def test_fg_label_beside_its_metal(tmp_path):
    labels = [("fg", "met1", 10, 8.5), ("VSS", "met1", 10, 0.25)]
    passed, text = check(synthetic(tmp_path / "s.gds", labels=labels), cell="synthetic",
                         checks=("fg_net",))
    assert not passed
    assert last_line(text, "fg_net") == ("fg_net: FAIL label fg at (10.000, 8.500) um lies "
                                         "on no met1 shape")


def test_missing_tap_layer(tmp_path):
    passed, text = check(synthetic(tmp_path / "s.gds", leave_out={"ring"}), cell="synthetic")
    assert not passed
    assert last_line(text, "guard_ring") == ("guard_ring: FAIL layer tap.drawing (65/44) is "
                                             "missing from s.gds")


# ============================================================================
# unreadable input
# ============================================================================

def test_missing_gds(tmp_path):
    passed, text = check(tmp_path / "none.gds")
    assert not passed
    assert text.splitlines() == [f"fg_net: FAIL GDS {tmp_path / 'none.gds'} is missing",
                                 f"guard_ring: FAIL GDS {tmp_path / 'none.gds'} is missing"]


def test_garbled_gds(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_text("not a GDS stream\n")
    passed, text = check(gds)
    assert not passed
    assert last_line(text, "fg_net").startswith(f"fg_net: FAIL GDS {gds} can't be read")
    assert last_line(text, "guard_ring").startswith("guard_ring: FAIL GDS")


def test_missing_top_cell(real_gds):
    passed, text = check(real_gds, cell="nocell")
    assert not passed
    assert f"has no cell nocell (top cells: {CELL})" in last_line(text, "fg_net")


def test_unknown_kit(real_gds):
    passed, text = check(real_gds, kit_name="nokit")
    assert not passed
    assert last_line(text, "guard_ring").startswith("guard_ring: FAIL kit: 'nokit'")


def test_crash_fails(real_gds, monkeypatch):
    def broken(*args):
        raise ZeroDivisionError("division by zero")
    monkeypatch.setattr(layoutcheck, "fg_trace", broken)
    passed, text = check(real_gds, checks=("fg_net",))
    assert not passed
    assert last_line(text, "fg_net") == "fg_net: FAIL crashed: ZeroDivisionError: division by zero"


def test_command_line_exit_status(real_gds, tmp_path, capsys):
    assert layoutcheck.main([str(tmp_path / "none.gds"), "--fg", "fg"]) == 1
    assert layoutcheck.main([str(real_gds), "--fg", "fg", "--only", "fg_net"]) == 0
    assert layoutcheck.main([str(real_gds), "--fg", "nofg", "--only", "fg_net"]) == 1
    out = capsys.readouterr().out
    assert "fg_net: FAIL no label nofg in cell fg_bias_cell" in out

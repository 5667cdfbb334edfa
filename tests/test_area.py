# ----------------------------------------------------------------------------
# test_area.py   area model and FG parasitic allowance
# ----------------------------------------------------------------------------

import pytest
import yaml

from conftest import CASES, ROOT
from kobfgsizer import area, blocks, layout, space as spaces

SPACE = ROOT / "specs" / "fg_bias_cell.search.yaml"
CALIBRATION = ROOT / "specs" / "fg_bias_cell.area.yaml"
AREA_CASES = CASES / "area"

# Relative error allowed on the width, height and area of a drawn cell. The
# calibration reproduces every held-out layout to the 5 nm grid (under
# 0.05 %), while a factor of 2 misses by 50 % or more and swapped width and
# height miss the present cell's width by 35 %.
TOLERANCE = 0.005

KNOWN = {
    "width":  {"pfet_row": (9.0, 1.1), "nfet_row": (7.0, 0.9), "capacitor": (6.0, 1.05)},
    "height": {"rows": (5.0, 1.02), "tunnel": (6.5, 0.95), "capacitor": (1.5, 0.97)},
}

# offsets that the spacings of layout.floorplan add to each feature
FLOORPLAN = {
    "width":  {"pfet_row": (9.77, 1.0), "nfet_row": (7.5, 1.0), "capacitor": (7.13, 1.0)},
    "height": {"rows": (5.205, 1.0), "tunnel": (6.985, 1.0), "capacitor": (1.62, 1.0)},
}

# calibration with round coefficients, worked by hand below
BY_HAND = {
    "form": area.FORM,
    "layouts": {"fit": 12, "held_out": 4},
    "width": {
        "pfet_row":  {"offset": 10.0, "slope": 1.0},
        "nfet_row":  {"offset": 7.0,  "slope": 1.0},
        "capacitor": {"offset": 7.0,  "slope": 1.0},
    },
    "height": {
        "rows":      {"offset": 5.0,  "slope": 1.0},
        "tunnel":    {"offset": 7.0,  "slope": 1.0},
        "capacitor": {"offset": 2.0,  "slope": 0.5},
    },
    "error_pct":  {"fit": 0.5, "held_out": 1.0},
    "parasitics": {"c_outp_fg": 1e-18, "c_outn_fg": 3e-18, "c_fg_other": 12e-15},
}


# the first hand sizes of the cell, on which the worked examples rest
HAND_SIZES = {"w_programmer": 6.0, "l_programmer": 6.0, "w_agent_p": 6.0, "l_agent_p": 6.0,
              "w_cascode_p": 3.0, "l_cascode_p": 3.0, "w_agent_n": 5.0, "l_agent_n": 5.0,
              "w_cascode_n": 2.0, "l_cascode_n": 2.0, "w_tunnel": 1.0, "l_tunnel": 0.5, "w_cin": 14.0}


@pytest.fixture(scope="module")
def space():
    return spaces.load(SPACE)


def model_of(terms):
    return area.Model("known", terms["width"], terms["height"], 12, 4, 0.0, 0.0, 0.0, 0.0, 0.0)


def calibration(folder, name, data):
    path = folder / name
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def draw(cell, folder):
    gds = folder / f"{cell.cell}.gds"
    layout.build(cell, blocks.get(cell.block), folder / "work", gds)
    return gds


# ---------------------------------------------------------------- committed model

def test_committed_model_matches_the_drawn_present_cell(space, tmp_path):
    model = area.load(CALIBRATION)
    assert model.held_out_error_pct < 100 * TOLERANCE
    cell = space.cell
    gds = draw(cell, tmp_path)
    width, height = area.drawn_box(gds, cell.cell)
    assert area.drawn_area(gds, cell.cell) == pytest.approx(width * height)
    model_width, model_height = model.size(cell)
    assert model_width == pytest.approx(width, rel=TOLERANCE)
    assert model_height == pytest.approx(height, rel=TOLERANCE)
    assert model.predict(cell) == pytest.approx(width * height, rel=TOLERANCE)


def test_committed_model_matches_a_drawn_tunnel_below_the_nfet_row(space, tmp_path):
    model = area.load(CALIBRATION)
    sizes = dict(space.sizes_of(space.cell), w_agent_n=2.0, w_cascode_n=1.0, w_tunnel=2.0, w_cin=10.0)
    cell = space.sized(sizes)
    width, height = area.drawn_box(draw(cell, tmp_path), cell.cell)
    offset, slope = model.height["tunnel"]
    model_width, model_height = model.size(cell)
    assert model_height == offset + slope * area.features(cell)["height"]["tunnel"]
    assert model_width == pytest.approx(width, rel=TOLERANCE)
    assert model_height == pytest.approx(height, rel=TOLERANCE)


# ---------------------------------------------------------------- model form

def test_model_predicts_by_hand(space, tmp_path):
    model = area.load(calibration(tmp_path, "model.yaml", BY_HAND))
    assert model.predict(space.sized(HAND_SIZES)) == pytest.approx(25.0 * 16.0)

    # cascode_p is the tallest pFET here and the tunnel hangs below the nFET row
    sizes = dict(HAND_SIZES, l_programmer=2.0, l_agent_p=2.0, l_cascode_p=0.5,
                 w_programmer=2.0, w_agent_p=2.0, w_agent_n=2.0, w_cascode_n=1.0, w_tunnel=2.0,
                 w_cin=16.0)
    values = area.features(space.sized(sizes))["height"]
    assert (values["rows"], values["tunnel"], values["capacitor"]) == (5.0, 5.0, 16.0)
    assert model.size(space.sized(sizes)) == pytest.approx((23.0, 12.0))
    assert (model.c_outp_fg, model.c_outn_fg, model.c_fg_other) == (1e-18, 3e-18, 12e-15)


def test_lengths_widen_and_widths_heighten(space):
    present = HAND_SIZES
    base = area.features(space.sized(present))
    longer = area.features(space.sized(dict(present, l_programmer=present["l_programmer"] + 2)))
    wider = area.features(space.sized(dict(present, w_programmer=present["w_programmer"] + 2)))
    assert longer["width"]["pfet_row"] == base["width"]["pfet_row"] + 2
    assert longer["height"] == base["height"]
    assert wider["width"] == base["width"]
    assert wider["height"]["rows"] == base["height"]["rows"] + 2
    assert wider["height"]["tunnel"] == base["height"]["tunnel"] + 2


def test_tallest_pfet_sets_the_rows_and_the_tunnel(space):
    short = dict(space.sizes_of(space.cell), w_programmer=2.0, w_agent_p=2.0, w_cascode_p=3.0)
    base = area.features(space.sized(short))["height"]
    taller = area.features(space.sized(dict(short, w_cascode_p=5.0)))["height"]
    assert taller["rows"] == base["rows"] + 2
    assert taller["tunnel"] == base["tunnel"] + 2
    assert taller["capacitor"] == base["capacitor"]


# ---------------------------------------------------------------- fit

def test_fit_recovers_known_coefficients(space):
    cells = [space.sized(point.sizes) for point in area.sample(space, 40, seed=7)]
    truth = model_of(KNOWN)
    boxes = [truth.size(cell) for cell in cells]
    found = area.fit(cells, [w for w, _ in boxes], [h for _, h in boxes])
    for axis, terms in KNOWN.items():
        for name, (offset, slope) in terms.items():
            assert found[axis][name] == pytest.approx((offset, slope), abs=1e-9), (axis, name)


def test_fit_refuses_fewer_than_twelve_layouts(space):
    cells = [space.sized(point.sizes) for point in area.sample(space, 40, seed=7)][:11]
    boxes = [model_of(KNOWN).size(cell) for cell in cells]
    with pytest.raises(area.AreaError, match="11 layouts given, at least 12 needed"):
        area.fit(cells, [w for w, _ in boxes], [h for _, h in boxes])


def test_sample_is_fixed_on_the_step_and_starts_at_the_present_cell(space):
    points = area.sample(space, 16, seed=3)
    assert points == area.sample(space, 16, seed=3)
    assert points != area.sample(space, 16, seed=4)
    assert points[0].sizes == space.sizes_of(space.cell) and points[0].held_out
    assert [point.index for point in points] == list(range(len(points)))
    assert len(points) == 1 + 6 * area.DIRECTED + 16
    assert sum(point.held_out for point in points) == 1 + 6 + 4
    for point in points:
        for name, value in point.sizes.items():
            low, high = space.bounds[name]
            assert low <= value <= high
            assert (value - low) / space.step == pytest.approx(round((value - low) / space.step))
    with pytest.raises(area.AreaError, match="3 hypercube points"):
        area.sample(space, 3)


def test_directed_points_put_their_term_in_charge(space):
    for point in area.sample(space, 16):
        if point.kind in ("present", "spread"):
            continue
        axis, name = point.kind.split()
        values = area.features(space.sized(point.sizes))[axis]
        sizes = {term: offset + slope * values[term] for term, (offset, slope) in FLOORPLAN[axis].items()}
        assert max(sizes, key=sizes.get) == name, point


# ---------------------------------------------------------------- parasitics

def test_couplings_from_an_extracted_netlist():
    found = area.couplings(AREA_CASES / "extract.spice")
    assert found["OUTN"] == pytest.approx(4.38e-18)
    assert "OUTP" not in found
    share = area.parasitics(found)
    assert share["c_outp_fg"] == 0.0
    assert share["c_outn_fg"] == pytest.approx(4.38e-18)
    assert share["c_fg_other"] == pytest.approx((1.5 + 0.25 + 6.25) * 1e-15)


@pytest.mark.parametrize("case, words", [
    ("unparsed.spice", "unparsed.spice:6: line not understood"),
    ("no_outp.spice",  "no_outp.spice: no net OUTP"),
    ("absent.spice",   "absent.spice: cannot read"),
])
def test_bad_extraction_fails_naming_it(case, words):
    with pytest.raises(area.AreaError, match=words):
        area.couplings(AREA_CASES / case)


@pytest.mark.parametrize("flip", [False, True])
def test_allowance_takes_the_largest_of_each(flip):
    first = {"c_outp_fg": 1e-18, "c_outn_fg": 5e-18, "c_fg_other": 11e-15}
    second = {"c_outp_fg": 2e-18, "c_outn_fg": 3e-18, "c_fg_other": 12e-15}
    measured = [second, first] if flip else [first, second]
    assert area.allowance(measured) == {"c_outp_fg": 2e-18, "c_outn_fg": 5e-18, "c_fg_other": 12e-15}


# ---------------------------------------------------------------- failures

@pytest.mark.parametrize("case, words", [
    ("absent.yaml",     "absent.yaml: missing"),
    ("garbled.yaml",    "garbled.yaml: not valid YAML"),
])
def test_bad_calibration_file_fails_naming_it(case, words):
    with pytest.raises(area.AreaError, match=words):
        area.load(AREA_CASES / case)


@pytest.mark.parametrize("section, key, words", [
    ("parasitics", "c_outp_fg", "parasitics.c_outp_fg missing"),
    ("height",     "tunnel",    "height holds capacitor, rows, expected capacitor, rows, tunnel"),
])
def test_incomplete_calibration_fails_naming_the_gap(tmp_path, section, key, words):
    data = yaml.safe_load(yaml.safe_dump(BY_HAND))
    del data[section][key]
    with pytest.raises(area.AreaError, match=f"incomplete.yaml: {words}"):
        area.load(calibration(tmp_path, "incomplete.yaml", data))


def test_point_that_cannot_be_drawn_is_named_by_its_sizes(space, monkeypatch, tmp_path):
    def refuse(cell, block, workdir, gds):
        raise layout.LayoutError("floorplan: tunnelling device does not fit beside the nFET pair")

    monkeypatch.setattr(layout, "build", refuse)
    point = area.Point(5, "spread", HAND_SIZES, False)
    with pytest.raises(area.AreaError, match=r"point 5 \(w_programmer 6, .*w_cin 14\): floorplan"):
        area.measure((point, space.sized(HAND_SIZES), tmp_path / "point_05"))


def test_missing_magic(space, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(area.AreaError, match="magic: not found on PATH"):
        area.draw_all(space, area.sample(space, 16), tmp_path / "work")
    with pytest.raises(area.AreaError, match="magic: not found on PATH"):
        area.extract(space.cell, tmp_path / "cell.gds", tmp_path / "extract")
    assert not (tmp_path / "work").exists()

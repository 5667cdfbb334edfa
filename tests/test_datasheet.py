# ----------------------------------------------------------------------------
# test_datasheet.py   cell datasheet from a sign-off run
# ----------------------------------------------------------------------------

import json
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import CASES, ROOT
from kobfgsizer import datasheet, montecarlo, views

CASE = CASES / "datasheet"
COMMAND = "signoff run tests/cases/datasheet/demo.toml"
PNG = b"\x89PNG\r\n\x1a\n"
ROW = datasheet.Row


def row(name="row", low=None, high=None, unit="", stretch=False, about=""):
    return ROW(name, "bench.figure", low, high, unit, about, stretch, 0, "worst", True, Path("limits.toml"))


def values(*pairs, netlist="layout"):
    return [datasheet.Value(line, where, value, netlist) for line, (where, value) in enumerate(pairs, 2)]


# ---------------------------------------------------------------- run folder
# The mismatch samples are written here rather than kept in tests/cases,
# because the project's .gitignore drops every *.log and so every command.log.

RATIOS = [(1.0, 2.0), (1.05, 2.1), (0.95, 1.9)]
MIRROR_RATIOS = (1.0, 1.05, 0.95)


def make_run(root):
    shutil.copytree(CASE / "run", root)
    for seed, (ratio_p, ratio_n) in enumerate(RATIOS, 1):
        sample = root / "spec" / "mismatch" / f"typical_sample_{seed}"
        sample.mkdir(parents=True)
        (sample / "header.spice").write_text(f"* typical sample {seed}\n.option seed={seed}\n")
        (sample / "command.log").write_text(f"ratio_p = {ratio_p}\nratio_n = {ratio_n}\n")
    return root


def make_mirror_run(root):
    shutil.copytree(CASE / "mirror_run", root)
    for seed, ratio in enumerate(MIRROR_RATIOS, 1):
        sample = root / "spec" / "mismatch" / f"typical_sample_{seed}"
        sample.mkdir(parents=True)
        (sample / "header.spice").write_text(f"* typical sample {seed}\n.option seed={seed}\n")
        (sample / "command.log").write_text(f"ratio = {ratio}\n")
    return root


def write_gds(path, name):
    """A few kit layers in a cell of the fixture's name, since no GDS is committed."""
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for (layer, purpose), (left, bottom, right, top) in {
        (64, 20): (0, 0, 6000, 4000),       # nwell
        (65, 20): (1000, 1000, 5000, 3000),  # diff
        (66, 20): (2800, 500, 3200, 3500),   # poly
        (68, 20): (500, 500, 5500, 1000),    # met1
    }.items():
        cell.shapes(layout.layer(layer, purpose)).insert(db.Box(left, bottom, right, top))
    layout.write(str(path))
    return path


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return write_gds(tmp_path_factory.mktemp("gds") / "demo_cell.gds", "demo_cell")


@pytest.fixture(scope="module")
def mirror_gds(tmp_path_factory):
    return write_gds(tmp_path_factory.mktemp("gds") / "mirror_cell.gds", "mirror_cell")


@pytest.fixture
def run(tmp_path):
    return make_run(tmp_path / "run")


@pytest.fixture
def mirror(tmp_path):
    return make_mirror_run(tmp_path / "mirror_run")


def generate(tmp_path, run, gds, *extra, case="demo"):
    document = tmp_path / "doc" / f"{case}_cell.rst"
    argv = [str(run), "--config", str(CASE / f"{case}.toml"), "--spec", str(CASE / f"{case}.yaml"),
            "--views", str(CASE / f"{case}.views.yaml"), "--netlist", str(CASE / f"{case}.spice"),
            "--gds", str(gds), "--command", COMMAND, "-o", str(document), *extra]
    return datasheet.main(argv), document


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def row_line(document, name):
    return next(line for line in document.read_text().splitlines() if line.startswith(f"{name}  "))


def fails(tmp_path, run, gds, capsys, *words, case="demo"):
    code, document = generate(tmp_path, run, gds, case=case)
    error = capsys.readouterr().err
    assert code == 1
    assert error.startswith("datasheet: ")
    assert len(error.strip().splitlines()) == 1
    for word in words:
        assert word in error
    assert not document.parent.exists() or list(document.parent.iterdir()) == []
    return error


# ---------------------------------------------------------------- worst value and margin

@pytest.mark.parametrize("limits, value, status", [
    ((0.9, None), 0.8999, "missed"),
    ((0.9, None), 0.9, "met"),
    ((None, 2.0), 2.0001, "missed"),
    ((None, 2.0), 2.0, "met"),
])
def test_value_at_or_past_its_limit(limits, value, status):
    result = datasheet.judge(row(low=limits[0], high=limits[1]), values(("typical", value)))
    assert result.status == status
    assert (result.margin < 0) == (status == "missed")


@pytest.mark.parametrize("limits, pairs, worst", [
    ((None, 2.0), [("typical", 0.7), ("slow_hot", 0.5)], "typical"),
    ((None, 2.0), [("typical", 0.5), ("slow_hot", 0.7)], "slow_hot"),
    ((4.0, None), [("typical", 5.2), ("slow_hot", 6.1)], "typical"),
    ((4.0, None), [("typical", 6.1), ("slow_hot", 5.2)], "slow_hot"),
])
def test_worst_of_two_corners_in_either_order(limits, pairs, worst):
    result = datasheet.judge(row(low=limits[0], high=limits[1]), values(*pairs))
    assert result.worst.where == worst


# A two-sided row's margin is taken against its window (0.2 here), a
# one-sided row's against its limit.
@pytest.mark.parametrize("pairs, worst, margin", [
    ([("typical", 0.92), ("slow_hot", 1.04)], 0.92, 10.0),
    ([("typical", 0.96), ("slow_hot", 1.08)], 1.08, 10.0),
    ([("typical", 1.12), ("slow_hot", 0.95)], 1.12, -10.0),
])
def test_two_sided_row_worst_on_each_edge(pairs, worst, margin):
    result = datasheet.judge(row(low=0.9, high=1.1), values(*pairs))
    assert result.worst.value == worst
    assert result.margin == pytest.approx(margin)


def test_worst_is_nearest_a_limit_as_signoff_picks_it():
    # -1.3 lies 35 % of its limit inside -2, -0.75 lies 50 % inside -0.5, but
    # -0.75 is nearer a limit in the row's unit, and signoff prints it as worst.
    # Against the 1.5 window it is also the lesser margin, 16.7 % against 46.7 %.
    result = datasheet.judge(row(low=-2.0, high=-0.5), values(("typical", -1.3), ("slow_hot", -0.75)))
    assert result.worst.value == -0.75
    assert result.margin == pytest.approx(100 * 0.25 / 1.5)


@pytest.mark.parametrize("limits, value, margin", [
    ((0.5, None), 0.6543, 30.86),
    ((None, 0.08), 0.0699, 12.625),
    ((None, 2.0), 2.04, -2.0),
])
def test_one_sided_margin_is_taken_against_the_limit(limits, value, margin):
    result = datasheet.judge(row(low=limits[0], high=limits[1]), values(("typical", value)))
    assert result.margin == pytest.approx(margin)


def test_equal_values_keep_the_first_corner():
    result = datasheet.judge(row(high=2.0), values(("typical", 0.7), ("slow_hot", 0.7)))
    assert result.worst.where == "typical"


@pytest.mark.parametrize("kind, stretch, netlist, status", [
    ("met", True, "layout", "met (stretch)"),
    ("missed", True, "layout", "missed (stretch)"),
    ("met", False, "schematic", "met on the schematic"),
])
def test_status_words(kind, stretch, netlist, status):
    value = 1.0 if kind == "met" else 3.0
    result = datasheet.judge(row(high=2.0, stretch=stretch), values(("typical", value), netlist=netlist))
    assert result.status == status


def test_row_without_limit_is_measured():
    result = datasheet.judge(row(stretch=True), values(("typical", 5.0), ("slow_hot", -5.0)))
    assert result.status == "measured (stretch)"
    assert result.row.limit == "no limit"
    assert datasheet.row_lines([result])[0][4] == ""


def test_limit_words():
    assert row(low=0.9, high=1.1).limit == "0.9 to 1.1"
    assert row(low=4.0, unit="U_T").limit == "at least 4 U_T"
    assert row(high=600.0, unit="um2").limit == "at most 600 um2"


def test_zero_limit_gives_margin_in_unit():
    result = datasheet.judge(row(low=0.0, unit="V"), values(("typical", 0.25)))
    assert result.margin is None
    assert datasheet.row_lines([result])[0][4] == "0.25 V"


@pytest.mark.parametrize("printed, good", [("0.95", True), ("0.9501", False), ("0.96", False), ("9.5e-01", True)])
def test_agreement_to_printed_digits(printed, good):
    assert datasheet.agrees(0.95004, printed) == good


# ---------------------------------------------------------------- configuration

def test_config_locked_rows_first():
    config = datasheet.read_config(CASE / "demo.toml")
    names = [(entry.name, entry.locked) for entry in config.rows]
    assert names == [("slope", True), ("slope_n", True), ("drift", True), ("drift_bare_n", True),
                     ("drift_bare_p", True), ("ratio_sigma", True), ("area", True),
                     ("headroom", False), ("drift_low", False)]
    assert [corner.name for corner in config.corners] == ["typical", "slow_hot"]
    assert config.benches == ("transfer_p", "transfer_n", "output_p", "output_n", "mismatch")


def test_config_with_missing_include_fails(tmp_path):
    config = tmp_path / "bad.toml"
    config.write_text('include = ["tests/cases/datasheet/absent.limits.toml"]\n')
    with pytest.raises(datasheet.DatasheetError, match="absent.limits.toml cannot be read"):
        datasheet.read_config(config)


# ---------------------------------------------------------------- document

def test_document_and_plots(tmp_path, run, gds, capsys):
    code, document = generate(tmp_path, run, gds)
    assert code == 0
    text = document.read_text()
    stem = document.with_suffix("")

    # files
    assert sorted(path.name for path in document.parent.iterdir()) == [
        "demo_cell.rst", "demo_cell_layout.png", "demo_cell_output.png", "demo_cell_ratios.png",
        "demo_cell_transfer.png"]
    for plot in datasheet.PLOTS:
        image = Path(f"{stem}_{plot}.png")
        assert image.read_bytes()[:8] == PNG
        assert image.stat().st_size < montecarlo.PLOT_BYTES

    # provenance
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()
    assert "generated by the kobfgsizer.datasheet module" in text
    assert "``make datasheet``" in text
    assert f"by ``{COMMAND}``" in text and f"    {COMMAND}" in text
    assert f"Commit      {head}" in text
    assert "SIGNOFF PASS" in text

    # sections and the places of the plots
    order = ["1  Description", "demo_cell_transfer.png", "2  Ports", "3  Devices", "4  Operating conditions",
             "5  Performance", "5.1  Locked specification", "drift_bare_p ", "demo_cell_output.png",
             "ratio_sigma ", "demo_cell_ratios.png", "area ", "5.2  Own rows", "headroom ", "6  Layout",
             "demo_cell_layout.png", "7  Run"]
    places = [text.index(word) for word in order]
    assert places == sorted(places)

    # tables
    assert [line.split()[0] for line in text.splitlines() if line[:4] in ("VSS ", "OUT ", "VDD ")] == \
        ["VSS", "OUT", "VDD"]
    assert row_line(document, "Cin").split() == ["Cin", "cap_mim_m3_1", "12", "x", "12"]
    assert row_line(document, "agent_n").split() == ["agent_n", "nfet_g5v0d10v5", "3.5", "/", "9.25"]
    assert row_line(document, "slope").split()[:8] == ["slope", "0.9", "to", "1.1", "0.95", "typical", "25.0",
                                                       "%"]
    assert row_line(document, "slope_n").split()[:8] == ["slope_n", "-2", "to", "-0.5", "-0.75", "typical",
                                                         "16.7", "%"]
    assert row_line(document, "drift").split()[:7] == ["drift", "at", "most", "2", "%", "0.7", "%"]
    assert "met (stretch)  agent without its cascode" in row_line(document, "drift_bare_n")
    assert row_line(document, "drift_low").split()[7:] == ["slow_hot", "vdd=3.0", "60.0", "%", "met"]
    assert ("The cell is specified over the supply and temperature below. The demo cell keeps its current only "
            "where it was read.\n") in text
    assert "Every one of the 9 rows is met in this run." in text
    assert "datasheet: demo_cell, 9 rows, 9 met, 0 missed, SIGNOFF PASS" in capsys.readouterr().out


@pytest.mark.parametrize("cell", ["fg_bias_cell", "fg_mirror_p"])
def test_committed_datasheet_states_its_conditions(cell):
    # the committed datasheet carries the words that its views file gives now
    text = views.load(ROOT / "specs" / f"{cell}.views.yaml", ROOT / "cells" / f"{cell}.spice")
    lines = (ROOT / "doc" / f"{cell}.rst").read_text().splitlines()
    assert datasheet.conditions_text(text) in lines


def test_plots_are_stable(tmp_path, run, gds):
    first, document = generate(tmp_path / "first", run, gds)
    second, again = generate(tmp_path / "second", run, gds)
    assert first == second == 0
    for plot in datasheet.PLOTS:
        name = f"demo_cell_{plot}.png"
        assert (document.parent / name).read_bytes() == (again.parent / name).read_bytes()


@pytest.mark.parametrize("name, csv_line, table_old, table_new", [
    ("slope", "slope,typical,0.95,,layout", "| 0.95 |  | typical | 0.95 | 1.04 | met |",
     "| 0.8999 |  | typical | 0.8999 | 1.04 | missed |"),
    ("drift", "drift,slow_hot,0.7,%,layout", "| 0.7 | % | slow_hot | 0.5 | 0.7 | met |",
     "| 2.0001 | % | slow_hot | 0.5 | 2.0001 | missed |"),
])
def test_value_just_past_its_limit_is_printed_missed(tmp_path, run, gds, capsys, name, csv_line, table_old,
                                                     table_new):
    past = table_new.split()[1]
    edit(run / "spec" / "values.csv", csv_line, csv_line.replace(csv_line.split(",")[2], past))
    edit(run / "spec" / "table.md", table_old, table_new)
    edit(run / "report.json", '"PASS"', '"FAIL"')
    code, document = generate(tmp_path, run, gds)
    assert code == 0
    line = row_line(document, name)
    assert past in line.split()
    assert " missed " in f"{line} "
    text = document.read_text()
    assert f"1 of the 9 rows is missed in this run: {name}." in text
    assert "The run ended in SIGNOFF FAIL." in text
    assert "1 missed, SIGNOFF FAIL" in capsys.readouterr().out


# ---------------------------------------------------------------- values.csv

def test_missing_row_fails(tmp_path, run, gds, capsys):
    path = run / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("drift_low,")))
    fails(tmp_path, run, gds, capsys, "values.csv: no value of row drift_low")


GARBLED = {
    "columns":      ("drift,slow_hot,0.7,%,layout", "drift,slow_hot,0.7,%", "values.csv line 11: 4 columns, 5"),
    "not a number": ("drift,slow_hot,0.7,", "drift,slow_hot,lots,", "values.csv line 11: value 'lots' of row drift"),
    "nan":          ("drift,slow_hot,0.7,", "drift,slow_hot,nan,", "values.csv line 11: value 'nan'"),
    "empty value":  ("drift,slow_hot,0.7,", "drift,slow_hot,,", "values.csv line 11: value ''"),
    "header":       ("row,where,value,unit,netlist\n", "", "values.csv line 1: header"),
    "unknown row":  ("drift,slow_hot", "drift2,slow_hot", "values.csv line 11: 'drift2' is no row"),
    "unit":         ("drift,slow_hot,0.7,%", "drift,slow_hot,0.7,V", "values.csv line 11: unit 'V' of row drift"),
    "no corner":    ("drift,slow_hot,", "drift,,", "values.csv line 11: row drift has no corner"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_values_fail(tmp_path, run, gds, capsys, case):
    old, new, words = GARBLED[case]
    edit(run / "spec" / "values.csv", old, new)
    fails(tmp_path, run, gds, capsys, words)


def test_missing_values_fail(tmp_path, run, gds, capsys):
    (run / "spec" / "values.csv").unlink()
    fails(tmp_path, run, gds, capsys, "values.csv cannot be read")


# ---------------------------------------------------------------- table.md

TABLE = {
    "status":       ("| 0.7 | % | slow_hot | 0.5 | 0.7 | met |", "| 0.7 | % | slow_hot | 0.5 | 0.7 | missed |",
                     "table.md line 5: row drift is 'missed' there, 'met' from values.csv"),
    "stretch":      ("| 9 | % | typical | 8 | 9 | met (stretch) |", "| 9 | % | typical | 8 | 9 | met |",
                     "table.md line 6: row drift_bare_n is 'met' there, 'met (stretch)'"),
    "worst":        ("| 0.7 | % | slow_hot | 0.5 | 0.7 | met |", "| 0.71 | % | slow_hot | 0.5 | 0.71 | met |",
                     "table.md line 5: row drift has worst value '0.71' there, 0.7 from values.csv"),
    "where":        ("| 0.7 | % | slow_hot | 0.5 |", "| 0.7 | % | typical | 0.5 |",
                     "row drift is worst at 'typical' there, at 'slow_hot'"),
    "no line":      ("| drift | at most 2 | 0.7 | % | slow_hot | 0.5 | 0.7 | met |\n", "",
                     "table.md: no line for row drift ('drift')"),
    "extra line":   ("| drift_low |",
                     "| drift_high | at most 2 | 0.8 | % | slow_hot | 0.8 | 0.8 | met |\n| drift_low |",
                     "table.md line 11: 'drift_high' is no row of the configuration"),
    "header":       ("| Row | Limit |", "| Name | Limit |", "table.md line 1: not the header of signoff's table"),
    "columns":      ("| 0.7 | % | slow_hot | 0.5 | 0.7 | met |", "| 0.7 | % | slow_hot | 0.5 | met |",
                     "table.md line 5: 7 columns, 8 expected"),
    "not a line":   ("| drift | at most 2 |", "drift | at most 2 |", "table.md line 5: not a table line"),
    "no rows":      (None, None, "table.md: no rows"),
}


@pytest.mark.parametrize("case", TABLE)
def test_table_disagreement_or_garble_fails(tmp_path, run, gds, capsys, case):
    old, new, words = TABLE[case]
    path = run / "spec" / "table.md"
    if old is None:
        path.write_text("\n".join(path.read_text().splitlines()[:2]) + "\n")
    else:
        edit(path, old, new)
    fails(tmp_path, run, gds, capsys, words)


def test_duplicate_labels_match_in_order(tmp_path, run, gds, capsys):
    # Both bare-drift rows print 'agent without its cascode'; swapping their
    # lines puts 11 against drift_bare_n.
    path = run / "spec" / "table.md"
    lines = path.read_text().splitlines(True)
    lines[5], lines[6] = lines[6], lines[5]
    path.write_text("".join(lines))
    fails(tmp_path, run, gds, capsys, "row drift_bare_n has worst value '11' there, 9 from values.csv")


def test_missing_table_fails(tmp_path, run, gds, capsys):
    (run / "spec" / "table.md").unlink()
    fails(tmp_path, run, gds, capsys, "table.md cannot be read")


# ---------------------------------------------------------------- report.json

@pytest.mark.parametrize("text, words", [
    (None, "report.json does not exist"),
    ('{"verdict": "PASS", ', "report.json: not valid JSON"),
    (json.dumps({"figures": {"demo_cell.area_um2": 120.5}}), "report.json: no verdict"),
    (json.dumps({"verdict": "PASS", "figures": {}}), "report.json: no figure demo_cell.area_um2"),
])
def test_bad_report_fails(tmp_path, run, gds, capsys, text, words):
    path = run / "report.json"
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    fails(tmp_path, run, gds, capsys, words)


# ---------------------------------------------------------------- plot data

def test_negative_current_fails(tmp_path, run, gds, capsys):
    path = run / "spec" / "transfer_p" / "slow_hot" / "transfer_p.dat"
    edit(path, " 1.60000000e-08", "-1.60000000e-08")
    fails(tmp_path, run, gds, capsys, "slow_hot/transfer_p.dat: column 2 is -1.6e-08 at point 4, not positive")


def test_sweep_short_of_its_window_fails(tmp_path, run, gds, capsys):
    path = run / "spec" / "output_n" / "typical" / "output_n_bare.dat"
    path.write_text("".join(path.read_text().splitlines(True)[:-1]))
    fails(tmp_path, run, gds, capsys,
          "output_n_bare.dat: column 0 runs from 0.8 to 2.1, so it does not span 0.8 to 2.5")


def test_missing_corner_folder_fails(tmp_path, run, gds, capsys):
    shutil.rmtree(run / "spec" / "output_p" / "slow_hot")
    fails(tmp_path, run, gds, capsys, "output_p/slow_hot does not exist")


def test_garbled_data_file_fails(tmp_path, run, gds, capsys):
    edit(run / "spec" / "transfer_n" / "typical" / "transfer_n.dat", "1.60000000e+00", "volts")
    fails(tmp_path, run, gds, capsys, "transfer_n/typical: transfer_n.dat:1: unparsed line")


def test_samples_must_match_the_row(tmp_path, run, gds, capsys):
    edit(run / "spec" / "values.csv", "of 3 samples\",0.05,", "of 3 samples\",0.06,")
    edit(run / "spec" / "table.md", "| 0.05 |  | typical, sigma/mean of 3 samples | 0.05 | 0.05 |",
         "| 0.06 |  | typical, sigma/mean of 3 samples | 0.06 | 0.06 |")
    fails(tmp_path, run, gds, capsys, "row ratio_sigma: sigma/mean 0.05 from the samples")


def test_missing_sample_fails(tmp_path, run, gds, capsys):
    shutil.rmtree(run / "spec" / "mismatch" / "typical_sample_3")
    fails(tmp_path, run, gds, capsys, "holds 2 samples, not the 3 expected")


@pytest.mark.parametrize("count, good", [(1, False), (2, True)])
def test_sigma_row_needs_two_samples(tmp_path, count, good):
    run = make_run(tmp_path / "run")
    for seed in range(count + 1, len(RATIOS) + 1):
        shutil.rmtree(run / "spec" / "mismatch" / f"typical_sample_{seed}")

    # sigma/mean of ratio_p over 1.0 and 1.05, sigma dividing by n-1
    sigma = datasheet.Row("ratio_sigma", "mismatch.ratio_p", None, 0.08, "", "", False, count, "sigma/mean", True,
                          Path("limits.toml"))
    results = [datasheet.judge(sigma, values(("typical", 0.05 / 2 ** 0.5 / 1.025)))]
    if good:
        samples, summaries = datasheet.mismatch_samples(run, "mismatch", ("ratio_p", "ratio_n"), results)
        assert len(samples) == 2 and summaries["ratio_n"].mean == pytest.approx(2.05)
    else:
        with pytest.raises(datasheet.DatasheetError, match="at least 2 samples, and 1 were read"):
            datasheet.mismatch_samples(run, "mismatch", ("ratio_p", "ratio_n"), results)


def test_gds_without_the_cell_fails(tmp_path, run, capsys):
    import klayout.db as db
    layout = db.Layout()
    layout.create_cell("other_cell").shapes(layout.layer(64, 20)).insert(db.Box(0, 0, 1000, 1000))
    other = tmp_path / "other.gds"
    layout.write(str(other))
    fails(tmp_path, run, other, capsys, "other.gds: no cell demo_cell")


# ---------------------------------------------------------------- outputs

def test_plot_over_size_writes_nothing(tmp_path, run, gds, capsys, monkeypatch):
    monkeypatch.setattr(montecarlo, "PLOT_BYTES", 1000)
    code, document = generate(tmp_path, run, gds)
    assert code == 1
    assert "byte limit" in capsys.readouterr().err
    assert list(document.parent.iterdir()) == []


# ---------------------------------------------------------------- mirror block
# The mirror's benches write transfer.dat, output_cascode.dat and
# output_bare.dat, and each mismatch sample prints one ratio.

def test_mirror_document_and_plots(tmp_path, mirror, mirror_gds, capsys):
    code, document = generate(tmp_path, mirror, mirror_gds, case="mirror")
    assert code == 0
    text = document.read_text()
    assert sorted(path.name for path in document.parent.iterdir()) == [
        "mirror_cell.rst", "mirror_cell_layout.png", "mirror_cell_output.png", "mirror_cell_ratios.png",
        "mirror_cell_transfer.png"]
    assert "Output current against input current on log-log axes at typical and slow_hot, from the transfer " \
           "bench." in text
    assert "Output current against OUT on linear axes at typical and slow_hot, from the output bench, " \
           "cascoded solid and bare dashed." in text
    assert "Histogram of ratio over the 3 samples of the mismatch bench, with its mean as a vertical line." in text
    order = ["1  Description", "mirror_cell_transfer.png", "5.1  Locked specification", "output_drift ",
             "mirror_cell_output.png", "cin_ratio ", "ratio_sigma ", "mirror_cell_ratios.png", "area ",
             "6  Layout", "mirror_cell_layout.png", "7  Run"]
    places = [text.index(word) for word in order]
    assert places == sorted(places)
    assert "The cell is specified over the supply and temperature below.\n" in text
    assert row_line(document, "mirror_slope").split()[:5] == ["mirror_slope", "0.9", "to", "1.1", "0.96"]
    assert "datasheet: mirror_cell, 5 rows, 5 met, 0 missed, SIGNOFF PASS" in capsys.readouterr().out


def test_block_without_curves_fails(tmp_path, mirror, mirror_gds, capsys, monkeypatch):
    # The bias cell's mismatch entry would read ratio_p and ratio_n from
    # the mirror's samples; a block of its own must have its own entry.
    monkeypatch.delitem(datasheet.CURVES, "fg_mirror_p")
    fails(tmp_path, mirror, mirror_gds, capsys, "block fg_mirror_p has no curves in the datasheet module",
          case="mirror")


SAMPLES = {
    "no ratio":    ("typical_sample_2", "command.log", "ratio = 1.05\n", "ratio_p = 1.05\n",
                    "typical_sample_2/command.log: no ratio line"),
    "garbled":     ("typical_sample_2", "command.log", "ratio = 1.05\n", "ratio = lots\n",
                    "command.log line 1: garbled ratio line"),
    "twice":       ("typical_sample_2", "command.log", "ratio = 1.05\n", "ratio = 1.05\nratio = 1.05\n",
                    "command.log line 2: ratio is printed twice"),
    "seed gap":    ("typical_sample_3", "header.spice", ".option seed=3\n", ".option seed=4\n",
                    "seeds are not consecutive (2 then 4)"),
}


@pytest.mark.parametrize("case", SAMPLES)
def test_garbled_mirror_sample_fails(tmp_path, mirror, mirror_gds, capsys, case):
    folder, name, old, new, words = SAMPLES[case]
    edit(mirror / "spec" / "mismatch" / folder / name, old, new)
    fails(tmp_path, mirror, mirror_gds, capsys, words, case="mirror")


def test_mirror_samples_of_two_corners_fail(tmp_path, mirror, mirror_gds, capsys):
    folder = mirror / "spec" / "mismatch"
    (folder / "typical_sample_3").rename(folder / "slow_hot_sample_3")
    fails(tmp_path, mirror, mirror_gds, capsys, "mixes the corners slow_hot, typical", case="mirror")

# ----------------------------------------------------------------------------
# test_veriloga.py   Verilog-A current map, fit and comparison
# ----------------------------------------------------------------------------

import concurrent.futures
import math
import os
import re

import pytest

from conftest import CASES, DEFAULT, ROOT
from kobfgsizer import bench, blocks, limits, veriloga
from kobfgsizer.blocks import fg_bias_cell, fg_mirror_p

SOURCE = ROOT / "cells" / "fg_bias_cell.va"
LIB = ROOT / "cells" / "fg_bias_cell_map.lib"
SWAPPED = CASES / "veriloga" / "sink_fed_source.lib"
LIMITS = ROOT / "signoff" / "fg_bias_cell.limits.toml"
LIMIT = veriloga.ERROR_LIMIT_PCT
BIAS = veriloga.block("fg_bias_cell")


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    return veriloga.compile_model(SOURCE, tmp_path_factory.mktemp("osdi") / "fg_bias_cell.osdi")


@pytest.fixture(scope="module")
def transfers(tmp_path_factory):
    """Both transfer benches of the schematic at every locked corner, run
    side by side, each in its own folder."""
    cell = blocks.load(DEFAULT)
    work = tmp_path_factory.mktemp("transfer")
    jobs = [(corner, place, name) for corner, place in limits.corners(LIMITS).items()
            for name in ("transfer_p", "transfer_n")]

    def run(job):
        corner, place, name = job
        folder = work / corner / name
        bench.run_schematic(cell, blocks.get(cell.block), name, folder, *place)
        columns = bench.read_columns(folder / f"{name}.dat", 3 if name == "transfer_p" else 4)
        return (corner, name[-1]), (columns[0], columns[1])

    with concurrent.futures.ThreadPoolExecutor(max_workers=min(4, os.cpu_count() or 1)) as pool:
        return dict(pool.map(run, jobs))


# ============================================================================
# compile
# ============================================================================

def test_missing_openvaf_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(veriloga.VerilogAError, match="openvaf: not found"):
        veriloga.compile_model(SOURCE, tmp_path / "x.osdi")


def test_broken_source_fails(tmp_path):
    broken = tmp_path / "broken.va"
    broken.write_text('`include "disciplines.vams"\nmodule broken(a);\n inout a; electrical a;\n'
                      " analog I(a) <+ ;\nendmodule\n")
    with pytest.raises(veriloga.VerilogAError, match="did not compile"):
        veriloga.compile_model(broken, tmp_path / "broken.osdi")


def test_missing_source_fails(tmp_path):
    with pytest.raises(veriloga.VerilogAError, match="does not exist"):
        veriloga.compile_model(tmp_path / "none.va", tmp_path / "none.osdi")


# ============================================================================
# the compiled model against its own equations
# ============================================================================

def test_compiled_model_follows_its_equations(osdi, tmp_path):
    fits = veriloga.read_lib(BIAS, LIB)
    found = [("map", side, iprog, volts, 1.0)
             for side in ("p", "n") for iprog in (0.3e-9, 1e-9, 7e-9, 60e-9, 300e-9)
             for volts in (0.5, 0.8, 1.2, 1.65, 2.1, 2.5, 3.0, 3.28)]
    for corner, params in fits.items():
        model = veriloga.run_model(BIAS, corner, LIB, osdi, 3.3, found, tmp_path / corner)
        for (_, side, iprog, volts, _), value in zip(found, model):
            expected = veriloga.evaluate(BIAS, params, side, iprog, volts)
            assert value == pytest.approx(expected, rel=1e-6, abs=1e-18), (corner, side, iprog, volts)


def test_output_at_its_rail_carries_nothing(osdi, tmp_path):
    found = [("map", "p", 10e-9, 3.3, 1.0), ("map", "n", 10e-9, 0.0, 1.0)]
    model = veriloga.run_model(BIAS, "typical", LIB, osdi, 3.3, found, tmp_path)
    assert max(abs(value) for value in model) < 1e-15


# ============================================================================
# hand checks against the transistor bench, one point a corner
# ============================================================================

@pytest.mark.parametrize("corner", ["typical", "slow_hot", "fast_cold"])
@pytest.mark.parametrize("side", ["p", "n"])
def test_map_meets_the_transistor_bench_at_10_na(transfers, corner, side):
    prog, agent = transfers[(corner, side)]
    transistor = bench.value_at(prog, agent, 10e-9)
    model = veriloga.evaluate(BIAS, veriloga.read_lib(BIAS, LIB)[corner], side, 10e-9, 1.65)
    assert 100 * abs(model / transistor - 1) <= LIMIT, (model, transistor)


@pytest.mark.parametrize("corner", ["typical", "slow_hot", "fast_cold"])
def test_sink_fed_source_cards_fail(transfers, corner):
    prog, agent = transfers[(corner, "n")]
    points = [(p, a) for p, a in zip(prog, agent) if 1e-9 <= p <= 100e-9]
    params = veriloga.read_lib(BIAS, SWAPPED)[corner]
    worst = max(100 * abs(veriloga.evaluate(BIAS, params, "n", p, 1.65) / a - 1) for p, a in points)
    assert worst > LIMIT


def test_swapped_case_is_the_committed_map_swapped():
    committed, swapped = veriloga.read_lib(BIAS, LIB), veriloga.read_lib(BIAS, SWAPPED)
    assert committed.keys() == swapped.keys()
    for corner, params in committed.items():
        for name, value in params.items():
            expected = params["p_" + name[2:]] if name.startswith("n_") else value
            assert swapped[corner][name] == pytest.approx(expected, rel=1e-8), (corner, name)


# ============================================================================
# fit, worked by hand on made-up bench data
# ============================================================================

def made_up(high=1.01, low=0.98):
    """Bench data with a known map, a flat output and one run-mode shift at
    every level."""
    xs = [-3 + 6 * k / 400 for k in range(401)]
    prog = [10e-9 * math.exp(x) for x in xs]
    transfer = {"p": (prog, [10e-9 * math.exp(0.5 + 1.02 * x + 0.01 * x * x) for x in xs]),
                "n": (prog, [10e-9 * math.exp(-0.9 * x) for x in xs])}
    volts = [0.8 + 0.01 * k for k in range(171)]
    output = {side: (volts, [100e-9] * len(volts)) for side in ("p", "n")}
    mode = {side: [(level, level * high, level * low) for level in (1e-9, 10e-9, 100e-9)] for side in ("p", "n")}
    return veriloga.Corner("made_up", transfer, output, mode)


def test_fit_recovers_the_map_and_the_shift():
    params = veriloga.fit(BIAS, made_up())
    assert params["p_m0"] == pytest.approx(0.5, abs=1e-9)
    assert params["p_m1"] == pytest.approx(1.02, abs=1e-9)
    assert params["p_m2"] == pytest.approx(0.01, abs=1e-9)
    assert params["n_m1"] == pytest.approx(-0.9, abs=1e-9)
    assert params["p_o1"] == pytest.approx(0.0, abs=1e-12)

    # ln(1.01) = 0.0099503, ln(0.98) = -0.0202027, SWING = 0.85
    assert params["p_a0"] == pytest.approx((0.0099503 + 0.0202027) / 1.7, abs=1e-6)
    assert params["p_b0"] == pytest.approx((0.0099503 - 0.0202027) / 1.445, abs=1e-6)
    assert params["p_a1"] == pytest.approx(0.0, abs=1e-9)
    assert params["p_b2"] == pytest.approx(0.0, abs=1e-9)


def test_fit_is_exact_at_the_mode_points():
    params = veriloga.fit(BIAS, made_up())
    for volts, ratio in ((2.5, 1.01), (0.8, 0.98)):
        measured = veriloga.evaluate(BIAS, params, "p", 10e-9, 1.65)
        assert veriloga.evaluate(BIAS, params, "p", 10e-9, volts) / measured == pytest.approx(ratio, rel=1e-9)


def test_fit_fails_on_a_short_sweep():
    corner = made_up()
    prog, agent = corner.transfer["p"]
    corner.transfer["p"] = (prog[:60], agent[:60])
    with pytest.raises(veriloga.VerilogAError, match="points with the programmer"):
        veriloga.fit(BIAS, corner)


def test_fit_fails_on_an_output_sweep_short_of_its_span():
    corner = made_up()
    volts, current = corner.output["n"]
    corner.output["n"] = (volts[:-2], current[:-2])
    with pytest.raises(veriloga.VerilogAError, match="does not span"):
        veriloga.fit(BIAS, corner)


# ============================================================================
# largest error and misses
# ============================================================================

@pytest.mark.parametrize("order", [1, -1])
def test_largest_picks_the_greatest_in_either_order(order):
    found = [("map", "p", 1e-9, 1.65, 1.0), ("map", "p", 2e-9, 1.65, 1.0)][::order]
    model = [1.004, 0.99][::order]
    error = veriloga.largest(found, model)[("map", "p")]
    assert error.pct == pytest.approx(1.0)
    assert error.iprog == 2e-9


def test_largest_fails_on_a_current_that_is_not_positive():
    with pytest.raises(veriloga.VerilogAError, match="not positive"):
        veriloga.largest([("map", "p", 1e-9, 1.65, 0.0)], [1e-9])


@pytest.mark.parametrize("pct, missed", [(LIMIT * 1.0001, True), (LIMIT, False), (LIMIT * 0.9999, False)])
def test_miss_just_past_the_limit(pct, missed):
    errors = {"typical": {("map", "n"): veriloga.Error(pct, 1e-9, 1.65)}}
    assert bool(veriloga.misses(errors)) is missed


def test_not_a_number_is_a_miss():
    errors = {"typical": {("map", "n"): veriloga.Error(math.nan, 1e-9, 1.65)}}
    assert veriloga.misses(errors)


# ============================================================================
# inputs
# ============================================================================

MODE_LINES = [f"RESULT {side}{level}_i{step} {value}" for side in "pn" for level in ("1n", "10n", "100n")
              for step, value in enumerate((1e-9, 1.01e-9, 0.99e-9))]


def test_mode_log_is_read(tmp_path):
    (tmp_path / "mode.log").write_text("\n".join(MODE_LINES) + "\n")
    mode = veriloga.read_mode(BIAS, tmp_path / "mode.log")
    assert mode["n"][2] == (1e-9, 1.01e-9, 0.99e-9)


@pytest.mark.parametrize("lines, message", [
    (MODE_LINES[:-1], "n100n_i2 missing"),
    (MODE_LINES[:-1] + ["RESULT n100n_i2 garbled"], "unparsed line"),
    (MODE_LINES[:-1] + ["RESULT n100n_i2 -1e-9"], "not positive"),
])
def test_bad_mode_log_fails(tmp_path, lines, message):
    (tmp_path / "mode.log").write_text("\n".join(lines) + "\n")
    with pytest.raises(veriloga.VerilogAError, match=message):
        veriloga.read_mode(BIAS, tmp_path / "mode.log")


def test_missing_mode_log_fails(tmp_path):
    with pytest.raises(veriloga.VerilogAError, match="not written"):
        veriloga.read_mode(BIAS, tmp_path / "mode.log")


@pytest.mark.parametrize("text, message", [
    (".lib typical\n.model fg_bias_cell_va fg_bias_cell_map\n+ p_m0=zero\n.endl typical\n", "unparsed value"),
    (".lib typical\n.model fg_bias_cell_va fg_bias_cell_map\n+ p_m0=1\n", "not closed"),
    (".lib typical\n.model other fg_bias_cell_map\n.endl typical\n", "unparsed line"),
    ("* nothing\n", "no section"),
])
def test_bad_lib_fails(tmp_path, text, message):
    (tmp_path / "map.lib").write_text(text)
    with pytest.raises(veriloga.VerilogAError, match=message):
        veriloga.read_lib(BIAS, tmp_path / "map.lib")


def test_missing_lib_fails(tmp_path):
    with pytest.raises(veriloga.VerilogAError, match="does not exist"):
        veriloga.read_lib(BIAS, tmp_path / "map.lib")


def test_lib_without_a_corner_of_the_run_fails(tmp_path, osdi):
    (tmp_path / "map.lib").write_text(LIB.read_text().replace(".lib slow_hot", ".lib nowhere")
                                      .replace(".endl slow_hot", ".endl nowhere"))
    corner = made_up()
    corner.name = "slow_hot"
    with pytest.raises(veriloga.VerilogAError, match="no section slow_hot"):
        veriloga.compare(BIAS, [corner], tmp_path / "map.lib", osdi, tmp_path / "work", {"slow_hot": 3.3})


def test_mode_log_names_the_bench_levels():
    assert veriloga.LEVELS == fg_bias_cell.RUN["currents"] == BIAS.mode


# ============================================================================
# command line
# ============================================================================

@pytest.fixture
def quiet_compare(monkeypatch):
    """compare's command line with every input and the comparison made up."""
    monkeypatch.setattr(veriloga, "read_run", lambda block, run, corners: [])
    monkeypatch.setattr(veriloga.revision, "describe", lambda root: "abc1234")

    def with_error(pct):
        errors = {"typical": {("map", "n"): veriloga.Error(pct, 1e-9, 1.65)}}
        monkeypatch.setattr(veriloga, "compare", lambda *args: errors)
    return with_error


def arguments(tmp_path, run="run", osdi=None):
    if osdi is None:
        osdi = tmp_path / "model.osdi"
        osdi.write_text("")
    return ["compare", str(run), "--cell", "fg_bias_cell", "--limits", str(LIMITS), "--lib", str(LIB),
            "--osdi", str(osdi), "--work", str(tmp_path / "work")]


@pytest.mark.parametrize("pct, expect_miss, status", [
    (0.5, False, 0), (2.0, False, 1), (2.0, True, 0), (0.5, True, 1)])
def test_compare_exit_status(quiet_compare, tmp_path, pct, expect_miss, status):
    quiet_compare(pct)
    assert veriloga.main(arguments(tmp_path) + ["--expect-miss"] * expect_miss) == status


def test_compare_fails_without_bench_data(tmp_path):
    assert veriloga.main(arguments(tmp_path, run=tmp_path / "none") + ["--expect-miss"]) == 1


def test_compare_fails_without_the_compiled_model(quiet_compare, tmp_path, capsys):
    quiet_compare(2.0)
    assert veriloga.main(arguments(tmp_path, osdi=tmp_path / "none.osdi") + ["--expect-miss"]) == 1
    assert "make model compiles it" in capsys.readouterr().err


# ============================================================================
# corners of a limits file
# ============================================================================

@pytest.mark.parametrize("text, message", [
    ('kind = "analog"\n', "names no corner"),
    ('[[corner]]\nname = "typical"\nprocess = "tt"\ntemp = 27\n', "lacks its name, process, temp or vdd"),
    ('[[corner]]\nname = "typical"\nprocess = "tt"\ntemp = "hot"\nvdd = 3.3\n', "lacks"),
    ("[[corner]\n", "not valid TOML"),
])
def test_bad_corners_fail(tmp_path, text, message):
    (tmp_path / "bad.limits.toml").write_text(text)
    with pytest.raises(limits.LimitsError, match=message):
        limits.corners(tmp_path / "bad.limits.toml")


def test_locked_corners():
    assert limits.corners(LIMITS) == {"typical": ("tt", 27.0, 3.3), "slow_hot": ("ss", 125.0, 3.3),
                                      "fast_cold": ("ff", -40.0, 3.3)}


# ============================================================================
# pFET FG mirror
# ============================================================================

MIRROR = veriloga.block("fg_mirror_p")
MIRROR_SOURCE = ROOT / "cells" / "fg_mirror_p.va"
MIRROR_SPEC = ROOT / "specs" / "fg_mirror_p.yaml"
MIRROR_LIMITS = ROOT / "signoff" / "fg_mirror_p.limits.toml"
GAIN_2 = CASES / "veriloga" / "fg_mirror_p_gain_2.lib"


@pytest.fixture(scope="module")
def mirror_osdi(tmp_path_factory):
    return veriloga.compile_model(MIRROR_SOURCE, tmp_path_factory.mktemp("osdi") / "fg_mirror_p.osdi")


@pytest.fixture(scope="module")
def mirror_benches(tmp_path_factory):
    """The mirror's transfer and output benches on the schematic at every
    locked corner, two at a time, read back as the map's bench data."""
    cell = blocks.load(MIRROR_SPEC)
    work = tmp_path_factory.mktemp("mirror")
    corners = limits.corners(MIRROR_LIMITS)
    jobs = [(corner, place, name) for corner, place in corners.items() for name in ("transfer", "output")]

    def run(job):
        corner, place, name = job
        bench.run_schematic(cell, blocks.get(cell.block), name, work / "spec" / name / corner, *place)

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(run, jobs))
    return veriloga.read_run(MIRROR, work, corners)


def test_mirror_map_has_the_cell_ports_in_netlist_order():
    text = MIRROR_SOURCE.read_text()
    module = re.search(r"^module (\w+)\(([^)]*)\);", text, re.M)
    subckt = re.search(r"^\.subckt fg_mirror_p (.*)$", (ROOT / "cells" / "fg_mirror_p.spice").read_text(), re.M)
    assert module.group(1) == MIRROR.module
    assert tuple(port.strip() for port in module.group(2).split(",")) == fg_mirror_p.PORTS == MIRROR.ports
    assert tuple(subckt.group(1).split()) == MIRROR.ports


def test_compiled_mirror_follows_its_equations(mirror_osdi, tmp_path):
    found = [("map", "", drive, volts, 1.0) for drive in (0.3e-9, 1e-9, 7e-9, 60e-9, 300e-9)
             for volts in (0.5, 0.8, 1.2, 1.65, 2.1, 2.5, 3.0, 3.28)]
    found += [("input", "", volts, 1.65, 1.0) for volts in (0.9, 1.2, 1.45, 1.6, 1.7, 1.9, 2.4, 3.0)]
    for corner, params in veriloga.read_lib(MIRROR, GAIN_2).items():
        model = veriloga.run_model(MIRROR, corner, GAIN_2, mirror_osdi, 3.3, found, tmp_path / corner)
        for (group, _, drive, volts, _), value in zip(found, model):
            if group == "input":
                expected = veriloga.input_current(params, "", drive)
            else:
                expected = veriloga.evaluate(MIRROR, params, "", drive, volts)
            assert value == pytest.approx(expected, rel=1e-6, abs=1e-18), (corner, group, drive, volts)


def test_mirror_input_branch_is_continuous_at_its_ends():
    params = veriloga.read_lib(MIRROR, GAIN_2)["typical"]
    for end in ("slo", "shi"):
        vin = 3.3 - params["vsg"] - params[end]
        below, above = (veriloga.input_current(params, "", vin + step) for step in (1e-9, -1e-9))
        assert above / below == pytest.approx(1.0, abs=1e-6), end


def test_mirror_fit_meets_the_schematic_benches(mirror_benches, mirror_osdi, tmp_path):
    lib = tmp_path / "fg_mirror_p_map.lib"
    veriloga.write_lib(MIRROR, lib, {corner.name: veriloga.fit(MIRROR, corner) for corner in mirror_benches},
                       "schematic benches of test_veriloga.py")
    supplies = {corner.name: corner.vdd for corner in mirror_benches}
    errors = veriloga.compare(MIRROR, mirror_benches, lib, mirror_osdi, tmp_path / "work", supplies)
    assert {group for groups in errors.values() for group, _ in groups} == {"map", "input", "output"}
    assert not veriloga.misses(errors), errors


def test_mirror_gain_2_case_fails(mirror_benches, mirror_osdi, tmp_path):
    supplies = {corner.name: corner.vdd for corner in mirror_benches}
    errors = veriloga.compare(MIRROR, mirror_benches, GAIN_2, mirror_osdi, tmp_path / "work", supplies)
    missed = {(corner, group): pct for corner, group, _, pct in veriloga.misses(errors)}
    for corner in mirror_benches:
        for group in ("map", "output"):
            assert missed[(corner.name, group)] > 90, (corner.name, group)


def test_mirror_planted_case_is_gain_2():
    assert ROOT / MIRROR.planted == GAIN_2
    assert veriloga.read_lib(MIRROR, GAIN_2).keys() == limits.corners(MIRROR_LIMITS).keys()


def mirror_made_up(slope=13.0):
    """Mirror bench data with a known input branch and map, and a flat output."""
    xs = [-3 + 6 * k / 400 for k in range(401)]
    current_in = [10e-9 * math.exp(x) for x in xs]
    current_out = [10e-9 * math.exp(-0.02 + 0.99 * x) for x in xs]
    cg = [3.3 - 1.6 - x / slope - 0.001 * x * x for x in xs]
    volts = [0.8 + 0.01 * k for k in range(171)]
    return veriloga.Corner("made_up", {"": (current_in, current_out)}, {"": (volts, [99e-9] * len(volts))}, {},
                           {"": cg}, 3.3)


def test_mirror_fit_recovers_the_map_and_the_input_branch():
    params = veriloga.fit(MIRROR, mirror_made_up())
    assert params["m0"] == pytest.approx(-0.02, abs=1e-9)
    assert params["m1"] == pytest.approx(0.99, abs=1e-9)
    assert params["vsg"] == pytest.approx(1.6, abs=1e-6)
    assert "p_m0" not in params and "a0" not in params
    for x in (-2.0, 0.0, 1.5):
        vin = 3.3 - 1.6 - x / 13.0 - 0.001 * x * x
        assert veriloga.input_current(params, "", vin) == pytest.approx(10e-9 * math.exp(x), rel=1e-6)


@pytest.mark.parametrize("change, message", [
    (lambda corner: corner.inputs.clear(), "no input voltage"),
    (lambda corner: setattr(corner, "vdd", None), "no input voltage or supply"),
    (lambda corner: corner.inputs[""].__setitem__(200, corner.inputs[""][199] + 0.01), "does not fall steadily"),
])
def test_mirror_fit_fails_on_a_bad_input_branch(change, message):
    corner = mirror_made_up()
    change(corner)
    with pytest.raises(veriloga.VerilogAError, match=message):
        veriloga.fit(MIRROR, corner)


def test_mirror_fit_fails_on_a_garbled_transfer_file(tmp_path):
    for name in ("transfer", "output"):
        (tmp_path / name).mkdir()
    (tmp_path / "transfer" / "transfer.dat").write_text("1 2 3 4 5 six\n")
    with pytest.raises(veriloga.VerilogAError, match="unparsed line"):
        veriloga.read_corner(MIRROR, "typical", lambda name: tmp_path / name, 3.3)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_input_group_is_at_the_input_current(order):
    found = [("input", "", 1.6, 1.65, 2e-9), ("input", "", 1.5, 1.65, 50e-9)][::order]
    model = [2.002e-9, 50.5e-9][::order]
    error = veriloga.largest(found, model)[("input", "")]
    assert error.pct == pytest.approx(1.0)
    assert error.iprog == 50e-9


def test_mirror_report_has_no_mode_column():
    errors = {"typical": {("map", ""): veriloga.Error(0.5, 1e-9, 1.65),
                          ("input", ""): veriloga.Error(1.5, 1e-9, 1.65)}}
    text = veriloga.render(MIRROR, errors, {"typical": ("tt", 27.0, 3.3)}, "run", "abc1234")
    assert "- Mode" not in text and "At input (nA)" in text
    assert text.index("map at OUT") < text.index("input current with IN")
    assert text.count("- yes") == 1 and text.count("- no") == 1


@pytest.mark.parametrize("cell, message", [("no_such_block", "no block description"),
                                           ("../fg_bias_cell", "not a block name"),
                                           ("bench", "no block description")])
def test_unknown_block_fails(cell, message):
    with pytest.raises(veriloga.VerilogAError, match=message):
        veriloga.block(cell)


@pytest.mark.parametrize("pct, status", [(0.5, 1), (2.0, 0)])
def test_planted_compares_the_block_case_and_expects_a_miss(quiet_compare, monkeypatch, tmp_path, pct, status):
    quiet_compare(pct)
    libs = []
    compare = veriloga.compare
    monkeypatch.setattr(veriloga, "compare", lambda block, corners, lib, *rest: libs.append(lib) or compare(
        block, corners, lib, *rest))
    osdi = tmp_path / "model.osdi"
    osdi.write_text("")
    argv = ["compare", "run", "--cell", "fg_mirror_p", "--limits", str(MIRROR_LIMITS), "--planted",
            "--osdi", str(osdi), "--work", str(tmp_path / "work")]
    assert veriloga.main(argv) == status
    assert libs == [str(GAIN_2)]


def test_compare_needs_a_cell(tmp_path):
    with pytest.raises(SystemExit):
        veriloga.main([word for word in arguments(tmp_path) if word not in ("--cell", "fg_bias_cell")])

# ----------------------------------------------------------------------------
# test_hand.py   hand analysis against kit files and simulation
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest
import yaml

from conftest import DEFAULT
from kobfgsizer import bench, blocks, hand, handcalc
from kobfgsizer.blocks import fg_bias_cell

CASES = Path(__file__).parent / "cases" / "hand"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"


# ---------------------------------------------------------------- kit files

def test_threshold_mismatch_reads_the_constant():
    assert hand.threshold_mismatch(CASES / "models_fet.spice", CASES / "models_global.spice", NFET) == 8.2e-3


def test_a_second_mismatch_term_stops_the_analysis():
    with pytest.raises(hand.HandError, match="mismatch terms other than"):
        hand.threshold_mismatch(CASES / "models_fet.spice", CASES / "models_global.spice", PFET)


def test_garbled_constant_fails():
    with pytest.raises(hand.HandError, match="is not a number"):
        hand.read_param(CASES / "models_global.spice", f"sw_mm_vth0_{PFET}")


def test_missing_constant_and_missing_file_fail(tmp_path):
    with pytest.raises(hand.HandError, match="0 times"):
        hand.read_param(CASES / "models_global.spice", "sw_mm_vth0_nokit")
    with pytest.raises(hand.HandError, match="cannot be read"):
        hand.read_param(tmp_path / "models_global.spice", f"sw_mm_vth0_{NFET}")


def test_missing_subcircuit_fails():
    with pytest.raises(hand.HandError, match="no subcircuit"):
        hand.threshold_mismatch(CASES / "models_fet.spice", CASES / "models_global.spice", "nokit_fet")


def test_mismatch_factor_of_a_section():
    assert hand.mismatch_factor(CASES / "library.spice") == 1.0
    with pytest.raises(hand.HandError, match="2 times"):
        hand.mismatch_factor(CASES / "library.spice", "ss_mm")
    with pytest.raises(hand.HandError, match="no section"):
        hand.mismatch_factor(CASES / "library.spice", "ff_mm")


def test_mim_capacitance_from_area_and_edge_growth():
    cin = hand.mim_capacitance(CASES / "models_capacitors.spice", CASES / "parameters_cap_nom.spice", MIM, 14, 14)
    assert cin == pytest.approx(2e-15 * 14.15 * 14.15, rel=1e-9)


def test_mim_in_another_form_fails():
    with pytest.raises(hand.HandError, match="has no wc="):
        hand.mim_capacitance(CASES / "models_capacitors.spice", CASES / "parameters_cap_nom.spice",
                             "sky130_fd_pr__cap_mim_m3_2", 14, 14)


def test_the_installed_kit_gives_its_constants():
    constants = hand.Constants.read(blocks.load(DEFAULT), fg_bias_cell.FG_DEVICES)
    assert constants.mismatch == {NFET: 8.2e-3, PFET: 12e-3}
    assert constants.factor == 1.0
    assert constants.cin == pytest.approx(400.4e-15, rel=1e-3)


# ---------------------------------------------------------------- formulas

def test_slope_factor():
    thermal = bench.thermal_voltage(27)
    assert hand.slope_factor({"id": -1e-8, "gm": 1e-8 / (2 * thermal)}, 27) == pytest.approx(2.0)
    with pytest.raises(hand.HandError):
        hand.slope_factor({"id": 1e-8, "gm": 0.0}, 27)


def test_threshold_sigma():
    assert hand.threshold_sigma(12e-3, 1.0, 6, 6) == pytest.approx(2e-3)
    assert hand.threshold_sigma(12e-3, 1.0, 6, 6, copies=16) == pytest.approx(0.5e-3)
    with pytest.raises(hand.HandError):
        hand.threshold_sigma(12e-3, 1.0, 0, 6)


def test_spread_of_a_lognormal_ratio():
    thermal = bench.thermal_voltage(27)
    assert hand.spread(0.1 * 2 * thermal, 2, 27) == pytest.approx(math.sqrt(math.exp(0.01) - 1), rel=1e-9)
    assert hand.spread(0.1 * 2 * thermal, 2, 27) == pytest.approx(0.1002505, rel=1e-6)
    with pytest.raises(hand.HandError):
        hand.spread(-1e-3, 2, 27)


def device(**values):
    out = dict.fromkeys(fg_bias_cell.OP_PARAMETERS, 0.0)
    out.update(values)
    return out


def output_point(agent_gds, agent_gm=0.0, agent_cgd=0.0, agent_cgdo=0.0):
    point = {role: device() for role in fg_bias_cell.OP_INSTANCES}
    point["agent_p"] = device(id=1e-7, gds=agent_gds, gm=agent_gm, cgd=agent_cgd, cgdo=agent_cgdo)
    point["cascode_p"] = device(id=1e-7, gds=1e-9, gm=1e-6)
    return point


def test_drift_by_hand():
    """1e-8 S behind a cascode of gm 1e-6 S and gds 1e-9 S, at 100 nA over 1.7 V."""
    points = [output_point(1e-8)] * 3
    expected = 100 * 1.7 * 1e-8 * 1e-9 / (1e-6 + 1e-9 + 1e-8) / 1e-7
    assert fg_bias_cell.drift_pct(points, "agent_p", "cascode_p", 400e-15) == pytest.approx(expected, rel=1e-9)


def test_drift_weights_the_middle_four_times_either_way_round():
    low, high = output_point(1e-8), output_point(3e-8)
    one = fg_bias_cell.drift_pct([low, high, low], "agent_p", "cascode_p", 400e-15)
    other = fg_bias_cell.drift_pct([high, low, high], "agent_p", "cascode_p", 400e-15)
    assert one > other
    assert fg_bias_cell.drift_pct([low, low, high], "agent_p", "cascode_p", 400e-15) == \
        pytest.approx(fg_bias_cell.drift_pct([high, low, low], "agent_p", "cascode_p", 400e-15))


def test_drift_counts_the_drain_coupling_with_its_overlap():
    """C(xp, fg) of 3 fF intrinsic and 1 fF overlap over C_T of 400 fF (the
    overlap counts in C_T too) adds gm / 100 to gds."""
    plain = fg_bias_cell.drift_pct([output_point(2e-8)] * 3, "agent_p", "cascode_p", 400e-15)
    coupled = fg_bias_cell.drift_pct([output_point(1e-8, agent_gm=1e-6, agent_cgd=-3e-15, agent_cgdo=1e-15)] * 3,
                             "agent_p", "cascode_p", 399e-15)
    assert coupled == pytest.approx(plain, rel=1e-9)


# ---------------------------------------------------------------- slope at a point

def ramp(count=41, slope=0.9):
    reference = [1e-9 * 10 ** (k / 10) for k in range(count)]
    return reference, [value ** slope for value in reference]


def test_slope_at_a_point_either_sweep_direction():
    reference, other = ramp()
    assert hand.slope_at(reference, other, reference, 10e-9) == pytest.approx(0.9)
    assert hand.slope_at(reference[::-1], other[::-1], reference[::-1], 10e-9) == pytest.approx(0.9)
    assert hand.slope_at(reference, other, other, other[20]) == pytest.approx(0.9)


def test_slope_outside_or_at_the_end_of_the_sweep_fails():
    reference, other = ramp()
    with pytest.raises(hand.HandError, match="never crosses"):
        hand.slope_at(reference, other, reference, 1e-3)
    with pytest.raises(hand.HandError, match="within"):
        hand.slope_at(reference, other, reference, 1.5e-9)
    with pytest.raises(hand.HandError, match="unequal"):
        hand.slope_at(reference, other[:-1], reference, 10e-9)


# ---------------------------------------------------------------- comparison

@pytest.mark.parametrize("value, met", [(1.029, True), (1.031, False), (0.971, True), (0.969, False)])
def test_comparison_just_inside_and_past_its_tolerance(value, met):
    assert hand.Comparison("slope_p", value, 1.0, 0.03, "case").met == met


def test_comparison_of_a_missing_figure_fails():
    figure = {"slope_p": hand.Figure("slope_p", 1.0, "", "")}
    with pytest.raises(hand.HandError, match="missing"):
        hand.compare(figure, {}, "slope_p", "case", 0.03)
    with pytest.raises(hand.HandError, match="zero"):
        hand.compare(figure, {"slope_p": 0.0}, "slope_p", "case", 0.03)


def test_operating_point_with_a_missing_or_garbled_figure_fails():
    results = {f"{point}_{role}_{parameter}": 1.0 for point in fg_bias_cell.OP_POINTS for role in fg_bias_cell.OP_INSTANCES
               for parameter in fg_bias_cell.OP_PARAMETERS}
    assert fg_bias_cell.points_of(results)["sink"]["agent_n"]["gm"] == 1.0
    del results["sink_agent_n_gm"]
    with pytest.raises(hand.HandError, match="sink_agent_n_gm missing"):
        fg_bias_cell.points_of(results)
    results["sink_agent_n_gm"] = math.nan
    with pytest.raises(hand.HandError, match="is nan"):
        fg_bias_cell.points_of(results)


# ---------------------------------------------------------------- against simulation

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    cell = blocks.load(DEFAULT)
    work = tmp_path_factory.mktemp("hand")
    figures = fg_bias_cell.analyse(cell, handcalc.operating_points(cell, work / "op"), hand.Constants.read(cell, fg_bias_cell.FG_DEVICES), 27.0)
    return cell, figures, work


@pytest.fixture(scope="module")
def against_benches(typical):
    cell, figures, work = typical
    return {item.name: item for item in handcalc.bench_comparisons(cell, figures, work / "benches")}


@pytest.mark.parametrize("name", [name for name, _ in handcalc.BENCH_COMPARISONS])
def test_hand_figure_against_its_bench(against_benches, name):
    item = against_benches[name]
    assert item.met, f"{name}: hand {item.hand:.4g}, bench {item.simulated:.4g}"


@pytest.mark.parametrize("side", handcalc.MONTE_CARLO_SIZES)
def test_pelgrom_against_monte_carlo(typical, side):
    cell, _, work = typical
    raw = yaml.safe_load(Path(DEFAULT).read_text())
    item = handcalc.sigma_comparison(cell, raw, side, work / f"agent_n_{side:g}", handcalc.MONTE_CARLO_SAMPLES)
    assert item.met, f"{item.name}: Pelgrom {item.hand:.4g}, Monte Carlo {item.simulated:.4g}"


# ---------------------------------------------------------------- headroom

def test_inversion_coefficient_round_trip():
    for coefficient in (0.01, 1.0, 30.0):
        ratio = 2 / (1 + math.sqrt(1 + 4 * coefficient))
        assert hand.inversion(ratio) == pytest.approx(coefficient, rel=1e-9)
    for ratio in (0.0, 1.0):
        with pytest.raises(hand.HandError, match="outside 0 to 1"):
            hand.inversion(ratio)


def test_headroom_in_weak_inversion_is_the_log_of_the_current_ratio():
    """Replica and cascode deep in weak inversion, twenty times apart: ln 20."""
    thermal = bench.thermal_voltage(27)
    n = 1.5
    replica = device(id=2e-9, gm=2e-9 / (n * thermal) * (1 - 1e-7))
    cascode = device(id=1e-10, gm=1e-10 / (n * thermal))
    assert hand.cascode_headroom(replica, cascode, 1.0, 1.0, 27) == pytest.approx(math.log(20), rel=1e-3)


def test_headroom_grows_with_the_replica_inversion():
    thermal = bench.thermal_voltage(27)
    weak = device(id=2e-6, gm=2e-6 / (1.5 * thermal) * 0.99)
    strong = device(id=2e-6, gm=2e-6 / (1.5 * thermal) * 0.2)
    cascode = device(id=1e-7, gm=1e-7 / (1.5 * thermal))
    assert hand.cascode_headroom(strong, cascode, 1.0, 1.0, 27) > hand.cascode_headroom(weak, cascode, 1.0, 1.0, 27)


def test_cases_cover_each_corner_over_temperature_and_supply(tmp_path):
    cell = blocks.load(DEFAULT)
    cases = handcalc.read_cases(cell, Path(DEFAULT).parents[1] / "signoff" / "fg_bias_cell.limits.toml")
    typical = [case for case in cases if case.corner == "typical"]
    assert {(case.temp, case.vdd) for case in typical} == {(t, v) for t in (-40, 27, 125) for v in (3.0, 3.3, 3.6)}
    assert {case.process for case in cases} == {"tt", "ss", "ff"}
    (tmp_path / "garbled.toml").write_text("[[corner]]\nname = 'x'\n")
    with pytest.raises(hand.HandError, match="lacks"):
        handcalc.read_cases(cell, tmp_path / "garbled.toml")
    with pytest.raises(hand.HandError, match="cannot be read"):
        handcalc.read_cases(cell, tmp_path / "missing.toml")


def test_headroom_rows_mark_a_case_just_under_the_limit():
    case = handcalc.Case("typical", "tt", 27.0, 3.3)
    rows = handcalc.headroom_rows([(case, dict.fromkeys(handcalc.HEADROOM, 4.0)),
                               (case, {**dict.fromkeys(handcalc.HEADROOM, 9.0), "headroom_rail_ut_n": 3.99})])
    assert [row[-1] for row in rows] == ["met", "missed"]


def test_hand_headroom_at_every_case(tmp_path):
    cell = blocks.load(DEFAULT)
    cases = handcalc.read_cases(cell, Path(DEFAULT).parents[1] / "signoff" / "fg_bias_cell.limits.toml")
    results = handcalc.headroom_cases(cell, cases, tmp_path)
    short = [(case.name, figures) for case, figures in results if min(figures.values()) < handcalc.HEADROOM_MIN]
    assert len(results) == len(cases) and not short


# ---------------------------------------------------------------- command line

def test_command_line_fails_on_a_bad_specification(tmp_path, capsys):
    code = handcalc.main([str(CASES.parent / "nokit.yaml"), "--work", str(tmp_path)])
    assert code == 1
    assert "hand: kit: 'nokit'" in capsys.readouterr().err


def test_command_line_refuses_another_block(tmp_path, capsys):
    code = handcalc.main([str(DEFAULT.parent / "fg_mirror_p.yaml"), "--work", str(tmp_path)])
    assert code == 1
    assert "covers the fg_bias_cell only" in capsys.readouterr().err


def test_command_line_fails_on_a_missed_comparison_and_still_writes(tmp_path, monkeypatch, capsys):
    figure = hand.Figure("slope_p", 1.031, "", "case")
    missed = hand.Comparison("slope_p", 1.031, 1.0, 0.03, "case")
    monkeypatch.setattr(handcalc, "comparisons", lambda *args, **kwargs: ({"slope_p": figure}, [missed]))
    document = tmp_path / "hand.rst"
    code = handcalc.main([str(DEFAULT), "--work", str(tmp_path), "--compare", "-o", str(document)])
    assert code == 1
    assert "slope_p: hand 1.031, simulated 1, 3.1 % (tolerance 3 %), missed" in capsys.readouterr().out
    assert "missed" in document.read_text()

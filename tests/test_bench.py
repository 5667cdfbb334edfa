# ----------------------------------------------------------------------------
# test_bench.py   figures that the benches compute
# ----------------------------------------------------------------------------

import pytest

from conftest import CASES, DEFAULT
from kobfgsizer import bench, blocks, netlist
from kobfgsizer.blocks import fg_bias_cell
from kobfgsizer import __main__ as command_line


def power_law(exponent, low=0.5e-9, high=200e-9, points=400):
    reference = [low * (high / low) ** (k / (points - 1)) for k in range(points)]
    return reference, [r ** exponent * 10e-9 ** (1 - exponent) for r in reference]


# ---------------------------------------------------------------- local slopes

def test_slopes_of_a_power_law():
    reference, other = power_law(1.0)
    slopes = bench.local_slopes(reference, other, 1e-9, 100e-9)
    assert min(slopes) == pytest.approx(1.0) and max(slopes) == pytest.approx(1.0)


def test_slopes_worst_in_both_orders():
    reference = [1e-9 * 1.04 ** k for k in range(130)]
    bent = [r * (1.0 if k < 60 else 1.04 ** (0.2 * (k - 60))) for k, r in enumerate(reference)]
    forward = bench.local_slopes(reference, bent, 1e-9, 100e-9)
    backward = bench.local_slopes(reference[::-1], bent[::-1], 1e-9, 100e-9)
    assert max(forward) == pytest.approx(1.2) and min(forward) == pytest.approx(1.0)
    assert max(backward) == pytest.approx(1.2) and min(backward) == pytest.approx(1.0)


def test_slopes_step_just_inside_and_past_5_percent():
    inside = [1e-9 * 1.049 ** k for k in range(100)]
    bench.local_slopes(inside, inside, 1e-9, 100e-9)
    past = [1e-9 * 1.052 ** k for k in range(100)]
    with pytest.raises(bench.BenchError, match="sweep step"):
        bench.local_slopes(past, past, 1e-9, 100e-9)


def test_slopes_sweep_must_span_the_range():
    reference, other = power_law(1.0, low=1e-9, high=99e-9)
    with pytest.raises(bench.BenchError, match="sweep covers"):
        bench.local_slopes(reference, other, 1e-9, 100e-9)


def test_slopes_negative_power_law():
    reference, other = power_law(-1.0)
    assert max(bench.local_slopes(reference, other, 1e-9, 100e-9)) == pytest.approx(-1.0)


# ---------------------------------------------------------------- gain and drift

def test_value_at_interpolates_in_log_log():
    reference, other = power_law(1.0)
    assert bench.value_at(reference, [2 * o for o in other], 10e-9) == pytest.approx(20e-9, rel=1e-6)
    with pytest.raises(bench.BenchError, match="never crosses"):
        bench.value_at(reference, other, 1e-6)


def test_drift_by_hand():
    assert bench.drift_pct([99e-9, 100e-9, 101e-9], 100e-9) == pytest.approx(2.0)
    assert bench.drift_pct([101e-9, 100e-9, 99e-9], 100e-9) == pytest.approx(2.0)
    with pytest.raises(bench.BenchError):
        bench.drift_pct([], 100e-9)


@pytest.mark.parametrize("predicted, measured, error", [(0.0102, 0.0100, 2.0), (0.0098, 0.0100, 2.0)])
def test_step_error_in_both_senses(predicted, measured, error):
    assert bench.step_error_pct(predicted, measured) == pytest.approx(error)


def test_step_error_needs_a_positive_step():
    with pytest.raises(bench.BenchError, match="not positive"):
        bench.step_error_pct(0.07, -0.001)


# ---------------------------------------------------------------- headroom

def test_thermal_voltage_by_hand():
    assert bench.thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)
    assert bench.thermal_voltage(-40) == pytest.approx(0.020092, rel=1e-4)


def test_headroom_of_xp_at_the_sweep_ends():
    output = [0.8, 1.65, 2.5]
    drain = [3.05, 3.0, 2.75]
    assert bench.headroom("p", output, drain, 3.3) == pytest.approx((0.25, 0.25))
    assert bench.headroom("p", output[::-1], drain[::-1], 3.3) == pytest.approx((0.25, 0.25))


def test_headroom_of_xn_at_the_sweep_ends():
    output = [0.8, 1.65, 2.5]
    drain = [0.65, 0.2, 0.3]
    assert bench.headroom("n", output, drain, 3.3) == pytest.approx((0.3, 0.15))
    assert bench.headroom("n", output[::-1], drain[::-1], 3.3) == pytest.approx((0.3, 0.15))


def test_headroom_reads_only_the_ends():
    assert bench.headroom("p", [0.8, 1.65, 2.5], [3.2, 3.29, 3.2], 3.3) == pytest.approx((0.1, 0.7))


def test_headroom_bad_input():
    with pytest.raises(bench.BenchError, match="unequal"):
        bench.headroom("p", [0.8, 2.5], [3.0], 3.3)
    with pytest.raises(bench.BenchError, match="unknown side"):
        bench.headroom("q", [0.8, 2.5], [3.0, 3.0], 3.3)


# ---------------------------------------------------------------- bare sweep

def test_bare_gate_past_each_rail():
    assert bench.bare_gate("p", 3.3) == pytest.approx(-2.5)
    assert bench.bare_gate("n", 3.3) == pytest.approx(5.8)
    assert bench.bare_gate("n", 3.6) == pytest.approx(6.1)


def test_bare_gate_just_inside_and_past_the_rating():
    # the nFET gate sees 0.8 V at the low end, the pFET gate 2.5 V at the top
    assert bench.bare_gate("n", 3.3, overdrive=3.0) == pytest.approx(6.3)
    with pytest.raises(bench.BenchError, match="rating"):
        bench.bare_gate("n", 3.3, overdrive=3.01)
    assert bench.bare_gate("p", 3.3, overdrive=3.0) == pytest.approx(-3.0)
    with pytest.raises(bench.BenchError, match="rating"):
        bench.bare_gate("p", 3.3, overdrive=3.01)
    with pytest.raises(bench.BenchError, match="unknown side"):
        bench.bare_gate("q", 3.3)


def test_drain_just_inside_and_past_10_mv():
    output = [0.8, 1.65, 2.5]
    assert bench.drain_follows(output, [0.8099, 1.65, 2.5]) == pytest.approx(0.0099)
    with pytest.raises(bench.BenchError, match="does not pass"):
        bench.drain_follows(output, [0.8101, 1.65, 2.5])
    with pytest.raises(bench.BenchError, match="does not pass"):
        bench.drain_follows(output, [0.8, 1.65, 2.4899])


def test_drain_gap_worst_in_both_orders():
    output = [0.8, 1.65, 2.5]
    drain = [0.805, 1.65, 2.498]
    assert bench.drain_follows(output, drain) == pytest.approx(0.005)
    assert bench.drain_follows(output[::-1], drain[::-1]) == pytest.approx(0.005)
    assert bench.drain_follows(output, [0.802, 1.65, 2.495]) == pytest.approx(0.005)


def test_drain_gap_bad_input():
    with pytest.raises(bench.BenchError, match="unequal"):
        bench.drain_follows([0.8, 2.5], [0.8])
    with pytest.raises(bench.BenchError, match="unequal"):
        bench.drain_follows([0.8], [0.8])


def sweep_file(path, output, current, drain):
    path.write_text("".join(f"{v:g} {i:g} {v:g} {d:g}\n" for v, i, d in zip(output, current, drain)))


def test_output_figures_fail_on_a_drain_that_stops(tmp_path):
    """The first bare set-up: XP held near 1.43 V below that output."""
    output = [0.8 + 0.05 * k for k in range(35)]
    current = [100e-9 * (1 + 0.01 * (v - 1.65)) for v in output]
    sweep_file(tmp_path / "output_p_cascode.dat", output, current, [3.1] * len(output))
    sweep_file(tmp_path / "output_p_bare.dat", output, current, [max(v, 1.433) for v in output])
    values = {"bench": "output_p", "vdd": 3.3, "temp": 27}
    with pytest.raises(bench.BenchError, match="633.0 mV from the output at 0.800 V"):
        bench.output_figures("p", values, tmp_path)
    sweep_file(tmp_path / "output_p_bare.dat", output, current, [v + 1e-3 for v in output])
    figures = dict(bench.output_figures("p", values, tmp_path))
    assert figures["bare_drain_gap_v"] == pytest.approx(1e-3)
    assert figures["drift_bare_pct"] == pytest.approx(1.7, rel=1e-6)


# ---------------------------------------------------------------- coupling checks

def coupling_results(start, held, step=0.07, predicted=0.07):
    results = {}
    for tag in ("p", "n"):
        results.update({f"{tag}_t0": start, f"{tag}_fg": held, f"{tag}_step": step,
                        f"{tag}_pred": predicted, f"{tag}_c_total": 560e-15, f"{tag}_c_VG": 400e-15})
    return results


def test_floating_start_just_inside_and_past_1_mv():
    figures = dict(fg_bias_cell.coupling({}, coupling_results(2.00099, 2.0), None))
    assert figures["cin_ratio"] == pytest.approx(0.7)
    with pytest.raises(bench.BenchError, match="off its .ic"):
        fg_bias_cell.coupling({}, coupling_results(2.00101, 2.0), None)
    with pytest.raises(bench.BenchError, match="off its .ic"):
        fg_bias_cell.coupling({}, coupling_results(1.99899, 2.0), None)


def test_output_coupling_over_c_total():
    results = coupling_results(2.0, 2.0)
    results["n_c_OUTN"] = 0.28e-15
    ratios = [value for name, value in fg_bias_cell.coupling({}, results, None) if name == "out_fg_ratio"]
    assert ratios == [0.0, 0.0, 0.0, pytest.approx(5e-4)]


# ---------------------------------------------------------------- data files

def test_missing_and_garbled_data(tmp_path):
    with pytest.raises(bench.BenchError, match="not written"):
        bench.read_columns(tmp_path / "absent.dat", 2)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("1.0 2.0 1.0 3.0\n1.1 2.1 1.1 nonsense\n")
    with pytest.raises(bench.BenchError, match="unparsed"):
        bench.read_columns(garbled, 2)
    short = tmp_path / "short.dat"
    short.write_text("1.0 2.0 1.0\n1.1 2.1 1.1\n")
    with pytest.raises(bench.BenchError, match="columns"):
        bench.read_columns(short, 2)


# ---------------------------------------------------------------- FG inputs

def test_inputs_of_the_schematic():
    text = netlist.render(blocks.load(DEFAULT), fg_bias_cell)
    nets = {item["net"]: item for item in bench.fg_inputs(text, fg_bias_cell, "fg")}
    assert {"VG", "VDD", "VSS", "VTUN", "PROG_S", "PROG_D", "xp", "xn"} == set(nets)
    assert nets["xp"]["node"] == "xdut.xp" and nets["xp"]["probe"]
    assert nets["VG"]["source"] == "vstep" and not nets["VG"]["probe"]


def test_netlist_without_xp_fails():
    with pytest.raises(bench.BenchError, match="xp does not couple"):
        bench.fg_inputs((CASES / "no_xp.spice").read_text(), fg_bias_cell, "fg")


def test_fg_on_a_diffusion_fails():
    with pytest.raises(bench.BenchError, match="diffusion terminal"):
        bench.fg_inputs((CASES / "fg_on_diffusion.spice").read_text(), fg_bias_cell, "fg")


def test_wrong_cell_name_fails():
    with pytest.raises(bench.BenchError, match="no subcircuit"):
        bench.fg_inputs((CASES / "no_xp.spice").read_text(), fg_bias_cell, "fg", cell="nocell")


def test_coupling_bench_exits_non_zero_without_xp(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "no_xp.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert command_line.main(["bench", "coupling"]) == 1
    assert "xp does not couple" in capsys.readouterr().err


def test_bench_without_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert command_line.main(["bench", "transfer_p"]) == 1
    assert "not set" in capsys.readouterr().err

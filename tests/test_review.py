# ----------------------------------------------------------------------------
# test_review.py   design review cases, simulated on the schematic
# ----------------------------------------------------------------------------

import pytest

from conftest import DEFAULT
from kobfgsizer import bench, blocks, hand, spec
from kobfgsizer.blocks import fg_bias_cell

CORNERS = {"typical": ("tt", 27), "slow_hot": ("ss", 125), "fast_cold": ("ff", -40)}
COX = 3.9 * 8.854e-12 / 11.6e-9 * 1e3     # fF/um2, toxe of the 5 V devices


def run(tmp_path, name, corner, extra="", vdd=3.3, temp=None, edit=None, cell=None, **overrides):
    """One bench on the schematic, with the kit's own corner library; temp
    overrides the corner's temperature and edit changes the rendered deck."""
    process, corner_temp = CORNERS[corner]
    temp = corner_temp if temp is None else temp
    cell = blocks.load(DEFAULT) if cell is None else cell
    values, results = bench.run_schematic(cell, blocks.get(cell.block), name, tmp_path, process, temp, vdd, extra, overrides, edit)
    return values, dict_of(fg_bias_cell.BENCHES[name](values, results, tmp_path)), results


def dict_of(figures):
    out = {}
    for name, value in figures:
        out.setdefault(name, []).append(value)
    return out


# ---------------------------------------------------------------- L1, O1

# Listed miss: on the first hand sizes a fixed 1.5 V V_low gave slopes down to
# -2.52 at slow_hot; on the adopted sizes it gives -1.91, inside row 2.
@pytest.mark.xfail(reason="listed miss: a fixed 1.5 V V_low gives -1.91 at slow_hot on the adopted sizes",
                   strict=False)
def test_fixed_v_low_fails_row_2_at_slow_hot(tmp_path):
    _, figures, _ = run(tmp_path, "transfer_n", "slow_hot", vlow_fixed=1.5)
    assert min(figures["slope"]) < -2.0


def test_fixed_v_low_starves_the_programmer_at_fast_cold(tmp_path):
    with pytest.raises(bench.BenchError, match="under 100 pA"):
        run(tmp_path, "transfer_n", "fast_cold", vlow_fixed=1.5)


def test_replica_v_low_meets_row_2_at_slow_hot(tmp_path):
    _, figures, _ = run(tmp_path, "transfer_n", "slow_hot")
    assert -2.0 <= min(figures["slope"]) and max(figures["slope"]) <= -0.5


# ---------------------------------------------------------------- B4, O3
# The review's cases assumed C_T of 340 fF to 440 fF; this cell's is near
# 600 fF. On the adopted sizes 0.3 fF from OUTP gives 2.06 % at fast_cold and
# fails row 3, but 0.25 fF from OUTN gives 1.65 %, a listed miss.

@pytest.mark.xfail(reason="listed miss: 0.25 fF OUTN-FG gives 1.65 % with C_T near 600 fF", strict=False)
def test_outn_to_fg_coupling_fails_row_3(tmp_path):
    _, figures, _ = run(tmp_path, "output_n", "fast_cold", extra="Cofg OUTN fg 0.25f\n")
    assert figures["drift_pct"][0] > 2.0


def test_outp_to_fg_coupling_fails_row_3(tmp_path):
    _, figures, _ = run(tmp_path, "output_p", "fast_cold", extra="Copg OUTP fg 0.3f\n")
    assert figures["drift_pct"][0] > 2.0


# ---------------------------------------------------------------- B1, L2

@pytest.mark.parametrize("corner", list(CORNERS))
def test_run_mode_keeps_the_measured_current(tmp_path, corner):
    _, figures, _ = run(tmp_path, "mode", corner)
    assert all(0.8 <= value <= 1.25 for value in figures["run_over_measured"])


def test_prog_s_stepped_to_vdd_breaks_run_over_measured(tmp_path):
    step = "pwl(0 0 5u 0 5.1u {prog_s_step})"
    _, figures, _ = run(tmp_path, "mode", "typical", waves={"vpstep": step})
    sink = figures["run_over_measured"][6:]
    assert max(sink) > 1.25


# ---------------------------------------------------------------- Cin/C_T by hand

def test_cin_ratio_against_a_hand_calculation(tmp_path):
    """Source point: MiM from its area and perimeter, the inverted nFET agent
    at full Cox W L, the two pFETs in weak inversion at Cox W L (1 - 1/n)."""
    values, figures, results = run(tmp_path, "coupling", "typical")
    cell = blocks.load(DEFAULT)
    cin = 2.0 * cell["cin"].w * cell["cin"].l + 0.19 * 2 * (cell["cin"].w + cell["cin"].l)
    slope_factor = 1.4
    gates = (COX * cell["agent_n"].w * cell["agent_n"].l
             + COX * (1 - 1 / slope_factor) * (cell["programmer"].w * cell["programmer"].l
                                                 + cell["agent_p"].w * cell["agent_p"].l)
             + COX * cell["tunnel"].w * cell["tunnel"].l)
    hand = cin / (cin + gates)
    simulated = results["p_c_VG"] / results["p_c_total"]
    assert simulated == pytest.approx(hand, rel=0.1)
    assert figures["cin_ratio"][0] == pytest.approx(simulated, rel=0.02)


# ---------------------------------------------------------------- R1, S1, S2: cascode biases

def swap(text, old, new):
    """Replace a line group of a rendered deck, which must be there."""
    assert old in text, f"deck has no {old!r}"
    return text.replace(old, new)


def fixed_biases(text):
    """The first signed-off cell's biases: CASP at 1.8 V, PROG_D at 2.9 V."""
    text = swap(text, "alter rcaspr = 1\nalter rcaspx = 1e15\n",
                "alter rcaspr = 1e15\nalter rcaspx = 1\nalter vcaspx dc = 1.8\n")
    return swap(text, "alter rpdr = 1\nalter rpdx = 1e15\n",
                "alter rpdr = 1e15\nalter rpdx = 1\nalter vpdx dc = 2.9\n")


def prog_d_on_casp(text):
    return swap(text, "rpdr  pdr  progm 1\n", "rpdr  caspr  progm 1\n")


def test_fixed_casp_fails_row_1_cold_at_low_supply(tmp_path):
    _, figures, _ = run(tmp_path, "transfer_p", "slow_hot", vdd=3.0, temp=-40, edit=fixed_biases)
    assert min(figures["slope"]) < 0.9


def test_replica_casp_meets_row_1_cold_at_low_supply(tmp_path):
    _, figures, _ = run(tmp_path, "transfer_p", "slow_hot", vdd=3.0, temp=-40)
    assert 0.9 <= min(figures["slope"]) and max(figures["slope"]) <= 1.1
    assert 0.8 <= figures["gain"][0] <= 1.25


# Listed miss: with the CASP replica at 2 uA the programmer's current no longer
# starves it, so PROG_D on the CASP node only moves the gain (0.968 at
# typical, 0.972 at ss and 1.006 at ff, -40 C, 3.0 V, on the adopted sizes)
# and row 1 still holds.
@pytest.mark.xfail(reason="listed miss: PROG_D on a 2 uA CASP replica gives gain 0.97 to 1.01, inside row 1",
                   strict=False)
def test_prog_d_on_the_casp_node_fails_row_1(tmp_path):
    _, figures, _ = run(tmp_path, "transfer_p", "typical", edit=prog_d_on_casp)
    slopes, gain = figures["slope"], figures["gain"][0]
    assert min(slopes) < 0.9 or max(slopes) > 1.1 or not 0.8 <= gain <= 1.25


# A CASP replica at 0.79 uA leaves XP 3.996 U_T below VDD at ff, -40 C, 3.0 V,
# and 0.80 uA leaves 4.03 U_T.
@pytest.mark.parametrize("current, past", [(0.79e-6, True), (0.80e-6, False)])
def test_starved_casp_replica_fails_the_headroom(tmp_path, raw, current, past):
    raw["replicas"]["casp"]["current"] = current
    cell = spec.parse(raw, blocks.BLOCKS, str(DEFAULT))
    _, figures, _ = run(tmp_path, "output_p", "fast_cold", vdd=3.0, temp=-40, cell=cell)
    assert (min(figures["headroom_ut"]) < 4.0) == past


# ---------------------------------------------------------------- replica mismatch
# Each replica's output is moved by three sigma of the threshold spread of one
# of its devices, from the kit's mismatch constant (20 mV for the 2.5/1.25 um
# CASP diode, 12 mV for a 3/3 um V_meas follower, 9 mV for the 2.75/2.75 um
# CASN diode), and the cell's ratios must move by under a tenth of their own
# 40-sample sigma (about 5 %).

def offset(port, node, volts):
    def edit(text):
        return swap(text, f"r{port}r  {port}r  {node} 1\n",
                    f"r{port}r  {port}o  {node} 1\nvoff{port}  {port}o  {port}r  {volts}\n")
    return edit


@pytest.mark.parametrize("port, node, ratio, replica", [("casp", "casp", "ratio_p", "casp"),
                                                        ("pd", "progm", "ratio_p", "v_meas"),
                                                        ("casn", "casn", "ratio_n", "casn")])
def test_replica_offset_moves_the_ratios_little(tmp_path, port, node, ratio, replica):
    cell = blocks.load(DEFAULT)
    device = cell.replicas[replica]
    constants = hand.Constants.read(cell, fg_bias_cell.FG_DEVICES)
    volts = 3 * hand.threshold_sigma(constants.mismatch[device.model], constants.factor, device.w, device.l)
    assert 0.008 < volts < 0.021
    _, nominal, _ = run(tmp_path / "nominal", "mismatch", "typical")
    _, moved, _ = run(tmp_path / "moved", "mismatch", "typical", edit=offset(port, node, f"{volts:.4f}"))
    assert moved[ratio][0] != nominal[ratio][0]
    assert abs(moved[ratio][0] / nominal[ratio][0] - 1) < 0.005


# ---------------------------------------------------------------- V1: bare sweep
# With its gate at the rail a bare cascode stops passing the output about
# 1.43 V from that rail, so the bench must refuse the first set-up.

@pytest.mark.parametrize("name, side, rail", [("output_p", "p", 0.0), ("output_n", "n", 3.3)])
def test_bare_cascode_gate_at_its_rail_fails_the_drain_check(tmp_path, name, side, rail):
    with pytest.raises(bench.BenchError, match="does not pass"):
        run(tmp_path, name, "typical", bare={side: rail})


@pytest.mark.parametrize("name", ["output_p", "output_n"])
def test_bare_cascode_gate_past_its_rail_passes_the_whole_range(tmp_path, name):
    _, figures, _ = run(tmp_path, name, "typical")
    assert figures["bare_drain_gap_v"][0] < bench.DRAIN_FOLLOW
    assert figures["drift_bare_pct"][0] > figures["drift_pct"][0]


# ---------------------------------------------------------------- V2: floating decks
# The mode bench steps the outputs 1.65 V, 2.5 V, 0.8 V; the same steps in the
# other order must read the same currents, which a draining FG does not.

def reversed_steps(wave):
    """The mode bench's output wave with its two run levels swapped."""
    high, low = "1.65 5.1u 2.5 15u 2.5 15.1u 0.8)", "1.65 5.1u 0.8 15u 0.8 15.1u 2.5)"
    assert wave.endswith(high), wave
    return wave[:-len(high)] + low


REVERSED = reversed_steps(fg_bias_cell.RUN["outputs"])


def both_orders(tmp_path, edit=None):
    """Largest relative difference between the two orders' readings at each end."""
    forward = run(tmp_path / "forward", "mode", "typical", edit=edit)[2]
    backward = run(tmp_path / "backward", "mode", "typical", edit=edit,
                   waves={"voutp": REVERSED, "voutn": REVERSED})[2]
    worst = 0.0
    for side in ("p", "n"):
        for current in fg_bias_cell.RUN["currents"]:
            tag = f"{side}{current}"
            for first, second in (("i1", "i2"), ("i2", "i1")):
                worst = max(worst, abs(forward[f"{tag}_{first}"] / backward[f"{tag}_{second}"] - 1))
    return worst


def test_mode_readings_agree_in_both_orders(tmp_path):
    assert both_orders(tmp_path) < 1e-4


def draining(text):
    """The first floating decks: rshunt of 1e12 and the default gmin."""
    return swap(text, ".option rshunt=1e+18 gmin=1e-15\n", ".option rshunt=1e12\n")


def test_draining_fg_reads_differently_in_the_two_orders(tmp_path):
    assert both_orders(tmp_path, edit=draining) > 1e-4

# ----------------------------------------------------------------------------
# test_review.py   design review cases, simulated on the schematic
# ----------------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from conftest import DEFAULT
from kobfgsizer import bench, netlist, spec

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
CORNERS = {"typical": ("tt", 27), "slow_hot": ("ss", 125), "fast_cold": ("ff", -40)}
COX = 3.9 * 8.854e-12 / 11.6e-9 * 1e3     # fF/um2, toxe of the 5 V devices


def run(tmp_path, name, corner, extra="", **overrides):
    """One bench on the schematic, with the kit's own corner library."""
    process, temp = CORNERS[corner]
    header = tmp_path / "header.spice"
    header.write_text(f"* {corner}\n.lib {PDK}/libs.tech/combined/sky130.lib.spice {process}\n"
                      f".temp {temp}\n.param vdd=3.3\n")
    cell = spec.load(DEFAULT)
    cells = tmp_path / "cells.spice"
    cells.write_text(netlist.render(cell).replace(".ends", extra + ".ends"))
    values = bench.context(cell, name, str(header), str(cells), 3.3)
    for key, value in overrides.items():
        if isinstance(value, dict):
            values[key] = {**values[key], **value}
        else:
            values[key] = value
    results = bench.simulate(name, values, tmp_path)
    return values, dict_of(bench.BENCHES[name](values, results, tmp_path)), results


def dict_of(figures):
    out = {}
    for name, value in figures:
        out.setdefault(name, []).append(value)
    return out


# ---------------------------------------------------------------- L1, O1

def test_fixed_v_low_fails_row_2_at_slow_hot(tmp_path):
    _, figures, _ = run(tmp_path, "transfer_n", "slow_hot", vlow_fixed=1.5)
    assert min(figures["slope"]) < -2.0


def test_replica_v_low_meets_row_2_at_slow_hot(tmp_path):
    _, figures, _ = run(tmp_path, "transfer_n", "slow_hot")
    assert -2.0 <= min(figures["slope"]) and max(figures["slope"]) <= -0.5


# ---------------------------------------------------------------- B4, O3
# Listed misses: the review's cases assumed C_T of 340 fF to 440 fF. With this
# cell's C_T near 600 fF, 0.25 fF from OUTN gave 1.74 % and 0.3 fF from OUTP
# gave 1.79 % at fast_cold, just inside row 3.

@pytest.mark.xfail(reason="listed miss: 0.25 fF OUTN-FG gives 1.74 % with C_T near 600 fF", strict=False)
def test_outn_to_fg_coupling_fails_row_3(tmp_path):
    _, figures, _ = run(tmp_path, "output_n", "fast_cold", extra="Cofg OUTN fg 0.25f\n")
    assert figures["drift_pct"][0] > 2.0


@pytest.mark.xfail(reason="listed miss: 0.3 fF OUTP-FG gives 1.79 % with C_T near 600 fF", strict=False)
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
    cell = spec.load(DEFAULT)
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

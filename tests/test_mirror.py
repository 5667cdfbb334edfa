# ----------------------------------------------------------------------------
# test_mirror.py   pFET FG mirror: netlist, bench figures and review cases
# ----------------------------------------------------------------------------

import math
import re

import pytest

from conftest import ROOT
from kobfgsizer import bench, blocks, netlist
from kobfgsizer.blocks import fg_mirror_p

MIRROR = ROOT / "specs" / "fg_mirror_p.yaml"


@pytest.fixture(scope="module")
def cell():
    return blocks.load(MIRROR)


def run(tmp_path, cell, name, process="tt", temp=27, vdd=3.3, cell_edit=None, **overrides):
    """One mirror bench on the schematic; cell_edit changes the cell's netlist
    and overrides replace bench values."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    header = bench.kit_header(tmp_path / "header.spice", cell, process, temp, vdd)
    text = netlist.render(cell, blocks.get(cell.block))
    cells = tmp_path / "cells.spice"
    cells.write_text(text if cell_edit is None else cell_edit(text))
    values = {**bench.context(cell, blocks.get(cell.block), name, str(header), str(cells), vdd, temp), **overrides}
    results = bench.simulate(name, values, tmp_path)
    figures = {}
    for figure, value in fg_mirror_p.BENCHES[name](values, results, tmp_path):
        figures.setdefault(figure, []).append(value)
    return figures, results


# ---------------------------------------------------------------- netlist

def test_netlist_is_the_committed_one(cell):
    assert netlist.render(cell, blocks.get(cell.block)) == (ROOT / "cells" / "fg_mirror_p.spice").read_text()


def test_four_pfets_are_one_unit(cell):
    text = netlist.render(cell, blocks.get(cell.block))
    sizes = {line.split()[0]: line.split()[-2:] for line in text.splitlines() if line.startswith("X")}
    unit = [f"w={cell['unit'].w:g}", f"l={cell['unit'].l:g}"]
    assert sizes["XPRGI"] == sizes["XPRGO"] == sizes["XAGI"] == sizes["XAGO"] == unit


def test_each_gate_couples_to_its_own_nets(cell):
    text = netlist.render(cell, blocks.get(cell.block))
    nets = {fg: {item["net"] for item in bench.fg_inputs(text, fg_mirror_p, fg)} for fg in fg_mirror_p.FLOATING_GATES}
    assert nets["fg_in"] == {"CG", "PROG_DI", "VDD", "VTUN", "xin"}
    assert nets["fg_out"] == {"CG", "PROG_DO", "VDD", "VTUN", "xout"}


def test_input_agent_drain_off_its_gate_fails(cell):
    text = netlist.render(cell, blocks.get(cell.block)).replace("XAGI   xin ", "XAGI   xstray ")
    with pytest.raises(bench.BenchError, match="xin does not couple to fg_in"):
        bench.fg_inputs(text, fg_mirror_p, "fg_in")


# ---------------------------------------------------------------- sequence figures

def sequence_results(measured_in=10e-9, measured_out=10e-9, out=10e-9, early=10e-9, start=2.36):
    results = {"i_fg": 2.36, "o_fg": 2.36}
    for case in ("zero", "full"):
        results.update({f"{case}_i_t0": start, f"{case}_o_t0": 2.36, f"{case}_i_measured": measured_in,
                        f"{case}_o_measured": measured_out, f"{case}_out": out,
                        f"{case}_out_early": early, f"{case}_u": math.log(10.0)})
    return results


def sequence(results):
    values = {"sequence": fg_mirror_p.SEQUENCE, "gates": fg_mirror_p.GATES}
    return [value for name, value in fg_mirror_p.sequence(values, results, None) if name == "ratio_over_measured"]


def test_sequence_ratio_by_hand():
    # run ratio 1.1 over a measured ratio of 1.2 / 1.0
    ratios = sequence(sequence_results(measured_out=12e-9, out=11e-9, early=11e-9))
    assert ratios == pytest.approx([1.1 / 1.2] * 2, rel=1e-6)
    ratios = sequence(sequence_results(measured_in=12e-9, out=11e-9, early=11e-9))
    assert ratios == pytest.approx([1.1 * 1.2] * 2, rel=1e-6)


def test_sequence_settling_just_inside_and_past():
    sequence(sequence_results(out=10.049e-9))
    with pytest.raises(bench.BenchError, match="not settled"):
        sequence(sequence_results(out=10.051e-9))


def test_sequence_start_off_its_ic_fails():
    sequence(sequence_results(start=2.36 + 0.9e-3))
    with pytest.raises(bench.BenchError, match="off its .ic"):
        sequence(sequence_results(start=2.36 + 1.1e-3))


def test_sequence_missing_or_negative_figure_fails():
    results = sequence_results()
    del results["full_o_measured"]
    with pytest.raises(bench.BenchError, match="full_o_measured missing"):
        sequence(results)
    with pytest.raises(bench.BenchError, match="not positive"):
        sequence(sequence_results(measured_in=-1e-12))


# ---------------------------------------------------------------- transfer figures

def test_transfer_gain_and_slope_by_hand(tmp_path):
    currents = [0.7e-9 * 1.02 ** k for k in range(260)]
    rows = [f"{i:.6e} {i:.6e} {i:.6e} {1.3 * i ** 1.05 * 1e-8 ** -0.05:.6e} {i:.6e} 1.65" for i in currents]
    (tmp_path / "transfer.dat").write_text("\n".join(rows) + "\n")
    values = {"bench": "transfer", "ratio": 1.0}
    figures = dict(fg_mirror_p.transfer(values, {"i_c_total": 4e-13, "o_c_total": 4e-13}, tmp_path)[1:3])
    assert figures["slope"] == pytest.approx(1.05, rel=1e-3)
    assert figures["gain"] == pytest.approx(1.3, rel=1e-3)


def test_transfer_garbled_data_fails(tmp_path):
    (tmp_path / "transfer.dat").write_text("1e-9 1e-9 1e-9 nope 1e-9 1.65\n")
    with pytest.raises(bench.BenchError, match="unparsed"):
        fg_mirror_p.transfer({"bench": "transfer", "ratio": 1.0}, {}, tmp_path)


# ---------------------------------------------------------------- control-gate sequence

def test_sequence_holds_the_measured_ratio(tmp_path, cell):
    figures, _ = run(tmp_path, cell, "sequence")
    assert len(figures["ratio_over_measured"]) == 2
    for ratio in figures["ratio_over_measured"]:
        assert 0.8 <= ratio <= 1.25


def holds_off(*names):
    """Switches whose gates are tied off, so that they never close."""
    def edit(text):
        for name in names:
            off = "VSS" if name.endswith("N") else "VDD"
            text = re.sub(rf"^({name}\s+\S+\s+)\S+", rf"\g<1>{off.ljust(6)}", text, flags=re.M)
        return text
    return edit


# Listed miss: with CG left undriven while the T-gate is open, the sequence
# bench still reads the measured ratio within 0.02 %, because both programmers
# are measured at one instant and the models' off switches leak too little in
# 20 us to move CG.
@pytest.mark.xfail(reason="listed miss: an undriven CG keeps the measured ratio within 0.02 % in the bench",
                   strict=False)
def test_undriven_cg_breaks_the_sequence(tmp_path, cell):
    figures, _ = run(tmp_path, cell, "sequence", cell_edit=holds_off("XHCN", "XHCP"))
    assert not all(0.8 <= ratio <= 1.25 for ratio in figures["ratio_over_measured"])


# Listed miss: with IN left unheld and no input current while the charges are
# set, IN and xin rail to VDD, and fg_in is measured above the level that it
# returns to in run mode. The ratio then reads 0.86 to 0.87 of the measured
# one on the adopted sizes, which is inside the sequence row's window.
@pytest.mark.xfail(reason="listed miss: an unheld IN gives 0.86 of the measured ratio, inside the window",
                   strict=False)
def test_unheld_input_breaks_the_sequence(tmp_path, cell):
    figures, _ = run(tmp_path, cell, "sequence", cell_edit=holds_off("XHIN", "XHIP"))
    assert not all(0.8 <= ratio <= 1.25 for ratio in figures["ratio_over_measured"])


def test_unheld_input_moves_the_ratio_that_the_hold_keeps(tmp_path, cell):
    held, _ = run(tmp_path / "held", cell, "sequence")
    unheld, _ = run(tmp_path / "unheld", cell, "sequence", cell_edit=holds_off("XHIN", "XHIP"))
    assert all(abs(ratio - 1) < 0.01 for ratio in held["ratio_over_measured"])
    zero, full = unheld["ratio_over_measured"]
    assert zero < 0.9
    assert abs(full - 1) < 0.01


# ---------------------------------------------------------------- V1: bare sweep
# CASP at VSS stops passing OUT near 1.44 V, so the bench must refuse it.

def test_bare_casp_at_vss_fails_the_drain_check(tmp_path, cell):
    with pytest.raises(bench.BenchError, match="does not pass"):
        run(tmp_path, cell, "output", bare={"p": 0.0, "n": 3.3})


def test_bare_casp_past_vss_passes_the_whole_range(tmp_path, cell):
    figures, _ = run(tmp_path, cell, "output")
    assert figures["bare_drain_gap_v"][0] < bench.DRAIN_FOLLOW
    assert figures["drift_bare_pct"][0] > figures["drift_pct"][0]

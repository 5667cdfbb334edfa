# ----------------------------------------------------------------------------
# test_programming.py   injection and erase element and its loop study
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import jinja2
import pytest

from conftest import CASES, DEFAULT, ROOT
from kobfgsizer import bench, blocks, netlist, programming
from kobfgsizer.blocks import fg_bias_cell
from kobfgsizer.veriloga import compile_model

PROGRAMMING = CASES / "programming"
VA = ROOT / "cells" / "fg_inject_erase.va"

# hand constants
Q = 1.602176634e-19
H = 6.62607015e-34
M0 = 9.1093837015e-31
PHI_B = 3.15
M_OX = 0.5
TOX = 11.75e-9
AREA = 1.0e-6 * 0.5e-6
VBETA = 30 * math.log(10)


def fn_by_hand(vox):
    a = Q ** 2 / (8 * math.pi * H * PHI_B) / M_OX
    b = 4 * math.sqrt(2 * M_OX * M0) * (Q * PHI_B) ** 1.5 / (3 * Q * (H / (2 * math.pi)))
    field = vox / TOX
    return math.copysign(AREA * a * field ** 2 * math.exp(-b / abs(field)), vox)


def injection_by_hand(vsd, source):
    return 1e-7 * math.exp(VBETA / 5.0) * source * math.exp(-VBETA / vsd)


def case_results(name):
    return bench.parse_results((PROGRAMMING / name).read_text(), name)


# ---------------------------------------------------------------- compiled element

@pytest.fixture(scope="module")
def element(tmp_path_factory):
    """RESULT values of the element deck, run once on the compiled element."""
    work = tmp_path_factory.mktemp("element")
    compile_model(VA, work / "fg_inject_erase.osdi")
    shutil.copy(PROGRAMMING / "element.sp", work / "element.sp")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    run = subprocess.run([ngspice, "-b", "element.sp"], cwd=work, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert run.returncode == 0, run.stdout + run.stderr
    assert not re.search(r"error", run.stdout + run.stderr, re.I), run.stderr
    return {words[1]: float(words[2]) for words in (line.split() for line in run.stdout.splitlines())
            if len(words) == 3 and words[0] == "RESULT"}


def test_injection_of_the_element_by_hand(element):
    assert element["inject_5v5"] == pytest.approx(injection_by_hand(5.5, 10e-9), rel=1e-3)
    assert element["inject_5v5"] == pytest.approx(3.5112e-15, rel=1e-3)
    assert element["inject_5v0"] == pytest.approx(1e-7 * 10e-9, rel=1e-3)


def test_tunnelling_of_the_element_by_hand(element):
    assert element["tunnel_plus"] == pytest.approx(fn_by_hand(12.0), rel=1e-3)
    assert element["tunnel_plus"] == pytest.approx(1.6770e-12, rel=1e-3)
    assert element["tunnel_plus_vtun"] == pytest.approx(element["tunnel_plus"], rel=1e-5)


def test_no_injection_without_forward_v_sd(element):
    assert element["inject_zero"] == 0.0
    assert element["inject_reversed"] == 0.0


def test_tunnelling_is_odd_in_oxide_voltage(element):
    assert element["tunnel_minus"] == pytest.approx(-element["tunnel_plus"], rel=1e-5)


# ---------------------------------------------------------------- Python model

def test_model_matches_the_hand_equations():
    model = programming.Model(area=AREA, tox=TOX)
    assert model.tunnelling(12.0) == pytest.approx(fn_by_hand(12.0), rel=1e-9)
    assert model.tunnelling(-12.0) == pytest.approx(-fn_by_hand(12.0), rel=1e-9)
    assert model.tunnelling(0.3) == 0.0
    assert model.efficiency(5.0) == pytest.approx(1e-7, rel=1e-9)
    assert model.efficiency(6.0) == pytest.approx(1e-6, rel=1e-9)
    assert model.efficiency(1.5) == pytest.approx(1e-21, rel=1e-9)
    assert model.efficiency(0.0) == 0.0 and model.efficiency(-1.0) == 0.0


def test_kit_tox_of_the_tunnelling_device():
    assert programming.kit_tox(blocks.load(DEFAULT)) == pytest.approx(11.75e-9)


def test_erase_level_gives_the_width():
    model = programming.Model()
    level = programming.erase_level(model, 1.0, 2.30, 2.50, 580e-15, 0.002, 3.3)
    width = programming.erase_time(model, level, 2.30, 2.50, 580e-15, 0.002, 3.3)
    assert width == pytest.approx(1.0, rel=1e-4)
    assert programming.erase_level(model, 0.1, 2.30, 2.50, 580e-15, 0.002, 3.3) > level


def test_erase_level_out_of_reach_fails():
    with pytest.raises(programming.ProgrammingError, match="does not reach"):
        programming.erase_level(programming.Model(), 1e-12, 2.30, 2.50, 580e-15, 0.002, 3.3)
    with pytest.raises(programming.ProgrammingError, match="not above"):
        programming.erase_time(programming.Model(), 14.0, 2.50, 2.30, 580e-15, 0.002, 3.3)


def test_vg_swing_by_hand():
    couplings = {"total": 574e-15, "PROG_S": 42.6e-15, "PROG_D": 3.5e-15, "VG": 400e-15}
    swing = programming.vg_swing(couplings, 5.5, 3.3, 3.18)
    assert swing == pytest.approx((2.2 * (574 - 42.6) + 3.5 * 3.18) / 400, rel=1e-9)
    with pytest.raises(programming.ProgrammingError, match="PROG_D"):
        programming.vg_swing({k: v for k, v in couplings.items() if k != "PROG_D"}, 5.5, 3.3, 3.18)


# ---------------------------------------------------------------- logs

def loop_text():
    return (PROGRAMMING / "loop.txt").read_text()


def test_loop_log_of_a_run():
    erase, pulses = programming.read_loop(loop_text(), 1.0)
    assert len(pulses) == 8 and pulses[0].width == 2.0
    assert erase.fg_end == pytest.approx(2.5072517979)
    assert pulses[0].fg_start == pytest.approx(2.507252)
    assert pulses[-1].i_end == pytest.approx(9.91737e-9)


@pytest.mark.parametrize("edit, message", [
    (lambda text: re.sub(r"^ERASE .*\n", "", text, flags=re.M), "no ERASE"),
    (lambda text: re.sub(r"^LOOP .*\n", "", text, flags=re.M), "no LOOP"),
    (lambda text: re.sub(r"^PULSE .*\n", "", text, flags=re.M), "no PULSE"),
    (lambda text: text.replace("PULSE 3 7.74878", "PULSE 3 nonsense"), "unparsed"),
    (lambda text: text.replace("PULSE 3 7.74878 ", "PULSE 3 "), "values"),
    (lambda text: text.replace("PULSE 3 ", "PULSE 4 ", 1), "not numbered"),
    (lambda text: text.replace("LOOP 8", "LOOP 7"), "LOOP gives 7"),
    (lambda text: text.replace("LOOP 8", "LOOP 8.5"), "not whole"),
    (lambda text: text.replace("PULSE 3 7.74878", "PULSE 3 nan"), "not finite"),
])
def test_missing_or_garbled_loop_line_fails(edit, message):
    with pytest.raises(programming.ProgrammingError, match=message):
        programming.read_loop(edit(loop_text()), 1.0)


def test_missing_points_and_isolation_values_fail():
    points = case_results("points.txt")
    assert programming.read_points(points).couplings["target"]["PROG_S"] == pytest.approx(4.26061e-14)
    del points["target_c_PROG_D"]
    with pytest.raises(programming.ProgrammingError, match="target_c_PROG_D missing"):
        programming.read_points(points)
    isolation = case_results("isolation.txt")
    del isolation["other_change"]
    with pytest.raises(programming.ProgrammingError, match="other_change missing"):
        programming.read_isolation(isolation)


# ---------------------------------------------------------------- verdicts

def segment(number, i_start, i_end, fg_start=2.4, fg_end=2.4, fg_t0=None):
    return programming.Segment(number, 1.0, i_start, i_end, 0.0, fg_start, fg_end,
                               fg_start if fg_t0 is None else fg_t0)


def judged(final, erased=0.55e-9, handoff=0.0, other=-4e-6, erased_change=0.2, fg_t0=None):
    erase = segment(0, 30e-9, erased)
    pulses = [segment(1, erased * (1 + handoff), 5e-9),
              segment(2, 5e-9, final, fg_t0=fg_t0)]
    isolation = {"erased_change": erased_change, "other_change": other}
    return programming.judge(erase, pulses, 2.4, isolation)


def test_final_current_just_inside_and_past_the_tolerance():
    assert judged(9.9001e-9).passed
    assert judged(10e-9).passed
    verdict = judged(9.8999e-9)
    assert not verdict.converged and any("not converged" in miss for miss in verdict.misses)


def test_overshoot_is_a_miss():
    verdict = judged(10.001e-9)
    assert verdict.overshoot and not verdict.converged
    assert any("overshoot" in miss for miss in verdict.misses)


def test_handoff_just_inside_and_past_its_limit():
    assert judged(9.95e-9, handoff=0.00099).passed
    assert any("hand-off" in miss for miss in judged(9.95e-9, handoff=0.00101).misses)
    assert any("hand-off" in miss for miss in judged(9.95e-9, handoff=-0.00101).misses)


def test_worst_handoff_in_both_orders():
    erase = segment(0, 30e-9, 1e-9)
    small, large = 1.0002, 1.0005
    forward = [segment(1, 1e-9 * small, 2e-9), segment(2, 2e-9 * large, 9.95e-9)]
    backward = [segment(1, 1e-9 * large, 2e-9), segment(2, 2e-9 * small, 9.95e-9)]
    isolation = {"erased_change": 0.2, "other_change": 0.0}
    for pulses in (forward, backward):
        assert programming.judge(erase, pulses, 2.4, isolation).handoff == pytest.approx(5e-4, rel=1e-6)


def test_floating_start_off_its_ic():
    assert judged(9.95e-9, fg_t0=2.4 + 0.99e-3).passed
    assert any(".ic" in miss for miss in judged(9.95e-9, fg_t0=2.4 + 1.01e-3).misses)


def test_erased_current_outside_the_window():
    assert judged(9.95e-9, erased=0.301e-9).passed and judged(9.95e-9, erased=0.999e-9).passed
    assert any("erase:" in miss for miss in judged(9.95e-9, erased=0.299e-9).misses)
    assert any("erase:" in miss for miss in judged(9.95e-9, erased=1.001e-9).misses)


def test_isolation_just_inside_and_past_its_limits():
    assert judged(9.95e-9, other=99e-6).passed and judged(9.95e-9, other=-99e-6).passed
    assert any("other FG" in miss for miss in judged(9.95e-9, other=101e-6).misses)
    assert any("other FG" in miss for miss in judged(9.95e-9, other=-101e-6).misses)
    assert judged(9.95e-9, erased_change=0.051).passed
    assert any("erased FG" in miss for miss in judged(9.95e-9, erased_change=0.049).misses)


# ---------------------------------------------------------------- voltages

def test_stress_takes_the_largest_in_both_orders():
    device = programming.Device("XT", "sky130_fd_pr__pfet_g5v0d10v5", {"d": "VTUN", "g": "fg", "s": "VTUN", "b": "VTUN"})
    names = ["v(vtun)", "v(xdut.fg)", "v(progs)", "v(vss)"]
    low = [13.0, 2.5, 3.3, 0.0]
    high = [13.4, 2.4, 3.3, 0.0]
    for points in ((low, high), (high, low)):
        columns = [list(column) for column in zip(*points)]
        found = programming.stresses([device], columns, names, 3.3, 3.3)
        assert found[("XT", "erase")] == pytest.approx((11.0, 13.4))
    assert programming.stress_status(11.0, 13.4, False) == "oxide and junction above rating"
    assert programming.stress_status(5.01, 10.5, False) == "oxide above rating"
    assert programming.stress_status(5.0, 10.5, False) == "within"
    assert programming.stress_status(12.0, None, True) == "no rating given"


def test_cell_devices_of_the_schematic():
    devices = programming.cell_devices(netlist.render(blocks.load(DEFAULT), fg_bias_cell), "fg_bias_cell")
    by_name = {device.name: device for device in devices}
    assert by_name["XTUN"].terminals == {"d": "VTUN", "g": "fg", "s": "VTUN", "b": "VTUN"}
    assert by_name["XCIN"].terminals == {"top": "fg", "bottom": "VG"}
    with pytest.raises(programming.ProgrammingError, match="neither"):
        programming.cell_devices(".subckt c a b\nXR a b sky130_fd_pr__res_generic_po w=1 l=1\n.ends c\n", "c")


# ---------------------------------------------------------------- vvtun hook

HOOK = '{% if "vtun" in waves %} {{ waves.vtun }}{% endif %}'


def stock_environment():
    """The bench templates with the vvtun hook taken out of base.sp.j2."""
    base = (bench.TEMPLATES / "base.sp.j2").read_text()
    assert base.count(HOOK) == 1
    return jinja2.Environment(loader=jinja2.ChoiceLoader([jinja2.DictLoader({"base.sp.j2": base.replace(HOOK, "")}),
                                                          jinja2.FileSystemLoader(str(bench.TEMPLATES))]),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def bench_values(cell, name, cells):
    values = bench.context(cell, blocks.get(cell.block), name, "header.spice", str(cells), 3.3, 27.0)
    if name == "hand":
        values.update(fg_bias_cell.op_values(cell))
    if name == "search":
        values.update(params=[], trials=[], vg_step="")
    return values


EXISTING = sorted(path.name[:-len(".sp.j2")] for path in bench.TEMPLATES.glob("*.sp.j2")
                  if path.name not in ("base.sp.j2", "program.sp.j2") and not path.name.startswith("mirror_"))


def test_every_bench_is_rendered_below():
    assert set(fg_bias_cell.BENCHES) | {"hand", "search"} <= set(EXISTING)


@pytest.mark.parametrize("name", EXISTING)
def test_vvtun_hook_leaves_every_bench_as_it_was(name, tmp_path):
    cell = blocks.load(DEFAULT)
    cells = tmp_path / "cells.spice"
    cells.write_text(netlist.render(cell, blocks.get(cell.block)))
    values = bench_values(cell, name, cells)
    hooked = bench.environment().get_template(f"{name}.sp.j2").render(**values)
    stock = stock_environment().get_template(f"{name}.sp.j2").render(**values)
    assert hooked == stock
    assert "vvtun  vtun  0    3.3 ac 0\n" in hooked


def test_vvtun_hook_renders_a_wave_only_when_given(tmp_path):
    cell = blocks.load(DEFAULT)
    cells = tmp_path / "cells.spice"
    cells.write_text(netlist.render(cell, blocks.get(cell.block)))
    values = bench_values(cell, "coupling", cells)
    values["waves"] = {"vtun": "pwl(0 3.3 1 3.3)"}
    text = bench.render("coupling", values)
    assert "vvtun  vtun  0    3.3 ac 0 pwl(0 3.3 1 3.3)\n" in text


# ---------------------------------------------------------------- runner without ngspice

@pytest.fixture
def canned(monkeypatch):
    """The study's three runs replaced by the logs in the case folder."""
    logs = {"points": "points.txt", "loop": "loop.txt", "isolation": "isolation.txt"}

    def simulate(cell, workdir, overrides, vdd):
        stage = overrides["stage"]
        if stage == "loop":
            rows = [line for line in (PROGRAMMING / "segments.dat").read_text().splitlines() if not line.startswith("#")]
            (Path(workdir) / programming.DATA).write_text("\n".join(rows) + "\n")
        return case_results(logs[stage]), (PROGRAMMING / logs[stage]).read_text()

    monkeypatch.setattr(programming, "simulate", simulate)
    monkeypatch.setattr(programming, "compile_model", lambda source, output: Path(output))
    return logs


def test_cli_writes_the_report(canned, tmp_path, capsys):
    document = tmp_path / "report.rst"
    assert programming.main([str(DEFAULT), "--work", str(tmp_path / "work"), "-o", str(document),
                             "--command", "make programming"]) == 0
    out = capsys.readouterr().out
    assert "pulses = 8" in out and "pulse 8: width 0.054843 s" in out
    text = document.read_text()
    assert text.splitlines()[0] == ".. Generated by kobfgsizer.programming; do not edit."
    assert "``make programming``" in text and "The study's verdict is met." in text
    assert re.search(r"XTUN\s+erase\s+11\.\d\d\s+5\s+13\.\d\d\s+10\.5\s+oxide and junction above rating", text)


def test_cli_at_the_pulse_limit_is_not_converged(canned, tmp_path, capsys):
    canned["loop"] = "loop_limit.txt"
    document = tmp_path / "report.rst"
    assert programming.main([str(DEFAULT), "--work", str(tmp_path / "work"), "--max-pulses", "3",
                             "-o", str(document)]) == 1
    assert "loop not converged: 3 pulses" in capsys.readouterr().err
    assert "The study's verdict is missed." in document.read_text()


def test_cli_with_a_garbled_log_fails(canned, tmp_path, capsys):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(loop_text().replace("PULSE 5 1.35857", "PULSE 5 1.35857e"))
    canned["loop"] = str(garbled)
    assert programming.main([str(DEFAULT), "--work", str(tmp_path / "work")]) == 1
    assert "unparsed line" in capsys.readouterr().err


# ---------------------------------------------------------------- study at tt

@pytest.fixture(scope="module")
def study(tmp_path_factory):
    return programming.run(blocks.load(DEFAULT), tmp_path_factory.mktemp("study"), VA)


def test_loop_converges_at_tt(study):
    verdict = study.verdict
    assert verdict.converged and verdict.pulses < programming.MAX_PULSES
    assert -programming.TOLERANCE <= verdict.error <= 0
    assert max(pulse.i_end for pulse in study.pulses) <= programming.TARGET * (1 + programming.TOLERANCE)
    assert verdict.handoff <= programming.HANDOFF_LIMIT
    assert 0.3e-9 <= study.erase.i_end <= 1e-9


def test_erase_moves_only_its_own_fg(study):
    assert study.isolation["erased_change"] >= programming.ERASED_LEAST
    assert abs(study.isolation["other_change"]) <= programming.ISOLATION_LIMIT
    assert study.verdict.passed, study.verdict.misses

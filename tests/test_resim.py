# ----------------------------------------------------------------------------
# test_resim.py   search winner against signoff sim
# ----------------------------------------------------------------------------

import concurrent.futures
import json
import math
import os
import re
import shutil
import statistics
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import DEFAULT, ROOT
from kobfgsizer import bench, blocks, resim, variant
from kobfgsizer.blocks import fg_bias_cell

# A re-simulation of trial 47 of an earlier study, trimmed to two corners and
# three samples. Its output benches were replaced by those of trial 0 of a
# `make size-smoke` run once the bare sweep printed the drain check.
CASES = Path(__file__).parent / "cases" / "resim"
LIMITS = ROOT / "signoff" / "fg_bias_cell.limits.toml"
CORNERS = ["typical", "slow_hot"]
SLOW_SAMPLES = 3


# ---------------------------------------------------------------- helpers

def lay_out(source, target):
    """A case's out folder as signoff writes it. The repository ignores
    *.log, so the cases keep each command.log as command.txt."""
    shutil.copytree(source, target)
    for path in target.rglob("command.txt"):
        path.rename(path.with_name("command.log"))
    return target


def write_record(tmp_path, data, name="winner.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return path


def compared(tmp_path, data, out, corners=CORNERS):
    record = resim.read_record(write_record(tmp_path, data))
    return resim.compare_corners(record, resim.read_out(out, corners), corners, out)


def log_of(out, bench, corner):
    return resim.bench_log(out, bench, corner)


def edit_log(out, bench, corner, change):
    path = log_of(out, bench, corner)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")


@pytest.fixture
def winner():
    return json.loads((CASES / "record.json").read_text())


@pytest.fixture
def out(tmp_path):
    return lay_out(CASES / "corners", tmp_path / "corners")


# ---------------------------------------------------------------- comparison

def test_case_agrees_figure_by_figure(tmp_path, winner, out):
    rows = compared(tmp_path, winner, out)
    expected = sum(len(winner["corners"][corner]["figures"][name]) for corner in CORNERS for name in resim.BENCHES)
    assert len(rows) == expected
    assert [row.corner for row in rows[:1] + rows[-1:]] == CORNERS
    assert all(row.agrees for row in rows), [row for row in rows if not row.agrees]


def test_every_printed_figure_has_a_tolerance(tmp_path, winner, out):
    names = {row.figure for row in compared(tmp_path, winner, out)}
    assert names | {"ratio_p", "ratio_n"} == set(resim.TOLERANCES)


# bench, position: gain (relative), fg_step_error_pct and out_fg_ratio (absolute)
EDGES = [("transfer_p", 2), ("coupling", 1), ("coupling", 5)]


@pytest.mark.parametrize("bench_name, index", EDGES)
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("scale, agrees", [(0.99, True), (1.01, False)])
def test_value_just_inside_and_just_past_its_tolerance(tmp_path, winner, out, bench_name, index, side, scale, agrees):
    name, value = resim.read_log(log_of(out, bench_name, "typical"))[index]
    tolerance = resim.TOLERANCES[name]
    allowed = tolerance.limit * (abs(value) if tolerance.kind == resim.RELATIVE else 1.0)
    winner["corners"]["typical"]["figures"][bench_name][index][1] = value + side * scale * allowed
    rows = [row for row in compared(tmp_path, winner, out) if row.corner == "typical" and row.bench == bench_name]
    assert rows[index].figure == name and rows[index].agrees is agrees
    assert sum(not row.agrees for row in compared(tmp_path, winner, out)) == (0 if agrees else 1)


@pytest.mark.parametrize("bench_name, index", [("transfer_n", 0), ("coupling", 1), ("coupling", 5)])
def test_swapped_sign_disagrees(tmp_path, winner, out, bench_name, index):
    figure = winner["corners"]["typical"]["figures"][bench_name][index]
    figure[1] = -figure[1]
    missed = [row for row in compared(tmp_path, winner, out) if not row.agrees]
    assert [(row.bench, row.figure) for row in missed] == [(bench_name, figure[0])]


def test_every_tolerance_catches_a_factor_of_two_and_a_swapped_sign(tmp_path, winner, out):
    rows = compared(tmp_path, winner, out)
    checked = [row for row in rows if row.signoff != 0
               and (row.tolerance.kind == resim.RELATIVE or abs(row.signoff) > row.tolerance.limit)]
    assert {row.figure for row in checked} == {row.figure for row in rows}
    for row in checked:
        for search in (2 * row.signoff, 0.5 * row.signoff, -row.signoff):
            wrong = resim.Comparison(row.corner, row.bench, row.figure, search, row.signoff, row.tolerance)
            assert not wrong.agrees, f"{row.corner} {row.bench} {row.figure}: {search:g} against {row.signoff:g}"


def test_wrong_corner_disagrees_in_every_bench(tmp_path, winner, out):
    typical = winner["corners"]["typical"]["figures"]
    winner["corners"]["slow_hot"]["figures"] = typical
    rows = compared(tmp_path, winner, out)
    for name in resim.BENCHES:
        assert any(not row.agrees for row in rows if row.corner == "slow_hot" and row.bench == name), name


def test_figure_missing_from_the_record(tmp_path, winner, out):
    del winner["corners"]["typical"]["figures"]["transfer_p"][2]
    with pytest.raises(resim.ResimError, match=r"typical transfer_p: figure gain of .*command.log missing from the record"):
        compared(tmp_path, winner, out)


def test_figure_missing_from_the_log(tmp_path, winner, out):
    edit_log(out, "transfer_p", "typical", lambda lines: [line for line in lines if not line.startswith("gain")])
    with pytest.raises(resim.ResimError, match=r"typical transfer_p: figure gain of the record missing from .*command.log"):
        compared(tmp_path, winner, out)


def test_unequal_figure_counts(tmp_path, winner, out):
    edit_log(out, "transfer_p", "slow_hot", lambda lines: lines + ["slope = 0.99"])
    with pytest.raises(resim.ResimError, match=r"slow_hot transfer_p: 4 figures in the record, 5 in"):
        compared(tmp_path, winner, out)


def test_figures_in_another_order(tmp_path, winner, out):
    edit_log(out, "transfer_p", "typical", lambda lines: lines[:2] + [lines[3], lines[2]])
    with pytest.raises(resim.ResimError, match=r"figure 3 is gain in the record, c_total_ff in"):
        compared(tmp_path, winner, out)


def test_figure_without_a_tolerance(tmp_path, winner, out):
    winner["corners"]["typical"]["figures"]["transfer_p"].append(["ripple", 1.0])
    edit_log(out, "transfer_p", "typical", lambda lines: lines + ["ripple = 1"])
    with pytest.raises(resim.ResimError, match="typical transfer_p: no tolerance for figure ripple"):
        compared(tmp_path, winner, out)


# ---------------------------------------------------------------- out folder

@pytest.mark.parametrize("line", ["gain = abc", "gain: 1.0094", "gain = nan", "RESULT gain 1.0094"])
def test_garbled_log_line(out, line):
    edit_log(out, "transfer_p", "typical", lambda lines: lines[:2] + [line] + lines[3:])
    with pytest.raises(resim.ResimError, match=rf"transfer_p/typical/command.log line 3: unparsed line '{line}'"):
        resim.read_out(out, CORNERS)


def test_empty_log(out):
    log_of(out, "coupling", "slow_hot").write_text("\n")
    with pytest.raises(resim.ResimError, match="coupling/slow_hot/command.log: no figures"):
        resim.read_out(out, CORNERS)


def test_corner_missing_from_the_out_folder(out):
    shutil.rmtree(log_of(out, "coupling", "slow_hot").parent)
    with pytest.raises(resim.ResimError, match="corner slow_hot of coupling missing"):
        resim.read_out(out, CORNERS)


def test_missing_out_folder(tmp_path):
    with pytest.raises(resim.ResimError, match="holds no signoff sim run"):
        resim.read_out(tmp_path / "corners", CORNERS)


def test_missing_verdict_line(tmp_path):
    assert "cin_ratio" in resim.require_verdicts(CASES / "corners.out", LIMITS, resim.BENCHES)
    printed = tmp_path / "corners.out"
    printed.write_text("".join(line for line in (CASES / "corners.out").read_text().splitlines(keepends=True)
                               if not line.startswith("row cin_ratio,")))
    with pytest.raises(resim.ResimError, match="no verdict on row cin_ratio"):
        resim.require_verdicts(printed, LIMITS, resim.BENCHES)


# ---------------------------------------------------------------- Monte Carlo

def test_mismatch_spread_against_the_record(tmp_path, winner):
    out = lay_out(CASES / "mismatch", tmp_path / "mismatch")
    corner, summaries = resim.read_mismatch(out, 3, CASES / "mismatch.out", LIMITS)
    rows = resim.compare_mismatch(resim.read_record(write_record(tmp_path, winner)), corner, summaries)
    assert [(row.corner, row.figure) for row in rows] == [("typical", "ratio_p"), ("typical", "ratio_n")]
    assert all(row.agrees for row in rows)

    winner["mismatch"]["ratio_n"] *= 2
    rows = resim.compare_mismatch(resim.read_record(write_record(tmp_path, winner)), corner, summaries)
    assert [row.agrees for row in rows] == [True, False]


def test_mismatch_run_of_another_size_or_without_verdicts(tmp_path):
    out = lay_out(CASES / "mismatch", tmp_path / "mismatch")
    with pytest.raises(resim.ResimError, match="holds 3 samples, not the 40 expected"):
        resim.read_mismatch(out, 40, CASES / "mismatch.out", LIMITS)
    printed = tmp_path / "mismatch.out"
    printed.write_text("Not a sign-off.\n")
    with pytest.raises(resim.ResimError, match="no row verdicts"):
        resim.read_mismatch(out, 3, printed, LIMITS)


# ---------------------------------------------------------------- record

def garble(data, change):
    change(data)
    return json.dumps(data)


GARBLED = {
    "not JSON": (lambda data: '{"cell": "fg_bias_cell",', "is not JSON"),
    "no cell": (lambda data: garble(data, lambda d: d.pop("cell")), "no cell"),
    "trial as text": (lambda data: garble(data, lambda d: d.update(trial="47")), "trial is not a whole number"),
    "missing spec file": (lambda data: garble(data, lambda d: d.update(spec="specs/absent.yaml")),
                          "spec specs/absent.yaml does not exist"),
    "half a pair": (lambda data: garble(data, lambda d: d["corners"]["typical"]["figures"]["transfer_p"][0].pop()),
                    r"typical transfer_p\[0\]: \['slope'\] is not a \[name, value\] pair"),
    "value as text": (lambda data: garble(data, lambda d: d["corners"]["typical"]["figures"]["coupling"][0]
                                          .__setitem__(1, "0.71")), "coupling cin_ratio: '0.71' is not a finite number"),
    "NaN": (lambda data: garble(data, lambda d: d["corners"]["slow_hot"]["figures"]["output_p"][0]
                                .__setitem__(1, math.nan)), "output_p drift_pct: nan is not a finite number"),
    "bench missing": (lambda data: garble(data, lambda d: d["corners"]["slow_hot"]["figures"].pop("coupling")),
                      "corner slow_hot: no figures of coupling"),
    "extra bench": (lambda data: garble(data, lambda d: d["corners"]["typical"]["figures"].update(mode=[])),
                    "bench mode is not one that is simulated again"),
    "no temperature": (lambda data: garble(data, lambda d: d["corners"]["typical"].pop("temp")),
                       "corner typical: no temp"),
    "one sample": (lambda data: garble(data, lambda d: d["mismatch"].update(samples=1)), "1 samples give no sigma"),
    "no ratio_n": (lambda data: garble(data, lambda d: d["mismatch"].pop("ratio_n")), "mismatch: no ratio_n"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_record(tmp_path, winner, case):
    text, message = GARBLED[case][0](winner), GARBLED[case][1]
    path = tmp_path / "winner.json"
    path.write_text(text)
    with pytest.raises(resim.ResimError, match=message):
        resim.read_record(path)


def test_missing_record(tmp_path):
    with pytest.raises(resim.ResimError, match="winner.json cannot be read"):
        resim.read_record(tmp_path / "winner.json")


def test_corner_missing_from_the_record(tmp_path, winner):
    record = resim.read_record(write_record(tmp_path, winner))
    assert resim.choose_corners(record, LIMITS, CORNERS) == CORNERS
    with pytest.raises(resim.ResimError, match="corner fast_cold missing"):
        resim.choose_corners(record, LIMITS)
    del winner["corners"]["slow_hot"]
    record = resim.read_record(write_record(tmp_path, winner))
    with pytest.raises(resim.ResimError, match="corner slow_hot missing"):
        resim.choose_corners(record, LIMITS, CORNERS)
    with pytest.raises(resim.ResimError, match="corner nominal is not a corner of"):
        resim.choose_corners(record, LIMITS, ["nominal"])


def test_record_corner_unlike_the_locked_one(tmp_path, winner):
    winner["corners"]["slow_hot"]["temp"] = -40
    record = resim.read_record(write_record(tmp_path, winner))
    with pytest.raises(resim.ResimError, match="corner slow_hot is ss, -40 C, 3.3 V, but ss, 125 C, 3.3 V"):
        resim.choose_corners(record, LIMITS, ["typical"])


def test_configuration_runs_the_winner_on_its_schematic(tmp_path, winner):
    record = resim.read_record(write_record(tmp_path, winner))
    config = tomllib.loads(resim.write_config(record, tmp_path, LIMITS).read_text())
    assert config["name"] == "fg_bias_cell"
    assert config["include"] == "signoff/fg_bias_cell.limits.toml"
    assert config["library"] == {"cells": ["fg_bias_cell"], "layout": "", "schematic": "cells/fg_bias_cell.spice"}
    assert [(item["name"], item["command"], item["cell"]) for item in config["bench"]] == [
        (name, f".venv/bin/python -m kobfgsizer bench {name} specs/fg_bias_cell.yaml", "fg_bias_cell")
        for name in resim.BENCHES + ("mismatch",)]


# ---------------------------------------------------------------- command line

FAKE_SIGNOFF = """#!{python}
import os, shutil, sys
from pathlib import Path

arguments = sys.argv[1:]
out = Path(arguments[arguments.index("--out") + 1])
kind = "mismatch" if "mismatch" in arguments else "corners"
cases = Path({cases!r})
if os.environ.get("FAKE_SIGNOFF_OUT", "yes") == "yes":
    shutil.copytree(cases / kind, out)
    for path in out.rglob("command.txt"):
        path.rename(path.with_name("command.log"))
print((cases / (kind + ".out")).read_text(), end="")
sys.exit(int(os.environ.get("FAKE_SIGNOFF_EXIT", "0")))
"""


@pytest.fixture
def fake_signoff(tmp_path, monkeypatch):
    """signoff on PATH replaced by one that lays out the case's run and
    prints its verdicts."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "signoff"
    script.write_text(FAKE_SIGNOFF.format(python=sys.executable, cases=str(CASES)))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return script


def command(tmp_path, record, *extra):
    return [str(record), "--work", str(tmp_path / "work"), "--corners", ",".join(CORNERS), *extra]


def test_command_line_agrees_and_writes_its_section(tmp_path, winner, fake_signoff, capsys):
    section = tmp_path / "resim.rst"
    code = resim.main(command(tmp_path, write_record(tmp_path, winner), "-o", str(section)))
    printed = capsys.readouterr().out
    assert code == 0
    assert "resim: trial 47 of fg_bias_cell: all 74 figures agree" in printed
    assert "DISAGREES" not in printed
    text = section.read_text()
    assert text.startswith("Re-simulation of trial 47\n-------------------------\n")
    assert re.search(r"^typical +mismatch +ratio_n +0.0320297 +0.0320297 ", text, re.MULTILINE)
    assert text.endswith("\n\nAll 74 figures agree.\n")
    assert (tmp_path / "work" / "corners.out").is_file() and (tmp_path / "work" / "mismatch.out").is_file()


def test_command_line_lists_the_disagreements(tmp_path, winner, fake_signoff, capsys):
    winner["corners"]["typical"]["figures"]["transfer_p"][2][1] *= 2
    code = resim.main(command(tmp_path, write_record(tmp_path, winner)))
    printed = capsys.readouterr().out
    assert code == 1
    assert "DISAGREES typical transfer_p gain: search 2.01879, signoff sim 1.0094" in printed
    assert "resim: trial 47 of fg_bias_cell: 1 of 74 figures DISAGREE" in printed


def test_command_line_accepts_a_missed_row(tmp_path, winner, fake_signoff, monkeypatch):
    monkeypatch.setenv("FAKE_SIGNOFF_EXIT", "1")
    assert resim.main(command(tmp_path, write_record(tmp_path, winner))) == 0


@pytest.mark.parametrize("setting, value, message", [
    ("FAKE_SIGNOFF_EXIT", "2", "signoff sim: exit 2"),
    ("FAKE_SIGNOFF_OUT", "no", "out folder .*corners not written"),
])
def test_command_line_fails_on_a_broken_signoff_run(tmp_path, winner, fake_signoff, monkeypatch, capsys,
                                                    setting, value, message):
    monkeypatch.setenv(setting, value)
    assert resim.main(command(tmp_path, write_record(tmp_path, winner))) == 2
    assert re.search(message, capsys.readouterr().err)


def test_command_line_fails_on_a_garbled_record(tmp_path, fake_signoff, capsys):
    path = tmp_path / "winner.json"
    path.write_text("[]")
    assert resim.main(command(tmp_path, path)) == 2
    assert "resim: record" in capsys.readouterr().err


def test_command_line_fails_on_a_corner_missing_from_the_record(tmp_path, winner, fake_signoff, capsys):
    assert resim.main([str(write_record(tmp_path, winner)), "--work", str(tmp_path / "work")]) == 2
    assert "corner fast_cold missing" in capsys.readouterr().err


def test_command_line_fails_without_signoff(tmp_path, winner, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert resim.main(command(tmp_path, write_record(tmp_path, winner))) == 2
    assert "resim: signoff: not found on PATH" in capsys.readouterr().err


# ---------------------------------------------------------------- present cell under signoff sim

def search_figures(job):
    cell, name, folder, process, temp, vdd = job
    values, results = bench.run_schematic(cell, blocks.get(cell.block), name, folder, process, temp, vdd)
    return [[figure, value] for figure, value in fg_bias_cell.BENCHES[name](values, results, folder)]


def search_sample(job):
    cell, seed, folder, process, temp, vdd = job

    # signoff's Monte Carlo header is the kit's _mm section with a seed
    def seeded(text):
        return text.replace("\n", f"\n.option seed={seed}\n", 1)

    values, results = bench.run_schematic(cell, blocks.get(cell.block), "mismatch", folder, f"{process}_mm", temp, vdd, edit=seeded)
    return dict(fg_bias_cell.mismatch(values, results, folder))


def search_record(cell, workdir, corners, samples):
    """A record of the present cell, each bench run alone outside signoff."""
    locked = resim.locked_corners(LIMITS)
    places = [(corner, name) for corner in corners for name in resim.BENCHES]
    jobs = [(cell, name, workdir / corner / name, *locked[corner]) for corner, name in places]
    draws = [(cell, seed, workdir / "mismatch" / f"seed_{seed}", *locked["typical"]) for seed in range(1, samples + 1)]
    workers = min(len(os.sched_getaffinity(0)) or 1, len(jobs) + len(draws))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        figures = list(pool.map(search_figures, jobs))
        ratios = list(pool.map(search_sample, draws))

    record = {"cell": cell.cell, "trial": 0, "spec": variant.project_path(DEFAULT),
              "netlist": "cells/fg_bias_cell.spice", "corners": {}, "mismatch": {"samples": samples}}
    for corner in corners:
        process, temp, vdd = locked[corner]
        record["corners"][corner] = {"process": process, "temp": temp, "vdd": vdd, "figures": {}}
    for (corner, name), found in zip(places, figures):
        record["corners"][corner]["figures"][name] = found
    for name in ("ratio_p", "ratio_n"):
        values = [draw[name] for draw in ratios]
        record["mismatch"][name] = statistics.stdev(values) / statistics.fmean(values)
    return record


def test_present_cell_agrees_under_signoff_sim(tmp_path):
    cell = blocks.load(DEFAULT)
    record = search_record(cell, tmp_path / "search", ["typical"], SLOW_SAMPLES)
    result = resim.run(write_record(tmp_path, record), tmp_path / "resim", ["typical"])
    assert len(result.rows) == sum(len(found) for found in record["corners"]["typical"]["figures"].values()) + 2
    assert result.agrees, [(row.bench, row.figure, row.search, row.signoff) for row in result.disagreements]

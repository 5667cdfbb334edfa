# ----------------------------------------------------------------------------
# test_search.py   batch decks, screens and constraints of the search
# ----------------------------------------------------------------------------

import json
import math
import re
import shutil

import optuna
import pytest

from conftest import ROOT
from kobfgsizer import blocks, hand, limits, netlist, search, space as spaces
from kobfgsizer.blocks import fg_bias_cell, fg_mirror_p

SPACE = ROOT / "specs" / "fg_bias_cell.search.yaml"
LIMITS = ROOT / "signoff" / "fg_bias_cell.limits.toml"
BENCHES = ROOT / "signoff" / "fg_bias_cell.benches.toml"
ALLOWANCE = {"c_outp_fg": 1e-18, "c_outn_fg": 3e-18, "c_fg_other": 12e-15}


# ---------------------------------------------------------------- rows

def search_rows():
    space = spaces.load(SPACE)
    return search.rows([limits.load(LIMITS), limits.load(BENCHES)], space.margins, fg_bias_cell.SEARCH_BENCHES)


def test_rows_are_the_binding_rows_of_the_search_benches():
    found = {row.name: row for row in search_rows()}
    assert set(found) == {"pfet_slope", "pfet_gain", "nfet_slope", "pfet_drift", "nfet_drift", "cin_ratio",
                          "fg_model_agreement", "pfet_headroom", "nfet_headroom"}
    assert found["cin_ratio"].low == 0.535
    assert (found["nfet_slope"].low, found["nfet_slope"].high) == (-2.0, -0.5)


def test_corners_are_the_three_locked_ones():
    assert [c.name for c in search.corners(limits.load(LIMITS))] == ["typical", "slow_hot", "fast_cold"]
    with pytest.raises(search.SearchError, match="no \\[\\[corner\\]\\]"):
        search.corners({})


@pytest.mark.parametrize("values, met", [
    ([0.95, 1.05], True),
    ([0.8999, 1.0], False),
    ([1.0, 1.1001], False),
    ([1.1001, 1.0], False),
    ([1.0, 0.8999], False),
])
def test_violation_of_a_two_sided_row(values, met):
    row = search.Row("slope", "transfer_p", "slope", 0.9, 1.1)
    assert (search.violation(row, values) <= 0) is met


def test_violation_of_one_sided_rows_and_no_value():
    low = search.Row("cin", "coupling", "cin_ratio", 0.535, None)
    high = search.Row("drift", "output_p", "drift_pct", None, 2.0)
    assert search.violation(low, [0.535]) <= 0
    assert search.violation(low, [0.5349, 0.7]) > 0
    assert search.violation(low, [0.7, 0.5349]) > 0
    assert search.violation(high, [2.0001]) > 0
    assert search.violation(high, [1.9999]) <= 0
    assert search.violation(high, []) == search.FAILED
    assert search.violation(search.Row("s", "transfer_n", "slope", -2.0, -0.5), [-0.4999]) > 0


# ---------------------------------------------------------------- batch log

LOG = """\
Circuit: * search
BENCH 0 transfer_p
RESULT p_c_total 5.7e-13
DONE 0 transfer_p
BENCH 0 coupling
 Reference value :  0.00000e+00RESULT p_step 0.07
DONE 0 coupling
BENCH 1 transfer_p
FAIL vfg: i(vprogd) never reaches 10n
BENCH 1 coupling
Error: no convergence in dc sweep
DONE 1 coupling
BENCH 2 transfer_p
"""


def test_batch_log_is_split_by_trial_and_bench():
    found = search.segments(LOG)
    assert found[(0, "transfer_p")] == {"results": {"p_c_total": 5.7e-13}, "errors": [], "done": True}
    assert found[(0, "coupling")]["results"] == {"p_step": 0.07}
    assert found[(1, "transfer_p")]["errors"] == ["vfg: i(vprogd) never reaches 10n"]
    assert not found[(1, "transfer_p")]["done"]
    assert found[(1, "coupling")]["errors"] == ["Error: no convergence in dc sweep"]
    assert not found[(2, "transfer_p")]["done"]


@pytest.mark.parametrize("text, message", [
    ("Error: unknown subckt\nBENCH 0 transfer_p\n", "unknown subckt"),
    ("BENCH zero transfer_p\n", "unparsed"),
    ("BENCH 0 transfer_p\nDONE 1 transfer_p\n", "inside bench"),
])
def test_garbled_batch_log_fails(text, message):
    with pytest.raises(search.SearchError, match=message):
        search.segments(text)


def test_garbled_result_line_fails_its_bench():
    found = search.segments("BENCH 0 mode\nRESULT x nan?\nDONE 0 mode\n")
    assert found[(0, "mode")]["errors"]


# ---------------------------------------------------------------- deck

def test_parameters_make_cin_square():
    pairs = dict(fg_bias_cell.parameters({"w_programmer": 6.0, "w_cin": 12.25}))
    assert pairs == {"w_programmer": "6", "w_cin": "12.25", "l_cin": "12.25"}


def test_search_netlist_carries_the_parasitic_allowance():
    space = spaces.load(SPACE)
    text = fg_bias_cell.add_allowance(netlist.render(space.cell, fg_bias_cell, parametric=True), space.cell, ALLOWANCE)
    assert "w={w_programmer} l={l_programmer}" in text
    assert "CPOUTP OUTP   fg     1e-18" in text
    assert "CPFG   fg     VSS    1.2e-14" in text
    assert text.rstrip().endswith(".ends fg_bias_cell")


def test_batch_deck_holds_each_trial_and_bench(tmp_path):
    space = spaces.load(SPACE)
    base = space.sizes_of(space.cell)
    other = dict(base, w_agent_n=3.0, w_cin=11.0)
    job = search.Job(1, search.Corner("typical", "tt", 27.0, 3.3), [(7, base), (9, other)], str(tmp_path),
                     str(SPACE), ALLOWANCE, hand.Constants.read(space.cell, fg_bias_cell.FG_DEVICES), True)
    text, values = search.render_batch(job, space)
    assert text.count("\nreset\n") == 2 + 2 * 2          # a trial's own and the coupling bench's two
    assert "alterparam w_agent_n = 3" in text and "alterparam l_cin = 11" in text
    for index in (0, 1):
        for name in (*fg_bias_cell.SEARCH_BENCHES, fg_bias_cell.OP_BENCH):
            assert f'echo "BENCH {index} {name}"' in text
            assert values[(index, name)]["bench"] == f"t{index}_{name}"
    assert "quit 1" not in text.split(".control")[1]
    assert "w={w_cascode_p} l={l_cascode_p}" in text   # the CASP replica follows
    assert "wrdata t1_output_p_cascode.dat" in text
    agent, programmer = space.cell["agent_p"], space.cell["programmer"]
    assert values[(1, "transfer_p")]["ratio_p"] == pytest.approx((agent.w / agent.l) / (programmer.w / programmer.l))


# ---------------------------------------------------------------- screens

def test_pelgrom_floor_lies_under_the_estimate():
    space = spaces.load(SPACE)
    constants = hand.Constants.read(space.cell, fg_bias_cell.FG_DEVICES)
    floor = fg_bias_cell.pelgrom_floor(space.cell, constants)
    # hand analysis at typical: 5.49 % and 5.80 %
    assert 0.035 < floor["ratio_p"] < 0.0549
    assert 0.035 < floor["ratio_n"] < 0.0580


def trial(number, area, feasible_screen=True, confirmed=None):
    made = search.Trial(number, {}, area, status="simulated", constraints=[0.0 if feasible_screen else 0.1])
    made.confirmed = confirmed
    return made


class Confirmer:
    def __init__(self, passing):
        self.passing, self.asked = passing, []

    def confirm(self, trial):
        self.asked.append(trial.number)
        trial.confirmed = {"ratio_p": 0.05 if trial.number in self.passing else 0.09, "ratio_n": 0.05}
        return trial.feasible


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_confirmation_takes_the_smallest_passing_trial_first(order):
    trials = [trial(0, 300.0), trial(1, 350.0)]
    trials = [trials[index] for index in order]
    confirmer = Confirmer(passing={0, 1})
    best = search.confirm_best(confirmer, trials, None)
    assert best.number == 0 and confirmer.asked == [0]


def test_confirmation_moves_on_when_the_smallest_fails():
    trials = [trial(0, 300.0), trial(1, 350.0), trial(2, 320.0, feasible_screen=False)]
    confirmer = Confirmer(passing={1})
    best = search.confirm_best(confirmer, trials, None)
    assert best.number == 1 and confirmer.asked == [0, 1]
    assert not trials[0].feasible


def test_no_confirmation_for_a_trial_larger_than_the_best():
    best = trial(5, 310.0, confirmed={"ratio_p": 0.05, "ratio_n": 0.05})
    confirmer = Confirmer(passing={0})
    assert search.confirm_best(confirmer, [trial(0, 310.0), trial(1, 400.0)], best) is best
    assert confirmer.asked == []


def test_confirmed_sigma_just_past_the_row_fails():
    made = trial(0, 300.0, confirmed={"ratio_p": 0.0801, "ratio_n": 0.05})
    assert not made.feasible
    made.confirmed = {"ratio_p": 0.08, "ratio_n": 0.08}
    assert made.feasible


# ---------------------------------------------------------------- grid and batches

def test_grid_covers_every_combination_on_the_step():
    space = spaces.load(SPACE)
    points = list(search.grid_points(space, levels=2))
    assert len(points) == 2 ** len(space.names)
    assert {p["w_programmer"] for p in points} == {4.0, 8.0}
    assert {p["w_cin"] for p in points} == {10.0, 14.0}
    for point in points[:50]:
        space.sized(point)


@pytest.mark.parametrize("workers, corners, batches", [(1, 3, 1), (2, 3, 1), (3, 3, 1), (4, 3, 2), (8, 3, 3)])
def test_batches_in_flight_keep_every_worker_busy(workers, corners, batches):
    assert search.concurrent_batches(workers, corners) == batches


def test_storage_is_sqlite_unless_given(tmp_path):
    assert search.storage_url(None, tmp_path) == f"sqlite:///{tmp_path.resolve()}/study.db"
    assert search.storage_url("postgresql://host/db", tmp_path) == "postgresql://host/db"


def test_command_line_refuses_a_bad_count(tmp_path, capsys):
    assert search.main(["run", str(SPACE), "--work", str(tmp_path), "--trials", "0"]) == 2
    assert "--trials: 0" in capsys.readouterr().err


# ---------------------------------------------------------------- study and grid without ngspice

class FakeEvaluator:
    """Area is the sum of the sizes; a trial is feasible when its programmer
    is at least 5 um wide, so the best lies on that edge."""

    def __init__(self, workers=2):
        self.space = spaces.load(SPACE)
        self.workers, self.corners = workers, [None] * 3
        self.runs = self.confirmations = self.batches = 0
        self.rows = []

    def area(self, sizes):
        return sum(sizes.values())

    def constraint_names(self):
        return ["width", "pelgrom_p", "pelgrom_n"]

    def screen(self, trial):
        return True

    def evaluate(self, batches):
        self.batches += len(batches)
        self.runs += 3 * len(batches)
        for batch in batches:
            for trial in batch:
                trial.status = "simulated"
                trial.constraints = [5.0 - trial.sizes["w_programmer"], 0.0, 0.0]

    def confirm(self, trial):
        self.confirmations += 1
        trial.confirmed = {"ratio_p": 0.05, "ratio_n": 0.05}
        return trial.feasible


def test_study_starts_from_the_present_sizes_and_continues_in_its_storage(tmp_path):
    storage = search.storage_url(None, tmp_path)
    evaluator = FakeEvaluator()
    progress = search.Progress("search", stream=open(tmp_path / "progress.txt", "w"))
    trials, best = search.study(evaluator, 6, 3, storage, "fake", 1, progress)
    assert trials[0].sizes == evaluator.space.sizes_of(evaluator.space.cell)
    assert len(trials) == 6 and best.feasible and best.sizes["w_programmer"] >= 5.0
    assert best.area == min(t.area for t in trials if t.feasible)

    # a second worker on the same storage adds its trials to the same study
    more, _ = search.study(FakeEvaluator(), 4, 2, storage, "fake", 2, progress)
    assert len(optuna.load_study(study_name="fake", storage=storage).trials) == 10
    assert more[0].sizes != trials[0].sizes
    progress.stream.close()
    lines = (tmp_path / "progress.txt").read_text().splitlines()
    assert lines[0].startswith("search: 3/6 trials, ") and "ngspice runs 3" in lines[0]
    assert lines[1].startswith("search: 6/6 trials, ") and "ngspice runs 6" in lines[1]


def test_study_is_the_same_for_the_same_seed(tmp_path):
    runs = []
    for folder in ("one", "two"):
        progress = search.Progress("search", stream=open(tmp_path / f"{folder}.txt", "w"))
        trials, _ = search.study(FakeEvaluator(), 5, 5, search.storage_url(None, tmp_path / folder), "fake", 3,
                                 progress)
        runs.append([t.sizes for t in trials])
    assert runs[0] == runs[1]


GRID_POINTS = [{"w_programmer": 4.0, "x": 1.0}, {"w_programmer": 6.0, "x": 9.0}, {"w_programmer": 5.0, "x": 1.0},
               {"w_programmer": 2.0, "x": 0.0}]


def fake_grid(tmp_path, monkeypatch):
    monkeypatch.setattr(search, "grid_points", lambda space, levels: iter(GRID_POINTS))
    return FakeEvaluator(workers=1), search.Progress("grid", stream=open(tmp_path / "progress.txt", "w"))


def test_grid_stops_at_its_first_feasible_point_in_area_order(tmp_path, monkeypatch):
    evaluator, progress = fake_grid(tmp_path, monkeypatch)
    trials, best, count = search.grid(evaluator, 2, progress)
    assert count == 4
    assert best.sizes == {"w_programmer": 5.0, "x": 1.0}
    assert [t.area for t in trials] == [2.0, 5.0, 6.0, 15.0]
    assert evaluator.runs == 3 * 2


def test_grid_records_no_round_past_its_count_of_batches(tmp_path, monkeypatch):
    evaluator, progress = fake_grid(tmp_path, monkeypatch)
    trials, best, _ = search.grid(evaluator, 2, progress, max_batches=1)
    assert best is None
    assert [t.area for t in trials] == [2.0, 5.0]
    assert all(t.status == "simulated" for t in trials)
    assert evaluator.runs == 3


# ---------------------------------------------------------------- adoption and report

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_margin_takes_the_side_nearer_its_limit(order):
    row = search.Row("pfet_slope", "transfer_p", "slope", 0.9, 1.1)
    values = [("slope", 0.93), ("slope", 1.09)]
    figures = {"typical": {"transfer_p": [values[index] for index in order]}}
    found = search._margin_rows([row], [search.Corner("typical", "tt", 27.0, 3.3)], figures)
    assert found == [("pfet_slope", "typical", "1.09", "at least 0.9 and at most 1.1", "0.9 %")]


def test_margin_of_a_missing_figure_fails():
    row = search.Row("cin_ratio", "coupling", "cin_ratio", 0.535, None)
    with pytest.raises(search.SearchError, match="no coupling.cin_ratio at typical"):
        search._margin_rows([row], [search.Corner("typical", "tt", 27.0, 3.3)], {"typical": {}})


class FakeSummary:
    def __init__(self, spread):
        self.spread = spread


@pytest.mark.parametrize("first, adopted", [(0.0650, 0), (0.0651, 1)])
def test_adoption_takes_the_smallest_feasible_trial_under_the_limit(tmp_path, monkeypatch, first, adopted):
    space = spaces.load(SPACE)
    sizes = space.sizes_of(space.cell)
    trials = [{"number": 7, "sizes": dict(sizes, w_cin=12.0), "area_model_um2": 350.0, "feasible": True},
              {"number": 3, "sizes": dict(sizes, w_cin=11.0), "area_model_um2": 340.0, "feasible": True},
              {"number": 5, "sizes": dict(sizes, w_cin=10.0), "area_model_um2": 300.0, "feasible": False}]
    (tmp_path / "trials.json").write_text(json.dumps({"trials": trials}))
    spreads = iter([first, 0.05])
    from kobfgsizer import area, layout, variant
    monkeypatch.setattr(layout, "build", lambda cell, block, work, gds: None)
    monkeypatch.setattr(area, "drawn_area", lambda gds, cell: 1.0)
    monkeypatch.setattr(variant, "monte_carlo", lambda *args, **kwargs: {
        "ratio_p": FakeSummary(next(spreads)), "ratio_n": FakeSummary(0.05)})
    spec_out = tmp_path / "fg_bias_cell.yaml"
    shutil.copyfile(space.source, spec_out)
    outcomes = search.adopt(SPACE, tmp_path / "trials.json", tmp_path / "adopt", 500, 0.065, 3, spec_out=spec_out)
    assert [item["number"] for item in outcomes] == [3, 7][:adopted + 1]
    assert outcomes[-1]["adopted"]
    assert f"w: {12.0 if adopted else 11.0}," in spec_out.read_text()


def test_adoption_without_a_feasible_trial_fails(tmp_path):
    (tmp_path / "trials.json").write_text('{"trials": [{"number": 1, "feasible": false}]}')
    with pytest.raises(search.SearchError, match="no feasible trial"):
        search.adopt(SPACE, tmp_path / "trials.json", tmp_path / "adopt", 500, 0.065, 3)
    (tmp_path / "trials.json").write_text('{"trials": [')
    with pytest.raises(search.SearchError, match="trials .*trials.json: not valid JSON"):
        search.adopt(SPACE, tmp_path / "trials.json", tmp_path / "adopt", 500, 0.065, 3)


def test_report_names_a_missing_input(tmp_path):
    with pytest.raises(search.SearchError, match=f"search {tmp_path}/size/trials.json: cannot be read"):
        search.report(SPACE, tmp_path / "size", tmp_path / "grid", ROOT / "specs" / "fg_bias_cell.area.yaml",
                      "make size", "abc1234")


# ---------------------------------------------------------------- mirror

MIRROR_SPACE = ROOT / "specs" / "fg_mirror_p.search.yaml"
MIRROR_LIMITS = ROOT / "signoff" / "fg_mirror_p.limits.toml"


def mirror_rows():
    space = spaces.load(MIRROR_SPACE)
    tables = search.limit_tables(MIRROR_LIMITS, "fg_mirror_p")
    return search.rows(tables, space.margins, search.pieces(space.cell).SEARCH_BENCHES)


def test_mirror_rows_carry_the_margins_and_leave_out_the_supply_rows():
    found = {row.name: (row.bench, row.low, row.high) for row in mirror_rows()}
    assert found == {
        "mirror_slope": ("transfer", 0.92, 1.08), "mirror_gain": ("transfer", 0.845, 1.205),
        "output_drift": ("output", None, 1.8), "cin_ratio": ("coupling", 0.55, None),
        "fg_model_agreement": ("coupling", None, 1.8), "output_headroom": ("output", 4.0, None)}


def test_mirror_slope_just_past_its_margin_fails():
    row = next(row for row in mirror_rows() if row.name == "mirror_slope")
    assert search.violation(row, [0.92, 1.08]) <= 0
    assert search.violation(row, [1.0801, 1.0]) > 0
    assert search.violation(row, [1.0, 0.9199]) > 0


@pytest.mark.parametrize("margins, message", [
    ({"cin_ratio": (None, 0.9)}, "margins.cin_ratio: the row has no max"),
    ({"output_drift": (0.1, None)}, "margins.output_drift: the row has no min"),
    ({"sequence_ratio": (0.9, 1.1)}, "margins.sequence_ratio: not a row that the search's benches feed"),
])
def test_mirror_margin_without_its_row_fails(margins, message):
    tables = search.limit_tables(MIRROR_LIMITS, "fg_mirror_p")
    with pytest.raises(search.SearchError, match=message):
        search.rows(tables, margins, ("transfer", "output", "coupling"))


def test_mirror_pelgrom_floor_by_hand():
    mirror = fg_mirror_p

    space = spaces.load(MIRROR_SPACE)
    cell = space.sized(dict(space.sizes_of(space.cell), w_unit=8.0, l_unit=8.0))
    constants = mirror.constants(cell)
    # 12 mV um over 8 um is 1.5 mV a unit, 3 mV for the four, at n = 2.3 and 25.865 mV
    spread = math.sqrt(math.expm1((0.003 / (2.3 * 0.0258652)) ** 2))
    assert mirror.pelgrom_floor(cell, constants)["ratio"] == pytest.approx(spread, rel=1e-4)
    # n of 2.0 from the .op in all four units, and one missing figure
    results = {f"unit_{item}_{key}": value for item in mirror.UNITS
               for key, value in (("id", 1e-8), ("gm", 1e-8 / (2.0 * 0.0258652)))}
    estimate = mirror.pelgrom_estimate(cell, results, constants, 27.0)["ratio"]
    assert estimate == pytest.approx(math.sqrt(math.expm1((0.003 / (2.0 * 0.0258652)) ** 2)), rel=1e-4)
    del results["unit_agent_out_gm"]
    with pytest.raises(hand.HandError, match="unit_agent_out_gm missing"):
        mirror.pelgrom_estimate(cell, results, constants, 27.0)


def test_mirror_batch_deck_holds_each_trial_and_bench(tmp_path):
    space = spaces.load(MIRROR_SPACE)
    own = search.pieces(space.cell)
    base = space.sizes_of(space.cell)
    other = dict(base, w_unit=9.0, l_cin=13.25, w_cascode=1.25)
    job = search.Job(1, search.Corner("typical", "tt", 27.0, 3.3), [(0, base), (4, other)], str(tmp_path),
                     str(MIRROR_SPACE), {}, own.constants(space.cell), True)
    text, values = search.render_batch(job, space)
    control = text.split(".control")[1]
    assert "quit 1" not in control and control.count("break") > 0
    assert "alterparam w_unit = 9" in text and "alterparam l_cin = 13.25" in text
    assert "alterparam w_tunnel = 1" in text            # the devices outside the space too
    for index in (0, 1):
        for name in (*own.SEARCH_BENCHES, own.OP_BENCH):
            assert f'echo "BENCH {index} {name}"' in text
            assert values[(index, name)]["steps"] == own.STEPS
    assert "w={w_cascode} l={l_cascode}" in text       # the CASP replica follows
    assert "pwl(0 1.65 5e-06 1.65" in text              # VMID steps for the coupling bench
    assert "RESULT unit_agent_out_gm" in text


def test_mirror_area_is_the_drawn_box(tmp_path):
    from kobfgsizer import area, layout
    mirror = fg_mirror_p

    space = spaces.load(MIRROR_SPACE)
    measure = area.Area(space, mirror, tmp_path / "probes")
    sizes = space.sizes_of(space.cell)
    gds = tmp_path / "fg_mirror_p.gds"
    layout.build(space.cell, blocks.get(space.cell.block), tmp_path / "draw", gds)
    width, height = area.drawn_box(gds, "fg_mirror_p")
    assert measure(sizes) == pytest.approx(width * height, abs=1e-6)
    assert measure.magic_runs == 2                      # every role in one run, and the ring

    # kept probes cost no Magic run, in this study or the next
    assert measure(sizes) == pytest.approx(width * height, abs=1e-6)
    again = area.Area(space, mirror, tmp_path / "probes")
    assert again(sizes) == pytest.approx(width * height, abs=1e-6) and again.magic_runs == 0


def test_mirror_area_without_magic_fails(tmp_path, monkeypatch):
    from kobfgsizer import area
    mirror = fg_mirror_p

    space = spaces.load(MIRROR_SPACE)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(area.AreaError, match="magic: not found on PATH"):
        area.Area(space, mirror, tmp_path / "probes")(space.sizes_of(space.cell))


def test_mirror_smoke_search_runs_end_to_end(tmp_path, capsys):
    # 8 trials in batches of 4 with 3 workers took 52 s here
    work = tmp_path / "smoke"
    assert search.main(["run", str(MIRROR_SPACE), "--work", str(work), "--trials", "8", "--batch", "4",
                        "--workers", "3"]) == 0
    data = json.loads((work / "trials.json").read_text())
    assert data["summary"]["trials"] == 8 and data["summary"]["feasible"] >= 1
    winner = json.loads((work / "winner.json").read_text())
    assert winner["cell"] == "fg_mirror_p" and set(winner["mismatch"]) == {"samples", "ratio"}
    assert set(winner["corners"]["fast_cold"]["figures"]) == {"transfer", "output", "coupling"}
    assert "best trial" in capsys.readouterr().out


# ---------------------------------------------------------------- mirror report

MIRROR_RUN = ROOT / "tests" / "cases" / "search" / "mirror" / "size"


def mirror_report(size_dir, grid_dir=None):
    return search.report(MIRROR_SPACE, size_dir, grid_dir, ROOT / "specs" / "fg_mirror_p.area.yaml",
                         "make size-report SPEC=specs/fg_mirror_p.yaml", "abc1234")


def test_mirror_report_without_its_study_folder_fails(tmp_path, capsys):
    with pytest.raises(search.SearchError, match=f"search {tmp_path}/size/trials.json: cannot be read"):
        mirror_report(tmp_path / "size")
    assert search.main(["report", str(MIRROR_SPACE), "--work", str(tmp_path / "size"), "-o",
                        str(tmp_path / "out.rst")]) == 2
    assert "cannot be read" in capsys.readouterr().err and not (tmp_path / "out.rst").exists()


def test_mirror_report_names_its_figures_and_leaves_out_the_model_and_grid(monkeypatch):
    monkeypatch.setattr(search, "study_seconds", lambda storage, name: 52)
    text = mirror_report(MIRROR_RUN)
    assert "ratio_p" not in text and "ratio_n" not in text
    assert "The Pelgrom estimate of the winner is 5.81 % (ratio), against the screen of 6.2 %." in text
    assert "The 40 seeds of CI gave 6.35 % on its schematic." in text
    assert "Trial  Search (um2)  Drawn (um2)  Samples  ratio   Adopted" in text
    assert "0      588.0         588.0        20       5.55 %  yes" in text
    assert re.search(r"\nmirror_slope +fast_cold ", text) and re.search(r"\nnot placed by the floorplan +1\n", text)
    assert "The fg_mirror_p search fits no area model" in text and "It adds no parasitic allowance" in text
    assert "Allowance (fF)" not in text and "parasitic allowance of section 2" not in text
    assert "No coarse grid was run for fg_mirror_p (make size-grid)" in text and "Best area" not in text
    assert "2 Area model" in text and "4 Coarse grid" in text and "All 64 figures agree." in text


@pytest.mark.parametrize("garble, message", [
    ("winner of the bias cell", "a trial of fg_bias_cell, not of fg_mirror_p"),
    ("grid of the bias cell", "its points are not of the fg_mirror_p space"),
    ("winner without its ratio", "'ratio' is missing from the run's records"),
])
def test_mirror_report_of_a_garbled_run_fails(tmp_path, monkeypatch, garble, message):
    monkeypatch.setattr(search, "study_seconds", lambda storage, name: 52)
    size_dir, grid_dir = tmp_path / "size", tmp_path / "grid"
    shutil.copytree(MIRROR_RUN, size_dir)
    winner = json.loads((size_dir / "winner.json").read_text())
    if garble == "winner of the bias cell":
        winner["cell"] = "fg_bias_cell"
    if garble == "winner without its ratio":
        del winner["pelgrom"]["ratio"]
    (size_dir / "winner.json").write_text(json.dumps(winner))
    bias_sizes = spaces.load(SPACE).sizes_of(spaces.load(SPACE).cell)
    search.write_json(grid_dir / "trials.json", {"summary": {}, "trials": [{"sizes": bias_sizes}]})
    with pytest.raises(search.SearchError, match=message):
        mirror_report(size_dir, grid_dir if garble.startswith("grid") else None)

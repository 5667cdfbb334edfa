# ----------------------------------------------------------------------------
# search.py   Optuna search of a block's sizes
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import (area as areas, bench, blocks, hand, layout, limits as limits_file, montecarlo, netlist, revision,
               space as spaces, variant)

ROOT = Path(__file__).resolve().parents[2]

ERROR = re.compile(r"singular matrix|timestep too small|no convergence|error", re.I)
MARKER = re.compile(r"(?:BENCH|DONE|RESULT|FAIL) \S.*$")

FAILED = 1.0                # constraint value of a row that could not be measured


class SearchError(Exception):
    pass


# ============================================================================
# rows and corners
# ============================================================================

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    low: float | None
    high: float | None


def limit_tables(limits_path, cell):
    """The locked limits and, where the cell has one, its benches file with
    the own rows."""
    tables = [limits_file.load(limits_path)]
    benches_path = Path(limits_path).with_name(f"{cell}.benches.toml")
    if benches_path.is_file():
        tables.append(limits_file.load(benches_path))
    return tables


def corners(limits):
    found = [Corner(c["name"], c["process"], float(c["temp"]), float(c["vdd"])) for c in limits.get("corner", [])]
    if not found:
        raise SearchError("limits: no [[corner]]")
    return found


def rows(tables, margins, benches):
    """The binding rows that the search's benches feed at the locked corners,
    with the search's own margins in place of a row's limit where they are
    tighter. A margin is the least value, or a (low, high) pair."""
    found = []
    for table in tables:
        for spec in table.get("spec", []):
            bench_name, _, figure = spec.get("figure", "").partition(".")
            if bench_name not in benches or spec.get("stretch"):
                continue
            if "corner" in spec or "vdd" in spec or "temp" in spec or "at" in spec:
                continue
            low, high = spec.get("min"), spec.get("max")
            margin = margins.get(spec["name"])
            margin = (margin, None) if isinstance(margin, (int, float)) else margin or (None, None)
            if margin[0] is not None:
                if low is None:
                    raise SearchError(f"margins.{spec['name']}: the row has no min to tighten")
                low = max(low, margin[0])
            if margin[1] is not None:
                if high is None:
                    raise SearchError(f"margins.{spec['name']}: the row has no max to tighten")
                high = min(high, margin[1])
            found.append(Row(spec["name"], bench_name, figure, low, high))
    if not found:
        raise SearchError("limits: no row that the search's benches feed")
    named = {row.name for row in found}
    for name in margins:
        if name != "pelgrom_sigma" and name not in named:
            raise SearchError(f"margins.{name}: not a row that the search's benches feed")
    return found


def violation(row, values):
    """How far the worst of a row's values lies past its limit, in parts of
    the limit; not above zero when the row is met."""
    if not values:
        return FAILED
    scale = lambda limit: max(abs(limit), 1e-12)
    worst = -math.inf
    if row.low is not None:
        worst = max(worst, (row.low - min(values)) / scale(row.low))
    if row.high is not None:
        worst = max(worst, (max(values) - row.high) / scale(row.high))
    return worst


# ============================================================================
# batch deck
# ============================================================================

def control(environment, name, values, own):
    """One bench's control block, rendered alone with its own values."""
    template = environment.get_template(f"{values.get('template', name)}.sp.j2")
    macros = environment.get_template(own.MACROS).make_module(values)
    names = {**values, "m": macros}
    if name == own.OP_BENCH:
        names["device_op"] = template.make_module(names).device_op
    return own.batch_control("".join(template.blocks["control"](template.new_context(names))).strip("\n"))


@dataclass
class Job:
    """One corner of one batch, run by one worker."""
    number: int
    corner: Corner
    trials: list             # (trial number, sizes)
    workdir: str
    space_path: str
    allowance: dict
    constants: object
    pelgrom: bool


def render_batch(job, space):
    workdir = Path(job.workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    corner = job.corner
    header = bench.kit_header(workdir / "header.spice", space.cell, corner.process, corner.temp, corner.vdd)
    own = pieces(space.cell)
    cells = workdir / "cells.spice"
    cells.write_text(own.add_allowance(netlist.render(space.cell, own, parametric=True), space.cell, job.allowance))

    environment = bench.environment()
    names = bench_names(own, job.pelgrom)
    trials, values = [], {}
    for index, (number, sizes) in enumerate(job.trials):
        cell = space.sized(sizes)
        benches = []
        for name in names:
            bench_values = bench.context(cell, own, name, str(header), str(cells), corner.vdd, corner.temp)
            bench_values = own.search_values(bench_values)
            bench_values.update(bench=f"t{index}_{name}", batch=True)
            if name == own.OP_BENCH:
                bench_values.update(own.op_values(cell))
            values[(index, name)] = bench_values
            benches.append((name, control(environment, name, bench_values, own)))
        trials.append({"index": index, "number": number, "params": own.parameters(sizes, cell), "benches": benches})

    deck = dict(values[(0, own.SEARCH_BENCHES[0])])
    deck.update(own.deck_values(environment, values, trials))
    text = environment.get_template(f"{own.DECK}.sp.j2").render(**deck)
    return text, values


def bench_names(own, pelgrom):
    return [*own.SEARCH_BENCHES, own.OP_BENCH] if pelgrom else list(own.SEARCH_BENCHES)


def segments(text):
    """Results, failures and completion of each trial's benches in a batch
    log; a line before the first bench belongs to the whole batch."""
    found, current = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        # ngspice's notes on stderr can land after a partial line of stdout
        marker = MARKER.search(line)
        if marker:
            line = marker.group(0)
        words = line.split()
        if line.startswith("BENCH "):
            try:
                current = (int(words[1]), words[2])
            except (IndexError, ValueError):
                raise SearchError(f"batch log line {number}: unparsed {line!r}") from None
            found[current] = {"results": {}, "errors": [], "done": False}
            continue
        if current is None:
            if ERROR.search(line) and "warning" not in line.lower():
                raise SearchError(f"batch log line {number}: {line.strip()}")
            continue
        segment = found[current]
        if line.startswith("DONE "):
            segment["done"] = words[1:3] == [str(current[0]), current[1]]
            if not segment["done"]:
                raise SearchError(f"batch log line {number}: {line!r} inside bench {current}")
        elif line.startswith("RESULT "):
            try:
                segment["results"][words[1]] = float(words[2])
            except (IndexError, ValueError):
                segment["errors"].append(f"unparsed line {line!r}")
        elif line.startswith("FAIL "):
            segment["errors"].append(line[5:].strip())
        elif ERROR.search(line) and "warning" not in line.lower():
            segment["errors"].append(line.strip())
    return found


def run_batch(job):
    """Every trial of a batch at one corner: figures by bench, or the reason
    that a bench gave none."""
    space = spaces.load(job.space_path)
    text, values = render_batch(job, space)
    workdir = Path(job.workdir)
    deck = workdir / "batch.sp"
    deck.write_text(text)
    (workdir / ".spiceinit").write_text("set num_threads=1\n")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SearchError("ngspice: not found on PATH")

    # stdout line-buffered and stderr into the same file, so that each
    # error lands inside the trial and bench that caused it
    log = workdir / "batch.log"
    with open(log, "w") as handle:
        result = subprocess.run(["stdbuf", "-oL", ngspice, "-b", deck.name], cwd=workdir,
                                stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    if result.returncode != 0:
        raise SearchError(f"ngspice: exit {result.returncode} (log {log})")
    found = segments(log.read_text())

    own = pieces(space.cell)
    outcomes = []
    for index, (number, sizes) in enumerate(job.trials):
        cell = space.sized(sizes)
        figures, failures, pelgrom = {}, {}, {}
        for name in bench_names(own, job.pelgrom):
            segment = found.get((index, name))
            if segment is None:
                failures[name] = "not run"
                continue
            if segment["errors"] or not segment["done"]:
                failures[name] = "; ".join(segment["errors"]) or "stopped early"
                continue
            try:
                if name == own.OP_BENCH:
                    pelgrom = own.pelgrom_estimate(cell, segment["results"], job.constants, job.corner.temp)
                else:
                    figures[name] = own.BENCHES[name](values[(index, name)], segment["results"], workdir)
            except (bench.BenchError, hand.HandError, KeyError) as error:
                failures[name] = str(error)
        outcomes.append({"number": number, "figures": figures, "failures": failures, "pelgrom": pelgrom})
    return outcomes


# ============================================================================
# block pieces
# ============================================================================

def pieces(cell):
    """The search pieces of a cell's block, from its description."""
    return spaces.pieces(cell.block)


@dataclass
class Trial:
    number: int
    sizes: dict
    area: float
    status: str = "queued"          # screened, simulated, failed
    constraints: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)        # corner -> bench -> [(name, value)]
    failures: dict = field(default_factory=dict)
    pelgrom: dict = field(default_factory=dict)
    confirmed: dict | None = None   # 40-seed sigma/mean of each ratio
    limit: float = 0.08             # row 5, set from the limits file

    @property
    def passes_screen(self):
        return self.status == "simulated" and all(value <= 0 for value in self.constraints)

    @property
    def feasible(self):
        return self.passes_screen and self.confirmed is not None and \
            all(value <= self.limit for value in self.confirmed.values())


# ============================================================================
# evaluation
# ============================================================================

class Evaluator:
    """Runs trials in batches at every corner and keeps the count of
    ngspice runs and 40-seed confirmations."""

    def __init__(self, space_path, workdir, workers, limits_path, area_path, samples=None):
        self.space_path = str(space_path)
        self.space = spaces.load(space_path)
        self.workdir = Path(workdir).resolve()
        self.workers = workers
        self.own = pieces(self.space.cell)
        self.mismatch_rows = self.own.MISMATCH_ROWS
        tables = limit_tables(limits_path, self.space.cell.cell)
        self.limits = tables[0]
        self.corners = corners(self.limits)
        self.rows = rows(tables, self.space.margins, self.own.SEARCH_BENCHES)
        limits = [spec["max"] for spec in self.limits.get("spec", []) if spec["name"] in self.mismatch_rows.values()]
        if len(limits) != len(self.mismatch_rows):
            raise SearchError(f"limits: rows {', '.join(self.mismatch_rows.values())} are not all given with a max")
        self.sigma_limit = min(limits)
        self.measure, self.allowance = areas.of(self.space, self.own, self.workdir, area_path)
        self.constants = self.own.constants(self.space.cell)
        self.samples = self.space.samples if samples is None else samples
        self.runs = 0
        self.confirmations = 0
        self.batches = 0
        self.undrawn = {}

    def area(self, sizes):
        """Area of a trial; one that the floorplan cannot place has none."""
        try:
            return self.measure(sizes)
        except layout.LayoutError as error:
            self.undrawn[tuple(sizes.items())] = str(error)
            return math.inf

    def constraint_names(self):
        names = [f"{row.name}@{corner.name}" for row in self.rows for corner in self.corners]
        return names + [f"pelgrom_{side}" for side in self.mismatch_rows]

    def screen(self, trial):
        """Sim-free Pelgrom floor; a trial under it is simulated."""
        if math.isinf(trial.area):
            trial.status = "undrawn"
            trial.failures["floorplan"] = self.undrawn.get(tuple(trial.sizes.items()), "no area")
            trial.constraints = [FAILED] * len(self.constraint_names())
            return False
        floor = self.own.pelgrom_floor(self.space.sized(trial.sizes), self.constants)
        worst = max(floor[side] - self.space.margins["pelgrom_sigma"] for side in self.mismatch_rows)
        if worst > 0:
            trial.status = "screened"
            trial.pelgrom = floor
            trial.constraints = [0.0] * (len(self.rows) * len(self.corners)) + \
                [floor[side] - self.space.margins["pelgrom_sigma"] for side in self.mismatch_rows]
            return False
        return True

    def evaluate(self, batches):
        """Simulate a list of batches (each a list of trials) at every corner."""
        jobs = []
        for batch in batches:
            self.batches += 1
            for corner in self.corners:
                folder = self.workdir / "batches" / f"{self.batches:04d}_{corner.name}"
                jobs.append(Job(self.batches, corner, [(t.number, t.sizes) for t in batch], str(folder),
                                self.space_path, self.allowance, self.constants,
                                corner.process == "tt" and corner.temp == 27.0))
        with concurrent.futures.ProcessPoolExecutor(max_workers=min(self.workers, len(jobs))) as pool:
            results = list(pool.map(run_batch, jobs))
        self.runs += len(jobs)

        by_number = {trial.number: trial for batch in batches for trial in batch}
        for job, outcomes in zip(jobs, results):
            for outcome in outcomes:
                trial = by_number[outcome["number"]]
                trial.figures[job.corner.name] = outcome["figures"]
                for name, reason in outcome["failures"].items():
                    trial.failures[f"{name}@{job.corner.name}"] = reason
                if outcome["pelgrom"]:
                    trial.pelgrom = outcome["pelgrom"]
        for trial in by_number.values():
            self.judge(trial)

    def judge(self, trial):
        trial.status = "simulated" if not trial.failures else "failed"
        values = []
        for row in self.rows:
            for corner in self.corners:
                figures = trial.figures.get(corner.name, {}).get(row.bench)
                found = [value for name, value in figures or [] if name == row.figure]
                values.append(violation(row, found) if figures else FAILED)
        for side in self.mismatch_rows:
            sigma = trial.pelgrom.get(side)
            values.append(FAILED if sigma is None else sigma - self.space.margins["pelgrom_sigma"])
        trial.constraints = values
        trial.limit = self.sigma_limit

    def confirm(self, trial):
        """The 40 seeds that CI runs, on the trial's schematic."""
        self.confirmations += 1
        folder = self.workdir / "confirm" / f"{trial.number:04d}"
        spec_path, schematic = write_variant(self.space, trial.sizes, folder, self.allowance)
        try:
            summaries = variant.monte_carlo(self.space.cell.cell, spec_path, schematic, folder, self.samples,
                                            figures=tuple(self.mismatch_rows), cores=self.workers)
        except variant.VariantError as error:
            raise SearchError(str(error)) from None
        trial.confirmed = {side: summaries[side].spread for side in self.mismatch_rows}
        return trial.feasible


def write_variant(space, sizes, folder, allowance=None):
    """Specification and netlist of one point of the space; the netlist
    carries the parasitic allowance when one is given."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = space.sized(sizes)
    spec_path = folder / f"{cell.cell}.yaml"
    shutil.copyfile(space.source, spec_path)
    spaces.write_sizes(spec_path, cell)
    schematic = folder / f"{cell.cell}.spice"
    own = pieces(cell)
    text = netlist.render(cell, own)
    schematic.write_text(text if allowance is None else own.add_allowance(text, cell, allowance))
    return spec_path, schematic


# ============================================================================
# Optuna study
# ============================================================================

def storage_url(storage, workdir):
    """SQLite in the work folder unless an RDB URL is given."""
    if storage:
        return storage
    path = Path(workdir).resolve() / "study.db"
    path.parent.mkdir(parents=True, exist_ok=True)
    return f"sqlite:///{path}"


def suggest(trial, space):
    sizes = {}
    for name, (low, high) in space.bounds.items():
        sizes[name] = round(trial.suggest_float(name, low, high, step=space.step), 3)
    return sizes


def concurrent_batches(workers, corners):
    """Batches in flight together, so that every worker has a deck."""
    return max(1, -(-workers // corners))


class Progress:
    def __init__(self, label, stream=sys.stdout):
        self.label, self.stream = label, stream
        self.best, self.best_runs = None, None

    def update(self, evaluator, trials, total):
        feasible = [trial for trial in trials if trial.feasible]
        if feasible:
            best = min(feasible, key=lambda trial: trial.area)
            if self.best is None or best.area < self.best.area:
                self.best, self.best_runs = best, evaluator.runs
        best = f"{self.best.area:.1f} um2 (trial {self.best.number})" if self.best else "none"
        print(f"{self.label}: {len(trials)}/{total} trials, {len(feasible)} feasible, best {best}, "
              f"ngspice runs {evaluator.runs}, 40-seed confirmations {evaluator.confirmations}",
              file=self.stream, flush=True)


def confirm_best(evaluator, trials, best):
    """Confirm, smallest first, each trial that passes the screen and would
    become the best; a larger one cannot win, so it is left unconfirmed."""
    for trial in sorted((t for t in trials if t.passes_screen and t.confirmed is None), key=lambda t: t.area):
        if best is not None and trial.area >= best.area:
            break
        if evaluator.confirm(trial):
            return trial
    return best


def study(evaluator, trials_count, batch_size, storage, name, seed, progress):
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    sampler = optuna.samplers.TPESampler(seed=seed)
    optuna_study = optuna.create_study(study_name=name, storage=storage, sampler=sampler,
                                       direction="minimize", load_if_exists=True)
    space = evaluator.space
    if not optuna_study.trials:
        optuna_study.enqueue_trial(space.sizes_of(space.cell))

    trials, best = [], None
    in_flight = concurrent_batches(evaluator.workers, len(evaluator.corners))
    while len(trials) < trials_count:
        asked, batches = [], []
        for _ in range(in_flight):
            batch = []
            for _ in range(min(batch_size, trials_count - len(trials) - len(asked))):
                handle = optuna_study.ask()
                sizes = suggest(handle, space)
                trial = Trial(handle.number, sizes, evaluator.area(sizes))
                asked.append((handle, trial))
                if evaluator.screen(trial):
                    batch.append(trial)
            if batch:
                batches.append(batch)
        if batches:
            evaluator.evaluate(batches)
        trials += [trial for _, trial in asked]
        best = confirm_best(evaluator, trials, best)

        names = evaluator.constraint_names()
        for handle, trial in asked:
            for name, value in zip(names, trial.constraints, strict=True):
                handle.set_constraint(name, value)
            confirmed = 0.0 if trial.confirmed is None else max(v - trial.limit for v in trial.confirmed.values())
            handle.set_constraint("confirmed", confirmed)
            handle.set_user_attr("status", trial.status)
            optuna_study.tell(handle, trial.area)
        progress.update(evaluator, trials, trials_count)
    return trials, best


# ============================================================================
# coarse grid
# ============================================================================

def grid_points(space, levels=2):
    """Every combination of the levels of each parameter: the centres of
    equal parts of its range, on the step."""
    axes = []
    for name, (low, high) in space.bounds.items():
        values = []
        for part in range(levels):
            value = low + (high - low) * (2 * part + 1) / (2 * levels)
            values.append(round(low + round((value - low) / space.step) * space.step, 3))
        axes.append(sorted(set(values)))
    for combination in itertools.product(*axes):
        yield dict(zip(space.bounds, combination))


def grid(evaluator, batch_size, progress, levels=2, max_batches=None):
    """The grid's points in order of model area, simulated batch by batch
    until one is feasible, which is then the grid's best."""
    points = sorted(grid_points(evaluator.space, levels), key=evaluator.area)
    trials, best = [], None
    in_flight = concurrent_batches(evaluator.workers, len(evaluator.corners))
    queue = iter(points)
    number = 0
    while best is None:
        batches, walked = [], []
        for _ in range(in_flight):
            batch = []
            while len(batch) < batch_size:
                sizes = next(queue, None)
                if sizes is None:
                    break
                trial = Trial(number, sizes, evaluator.area(sizes))
                number += 1
                walked.append(trial)
                if evaluator.screen(trial):
                    batch.append(trial)
            if batch:
                batches.append(batch)
        # a round past the count of batches is left out of the record whole
        if not batches or max_batches is not None and evaluator.batches + len(batches) > max_batches:
            break
        trials += walked
        evaluator.evaluate(batches)
        best = confirm_best(evaluator, trials, best)
        progress.update(evaluator, trials, len(points))
    return trials, best, len(points)


# ============================================================================
# records
# ============================================================================

def trial_record(trial):
    area = None if math.isinf(trial.area) else round(trial.area, 3)
    return {"number": trial.number, "sizes": trial.sizes, "area_model_um2": area,
            "status": trial.status, "feasible": trial.feasible, "constraints": trial.constraints,
            "pelgrom": trial.pelgrom, "confirmed": trial.confirmed, "failures": trial.failures}


def winner_record(evaluator, trial, folder):
    """The winner as the re-simulation reads it."""
    spec_path, schematic = write_variant(evaluator.space, trial.sizes, folder, evaluator.allowance)
    return {
        "cell": evaluator.space.cell.cell,
        "trial": trial.number,
        "sizes": trial.sizes,
        "spec": variant.project_path(spec_path),
        "netlist": variant.project_path(schematic),
        "area_model_um2": round(trial.area, 3),
        "corners": {corner.name: {"process": corner.process, "temp": corner.temp, "vdd": corner.vdd,
                                  "figures": {name: [[figure, value] for figure, value in figures]
                                              for name, figures in trial.figures[corner.name].items()}}
                    for corner in evaluator.corners},
        "mismatch": {"samples": evaluator.samples, **trial.confirmed},
        "pelgrom": trial.pelgrom,
    }


def write_json(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


# ============================================================================
# adoption
# ============================================================================

def adopt(space_path, trials_path, workdir, samples, limit, candidates, spec_out=None):
    """The smallest feasible trials in turn, drawn and run through a
    Monte Carlo of the extracted netlist; the first whose every ratio stays
    at or under the limit is written into the specification."""
    space = spaces.load(space_path)
    mismatch_rows = pieces(space.cell).MISMATCH_ROWS
    data = read_json(trials_path, "trials")
    feasible = sorted((t for t in data.get("trials", []) if t.get("feasible")), key=lambda t: t["area_model_um2"])
    if not feasible:
        raise SearchError(f"{trials_path}: no feasible trial")

    outcomes = []
    for record in feasible[:candidates]:
        folder = Path(workdir).resolve() / f"{record['number']:04d}"
        cell = space.sized(record["sizes"])
        spec_path, schematic = write_variant(space, record["sizes"], folder)
        gds = folder / "gds" / f"{cell.cell}.gds"
        try:
            layout.build(cell, blocks.get(cell.block), folder / "layout", gds)
            summaries = variant.monte_carlo(cell.cell, spec_path, schematic, folder / "mc", samples, layout=gds,
                                            figures=tuple(mismatch_rows))
        except (layout.LayoutError, variant.VariantError) as error:
            raise SearchError(f"trial {record['number']}: {error}") from None
        spreads = {side: summaries[side].spread for side in mismatch_rows}
        passed = all(value <= limit for value in spreads.values())
        outcomes.append({"number": record["number"], "area_model_um2": record["area_model_um2"],
                         "drawn_um2": areas.drawn_area(gds, cell.cell), "samples": samples,
                         **spreads, "adopted": passed})
        found = ", ".join(f"{side} {100 * value:.2f} %" for side, value in spreads.items())
        print(f"adopt: trial {record['number']}, {found} over {samples} samples of the extracted netlist, "
              f"{'adopted' if passed else 'refused'} against {100 * limit:.1f} %", flush=True)
        if passed:
            spaces.write_sizes(spec_out or space.source, cell)
            break
    return outcomes


# ============================================================================
# report
# ============================================================================

def read_json(path, what):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise SearchError(f"{what} {path}: cannot be read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise SearchError(f"{what} {path}: not valid JSON ({error})") from None


def _sizes_rows(before, after):
    return [(name, f"{before[name]:g}", f"{after[name]:g}") for name in before]


def _margin_rows(rows, corners, figures):
    """Each row's value nearest its limit at each corner, with the margin as
    a share of that limit."""
    found = []
    for row in rows:
        for corner in corners:
            values = [value for name, value in figures[corner.name].get(row.bench, []) if name == row.figure]
            if not values:
                raise SearchError(f"winner: no {row.bench}.{row.figure} at {corner.name}")
            sides, limit = [], []
            if row.low is not None:
                sides.append(((min(values) - row.low) / max(abs(row.low), 1e-12), min(values)))
                limit.append(f"at least {row.low:g}")
            if row.high is not None:
                sides.append(((row.high - max(values)) / max(abs(row.high), 1e-12), max(values)))
                limit.append(f"at most {row.high:g}")
            margin, worst = min(sides)
            found.append((row.name, corner.name, f"{worst:.4g}", " and ".join(limit), f"{100 * margin:.1f} %"))
    return found


def study_seconds(storage, name):
    """Wall time of a study from its own trial records, first start to
    last completion, so that it holds for a study that several machines
    shared."""
    import optuna

    try:
        trials = optuna.load_study(study_name=name, storage=storage).trials
    except KeyError:
        raise SearchError(f"study {name} is not in {storage}") from None
    starts = [trial.datetime_start for trial in trials if trial.datetime_start]
    ends = [trial.datetime_complete for trial in trials if trial.datetime_complete]
    if not starts or not ends:
        raise SearchError(f"study {name} has no finished trial")
    return round((max(ends) - min(starts)).total_seconds())


NUMBERS = {1: "one", 2: "two", 3: "three", 4: "four", 5: "five", 6: "six"}


def report(space_path, size_dir, grid_dir, area_path, command, commit):
    """The sizing document: the study, its winner, the re-simulation, the
    grid beside it and the adoption run. A block whose search fits no area
    model, or a study with no grid run (grid_dir None), gets a sentence in
    place of that section's tables."""
    try:
        grid_dir = None if grid_dir is None else Path(grid_dir)
        return _document(space_path, Path(size_dir), grid_dir, area_path, command, commit)
    except KeyError as error:
        raise SearchError(f"report: {error} is missing from the run's records") from None


def _document(space_path, size_dir, grid_dir, area_path, command, commit):
    space = spaces.load(space_path)
    cell = space.cell.cell
    own = pieces(space.cell)
    sides = list(own.MISMATCH_ROWS)
    study_data = read_json(size_dir / "trials.json", "search")
    winner = read_json(size_dir / "winner.json", "winner")
    if winner.get("cell") != cell:
        raise SearchError(f"winner {size_dir / 'winner.json'}: a trial of {winner.get('cell')}, not of {cell}")
    adopted = read_json(size_dir / "adopt.json", "adoption")
    grid_data = None
    if grid_dir is not None:
        grid_data = read_json(grid_dir / "trials.json", "grid")
        if any(set(trial["sizes"]) != set(space.bounds) for trial in grid_data["trials"]):
            raise SearchError(f"grid {grid_dir / 'trials.json'}: its points are not of the {cell} space")

    # a block's search measures a fitted model or its own way, and names its
    # allowance through its pieces
    model = areas.load(area_path) if own.AREA_MODEL else None
    allowance = {key: getattr(model, key) for key in areas.PARASITICS} if model else \
        areas.of(space, own, size_dir, area_path)[1]
    area_name = "model area" if model else "drawn area"

    resim_path = size_dir / "resim.rst"
    try:
        resim_text = resim_path.read_text().strip()
    except OSError as error:
        raise SearchError(f"re-simulation {resim_path}: cannot be read ({error.strerror})") from None
    search_summary = study_data["summary"]
    search_seconds = study_seconds(storage_url(None, size_dir), search_summary["study"])
    tables = limit_tables(variant.limits_path(cell), cell)
    found_corners = corners(tables[0])
    figures = {name: {bench_name: [(f, v) for f, v in pairs] for bench_name, pairs in entry["figures"].items()}
               for name, entry in winner["corners"].items()}

    title = f"{cell} sizing search"
    netlist_text = "the schematic with the parasitic allowance of section 2" if allowance else "the bare schematic"
    out = montecarlo.opening("kobfgsizer.search", title, command, commit,
                             f"The search ran on {netlist_text}, at the "
                             f"{NUMBERS.get(len(found_corners), len(found_corners))} locked corners, and the winner "
                             "was then drawn and run through signoff's Monte Carlo on its extracted netlist.")

    def section(number, name):
        out.extend([f"{number} {name}", "-" * (len(name) + len(str(number)) + 1), ""])

    # study and winner
    section(1, "Search")
    out.append(f"An Optuna study (TPE, seed {search_summary['seed']}) of {search_summary['trials']} trials in batches "
               f"of {search_summary['batch']} minimised the {'area model' if model else 'drawn area'} subject to "
               f"rows 1 to 5 with the margins of {Path(space_path).name}. The table below gives the counts of the run.")
    out.append("")
    undrawn = sum(trial["status"] == "undrawn" for trial in study_data["trials"])
    counts = [("trials", search_summary["trials"]), ("simulated", search_summary["simulated"]),
              ("passed over by the Pelgrom floor", search_summary["screened"]),
              *([("not placed by the floorplan", undrawn)] if undrawn else []),
              ("feasible (40 seeds confirmed)", search_summary["feasible"]),
              ("ngspice runs", search_summary["ngspice_runs"]),
              ("ngspice runs to reach the best", search_summary["runs_at_best"]),
              ("40-seed confirmations", search_summary["confirmations"]),
              ("workers", search_summary["workers"]),
              ("wall time of the study's trials (s)", search_seconds)]
    out += [montecarlo.table(("Item", "Count"), [(name, str(value)) for name, value in counts]), ""]
    out.append(f"The winner is trial {winner['trial']}, at {winner['area_model_um2']:.1f} um2 "
               f"{'by the area model' if model else 'of drawn area'}. "
               "Its sizes are given below beside the sizes that it replaced (um).")
    out.append("")
    previous = study_data["trials"][0]["sizes"]
    out += [montecarlo.table(("Parameter", "Before", "Winner"), _sizes_rows(previous, winner["sizes"])), ""]
    out.append("Each binding row's worst value at each corner is given below, with its margin to the limit "
               "as a share of the limit. The search's own figures are those of its batched benches.")
    out.append("")
    margin = _margin_rows(rows(tables, space.margins, own.SEARCH_BENCHES), found_corners, figures)
    out += [montecarlo.table(("Row", "Corner", "Worst", "Limit", "Margin"), margin), ""]
    estimate = montecarlo.words(f"{100 * winner['pelgrom'][side]:.2f} % ({side})" for side in sides)
    confirmed = montecarlo.words(f"{100 * winner['mismatch'][side]:.2f} %" for side in sides)
    out.append(f"The Pelgrom estimate of the winner is {estimate}, against the screen of "
               f"{100 * space.margins['pelgrom_sigma']:.1f} %. The {winner['mismatch']['samples']} seeds of CI gave "
               f"{confirmed} on its schematic.")
    out.append("")

    # area model
    section(2, "Area model")
    if model:
        out.append(f"The area model ({variant.project_path(model.source)}) is the product of a width and a height, "
                   f"each the largest of its terms, which follow the floorplan code. Its coefficients were fitted to "
                   f"{model.fit_layouts} generated layouts, and {model.held_out_layouts} more were left out of the fit "
                   f"and compared with it afterwards. The largest error was {model.fit_error_pct:.3f} % on the fitted "
                   f"layouts and {model.held_out_error_pct:.3f} % on those left out. The search adds the parasitic "
                   "allowance below to the netlist, the largest of each coupling over the same layouts' extraction.")
        out.append("")
        out += [montecarlo.table(("Coupling", "Allowance (fF)"),
                                 [("OUTP to fg", f"{1e15 * model.c_outp_fg:.4f}"),
                                  ("OUTN to fg", f"{1e15 * model.c_outn_fg:.4f}"),
                                  ("fg to VSS, all other nets", f"{1e15 * model.c_fg_other:.3f}")]), ""]
    else:
        measured = (f"The {cell} search fits no area model, so this section has no model or fit to give. It takes "
                    "a trial's area as the drawn box of the block's floorplan, placed on probe shapes of the trial's "
                    "own devices.")
        if allowance:
            out += [f"{measured} It adds the parasitic allowance below to the netlist.", ""]
            out += [montecarlo.table(("Coupling", "Allowance (fF)"),
                                     [(name, f"{1e15 * value:.4f}") for name, value in allowance.items()]), ""]
        else:
            out += [f"{measured} It adds no parasitic allowance to the netlist.", ""]

    # re-simulation
    section(3, "Re-simulation")
    lines = resim_text.splitlines()
    if len(lines) > 1 and set(lines[1]) == {"-"}:
        lines = lines[2:]
    out += ["\n".join(lines).strip(), ""]

    # grid
    section(4, "Coarse grid")
    if grid_data is None:
        out += [f"No coarse grid was run for {cell} (make size-grid), so the search is not set beside one.", ""]
    else:
        grid_summary = grid_data["summary"]
        out.append(f"A full grid of {grid_summary['levels']} levels a parameter ({grid_summary['points']} points) "
                   f"was walked in order of {area_name}, with the same benches, screen and confirmation, until its "
                   "first feasible point, which is its best. The table below sets it beside the search.")
        out.append("")
        grid_best = grid_summary["best_area_um2"]
        walked = [trial["area_model_um2"] for trial in grid_data["trials"] if trial["status"] in ("simulated", "failed")]
        passed_over = sum(trial["status"] == "screened" for trial in grid_data["trials"])
        header = ("Method", "Best area (um2)", "ngspice runs to reach it", "ngspice runs", "Wall time (s)")
        out += [montecarlo.table(header, [
            ("search", f"{search_summary['best_area_um2']:.1f}", str(search_summary["runs_at_best"]),
             str(search_summary["ngspice_runs"]), str(search_seconds)),
            ("grid", "none found" if grid_best is None else f"{grid_best:.1f}",
             "not reached" if grid_best is None else str(grid_summary["runs_at_best"]),
             str(grid_summary["ngspice_runs"]), str(grid_summary.get("elapsed_s", "not recorded")))]), ""]
        if grid_best is None and walked:
            out += [f"The grid stopped at its count of batches after simulating {len(walked)} points "
                    f"from {min(walked):.1f} um2 to {max(walked):.1f} um2 of {area_name} and passing over "
                    f"{passed_over} on the Pelgrom floor. None was feasible, so its best lies above "
                    f"{max(walked):.1f} um2.", ""]

    # adoption
    section(5, "Adoption")
    ratios = {1: "its ratio", 2: "both ratios"}.get(len(sides), "every ratio")
    out.append("Each feasible trial, smallest first, was drawn and run through signoff's Monte Carlo of its "
               f"extracted netlist. The first to stay at or under the adoption limit on {ratios} was written "
               "into the specification.")
    out.append("")
    header = ("Trial", "Model (um2)" if model else "Search (um2)", "Drawn (um2)", "Samples", *sides, "Adopted")
    out += [montecarlo.table(header, [
        (str(item["number"]), f"{item['area_model_um2']:.1f}", f"{item['drawn_um2']:.1f}", str(item["samples"]),
         *(f"{100 * item[side]:.2f} %" for side in sides), "yes" if item["adopted"] else "no")
        for item in adopted]), ""]
    return "\n".join(out)


# ============================================================================
# command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kobfgsizer.search")
    parser.add_argument("mode", choices=("run", "grid", "adopt", "report"))
    parser.add_argument("space", help="search space, specs/CELL.search.yaml")
    parser.add_argument("--work", required=True)
    parser.add_argument("--trials", type=int, help="trial count (default: the space's)")
    parser.add_argument("--batch", type=int, help="trials a deck (default: the space's)")
    parser.add_argument("--samples", type=int, help="Monte Carlo samples of a confirmation (default: the space's)")
    parser.add_argument("--storage", help="Optuna RDB storage URL (default: SQLite in the work folder)")
    parser.add_argument("--study", help="study name (default: CELL-seed-SEED)")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--levels", type=int, default=2, help="grid levels a parameter")
    parser.add_argument("--max-batches", type=int, help="grid: stop after this many batches")
    parser.add_argument("--area", help="area model (default: specs/CELL.area.yaml)")
    parser.add_argument("--limits", help="limits file (default: signoff/CELL.limits.toml)")
    parser.add_argument("--adopt-samples", type=int, default=500)
    parser.add_argument("--adopt-limit", type=float, default=0.065)
    parser.add_argument("--candidates", type=int, default=3)
    parser.add_argument("--grid-work", help="report: the grid's work folder (none when no grid was run)")
    parser.add_argument("--command", help="report: the command to name in the document")
    parser.add_argument("-o", "--output", help="report: the document to write")
    args = parser.parse_args(argv)

    try:
        space = spaces.load(args.space)
        cell = space.cell.cell
        work = Path(args.work)
        if args.mode == "report":
            if not args.output:
                raise SearchError("report: -o is needed")
            try:
                commit = revision.describe(ROOT)
            except revision.RevisionError as error:
                raise SearchError(str(error)) from None
            text = report(args.space, work, args.grid_work, args.area or ROOT / "specs" / f"{cell}.area.yaml",
                          args.command or "make size", commit)
            Path(args.output).write_text(text + "\n")
            print(f"report: {args.output}")
            return 0
        if args.mode == "adopt":
            outcomes = adopt(args.space, work / "trials.json", work / "adopt", args.adopt_samples,
                             args.adopt_limit, args.candidates)
            write_json(work / "adopt.json", outcomes)
            return 0 if outcomes and outcomes[-1]["adopted"] else 1

        for count in ("trials", "batch", "samples", "workers", "levels"):
            value = getattr(args, count)
            if value is not None and value < 1:
                raise SearchError(f"--{count}: {value} is not a positive count")
        evaluator = Evaluator(args.space, work, args.workers, args.limits or variant.limits_path(cell),
                              args.area or ROOT / "specs" / f"{cell}.area.yaml", args.samples)
        batch = args.batch or space.batch
        progress = Progress("grid" if args.mode == "grid" else "search")
        started = time.monotonic()
        if args.mode == "grid":
            trials, best, points = grid(evaluator, batch, progress, args.levels, args.max_batches)
            summary = {"mode": "grid", "levels": args.levels, "points": points}
        else:
            trials_count = args.trials or space.trials
            name = args.study or f"{cell}-seed-{space.seed}"
            trials, best = study(evaluator, trials_count, batch, storage_url(args.storage, work), name,
                                 space.seed, progress)
            summary = {"mode": "search", "study": name, "seed": space.seed}
        summary.update(trials=len(trials), simulated=sum(t.status in ("simulated", "failed") for t in trials),
                       screened=sum(t.status == "screened" for t in trials),
                       feasible=sum(t.feasible for t in trials), batch=batch,
                       workers=args.workers, ngspice_runs=evaluator.runs,
                       confirmations=evaluator.confirmations, samples=evaluator.samples,
                       runs_at_best=progress.best_runs, elapsed_s=round(time.monotonic() - started),
                       best=None if best is None else best.number,
                       best_area_um2=None if best is None else round(best.area, 3))
        write_json(work / "trials.json", {"summary": summary, "constraints": evaluator.constraint_names() + ["confirmed"],
                                          "trials": [trial_record(trial) for trial in trials]})
        if best is None:
            print(f"{args.mode}: no feasible trial in {len(trials)}", file=sys.stderr)
            return 1
        write_json(work / "winner.json", winner_record(evaluator, best, work / "winner"))
        print(f"{args.mode}: best trial {best.number}, {best.area:.1f} um2 of area, "
              f"{evaluator.runs} ngspice runs ({progress.best_runs} to reach it)")
    except (SearchError, spaces.SpaceError, areas.AreaError, hand.HandError, limits_file.LimitsError) as error:
        print(f"search: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

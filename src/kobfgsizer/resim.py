# ----------------------------------------------------------------------------
# resim.py   search winner simulated again by signoff sim
# ----------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from . import blocks, limits as limits_file, montecarlo, space as spaces, variant, verdicts
from .blocks import fg_bias_cell

ROOT = Path(__file__).resolve().parents[2]

BENCHES = fg_bias_cell.SEARCH_BENCHES
MISMATCH = "mismatch"
RELATIVE, ABSOLUTE = "relative", "absolute"


@dataclass(frozen=True)
class Tolerance:
    kind: str            # relative (to signoff sim's value) or absolute (in the figure's unit)
    limit: float

    def difference(self, search, signoff):
        if self.kind == ABSOLUTE:
            return abs(search - signoff)
        if signoff == 0:
            return 0.0 if search == 0 else math.inf
        return abs(search - signoff) / abs(signoff)

    def text(self, value):
        return f"{100 * value:.3g} %" if self.kind == RELATIVE else f"{value:.3g}"


# Both sides run the same bench code on the same netlist and models. The
# search's decks are batched, sweep on the coarser steps of the block's
# STEPS and leave out the floating decks' rshunt and gmin options. The
# effect of each on the present cell is noted against its figure, and every
# limit is at least twice that, catches a factor of 2 or a swapped sign and,
# where the figure follows the corner, lies under the least spread between
# the locked corners.
TOLERANCES = {
    # transfer_p, transfer_n
    "slope":              Tolerance(RELATIVE, 1e-2),    # steps 0.4 %, c_total_ff shows a wrong corner
    "gain":               Tolerance(RELATIVE, 1e-3),    # steps 1e-6, corners 0.01 % apart, c_total_ff shows one
    "prog_min_a":         Tolerance(RELATIVE, 3e-2),    # least point of the sweep, one 1 mV step is 2.5 %
    "c_total_ff":         Tolerance(RELATIVE, 3e-4),    # steps 0.008 %, corners 0.06 % apart
    # output_p, output_n
    "drift_pct":          Tolerance(RELATIVE, 1e-2),    # steps 0.08 %, corners 15 % apart
    "drift_bare_pct":     Tolerance(RELATIVE, 5e-3),    # steps 0.005 %, corners 12 % apart
    "bare_drain_gap_v":   Tolerance(ABSOLUTE, 1e-4),    # V, about 1 mV against the 10 mV check
    "headroom_rail_v":    Tolerance(RELATIVE, 2e-3),    # steps 0.005 %, corners 15 % apart
    "headroom_out_v":     Tolerance(RELATIVE, 2e-3),    # steps 0.001 %, corners 7 % apart
    "headroom_ut":        Tolerance(RELATIVE, 2e-3),    # steps 0.005 %, corners 2 % apart
    # coupling
    "cin_ratio":          Tolerance(RELATIVE, 2e-3),    # options 0.007 %, corners 0.4 % apart
    "fg_step_error_pct":  Tolerance(ABSOLUTE, 0.15),    # % points, can be near zero; options 0.003, corners 0.19 apart
    "c_total_ff_p":       Tolerance(RELATIVE, 3e-4),    # as c_total_ff
    "c_total_ff_n":       Tolerance(RELATIVE, 3e-4),    # as c_total_ff
    "cin_over_ct_p":      Tolerance(RELATIVE, 1e-3),    # steps 0.008 %, corners 0.2 % apart
    "cin_over_ct_n":      Tolerance(RELATIVE, 1e-3),    # steps 0.008 %, corners 0.2 % apart
    "out_fg_ratio":       Tolerance(ABSOLUTE, 1e-6),    # zero on a bare schematic, about 4e-6 with parasitics
    # mismatch, sigma/mean of the same seeds through signoff sim on both sides
    "ratio_p":            Tolerance(RELATIVE, 5e-3),
    "ratio_n":            Tolerance(RELATIVE, 5e-3),
}

FIGURE_LINE = re.compile(r"^(?P<name>[A-Za-z_]\w*) = (?P<value>\S+)$")


class ResimError(Exception):
    pass


@dataclass(frozen=True)
class Comparison:
    corner: str
    bench: str
    figure: str
    search: float
    signoff: float
    tolerance: Tolerance

    @property
    def difference(self):
        return self.tolerance.difference(self.search, self.signoff)

    @property
    def agrees(self):
        return self.difference <= self.tolerance.limit


@dataclass(frozen=True)
class Result:
    record: dict
    corners: list
    rows: list

    @property
    def disagreements(self):
        return [row for row in self.rows if not row.agrees]

    @property
    def agrees(self):
        return not self.disagreements


# ============================================================================
# record
# ============================================================================

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ResimError(f"{where}: {value!r} is not a finite number")
    return float(value)


KINDS = {str: "a string", int: "a whole number", dict: "a table", (int, float): "a number"}


def _field(node, key, kind, where):
    if not isinstance(node, dict) or key not in node:
        raise ResimError(f"{where}: no {key}")
    if not isinstance(node[key], kind) or isinstance(node[key], bool):
        raise ResimError(f"{where}: {key} is not {KINDS[kind]}")
    return node[key]


def _figures(node, where):
    if not isinstance(node, list):
        raise ResimError(f"{where}: not a list of [name, value] pairs")
    figures = []
    for index, pair in enumerate(node):
        if not (isinstance(pair, list) and len(pair) == 2 and isinstance(pair[0], str)):
            raise ResimError(f"{where}[{index}]: {pair!r} is not a [name, value] pair")
        figures.append((pair[0], _number(pair[1], f"{where} {pair[0]}")))
    return figures


def block_pieces(cell, where):
    """Benches, mismatch figures and own tolerances of a cell's search."""
    try:
        own = spaces.pieces(cell)
    except (spaces.SpaceError, blocks.BlockError) as error:
        raise ResimError(f"{where}: {error}") from None
    tolerances = {figure: Tolerance(kind, limit) for figure, (kind, limit) in own.TOLERANCES.items()}
    return tuple(own.SEARCH_BENCHES), tuple(own.MISMATCH_ROWS), tolerances


def read_record(path):
    """The search's winner, with every figure as a (name, value) list."""
    path = Path(path)
    try:
        raw = json.loads(path.read_text())
    except OSError as error:
        raise ResimError(f"record {path} cannot be read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise ResimError(f"record {path} is not JSON ({error})") from None
    where = f"record {path}"

    # identity and files
    record = {"path": path}
    record["cell"] = _field(raw, "cell", str, where)
    record["benches"], record["mismatch_figures"], record["tolerances"] = block_pieces(record["cell"], where)
    record["trial"] = _field(raw, "trial", int, where)
    for key in ("spec", "netlist"):
        record[key] = _field(raw, key, str, where)
        if not project_file(record[key]).is_file():
            raise ResimError(f"{where}: {key} {record[key]} does not exist")

    # figures at each corner
    record["corners"] = {}
    for corner, node in _field(raw, "corners", dict, where).items():
        at = f"{where} corner {corner}"
        entry = {"process": _field(node, "process", str, at),
                 "temp": _number(_field(node, "temp", (int, float), at), f"{at} temp"),
                 "vdd": _number(_field(node, "vdd", (int, float), at), f"{at} vdd"),
                 "figures": {}}
        figures = _field(node, "figures", dict, at)
        for bench in figures:
            if bench not in record["benches"]:
                raise ResimError(f"{at}: bench {bench} is not one that is simulated again")
        for bench in record["benches"]:
            if bench not in figures:
                raise ResimError(f"{at}: no figures of {bench}")
            entry["figures"][bench] = _figures(figures[bench], f"{at} {bench}")
        record["corners"][corner] = entry

    # Monte Carlo
    node = _field(raw, MISMATCH, dict, where)
    samples = _field(node, "samples", int, f"{where} {MISMATCH}")
    if samples < 2:
        raise ResimError(f"{where} {MISMATCH}: {samples} samples give no sigma")
    record[MISMATCH] = {"samples": samples}
    for name in record["mismatch_figures"]:
        record[MISMATCH][name] = _number(_field(node, name, (int, float), f"{where} {MISMATCH}"),
                                         f"{where} {MISMATCH} {name}")
    return record


def project_file(path):
    path = Path(path)
    return path if path.is_absolute() else ROOT / path


def locked_corners(limits):
    try:
        return limits_file.corners(limits)
    except limits_file.LimitsError as error:
        raise ResimError(str(error)) from None


def choose_corners(record, limits, names=None):
    """The corners to simulate again; each must be a locked corner that the
    record holds under the same process, temperature and supply."""
    locked = locked_corners(limits)
    where = f"record {record['path']}"
    for corner, entry in record["corners"].items():
        if corner not in locked:
            raise ResimError(f"{where}: corner {corner} is not a corner of {limits}")
        process, temp, vdd = locked[corner]
        if (entry["process"], entry["temp"], entry["vdd"]) != (process, temp, vdd):
            raise ResimError(f"{where}: corner {corner} is {entry['process']}, {entry['temp']:g} C, "
                             f"{entry['vdd']:g} V, but {process}, {temp:g} C, {vdd:g} V in {limits}")
    chosen = list(locked) if names is None else list(names)
    if not chosen:
        raise ResimError("no corner chosen")
    for corner in chosen:
        if corner not in locked:
            raise ResimError(f"corner {corner} is not a corner of {limits}")
        if corner not in record["corners"]:
            raise ResimError(f"{where}: corner {corner} missing")
    return chosen


# ============================================================================
# signoff sim
# ============================================================================

def write_config(record, workdir, limits):
    """Configuration of the re-simulation: the locked limits, the winner's
    netlist as the only view and the benches run on the winner's sizes."""
    return variant.write_config(Path(workdir) / "resim.toml", record["cell"], project_file(record["spec"]),
                                project_file(record["netlist"]), record["benches"] + (MISMATCH,))


def simulate(config, benches, samples, out, log, corners=None):
    """One signoff sim run from the project's root into its own out folder;
    the rows are signoff's to judge."""
    try:
        variant.sim(config, benches, out, log, samples, corners=corners)
    except variant.VariantError as error:
        raise ResimError(str(error)) from None


def require_verdicts(log, limits, benches):
    """signoff must have printed a verdict on each row of the benches run."""
    try:
        rows = limits_file.load(limits).get("spec", [])
        printed = verdicts.read(log)
    except (limits_file.LimitsError, verdicts.VerdictError) as error:
        raise ResimError(str(error)) from None
    wanted = [row.get("name") for row in rows if str(row.get("figure", "")).split(".")[0] in benches]
    if not wanted:
        raise ResimError(f"limits {limits}: no row of {', '.join(benches)}")
    for name in wanted:
        if name not in printed:
            raise ResimError(f"{log}: no verdict on row {name}")
    return printed


# ============================================================================
# out folder
# ============================================================================

def read_log(path):
    """A bench's printed figures, in order."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ResimError(f"{path} cannot be read ({error.strerror})") from None
    figures = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line.strip())
        try:
            value = float(match["value"]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ResimError(f"{path} line {number}: unparsed line {line.strip()!r}")
        figures.append((match["name"], value))
    if not figures:
        raise ResimError(f"{path}: no figures")
    return figures


def bench_log(out, bench, corner):
    return Path(out) / "spec" / bench / corner / "command.log"


def read_out(out, corners, benches=BENCHES):
    """Every bench's figures at each corner of a signoff sim out folder."""
    out = Path(out)
    if not (out / "spec").is_dir():
        raise ResimError(f"{out / 'spec'} does not exist, so {out} holds no signoff sim run")
    found = {}
    for corner in corners:
        for bench in benches:
            if not bench_log(out, bench, corner).parent.is_dir():
                raise ResimError(f"{out}: corner {corner} of {bench} missing")
        found[corner] = {bench: read_log(bench_log(out, bench, corner)) for bench in benches}
    return found


# ============================================================================
# comparison
# ============================================================================

def tolerance_of(figure, where, own=None):
    tolerances = {**TOLERANCES, **(own or {})}
    if figure not in tolerances:
        raise ResimError(f"{where}: no tolerance for figure {figure}")
    return tolerances[figure]


def compare_bench(corner, bench, search, signoff, source, own=None):
    """Figures of one bench at one corner, position by position."""
    where = f"{corner} {bench}"
    names, printed = [name for name, _ in search], [name for name, _ in signoff]
    if names != printed:
        ours, theirs = Counter(names), Counter(printed)
        for name in ours:
            if name not in theirs:
                raise ResimError(f"{where}: figure {name} of the record missing from {source}")
        for name in theirs:
            if name not in ours:
                raise ResimError(f"{where}: figure {name} of {source} missing from the record")
        if len(names) != len(printed):
            raise ResimError(f"{where}: {len(names)} figures in the record, {len(printed)} in {source}")
        index = next(k for k, (a, b) in enumerate(zip(names, printed)) if a != b)
        raise ResimError(f"{where}: figure {index + 1} is {names[index]} in the record, "
                         f"{printed[index]} in {source}")
    return [Comparison(corner, bench, name, value, other, tolerance_of(name, where, own))
            for (name, value), (_, other) in zip(search, signoff)]


def compare_corners(record, found, corners, out=None):
    rows = []
    for corner in corners:
        for bench in record["benches"]:
            source = bench_log(out, bench, corner) if out is not None else "signoff sim"
            rows += compare_bench(corner, bench, record["corners"][corner]["figures"][bench],
                                  found[corner][bench], source, record["tolerances"])
    return rows


def read_mismatch(out, samples, log, limits, figures=montecarlo.FIGURES):
    """sigma/mean of each ratio over the samples, checked against signoff's
    own verdict on its row."""
    try:
        run = montecarlo.read_run(out, samples, figures)
        summaries = montecarlo.summarize(run)
        montecarlo.read_verdicts(log, montecarlo.read_limits(limits), summaries)
    except montecarlo.MonteCarloError as error:
        raise ResimError(f"{MISMATCH}: {error}") from None
    return run[0].corner, summaries


def compare_mismatch(record, corner, summaries):
    return [Comparison(corner, MISMATCH, name, record[MISMATCH][name], summaries[name].spread,
                       tolerance_of(name, f"{corner} {MISMATCH}", record["tolerances"]))
            for name in record["mismatch_figures"]]


# ============================================================================
# run
# ============================================================================

def run(record_path, workdir, corners=None):
    """Simulate the record's winner again and compare every figure."""
    record = read_record(record_path)
    limits = variant.limits_path(record["cell"])
    chosen = choose_corners(record, limits, corners)
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    config = write_config(record, workdir, limits)

    # benches at the corners
    out, log = workdir / "corners", workdir / "corners.out"
    simulate(config, record["benches"], 0, out, log, corners)
    require_verdicts(log, limits, record["benches"])
    rows = compare_corners(record, read_out(out, chosen, record["benches"]), chosen, out)

    # Monte Carlo
    samples = record[MISMATCH]["samples"]
    out, log = workdir / MISMATCH, workdir / f"{MISMATCH}.out"
    simulate(config, (MISMATCH,), samples, out, log)
    rows += compare_mismatch(record, *read_mismatch(out, samples, log, limits, record["mismatch_figures"]))
    return Result(record, chosen, rows)


# ============================================================================
# report
# ============================================================================

HEADER = ("Corner", "Bench", "Figure", "Search", "signoff sim", "Difference", "Tolerance", "Status")


def table_rows(rows):
    return [(row.corner, row.bench, row.figure, f"{row.search:.6g}", f"{row.signoff:.6g}",
             row.tolerance.text(row.difference), row.tolerance.text(row.tolerance.limit),
             "agrees" if row.agrees else "DISAGREES") for row in rows]


def summary(result):
    count, missed = len(result.rows), len(result.disagreements)
    head = f"trial {result.record['trial']} of {result.record['cell']}"
    if missed:
        return f"{head}: {missed} of {count} figures DISAGREE"
    return f"{head}: all {count} figures agree"


def listed(names):
    names = list(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def render(result):
    record = result.record
    title = f"Re-simulation of trial {record['trial']}"
    corners = f"the {listed(result.corners)} corner{'s' if len(result.corners) > 1 else ''}"
    count, missed = len(result.rows), len(result.disagreements)
    closing = f"{missed} of {count} figures disagree." if missed else f"All {count} figures agree."
    text = [
        montecarlo.heading(title, "-"),
        f"Trial {record['trial']} of the {record['cell']} search was simulated again by ``signoff sim`` on "
        f"its schematic ({record['netlist']}) at {corners}, and its mismatch bench over "
        f"{record[MISMATCH]['samples']} samples. The table below compares each figure with the search's own "
        "value, position by position within its bench. A relative tolerance is given in %, an absolute one in "
        "the figure's own unit, and the mismatch figures are sigma/mean.",
        montecarlo.table(HEADER, table_rows(result.rows)),
        closing,
    ]
    return "\n\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kobfgsizer.resim",
                                     description="Simulate a search winner again with signoff sim.")
    parser.add_argument("record", help="the search's winner record (JSON)")
    parser.add_argument("--work", required=True, help="run folder")
    parser.add_argument("--corners", help="locked corners to simulate, with commas between them")
    parser.add_argument("-o", "--output", help="reStructuredText section to write")
    args = parser.parse_args(argv)
    corners = args.corners.split(",") if args.corners else None
    try:
        result = run(args.record, args.work, corners)
        if args.output:
            Path(args.output).write_text(render(result))
    except ResimError as error:
        print(f"resim: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"resim: {error.filename}: {error.strerror}", file=sys.stderr)
        return 2

    print(montecarlo.table(HEADER, table_rows(result.rows)))
    for row in result.disagreements:
        print(f"DISAGREES {row.corner} {row.bench} {row.figure}: search {row.search:.6g}, "
              f"signoff sim {row.signoff:.6g}, difference {row.tolerance.text(row.difference)} "
              f"(tolerance {row.tolerance.text(row.tolerance.limit)})")
    print(f"resim: {summary(result)}")
    return 0 if result.agrees else 1


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------------
# montecarlo.py   mismatch Monte Carlo datasheet of a block
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import shlex
import statistics
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

from . import blocks, limits as limits_file, revision, verdicts

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "fg_bias_cell.limits.toml"

BENCH = "mismatch"
FIGURES = ("ratio_p", "ratio_n")     # the bias cell's, for callers that name none
STATISTIC = "sigma/mean"
PLOT_BYTES = 200_000
VERDICT_TOLERANCE = 1e-4      # signoff prints seven digits

SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+)_sample_\d+$")
SEED_LINE = re.compile(r"^\s*\.option\s+seed\s*=\s*(?P<seed>\d+)\s*$", re.IGNORECASE | re.MULTILINE)
FIGURE_NAME = re.compile(r"^\s*(?P<name>\w+)")
SPEC_ROW = re.compile(r"^#\s*-+\s*(?P<row>row \d+):")
ROW_NAME = re.compile(r"^\s*name\s*=\s*\"(?P<name>\w+)\"")


class MonteCarloError(Exception):
    pass


@dataclass(frozen=True)
class Sample:
    folder: Path
    corner: str
    seed: int
    figures: dict


@dataclass(frozen=True)
class Summary:
    figure: str
    count: int
    mean: float
    sigma: float

    @property
    def spread(self):
        return self.sigma / self.mean


@dataclass(frozen=True)
class Limit:
    row: str
    figure: str
    samples: int
    about: str
    section: str | None = None

    # The histogram's axis takes the row's about text up to its operating
    # point, which names the quantity (output/input current ratio).
    @property
    def label(self):
        return self.about.partition(" at ")[0] or self.figure.rpartition(".")[2]


# ---------------------------------------------------------------- run folder

def read_figures(log, names=FIGURES):
    try:
        text = log.read_text()
    except OSError as error:
        raise MonteCarloError(f"{log} cannot be read ({error.strerror})") from None

    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        head = FIGURE_NAME.match(line)
        if not head or head["name"] not in names:
            continue
        name = head["name"]
        where = f"{log} line {number}"
        if name in figures:
            raise MonteCarloError(f"{where}: {name} is printed twice")
        value = re.fullmatch(rf"\s*{name}\s*=\s*(\S+)\s*", line)
        try:
            figures[name] = float(value[1]) if value else math.nan
        except ValueError:
            figures[name] = math.nan
        if not math.isfinite(figures[name]):
            raise MonteCarloError(f"{where}: garbled {name} line {line.strip()!r}")

    for name in names:
        if name not in figures:
            raise MonteCarloError(f"{log}: no {name} line")
    return {name: figures[name] for name in names}


def read_seed(header):
    try:
        text = header.read_text()
    except OSError as error:
        raise MonteCarloError(f"{header} cannot be read ({error.strerror})") from None
    seeds = SEED_LINE.findall(text)
    if len(seeds) != 1:
        raise MonteCarloError(f"{header}: {len(seeds)} .option seed lines, not one")
    return int(seeds[0])


def read_run(run, samples, figures=FIGURES, bench=BENCH):
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise MonteCarloError(f"{folder} does not exist, so {run} holds no {bench} run")

    # sample folders
    found = []
    for entry in sorted(folder.iterdir()):
        if not entry.is_dir():
            continue
        name = SAMPLE_FOLDER.match(entry.name)
        if not name:
            raise MonteCarloError(f"{entry} is not a sample folder (CORNER_sample_N)")
        found.append((entry, name["corner"]))
    if len(found) != samples:
        raise MonteCarloError(f"{folder} holds {len(found)} samples, not the {samples} expected")

    # figures and seeds
    read = [Sample(entry, corner, read_seed(entry / "header.spice"), read_figures(entry / "command.log", figures))
            for entry, corner in found]

    # one corner, one draw
    corners = sorted({sample.corner for sample in read})
    if len(corners) != 1:
        raise MonteCarloError(f"{folder} mixes the corners {', '.join(corners)}")
    seeds = sorted(sample.seed for sample in read)
    for previous, seed in zip(seeds, seeds[1:]):
        if seed != previous + 1:
            raise MonteCarloError(f"{folder}: seeds are not consecutive ({previous} then {seed})")
    return sorted(read, key=lambda sample: sample.seed)


def summarize(samples):
    if len(samples) < 2:
        raise MonteCarloError(f"a sigma needs at least 2 samples, and {len(samples)} were read")
    summaries = {}
    for name in samples[0].figures:
        values = [sample.figures[name] for sample in samples]

        # Sigma divides by n-1, as in signoff's sigma/mean rows.
        summary = Summary(name, len(values), statistics.fmean(values), statistics.stdev(values))
        if summary.mean <= 0:
            raise MonteCarloError(f"{name}: mean {summary.mean:.6g} is not positive, so sigma/mean has no meaning")
        summaries[name] = summary
    return summaries


# ---------------------------------------------------------------- limits

def read_sections(path):
    """Row of the specification, as its ruled comment names it, of each
    spec row."""
    sections, section = {}, None
    for line in Path(path).read_text().splitlines():
        if heading := SPEC_ROW.match(line):
            section = heading["row"]
        elif (name := ROW_NAME.match(line)) and section:
            sections[name["name"]] = section
    return sections


def read_limits(path):
    """The mismatch rows, those that take samples, by the figure that each
    summarizes."""
    try:
        rows = limits_file.load(path).get("spec", [])
    except limits_file.LimitsError as error:
        raise MonteCarloError(str(error)) from None
    sections = read_sections(path)

    limits = {}
    for row in rows:
        if "samples" not in row:
            continue
        name, figure, samples = row.get("name"), row.get("figure"), row.get("samples")
        bench, _, figure_name = str(figure).partition(".")
        if bench != BENCH or not figure_name:
            raise MonteCarloError(f"limits {path}: row {name} takes samples of {figure}, not of the {BENCH} bench")
        if row.get("statistic") != STATISTIC:
            raise MonteCarloError(f"limits {path}: row {name} is no {STATISTIC} row")
        if isinstance(samples, bool) or not isinstance(samples, int) or samples < 1:
            raise MonteCarloError(f"limits {path}: row {name} has no sample count")
        if figure_name in limits:
            raise MonteCarloError(f"limits {path}: rows {limits[figure_name].row} and {name} both judge {figure}")
        limits[figure_name] = Limit(name or figure, figure, samples, row.get("about", ""), sections.get(name))
    if not limits:
        raise MonteCarloError(f"limits {path}: no {BENCH} row (a row with samples), so there is nothing to summarize")
    return limits


# ---------------------------------------------------------------- signoff's verdicts

def read_verdicts(path, limits, summaries):
    """signoff sim's verdict on each sigma/mean row, which must agree with
    the sigma/mean computed here from the samples."""
    try:
        printed = verdicts.read(path)
    except verdicts.VerdictError as error:
        raise MonteCarloError(str(error)) from None
    chosen = {}
    for name, limit in limits.items():
        verdict = printed.get(limit.row)
        if verdict is None or verdict.value is None:
            raise MonteCarloError(f"{path}: no measured verdict for row {limit.row}")
        if name not in summaries:
            raise MonteCarloError(f"row {limit.row}: the samples hold no {name}")
        own = summaries[name].spread
        if abs(own - verdict.value) > VERDICT_TOLERANCE * abs(verdict.value):
            raise MonteCarloError(f"{name}: sigma/mean {own:.6g} from the samples, "
                                  f"{verdict.value:.6g} in signoff's verdict on {limit.row}")
        chosen[name] = verdict
    return chosen


# ---------------------------------------------------------------- block

def find_block(cell, limits):
    """Block description named by --cell, or by a limits file CELL.limits.toml."""
    name = cell or Path(limits).name.removesuffix(".limits.toml")
    try:
        return blocks.get(name)
    except blocks.BlockError as error:
        raise MonteCarloError(f"{error}; give --cell") from None


# ---------------------------------------------------------------- provenance

def commit():
    try:
        return revision.describe(ROOT)
    except revision.RevisionError as error:
        raise MonteCarloError(str(error)) from None


# ---------------------------------------------------------------- document

def table(header, rows, wrap=None):
    """Simple RST table; with wrap, the last column's text runs on over
    continuation lines, which leave the other columns blank."""
    lines = []
    for row in rows:
        if wrap and row[-1]:
            pieces = textwrap.wrap(row[-1], wrap)
            lines.append([*row[:-1], pieces[0]])
            lines += [[""] * (len(row) - 1) + [piece] for piece in pieces[1:]]
        else:
            lines.append(list(row))
    widths = [max(len(cell) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule, *(line(cells) for cells in lines), rule])


def opening(module, title, command, commit, text):
    """Comment, title and first paragraph of a generated document, which
    names the command and the commit that made it."""
    return [f".. Generated by {module}; do not edit.", "", title, "=" * len(title), "",
            f"Generated by ``{command}`` at commit {commit}. {text}", ""]


def introduced(intro, header, rows):
    """A table with the sentence that introduces it, as document lines."""
    return [intro, "", table(header, rows), ""]


def heading(title, underline):
    return f"{title}\n{underline * len(title)}"


def words(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def in_sentence(title):
    """A block title inside a sentence, keeping a leading acronym."""
    first = title.split()[0]
    return title if first[1:2].isupper() else title[:1].lower() + title[1:]


def render(name, run, samples, summaries, limits, judged, seed, command, module_command, revision, plot, block):
    count = len(samples)
    low, high = samples[0].seed, samples[-1].seed
    figures = list(limits)
    several = len(figures) > 1
    rows = words(limits[figure].row for figure in figures)
    sections = {limits[figure].section for figure in figures}
    section = sections.pop() if len(sections) == 1 else None
    title = f"{block.TITLE} mismatch Monte Carlo"

    # banner and title
    parts = [
        ".. " + "=" * 69 + f"\n.. {name}   generated mismatch Monte Carlo datasheet\n.. " + "=" * 69,
        "=" * len(title) + "\n" + title + "\n" + "=" * len(title),
        f"This document is generated by the kobfgsizer.montecarlo module from the {count} runs of the "
        f"{BENCH} bench in {run}. ``make mc`` writes it again, so it is not edited by hand.",
    ]

    # summary
    lines = [[figure, limits[figure].row, f"{judged[figure].value:.4f}", judged[figure].limit,
              judged[figure].status] for figure in figures]
    about = " ".join(f"{figure} is the {limits[figure].about}." for figure in figures if limits[figure].about)
    where = f"{section} of the locked specification" if section else "the locked specification"
    parts += [
        heading("1  Summary", "="),
        f"The {BENCH} bench measures {words(figures)} in each sample. {about}".strip(),
        f"The table below gives signoff's verdict over {count} samples on "
        + (f"the rows of {where} of the {in_sentence(block.TITLE)}, {rows}." if several else
           f"the row {rows} in {where} of the {in_sentence(block.TITLE)}."),
        table(["Figure", "Row", "sigma/mean", "Limit", "Status"], lines),
    ]

    # statistics
    lines = [[figure, str(summary.count), f"{summary.mean:.5f}", f"{summary.sigma:.5f}", f"{summary.spread:.5f}"]
             for figure, summary in summaries.items()]
    parts += [
        heading("2  Statistics", "="),
        f"The mean and sigma of {'each figure' if several else 'the figure'} are given below, computed from the "
        "samples' printed figures. Sigma is the sample standard deviation, which divides by n-1, and sigma/mean "
        "agrees with signoff's figure above within one part in 10,000.",
        table(["Figure", "Samples", "Mean", "Sigma", "sigma/mean"], lines),
    ]

    # run
    signed = max(limit.samples for limit in limits.values())
    if low == 1:
        shared = f"so samples 1 to {min(count, signed)} of this study are also those of sign-off"
    else:
        shared = "which this draw does not include"
    judged_rows = section or ("these rows" if several else "this row")
    lines = [["Bench", BENCH], ["Corner", samples[0].corner], ["Samples", str(count)],
             ["ngspice seeds", f"{low} to {high}"], ["signoff --seed", "not given" if seed is None else str(seed)],
             ["Commit", revision]]
    parts += [
        heading("3  Run", "="),
        "The run is described in the table below. Each sample ran with its own ngspice seed. "
        f"Sign-off judges {judged_rows} on seeds 1 to {signed}, {shared}.",
        table(["Item", "Value"], lines),
        "The samples were simulated from the project's root by the command below.",
        "::\n\n    " + command,
        "This document was written by the command below.",
        "::\n\n    " + module_command,
    ]

    # distribution
    if plot is not None:
        if several:
            shown = f"The histograms below show {words(figures)} over the {count} samples, with the mean of each"
        else:
            shown = f"The histogram below shows {figures[0]} over the {count} samples, with its mean"
        parts += [
            heading("4  Distribution", "="),
            shown + " as a vertical line.",
            f".. image:: {plot}\n   :alt: histogram{'s' if several else ''} of {words(figures)} over {count} samples",
        ]
    return "\n\n".join(parts) + "\n"


# ---------------------------------------------------------------- plot

def draw(samples, summaries, path, labels=None):
    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError:
        raise MonteCarloError("matplotlib is not installed (make installs it)") from None

    labels = labels or {}
    bins = max(5, min(40, round(math.sqrt(len(samples)))))
    figure, axes = pyplot.subplots(1, len(summaries), figsize=(3.5 * len(summaries), 2.6), dpi=100, sharey=True,
                                   squeeze=False)
    for axis, (name, summary) in zip(axes[0], summaries.items()):
        axis.hist([sample.figures[name] for sample in samples], bins=bins, color="#4477aa", edgecolor="white")
        axis.axvline(summary.mean, color="black", linewidth=1)
        axis.set_title(f"{name}, sigma/mean {summary.spread:.4f}", fontsize=9)
        axis.set_xlabel(labels.get(name, name), fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0][0].set_ylabel("samples", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, format="png", metadata={"Software": None})
    pyplot.close(figure)


# ---------------------------------------------------------------- outputs

def write(document, text, draws):
    """Write every plot, each drawn by draw(path), and the document
    together, or none of them."""
    staged = []
    try:
        document.parent.mkdir(parents=True, exist_ok=True)
        for path, draw_plot in draws:
            path.parent.mkdir(parents=True, exist_ok=True)
            staged.append((path.with_name(path.name + ".part"), path))
            draw_plot(staged[-1][0])
        for part, final in staged:
            size = part.stat().st_size
            if size >= PLOT_BYTES:
                raise MonteCarloError(f"{final.name} is {size} bytes, over the {PLOT_BYTES} byte limit")
        staged.append((document.with_name(document.name + ".part"), document))
        staged[-1][0].write_text(text)
        for part, final in staged:
            os.replace(part, final)
    except OSError as error:
        raise MonteCarloError(f"cannot write {error.filename} ({error.strerror})") from None
    finally:
        for part, _ in staged:
            part.unlink(missing_ok=True)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m kobfgsizer.montecarlo",
                                     description="Datasheet of a Monte Carlo run of the mismatch bench.")
    parser.add_argument("run", help="the --out folder of the signoff sim run")
    parser.add_argument("--samples", type=int, required=True, help="samples the run must hold")
    parser.add_argument("--seed", type=int, help="the --seed given to signoff sim, if any")
    parser.add_argument("--command", required=True, help="the signoff sim command of the run")
    parser.add_argument("--verdicts", required=True, help="what that command printed")
    parser.add_argument("-o", "--output", required=True, help="RST document to write")
    parser.add_argument("--plot", help="PNG histogram to write")
    parser.add_argument("--limits", default=str(LIMITS), help="limits file holding the sigma/mean rows")
    parser.add_argument("--cell", help="block whose run it is (default: from the limits file's name)")
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("--samples must be at least 2 for a sigma")

    document = Path(args.output)
    plot = Path(args.plot) if args.plot else None
    try:
        block = find_block(args.cell, args.limits)
        limits = read_limits(args.limits)
        samples = read_run(args.run, args.samples, tuple(limits))
        summaries = summarize(samples)
        judged = read_verdicts(args.verdicts, limits, summaries)
        image = None if plot is None else os.path.relpath(plot, document.parent)
        text = render(document.name, args.run, samples, summaries, limits, judged, args.seed, args.command,
                      "python -m kobfgsizer.montecarlo " + shlex.join(argv), commit(), image, block)
        labels = {figure: limit.label for figure, limit in limits.items()}
        draws = [] if plot is None else [(plot, lambda path: draw(samples, summaries, path, labels))]
        write(document, text, draws)
    except MonteCarloError as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1

    figures = ", ".join(f"{name} sigma/mean {summary.spread:.4f}" for name, summary in summaries.items())
    print(f"montecarlo: {len(samples)} samples, {figures}, {document}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

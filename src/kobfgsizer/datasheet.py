# ----------------------------------------------------------------------------
# datasheet.py   cell datasheet from one sign-off run
# ----------------------------------------------------------------------------

import argparse
import csv
import decimal
import io
import json
import math
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

from . import bench, blocks, layout as layout_file, limits as limits_file, montecarlo, revision, spec as spec_file, \
    views as views_file

ROOT = Path(__file__).resolve().parents[2]
LOCKED_SUFFIX = ".limits.toml"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
TABLE_RULE = "|---" * 8 + "|"
COLOURS = ("#4477aa", "#ee6677", "#228833", "#ccbb44", "#66ccee", "#aa3377")
LAYOUT_PIXELS = 720
OUTLINED = ("met3", "met4", "capm")
HOLLOW = 1                      # KLayout's stipple index of an outline


class DatasheetError(Exception):
    pass


# ---------------------------------------------------------------- bench data
# Plots drawn from each bench's run folders, one table a block, so that a
# block the module does not know stops the datasheet rather than borrowing
# another block's curves. Every file is an ngspice wrdata file in
# spec/BENCH/CORNER, read with its swept value as column 0 and then one column
# a vector. x and y are the columns on the axes, and only points whose window
# column lies within span are drawn. A ratios entry is the histogram of the
# Monte Carlo figures of its bench's samples and needs no columns.

@dataclass(frozen=True)
class Curves:
    plot: str
    title: str = ""
    files: tuple = ()           # (file name, label, line style)
    vectors: int = 0
    x: int = 0
    y: int = 0
    window: int = 0
    span: tuple = ()
    x_label: str = ""
    y_label: str = ""
    log: bool = False
    y_scale: float = 1.0
    figures: tuple = ()         # printed by each sample of a ratios bench


CURVES = {
    "fg_bias_cell": {
        "transfer_p": Curves("transfer", "pFET agent", (("transfer_p.dat", "", "-"),), vectors=3, x=1, y=2,
                             window=1, span=(1e-9, 100e-9), x_label="programmer current (A)",
                             y_label="agent current (A)", log=True),
        "transfer_n": Curves("transfer", "nFET agent", (("transfer_n.dat", "", "-"),), vectors=4, x=1, y=2,
                             window=2, span=(1e-9, 100e-9), x_label="programmer current (A)",
                             y_label="agent current (A)", log=True),
        "output_p":   Curves("output", "pFET agent", (("output_p_cascode.dat", "cascoded", "-"),
                                                      ("output_p_bare.dat", "bare", "--")),
                             vectors=2, x=0, y=1, window=0, span=bench.OUTPUT_RANGE, x_label="OUTP (V)",
                             y_label="agent current (nA)", y_scale=1e9),
        "output_n":   Curves("output", "nFET agent", (("output_n_cascode.dat", "cascoded", "-"),
                                                      ("output_n_bare.dat", "bare", "--")),
                             vectors=2, x=0, y=1, window=0, span=bench.OUTPUT_RANGE, x_label="OUTN (V)",
                             y_label="agent current (nA)", y_scale=1e9),
        "mismatch":   Curves("ratios", figures=("ratio_p", "ratio_n"), x_label="agent/programmer current ratio"),
    },
    "fg_mirror_p": {
        "transfer":   Curves("transfer", "set at 10 nA", (("transfer.dat", "", "-"),), vectors=3, x=1, y=2,
                             window=1, span=(1e-9, 100e-9), x_label="input current (A)",
                             y_label="output current (A)", log=True),
        "output":     Curves("output", "100 nA in", (("output_cascode.dat", "cascoded", "-"),
                                                     ("output_bare.dat", "bare", "--")),
                             vectors=2, x=0, y=1, window=0, span=bench.OUTPUT_RANGE, x_label="OUT (V)",
                             y_label="output current (nA)", y_scale=1e9),
        "mismatch":   Curves("ratios", figures=("ratio",), x_label="output/input current ratio"),
    },
}


def block_curves(block):
    if block not in CURVES:
        raise DatasheetError(f"block {block} has no curves in the datasheet module "
                             f"(blocks with curves: {', '.join(sorted(CURVES))})")
    return CURVES[block]


# plot order, and the plots that stand beside their rows in the performance section
PLOTS = ("transfer", "output", "ratios", "layout")
BESIDE_ROWS = ("output", "ratios")


# ---------------------------------------------------------------- rows

@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    min: float | None
    max: float | None
    unit: str
    about: str
    stretch: bool
    samples: int
    statistic: str
    locked: bool
    file: Path

    @property
    def source(self):
        return self.figure.rpartition(".")[0]

    @property
    def label(self):
        return self.about or self.name

    @property
    def edges(self):
        return [(sign, bar) for sign, bar in ((1, self.min), (-1, self.max)) if bar is not None]

    def distance(self, value):
        """Least distance inside the limits in the row's unit, as signoff picks
        its worst value; negative outside."""
        return min((sign * (value - bar) for sign, bar in self.edges), default=0.0)

    def margin(self, value):
        """Distance inside the limits in % of the window of a two-sided row or
        of the limit of a one-sided one; None where that limit is zero."""
        if self.min is not None and self.max is not None:
            return 100.0 * self.distance(value) / (self.max - self.min)
        if not self.edges or self.edges[0][1] == 0:
            return None
        return 100.0 * self.distance(value) / abs(self.edges[0][1])

    @property
    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.min is not None and self.max is not None:
            return f"{number(self.min)} to {number(self.max)}{unit}"
        if self.min is not None:
            return f"at least {number(self.min)}{unit}"
        if self.max is not None:
            return f"at most {number(self.max)}{unit}"
        return "no limit"


@dataclass(frozen=True)
class Value:
    line: int
    where: str
    value: float
    netlist: str


@dataclass(frozen=True)
class Result:
    row: Row
    values: tuple
    worst: Value

    @property
    def met(self):
        return self.row.distance(self.worst.value) >= 0

    @property
    def status(self):
        word = "measured" if not self.row.edges else "met" if self.met else "missed"
        if any(value.netlist == "schematic" for value in self.values):
            word += " on the schematic"
        return word + " (stretch)" * self.row.stretch

    @property
    def margin(self):
        return self.row.margin(self.worst.value)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: object
    temp: object
    locked: bool


@dataclass(frozen=True)
class Config:
    rows: tuple
    corners: tuple
    benches: tuple


def number(value):
    return f"{value:.7g}"


def judge(row, values):
    """The row's worst value; on equal distances the first one, as in signoff."""
    if not values:
        raise DatasheetError(f"row {row.name}: no values")
    return Result(row, tuple(values), min(values, key=lambda value: row.distance(value.value)))


# ---------------------------------------------------------------- configuration

@dataclass
class Part:
    rows: list              # (entry, file, locked)
    corners: list           # (entry, file, locked)
    benches: list           # entry
    locked: bool            # holds a locked file


def _tables(data, key, path):
    tables = data.get(key, [])
    if not isinstance(tables, list) or not all(isinstance(table, dict) for table in tables):
        raise DatasheetError(f"{path}: {key} is not an array of tables")
    return tables


def _read_config_file(path, parents, done):
    """Rows, corners and benches of one file and its includes, with the
    included locked files first, as signoff merges them. A file that was read
    already adds nothing."""
    done.add(path.resolve())
    try:
        data = limits_file.load(path)
    except limits_file.LimitsError as error:
        raise DatasheetError(str(error)) from None
    include = data.get("include", [])
    include = [include] if isinstance(include, str) else include
    if not isinstance(include, list) or not all(isinstance(item, str) for item in include):
        raise DatasheetError(f"{path}: include is not a list of file names")

    locked, others = [], []
    for item in include:
        child = Path(item) if Path(item).is_absolute() else ROOT / item
        if child.resolve() in parents:
            raise DatasheetError(f"{path}: includes {item}, which includes it")
        if child.resolve() in done:
            continue
        part = _read_config_file(child, parents | {child.resolve()}, done)
        (locked if part.locked else others).append(part)

    own = path.name.endswith(LOCKED_SUFFIX)
    merged = Part([], [], [], own or bool(locked))
    for part in locked + others + [Part([(entry, path, own) for entry in _tables(data, "spec", path)],
                                        [(entry, path, own) for entry in _tables(data, "corner", path)],
                                        _tables(data, "bench", path), own)]:
        merged.rows += part.rows
        merged.corners += part.corners
        merged.benches += part.benches
    return merged


def _limit(entry, key, where):
    value = entry.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{where}: {key} is {value!r}, not a number")
    return float(value)


def read_config(path):
    path = Path(path)
    part = _read_config_file(path, {path.resolve()}, set())

    # rows
    rows, seen = [], {}
    for entry, file, locked in part.rows:
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise DatasheetError(f"{file}: a [[spec]] row has no name")
        where = f"{file}: row {name}"
        if name in seen:
            raise DatasheetError(f"{where} is also a row of {seen[name]}")
        seen[name] = file
        figure = entry.get("figure")
        if not isinstance(figure, str) or "." not in figure:
            raise DatasheetError(f"{where}: figure {figure!r} is not BENCH.NAME")
        low, high = _limit(entry, "min", where), _limit(entry, "max", where)
        if low is not None and high is not None and low > high:
            raise DatasheetError(f"{where}: min {low:g} is above max {high:g}")
        samples = entry.get("samples", 0)
        if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
            raise DatasheetError(f"{where}: samples {samples!r} is not a count")
        rows.append(Row(name, figure, low, high, str(entry.get("unit", "")), str(entry.get("about", "")),
                        bool(entry.get("stretch", False)), samples, str(entry.get("statistic", "worst")),
                        locked, file))
    if not rows:
        raise DatasheetError(f"{path}: no [[spec]] rows in it or its includes")

    # corners, merged by name
    corners = {}
    for entry, file, locked in part.corners:
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise DatasheetError(f"{file}: a [[corner]] has no name")
        if name not in corners:
            corners[name] = Corner(name, str(entry.get("process", "")), entry.get("vdd", ""),
                                   entry.get("temp", ""), locked)
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]] in it or its includes")

    benches = [entry.get("name") for entry in part.benches]
    if not all(isinstance(name, str) and name for name in benches):
        raise DatasheetError(f"{path}: a [[bench]] has no name")
    return Config(tuple(rows), tuple(corners.values()), tuple(benches))


# ---------------------------------------------------------------- run folder

def read_values(path, rows):
    """Every value of every row, in values.csv's order."""
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path} cannot be read ({error.strerror})") from None

    known = {row.name: row for row in rows}
    values = {row.name: [] for row in rows}
    reader = csv.reader(io.StringIO(text))
    try:
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path} line 1: header {','.join(header or [])!r}, "
                                 f"not {','.join(VALUES_HEADER)!r}")
        for cells in reader:
            line = reader.line_num
            if len(cells) != len(VALUES_HEADER):
                raise DatasheetError(f"{path} line {line}: {len(cells)} columns, {len(VALUES_HEADER)} expected")
            name, where, value, unit, netlist = cells
            row = known.get(name)
            if row is None:
                raise DatasheetError(f"{path} line {line}: {name!r} is no row of the configuration")
            try:
                parsed = float(value)
            except ValueError:
                parsed = math.nan
            if math.isnan(parsed):
                raise DatasheetError(f"{path} line {line}: value {value!r} of row {name} is not a number")
            if unit != row.unit:
                raise DatasheetError(f"{path} line {line}: unit {unit!r} of row {name}, "
                                     f"where the configuration gives {row.unit!r}")
            if not where:
                raise DatasheetError(f"{path} line {line}: row {name} has no corner")
            values[name].append(Value(line, where, parsed, netlist))
    except csv.Error as error:
        raise DatasheetError(f"{path} line {reader.line_num}: garbled ({error})") from None

    for row in rows:
        if not values[row.name]:
            raise DatasheetError(f"{path}: no value of row {row.name}")
    return values


@dataclass(frozen=True)
class Printed:
    line: int
    label: str
    worst: str
    where: str
    status: str


def read_table(path):
    """The lines of signoff's table.md."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path} cannot be read ({error.strerror})") from None
    if len(lines) < 2 or lines[0] != TABLE_HEADER or lines[1] != TABLE_RULE:
        raise DatasheetError(f"{path} line 1: not the header of signoff's table")

    printed = []
    for line, text in enumerate(lines[2:], 3):
        if not (text.startswith("| ") and text.endswith(" |")):
            raise DatasheetError(f"{path} line {line}: not a table line")
        cells = text[2:-2].split(" | ")
        if len(cells) != 8:
            raise DatasheetError(f"{path} line {line}: {len(cells)} columns, 8 expected")
        printed.append(Printed(line, cells[0].replace("\\|", "|"), cells[2], cells[4], cells[7]))
    if not printed:
        raise DatasheetError(f"{path}: no rows")
    return printed


def agrees(value, printed):
    """value rounds to the printed number, to the last digit printed."""
    try:
        shown = decimal.Decimal(printed)
    except decimal.InvalidOperation:
        return False
    if not shown.is_finite():
        return float(shown) == value
    step = 10.0 ** shown.as_tuple().exponent
    return abs(value - float(shown)) <= 0.5 * step * (1 + 1e-9)


def check_table(path, printed, results):
    """Each row's status, worst value and its corner as signoff's table gives them."""
    pending = list(printed)
    for result in results:
        row = result.row
        match = next((entry for entry in pending if entry.label == row.label), None)
        if match is None:
            raise DatasheetError(f"{path}: no line for row {row.name} ({row.label!r})")
        pending.remove(match)
        where = f"{path} line {match.line}: row {row.name}"
        if match.status != result.status:
            raise DatasheetError(f"{where} is {match.status!r} there, {result.status!r} from values.csv")
        if not agrees(result.worst.value, match.worst):
            raise DatasheetError(f"{where} has worst value {match.worst!r} there, "
                                 f"{result.worst.value:.7g} from values.csv")
        if match.where != result.worst.where:
            raise DatasheetError(f"{where} is worst at {match.where!r} there, "
                                 f"at {result.worst.where!r} from values.csv")
    if pending:
        raise DatasheetError(f"{path} line {pending[0].line}: {pending[0].label!r} is no row of the configuration")


@dataclass(frozen=True)
class Report:
    verdict: str
    area: float


def read_report(path, cell):
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path} does not exist") from None
    except OSError as error:
        raise DatasheetError(f"{path} cannot be read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not valid JSON (line {error.lineno})") from None
    if not isinstance(data, dict):
        raise DatasheetError(f"{path}: not a report")
    verdict = data.get("verdict")
    if not isinstance(verdict, str) or not verdict:
        raise DatasheetError(f"{path}: no verdict")
    figures = data.get("figures")
    key = f"{cell}.area_um2"
    area = figures.get(key) if isinstance(figures, dict) else None
    if isinstance(area, bool) or not isinstance(area, (int, float)) or not area > 0:
        raise DatasheetError(f"{path}: no figure {key}")
    return Report(verdict, float(area))


def read_curves(run, name, curves, corner):
    """(x, y) of each file of one bench at one corner, inside the window."""
    folder = Path(run) / "spec" / name / corner
    if not folder.is_dir():
        raise DatasheetError(f"{folder} does not exist")
    traces = []
    low, high = curves.span
    for file, _, _ in curves.files:
        path = folder / file
        try:
            columns = bench.read_columns(path, curves.vectors, sweep=True)
        except bench.BenchError as error:
            raise DatasheetError(f"{folder}: {error}") from None
        window = columns[curves.window]
        slack = 1e-6 * (high - low)
        if min(window) > low + slack or max(window) < high - slack:
            raise DatasheetError(f"{path}: column {curves.window} runs from {min(window):.4g} to "
                                 f"{max(window):.4g}, so it does not span {low:.4g} to {high:.4g}")
        inside = [index for index, value in enumerate(window) if low - slack <= value <= high + slack]
        if len(inside) < 2:
            raise DatasheetError(f"{path}: fewer than two points within {low:.4g} to {high:.4g}")

        # Both currents of a log plot, and the plotted current of any, must be
        # positive; a negative one means the bench's sign convention changed.
        checked = (curves.x, curves.y) if curves.log else (curves.y,)
        for column in checked:
            for index in inside:
                if columns[column][index] <= 0:
                    raise DatasheetError(f"{path}: column {column} is {columns[column][index]:.4g} at point "
                                         f"{index + 1}, not positive")
        traces.append(([columns[curves.x][k] for k in inside], [columns[curves.y][k] for k in inside]))
    return traces


def mismatch_samples(run, name, figures, results):
    """Samples of the mismatch bench, whose spread must be that of its
    sigma/mean rows in values.csv."""
    counts = {result.row.samples for result in results if result.row.source == name and result.row.samples}
    if not counts:
        raise DatasheetError(f"no row of the {name} bench gives its samples")
    try:
        samples = montecarlo.read_run(run, max(counts), figures, bench=name)
        summaries = montecarlo.summarize(samples)
    except montecarlo.MonteCarloError as error:
        raise DatasheetError(str(error)) from None

    for result in results:
        row = result.row
        figure = row.figure.rpartition(".")[2]
        if row.source != name or row.statistic != montecarlo.STATISTIC or figure not in summaries:
            continue
        spread, value = summaries[figure].spread, result.worst.value
        if row.samples == len(samples) and abs(spread - value) > montecarlo.VERDICT_TOLERANCE * abs(value):
            raise DatasheetError(f"row {row.name}: sigma/mean {spread:.6g} from the samples in {run}, "
                                 f"{value:.6g} in values.csv line {result.worst.line}")
    return samples, summaries


# ---------------------------------------------------------------- plots

def pyplot():
    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot as plot
    except ImportError:
        raise DatasheetError("matplotlib is not installed (make installs it)") from None
    return plot


def draw_curves(entries, corners, path):
    """One panel a bench, one colour a corner, one line style a file."""
    if len(corners) > len(COLOURS):
        raise DatasheetError(f"{len(corners)} corners to plot, but only {len(COLOURS)} colours")
    plot = pyplot()
    from matplotlib.lines import Line2D

    figure, axes = plot.subplots(1, len(entries), figsize=(3.6 * len(entries), 3.1), dpi=100, squeeze=False)
    for axis, (name, curves, data) in zip(axes[0], entries):
        for colour, corner in zip(COLOURS, corners):
            for (_, _, style), (x, y) in zip(curves.files, data[corner]):
                axis.plot(x, [value * curves.y_scale for value in y], color=colour, linestyle=style, linewidth=1.2)
        if curves.log:
            axis.set_xscale("log")
            axis.set_yscale("log")
        axis.grid(True, which="both", linewidth=0.3, color="#cccccc")
        axis.set_title(f"{curves.title} ({name})", fontsize=9)
        axis.set_xlabel(curves.x_label, fontsize=8)
        axis.set_ylabel(curves.y_label, fontsize=8)
        axis.tick_params(labelsize=7)

    # legend
    handles = [Line2D([], [], color=colour, linewidth=1.2, label=corner) for colour, corner in zip(COLOURS, corners)]
    styles = {label: style for _, curves, _ in entries for _, label, style in curves.files if label}
    handles += [Line2D([], [], color="black", linestyle=style, linewidth=1.2, label=label)
                for label, style in styles.items()]
    axes[0][0].legend(handles=handles, fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(path, format="png", metadata={"Software": None})
    plot.close(figure)


def draw_layout(gds, cell, properties, area, path):
    try:
        import klayout.lay as lay
    except ImportError:
        raise DatasheetError("klayout is not installed (make installs it)") from None
    if not Path(gds).is_file():
        raise DatasheetError(f"{gds} does not exist")
    if not Path(properties).is_file():
        raise DatasheetError(f"layer properties {properties} do not exist")

    view = lay.LayoutView()
    view.set_config("grid-visible", "false")
    try:
        index = view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise DatasheetError(f"{gds} cannot be read ({error})") from None
    layout = view.cellview(index).layout()
    top = layout.cell(cell)
    if top is None:
        raise DatasheetError(f"{gds}: no cell {cell}")
    view.select_cell(top.cell_index(), index)
    view.load_layer_props(str(properties))
    view.max_hier()

    # The MiM, its plates and the generators' boundary markers lie over every
    # device, so they are drawn as outlines and the devices stay visible.
    outlined = {layout_file.GDS_LAYERS[name] for name in OUTLINED}
    node = view.begin_layers()
    while not node.at_end():
        layer = node.current()
        if (layer.source_layer, layer.source_datatype) in outlined or "boundary" in layer.name:
            layer.dither_pattern = HOLLOW
        node.next()
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise DatasheetError(f"{gds}: cell {cell} is empty")

    # KLayout fits the box into the pixels, so the picture spans a little more
    # than the box along one axis.
    width = LAYOUT_PIXELS
    height = max(1, round(width * box.height() / box.width()))
    scale = max(box.width() / width, box.height() / height)
    centre = box.center()
    extent = (centre.x - scale * width / 2, centre.x + scale * width / 2,
              centre.y - scale * height / 2, centre.y + scale * height / 2)
    pixels = view.get_pixels_with_options(width, height, 0, 1, 0.0, box)

    # The axes take exactly the rendered pixels, since any resampling turns
    # the kit's stipples into moire.
    plot = pyplot()
    from matplotlib import image
    picture = image.imread(io.BytesIO(pixels.to_png_data()), format="png")
    left, right, bottom, top_margin = 60, 20, 45, 30
    across, up = width + left + right, height + bottom + top_margin
    figure = plot.figure(figsize=(across / 100, up / 100), dpi=100)
    axis = figure.add_axes((left / across, bottom / up, width / across, height / up))
    axis.imshow(picture, extent=extent, interpolation="nearest")
    axis.set_title(f"{cell}, {area:.2f} um2", fontsize=9)
    axis.set_xlabel("x (um)", fontsize=8)
    axis.set_ylabel("y (um)", fontsize=8)
    axis.tick_params(labelsize=7)
    figure.savefig(path, format="png", metadata={"Software": None})
    plot.close(figure)


# ---------------------------------------------------------------- document

def escape(text):
    for mark in ("\\", "*", "`", "|"):
        text = text.replace(mark, "\\" + mark)
    return text


def conditions_text(views):
    """The sentence on the operating conditions, with the views file's own words."""
    sentence = "The cell is specified over the supply and temperature below."
    return f"{sentence} {escape(views.conditions)}" if views.conditions else sentence


def quantity(value, unit):
    """value with an SI prefix, 2e-6 A as 2 uA."""
    if value == 0:
        return f"0 {unit}"
    for factor, prefix in ((1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p")):
        if abs(value) >= factor * 0.9995:
            return f"{value / factor:.4g} {prefix}{unit}"
    return f"{value:.4g} {unit}"


def words(names):
    names = list(names)
    if not names:
        return ""
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def figure(image, alt, caption):
    return f".. figure:: {image}\n   :alt: {alt}\n\n   {caption}"


def row_lines(results):
    lines = []
    for result in results:
        row, worst = result.row, result.worst
        unit = f" {row.unit}" if row.unit else ""
        if not row.edges:
            margin = ""
        elif result.margin is None:
            margin = f"{row.distance(worst.value):.4g}{unit}"
        else:
            margin = f"{result.margin:.1f} %"
        lines.append([row.name, row.limit, f"{worst.value:.5g}{unit}", worst.where, margin, result.status,
                      escape(row.about)])
    return lines


ROW_HEADER = ["Row", "Limit", "Worst", "Where", "Margin", "Status", "About"]


def segments(results, benches, plots, placed):
    """Rows cut after each run of rows whose bench has a plot not placed yet,
    so that the plot stands right after them."""
    def group(result):
        curves = benches.get(result.row.source)
        return curves.plot if curves and curves.plot in plots and curves.plot not in placed else None

    cut, current, previous = [], [], None
    for result in results:
        now = group(result)
        if previous is not None and now != previous:
            cut.append((current, previous))
            placed.add(previous)
            current = []
        current.append(result)
        previous = now
    if current:
        cut.append((current, previous))
        if previous is not None:
            placed.add(previous)
    return cut


def segment_intro(results, benches):
    sources = list(dict.fromkeys(result.row.source for result in results))
    named = [source for source in sources if source in benches]
    text = f"the {words(named)} bench{'es' * (len(named) > 1)}" if named else ""
    if len(named) < len(sources):
        text = f"{text} and of the layout" if text else "the layout"
    return f"The table below gives the rows of {text}."


@dataclass(frozen=True)
class Inputs:
    run: Path
    config: Config
    spec: object
    views: object
    report: Report
    results: tuple
    command: str
    module_command: str
    revision: str
    plots: dict             # plot -> (image name, benches, folders)
    gds: Path
    samples: int
    curves: dict            # the block's bench -> Curves


def bare(label):
    """An axis label without its unit."""
    return label.rsplit(" (", 1)[0]


def plot_captions(inputs):
    corners = words(corner.name for corner in plot_corners(inputs.config))
    captions = {}
    for plot, (_, benches, _) in inputs.plots.items():
        if plot == "layout":
            captions[plot] = ("layout of the cell", f"Layout of {inputs.views.cell} in the kit's layer colours, "
                              f"read from {inputs.gds}.")
        elif plot == "ratios":
            figures = inputs.curves[benches[0]].figures
            if len(figures) == 1:
                captions[plot] = ("histogram of the mismatch ratio",
                                  f"Histogram of {figures[0]} over the {inputs.samples} samples of the "
                                  f"{benches[0]} bench, with its mean as a vertical line.")
            else:
                captions[plot] = ("histograms of the mismatch ratios",
                                  f"Histograms of {words(figures)} over the {inputs.samples} samples of "
                                  f"the {benches[0]} bench, with the mean of each as a vertical line.")
        else:
            entries = [inputs.curves[name] for name in benches]
            axes = "log-log axes" if any(entry.log for entry in entries) else "linear axes"
            styles = [f"{label} {'solid' if style == '-' else 'dashed'}"
                      for label, style in dict.fromkeys((label, style) for entry in entries
                                                        for _, label, style in entry.files if label)]
            caption = (f"{bare(entries[0].y_label).capitalize()} against "
                       f"{words(dict.fromkeys(bare(entry.x_label) for entry in entries))} on {axes} at {corners}, "
                       f"from the {words(benches)} bench{'es' * (len(benches) > 1)}")
            captions[plot] = (f"{plot} curves", caption + (f", {words(styles)}." if styles else "."))
    return captions


def plot_corners(config):
    locked = [corner for corner in config.corners if corner.locked]
    return locked or list(config.corners)


def render(name, inputs):
    views, spec, config, report = inputs.views, inputs.spec, inputs.config, inputs.report
    captions = plot_captions(inputs)
    title = views.title
    verdict = f"SIGNOFF {inputs.report.verdict}"

    def place(plot):
        if plot not in inputs.plots:
            return []
        alt, caption = captions[plot]
        return [figure(inputs.plots[plot][0], alt, caption)]

    # banner and title
    parts = [
        ".. " + "=" * 69 + f"\n.. {name}   generated datasheet of {views.cell}\n.. " + "=" * 69,
        "=" * len(title) + "\n" + title + "\n" + "=" * len(title),
        f"This datasheet is generated by the kobfgsizer.datasheet module from one sign-off run of "
        f"{views.cell} in {inputs.run}, made at commit {inputs.revision} by ``{inputs.command}``. "
        f"The run ended in {verdict}. ``make datasheet`` writes it again, so it is not edited by hand.",
    ]

    # description
    parts += [montecarlo.heading("1  Description", "="), escape(views.description)]
    if "transfer" in inputs.plots:
        parts += ["The transfer curves of the run are shown below."] + place("transfer")

    # ports
    lines = [[port.name, port.direction, escape(port.run), escape(port.measure)] for port in views.ports]
    parts += [montecarlo.heading("2  Ports", "="),
              "The ports are listed below in the order of the netlist's subcircuit.",
              montecarlo.table(["Port", "Direction", "Run mode", "Programming measurement"], lines)]

    # devices
    lines = []
    for role, device in spec.devices.items():
        size = (f"{device.w:g} x {device.l:g}" if device.device in spec.kit.capacitors
                else f"{device.w:g} / {device.l:g}")
        lines.append([views.devices.get(role, role), device.device, size])
    capacitor = any(device.device in spec.kit.capacitors for device in spec.devices.values())
    parts += [montecarlo.heading("3  Devices", "="),
              f"The devices of the {spec.kit.name} kit are sized as below."
              + " A capacitor is given as its plate's W x L." * capacitor,
              montecarlo.table(["Device", "Kit device", "W / L (um)"], lines)]

    # operating conditions
    supply = [["Supply, nominal", quantity(spec.vdd, "V")],
              ["Supply range", f"{quantity(spec.vdd_range[0], 'V')} to {quantity(spec.vdd_range[1], 'V')}"],
              ["Temperature range", f"{spec.temp_range[0]:g} C to {spec.temp_range[1]:g} C"]]
    corners = [[corner.name, corner.process, str(corner.vdd), str(corner.temp),
                "locked" if corner.locked else "own"] for corner in config.corners]
    kinds = blocks.get(spec.block).BIAS
    bias = [[key, quantity(value, "V" if kinds[key] == "voltage" else "A")] for key, value in spec.bias.items()]
    replicas = [[role, replica.device, f"{replica.w:g} / {replica.l:g}", str(replica.copies),
                 quantity(replica.current, "A")] for role, replica in spec.replicas.items()]
    parts += [montecarlo.heading("4  Operating conditions", "="),
              conditions_text(views),
              montecarlo.table(["Condition", "Value"], supply),
              "Sign-off runs every row at the corners below, unless the row names its own. A row that holds at "
              "another supply or temperature gives it in its Where column (vdd=3.0 for VDD at 3.0 V).",
              montecarlo.table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Specification"], corners),
              "The bias values of the specification are given below.",
              montecarlo.table(["Bias", "Value"], bias),
              "The bias ports come from the replicas below, whose current is the total shared by the copies.",
              montecarlo.table(["Replica", "Kit device", "W / L (um)", "Copies", "Current"], replicas)]

    # performance
    missed = [result.row.name for result in inputs.results if result.row.edges and not result.met]
    measured = sum(1 for result in inputs.results if not result.row.edges)
    if missed:
        summary = (f"{len(missed)} of the {len(inputs.results)} rows {'is' if len(missed) == 1 else 'are'} "
                   f"missed in this run: {words(missed)}.")
    elif measured:
        summary = (f"Every row with a limit is met in this run, and {measured} of the {len(inputs.results)} "
                   "rows have no limit and are measured only.")
    else:
        summary = f"Every one of the {len(inputs.results)} rows is met in this run."
    parts += [montecarlo.heading("5  Performance", "="),
              "Each row of the sign-off configuration is given with its worst value over every corner and "
              "condition at which the run measured it. The worst value is the one that lies nearest a limit "
              "in the row's unit, as signoff picks it, and Where gives its corner. The margin is the worst "
              "value's distance inside the row's limits, in percent of the window of a two-sided row and of "
              "the limit of a one-sided one, and is negative outside. A stretch row is a goal beyond the specification. " + summary]
    placed = set()
    beside = {plot for plot in BESIDE_ROWS if plot in inputs.plots}
    for number, (title_text, locked) in enumerate((("Locked specification", True), ("Own rows", False)), 1):
        results = [result for result in inputs.results if result.row.locked == locked]
        if not results:
            continue
        parts.append(montecarlo.heading(f"5.{number}  {title_text}", "-"))
        parts.append("The rows below are those of the locked specification, which are never revised."
                     if locked else "The rows below are the configuration's own, which hold the cell to "
                                    "further limits and conditions.")
        for chunk, plot in segments(results, inputs.curves, beside, placed):
            parts += [segment_intro(chunk, config.benches),
                      montecarlo.table(ROW_HEADER, row_lines(chunk), wrap=48)]
            if plot is not None:
                parts += place(plot)
    for plot in BESIDE_ROWS:
        if plot in beside and plot not in placed:
            parts += place(plot)

    # layout
    parts += [montecarlo.heading("6  Layout", "="),
              f"The cell's bounding box covers {report.area:.2f} um2, as the run's report gives it."]
    parts += place("layout")

    # run
    lines = [["Run folder", str(inputs.run)], ["Commit", inputs.revision], ["Verdict", verdict]]
    parts += [montecarlo.heading("7  Run", "="),
              "The run is described below. Its report names no commit, so the commit is that of the work "
              "tree when this datasheet was written, right after the run.",
              montecarlo.table(["Item", "Value"], lines),
              "The run was made from the project's root by the command below.",
              "::\n\n    " + inputs.command,
              "The plots were drawn from the run folders below.",
              montecarlo.table(["Plot", "Benches", "Folders"],
                               [[image, words(benches) or "none, the GDS", folders]
                                for image, benches, folders in inputs.plots.values()]),
              "This datasheet was written by the command below.",
              "::\n\n    " + inputs.module_command]
    return "\n\n".join(parts) + "\n"


def generate(args, argv):
    run, document, gds = Path(args.run), Path(args.output), Path(args.gds)

    # inputs
    config = read_config(args.config)
    try:
        spec = blocks.load(args.spec)
    except spec_file.SpecError as error:
        raise DatasheetError(f"spec {args.spec}: {error}") from None
    try:
        views = views_file.load(args.views, args.netlist)
    except views_file.ViewError as error:
        raise DatasheetError(str(error)) from None
    if views.cell != spec.cell:
        raise DatasheetError(f"{args.views} describes {views.cell}, {args.spec} specifies {spec.cell}")
    curves = block_curves(spec.block)

    # rows against signoff's table
    report = read_report(run / "report.json", views.cell)
    values = read_values(run / "spec" / "values.csv", config.rows)
    results = [judge(row, values[row.name]) for row in config.rows]
    check_table(run / "spec" / "table.md", read_table(run / "spec" / "table.md"), results)

    # plots that the configuration's benches allow
    corners = [corner.name for corner in plot_corners(config)]
    plots, draws, samples = {}, [], 0
    for plot in PLOTS:
        image = f"{document.stem}_{plot}.png"
        path = document.parent / image
        if plot == "layout":
            properties = spec.kit.root / "libs.tech" / "klayout" / "tech" / f"{spec.kit.pdk}.lyp"
            plots[plot] = (image, [], str(gds))
            draws.append((path, lambda part: draw_layout(gds, views.cell, properties, report.area, part)))
            continue
        benches = [name for name in config.benches if name in curves and curves[name].plot == plot]
        if not benches:
            continue
        if plot == "ratios":
            entry = curves[benches[0]]
            drawn, summaries = mismatch_samples(run, benches[0], entry.figures, results)
            samples = len(drawn)
            plots[plot] = (image, benches[:1], f"{run}/spec/{benches[0]}, {samples} sample folders")
            labels = dict.fromkeys(entry.figures, entry.x_label)
            draws.append((path, lambda part, drawn=drawn, summaries=summaries, labels=labels:
                           montecarlo.draw(drawn, summaries, part, labels)))
        else:
            entries = [(name, curves[name], {corner: read_curves(run, name, curves[name], corner)
                                             for corner in corners}) for name in benches]
            plots[plot] = (image, benches, ", ".join(f"{run}/spec/{name}/{{{','.join(corners)}}}"
                                                     for name in benches))
            draws.append((path, lambda part, entries=entries: draw_curves(entries, corners, part)))

    try:
        commit = revision.describe(ROOT)
    except revision.RevisionError as error:
        raise DatasheetError(str(error)) from None
    inputs = Inputs(run, config, spec, views, report, tuple(results), args.command,
                    "python -m kobfgsizer.datasheet " + shlex.join(argv), commit, plots, gds, samples, curves)
    try:
        montecarlo.write(document, render(document.name, inputs), draws)
    except montecarlo.MonteCarloError as error:
        raise DatasheetError(str(error)) from None
    return views.cell, results, report


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m kobfgsizer.datasheet",
                                     description="Datasheet of a cell from one signoff run.")
    parser.add_argument("run", help="the signoff run folder")
    parser.add_argument("--config", required=True, help="the signoff configuration of the run")
    parser.add_argument("--spec", required=True, help="the cell's YAML specification")
    parser.add_argument("--views", required=True, help="the cell's view text")
    parser.add_argument("--netlist", required=True, help="the netlist that gives the port order")
    parser.add_argument("--gds", required=True, help="the cell's GDS")
    parser.add_argument("--command", required=True, help="the signoff command that made the run")
    parser.add_argument("-o", "--output", required=True, help="RST document to write; the plots go beside it")
    args = parser.parse_args(argv)

    try:
        cell, results, report = generate(args, argv)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    missed = sum(1 for result in results if result.row.edges and not result.met)
    measured = sum(1 for result in results if not result.row.edges)
    print(f"datasheet: {cell}, {len(results)} rows, {len(results) - missed - measured} met, {missed} missed"
          + f", {measured} measured" * bool(measured) + f", SIGNOFF {report.verdict}, {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

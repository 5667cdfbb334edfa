# ----------------------------------------------------------------------------
# area.py   area of a block's trials, drawn, fitted and extracted
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import dataclasses
import json
import math
import os
import re
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy
import yaml

from . import blocks, layout, space as spaces
from .layout import DeviceShape, Rect


class AreaError(Exception):
    pass


# ============================================================================
# model form
# ============================================================================

# Width and height of the drawn cell are each the largest of a few terms,
# offset + slope * feature, where every feature follows one stretch of
# layout.floorplan. The area is their product.
FORM = "width_height_max_affine"


@dataclass(frozen=True)
class Term:
    about: str
    names: tuple             # space parameters of the feature
    rule: object             # cell -> feature, um
    hold_rivals: bool = False    # directed points keep the rivals at their bottom


def _tallest_pfet(cell):
    return max(cell["programmer"].w, cell["agent_p"].w, cell["cascode_p"].w)


WIDTH = {
    "pfet_row":  Term("l_programmer + l_agent_p + l_cascode_p",
                      ("l_programmer", "l_agent_p", "l_cascode_p"),
                      lambda cell: cell["programmer"].l + cell["agent_p"].l + cell["cascode_p"].l),
    "nfet_row":  Term("l_cascode_n + l_agent_n + l_tunnel",
                      ("l_cascode_n", "l_agent_n", "l_tunnel"),
                      lambda cell: cell["cascode_n"].l + cell["agent_n"].l + cell["tunnel"].l),
    "capacitor": Term("w_cin", ("w_cin",), lambda cell: cell["cin"].w),
}

# The tunnelling device hangs below the nFET row only while that row is
# shorter than w_tunnel + 1.78 um, which a quarter of the w_agent_n
# span already passes. Its directed points therefore keep the rivals at
# their bottom.
HEIGHT = {
    "rows":      Term("max(w_agent_n, w_cascode_n) + max(w_programmer, w_agent_p, w_cascode_p)",
                      ("w_agent_n", "w_cascode_n", "w_programmer", "w_agent_p", "w_cascode_p"),
                      lambda cell: max(cell["agent_n"].w, cell["cascode_n"].w) + _tallest_pfet(cell)),
    "tunnel":    Term("max(w_programmer, w_agent_p, w_cascode_p) + w_tunnel",
                      ("w_programmer", "w_agent_p", "w_cascode_p", "w_tunnel"),
                      lambda cell: _tallest_pfet(cell) + cell["tunnel"].w, hold_rivals=True),
    "capacitor": Term("l_cin, equal to w_cin", ("w_cin",), lambda cell: cell["cin"].l),
}
AXES = {"width": WIDTH, "height": HEIGHT}

PARASITICS = ("c_outp_fg", "c_outn_fg", "c_fg_other")

# fit and sample
LEAST_FIT = 12
LEAST_HELD_OUT = 4
SPREAD = 32                  # Latin hypercube points
SEED = 1
HOLD_OUT_EVERY = 4           # of the hypercube points
DIRECTED = 3                 # points that put each term in charge, the last held out
REACH = 0.25                 # share of a span that the directed points move over
ROUNDS = 20


def features(cell):
    """Feature of every width and height term at one set of sizes."""
    return {axis: {name: float(term.rule(cell)) for name, term in terms.items()}
            for axis, terms in AXES.items()}


@dataclass(frozen=True)
class Model:
    source: str
    width: dict              # term -> (offset um, slope)
    height: dict
    fit_layouts: int
    held_out_layouts: int
    fit_error_pct: float
    held_out_error_pct: float
    c_outp_fg: float         # F
    c_outn_fg: float
    c_fg_other: float

    def size(self, cell):
        values = features(cell)
        return tuple(max(offset + slope * values[axis][name]
                         for name, (offset, slope) in getattr(self, axis).items())
                     for axis in AXES)

    def predict(self, cell):
        width, height = self.size(cell)
        return width * height


# ============================================================================
# fit
# ============================================================================

def fit_axis(axis, values, target):
    """Offset and slope of every term of one axis, the largest term being
    the one that sets the size at a layout."""
    names = list(values)
    table = numpy.column_stack([values[name] for name in names])
    target = numpy.asarray(target, dtype=float)

    # Every slope of the floorplan is one, so the smallest gap between the
    # size and a feature is that term's offset. This places each layout on
    # its deciding term before the first solve.
    offsets = (target[:, None] - table).min(axis=0)
    slopes = numpy.ones(len(names))
    previous = None
    for _ in range(ROUNDS):
        active = numpy.argmax(offsets + slopes * table, axis=1)
        if previous is not None and numpy.array_equal(active, previous):
            return {name: (float(offsets[k]), float(slopes[k])) for k, name in enumerate(names)}
        for k, name in enumerate(names):
            rows = active == k
            column = table[rows, k]
            if rows.sum() < 2 or numpy.ptp(column) == 0:
                raise AreaError(f"fit: {axis} term {name} sets the size at {int(rows.sum())} of "
                                f"{len(target)} layouts, too few distinct ones to fit it")
            matrix = numpy.column_stack([numpy.ones(len(column)), column])
            solution, *_ = numpy.linalg.lstsq(matrix, target[rows], rcond=None)
            offsets[k], slopes[k] = solution
        previous = active
    raise AreaError(f"fit: {axis} terms still change their layouts after {ROUNDS} rounds")


def fit(cells, widths, heights):
    """Width and height terms from drawn layouts, as {axis: {term: (offset, slope)}}."""
    if not len(cells) == len(widths) == len(heights):
        raise AreaError("fit: sizes and drawn boxes differ in count")
    if len(cells) < LEAST_FIT:
        raise AreaError(f"fit: {len(cells)} layouts given, at least {LEAST_FIT} needed")
    table = [features(cell) for cell in cells]
    out = {}
    for axis, target in (("width", widths), ("height", heights)):
        values = {name: [row[axis][name] for row in table] for name in AXES[axis]}
        out[axis] = fit_axis(axis, values, target)
    return out


def errors(model, cells, areas):
    """Model minus drawn area of each layout, in um2 and %."""
    out = []
    for cell, drawn in zip(cells, areas):
        miss = model.predict(cell) - drawn
        out.append((miss, 100 * miss / drawn))
    return out


# ============================================================================
# sample
# ============================================================================

@dataclass(frozen=True)
class Point:
    index: int
    kind: str                # present, a term that it puts in charge, or spread
    sizes: dict
    held_out: bool


def _on_step(space, name, value):
    low, high = space.bounds[name]
    steps = round((min(max(value, low), high) - low) / space.step)
    return round(low + steps * space.step, 3)


def directed(space, axis, name, rank):
    """The present sizes with one term's parameters near their top and its
    rivals' near their bottom, a little further in at each rank (the rivals
    stay put for a term that holds them)."""
    term = AXES[axis][name]
    own = set(term.names)
    rivals = {param for other, rival in AXES[axis].items() if other != name for param in rival.names} - own
    share = REACH * rank / (DIRECTED - 1)
    rivals_share = 0.0 if term.hold_rivals else share
    sizes = space.sizes_of(space.cell)
    for param in own | rivals:
        low, high = space.bounds[param]
        value = high - share * (high - low) if param in own else low + rivals_share * (high - low)
        sizes[param] = _on_step(space, param, value)
    return sizes


def sample(space, spread=SPREAD, seed=SEED):
    """The present sizes, points that put each term of the model in charge,
    then a Latin hypercube on the space's step."""
    if spread < LEAST_HELD_OUT:
        raise AreaError(f"sample: {spread} hypercube points, at least {LEAST_HELD_OUT} needed")
    points = [Point(0, "present", space.sizes_of(space.cell), True)]
    for axis, terms in AXES.items():
        for name in terms:
            for rank in range(DIRECTED):
                points.append(Point(len(points), f"{axis} {name}", directed(space, axis, name, rank),
                                    rank == DIRECTED - 1))

    rng = numpy.random.default_rng(seed)
    columns = {}
    for name, (low, high) in space.bounds.items():
        levels = round((high - low) / space.step)
        strata = (rng.permutation(spread) + rng.random(spread)) / spread
        columns[name] = low + numpy.round(strata * levels) * space.step
    for row in range(spread):
        sizes = {name: round(float(column[row]), 3) for name, column in columns.items()}
        points.append(Point(len(points), "spread", sizes, row % HOLD_OUT_EVERY == HOLD_OUT_EVERY - 1))
    return points


def describe(sizes):
    return ", ".join(f"{name} {value:g}" for name, value in sizes.items())


# ============================================================================
# drawn box
# ============================================================================

def drawn_bounds(gds, cell):
    """Left, bottom, right and top of a cell's bounding box in a GDS file,
    every layer counted, um."""
    try:
        return layout.drawn_bounds(gds, cell)
    except layout.LayoutError as error:
        raise AreaError(str(error)) from None


def drawn_box(gds, cell):
    """Width and height of a cell's bounding box in a GDS file, um."""
    left, bottom, right, top = drawn_bounds(gds, cell)
    return right - left, top - bottom


def drawn_area(gds, cell):
    width, height = drawn_box(gds, cell)
    return width * height


# ============================================================================
# drawn area of a trial
# ============================================================================

def _rect(node):
    return None if node is None else Rect(*node)


class Area:
    """Bounding box of the GDS that layout.build would write for a trial.

    The floorplan runs on probe shapes, and the box is the union of every
    painted shape, every device's drawn cell and the guard ring with the
    hvi that Magic writes past it. Each probe is kept by role and size in
    the folder, so a new size costs one Magic run."""

    def __init__(self, space, block, folder):
        self.space = space
        self.block = block
        self.folder = Path(folder)
        self.probes = {}
        self.margins = None
        self.magic_runs = 0

    # ------------------------------------------------------------ probes
    def record(self, cell, role):
        device = cell[role]
        return self.folder / f"{role}_w{device.w:g}_l{device.l:g}" / "shape.json"

    def probe(self, cell, roles):
        """Shape and drawn box of each role at the cell's sizes. Every role
        not yet kept is drawn in one Magic run, then kept in a folder of
        its own role and size."""
        found = {}
        for role in roles:
            key = (role, cell[role].w, cell[role].l)
            if key not in self.probes and self.record(cell, role).is_file():
                self.probes[key] = _read_probe(self.record(cell, role))
            if key in self.probes:
                found[role] = self.probes[key]
        missing = [role for role in dict.fromkeys(roles) if role not in found]
        if missing:
            folder = self.folder / "run" / f"{self.magic_runs:05d}"
            shapes = layout.probe(cell.kit, cell, folder, {role: role for role in missing})
            self.magic_runs += 1
            for role, box in zip(missing, _device_boxes(folder / "probe.gds", len(missing))):
                shape = shapes[role]
                data = {"shape": {field.name: getattr(shape, field.name) for field in dataclasses.fields(shape)},
                        "box": box}
                record = self.record(cell, role)
                record.parent.mkdir(parents=True, exist_ok=True)
                record.write_text(json.dumps(data, default=dataclasses.astuple))
                found[role] = self.probes[(role, cell[role].w, cell[role].l)] = _read_probe(record)
        return found

    def ring_margins(self, cell):
        """hvi past the guard ring's outer edge on each side (left, bottom,
        right, top), from a ring drawn alone. Magic widens the hvi of the
        left, right and bottom sides to its 0.84 um least width but leaves
        the top side at the 0.185 um enclosure, so the sides differ."""
        if self.margins is not None:
            return self.margins
        folder = self.folder / "ring"
        record = folder / "margins.json"
        if not record.is_file():
            folder.mkdir(parents=True, exist_ok=True)
            drawing = layout.Drawing()
            ring = layout.guard_ring(drawing, cell.kit.rules, Rect(0.0, 0.0, 20.0, 20.0))
            plan = layout.Plan(drawing, ring, {}, {}, {})
            gds = folder / "ring.gds"
            script = folder / "ring.tcl"
            script.write_text(layout.script(cell, self.block, plan, gds.resolve()))
            layout.magic_run(cell.kit, script, folder, "ring.log")
            self.magic_runs += 1
            left, bottom, right, top = drawn_bounds(gds, cell.cell)
            record.write_text(json.dumps([ring.x1 - left, ring.y1 - bottom, right - ring.x2, top - ring.y2]))
        self.margins = tuple(json.loads(record.read_text()))
        return self.margins

    # ------------------------------------------------------------ box
    def box(self, cell):
        shapes, boxes, (left, bottom, right, top) = self.shapes(cell)
        plan = self.block.floorplan(cell, shapes)
        ring = plan.bbox
        extent = Rect(ring.x1 - left, ring.y1 - bottom, ring.x2 + right, ring.y2 + top)
        for _, rect, _ in plan.drawing.paint:
            extent = extent.union(rect)
        for item, (dx, dy) in plan.drawing.devices:
            extent = extent.union(boxes[item].moved(dx, dy))
        return extent

    def __call__(self, sizes):
        extent = self.box(self.space.sized(sizes))
        return extent.width * extent.height

    def shapes(self, cell):
        """Probe shape and drawn box of every layout item. A probe that
        fails stops the search, where a floorplan that cannot place a
        trial only fails that trial."""
        shapes, boxes = {}, {}
        try:
            found = self.probe(cell, list(self.block.LAYOUT.values()))
            for item, role in self.block.LAYOUT.items():
                shape, drawn = found[role]
                shapes[item] = dataclasses.replace(shape)
                boxes[item] = drawn
            margins = self.ring_margins(cell)
        except (layout.LayoutError, OSError, ValueError, KeyError) as error:
            raise AreaError(f"probe: {error}") from None
        return shapes, boxes, margins


def _device_boxes(gds, count):
    """Box of each device cell of a probe, every layer, in the cell's own
    coordinates (those of its DeviceShape), in the probe's order."""
    import klayout.db as db

    library = db.Layout()
    library.read(str(gds))
    instances = sorted(library.top_cell().each_inst(), key=lambda inst: inst.dcplx_trans.disp.x)
    if len(instances) != count:
        raise layout.LayoutError(f"{gds}: {len(instances)} devices, {count} expected")
    return [[box.left, box.bottom, box.right, box.top] for box in (inst.cell.dbbox() for inst in instances)]


def _read_probe(record):
    data = json.loads(Path(record).read_text())
    fields = data["shape"]
    shape = DeviceShape(fields["role"], tuple(fields["origin"]),
                        **{name: _rect(value) for name, value in fields.items() if name not in ("role", "origin")})
    return shape, Rect(*data["box"])


def of(space, block, workdir, area_path=None):
    """Area of a trial of the block's search and the parasitic allowance
    that its netlist carries: the fitted model of a block that has one,
    else the drawn box of its floorplan with the block's own allowance."""
    if block.AREA_MODEL:
        model = load(area_path)
        return (lambda sizes: model.predict(space.sized(sizes))), {key: getattr(model, key) for key in PARASITICS}
    return Area(space, block, Path(workdir) / "probes"), dict(block.ALLOWANCE)


# ============================================================================
# extraction
# ============================================================================

EXTRACT = """\
# {cell} parasitic extraction, written by kobfgsizer.area
drc off
crashbackups stop
if {{[catch {{
gds read {{{gds}}}
if {{[cellname list exists {cell}] eq 0}} {{ error "{gds} holds no cell {cell}" }}
load {cell}
select top cell
flatten {flat}
load {flat}
select top cell
extract do local
extract no resistance
extract all
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice -o {flat}.spice
}} problem]}} {{ puts "Error: $problem" }} else {{ puts {{KOBFG DONE}} }}
quit -noprompt
"""

FG = "fg"
OWN = {"VG"}                 # bottom plate of the MiM, the intended coupling
NAMED = {"OUTP": "c_outp_fg", "OUTN": "c_outn_fg"}

CAPACITOR = re.compile(r"^C\S*\s+(?P<a>\S+)\s+(?P<b>\S+)\s+(?P<value>\S+)(\s+\*\*FLOATING)?\s*$")
VALUE = re.compile(r"^(?P<number>[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)(?P<unit>[afpnum]?)$")
UNITS = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(text, where):
    match = VALUE.match(text)
    if not match:
        raise AreaError(f"{where}: capacitance {text!r} not understood")
    return float(match["number"]) * UNITS[match["unit"]]


def couplings(path):
    """Capacitance from fg to every other net of an ext2spice netlist, F."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise AreaError(f"{path}: cannot read ({error.strerror})") from None
    nodes, found = set(), {}
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        text = line.strip()
        if not text or text.startswith("*") or text.startswith("+"):
            continue
        head = text.split()[0].lower()
        if head in (".subckt", ".ends", ".end"):
            continue
        if head.startswith("x"):
            nodes.update(text.split()[1:])
            continue
        match = CAPACITOR.match(text)
        if not match:
            raise AreaError(f"{where}: line not understood: {text}")
        a, b = match["a"], match["b"]
        nodes.update((a, b))
        if FG not in (a, b) or a == b:
            continue
        other = b if a == FG else a
        found[other] = found.get(other, 0.0) + farads(match["value"], where)
    missing = sorted(({FG} | OWN | set(NAMED)) - nodes)
    if missing:
        raise AreaError(f"{path}: no net {missing[0]} in the extracted netlist")
    return found


def parasitics(found):
    """The three FG allowances of one layout from its couplings, F."""
    out = {key: found.get(net, 0.0) for net, key in NAMED.items()}
    out["c_fg_other"] = sum(value for net, value in found.items() if net not in NAMED and net not in OWN)
    return out


def allowance(measured):
    """Largest of each parasitic over every layout."""
    if not measured:
        raise AreaError("allowance: no layouts measured")
    return {key: max(item[key] for item in measured) for key in PARASITICS}


def extract(cell, gds, workdir):
    """Flat Magic extraction of a drawn cell, without resistance."""
    if shutil.which("magic") is None:
        raise AreaError("magic: not found on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    flat = f"{cell.cell}_flat"
    script = workdir / "extract.tcl"
    script.write_text(EXTRACT.format(cell=cell.cell, flat=flat, gds=Path(gds).resolve()))
    try:
        layout.magic_run(cell.kit, script, workdir, "extract.log")
    except layout.LayoutError as error:
        raise AreaError(str(error)) from None
    return couplings(workdir / f"{flat}.spice")


# ============================================================================
# calibration
# ============================================================================

@dataclass(frozen=True)
class Drawn:
    point: Point
    width: float
    height: float
    found: dict              # net -> F, from fg

    @property
    def area(self):
        return self.width * self.height

    @property
    def parasitics(self):
        return parasitics(self.found)


def measure(job):
    """Draw and extract one point in its own folder."""
    point, cell, folder = job
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    gds = folder / f"{cell.cell}.gds"
    try:
        layout.build(cell, blocks.get(cell.block), folder / "draw", gds)
        width, height = drawn_box(gds, cell.cell)
        found = extract(cell, gds, folder / "extract")
    except (layout.LayoutError, AreaError) as error:
        raise AreaError(f"point {point.index} ({describe(point.sizes)}): {error}") from None
    return Drawn(point, width, height, found)


def draw_all(space, points, work, workers=None):
    """Every point drawn and extracted, one Magic a worker. A point that
    cannot be drawn fails the whole run once the rest have finished."""
    if shutil.which("magic") is None:
        raise AreaError("magic: not found on PATH")
    work = Path(work)
    jobs = [(point, space.sized(point.sizes), str(work / f"point_{point.index:02d}")) for point in points]
    workers = workers or len(os.sched_getaffinity(0)) or 1
    drawn, failed = [], []
    with concurrent.futures.ProcessPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
        futures = [pool.submit(measure, job) for job in jobs]
        for future in futures:
            try:
                drawn.append(future.result())
            except AreaError as error:
                failed.append(str(error))
    if failed:
        raise AreaError(f"{len(failed)} of {len(jobs)} points could not be drawn:\n" + "\n".join(failed))
    return drawn


def calibrate(space, drawn, source):
    """Model fitted on every layout but the held-out ones, and the
    parasitic allowance over all of them."""
    cells = {item.point.index: space.sized(item.point.sizes) for item in drawn}
    trained = [item for item in drawn if not item.point.held_out]
    tested = [item for item in drawn if item.point.held_out]
    if len(tested) < LEAST_HELD_OUT:
        raise AreaError(f"calibrate: {len(tested)} held-out layouts, at least {LEAST_HELD_OUT} needed")
    terms = fit([cells[item.point.index] for item in trained],
                [item.width for item in trained], [item.height for item in trained])
    limits = allowance([item.parasitics for item in drawn])
    draft = Model(source, terms["width"], terms["height"], len(trained), len(tested), 0.0, 0.0, **limits)

    def largest(items):
        found = errors(draft, [cells[item.point.index] for item in items], [item.area for item in items])
        return max(abs(pct) for _, pct in found)

    model = dataclasses.replace(draft, fit_error_pct=largest(trained), held_out_error_pct=largest(tested))
    return model, cells


# ============================================================================
# calibration file
# ============================================================================

def render(model, space_path, count, spread, seed, name):
    rule = "# " + "-" * 76
    lines = [
        rule,
        f"# {name}   generated by kobfgsizer.area from {count} layouts",
        rule,
        "# Do not edit. make area draws the layouts again and rewrites this file.",
        "",
        f"form:   {FORM}",
        f"space:  {space_path}",
        f"spread: {spread}",
        f"seed:   {seed}",
        "layouts:",
        f"  fit:      {model.fit_layouts}",
        f"  held_out: {model.held_out_layouts}",
        "",
        "# " + "-" * 64 + " model (um)",
        "# Width and height are each the largest of their terms, offset + slope",
        "# times feature, and the area is their product. The features are:",
    ]
    lines += [f"#   {axis} {name}: {term.about}" for axis, terms in AXES.items() for name, term in terms.items()]
    for axis in AXES:
        lines.append(f"{axis}:")
        for name, (offset, slope) in getattr(model, axis).items():
            lines.append(f"  {name + ':':<11}{{offset: {offset:9.5f}, slope: {slope:8.5f}}}")
    lines += [
        "",
        "# " + "-" * 64 + " error (%)",
        "# largest model error over the fitted and over the held-out layouts",
        "error_pct:",
        f"  fit:      {model.fit_error_pct:.4f}",
        f"  held_out: {model.held_out_error_pct:.4f}",
        "",
        "# " + "-" * 64 + " FG parasitics (F)",
        "# largest over every layout, wiring only, the MiM plate VG left out",
        "parasitics:",
    ]
    lines += [f"  {key + ':':<12}{getattr(model, key):.6g}" for key in PARASITICS]
    return "\n".join(lines) + "\n"


def _number(node, key, where):
    if not isinstance(node, dict) or key not in node:
        raise AreaError(f"{where}.{key} missing")
    value = node[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise AreaError(f"{where}.{key}: expected a number, got {value!r}")
    return float(value)


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise AreaError(f"{path}: missing, make area writes it") from None
    except OSError as error:
        raise AreaError(f"{path}: cannot read ({error.strerror})") from None
    try:
        data = yaml.safe_load(text)
    except yaml.YAMLError as error:
        raise AreaError(f"{path}: not valid YAML ({error})") from None
    if not isinstance(data, dict):
        raise AreaError(f"{path}: expected a table")
    if data.get("form") != FORM:
        raise AreaError(f"{path}: form {data.get('form')!r} is not {FORM}")

    terms = {}
    for axis, known in AXES.items():
        node = data.get(axis)
        if not isinstance(node, dict):
            raise AreaError(f"{path}: {axis} missing")
        if set(node) != set(known):
            raise AreaError(f"{path}: {axis} holds {', '.join(sorted(map(str, node)))}, "
                            f"expected {', '.join(sorted(known))}")
        terms[axis] = {name: (_number(node[name], "offset", f"{path}: {axis}.{name}"),
                              _number(node[name], "slope", f"{path}: {axis}.{name}"))
                       for name in known}

    counts = {}
    node = data.get("layouts")
    for key in ("fit", "held_out"):
        value = node.get(key) if isinstance(node, dict) else None
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise AreaError(f"{path}: layouts.{key} missing or not a count")
        counts[key] = value
    error = {key: _number(data.get("error_pct"), key, f"{path}: error_pct") for key in ("fit", "held_out")}
    limits = {key: _number(data.get("parasitics"), key, f"{path}: parasitics") for key in PARASITICS}
    for key, value in limits.items():
        if value < 0:
            raise AreaError(f"{path}: parasitics.{key} is negative")
    return Model(str(path), terms["width"], terms["height"], counts["fit"], counts["held_out"],
                 error["fit"], error["held_out"], **limits)


# ============================================================================
# command line
# ============================================================================

def report(model, drawn, cells):
    header = ("point", "set", "width", "height", "drawn", "model", "error", "error",
              "OUTP-fg", "OUTN-fg", "fg-other", "kind")
    units = ("", "", "um", "um", "um2", "um2", "um2", "%", "aF", "aF", "fF", "")
    rows = []
    for item in drawn:
        predicted = model.predict(cells[item.point.index])
        miss = predicted - item.area
        share = item.parasitics
        rows.append((str(item.point.index), "held out" if item.point.held_out else "fit",
                     f"{item.width:.3f}", f"{item.height:.3f}", f"{item.area:.2f}", f"{predicted:.2f}",
                     f"{miss:.2f}", f"{100 * miss / item.area:.3f}", f"{share['c_outp_fg'] * 1e18:.2f}",
                     f"{share['c_outn_fg'] * 1e18:.2f}", f"{share['c_fg_other'] * 1e15:.3f}", item.point.kind))
    widths = [max(len(row[k]) for row in (header, units, *rows)) for k in range(len(header))]
    for row in (header, units, *rows):
        print("  ".join(cell.rjust(width) for cell, width in zip(row, widths)).rstrip())
    print()
    for item in drawn:
        print(f"point {item.point.index:2d}: {describe(item.point.sizes)}")
    print()
    for axis, terms in AXES.items():
        for name, (offset, slope) in getattr(model, axis).items():
            print(f"{axis} {name}: {offset:.4f} um + {slope:.4f} * ({terms[name].about})")
    tested = [item for item in drawn if item.point.held_out]
    worst = max(tested, key=lambda item: abs(model.predict(cells[item.point.index]) - item.area))
    miss = model.predict(cells[worst.point.index]) - worst.area
    print(f"largest fit error {model.fit_error_pct:.3f} %, largest held-out error "
          f"{miss:.2f} um2 ({model.held_out_error_pct:.3f} %) at point {worst.point.index}")
    print("allowance " + ", ".join(f"{key} {getattr(model, key):.4g} F" for key in PARASITICS))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kobfgsizer.area")
    parser.add_argument("space", help="design space of the search")
    parser.add_argument("--work", required=True, help="run folder, one subfolder a point")
    parser.add_argument("--spread", type=int, default=SPREAD, help="Latin hypercube points")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("-o", "--output", required=True, help="calibration file")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        space = spaces.load(args.space)
        points = sample(space, args.spread, args.seed)
        drawn = draw_all(space, points, args.work)
        model, cells = calibrate(space, drawn, args.output)
    except (AreaError, spaces.SpaceError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    report(model, drawn, cells)
    output = Path(args.output)
    output.write_text(render(model, args.space, len(drawn), args.spread, args.seed, output.name))
    print(f"{output}: {len(drawn)} layouts in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

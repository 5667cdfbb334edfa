# ----------------------------------------------------------------------------
# veriloga.py   Verilog-A current map: fit, compile and comparison
# ----------------------------------------------------------------------------

import argparse
import math
import re
import shlex
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from . import bench, blocks, limits as limits_file, revision
from .blocks import fg_bias_cell

ROOT = Path(__file__).resolve().parents[2]
UNIT = 10e-9                        # map's reference current (A)
SPAN = (1e-9, 100e-9)               # input current of the map (A)
MIDDLE = 1.65                       # output at measurement (V)
SWING = 0.85                        # output 0.8 V to 2.5 V about MIDDLE
LEVELS = fg_bias_cell.RUN["currents"]      # mode bench's levels
MIN_POINTS = 20
DEGREE = 5                          # of each fitted polynomial
ERROR_LIMIT_PCT = 1.0               # largest error the model may show


class VerilogAError(Exception):
    pass


# ============================================================================
# blocks
# ============================================================================

@dataclass(frozen=True)
class Side:
    """One output of a map: the benches that describe it and its port."""
    transfer: str                   # bench whose .dat holds input and output current
    columns: int                    # vectors in that .dat
    output: str                     # bench of the output sweep
    port: str
    sink: bool = False
    by_output: bool = False         # map also where the output current lies in SPAN
    flag: str = ""                  # instance parameter that picks this side


@dataclass(frozen=True)
class Block:
    """What one block's map is made of; the rest of this module is shared."""
    cell: str
    module: str
    model: str
    ports: tuple
    sides: dict
    drive: str                      # instance parameter or port that takes the input current
    input_name: str
    groups: dict
    side_names: dict
    planted: str                    # wrong map that the comparison must fail
    usage: str
    mode: tuple = ()                # levels of the mode bench, if the block has one
    input_volts: int = None         # transfer column of the input port's voltage

    @property
    def by_port(self):
        return self.drive in self.ports


def block(cell):
    """The map of a block, from VERILOGA in its description."""
    if not re.fullmatch(r"[a-z][a-z0-9_]*", cell):
        raise VerilogAError(f"{cell!r}: not a block name")
    try:
        description = blocks.get(cell)
    except blocks.BlockError:
        raise VerilogAError(f"{cell}: no block description") from None
    table = getattr(description, "VERILOGA", None)
    if table is None:
        raise VerilogAError(f"{cell}: no Verilog-A map table")
    table = dict(table)
    table["sides"] = {side: Side(**about) for side, about in table["sides"].items()}
    table["mode"] = tuple(table.get("mode", ()))
    return Block(cell=cell, ports=tuple(description.PORTS), **table)


def key(side, name):
    """Card name of one side's parameter; a map with one side has no prefix."""
    return f"{side}_{name}" if side else name


# ============================================================================
# compile
# ============================================================================

def openvaf():
    """The OpenVAF compiler on PATH, or an error that names it."""
    path = shutil.which("openvaf")
    if path is None:
        raise VerilogAError("openvaf: not found on PATH; install OpenVAF-reloaded to compile the Verilog-A models")
    return path


def compile_model(source, output):
    """Compile one Verilog-A file into an OSDI library."""
    source, output = Path(source), Path(output)
    if not source.is_file():
        raise VerilogAError(f"{source}: does not exist")
    output.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run([openvaf(), str(source.resolve()), "-o", str(output.resolve())], cwd=output.parent,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if result.returncode != 0 or not output.is_file():
        text = re.sub(r"\x1b\[[0-9;]*m", "", result.stdout + result.stderr)
        lines = [line.strip() for line in text.splitlines() if line.strip(" |")]
        raise VerilogAError(f"openvaf: {source.name} did not compile: " + " / ".join(lines[-6:]))
    return output


# ============================================================================
# bench data
# ============================================================================

@dataclass
class Corner:
    """One corner's bench data: input and output currents of each transfer
    sweep, output voltage and current of each output sweep, the mode bench's
    currents (measured, at 2.5 V, at 0.8 V) for each level, and the input
    port's voltage along each transfer sweep."""
    name: str
    transfer: dict
    output: dict
    mode: dict
    inputs: dict = field(default_factory=dict)
    vdd: float = None


def read_mode(block, path):
    """The mode bench's currents from its log, by side and level."""
    path = Path(path)
    if not path.is_file():
        raise VerilogAError(f"{path}: not written")
    try:
        results = bench.parse_results(path.read_text(), path.name)
    except bench.BenchError as error:
        raise VerilogAError(str(error)) from None
    mode = {}
    for side in block.sides:
        mode[side] = []
        for level in block.mode:
            keys = [f"{side}{level}_i{step}" for step in range(3)]
            missing = [name for name in keys if name not in results]
            if missing:
                raise VerilogAError(f"{path.name}: {missing[0]} missing")
            currents = tuple(results[name] for name in keys)
            if min(currents) <= 0:
                raise VerilogAError(f"{path.name}: a current of {side}{level} is not positive")
            mode[side].append(currents)
    return mode


def read_corner(block, name, folder, vdd=None):
    """Bench data of one corner; folder(bench) gives each bench's run folder."""
    transfer, output, inputs = {}, {}, {}
    try:
        for side, about in block.sides.items():
            columns = bench.read_columns(Path(folder(about.transfer)) / f"{about.transfer}.dat", about.columns)
            transfer[side] = (columns[0], columns[1])
            if block.input_volts is not None:
                inputs[side] = columns[block.input_volts]
        for side, about in block.sides.items():
            volts, current, _ = bench.read_columns(Path(folder(about.output)) / f"{about.output}_cascode.dat",
                                                   2, sweep=True)
            output[side] = (volts, current)
    except bench.BenchError as error:
        raise VerilogAError(f"{name}: {error}") from None
    mode = read_mode(block, Path(folder("mode")) / "mode.log") if block.mode else {}
    return Corner(name, transfer, output, mode, inputs, vdd)


def read_run(block, run, corners):
    """Bench data of a signoff run folder (spec/BENCH/CORNER) at each corner
    of a limits file's {name: (process, temp, vdd)}."""
    return [read_corner(block, corner, lambda name, corner=corner: Path(run) / "spec" / name / corner, vdd)
            for corner, (_, _, vdd) in corners.items()]


# ============================================================================
# fit
# ============================================================================

def inside(block, side, prog, agent):
    """Points whose input current lies in the map's span, and for a sink
    cell also those whose agent current does."""
    by_output = block.sides[side].by_output
    points = [(p, a) for p, a in zip(prog, agent)
              if SPAN[0] <= p <= SPAN[1] or (by_output and SPAN[0] <= a <= SPAN[1])]
    if len(points) < MIN_POINTS:
        raise VerilogAError(f"transfer sweep has {len(points)} points with the {block.input_name} in "
                            f"{SPAN[0]:.3g} A to {SPAN[1]:.3g} A, {MIN_POINTS} needed")
    if min(a for _, a in points) <= 0:
        raise VerilogAError("transfer sweep: agent current not positive inside the span")
    return points


def nominal(volts, current):
    """The current where the output sweep passes MIDDLE."""
    index = min(range(len(volts)), key=lambda k: abs(volts[k] - MIDDLE))
    if abs(volts[index] - MIDDLE) > 0.02 or current[index] <= 0:
        raise VerilogAError(f"output sweep has no positive current at {MIDDLE} V")
    return current[index]


def output_terms(params, side, u):
    return sum(params[key(side, f"o{k}")] * u ** k for k in (1, 2, 3))


def polynomial(params, side, letter, value, low, high):
    """A fitted quintic, continued with its end slope outside low to high."""
    held = min(max(value, params[key(side, low)]), params[key(side, high)])
    c = [params[key(side, f"{letter}{k}")] for k in range(DEGREE + 1)]
    return sum(c[k] * held ** k for k in range(DEGREE + 1)) \
        + sum(k * c[k] * held ** (k - 1) for k in range(1, DEGREE + 1)) * (value - held)


def fit_input(corner, side):
    """ln(I_in / 10 nA) against the drop from VDD to the input port, about
    its value at 10 nA."""
    if corner.vdd is None or side not in corner.inputs:
        raise VerilogAError(f"{corner.name}: no input voltage or supply to fit the input branch to")
    prog, _ = corner.transfer[side]
    pairs = sorted((math.log(p / UNIT), corner.vdd - v) for p, v in zip(prog, corner.inputs[side])
                   if SPAN[0] <= p <= SPAN[1])
    if len(pairs) < MIN_POINTS:
        raise VerilogAError(f"{corner.name}: input branch has {len(pairs)} points in the span, {MIN_POINTS} needed")
    x = numpy.array([x for x, _ in pairs])
    drop = numpy.array([d for _, d in pairs])
    if not numpy.all(numpy.diff(drop) > 0):
        raise VerilogAError(f"{corner.name}: input voltage does not fall steadily as the input current rises")
    center = float(numpy.interp(0.0, x, drop))
    s = drop - center
    coefficients = numpy.polyfit(s, x, DEGREE)
    slope = numpy.polyval(numpy.polyder(coefficients), numpy.linspace(s.min(), s.max(), 201))
    if slope.min() <= 0:
        raise VerilogAError(f"{corner.name}: fitted input branch is not monotonic")
    params = {key(side, "vsg"): center, key(side, "slo"): float(s.min()), key(side, "shi"): float(s.max())}
    for power, value in zip(range(DEGREE, -1, -1), coefficients):
        params[key(side, f"k{power}")] = float(value)
    return params


def fit_side(block, corner, side):
    params = {}

    # map
    points = inside(block, side, *corner.transfer[side])
    x = numpy.log([p / UNIT for p, _ in points])
    z = numpy.log([a / UNIT for _, a in points])
    for power, value in zip(range(DEGREE, -1, -1), numpy.polyfit(x, z, DEGREE)):
        params[key(side, f"m{power}")] = float(value)
    params[key(side, "xlo")], params[key(side, "xhi")] = float(x.min()), float(x.max())
    if block.input_volts is not None:
        params.update(fit_input(corner, side))

    # output at 100 nA
    volts, current = corner.output[side]
    output = block.sides[side].output
    if min(volts) > MIDDLE - SWING + 1e-6 or max(volts) < MIDDLE + SWING - 1e-6:
        raise VerilogAError(f"{corner.name}: {output} does not span {MIDDLE - SWING:g} V to {MIDDLE + SWING:g} V")
    if min(current) <= 0:
        raise VerilogAError(f"{corner.name}: {output} current not positive")
    middle = nominal(volts, current)
    u = numpy.array(volts) - MIDDLE
    shift = numpy.log(numpy.array(current) / middle)
    basis = numpy.column_stack([u, u ** 2, u ** 3])
    for power, value in zip((1, 2, 3), numpy.linalg.lstsq(basis, shift, rcond=None)[0]):
        params[key(side, f"o{power}")] = float(value)
    if not block.mode:
        return params

    # run-mode shift at each level, exact at 2.5 V and 0.8 V
    levels, linear, square = [], [], []
    for measured, high, low in corner.mode[side]:
        up = math.log(high / measured) - output_terms(params, side, SWING)
        down = math.log(low / measured) - output_terms(params, side, -SWING)
        levels.append(math.log(measured / UNIT))
        linear.append((up - down) / (2 * SWING))
        square.append((up + down) / (2 * SWING ** 2))
    if len(set(round(level, 6) for level in levels)) != len(levels):
        raise VerilogAError(f"{corner.name}: mode bench levels of side {side} are not distinct")
    for name, values in (("a", linear), ("b", square)):
        for power, value in zip((2, 1, 0), numpy.polyfit(levels, values, 2)):
            params[key(side, f"{name}{power}")] = float(value)
    params[key(side, "ylo")], params[key(side, "yhi")] = min(levels), max(levels)
    return params


def fit(block, corner):
    params = {"umax": SWING}
    for side in block.sides:
        params.update(fit_side(block, corner, side))
    return params


# ============================================================================
# parameter library
# ============================================================================

def write_lib(block, path, fits, command):
    lines = [f"* {Path(path).name}   generated by kobfgsizer.veriloga, do not edit",
             f"* Model cards of {block.module} (cells/{block.cell}.va), one section a corner.",
             f"* Fitted to the benches' data of: {command}",
             f"* Use: {block.usage}", ""]
    for corner, params in fits.items():
        lines += [f".lib {corner}", f".model {block.model} {block.module}"]
        lines += [f"+ {name}={value:.9g}" for name, value in sorted(params.items())]
        lines += [f".endl {corner}", ""]
    Path(path).write_text("\n".join(lines))


def read_lib(block, path):
    """Model parameters of each section of a library written by write_lib."""
    path = Path(path)
    if not path.is_file():
        raise VerilogAError(f"{path}: does not exist")
    fits, section = {}, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".lib" and len(words) == 2 and section is None:
            section = words[1]
            fits[section] = {}
        elif head == ".endl" and section is not None:
            section = None
        elif head == ".model" and section is not None and words[1:] == [block.model, block.module]:
            continue
        elif head == "+" and section is not None and len(words) == 2 and "=" in words[1]:
            name, value = words[1].split("=", 1)
            try:
                fits[section][name] = float(value)
            except ValueError:
                raise VerilogAError(f"{path.name}:{number}: unparsed value {line!r}") from None
        else:
            raise VerilogAError(f"{path.name}:{number}: unparsed line {line!r}")
    if section is not None:
        raise VerilogAError(f"{path.name}: section {section} not closed")
    if not fits:
        raise VerilogAError(f"{path.name}: no section")
    return fits


# ============================================================================
# the model's equations
# ============================================================================

def evaluate(block, params, side, drive, vout, vdd=3.3, vknee=0.02):
    """Output current for an input current, by the equations of the .va."""
    value = polynomial(params, side, "m", math.log(drive / UNIT), "xlo", "xhi")
    u = min(max(vout - MIDDLE, -params["umax"]), params["umax"])
    shift = output_terms(params, side, u)
    if block.mode:
        y = min(max(value, params[key(side, "ylo")]), params[key(side, "yhi")])
        a = sum(params[key(side, f"a{k}")] * y ** k for k in range(3))
        b = sum(params[key(side, f"b{k}")] * y ** k for k in range(3))
        shift += a * u + b * u * u
    room = vout if block.sides[side].sink else vdd - vout
    return UNIT * math.exp(value + shift) * (1 - math.exp(-max(room, 0.0) / vknee))


def input_current(params, side, vin, vdd=3.3):
    """Current out of the input port held at vin, by the equations of the .va."""
    drop = vdd - vin - params[key(side, "vsg")]
    high = params[key(side, "shi")]
    if drop <= high:
        return UNIT * math.exp(polynomial(params, side, "k", drop, "slo", "shi"))
    c = [params[key(side, f"k{k}")] for k in range(DEGREE + 1)]
    slope = sum(k * c[k] * high ** (k - 1) for k in range(1, DEGREE + 1))
    return UNIT * math.exp(sum(c[k] * high ** k for k in range(DEGREE + 1))) * (1 + slope * (drop - high))


# ============================================================================
# comparison
# ============================================================================

def inverse(agent, prog, target):
    """Input current at which a transfer sweep's output carries target."""
    try:
        return bench.value_at(agent, prog, target)
    except bench.BenchError as error:
        raise VerilogAError(str(error)) from None


def points(block, corner):
    """Every transistor-level point to compare: (group, side, drive, output
    voltage, current). The drive is the input current, except in the input
    group, where it is the input port's voltage and the current is the one
    it carries."""
    found = []
    for side in block.sides:
        prog, agent = corner.transfer[side]
        found += [("map", side, p, MIDDLE, a) for p, a in inside(block, side, prog, agent)]

        if block.input_volts is not None:
            found += [("input", side, v, MIDDLE, p) for p, v in zip(prog, corner.inputs[side])
                      if SPAN[0] <= p <= SPAN[1]]

        volts, current = corner.output[side]
        iprog = inverse(agent, prog, nominal(volts, current))
        found += [("output", side, iprog, v, i) for v, i in zip(volts, current)
                  if MIDDLE - SWING - 1e-6 <= v <= MIDDLE + SWING + 1e-6]

        for level, currents in zip(block.mode, corner.mode.get(side, ())):
            # the source cell's levels are programmer currents, the sink's agent currents
            iprog = bench_number(level) if not block.sides[side].sink else inverse(agent, prog, currents[0])
            for volts_run, current in zip((MIDDLE, MIDDLE + SWING, MIDDLE - SWING), currents):
                found.append(("mode", side, iprog, volts_run, current))
    return found


def bench_number(text):
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1]]


def deck(block, corner, lib, osdi, vdd, found):
    lines = [f"* {block.module} against the transistor-level cell, {corner}",
             f".lib {Path(lib).resolve()} {corner}",
             f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    probes = []
    for index, (group, side, drive, volts, _) in enumerate(found):
        about = block.sides[side]
        nodes = {port: "vss" for port in block.ports}
        nodes["VDD"] = "vdd"
        nodes[about.port] = f"o{index}"
        words = [f"n{index}"]
        if block.by_port:
            nodes[block.drive] = f"i{index}"
            if group == "input":
                lines.append(f"vi{index} i{index} 0 {drive:.9g}")
            else:
                lines.append(f"ii{index} i{index} 0 dc {drive:.9g}")
        words += [nodes[port] for port in block.ports] + [block.model]
        if not block.by_port:
            words.append(f"{block.drive}={drive:.9g}")
        if about.flag:
            words.append(about.flag)
        lines.append(" ".join(words))
        lines.append(f"vo{index} o{index} 0 {volts:.9g}")
        if group == "input":
            probes.append(f"i(vi{index})")
        else:
            probes.append(("-" if about.sink else "") + f"i(vo{index})")

    # print keeps numdgt digits where echo keeps six
    lines += [".control", f"pre_osdi {Path(osdi).resolve()}", "set num_threads=1", "set numdgt=12", "op",
              f"let currents = vector({len(found)})"]
    lines += [f"let currents[{index}] = {probe}" for index, probe in enumerate(probes)]
    lines += ["print currents", "quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


def run_model(block, corner, lib, osdi, vdd, found, workdir):
    """The compiled model's current at every point, in one ngspice run."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        bench.simulate("model", {}, workdir, deck(block, corner, lib, osdi, vdd, found))
    except bench.BenchError as error:
        raise VerilogAError(f"{corner}: {error}") from None
    currents = {}
    for line in (workdir / "model.log").read_text().splitlines():
        words = line.split()
        if words and words[0].isdigit():
            try:
                index, value = int(words[0]), float(words[1])
            except (IndexError, ValueError):
                raise VerilogAError(f"ngspice: unparsed line {line!r}") from None
            if len(words) != 2 or index in currents:
                raise VerilogAError(f"ngspice: unparsed line {line!r}")
            currents[index] = value
    if sorted(currents) != list(range(len(found))):
        raise VerilogAError(f"ngspice: {len(currents)} of {len(found)} model currents in the log")
    return [currents[index] for index in range(len(found))]


@dataclass
class Error:
    """Largest relative error of one group of points, and where."""
    pct: float
    iprog: float
    volts: float


def largest(found, model):
    """Largest |model / transistor - 1| of each (group, side), in %, at the
    input current and output voltage of the point."""
    errors = {}
    for (group, side, drive, volts, current), value in zip(found, model):
        if current <= 0:
            raise VerilogAError(f"transistor current {current:.3g} A is not positive")
        pct = 100.0 * abs(value / current - 1.0)
        at = current if group == "input" else drive
        if (group, side) not in errors or pct > errors[(group, side)].pct:
            errors[(group, side)] = Error(pct, at, volts)
    return errors


def compare(block, corners, lib, osdi, workdir, supplies):
    """Errors of the compiled model at each corner: {corner: {(group, side): Error}}."""
    fits = read_lib(block, lib)
    errors = {}
    for corner in corners:
        if corner.name not in fits:
            raise VerilogAError(f"{lib}: no section {corner.name}")
        found = points(block, corner)
        model = run_model(block, corner.name, lib, osdi, supplies[corner.name], found, Path(workdir) / corner.name)
        errors[corner.name] = largest(found, model)
    return errors


def misses(errors, limit=ERROR_LIMIT_PCT):
    """Every corner, group and side whose error passes the limit."""
    return [(corner, group, side, error.pct) for corner, groups in errors.items()
            for (group, side), error in sorted(groups.items()) if not error.pct <= limit]


# ============================================================================
# report
# ============================================================================

def render(block, errors, corners, command, commit, limit=ERROR_LIMIT_PCT):
    title = f"{block.cell} Verilog-A current map"
    head = f".. {block.cell}_veriloga.rst    generated by kobfgsizer.veriloga, do not edit"
    lines = [".. " + "=" * 69, head, ".. " + "=" * 69, "", "=" * len(title), title, "=" * len(title), "",
             f"The compiled model (cells/{block.cell}.va with the cards of cells/{block.cell}_map.lib) was",
             "run in ngspice at every point of the transistor-level benches below and compared with them.",
             f"Each figure is the largest of abs(model / transistor - 1). The model is held to {limit:g} %.", "",
             "1  Run", "======", "", "The run is given in the table below.", "",
             ".. list-table::", "   :header-rows: 0", "",
             "   * - Bench data", f"     - ``{command}``", "   * - Commit", f"     - {commit}",
             "   * - Corners", "     - " + ", ".join(f"{name} ({process}, {temp:g} C, {vdd:g} V)"
                                               for name, (process, temp, vdd) in corners.items()), "",
             "2  Largest error", "================", "",
             f"The largest error of each group of points is listed below, with the {block.input_name} current and the",
             "output voltage where it falls.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner"]
    if block.side_names:
        lines.append("     - Mode")
    lines += ["     - Points", "     - Largest error (%)",
              f"     - At {block.input_name} (nA)", "     - At output (V)", "     - Within limit"]
    order = list(block.groups)
    for corner, groups in errors.items():
        for (group, side), error in sorted(groups.items(), key=lambda item: (item[0][1], order.index(item[0][0]))):
            lines.append(f"   * - {corner}")
            if block.side_names:
                lines.append(f"     - {block.side_names[side]}")
            lines += [f"     - {block.groups[group]}",
                      f"     - {error.pct:.3f}", f"     - {error.iprog * 1e9:.3g}", f"     - {error.volts:.3g}",
                      f"     - {'yes' if error.pct <= limit else 'no'}"]
    return "\n".join(lines) + "\n"


def label(block, corner, group, side):
    words = [corner, block.side_names.get(side, ""), group]
    return " ".join(word for word in words if word)


# ============================================================================
# command line
# ============================================================================

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m kobfgsizer.veriloga",
                                     description="Fit, compile and compare a block's Verilog-A current map.")
    sub = parser.add_subparsers(dest="action", required=True)
    build = sub.add_parser("compile", help="compile a Verilog-A file with OpenVAF")
    build.add_argument("source")
    build.add_argument("-o", "--output", required=True)
    for name, about in (("fit", "fit the model cards to a run's bench data"),
                        ("compare", "compare the compiled model with a run's bench data")):
        action = sub.add_parser(name, help=about)
        action.add_argument("run", help="signoff run folder whose spec/BENCH/CORNER folders hold the benches' data")
        action.add_argument("--cell", required=True, help="block whose map is fitted or compared")
        action.add_argument("--limits", required=True, help="limits file whose corners are fitted or compared")
        action.add_argument("--command", default="", help="the command that made the run")
        if name == "fit":
            action.add_argument("-o", "--output", required=True, help="model card library to write")
        else:
            cards = action.add_mutually_exclusive_group(required=True)
            cards.add_argument("--lib", help="model card library")
            cards.add_argument("--planted", action="store_true",
                               help="the block's planted wrong map, which must miss (implies --expect-miss)")
            action.add_argument("--osdi", required=True, help="the model compiled by the compile action")
            action.add_argument("--work", required=True, help="run folder of the comparison")
            action.add_argument("-o", "--output", help="RST report to write")
            action.add_argument("--expect-miss", action="store_true",
                                help="succeed only if some error passes the limit (a planted bad model)")
    args = parser.parse_args(argv)

    try:
        if args.action == "compile":
            print(f"veriloga: {compile_model(args.source, args.output)}")
            return 0
        cell = block(args.cell)
        corners = limits_file.corners(args.limits)
        data = read_run(cell, args.run, corners)
        if args.action == "fit":
            write_lib(cell, args.output, {corner.name: fit(cell, corner) for corner in data}, args.command)
            print(f"veriloga: {len(data)} corners fitted, {args.output}")
            return 0
        if args.planted:
            args.lib, args.expect_miss = str(ROOT / cell.planted), True
        commit = revision.describe(ROOT)
        if not Path(args.osdi).is_file():
            raise VerilogAError(f"{args.osdi}: does not exist; make model compiles it")
        supplies = {name: vdd for name, (_, _, vdd) in corners.items()}
        errors = compare(cell, data, args.lib, args.osdi, args.work, supplies)
    except (VerilogAError, limits_file.LimitsError, revision.RevisionError) as error:
        print(f"veriloga: {error}", file=sys.stderr)
        return 1

    for corner, groups in errors.items():
        for (group, side), error in sorted(groups.items()):
            words = [f"{corner:10s}"] + ([f"{cell.side_names[side]:6s}"] if cell.side_names else [])
            print(" ".join(words + [f"{group:6s} largest error {error.pct:.3f} % "
                                    f"at {error.iprog * 1e9:.3g} nA, {error.volts:.3g} V"]))
    if args.output:
        Path(args.output).write_text(render(cell, errors, corners, args.command or shlex.join(argv), commit))
    missed = misses(errors)
    for corner, group, side, pct in missed:
        print(f"veriloga: {label(cell, corner, group, side)} error {pct:.3f} % is over {ERROR_LIMIT_PCT:g} %",
              file=sys.stderr)
    if args.expect_miss:
        print(f"veriloga: {len(missed)} errors over {ERROR_LIMIT_PCT:g} %, "
              + ("as expected of this model" if missed else "but this model was expected to fail"))
        return 0 if missed else 1
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())

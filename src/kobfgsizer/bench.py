# ----------------------------------------------------------------------------
# bench.py   signoff command benches of every block
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import jinja2

from . import netlist, views

ROOT = Path(__file__).resolve().parents[2]
TEMPLATES = ROOT / "templates" / "benches"

IC_TOLERANCE = 1e-3
BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19

# output sweep of every output bench (V)
OUTPUT_RANGE = (0.8, 2.5)

# Bare sweep: the cascode gate is driven this far past its own rail, so that
# the cascode passes the whole output range and the agent's drain follows the
# output within DRAIN_FOLLOW. The gate must stay within GATE_RATING of the
# channel at both ends of the sweep.
BARE_OVERDRIVE = 2.5
DRAIN_FOLLOW = 10e-3
GATE_RATING = 5.5

# Every deck whose FG floats. The defaults (rshunt of 1e12 in the first decks,
# gmin of 1e-12) drain a floating FG by tens of uV in 10 us and put pA on
# every junction, enough to move a reading by 0.1 %.
FLOATING_OPTIONS = {"rshunt": 1e18, "gmin": 1e-15}


class BenchError(Exception):
    pass


# ============================================================================
# netlist
# ============================================================================

def fg_inputs(text, block, fg, cell=None):
    """Ports and nets that couple to one floating gate of a block, from a
    netlist of the cell (the block's own unless named)."""
    cell = block.NAME if cell is None else cell
    ports, body, inside = None, [], False
    for line in views.logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = [w for w in words[2:] if "=" not in w], True
            continue
        if inside and head == ".ends":
            break
        if inside:
            body.append(words)
    if ports is None:
        raise BenchError(f"netlist: no subcircuit {cell}")

    nets, touched = set(), False
    for words in body:
        name = words[0].lower()
        nodes = [w for w in words[1:] if "=" not in w]
        if name.startswith("x"):
            model, nodes = nodes[-1], nodes[:-1]
            if "cap_mim" in model:
                kind = "cap"
            elif "fet" in model:
                kind = "mos"
            else:
                kind = "other"
        elif name.startswith("m"):
            kind, nodes = "mos", nodes[:4]
        elif name.startswith("c"):
            kind, nodes = "cap", nodes[:2]
        else:
            kind = "other"
        if fg not in nodes:
            continue
        touched = True
        if kind == "cap" and len(nodes) >= 2:
            nets.update(n for n in nodes[:2] if n != fg)
        elif kind == "mos" and len(nodes) >= 4:
            drain, gate, source, bulk = nodes[:4]
            if fg in (drain, source, bulk):
                raise BenchError(f"netlist: {words[0]} has a diffusion terminal on {fg}")
            nets.update((drain, source, bulk))
        else:
            raise BenchError(f"netlist: {words[0]} on {fg} is neither a MOS gate nor a capacitor")
    if not touched:
        raise BenchError(f"netlist: nothing in {cell} connects to {fg}")
    for drain in block.FLOATING_GATES[fg]:
        if drain not in nets:
            raise BenchError(f"netlist: agent drain {drain} does not couple to {fg}")

    inputs = []
    for net in sorted(nets):
        if net in ports:
            if net not in block.PORT_NODES:
                raise BenchError(f"netlist: port {net} is unknown to the bench")
            probe = net in block.PROBED_PORTS
            inputs.append({"net": net, "node": block.PORT_NODES[net], "probe": probe,
                           "source": None if probe else block.SOURCES[net]})
        else:
            inputs.append({"net": net, "node": f"xdut.{net}", "probe": True, "source": None})
    return inputs


# ============================================================================
# measurements
# ============================================================================

def read_columns(path, count, sweep=False):
    """wrdata file: x and value pairs for each vector, one row a point; with
    sweep, the swept value comes first."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name}: not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise BenchError(f"{path.name}:{number}: unparsed line {line!r}") from None
        if len(values) != 2 * count:
            raise BenchError(f"{path.name}:{number}: {len(values)} columns, {2 * count} expected")
        rows.append(values[:1] + values[1::2] if sweep else values[1::2])
    if len(rows) < 2:
        raise BenchError(f"{path.name}: fewer than two points")
    return [list(column) for column in zip(*rows)]


def local_slopes(reference, other, low, high, max_step=0.05, window=None):
    """Slopes d ln(other) / d ln(reference) between neighbouring points where
    the window current (the reference unless given) lies within low to high;
    the sweep must span that range."""
    window = reference if window is None else window
    if not len(reference) == len(other) == len(window) or len(reference) < 2:
        raise BenchError("slopes: sweeps of unequal or too short length")
    if min(window) > low or max(window) < high:
        raise BenchError(f"slopes: sweep covers {min(window):.3g} A to {max(window):.3g} A, "
                         f"not {low:.3g} A to {high:.3g} A")
    slopes = []
    for index in range(len(reference) - 1):
        a, b = reference[index], reference[index + 1]
        c, d = other[index], other[index + 1]
        if min(window[index], window[index + 1]) < low or max(window[index], window[index + 1]) > high:
            continue
        if min(a, b, c, d) <= 0:
            raise BenchError("slopes: current not positive inside the range")
        step = max(abs(math.log(b / a)), abs(math.log(d / c)))
        if step > max_step:
            raise BenchError(f"slopes: sweep step changes a current by {100 * (math.exp(step) - 1):.1f} %")
        if a == b:
            raise BenchError("slopes: reference current does not change between points")
        slopes.append(math.log(d / c) / math.log(b / a))
    if not slopes:
        raise BenchError("slopes: no point inside the range")
    return slopes


def value_at(reference, other, target):
    """other where reference crosses target, interpolated in log-log."""
    for index in range(len(reference) - 1):
        a, b = reference[index], reference[index + 1]
        if min(a, b) <= target <= max(a, b) and a > 0 and b > 0 and a != b:
            c, d = other[index], other[index + 1]
            if c <= 0 or d <= 0:
                raise BenchError("value_at: current not positive at the target")
            t = math.log(target / a) / math.log(b / a)
            return math.exp(math.log(c) + t * math.log(d / c))
    raise BenchError(f"value_at: reference never crosses {target:.3g}")


def bare_gate(side, vdd, overdrive=BARE_OVERDRIVE):
    """Cascode gate of the bare sweep: past VSS for a pFET cascode, past VDD
    for an nFET one, inside the gate rating at both ends of the sweep."""
    if side == "p":
        gate = -overdrive
    elif side == "n":
        gate = vdd + overdrive
    else:
        raise BenchError(f"bare gate: unknown side {side!r}")
    across = max(abs(gate - output) for output in OUTPUT_RANGE)
    if across > GATE_RATING + 1e-9:
        raise BenchError(f"bare gate: {gate:g} V puts {across:.2f} V across the cascode's gate oxide, "
                         f"over its {GATE_RATING:g} V rating")
    return gate


def drain_follows(output, drain, limit=DRAIN_FOLLOW):
    """Largest distance of the agent's drain from the output over a bare
    sweep; the cascode must pass every point within limit."""
    if not len(output) == len(drain) >= 2:
        raise BenchError("bare sweep: sweeps of unequal or too short length")
    worst = max(range(len(output)), key=lambda k: abs(drain[k] - output[k]))
    gap = abs(drain[worst] - output[worst])
    if gap > limit:
        raise BenchError(f"bare sweep: the agent's drain is {1e3 * gap:.1f} mV from the output at "
                         f"{output[worst]:.3f} V, over {1e3 * limit:g} mV, so the cascode does not pass it")
    return gap


def drift_pct(currents, nominal):
    """Spread of a current over an output sweep, in % of its nominal value."""
    if not currents or nominal <= 0:
        raise BenchError("drift: no current or a nominal current that is not positive")
    return 100.0 * (max(currents) - min(currents)) / nominal


# ============================================================================
# runner
# ============================================================================

def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def signoff_env():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def context(cell, block, name, header, netlist, vdd, temp):
    """Values of one bench deck: the common ones, the couplings of each
    floating gate and the block's own."""
    text = Path(netlist).read_text()
    values = {
        "bench": name, "cell": cell.cell, "header": header, "netlist": netlist,
        "vdd": vdd, "temp": temp, "ports": block.PORTS,
        "output_range": " ".join(f"{volts:g}" for volts in OUTPUT_RANGE),
        "bare": {side: bare_gate(side, vdd) for side in ("p", "n")},
        "float_options": " ".join(f"{key}={value:g}" for key, value in FLOATING_OPTIONS.items()),
        "nodes": [block.PORT_NODES[port] for port in block.PORTS],
        "floating": {fg: fg_inputs(text, block, fg, cell.cell) for fg in block.FLOATING_GATES},
    }
    if len(block.FLOATING_GATES) == 1:
        values["inputs"] = values["floating"][next(iter(block.FLOATING_GATES))]
    values.update(block.bench_values(cell, name))
    return values


def render(name, values):
    template = values.get("template", name)
    return environment().get_template(f"{template}.sp.j2").render(**values)


def template_block(name, block, values):
    """One block of a bench template, rendered alone."""
    template = environment().get_template(f"{name}.sp.j2")
    return "".join(template.blocks[block](template.new_context(values))).strip()


def simulate(name, values, workdir, text=None):
    """Run one bench deck, rendered here unless its text is given."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise BenchError("ngspice: not found on PATH")
    deck = Path(workdir) / f"{name}.sp"
    deck.write_text(render(name, values) if text is None else text)
    (Path(workdir) / ".spiceinit").write_text("set num_threads=1\n")
    # ngspice writes its notes to stderr unbuffered, which can split a RESULT
    # line of stdout in a shared file, so the two streams go to two files.
    log = Path(workdir) / f"{name}.log"
    notes = Path(workdir) / f"{name}.stderr.log"
    with open(log, "w") as handle, open(notes, "w") as errors:
        result = subprocess.run([ngspice, "-b", deck.name], cwd=workdir, stdin=subprocess.DEVNULL,
                                stdout=handle, stderr=errors,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    for path in (log, notes):
        for line in path.read_text().splitlines():
            if line.startswith("FAIL "):
                raise BenchError(f"ngspice: {line[5:]}")
            if re.search(r"singular matrix|timestep too small|no convergence|error", line, re.I) \
                    and "Warning" not in line:
                raise BenchError(f"ngspice: {line.strip()} (log {path})")
    results = parse_results(log.read_text(), "ngspice")
    if result.returncode != 0:
        raise BenchError(f"ngspice: exit {result.returncode} (log {log})")
    return results


def parse_results(text, where):
    """Every 'RESULT name value' line of an ngspice log."""
    results = {}
    for line in text.splitlines():
        if line.startswith("RESULT "):
            words = line.split()
            try:
                results[words[1]] = float(words[2])
            except (IndexError, ValueError):
                raise BenchError(f"{where}: unparsed line {line!r}") from None
    return results


def kit_header(path, cell, process, temp, vdd):
    """Header of a run outside signoff: the kit's own corner library."""
    path = Path(path)
    path.write_text(f"* {process}, {temp:g} C, {vdd:g} V\n"
                    f".lib {cell.kit.library_path} {process}\n.temp {temp:g}\n.param vdd={vdd:g}\n")
    return path


def run_schematic(cell, block, name, workdir, process, temp, vdd, extra="", overrides=None, edit=None):
    """One bench on the schematic outside signoff. extra goes into the cell
    before .ends, overrides change the bench's values (a dict is merged into
    the one there) and edit changes the rendered deck."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header = kit_header(workdir / "header.spice", cell, process, temp, vdd)
    cells = workdir / "cells.spice"
    cells.write_text(netlist.render(cell, block).replace(".ends", extra + ".ends"))
    values = context(cell, block, name, str(header), str(cells), vdd, temp)
    for key, value in (overrides or {}).items():
        values[key] = {**values[key], **value} if isinstance(value, dict) and key in values else value
    text = render(name, values)
    if edit is not None:
        text = edit(text)
    return values, simulate(name, values, workdir, text)


# ============================================================================
# figures shared by the blocks' benches
# ============================================================================

def thermal_voltage(temp):
    """kT/q at a temperature in C."""
    return BOLTZMANN_OVER_Q * (temp + 273.15)


def headroom(side, output, drain, vdd):
    """Least headroom of the agent's drain at the two ends of an output sweep:
    to its own rail, and to the output across the cascode (V)."""
    if not len(output) == len(drain) >= 2:
        raise BenchError("headroom: sweeps of unequal or too short length")
    ends = [min(range(len(output)), key=output.__getitem__),
            max(range(len(output)), key=output.__getitem__)]
    if side == "p":
        rail = min(vdd - drain[k] for k in ends)
        across = min(drain[k] - output[k] for k in ends)
    elif side == "n":
        rail = min(drain[k] for k in ends)
        across = min(output[k] - drain[k] for k in ends)
    else:
        raise BenchError(f"headroom: unknown side {side!r}")
    return rail, across


def transfer_figures(reference, other, ratio):
    """Least and greatest local slope from 1 nA to 100 nA of the reference,
    and the gain at 10 nA over the design ratio."""
    slopes = local_slopes(reference, other, 1e-9, 100e-9)
    gain = value_at(reference, other, 10e-9) / 10e-9 / ratio
    return [("slope", min(slopes)), ("slope", max(slopes)), ("gain", gain)]


def output_figures(side, values, workdir):
    """Drift over the output sweep with and without the cascode, the
    headroom of the agent's drain at both ends of the cascoded sweep, and how
    far the drain strays from the output in the bare one."""
    figures = []
    low, high = OUTPUT_RANGE
    for kind, figure in (("cascode", "drift_pct"), ("bare", "drift_bare_pct")):
        path = Path(workdir) / f"{values['bench']}_{kind}.dat"
        output, current, drain = read_columns(path, 2, sweep=True)
        if min(output) > low + 1e-6 or max(output) < high - 1e-6:
            raise BenchError(f"{path.name}: output sweep does not span {low:g} V to {high:g} V")
        nominal = current[min(range(len(output)), key=lambda k: abs(output[k] - 1.65))]
        figures.append((figure, drift_pct(current, nominal)))
        if kind == "bare":
            figures.append(("bare_drain_gap_v", drain_follows(output, drain)))
        if kind == "cascode":
            rail, across = headroom(side, output, drain, values["vdd"])
            thermal = thermal_voltage(values["temp"])
            figures += [("headroom_rail_v", rail), ("headroom_out_v", across),
                        ("headroom_ut", rail / thermal), ("headroom_ut", across / thermal)]
    return figures


def check_start(results, tag):
    """The floating FG must start within IC_TOLERANCE of its .ic."""
    start, held = results[f"{tag}_t0"], results[f"{tag}_fg"]
    if abs(start - held) > IC_TOLERANCE:
        raise BenchError(f"floating FG of {tag} starts at {start:.4f} V, "
                         f"{1e3 * abs(start - held):.2f} mV off its .ic of {held:.4f} V")


def step_error_pct(predicted, measured):
    """Driven model's FG step against the floating one, in % of the latter."""
    if measured <= 0:
        raise BenchError(f"floating FG step {measured:.4g} V is not positive")
    return 100.0 * abs(predicted - measured) / measured

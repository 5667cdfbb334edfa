# ----------------------------------------------------------------------------
# programming.py   erase and injection loop study of the FG cell
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import bench, kit as kits, montecarlo, netlist, revision, spec as specs, views
from .blocks import fg_bias_cell
from .montecarlo import introduced as table
from .veriloga import VerilogAError, compile_model

ROOT = Path(__file__).resolve().parents[2]

# physical constants (CODATA 2018)
CHARGE   = 1.602176634e-19
PLANCK   = 6.62607015e-34
ELECTRON = 9.1093837015e-31

# Injection efficiency of 1e-7 at a V_sd of 5.0 V, rising tenfold to 6.0 V.
# Both figures are the project's own assumption, not a kit or paper value.
VBETA = 30 * math.log(10)
ETA0  = 1e-7 * math.exp(VBETA / 5.0)

# corner of the study
PROCESS = "tt"
TEMP    = 27.0

# erase and loop settings (A, s, V)
START_CURRENT = 30e-9
ERASE_WINDOW  = (0.3e-9, 1e-9)
ERASE_AIM     = math.sqrt(ERASE_WINDOW[0] * ERASE_WINDOW[1])
ERASE_WIDTH   = 1.0
ERASE_WIDTHS  = (0.01, 0.1, 1.0, 10.0)       # also reported, from the model alone
TARGET        = 10e-9
TOLERANCE     = 0.01
GAIN          = 0.7
FIRST_WIDTH   = 2.0
MAX_PULSES    = 20
VINJ          = 5.5

# checks
HANDOFF_LIMIT   = 1e-3        # current step across a .ic hand-off, relative
ISOLATION_LIMIT = 0.1e-3      # V, FG change of the cell that is not erased
ERASED_LEAST    = 0.05        # V, FG change of the erased cell

# ratings that the kit's device names give, and the column's VINJ limit (V)
OXIDE_RATING    = 5.0
JUNCTION_RATING = 10.5
VINJ_LIMIT      = 5.5

# Segment timeline (s). Every segment reads the programmer at the measurement
# bias for `settle` before its first edge and after its last.
TIMES = {
    "step":     1e-7,
    "settle":   20e-6,
    "read":     10e-6,
    "edge":     1e-6,
    "dwell":    10e-6,
    "tun_edge": 10e-6,
    "points":   200,
}
TIMES["start"] = TIMES["settle"]
TIMES["tie"]   = TIMES["start"] + TIMES["edge"]
TIMES["high"]  = TIMES["tie"] + TIMES["edge"]
TIMES["lower"] = TIMES["high"] + TIMES["dwell"]
TIMES["fixed"] = TIMES["lower"] + 4 * TIMES["edge"] + 2 * TIMES["dwell"]

DATA = "segments.dat"

# the options of every floating deck
RSHUNT = bench.FLOATING_OPTIONS["rshunt"]
GMIN   = bench.FLOATING_OPTIONS["gmin"]


class ProgrammingError(Exception):
    pass


# ============================================================================
# model
# ============================================================================

@dataclass(frozen=True)
class Model:
    """Parameters of the fg_inject_erase element."""
    area: float = 0.5e-12      # m2
    tox: float = 11.75e-9      # m
    phib: float = 3.15         # V
    mox: float = 0.5           # of the free electron mass
    eta0: float = ETA0
    vbeta: float = VBETA       # V

    @property
    def coefficients(self):
        """Fowler-Nordheim A (A/V2) and B (V/m)."""
        hbar = PLANCK / (2 * math.pi)
        a = CHARGE ** 3 / (8 * math.pi * PLANCK * CHARGE * self.phib) / self.mox
        b = 4 * math.sqrt(2 * self.mox * ELECTRON) * (CHARGE * self.phib) ** 1.5 / (3 * CHARGE * hbar)
        return a, b

    def tunnelling(self, vox):
        """FN current from VTUN into the FG (A) at an oxide voltage."""
        a, b = self.coefficients
        field = vox / self.tox
        if abs(field) <= b / 600:
            return 0.0
        return self.area * a * field * abs(field) * math.exp(-b / abs(field))

    def efficiency(self, vsd):
        """Injected over source current at a drain-to-channel voltage."""
        return self.eta0 * math.exp(-self.vbeta / vsd) if vsd > self.vbeta / 600 else 0.0

    def card(self):
        return (f"area={self.area:.6g} tox={self.tox:.6g} phib={self.phib:g} mox={self.mox:g} "
                f"eta0={self.eta0:.10g} vbeta={self.vbeta:.10g}")


def kit_tox(cell):
    """toxe of the tunnelling device's model, which must be one value."""
    model = cell["tunnel"].model
    path = cell.kit.model_file("models_fet.spice")
    try:
        text = path.read_text()
    except OSError as error:
        raise ProgrammingError(f"kit file {path} cannot be read ({error.strerror})") from None
    inside, values = False, set()
    for line in text.splitlines():
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == model
        elif inside and words[0].lower() == ".ends":
            inside = False
        elif inside:
            values.update(float(value) for value in re.findall(r"\btoxe\s*=\s*([-+0-9.eE]+)", line))
    if len(values) != 1:
        raise ProgrammingError(f"{path}: {model} gives toxe {len(values)} different values, not one")
    return values.pop()


def erase_time(model, vtun, fg_start, fg_aim, c_total, k_tun, vtun_run, steps=2000):
    """Width (s) of a VTUN pulse that lifts a floating FG from fg_start to
    fg_aim by FN alone; the pulse also couples k_tun of its step onto the FG."""
    offset = vtun - fg_start - k_tun * (vtun - vtun_run)
    rise = fg_aim - fg_start
    if rise <= 0:
        raise ProgrammingError(f"erase: aim {fg_aim:.4f} V is not above the start {fg_start:.4f} V")
    if model.tunnelling(offset - rise) <= 0:
        return math.inf
    # Simpson's rule on dt = C_T dV / I_FN
    h = rise / steps
    total = 0.0
    for index in range(steps + 1):
        weight = 1 if index in (0, steps) else (4 if index % 2 else 2)
        total += weight * c_total / model.tunnelling(offset - index * h)
    return total * h / 3


def erase_level(model, width, fg_start, fg_aim, c_total, k_tun, vtun_run, high=40.0):
    """VTUN at which one pulse of the given width reaches fg_aim."""
    low = vtun_run
    if erase_time(model, high, fg_start, fg_aim, c_total, k_tun, vtun_run) > width:
        raise ProgrammingError(f"erase: {high:g} V on VTUN does not reach the aim in {width:g} s")
    for _ in range(200):
        middle = (low + high) / 2
        if erase_time(model, middle, fg_start, fg_aim, c_total, k_tun, vtun_run) > width:
            low = middle
        else:
            high = middle
        if high - low < 1e-6:
            break
    return high


def vg_swing(couplings, vinj, vdd, vmeas):
    """VG step that makes the FG follow PROG_S from VDD to VINJ, so that
    V_SG holds, while PROG_D sits at VSS during the pulse."""
    for net in ("total", "PROG_S", "PROG_D", "VG"):
        if net not in couplings:
            raise ProgrammingError(f"couplings: no coupling from {net}")
    total = couplings["total"]
    if couplings["VG"] <= 0 or total <= couplings["PROG_S"]:
        raise ProgrammingError("couplings: C_VG or C_T - C_PROG_S is not positive")
    return ((vinj - vdd) * (total - couplings["PROG_S"]) + couplings["PROG_D"] * vmeas) / couplings["VG"]


# ============================================================================
# cell devices and their voltages
# ============================================================================

@dataclass(frozen=True)
class Device:
    name: str
    model: str
    terminals: dict          # role -> net


def cell_devices(text, cell):
    """MOS devices (d, g, s, b) and MiM capacitors (top, bottom) of a cell."""
    inside, devices = False, []
    for line in views.logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            continue
        if inside and head == ".ends":
            break
        if not inside or not head.startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        model, nodes = nodes[-1], nodes[:-1]
        if "cap_mim" in model and len(nodes) >= 2:
            devices.append(Device(words[0], model, dict(zip(("top", "bottom"), nodes[:2]))))
        elif "fet" in model and len(nodes) == 4:
            devices.append(Device(words[0], model, dict(zip("dgsb", nodes))))
        else:
            raise ProgrammingError(f"netlist: {words[0]} ({model}) is neither a MOS device nor a MiM capacitor")
    if not devices:
        raise ProgrammingError(f"netlist: no devices in {cell}")
    return devices


def node_of(net):
    return fg_bias_cell.PORT_NODES.get(net, f"xdut.{net}")


def probes(devices):
    """Vectors that the loop writes for each segment."""
    nets = sorted({net for device in devices for net in device.terminals.values()} | {"VSS", "VTUN", "PROG_S"})
    return [f"v({node_of(net)})" for net in nets]


def phase_of(point, vdd, vtun):
    if point["v(vtun)"] > vtun + 0.1:
        return "erase"
    if point["v(progs)"] > vdd + 0.1:
        return "injection"
    return "measurement"


def stresses(devices, columns, names, vdd, vtun):
    """Largest gate-oxide and junction voltage of each device in each phase.
    A pFET's junctions include its well against the substrate (VSS)."""
    found = {}
    for index in range(len(columns[0])):
        point = {name: column[index] for name, column in zip(names, columns)}
        phase = phase_of(point, vdd, vtun)
        for device in devices:
            volts = {role: point[f"v({node_of(net)})"] for role, net in device.terminals.items()}
            if "top" in volts:
                oxide, junction = abs(volts["top"] - volts["bottom"]), None
            else:
                oxide = max(abs(volts["g"] - volts[role]) for role in "dsb")
                junction = max(abs(volts["d"] - volts["b"]), abs(volts["s"] - volts["b"]))
                if "pfet" in device.model:
                    junction = max(junction, abs(volts["b"] - point["v(vss)"]))
            key = (device.name, phase)
            old = found.get(key, (0.0, None))
            found[key] = (max(old[0], oxide),
                          None if junction is None else max(old[1] or 0.0, junction))
    return found


# ============================================================================
# logs
# ============================================================================

@dataclass(frozen=True)
class Segment:
    number: int              # 0 is the erase
    width: float             # s at VSS (PROG_D) or at the erase level (VTUN)
    i_start: float           # programmer current at the measurement bias (A)
    i_end: float
    i_pulse: float           # mean programmer current during the pulse (A)
    fg_start: float          # V
    fg_end: float
    fg_t0: float


def _numbers(words, count, number, line):
    if len(words) != count:
        raise ProgrammingError(f"loop log:{number}: {len(words)} values, {count} expected in {line!r}")
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise ProgrammingError(f"loop log:{number}: unparsed line {line!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise ProgrammingError(f"loop log:{number}: a value is not finite in {line!r}")
    return values


def read_loop(text, erase_width):
    """Erase segment, pulses and the pulse count from the loop's log. Each
    FG voltage is printed as a coarse and a fine part (V, 1e-4 V)."""
    erase, pulses, count = None, [], None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "ERASE":
            i_start, i_end, *fg = _numbers(words[1:], 8, number, line)
            erase = Segment(0, erase_width, i_start, i_end, math.nan, *_volts(fg))
        elif words[0] == "PULSE":
            index, width, i_start, i_end, i_pulse, *fg = _numbers(words[1:], 11, number, line)
            if index != int(index):
                raise ProgrammingError(f"loop log:{number}: pulse number {words[1]} is not whole")
            pulses.append(Segment(int(index), width, i_start, i_end, i_pulse, *_volts(fg)))
        elif words[0] == "LOOP":
            value = _numbers(words[1:], 1, number, line)[0]
            if value != int(value):
                raise ProgrammingError(f"loop log:{number}: pulse count {words[1]} is not whole")
            count = int(value)
    if erase is None:
        raise ProgrammingError("loop log: no ERASE line")
    if not pulses:
        raise ProgrammingError("loop log: no PULSE line")
    if count is None:
        raise ProgrammingError("loop log: no LOOP line, so the loop did not finish")
    if [pulse.number for pulse in pulses] != list(range(1, len(pulses) + 1)):
        raise ProgrammingError("loop log: pulses are not numbered 1, 2, 3 ...")
    if count != len(pulses):
        raise ProgrammingError(f"loop log: LOOP gives {count} pulses, the log holds {len(pulses)}")
    return erase, pulses


def _volts(parts):
    return [parts[index] + parts[index + 1] * 1e-4 for index in range(0, len(parts), 2)]


def require(results, names, where):
    missing = [name for name in names if name not in results]
    if missing:
        raise ProgrammingError(f"{where}: {', '.join(missing)} missing from the log")
    return {name: results[name] for name in names}


@dataclass(frozen=True)
class Points:
    vmeas: float
    vfg: dict                # start, erased, target -> V
    couplings: dict          # start, target -> net -> F, with "total"


POINTS = (("start", START_CURRENT), ("erased", ERASE_AIM), ("target", TARGET))


def read_points(results):
    names = ["vmeas"] + [f"vfg_{tag}" for tag, _ in POINTS]
    names += [f"{tag}_c_{net}" for tag in ("start", "target") for net in ("total", "PROG_S", "PROG_D", "VG", "VTUN")]
    values = require(results, names, "points")
    couplings = {}
    for tag in ("start", "target"):
        prefix = f"{tag}_c_"
        couplings[tag] = {name[len(prefix):]: value for name, value in results.items() if name.startswith(prefix)}
    return Points(values["vmeas"], {tag: values[f"vfg_{tag}"] for tag, _ in POINTS}, couplings)


ISOLATION = ("erased_start", "erased_change", "erased_i_start", "erased_i_end",
             "other_start", "other_change", "other_i_start", "other_i_end")


def read_isolation(results):
    return require(results, ISOLATION, "isolation")


# ============================================================================
# verdicts
# ============================================================================

@dataclass(frozen=True)
class Verdict:
    pulses: int
    final: float
    error: float             # (final - target) / target
    converged: bool
    overshoot: bool
    handoff: float           # worst relative current step across a hand-off
    start_offset: float      # worst |v(fg) at t = 0 - .ic| (V)
    misses: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.misses


def judge(erase, pulses, start_fg, isolation, target=TARGET, tolerance=TOLERANCE, limit=MAX_PULSES):
    """Every check of one study; a miss is named in misses."""
    misses = []
    final = pulses[-1].i_end
    error = (final - target) / target
    overshoot = any(pulse.i_end > target for pulse in pulses)
    converged = target * (1 - tolerance) <= final <= target and len(pulses) <= limit
    if not converged:
        misses.append(f"loop not converged: {len(pulses)} pulses, final current {final * 1e9:.4f} nA, "
                      f"error {100 * error:+.3f} % against -{100 * tolerance:g} % to 0 %")
    if overshoot:
        misses.append("loop overshoot: a pulse left the current above the target")

    segments = [erase] + pulses
    steps = [abs(later.i_start - earlier.i_end) / earlier.i_end for earlier, later in zip(segments, segments[1:])]
    handoff = max(steps)
    if handoff > HANDOFF_LIMIT:
        misses.append(f"hand-off: current steps by {100 * handoff:.3f} % across a .ic hand-off, "
                      f"limit {100 * HANDOFF_LIMIT:g} %")
    held = [start_fg] + [segment.fg_end for segment in segments[:-1]]
    offsets = [abs(segment.fg_t0 - value) for segment, value in zip(segments, held)]
    start_offset = max(offsets)
    if start_offset > bench.IC_TOLERANCE:
        misses.append(f"hand-off: a floating FG starts {1e3 * start_offset:.3f} mV off its .ic")

    low, high = ERASE_WINDOW
    if not low <= erase.i_end <= high:
        misses.append(f"erase: {erase.i_end * 1e9:.3f} nA after the pulse, outside {low * 1e9:g} nA to {high * 1e9:g} nA")
    if isolation["erased_change"] < ERASED_LEAST:
        misses.append(f"isolation: erased FG moved {1e3 * isolation['erased_change']:.3f} mV, "
                      f"under {1e3 * ERASED_LEAST:g} mV")
    if abs(isolation["other_change"]) > ISOLATION_LIMIT:
        misses.append(f"isolation: the other FG moved {1e6 * isolation['other_change']:.3f} uV, "
                      f"limit {1e6 * ISOLATION_LIMIT:g} uV")
    return Verdict(len(pulses), final, error, converged, overshoot, handoff, start_offset, misses)


# ============================================================================
# runs
# ============================================================================

def simulate(cell, workdir, overrides, vdd):
    """One ngspice run of the programming deck on the schematic: its RESULT
    values and log."""
    _, results = bench.run_schematic(cell, fg_bias_cell, "program", workdir, PROCESS, TEMP, vdd, overrides=overrides)
    return results, (Path(workdir) / "program.log").read_text()


def tunnel_wave():
    t = TIMES
    start, edge = t["start"], t["tun_edge"]
    return (f"pwl(0 {{vtun_run}} {start:g} {{vtun_run}} {start + edge:g} {{vtun_hi}} "
            f"{{{start + edge:g}+erase_width}} {{vtun_hi}} {{{start + 2 * edge:g}+erase_width}} {{vtun_run}})")


def split(value):
    """A voltage as the coarse and fine parameters of the deck's .ic."""
    high = math.floor(value * 1e4) / 1e4
    return f"{high:.4f}", f"{(value - high) * 1e4:.8f}"


def program_values(cell, model, devices, **overrides):
    """What the programming deck adds to a bench's values."""
    program = {
        "vfg_hi": "0", "vfg_lo": "0", "vfg_ic": 0.0, "vmeas": cell.vdd, "vinj": VINJ, "vg_swing": 0.0,
        "vtun_erase": cell.bias["vtun"], "erase_width": ERASE_WIDTH,
        "erase_stop": TIMES["start"] + 2 * TIMES["tun_edge"] + ERASE_WIDTH + 2 * TIMES["settle"],
        "times": TIMES, "area": f"{model.area:.6g}", "model": model.card(), "data": DATA,
        "probes": probes(devices), "points": [(tag, f"{current:.6g}") for tag, current in POINTS],
        "first_width": FIRST_WIDTH, "max_pulses": MAX_PULSES, "target": TARGET, "tolerance": TOLERANCE,
        "gain": GAIN, "rshunt": f"{RSHUNT:g}", "gmin": f"{GMIN:g}",
    }
    program.update(overrides)
    return program


def run_stage(cell, stage, work, osdi, program, vdd):
    workdir = Path(work) / stage
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / DATA).unlink(missing_ok=True)
    overrides = {"stage": stage, "osdi": str(osdi), "program": program, "waves": {"vtun": tunnel_wave()}}
    try:
        results, log = simulate(cell, workdir, overrides, vdd)
    except bench.BenchError as error:
        raise ProgrammingError(f"{stage}: {error}") from None
    return results, log, workdir


@dataclass
class Study:
    model: Model
    points: Points
    vtun_erase: float
    vg_swing: float
    predicted_rise: float    # FG rise that the erase aims at (V)
    erase: Segment
    pulses: list
    isolation: dict
    stress: dict
    devices: list
    verdict: Verdict
    limit: int
    erase_stop: float
    erase_levels: list       # (width, VTUN) from the model


def run(cell, work, va, limit=MAX_PULSES):
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        osdi = compile_model(va, work / "fg_inject_erase.osdi")
    except VerilogAError as error:
        raise ProgrammingError(str(error)) from None
    tunnel = cell["tunnel"]
    model = Model(area=tunnel.w * tunnel.l * 1e-12, tox=kit_tox(cell))
    devices = cell_devices(netlist.render(cell, fg_bias_cell), cell.cell)
    vdd, vtun = cell.vdd, cell.bias["vtun"]

    # held FG points and couplings
    results, _, _ = run_stage(cell, "points", work, osdi, program_values(cell, model, devices), vdd)
    points = read_points(results)

    # erase level from the model, VG swing from the couplings
    start = points.couplings["start"]
    fg_start, fg_aim = points.vfg["start"], points.vfg["erased"]
    levels = [(width, erase_level(model, width, fg_start, fg_aim, start["total"], start["VTUN"] / start["total"], vtun))
              for width in sorted(set(ERASE_WIDTHS) | {ERASE_WIDTH})]
    vtun_erase = dict(levels)[ERASE_WIDTH]
    swing = vg_swing(points.couplings["target"], VINJ, vdd, points.vmeas)
    high, low = split(fg_start)
    program = program_values(cell, model, devices, vfg_hi=high, vfg_lo=low, vfg_ic=fg_start, vmeas=points.vmeas,
                             vg_swing=swing, vtun_erase=vtun_erase, max_pulses=limit)

    # erase and injection loop, then the two-cell erase
    _, log, workdir = run_stage(cell, "loop", work, osdi, program, vdd)
    erase, pulses = read_loop(log, ERASE_WIDTH)
    names = probes(devices)
    columns = bench.read_columns(workdir / DATA, len(names))
    stress = stresses(devices, columns, names, vdd, vtun)
    results, _, _ = run_stage(cell, "isolation", work, osdi, program, vdd)
    isolation = read_isolation(results)

    verdict = judge(erase, pulses, float(high) + float(low) * 1e-4, isolation, limit=limit)
    return Study(model, points, vtun_erase, swing, fg_aim - fg_start, erase, pulses, isolation, stress,
                 devices, verdict, limit, program["erase_stop"], levels)


# ============================================================================
# report
# ============================================================================

def stress_status(oxide, junction, mim):
    if mim:
        return "no rating given"
    above = []
    if oxide > OXIDE_RATING:
        above.append("oxide")
    if junction is not None and junction > JUNCTION_RATING:
        above.append("junction")
    return f"{' and '.join(above)} above rating" if above else "within"


def stress_rows(study):
    rows = []
    for device in study.devices:
        mim = "cap_mim" in device.model
        for phase in ("measurement", "injection", "erase"):
            if (device.name, phase) not in study.stress:
                continue
            oxide, junction = study.stress[(device.name, phase)]
            rows.append((device.name, phase, f"{oxide:.2f}", "none in the name" if mim else f"{OXIDE_RATING:g}",
                         "" if junction is None else f"{junction:.2f}", "" if mim else f"{JUNCTION_RATING:g}",
                         stress_status(oxide, junction, mim)))
    return rows


def render(cell, study, command, commit):
    verdict, model, points, erase, iso = study.verdict, study.model, study.points, study.erase, study.isolation
    vdd = cell.vdd
    a, b = model.coefficients
    target = points.couplings["target"]
    start = points.couplings["start"]
    drift = iso["other_start"] / (RSHUNT * start["total"]) * study.erase_stop
    title = f"{cell.cell} programming study"
    lines = montecarlo.opening(
        "kobfgsizer.programming", title, command, commit,
        f"The source cell is simulated on its schematic netlist "
        f"with the testbench periphery at {PROCESS}, {TEMP:g} C and {vdd:g} V, with the fg_inject_erase element "
        "on its floating gate. The element and its parameters are described in the programming model document. "
        "The FG floats from a .ic with rshunt at 1e18 ohm and gmin at 1e-15, and the .tran runs in segments, one "
        "for the erase and one for each injection pulse. Each segment ends at the measurement bias and hands its "
        "final FG voltage to the next through .ic. No specification row depends on this study.")
    lines += [f"The study's verdict is {'met' if verdict.passed else 'missed'}."
              + ("" if verdict.passed else " The misses are listed below."), ""]
    lines += [f"- {miss}" for miss in verdict.misses] + ([""] if verdict.misses else [])

    lines += ["1 Settings", "----------", ""]
    lines += table("The element's values and the study's settings are listed below.",
                   ("Item", "Value"),
                   [("tox, toxe of the tunnelling device's kit model", f"{model.tox * 1e9:.2f} nm"),
                    ("Tunnelling area (W x L)", f"{model.area * 1e12:.3g} um2"),
                    ("FN coefficients A, B", f"{a:.4g} A/V2, {b:.4g} V/m"),
                    ("Injection eta0, vbeta", f"{model.eta0:.4g}, {model.vbeta:.4f} V"),
                    ("Efficiency at V_sd of 5.5 V, 5.0 V, 1.5 V",
                     f"{model.efficiency(5.5):.3g}, {model.efficiency(5.0):.3g}, {model.efficiency(1.5):.3g}"),
                    ("Start, erase aim, target current",
                     f"{START_CURRENT * 1e9:g} nA, {ERASE_AIM * 1e9:.3g} nA, {TARGET * 1e9:g} nA"),
                    ("Loop gain, tolerance, first width, pulse limit",
                     f"{GAIN:g}, -{100 * TOLERANCE:g} % to 0 %, {FIRST_WIDTH:g} s, {study.limit}"),
                    ("V_meas from the replica at the target", f"{points.vmeas:.4f} V"),
                    ("C_T, C_PROG_S, C_PROG_D, C_VG, C_VTUN at the target",
                     ", ".join(f"{target[key] * 1e15:.2f}" for key in ("total", "PROG_S", "PROG_D", "VG", "VTUN"))
                     + " fF")])

    lines += ["2 Erase", "-------", ""]
    lines += table(f"One VTUN pulse erases the cell from {START_CURRENT * 1e9:g} nA. Its level is the VTUN at which "
                   f"the model's FN current alone lifts the held-FG voltage of {START_CURRENT * 1e9:g} nA to that of "
                   f"{ERASE_AIM * 1e9:.3g} nA in {ERASE_WIDTH:g} s, with C_T ({start['total'] * 1e15:.1f} fF) and "
                   f"the VTUN coupling ({start['VTUN'] * 1e15:.2f} fF) of the start point.",
                   ("Figure", "Value"),
                   [("VTUN erase level, from the model", f"{study.vtun_erase:.3f} V"),
                    ("Width at the level", f"{ERASE_WIDTH:g} s, with {TIMES['tun_edge'] * 1e6:g} us edges"),
                    ("FG rise aimed at", f"{1e3 * study.predicted_rise:.2f} mV"),
                    ("FG rise simulated", f"{1e3 * (erase.fg_end - erase.fg_start):.2f} mV"),
                    ("Programmer current before and after", f"{erase.i_start * 1e9:.4g} nA, {erase.i_end * 1e9:.4g} nA"),
                    ("Window after the erase", f"{ERASE_WINDOW[0] * 1e9:g} nA to {ERASE_WINDOW[1] * 1e9:g} nA")])
    lines += table("The same model gives the VTUN levels below for other pulse widths. Only the level in the "
                   "table above was simulated.",
                   ("Width (s)", "VTUN (V)"),
                   [(f"{width:g}", f"{level:.3f}") for width, level in study.erase_levels])

    lines += ["3 Injection loop", "----------------", ""]
    lines += [f"Each pulse raises PROG_S from {vdd:g} V to VINJ ({VINJ:g} V) with PROG_D tied to it, pulls PROG_D "
              f"to VSS for the pulse width (V_sd of {VINJ:g} V), returns PROG_D to VINJ, lowers it to V_meas and then "
              f"lowers PROG_S to VDD. Edges take {TIMES['edge'] * 1e6:g} us and each level is held {TIMES['dwell'] * 1e6:g} us. "
              f"VG rises by {study.vg_swing:.3f} V (to {cell.bias['vg'] + study.vg_swing:.3f} V) with PROG_S, the step "
              "that the target point's couplings give for an FG that follows PROG_S while PROG_D is at VSS. The next "
              "width is the gain times the change of 1/I still needed, over the rate of change of 1/I that the last "
              "pulse gave, because the injected current is proportional to the programmer current. The loop stops at "
              "the first current within the tolerance below the target.", ""]
    rows, previous = [], erase
    for pulse in study.pulses:
        step = abs(pulse.i_start - previous.i_end) / previous.i_end
        rows.append((str(pulse.number), f"{pulse.width:.5g}", f"{pulse.i_start * 1e9:.5f}", f"{pulse.i_end * 1e9:.5f}",
                     f"{pulse.i_pulse * 1e9:.4g}", f"{1e3 * (pulse.fg_end - pulse.fg_start):.3f}", f"{100 * step:.2g}"))
        previous = pulse
    lines += table("Every pulse is listed below with the programmer current at the measurement bias before and "
                   "after it, its mean current while PROG_D is at VSS, and the step in current across the .ic "
                   "hand-off into its segment. The log prints six digits, so a step under about 0.001 % reads as 0.",
                   ("Pulse", "Width (s)", "Before (nA)", "After (nA)", "In pulse (nA)", "FG change (mV)", "Hand-off (%)"),
                   rows)
    lines += table("The loop's figures are given below.",
                   ("Figure", "Value", "Limit", "Status"),
                   [("Pulses", str(verdict.pulses), f"at most {study.limit}",
                     "met" if verdict.pulses <= study.limit and verdict.converged else "missed"),
                    ("Total pulse width", f"{sum(pulse.width for pulse in study.pulses):.4g} s", "", ""),
                    ("Final current", f"{verdict.final * 1e9:.5f} nA", "", ""),
                    ("Final error", f"{100 * verdict.error:+.4f} %", f"-{100 * TOLERANCE:g} % to 0 %",
                     "met" if verdict.converged else "missed"),
                    ("Worst hand-off step", f"{100 * verdict.handoff:.2g} %", f"{100 * HANDOFF_LIMIT:g} %",
                     "met" if verdict.handoff <= HANDOFF_LIMIT else "missed"),
                    ("Worst FG start against its .ic", f"{1e6 * verdict.start_offset:.2g} uV",
                     f"{1e3 * bench.IC_TOLERANCE:g} mV", "met" if verdict.start_offset <= bench.IC_TOLERANCE else "missed")])

    lines += ["4 Erase isolation", "-----------------", ""]
    lines += table("Two cells share every port except VTUN, and the erase pulse of section 2 is applied to the "
                   "first cell's VTUN only. Each FG change is read at the measurement bias before and after the pulse. "
                   f"rshunt alone moves a floating FG by about {1e6 * drift:.1f} uV over this run.",
                   ("Cell", "FG change", "Current before and after", "Limit", "Status"),
                   [("Erased", f"{1e3 * iso['erased_change']:.3f} mV",
                     f"{iso['erased_i_start'] * 1e9:.4g} nA, {iso['erased_i_end'] * 1e9:.4g} nA",
                     f"at least {1e3 * ERASED_LEAST:g} mV",
                     "met" if iso["erased_change"] >= ERASED_LEAST else "missed"),
                    ("Other", f"{1e6 * iso['other_change']:.1f} uV",
                     f"{iso['other_i_start'] * 1e9:.4g} nA, {iso['other_i_end'] * 1e9:.4g} nA",
                     f"at most {1e6 * ISOLATION_LIMIT:g} uV",
                     "met" if abs(iso["other_change"]) <= ISOLATION_LIMIT else "missed")])

    lines += ["5 Voltages against ratings", "--------------------------", ""]
    lines += table("The programming levels are compared below with the ratings that the kit's device names give "
                   f"(g5v0d10v5: {OXIDE_RATING:g} V gate oxide, {JUNCTION_RATING:g} V drain) and with the "
                   f"{VINJ_LIMIT:g} V that the bias column allows for VINJ.",
                   ("Level", "Value", "Rating", "Status"),
                   [("VINJ", f"{VINJ:g} V", f"{VINJ_LIMIT:g} V", "within" if VINJ <= VINJ_LIMIT else "above rating"),
                    ("PROG_D swing", f"{points.vmeas:.3f} V, {VINJ:g} V, 0 V", f"{JUNCTION_RATING:g} V drain",
                     "within" if VINJ <= JUNCTION_RATING else "above rating"),
                    ("VG during a pulse", f"{cell.bias['vg'] + study.vg_swing:.3f} V", "none in the MiM name", ""),
                    ("VTUN erase level", f"{study.vtun_erase:.3f} V", f"{JUNCTION_RATING:g} V well junction",
                     "above rating" if study.vtun_erase > JUNCTION_RATING else "within")])
    lines += table("The largest voltage across each device's gate oxide and across its junctions is given below "
                   "for each phase of the loop run, read at every time point of its segments. A point belongs to the "
                   "erase once VTUN is 0.1 V above its run value and to the injection once PROG_S is 0.1 V above VDD. "
                   "A pFET's junctions include its n-well against the substrate.",
                   ("Device", "Phase", "Oxide (V)", "Rating", "Junction (V)", "Rating", "Status"),
                   stress_rows(study))
    return "\n".join(lines)


def summary(study):
    verdict = study.verdict
    out = [f"vtun_erase = {study.vtun_erase:.4f} V", f"erase_width = {ERASE_WIDTH:g} s",
           f"erased_current = {study.erase.i_end:.4g} A", f"vinj = {VINJ:g} V", f"vg_swing = {study.vg_swing:.4f} V"]
    for pulse in study.pulses:
        out.append(f"pulse {pulse.number}: width {pulse.width:.5g} s, current {pulse.i_end:.6g} A")
    out += [f"pulses = {verdict.pulses}", f"final_error_pct = {100 * verdict.error:+.4f}",
            f"handoff_pct = {100 * verdict.handoff:.4f}",
            f"erased_fg_change = {study.isolation['erased_change']:.6g} V",
            f"other_fg_change = {study.isolation['other_change']:.6g} V"]
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kobfgsizer.programming")
    parser.add_argument("spec")
    parser.add_argument("--work", required=True, help="run folder")
    parser.add_argument("--va", default=str(ROOT / "cells" / "fg_inject_erase.va"), help="Verilog-A element")
    parser.add_argument("--max-pulses", type=int, default=MAX_PULSES)
    parser.add_argument("--command", default="python -m kobfgsizer.programming", help="command named in the document")
    parser.add_argument("-o", "--output", help="reStructuredText document")
    args = parser.parse_args(argv)
    try:
        cell = specs.load(args.spec, {fg_bias_cell.NAME: fg_bias_cell})
        study = run(cell, args.work, args.va, limit=args.max_pulses)
    except (ProgrammingError, bench.BenchError, specs.SpecError, kits.KitError, OSError) as error:
        print(f"programming: {error}", file=sys.stderr)
        return 1
    for line in summary(study):
        print(line)
    for miss in study.verdict.misses:
        print(f"programming: {miss}", file=sys.stderr)
    if args.output:
        try:
            commit = revision.describe(ROOT)
        except revision.RevisionError as error:
            print(f"programming: {error}", file=sys.stderr)
            return 1
        Path(args.output).write_text(render(cell, study, args.command, commit) + "\n")
    return 0 if study.verdict.passed else 1


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------------
# hand.py   hand analysis of the FG bias cell
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import yaml

from . import bench, kit as kits, limits as limits_file, montecarlo, netlist, revision, spec as specs, variant
from .blocks import fg_bias_cell
from .montecarlo import introduced as table

ROOT = Path(__file__).resolve().parents[2]

# cell devices and bench periphery at each .op, by hierarchical instance
INSTANCES = {
    "programmer":    "xdut.xprog",
    "agent_p":       "xdut.xagp",
    "cascode_p":     "xdut.xcasp",
    "agent_n":       "xdut.xagn",
    "cascode_n":     "xdut.xcasn",
    "tunnel":        "xdut.xtun",
    "buffer_pair":   "xb1_0",
    "buffer_mirror": "xbm1",
    "casp_replica":  "xrcp0",
    "casn_replica":  "xrcn0",
}
FG_DEVICES = ("programmer", "agent_p", "agent_n", "tunnel")
PARAMETERS = ("id", "gm", "gds", "gmbs", "cgg", "cgd", "cgdo", "cgso", "cgbo")
OUTPUTS = (0.8, 1.65, 2.5)
POINTS = ("source", "sink") + tuple(f"output_{side}_{index}" for side in "pn" for index in range(len(OUTPUTS)))

TYPICAL = {"corner": "typical", "process": "tt", "temp": 27.0, "vdd": 3.3}
MONTE_CARLO_SIZES = (2.0, 3.0, 4.0)
MONTE_CARLO_SAMPLES = 40

# relative agreement with the benches
TOLERANCE = {"slope": 0.03, "cin_ratio": 0.03, "drift": 0.30, "headroom": 0.25, "sigma": 0.10}
SLOPE_SPAN = 5           # sweep points each side of the crossing


class HandError(Exception):
    pass


@dataclass(frozen=True)
class Figure:
    name: str
    value: float
    unit: str
    about: str


@dataclass(frozen=True)
class Comparison:
    name: str
    hand: float
    simulated: float
    tolerance: float
    source: str

    @property
    def error(self):
        return abs(self.hand - self.simulated) / abs(self.simulated)

    @property
    def met(self):
        return self.error <= self.tolerance


# ============================================================================
# kit constants
# ============================================================================

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise HandError(f"kit file {path} cannot be read ({error.strerror})") from None


def read_param(path, name):
    """A plain numeric .param of a kit file; it must be given exactly once."""
    pattern = re.compile(rf"^\s*(?:\.param|\+)\s+{re.escape(name)}\s*=\s*(\S+)", re.MULTILINE)
    found = pattern.findall(_read(path))
    if len(found) != 1:
        raise HandError(f"{path}: {name} is given {len(found)} times, not once")
    if not re.fullmatch(NUMBER, found[0]):
        raise HandError(f"{path}: {name} = {found[0]} is not a number")
    return float(found[0])


def read_corner_param(path, name):
    """A .param written as {nominal+corner_factor*offset} + a process term,
    taken at corner_factor 1 with the process term off."""
    pattern = re.compile(rf"^\s*\.param\s+{re.escape(name)}\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}",
                         re.MULTILINE)
    found = pattern.findall(_read(path))
    if len(found) != 1:
        raise HandError(f"{path}: {name} is not written once as {{nominal+corner_factor*offset}}")
    nominal, offset = found[0]
    return float(nominal) + float(offset)


def subcircuit(path, name):
    """Uncommented lines of one subcircuit of a kit model file."""
    lines, inside = [], False
    for line in _read(path).splitlines():
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        elif inside and words[0].lower() == ".ends":
            return lines
        elif inside:
            lines.append(line)
    raise HandError(f"{path}: no subcircuit {name}")


def threshold_mismatch(models, parameters, model):
    """Pelgrom constant of a MOS model (V um). The model's only mismatch term
    must be a threshold shift of this constant over sqrt(W L m)."""
    term = f"sw_mm_vth0_{model}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
    random = [line for line in subcircuit(models, model) if "MC_MM_SWITCH" in line]
    if len(random) != 1 or "delvto" not in random[0] or term not in random[0].replace(" ", ""):
        raise HandError(f"{models}: {model} has mismatch terms other than {term} in delvto")
    return read_param(parameters, f"sw_mm_vth0_{model}")


def mismatch_factor(library, section="tt_mm"):
    """mismatch_factor of the library's mismatch section."""
    match = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl\s+{section}\s*$", _read(library),
                      re.MULTILINE | re.DOTALL)
    if match is None:
        raise HandError(f"{library}: no section {section}")
    found = re.findall(rf"^\.param\s+mismatch_factor\s*=\s*({NUMBER})\s*$", match[1], re.MULTILINE)
    if len(found) != 1:
        raise HandError(f"{library}: section {section} sets mismatch_factor {len(found)} times, not once")
    return float(found[0])


def mim_capacitance(models, parameters, model, w, l):
    """MiM capacitance (F) from the kit's area constant and edge growth."""
    body = " ".join(line.replace(" ", "") for line in subcircuit(models, model))
    for term in ("wc={w+sw_cap_mim_dw*1e6}", "lc={l+sw_cap_mim_dw*1e6}", "carea={sw_cap_mim_ca*wc*lc*"):
        if term not in body:
            raise HandError(f"{models}: {model} has no {term}")
    area = read_corner_param(parameters, "sw_cap_mim_ca")
    grow = read_corner_param(parameters, "sw_cap_mim_dw") * 1e6
    return area * (w + grow) * (l + grow)


@dataclass(frozen=True)
class Constants:
    mismatch: dict           # model -> V um
    factor: float
    cin: float               # F

    @classmethod
    def read(cls, cell):
        kit = cell.kit
        models = sorted({cell[role].model for role in FG_DEVICES})
        fets, parameters = kit.model_file("models_fet.spice"), kit.model_file("models_global.spice")
        cin = mim_capacitance(kit.model_file("models_capacitors.spice"), kit.model_file("parameters_cap_nom.spice"),
                              cell["cin"].model, cell["cin"].w, cell["cin"].l)
        return cls({model: threshold_mismatch(fets, parameters, model) for model in models},
                   mismatch_factor(kit.library_path), cin)


# ============================================================================
# operating points
# ============================================================================

def op_values(cell):
    """What the hand bench adds to a bench's values."""
    models = {"buffer_pair": cell["programmer"].model, "buffer_mirror": cell["agent_n"].model,
              "casp_replica": cell.replicas["casp"].model, "casn_replica": cell.replicas["casn"].model}
    return {"instances": INSTANCES, "parameters": PARAMETERS, "outputs": OUTPUTS,
            "devices": {role: models.get(role) or cell[role].model for role in INSTANCES}}


def operating_points(cell, workdir, process="tt", temp=27.0, vdd=3.3):
    """Every device's .op figures at the bench points, by point and role."""
    try:
        _, results = bench.run_schematic(cell, "hand", workdir, process, temp, vdd, overrides=op_values(cell))
    except bench.BenchError as error:
        raise HandError(str(error)) from None
    return points_of(results)


def points_of(results):
    points = {}
    for point in POINTS:
        for role in INSTANCES:
            for parameter in PARAMETERS:
                key = f"{point}_{role}_{parameter}"
                if key not in results:
                    raise HandError(f"operating point: {key} missing from the log")
                if not math.isfinite(results[key]):
                    raise HandError(f"operating point: {key} is {results[key]}")
                points.setdefault(point, {}).setdefault(role, {})[parameter] = results[key]
    return points


# ============================================================================
# analysis
# ============================================================================

def slope_factor(device, temp):
    """n = I / (gm U_T) of a device in weak inversion."""
    current, gm = abs(device["id"]), abs(device["gm"])
    if current <= 0 or gm <= 0:
        raise HandError(f"slope factor: current {current:.3g} A and gm {gm:.3g} S must be positive")
    return current / (gm * bench.thermal_voltage(temp))


# The .op's cgg and cgd are intrinsic, so the overlaps are added.
def gate_capacitance(device):
    return abs(device["cgg"]) + abs(device["cgdo"]) + abs(device["cgso"]) + abs(device["cgbo"])


def drain_capacitance(device):
    return abs(device["cgd"]) + abs(device["cgdo"])


def total_capacitance(point, cin):
    return cin + sum(gate_capacitance(point[role]) for role in FG_DEVICES)


def drift_pct(points, agent, cascode, cin, span=OUTPUTS[-1] - OUTPUTS[0]):
    """Current change over the output sweep in % of the current at its middle:
    the agent's own conductance plus its drain coupling to the FG, seen
    through the cascode's attenuation, integrated by Simpson's rule."""
    if len(points) != 3:
        raise HandError("drift: three output points are needed")
    terms = []
    for point in points:
        a, c = point[agent], point[cascode]
        coupling = drain_capacitance(a) / total_capacitance(point, cin)
        conductance = abs(a["gds"]) + abs(a["gm"]) * coupling
        attenuation = abs(c["gds"]) / (abs(c["gm"]) + abs(c["gmbs"]) + abs(c["gds"]) + conductance)
        terms.append(conductance * attenuation)
    middle = abs(points[1][agent]["id"])
    if middle <= 0:
        raise HandError("drift: no agent current at the middle of the sweep")
    return 100.0 * span / 6 * (terms[0] + 4 * terms[1] + terms[2]) / middle


def inversion(ratio):
    """Inversion coefficient from gm n U_T / I, in the EKV interpolation."""
    if not 0 < ratio < 1:
        raise HandError(f"headroom: gm n U_T / I of {ratio:.4g} lies outside 0 to 1")
    return ((2 / ratio - 1) ** 2 - 1) / 4


def channel_potential(coefficient):
    """(V_P - V_S) / U_T that gives an inversion coefficient."""
    if coefficient <= 0:
        raise HandError(f"headroom: inversion coefficient {coefficient:.4g} is not positive")
    return 2 * math.log(math.expm1(math.sqrt(coefficient)))


def cascode_headroom(replica, cascode, replica_size, cascode_size, temp, rounds=20):
    """Source of a cascode below (pFET) or above (nFET) its bulk rail, in
    U_T, when its gate comes from a diode of the same model on that rail.
    Both share V_P, so the headroom is the difference of their channel
    potentials; n is the cascode's own I / (gm U_T), taken back to weak
    inversion."""
    thermal = bench.thermal_voltage(temp)
    measured = slope_factor(cascode, temp)
    i_r, i_c = abs(replica["id"]), abs(cascode["id"])
    n = measured
    for _ in range(rounds):
        ic_r = inversion(abs(replica["gm"]) * n * thermal / i_r)
        ic_c = ic_r * (i_c / i_r) * (replica_size / cascode_size)
        n = measured * 2 / (1 + math.sqrt(1 + 4 * ic_c))
    return channel_potential(ic_r) - channel_potential(ic_c)


def threshold_sigma(constant, factor, w, l, copies=1):
    """Threshold spread (V) of copies in parallel."""
    if min(w, l, copies) <= 0:
        raise HandError(f"Pelgrom: W {w}, L {l} and copies {copies} must be positive")
    return constant * factor / math.sqrt(w * l * copies)


def spread(sigma, n, temp):
    """sigma/mean of exp(X), X normal with sigma / (n U_T)."""
    if sigma < 0 or n <= 0:
        raise HandError(f"Pelgrom: sigma {sigma} must not be negative and n {n} must be positive")
    s = sigma / (n * bench.thermal_voltage(temp))
    return math.sqrt(math.expm1(s * s))


def prog_s_sigma(cell, constants, sink):
    """Spread of PROG_S in a sink cell: the V_low replica's two diode stacks
    and the unity buffer's pair and mirror."""
    periphery = fg_bias_cell.PERIPHERY
    copies = periphery["copies"]
    p, n = cell["programmer"], cell["agent_n"]
    a_p, a_n, factor = constants.mismatch[p.model], constants.mismatch[n.model], constants.factor
    replica = [threshold_sigma(a_n, factor, n.w, n.l, copies), threshold_sigma(a_p, factor, p.w, p.l, copies)]
    pair = threshold_sigma(a_p, factor, periphery["pair_w"], periphery["pair_l"], copies)
    mirror = threshold_sigma(a_n, factor, periphery["mirror_w"], periphery["mirror_l"])
    gain = abs(sink["buffer_mirror"]["gm"]) / (copies * abs(sink["buffer_pair"]["gm"]))
    return math.sqrt(sum(s * s for s in replica) + 2 * pair ** 2 + 2 * (gain * mirror) ** 2)


def analyse(cell, points, constants, temp, vdd=None):
    """Hand figures of the cell at one corner, as a name -> Figure dict."""
    source, sink = points["source"], points["sink"]
    n = {
        "programmer_source": slope_factor(source["programmer"], temp),
        "agent_p":           slope_factor(source["agent_p"], temp),
        "programmer_sink":   slope_factor(sink["programmer"], temp),
        "agent_n":           slope_factor(sink["agent_n"], temp),
        "cascode_p":         slope_factor(points["output_p_1"]["cascode_p"], temp),
        "cascode_n":         slope_factor(points["output_n_1"]["cascode_n"], temp),
    }
    about = {
        "programmer_source": "programmer of a source cell at 10 nA",
        "agent_p":           "pFET agent, programmer at 10 nA",
        "programmer_sink":   "programmer of a sink cell, nFET agent at 10 nA",
        "agent_n":           "nFET agent at 10 nA",
        "cascode_p":         "pFET cascode at 100 nA",
        "cascode_n":         "nFET cascode at 100 nA",
    }
    figures = [Figure(f"n_{name}", value, "", about[name]) for name, value in n.items()]
    thermal = bench.thermal_voltage(temp)
    figures.append(Figure("n_ut_programmer_sink", 1e3 * n["programmer_sink"] * thermal, "mV",
                          "n U_T of the programmer of a sink cell"))

    # couplings
    for tag, point, mode in (("p", source, "source"), ("n", sink, "sink")):
        total = total_capacitance(point, constants.cin)
        figures.append(Figure(f"c_total_ff_{tag}", total * 1e15, "fF", f"C_T of a {mode} cell, Cin and .op gate capacitances"))
        figures.append(Figure(f"cin_ratio_{tag}", constants.cin / total, "", f"Cin/C_T of a {mode} cell"))
    for agent, point in (("agent_p", "output_p_1"), ("agent_n", "output_n_1")):
        at = points[point]
        figures.append(Figure(f"drain_ratio_{agent}", drain_capacitance(at[agent]) / total_capacitance(at, constants.cin),
                              "", "drain-to-FG capacitance over C_T at 100 nA"))

    # transfer slopes and drift
    figures.append(Figure("slope_p", n["programmer_source"] / n["agent_p"], "", "pFET transfer slope at 10 nA"))
    figures.append(Figure("slope_n", -n["programmer_sink"] / n["agent_n"], "", "nFET transfer slope at 10 nA"))
    for side in "pn":
        run = [points[f"output_{side}_{index}"] for index in range(len(OUTPUTS))]
        figures.append(Figure(f"drift_pct_{side}", drift_pct(run, f"agent_{side}", f"cascode_{side}", constants.cin),
                              "%", "cascoded agent current over 0.8 V to 2.5 V at 100 nA"))

    # headroom of XP and XN at 100 nA
    vdd = cell.vdd if vdd is None else vdd
    for side, low, high in (("p", OUTPUTS[0], OUTPUTS[-1]), ("n", OUTPUTS[0], OUTPUTS[-1])):
        middle = points[f"output_{side}_1"]
        replica = cell.replicas[f"cas{side}"]
        cascode = cell[f"cascode_{side}"]
        rail = cascode_headroom(middle[f"cas{side}_replica"], middle[f"cascode_{side}"],
                                replica.copies * replica.w / replica.l, cascode.w / cascode.l, temp)
        across = (vdd - high) / thermal - rail if side == "p" else low / thermal - rail
        figures.append(Figure(f"headroom_rail_ut_{side}", rail, "U_T", f"X{side.upper()} from its rail, EKV"))
        figures.append(Figure(f"headroom_out_ut_{side}", across, "U_T",
                              f"X{side.upper()} across the cascode at the output's far end"))

    # Pelgrom estimate of row 5
    prog, agent_p, agent_n = cell["programmer"], cell["agent_p"], cell["agent_n"]
    sigma = {role: threshold_sigma(constants.mismatch[cell[role].model], constants.factor, cell[role].w, cell[role].l)
             for role in ("programmer", "agent_p", "agent_n")}
    ps = prog_s_sigma(cell, constants, sink)
    ratio_p = math.hypot(sigma["programmer"], sigma["agent_p"])
    ratio_n = math.sqrt(sigma["programmer"] ** 2 + sigma["agent_n"] ** 2 + ps ** 2)
    figures += [
        Figure("sigma_vt_programmer_mv", 1e3 * sigma["programmer"], "mV", f"{prog.w:g}/{prog.l:g} um"),
        Figure("sigma_vt_agent_p_mv", 1e3 * sigma["agent_p"], "mV", f"{agent_p.w:g}/{agent_p.l:g} um"),
        Figure("sigma_vt_agent_n_mv", 1e3 * sigma["agent_n"], "mV", f"{agent_n.w:g}/{agent_n.l:g} um"),
        Figure("sigma_prog_s_mv", 1e3 * ps, "mV", "V_low replica and buffer of a sink cell"),
        Figure("ratio_p_sigma", spread(ratio_p, n["agent_p"], temp), "",
               "agent over programmer, FG set by the programmer, n of the agent"),
        Figure("ratio_n_sigma", spread(ratio_n, n["programmer_sink"], temp), "",
               "agent over programmer, FG set by the agent, n of the programmer"),
    ]
    return {figure.name: figure for figure in figures}


# ============================================================================
# corners
# ============================================================================

@dataclass(frozen=True)
class Case:
    corner: str
    process: str
    temp: float
    vdd: float

    @property
    def name(self):
        return f"{self.corner}_{self.temp:g}C_{self.vdd:g}V"


def read_cases(cell, limits):
    """Each locked corner's process at its own temperature and at both ends
    of the specification's temperature range, at three supplies."""
    try:
        corners = limits_file.corners(limits)
    except limits_file.LimitsError as error:
        raise HandError(str(error)) from None
    low, high = cell.vdd_range
    cases = []
    for name, (process, temp, _) in corners.items():
        for at in sorted({cell.temp_range[0], temp, cell.temp_range[1]}):
            cases += [Case(name, process, at, vdd) for vdd in (low, cell.vdd, high)]
    return cases


def _headroom_case(job):
    cell, case, workdir = job
    points = operating_points(cell, Path(workdir) / case.name, case.process, case.temp, case.vdd)
    figures = analyse(cell, points, Constants.read(cell), case.temp, case.vdd)
    return case, {name: figures[name].value for name in HEADROOM}


HEADROOM = ("headroom_rail_ut_p", "headroom_out_ut_p", "headroom_rail_ut_n", "headroom_out_ut_n")
HEADROOM_MIN = 4.0


def headroom_cases(cell, cases, workdir, workers=None):
    """Hand headroom at every case, one ngspice run a worker."""
    workers = workers or len(os.sched_getaffinity(0)) or 1
    jobs = [(cell, case, str(workdir)) for case in cases]
    with concurrent.futures.ProcessPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
        return list(pool.map(_headroom_case, jobs))


# ============================================================================
# second simulation
# ============================================================================

def slope_at(reference, other, window, target, span=SLOPE_SPAN):
    """d ln(other) / d ln(reference) across the point where window crosses target."""
    if not len(reference) == len(other) == len(window):
        raise HandError("slope: sweeps of unequal length")
    for index in range(len(window) - 1):
        a, b = window[index], window[index + 1]
        if min(a, b) <= target <= max(a, b) and a != b:
            low, high = index - span + 1, index + span
            if low < 0 or high >= len(window):
                raise HandError(f"slope: {target:.3g} A lies within {span} points of the sweep's end")
            values = (reference[low], reference[high], other[low], other[high])
            if min(values) <= 0:
                raise HandError("slope: current not positive near the target")
            if reference[low] == reference[high]:
                raise HandError("slope: reference current does not change near the target")
            return math.log(other[high] / other[low]) / math.log(reference[high] / reference[low])
    raise HandError(f"slope: the sweep never crosses {target:.3g} A")


def bench_figures(cell, workdir, process="tt", temp=27.0, vdd=3.3):
    """The benches' own figures on the schematic, for the comparison."""
    workdir = Path(workdir).resolve()
    found = {}
    for name in ("transfer_p", "transfer_n", "output_p", "output_n", "coupling"):
        folder = workdir / name
        try:
            values, results = bench.run_schematic(cell, name, folder, process, temp, vdd)
            figures = fg_bias_cell.BENCHES[name](values, results, folder)
        except bench.BenchError as error:
            raise HandError(f"{name}: {error}") from None
        if name == "transfer_p":
            prog, agent, _ = bench.read_columns(folder / "transfer_p.dat", 3)
            found["slope_p"] = slope_at(prog, agent, prog, 10e-9)
        elif name == "transfer_n":
            prog, agent, _, _ = bench.read_columns(folder / "transfer_n.dat", 4)
            found["slope_n"] = slope_at(prog, agent, agent, 10e-9)
        elif name.startswith("output"):
            found[f"drift_pct_{name[-1]}"] = dict(figures)["drift_pct"]
            found[f"headroom_rail_ut_{name[-1]}"] = dict(figures)["headroom_rail_v"] / bench.thermal_voltage(temp)
        else:
            ratios = [value for figure, value in figures if figure == "cin_ratio"]
            found["cin_ratio_p"], found["cin_ratio_n"] = ratios
    return found


def mismatch_run(cell, raw, side, workdir, samples=MONTE_CARLO_SAMPLES):
    """sigma/mean of ratio_n from signoff's own Monte Carlo on the schematic,
    with the nFET agent drawn side x side um."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    sized_raw = yaml.safe_load(yaml.safe_dump(raw))
    sized_raw["devices"]["agent_n"].update(w=side, l=side)
    spec_path = workdir / f"{cell.cell}.yaml"
    spec_path.write_text(yaml.safe_dump(sized_raw, sort_keys=False))
    sized = specs.load(spec_path)
    schematic = netlist.write(sized, workdir / f"{cell.cell}.spice")
    try:
        summaries = variant.monte_carlo(cell.cell, spec_path, schematic, workdir, samples)
    except variant.VariantError as error:
        raise HandError(f"{side:g} x {side:g} um: {error}") from None
    return sized, summaries["ratio_n"].spread


def compare(hand, simulated, name, source, tolerance):
    if name not in hand or name not in simulated:
        raise HandError(f"comparison: {name} is missing")
    if simulated[name] == 0:
        raise HandError(f"comparison: simulated {name} is zero")
    return Comparison(name, hand[name].value, simulated[name], tolerance, source)


BENCH_COMPARISONS = (("slope_p", "slope"), ("slope_n", "slope"), ("cin_ratio_p", "cin_ratio"),
                     ("cin_ratio_n", "cin_ratio"), ("drift_pct_p", "drift"), ("drift_pct_n", "drift"),
                     ("headroom_rail_ut_p", "headroom"), ("headroom_rail_ut_n", "headroom"))


def bench_comparisons(cell, hand, workdir):
    simulated = bench_figures(cell, workdir)
    return [compare(hand, simulated, name, "bench at typical, schematic", TOLERANCE[kind])
            for name, kind in BENCH_COMPARISONS]


def sigma_comparison(cell, raw, side, workdir, samples=MONTE_CARLO_SAMPLES):
    """Pelgrom estimate of ratio_n against signoff's Monte Carlo at one
    nFET agent size."""
    workdir = Path(workdir)
    sized, sigma = mismatch_run(cell, raw, side, workdir, samples)
    estimate = analyse(sized, operating_points(sized, workdir / "op"), Constants.read(sized), TYPICAL["temp"])
    return Comparison(f"ratio_n_sigma at {side:g}x{side:g}", estimate["ratio_n_sigma"].value, sigma,
                      TOLERANCE["sigma"], f"signoff sim, {samples} samples, schematic")


def comparisons(cell, raw, constants, workdir, sizes=MONTE_CARLO_SIZES, samples=MONTE_CARLO_SAMPLES):
    workdir = Path(workdir)
    hand = analyse(cell, operating_points(cell, workdir / "op"), constants, TYPICAL["temp"])
    out = bench_comparisons(cell, hand, workdir / "benches")
    out += [sigma_comparison(cell, raw, side, workdir / f"agent_n_{side:g}x{side:g}", samples) for side in sizes]
    return hand, out


# ============================================================================
# report
# ============================================================================

def headroom_rows(results):
    rows = []
    for case, figures in results:
        least = min(figures.values())
        rows.append((case.corner, case.process, f"{case.temp:g}", f"{case.vdd:g}",
                     *(f"{figures[name]:.2f}" for name in HEADROOM), "met" if least >= HEADROOM_MIN else "missed"))
    return rows


def render(cell, constants, hand, compared, corners, command, commit):
    title = f"{cell.cell} hand analysis"
    lines = montecarlo.opening(
        "kobfgsizer.hand", title, command, commit,
        "The operating points are ngspice .op runs of "
        "the testbench on the schematic with the kit's corner library, at the typical corner (tt, 27 C, 3.3 V) "
        "unless a table names another case, and the kit's constants are read from its model files at run time.")
    lines += ["1 Kit constants", "---------------", ""]
    lines += table("The threshold mismatch of each model is its only mismatch term in the kit.",
                   ("Constant", "Value"),
                   [(f"A_VT {model}", f"{1e3 * value:.2f} mV um") for model, value in constants.mismatch.items()]
                   + [("mismatch_factor", f"{constants.factor:g}"),
                      (f"Cin ({cell['cin'].w:g} x {cell['cin'].l:g} um)", f"{constants.cin * 1e15:.1f} fF")])
    lines += ["2 Hand figures", "--------------", ""]
    lines += table("Each figure is computed from the operating points and the constants above.",
                   ("Figure", "Value", "Unit", "Basis"),
                   [(f.name, f"{f.value:.4g}", f.unit, f.about) for f in hand.values()])
    section = 3
    if compared:
        lines += [f"{section} Against simulation", "--------------------", ""]
        lines += table("Each hand figure below is compared once with a simulation of the same quantity.",
                       ("Figure", "Hand", "Simulated", "Error", "Tolerance", "Status", "Simulation"),
                       [(c.name, f"{c.hand:.4g}", f"{c.simulated:.4g}", f"{100 * c.error:.1f} %",
                         f"{100 * c.tolerance:.0f} %", "met" if c.met else "missed", c.source) for c in compared])
        section += 1
    if corners:
        lines += [f"{section} Headroom over corners", "------------------------", ""]
        lines += table(f"The hand headroom of XP and XN at 100 nA (U_T) must reach {HEADROOM_MIN:g} U_T in every case.",
                       ("Corner", "Process", "Temp (C)", "VDD (V)", "XP rail", "XP out", "XN rail", "XN out", "Status"),
                       headroom_rows(corners))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kobfgsizer.hand")
    parser.add_argument("spec")
    parser.add_argument("--work", required=True, help="run folder")
    parser.add_argument("--compare", action="store_true", help="run the benches and Monte Carlo as well")
    parser.add_argument("--corners", help="limits file whose corners the headroom is checked at")
    parser.add_argument("--samples", type=int, default=MONTE_CARLO_SAMPLES)
    parser.add_argument("--command", default="python -m kobfgsizer.hand", help="command named in the document")
    parser.add_argument("-o", "--output", help="reStructuredText document")
    args = parser.parse_args(argv)
    try:
        cell = specs.load(args.spec)
        raw = yaml.safe_load(Path(args.spec).read_text())
        constants = Constants.read(cell)
        if args.compare:
            hand, compared = comparisons(cell, raw, constants, args.work, samples=args.samples)
        else:
            points = operating_points(cell, Path(args.work) / "op")
            hand, compared = analyse(cell, points, constants, TYPICAL["temp"]), []
        corners = []
        if args.corners:
            corners = headroom_cases(cell, read_cases(cell, args.corners), Path(args.work) / "corners")
    except (HandError, specs.SpecError, kits.KitError, OSError) as error:
        print(f"hand: {error}", file=sys.stderr)
        return 1
    for figure in hand.values():
        print(f"{figure.name} = {figure.value:.6g} {figure.unit}".rstrip())
    for item in compared:
        print(f"{item.name}: hand {item.hand:.4g}, simulated {item.simulated:.4g}, "
              f"{100 * item.error:.1f} % (tolerance {100 * item.tolerance:.0f} %), {'met' if item.met else 'missed'}")
    for row in headroom_rows(corners):
        print("headroom " + " ".join(row))
    if args.output:
        try:
            commit = revision.describe(ROOT)
        except revision.RevisionError as error:
            print(f"hand: {error}", file=sys.stderr)
            return 1
        Path(args.output).write_text(render(cell, constants, hand, compared, corners, args.command, commit) + "\n")
    short = [case for case, figures in corners if min(figures.values()) < HEADROOM_MIN]
    return 0 if all(item.met for item in compared) and not short else 1


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------------
# handcalc.py   hand analysis of the FG bias cell against simulation
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import yaml

from . import bench, blocks, hand, kit as kits, limits as limits_file, montecarlo, netlist, revision, spec as specs, \
    variant
from .blocks import fg_bias_cell
from .montecarlo import introduced as table

ROOT = Path(__file__).resolve().parents[2]

TYPICAL = {"corner": "typical", "process": "tt", "temp": 27.0, "vdd": 3.3}
MONTE_CARLO_SIZES = (2.0, 3.0, 4.0)
MONTE_CARLO_SAMPLES = 40

# relative agreement with the benches
TOLERANCE = {"slope": 0.03, "cin_ratio": 0.03, "drift": 0.30, "headroom": 0.25, "sigma": 0.10}


# ============================================================================
# operating points
# ============================================================================

def operating_points(cell, workdir, process="tt", temp=27.0, vdd=3.3):
    """Every device's .op figures at the bench points, by point and role."""
    try:
        _, results = bench.run_schematic(cell, fg_bias_cell, "hand", workdir, process, temp, vdd,
                                         overrides=fg_bias_cell.op_values(cell))
    except bench.BenchError as error:
        raise hand.HandError(str(error)) from None
    return fg_bias_cell.points_of(results)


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
        raise hand.HandError(str(error)) from None
    low, high = cell.vdd_range
    cases = []
    for name, (process, temp, _) in corners.items():
        for at in sorted({cell.temp_range[0], temp, cell.temp_range[1]}):
            cases += [Case(name, process, at, vdd) for vdd in (low, cell.vdd, high)]
    return cases


def _headroom_case(job):
    cell, case, workdir = job
    points = operating_points(cell, Path(workdir) / case.name, case.process, case.temp, case.vdd)
    constants = hand.Constants.read(cell, fg_bias_cell.FG_DEVICES)
    figures = fg_bias_cell.analyse(cell, points, constants, case.temp, case.vdd)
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

def bench_figures(cell, workdir, process="tt", temp=27.0, vdd=3.3):
    """The benches' own figures on the schematic, for the comparison."""
    workdir = Path(workdir).resolve()
    found = {}
    for name in ("transfer_p", "transfer_n", "output_p", "output_n", "coupling"):
        folder = workdir / name
        try:
            values, results = bench.run_schematic(cell, fg_bias_cell, name, folder, process, temp, vdd)
            figures = fg_bias_cell.BENCHES[name](values, results, folder)
        except bench.BenchError as error:
            raise hand.HandError(f"{name}: {error}") from None
        if name == "transfer_p":
            prog, agent, _ = bench.read_columns(folder / "transfer_p.dat", 3)
            found["slope_p"] = hand.slope_at(prog, agent, prog, 10e-9)
        elif name == "transfer_n":
            prog, agent, _, _ = bench.read_columns(folder / "transfer_n.dat", 4)
            found["slope_n"] = hand.slope_at(prog, agent, agent, 10e-9)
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
    sized = blocks.load(spec_path)
    schematic = netlist.write(sized, fg_bias_cell, workdir / f"{cell.cell}.spice")
    try:
        summaries = variant.monte_carlo(cell.cell, spec_path, schematic, workdir, samples)
    except variant.VariantError as error:
        raise hand.HandError(f"{side:g} x {side:g} um: {error}") from None
    return sized, summaries["ratio_n"].spread


BENCH_COMPARISONS = (("slope_p", "slope"), ("slope_n", "slope"), ("cin_ratio_p", "cin_ratio"),
                     ("cin_ratio_n", "cin_ratio"), ("drift_pct_p", "drift"), ("drift_pct_n", "drift"),
                     ("headroom_rail_ut_p", "headroom"), ("headroom_rail_ut_n", "headroom"))


def bench_comparisons(cell, figures, workdir):
    simulated = bench_figures(cell, workdir)
    return [hand.compare(figures, simulated, name, "bench at typical, schematic", TOLERANCE[kind])
            for name, kind in BENCH_COMPARISONS]


def sigma_comparison(cell, raw, side, workdir, samples=MONTE_CARLO_SAMPLES):
    """Pelgrom estimate of ratio_n against signoff's Monte Carlo at one
    nFET agent size."""
    workdir = Path(workdir)
    sized, sigma = mismatch_run(cell, raw, side, workdir, samples)
    constants = hand.Constants.read(sized, fg_bias_cell.FG_DEVICES)
    estimate = fg_bias_cell.analyse(sized, operating_points(sized, workdir / "op"), constants, TYPICAL["temp"])
    return hand.Comparison(f"ratio_n_sigma at {side:g}x{side:g}", estimate["ratio_n_sigma"].value, sigma,
                           TOLERANCE["sigma"], f"signoff sim, {samples} samples, schematic")


def comparisons(cell, raw, constants, workdir, sizes=MONTE_CARLO_SIZES, samples=MONTE_CARLO_SAMPLES):
    workdir = Path(workdir)
    figures = fg_bias_cell.analyse(cell, operating_points(cell, workdir / "op"), constants, TYPICAL["temp"])
    out = bench_comparisons(cell, figures, workdir / "benches")
    out += [sigma_comparison(cell, raw, side, workdir / f"agent_n_{side:g}x{side:g}", samples) for side in sizes]
    return figures, out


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


def render(cell, constants, figures, compared, corners, command, commit):
    title = f"{cell.cell} hand analysis"
    lines = montecarlo.opening(
        "kobfgsizer.handcalc", title, command, commit,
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
                   [(f.name, f"{f.value:.4g}", f.unit, f.about) for f in figures.values()])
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
    parser = argparse.ArgumentParser(prog="python -m kobfgsizer.handcalc")
    parser.add_argument("spec")
    parser.add_argument("--work", required=True, help="run folder")
    parser.add_argument("--compare", action="store_true", help="run the benches and Monte Carlo as well")
    parser.add_argument("--corners", help="limits file whose corners the headroom is checked at")
    parser.add_argument("--samples", type=int, default=MONTE_CARLO_SAMPLES)
    parser.add_argument("--command", default="python -m kobfgsizer.handcalc", help="command named in the document")
    parser.add_argument("-o", "--output", help="reStructuredText document")
    args = parser.parse_args(argv)
    try:
        cell = blocks.load(args.spec)
        if cell.block != fg_bias_cell.NAME:
            raise hand.HandError(f"{args.spec}: a {cell.block}, and the hand analysis covers "
                                 f"the {fg_bias_cell.NAME} only")
        raw = yaml.safe_load(Path(args.spec).read_text())
        constants = hand.Constants.read(cell, fg_bias_cell.FG_DEVICES)
        if args.compare:
            figures, compared = comparisons(cell, raw, constants, args.work, samples=args.samples)
        else:
            points = operating_points(cell, Path(args.work) / "op")
            figures, compared = fg_bias_cell.analyse(cell, points, constants, TYPICAL["temp"]), []
        corners = []
        if args.corners:
            corners = headroom_cases(cell, read_cases(cell, args.corners), Path(args.work) / "corners")
    except (hand.HandError, specs.SpecError, kits.KitError, OSError) as error:
        print(f"hand: {error}", file=sys.stderr)
        return 1
    for figure in figures.values():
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
        Path(args.output).write_text(render(cell, constants, figures, compared, corners, args.command, commit) + "\n")
    short = [case for case, figures in corners if min(figures.values()) < HEADROOM_MIN]
    return 0 if all(item.met for item in compared) and not short else 1


if __name__ == "__main__":
    sys.exit(main())

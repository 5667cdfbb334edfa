# ----------------------------------------------------------------------------
# variant.py   signoff sim of a cell variant outside signoff/
# ----------------------------------------------------------------------------

import json
import shlex
import shutil
import subprocess
from pathlib import Path

from . import montecarlo

ROOT = Path(__file__).resolve().parents[2]
BENCH_COMMAND = ".venv/bin/python -m kobfgsizer bench {bench} {spec}"


class VariantError(Exception):
    pass


def limits_path(cell):
    """The locked limits file of a cell, as copied into signoff/."""
    return ROOT / "signoff" / f"{cell}.limits.toml"


def project_path(path):
    """A path as signoff reads it: from the project's root where it lies inside."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def write_config(path, cell, spec, schematic, benches, layout=""):
    """A signoff configuration of one variant: the locked limits, the
    variant's own schematic (and layout, if drawn) and benches run with its
    specification."""
    limits = limits_path(cell)
    lines = [f"name    = {json.dumps(cell)}", f"include = {json.dumps(project_path(limits))}", "",
             "[library]", f"cells     = [{json.dumps(cell)}]",
             f"layout    = {json.dumps(project_path(layout) if layout else '')}",
             f"schematic = {json.dumps(project_path(schematic))}"]
    if layout:
        lines.append('parasitics = "c"')
    for bench in benches:
        command = BENCH_COMMAND.format(bench=bench, spec=shlex.quote(project_path(spec)))
        lines += ["", "[[bench]]", f"name    = {json.dumps(bench)}", f"command = {json.dumps(command)}",
                  f"cell    = {json.dumps(cell)}"]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def sim(config, benches, out, log, samples=0, schematic=True, corners=None, cores=None):
    """signoff sim of some benches into a fresh out folder. signoff prints a
    verdict on every row that they feed and exits 1 when one is missed, so
    0 and 1 both count as a run."""
    signoff = shutil.which("signoff")
    if signoff is None:
        raise VariantError("signoff: not found on PATH")
    out, log = Path(out), Path(log)
    if out.exists():
        shutil.rmtree(out)
    command = [signoff, "sim", project_path(config), *benches, "--samples", str(samples), "--out", project_path(out)]
    if schematic:
        command.append("--schematic")
    if corners:
        command += ["--corner", ",".join(corners)]
    if cores:
        command += ["-j", str(cores)]
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode not in (0, 1):
        raise VariantError(f"signoff sim: exit {result.returncode} (log {log})")
    if not out.is_dir():
        raise VariantError(f"signoff sim: out folder {out} not written (log {log})")
    return result.returncode


def monte_carlo(cell, spec, schematic, workdir, samples, layout="", figures=None, cores=None):
    """sigma/mean of each ratio (the bias cell's two unless named) from
    signoff's own Monte Carlo of a variant, on its schematic or, with a
    layout, its extracted netlist."""
    workdir = Path(workdir).resolve()
    config = write_config(workdir / "monte_carlo.toml", cell, spec, schematic, ["mismatch"], layout)
    out, log = workdir / "run", workdir / "signoff.out"
    sim(config, ["mismatch"], out, log, samples, schematic=not layout, cores=cores)

    # the run counts only if signoff's verdicts agree with the samples
    try:
        summaries = montecarlo.summarize(montecarlo.read_run(out, samples, figures or montecarlo.FIGURES))
        montecarlo.read_verdicts(log, montecarlo.read_limits(limits_path(cell)), summaries)
    except montecarlo.MonteCarloError as error:
        raise VariantError(f"Monte Carlo of {project_path(spec)}: {error} (log {log})") from None
    return summaries

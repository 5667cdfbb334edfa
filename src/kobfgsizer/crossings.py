# ----------------------------------------------------------------------------
# crossings.py   table of signoff's worst values at the crossings
# ----------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROW_LINE = re.compile(r"^row (?P<name>[A-Za-z0-9_]+), (?P<status>met|missed|not measured): (?P<rest>.*)$")
MEASURED = re.compile(r"^(?P<value>\S+)(?: (?P<unit>[^(]+?))? \((?P<limit>[^)]*)\) at (?P<where>[^;]+)")


class CrossingsError(Exception):
    pass


@dataclass(frozen=True)
class Result:
    status: str
    value: float | None
    unit: str
    limit: str
    text: str


# ============================================================================
# inputs
# ============================================================================

def read_config(path, root):
    """Rows and corners of a configuration and the files that it includes."""
    rows, corners, pending = {}, {}, [Path(path)]
    while pending:
        part = pending.pop(0)
        try:
            data = tomllib.loads(part.read_text())
        except FileNotFoundError:
            raise CrossingsError(f"{part}: does not exist") from None
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CrossingsError(f"{part}: cannot be read ({error})") from None
        include = data.get("include", [])
        pending += [root / item for item in ([include] if isinstance(include, str) else include)]
        for table in data.get("spec", []):
            rows[table["name"]] = table
        for table in data.get("corner", []):
            corners[table["name"]] = table
    return rows, corners


def read_case(path):
    """Each row's verdict as signoff sim printed it for one case."""
    path = Path(path)
    if not path.is_file():
        raise CrossingsError(f"{path}: not written")
    results = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("row "):
            continue
        match = ROW_LINE.match(line)
        if match is None:
            raise CrossingsError(f"{path}:{number}: unparsed line {line!r}")
        name, status, rest = match["name"], match["status"], match["rest"]
        if name in results:
            raise CrossingsError(f"{path}:{number}: row {name} printed twice")
        if status == "not measured":
            results[name] = Result(status, None, "", "", rest)
            continue
        measured = MEASURED.match(rest)
        if measured is None:
            raise CrossingsError(f"{path}:{number}: unparsed line {line!r}")
        try:
            value = float(measured["value"])
        except ValueError:
            raise CrossingsError(f"{path}:{number}: unparsed value {measured['value']!r}") from None
        results[name] = Result(status, value, (measured["unit"] or "").strip(), measured["limit"], rest)
    if not results:
        raise CrossingsError(f"{path}: no row verdicts")
    return results


def collect(run, cases, rows, benches):
    """Verdicts of every case; each row of a bench that ran must be there."""
    for name, row in rows.items():
        if not isinstance(row.get("figure"), str):
            raise CrossingsError(f"row {name}: names no figure")
    expected = [name for name, row in rows.items()
                if row["figure"].split(".")[0] in benches and not row.get("samples")]
    table = {}
    for case in cases:
        results = read_case(Path(run) / f"{case}.out")
        missing = [name for name in expected if name not in results]
        if missing:
            raise CrossingsError(f"{case}: no verdict for {', '.join(missing)}")
        table[case] = results
    return expected, table


def commit(root):
    def git(*words):
        result = subprocess.run(["git", *words], cwd=root, capture_output=True, text=True)
        if result.returncode != 0:
            raise CrossingsError(f"git {words[0]}: {result.stderr.strip() or 'failed'}")
        return result.stdout.strip()
    revision = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--untracked-files=no"):
        revision += " with uncommitted changes"
    return revision


# ============================================================================
# document
# ============================================================================

def list_table(intro, header, lines, widths=None):
    out = [intro, "", ".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append("   :widths: " + " ".join(str(width) for width in widths))
    out.append("")
    for cells in [header] + lines:
        out.append("   * - " + cells[0])
        out += [f"     - {cell}" for cell in cells[1:]]
    return out + [""]


def cell_text(result):
    if result.status == "not measured":
        return "not measured"
    text = f"{result.value:.4g}"
    return text if result.status == "met" else f"**{text}** missed"


def render(cell, cases, corners, expected, rows, table, command, revision):
    title = f"{cell} at the specification's crossings"
    lines = [".. " + "=" * 69,
             f".. crossings.rst    generated by kobfgsizer.crossings, do not edit",
             ".. " + "=" * 69, "", "=" * len(title), title, "=" * len(title), "",
             f"Each bench of {cell} was run once on the extracted netlist at every",
             "crossing of the specification's supply, temperature, process and MiM",
             "ranges below. The verdicts are those that signoff sim printed for each case.",
             "", "1  Cases", "========", ""]

    case_lines = []
    for case in cases:
        corner = corners.get(case)
        if corner is None:
            raise CrossingsError(f"{case}: not a corner of the configuration")
        passives = f"{corner.get('cap', 'typical')} / {corner.get('res', 'typical')}"
        case_lines.append([case, corner["process"], f"{corner['temp']:g}", f"{corner['vdd']:g}", passives])
    lines += list_table("The cases are listed in the table below.",
                        ["Case", "Process", "Temperature (C)", "VDD (V)", "MiM / resistors"], case_lines)

    lines += ["2  Worst values", "===============", ""]
    value_lines = []
    for name in expected:
        row = rows[name]
        label = name + (" (stretch)" if row.get("stretch") else "")
        units = {table[case][name].unit for case in cases} - {""}
        value_lines.append([label, ", ".join(sorted(units)) or "-"] + [cell_text(table[case][name]) for case in cases])
    lines += list_table("The table below gives each row's worst value in each case, with the misses in bold.",
                        ["Row", "Unit"] + cases, value_lines)

    lines += ["3  Misses", "=========", ""]
    misses = [[case, name, "stretch, gates nothing" if rows[name].get("stretch") else "binding",
               table[case][name].text]
              for case in cases for name in expected if table[case][name].status != "met"]
    if misses:
        lines += list_table("The rows below missed their limits.", ["Case", "Row", "Kind", "signoff sim"], misses)
    else:
        lines += ["Every row met its limits in every case.", ""]

    not_run = [name for name in rows if name not in expected]
    lines += ["4  Run", "======", "",
              "The document was generated by kobfgsizer.crossings from the run below.", "",
              "::", "", f"    {command}", "",
              f"The run was made at commit {revision}.",
              "Rows not run here, because their bench is a mismatch sample or a layout "
              f"figure or was not named: {', '.join(not_run) if not_run else 'none'}.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kobfgsizer.crossings")
    parser.add_argument("run", help="folder with the printed output of signoff sim, CASE.out for each case")
    parser.add_argument("--config", required=True)
    parser.add_argument("--cases", required=True, help="case names, comma separated")
    parser.add_argument("--benches", required=True, help="benches that ran, comma separated")
    parser.add_argument("--command", required=True)
    parser.add_argument("--cell", default="fg_bias_cell")
    parser.add_argument("--root", default=".")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    root = Path(args.root)
    cases = [case for case in args.cases.split(",") if case]
    benches = [bench for bench in args.benches.split(",") if bench]
    try:
        if not cases or not benches:
            raise CrossingsError("no cases or no benches given")
        rows, corners = read_config(root / args.config, root)
        expected, table = collect(args.run, cases, rows, benches)
        text = render(args.cell, cases, corners, expected, rows, table, args.command, commit(root))
    except CrossingsError as error:
        print(f"kobfgsizer.crossings: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    missed = sum(result.status != "met" for results in table.values() for result in results.values())
    print(f"kobfgsizer.crossings: {args.output}, {len(cases)} cases, {missed} rows not met")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------------
# __main__.py   command line of kobfgsizer
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from . import bench, blocks, kit, layout, netlist, spec

ROOT = Path(__file__).resolve().parents[2]
DEFAULT = ROOT / "specs" / "fg_bias_cell.yaml"


def run_bench(cell, block, name):
    """One bench under signoff, which names the deck's files and corner in
    the environment."""
    if name not in block.BENCHES:
        raise bench.BenchError(f"not a bench of {cell.cell} ({', '.join(block.BENCHES)})")
    env = bench.signoff_env()
    workdir = Path(env["SIGNOFF_DIR"])
    values = bench.context(cell, block, name, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                           float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]))
    results = bench.simulate(name, values, workdir)
    return block.BENCHES[name](values, results, workdir)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kobfgsizer")
    commands = parser.add_subparsers(dest="command", required=True)

    check = commands.add_parser("check", help="read and check a specification")
    check.add_argument("spec")

    write = commands.add_parser("netlist", help="write the schematic netlist")
    write.add_argument("spec")
    write.add_argument("-o", "--output", required=True)

    draw = commands.add_parser("layout", help="draw the cell with Magic")
    draw.add_argument("spec")
    draw.add_argument("--gds", required=True)
    draw.add_argument("--work", required=True)

    gates = commands.add_parser("fg", help="print the layout check's floating-gate options")
    gates.add_argument("spec")

    run = commands.add_parser("bench", help="run one bench under signoff and print its figures")
    run.add_argument("bench")
    run.add_argument("spec", nargs="?", default=str(DEFAULT))

    args = parser.parse_args(argv)
    try:
        cell = blocks.load(args.spec)
        block = blocks.get(cell.block)
        if args.command == "check":
            print(f"{cell.cell}: specification is valid ({cell.kit.name})")
        elif args.command == "netlist":
            path = netlist.write(cell, block, args.output)
            print(f"{cell.cell}: netlist {path}")
        elif args.command == "fg":
            counts = set(block.FG_GATES.values())
            if len(counts) != 1:
                raise spec.SpecError(f"{cell.block}: floating gates reach unequal gate counts {sorted(counts)}")
            print(f"--fg {' '.join(block.FG_GATES)} --gates {counts.pop()}")
        elif args.command == "layout":
            plan = layout.build(cell, block, Path(args.work), Path(args.gds))
            print(f"{cell.cell}: layout {args.gds}, ring {plan.bbox.width:.2f} x "
                  f"{plan.bbox.height:.2f} um")
        elif args.command == "bench":
            for figure, value in run_bench(cell, block, args.bench):
                print(f"{figure} = {value:.6g}")
    except (bench.BenchError, spec.SpecError, kit.KitError, layout.LayoutError, OSError) as error:
        print(f"{args.bench if args.command == 'bench' else 'kobfgsizer'}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

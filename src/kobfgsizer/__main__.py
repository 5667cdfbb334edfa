# ----------------------------------------------------------------------------
# __main__.py   command line of kobfgsizer
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from . import blocks, kit, layout, netlist, spec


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

    args = parser.parse_args(argv)
    try:
        cell = spec.load(args.spec)
        if args.command == "check":
            print(f"{cell.cell}: specification is valid ({cell.kit.name})")
        elif args.command == "netlist":
            path = netlist.write(cell, args.output)
            print(f"{cell.cell}: netlist {path}")
        elif args.command == "fg":
            block = blocks.get(cell.block)
            counts = set(block.FG_GATES.values())
            if len(counts) != 1:
                raise spec.SpecError(f"{cell.block}: floating gates reach unequal gate counts {sorted(counts)}")
            print(f"--fg {' '.join(block.FG_GATES)} --gates {counts.pop()}")
        elif args.command == "layout":
            plan = layout.build(cell, blocks.get(cell.block), Path(args.work), Path(args.gds))
            print(f"{cell.cell}: layout {args.gds}, ring {plan.bbox.width:.2f} x "
                  f"{plan.bbox.height:.2f} um")
    except (spec.SpecError, kit.KitError, layout.LayoutError) as error:
        print(f"kobfgsizer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

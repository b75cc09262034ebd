# ==============================================================================
# cli.py   the arasize command and its subcommands
# ==============================================================================

import argparse
import sys

from arasize.design import DEFAULT, DesignError
from arasize.kit import KitError


def _netlist(args):
    from arasize import schematic
    for path in schematic.netlist(args.design, args.out):
        print(f"netlist {path}")


def _layout(args):
    from arasize import layout
    for path in layout.build(args.design, args.out):
        print(f"layout {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="arasize", description="size, draw and sign off ARAM8")
    parser.add_argument("--design", default=str(DEFAULT), help="sizes file")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="write sizes into the schematics and netlist them")
    netlist.add_argument("--out", default="build/netlist")
    netlist.set_defaults(run=_netlist)

    layout = commands.add_parser("layout", help="draw the cells into GDS")
    layout.add_argument("--out", default="build/gds")
    layout.set_defaults(run=_layout)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (DesignError, KitError) as error:
        print(f"arasize: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

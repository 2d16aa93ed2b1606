# ==============================================================================
# cli.py                     The bluprim command
# ==============================================================================

import argparse
import sys

from . import gallery, layoutcheck, netlist


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bluprim", description="SKY130 layout primitives")
    commands = parser.add_subparsers(dest="command", required=True)
    draw = commands.add_parser("gallery", help="draw gallery cells to GDS and SPICE")
    draw.add_argument("cells", nargs="*", help="cells to draw (default: all)")
    draw.add_argument("--gds", default="build/gds", help="folder for CELL.gds")
    draw.add_argument("--spice", default="build/spice", help="folder for CELL.spice")
    check = commands.add_parser("check-layout", help="centroid, dummy, switch and guard-ring check of a GDS")
    check.add_argument("gds", help="the layout")
    check.add_argument("netlist", help="the cell's .subckt")
    check.add_argument("--cell", help="the cell to check (default: the GDS's one top cell)")
    expand = commands.add_parser("expand", help="expand the bluprim symbols of an xschem netlist into kit devices")
    expand.add_argument("source", help="netlist as xschem wrote it")
    expand.add_argument("target", help="netlist to write")
    symbols = commands.add_parser("symbols", help="write the xschem symbol of every bluprim primitive, or of blocks")
    symbols.add_argument("folder", nargs="?", default="xschem/bluprim", help="folder for NAME.sym")
    symbols.add_argument("--block", action="append", default=[], metavar="SCHEMATIC",
                         help="a block's schematic, whose symbol is written in place of the primitives'")
    args = parser.parse_args(argv)

    if args.command == "gallery":
        names = args.cells or list(gallery.CELLS)
        if unknown := [name for name in names if name not in gallery.CELLS]:
            parser.error(f"no gallery cell {' '.join(unknown)}")
        gallery.build(names, args.gds, args.spice)
    elif args.command == "check-layout":
        return layoutcheck.main([args.gds, args.netlist] + (["--cell", args.cell] if args.cell else []))
    elif args.command == "expand":
        try:
            netlist.expand_file(args.source, args.target)
        except netlist.NetlistError as error:
            parser.exit(1, f"bluprim expand: {error}\n")
    elif args.command == "symbols":
        try:
            if args.block:
                netlist.write_block_symbols(args.folder, args.block)
            else:
                netlist.write_symbols(args.folder)
        except netlist.NetlistError as error:
            parser.exit(1, f"bluprim symbols: {error}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ==============================================================================
# cli.py                     The bluprim command
# ==============================================================================

import argparse
import sys

from . import gallery


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bluprim", description="SKY130 layout primitives")
    commands = parser.add_subparsers(dest="command", required=True)
    draw = commands.add_parser("gallery", help="draw gallery cells to GDS and SPICE")
    draw.add_argument("cells", nargs="*", help="cells to draw (default: all)")
    draw.add_argument("--gds", default="build/gds", help="folder for CELL.gds")
    draw.add_argument("--spice", default="build/spice", help="folder for CELL.spice")
    args = parser.parse_args(argv)

    if args.command == "gallery":
        names = args.cells or list(gallery.CELLS)
        if unknown := [name for name in names if name not in gallery.CELLS]:
            parser.error(f"no gallery cell {' '.join(unknown)}")
        gallery.build(names, args.gds, args.spice)
    return 0


if __name__ == "__main__":
    sys.exit(main())

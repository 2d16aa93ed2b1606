# ==============================================================================
# picture.py                 A block's layout drawn to a PNG
# ==============================================================================

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from . import tech


class PictureError(Exception):
    """A GDS or cell that cannot be drawn, or a picture that cannot be written."""


# ------------------------------------------------------------------------------
# Layer colouring
# ------------------------------------------------------------------------------

# The drawing layers of a floorplan, bottom first, since the view paints the
# later layers over the earlier ones. Each has a colour and one of KLayout's
# built-in stipples by number (0 solid, 1 hollow, the rest dots and hatches).
DRAWN = [
    # layer        colour    stipple
    (tech.NWELL,   0x8fbc8f, 1),
    (tech.DIFF,    0x2e8b57, 5),
    (tech.TAP,     0x9acd32, 5),
    (tech.POLY,    0xd0312d, 9),
    (tech.LI,      0x8a5fbf, 13),
    (tech.MET1,    0x3060e0, 2),
    (tech.MET2,    0xe07020, 4),
    (tech.MET3,    0x20a0a0, 8),
    (tech.CAPM,    0xd4a017, 12),
    (tech.MET4,    0x8b4513, 3),
    (tech.MET5,    0x606060, 14),
]

# Every other layer in the file (contacts, implants, labels, markers) shows
# as a thin light outline under the drawing layers.
FAINT          = 0xd8d8d8
BACKGROUND     = "#ffffff"
WIDTH          = 1600

# A long thin cell at the full width would ask KLayout for an image of many
# megapixels, so a picture taller than this fails and asks for less width.
HEIGHT_MAX     = 16000


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def read_cell(path, name=None):
    """The named cell (or the one top cell) of a GDS, and its extent in microns."""
    path = Path(path)
    if not path.is_file():
        raise PictureError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PictureError(f"{path}: not a readable GDS ({str(error).splitlines()[0]})") from None
    if name is None:
        tops = [cell.name for cell in layout.top_cells()]
        if len(tops) != 1:
            listed = " ".join(tops) or "none"
            raise PictureError(f"{path}: has {len(tops)} top cells ({listed}), so name one with --cell")
        name = tops[0]
    cell = layout.cell(name)
    if cell is None:
        raise PictureError(f"{path}: has no cell {name}")
    extent = cell.dbbox()
    if extent.empty() or extent.width() == 0 or extent.height() == 0:
        raise PictureError(f"{path}: cell {name} draws nothing")
    return name, extent


def height_for(extent, width):
    """The picture's height in pixels, for the layout's aspect ratio at this width."""
    return max(1, round(width * extent.height() / extent.width()))


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def layer_properties(source, colour, stipple):
    """One entry of the view's layer list, filled and framed in one colour."""
    properties = lay.LayerProperties()
    properties.source         = source
    properties.fill_color     = colour
    properties.frame_color    = colour
    properties.dither_pattern = stipple
    return properties


def draw(gds, png, name=None, width=WIDTH):
    """Draw one cell of a GDS to a PNG of the given width, fitted to the cell's extent."""
    if width < 1:
        raise PictureError(f"width {width} is not a picture width in pixels")
    name, extent = read_cell(gds, name)
    height = height_for(extent, width)
    if height > HEIGHT_MAX:
        raise PictureError(f"{gds}: cell {name} at width {width} is {height} pixels high, "
                           f"past the limit of {HEIGHT_MAX}")

    # View without grid or labels, on one drawing thread
    view = lay.LayoutView()
    view.set_config("drawing-workers", "1")
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.active_cellview().cell_name = name
    view.max_hier()

    # Faint layers, then the drawing layers over them
    layout = view.active_cellview().layout()
    drawn = {layer for layer, _, _ in DRAWN}
    view.clear_layers()
    for info in layout.layer_infos():
        if (info.layer, info.datatype) not in drawn:
            view.insert_layer(view.end_layers(), layer_properties(f"{info.layer}/{info.datatype}@1", FAINT, 1))
    for (number, datatype), colour, stipple in DRAWN:
        view.insert_layer(view.end_layers(), layer_properties(f"{number}/{datatype}@1", colour, stipple))

    # Fit to the cell and save
    # The cell's own extent is the target box. The view's zoom_fit would add a
    # margin and keep the aspect ratio of the view's window, not the cell's.
    png = Path(png)
    try:
        png.unlink(missing_ok=True)
        png.parent.mkdir(parents=True, exist_ok=True)
        view.save_image_with_options(str(png), width, height, 0, 0, 0, extent, False)
    except (OSError, RuntimeError) as error:
        raise PictureError(f"{png}: cannot write the picture ({str(error).splitlines()[0]})") from None
    if not png.is_file():
        raise PictureError(f"{png}: KLayout wrote no picture")
    return width, height


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bluprim.picture", description="draw a layout's cell to a PNG")
    parser.add_argument("gds", help="the layout")
    parser.add_argument("png", help="the picture to write")
    parser.add_argument("--cell", help="the cell to draw (default: the GDS's one top cell)")
    parser.add_argument("--width", type=int, default=WIDTH, help=f"picture width in pixels (default: {WIDTH})")
    args = parser.parse_args(argv)
    try:
        draw(args.gds, args.png, args.cell, args.width)
    except PictureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

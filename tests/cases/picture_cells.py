# ==============================================================================
# picture_cells.py           Layouts drawn at test time for the pictures
# ==============================================================================

import klayout.db as db

from bluprim import tech

TOP   = "picture_top"
CHILD = "picture_child"


def write(layout, folder, name):
    gds = folder / f"{name}.gds"
    layout.write(str(gds))
    return gds


def fresh():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def boxes(folder):
    """A 30 x 12 um top cell of met1 and met2 boxes, over a 4 x 2 um poly child."""
    layout = fresh()
    top = layout.create_cell(TOP)
    child = layout.create_cell(CHILD)
    top.shapes(layout.layer(*tech.MET1)).insert(db.Box(0, 0, 30000, 4000))
    top.shapes(layout.layer(*tech.MET1)).insert(db.Box(0, 8000, 30000, 12000))
    top.shapes(layout.layer(*tech.MET2)).insert(db.Box(5000, 2000, 25000, 10000))
    child.shapes(layout.layer(*tech.POLY)).insert(db.Box(0, 0, 4000, 2000))
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(1000, 5000))))
    return write(layout, folder, "boxes")


def box(folder, width, height, layer=tech.MET1, name="box"):
    """One box of the given size in nm, alone in its cell."""
    layout = fresh()
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*layer)).insert(db.Box(0, 0, width, height))
    return write(layout, folder, name)


def empty(folder):
    """A cell with no shapes at all."""
    layout = fresh()
    layout.create_cell("picture_empty")
    return write(layout, folder, "empty")


def label_only(folder):
    """A cell whose one shape is a label, which has a point for its extent."""
    layout = fresh()
    cell = layout.create_cell("picture_label")
    cell.shapes(layout.layer(*tech.MET1_LABEL)).insert(db.Text("vdd", db.Trans(db.Vector(1000, 1000))))
    return write(layout, folder, "label_only")


def two_tops(folder):
    """Two top cells, each with a box."""
    layout = fresh()
    for name in ("picture_left", "picture_right"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*tech.MET1)).insert(db.Box(0, 0, 2000, 1000))
    return write(layout, folder, "two_tops")

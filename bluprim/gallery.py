# ==============================================================================
# gallery.py                 Gallery cells that sign off each primitive
# ==============================================================================

from pathlib import Path

import klayout.db as db

from . import tech
from .devices.mos import transistor
from .geometry import Canvas
from .primitives import Primitive
from .primitives.diffpair import diffpair
from .primitives.mirror import mirror


def pairs_side_by_side(name):
    """The amplifier's main and auxiliary pfet pairs, each in its own n-well, at the least n-well spacing."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = Canvas(name, layout)
    main = diffpair("main_pair", "pfet_01v8", 2, 0.5, 4, "dABBAd/dBAABd", Canvas("main_pair", layout), prefix="MAIN_")
    aux = diffpair("aux_pair", "pfet_01v8", 1, 2, 2, "dABBAd", Canvas("aux_pair", layout), prefix="AUX_")
    left, right = (part.canvas.region(tech.NWELL).bbox() for part in (main, aux))
    shift = left.right + tech.NWELL_2A_SPACE - right.left
    top.cell.insert(db.CellInstArray(main.canvas.cell.cell_index(), db.Trans()))
    top.cell.insert(db.CellInstArray(aux.canvas.cell.cell_index(), db.Trans(shift, left.bottom - right.bottom)))
    top.cell.flatten(True)
    return Primitive(name, top, main.ports + aux.ports, main.labels | aux.labels, main.devices + aux.devices)


# Name, builder and its arguments
CELLS = {
    "bp_nfet":       lambda name: transistor(name, "nfet_01v8", 2, 0.5, 4),
    "bp_pfet":       lambda name: transistor(name, "pfet_01v8", 2, 0.5, 4),
    "bp_diffpair_p": lambda name: diffpair(name, "pfet_01v8", 2, 0.5, 4, "dABBAd/dBAABd"),
    "bp_mirror_n":   lambda name: mirror(name, "nfet_01v8", 1, 8, 2, "dBABd/dBABd/dBABd/dBABd"),
    "bp_mirror_p":   lambda name: mirror(name, "pfet_01v8", 2, 1, 2, "dABBAd"),
    "bp_pairs_p":    pairs_side_by_side,
}


def build(names, gds_folder, spice_folder):
    """Draw each named cell and write its GDS and its .subckt."""
    for folder in (gds_folder, spice_folder):
        Path(folder).mkdir(parents=True, exist_ok=True)
    for name in names:
        cell = CELLS[name](name)
        cell.canvas.write(Path(gds_folder) / f"{name}.gds")
        (Path(spice_folder) / f"{name}.spice").write_text(cell.subckt())

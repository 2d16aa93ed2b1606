# ==============================================================================
# gallery.py                 Gallery cells that sign off each primitive
# ==============================================================================

from pathlib import Path

import klayout.db as db

from . import names, tech
from .devices.mos import transistor
from .devices.rxhigh import resistor
from .geometry import Canvas
from .cell import Primitive
from .primitives.caparray import caparray, hold_pair
from .primitives.diffpair import diffpair
from .primitives.logic import inv, nand2
from .primitives.mirror import mirror
from .primitives.switch import switch, tgate


def pairs_side_by_side(name):
    """The amplifier's main and auxiliary pfet pairs, each in its own n-well, at the least n-well spacing."""
    names.cell(name)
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


# ------------------------------------------------------------------------------
# Gallery cells
# ------------------------------------------------------------------------------

CELLS = {
    "bp_nfet":       lambda name: transistor(name, "nfet_01v8", 2, 0.5, 4),
    "bp_pfet":       lambda name: transistor(name, "pfet_01v8", 2, 0.5, 4),
    "bp_diffpair_p": lambda name: diffpair(name, "pfet_01v8", 2, 0.5, 4, "dABBAd/dBAABd"),
    "bp_mirror_n":   lambda name: mirror(name, "nfet_01v8", 1, 8, 2, "dBABd/dBABd/dBABd/dBABd"),
    "bp_mirror_p":   lambda name: mirror(name, "pfet_01v8", 2, 1, 2, "dABBAd"),
    "bp_pairs_p":    pairs_side_by_side,
    "bp_switch":     lambda name: switch(name, 1, 0.15),
    "bp_tgate":      lambda name: tgate(name, 1, 0.15, 6),
    "bp_inv":        lambda name: inv(name, 1, 0.15),
    "bp_nand2":      lambda name: nand2(name, 1, 0.15),
    "bp_rxhigh":     lambda name: resistor(name, 0.35, 5, 4),
    "bp_mimarray":   hold_pair,
}

# ------------------------------------------------------------------------------
# Size gallery: least, typical and large sizes of every primitive
# ------------------------------------------------------------------------------

SIZES = {
    "nfet":       (lambda name, *size: transistor(name, "nfet_01v8", *size),
                   {"min": (0.42, 0.15, 1), "typ": (2, 0.5, 2), "large": (10, 4, 4)}),
    "pfet":       (lambda name, *size: transistor(name, "pfet_01v8", *size),
                   {"min": (0.42, 0.15, 1), "typ": (2, 0.5, 2), "large": (10, 4, 4)}),
    "diffpair_n": (lambda name, *size: diffpair(name, "nfet_01v8", *size),
                   {"min": (0.42, 0.15, 1, "dABBAd"), "typ": (2, 0.5, 2, "dABBAd"), "large": (5, 1, 4, "dABBAd/dBAABd")}),
    "diffpair_p": (lambda name, *size: diffpair(name, "pfet_01v8", *size),
                   {"min": (0.42, 0.15, 1, "dABBAd"), "typ": (2, 0.5, 2, "dABBAd"), "large": (5, 1, 4, "dABBAd/dBAABd")}),
    "mirror_n":   (lambda name, *size: mirror(name, "nfet_01v8", *size),
                   {"min": (0.42, 0.15, 1, "dABBAd"), "typ": (2, 1, 2, "dBABd/dBABd"), "large": (4, 2, 4, "dBBABBd/dBBABBd")}),
    "mirror_p":   (lambda name, *size: mirror(name, "pfet_01v8", *size),
                   {"min": (0.42, 0.15, 1, "dABBAd"), "typ": (2, 1, 2, "dBABd/dBABd"), "large": (4, 2, 4, "dBBABBd/dBBABBd")}),
    "switch":     (switch, {"min": (0.84, 0.15), "typ": (2, 0.15), "large": (8, 0.3)}),
    "tgate":      (tgate, {"min": (0.42, 0.15, 1), "typ": (1, 0.15, 2), "large": (1, 0.15, 8)}),
    "inv":        (inv, {"min": (0.42, 0.15), "typ": (1, 0.15), "large": (4, 0.5)}),
    "nand2":      (nand2, {"min": (0.42, 0.15), "typ": (1, 0.15), "large": (4, 0.5)}),
    "rxhigh":     (resistor, {"min": (0.35, 0.5, 1), "typ": (1.41, 5, 2), "large": (0.69, 50, 5)}),
    "mim":        (caparray, {"min": (1, "dddd/dABd/dBAd/dddd"), "typ": (2, "dddd/dABd/dBAd/dddd"),
                              "large": (5, "dddddddddd/" + "dABBAABBAd/dBAABBAABd/" * 4 + "dddddddddd")}),
}

for primitive, (builder, sizes) in SIZES.items():
    for label, size in sizes.items():
        CELLS[f"bp_{primitive}_{label}"] = lambda name, builder=builder, size=size: builder(name, *size)


def build(names, gds_folder, spice_folder):
    """Draw each named cell and write its GDS and its .subckt."""
    for folder in (gds_folder, spice_folder):
        Path(folder).mkdir(parents=True, exist_ok=True)
    for name in names:
        cell = CELLS[name](name)
        cell.canvas.write(Path(gds_folder) / f"{name}.gds")
        (Path(spice_folder) / f"{name}.spice").write_text(cell.subckt())

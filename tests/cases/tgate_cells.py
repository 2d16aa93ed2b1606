# ==============================================================================
# tgate_cells.py             Transmission gates drawn at test time, with faults
# ==============================================================================

import klayout.db as db

from bluprim import tech
from bluprim.devices import mos
from bluprim.geometry import Canvas
from bluprim.netlist import subckt
from bluprim.pattern import parse
from bluprim.primitives.switch import tgate

GATE  = (1, 0.15, 2)                             # W, L and fingers of the test gate
PORTS = ["A", "B", "PHI", "PHIB", "VDD", "VSS"]

# Dummies of each kind on B, on the other phase, as a sampling switch from A to B lists them
DUMMIES = {"nfet_01v8": (mos.Terminals("B", "PHIB", "B"), "VSS"),
           "pfet_01v8": (mos.Terminals("B", "PHI", "B"), "VDD")}


def write(name, canvas, devices, folder):
    gds, spice = folder / f"{name}.gds", folder / f"{name}.spice"
    canvas.write(gds)
    spice.write_text(subckt(name, PORTS, devices))
    return gds, spice


def half_dummy(kind, side):
    """The schematic's dummy of one kind on side, half the gate's whole width, on the other phase."""
    w, l, fingers = GATE
    terminals, body = DUMMIES[kind]
    return mos.Device(f"{kind[0].upper()}H_{side}", tech.MODEL[kind], side, terminals.gate, side, body,
                      round(w * fingers * 1000) // 2, round(l * 1000), dummy=True)


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------

def stray_dummy(name, kind, folder):
    """The test gate with one dummy of kind drawn beside it in its own ring, on B with a phase as gate.

    The schematic is the gate's own, which lists no dummy.
    """
    w, l, fingers = GATE
    layout = db.Layout()
    top = Canvas(name, layout)
    gate = tgate(f"{name}_gate", w, l, fingers, Canvas(f"{name}_gate", layout))
    terminals, body = DUMMIES[kind]
    piece = Canvas(f"{name}_dummy", layout)
    mos.draw_array(piece, mos.size(kind, w / 2, l), parse("A", dummies=False), {"A": terminals}, body, prefix="D_")
    left, right = gate.canvas.extent(), piece.extent()
    top.cell.insert(db.CellInstArray(gate.canvas.cell.cell_index(), db.Trans()))
    top.cell.insert(db.CellInstArray(piece.cell.cell_index(),
                                     db.Trans(left.right + 2 * tech.NWELL_2A_SPACE - right.left, 0)))
    top.cell.flatten(True)
    return write(name, top, gate.devices, folder)


def listed_dummies(name, folder, sides=("B",)):
    """The test gate as drawn, with a schematic that lists a sampling switch's half-size dummies on each side."""
    w, l, fingers = GATE
    gate = tgate(name, w, l, fingers)
    devices = gate.devices + [half_dummy(kind, side) for side in sides for kind in DUMMIES]
    return write(name, gate.canvas, devices, folder)

# ==============================================================================
# layout_cells.py            Layouts drawn at test time for the layout check
# ==============================================================================

import dataclasses

import klayout.db as db

from bluprim import guardring, tech
from bluprim.devices import mos
from bluprim.gallery import CELLS
from bluprim.geometry import Canvas
from bluprim.netlist import subckt
from bluprim.pattern import parse
from bluprim.primitives.caparray import caparray
from bluprim.primitives.diffpair import diffpair

PAIR = ("pfet_01v8", 1, 0.5, 2, "dABBAd")       # kind, W, L, fingers, pattern of the small test pair


def write(name, canvas, devices, folder, ports=None):
    """The cell's GDS and .subckt in folder; ports default to every net of the devices."""
    ports = ports or list(dict.fromkeys(net for d in devices for net in (d.drain, d.gate, d.source, d.body)))
    gds, spice = folder / f"{name}.gds", folder / f"{name}.spice"
    canvas.write(gds)
    spice.write_text(subckt(name, ports, devices))
    return gds, spice


def gallery(name, folder):
    """A gallery cell's GDS and .subckt, both from its builder."""
    cell = CELLS[name](name)
    gds, spice = folder / f"{name}.gds", folder / f"{name}.spice"
    cell.canvas.write(gds)
    spice.write_text(cell.subckt())
    return gds, spice


# ------------------------------------------------------------------------------
# Matched pairs with moved gate fingers
# ------------------------------------------------------------------------------

def shift_fingers(canvas, pattern, fingers, letter, dx):
    """Move the poly fingers of one letter of a drawn array by dx nm, leaving the gate bars in place.

    The fingers are found in the geometry: poly boxes over diffusion, taken row by row from the bottom (a row
    being one y extent of gate) and left to right, in the order of the pattern's units repeated fingers times.
    """
    diffusion = canvas.region(tech.DIFF)
    poly = canvas.cell.shapes(canvas.index(tech.POLY))
    rows = {}
    for shape in poly.each():
        gate = (diffusion & db.Region(shape.box)).bbox()
        if not gate.empty():
            rows.setdefault((gate.bottom, gate.top), []).append(shape)
    units = parse(pattern).rows
    for (_, found), row in zip(sorted(rows.items()), units):
        letters = [unit for unit in row for _ in range(fingers)]
        for shape, unit in zip(sorted(found, key=lambda s: s.box.left), letters):
            if unit == letter:
                shape.transform(db.Trans(dx, 0))


def shifted_pair(name, dx, folder):
    """The small test pair with its A fingers moved by dx nm."""
    kind, w, l, fingers, pattern = PAIR
    cell = diffpair(name, kind, w, l, fingers, pattern)
    shift_fingers(cell.canvas, pattern, fingers, "A", dx)
    return write(name, cell.canvas, cell.devices, folder, cell.ports)


def shifted_pairs(name, main_dx, aux_dx, folder):
    """Two pairs of unequal sizes in their own rings side by side, each with its A fingers moved."""
    layout = db.Layout()
    top = Canvas(name, layout)
    parts = []
    for prefix, w, l, dx in (("MAIN", 2, 0.5, main_dx), ("AUX", 1, 2, aux_dx)):
        part_name = f"{prefix.lower()}_pair"
        part = diffpair(part_name, "pfet_01v8", w, l, 2, "dABBAd", Canvas(part_name, layout), prefix=f"{prefix}_")
        shift_fingers(part.canvas, "dABBAd", 2, "A", dx)
        parts.append(part)

    # Side by side at the least n-well spacing
    left, right = (part.canvas.region(tech.NWELL).bbox() for part in parts)
    top.cell.insert(db.CellInstArray(parts[0].canvas.cell.cell_index(), db.Trans()))
    top.cell.insert(db.CellInstArray(parts[1].canvas.cell.cell_index(), db.Trans(left.right + tech.NWELL_2A_SPACE - right.left, 0)))
    top.cell.flatten(True)
    return write(name, top, parts[0].devices + parts[1].devices, folder, parts[0].ports + parts[1].ports)


# ------------------------------------------------------------------------------
# Rows, rings and ties
# ------------------------------------------------------------------------------

def pair_nets(prefix=""):
    return {"A": mos.Terminals(f"{prefix}DP", f"{prefix}INP", f"{prefix}S"),
            "B": mos.Terminals(f"{prefix}DN", f"{prefix}INN", f"{prefix}S")}


def without_end_dummies(name, folder):
    """A pair whose rows have a dummy at the left end only."""
    kind, w, l, fingers, _ = PAIR
    canvas = Canvas(name)
    array = mos.draw_array(canvas, mos.size(kind, w, l, fingers), parse("dABBA/dBAAB", dummies=False), pair_nets(), "S")
    return write(name, canvas, array.devices, folder)


def without_any_dummies(name, folder):
    """A pair drawn, and listed in its schematic, with no dummy at all."""
    kind, w, l, fingers, _ = PAIR
    canvas = Canvas(name)
    array = mos.draw_array(canvas, mos.size(kind, w, l, fingers), parse("ABBA/BAAB", dummies=False), pair_nets(), "S")
    return write(name, canvas, array.devices, folder)


def tied_pair(name, ring_net, folder, body="S"):
    """The small test pair with its ring drawn on ring_net, while the schematic gives every device the body."""
    kind, w, l, fingers, pattern = PAIR
    canvas = Canvas(name)
    array = mos.draw_array(canvas, mos.size(kind, w, l, fingers), parse(pattern), pair_nets(), ring_net)
    devices = [dataclasses.replace(device, body=body) for device in array.devices]
    return write(name, canvas, devices, folder, ["DP", "INP", "DN", "INN", "S"])


def open_ring(name, side, folder):
    """A gallery nfet whose ring has one side left out on every layer of the ring.

    side is left, right, bottom or top, or middle for a 1 um gap cut in the middle of the top side.
    """
    cell = CELLS["bp_nfet"](name)
    canvas = cell.canvas
    tap = canvas.region(tech.TAP).bbox()
    width = guardring.TAP_WIDTH
    centre = tap.center().x
    reach = {"left":   (tap.left, tap.bottom, tap.left + width, tap.top),
             "right":  (tap.right - width, tap.bottom, tap.right, tap.top),
             "bottom": (tap.left, tap.bottom, tap.right, tap.bottom + width),
             "top":    (tap.left, tap.top - width, tap.right, tap.top),
             "middle": (centre - 500, tap.top - width, centre + 500, tap.top)}[side]
    cut = db.Region(db.Box(*reach).enlarged(tech.PSDM_5A_DIFF, tech.PSDM_5A_DIFF))
    for layer in (tech.TAP, tech.PSDM, tech.LICON, tech.LI, tech.MCON, tech.MET1):
        kept = canvas.region(layer) - cut
        canvas.cell.shapes(canvas.index(layer)).clear()
        canvas.cell.shapes(canvas.index(layer)).insert(kept)
    return write(name, canvas, cell.devices, folder, cell.ports)


# ------------------------------------------------------------------------------
# Complementary switch from single devices
# ------------------------------------------------------------------------------

def switch_pieces(name, folder, dummies=True, schematic_dummies=True, dummy_w=0.5):
    """A switch from IN to HOLD of W 1 um, each device drawn alone in its own ring, side by side.

    The dummies, dummy_w wide, are drawn as devices of their own letter, whose drain and source are both HOLD;
    dummies=False leaves them out of the layout and schematic_dummies=False out of the schematic.
    """
    layout = db.Layout()
    top = Canvas(name, layout)
    pieces = [("N", "nfet_01v8", 1, mos.Terminals("HOLD", "PHI", "IN"), "VSS"),
              ("P", "pfet_01v8", 1, mos.Terminals("HOLD", "PHIB", "IN"), "VDD"),
              ("DN", "nfet_01v8", dummy_w, mos.Terminals("HOLD", "PHIB", "HOLD"), "VSS"),
              ("DP", "pfet_01v8", dummy_w, mos.Terminals("HOLD", "PHI", "HOLD"), "VDD")]
    devices, x = [], 0
    for prefix, kind, w, terminals, body in pieces:
        canvas = Canvas(f"{name}_{prefix.lower()}", layout)
        array = mos.draw_array(canvas, mos.size(kind, w, 0.15), parse("A", dummies=False), {"A": terminals}, body,
                               prefix=f"{prefix}_")
        dummy = prefix.startswith("D")
        if dummies or not dummy:
            box = canvas.extent()
            top.cell.insert(db.CellInstArray(canvas.cell.cell_index(), db.Trans(x - box.left, 0)))
            x += box.width() + 2 * tech.NWELL_2A_SPACE
        else:
            layout.delete_cell(canvas.cell.cell_index())
        if schematic_dummies or not dummy:
            devices += array.devices
    top.cell.flatten(True)
    return write(name, top, devices, folder, ["IN", "HOLD", "PHI", "PHIB", "VDD", "VSS"])


# ------------------------------------------------------------------------------
# Extraction faults
# ------------------------------------------------------------------------------

def half_gate(name, folder):
    """A gallery nfet with a poly strip over the diffusion's right edge, clear of its contacts: a gate with one side."""
    cell = CELLS["bp_nfet"](name)
    canvas = cell.canvas
    diffusion = canvas.region(tech.DIFF).bbox()
    canvas.rect(tech.POLY, diffusion.right - 40, diffusion.bottom - tech.POLY_8_ENDCAP, diffusion.right + tech.POLY_8_ENDCAP,
                diffusion.top + tech.POLY_8_ENDCAP)
    return write(name, canvas, cell.devices, folder, cell.ports)


# ------------------------------------------------------------------------------
# MiM arrays with moved units
# ------------------------------------------------------------------------------

MIM = (2, "dddd/dABd/dBAd/dddd")                 # unit side and pattern of the small test array


def move_unit(canvas, dx):
    """Move the capm of the lowest, leftmost matched unit by dx nm: the A unit of row 2 of the test pattern."""
    shapes = canvas.cell.shapes(canvas.index(tech.CAPM))
    boxes = sorted(shapes.each(), key=lambda shape: (shape.box.bottom, shape.box.left))
    columns = len(MIM[1].split("/")[0])
    boxes[columns + 1].transform(db.Trans(dx, 0))


def shifted_mim(name, dx, folder):
    """The small test array with one of its two A units moved by dx nm, which moves A's centroid by dx / 2."""
    cell = caparray(name, *MIM)
    move_unit(cell.canvas, dx)
    return write_cell(name, cell, folder)


def shifted_mims(name, first_dx, second_dx, folder):
    """Two test arrays side by side in one cell, each in its own ring, each with one A unit moved."""
    layout = db.Layout()
    top = Canvas(name, layout)
    devices, x = [], 0
    for number, dx in enumerate((first_dx, second_dx), 1):
        part = caparray(f"{name}_{number}", *MIM, canvas=Canvas(f"{name}_{number}", layout))
        move_unit(part.canvas, dx)
        box = part.canvas.extent()
        top.cell.insert(db.CellInstArray(part.canvas.cell.cell_index(), db.Trans(x - box.left, 0)))
        x += box.width() + 2000
        devices += [dataclasses.replace(device, name=f"C{number}_{device.name}") for device in part.devices]
    top.cell.flatten(True)
    spice = folder / f"{name}.spice"
    gds = folder / f"{name}.gds"
    top.write(gds)
    spice.write_text(subckt(name, ["A", "B", "BOT", "VSS"], devices, bare=["VSS"]))
    return gds, spice


def mim_without_dummies(name, dx, folder):
    """The small test array drawn and listed without its dummy units, with one A unit moved by dx nm."""
    cell = caparray(name, *MIM)
    move_unit(cell.canvas, dx)
    shapes = cell.canvas.cell.shapes(cell.canvas.index(tech.CAPM))
    order = sorted(shapes.each(), key=lambda shape: (shape.box.bottom, shape.box.left))
    letters = [letter for row in MIM[1].split("/") for letter in row]
    assert len(order) == len(letters)
    for shape, letter in zip(order, letters):
        if letter == "d":
            shapes.erase(shape)
    devices = [device for device in cell.devices if not device.name.startswith("dummy")]
    gds, spice = folder / f"{name}.gds", folder / f"{name}.spice"
    cell.canvas.write(gds)
    spice.write_text(subckt(name, cell.ports, devices, bare=["VSS"]))
    return gds, spice


def mim_without_unit(name, folder):
    """The small test array with one dummy unit's capm left out of the layout."""
    cell = caparray(name, *MIM)
    shapes = cell.canvas.cell.shapes(cell.canvas.index(tech.CAPM))
    shapes.erase(min(shapes.each(), key=lambda shape: (shape.box.bottom, shape.box.left)))
    return write_cell(name, cell, folder)


def write_cell(name, cell, folder):
    """A built cell's GDS and its own .subckt."""
    gds, spice = folder / f"{name}.gds", folder / f"{name}.spice"
    cell.canvas.write(gds)
    spice.write_text(cell.subckt())
    return gds, spice


# ------------------------------------------------------------------------------
# Resistor rings
# ------------------------------------------------------------------------------

def resistor_tie(name, fault, folder):
    """The gallery resistor with one fault: its ring labelled SUB, its schematic body VDD, or its ring left out."""
    cell = CELLS["bp_rxhigh"](name)
    canvas = cell.canvas
    if fault == "ring label":
        texts = canvas.cell.shapes(canvas.index(tech.MET1_LABEL))
        ring = next(shape for shape in texts.each() if shape.text_string == "VSS")
        ring.text_string = "SUB"
    elif fault == "no ring":
        band = canvas.region(tech.TAP).sized(10)
        for layer in (tech.TAP, tech.LICON, tech.LI, tech.MCON, tech.MET1):
            kept = canvas.region(layer) - band
            canvas.cell.shapes(canvas.index(layer)).clear()
            canvas.cell.shapes(canvas.index(layer)).insert(kept)
    devices = cell.devices
    if fault == "schematic body":
        devices = [dataclasses.replace(device, nets=(*device.nets[:2], "VDD")) for device in devices]
    gds, spice = folder / f"{name}.gds", folder / f"{name}.spice"
    canvas.write(gds)
    ports = ["A", "B", "VDD"] if fault == "schematic body" else cell.ports
    spice.write_text(subckt(name, ports, devices))
    return gds, spice

# ==============================================================================
# cmos.py                    Complementary cells: nfet and pfet halves joined
# ==============================================================================

import dataclasses

import klayout.db as db

from .. import tech
from ..devices import mos
from ..geometry import Canvas


@dataclasses.dataclass
class Halves:
    """Two drawn halves in one cell, the pfet one moved right by shift, and the tracks left to join."""

    canvas: object
    lower: object        # the nfet half's mos.Array
    upper: object        # the pfet half's mos.Array
    shift: int
    start: int           # where a joining track piece starts and ends
    end: int
    unjoined: dict       # net: {"lower": y, "upper": y} of tracks that differ between the halves


def bar(canvas, left, right, y):
    """A met2 track piece from left to right at height y."""
    half = mos.TRACK // 2
    canvas.rect(tech.MET2, left, y - half, right, y + half)


def join(name, draw_lower, draw_upper, gap, canvas=None):
    """Draw the nfet half and the pfet half side by side, gap beyond the p+ ring, and join tracks of one net at one height.

    Each draw function takes a Canvas and returns its mos.Array. Both halves must put their tracks at the
    same heights; tracks whose nets differ there are left for the caller to join.
    """
    top = canvas or Canvas(name)
    layout = top.layout
    lower_canvas, upper_canvas = Canvas(f"{name}_nfet", layout), Canvas(f"{name}_pfet", layout)
    lower, upper = draw_lower(lower_canvas), draw_upper(upper_canvas)
    well = upper_canvas.region(tech.NWELL).bbox()
    shift = lower.ring.outer[2] + gap + tech.DIFFTAP_11_PTAP_NWELL - well.left
    top.cell.insert(db.CellInstArray(lower_canvas.cell.cell_index(), db.Trans()))
    top.cell.insert(db.CellInstArray(upper_canvas.cell.cell_index(), db.Trans(shift, 0)))

    heights = [y for y, _ in lower.tracks]
    if heights != [y for y, _ in upper.tracks]:
        raise AssertionError(f"the halves of {name} have their tracks at different heights")
    start, end = lower.right - mos.VIA_REACH, upper.left + shift + mos.VIA_REACH
    unjoined = {}
    for (y, net), (_, other) in zip(lower.tracks, upper.tracks):
        if (net, other) == (lower.ring.net, upper.ring.net):
            continue  # each rail is tied through its own ring
        if net == other:
            bar(top, start, end, y)
        else:
            unjoined.setdefault(net, {})["lower"] = y
            unjoined.setdefault(other, {})["upper"] = y
    return Halves(top, lower, upper, shift, start, end, unjoined)


def flatten(halves):
    halves.canvas.cell.flatten(True)
    return halves.canvas

# ==============================================================================
# switch.py                  Sampling switch with hold dummies, and transmission gate
# ==============================================================================

from .. import names, tech
from ..devices import mos
from ..geometry import SizeError, via1
from ..cell import Primitive
from ..pattern import parse
from . import logic
from .cmos import bar, flatten, join

SWITCH = "S"
HALF = "H"
TRANSMISSION = "T"                                        # a transmission gate's fingers
COLUMN_PITCH = 2 * mos.VIA_REACH + tech.MET2_2_SPACE      # crossover jogs, whose vias may sit side by side
WELL_GAP     = 3 * COLUMN_PITCH + tech.MET1_2_SPACE       # p+ ring to the pfet half's n-well
PLAIN_GAP    = logic.WELL_GAP                             # the same without crossovers, as in the logic gates


# ------------------------------------------------------------------------------
# Halves and their joining
# ------------------------------------------------------------------------------

def drawn(kind, rows, nets, rail):
    """The draw function of one half: its rows in one ring on rail."""
    return lambda canvas: mos.draw_rows(canvas, rows, nets, rail, prefix=kind[0].upper())


def half(kind, w, l, gate, dummy_gate, rail):
    """One device of the switch from IN to HOLD, and its half-width dummy on HOLD, in one ring."""
    size = mos.size(kind, w, l)
    nets = {SWITCH: mos.Terminals("HOLD", gate, "IN"), HALF: mos.Terminals("HOLD", dummy_gate, "HOLD")}
    row = mos.Row([SWITCH, HALF], ["IN", "HOLD", "HOLD"], [gate, dummy_gate], {gate: 0, dummy_gate: 1}, size,
                  [size.w, size.w // 2])
    return drawn(kind, [row], nets, rail)


def phase_tracks(halves, what):
    """The phase tracks left unjoined, which must be the only ones."""
    if sorted(halves.unjoined) != ["PHI", "PHIB"]:
        raise AssertionError(f"the {what}'s halves should differ only in their phase tracks")
    return halves.unjoined


def complementary(name, halves, ports):
    """The joined halves as one flat cell, with the ports and devices of both."""
    lower, upper = halves.lower, halves.upper
    return Primitive(name, flatten(halves), ports, lower.ports | upper.ports, lower.devices + upper.devices)


# ------------------------------------------------------------------------------
# Sampling switch
# ------------------------------------------------------------------------------


def column(canvas, x, bottom, top):
    """A met1 jog from one track height to another, with a via at each end."""
    low, high = min(bottom, top), max(bottom, top)
    canvas.rect(tech.MET1, x - mos.STRAP // 2, low - mos.VIA_REACH, x + mos.STRAP // 2, high + mos.VIA_REACH)
    via1(canvas, x, bottom)
    via1(canvas, x, top)


def switch(name, w, l, canvas=None):
    """An nfet and a pfet in parallel from IN to HOLD, on PHI and PHIB, with dummies of half their width on HOLD.

    Each dummy has its source and drain on HOLD and takes the other phase, so that it soaks up the channel
    charge its switch lets go as it opens (thesis section 3.7).
    """
    names.cell(name)
    width = mos.size("nfet_01v8", w, l).w
    if width % (2 * tech.GRID):
        raise SizeError(f"W = {w:g} um: its half-size dummies would be {width / 2000:g} um, off the {tech.GRID} nm grid")
    if width // 2 < tech.DEVICE_W_MIN:
        raise SizeError(f"W = {w:g} um is below the switch's minimum of {2 * tech.DEVICE_W_MIN / 1000:g} um, "
                        f"twice the kit's least width, for its half-size dummies")
    halves = join(name, half("nfet_01v8", w, l, "PHI", "PHIB", "VSS"), half("pfet_01v8", w, l, "PHIB", "PHI", "VDD"),
                  WELL_GAP, canvas)

    # Phase tracks crossed over in the gap
    # Each half has its own switch gate on the track nearest its row, so that HOLD couples equally to both
    # phases; the phases therefore swap tracks between the halves.
    gates, top = phase_tracks(halves, "switch"), halves.canvas
    near, far = gates["PHI"]["lower"], gates["PHIB"]["lower"]
    gap = halves.lower.ring.outer[2] + tech.MET1_2_SPACE + mos.STRAP // 2
    first, second, third = (gap + COLUMN_PITCH * n for n in range(3))
    above = max(y for y, _ in halves.lower.tracks) + mos.TRACK_PITCH
    start, end = halves.start, halves.end
    bar(top, start, first, near)
    column(top, first, near, above)
    bar(top, first, third, above)
    column(top, third, above, far)
    bar(top, third, end, far)
    bar(top, start, second, far)
    column(top, second, far, near)
    bar(top, second, end, near)

    return complementary(name, halves, ["IN", "HOLD", "PHI", "PHIB", "VDD", "VSS"])


# ------------------------------------------------------------------------------
# Transmission gate
# ------------------------------------------------------------------------------

def gate_half(kind, w, l, fingers, gate, rail):
    """One device of the transmission gate from A to B, of fingers gate fingers on shared diffusion, in one ring."""
    size = mos.size(kind, w, l, fingers)
    nets = {TRANSMISSION: mos.Terminals("B", gate, "A")}
    return drawn(kind, mos.plan_rows(size, parse(TRANSMISSION, dummies=False), nets, rail), nets, rail)


def tgate(name, w, l, fingers, canvas=None):
    """An nfet on PHI and a pfet on PHIB in parallel from A to B, each of fingers gate fingers, without dummies.

    Each phase reaches its own half only, so the phase tracks stay where each half drew them.
    """
    names.cell(name)
    halves = join(name, gate_half("nfet_01v8", w, l, fingers, "PHI", "VSS"),
                  gate_half("pfet_01v8", w, l, fingers, "PHIB", "VDD"), PLAIN_GAP, canvas)
    phase_tracks(halves, "transmission gate")
    return complementary(name, halves, ["A", "B", "PHI", "PHIB", "VDD", "VSS"])

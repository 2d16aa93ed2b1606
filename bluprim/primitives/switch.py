# ==============================================================================
# switch.py                  Complementary switch with half-size hold dummies
# ==============================================================================

from .. import tech
from ..devices import mos
from ..geometry import SizeError, via1
from ..cell import Primitive
from .cmos import bar, flatten, join

SWITCH = "S"
HALF = "H"
COLUMN_PITCH = 2 * mos.VIA_REACH + tech.MET2_2_SPACE      # crossover jogs, whose vias may sit side by side
WELL_GAP     = 3 * COLUMN_PITCH + tech.MET1_2_SPACE       # p+ ring to the pfet half's n-well


def half(kind, w, l, gate, dummy_gate, rail):
    """One device of the switch from IN to HOLD, and its half-width dummy on HOLD, in one ring."""
    size = mos.size(kind, w, l)
    nets = {SWITCH: mos.Terminals("HOLD", gate, "IN"), HALF: mos.Terminals("HOLD", dummy_gate, "HOLD")}
    row = mos.Row([SWITCH, HALF], ["IN", "HOLD", "HOLD"], [gate, dummy_gate], {gate: 0, dummy_gate: 1}, size,
                  [size.w, size.w // 2])
    return lambda canvas: mos.draw_rows(canvas, [row], nets, rail, prefix=kind[0].upper())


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
    gates, top = halves.unjoined, halves.canvas
    if sorted(gates) != ["PHI", "PHIB"]:
        raise AssertionError("the switch's halves should differ only in their phase tracks")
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

    lower, upper = halves.lower, halves.upper
    ports = ["IN", "HOLD", "PHI", "PHIB", "VDD", "VSS"]
    return Primitive(name, flatten(halves), ports, lower.ports | upper.ports, lower.devices + upper.devices)

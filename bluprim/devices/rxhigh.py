# ==============================================================================
# rxhigh.py                  Serpentine res_xhigh_po resistors in a p+ ring
# ==============================================================================

import dataclasses

from .. import guardring, names, tech
from ..cell import Primitive
from ..geometry import Canvas, SizeError, centred, snap, to_nm
from ..netlist import Element, microns

# ------------------------------------------------------------------------------
# Pitches derived from the rules
# ------------------------------------------------------------------------------

HEAD          = tech.LICON_1C_RES_HEAD                                       # poly contact head at each end
STRIP_GAP     = tech.POLY_2_SPACE                                            # between neighbouring strips
PSDM_CLEAR    = tech.PSDM_RES_POLY + tech.PSDM_1_SPACE + tech.PSDM_5A_DIFF   # strip to tap, implants apart
RING_GAP      = max(tech.POLY_9_RES_DIFF, PSDM_CLEAR)                        # strip to the ring's tap


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Size:
    """One serpentine: segments strips, each w wide with a body of length body between its heads (nm)."""

    w: int
    body: int
    segments: int

    @property
    def model(self):
        return tech.RES_XHIGH_MODELS[self.w]

    @property
    def l(self):
        """The length that Magic reports: the body and the POLYRES reach into both heads."""
        return self.body + 2 * tech.POLYRES_RES_HEAD


def size(width, body, segments):
    """Check a requested serpentine against the kit, and return it in nm."""
    w = to_nm(width, "width")
    if w not in tech.RES_XHIGH_WIDTHS:
        allowed = ", ".join(f"{value / 1000:g}" for value in tech.RES_XHIGH_WIDTHS)
        raise SizeError(f"width = {width:g} um is not one of the kit's res_xhigh_po widths {allowed} um")
    if isinstance(segments, bool) or not isinstance(segments, int) or segments < 1:
        raise SizeError(f"segments = {segments!r} must be a whole number of 1 or more")
    return Size(w, to_nm(body, "body", tech.RES_XHIGH_BODY_MIN), segments)


# ------------------------------------------------------------------------------
# One strip, drawn upwards from its bottom head at y = 0
# ------------------------------------------------------------------------------

def draw_strip(canvas, x, size):
    """The poly, its resistor marker, its contact slots and the li over both heads."""
    w, top = size.w, size.body + 2 * HEAD
    canvas.rect(tech.POLY, x, 0, x + w, top)
    reach = tech.POLYRES_RES_HEAD
    canvas.rect(tech.POLYRES, x, HEAD - reach, x + w, HEAD + size.body + reach)

    # Slots across the width, at Magic's own spacing
    # Magic writes its slots crosswise in heads wider than 2 um; upright slots pass both decks there too.
    border = tech.LICON_8A_POLY_ONE
    slots = centred(w, tech.LICON_1B_RES_SLOT, tech.RES_SLOT_SPACE, border)
    for bottom in (0, top - HEAD):
        for offset in slots:
            canvas.rect(tech.LICON, x + offset, bottom + border, x + offset + tech.LICON_1B_RES_SLOT,
                        bottom + border + tech.LICON_1C_RES_SLOT)
        canvas.rect(tech.LI, x, bottom, x + w, bottom + HEAD)


def draw_implants(canvas, left, right, top):
    """URPM, NPC and PSDM, each as one region over all the strips, since regions of their own could not keep urpm.2 apart."""
    grow = tech.URPM_3_RES
    span = right - left + 2 * grow
    extra = snap(max(0, tech.URPM_1A_WIDTH - span) / 2, "up")
    canvas.rect(tech.URPM, left - grow - extra, -grow, right + grow + extra, top + grow)
    for layer, grow in ((tech.NPC, tech.NPC_RES_POLY), (tech.PSDM, tech.PSDM_RES_POLY)):
        canvas.rect(layer, left - grow, -grow, right + grow, top + grow)


def draw_port(canvas, x, bottom, size, net):
    """Mcons and a met1 pad over one free head, labelled with its net."""
    box = (x, bottom, x + size.w, bottom + HEAD)
    inset = tech.MET1_5_MCON_ONE
    canvas.cuts(tech.MCON, box[0] + inset, box[1] + inset, box[2] - inset, box[3] - inset, tech.MCON_1_SIZE, tech.MCON_2_SPACE)
    canvas.rect(tech.MET1, *box)
    centre = (snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2))
    canvas.text(tech.MET1_LABEL, net, *centre)
    return (tech.MET1_LABEL, *centre)


# ------------------------------------------------------------------------------
# Serpentine
# ------------------------------------------------------------------------------

def resistor(name, width, body, segments, canvas=None):
    """Strips of res_xhigh_po in series from A to B, linked on li alternately at the top and the bottom, in a p+ ring on VSS."""
    names.cell(name)
    size_ = size(width, body, segments)
    canvas = canvas or Canvas(name)
    pitch = size_.w + STRIP_GAP
    top = size_.body + 2 * HEAD
    for n in range(segments):
        draw_strip(canvas, n * pitch, size_)
    right = (segments - 1) * pitch + size_.w
    draw_implants(canvas, 0, right, top)

    # Links on li, the first at the top
    for n in range(segments - 1):
        bottom = top - HEAD if n % 2 == 0 else 0
        canvas.rect(tech.LI, n * pitch, bottom, (n + 1) * pitch + size_.w, bottom + HEAD)

    # Nets and devices
    joints = [f"N{n}" for n in range(1, segments)]
    nets = ["A", *joints, "B"]
    devices = [Element(f"R{n + 1}", size_.model, (nets[n], nets[n + 1], "VSS"), {"l": microns(size_.l)}) for n in range(segments)]

    # Ports on the free heads
    last = (segments - 1) * pitch
    ports = {"A": draw_port(canvas, 0, 0, size_, "A"),
             "B": draw_port(canvas, last, 0 if segments % 2 == 0 else top - HEAD, size_, "B")}

    # Guard ring
    span = canvas.extent()
    inner = (min(span.left, -RING_GAP), min(span.bottom, -RING_GAP), max(span.right, right + RING_GAP), max(span.top, top + RING_GAP))
    ring = guardring.draw(canvas, inner, "p", "VSS")
    ports["VSS"] = (tech.MET1_LABEL, ring.left_x, snap((ring.outer[1] + ring.outer[3]) / 2))
    canvas.text(tech.MET1_LABEL, "VSS", *ports["VSS"][1:])
    return Primitive(name, canvas, ["A", "B", "VSS"], ports, devices)

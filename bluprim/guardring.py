# ==============================================================================
# guardring.py               Closed p+ and n+ guard rings with metal ties
# ==============================================================================

import dataclasses

from . import names, tech
from .geometry import spread

# The tap holds its contacts as diffusion does, with the larger enclosure on both sides.
TAP_WIDTH = tech.LICON_1_SIZE + 2 * tech.LICON_5C_DIFF_ONE
CLEARANCE = 300     # drawn contents to the ring's tap, clear of every implant and metal rule


@dataclasses.dataclass
class Ring:
    """A drawn ring: its tap's outer box and the centre lines of its four sides."""

    kind: str
    net: str
    outer: tuple      # left, bottom, right, top of the tap
    inner: tuple      # the same, of the hole

    @property
    def left_x(self):
        return self.outer[0] + TAP_WIDTH // 2

    @property
    def right_x(self):
        return self.outer[2] - TAP_WIDTH // 2

    @property
    def bottom_y(self):
        return self.outer[1] + TAP_WIDTH // 2

    @property
    def top_y(self):
        return self.outer[3] - TAP_WIDTH // 2

    @property
    def li_inner(self):
        """The hole of the ring's li, which a tie on li must reach."""
        edge = (TAP_WIDTH - tech.LI_1_WIDTH) // 2
        left, bottom, right, top = self.inner
        return left - edge, bottom - edge, right + edge, top + edge


def sides(left, bottom, right, top, width):
    """The four sides of a ring of width, each as a box; bottom and top run across the corners."""
    return [(left, bottom, right, bottom + width), (left, top - width, right, top),
            (left, bottom + width, left + width, top - width), (right - width, bottom + width, right, top - width)]


def around(canvas, box, kind, net):
    """A ring at the clearance around a drawn box."""
    inner = (box.left - CLEARANCE, box.bottom - CLEARANCE, box.right + CLEARANCE, box.top + CLEARANCE)
    return draw(canvas, inner, kind, net)


def draw(canvas, inner, kind, net):
    """A ring of p+ tap on the substrate (kind "p") or n+ tap in an n-well (kind "n") around the box inner."""
    names.word(net, "net")
    left, bottom, right, top = inner
    outer = (left - TAP_WIDTH, bottom - TAP_WIDTH, right + TAP_WIDTH, top + TAP_WIDTH)
    ring = Ring(kind, net, outer, inner)
    for side in sides(*outer, TAP_WIDTH):
        canvas.rect(tech.TAP, *side)
        canvas.rect(tech.MET1, *side)

    # Implant and well
    grow = tech.PSDM_5A_DIFF
    implant = tech.PSDM if kind == "p" else tech.NSDM
    for side in sides(outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow, TAP_WIDTH + 2 * grow):
        canvas.rect(implant, *side)
    if kind == "n":
        well = tech.DIFFTAP_10_NWELL_NTAP
        canvas.rect(tech.NWELL, outer[0] - well, outer[1] - well, outer[2] + well, outer[3] + well)

    # Local interconnect ring
    edge = (TAP_WIDTH - tech.LI_1_WIDTH) // 2
    for side in sides(outer[0] + edge, outer[1] + edge, outer[2] - edge, outer[3] - edge, tech.LI_1_WIDTH):
        canvas.rect(tech.LI, *side)

    # Contacts on the straight runs
    for layer, size, space in ((tech.LICON, tech.LICON_1_SIZE, tech.LICON_2_SPACE), (tech.MCON, tech.MCON_1_SIZE, tech.MCON_2_SPACE)):
        offset = (TAP_WIDTH - size) // 2
        run_start, run_end = outer[0] + TAP_WIDTH, outer[2] - TAP_WIDTH
        for x in spread(run_end - run_start, size, tech.RING_CONTACT_PITCH, space, space):
            for y in (outer[1] + offset, outer[3] - offset - size):
                canvas.rect(layer, run_start + x, y, run_start + x + size, y + size)
        run_start, run_end = outer[1] + TAP_WIDTH, outer[3] - TAP_WIDTH
        for y in spread(run_end - run_start, size, tech.RING_CONTACT_PITCH, space, space):
            for x in (outer[0] + offset, outer[2] - offset - size):
                canvas.rect(layer, x, run_start + y, x + size, run_start + y + size)
    return ring

# ==============================================================================
# mim.py                     Unit cap_mim_m3_1 capacitors and their plates
# ==============================================================================

import dataclasses

from .. import tech
from ..geometry import SizeError, centred, snap, to_nm
from ..netlist import Element, microns

# ------------------------------------------------------------------------------
# Pitches derived from the rules
# ------------------------------------------------------------------------------

PLATE_INSET   = tech.CAPM_4_VIA3 - tech.MET4_3_VIA3                              # met4 plate edge inside capm
TIE_WIDTH     = tech.VIA3_1_SIZE + 2 * tech.MET4_3_VIA3                          # met4 over a tie's via3
TIE_REACH     = tech.CAPM_5_VIA3_SPACE + tech.VIA3_1_SIZE + tech.MET4_3_VIA3     # a tie's met4 beyond capm


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Unit:
    """One square capacitor, whose CAPM is side nm on each edge."""

    side: int

    @property
    def model(self):
        return tech.MIM_MODEL

    @property
    def vias(self):
        """Offsets of the via3 rows and columns from the capm's lower left corner."""
        return centred(self.side, tech.VIA3_1_SIZE, tech.VIA3_2_SPACE, tech.CAPM_4_VIA3)

    def device(self, name, top, bottom):
        """The unit as the schematic lists it: top plate first, as the kit's subcircuit takes it."""
        size = microns(self.side)
        return Element(name, self.model, (top, bottom), {"w": size, "l": size})


def unit(side, kit=tech.KIT):
    """Check a requested unit side in um against the kit and the grid, and return it in nm."""
    if kit != tech.KIT:
        raise SizeError(f"kit {kit!r} is not drawn by bluprim, which draws for {tech.KIT}")
    return Unit(to_nm(side, "side", tech.CAPM_1_WIDTH, tech.CAPM_SIDE_MAX))


# ------------------------------------------------------------------------------
# Drawing, with the capm's lower left corner at (x, y)
# ------------------------------------------------------------------------------

def draw(canvas, size, x, y):
    """The capm, its via3 array and the met4 plate over them. The met3 below is the caller's. Returns the plate."""
    side = size.side
    canvas.rect(tech.CAPM, x, y, x + side, y + side)
    for row in size.vias:
        for column in size.vias:
            canvas.rect(tech.VIA3, x + column, y + row, x + column + tech.VIA3_1_SIZE, y + row + tech.VIA3_1_SIZE)
    return canvas.rect(tech.MET4, x + PLATE_INSET, y + PLATE_INSET, x + side - PLATE_INSET, y + side - PLATE_INSET)


def tie(canvas, size, x, y, side):
    """A via3 from the unit's plate down to the met3 below, just outside the capm on side (left, right, up or down)."""
    middle = snap((size.side - TIE_WIDTH) / 2)
    near = tech.CAPM_5_VIA3_SPACE
    if side in ("left", "right"):
        left = x - TIE_REACH if side == "left" else x + size.side - PLATE_INSET
        right = x + PLATE_INSET if side == "left" else x + size.side + TIE_REACH
        canvas.rect(tech.MET4, left, y + middle, right, y + middle + TIE_WIDTH)
        via_x = x - near - tech.VIA3_1_SIZE if side == "left" else x + size.side + near
        via_y = y + middle + tech.MET4_3_VIA3
    elif side in ("up", "down"):
        bottom = y - TIE_REACH if side == "down" else y + size.side - PLATE_INSET
        top = y + PLATE_INSET if side == "down" else y + size.side + TIE_REACH
        canvas.rect(tech.MET4, x + middle, bottom, x + middle + TIE_WIDTH, top)
        via_x = x + middle + tech.MET4_3_VIA3
        via_y = y - near - tech.VIA3_1_SIZE if side == "down" else y + size.side + near
    else:
        raise ValueError(f"a tie goes left, right, up or down, not {side!r}")
    canvas.rect(tech.VIA3, via_x, via_y, via_x + tech.VIA3_1_SIZE, via_y + tech.VIA3_1_SIZE)

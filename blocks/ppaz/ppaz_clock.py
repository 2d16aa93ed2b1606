# ==============================================================================
# ppaz_clock.py              Floorplan of the ping-pong clock
# ==============================================================================

import sys

from bluprim.floorplan import draw_column

CELL        = "ppaz_clock"
STACK_GAP   = 1400      # between gates of the column, beyond the n-well spacing
CHANNEL_GAP = 600       # a gate's drawing to the nearest line

# Gates from the bottom up, each phase's chain in the order its edge travels
COLUMN = [["xclock_inv"],
          ["xnand_a"], ["xdelay_a1"], ["xearly_a1"], ["xearly_a2"], ["xdelay_a2"], ["xdelay_a3"],
          ["xsharpen_a"], ["xphase_a"], ["xinvert_a"], ["xcomplement_a"],
          ["xnand_b"], ["xdelay_b1"], ["xearly_b1"], ["xearly_b2"], ["xdelay_b2"], ["xdelay_b3"],
          ["xsharpen_b"], ["xphase_b"], ["xinvert_b"], ["xcomplement_b"]]


def draw(schematic, expanded, path):
    return draw_column(CELL, COLUMN, schematic, expanded, path, STACK_GAP, 0, CHANNEL_GAP)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(f"usage: {sys.argv[0]} XSCHEM_NETLIST EXPANDED_NETLIST GDS")
    draw(*sys.argv[1:])

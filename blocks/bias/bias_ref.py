# ==============================================================================
# bias_ref.py                Floorplan of the beta-multiplier reference
# ==============================================================================

import sys

from bluprim.floorplan import draw_column

CELL        = "bias_ref"
STACK_GAP   = 1400      # between rows, beyond the n-well spacing
PAIR_GAP    = 2000      # between the two parts of a row
CHANNEL_GAP = 600       # a part's drawing to the nearest line

# Rows from the bottom up, VREF's divider lowest and the core at the top
COLUMN = [["xres_bottom"], ["xref_diode", "xsource_diode"], ["xres_top"], ["xnt_unit", "xsource_ref"],
          ["xnt_cascode", "xsource_nc"], ["xres_nc"], ["xres_pc"], ["xsink_pc", "xpt_cascode"],
          ["xstart_kick", "xpt_unit"], ["xstart_sense", "xstart_load1"], ["xstart_load2", "xstart_load3"],
          ["xstart_load4", "xstart_load5"], ["xcore_n1", "xstart_load6"], ["xcore_p1", "xcore_p2"],
          ["xcore_n2"], ["xcore_r"]]


def draw(schematic, expanded, path):
    return draw_column(CELL, COLUMN, schematic, expanded, path, STACK_GAP, PAIR_GAP, CHANNEL_GAP)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(f"usage: {sys.argv[0]} XSCHEM_NETLIST EXPANDED_NETLIST GDS")
    draw(*sys.argv[1:])

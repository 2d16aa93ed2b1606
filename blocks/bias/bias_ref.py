# ==============================================================================
# bias_ref.py                Floorplan of the beta-multiplier reference
# ==============================================================================

import sys

from bluprim.floorplan import draw_column

CELL        = "bias_ref"
STACK_GAP   = 1400      # between rows, beyond the n-well spacing
PAIR_GAP    = 2000      # between the two parts of a row
CHANNEL_GAP = 600       # a part's drawing to the nearest line

# Rows from the bottom up, VREF's resistor lowest and the core at the top
COLUMN = [["xres_ref"], ["xsource_ref", "xsource_ref_cascode"], ["xnt_unit", "xnt_cascode"],
          ["xsource_nc", "xsource_nc_cascode"], ["xres_nc"], ["xres_pc"], ["xpt_unit", "xpt_cascode"],
          ["xsource_diode", "xsource_diode_cascode"], ["xsink_diode", "xsink_pc"], ["xstart_load1", "xstart_load2"],
          ["xstart_load3", "xstart_load4"], ["xstart_load5", "xstart_load6"], ["xstart_kick", "xcore_follower"],
          ["xstart_sense", "xcore_n1"], ["xcore_p1", "xcore_p2"], ["xcore_p1_cascode", "xcore_p2_cascode"],
          ["xcore_cap", "xcore_n2"], ["xcore_r"], ["xcore_ctat"]]


def draw(schematic, expanded, path):
    return draw_column(CELL, COLUMN, schematic, expanded, path, STACK_GAP, PAIR_GAP, CHANNEL_GAP)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(f"usage: {sys.argv[0]} XSCHEM_NETLIST EXPANDED_NETLIST GDS")
    draw(*sys.argv[1:])

# ==============================================================================
# ppaz_half.py               Floorplan of one amplifier half
# ==============================================================================

import sys

from bluprim import tech
from bluprim.floorplan import (LINE3, LINE3_PITCH, LINE4, PAD3, STUB_CLEAR, Block, Column, Tap, box, check_listed,
                               net_of, ports_of, via3)
from bluprim.geometry import snap
from bluprim.guardring import TAP_WIDTH

CELL          = "ppaz_half"
STACK_GAP     = 1400      # between parts of the column, beyond the n-well spacing
CHANNEL_GAP   = 600       # a part's drawing to the nearest line
MIM_GAP       = 1400      # a capacitor's drawing to its sheet via
MIM_STACK_GAP = 3000      # between the two capacitors
EDGE_GAP      = 1000      # lowest part to the bottom edge

# Rows of the column, from the bottom edge, which faces ppaz_azswitch, upwards.
# The auxiliary pair sits lowest, so that HOLD leaves the block at once. Two
# parts share a row where each can take all its tracks to its own channel.
COLUMN = [["xaux_hold", "xaux_ref"], ["xtail_aux_hold", "xtail_aux"], ["xdegen", "xtail_main"], ["xs_null"],
          ["xs_in"], ["xmain"], ["xsink"], ["xcascode_a", "xcascode_b"], ["xtop_cascode_a", "xtop_cascode_b"], ["xtop"],
          ["xstack_sense_load", "xstack_drive_load"], ["xstack_sense", "xstack_drive"], ["xreplica", "xstack_n_feed"],
          ["xstack_p_low"], ["xstack_p_high"], ["xfloat_p"], ["xfloat_n", "xstack_n_high"], ["xstack_n_low"],
          ["xout_n"], ["xout_cascode"], ["xout_p"], ["xs_out"], ["xs_cc"], ["xs_ccn"]]
PAIR_GAP = 2000           # between the two parts of a row

# Capacitors left of the column, from the top down
CAPACITORS = ["xcc", "xcc_null", "xstack_comp"]

# Ports that leave by the bottom edge, the rest by the right-hand channel
BOTTOM_PORTS = ["HOLD", "HALF_OUT"]

# Nets that the left-hand channel gathers for the capacitors
LEFT_NETS = {"HOLD", "OUT", "CC_PLATE", "GATE_N", "CCN_PLATE", "SENSE", "STACK_P"}


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def draw(schematic, expanded, path):
    block = Block(CELL, schematic, expanded)
    canvas = block.top
    check_listed(block, [name for row in COLUMN for name in row] + CAPACITORS)
    subckt = ports_of(expanded, CELL)
    port_nets = [net for net in subckt if net not in BOTTOM_PORTS]

    # Column and its tracks and rings
    column = Column(block, COLUMN, STACK_GAP, PAIR_GAP, CHANNEL_GAP)
    left, right, slots = column.left, column.right, column.slots

    def prefer(part, port, net):
        if net in LEFT_NETS:
            return "left"
        return "right" if net in port_nets else None

    column.tap(prefer)

    # Capacitors, top-aligned with the column, their ties onto the left-hand channel
    capacitors = []
    top = column.top
    for name in CAPACITORS:
        part = block.parts[name]
        extent = part.primitive.canvas.extent()
        place_y = top - extent.height()
        shift = place_y - extent.bottom
        spine = part.under("A", tech.MET4, tech.MET4_LABEL)
        sheet = part.under("BOT", tech.MET3, tech.MET3_LABEL)
        ring = part.rings("p")[0]
        spine_y = slots.take(spine.center().y + shift, spine.bottom + shift + LINE4, spine.top + shift - LINE4)
        sheet_y = slots.take(sheet.center().y + shift - 4 * LINE4, sheet.bottom + shift + LINE4, sheet.top + shift - LINE4)

        # The ring's stub crosses the channel's far lines, so it keeps clear of every tap already on them.
        ring_y = snap(ring.center().y + shift)
        taken = [spine_y, sheet_y] + [tap.y for tap in left.taps]
        while any(abs(ring_y - other) < 2 * STUB_CLEAR for other in taken):
            ring_y += STUB_CLEAR // 5
        nets = {port: net_of(part, port) for port in part.primitive.ports}
        spine_tap = left.add(Tap(nets["A"], spine_y, "met4", owner=name))
        sheet_tap = left.add(Tap(nets["BOT"], sheet_y, "met4", owner=name))
        ring_tap = left.add(Tap(nets["VSS"], ring_y, "ring", owner=name))
        capacitors.append((part, place_y, spine_tap, sheet_tap, ring_tap))
        top = place_y - MIM_STACK_GAP

    # Crossings, bottom ports and the shield beside HOLD
    column.cross(port_nets)
    for net in BOTTOM_PORTS:
        channel = left if net in left.nets() and net not in right.nets() else right
        channel.reach.setdefault(net, []).append(-EDGE_GAP)
    left.reach.setdefault("VSS", []).append(-EDGE_GAP)
    left.fixed = {"HOLD": 0, "VSS": 1}
    column.route()

    # Capacitors, placed beyond the left-hand channel
    far_x = left.x0 - (max(left.position.values())) * LINE3_PITCH - LINE3 // 2
    sheet_x = far_x - MIM_GAP
    for part, place_y, spine_tap, sheet_tap, ring_tap in capacitors:
        extent = part.primitive.canvas.extent()
        placed = block.place(part.instance.name, sheet_x - MIM_GAP - extent.width(), place_y, mirrored=True)
        spine = placed.under("A", tech.MET4, tech.MET4_LABEL)
        sheet = placed.under("BOT", tech.MET3, tech.MET3_LABEL)
        ring = placed.rings("p")[0]

        # Spine straight onto its line
        line_x = left.x(spine_tap.net)
        box(canvas, tech.MET4, spine.left, spine_tap.y - LINE4 // 2, line_x + LINE4 // 2, spine_tap.y + LINE4 // 2)

        # Sheet out past the ring, up to met4, onto its line
        box(canvas, tech.MET3, sheet.right - 10, sheet_tap.y - PAD3 // 2, sheet_x + PAD3 // 2, sheet_tap.y + PAD3 // 2)
        via3(canvas, sheet_x, sheet_tap.y)
        line_x = left.x(sheet_tap.net)
        box(canvas, tech.MET4, sheet_x - LINE4 // 2, sheet_tap.y - LINE4 // 2, line_x + LINE4 // 2, sheet_tap.y + LINE4 // 2)

        # Ring stub
        ring_tap.start = ring.right - TAP_WIDTH // 2

    # Wires and labels, inner nets labelled too for the layout check
    column.draw(canvas)
    block.finish(column.labels(subckt, BOTTOM_PORTS), path)
    return block, left, right


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(f"usage: {sys.argv[0]} XSCHEM_NETLIST EXPANDED_NETLIST GDS")
    draw(*sys.argv[1:])

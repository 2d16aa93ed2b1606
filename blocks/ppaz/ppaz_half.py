# ==============================================================================
# ppaz_half.py               Floorplan of one amplifier half
# ==============================================================================

import sys

import klayout.db as db

from bluprim import tech
from bluprim.floorplan import (LINE3, LINE3_PITCH, LINE4, NEIGHBOUR, PAD3, STUB_CLEAR, Block, Channel, FloorplanError,
                               Slots, Tap, box, via3)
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
COLUMN = [["xaux"], ["xtail_aux", "xtail_main"], ["xs_null"], ["xs_in"], ["xmain"], ["xsink"],
          ["xcascode_a", "xcascode_b"], ["xtop_cascode_a", "xtop_cascode_b"], ["xtop"],
          ["xstack_p_feed", "xstack_p_feed_cascode"], ["xstack_p_low", "xreplica"], ["xstack_p_high", "xfloat_p"],
          ["xfloat_n", "xstack_n_high"], ["xstack_n_low", "xstack_n_feed_cascode"], ["xstack_n_feed", "xout_n"],
          ["xout_cascode", "xout_p"], ["xs_out"], ["xs_cc"], ["xs_ccn"]]
PAIR_GAP = 2000           # between the two parts of a row

# Capacitors left of the column, from the top down
CAPACITORS = ["xcc", "xcc_null"]

# Ports that leave by the bottom edge, the rest by the right-hand channel
BOTTOM_PORTS = ["HOLD", "HALF_OUT"]

# Nets that the left-hand channel gathers for the capacitors
LEFT_NETS = {"HOLD", "OUT", "CC_PLATE", "GATE_N", "CCN_PLATE"}


# ------------------------------------------------------------------------------
# Part ports
# ------------------------------------------------------------------------------

def net_of(part, port):
    return part.instance.nets[part.primitive.ports.index(port)]


def track_ports(part):
    """The part's ports that run on met2 tracks, lowest first."""
    found = [port for port in part.primitive.ports if port in part.texts(tech.MET2_LABEL)]
    return sorted(found, key=lambda port: part.tracks(port)[0][1])


def ring_ports(part):
    """(port, kind) of every ring, kind "p" or "n", matched by the label lying on the ring's tap."""
    found = []
    labels = part.texts(tech.MET1_LABEL)
    for kind in ("p", "n"):
        try:
            rings = part.rings(kind)
        except FloorplanError:
            continue
        for ring in rings:
            for port, points in labels.items():
                if any(ring.contains(point) and not ring.enlarged(-TAP_WIDTH, -TAP_WIDTH).contains(point) for point in points):
                    found.append((port, kind, ring))
    if not found:
        raise FloorplanError(f"{part.instance.name} has no ring with a port label")
    return found


# ------------------------------------------------------------------------------
# Sides
# ------------------------------------------------------------------------------

def choose_sides(part, ports, counts, port_nets, forced=None):
    """{port: "left" or "right"} for the part's track ports, with no three neighbouring tracks on one side."""
    symbol = part.instance.symbol
    sides = {}
    for port in ports:
        net = net_of(part, port)
        if forced:
            sides[port] = forced
        elif symbol == "bp_tgate" and port == "PHI":
            sides[port] = "left"
        elif symbol == "bp_tgate" and port == "PHIB":
            sides[port] = "right"
        elif part.instance.name == "xaux":
            sides[port] = "left" if net == "HOLD" else "right"
        elif net in LEFT_NETS:
            sides[port] = "left"
        elif net in port_nets:
            sides[port] = "right"
        else:
            left, right = counts.get((net, "left"), 0), counts.get((net, "right"), 0)
            sides[port] = "left" if left > right else "right"

    # A track between two others on its side, each closer than NEIGHBOUR, moves to the other side.
    fixed = set(ports) if forced else {"PHI", "PHIB"} if symbol == "bp_tgate" else set()
    boxes = {port: part.tracks(port)[0][0] for port in ports}
    for _ in range(len(ports)):
        moved = False
        for side in ("left", "right"):
            run = [port for port in ports if sides[port] == side]
            for lower, middle, upper in zip(run, run[1:], run[2:]):
                near = boxes[middle].bottom - boxes[lower].top < NEIGHBOUR and boxes[upper].bottom - boxes[middle].top < NEIGHBOUR
                same = len({net_of(part, port) for port in (lower, middle, upper)}) < 3
                if near and not same and middle not in fixed:
                    sides[middle] = "left" if side == "right" else "right"
                    moved = True
                    break
        if not moved:
            break
    return sides


def ring_height(ring, avoid):
    """A height on the ring's side, STUB_CLEAR or more from every height in avoid, nearest the ring's middle."""
    low, high = ring.bottom + TAP_WIDTH + STUB_CLEAR, ring.top - TAP_WIDTH - STUB_CLEAR
    middle = snap((ring.bottom + ring.top) / 2)
    for step in range(0, (high - low) // 10 + 2):
        for y in (middle + step * 10, middle - step * 10):
            if low <= y <= high and all(abs(y - other) >= STUB_CLEAR for other in avoid):
                return y
    raise FloorplanError(f"no free height on the ring from {ring.bottom} to {ring.top}")


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def draw(schematic, expanded, path):
    block = Block(CELL, schematic, expanded)
    canvas = block.top

    # Floorplan against the schematic
    listed = [name for row in COLUMN for name in row] + CAPACITORS
    if extra := [name for name in listed if name not in block.parts]:
        raise FloorplanError(f"the floorplan places {' '.join(extra)}, which the schematic of {CELL} lacks")
    if missing := [name for name in block.parts if name not in listed]:
        raise FloorplanError(f"the floorplan of {CELL} does not place {' '.join(missing)}")
    subckt = open(expanded).read().split(f".subckt {CELL} ", 1)[1].split("\n", 1)[0].split()
    port_nets = [net for net in subckt if net not in BOTTOM_PORTS]

    # Column, centred on x = 0, each part of a shared row against its own channel
    y = 0
    forced = {}
    for row in COLUMN:
        extents = [block.parts[name].primitive.canvas.extent() for name in row]
        if len(row) == 1:
            block.place(row[0], -(extents[0].width() // 2), y)
        else:
            block.place(row[0], -(PAIR_GAP // 2) - extents[0].width(), y)
            block.place(row[1], PAIR_GAP // 2, y)
            forced[row[0]], forced[row[1]] = "left", "right"
        y += max(extent.height() for extent in extents) + STACK_GAP
    column_top = y - STACK_GAP
    column = [block[name] for row in COLUMN for name in row]
    column_left = min(part.box().left for part in column)
    column_right = max(part.box().right for part in column)
    bottom_edge = -EDGE_GAP

    left = Channel("left", column_left - CHANNEL_GAP - LINE3 // 2, -1)
    right = Channel("right", column_right + CHANNEL_GAP + LINE3 // 2, +1)
    channels = {"left": left, "right": right}

    # Tracks and rings onto the channels
    counts = {}
    for part in column:
        ports = track_ports(part)
        sides = choose_sides(part, ports, counts, port_nets, forced.get(part.instance.name))
        heights = {"left": [], "right": []}
        joined = {}
        for port in ports:
            side = sides[port]
            net = net_of(part, port)
            track, _ = part.track(port, side)
            start = track.left + 10 if side == "left" else track.right - 10
            key = (net, side)
            heights[side].append(track.center().y)
            counts[key] = counts.get(key, 0) + 1

            # Neighbouring tracks of one net share a via, their ends joined into one piece.
            earlier = joined.get(key)
            if earlier and track.bottom - earlier.track.top < NEIGHBOUR:
                merged = earlier.track + track
                earlier.track = db.Box(merged.left, merged.bottom, merged.right, merged.top)
                earlier.start = min(earlier.start, start) if side == "right" else max(earlier.start, start)
                continue
            joined[key] = channels[side].add(Tap(net, track.center().y, "track", start, track, part.instance.name))
        for port, kind, ring in ring_ports(part):
            net = net_of(part, port)
            if part.instance.name in forced:
                side = forced[part.instance.name]
            elif part.instance.symbol == "bp_tgate":
                side = "left" if kind == "p" else "right"
            else:
                side = "left" if counts.get((net, "left"), 0) > counts.get((net, "right"), 0) else "right"
            counts[(net, side)] = counts.get((net, side), 0) + 1
            y = ring_height(ring, heights[side])
            start = ring.left + TAP_WIDTH // 2 if side == "left" else ring.right - TAP_WIDTH // 2
            channels[side].add(Tap(net, y, "ring", start, owner=part.instance.name))

    # Capacitors, top-aligned with the column, their ties onto the left-hand channel
    slots = Slots()
    capacitors = []
    top = column_top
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

    # Crossings, one met4 wire for each net that both channels need
    crossings = []
    for net in left.nets():
        if net not in right.nets() and net not in port_nets:
            continue
        low, high = left.span(net)
        if net in right.nets():
            other_low, other_high = right.span(net)
            low, high = max(low, other_low), min(high, other_high)
        y = slots.take((low + high) // 2, 0, column_top)
        crossings.append((net, y))
        left.add(Tap(net, y, "met4"))
        right.add(Tap(net, y, "met4"))
    if missing := [net for net in port_nets if net not in right.nets()]:
        raise FloorplanError(f"ports {' '.join(missing)} reach neither channel")

    # Bottom ports and the shield beside HOLD
    for net in BOTTOM_PORTS:
        channel = left if net in left.nets() and net not in right.nets() else right
        channel.reach.setdefault(net, []).append(bottom_edge)
    left.reach.setdefault("VSS", []).append(bottom_edge)
    left.fixed = {"HOLD": 0, "VSS": 1}

    # Positions and via leaning
    left.assign()
    right.assign()
    left.lean()
    right.lean()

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

    # Crossings over the column
    for net, y in crossings:
        box(canvas, tech.MET4, left.x(net) - LINE4 // 2, y - LINE4 // 2, right.x(net) + LINE4 // 2, y + LINE4 // 2)
    left.draw(canvas)
    right.draw(canvas)

    # Labels, one a net, inner nets too for the layout check
    labels = {}
    for net in dict.fromkeys(subckt + left.nets() + right.nets()):
        channel = right if net in right.nets() else left
        low, high = channel.span(net)
        labels[net] = (tech.MET3_LABEL, channel.x(net), low if net in BOTTOM_PORTS else high)
    block.finish(labels, path)
    return block, left, right


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(f"usage: {sys.argv[0]} XSCHEM_NETLIST EXPANDED_NETLIST GDS")
    draw(*sys.argv[1:])

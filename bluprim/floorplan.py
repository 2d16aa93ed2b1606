# ==============================================================================
# floorplan.py               Blocks placed from their schematics' primitives
# ==============================================================================

import dataclasses
from pathlib import Path

import klayout.db as db

from . import guardring, names, netlist, tech
from .devices import mos
from .geometry import Canvas, snap, via1


class FloorplanError(ValueError):
    """A floorplan that does not place its schematic as written."""


# ------------------------------------------------------------------------------
# Wiring sizes
# ------------------------------------------------------------------------------

LINE3       = 400                                                   # met3 lines of a routing channel
LINE3_PITCH = LINE3 + tech.MET3_2_SPACE
LINE4       = 600                                                   # met4 wires
PAD3        = 500                                                   # met3 under a lone via, for met3.6
RAIL        = 600                                                   # met1 supply rails and straps
VIA2_PAD_X  = tech.VIA2_1A_SIZE + 2 * tech.VIA2_4A_MET2_ONE
VIA2_PAD_Y  = tech.VIA2_1A_SIZE + 2 * tech.VIA2_4_MET2


@dataclasses.dataclass
class Part:
    """One placed primitive: its schematic instance, its drawn cell, and where it lies in the block."""

    instance: object
    primitive: object
    trans: db.Trans = None

    @property
    def cell(self):
        return self.primitive.canvas.cell

    @property
    def where(self):
        """The placement, or the part's own frame before it is placed."""
        return self.trans if self.trans is not None else db.Trans()

    def box(self):
        """The part's drawn extent in the block."""
        return self.primitive.canvas.extent().transformed(self.where)

    def texts(self, layer):
        """{net: [points]} of the part's own labels on a label layer, in the block."""
        found = {}
        index = self.primitive.canvas.index(layer)
        for shape in self.cell.shapes(index).each():
            if shape.is_text():
                point = self.where * shape.text.trans.disp.to_p()
                found.setdefault(shape.text.string, []).append(point)
        return found

    def drawn(self, layer):
        """The part's own boxes on a layer, as drawn and not merged, in its frame."""
        shapes = self.cell.shapes(self.primitive.canvas.index(layer))
        return [shape.bbox() for shape in shapes.each() if shape.is_box() or shape.is_polygon()]

    def tracks(self, port):
        """The met2 track boxes in the block that carry the port's label, each with its centre height."""
        found = []
        for point in self.texts(tech.MET2_LABEL).get(port, []):
            local = self.where.inverted() * point
            for drawn in self.drawn(tech.MET2):
                piece = (drawn.transformed(self.where), point.y)
                if drawn.contains(local) and drawn.height() == mos.TRACK and piece not in found:
                    found.append(piece)
        if not found:
            raise FloorplanError(f"{self.instance.name} has no met2 track labelled {port}")
        return found

    def track(self, port, side):
        """The piece of the port's track that reaches furthest to the left or right side."""
        pieces = self.tracks(port)
        return min(pieces, key=lambda piece: piece[0].left) if side == "left" else max(pieces, key=lambda piece: piece[0].right)

    def under(self, port, layer, label):
        """The box in the block of the drawn box on layer that carries the port's label."""
        for point in self.texts(label).get(port, []):
            local = self.where.inverted() * point
            for drawn in self.drawn(layer):
                if drawn.contains(local):
                    return drawn.transformed(self.where)
        raise FloorplanError(f"{self.instance.name} has no shape labelled {port} on {layer[0]}/{layer[1]}")

    def rings(self, kind):
        """The outer boxes of the part's closed p+ (kind "p") or n+ (kind "n") tap rings, in the block."""
        canvas = self.primitive.canvas
        taps = db.Region(self.cell.begin_shapes_rec(canvas.index(tech.TAP))).merged()
        well = db.Region(self.cell.begin_shapes_rec(canvas.index(tech.NWELL))).merged()
        found = []
        for polygon in taps.each():
            if polygon.holes() != 1:
                continue
            inside = not (db.Region(polygon) & well).is_empty()
            if inside == (kind == "n"):
                found.append(polygon.bbox().transformed(self.where))
        if not found:
            raise FloorplanError(f"{self.instance.name} has no closed {kind}+ ring")
        return sorted(found, key=lambda box: (box.left, box.bottom))


# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

def subcircuits(text):
    """{name: text} of every .subckt of an expanded netlist, each as bluprim wrote it."""
    found, name, lines = {}, None, []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            name, lines = words[1], []
        if name is not None:
            lines.append(line)
        if words[:1] == [".ends"] and name is not None:
            found[name] = "\n".join(lines)
            name = None
    return found


class Block:
    """A block's layout, drawn from the primitives of its xschem netlist, each checked against the expanded netlist."""

    def __init__(self, name, schematic, expanded):
        self.name = names.cell(name)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = Canvas(name, self.layout)
        written = subcircuits(Path(expanded).read_text())
        if name not in written:
            raise FloorplanError(f"{expanded} has no .subckt {name}")
        found = [instance for instance in netlist.instances(Path(schematic).read_text()) if instance.scope == name]
        if not found:
            raise FloorplanError(f"{schematic} places no bluprim instance in {name}")
        self.parts = {}
        for instance in found:
            cell = netlist.cell_name(instance)
            build = netlist.builder(netlist.SYMBOLS[instance.symbol])
            primitive = build(cell, *instance.parameters.values(), canvas=Canvas(cell, self.layout))
            text = primitive.subckt()
            if cell not in written:
                raise FloorplanError(f"{expanded} has no .subckt {cell} for {instance.name}")
            if text.split("\n", 1)[1].strip() != written[cell].strip():
                raise FloorplanError(f"{instance.name} draws a {cell} that differs from the one in {expanded}")
            self.parts[instance.name] = Part(instance, primitive)

    def __getitem__(self, name):
        part = self.parts.get(name)
        if part is None:
            raise FloorplanError(f"the floorplan names {name}, which the schematic of {self.name} does not place")
        if part.trans is None:
            raise FloorplanError(f"{name} is used before it is placed")
        return part

    def place(self, name, x, y, mirrored=False):
        """Place an instance with its drawing's lower left corner at (x, y), mirrored left to right where asked."""
        part = self.parts.get(name)
        if part is None:
            raise FloorplanError(f"the floorplan places {name}, which the schematic of {self.name} lacks")
        if part.trans is not None:
            raise FloorplanError(f"{name} is placed twice")
        extent = part.primitive.canvas.extent()
        if mirrored:
            trans = db.Trans(db.Trans.M90, snap(x + extent.right), snap(y - extent.bottom))
        else:
            trans = db.Trans(snap(x - extent.left), snap(y - extent.bottom))
        part.trans = trans
        self.top.cell.insert(db.CellInstArray(part.cell.cell_index(), trans))
        return part

    def finish(self, labels, path):
        """Flatten, drop every primitive's own labels, write one label per block net, and write the GDS."""
        if missing := [name for name, part in self.parts.items() if part.trans is None]:
            raise FloorplanError(f"the floorplan of {self.name} does not place {' '.join(missing)}")
        self.top.cell.flatten(True)
        for number in self.layout.layer_indexes():
            shapes = self.top.cell.shapes(number)
            texts = [shape for shape in shapes.each() if shape.is_text()]
            for shape in texts:
                shapes.erase(shape)
        for net, (layer, x, y) in labels.items():
            self.top.text(layer, net, x, y)
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.top.write(path)


# ------------------------------------------------------------------------------
# Wires and vias
# ------------------------------------------------------------------------------

def box(canvas, layer, left, bottom, right, top):
    """A wire between two corners given in any order, snapped outwards to the grid."""
    low_x, high_x = sorted((left, right))
    low_y, high_y = sorted((bottom, top))
    return canvas.rect(layer, snap(low_x, "down"), snap(low_y, "down"), snap(high_x, "up"), snap(high_y, "up"))


def via2(canvas, x, y):
    """A via2 at (x, y) with its met2 and met3 pads."""
    half = tech.VIA2_1A_SIZE // 2
    canvas.rect(tech.VIA2, x - half, y - half, x + half, y + half)
    canvas.rect(tech.MET2, x - VIA2_PAD_X // 2, y - VIA2_PAD_Y // 2, x + VIA2_PAD_X // 2, y + VIA2_PAD_Y // 2)
    reach = half + tech.MET3_4_VIA2
    canvas.rect(tech.MET3, x - reach, y - reach, x + reach, y + reach)


def via3(canvas, x, y):
    """A via3 at (x, y) with its met3 and met4 pads."""
    half = tech.VIA3_1_SIZE // 2
    canvas.rect(tech.VIA3, x - half, y - half, x + half, y + half)
    reach = half + tech.VIA3_5_MET3_ONE
    canvas.rect(tech.MET3, x - reach, y - reach, x + reach, y + reach)
    reach = half + tech.MET4_3_VIA3
    canvas.rect(tech.MET4, x - reach, y - reach, x + reach, y + reach)


def via2_on_track(canvas, x, track, free):
    """A via2 on a met2 track at x, its pad flush with the track's edge away from the free side ("up" or "down").

    A via2's met2 pad is 0.28 um tall against a 0.26 um track, so a pad centred on the track would come
    within 0.13 um of a neighbouring track. Returns the via's height.
    """
    y = track.bottom + VIA2_PAD_Y // 2 if free == "up" else track.top - VIA2_PAD_Y // 2
    via2(canvas, x, y)
    return y


# ------------------------------------------------------------------------------
# Routing channels
# ------------------------------------------------------------------------------
# A channel is a row of vertical met3 lines beside a column of parts. Every
# part's met2 track runs straight out to its net's line and drops a via2 there,
# a ring reaches its line by a met1 stub and a via stack, and met4 wires cross
# from one channel to the other. Lines of nets whose spans do not overlap share
# a position.

NEIGHBOUR   = tech.MET2_2_SPACE + 30        # track gap under which a via2 pad must lean away
LINE_GAP    = 1000                          # end to end of two lines in one position
SLOT        = LINE4 + tech.MET4_2_SPACE     # pitch of met4 wires that cross a channel
STUB        = 300                           # met1 stubs from rings
STUB_CLEAR  = 500                           # a ring stub's height to any track that leaves on its side
SHORTEST    = 400                           # least length of a line between its end taps


@dataclasses.dataclass
class Tap:
    """One connection onto a channel line: a track's via2, a ring's via stack, or a met4 wire's via3."""

    net: str
    y: int
    kind: str                # "track", "ring" or "met4"
    start: int = 0           # x where the wire leaves its part
    track: db.Box = None
    owner: str = ""
    free: str = "up"


class Channel:
    """Vertical met3 lines at a pitch, position 0 at x0, further positions towards sense (-1 left, +1 right)."""

    def __init__(self, name, x0, sense):
        self.name = name
        self.x0 = x0
        self.sense = sense
        self.taps = []
        self.reach = {}          # net: heights its line must also span
        self.fixed = {}          # net: position
        self.position = None

    def add(self, tap):
        self.taps.append(tap)
        return tap

    def nets(self):
        return list(dict.fromkeys([tap.net for tap in self.taps] + list(self.reach)))

    def span(self, net):
        """The lowest and highest heights of the net's line, long enough for met3's least area."""
        heights = [tap.y for tap in self.taps if tap.net == net] + self.reach.get(net, [])
        if not heights:
            raise FloorplanError(f"channel {self.name} has no tap of {net}")
        return min(heights), max(max(heights), min(heights) + SHORTEST)

    def x(self, net):
        return self.x0 + self.sense * self.position[net] * LINE3_PITCH

    def width(self):
        return (max(self.position.values()) + 1) * LINE3_PITCH - tech.MET3_2_SPACE

    def assign(self):
        """Fixed nets first, then the rest by the left-edge rule, longest spans first on a tie."""
        spans = {net: self.span(net) for net in self.nets()}
        used = {}

        def free(position, low, high):
            return all(high + LINE_GAP <= other_low or other_high + LINE_GAP <= low for other_low, other_high in used.get(position, []))

        self.position = {}
        for net, position in self.fixed.items():
            if net not in spans:
                raise FloorplanError(f"channel {self.name} fixes {net}, which has no tap in it")
            if not free(position, *spans[net]):
                raise FloorplanError(f"channel {self.name}: {net} can't take position {position}")
            used.setdefault(position, []).append(spans[net])
            self.position[net] = position
        for net in sorted(spans, key=lambda net: (spans[net][0], spans[net][0] - spans[net][1])):
            if net in self.position:
                continue
            position = 0
            while not free(position, *spans[net]):
                position += 1
            used.setdefault(position, []).append(spans[net])
            self.position[net] = position

    def lean(self):
        """Set each track tap's via2 pad to lean away from a neighbouring track that runs on past it."""
        by_owner = {}
        for tap in self.taps:
            if tap.kind == "track":
                by_owner.setdefault(tap.owner, []).append(tap)
        for taps in by_owner.values():
            for tap in taps:
                reach = abs(self.x(tap.net) - tap.start)
                above = [other for other in taps if other is not tap and 0 <= other.track.bottom - tap.track.top < NEIGHBOUR]
                below = [other for other in taps if other is not tap and 0 <= tap.track.bottom - other.track.top < NEIGHBOUR]
                passing_above = any(abs(self.x(other.net) - other.start) > reach for other in above)
                passing_below = any(abs(self.x(other.net) - other.start) > reach for other in below)
                if passing_above and passing_below:
                    raise FloorplanError(f"{tap.owner}: the via of {tap.net} has a passing track on both sides")
                tap.free = "down" if passing_above else "up"

    def draw(self, canvas):
        """The lines, the track ends, the ring stubs and the via3 landings."""
        for net in self.nets():
            x = self.x(net)
            low, high = self.span(net)
            box(canvas, tech.MET3, x - LINE3 // 2, low - LINE3 // 2, x + LINE3 // 2, high + LINE3 // 2)
        for tap in self.taps:
            x = self.x(tap.net)
            beyond = x + self.sense * VIA2_PAD_X // 2
            if tap.kind == "track":
                box(canvas, tech.MET2, tap.start, tap.track.bottom, beyond, tap.track.top)
                via2_on_track(canvas, x, tap.track, tap.free)
            elif tap.kind == "ring":
                box(canvas, tech.MET1, tap.start, tap.y - STUB // 2, x, tap.y + STUB // 2)
                via1(canvas, x, tap.y)
                via2(canvas, x, tap.y)
            else:
                via3(canvas, x, tap.y)


class Slots:
    """Heights of met4 wires that cross the channels, kept a pitch apart."""

    def __init__(self):
        self.taken = []

    def take(self, wanted, low=None, high=None):
        """The free height nearest to wanted, within low and high where given."""
        for step in range(400):
            for candidate in (wanted + step * SLOT // 4, wanted - step * SLOT // 4):
                candidate = snap(candidate)
                if low is not None and candidate < low or high is not None and candidate > high:
                    continue
                if all(abs(candidate - other) >= SLOT for other in self.taken):
                    self.taken.append(candidate)
                    return candidate
        raise FloorplanError(f"no free met4 height near {wanted}")


# ------------------------------------------------------------------------------
# Parts in a column
# ------------------------------------------------------------------------------

# Ports whose track lies in one half of a two-half primitive only
ONE_SIDED = {("bp_tgate", "PHI"): "left", ("bp_tgate", "PHIB"): "right"}


def net_of(part, port):
    return part.instance.nets[part.primitive.ports.index(port)]


def track_ports(part):
    """The part's ports that run on met2 tracks, lowest first."""
    found = [port for port in part.primitive.ports if port in part.texts(tech.MET2_LABEL)]
    return sorted(found, key=lambda port: part.tracks(port)[0][1])


def ring_ports(part):
    """(port, kind, ring) of every ring, kind "p" or "n", matched by the label lying on the ring's tap."""
    found = []
    labels = part.texts(tech.MET1_LABEL)
    for kind in ("p", "n"):
        try:
            rings = part.rings(kind)
        except FloorplanError:
            continue
        for ring in rings:
            inner = ring.enlarged(-guardring.TAP_WIDTH, -guardring.TAP_WIDTH)
            for port, points in labels.items():
                if any(ring.contains(point) and not inner.contains(point) for point in points):
                    found.append((port, kind, ring))
    if not found:
        raise FloorplanError(f"{part.instance.name} has no ring with a port label")
    return found


def pad_ports(part):
    """(port, centre) of every port labelled on a met1 pad that no ring carries, as a resistor's heads are."""
    rings = [ring for _, _, ring in ring_ports(part)]
    found = []
    for port, points in part.texts(tech.MET1_LABEL).items():
        for point in points:
            if not any(ring.contains(point) and not ring.enlarged(-guardring.TAP_WIDTH, -guardring.TAP_WIDTH).contains(point)
                       for ring in rings):
                found.append((port, point))
    return found


def ring_height(ring, avoid):
    """A height on the ring's side, STUB_CLEAR or more from every height in avoid, nearest the ring's middle."""
    low = ring.bottom + guardring.TAP_WIDTH + STUB_CLEAR
    high = ring.top - guardring.TAP_WIDTH - STUB_CLEAR
    middle = snap((ring.bottom + ring.top) / 2)
    for step in range(0, (high - low) // 10 + 2):
        for y in (middle + step * 10, middle - step * 10):
            if low <= y <= high and all(abs(y - other) >= STUB_CLEAR for other in avoid):
                return y
    raise FloorplanError(f"no free height on the ring from {ring.bottom} to {ring.top}")


def choose_sides(part, ports, counts, prefer, forced=None):
    """{port: "left" or "right"} for the part's track ports, with no three neighbouring tracks on one side.

    prefer(part, port, net) names a side or None. A net without one goes where it has more taps so far.
    """
    symbol = part.instance.symbol
    sides = {}
    for port in ports:
        net = net_of(part, port)
        wanted = forced or ONE_SIDED.get((symbol, port)) or prefer(part, port, net)
        if wanted is None:
            wanted = "left" if counts.get((net, "left"), 0) > counts.get((net, "right"), 0) else "right"
        sides[port] = wanted

    # A track between two others on its side, each closer than NEIGHBOUR, moves to the other side.
    fixed = set(ports) if forced else {port for port in ports if (symbol, port) in ONE_SIDED}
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


class Column:
    """Rows of parts centred on x = 0, from y = 0 up, with a routing channel on each side.

    A row of two parts puts each against its own channel, so that all its tracks and rings leave that way.
    """

    def __init__(self, block, rows, row_gap, pair_gap, channel_gap):
        self.block = block
        self.rows = rows
        self.forced = {}
        y = 0
        for row in rows:
            extents = [block.parts[name].primitive.canvas.extent() for name in row]
            if len(row) == 1:
                block.place(row[0], -(extents[0].width() // 2), y)
            elif len(row) == 2:
                block.place(row[0], -(pair_gap // 2) - extents[0].width(), y)
                block.place(row[1], pair_gap // 2, y)
                self.forced[row[0]], self.forced[row[1]] = "left", "right"
            else:
                raise FloorplanError(f"a row holds one or two parts, not {len(row)}")
            y += max(extent.height() for extent in extents) + row_gap
        self.top = y - row_gap
        self.parts = [block[name] for row in rows for name in row]
        left = min(part.box().left for part in self.parts)
        right = max(part.box().right for part in self.parts)
        self.left = Channel("left", left - channel_gap - LINE3 // 2, -1)
        self.right = Channel("right", right + channel_gap + LINE3 // 2, +1)
        self.slots = Slots()
        self.crossings = []
        self.counts = {}

    def channel(self, side):
        return self.left if side == "left" else self.right

    def tap(self, prefer):
        """Every part's tracks and rings onto the channels."""
        counts = self.counts
        for part in self.parts:
            name = part.instance.name
            ports = track_ports(part)
            sides = choose_sides(part, ports, counts, prefer, self.forced.get(name))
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
                joined[key] = self.channel(side).add(Tap(net, track.center().y, "track", start, track, name))

            # A met1 pad, as on a resistor's head, takes a via1 and a met2 stub out of its own side of the part.
            middle = part.box().center().x
            for port, point in pad_ports(part):
                side = self.forced.get(name) or ("left" if point.x < middle else "right")
                net = net_of(part, port)
                via1(self.block.top, point.x, point.y)
                half = mos.TRACK // 2
                stub = db.Box(point.x - mos.VIA_REACH, point.y - half, point.x + mos.VIA_REACH, point.y + half)
                start = stub.right - 10 if side == "left" else stub.left + 10
                heights[side].append(point.y)
                counts[(net, side)] = counts.get((net, side), 0) + 1
                self.channel(side).add(Tap(net, point.y, "track", start, stub, name))

            # A part of two rings, a gate or a transmission gate, has its p+ ring left and its n+ ring right.
            rings = ring_ports(part)
            for port, kind, ring in rings:
                net = net_of(part, port)
                if name in self.forced:
                    side = self.forced[name]
                elif len(rings) == 2:
                    side = "left" if kind == "p" else "right"
                else:
                    side = "left" if counts.get((net, "left"), 0) > counts.get((net, "right"), 0) else "right"
                counts[(net, side)] = counts.get((net, side), 0) + 1
                y = ring_height(ring, heights[side])
                start = ring.left + guardring.TAP_WIDTH // 2 if side == "left" else ring.right - guardring.TAP_WIDTH // 2
                self.channel(side).add(Tap(net, y, "ring", start, owner=name))

    def cross(self, ports):
        """One met4 wire over the column for each net that both channels need, the ports on the right."""
        for net in self.left.nets():
            if net not in self.right.nets() and net not in ports:
                continue
            low, high = self.left.span(net)
            if net in self.right.nets():
                other_low, other_high = self.right.span(net)
                low, high = max(low, other_low), min(high, other_high)
            y = self.slots.take((low + high) // 2, 0, self.top)
            self.crossings.append((net, y))
            self.left.add(Tap(net, y, "met4"))
            self.right.add(Tap(net, y, "met4"))
        if missing := [net for net in ports if net not in self.right.nets()]:
            raise FloorplanError(f"ports {' '.join(missing)} reach neither channel")

    def route(self):
        """Positions and via leaning in both channels."""
        for channel in (self.left, self.right):
            channel.assign()
            channel.lean()

    def draw(self, canvas):
        for net, y in self.crossings:
            box(canvas, tech.MET4, self.left.x(net) - LINE4 // 2, y - LINE4 // 2,
                self.right.x(net) + LINE4 // 2, y + LINE4 // 2)
        self.left.draw(canvas)
        self.right.draw(canvas)

    def labels(self, nets, bottom=()):
        """One met3 label a net: ports of bottom at a line's lower end, the rest at its upper end."""
        found = {}
        for net in dict.fromkeys(list(nets) + self.left.nets() + self.right.nets()):
            channel = self.right if net in self.right.nets() else self.left
            low, high = channel.span(net)
            found[net] = (tech.MET3_LABEL, channel.x(net), low if net in bottom else high)
        return found


def check_listed(block, listed):
    """The floorplan's names against the schematic's instances, both ways."""
    if extra := [name for name in listed if name not in block.parts]:
        raise FloorplanError(f"the floorplan places {' '.join(extra)}, which the schematic of {block.name} lacks")
    if missing := [name for name in block.parts if name not in listed]:
        raise FloorplanError(f"the floorplan of {block.name} does not place {' '.join(missing)}")


def ports_of(expanded, name):
    """The ports of a .subckt in an expanded netlist, in order."""
    for line in Path(expanded).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise FloorplanError(f"{expanded} has no .subckt {name}")


def draw_column(cell, rows, schematic, expanded, path, row_gap, pair_gap, channel_gap):
    """A block of one column and its two channels, every port ending on the right, written to path."""
    block = Block(cell, schematic, expanded)
    check_listed(block, [name for row in rows for name in row])
    ports = ports_of(expanded, cell)

    # Parts, channels and ports on the right
    column = Column(block, rows, row_gap, pair_gap, channel_gap)
    column.tap(lambda part, port, net: "right" if net in ports else None)
    column.cross(ports)
    column.route()

    # Wires and labels
    column.draw(block.top)
    block.finish(column.labels(ports), path)
    return block, column.left, column.right

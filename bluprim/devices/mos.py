# ==============================================================================
# mos.py                     MOS finger rows and matched arrays of them
# ==============================================================================

import dataclasses

from .. import guardring, names, tech
from ..cell import Primitive
from ..geometry import Canvas, SizeError, centred, snap, to_nm, via1
from ..pattern import DUMMY, PatternError, parse

# ------------------------------------------------------------------------------
# Pitches derived from the rules
# ------------------------------------------------------------------------------

INNER         = 2 * tech.LICON_11_GATE + tech.LICON_1_SIZE                 # diffusion between two gates
OUTER         = max(tech.LICON_11_GATE + tech.LICON_1_SIZE + tech.LICON_5C_DIFF_ONE, tech.POLY_7_DIFF_OVERHANG)
STRIP         = tech.MCON_1_SIZE + 2 * tech.MET1_4_MCON                    # met1 over a contact column
BAR_HEIGHT    = tech.LICON_1_SIZE + 2 * tech.LICON_8A_POLY_ONE
BAR_WIDTH     = tech.LICON_1_SIZE + 2 * tech.LICON_8_POLY
LEVEL_PITCH   = BAR_HEIGHT + tech.POLY_2_SPACE
TRACK         = tech.VIA_1A_SIZE + 2 * tech.MET2_4_VIA
TRACK_PITCH   = TRACK + tech.MET2_2_SPACE
STRAP         = tech.VIA_1A_SIZE + 2 * tech.VIA_4A_MET1
STRAP_PITCH   = STRAP + tech.MET1_2_SPACE
VIA_REACH     = tech.VIA_1A_SIZE // 2 + tech.VIA_5A_MET1_ONE              # met1 pad beyond a via's centre
TRACK_GAP     = 150                                                          # diffusion edge to the nearest track


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Size:
    """One unit transistor: fingers gate fingers, each w wide and l long (nm)."""

    kind: str
    w: int
    l: int
    fingers: int

    @property
    def model(self):
        return tech.MODEL[self.kind]

    @property
    def well(self):
        return self.kind.startswith("pfet")


def size(kind, w, l, fingers=1, kit=tech.KIT):
    """Check a requested unit size against the kit, and return it in nm."""
    if kit != tech.KIT:
        raise SizeError(f"kit {kit!r} is not drawn by bluprim, which draws for {tech.KIT}")
    short = {model: name for name, model in tech.MODEL.items()}
    kind = short.get(kind, kind)
    if kind not in tech.MODEL:
        raise SizeError(f"device type {kind!r} is not one of {', '.join(tech.MODEL)}")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise SizeError(f"fingers = {fingers!r} must be a whole number of 1 or more")
    return Size(kind, to_nm(w, "W", tech.DEVICE_W_MIN, end=tech.DEVICE_W_END),
                to_nm(l, "L", tech.DEVICE_L_MIN, end=tech.DEVICE_L_END), fingers)


# ------------------------------------------------------------------------------
# Devices and nets
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Terminals:
    drain: str
    gate: str
    source: str


@dataclasses.dataclass(frozen=True)
class Device:
    """One gate finger as the schematic lists it."""

    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: int
    l: int
    dummy: bool = False


# ------------------------------------------------------------------------------
# Diffusion regions of a row
# ------------------------------------------------------------------------------

def regions(gates, nets, text="", row=1):
    """The net of every diffusion region of a row of gate letters, or a PatternError where neighbours clash.

    Regions alternate between source and drain along the devices, so one choice per row decides them all:
    whether the first region is a source. Dummies take the net of the region beside them.
    """
    active = [n for n, letter in enumerate(gates) if letter != DUMMY]
    first, last = active[0], active[-1]
    if any(gates[n] == DUMMY for n in range(first, last + 1)):
        raise PatternError(f"row {row} of the pattern {text} has a dummy between its devices")
    choices = []
    for source_first in (True, False):
        found, fault = [None] * (len(gates) + 1), None
        for place in range(first, last + 2):
            is_source = ((place - first) % 2 == 0) == source_first
            beside = [gates[n] for n in (place - 1, place) if first <= n <= last]
            wanted = {nets[letter].source if is_source else nets[letter].drain for letter in beside}
            if len(wanted) > 1:
                fault = f"devices {' and '.join(sorted(set(beside)))} would share a diffusion of the nets {' and '.join(sorted(wanted))}"
                break
            found[place] = wanted.pop()
        if fault:
            choices.append((None, fault))
            continue
        for place in range(first):
            found[place] = found[first]
        for place in range(last + 2, len(gates) + 1):
            found[place] = found[last + 1]
        sources = {nets[gates[first]].source}
        choices.append((found, (found[first] in sources) + (found[last + 1] in sources)))
    usable = [(score, n, found) for n, (found, score) in enumerate(choices) if found]
    if not usable:
        raise PatternError(f"row {row} of the pattern {text} cannot be drawn on shared diffusion: {choices[0][1]}; "
                           "give each unit an even number of fingers")
    return max(usable, key=lambda choice: (choice[0], -choice[1]))[2]


# ------------------------------------------------------------------------------
# One row, drawn with its gates upwards from a diffusion at y = 0 to w
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Row:
    gates: list         # letter of every finger
    nets: list          # net of every diffusion region
    gate_nets: list     # net of every finger
    levels: dict        # gate net: level of its contact bar
    size: Size
    widths: list = None  # width of every finger where they differ; size.w is the widest
    internal: tuple = ()  # nets of regions that join two fingers only, and take no contact

    def width(self, n):
        return self.widths[n] if self.widths else self.size.w

    def band(self, n):
        """The bottom and top of finger n's channel, centred on the row."""
        low = snap((self.size.w - self.width(n)) / 2, "down")
        return low, low + self.width(n)

    def beside(self, place):
        return [n for n in (place - 1, place) if 0 <= n < len(self.gates)]

    def region_band(self, place):
        """The part of a diffusion region that both fingers beside it share, where its contacts go."""
        bands = [self.band(n) for n in self.beside(place)]
        return max(low for low, _ in bands), min(high for _, high in bands)

    @property
    def clear(self):
        """From the diffusion's top edge to the lowest poly contact, the p+ rule for both kinds so that rows of both align."""
        metal = 2 * tech.MET1_5_MCON_ONE + tech.MET1_2_SPACE - tech.LICON_5A_DIFF
        return max(tech.LICON_9_POLY_PDIFF, tech.LICON_14_POLY_DIFF, metal)

    def inner(self, place):
        """Width of the diffusion between fingers place - 1 and place: wider where it steps between two widths."""
        if self.width(place - 1) == self.width(place):
            return INNER
        return max(INNER, tech.POLY_7_DIFF_OVERHANG + tech.POLY_4_DIFF)

    def gate_x(self, n):
        return OUTER + n * self.size.l + sum(self.inner(place) for place in range(1, n + 1))

    @property
    def length(self):
        return self.gate_x(len(self.gates) - 1) + self.size.l + OUTER

    def contact_x(self, place):
        """Left edge of the contact column of a diffusion region."""
        if place == 0:
            return OUTER - tech.LICON_11_GATE - tech.LICON_1_SIZE
        return self.gate_x(place - 1) + self.size.l + tech.LICON_11_GATE

    def bar_bottom(self, level):
        return self.size.w + self.clear - tech.LICON_8A_POLY_ONE + level * LEVEL_PITCH

    @property
    def top(self):
        """The top of the highest gate bar."""
        return self.bar_bottom(max(self.levels.values())) + BAR_HEIGHT

    def groups(self):
        """Runs of neighbouring fingers on one gate net: (first, last, net, dummy)."""
        found = []
        for n, net in enumerate(self.gate_nets):
            dummy = self.gates[n] == DUMMY
            if found and found[-1][2] == net and found[-1][3] == dummy:
                found[-1][1] = n
            else:
                found.append([n, n, net, dummy])
        return [tuple(group) for group in found]


@dataclasses.dataclass
class Drawn:
    """Where the composer must reach a row: met1 strips down to tracks, risers up, dummy ties out."""

    strips: list = dataclasses.field(default_factory=list)   # (left, bottom, net)
    risers: list = dataclasses.field(default_factory=list)   # (centre, bottom, net)
    ties: list = dataclasses.field(default_factory=list)     # (left, bottom, right, top) of a dummy's li bar


def draw_row(canvas, row):
    """Draw one row in its own coordinates. Returns what the composer wires."""
    size, drawn = row.size, Drawn()
    w, l = size.w, size.l

    # Diffusion and implant
    for place in range(len(row.nets)):
        left = 0 if place == 0 else row.gate_x(place - 1) + l
        right = row.length if place == len(row.gates) else row.gate_x(place)
        bottom, top = row.region_band(place)
        canvas.rect(tech.DIFF, left, bottom, right, top)

        # A wider finger's diffusion steps down short of its narrower neighbour, whose field poly needs poly.4.
        for n in row.beside(place):
            if row.band(n) != (bottom, top):
                near, reach = (right, left + tech.POLY_4_DIFF) if n == place else (left, right - tech.POLY_4_DIFF)
                low, high = row.band(n)
                canvas.rect(tech.DIFF, min(near, reach), low, max(near, reach), high)
    for n in range(len(row.gates)):
        bottom, top = row.band(n)
        canvas.rect(tech.DIFF, row.gate_x(n), bottom, row.gate_x(n) + l, top)
    grow = tech.PSDM_5A_DIFF
    canvas.rect(tech.PSDM if size.well else tech.NSDM, -grow, -grow, row.length + grow, w + grow)

    # Source and drain contacts
    for place, net in enumerate(row.nets):
        if net in row.internal:
            continue
        bottom, top = row.region_band(place)
        rows = [bottom + y for y in centred(top - bottom, tech.LICON_1_SIZE, tech.LICON_2_SPACE, tech.LICON_5A_DIFF)]
        low, high = rows[0], rows[-1] + tech.LICON_1_SIZE
        li_low, li_high = low - tech.LI_5_CONTACT_ONE, high + tech.LI_5_CONTACT_ONE
        short = least_length(tech.LI_6_AREA, tech.LI_1_WIDTH) - (li_high - li_low)
        if short > 0:
            li_low, li_high = li_low - snap(short / 2, "up"), li_high + snap(short / 2, "up")
        mcons = [low + y for y in centred(high - low, tech.MCON_1_SIZE, tech.MCON_2_SPACE)]
        x = row.contact_x(place)
        for y in rows:
            canvas.rect(tech.LICON, x, y, x + tech.LICON_1_SIZE, y + tech.LICON_1_SIZE)
        canvas.rect(tech.LI, x, li_low, x + tech.LI_1_WIDTH, li_high)
        for y in mcons:
            canvas.rect(tech.MCON, x, y, x + tech.MCON_1_SIZE, y + tech.MCON_1_SIZE)
        top = mcons[-1] + tech.MCON_1_SIZE + tech.MET1_5_MCON_ONE
        canvas.rect(tech.MET1, x - tech.MET1_4_MCON, mcons[0] - tech.MET1_5_MCON_ONE, x - tech.MET1_4_MCON + STRIP, top)
        drawn.strips.append((x - tech.MET1_4_MCON, top, net))

    # Gate fingers and contact bars
    npc = None
    for first, last, net, dummy in row.groups():
        bottom = row.bar_bottom(row.levels[net])
        for n in range(first, last + 1):
            canvas.rect(tech.POLY, row.gate_x(n), -tech.POLY_8_ENDCAP, row.gate_x(n) + l, bottom + BAR_HEIGHT)
        left, right = row.gate_x(first), row.gate_x(last) + l
        if right - left < BAR_WIDTH:
            extra = snap((BAR_WIDTH - (right - left)) / 2, "up")
            left, right = left - extra, right + extra
        canvas.rect(tech.POLY, left, bottom, right, bottom + BAR_HEIGHT)
        y = bottom + tech.LICON_8A_POLY_ONE
        spots = [left + x for x in centred(right - left, tech.LICON_1_SIZE, tech.LICON_2_SPACE, tech.LICON_8_POLY)]
        for x in spots:
            canvas.rect(tech.LICON, x, y, x + tech.LICON_1_SIZE, y + tech.LICON_1_SIZE)
        li_left, li_right = spots[0] - tech.LI_5_CONTACT_ONE, spots[-1] + tech.LICON_1_SIZE + tech.LI_5_CONTACT_ONE
        short = least_length(tech.LI_6_AREA, tech.LI_1_WIDTH) - (li_right - li_left)
        if short > 0:
            li_left, li_right = li_left - snap(short / 2, "up"), li_right + snap(short / 2, "up")
        canvas.rect(tech.LI, li_left, y, li_right, y + tech.LI_1_WIDTH)
        reach = tech.NPC_POLY_CONTACT
        box = (spots[0] - reach, y - reach, spots[-1] + tech.LICON_1_SIZE + reach, y + tech.LICON_1_SIZE + reach)
        npc = box if npc is None else (min(npc[0], box[0]), min(npc[1], box[1]), max(npc[2], box[2]), max(npc[3], box[3]))
        if dummy:
            drawn.ties.append((li_left, y, li_right, y + tech.LI_1_WIDTH))
            continue
        centre = snap((left + right) / 2)
        half = tech.MCON_1_SIZE // 2
        canvas.rect(tech.MCON, centre - half, y, centre + half, y + tech.MCON_1_SIZE)
        drawn.risers.append((centre, y - tech.MET1_5_MCON_ONE, net))
    canvas.rect(tech.NPC, *npc)
    return drawn


def least_length(area, width):
    """The least length on the grid of a strip of width whose area exceeds area."""
    return snap(area / width, "up") + tech.GRID


# ------------------------------------------------------------------------------
# Matched arrays
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Array:
    """A drawn array: its devices, its labelled ports and its ring."""

    devices: list
    ports: dict         # net: (layer, x, y) of its label
    ring: object
    centroids: dict     # letter: (x, y) in nm of its gates' mean
    tracks: list        # (y, net) of every met2 track
    left: int           # where the tracks start and end
    right: int


def plan_rows(size, pattern, nets, body):
    """A Row for every row of the pattern, with the gate bar levels that the whole array shares."""
    gate_rows = [[unit for unit in units for _ in range(size.fingers)] for units in pattern.rows]
    off = nets.get(DUMMY, Terminals(body, body, body)).gate
    order = [off] + [nets[letter].gate for letter in pattern.letters]
    levels = {net: n for n, net in enumerate(dict.fromkeys(order))}
    found = []
    for number, gates in enumerate(gate_rows, 1):
        places = regions(gates, nets, pattern.text, number)
        gate_nets = [off if letter == DUMMY else nets[letter].gate for letter in gates]
        used = {net: levels[net] for net in gate_nets}
        squeezed = {net: n for n, net in enumerate(sorted(used, key=levels.get))}
        found.append(Row(gates, places, gate_nets, squeezed, size))
    return found


def draw_array(canvas, size, pattern, nets, body, ring_kind=None, prefix=""):
    """Draw the pattern's rows, their tracks, straps and guard ring, and label every net once."""
    array = draw_rows(canvas, plan_rows(size, pattern, nets, body), nets, body, ring_kind, prefix)
    check_centroids(pattern, array.centroids)
    return array


def draw_rows(canvas, rows, nets, body, ring_kind=None, prefix=""):
    """Draw rows with their tracks, straps and guard ring, and label every net once.

    nets gives each letter's Terminals. Rows alternate upright and mirrored, so that every two rows face
    each other across their gate tracks; drain and source tracks lie on the far side of each row.
    """
    size = rows[0].size
    ring_kind = ring_kind or ("n" if size.well else "p")
    tracks = []          # (y, net, owner) of every met2 track; a row owns its own, a pair its gate tracks
    wiring = []          # (Drawn, placement view) of every row
    centres = {}         # letter: [(x, y)] of its gate fingers
    devices = []
    y = 0

    # Rows, two by two
    for pair in range(0, len(rows), 2):
        lower = rows[pair]
        upper = rows[pair + 1] if pair + 1 < len(rows) else None
        below = track_nets(lower, nets)
        origin = y + len(below) * TRACK_PITCH - tech.MET2_2_SPACE // 2 + TRACK_GAP
        for n, net in enumerate(below):
            tracks.append((origin - TRACK_GAP - TRACK // 2 - n * TRACK_PITCH, net, ("row", pair)))
        # Each row has gate tracks of its own, so that risers from both rows at one x never meet.
        first_gate = origin + lower.top + 200
        gate_nets = [(net, pair) for net in gate_track_nets(lower)]
        gate_nets += [(net, pair + 1) for net in reversed(gate_track_nets(upper))] if upper else []
        split = max(0, 2 * VIA_REACH + tech.MET1_2_SPACE - TRACK_PITCH)
        for n, (net, owner) in enumerate(gate_nets):
            tracks.append((first_gate + n * TRACK_PITCH + split * (owner != pair), net, ("gate", owner)))
        placed = [(lower, origin, False)]
        if upper:
            mirror = first_gate + (len(gate_nets) - 1) * TRACK_PITCH + split + 200 + upper.top
            placed.append((upper, mirror, True))
            above = track_nets(upper, nets)
            for n, net in enumerate(above):
                tracks.append((mirror + TRACK_GAP + TRACK // 2 + n * TRACK_PITCH, net, ("row", pair + 1)))
            y = mirror + TRACK_GAP + len(above) * TRACK_PITCH + tech.MET2_2_SPACE // 2
        else:
            y = first_gate + len(gate_nets) * TRACK_PITCH
        for number, (row, at, mirrored) in enumerate(placed, pair):
            view = canvas.placed(0, at, mirrored)
            wiring.append((number, row, draw_row(view, row), view, at, mirrored))
            for n, letter in enumerate(row.gates):
                x = row.gate_x(n) + size.l / 2
                middle = sum(row.band(n)) / 2
                centre_y = at - middle if mirrored else at + middle
                if letter != DUMMY:
                    centres.setdefault(letter, []).append((x, centre_y))
                devices.append(finger_device(prefix, number, n, row, nets, body))

    # Strips and risers to their tracks
    for number, row, drawn, view, at, mirrored in wiring:
        sense = -1 if mirrored else 1

        def local(net, owner):
            return [sense * (track - at) for track, name, whose in tracks if name == net and whose == owner]

        for left, top, net in drawn.strips:
            reach = local(net, ("row", number))
            bottom = min(reach) - VIA_REACH
            view.rect(tech.MET1, left, bottom, left + STRIP, top)
            for y in reach:
                via1(view, left + STRIP // 2, y)
        for centre, bottom, net in drawn.risers:
            reach = local(net, ("gate", number))
            half = STRIP // 2
            view.rect(tech.MET1, centre - half, bottom, centre + half, max(reach) + VIA_REACH)
            for y in reach:
                via1(view, centre, y)

    # Straps joining the tracks of one net
    content = canvas.extent()
    joined = [net for net in dict.fromkeys(name for _, name, _ in tracks) if net != body and sum(name == net for _, name, _ in tracks) > 1]
    straps = {}
    for n, net in enumerate(joined):
        offset = tech.MET1_2_SPACE + STRAP // 2 + n * STRAP_PITCH
        straps[net] = (content.left - offset, content.right + offset)
        levels = [y for y, name, _ in tracks if name == net]
        for x in straps[net]:
            canvas.rect(tech.MET1, x - STRAP // 2, min(levels) - VIA_REACH, x + STRAP // 2, max(levels) + VIA_REACH)
            for y in levels:
                via1(canvas, x, y)
    span = canvas.extent()

    # Guard ring
    ring = guardring.around(canvas, span, ring_kind, body)
    half = TRACK // 2
    for y, net, _ in tracks:
        if net == body:
            canvas.rect(tech.MET2, ring.left_x - VIA_REACH, y - half, ring.right_x + VIA_REACH, y - half + TRACK)
            via1(canvas, ring.left_x, y)
            via1(canvas, ring.right_x, y)
        else:
            ends = straps.get(net, (content.left, content.right))
            canvas.rect(tech.MET2, ends[0] - VIA_REACH, y - half, ends[1] + VIA_REACH, y - half + TRACK)
    li_hole = ring.li_inner
    for number, row, drawn, view, at, mirrored in wiring:
        for left, bottom, right, top in drawn.ties:
            if left < row.length / 2:
                view.rect(tech.LI, li_hole[0] - tech.LI_1_WIDTH // 2, bottom, right, top)
            else:
                view.rect(tech.LI, left, bottom, li_hole[2] + tech.LI_1_WIDTH // 2, top)

    # Labels
    ports = {body: (tech.MET1_LABEL, ring.left_x, (ring.outer[1] + ring.outer[3]) // 2)}
    for y, net, _ in tracks:
        if net not in ports:
            ends = straps.get(net, (content.left, content.right))
            ports[net] = (tech.MET2_LABEL, ends[0], y)
    for net, (layer, x, y) in ports.items():
        canvas.text(layer, net, x, y)
    centroids = {letter: (sum(x for x, _ in spots) / len(spots), sum(y for _, y in spots) / len(spots)) for letter, spots in centres.items()}
    return Array(devices, ports, ring, centroids, [(y, net) for y, net, _ in tracks],
                 (min(ends[0] for ends in straps.values()) if straps else content.left) - VIA_REACH,
                 (max(ends[1] for ends in straps.values()) if straps else content.right) + VIA_REACH)


def track_nets(row, nets):
    """The source and drain nets of a row that reach a track, source first."""
    sources = [nets[letter].source for letter in sorted(set(row.gates) - {DUMMY})]
    found = dict.fromkeys(sources + sorted(set(row.nets) - set(sources)))
    return [net for net in found if net not in row.internal]


def gate_track_nets(row):
    """The row's gate nets, nearest track first in the order of their contact bars."""
    return sorted({net for n, net in enumerate(row.gate_nets) if row.gates[n] != DUMMY}, key=row.levels.get)


def finger_device(prefix, row_number, n, row, nets, body):
    letter = row.gates[n]
    left, right = row.nets[n], row.nets[n + 1]
    source, drain = (left, right) if letter == DUMMY or left == nets[letter].source else (right, left)
    name = f"{prefix}{'dummy' if letter == DUMMY else letter}_{row_number + 1}_{n + 1}"
    return Device(name, row.size.model, drain, row.gate_nets[n], source, body, row.width(n), row.size.l, letter == DUMMY)


def check_centroids(pattern, centroids):
    """A drawn array whose matched devices' centres differ by a grid step or more is a generator fault."""
    if len(centroids) < 2 or not pattern_wants_centroid(pattern):
        return
    first, *others = sorted(centroids)
    for letter in others:
        apart = max(abs(a - b) for a, b in zip(centroids[first], centroids[letter]))
        if apart >= tech.GRID:
            raise PatternError(f"the drawn centroids of {first} and {letter} lie {apart:g} nm apart in the pattern {pattern.text}")


def pattern_wants_centroid(pattern):
    first, *others = pattern.letters
    return all(pattern.centroid(letter) == pattern.centroid(first) for letter in others)


# ------------------------------------------------------------------------------
# Single transistor
# ------------------------------------------------------------------------------

def transistor(name, kind, w, l, fingers=1, canvas=None):
    """One device of fingers gate fingers on shared diffusion, with its drain, gate and source on tracks, in its ring."""
    names.cell(name)
    size_ = size(kind, w, l, fingers)
    rail = "VDD" if size_.well else "VSS"
    canvas = canvas or Canvas(name)
    array = draw_array(canvas, size_, parse("A", dummies=False), {"A": Terminals("D", "G", "S")}, rail)
    return Primitive(name, canvas, ["D", "G", "S", rail], array.ports, array.devices)

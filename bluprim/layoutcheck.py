# ==============================================================================
# layoutcheck.py             Centroid, dummy, switch and guard-ring check of a GDS
# ==============================================================================

# The check reads the drawn geometry and the cell's schematic only; it never
# sees the generator's placement data, so a generator fault cannot hide itself.

import argparse
import dataclasses
import re
import sys
from pathlib import Path

import klayout.db as db

from . import tech

MOS_MODELS = set(tech.MODEL.values())
MOS_NAME   = re.compile(r"__[np]fet_")          # a kit MOS model, drawn or not
MIM_NAME   = re.compile(r"__cap_mim_")
RES_MODELS = set(tech.RES_XHIGH_MODELS.values())
RES_NAME   = re.compile(r"__res_xhigh_po")
RES_DEVICE = "res_xhigh_po"                      # the extractor's class name
TOLERANCE  = 1e-6                                # nm, for sums of half nm


class InputError(Exception):
    """A file the check cannot read: missing, garbled, or naming no cell or device."""

    def __init__(self, path, fault):
        super().__init__(f"{path}: {fault}")


# ------------------------------------------------------------------------------
# Schematic netlist
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Schematic:
    """One MOS instance of the .subckt, with its nets in upper case."""

    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: int
    l: int

    @property
    def dummy(self):
        return self.drain == self.source


@dataclasses.dataclass(frozen=True)
class Capacitor:
    """One MiM unit of the .subckt: top and bottom plate nets in upper case, and its sides in nm."""

    name: str
    top: str
    bottom: str
    w: int
    l: int

    @property
    def dummy(self):
        return self.top == self.bottom


@dataclasses.dataclass(frozen=True)
class Resistor:
    """One res_xhigh_po body of the .subckt: its two ends and its substrate net, in upper case."""

    name: str
    model: str
    a: str
    b: str
    body: str


@dataclasses.dataclass
class Netlist:
    """The devices of one .subckt that the check reads, and the count of other kit devices."""

    mos: list
    capacitors: list
    resistors: list
    skipped: int


def length(text, path, number):
    """A w= or l= value in um, as whole nm."""
    try:
        value = float(text)
    except ValueError:
        raise InputError(path, f"line {number}: {text!r} is not a length in um") from None
    return int(round(value * 1000))


def read_netlist(path, cell):
    """The MOS, MiM and res_xhigh_po devices of the .subckt named cell, with the subcircuits it calls expanded."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise InputError(path, "no such netlist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(path, f"not a readable netlist ({error})") from None

    # Continuation lines
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    # Subcircuits
    cells, inside, order = {}, None, []
    for number, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) >= 2 and inside is None:
            inside = words[1].lower()
            if inside in cells:
                raise InputError(path, f"line {number}: .subckt {words[1]} is defined twice")
            cells[inside] = ([net.upper() for net in words[2:]], [])
            order.append(words[1])
        elif keyword == ".ends" and inside is not None:
            inside = None
        elif keyword.startswith("x") and inside is not None:
            cells[inside][1].append((number, words))
        else:
            raise InputError(path, f"line {number} is not read by the layout check: {line[:60]!r}")
    if inside is not None:
        raise InputError(path, f".subckt {inside} has no .ends")
    if cell.lower() not in cells:
        shown = " ".join(order) or "none"
        raise InputError(path, f"no .subckt {cell} (subcircuits found: {shown})")
    found, skipped = flattened(cells, cell.lower(), {}, "", path, ())
    if not found and not skipped:
        raise InputError(path, f".subckt {cell} has no device")
    kinds = [[device for device in found if isinstance(device, kind)] for kind in (Schematic, Capacitor, Resistor)]
    return Netlist(*kinds, skipped)


def flattened(cells, name, mapping, prefix, path, within):
    """The devices of a subcircuit with every call of another one in the file expanded, and the count skipped.

    mapping gives the nets of its ports in the caller; its inner nets take the instance path as a prefix.
    """
    ports, statements = cells[name]
    found, skipped = [], 0
    for number, words in statements:
        first = next((n for n, word in enumerate(words) if "=" in word), len(words))
        model = words[first - 1].lower() if first >= 2 else ""
        if model in cells:
            if model in within or model == name:
                raise InputError(path, f"line {number}: {words[0]} calls {words[first - 1]}, which calls itself")
            nets = [net.upper() for net in words[1:first - 1]]
            inner_ports = cells[model][0]
            if len(nets) != len(inner_ports):
                raise InputError(path, f"line {number}: {words[0]} gives {len(nets)} nets to {words[first - 1]}, "
                                       f"which has {len(inner_ports)} ports")
            outer = [mapping.get(net, prefix + net) for net in nets]
            inner, count = flattened(cells, model, dict(zip(inner_ports, outer)), f"{prefix}{words[0].upper()}/",
                                     path, within + (name,))
            found += inner
            skipped += count
            continue
        device = parse_instance(words, path, number)
        if device is None:
            skipped += 1
            continue
        fields = {field.name: getattr(device, field.name) for field in dataclasses.fields(device)}
        for key in ("drain", "gate", "source", "body", "top", "bottom", "a", "b"):
            if key in fields:
                fields[key] = mapping.get(fields[key], prefix + fields[key])
        fields["name"] = prefix + fields["name"]
        found.append(type(device)(**fields))
    return found, skipped


def parse_instance(words, path, number):
    """A Schematic, Capacitor or Resistor for a line of a device the check reads, None for another kit device."""
    first = next((n for n, word in enumerate(words) if "=" in word), len(words))
    if first < 2:
        raise InputError(path, f"line {number}: {words[0]} names no model")
    model, nets = words[first - 1], words[1:first - 1]
    known = model in MOS_MODELS or model == tech.MIM_MODEL or model in RES_MODELS
    if not known:
        for family, pattern in (("MOS", MOS_NAME), ("MiM", MIM_NAME), ("res_xhigh_po", RES_NAME)):
            if pattern.search(model):
                raise InputError(path, f"line {number}: the {family} model {model} is not one the check extracts")
        return None
    values = {}
    for word in words[first:]:
        key, _, value = word.partition("=")
        if not key or not value:
            raise InputError(path, f"line {number}: {word!r} is not a key=value parameter")
        values[key.lower()] = value
    nets = [net.upper() for net in nets]
    name = words[0][1:]
    if model == tech.MIM_MODEL:
        if len(nets) != 2 or "w" not in values or "l" not in values:
            raise InputError(path, f"line {number}: a MiM line needs top and bottom plates, model, w= and l=")
        return Capacitor(name, *nets, length(values["w"], path, number), length(values["l"], path, number))
    if model in RES_MODELS:
        if len(nets) != 3 or "l" not in values:
            raise InputError(path, f"line {number}: a res_xhigh_po line needs two ends, the substrate, model and l=")
        length(values["l"], path, number)
        return Resistor(name, model, *nets)
    if len(nets) != 4 or "w" not in values or "l" not in values:
        raise InputError(path, f"line {number}: a MOS line needs drain, gate, source, body, model, w= and l=")
    drain, gate, source, body = nets
    return Schematic(name, model, drain, gate, source, body,
                     length(values["w"], path, number), length(values["l"], path, number))


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

LABELS = {tech.LI_LABEL: tech.LI, tech.MET1_LABEL: tech.MET1, tech.MET2_LABEL: tech.MET2, tech.MET3_LABEL: tech.MET3,
          tech.MET4_LABEL: tech.MET4}


def read_layout(path, name=None):
    """The layout and its named cell (or its one top cell), flattened, with only the top cell's labels."""
    path = Path(path)
    if not path.is_file():
        raise InputError(path, "no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(path, f"not a readable GDS ({str(error).splitlines()[0]})") from None
    if name is None:
        tops = [cell.name for cell in layout.top_cells()]
        if len(tops) != 1:
            raise InputError(path, f"has {len(tops)} top cells ({' '.join(tops) or 'none'}); name one with --cell")
        name = tops[0]
    cell = layout.cell(name)
    if cell is None:
        raise InputError(path, f"has no cell {name}")

    # Labels of the top cell alone, moved to fresh layers before flattening
    labels = {}
    for layer in LABELS:
        fresh = layout.layer()
        source = layout.find_layer(*layer)
        if source is not None:
            for shape in cell.shapes(source).each(db.Shapes.STexts):
                cell.shapes(fresh).insert(shape)
        labels[layer] = fresh
    cell.flatten(True)
    return layout, cell, labels


# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Finger:
    """One extracted gate finger: model, W and L in nm, net keys, gate box and diffusion."""

    model: str
    w: int
    l: int
    drain: str
    gate: str
    source: str
    box: db.Box
    band: int = -1       # index of the merged diffusion polygon under it
    ring: int = -1       # index of the innermost closed ring around it

    @property
    def dummy(self):
        return self.drain == self.source

    @property
    def x(self):
        return (self.box.left + self.box.right) / 2

    @property
    def y(self):
        return (self.box.bottom + self.box.top) / 2

    @property
    def centre(self):
        return self.box.center()

    @property
    def ends(self):
        return frozenset((self.drain, self.source))

    @property
    def extent(self):
        return self.box.bottom, self.box.top


@dataclasses.dataclass
class Body:
    """One extracted res_xhigh_po body: its end nets and where it lies."""

    a: str
    b: str
    box: db.Box
    ring: int = -1

    @property
    def centre(self):
        return self.box.center()

    @property
    def ends(self):
        return frozenset((self.a, self.b))


@dataclasses.dataclass
class Unit:
    """One extracted MiM unit: its capm box and the nets of its plates."""

    top: str
    bottom: str
    box: db.Box
    ring: int = -1

    @property
    def dummy(self):
        return self.top == self.bottom

    @property
    def centre(self):
        return self.box.center()

    @property
    def middle(self):
        """The exact centre, which may fall on a half nm."""
        return (self.box.left + self.box.right) / 2, (self.box.bottom + self.box.top) / 2

    @property
    def size(self):
        return tuple(sorted((self.box.width(), self.box.height())))


@dataclasses.dataclass
class Ring:
    """A closed ring: its tap polygon, the hole in it, and the name of the tap's net."""

    polygon: db.Polygon
    hole: db.Polygon
    net: str             # the tap's net name, "" where unlabelled

    @property
    def where(self):
        return at(self.polygon.bbox().center())


@dataclasses.dataclass
class Extracted:
    """What the extractor found in the flattened cell."""

    l2n: db.LayoutToNetlist
    tap: db.Region       # the extractor's tap layer, for probing ring nets
    fingers: list
    bodies: list
    units: list
    taps: list           # merged tap polygons


def labelled(key):
    return not key.startswith("$")


def net_key(net):
    """Nets are matched by name, so that one label on two pieces names one net; unlabelled nets keep their own."""
    if net is None:
        return "$unconnected"
    return net.name.upper() if net.name else net.expanded_name()


def terminal_boxes(l2n, circuit, name):
    """The bounding box of the named terminal's shapes of every device, by device id."""
    boxes = {}
    for net in circuit.each_net():
        for terminal in net.each_terminal():
            if terminal.terminal_def().name == name:
                shapes = db.Region()
                for region in l2n.shapes_of_terminal(terminal).values():
                    shapes += region
                boxes[terminal.device().id()] = boxes.get(terminal.device().id(), db.Box()) + shapes.bbox()
    return boxes


def extract(layout, cell, labels):
    """The gate fingers, resistor bodies, MiM units and merged tap polygons of the flattened cell."""

    # The nfets' bulk: a box over the whole cell, less the n-well
    bulk = layout.layer()
    cell.shapes(bulk).insert(cell.bbox().enlarged(1000, 1000))
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(spec, name):
        return l2n.make_layer(layout.layer(*spec), name)

    nwell     = layer(tech.NWELL, "nwell")
    diff      = layer(tech.DIFF, "diff")
    tap       = layer(tech.TAP, "tap")
    poly      = layer(tech.POLY, "poly")
    polyres   = layer(tech.POLYRES, "polyres")
    urpm      = layer(tech.URPM, "urpm")
    licon     = layer(tech.LICON, "licon")
    li        = layer(tech.LI, "li")
    mcon      = layer(tech.MCON, "mcon")
    met1      = layer(tech.MET1, "met1")
    via       = layer(tech.VIA1, "via")
    met2      = layer(tech.MET2, "met2")
    via2      = layer(tech.VIA2, "via2")
    met3      = layer(tech.MET3, "met3")
    via3      = layer(tech.VIA3, "via3")
    met4      = layer(tech.MET4, "met4")
    capm      = layer(tech.CAPM, "capm")
    nsdm      = layer(tech.NSDM, "nsdm")
    psdm      = layer(tech.PSDM, "psdm")
    substrate = l2n.make_layer(bulk, "substrate") - nwell
    texts = {spec: l2n.make_text_layer(index, f"text_{spec[0]}") for spec, index in labels.items()}

    # Devices
    # A resistor's body is no conductor between its heads, so poly connects only outside POLYRES.
    wiring = poly - polyres
    gate = poly & diff
    ngate, pgate = (gate & nsdm) - nwell, gate & psdm & nwell
    nsd, psd = ((diff - poly) & nsdm) - nwell, (diff - poly) & psdm & nwell
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor(tech.MODEL["nfet_01v8"]),
                        {"SD": nsd, "G": ngate, "P": wiring, "W": substrate})
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor(tech.MODEL["pfet_01v8"]),
                        {"SD": psd, "G": pgate, "P": wiring, "W": nwell})
    l2n.extract_devices(db.DeviceExtractorResistorWithBulk(RES_DEVICE, 1.0),
                        {"R": poly & polyres & urpm, "C": wiring, "W": substrate})

    # Connectivity
    # A via3 inside capm lands on the capacitor's top plate, one outside it on met3.
    plate_via, metal_via = via3 & capm, via3 - capm
    for region in (nsd, psd, tap, wiring, licon, li, mcon, met1, via, met2, via2, met3, plate_via, metal_via, met4,
                   capm, nwell, substrate):
        l2n.connect(region)
    for lower, upper in ((nsd, licon), (psd, licon), (tap, licon), (wiring, licon), (licon, li), (li, mcon),
                         (mcon, met1), (met1, via), (via, met2), (met2, via2), (via2, met3), (met3, metal_via),
                         (metal_via, met4), (capm, plate_via), (plate_via, met4)):
        l2n.connect(lower, upper)
    metals = {tech.LI: li, tech.MET1: met1, tech.MET2: met2, tech.MET3: met3, tech.MET4: met4}
    for spec, text in texts.items():
        l2n.connect(metals[LABELS[spec]], text)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell.name)

    # Fingers and resistor bodies, with nets keyed by name
    fingers, bodies = [], []
    devices = list(circuit.each_device()) if circuit is not None else []
    gates = terminal_boxes(l2n, circuit, "G") if devices else {}
    heads = {}
    if devices:
        for name in ("A", "B"):
            for key, box in terminal_boxes(l2n, circuit, name).items():
                heads[key] = heads.get(key, db.Box()) + box
    for device in devices:
        if device.device_class().name == RES_DEVICE:
            bodies.append(Body(net_key(device.net_for_terminal("A")), net_key(device.net_for_terminal("B")),
                               heads[device.id()]))
            continue
        nets = {name: net_key(device.net_for_terminal(name)) for name in ("D", "G", "S")}
        fingers.append(Finger(device.device_class().name, int(round(device.parameter("W") * 1000)),
                              int(round(device.parameter("L") * 1000)), nets["D"], nets["G"], nets["S"],
                              gates[device.id()]))
    fingers.sort(key=lambda finger: (finger.box.left, finger.box.bottom))
    bodies.sort(key=lambda body: (body.box.left, body.box.bottom))

    # MiM units, their plates probed at a point inside the capm
    units = []
    for polygon in db.Region(cell.begin_shapes_rec(layout.layer(*tech.CAPM))).merged().each():
        point = inner_point(polygon)
        top, bottom = l2n.probe_net(capm, point), l2n.probe_net(met3, point)
        units.append(Unit(net_key(top), net_key(bottom) if bottom is not None else "$no_met3", polygon.bbox()))
    units.sort(key=lambda unit: (unit.box.left, unit.box.bottom))

    # Diffusion under each finger
    bands = list(db.Region(cell.begin_shapes_rec(layout.layer(*tech.DIFF))).merged().each())
    for finger in fingers:
        finger.band = next((n for n, polygon in enumerate(bands) if polygon.inside(finger.centre)), -1)

    # Tap polygons
    taps = sorted(db.Region(cell.begin_shapes_rec(layout.layer(*tech.TAP))).merged().each(),
                  key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    return Extracted(l2n, tap, fingers, bodies, units, taps)


def extraction_faults(l2n):
    """Every warning or error of the extractor, such as a gate it ignored, as a finding."""
    findings = []
    for entry in l2n.each_log_entry():
        if entry.severity in (db.Severity.Warning, db.Severity.Error):
            where = f" at {at(entry.geometry.bbox().center() * 1000)}" if entry.geometry.num_points() else ""
            findings.append(Finding(False, "extract", f"{entry.message}{where}"))
    return findings


def inner_point(polygon):
    """A point inside a polygon, for probing its net."""
    piece = next(db.Region(polygon).decompose_convex_to_region().each())
    points = list(piece.each_point_hull())
    return db.Point(round(sum(p.x for p in points) / len(points)), round(sum(p.y for p in points) / len(points)))


def open_ring_gap(polygon):
    """Where a holeless tap polygon shaped as a ring with a side left out has its gap, or None.

    Such a polygon's bounding box less the polygon is one piece, spanning more than half the box each way,
    that reaches exactly one side of the box: the gap. A side cut in its middle is found the same way.
    """
    if polygon.holes() or polygon.is_box():
        return None
    outer = polygon.bbox()
    notch = list((db.Region(outer) - db.Region(polygon)).each())
    if len(notch) != 1:
        return None
    inside = notch[0].bbox()
    if 2 * inside.width() <= outer.width() or 2 * inside.height() <= outer.height():
        return None
    edges = {"left":   db.Box(outer.left, outer.bottom, outer.left + 1, outer.top),
             "right":  db.Box(outer.right - 1, outer.bottom, outer.right, outer.top),
             "bottom": db.Box(outer.left, outer.bottom, outer.right, outer.bottom + 1),
             "top":    db.Box(outer.left, outer.top - 1, outer.right, outer.top)}
    reached = {side: (db.Region(notch[0]) & db.Region(edge)).bbox() for side, edge in edges.items()}
    reached = {side: box for side, box in reached.items() if not box.empty()}
    if len(reached) != 1:
        return None
    (side, gap), = reached.items()
    middle = gap.center()
    return {"left": db.Point(outer.left, middle.y), "right": db.Point(outer.right, middle.y),
            "bottom": db.Point(middle.x, outer.bottom), "top": db.Point(middle.x, outer.top)}[side]


# ------------------------------------------------------------------------------
# Reporting
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Finding:
    """One line of the report."""

    passed: bool
    check: str
    text: str

    def line(self):
        return f"{'PASS' if self.passed else 'FAIL'} {self.check}: {self.text}"


def um(value):
    """A length in nm written in um, to the nm, or to the half nm where a mean falls there."""
    text = f"{value / 1000:.4f}"
    return text[:-1] if text.endswith("0") else text


def at(point):
    return f"({um(point.x)}, {um(point.y)})"


def at_xy(x, y):
    return f"({um(x)}, {um(y)})"


def count(number, word):
    return f"{number} {word}{'' if number == 1 else 's'}"


def short(model):
    return model.split("__")[-1]


def place_name(ring, rings):
    return f"in ring at {rings[ring].where}" if ring >= 0 else "outside every closed ring"


def size_name(value):
    return um(value).rstrip("0").rstrip(".")


def set_name(model, w, l, ring, rings):
    return f"{short(model)} W {size_name(w)} L {size_name(l)} {place_name(ring, rings)}"


def group_name(key):
    gate, ends = key[4], sorted(key[5])
    return f"{ends[0]}/{gate}/{ends[-1]}"


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def matched_sets(fingers, schematic):
    """The groups of one ring (model, W, L, gate, and drain and source either way) that share model, W and L, by set.

    A set is matched only where the schematic lists dummies of its model, W and L: a logic gate's like devices
    are not matched, while a matched primitive whose drawing lost its dummies still is.
    """
    groups = {}
    for finger in fingers:
        if not finger.dummy:
            groups.setdefault((finger.ring, finger.model, finger.w, finger.l, finger.gate, finger.ends), []).append(finger)
    sets = {}
    for key, members in groups.items():
        sets.setdefault(key[:4], {})[key] = members
    dummies = {(device.model, device.w, device.l) for device in schematic if device.dummy}
    order = sorted(sets, key=lambda key: (key[0], short(key[1]), key[2], key[3]))
    return {key: sets[key] for key in order if len(sets[key]) > 1 and key[1:] in dummies}


def mim_sets(units, capacitors):
    """The MiM units of one ring and one size that are not dummies, grouped by their plates' nets, by set.

    As for MOS devices, a set is matched only where the schematic lists dummy units of its size.
    """
    sets = {}
    for unit in units:
        if not unit.dummy:
            sets.setdefault((unit.ring, *unit.size), {}).setdefault((unit.top, unit.bottom), []).append(unit)
    dummies = {tuple(sorted((device.w, device.l))) for device in capacitors if device.dummy}
    return {key: sets[key] for key in sorted(sets) if len(sets[key]) > 1 and key[1:] in dummies}


def centroid_sets(sets, units, rings):
    """Every matched set of MOS fingers and of MiM units, as its name and the gate or unit centres of each group."""
    found = {}
    for (ring, model, w, l), groups in sets.items():
        found[set_name(model, w, l, ring, rings)] = {group_name(key): [(f.x, f.y) for f in members]
                                                     for key, members in groups.items()}
    for (ring, w, l), groups in units.items():
        title = f"{short(tech.MIM_MODEL)} {size_name(w)} x {size_name(l)} um {place_name(ring, rings)}"
        found[title] = {f"{top}/{bottom}": [unit.middle for unit in members]
                        for (top, bottom), members in groups.items()}
    return found


def check_centroids(sets, rings):
    """Each group's centroid against the others of its set, worst by x and by y.

    sets maps the name of a set to the centres of every group in it.
    """
    findings, worst = [], None
    for title, groups in sets.items():
        centres = [(sum(x for x, _ in spots) / len(spots), sum(y for _, y in spots) / len(spots))
                   for spots in groups.values()]
        xs, ys = [x for x, _ in centres], [y for _, y in centres]
        apart = (max(xs) - min(xs), max(ys) - min(ys))
        passed = all(value <= tech.GRID + TOLERANCE for value in apart)
        worst = apart if worst is None else (max(worst[0], apart[0]), max(worst[1], apart[1]))
        names = ", ".join(sorted(groups))
        findings.append(Finding(passed, "centroid",
                                f"{title}, {len(groups)} groups ({names}) centred at "
                                f"{at_xy(sum(xs) / len(xs), sum(ys) / len(ys))}: worst offset x {apart[0]:.1f} nm, "
                                f"y {apart[1]:.1f} nm (limit {tech.GRID} nm)"))
    return findings, worst


def check_units(units, capacitors):
    """The drawn MiM units against the schematic's, by count and size."""
    if not units and not capacitors:
        return []

    def shown(sizes):
        counted = {size: sizes.count(size) for size in sorted(set(sizes))}
        return ", ".join(f"{number} of {size_name(w)} x {size_name(l)} um" for (w, l), number in counted.items()) or "none"

    drawn = sorted(unit.size for unit in units)
    listed = sorted(tuple(sorted((device.w, device.l))) for device in capacitors)
    if drawn != listed:
        return [Finding(False, "mim", f"the layout draws {count(len(drawn), 'MiM unit')} ({shown(drawn)}), "
                                      f"the schematic lists {len(listed)} ({shown(listed)})")]
    return [Finding(True, "mim", f"{count(len(drawn), 'MiM unit')} ({shown(drawn)}) drawn as the schematic lists them")]


def check_rows(sets, fingers, rings):
    """Every row of a matched set starts and ends with a dummy on the same diffusion band."""
    findings = []
    for (ring, model, w, l), groups in sets.items():
        members = [finger for group in groups.values() for finger in group]
        rows = {}
        for finger in members:
            rows.setdefault((finger.band, finger.extent), []).append(finger)
        for (band, extent), gates in sorted(rows.items(), key=lambda item: item[0][1]):
            beside = [f for f in fingers if f.dummy and f.ring == ring and f.band == band and f.extent == extent]
            row = sorted(gates + beside, key=lambda finger: finger.x)
            missing = [side for side, finger in (("left", row[0]), ("right", row[-1])) if not finger.dummy]
            where = f"row at y {um(extent[0])} to {um(extent[1])} um of {set_name(model, w, l, ring, rings)}"
            if missing:
                ends = {"left": row[0], "right": row[-1]}
                spots = " and ".join(f"{side} at {at(ends[side].centre)}" for side in missing)
                findings.append(Finding(False, "dummies", f"{where} has no dummy at its {spots}"))
            else:
                findings.append(Finding(True, "dummies", f"{where}: {len(gates)} gates between "
                                                         f"{len(row) - len(gates)} dummies, one at each end"))
    return findings


def check_switches(fingers, schematic):
    """Each nfet and pfet on one pair of source and drain nets, as a sampling switch or a transmission gate.

    The schematic tells them apart. A sampling switch lists dummies on one of its nets, its hold net, with
    its phases as gates, and needs half-size nfet and pfet dummies drawn there; a transmission gate lists
    none there, and must have none drawn.
    """
    findings = []
    active = [f for f in fingers if not f.dummy]
    pairs = {}
    for finger in active:
        pairs.setdefault(finger.ends, {}).setdefault(finger.model, []).append(finger)
    nfet, pfet = tech.MODEL["nfet_01v8"], tech.MODEL["pfet_01v8"]
    for ends, halves in sorted(pairs.items(), key=lambda item: sorted(item[0])):
        if nfet not in halves or pfet not in halves:
            continue
        n_side, p_side = halves[nfet], halves[pfet]
        name = f"switch between {' and '.join(sorted(ends))} at {at(n_side[0].centre)}"
        gates = {model: {f.gate for f in side} for model, side in ((nfet, n_side), (pfet, p_side))}
        if any(len(found) != 1 for found in gates.values()):
            findings.append(Finding(False, "switch", f"{name}: its fingers of one kind have gates on several nets"))
            continue
        # The hold side is where the schematic puts dummies on the switch's phases
        phases = {*gates[nfet], *gates[pfet]}
        hold = sorted({device.drain for device in schematic if device.dummy and device.gate in phases} & ends)
        if not hold:
            findings.append(check_gate(ends, phases, fingers, n_side[0].centre))
            continue
        if len(hold) != 1:
            findings.append(Finding(False, "switch", f"{name}: the schematic lists dummies on both sides, "
                                                     "so its hold side is unknown"))
            continue
        hold = hold[0]
        faults = []
        for model, side, gate in ((nfet, n_side, *gates[pfet]), (pfet, p_side, *gates[nfet])):
            wanted = sum(f.w for f in side)
            lengths = {f.l for f in side}
            dummies = [f for f in fingers if f.dummy and f.model == model and f.drain == hold and f.gate == gate]
            width = sum(f.w for f in dummies)
            drawn = {f.l for f in dummies}
            if 2 * width != wanted or drawn != lengths:
                shown = f"W {um(width)} um" + (f", L {' '.join(um(l) for l in sorted(drawn))} um" if dummies else "")
                faults.append(f"{short(model)} dummy on {hold} with gate {gate} has {shown}, "
                              f"wants W {um(wanted / 2)} um, L {' '.join(um(l) for l in sorted(lengths))} um")
        if faults:
            findings.append(Finding(False, "switch", f"{name}: " + "; ".join(faults)))
        else:
            findings.append(Finding(True, "switch", f"{name}: half-size nfet and pfet dummies on the hold net {hold}"))
    return findings


def check_gate(ends, phases, fingers, where):
    """A transmission gate, whose schematic lists no dummy on its nets with its phases as gates, has none drawn."""
    name = f"transmission gate between {' and '.join(sorted(ends))} at {at(where)}"
    stray = [f for f in fingers if f.dummy and f.drain in ends and f.gate in phases]
    if not stray:
        return Finding(True, "tgate", f"{name}: no dummy drawn on its nets, as the schematic lists none")
    first = stray[0]
    drawn = f"{len(stray)} {'dummy' if len(stray) == 1 else 'dummies'}"
    return Finding(False, "tgate", f"{name}: the layout draws {drawn} on its nets with its phases as gates, "
                                   f"the first, {short(first.model)} on {first.drain} with gate {first.gate}, at "
                                   f"{at(first.centre)}, where the schematic lists none")


def alike(key, net, named):
    """Whether a layout net may be the schematic net: one name, or an unlabelled net for one the layout labels nowhere.

    An unlabelled net of the layout, such as the inner node of a series stack, stands for any schematic net
    that the layout labels nowhere.
    """
    return key == net or (not labelled(key) and net not in named)


def same_device(finger, device, named):
    """Whether a finger may be the schematic device: one model, and nets alike by name, source and drain either way."""
    if finger.model != device.model or not alike(finger.gate, device.gate, named):
        return False
    return ((alike(finger.drain, device.drain, named) and alike(finger.source, device.source, named))
            or (alike(finger.drain, device.source, named) and alike(finger.source, device.drain, named)))


def same_resistor(body, device, named):
    """Whether a resistor body may be the schematic one: its ends alike by name, either way."""
    return ((alike(body.a, device.a, named) and alike(body.b, device.b, named))
            or (alike(body.a, device.b, named) and alike(body.b, device.a, named)))


@dataclasses.dataclass
class Tied:
    """A drawn device that takes its body from a ring: where it lies, its nets, and the bodies the schematic gives it."""

    ring: int
    centre: db.Point
    nets: str
    bodies: set


def tied_devices(fingers, bodies, netlist, named):
    """Every MOS finger and resistor body, with the bodies of the schematic devices it may be."""
    found, cache = [], {}
    for finger in fingers:
        key = (finger.model, finger.gate, finger.ends)
        if key not in cache:
            cache[key] = {device.body for device in netlist.mos if same_device(finger, device, named)}
        found.append(Tied(finger.ring, finger.centre, f"{finger.drain}/{finger.gate}/{finger.source}", cache[key]))
    for body in bodies:
        wanted = {device.body for device in netlist.resistors if same_resistor(body, device, named)}
        found.append(Tied(body.ring, body.centre, f"{body.a}/{body.b}", wanted))
    return found


def check_resistors(bodies, resistors):
    """The drawn res_xhigh_po bodies against the schematic's, by count."""
    if not bodies and not resistors:
        return []
    passed = len(bodies) == len(resistors)
    text = f"the layout draws {len(bodies)} res_xhigh_po {'body' if len(bodies) == 1 else 'bodies'}, " \
           f"the schematic lists {len(resistors)}"
    return [Finding(passed, "res", text)]


def check_rings(taps, rings, tied):
    """Every tap polygon that is a ring is closed, every device lies in one, and each is tied to its devices' body."""
    findings = []

    # Tap shapes
    for polygon in taps:
        gap = open_ring_gap(polygon)
        if gap is not None:
            findings.append(Finding(False, "ring", f"guard ring open at {at(gap)}"))
        elif polygon.holes() > 1:
            findings.append(Finding(False, "ring", f"tap at {at(polygon.bbox().center())} has {polygon.holes()} holes, "
                                                   "not one closed ring"))

    # Devices outside every closed ring
    outside = [device for device in tied if device.ring < 0]
    if outside:
        findings.append(Finding(False, "ring", f"{count(len(outside), 'device')} in no closed ring, the first at "
                                               f"{at(outside[0].centre)}"))

    # Ties against the schematic's bodies
    for number, ring in enumerate(rings):
        inside = [device for device in tied if device.ring == number]
        name = f"closed ring at {ring.where}"
        if not inside:
            findings.append(Finding(bool(ring.net), "ring", f"{name}, tied to {ring.net or 'no labelled net'}, "
                                                            "encloses no device with a body terminal"))
            continue
        unknown = [device for device in inside if not device.bodies]
        wanted = set().union(*(device.bodies for device in inside))
        if unknown:
            first = unknown[0]
            findings.append(Finding(False, "ring", f"{name}: {count(len(unknown), 'device')} of its {len(inside)} match "
                                                   f"no schematic device by their nets, the first {first.nets} at "
                                                   f"{at(first.centre)}"))
        if not wanted:
            continue
        if len(wanted) > 1:
            findings.append(Finding(False, "ring", f"{name}: the schematic gives its devices the bodies "
                                                   f"{' and '.join(sorted(wanted))}, which one ring cannot tie"))
        elif ring.net.upper() != next(iter(wanted)):
            findings.append(Finding(False, "ring", f"{name} is tied to {ring.net or 'no labelled net'}, but the schematic "
                                                   f"gives its {count(len(inside), 'device')} the body {next(iter(wanted))}"))
        else:
            findings.append(Finding(True, "ring", f"{name} is tied to {ring.net}, the body of its "
                                                  f"{count(len(inside), 'device')}"))
    return findings


# ------------------------------------------------------------------------------
# Whole check
# ------------------------------------------------------------------------------

def check(gds, netlist, cell=None):
    """The findings of every check on the cell, and the last line; raises InputError on unreadable input."""
    layout, top, labels = read_layout(gds, cell)
    schematic = read_netlist(netlist, top.name)
    drawn = extract(layout, top, labels)
    fingers, bodies, units = drawn.fingers, drawn.bodies, drawn.units
    if not fingers and schematic.mos:
        raise InputError(gds, f"cell {top.name} has no MOS device, where the schematic lists {len(schematic.mos)}")
    if not fingers and not bodies and not units and not drawn.taps:
        raise InputError(gds, f"cell {top.name} has no device and no guard ring, so nothing to check")

    # Closed rings and the devices in each
    rings = []
    for polygon in drawn.taps:
        if polygon.holes() == 1:
            hole = db.Polygon(list(polygon.each_point_hole(0)))
            net = drawn.l2n.probe_net(drawn.tap, inner_point(polygon))
            rings.append(Ring(polygon, hole, net.name if net is not None else ""))
    for item in fingers + bodies + units:
        around = [n for n, ring in enumerate(rings) if ring.hole.inside(item.centre)]
        if around:
            item.ring = min(around, key=lambda n: rings[n].hole.area())

    sets = matched_sets(fingers, schematic.mos)
    findings, worst = check_centroids(centroid_sets(sets, mim_sets(units, schematic.capacitors), rings), rings)
    findings += check_rows(sets, fingers, rings)
    findings += check_switches(fingers, schematic.mos)
    findings += check_units(units, schematic.capacitors)
    findings += check_resistors(bodies, schematic.resistors)
    named = {net for finger in fingers for net in (finger.drain, finger.gate, finger.source) if labelled(net)}
    named |= {net for body in bodies for net in body.ends if labelled(net)}
    findings += check_rings(drawn.taps, rings, tied_devices(fingers, bodies, schematic, named))
    findings += extraction_faults(drawn.l2n)

    failed = sum(not finding.passed for finding in findings)
    spread = f"worst centroid offset x {worst[0]:.1f} nm, y {worst[1]:.1f} nm" if worst else "no matched set"
    drawn_counts = [count(len(fingers), "MOS device")]
    drawn_counts += [count(len(units), "MiM unit")] if units else []
    drawn_counts += [count(len(bodies), "resistor")] if bodies else []
    others = f", {count(schematic.skipped, 'other kit device')} not checked" if schematic.skipped else ""
    last = (f"{'FAIL' if failed else 'PASS'} {top.name}: {failed} of {len(findings)} findings fail; "
            f"{', '.join(drawn_counts)}, {count(len(rings), 'closed ring')}, {spread}{others}")
    return findings, last


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bluprim check-layout",
                                     description="centroid, dummy, switch and guard-ring check of a GDS")
    parser.add_argument("gds", help="the layout")
    parser.add_argument("netlist", help="the cell's .subckt, as bluprim writes it")
    parser.add_argument("--cell", help="the cell to check (default: the GDS's one top cell)")
    args = parser.parse_args(argv)
    try:
        findings, last = check(args.gds, args.netlist, args.cell)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for finding in findings:
        print(finding.line())
    print(last)
    return 1 if last.startswith("FAIL") else 0


if __name__ == "__main__":
    sys.exit(main())

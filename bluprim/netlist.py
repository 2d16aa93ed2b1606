# ==============================================================================
# netlist.py                 Subcircuits written from requested device lists
# ==============================================================================

import dataclasses
import re

from .names import WORD as NAME


@dataclasses.dataclass(frozen=True)
class Element:
    """A kit device other than a MOS finger: its terminal nets in the model's order, and its parameters."""

    name: str
    model: str
    nets: tuple
    parameters: dict = dataclasses.field(default_factory=dict)


class NetlistError(ValueError):
    """A subcircuit that would not read back as written."""


def microns(value_nm):
    """A length in nm written in um, exactly, since lengths lie on the 5 nm grid."""
    return f"{value_nm / 1000:.3f}".rstrip("0").rstrip(".")


def subckt(name, ports, devices, bare=()):
    """A .subckt of the devices as requested, one kit instance per gate finger.

    bare names the ports that reach no device, such as a guard ring that only taps the substrate.
    """
    nets = [net for device in devices for net in terminals(device)]
    for word in dict.fromkeys([name, *ports, *(device.name for device in devices), *nets]):
        if not isinstance(word, str) or not NAME.fullmatch(word):
            raise NetlistError(f"{word!r} is not a name that SPICE reads as one word")
    # SPICE reads names without regard to case.
    if repeated := repeats(ports):
        raise NetlistError(f"the ports of {name} repeat the name {repeated}: {' '.join(ports)}")
    if stray := [port for port in bare if port not in ports]:
        raise NetlistError(f"the bare ports {' '.join(stray)} are not ports of {name}")
    reached = {net.lower() for net in nets}
    if missing := [port for port in ports if port.lower() not in reached and port not in bare]:
        raise NetlistError(f"the ports {' '.join(missing)} of {name} reach no device")
    if repeated := repeats(device.name for device in devices):
        raise NetlistError(f"{name} names the device {repeated} twice")
    lines = [f"* {name}, written by bluprim from its device list", f".subckt {name} {' '.join(ports)}"]
    for device in devices:
        if isinstance(device, Element):
            values = " ".join(f"{key}={value}" for key, value in device.parameters.items())
            lines.append(f"X{device.name} {' '.join(device.nets)} {device.model} {values}".rstrip())
        else:
            lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} {device.body} {device.model} "
                         f"w={microns(device.w)} l={microns(device.l)}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def terminals(device):
    """The nets of a MOS finger or of an Element, in the order the model takes them."""
    if isinstance(device, Element):
        return list(device.nets)
    return [device.drain, device.gate, device.source, device.body]


def repeats(words):
    """The first word that comes again in another case or the same, or None."""
    seen = set()
    for word in words:
        if word.lower() in seen:
            return word
        seen.add(word.lower())
    return None


# ------------------------------------------------------------------------------
# Schematic entry: the bluprim symbols
# ------------------------------------------------------------------------------

# A symbol's pins are its primitive's ports in the same order, each given the
# side of the drawing it sits on (l, r, t or b).

LENGTH_TEXT   = re.compile(r"\d+(?:\.\d*)?|\.\d+")
COUNT_TEXT    = re.compile(r"\d+")
PATTERN_TEXT  = re.compile(r"[A-Zd/]+")
SIDES         = "lrtb"


def read_length(text):
    """A length in um, as the builders take it."""
    if not LENGTH_TEXT.fullmatch(text):
        raise ValueError("is not a length in microns")
    return float(text)


def read_count(text):
    if not COUNT_TEXT.fullmatch(text):
        raise ValueError("is not a whole number")
    return int(text)


def read_pattern(text):
    """A pattern's text; its builder reads its rows."""
    if not PATTERN_TEXT.fullmatch(text):
        raise ValueError("is not a pattern of capital letters, d and /")
    return text


def read_type(prefix):
    """A reader of device types that start with prefix; the builder decides which of them the kit has."""
    def read(text):
        if not re.fullmatch(rf"{prefix}_\w+", text):
            raise ValueError(f"is not a type of {prefix}, such as {prefix}_01v8")
        return text
    return read


@dataclasses.dataclass(frozen=True)
class Attribute:
    """An instance attribute: its name on the symbol, how its text is read, and a new instance's value."""

    name: str
    read: object
    default: str


@dataclasses.dataclass(frozen=True)
class Symbol:
    """A bluprim symbol: its file's title, its pins as NAME:side in port order, its attributes in its builder's order."""

    name: str
    description: str
    pins: str
    attributes: tuple
    builder: str

    @property
    def ports(self):
        return [pin.split(":")[0] for pin in self.pins.split()]

    @property
    def sides(self):
        return [pin.split(":")[1] for pin in self.pins.split()]


NFET_TYPE  = Attribute("type",     read_type("nfet"),  "nfet_01v8")
PFET_TYPE  = Attribute("type",     read_type("pfet"),  "pfet_01v8")
W          = Attribute("W",        read_length,        "1")
L          = Attribute("L",        read_length,        "0.5")
FINGERS    = Attribute("fingers",  read_count,         "2")
PATTERN    = Attribute("pattern",  read_pattern,       "dABBAd")
WIDTH      = Attribute("width",    read_length,        "0.35")
BODY       = Attribute("body",     read_length,        "10")
SEGMENTS   = Attribute("segments", read_count,         "1")
SIDE       = Attribute("side",     read_length,        "10")
UNITS      = Attribute("pattern",  read_pattern,       "dddd/dABd/dBAd/dddd")
ONE_CAP    = Attribute("pattern",  read_pattern,       "dddd/dAAd/dAAd/dddd")

# The builder of each symbol is called as builder(name, *attribute values).
SYMBOLS = {symbol.name: symbol for symbol in [
    Symbol("bp_nfet",         "One nfet of gate fingers on shared diffusion",
           "D:r G:l S:r VSS:b",                     (NFET_TYPE, W, L, FINGERS),          "bluprim.devices.mos.transistor"),
    Symbol("bp_pfet",         "One pfet of gate fingers on shared diffusion",
           "D:r G:l S:r VDD:t",                     (PFET_TYPE, W, L, FINGERS),          "bluprim.devices.mos.transistor"),
    Symbol("bp_diffpair_n",   "Interdigitated nfet pair with dummies",
           "INP:l INN:l DP:r DN:r S:b VSS:b",       (NFET_TYPE, W, L, FINGERS, PATTERN), "bluprim.primitives.diffpair.diffpair"),
    Symbol("bp_diffpair_p",   "Interdigitated pfet pair with dummies",
           "INP:l INN:l DP:r DN:r S:t",             (PFET_TYPE, W, L, FINGERS, PATTERN), "bluprim.primitives.diffpair.diffpair"),
    Symbol("bp_mirror_n",     "Common-centroid nfet current mirror",
           "IN:l OUT:r VSS:b",                      (NFET_TYPE, W, L, FINGERS, PATTERN), "bluprim.primitives.mirror.mirror"),
    Symbol("bp_mirror_p",     "Common-centroid pfet current mirror",
           "IN:l OUT:r VDD:t",                      (PFET_TYPE, W, L, FINGERS, PATTERN), "bluprim.primitives.mirror.mirror"),
    Symbol("bp_switch",       "Complementary sampling switch",
           "IN:l HOLD:r PHI:t PHIB:b VDD:t VSS:b",  (W, L),                              "bluprim.primitives.switch.switch"),
    Symbol("bp_tgate",        "Transmission gate without dummies",
           "A:l B:r PHI:t PHIB:b VDD:t VSS:b",      (W, L, FINGERS),                     "bluprim.primitives.switch.tgate"),
    Symbol("bp_res_xhigh_po", "Segmented xhigh_po poly resistor",
           "A:l B:r VSS:b",                         (WIDTH, BODY, SEGMENTS),             "bluprim.devices.rxhigh.resistor"),
    Symbol("bp_mim",          "Array of matched MiM capacitor units",
           "A:l B:r BOT:b VSS:b",                   (SIDE, UNITS),                       "bluprim.primitives.caparray.caparray"),
    Symbol("bp_mimcap",       "One MiM capacitor of units in a dummy ring",
           "A:l BOT:b VSS:b",                       (SIDE, ONE_CAP),                     "bluprim.primitives.caparray.caparray"),
    Symbol("bp_inv",          "Static CMOS inverter",
           "A:l Y:r VDD:t VSS:b",                   (W, L),                              "bluprim.primitives.logic.inv"),
    Symbol("bp_nand2",        "Static CMOS two-input NAND gate",
           "A:l B:l Y:r VDD:t VSS:b",               (W, L),                              "bluprim.primitives.logic.nand2"),
]}


# ------------------------------------------------------------------------------
# Schematic entry: reading an xschem SPICE netlist
# ------------------------------------------------------------------------------

# xschem writes a comment, not an error, for a symbol it cannot find.
MISSING = re.compile(r"^\*\s+(\S+)\s+-\s+(\S+)\s+IS MISSING")


@dataclasses.dataclass(frozen=True)
class Instance:
    """A bluprim symbol placed in a schematic: its nets in port order and its attribute values."""

    name: str
    symbol: str
    nets: tuple
    parameters: dict
    line: int
    scope: str = ""     # the .subckt it lies in, or "" at the top level


@dataclasses.dataclass(frozen=True)
class Statement:
    """A line of a netlist and its continuation lines, as written, and the bluprim instance it places if any."""

    line: int
    text: str
    words: list
    instance: Instance = None


def statements(text):
    """Every statement of a netlist in order, its bluprim instances read and checked against their symbols."""
    if not text.strip():
        raise NetlistError("the netlist is empty")
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and joined:
            joined[-1][1].append(line)
            joined[-1][2] += line[1:].split()
        else:
            joined.append([number, [line], line.split()])
    cells = {defined(words).lower() for _, _, words in joined if defined(words)}
    found, scope = [], ""
    for number, lines, words in joined:
        if missing := MISSING.match(lines[0]):
            raise NetlistError(f"line {number}: xschem found no symbol {missing[2]} for the instance {missing[1]}")
        if defined(words):
            scope = words[1]
        elif words and words[0].lower() == ".ends":
            scope = ""
        instance = placed(number, words, scope, cells) if words and words[0][0].isalpha() else None
        found.append(Statement(number, "\n".join(lines), words, instance))
    return found


def defined(words):
    """The name of the subcircuit that a .subckt line opens, or None."""
    return words[1] if len(words) > 1 and words[0].lower() == ".subckt" else None


def instances(text):
    """The bluprim instances of a netlist."""
    return [statement.instance for statement in statements(text) if statement.instance]


def placed(number, words, scope, cells):
    """The Instance of an element line that places a bluprim symbol, or None for any other element.

    A call of a bp_ name that is neither a symbol nor one of the netlist's own subcircuits (cells) is refused.
    """
    keyed = next((n for n, word in enumerate(words) if "=" in word), len(words))
    name, nets, model = words[0], words[1:keyed - 1], words[keyed - 1] if keyed > 1 else ""
    symbol = SYMBOLS.get(model)
    if symbol is None and name[0] in "xX":
        if model.lower().startswith("bp_") and model.lower() not in cells:
            raise NetlistError(f"line {number}: {name} places {model}, which is no bluprim symbol; "
                               f"the symbols are {' '.join(SYMBOLS)}")
        if stray := [word for word in words[1:keyed] if word in SYMBOLS]:
            raise NetlistError(f"line {number}: {name} ({stray[0]}) has garbled attributes: "
                               f"{' '.join(words[words.index(stray[0]) + 1:])}")
    if symbol is None:
        return None
    where = f"line {number}: {name} ({model})"
    if name[0] not in "xX":
        raise NetlistError(f"{where} is no subcircuit call; the name of a bluprim instance starts with x")
    if len(nets) != len(symbol.ports):
        raise NetlistError(f"{where} has {len(nets)} nets, {' '.join(nets) or 'none'}, "
                           f"but the symbol has {len(symbol.ports)} ports, {' '.join(symbol.ports)}")
    given = {}
    for word in words[keyed:]:
        key, sign, value = word.partition("=")
        if not sign or not NAME.fullmatch(key):
            raise NetlistError(f"{where} has the garbled attribute {word!r}")
        if key in given:
            raise NetlistError(f"{where} gives the attribute {key} twice")
        given[key] = value
    wanted = [attribute.name for attribute in symbol.attributes]
    if extra := [key for key in given if key not in wanted]:
        raise NetlistError(f"{where} has the attribute {' '.join(extra)}, which {model} does not take; "
                           f"it takes {' '.join(wanted)}")
    parameters = {}
    for attribute in symbol.attributes:
        value = given.get(attribute.name, "")
        if not value:
            raise NetlistError(f"{where} has no value for its attribute {attribute.name}")
        try:
            parameters[attribute.name] = attribute.read(value)
        except ValueError as error:
            raise NetlistError(f"{where}: {attribute.name}={value} {error}") from None
    return Instance(name, model, tuple(nets), parameters, number, scope)


# ------------------------------------------------------------------------------
# Schematic entry: expansion into subcircuits of kit devices
# ------------------------------------------------------------------------------

def builder(symbol):
    """The builder function of a symbol, imported when first asked for."""
    from importlib import import_module
    module, _, function = symbol.builder.rpartition(".")
    try:
        return getattr(import_module(module), function)
    except (ImportError, AttributeError) as error:
        raise NetlistError(f"the builder {symbol.builder} of {symbol.name} cannot be imported: {error}") from None


def cell_name(instance):
    """The .subckt of one instance: its enclosing subcircuit, or its symbol at the top level, and its own name.

    The symbol stays out of a scoped name, since a GDS cell name holds 32 characters at most.
    """
    return f"{instance.scope or instance.symbol}_{instance.name}"


def expand(text):
    """The netlist with every bluprim instance calling a .subckt of its own, built from its attributes alone."""
    found = statements(text)
    taken = {defined(statement.words).lower(): statement.line for statement in found if defined(statement.words)}
    lines, written = [], []
    for statement in found:
        instance = statement.instance
        if instance is None:
            lines.append(statement.text)
            continue
        where = f"line {instance.line}: {instance.name} ({instance.symbol})"
        symbol = SYMBOLS[instance.symbol]
        name = cell_name(instance)
        if name.lower() in taken:
            raise NetlistError(f"{where} would define the subcircuit {name}, which line {taken[name.lower()]} defines already")
        taken[name.lower()] = instance.line
        try:
            cell = builder(symbol)(name, *instance.parameters.values())
            if cell.ports != symbol.ports:
                raise NetlistError(f"the builder gives the ports {' '.join(cell.ports)}, "
                                   f"and the symbol has {' '.join(symbol.ports)}")
            written.append(cell.subckt())
        except ValueError as error:
            raise NetlistError(f"{where}: {error}") from None
        lines.append(f"{instance.name} {' '.join(instance.nets)} {name}")

    # Subcircuits go before the closing .end, outside every other subcircuit.
    end = next((n for n in reversed(range(len(lines))) if lines[n].strip().lower() == ".end"), len(lines))
    return "\n".join(lines[:end] + [text.rstrip("\n") for text in written] + lines[end:]) + "\n"


def expand_file(source, target):
    """Expand the xschem netlist at source into target."""
    from pathlib import Path
    try:
        text = expand(Path(source).read_text())
    except NetlistError as error:
        raise NetlistError(f"{source}, {error}") from None
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(text)


# ------------------------------------------------------------------------------
# Schematic entry: symbol drawings for xschem
# ------------------------------------------------------------------------------

HEADER       = "xschem version=3.4.7 file_version=1.2"
PIN_PITCH    = 20      # between pins on the left and on the right
RAIL_PITCH   = 40      # between pins on the top and on the bottom
STUB         = 20      # pin line outside the box
HALF_WIDTH   = 80      # least half width of the box
PIN_TEXT     = 0.15
NAME_TEXT    = 0.2


def drawing(name, ports, sides, directions, attributes):
    """The box, pins and texts of a symbol, with its pins in port order."""
    if unknown := [at for at in sides if at not in SIDES]:
        raise NetlistError(f"{name} puts a pin on the side {unknown[0]!r}; the sides are {' '.join(SIDES)}")
    on = {side: [port for port, at in zip(ports, sides) if at == side] for side in SIDES}
    rows = max(len(on["l"]), len(on["r"]), 1)
    half_width = max(HALF_WIDTH, RAIL_PITCH * max(len(on["t"]), len(on["b"])) + RAIL_PITCH // 2)
    half_height = max((rows - 1) * PIN_PITCH // 2 + PIN_PITCH, 2 * PIN_PITCH + PIN_PITCH // 2)

    # Pin places, rails from the right so that the name above stays clear
    place = {}
    for n, port in enumerate(on["l"]):
        place[port] = (-half_width - STUB, (n - (len(on["l"]) - 1) / 2) * PIN_PITCH)
    for n, port in enumerate(on["r"]):
        place[port] = (half_width + STUB, (n - (len(on["r"]) - 1) / 2) * PIN_PITCH)
    for n, port in enumerate(on["t"]):
        place[port] = (half_width - RAIL_PITCH // 2 - n * RAIL_PITCH, -half_height - STUB)
    for n, port in enumerate(on["b"]):
        place[port] = (half_width - RAIL_PITCH // 2 - n * RAIL_PITCH, half_height + STUB)

    # Box and pins
    lines = []
    corners = [(-half_width, -half_height), (half_width, -half_height), (half_width, half_height), (-half_width, half_height)]
    for (x1, y1), (x2, y2) in zip(corners, corners[1:] + corners[:1]):
        lines.append(f"L 4 {x1:g} {y1:g} {x2:g} {y2:g} {{}}")
    for port, side in zip(ports, sides):
        x, y = place[port]
        inner = {"l": (x + STUB, y), "r": (x - STUB, y), "t": (x, y + STUB), "b": (x, y - STUB)}[side]
        lines.append(f"L 4 {x:g} {y:g} {inner[0]:g} {inner[1]:g} {{}}")
    for port, direction in zip(ports, directions):
        x, y = place[port]
        lines.append(f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} {{name={port} dir={direction}}}")

    # Pin names inside the box
    for port, side in zip(ports, sides):
        x, y = place[port]
        text = {
            "l": f"{x + STUB + 5:g} {y:g} 0 0 {PIN_TEXT} {PIN_TEXT} {{layer=7 vcenter=true}}",
            "r": f"{x - STUB - 5:g} {y:g} 0 1 {PIN_TEXT} {PIN_TEXT} {{layer=7 vcenter=true}}",
            "t": f"{x:g} {y + STUB + 5:g} 0 0 {PIN_TEXT} {PIN_TEXT} {{layer=7 hcenter=true}}",
            "b": f"{x:g} {y - STUB - 5:g} 2 1 {PIN_TEXT} {PIN_TEXT} {{layer=7 hcenter=true}}",
        }[side]
        lines.append(f"T {{{port}}} {text}")

    # Instance name above, symbol in the middle, attributes below
    lines.append(f"T {{@name}} {-half_width:g} {-half_height - 25:g} 0 0 {NAME_TEXT} {NAME_TEXT} {{}}")
    lines.append(f"T {{{name}}} 0 0 0 0 {NAME_TEXT} {NAME_TEXT} {{hcenter=true vcenter=true}}")
    for n, attribute in enumerate(attributes):
        y = half_height + STUB + 5 + n * 15 if on["b"] else half_height + 5 + n * 15
        lines.append(f"T {{{attribute}=@{attribute}}} {-half_width:g} {y:g} 0 0 {PIN_TEXT} {PIN_TEXT} {{layer=13}}")
    return lines


def heading(name, description, source):
    """A symbol file's first lines: xschem's version and the ruled banner."""
    rule = "* " + "=" * 78
    return ["v {" + HEADER, rule, f"* {name + '.sym':<27}{description}", rule, f"* Written by `bluprim symbols` from {source}.", "}"]


def symbol_text(symbol):
    """The .sym file of a symbol: a box with its pins in port order, netlisted as one subcircuit call."""
    values = " ".join(f"{attribute.name}=@{attribute.name}" for attribute in symbol.attributes)
    defaults = " ".join(f"{attribute.name}={attribute.default}" for attribute in symbol.attributes)
    lines = heading(symbol.name, symbol.description, "the symbol table in bluprim.netlist") + [
        "G {}",
        f'K {{type=primitive\nformat="@name @pinlist {symbol.name} {values}"\ntemplate="name=x1 {defaults}"}}',
        "V {}",
        "S {}",
        "E {}",
    ]
    names = [attribute.name for attribute in symbol.attributes]
    return "\n".join(lines + drawing(symbol.name, symbol.ports, symbol.sides, ["inout"] * len(symbol.ports), names)) + "\n"


def write_symbols(folder):
    """Write the .sym file of every bluprim symbol into folder."""
    from pathlib import Path
    Path(folder).mkdir(parents=True, exist_ok=True)
    for symbol in SYMBOLS.values():
        (Path(folder) / f"{symbol.name}.sym").write_text(symbol_text(symbol))


# ------------------------------------------------------------------------------
# Schematic entry: block symbols
# ------------------------------------------------------------------------------

PIN_KINDS = {"ipin": "in", "opin": "out", "iopin": "inout"}
PIN_LINE  = re.compile(r"^C \{(ipin|opin|iopin)\.sym\}.*\{(.*)\}\s*$")
BANNER    = re.compile(r"^\*\s+(\S+)\.sch\s+(\S.*?)\s*$")
LABEL     = re.compile(r"(?:^|\s)lab=(\S+)")


@dataclasses.dataclass(frozen=True)
class Block:
    """A block schematic as a symbol sees it: its ports and their directions in the schematic's order."""

    name: str
    description: str
    pins: tuple
    schematic: str      # as found on xschem's library path, FOLDER/NAME.sch

    @property
    def ports(self):
        return [port for port, _ in self.pins]

    @property
    def directions(self):
        return [direction for _, direction in self.pins]

    @property
    def sides(self):
        """Supplies on the rails, inputs on the left, outputs and other ports on the right."""
        rails = {"VDD": "t", "VSS": "b"}
        return [rails.get(port, "l" if direction == "in" else "r") for port, direction in self.pins]


def read_block(path):
    """The Block of an xschem schematic, from its banner and its pin symbols in file order."""
    from pathlib import Path
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{path} cannot be read: {error.strerror}") from None
    banner = next((found for line in text.splitlines() if (found := BANNER.match(line))), None)
    if banner is None or banner[1] != path.stem:
        raise NetlistError(f"{path} has no banner line naming {path.stem}.sch and its description")
    pins = []
    for number, line in enumerate(text.splitlines(), 1):
        if not (pin := PIN_LINE.match(line)):
            continue
        label = LABEL.search(pin[2])
        if label is None or not NAME.fullmatch(label[1]):
            raise NetlistError(f"{path}, line {number}: a {pin[1]} without a port name that SPICE reads as one word")
        if label[1] in [port for port, _ in pins]:
            raise NetlistError(f"{path}, line {number}: the port {label[1]} is placed twice")
        pins.append((label[1], PIN_KINDS[pin[1]]))
    if not pins:
        raise NetlistError(f"{path} places no ipin, opin or iopin, so its block has no ports")
    return Block(path.stem, banner[2], tuple(pins), f"{path.parent.name}/{path.name}")


def block_text(block):
    """The .sym file of a block: xschem netlists its schematic as the subcircuit that each instance calls."""
    lines = heading(block.name, block.description, f"the ports of {block.schematic}") + [
        "G {}",
        f'K {{type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\nschematic={block.schematic}}}',
        "V {}",
        "S {}",
        "E {}",
    ]
    return "\n".join(lines + drawing(block.name, block.ports, block.sides, block.directions, [])) + "\n"


def write_block_symbols(folder, schematics):
    """Write the .sym file of each block schematic into folder."""
    from pathlib import Path
    blocks = [read_block(schematic) for schematic in schematics]
    Path(folder).mkdir(parents=True, exist_ok=True)
    for block in blocks:
        (Path(folder) / f"{block.name}.sym").write_text(block_text(block))

# ==============================================================================
# splice.py                  Device selection and terminal splicing in a netlist
# ==============================================================================

# A bench that must reach a device inside a cell finds it by connectivity,
# never by name, since extraction renumbers devices, splits them into finger
# units and may swap source and drain. Every unit found is spliced through one
# new net, and the units' total width must equal the schematic's (Design
# review, section 1, item R5).

import dataclasses
import re
from pathlib import Path

NUMBER    = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
TOKEN     = re.compile(r"""[^\s='"{]+\s*=\s*(?:\{[^}]*\}|'[^']*'|"[^"]*"|\S+)|\{[^}]*\}|'[^']*'|"[^"]*"|\S+""")
PARAMETER = re.compile(r"""([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|'[^']*'|"[^"]*"|\S+)""")
MOS_MODEL = re.compile(r"(?:^|_)([np])fet(?:_|$)", re.I)
GROUND    = {"0"}
DEPTH     = 20

# Nodes of each element letter. A count of "x" means every plain word but the
# last, which names the subcircuit or model.
NODES = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "f": 2, "h": 2,
         "e": 4, "g": 4, "s": 4, "t": 4, "m": "x", "q": "x", "j": "x", "x": "x"}

# Controlled sources written as expressions have two nodes only.
EXPRESSION = re.compile(r"(?i)^(vol|cur|value|poly|table)\b")


class NetlistError(ValueError):
    """A netlist, selection or splice that can't be read or made as asked."""


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Element:
    """One statement of a flat cell: its name and nodes as written out, and the rest of its text as written."""

    name: str
    nodes: tuple
    rest: str
    line: int
    path: str

    @property
    def letter(self):
        return self.name[0].lower()

    def text(self):
        return " ".join([self.name, *self.nodes, *([self.rest] if self.rest else [])])


@dataclasses.dataclass(frozen=True)
class Device:
    """One MOS unit of a flat cell, with its nets as base names in upper case and its width in nm."""

    index: int
    path: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: int
    line: int

    @property
    def ends(self):
        return frozenset((self.drain, self.source))


@dataclasses.dataclass(frozen=True)
class Cell:
    """A flat subcircuit: its ports and its elements, nested subcircuits expanded."""

    name: str
    ports: tuple
    elements: tuple

    @property
    def devices(self):
        return [device for index, element in enumerate(self.elements) if (device := mos(element, index))]

    def nodes(self):
        return {node.upper() for element in self.elements for node in element.nodes}

    def write(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [element.text() for element in self.elements]
        return "\n".join(lines + [f".ends {self.name}"]) + "\n"


def base(node):
    """The net that a node belongs to, in upper case. Extraction names a net's other pieces NET__*."""
    return node.upper().split("__", 1)[0]


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Subcircuit:
    """One .subckt of a file as read: its name as spelled, its ports, and (line number, statement) of its body."""

    name: str
    ports: tuple
    body: list
    parameters: bool
    line: int


def statements(text):
    """(line number, text) of every statement, continuation lines joined and comments dropped."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise NetlistError(f"line {number} continues no statement")
            joined[-1][1].append(stripped[1:].strip())
            continue
        joined.append((number, [stripped]))
    return [(number, " ".join(parts)) for number, parts in joined]


def element(text, number, path=""):
    """The Element of one element statement, read as written."""
    if text.count("{") != text.count("}") or text.count("'") % 2 or text.count('"') % 2:
        raise NetlistError(f"line {number}: an unclosed brace or quote in {text!r}")
    words = list(TOKEN.finditer(text))
    name = words[0][0]
    letter = name[0].lower()
    count = NODES.get(letter)
    if count is None:
        raise NetlistError(f"line {number}: can't read {text!r}")
    first = next((index for index, word in enumerate(words) if "=" in word[0]), len(words))
    if count == "x":
        count = first - 2
    elif letter in "eg" and len(words) > 3 and EXPRESSION.match(words[3][0]):
        count = 2
    if count < 1 or first <= count:
        raise NetlistError(f"line {number}: can't read {text!r}")
    nodes = tuple(word[0] for word in words[1:count + 1])
    rest = text[words[count].end():].strip()
    return Element(name, nodes, rest, number, path + name)


def parse(text):
    """{name in lower case: Subcircuit}, the statements outside any subcircuit under None."""
    cells = {None: Subcircuit("", (), [], False, 0)}
    current = None
    for number, statement in statements(text):
        words = statement.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"line {number}: a subcircuit inside {cells[current].name}")
            if len(words) < 2:
                raise NetlistError(f"line {number}: a subcircuit without a name")
            current = words[1].lower()
            if current in cells:
                raise NetlistError(f"line {number}: subcircuit {words[1]} defined twice")
            ports = tuple(word for word in words[2:] if "=" not in word and word.lower() != "params:")
            cells[current] = Subcircuit(words[1], ports, [], len(ports) != len(words) - 2, number)
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends outside a subcircuit")
            current = None
        elif head == ".end":
            break
        elif head.startswith(".") and head not in (".param", ".model", ".global"):
            raise NetlistError(f"line {number}: can't read {statement!r}")
        else:
            if not head.startswith("."):
                element(statement, number)
            cells[current].body.append((number, statement))
    if current is not None:
        raise NetlistError(f"subcircuit {cells[current].name} has no .ends")
    return cells


def load(path):
    """The text of a netlist file and its subcircuits."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"the netlist {path} is missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"can't read {path}: {error}") from None
    try:
        return text, parse(text)
    except NetlistError as error:
        raise NetlistError(f"{path}: {error}") from None


def read(path):
    """The subcircuits of a netlist file."""
    return load(path)[1]


# ------------------------------------------------------------------------------
# Flattening
# ------------------------------------------------------------------------------

def flatten(cells, name):
    """The named cell as one flat Cell. Inner nets of an instance take its path, as XA/XB/NET."""
    top = cells.get(name.lower())
    if not name or top is None:
        shown = " ".join(sorted(cell.name for key, cell in cells.items() if key)) or "none"
        raise NetlistError(f"no subcircuit {name} (subcircuits found: {shown})")
    if top.parameters:
        raise NetlistError(f"line {top.line}: {top.name} takes parameters, which a flat copy can't keep")
    shared = GROUND | {word.upper() for _, statement in cells[None].body if statement.lower().startswith(".global")
                       for word in statement.split()[1:]}
    elements = []
    for number, statement in top.body:
        elements += expand(cells, top, number, statement, {}, "", shared, ())
    return Cell(top.name, top.ports, tuple(elements))


def expand(cells, within, number, statement, mapping, prefix, shared, callers):
    """The flat elements of one statement of a cell whose ports map to the caller's nets."""
    if statement.startswith("."):
        if prefix:
            raise NetlistError(f"line {number}: {statement.split()[0]} inside a called subcircuit can't be flattened")
        return [Element(statement, (), "", number, "")]
    item = element(statement, number)
    called = cells.get(item.rest.split()[0].lower()) if item.letter == "x" else None
    if called is not None:
        if called is within or called.name.lower() in callers:
            raise NetlistError(f"line {number}: {item.name} calls {called.name}, which calls itself")
        if len(callers) >= DEPTH:
            raise NetlistError(f"line {number}: subcircuits nest deeper than {DEPTH} levels")
        if called.parameters or PARAMETER.search(item.rest):
            raise NetlistError(f"line {number}: {item.name} calls {called.name} with parameters, "
                               "which a flat copy can't keep")
        if len(item.nodes) != len(called.ports):
            raise NetlistError(f"line {number}: {item.name} gives {len(item.nodes)} nets to {called.name}, "
                               f"which has {len(called.ports)} ports")
        outer = [rename(node, mapping, prefix, shared) for node in item.nodes]
        inner = dict(zip((port.upper() for port in called.ports), outer))
        found = []
        for inner_number, inner_statement in called.body:
            found += expand(cells, called, inner_number, inner_statement, inner, f"{prefix}{item.name}/", shared,
                            callers + (within.name.lower(),))
        return found
    if not prefix:
        return [item]
    if item.letter in "fh" or (item.letter in "beg" and re.search(r"(?i)\b[vi]\s*\(", item.rest)):
        raise NetlistError(f"line {number}: {item.name} names nets or sources in its text inside a called "
                           "subcircuit, which a flat copy can't rename")
    nodes = tuple(rename(node, mapping, prefix, shared) for node in item.nodes)
    return [Element(f"{item.name[0]}{prefix}{item.name}", nodes, item.rest, number, prefix + item.name)]


def rename(node, mapping, prefix, shared):
    """A node of a called cell as named in the flat cell."""
    if node.upper() in shared:
        return node
    return mapping.get(node.upper(), prefix + node)


def cell(path, name):
    """The named cell of a netlist file, flat."""
    cells = read(path)
    try:
        return flatten(cells, name)
    except NetlistError as error:
        raise NetlistError(f"{path}: {error}") from None


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def mos(item, index):
    """The Device of an element that is a MOS unit, else None."""
    if item.letter not in "mx" or not item.nodes:
        return None
    model = item.rest.split()[0] if item.rest else ""
    found = MOS_MODEL.search(model)
    if not found:
        if item.letter == "m":
            raise NetlistError(f"line {item.line}: can't tell whether {item.path} on {model!r} is an nfet or a pfet")
        return None
    if len(item.nodes) != 4:
        raise NetlistError(f"line {item.line}: {item.path} has {len(item.nodes)} nodes, where a MOS has 4")
    values = {key.lower(): value for key, value in PARAMETER.findall(item.rest)}
    width = length(values.get("w"), item, "w")

    # ngspice's m= repeats the unit. The kit's own mult= only scales its
    # mismatch, so it leaves the width alone.
    count = length(values.get("m", "1"), item, "m")
    if count != int(count):
        raise NetlistError(f"line {item.line}: m={values['m']} on {item.path} is not a whole count")
    drain, gate, source, bulk = (base(node) for node in item.nodes)
    kind = found[1].lower() + "fet"
    return Device(index, item.path, kind, drain, gate, source, bulk, int(round(width * 1000)) * int(count), item.line)


def length(text, item, key):
    """A plain number, as a MOS line's w= in um or its m=."""
    if text is None:
        raise NetlistError(f"line {item.line}: {item.path} has no {key}=")
    if not NUMBER.fullmatch(text):
        raise NetlistError(f"line {item.line}: can't read {key}={text} on {item.path}")
    value = float(text)
    if value <= 0:
        raise NetlistError(f"line {item.line}: {key}={text} on {item.path} is not positive")
    return value


def microns(width):
    return f"{width / 1000:g} um"


def select(flat, wanted, what, width=None):
    """Every MOS unit of a flat cell for which wanted(device) holds.

    Finding none fails, and so does a total width other than width, in nm, where it is given.
    """
    found = [device for device in flat.devices if wanted(device)]
    if not found:
        raise NetlistError(f"no device of {flat.name} is {what}")
    total = sum(device.width for device in found)
    if width is not None and total != width:
        raise NetlistError(f"{what} in {flat.name} adds up to {microns(total)} of width over {len(found)} units, "
                           f"where {microns(width)} were expected")
    return found


def total_width(path, name, wanted, what):
    """The total width in nm of what a selection finds in a netlist file, as the expectation for another."""
    return sum(device.width for device in select(cell(path, name), wanted, what))


# ------------------------------------------------------------------------------
# Splicing
# ------------------------------------------------------------------------------

ROLES = ("drain", "gate", "source", "bulk")


def splice(flat, devices, net, port, roles=("drain", "source")):
    """The cell with the terminal on net of every device moved to the new net port, which becomes a port.

    Only the terminals in roles are looked at, and each device must have exactly one of them on net. Where net is
    not yet a port, it becomes one too, so that the caller can close the splice through one source.
    """
    if not devices:
        raise NetlistError(f"nothing to splice at {net} in {flat.name}")
    if port.upper() in flat.nodes() or port.upper() in (p.upper() for p in flat.ports):
        raise NetlistError(f"the new net {port} is already a net of {flat.name}")
    if net.upper() not in flat.nodes():
        raise NetlistError(f"{flat.name} has no node named {net}")
    elements = list(flat.elements)
    for device in devices:
        item = elements[device.index]
        places = [ROLES.index(role) for role in roles if base(item.nodes[ROLES.index(role)]) == net.upper()]
        if len(places) != 1:
            raise NetlistError(f"line {device.line}: {device.path} has {len(places)} of its {'/'.join(roles)} "
                               f"terminals on {net}, where one was expected")
        nodes = list(item.nodes)
        nodes[places[0]] = port
        elements[device.index] = dataclasses.replace(item, nodes=tuple(nodes))
    ports = list(flat.ports)
    if net.upper() not in (name.upper() for name in ports):
        ports.append(net)
    return Cell(flat.name, tuple(ports + [port]), tuple(elements))

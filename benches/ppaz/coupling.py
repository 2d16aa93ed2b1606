# ==============================================================================
# coupling.py                Capacitance between nets in a netlist
# ==============================================================================

# A net's pieces after extraction are NET and NET__*. A capacitor between two
# --from nets, or between two pieces of one net, is left out.

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import number, path, report  # noqa: E402
from bluprim import splice  # noqa: E402
from bluprim.splice import NetlistError  # noqa: E402

# Magic writes values as 2.70058e-16. SPICE's scale suffixes, as in 1.08f, are
# read too, and anything else fails.
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^({NUMBER})(meg|mil|[tgkmunpf])?f?$", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# Element letters that this bench knows: capacitors, resistors, diodes, MOS
# and subcircuit or kit-device instances. Any other element might hold a
# capacitance that the sum would miss, so it fails.
KNOWN = "crdmx"

# Where the netlist's elements stand outside any subcircuit, they are flattened
# as a cell of this name, which no .subckt line can give, having a space.
TOP_LEVEL = "(top level)"


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def capacitance(text, number):
    """Farads of a SPICE value such as 1.08f, 1.08fF or 1.08e-15."""
    match = VALUE.match(text)
    if not match:
        raise NetlistError(f"line {number}: can't read the capacitance {text!r}")
    farads = float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)
    if farads < 0:
        raise NetlistError(f"line {number}: negative capacitance {text!r}")
    return farads


def called(statement, number):
    """The name in lower case of the subcircuit or model that an instance statement calls, else None."""
    if statement.startswith(".") or statement[0].lower() != "x":
        return None
    return splice.element(statement, number).rest.split()[0].lower()


def top(cells):
    """The cell that holds the nets: the lines outside any subcircuit, or else the one subcircuit no other uses."""
    if any(not statement.startswith(".") for _, statement in cells[None].body):
        return TOP_LEVEL
    used = {called(statement, number) for cell in cells.values() for number, statement in cell.body}
    tops = [cell.name for key, cell in cells.items() if key is not None and key not in used]
    if len(tops) != 1:
        raise NetlistError(f"can't tell the top cell among {', '.join(sorted(tops)) or 'no subcircuit'}")
    return tops[0]


def elements(path):
    """Every element of the netlist's top cell, flat, with the nets of inner instances under their path."""
    cells = splice.read(path)
    try:
        name = top(cells)
        if name == TOP_LEVEL:
            cells[TOP_LEVEL.lower()] = splice.Subcircuit(TOP_LEVEL, (), cells[None].body, False, 0)
        flat = splice.flatten(cells, name)
    except NetlistError as error:
        raise NetlistError(f"{path}: {error}") from None

    # .param, .model and .global lines of the top cell come through as
    # elements without nodes, and hold no capacitance.
    found = [item for item in flat.elements if not item.name.startswith(".")]
    for item in found:
        if item.letter not in KNOWN:
            raise NetlistError(f"line {item.line}: can't read {item.text()!r}")
    return found


# ------------------------------------------------------------------------------
# Coupling
# ------------------------------------------------------------------------------

def nets(sources, target):
    """The --from nets and the --to net in upper case, each a whole net, none given twice."""
    wanted = [*sources, target]
    for name in wanted:
        if not re.fullmatch(r"[^\s/]+", name) or "__" in name:
            raise NetlistError(f"{name!r} is not a net's name: a net's pieces NET__* are summed from NET")
    upper = [name.upper() for name in wanted]
    if len(set(upper)) != len(upper):
        raise NetlistError(f"a net is given twice among --from {' '.join(sources)} --to {target}")
    return frozenset(upper[:-1]), upper[-1]


def coupling(path, sources, target):
    """Farads of every capacitor between a piece of a source net and a piece of the target net, in either order."""
    sources, target = nets(sources, target)
    touched = set()
    total = 0.0
    for item in elements(path):
        bases = [splice.base(node) for node in item.nodes]
        touched.update(bases)

        # Only direct capacitance from a source to the target counts. One to
        # any other net, or between two source nets, is left out.
        if item.letter == "c":
            farads = capacitance(item.rest, item.line)
            first, second = bases
            if (first in sources and second == target) or (second in sources and first == target):
                total += farads

        # A kit capacitor's value lies in its model, which this bench can't read.
        model = item.rest.split()[0].lower() if item.rest else ""
        if item.letter == "x" and "cap" in model and target in bases and sources & set(bases):
            raise NetlistError(f"line {item.line}: kit capacitor {model} between "
                               f"{' or '.join(sorted(sources & set(bases)))} and {target}")

    # A net that no element touches was lost or renamed, and would read as no coupling.
    if missing := [name for name in [*sorted(sources), target] if name not in touched]:
        raise NetlistError(f"no element of {path} touches the net {' or '.join(missing)}")
    return total


def measure(sources, target):
    vdd, netlist = number("SIGNOFF_VDD"), path("SIGNOFF_NETLIST")
    return vdd, {"cx_ff": coupling(netlist, sources, target) * 1e15}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Capacitance from the --from nets to the --to net in "
                                                 "the netlist named by SIGNOFF_NETLIST, printed as cx_ff")
    parser.add_argument("--from", dest="sources", action="append", required=True, metavar="NET",
                        help="a net whose capacitance to the --to net counts; give it once for each net")
    parser.add_argument("--to", dest="target", required=True, metavar="NET", help="the net coupled to")
    options = parser.parse_args(argv)
    return report("coupling.py", lambda: measure(options.sources, options.target), supply="vdd_v")


if __name__ == "__main__":
    sys.exit(main())

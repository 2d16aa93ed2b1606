# ==============================================================================
# restore_tc.py              xhigh_po bodies scaled by their lost coefficient
# ==============================================================================

# The kit's combined continuous models write the res_xhigh_po body as a
# resistor whose value is an expression of its own voltage, and ngspice drops
# the temperature coefficient of such a resistor. A body's resistance goes
# with its length, so every l= of the netlist is scaled by the coefficient at
# the run's temperature. The scaled netlist holds at that temperature only.

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from bluprim import splice  # noqa: E402
from bluprim.splice import NetlistError  # noqa: E402

# Body coefficients of sky130_fd_pr__res_xhigh_po at 2000 ohm/sq, from 25 C.
MODEL    = "sky130_fd_pr__res_xhigh_po"
TC1      = -2.47e-3      # per K
TC2      = 2.7e-6        # per K^2
TNOM     = 25.0          # C
COLDEST  = -55.0         # C
HOTTEST  = 150.0         # C

# An l= standing alone as a word, so that pl= or nl= never matches. The value
# is taken up to the next blank, and may be empty.
LENGTH = re.compile(r"(?i)(?<!\S)(l\s*=\s*)(\S*)")


# ------------------------------------------------------------------------------
# Scale
# ------------------------------------------------------------------------------

def scale(temp):
    """The factor on a body's length that gives its resistance the kit's coefficient at temp in C."""
    if not math.isfinite(temp) or not COLDEST <= temp <= HOTTEST:
        raise NetlistError(f"the temperature {temp:g} C is outside {COLDEST:g} to {HOTTEST:g} C")
    delta = temp - TNOM
    return 1 + TC1 * delta + TC2 * delta ** 2


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def netlist(path):
    """The text of a netlist file that splice can read."""
    return splice.load(path)[0]


def statements(lines):
    """The indices into lines of every statement, its continuation lines after its first."""
    found = []
    for index, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and found:
            found[-1].append(index)
        else:
            found.append([index])
    return found


def body(lines, indices):
    """True where the statement at indices is an instance of a res_xhigh_po model."""
    text = " ".join(lines[index].strip().lstrip("+").strip() for index in indices)
    if text[0].lower() != "x":
        return False
    item = splice.element(text, indices[0] + 1)
    return bool(item.rest) and item.rest.split()[0].lower().startswith(MODEL)


# ------------------------------------------------------------------------------
# Scaling
# ------------------------------------------------------------------------------

def scaled(text, factor):
    """The text with the l= of every res_xhigh_po instance times factor, and the count of instances."""
    lines = text.splitlines(keepends=True)
    count = 0
    for indices in statements(lines):
        if not body(lines, indices):
            continue
        number = indices[0] + 1
        places = [(index, match) for index in indices for match in LENGTH.finditer(lines[index])]
        if not places:
            raise NetlistError(f"line {number}: no l= on {lines[indices[0]].strip()!r}")
        if len(places) > 1:
            raise NetlistError(f"line {number}: l= given {len(places)} times")
        index, match = places[0]
        if not splice.NUMBER.fullmatch(match[2]):
            raise NetlistError(f"line {index + 1}: can't read the length l={match[2]}")
        length = float(match[2])
        if length <= 0:
            raise NetlistError(f"line {index + 1}: the length l={match[2]} is not positive")
        line = lines[index]
        lines[index] = f"{line[:match.start(2)]}{length * factor:.9g}{line[match.end(2):]}"
        count += 1
    if not count:
        raise NetlistError(f"no {MODEL} instance to scale")
    return "".join(lines), count


def main(argv=None):
    parser = argparse.ArgumentParser(description="The netlist with every res_xhigh_po body length scaled "
                                                 "by the kit's coefficient at --temp, printed as scale and bodies")
    parser.add_argument("netlist", help="the netlist read")
    parser.add_argument("out", help="the netlist written")
    parser.add_argument("--temp", type=float, required=True, help="the run's temperature in C")
    options = parser.parse_args(argv)
    try:
        factor = scale(options.temp)
        text, count = scaled(netlist(options.netlist), factor)
        try:
            Path(options.out).write_text(text)
        except OSError as error:
            raise NetlistError(f"can't write {options.out}: {error}") from None
    except NetlistError as error:
        print(f"restore_tc.py: {error}", file=sys.stderr)
        return 1
    print(f"scale = {factor:.9g}")
    print(f"bodies = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

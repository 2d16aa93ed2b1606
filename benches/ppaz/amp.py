# ==============================================================================
# amp.py                     Shared steps of the ppaz_amp benches
# ==============================================================================

import dataclasses
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import BenchError, corner, number  # noqa: E402
from bluprim import splice  # noqa: E402

CELL      = "ppaz_amp"
HELD_CELL = "ppaz_amp_held"
HOLDS     = ("HOLD_A", "HOLD_B")

# A node further than this outside the supply marks an operating point that
# Newton's method found off the physical branch, such as an xhigh_po body
# held far outside the supply (bias_ref datasheet, section 6).
RAIL_MARGIN_V = 0.2

# A start-up run that ends with a node outside the supply is done again with
# the next supply ramp, as supply.sp does.
RAMPS_US   = (10, 3, 30)
BIAS_LINES = ("VPT", "VPC", "VNC", "VNT", "VREF")


# ------------------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class AmpCorner:
    """The corner of an amplifier run: signoff's corner, the common mode, the load and the clock."""

    run: object
    vcm: float
    cload: float
    fclk: float


def amp_corner():
    return AmpCorner(corner(), number("SIGNOFF_VCM"), number("SIGNOFF_CLOAD"), number("SIGNOFF_FCLK"))


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def held(netlist):
    """The amplifier, flat, with both hold nets as ports, so that a bench can set them through an inductor."""
    flat = splice.cell(netlist, CELL)
    ports = [port.upper() for port in flat.ports]
    if missing := [net for net in HOLDS if net not in flat.nodes() or net in ports]:
        raise BenchError(f"{CELL} in {netlist} has no inner net {' or '.join(missing)} to hold")
    return splice.Cell(HELD_CELL, flat.ports + HOLDS, flat.elements)


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

def raw_values(text, last=False):
    """{vector: value} of an ASCII raw file, as ngspice's write leaves it: its one point, or its last one."""
    names = re.search(r"(?ms)^Variables:\s*\n(.*?)^Values:\s*\n(.*)", text)
    count = re.search(r"(?m)^No\. Variables:\s*(\d+)", text)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)", text)
    if not names or not count or not points:
        raise BenchError("the raw file has no variable list, no point count or no values")
    variables = [line.split()[1] for line in names[1].splitlines() if line.strip()]
    words = names[2].split()
    size = len(variables) + 1
    if len(variables) != int(count[1]) or len(words) != size * int(points[1]) or not words:
        raise BenchError(f"the raw file holds {len(words)} words for {points[1]} points of "
                         f"{len(variables)} variables, where {count[1]} variables were listed")
    if int(points[1]) != 1 and not last:
        raise BenchError(f"the raw file holds {points[1]} points, where one was expected")
    try:
        values = [float(word) for word in words[-size + 1:]]
    except ValueError:
        raise BenchError("the raw file holds a value that is not a number") from None
    return dict(zip(variables, values))


def outside(values, vdd):
    """The node voltages of a solution that lie outside the supply by more than the margin, or are not finite."""
    return {name: value for name, value in values.items() if not name.startswith("i(")
            and not (math.isfinite(value) and -RAIL_MARGIN_V <= value <= vdd + RAIL_MARGIN_V)}


def check_rails(path, vdd):
    """Fail unless every node voltage of the operating point in a raw file lies within the supply and its margin;
    the count of node voltages."""
    if not path.is_file():
        raise BenchError(f"the run wrote no operating point {path}")
    values = raw_values(path.read_text())
    voltages = [name for name in values if not name.startswith("i(")]
    if not voltages:
        raise BenchError(f"the operating point {path} holds no node voltage")
    if found := outside(values, vdd):
        name = max(found, key=lambda key: abs(found[key]) if math.isfinite(found[key]) else math.inf)
        raise BenchError(f"{len(found)} nodes of the operating point lie outside 0 to {vdd:g} V by more than "
                         f"{RAIL_MARGIN_V:g} V, {name} at {found[name]:.4g} V, so it is not a physical solution")
    return len(voltages)


def started(instance, stop):
    """ngspice control lines that run the transient to stop with each supply ramp in turn, until the bias lines of
    the amplifier instance end within the supply; sane and start_ramp_us tell the outcome."""
    finals = " ".join(f"v({instance}.{line.lower()})[last]" for line in BIAS_LINES)
    lines = []
    for number, ramp in enumerate(RAMPS_US):
        run = [f"alterparam ramp = {ramp}u", "reset"] if number else []
        run += [f"tran 100n {stop} 0 1u uic", "let last = length(time) - 1",
                f"compose finals values {finals}",
                "let sane = (vecmin(finals) ge -0.2) & (vecmax(finals) le top)", f"let start_ramp_us = {ramp}"]
        lines += ["if sane = 0", *(f"  {line}" for line in run), "end"] if number else run
    return "\n".join(lines + ["print start_ramp_us", "print sane"])

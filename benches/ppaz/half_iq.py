# ==============================================================================
# half_iq.py                 Quiescent current of ppaz_half's class-AB output
# ==============================================================================

# The half amplifies in unity gain at vcm with its hold node at VREF, biased
# by the bias stand-in, at the operating point only. Ammeters are spliced at
# the GATE_N side of the floating nfet and pfet and at the VSS side of the
# output nfet, each through one 0 V source for all of its units.

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from bluprim import spice, splice  # noqa: E402

CELL      = "ppaz_half"
SCHEMATIC = ROOT / "build" / "spice" / "ppaz_half.spice"
BIAS_DECK = ROOT / "benches" / "ppaz" / "half_loop.sp"
BIAS_CELL = "bias_standin"

# At a point that Newton's method misses, ngspice tries gmin stepping, source
# stepping and a transient operating point in turn, warning of each aid that
# fails. The stepping aids end on a full Newton solution, so their warnings
# alone void no run. The transient aid stops where its ramp ends, which on the
# half's stand-ins left the output up to 0.8 mV from the DC solution, so a run
# that needed it is void.
AID_FAILED = re.compile(r"(?im)^\s*warning: ((dynamic|true) gmin stepping failed|source stepping failed"
                        r"|singular matrix:.*)$")
TRANSIENT_AID = re.compile(r"(?im)^\s*note: transient op started")


class BenchError(RuntimeError):
    """A run whose figures must not be printed."""


# ------------------------------------------------------------------------------
# Devices of the half
# ------------------------------------------------------------------------------

def main_inverting(device):
    return device.kind == "pfet" and device.gate == "INN"


def output_nfet(device):
    return device.kind == "nfet" and device.gate == "GATE_N" and device.ends == {"VSS", "HALF_OUT"}


def floating_nfet(device):
    return device.kind == "nfet" and device.ends == {"GATE_P", "GATE_N"}


def floating_pfet(device):
    return device.kind == "pfet" and device.ends == {"GATE_P", "GATE_N"}


def selected(flat, schematic, wanted, what):
    """The units of a selection, whose total width must equal the schematic's."""
    expected = splice.total_width(schematic, CELL, wanted, what)
    return splice.select(flat, wanted, what, expected)


# ------------------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------------------

def number(name):
    """A corner value in volts from its SIGNOFF_ variable."""
    text = os.environ.get(name, "")
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"{name} is {text!r}, not a level in volts")
    return value


def path(name):
    """A file or folder that signoff names in a SIGNOFF_ variable."""
    text = os.environ.get(name)
    if not text:
        raise BenchError(f"{name} is not set")
    found = Path(text)
    if not found.exists():
        raise BenchError(f"{name} names {found}, which is missing")
    return found.resolve()


def corner():
    """(vdd, vcm, header, netlist, folder) of the run."""
    return number("SIGNOFF_VDD"), number("SIGNOFF_VCM"), path("SIGNOFF_HEADER"), path("SIGNOFF_NETLIST"), \
        path("SIGNOFF_DIR")


def bias(deck):
    """The bias stand-in's .subckt block as the loop deck holds it."""
    deck = Path(deck)
    if not deck.is_file():
        raise BenchError(f"the deck {deck} that holds {BIAS_CELL} is missing")
    lines, inside = [], False
    for line in deck.read_text().splitlines():
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1:2] == [BIAS_CELL]:
            inside = True
        if inside:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                return "\n".join(lines) + "\n"
    raise BenchError(f"{deck} holds no complete .subckt {BIAS_CELL}")


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def simulate(deck, folder, name):
    """Run a deck with ngspice in the run folder; returns its log."""
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    # signoff points SPICE_USERINIT_DIR at its own start-up file. A run by
    # hand gets the project's, with one thread.
    if not environment.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text("\n".join(spice.INIT) + "\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)

    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True)
    except FileNotFoundError:
        raise BenchError("ngspice is not on the PATH") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or (fault := spice.FAULT.search(AID_FAILED.sub("", log))):
        reason = f"exit code {done.returncode}" if done.returncode else fault[0].strip()
        raise BenchError(f"ngspice failed on {folder / name}.sp: {reason}")
    if TRANSIENT_AID.search(log):
        raise BenchError(f"ngspice reached a point of {folder / name}.sp only by a transient run, "
                         "which need not end on the DC solution")
    return log


def instance(name, flat, nodes):
    """An instance line of a cell, each port given its node by name."""
    try:
        return f"{name} {' '.join(nodes[port.upper()] for port in flat.ports)} {flat.name}"
    except KeyError as missing:
        raise BenchError(f"the bench has no node for the port {missing.args[0]} of {flat.name}") from None


# The amplifying configuration, OUT fed back to INN and the hold node at VREF.
AMPLIFYING = {"VDD": "vdd", "VSS": "0", "INP": "cm", "INN": "out", "OUT": "out", "HALF_OUT": "half_out",
              "HOLD": "vref", "VREF": "vref", "PHI_AMP": "vdd", "PHIB_AMP": "0", "PHI_NULL": "0", "PHIB_NULL": "vdd",
              "VPT": "vpt", "VPC": "vpc", "VNC": "vnc", "VNT": "vnt"}


# ------------------------------------------------------------------------------
# Quiescent current
# ------------------------------------------------------------------------------

def spliced(netlist, schematic):
    """The half with its three ammeter splices, and the port of each."""
    flat = splice.cell(netlist, CELL)
    output = selected(flat, schematic, output_nfet, "the output nfet")
    float_n = selected(flat, schematic, floating_nfet, "the floating nfet")
    float_p = selected(flat, schematic, floating_pfet, "the floating pfet")
    flat = splice.splice(flat, output, "VSS", "SPLICE_OUTPUT")
    flat = splice.splice(flat, float_n, "GATE_N", "SPLICE_FLOAT_N")
    flat = splice.splice(flat, float_p, "GATE_N", "SPLICE_FLOAT_P")
    return flat


def deck(flat, vdd, vcm, header, bias_text):
    nodes = dict(AMPLIFYING, GATE_N="gate_n", SPLICE_OUTPUT="output", SPLICE_FLOAT_N="float_n",
                 SPLICE_FLOAT_P="float_p")
    return f"""* half_iq
.include "{header}"
.param vdd={vdd} vcm={vcm}
.include "half_iq_cell.spice"

{bias_text}
Vdd       vdd       0         {{vdd}}
Vcm       cm        0         {{vcm}}
Xbias     vdd 0 vpt vpc vnc vnt vref {BIAS_CELL}
{instance("Xhalf", flat, nodes)}

* Ammeters, positive from the spliced terminals into GATE_N and VSS
Voutput   output    0         0
Vfloat_n  float_n   gate_n    0
Vfloat_p  float_p   gate_n    0

.control
op
let output_a  = i(voutput)
let float_n_a = i(vfloat_n)
let float_p_a = i(vfloat_p)
print output_a float_n_a float_p_a
.endc
.end
"""


def figures(currents, design_ua):
    """{figure: value} from the ammeters' currents in A and the design quiescent current in uA."""
    iq = currents["output_a"] * 1e6
    float_n = currents["float_n_a"] * 1e6
    float_p = currents["float_p_a"] * 1e6
    if float_n + float_p <= 0:
        raise BenchError(f"the floating source carries {float_n + float_p:g} uA from GATE_P to GATE_N")
    return {"iq_ua": iq, "iq_error_pct": 100 * (iq / design_ua - 1),
            "share_pct": 100 * min(float_n, float_p) / (float_n + float_p),
            "float_n_ua": float_n, "float_p_ua": float_p}


def measure(design_ua, schematic, bias_deck):
    vdd, vcm, header, netlist, folder = corner()
    flat = spliced(netlist, schematic)
    (folder / "half_iq_cell.spice").write_text(flat.write())
    log = simulate(deck(flat, vdd, vcm, header, bias(bias_deck)), folder, "half_iq")
    currents = spice.values(log)
    if missing := [name for name in ("output_a", "float_n_a", "float_p_a") if name not in currents]:
        raise BenchError(f"the run printed no {', '.join(missing)}")
    return vdd, figures(currents, design_ua)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Quiescent current of ppaz_half's output stage")
    parser.add_argument("--quiescent-ua", type=float, required=True, help="design quiescent current in uA")
    parser.add_argument("--schematic", default=str(SCHEMATIC), help="netlist that sets the expected widths")
    parser.add_argument("--bias", default=str(BIAS_DECK), help=f"deck that holds {BIAS_CELL}")
    options = parser.parse_args(argv)
    try:
        if not options.quiescent_ua > 0:
            raise BenchError(f"the design quiescent current {options.quiescent_ua} uA is not positive")
        vdd, found = measure(options.quiescent_ua, options.schematic, options.bias)
    except (BenchError, splice.NetlistError, spice.SpiceError) as error:
        print(f"half_iq.py: {error}", file=sys.stderr)
        return 1
    print(f"vdd = {vdd:g}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

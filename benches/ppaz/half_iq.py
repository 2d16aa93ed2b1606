# ==============================================================================
# half_iq.py                 Quiescent current of ppaz_half's class-AB output
# ==============================================================================

# The half amplifies in unity gain at vcm with its hold node at VREF, biased
# by the bias stand-in, at the operating point only. Ammeters are spliced at
# the GATE_N side of the floating nfet and pfet and at the VSS side of the
# output nfet, each through one 0 V source for all of its units.

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import ROOT, BenchError, corner, instance, number, preamble, readings, report, simulate  # noqa: E402
from bluprim import splice  # noqa: E402

CELL      = "ppaz_half"
SCHEMATIC = ROOT / "build" / "spice" / "ppaz_half.spice"
BIAS_DECK = ROOT / "benches" / "ppaz" / "half_loop.sp"
BIAS_CELL = "bias_standin"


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
# Bias stand-in
# ------------------------------------------------------------------------------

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
# Configuration
# ------------------------------------------------------------------------------

def head(title, vdd, vcm, header, bias_text):
    """A half deck's first lines: the preamble, the bias stand-in, and the supply and common-mode sources."""
    return f"""{preamble(title, header, f"{title}_cell.spice", vdd=vdd, vcm=vcm)}
{bias_text}
Vdd       vdd       0         {{vdd}}
Vcm       cm        0         {{vcm}}
Xbias     vdd 0 vpt vpc vnc vnt vref {BIAS_CELL}
"""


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
    return f"""{head("half_iq", vdd, vcm, header, bias_text)}{instance("Xhalf", flat, nodes)}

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
    if not design_ua > 0:
        raise BenchError(f"the design quiescent current {design_ua} uA is not positive")
    run, vcm = corner(), number("SIGNOFF_VCM")
    flat = spliced(run.netlist, schematic)
    (run.folder / "half_iq_cell.spice").write_text(flat.write())
    log = simulate(deck(flat, run.vdd, vcm, run.header, bias(bias_deck)), run.folder, "half_iq")
    return run.vdd, figures(readings(log, ("output_a", "float_n_a", "float_p_a")), design_ua)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Quiescent current of ppaz_half's output stage")
    parser.add_argument("--quiescent-ua", type=float, required=True, help="design quiescent current in uA")
    parser.add_argument("--schematic", default=str(SCHEMATIC), help="netlist that sets the expected widths")
    parser.add_argument("--bias", default=str(BIAS_DECK), help=f"deck that holds {BIAS_CELL}")
    options = parser.parse_args(argv)
    return report("half_iq.py", lambda: measure(options.quiescent_ua, options.schematic, options.bias))


if __name__ == "__main__":
    sys.exit(main())

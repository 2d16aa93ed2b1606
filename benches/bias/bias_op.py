# ==============================================================================
# bias_op.py                 Operating point of bias_ref and its start-up branch
# ==============================================================================

# The reference runs at the corner's vdd, loaded by nothing but bench copies
# of the units and their cascodes, each drain held at vdd / 2 through an
# ammeter. One more ammeter is spliced between VDD and the top device of the
# start-up branch.

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import ROOT, corner, instance, preamble, readings, report, simulate  # noqa: E402
from bluprim import splice  # noqa: E402

CELL      = "bias_ref"
SCHEMATIC = ROOT / "build" / "spice" / "bias_ref.spice"
READINGS  = ("startup_a", "vref_v", "vpt_v", "vpc_v", "vnc_v", "vnt_v", "iref_n_a", "iref_p_a")


# ------------------------------------------------------------------------------
# Start-up branch
# ------------------------------------------------------------------------------

# Every unit of the stack has its gate on VSS, and only the top one has an end
# on VDD, whichever way extraction names its source and drain.
def startup_top(device):
    return device.kind == "pfet" and device.gate == "VSS" and "VDD" in device.ends


def spliced(netlist, schematic):
    """The reference with an ammeter splice at the VDD side of the start-up branch."""
    flat = splice.cell(netlist, CELL)
    expected = splice.total_width(schematic, CELL, startup_top, "the start-up branch's top device")
    top = splice.select(flat, startup_top, "the start-up branch's top device", expected)
    return splice.splice(flat, top, "VDD", "SPLICE_STARTUP")


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

NODES = {"VDD": "vdd", "VSS": "0", "VPT": "vpt", "VPC": "vpc", "VNC": "vnc", "VNT": "vnt", "VREF": "vref",
         "SPLICE_STARTUP": "startup"}


def deck(flat, vdd, header):
    return f"""{preamble("bias_op", header, "bias_op_cell.spice", vdd=vdd)}
Vdd         vdd       0         {{vdd}}
Vhalf       half      0         {{vdd / 2}}
{instance("Xref", flat, NODES)}

* Ammeter, positive from VDD into the start-up branch
Vstartup    vdd       startup   0

* nfet unit and cascode
Xn_unit     n_stack   vnt       0         0     sky130_fd_pr__nfet_01v8 w=1 l=2
Xn_cascode  n_drain   vnc       n_stack   0     sky130_fd_pr__nfet_01v8 w=1 l=2
Vn_meter    half      n_drain   0

* pfet unit and cascode
Xp_unit     p_stack   vpt       vdd       vdd   sky130_fd_pr__pfet_01v8 w=2 l=1
Xp_cascode  p_drain   vpc       p_stack   vdd   sky130_fd_pr__pfet_01v8 w=2 l=1
Vp_meter    p_drain   half      0

.control
op
let startup_a = i(vstartup)
let vref_v    = v(vref)
let vpt_v     = v(vpt)
let vpc_v     = v(vpc)
let vnc_v     = v(vnc)
let vnt_v     = v(vnt)
let iref_n_a  = i(vn_meter)
let iref_p_a  = i(vp_meter)
print {' '.join(READINGS)}
.endc
.end
"""


def figures(readings):
    """{figure: value} from the run's readings in V and A."""
    return {"startup_ua":  readings["startup_a"] * 1e6,
            "vref_v":      readings["vref_v"],
            "pc_offset_v": readings["vpt_v"] - readings["vpc_v"],
            "nc_offset_v": readings["vnc_v"] - readings["vnt_v"],
            "iref_n_ua":   readings["iref_n_a"] * 1e6,
            "iref_p_ua":   readings["iref_p_a"] * 1e6}


def measure(schematic):
    run = corner()
    flat = spliced(run.netlist, schematic)
    (run.folder / "bias_op_cell.spice").write_text(flat.write())
    log = simulate(deck(flat, run.vdd, run.header), run.folder, "bias_op")
    return run.vdd, figures(readings(log, READINGS))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Operating point of bias_ref and its start-up branch")
    parser.add_argument("--schematic", default=str(SCHEMATIC), help="netlist that sets the expected widths")
    options = parser.parse_args(argv)
    return report("bias_op.py", lambda: measure(options.schematic))


if __name__ == "__main__":
    sys.exit(main())

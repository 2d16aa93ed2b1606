# ==============================================================================
# bias_op.py                 Operating point of bias_ref and its start-up branch
# ==============================================================================

# The reference powers up from a supply ramp and holds at the corner's vdd,
# loaded by nothing but bench copies of the units and their cascodes, each
# drain at vdd / 2 through an ammeter. One more ammeter is spliced between VDD
# and the top device of the start-up branch.

# The operating point is read as averages over the end of the hold, not by
# Newton's method. The wide weak-inversion devices put milliamperes through
# the xhigh_po bodies at its first iterations, where the kit's body model turns
# its resistance negative or overflows, so the run starts with every node at
# 0 V (uic) and lets the reference come up. Each reading averages WINDOW, which
# also smooths the trapezoidal rule's alternation between points at a step
# change, and must agree within SETTLED with its average WINDOW before, or the
# run is void.

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import ROOT, BenchError, corner, instance, preamble, readings, report, simulate  # noqa: E402
from bluprim import splice  # noqa: E402

CELL      = "bias_ref"
SCHEMATIC = ROOT / "build" / "spice" / "bias_ref.spice"
RAMP      = 10e-6          # s, supply ramp from 0 V
EARLY     = 100e-6         # s, end of the window compared with the last
STOP      = 150e-6         # s, end of the hold and of the last window
WINDOW    = 10e-6          # s, length of each averaging window
SETTLED   = 1e-3           # relative, or the floor below
FLOOR     = {"a": 1e-10, "v": 1e-4}

# Each reading with its probe, its unit the last letter of its name.
PROBES = {"startup_a": "i(vstartup)", "vref_v": "v(vref)", "vpt_v": "v(vpt)", "vpc_v": "v(vpc)",
          "vnc_v": "v(vnc)", "vnt_v": "v(vnt)", "iref_n_a": "i(vn_meter)", "iref_p_a": "i(vp_meter)"}
READINGS = tuple(PROBES) + tuple(f"{name}_early" for name in PROBES)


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
    def window(suffix, end):
        return "\n".join(f"meas tran {name}{suffix} avg {probe} from={end - WINDOW:g} to={end:g}"
                          for name, probe in PROBES.items())

    return f"""{preamble("bias_op", header, "bias_op_cell.spice", vdd=vdd)}
Vdd         vdd       0         pwl(0 0 {RAMP:g} {{vdd}})
Vhalf       half      0         pwl(0 0 {RAMP:g} {{vdd / 2}})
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
tran 100n {STOP:g} 0 100n uic
{window("_early", EARLY)}
{window("", STOP)}
print {' '.join(READINGS)}
.endc
.end
"""


def settled(readings):
    """The readings, once each agrees with its early value; a reference still moving is an error."""
    for name in PROBES:
        last, early = readings[name], readings[f"{name}_early"]
        if abs(last - early) > max(SETTLED * abs(last), FLOOR[name[-1]]):
            raise BenchError(f"{name} moved from {early:.6g} before {EARLY * 1e6:g} us to {last:.6g} before "
                             f"{STOP * 1e6:g} us, so the reference had not settled")
    return readings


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
    return run.vdd, figures(settled(readings(log, READINGS)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Operating point of bias_ref and its start-up branch")
    parser.add_argument("--schematic", default=str(SCHEMATIC), help="netlist that sets the expected widths")
    options = parser.parse_args(argv)
    return report("bias_op.py", lambda: measure(options.schematic))


if __name__ == "__main__":
    sys.exit(main())

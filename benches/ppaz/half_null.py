# ==============================================================================
# half_null.py               Offset range that ppaz_half's nulling cancels
# ==============================================================================

# Two copies of the half carry one offset source Voff each in series with the
# gate of the main inverting device, so that a positive Voff raises that gate
# above INN. The first copy nulls with its hold node tied to its output, as
# through the closed sampling switch, which carries no DC current. The second
# amplifies in unity gain at vcm with its hold node copied from the first,
# and its output less vcm is the offset that nulling leaves.

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import BenchError, corner, instance, number, report, simulate  # noqa: E402
from bluprim import splice  # noqa: E402
from half_iq import AMPLIFYING, BIAS_CELL, BIAS_DECK, CELL, SCHEMATIC, bias, head, main_inverting, selected  # noqa: E402

LIMIT_V  = 100e-6                # residual that counts as nulled
SPAN_V   = 0.08                  # sweep from -SPAN_V to +SPAN_V
STEP_V   = 2e-3                  # each point needs gmin stepping under the kit's start-up settings
POINTS   = round(SPAN_V / STEP_V) + 1  # each way, zero included
PROBE_V  = 2e-3                  # either side of zero, for the hold node's slope

# The nulling configuration, INP, INN and OUT on the common-mode source and
# the hold node on the half's own output.
NULLING = {"VDD": "vdd", "VSS": "0", "INP": "cm", "INN": "cm", "OUT": "cm", "HALF_OUT": "hold_null",
           "HOLD": "hold_null", "VREF": "vref", "PHI_AMP": "0", "PHIB_AMP": "vdd", "PHI_NULL": "vdd",
           "PHIB_NULL": "0", "VPT": "vpt", "VPC": "vpc", "VNC": "vnc", "VNT": "vnt"}


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def spliced(netlist, schematic):
    """The half with the gates of its main inverting device moved to the new port SPLICE_GATE."""
    flat = splice.cell(netlist, CELL)
    inverting = selected(flat, schematic, main_inverting, "the main inverting device")
    return splice.splice(flat, inverting, "INN", "SPLICE_GATE", roles=("gate",))


def deck(flat, vdd, vcm, header, bias_text):
    nulling = dict(NULLING, SPLICE_GATE="gate_null")
    amplifying = dict(AMPLIFYING, INN="out_amp", OUT="out_amp", HALF_OUT="half_out_amp", HOLD="hold_amp",
                      SPLICE_GATE="gate_amp")
    return f"""{head("half_null", vdd, vcm, header, bias_text)}
* Nulling copy
{instance("Xnull", flat, nulling)}
Voff      gate_null cm        0

* Amplifying copy, its offset and hold node following the nulling copy's
{instance("Xamp", flat, amplifying)}
Eoff      gate_amp  out_amp   gate_null cm  1
Ehold     hold_amp  0         hold_null 0   1

* The sweep drives the nulling copy to its rails at the far ends, where the
* operating point fails with the leakage options' gmin of 1e-15. The range
* does not hang on the hold node's leakage, so this deck sets 1e-12.
.option gmin=1e-12

* Each sweep starts at zero and runs out, since a solution that leaves a rail
* is much harder to find than one that runs into it.
.control
dc Voff 0 {SPAN_V} {STEP_V}
wrdata half_null_up.txt v(gate_null, cm) v(gate_amp, out_amp) v(out_amp, cm) v(hold_null)
dc Voff 0 {-SPAN_V} {-STEP_V}
wrdata half_null_down.txt v(gate_null, cm) v(gate_amp, out_amp) v(out_amp, cm) v(hold_null)
.endc
.end
"""


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def table(text):
    """(offset, gate rise in each copy, residual, hold level) at every point of one sweep, from wrdata's columns."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"line {number} of the sweep's table is not numbers: {line[:60]!r}") from None
        if len(values) != 8:
            raise BenchError(f"line {number} of the sweep's table has {len(values)} columns, not 8")
        rows.append((values[0], values[1], values[3], values[5], values[7]))
    if len(rows) != POINTS:
        raise BenchError(f"the sweep gave {len(rows)} points, not {POINTS}")
    return rows


def side(rows, start, step):
    """The largest |offset| from rows[start] on, in the direction step, up to which every residual is nulled."""
    reach = None
    index = start
    while 0 <= index < len(rows) and abs(rows[index][3]) <= LIMIT_V:
        reach = abs(rows[index][0])
        index += step
    return 0.0 if reach is None else reach


def figures(rows):
    """{figure: value} of a sweep."""
    offsets = [row[0] for row in rows]
    zero = min(range(len(rows)), key=lambda index: abs(offsets[index]))
    if abs(offsets[zero]) > STEP_V / 10:
        raise BenchError("the sweep has no point at zero offset")

    # The source's sense, read back: both gates must sit Voff above their INN.
    for offset, gate_null, gate_amp, _, _ in rows:
        if abs(gate_null - offset) > 1e-9 or abs(gate_amp - offset) > 1e-9:
            raise BenchError(f"at Voff = {offset * 1e3:g} mV the gates sit {gate_null * 1e3:g} and "
                             f"{gate_amp * 1e3:g} mV above INN")

    up = side(rows, zero, 1)
    down = side(rows, zero, -1)
    probe = round(PROBE_V / STEP_V)
    slope = (rows[zero + probe][4] - rows[zero - probe][4]) / (offsets[zero + probe] - offsets[zero - probe])
    return {"null_range_mv": min(up, down) * 1e3, "null_up_mv": up * 1e3, "null_down_mv": down * 1e3,
            "residual_uv": rows[zero][3] * 1e6, "hold_v": rows[zero][4], "hold_per_offset": slope}


def measure(schematic, bias_deck):
    run, vcm = corner(), number("SIGNOFF_VCM")
    flat = spliced(run.netlist, schematic)
    (run.folder / "half_null_cell.spice").write_text(flat.write())
    sweeps = [run.folder / "half_null_down.txt", run.folder / "half_null_up.txt"]
    for sweep in sweeps:
        sweep.unlink(missing_ok=True)
    simulate(deck(flat, run.vdd, vcm, run.header, bias(bias_deck)), run.folder, "half_null")
    if missing := [str(sweep) for sweep in sweeps if not sweep.is_file()]:
        raise BenchError(f"the run wrote no {' or '.join(missing)}")
    down, up = (table(sweep.read_text()) for sweep in sweeps)
    return run.vdd, figures(down[:0:-1] + up)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Offset range that ppaz_half's nulling cancels")
    parser.add_argument("--schematic", default=str(SCHEMATIC), help="netlist that sets the expected widths")
    parser.add_argument("--bias", default=str(BIAS_DECK), help=f"deck that holds {BIAS_CELL}")
    options = parser.parse_args(argv)
    return report("half_null.py", lambda: measure(options.schematic, options.bias))


if __name__ == "__main__":
    sys.exit(main())

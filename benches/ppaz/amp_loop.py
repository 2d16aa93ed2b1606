# ==============================================================================
# amp_loop.py                Loop gain of ppaz_amp, clocked and held
# ==============================================================================

# The unity-gain frequency and phase margin come from the amplifier with the
# clock held, CLK at VDD so that half A amplifies, and at VSS for half B. The
# loop is opened at INN by a series probe of 1 V AC, and the loop gain T is
# the probe's return side over its gate side, negated, as in the half's own
# loop bench. The amplifying half's hold net floats from 1 Hz up through
# 1e12 H (Design review, section 2, item S1), and sits at DC on the hold
# level of the other half, which nulls meanwhile with the same inputs.

# Newton's method from a zero guess reaches the amplifier's operating point
# only through gmin stepping, which took 18 s at ss, -40 C, 1.98 V and at
# ss_hot landed on a point where a degeneration body of a half sat at -57 V.
# So a first run lets the amplifier start from 0 V as the supply ramps, as
# in use, for 40 us with the hold net on a resistor in place of the
# inductor, and the second run takes its last node voltages as .nodeset, from
# where Newton's method converges at once. A start-up that ends with a node
# outside the supply is done again with the next supply ramp (amp.py), and
# the operating point of the second run must lie within the supply. Each
# phase runs alone, since two copies in one deck took about three times as
# long.

# The gain comes from the clock running, in the inverting configuration at a
# fixed input common mode (Design review, section 3, item T3). INP sits at
# vcm and INN between two equal resistors, one from a source and one from
# OUT, each with an equal capacitor across it so that the divider's ratio
# holds at every frequency. OUT moves between two levels, and each half's
# 1/A is the change of v(INN) - v(INP) over the change of v(OUT), each the
# mean over the settled part of that half's phase.

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from amp import CELL, HELD_CELL, RAMPS_US, amp_corner, check_rails, held, outside, raw_values, started  # noqa: E402
from bench import BenchError, preamble, readings, report, simulate  # noqa: E402

# ------------------------------------------------------------------------------
# Timing of the clocked run
# ------------------------------------------------------------------------------
# CLK starts low, so that half A nulls first while the reference starts.
# Phases are counted from 0 in half clock periods, and the level changes as
# phase 4 starts. A half is read once it has amplified at a level and nulled
# since. Half A read in phase 5, its first phase after the change, sat 2.2 uV
# of input away from its reading two phases later at tt, which held within
# 5 nV of half B's.

SWING_S   = 1e-6          # input ramp from one level to the other
EDGE_S    = 1e-9          # CLK's rise and fall
SETTLED   = (0.4, 0.95)   # part of a phase that is read, as fractions of it
READ      = {("b", 0): 2, ("a", 0): 3, ("b", 1): 6, ("a", 1): 7}
PHASES    = 8
LEVELS_V  = (-0.1, 0.3)   # OUT less vcm at the two levels
RESISTOR  = 1e6           # each of the two divider resistors
CAPACITOR = 10e-12        # across each divider resistor

# Each level must be met within this, or the loop did not hold OUT there.
LEVEL_TOLERANCE_V = 10e-3


# ------------------------------------------------------------------------------
# Held loops
# ------------------------------------------------------------------------------

SETTLE_S      = 40e-6     # start-up run before the operating point
SETTLE_STEP_S = 0.1e-6


def held_deck(corner, half, nodesets, analysis, ramp_us=None):
    """The amplifier with the clock held in one half's phase, its hold net set from the other half's."""
    run = corner.run
    clock = "vdd" if half == "a" else "0"
    other = "b" if half == "a" else "a"
    hold = f"Rhold     hold_{half}    set       1k" if ramp_us else f"Lhold     hold_{half}    set       1e12"
    supply = f"pwl(0 0 {ramp_us}u {{vdd}})" if ramp_us else "{vdd}"

    # KLU, which the configuration's options select, cannot place a .nodeset
    # on a node whose matrix entry does not exist yet, and stops out of memory.
    solver = ".option sparse" if nodesets else ""
    return f"""{preamble(f"amp_loop held {half}", run.header, "amp_loop_cell.spice", vdd=run.vdd, vcm=corner.vcm,
                         cload=corner.cload)}
Vdd       vdd       0         {supply}
Vcm       cm        0         {{vcm}}

* Half {half.upper()} amplifies
Xheld     vdd 0 cm inn out {clock} hold_a hold_b {HELD_CELL}
Vprobe    inn       out       dc 0 ac 1
Cload     out       0         {{cload}}
{hold}
Ehold     set       0         hold_{other}    0  1
{nodesets}
{solver}
.control
set filetype=ascii
{analysis}
.endc
.end
"""


def loop_measures(half):
    """The measures of the loop gain. A loop of the wrong sense starts near +180 degrees, so the continuous
    phase is taken between -270 and +90 degrees at 1 Hz and such a loop reads no margin."""
    return f"""ac dec 20 1 1g
let mhz = real(frequency) / 1e6
let t = -v(out) / v(inn)
let t_db = db(t)
let t_phase = 180 / pi * cphase(t)
if t_phase[0] > 90
  let t_phase = t_phase - 360
end
let t_margin = 180 + t_phase
meas ac ugf_{half}_mhz find mhz when t_db=0 fall=1
meas ac pm_{half}_deg find t_margin when t_db=0 fall=1"""


def nodesets(values):
    """.nodeset lines of every circuit node of a solution, leaving out the devices' inner nodes."""
    return "\n".join(f".nodeset {name}={value:.12g}" for name, value in values.items()
                     if name.startswith("v(") and "#" not in name and not name.startswith("v(m."))


def settled(corner, half):
    """The last node voltages of the first start-up run, in the order of the supply ramps, that ends within the
    supply, and its ramp in us."""
    run = corner.run
    path = run.folder / f"amp_loop_{half}_settled.raw"
    ends = []
    for ramp in RAMPS_US:
        path.unlink(missing_ok=True)
        settle = f"tran {SETTLE_STEP_S:g} {SETTLE_S:g} 0 {SETTLE_STEP_S * 10:g} uic\nwrite {path.name}"
        simulate(held_deck(corner, half, "", settle, ramp_us=ramp), run.folder, f"amp_loop_{half}_settle")
        if not path.is_file():
            raise BenchError(f"the start-up run wrote no {path}")
        values = raw_values(path.read_text(), last=True)
        if not (found := outside(values, run.vdd)):
            return values, ramp
        name = max(found, key=lambda key: abs(found[key]))
        ends.append(f"{name} at {found[name]:.4g} V after {ramp} us")
    raise BenchError(f"half {half.upper()}'s start-up ended outside the supply at every ramp: {'; '.join(ends)}")


def held_figures(corner):
    run = corner.run
    (run.folder / "amp_loop_cell.spice").write_text(held(run.netlist).write())
    found = {}
    for half in ("a", "b"):
        values, found[f"start_ramp_{half}_us"] = settled(corner, half)
        point = run.folder / f"amp_loop_{half}_op.raw"
        point.unlink(missing_ok=True)
        analysis = f"op\nwrite {point.name} all\n{loop_measures(half)}"
        log = simulate(held_deck(corner, half, nodesets(values), analysis), run.folder, f"amp_loop_{half}_ac")
        check_rails(point, run.vdd)
        found.update(readings(log, [f"ugf_{half}_mhz", f"pm_{half}_deg"]))
    names = ("ugf_a_mhz", "ugf_b_mhz", "pm_a_deg", "pm_b_deg", "start_ramp_a_us", "start_ramp_b_us")
    return {name: found[name] for name in names}


# ------------------------------------------------------------------------------
# Clocked gain
# ------------------------------------------------------------------------------

def window(corner, phase):
    """The settled part of a phase, in seconds."""
    length = 0.5 / corner.fclk
    return (phase + SETTLED[0]) * length, (phase + SETTLED[1]) * length


def clocked_deck(corner, levels):
    run = corner.run
    half = 0.5 / corner.fclk
    change = 4 * half
    first, second = (2 * corner.vcm - level for level in levels)
    measures = []
    for (name, level), phase in READ.items():
        start, end = window(corner, phase)
        measures.append(f"meas tran out_{name}{level} avg v(out) from={start:.6g} to={end:.6g}")
        measures.append(f"meas tran diff_{name}{level} avg difference from={start:.6g} to={end:.6g}")
        measures.append(f"print out_{name}{level}")
        measures.append(f"print diff_{name}{level}")
    return f"""{preamble("amp_loop clocked", run.header, run.netlist, vdd=run.vdd, vcm=corner.vcm,
                         cload=corner.cload, fclk=corner.fclk, ramp=f"{RAMPS_US[0]}u")}
.csparam top = {{vdd + 0.2}}

Vdd       vdd       0         pwl(0 0 {{ramp}} {{vdd}})
Vclk      clk       0         pulse(0 {{vdd}} {half:.6g} {EDGE_S:g} {EDGE_S:g} {half - EDGE_S:.6g} {2 * half:.6g})
Vcm       inp       0         {{vcm}}
Vin       in        0         pwl(0 {first:.6g} {change:.6g} {first:.6g} {change + SWING_S:.6g} {second:.6g})

Xamp      vdd 0 inp inn out clk {CELL}
Cload     out       0         {{cload}}
Rin       in        inn       {RESISTOR:g}
Cin       in        inn       {CAPACITOR:g}
Rback     out       inn       {RESISTOR:g}
Cback     out       inn       {CAPACITOR:g}

* The trapezoidal rule rang from one time step to the next at the halves'
* floating nodes, 5.9 mV peak to peak on the nulling half's output at tt,
* where Gear's method reads the same phases without it.
.option method=gear

.control
{started("xamp", f"{PHASES * half:.6g}")}
let difference = v(inn) - v(inp)
{chr(10).join(measures)}
.endc
.end
"""


def gain(found, name, levels):
    """The gain in dB of one half from its two readings, which must sit at their levels and show negative feedback."""
    outs = [found[f"out_{name}{level}"] for level in (0, 1)]
    diffs = [found[f"diff_{name}{level}"] for level in (0, 1)]
    for out, target in zip(outs, levels):
        if abs(out - target) > LEVEL_TOLERANCE_V:
            raise BenchError(f"OUT sat at {out:.4g} V while half {name.upper()} amplified, "
                             f"not within {LEVEL_TOLERANCE_V * 1e3:g} mV of {target:g} V")
    inverse = -(diffs[1] - diffs[0]) / (outs[1] - outs[0])
    if not inverse > 0:
        raise BenchError(f"v(INN) - v(INP) moved by {(diffs[1] - diffs[0]) * 1e6:.4g} uV as OUT moved by "
                         f"{(outs[1] - outs[0]) * 1e3:.4g} mV in half {name.upper()}'s phase, "
                         "the sense of positive feedback")
    return -20 * math.log10(inverse)


def clocked_figures(corner, offsets):
    run = corner.run
    levels = [corner.vcm + offset for offset in offsets]
    names = [f"{kind}_{name}{level}" for kind in ("out", "diff") for name, level in READ]
    found = readings(simulate(clocked_deck(corner, levels), run.folder, "amp_loop_clocked"),
                     names + ["sane", "start_ramp_us"])
    if found["sane"] != 1:
        raise BenchError(f"the clocked run's bias lines ended outside the supply after every ramp, "
                         f"the last of {found['start_ramp_us']:g} us")
    figures = {f"gain_{name}_db": gain(found, name, levels) for name in ("a", "b")}
    figures["start_ramp_us"] = found["start_ramp_us"]
    for name, level in READ:
        figures[f"offset_{name}{level}_uv"] = found[f"diff_{name}{level}"] * 1e6
    return figures


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def offsets(text):
    """Two distinct output levels, less vcm, in volts."""
    try:
        values = tuple(float(word) for word in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not two levels in volts") from None
    if len(values) != 2 or values[0] == values[1] or not all(map(math.isfinite, values)):
        raise argparse.ArgumentTypeError(f"{text!r} is not two distinct levels in volts")
    return values


def measure(options):
    corner = amp_corner()
    figures = held_figures(corner)
    if not options.held_only:
        figures.update(clocked_figures(corner, options.levels))
    return corner.run.vdd, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop gain of ppaz_amp, clocked and held")
    parser.add_argument("--held-only", action="store_true", help="the held loops alone, without the clocked gain")
    parser.add_argument("--levels", type=offsets, default=LEVELS_V, help="OUT less vcm at the two levels, in V")
    options = parser.parse_args(argv)
    return report("amp_loop.py", lambda: measure(options))


if __name__ == "__main__":
    sys.exit(main())

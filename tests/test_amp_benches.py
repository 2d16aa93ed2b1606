# ==============================================================================
# test_amp_benches.py        Benches of ppaz_amp against known answers
# ==============================================================================

import math
import re
import sys
from pathlib import Path

import pytest

import standins
from standins import command, crossing, figures, met, parameters, printed, refused, with_parameters

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "ppaz"
LOOP    = BENCHES / "amp_loop.py"
SUPPLY  = BENCHES / "supply.sp"
GLITCH  = BENCHES / "glitch.sp"
STANDIN = ROOT / "tests" / "cases" / "amp_standin.spice"
DEFAULT = STANDIN.read_text()

sys.path.insert(0, str(BENCHES))

import amp  # noqa: E402
import amp_loop  # noqa: E402
from bench import BenchError, Corner, simulate  # noqa: E402

# The corner as signoff gives it to the loop bench, and the decks' defaults.
VDD   = 1.8
VCM   = 0.3
CLOAD = 10e-12
FCLK  = 10e3

# The loop bench's default levels, OUT less vcm.
LEVELS = amp_loop.LEVELS_V

# Rows of each figure, the binding row first.
GAIN_ROWS   = {"a": ("gain_a",),              "b": ("gain_b",)}
UGF_ROWS    = {"a": ("ugf_a", "ugf_a_cross"), "b": ("ugf_b", "ugf_b_cross")}
MARGIN_ROWS = {"a": ("pm_a", "pm_a_cross"),   "b": ("pm_b", "pm_b_cross")}
SUPPLY_ROWS = ("idd", "idd_cross")

# The unity-gain frequency is read between points 12 % apart on a linear
# frequency axis, which on a slope of 20 dB a decade reads up to 0.17 % high.
# On these stand-ins it read at most 0.14 % high and the phase margin within
# 0.02 degree, so they hold to 0.2 % and 0.05 degree. A factor of 2, or the
# other half's figure, lies far past either.
UGF_TOLERANCE    = 0.002
MARGIN_TOLERANCE = 0.05

# The clocked gain reads two settled averages of a linear loop. On these
# stand-ins it matched the hand figure within 6e-5 dB and the offsets within
# 0.003 uV, so they hold to 0.002 dB and 0.05 uV.
GAIN_TOLERANCE   = 0.002
OFFSET_TOLERANCE = 0.05

# Steps past each row's bound in the cases at the limits.
STEPS = {"gain": 0.1, "ugf": 0.01, "pm": 0.5}

# A loop of 32 and 19 MHz whose second pole of 100 ohm on the load lies at
# 159 MHz settles without overshoot well within 100 ns of a change.
FAST = {"cmid_a": 0.5e-12, "cmid_b": 0.5e-12, "rout_a": 99, "rout_b": 99, "vos_a": 0, "vos_b": 0}

# Steps hold to 0.02 mV. With time steps of 0.25 ns over the 200 ns after
# each change, the glitch deck read these stand-ins within 0.0001 mV, and
# within 0.015 mV where a kick's end came later.
GLITCH_TOLERANCE = 0.02

# Supply currents hold to 0.01 uA.
IDD_TOLERANCE = 0.01

# The glitch deck's reading of a step that settles right after a change.
STEP_FAULT = ("glitch.sp: the loop's settling after a change is taken in ngspice's own time steps at its default "
              "tolerances, and each step that settles at the change reads about 7 % too large, 0.14 to 0.71 mV here. "
              "With time steps of 0.25 ns over the 200 ns after each change they read within 0.0001 mV")


# ------------------------------------------------------------------------------
# Stand-ins
# ------------------------------------------------------------------------------

def renamed(text, old, new):
    """The stand-in with every use of a net renamed."""
    assert old in text, f"the stand-in has no {old}"
    return text.replace(old, new)


def bisected(function, low, high):
    """The root of function between low and high, where it changes sign."""
    rising = function(high) > function(low)
    for _ in range(200):
        middle = (low + high) / 2
        if (function(middle) < 0) == rising:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def designed(half, gain_db, ugf_mhz, pm_deg):
    """Rmid, Cmid and Rout of a half whose clocked gain, unity-gain frequency and phase margin read as given.

    The clocked bench reads 1 / A as (1 + S / R) / (A - S / R), with S the
    half's series resistance to OUT and R the bench's divider resistor that
    loads OUT. At the unity-gain frequency the two poles' angles add up to
    180 degrees less the margin, and A cos(first) cos(second) is 1.
    """
    values = parameters(DEFAULT)
    transconductance = values[f"gm_{half}"]
    omega = 2 * math.pi * ugf_mhz * 1e6
    spread = math.pi - math.radians(pm_deg)
    series = values[f"rout_{half}"] + 1 / values["gswitch"]
    for _ in range(6):
        load = series / amp_loop.RESISTOR
        dc = (1 + load) * 10 ** (gain_db / 20) + load
        first = bisected(lambda angle: dc * math.cos(angle) * math.cos(spread - angle) - 1, spread / 2, math.pi / 2)
        series = math.tan(spread - first) / omega / CLOAD
    rmid = dc / transconductance
    return {f"rmid_{half}": rmid, f"cmid_{half}": math.tan(first) / omega / rmid,
            f"rout_{half}": series - 1 / values["gswitch"]}


def at_limits(inside):
    """A stand-in whose half named inside reads each loop figure just inside its row, and the other just past."""
    changed = {}
    for half in "ab":
        side = 1 if half == inside else -1
        gain = standins.specs("ppaz")[f"gain_{half}"]["min"] + side * STEPS["gain"]
        ugf = standins.specs("ppaz")[f"ugf_{half}"]["min"] * (1 + side * STEPS["ugf"])
        margin = standins.specs("ppaz")[f"pm_{half}"]["min"] + side * STEPS["pm"]
        changed |= designed(half, gain, ugf, margin)
    return with_parameters(DEFAULT, changed)


def glitching(**values):
    """A fast stand-in of no offset with some parameters set, for the glitch deck."""
    return with_parameters(DEFAULT, FAST | values)


# ------------------------------------------------------------------------------
# Figures by hand
# ------------------------------------------------------------------------------

def loop_gain(values, half, frequency, cload=CLOAD):
    """T of a half amplifying in the held copy, broken at INN by the probe."""
    s = 2j * math.pi * frequency
    first = values[f"gm_{half}"] * values[f"rmid_{half}"] / (1 + s * values[f"rmid_{half}"] * values[f"cmid_{half}"])
    second = 1 / (1 + s * (values[f"rout_{half}"] + 1 / values["gswitch"]) * cload)
    return values["sense"] * first * second


def held_by_hand(standin, cload=CLOAD):
    """The held loops' four figures by hand."""
    values = parameters(standin)
    found = {}
    for half in "ab":
        ugf, margin = crossing(lambda frequency: loop_gain(values, half, frequency, cload))
        found |= {f"ugf_{half}_mhz": ugf / 1e6, f"pm_{half}_deg": margin}
    return found


def settled(values, half, level):
    """OUT and v(INN) - v(INP) at DC while a half amplifies in the clocked bench with OUT near level.

    The input source sits at 2 vcm - level, and INN halfway between it and
    OUT on the two equal divider resistors. The half drives OUT through Rout
    and the output switch into the divider. Its hold net was tied to REF
    while the half followed INP, and now floats, so that it moves by
    Ccouple's share of the half's output since. Every term is linear in OUT,
    so two trials give it.
    """
    gain = values[f"gm_{half}"] * values[f"rmid_{half}"]
    switch = 1 / values["gswitch"]
    series = values[f"rout_{half}"] + switch
    share = values[f"couple_{half}"] / (values[f"couple_{half}"] + values["chold"])
    assert share == 0 or values["follow"] == 0, "a coupled stand-in's nulling half should follow INP"
    nulled = gain / (1 + gain) * VCM
    source = 2 * VCM - level

    def residual(out):
        inn = (source + out) / 2
        current = (out - inn) / amp_loop.RESISTOR
        hold = share * (out + current * switch - nulled)
        drive = gain * (values["sense"] * (VCM - inn) + values[f"vos_{half}"] - values["hold_gain"] * hold)
        return out + current * series - drive, inn

    zero, one = residual(0.0)[0], residual(1.0)[0]
    out = zero / (zero - one)
    return out, residual(out)[1] - VCM


def clocked_by_hand(standin, offsets=LEVELS):
    """The clocked bench's gains in dB and offsets in uV by hand, each level given as OUT less vcm."""
    values = parameters(standin)
    found = {}
    for half in "ab":
        (out_0, diff_0), (out_1, diff_1) = (settled(values, half, VCM + offset) for offset in offsets)
        found[f"gain_{half}_db"] = -20 * math.log10(-(diff_1 - diff_0) / (out_1 - out_0))
        found[f"offset_{half}0_uv"], found[f"offset_{half}1_uv"] = diff_0 * 1e6, diff_1 * 1e6
    return found


def idd_by_hand(standin, vdd=VDD):
    """The supply current in uA: Rsupply's, and the two phase currents for half of the time each."""
    values = parameters(standin)
    return (vdd / values["rsupply"] + (values["ia"] + values["ib"]) / 2) * 1e6


def glitch_by_hand(standin):
    """Each change's step in mV, the larger deviation from the level before it with its sign, and the larger step.

    In unity gain a half holds OUT at A / (1 + A) of vcm and its offset, and
    of its kick too for the first 2.08 us after it takes over. OUT moves
    between these levels without overshoot.
    """
    values = parameters(standin)

    def level(half, kick=0.0):
        gain = values[f"gm_{half}"] * values[f"rmid_{half}"]
        return gain / (1 + gain) * (VCM + values[f"vos_{half}"] + kick)

    found = {}
    for half, other in (("a", "b"), ("b", "a")):
        before = level(other)
        path = [before, level(half, values[f"kick_{half}"]), level(half)]
        rise, fall = max(path) - before, min(path) - before
        found[f"step_{half}_mv"] = (rise if abs(rise) >= abs(fall) else fall) * 1e3
    larger = max(("a", "b"), key=lambda half: abs(found[f"step_{half}_mv"]))
    found["glitch_mv"] = found[f"step_{larger}_mv"]
    return found


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def loop_run(folder, standin, arguments=(), **variables):
    """The loop bench's run on a stand-in, as signoff would start it, each SIGNOFF_ variable given unless None."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / STANDIN.name
    netlist.write_text(standin)
    header = folder / "header.spice"
    header.write_text(".temp 27\n")
    (folder / "run").mkdir(exist_ok=True)
    given = {"VDD": VDD, "HEADER": header, "NETLIST": netlist, "DIR": folder / "run", "VCM": VCM, "CLOAD": CLOAD,
             "FCLK": FCLK} | variables
    return command(LOOP, *arguments, timeout=120, **given)


def held_attempt(folder, standin):
    """The errors of the operating point of half A's held deck on a stand-in, whole and without its inductor."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(".temp 27\n")
    netlist = folder / STANDIN.name
    netlist.write_text(standin)
    (folder / "amp_loop_cell.spice").write_text(amp.held(netlist).write())
    corner = amp.AmpCorner(Corner(VDD, header, netlist, folder), VCM, CLOAD, FCLK)
    deck = amp_loop.held_deck(corner, "a", "", "op")
    floating = "\n".join(line for line in deck.splitlines() if not line.startswith("Lhold"))
    assert len(floating.splitlines()) == len(deck.splitlines()) - 1
    errors = []
    for name, text in (("whole", deck), ("floating", floating)):
        try:
            simulate(text, folder, name)
            errors.append(None)
        except BenchError as error:
            errors.append(error)
    return tuple(errors)


WRONG_SENSE = with_parameters(DEFAULT, {"sense": -1})

# Half A's hold net takes 4 fF of its output against 4 pF and feeds a fifth
# of its level back, as in the design review's item S1. Half B stays clean.
COUPLED = with_parameters(DEFAULT, {"follow": 0, "hold_gain": 0.2, "couple_a": 4e-15})

# The default levels the other way round.
REVERSED = f"--levels={LEVELS[1]},{LEVELS[0]}"

# The SIGNOFF_ variables of the loop bench.
VARIABLES = ["VDD", "HEADER", "NETLIST", "DIR", "VCM", "CLOAD", "FCLK"]

# Every run of the file, two at a time. The loop bench's runs are commands,
# the supply and glitch decks' runs go through ideal devices.
RUNS = {
    "standin":         ("loop",   DEFAULT,                                             ()),
    "reversed":        ("loop",   DEFAULT,                                             (REVERSED,)),
    "heavier":         ("loop",   DEFAULT,                                             ("--held-only",)),
    "coupled":         ("loop",   COUPLED,                                             ()),
    "a_inside":        ("loop",   at_limits("a"),                                      ()),
    "b_inside":        ("loop",   at_limits("b"),                                      ()),
    "a_inside_held":   ("loop",   at_limits("a"),                                      ("--held-only",)),
    "b_inside_held":   ("loop",   at_limits("b"),                                      ("--held-only",)),
    "wrong_sense":     ("loop",   WRONG_SENSE,                                         ()),
    "linear_sense":    ("loop",   with_parameters(WRONG_SENSE, {"gclamp": 0}),         ("--held-only",)),
    "no_crossing":     ("loop",   with_parameters(DEFAULT, {"gm_a": 1e-9}),            ("--held-only",)),
    "no_hold":         ("loop",   renamed(DEFAULT, "HOLD_A", "KEEP_A"),                ()),
    "outside":         ("loop",   with_parameters(DEFAULT, {"ref_a": 1.25}),           ("--held-only",)),
    "supply":          ("supply", DEFAULT,                                             ""),
    "supply_corner":   ("supply", DEFAULT,                                             "\n.param vdd=1.62"),
    "supply_high":     ("supply", with_parameters(DEFAULT, {"ia": 50e-6, "ib": 0}),    ""),
    "supply_low":      ("supply", with_parameters(DEFAULT, {"ia": 0, "ib": 50e-6}),    ""),
    "supply_inside":   ("supply", with_parameters(DEFAULT, {"ia": 89e-6}),             ""),
    "supply_past":     ("supply", with_parameters(DEFAULT, {"ia": 91e-6}),             ""),
    "supply_dead":     ("supply", with_parameters(DEFAULT, {"gm_a": 0, "gm_b": 0}),    ""),
    "supply_unbiased": ("supply", with_parameters(DEFAULT, {"vbias_shift": -3}),       ""),
    "glitch_a":        ("glitch", glitching(vos_a=2e-3, kick_a=3e-3),                  ""),
    "glitch_b":        ("glitch", glitching(vos_a=2e-3, kick_b=-4e-3),                 ""),
    "glitch_rise":     ("glitch", glitching(vos_a=4e-3, kick_a=-6e-3, kick_b=-1e-3),   ""),
    "glitch_fall":     ("glitch", glitching(vos_a=2e-3, kick_a=-5e-3),                 ""),
    "glitch_high_in":  ("glitch", glitching(vos_a=3e-3, kick_a=6.9e-3),                ""),
    "glitch_high_out": ("glitch", glitching(vos_a=3e-3, kick_a=7.1e-3),                ""),
    "glitch_low_in":   ("glitch", glitching(vos_a=3e-3, kick_b=-6.9e-3),               ""),
    "glitch_low_out":  ("glitch", glitching(vos_a=3e-3, kick_b=-7.1e-3),               ""),
    "glitch_dead":     ("glitch", glitching(gm_a=0, gm_b=0),                           ""),
    "glitch_unbiased": ("glitch", glitching(vos_a=2e-3, kick_a=3e-3, vbias_shift=-3),  ""),
    "glitch_none":     ("glitch", "",                                                  ""),
    "floating":        ("held",   DEFAULT,                                             ""),
    **{f"missing_{name}": ("loop", DEFAULT, ()) for name in VARIABLES},
}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    decks = {"supply": standins.attempts(SUPPLY, set()), "glitch": standins.attempts(GLITCH, set())}

    def attempt(name, folder, kind, standin, extra):
        if kind == "held":
            return held_attempt(folder, standin)
        if kind == "loop":
            variables = {"CLOAD": 2 * CLOAD} if name == "heavier" else {}
            if name.startswith("missing_"):
                variables = {name.removeprefix("missing_"): None}
            return loop_run(folder, standin, extra, **variables)
        return decks[kind](name, folder, standin, extra)

    yield from standins.pooled(RUNS, attempt, tmp_path_factory.mktemp("amp"), 2)


def loop_figures(runs, name):
    """The figures that a loop bench run printed, which must have succeeded."""
    done, _ = runs(name)
    return printed(done)


def loop_refusal(runs, name, words):
    """A loop bench run that must have failed with words in its message and printed no figure."""
    done, _ = runs(name)
    refused(done, words)
    assert "amp_loop.py:" in done.stderr
    assert done.stdout.strip() == "", done.stdout


def close(found, expected, names, tolerance, relative=False):
    """Each named figure within an absolute or a relative tolerance of the expected one."""
    for name in names:
        assert found[name] == pytest.approx(expected[name], rel=tolerance if relative else None,
                                            abs=None if relative else tolerance), name


# ------------------------------------------------------------------------------
# Operating point file
# ------------------------------------------------------------------------------

def raw(values, count=None, value_words=None):
    """A one-point ASCII raw file laid out as ngspice's write leaves it."""
    lines = ["Title: * rails", "Date: Thu Jan  1 00:00:00  1970", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(values) if count is None else count}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'current' if name.startswith('i(') else 'voltage'}"
              for index, name in enumerate(values)]
    words = value_words or [f"{value:.15e}" for value in values.values()]
    lines += ["Values:", f" 0\t{words[0]}"] + [f"\t{word}" for word in words[1:]]
    return "\n".join(lines) + "\n\n"


POINT = {"v(vdd)": 1.8, "v(out_a)": 0.301, "i(vdd)": -2.4e-4, "v(xheld_a.mid_a)": 0.301}


def test_raw_values_reads_an_operating_point():
    assert amp.raw_values(raw(POINT)) == POINT


def transient(points):
    """An ASCII raw file of several time points of the same vectors, as ngspice's write leaves one."""
    names = list(points[0])
    lines = ["Title: * settle", "Date: Thu Jan  1 00:00:00  1970", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for number, point in enumerate(points):
        words = [f"{point[name]:.15e}" for name in names]
        lines += [f" {number}\t{words[0]}"] + [f"\t{word}" for word in words[1:]]
    return "\n".join(lines) + "\n\n"


SETTLING = [{"time": 0.0, "v(vdd)": 1.8, "v(out)": 0.0}, {"time": 1e-6, "v(vdd)": 1.8, "v(out)": 0.25},
            {"time": 2e-6, "v(vdd)": 1.8, "v(out)": 0.3}]


def test_raw_values_reads_the_last_point_of_a_transient():
    assert amp.raw_values(transient(SETTLING), last=True) == SETTLING[-1]


def test_raw_values_refuses_several_points_where_one_is_expected():
    with pytest.raises(BenchError, match="where one was expected"):
        amp.raw_values(transient(SETTLING))


def test_raw_values_refuses_a_transient_short_of_a_value():
    text = transient(SETTLING)
    with pytest.raises(BenchError, match="words for"):
        amp.raw_values(text[:text.rindex("\t")] + "\n", last=True)


@pytest.mark.parametrize("text", [
    raw(POINT, value_words=["1.8", "0.301", "-2.4e-4", "0.3o1"]),
    raw(POINT).replace("Variables:\n", "Variable list:\n"),
    raw(POINT).split("Values:")[0],
], ids=["unread value", "no variable list", "no values"])
def test_raw_values_refuses_a_garbled_file(text):
    with pytest.raises(BenchError):
        amp.raw_values(text)


@pytest.mark.parametrize("text", [
    raw(POINT, count=5),
    raw(POINT, count=3),
    raw(POINT, value_words=["1.8", "0.301", "-2.4e-4"]),
    raw(POINT, value_words=["1.8", "0.301", "-2.4e-4", "0.301", "0.2"]),
], ids=["count above", "count below", "a value short", "a value over"])
def test_raw_values_refuses_a_count_that_does_not_match(text):
    with pytest.raises(BenchError, match="words for"):
        amp.raw_values(text)


def edge_point(first, second):
    """An operating point with two nodes at given levels, after the supply, and a current of 5 A."""
    return {"v(vdd)": VDD, "v(first)": first, "i(vdd)": 5.0, "v(second)": second}


INSIDE_HIGH  = VDD + amp.RAIL_MARGIN_V - 1e-3
OUTSIDE_HIGH = VDD + amp.RAIL_MARGIN_V + 1e-3
INSIDE_LOW   = -amp.RAIL_MARGIN_V + 1e-3
OUTSIDE_LOW  = -amp.RAIL_MARGIN_V - 1e-3


# Currents are not node voltages, so 5 A counts for nothing.
def test_check_rails_passes_nodes_just_inside_the_margin(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(raw(edge_point(INSIDE_HIGH, INSIDE_LOW)))
    assert amp.check_rails(path, VDD) == 3


@pytest.mark.parametrize("first, second, outside", [
    (OUTSIDE_HIGH, INSIDE_HIGH,  "v(first)"),
    (INSIDE_HIGH,  OUTSIDE_HIGH, "v(second)"),
    (OUTSIDE_LOW,  INSIDE_LOW,   "v(first)"),
    (INSIDE_LOW,   OUTSIDE_LOW,  "v(second)"),
], ids=["high first", "high second", "low first", "low second"])
def test_check_rails_refuses_a_node_just_outside_the_margin(tmp_path, first, second, outside):
    path = tmp_path / "op.raw"
    path.write_text(raw(edge_point(first, second)))
    with pytest.raises(BenchError, match=rf"^1 nodes .*{re.escape(outside)} at"):
        amp.check_rails(path, VDD)


def test_check_rails_refuses_a_missing_file(tmp_path):
    with pytest.raises(BenchError, match="wrote no operating point"):
        amp.check_rails(tmp_path / "op.raw", VDD)


# ------------------------------------------------------------------------------
# Gain from two levels
# ------------------------------------------------------------------------------

def readings(levels, inverse, offset=50e-6, miss=(0.0, 0.0)):
    """Half A's readings at two levels, v(INN) - v(INP) moving by inverse x OUT against it."""
    outs = [level + error for level, error in zip(levels, miss)]
    return {"out_a0": outs[0], "out_a1": outs[1],
            "diff_a0": offset - inverse * outs[0], "diff_a1": offset - inverse * outs[1]}


@pytest.mark.parametrize("levels", [(0.2, 0.6), (0.6, 0.2)], ids=["rising", "falling"])
def test_gain_reads_a_known_gain(levels):
    assert amp_loop.gain(readings(levels, 1e-4), "a", list(levels)) == pytest.approx(80.0, abs=1e-9)


@pytest.mark.parametrize("miss, holds", [
    ((9.9e-3, 0.0),  True),
    ((0.0, -9.9e-3), True),
    ((10.1e-3, 0.0), False),
    ((0.0, -10.1e-3), False),
], ids=["first inside", "second inside", "first past", "second past"])
def test_gain_refuses_a_reading_off_its_level(miss, holds):
    levels = [0.2, 0.6]
    found = readings(levels, 1e-4, miss=miss)
    if holds:
        assert amp_loop.gain(found, "a", levels) > 79
    else:
        with pytest.raises(BenchError, match="not within 10 mV"):
            amp_loop.gain(found, "a", levels)


@pytest.mark.parametrize("levels", [(0.2, 0.6), (0.6, 0.2)], ids=["rising", "falling"])
def test_gain_refuses_the_sense_of_positive_feedback(levels):
    with pytest.raises(BenchError, match="positive feedback"):
        amp_loop.gain(readings(levels, -1e-4), "a", list(levels))


# ------------------------------------------------------------------------------
# Held loops
# ------------------------------------------------------------------------------

# By hand, half A crosses at 2.981 MHz with 69.46 degrees and half B at
# 2.109 MHz with 62.07 degrees, each with its second pole of Rout and the
# switch on 10 pF.
def test_loop_reads_the_held_loops(runs):
    expected = held_by_hand(DEFAULT)
    assert expected == pytest.approx({"ugf_a_mhz": 2.981, "ugf_b_mhz": 2.109, "pm_a_deg": 69.46,
                                      "pm_b_deg": 62.07}, abs=1e-3)
    found = loop_figures(runs, "standin")
    close(found, expected, ("ugf_a_mhz", "ugf_b_mhz"), UGF_TOLERANCE, relative=True)
    close(found, expected, ("pm_a_deg", "pm_b_deg"), MARGIN_TOLERANCE)


def test_loop_tolerances_catch_a_factor_of_2_and_a_swapped_half():
    expected = held_by_hand(DEFAULT)
    for half, other in (("a", "b"), ("b", "a")):
        ugf = expected[f"ugf_{half}_mhz"]
        for wrong in (2 * ugf, ugf / 2, expected[f"ugf_{other}_mhz"]):
            assert abs(wrong / ugf - 1) > 10 * UGF_TOLERANCE
        assert abs(expected[f"pm_{half}_deg"] - expected[f"pm_{other}_deg"]) > 10 * MARGIN_TOLERANCE
    gains = clocked_by_hand(DEFAULT)
    assert abs(gains["gain_a_db"] - gains["gain_b_db"]) > 10 * GAIN_TOLERANCE
    assert 20 * math.log10(2) > 10 * GAIN_TOLERANCE


# A load of 20 pF halves the second pole of each half.
def test_loop_takes_cload_from_the_corner(runs):
    expected = held_by_hand(DEFAULT, cload=2 * CLOAD)
    assert expected["pm_a_deg"] < held_by_hand(DEFAULT)["pm_a_deg"] - 5
    found = loop_figures(runs, "heavier")
    close(found, expected, ("ugf_a_mhz", "ugf_b_mhz"), UGF_TOLERANCE, relative=True)
    close(found, expected, ("pm_a_deg", "pm_b_deg"), MARGIN_TOLERANCE)
    assert not {"gain_a_db", "gain_b_db"} & set(found)


# In each half's run the amplifying half's hold net sits on the level that
# the nulling half holds, its REF of 0.3 x 1.8 V for half B and 0.25 x 1.8 V
# for half A. A hold net set from the amplifying half itself would float.
def test_loop_holds_the_amplifying_hold_net_at_the_nulled_level(runs):
    _, folder = runs("standin")
    shares = parameters(DEFAULT)
    for half, other in (("a", "b"), ("b", "a")):
        point = folder / "run" / f"amp_loop_{half}_op.raw"
        values = amp.raw_values(point.read_text())
        level = shares[f"ref_{other}"] * VDD
        assert values[f"v(hold_{half})"] == pytest.approx(level, abs=1e-9)
        assert values[f"v(hold_{other})"] == pytest.approx(level, abs=1e-9)
        assert amp.check_rails(point, VDD) > 10


# Without the inductor the amplifying half's hold net floats at DC, and
# ngspice reaches a point only by its transient aid, which the bench voids.
def test_standin_fails_an_operating_point_whose_hold_net_floats(runs):
    (whole, floating), _ = runs("floating")
    assert whole is None
    assert isinstance(floating, BenchError) and "transient run" in str(floating)


# ------------------------------------------------------------------------------
# Clocked gain
# ------------------------------------------------------------------------------

# By hand, 1 / A reads (1 + S / R) / (A - S / R), with S the half's 2001 or
# 4001 ohm to OUT and R the divider's 1 Mohm. That makes 86.003 and
# 83.487 dB of the halves' DC gains of 86.021 and 83.522 dB.
def test_loop_reads_the_clocked_gain(runs):
    expected = clocked_by_hand(DEFAULT)
    assert expected["gain_a_db"] == pytest.approx(86.003, abs=1e-3)
    assert expected["gain_b_db"] == pytest.approx(83.487, abs=1e-3)
    found = loop_figures(runs, "standin")
    close(found, expected, ("gain_a_db", "gain_b_db"), GAIN_TOLERANCE)


# Each half's offset reads its own vos less OUT's share at its level, so a
# swapped half or phase reads the other half's.
def test_loop_reads_each_half_in_its_own_phase(runs):
    expected = clocked_by_hand(DEFAULT)
    found = loop_figures(runs, "standin")
    names = [f"offset_{half}{level}_uv" for half in "ab" for level in (0, 1)]
    close(found, expected, names, OFFSET_TOLERANCE)
    assert found["offset_a0_uv"] > 900 and found["offset_b0_uv"] < -400


def test_loop_takes_the_levels_in_either_order(runs):
    forward, backward = loop_figures(runs, "standin"), loop_figures(runs, "reversed")
    expected = clocked_by_hand(DEFAULT, LEVELS[::-1])
    close(backward, expected, ("gain_a_db", "gain_b_db"), GAIN_TOLERANCE)
    close(backward, expected, ("offset_a0_uv", "offset_b1_uv"), OFFSET_TOLERANCE)
    close(backward, forward, ("gain_a_db", "gain_b_db"), GAIN_TOLERANCE)
    assert backward["offset_a0_uv"] == pytest.approx(forward["offset_a1_uv"], abs=OFFSET_TOLERANCE)


# Half A's hold net moves 1 mV for each volt of OUT and feeds a fifth of that
# to the input, a ceiling of 74 dB that takes the half from 86 to 72 dB and
# below its row. Its held loop reads the same crossing as the clean half's.
def test_loop_counts_the_floating_hold_nets_coupling(runs):
    expected = clocked_by_hand(COUPLED)
    assert expected["gain_a_db"] == pytest.approx(72.0, abs=0.1)
    assert expected["gain_b_db"] == pytest.approx(clocked_by_hand(DEFAULT)["gain_b_db"], abs=1e-9)
    found = loop_figures(runs, "coupled")
    close(found, expected, ("gain_a_db", "gain_b_db"), GAIN_TOLERANCE)
    assert not met(found, "gain_a", "ppaz") and met(found, "gain_b", "ppaz")
    close(found, held_by_hand(DEFAULT), ("ugf_a_mhz",), UGF_TOLERANCE, relative=True)


# ------------------------------------------------------------------------------
# Loop rows at their limits
# ------------------------------------------------------------------------------

def limit_cases():
    for inside in "ab":
        for half in "ab":
            holds = half == inside
            yield pytest.param(inside, half, holds, id=f"{half}_{'inside' if holds else 'past'}")


@pytest.mark.parametrize("inside, half, holds", list(limit_cases()))
def test_loop_rows_at_their_limits(runs, inside, half, holds):
    standin = at_limits(inside)
    side = 1 if holds else -1
    target = {f"gain_{half}_db": standins.specs("ppaz")[f"gain_{half}"]["min"] + side * STEPS["gain"],
              f"ugf_{half}_mhz": standins.specs("ppaz")[f"ugf_{half}"]["min"] * (1 + side * STEPS["ugf"]),
              f"pm_{half}_deg": standins.specs("ppaz")[f"pm_{half}"]["min"] + side * STEPS["pm"]}
    expected = held_by_hand(standin) | clocked_by_hand(standin)
    close(expected, target, target, 1e-6)

    found = loop_figures(runs, f"{inside}_inside")
    close(found, expected, [f"ugf_{half}_mhz"], UGF_TOLERANCE, relative=True)
    close(found, expected, [f"pm_{half}_deg"], MARGIN_TOLERANCE)
    close(found, expected, [f"gain_{half}_db"], GAIN_TOLERANCE)
    assert all(met(found, row, "ppaz") is holds for rows in (GAIN_ROWS, UGF_ROWS, MARGIN_ROWS)
               for row in rows[half][:1])

    held = loop_figures(runs, f"{inside}_inside_held")
    close(held, found, [f"ugf_{half}_mhz", f"pm_{half}_deg"], 1e-6)
    assert not {"gain_a_db", "gain_b_db"} & set(held)
    assert all(met(held, row, "ppaz") is holds for rows in (UGF_ROWS, MARGIN_ROWS) for row in rows[half][1:])


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

# Raising INN raises OUT, so each held run settles with MID clamped at a
# rail, where the loop gain never reaches 0 dB.
def test_loop_refuses_a_wrong_sense(runs):
    loop_refusal(runs, "wrong_sense", "ngspice failed")


# Without the clamp the wrong sense runs away in the held bench's start-up
# run, which ngspice ends with a time step too small, so the bench prints
# nothing.
def test_loop_refuses_a_linear_wrong_sense(runs):
    loop_refusal(runs, "linear_sense", "ngspice failed")


# Half A's loop gain stays under 0 dB, so the run prints no figure at all.
def test_loop_refuses_a_loop_without_a_crossing(runs):
    loop_refusal(runs, "no_crossing", "ugf_a_mhz")


def test_loop_refuses_a_standin_without_a_hold_net(runs):
    loop_refusal(runs, "no_hold", "has no inner net HOLD_A to hold")


# REF_A at 1.25 x 1.8 V puts half A's hold nets 0.45 V over the supply, at
# the end of each start-up run, 10, 3 and 30 us in turn.
def test_loop_refuses_a_node_outside_the_supply(runs):
    loop_refusal(runs, "outside", "start-up ended outside the supply at every ramp")
    done, _ = runs("outside")
    assert [f"after {ramp} us" in done.stderr for ramp in (10, 3, 30)] == [True] * 3


# A sound stand-in takes the first supply ramp in every start-up run.
def test_loop_takes_the_first_ramp_on_a_sound_standin(runs):
    found = loop_figures(runs, "standin")
    assert [found[name] for name in ("start_ramp_a_us", "start_ramp_b_us", "start_ramp_us")] == [10, 10, 10]


@pytest.mark.parametrize("name", VARIABLES)
def test_loop_refuses_a_missing_variable(runs, name):
    loop_refusal(runs, f"missing_{name}", f"SIGNOFF_{name}")


# ------------------------------------------------------------------------------
# Supply current
# ------------------------------------------------------------------------------

# By hand, 1.8 V over 18 kohm and the mean of 30 and 10 uA make 120 uA, and
# 110 uA at 1.62 V.
@pytest.mark.parametrize("name, vdd, expected", [("supply", VDD, 120.0), ("supply_corner", 1.62, 110.0)])
def test_supply_reads_the_standin(runs, name, vdd, expected):
    assert idd_by_hand(DEFAULT, vdd) == pytest.approx(expected, abs=1e-9)
    assert figures(runs, name)["idd_ua"] == pytest.approx(expected, abs=IDD_TOLERANCE)


# 50 uA drawn while CLK is high or while it is low reads alike, so the
# average spans whole periods.
def test_supply_weighs_both_phases_alike(runs):
    high, low = figures(runs, "supply_high")["idd_ua"], figures(runs, "supply_low")["idd_ua"]
    assert high == pytest.approx(idd_by_hand(RUNS["supply_high"][1]), abs=IDD_TOLERANCE)
    assert low == pytest.approx(high, abs=IDD_TOLERANCE)


# 149.5 and 150.5 uA, by Ia of 89 and 91 uA.
@pytest.mark.parametrize("name, expected, holds", [("supply_inside", 149.5, True), ("supply_past", 150.5, False)])
def test_supply_row_at_its_limit(runs, name, expected, holds):
    assert idd_by_hand(RUNS[name][1]) == pytest.approx(expected, abs=1e-9)
    found = figures(runs, name)
    assert found["idd_ua"] == pytest.approx(expected, abs=IDD_TOLERANCE)
    assert all(met(found, row, "ppaz") is holds for row in SUPPLY_ROWS)


# Neither half amplifies, so OUT stays at 0 V and the stand-in's 120 uA,
# which would pass, stays unprinted.
def test_supply_leaves_an_amplifier_off_vcm_unprinted(runs):
    found = figures(runs, "supply_dead")
    assert found["out_error_mv"] == pytest.approx(-VCM * 1e3, abs=0.01)
    assert "idd_ua" not in found
    assert not any(met(found, row, "ppaz") for row in SUPPLY_ROWS)


# ------------------------------------------------------------------------------
# Output step at a phase change
# ------------------------------------------------------------------------------

# Each case with the half whose step is the larger. In the third, A's change
# first falls 2 mV during its kick, then settles 4 mV up, and reads as the
# rise. In the last it first falls 3 mV, then settles 2 mV up, and reads as
# the fall.
GLITCH_CASES = {"glitch_a": "a", "glitch_b": "b", "glitch_rise": "b", "glitch_fall": "a"}


@pytest.mark.parametrize("name", list(GLITCH_CASES))
def test_glitch_takes_the_larger_step_with_its_sign(runs, name):
    expected = glitch_by_hand(RUNS[name][1])
    larger, smaller = (GLITCH_CASES[name], "b" if GLITCH_CASES[name] == "a" else "a")
    assert abs(expected[f"step_{larger}_mv"]) > abs(expected[f"step_{smaller}_mv"]) + 0.5
    found = figures(runs, name)
    for half in "ab":
        assert math.copysign(1, found[f"step_{half}_mv"]) == math.copysign(1, expected[f"step_{half}_mv"])
    assert abs(found[f"step_{larger}_mv"]) > abs(found[f"step_{smaller}_mv"])
    assert found["glitch_mv"] == found[f"step_{larger}_mv"]


@pytest.mark.xfail(strict=True, reason=STEP_FAULT)
@pytest.mark.parametrize("name", list(GLITCH_CASES))
def test_glitch_reads_each_step(runs, name):
    close(figures(runs, name), glitch_by_hand(RUNS[name][1]), ("step_a_mv", "step_b_mv", "glitch_mv"), GLITCH_TOLERANCE)


@pytest.mark.parametrize("name, holds", [
    pytest.param("glitch_high_in", True, marks=pytest.mark.xfail(strict=True, reason=STEP_FAULT)),
    ("glitch_high_out", False),
    pytest.param("glitch_low_in", True, marks=pytest.mark.xfail(strict=True, reason=STEP_FAULT)),
    ("glitch_low_out", False),
])
def test_glitch_row_at_its_limits(runs, name, holds):
    expected = glitch_by_hand(RUNS[name][1])
    side = 1 if name.startswith("glitch_high") else -1
    assert expected["glitch_mv"] == pytest.approx(side * (9.9 if holds else 10.1), abs=0.01)
    assert met(figures(runs, name), "glitch", "ppaz") is holds


def test_glitch_without_an_amplifier_prints_no_figure(runs):
    (found, error), _ = runs("glitch_none")
    assert error is not None
    assert "glitch_mv" not in found
    assert not met(found, "glitch", "ppaz")


# A bias line outside the supply at the end of every ramp, 10, 3 and 30 us in
# turn, leaves the figure unprinted; a sound stand-in takes the first ramp.
@pytest.mark.parametrize("name, sound, figure", [("supply_unbiased", "supply", "idd_ua"),
                                                 ("glitch_unbiased", "glitch_a", "glitch_mv")])
def test_transient_decks_try_three_ramps_before_they_give_up(runs, name, sound, figure):
    assert figures(runs, sound)["start_ramp_us"] == 10
    found = figures(runs, name)
    assert found["start_ramp_us"] == 30
    assert figure not in found


# OUT stays at 0 V, so the deck leaves its figure unprinted.
def test_glitch_leaves_an_amplifier_off_vcm_unprinted(runs):
    found = figures(runs, "glitch_dead")
    assert "glitch_mv" not in found
    assert not met(found, "glitch", "ppaz")

# ==============================================================================
# test_half_benches.py       Benches of ppaz_half against known answers
# ==============================================================================

import math
import re
from pathlib import Path

import pytest

from bluprim import spice

from standins import crossing, number, specs, spliced

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "ppaz"
CASES = ROOT / "tests" / "cases"
ONE_POLE = CASES / "half_loop_one_pole.spice"
TWO_POLE = CASES / "half_loop_two_pole.spice"
AZSWITCH = CASES / "half_loop_azswitch.spice"

# The stand-ins' closed switches conduct 1 S. The loop bench's default load.
SWITCH_ON = 1.0
CLOAD     = 10e-12

# Rows of the loop bench, each with its figure and least value. Once the
# configuration holds a row of the same name, its min takes the place of the
# value here.
LIMITS = {
    "half_gain": ("half_loop.gain_db",     86.0),
    "half_ugf":  ("half_loop.ugf_mhz",     1.0),
    "half_pm":   ("half_loop.pm_deg",      55.0),
    "null_pm":   ("half_loop.null_pm_deg", 55.0),
}



# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def limit(row):
    """A row's figure and least value, from the configuration when it holds the row."""
    figure, least = LIMITS[row]
    found = specs("ppaz").get(row)
    if not found:
        return figure, least
    assert found["figure"] == figure, f"row {row} of the configuration judges {found['figure']}, not {figure}"
    assert "min" in found, f"row {row} of the configuration has no min"
    return figure, found["min"]


def judged(found, row):
    """Whether a run's figures meet a row as signoff judges it: a missing figure fails."""
    figure, least = limit(row)
    name = figure.split(".", 1)[1]
    return name in found and found[name] >= least


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def bench():
    """The bench deck without its title and .end, as signoff would splice it."""
    lines = (BENCHES / "half_loop.sp").read_text().splitlines()
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")


def values(text):
    """{element: value} of a stand-in's R, C and G lines, the value being each line's last word."""
    return {words[0].lower(): number(words[-1]) for words in map(str.split, text.splitlines())
            if words and words[0][0] in "RCGrcg"}


def changed(text, element, value):
    """The stand-in with one element's value set."""
    return spliced(text, rf"^({element}\s.*\s)\S+$", rf"\g<1>{value:.9e}")


def run(folder, half, switch=None, after=""):
    """The loop bench's figures on a stand-in half and switch, given as text."""
    return spice.run(half + (switch or AZSWITCH.read_text()) + bench() + after, folder)


def run_without(folder, half, switch=None):
    """The figures of a run in which some measures fail, as signoff would read them."""
    with pytest.raises(spice.SpiceError):
        run(folder, half, switch)
    log = (folder / "run.log").read_text()
    faults = [line.strip() for line in log.splitlines() if spice.FAULT.match(line)]
    assert all("meas" in line for line in faults), f"the run should fail only in its measures: {faults}"
    return spice.values(log)


# ------------------------------------------------------------------------------
# Loop gain by hand
# ------------------------------------------------------------------------------

def loop_gain(half, switch, frequency, nulling=False, cload=CLOAD):
    """T of a stand-in, broken at the gate of INN or HOLD, with that gate's capacitance on the driving side."""
    s = 2j * math.pi * frequency
    if nulling:
        gm, load, series = half["gaux"], s * switch["chold"], switch["rswitch"] + SWITCH_ON
    else:
        gm, load, series = half["gmain"], s * (cload + half.get("cgate", 0)), SWITCH_ON
    through = 1 / (1 + series * load)
    output = 1 / half["rout"] + s * half.get("cout", 0) + load * through
    if "gout" in half:
        gm = gm / (1 / half["rmid"] + s * half["cmid"]) * half["gout"]
    return gm / output * through


def by_hand(half, switch=None, cload=CLOAD):
    """The four figures of the loop bench, by hand."""
    half, switch = values(half), values(switch or AZSWITCH.read_text())
    ugf, margin = crossing(lambda frequency: loop_gain(half, switch, frequency, cload=cload))
    _, null_margin = crossing(lambda frequency: loop_gain(half, switch, frequency, nulling=True))
    return {"gain_db": 20 * math.log10(abs(loop_gain(half, switch, 10, cload=cload))),
            "ugf_mhz": ugf / 1e6, "pm_deg": margin, "null_pm_deg": null_margin}


def solved(figure, target, low, high, vary):
    """The value between low and high at which the hand figure of the stand-in vary(value) reaches target."""
    rising = by_hand(*vary(high))[figure] > by_hand(*vary(low))[figure]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if (by_hand(*vary(middle))[figure] < target) == rising:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# ------------------------------------------------------------------------------
# Amplifying loop
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("element, factor", [(None, 1), ("Gmain", 2), ("Cout", 2), ("Rout", 2)])
def test_half_loop_reads_the_one_pole_half(tmp_path, element, factor):
    half = ONE_POLE.read_text()
    if element:
        half = changed(half, element, values(half)[element.lower()] * factor)
    found, expected = run(tmp_path, half), by_hand(half)
    assert found["gain_db"] == pytest.approx(expected["gain_db"], abs=0.01)
    assert found["ugf_mhz"] == pytest.approx(expected["ugf_mhz"], rel=0.002)
    assert found["pm_deg"] == pytest.approx(expected["pm_deg"], abs=0.05)


def test_half_loop_takes_cload_from_the_corner(tmp_path):
    found = run(tmp_path, ONE_POLE.read_text(), after="\n.param cload=20p")
    expected = by_hand(ONE_POLE.read_text(), cload=20e-12)
    assert found["ugf_mhz"] == pytest.approx(expected["ugf_mhz"], rel=0.002)
    assert found["gain_db"] == pytest.approx(expected["gain_db"], abs=0.01)


# Voltage injection at the gate reads T (1 + Zs/Zl) + Zs/Zl, with Zs the 1 kohm
# output on 10 pF and Zl the gate's 0.13 pF. By that formula the probe reads
# within 0.3 % and 0.45 degrees of T in these three cases, so they hold to
# 0.5 % and 0.5 degrees.
@pytest.mark.parametrize("element, factor", [(None, 1), ("Gmain", 2), ("Cmid", 2)])
def test_half_loop_reads_the_two_pole_half_through_its_gate(tmp_path, element, factor):
    half = TWO_POLE.read_text()
    if element:
        half = changed(half, element, values(half)[element.lower()] * factor)
    found, expected = run(tmp_path, half), by_hand(half)
    assert found["ugf_mhz"] == pytest.approx(expected["ugf_mhz"], rel=0.005)
    assert found["pm_deg"] == pytest.approx(expected["pm_deg"], abs=0.5)


# Without Cgate, since the probe's error at the gate changes sign with the sense.
def test_half_loop_reads_a_swapped_sense_180_degrees_down(tmp_path):
    half = changed(TWO_POLE.read_text(), "Cgate", 0)
    found = run(tmp_path, spliced(half, r"^Gmain\s.*$", "Gmain VSS MID INN INPUT 100u"))
    expected = by_hand(half)
    assert found["ugf_mhz"] == pytest.approx(expected["ugf_mhz"], rel=0.002)
    assert found["pm_deg"] == pytest.approx(expected["pm_deg"] - 180, abs=0.1)
    assert not judged(found, "half_pm")


def test_half_loop_without_a_crossing_leaves_its_figures_out(tmp_path):
    half = changed(ONE_POLE.read_text(), "Rout", 1e3)
    found = run_without(tmp_path, half)
    assert found["gain_db"] == pytest.approx(20 * math.log10(150e-6 * 1e3), abs=0.01)
    assert not {"ugf_mhz", "pm_deg", "null_pm_deg"} & set(found)
    assert not any(judged(found, row) for row in LIMITS)


def test_half_loop_above_0_db_at_1_ghz_leaves_its_figures_out(tmp_path):
    half = changed(ONE_POLE.read_text(), "Gmain", 10)
    found = run_without(tmp_path, half)
    assert {"gain_db", "null_pm_deg"} <= set(found)
    assert not {"ugf_mhz", "pm_deg"} & set(found)
    assert not judged(found, "half_ugf") and not judged(found, "half_pm")


def test_half_loop_without_the_switch_cell_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run(ONE_POLE.read_text() + bench(), tmp_path)


def test_half_loop_on_a_half_short_of_a_port_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run(tmp_path, spliced(ONE_POLE.read_text(), r"^(\.subckt\s.*)\s+VNT$", r"\1"))


# ------------------------------------------------------------------------------
# Nulling loop
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("element, factor", [(None, 1), ("Gaux", 2), ("Cmid", 2)])
def test_null_loop_reads_the_two_pole_half(tmp_path, element, factor):
    half = TWO_POLE.read_text()
    if element:
        half = changed(half, element, values(half)[element.lower()] * factor)
    found, expected = run(tmp_path, half), by_hand(half)
    assert found["null_pm_deg"] == pytest.approx(expected["null_pm_deg"], abs=0.1)


def test_null_loop_reads_the_hold_capacitor(tmp_path):
    switch = changed(AZSWITCH.read_text(), "Chold", 15e-12)
    found, expected = run(tmp_path, TWO_POLE.read_text(), switch), by_hand(TWO_POLE.read_text(), switch)
    assert found["null_pm_deg"] == pytest.approx(expected["null_pm_deg"], abs=0.1)


def test_null_loop_reads_a_swapped_sense_180_degrees_down(tmp_path):
    half = spliced(TWO_POLE.read_text(), r"^Gaux\s.*$", "Gaux VSS MID HOLD VREF 20u")
    found, expected = run(tmp_path, half), by_hand(TWO_POLE.read_text())
    assert found["null_pm_deg"] == pytest.approx(expected["null_pm_deg"] - 180, abs=0.1)
    assert found["pm_deg"] == pytest.approx(expected["pm_deg"], abs=0.5)
    assert not judged(found, "null_pm")


def test_null_loop_without_a_crossing_leaves_its_figure_out(tmp_path):
    half = changed(TWO_POLE.read_text(), "Gaux", 1e-9)
    found = run_without(tmp_path, half)
    assert {"gain_db", "ugf_mhz", "pm_deg"} <= set(found)
    assert "null_pm_deg" not in found
    assert not judged(found, "null_pm")


# ------------------------------------------------------------------------------
# Rows at their limits
# ------------------------------------------------------------------------------

def one_pole(element):
    return lambda value: (changed(ONE_POLE.read_text(), element, value),)


def two_pole_without_gate(element):
    half = changed(TWO_POLE.read_text(), "Cgate", 0)
    return lambda value: (changed(half, element, value),)


def two_pole_switch(element):
    return lambda value: (TWO_POLE.read_text(), changed(AZSWITCH.read_text(), element, value))


# Gain is read at 10 Hz, so Rout moves it on the one-pole half. The phase
# margin rows are met without Cgate, so that the probe reads T exactly.
@pytest.mark.parametrize("row, step, tolerance, vary, low, high", [
    ("half_gain", lambda least, side: least + 0.1 * side,        0.01,  one_pole("Rout"),              1e6,   1e10),
    ("half_ugf",  lambda least, side: least * (1 + 0.01 * side), 0.002, one_pole("Gmain"),             1e-5,  1e-3),
    ("half_pm",   lambda least, side: least + 0.5 * side,        0.1,   two_pole_without_gate("Cmid"), 5e-13, 1e-11),
    ("null_pm",   lambda least, side: least + 0.5 * side,        0.1,   two_pole_switch("Rswitch"),    1e3,   5e4),
], ids=["half_gain", "half_ugf", "half_pm", "null_pm"])
@pytest.mark.parametrize("side, holds", [(1, True), (-1, False)], ids=["inside", "past"])
def test_half_loop_rows_at_their_limits(tmp_path, row, step, tolerance, vary, low, high, side, holds):
    figure = limit(row)[0].split(".", 1)[1]
    target = step(limit(row)[1], side)
    found = run(tmp_path, *vary(solved(figure, target, low, high, vary)))
    assert found[figure] == pytest.approx(target, abs=tolerance)
    assert judged(found, row) is holds


# ------------------------------------------------------------------------------
# Bias stand-in
# ------------------------------------------------------------------------------

def test_half_loop_holds_one_bias_standin():
    text = (BENCHES / "half_loop.sp").read_text()
    blocks = re.findall(r"(?ims)^\.subckt\s+bias_standin\s+([^\n]*?)\s*$.*?^\.ends\s+bias_standin\s*$", text)
    assert blocks == ["VDD VSS VPT VPC VNC VNT VREF"]
    assert len(re.findall(r"(?im)^\.subckt\s+bias_standin\b", text)) == 1

# ==============================================================================
# test_mim.py                MiM units, capacitor arrays and their ratio bench
# ==============================================================================

import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from bluprim import spice, tech
from bluprim.devices import mim
from bluprim.geometry import SizeError
from bluprim.netlist import NetlistError, subckt
from bluprim.pattern import PatternError
from bluprim.primitives.caparray import caparray, hold_pair

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "primitives" / "mim.sp"
CASES = ROOT / "tests" / "cases"
SMALL = "dddd/dABd/dBAd/dddd"


def bench():
    """The bench deck without its title and .end, as signoff would splice it."""
    lines = BENCH.read_text().splitlines()
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")


def instances(text):
    """Every instance line of a .subckt, split into words."""
    return [line.split() for line in text.splitlines() if line.startswith("X")]


# ------------------------------------------------------------------------------
# Unit sizes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("side, nm", [(1, 1000), (5, 5000), (2.345, 2345)])
def test_unit_sizes_on_the_grid_are_taken(side, nm):
    assert mim.unit(side).side == nm


@pytest.mark.parametrize("side, words", [
    pytest.param(0.995,  ["side", "below", "minimum of 1 um"], id="one grid step below capm.1"),
    pytest.param(0.5,    ["side", "below"],                    id="well below capm.1"),
    pytest.param(5.002,  ["side", "off the 5 nm grid"],        id="off grid"),
    pytest.param("5",    ["side", "not a number"],             id="text"),
    pytest.param(None,   ["side", "not a number"],             id="missing"),
])
def test_bad_unit_size_is_refused(side, words):
    with pytest.raises(SizeError) as caught:
        mim.unit(side)
    for word in words:
        assert word in str(caught.value)


def test_largest_unit_draws_and_five_nm_more_is_refused():
    cell = caparray("c", 30, SMALL)
    assert {device.parameters["w"] for device in cell.devices} == {"30"}
    with pytest.raises(SizeError) as caught:
        mim.unit(30.005)
    assert "side = 30.005 um" in str(caught.value) and "range of 1 to 30 um" in str(caught.value)


def test_largest_unit_is_the_kit_generators():
    script = Path(os.environ.get("PDK_ROOT", "/absent"), "sky130A/libs.tech/magic/sky130A.tcl").read_text()
    defaults = re.search(r"proc sky130::sky130_fd_pr__cap_mim_m3_1_defaults \{\} \{(.*?)\n\}", script, re.S)[1]
    limits = {key: float(value) for key, value in re.findall(r"\b([wl]max) ([0-9.]+)", defaults)}
    assert limits == {"wmax": tech.CAPM_SIDE_MAX / 1000, "lmax": tech.CAPM_SIDE_MAX / 1000}


def test_unit_for_another_kit_is_refused():
    with pytest.raises(SizeError, match="nokit"):
        mim.unit(5, kit="nokit")


def test_tie_to_no_side_is_refused():
    with pytest.raises(ValueError, match="'north'"):
        mim.tie(caparray("c", 2, SMALL).canvas, mim.unit(2), 0, 0, "north")


def test_least_unit_holds_a_via3_array_inside_capm_by_capm_4():
    vias = mim.unit(1).vias
    assert len(vias) == 2
    assert vias[0] >= tech.CAPM_4_VIA3
    assert 1000 - vias[-1] - tech.VIA3_1_SIZE >= tech.CAPM_4_VIA3


# ------------------------------------------------------------------------------
# Patterns
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("pattern, words", [
    pytest.param("dABd/dBAd/dddd",              ["row 1", "not all dummies"],      id="first row not dummies"),
    pytest.param("dddd/dABd/dBAd/dAdd",         ["row 4", "not all dummies"],      id="last row not dummies"),
    pytest.param("dddd/dABd/dBAd/ddd",          ["differ in length", "3, 4"],       id="short last row"),
    pytest.param("dddd/dddd",                   ["2 rows"],                         id="no matched row"),
    pytest.param("ddddd/dABCd/dCBAd/ddddd",     ["3 capacitors", "at most two"],    id="three capacitors"),
    pytest.param("dddd/dAAd/dBBd/dddd",         ["do not share a centroid", "dddd/dAAd/dBBd/dddd"], id="no common centroid"),
    pytest.param("dddd/ABBA/dddd",              ["no dummy", "left and right"],     id="no dummies at the row ends"),
    pytest.param("dddd/dA?d/dddd",              ["unknown character"],              id="garbled"),
    pytest.param("",                            ["empty"],                          id="empty"),
    pytest.param(None,                          ["empty or not a string"],          id="missing"),
])
def test_bad_pattern_is_refused(pattern, words):
    with pytest.raises(PatternError) as caught:
        caparray("bad", 2, pattern)
    for word in words:
        assert word in str(caught.value)


def test_bad_side_is_refused_before_the_pattern_is_read():
    with pytest.raises(SizeError, match="side"):
        caparray("bad", 0.5, SMALL)


# ------------------------------------------------------------------------------
# Subcircuit
# ------------------------------------------------------------------------------

def test_small_array_subcircuit():
    text = caparray("mim_small", 2, SMALL).subckt()
    assert ".subckt mim_small A B BOT VSS" in text.splitlines()
    lines = instances(text)
    assert len(lines) == 16
    assert all(line[3:] == [tech.MIM_MODEL, "w=2", "l=2"] for line in lines)
    plates = [tuple(line[1:3]) for line in lines]
    assert plates.count(("A", "BOT")) == 2
    assert plates.count(("B", "BOT")) == 2
    assert plates.count(("BOT", "BOT")) == 12


def test_hold_pair_has_eight_units_each_and_a_dummy_ring():
    plates = [tuple(line[1:3]) for line in instances(hold_pair("bp_mimarray").subckt())]
    assert plates.count(("A", "BOT")) == 8
    assert plates.count(("B", "BOT")) == 8
    assert plates.count(("BOT", "BOT")) == 20


def test_ring_port_reaches_no_device_only_when_named_bare():
    device = mim.unit(2).device("C1", "A", "BOT")
    assert subckt("c", ["A", "BOT", "VSS"], [device], bare=["VSS"]).splitlines()[1] == ".subckt c A BOT VSS"
    with pytest.raises(NetlistError, match="VSS of c reach no device"):
        subckt("c", ["A", "BOT", "VSS"], [device])
    with pytest.raises(NetlistError, match="bare ports VDD are not ports"):
        subckt("c", ["A", "BOT", "VSS"], [device], bare=["VSS", "VDD"])


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def labels(canvas):
    """{text: (layer, point)} of every label in the cell."""
    found = {}
    for index in canvas.layout.layer_indexes():
        info = canvas.layout.get_info(index)
        for shape in canvas.cell.shapes(index).each(db.Shapes.STexts):
            found[shape.text.string] = ((info.layer, info.datatype), db.Point(shape.text.x, shape.text.y))
    return found


def test_small_array_layers():
    canvas = caparray("mim_small", 2, SMALL).canvas
    assert canvas.region(tech.MET3).count() == 1
    assert canvas.region(tech.CAPM).count() == 16
    assert canvas.region(tech.TAP).count() == 1


def test_port_labels_lie_on_their_metal_and_outside_capm():
    canvas = caparray("mim_small", 2, SMALL).canvas
    found = labels(canvas)
    assert sorted(found) == ["A", "B", "BOT", "VSS"]
    metal = {tech.MET4_LABEL: tech.MET4, tech.MET3_LABEL: tech.MET3, tech.MET1_LABEL: tech.MET1}
    capm = canvas.region(tech.CAPM)
    for name, (layer, point) in found.items():
        spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert not (spot & canvas.region(metal[layer])).is_empty(), name
        assert (spot & capm).is_empty(), name


def test_hold_pair_wiring_is_the_same_for_both_capacitors_after_a_half_turn():
    canvas = hold_pair("bp_mimarray").canvas
    box = canvas.region(tech.CAPM).bbox()
    turn = db.Trans(db.Trans.R180, box.left + box.right, box.bottom + box.top)
    for layer in (tech.CAPM, tech.VIA3, tech.MET3, tech.MET4):
        assert (canvas.region(layer) ^ canvas.region(layer).transformed(turn)).is_empty(), layer
    found = labels(canvas)
    pieces = canvas.region(tech.MET4)

    def net(name):
        point = found[name][1]
        return pieces.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))

    assert (net("A").transformed(turn) ^ net("B")).is_empty()
    assert net("A").area() == net("B").area() > 8 * mim.unit(5).side ** 2 // 2


# ------------------------------------------------------------------------------
# Ratio bench
# ------------------------------------------------------------------------------

def test_bench_reads_zero_on_the_hold_pair_schematic(tmp_path):
    found = spice.run(hold_pair("bp_mimarray").subckt() + bench(), tmp_path)
    assert abs(found["ratio_error_pct"]) < 1e-6


@pytest.mark.parametrize("exchanged, expected", [(False, -20), (True, 25)])
def test_bench_reads_four_units_against_five(tmp_path, exchanged, expected):
    netlist = (CASES / "mim_unequal.spice").read_text()
    if exchanged:
        netlist, count = re.subn(r"^\.subckt bp_mimarray A B ", ".subckt bp_mimarray B A ", netlist, flags=re.M)
        assert count == 1
    found = spice.run(netlist + bench(), tmp_path)
    assert found["ratio_error_pct"] == pytest.approx(expected, rel=0.01)


def test_bench_without_the_cell_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run(bench(), tmp_path)


def test_bench_with_an_open_capacitor_fails(tmp_path):
    netlist = re.sub(r"(?m)^XB\d .*\n", "", (CASES / "mim_unequal.spice").read_text())
    with pytest.raises(spice.SpiceError, match="ratio_error_pct .* failed"):
        spice.run(netlist + bench(), tmp_path)

# ==============================================================================
# test_names.py              Cell names refused before anything is drawn
# ==============================================================================

import klayout.db as db
import pytest

from bluprim import floorplan, gallery, guardring, names, netlist
from bluprim.devices.mos import transistor
from bluprim.devices.rxhigh import resistor
from bluprim.geometry import Canvas
from bluprim.primitives.caparray import caparray, hold_pair
from bluprim.primitives.diffpair import diffpair
from bluprim.primitives.logic import inv, nand2
from bluprim.primitives.mirror import mirror
from bluprim.primitives.switch import switch, tgate

# ------------------------------------------------------------------------------
# Functions that draw a named cell
# ------------------------------------------------------------------------------

# Each at the least size it takes, called with a name alone.
CELLS = {
    "transistor":        lambda name: transistor(name, "nfet_01v8", 0.42, 0.15, 1),
    "diffpair":          lambda name: diffpair(name, "pfet_01v8", 0.42, 0.15, 1, "dABBAd"),
    "mirror":            lambda name: mirror(name, "nfet_01v8", 0.42, 0.15, 1, "dABBAd"),
    "switch":            lambda name: switch(name, 0.84, 0.15),
    "tgate":             lambda name: tgate(name, 0.42, 0.15, 1),
    "inv":               lambda name: inv(name, 0.42, 0.15),
    "nand2":             lambda name: nand2(name, 0.42, 0.15),
    "caparray":          lambda name: caparray(name, 1, "dddd/dABd/dBAd/dddd"),
    "hold_pair":         hold_pair,
    "resistor":          lambda name: resistor(name, 0.35, 0.5, 1),
    "pairs_side_by_side": gallery.pairs_side_by_side,
}

BAD = ["a b", "", "x;y", "1abc", "a/b"]
LONGEST = "cell_" + "x" * (names.CELL_LONGEST - 5)
TOO_LONG = LONGEST + "x"


@pytest.fixture
def nothing_drawn(monkeypatch):
    """Make every new cell and every shape on a canvas an error, for the call under test."""
    def refused(*args, **kwargs):
        raise AssertionError("a cell was created or drawn before its name was checked")
    for method in ("__init__", "rect", "text", "cuts"):
        monkeypatch.setattr(Canvas, method, refused)


# ------------------------------------------------------------------------------
# Refused names
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", BAD + [TOO_LONG, None, 7])
@pytest.mark.parametrize("function", CELLS)
def test_bad_cell_name_is_refused_before_drawing(function, name, nothing_drawn):
    with pytest.raises(names.NameRuleError) as caught:
        CELLS[function](name)
    message = str(caught.value)
    assert repr(name) in message
    assert names.CELL_RULE in message and "SPICE, Magic and GDS" in message


@pytest.mark.parametrize("name", BAD)
def test_bad_ring_net_is_refused_before_drawing(name):
    canvas = Canvas("ring_probe")
    with pytest.raises(names.NameRuleError) as caught:
        guardring.draw(canvas, (0, 0, 2000, 2000), "p", name)
    assert names.WORD_RULE in str(caught.value)
    assert canvas.cell.is_empty()


def test_bad_pair_prefix_is_refused(nothing_drawn):
    with pytest.raises(names.NameRuleError, match="net name 'main pair S'"):
        diffpair("pair", "pfet_01v8", 0.42, 0.15, 1, "dABBAd", prefix="main pair ")


def test_name_rule_holds_both_readers_of_a_bad_name():
    for name in BAD:
        with pytest.raises(names.NameRuleError):
            names.word(name)
        with pytest.raises(names.NameRuleError):
            names.cell(name)


# ------------------------------------------------------------------------------
# Longest name
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("function", CELLS)
def test_longest_cell_name_is_drawn(function, tmp_path):
    assert len(LONGEST) == names.CELL_LONGEST
    cell = CELLS[function](LONGEST)
    assert cell.subckt().splitlines()[1].split()[:2] == [".subckt", LONGEST]
    path = tmp_path / f"{function}.gds"
    cell.canvas.write(path)
    layout = db.Layout()
    layout.read(str(path))
    assert [top.name for top in layout.top_cells()] == [LONGEST]
    assert not layout.top_cell().is_empty()


def test_ring_on_a_long_net_is_drawn():
    canvas = Canvas("ring_probe")
    ring = guardring.draw(canvas, (0, 0, 2000, 2000), "n", LONGEST + "_well")
    assert ring.net == LONGEST + "_well"
    assert not canvas.cell.is_empty()


# ------------------------------------------------------------------------------
# Names given by an expansion
# ------------------------------------------------------------------------------

def block(instance):
    return (".subckt block A B VSS\n"
            f"{instance} A B VSS bp_mirror_n type=nfet_01v8 W=1 L=1 fingers=2 pattern=dBABd\n.ends\n")


def test_expansion_draws_an_instance_at_the_longest_cell_name():
    instance = "x" * (names.CELL_LONGEST - len("block_"))
    assert f".subckt block_{instance} IN OUT VSS" in netlist.expand(block(instance))


def test_expansion_refuses_an_instance_past_the_longest_cell_name():
    instance = "x" * (names.CELL_LONGEST - len("block_") + 1)
    with pytest.raises(netlist.NetlistError) as caught:
        netlist.expand(block(instance))
    assert f"line 2: {instance} (bp_mirror_n)" in str(caught.value)
    assert names.CELL_RULE in str(caught.value)


@pytest.mark.parametrize("name", BAD + [TOO_LONG])
def test_block_with_a_bad_name_is_refused_before_drawing(name, tmp_path, nothing_drawn):
    with pytest.raises(names.NameRuleError):
        floorplan.Block(name, tmp_path / "absent.spice", tmp_path / "absent_expanded.spice")

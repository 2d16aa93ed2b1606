# ==============================================================================
# test_floorplan.py          Blocks drawn from their schematics' primitives
# ==============================================================================

import importlib.util
import sys
import types
from pathlib import Path

import klayout.db as db
import pytest

from bluprim import layoutcheck, netlist, tech
from bluprim.devices.mos import TRACK, TRACK_PITCH
from bluprim.floorplan import (LINE3_PITCH, LINE_GAP, NEIGHBOUR, SHORTEST, SLOT, Block, Channel, FloorplanError, Slots,
                               Tap, pad_ports)

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases"
BLOCK  = CASES / "floorplan_block.spice"


def expanded(tmp_path, text=None):
    path = tmp_path / "expanded.spice"
    path.write_text(text if text is not None else netlist.expand(BLOCK.read_text()))
    return path


def floorplan(name, group="ppaz"):
    """A block's floorplan script, loaded as a module."""
    spec = importlib.util.spec_from_file_location(name, ROOT / "blocks" / group / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def netlisted(name, folder, group="ppaz"):
    """A block's xschem netlist and its expansion, both written into folder."""
    sys.path.insert(0, str(ROOT / "tests"))
    from test_netlist_expansion import xschem
    schematic = xschem(ROOT / "blocks" / group / f"{name}.sch", folder / "xschem")
    target = folder / f"{name}.spice"
    netlist.expand_file(schematic, target)
    return schematic, target


# ------------------------------------------------------------------------------
# Instances against the floorplan
# ------------------------------------------------------------------------------

def test_every_instance_placed_writes_the_block(tmp_path):
    block = Block("floorplan_block", BLOCK, expanded(tmp_path))
    block.place("xdrive", 0, 0)
    block.place("xswitch", 10000, 0)
    block.finish({"IN": ((69, 5), 10000, 0)}, tmp_path / "block.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "block.gds"))
    texts = [shape.text.string for index in layout.layer_indexes()
             for shape in layout.top_cell().shapes(index).each() if shape.is_text()]
    assert texts == ["IN"], "the primitives' own labels must go, the block's stay"


def test_unplaced_instance_fails(tmp_path):
    block = Block("floorplan_block", BLOCK, expanded(tmp_path))
    block.place("xdrive", 0, 0)
    with pytest.raises(FloorplanError, match="does not place xswitch"):
        block.finish({}, tmp_path / "block.gds")


def test_placed_instance_the_netlist_lacks_fails(tmp_path):
    block = Block("floorplan_block", BLOCK, expanded(tmp_path))
    with pytest.raises(FloorplanError, match="places xspare, which the schematic"):
        block.place("xspare", 0, 0)


def test_instance_placed_twice_fails(tmp_path):
    block = Block("floorplan_block", BLOCK, expanded(tmp_path))
    block.place("xdrive", 0, 0)
    with pytest.raises(FloorplanError, match="placed twice"):
        block.place("xdrive", 5000, 0)


def test_drawing_that_differs_from_the_expanded_netlist_fails(tmp_path):
    text = netlist.expand(BLOCK.read_text()).replace("w=0.84", "w=0.86", 1)
    with pytest.raises(FloorplanError, match="xswitch draws a floorplan_block_xswitch that differs"):
        Block("floorplan_block", BLOCK, expanded(tmp_path, text))


def test_expanded_netlist_without_the_block_fails(tmp_path):
    text = netlist.expand(BLOCK.read_text()).replace(".subckt floorplan_block", ".subckt another_block")
    with pytest.raises(FloorplanError, match="has no .subckt floorplan_block"):
        Block("floorplan_block", BLOCK, expanded(tmp_path, text))


# ------------------------------------------------------------------------------
# Sampling path
# ------------------------------------------------------------------------------

def test_sampling_path_passes_the_layout_check(tmp_path, capsys):
    schematic, target = netlisted("ppaz_azswitch", tmp_path)
    floorplan("ppaz_azswitch").draw(schematic, target, tmp_path / "ppaz_azswitch.gds")
    code = layoutcheck.main([str(tmp_path / "ppaz_azswitch.gds"), str(target)])
    out = capsys.readouterr().out
    assert code == 0, out
    assert "PASS switch: switch between HOLD and IN" in out
    assert "14 MOS devices" in out and "13 closed rings" in out


# ------------------------------------------------------------------------------
# Routing channels
# ------------------------------------------------------------------------------

def channel(*taps, x0=0, sense=-1):
    """A channel holding the taps, each given as (net, height) or as a Tap."""
    found = Channel("test", x0, sense)
    for tap in taps:
        found.add(tap if isinstance(tap, Tap) else Tap(tap[0], tap[1], "met4"))
    return found


def track(net, bottom, owner="xpart"):
    """A track tap of a part whose met2 track runs from x = 0 to 2 um.

    Its pad leans down to start with, so that a pad found leaning up was set so by Channel.lean.
    """
    return Tap(net, bottom + TRACK // 2, "track", 0, db.Box(0, bottom, 2000, bottom + TRACK), owner, "down")


def leaning(*taps, positions):
    """{net: free side} of the track taps, the nets fixed at the given positions of a left-hand channel."""
    found = channel(*taps, x0=-1000)
    found.fixed = positions
    found.assign()
    found.lean()
    return {tap.net: tap.free for tap in found.taps}


# Assignment

def test_spans_a_line_gap_apart_share_a_position():
    found = channel(("A", 0), ("B", SHORTEST + LINE_GAP))
    found.assign()
    assert found.position == {"A": 0, "B": 0}


def test_spans_just_inside_a_line_gap_take_two_positions():
    found = channel(("A", 0), ("B", SHORTEST + LINE_GAP - 5))
    found.assign()
    assert found.position == {"A": 0, "B": 1}


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_longer_span_takes_the_lower_position_on_a_tie(order):
    taps = {"A": [("A", 0), ("A", 3000)], "B": [("B", 0)]}
    found = channel(*taps[order[0]], *taps[order[1]])
    found.assign()
    assert found.position == {"A": 0, "B": 1}


def test_fixed_net_keeps_its_position_and_free_nets_pack_around_it():
    found = channel(("A", 0), ("B", 100), ("C", 200))
    found.fixed = {"A": 1}
    found.assign()
    assert found.position == {"A": 1, "B": 0, "C": 2}


def test_fixed_net_without_a_tap_fails():
    found = channel(("A", 0))
    found.fixed = {"Z": 0}
    with pytest.raises(FloorplanError, match="fixes Z, which has no tap"):
        found.assign()


def test_fixed_nets_that_collide_fail():
    found = channel(("A", 0), ("B", 100))
    found.fixed = {"A": 0, "B": 0}
    with pytest.raises(FloorplanError, match="B can't take position 0"):
        found.assign()


@pytest.mark.parametrize("sense", [-1, +1])
def test_positions_step_by_a_line_pitch_towards_the_sense(sense):
    found = channel(x0=1000, sense=sense)
    found.position = {"A": 0, "B": 2}
    assert found.x("A") == 1000
    assert found.x("B") == 1000 + sense * 2 * LINE3_PITCH
    assert found.width() == 3 * LINE3_PITCH - tech.MET3_2_SPACE


# Spans

def test_single_tap_gives_the_shortest_line():
    assert channel(("A", 1000)).span("A") == (1000, 1000 + SHORTEST)


@pytest.mark.parametrize("gap, high", [(SHORTEST - 5, 1000 + SHORTEST), (SHORTEST + 5, 1000 + SHORTEST + 5)])
def test_line_runs_between_its_end_taps_when_they_are_far_enough_apart(gap, high):
    assert channel(("A", 1000), ("A", 1000 + gap)).span("A") == (1000, high)


@pytest.mark.parametrize("reach, span", [(-1000, (-1000, 1000)), (5000, (1000, 5000))])
def test_reach_heights_extend_the_span(reach, span):
    found = channel(("A", 1000))
    found.reach["A"] = [reach]
    assert found.span("A") == span


def test_span_of_a_net_without_a_tap_fails():
    with pytest.raises(ValueError):
        channel(("A", 1000)).span("B")


# Via leaning

def test_nearer_track_below_leans_down_from_the_passing_one():
    free = leaning(track("NEAR", 0), track("FAR", TRACK_PITCH), positions={"NEAR": 0, "FAR": 1})
    assert free == {"NEAR": "down", "FAR": "up"}


def test_nearer_track_above_leans_up_from_the_passing_one():
    free = leaning(track("FAR", 0), track("NEAR", TRACK_PITCH), positions={"NEAR": 0, "FAR": 1})
    assert free == {"FAR": "up", "NEAR": "up"}


def test_track_with_a_passing_track_on_both_sides_fails():
    taps = track("LOW", 0), track("NEAR", TRACK_PITCH), track("HIGH", 2 * TRACK_PITCH)
    with pytest.raises(FloorplanError, match="xpart: the via of NEAR has a passing track on both sides"):
        leaning(*taps, positions={"NEAR": 0, "LOW": 1, "HIGH": 2})


@pytest.mark.parametrize("gap, free", [(NEIGHBOUR - 5, "down"), (NEIGHBOUR, "up")])
def test_tracks_lean_only_when_closer_than_a_neighbour_gap(gap, free):
    found = leaning(track("NEAR", 0), track("FAR", TRACK + gap), positions={"NEAR": 0, "FAR": 1})
    assert found["NEAR"] == free


def test_tracks_of_two_parts_do_not_lean():
    free = leaning(track("NEAR", 0, "xone"), track("FAR", TRACK_PITCH, "xtwo"), positions={"NEAR": 0, "FAR": 1})
    assert free == {"NEAR": "up", "FAR": "up"}


# Crossing heights

def test_first_take_is_the_wanted_height_on_the_grid():
    assert Slots().take(1003) == 1005


def test_take_near_a_taken_height_moves_a_slot_away():
    slots = Slots()
    first = slots.take(1000)
    assert abs(slots.take(1100) - first) >= SLOT


def test_take_a_slot_from_a_taken_height():
    slots = Slots()
    slots.take(0)
    assert slots.take(SLOT, SLOT, SLOT) == SLOT


def test_take_just_inside_a_slot_from_a_taken_height_fails():
    slots = Slots()
    slots.take(0)
    with pytest.raises(FloorplanError, match=f"no free met4 height near {SLOT - 5}"):
        slots.take(SLOT - 5, SLOT - 5, SLOT - 5)


def test_take_keeps_within_low_and_high():
    slots = Slots()
    assert slots.take(0, low=2000) >= 2000
    assert slots.take(10000, high=5000) <= 5000


def test_narrow_range_runs_out_of_heights():
    slots = Slots()
    slots.take(1000, 800, 1200)
    with pytest.raises(FloorplanError, match="no free met4 height near 1000"):
        slots.take(1000, 800, 1200)


# ------------------------------------------------------------------------------
# Amplifier half
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def half(tmp_path_factory):
    """The half's netlists, its GDS and its left-hand channel, as drawn by its floorplan."""
    folder = tmp_path_factory.mktemp("ppaz_half")
    schematic, target = netlisted("ppaz_half", folder)
    _, left, _ = floorplan("ppaz_half").draw(schematic, target, folder / "ppaz_half.gds")
    return types.SimpleNamespace(schematic=schematic, target=target, gds=folder / "ppaz_half.gds", left=left)


def test_half_passes_the_layout_check(half, capsys):
    code = layoutcheck.main([str(half.gds), str(half.target)])
    out = capsys.readouterr().out
    assert code == 0, out
    assert "374 MOS devices" in out and "192 MiM units" in out and "1 resistor," in out


@pytest.mark.parametrize("name", [
    "xreplica",
    "xs_ccn",
    "xaux_hold",
    "xdegen",
    "xstack_drive",
    "xs_in",
])
def test_half_with_an_instance_left_out_fails(half, tmp_path, name):
    # A row left empty goes too.
    module = floorplan("ppaz_half")
    module.COLUMN = [row for row in ([other for other in row if other != name] for row in module.COLUMN) if row]
    with pytest.raises(FloorplanError, match=f"does not place {name}"):
        module.draw(half.schematic, half.target, tmp_path / "ppaz_half.gds")


def test_half_with_a_capacitor_left_out_fails(half, tmp_path):
    module = floorplan("ppaz_half")
    module.CAPACITORS = [name for name in module.CAPACITORS if name != "xstack_comp"]
    with pytest.raises(FloorplanError, match="does not place xstack_comp"):
        module.draw(half.schematic, half.target, tmp_path / "ppaz_half.gds")


def test_half_with_an_instance_the_schematic_lacks_fails(half, tmp_path):
    module = floorplan("ppaz_half")
    module.COLUMN = module.COLUMN + [["xspare"]]
    with pytest.raises(FloorplanError, match="xspare, which the schematic"):
        module.draw(half.schematic, half.target, tmp_path / "ppaz_half.gds")


def test_half_keeps_hold_beside_its_shield(half):
    left = half.left
    assert left.position["HOLD"] == 0 and left.position["VSS"] == 1
    hold_low, hold_high = left.span("HOLD")
    vss_low, vss_high = left.span("VSS")
    assert vss_low <= hold_low and hold_high <= vss_high


def test_half_output_runs_apart_from_hold(half):
    left = half.left
    hold_low, hold_high = left.span("HOLD")
    for net in ("HALF_OUT", "OUT"):
        if net in left.position and abs(left.position[net] - left.position["HOLD"]) == 1:
            low, high = left.span(net)
            assert high < hold_low or hold_high < low, f"{net} runs next to HOLD"


# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def clock(tmp_path_factory):
    """The clock's netlists and its GDS, as drawn by its floorplan, with both channels."""
    folder = tmp_path_factory.mktemp("ppaz_clock")
    schematic, target = netlisted("ppaz_clock", folder)
    _, left, right = floorplan("ppaz_clock").draw(schematic, target, folder / "ppaz_clock.gds")
    return types.SimpleNamespace(schematic=schematic, target=target, gds=folder / "ppaz_clock.gds", left=left,
                                 right=right)


def test_clock_passes_the_layout_check(clock, capsys):
    code = layoutcheck.main([str(clock.gds), str(clock.target)])
    out = capsys.readouterr().out
    assert code == 0, out
    assert "46 MOS devices" in out and "42 closed rings" in out


def test_clock_ports_all_reach_the_right_hand_channel(clock):
    ports = "CLK PHI_A PHIB_A PHI_A_E PHI_B PHIB_B PHI_B_E VDD VSS".split()
    assert [net for net in ports if net not in clock.right.nets()] == []


def test_clock_with_a_gate_left_out_fails(clock, tmp_path):
    module = floorplan("ppaz_clock")
    module.COLUMN = [row for row in module.COLUMN if row != ["xearly_b2"]]
    with pytest.raises(FloorplanError, match="does not place xearly_b2"):
        module.draw(clock.schematic, clock.target, tmp_path / "ppaz_clock.gds")


def test_column_row_of_three_fails(clock, tmp_path):
    module = floorplan("ppaz_clock")
    module.COLUMN = [["xnand_a", "xdelay_a1", "xdelay_a2"]] + [row for row in module.COLUMN
                                                               if row[0] not in ("xnand_a", "xdelay_a1", "xdelay_a2")]
    with pytest.raises(FloorplanError, match="one or two parts, not 3"):
        module.draw(clock.schematic, clock.target, tmp_path / "ppaz_clock.gds")


# ------------------------------------------------------------------------------
# Reference
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    """The reference's netlists, its block and GDS, as drawn by its floorplan."""
    folder = tmp_path_factory.mktemp("bias_ref")
    schematic, target = netlisted("bias_ref", folder, "bias")
    block, left, right = floorplan("bias_ref", "bias").draw(schematic, target, folder / "bias_ref.gds")
    return types.SimpleNamespace(schematic=schematic, target=target, gds=folder / "bias_ref.gds", block=block,
                                 left=left, right=right)


def test_reference_passes_the_layout_check(reference, capsys):
    code = layoutcheck.main([str(reference.gds), str(reference.target)])
    out = capsys.readouterr().out
    assert code == 0, out
    assert "150 MOS devices" in out and "22 resistors" in out


def test_resistor_heads_reach_their_own_sides(reference):
    part = Block("bias_ref", reference.schematic, reference.target).parts["xres_nc"]
    found = {port: point.x < part.box().center().x for port, point in pad_ports(part)}
    assert found == {"A": True, "B": False}
    assert "VNC" in reference.left.nets() and "VNT" in reference.right.nets()

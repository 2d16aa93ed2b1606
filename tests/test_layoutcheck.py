# ==============================================================================
# test_layoutcheck.py        Layout check on gallery cells and drawn faults
# ==============================================================================

import sys
from pathlib import Path

import klayout.db as db
import pytest

from bluprim import layoutcheck
from bluprim.gallery import CELLS

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import layout_cells as cells  # noqa: E402
import tgate_cells as gates  # noqa: E402

SIX = ["bp_nfet", "bp_pfet", "bp_diffpair_p", "bp_mirror_n", "bp_mirror_p", "bp_pairs_p"]

def run(capsys, gds, netlist, *extra):
    """Exit code, report lines and error text of one check."""
    code = layoutcheck.main([str(gds), str(netlist), *extra])
    out = capsys.readouterr()
    return code, out.out.splitlines(), out.err


def failures(lines, check):
    return [line for line in lines if line.startswith(f"FAIL {check}:")]


# ------------------------------------------------------------------------------
# Gallery cells
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", SIX)
def test_gallery_cell_passes(name, tmp_path, capsys):
    code, lines, _ = run(capsys, *cells.gallery(name, tmp_path))
    assert code == 0, "\n".join(lines)
    assert lines[-1].startswith(f"PASS {name}:")


@pytest.mark.parametrize("name", CELLS)
def test_every_gallery_cell(name, tmp_path, capsys):
    code, lines, _ = run(capsys, *cells.gallery(name, tmp_path))
    assert code == 0, "\n".join(lines)


# ------------------------------------------------------------------------------
# Centroids
# ------------------------------------------------------------------------------

# Moving one of the two A units of the test MiM array moves A's centroid by half as far.

@pytest.mark.parametrize("build, dx, offset, code", [
    (cells.shifted_pair, 5,  5.0,  0),
    (cells.shifted_pair, 10, 10.0, 1),
    (cells.shifted_mim,  10, 5.0,  0),
    (cells.shifted_mim,  15, 7.5,  1),
], ids=["pair one step", "pair two steps", "mim one step", "mim past one step"])
def test_centroid_limit(build, dx, offset, code, tmp_path, capsys):
    found, lines, _ = run(capsys, *build("shifted", dx, tmp_path))
    assert found == code, "\n".join(lines)
    assert f"worst centroid offset x {offset:.1f} nm, y 0.0 nm" in lines[-1]
    assert bool(failures(lines, "centroid")) == bool(code)


@pytest.mark.parametrize("build, first_dx, second_dx", [
    (cells.shifted_pairs, 10, 20),
    (cells.shifted_pairs, 20, 10),
    (cells.shifted_mims,  20, 40),
    (cells.shifted_mims,  40, 20),
], ids=["pairs smaller first", "pairs larger first", "mims smaller first", "mims larger first"])
def test_worst_centroid_either_order(build, first_dx, second_dx, tmp_path, capsys):
    code, lines, _ = run(capsys, *build("shifted", first_dx, second_dx, tmp_path))
    assert code == 1
    assert len(failures(lines, "centroid")) == 2
    assert "worst centroid offset x 20.0 nm, y 0.0 nm" in lines[-1]


# ------------------------------------------------------------------------------
# Dummies and switches
# ------------------------------------------------------------------------------

def test_row_without_end_dummy_fails(tmp_path, capsys):
    code, lines, _ = run(capsys, *cells.without_end_dummies("pair_open_rows", tmp_path))
    assert code == 1
    found = failures(lines, "dummies")
    assert len(found) == 2 and all("no dummy at its right" in line for line in found)


@pytest.mark.xfail(strict=True, reason="a set counts as matched only where the schematic lists dummies of its size, "
                                        "so a pair drawn and listed with none passes as if it were a logic gate")
def test_pair_without_any_dummies_fails(tmp_path, capsys):
    code, lines, _ = run(capsys, *cells.without_any_dummies("pair_bare", tmp_path))
    assert code == 1
    assert failures(lines, "dummies")


# Without dummies in the schematic the pieces are a transmission gate, which must have none drawn.

@pytest.mark.parametrize("dummies, schematic_dummies, dummy_w, check, fault", [
    (True,  True,  0.5,   "switch", None),
    (True,  True,  0.505, "switch", "pfet_01v8 dummy on HOLD with gate PHI has W 0.505 um, L 0.150 um, wants W 0.500 um"),
    (False, True,  0.5,   "switch", "nfet_01v8 dummy on HOLD with gate PHIB has W 0.000 um"),
    (False, False, 0.5,   "tgate",  None),
    (True,  False, 0.5,   "tgate",  "the layout draws 2 dummies on its nets with its phases as gates, "
                                    "the first, nfet_01v8 on HOLD with gate PHIB, at ("),
], ids=["with dummies", "one step wide", "without in layout", "without in both", "without in schematic"])
def test_switch_dummies(dummies, schematic_dummies, dummy_w, check, fault, tmp_path, capsys):
    code, lines, _ = run(capsys, *cells.switch_pieces("switch_pieces", tmp_path, dummies, schematic_dummies, dummy_w))
    other = {"switch": "tgate", "tgate": "switch"}[check]
    assert not [line for line in lines if line.startswith((f"PASS {other}:", f"FAIL {other}:"))], "\n".join(lines)
    if fault is None:
        assert code == 0, "\n".join(lines)
        assert any(line.startswith(f"PASS {check}:") for line in lines)
    else:
        assert code == 1
        assert fault in "".join(failures(lines, check)), "\n".join(lines)


# ------------------------------------------------------------------------------
# Sampling switches and transmission gates told apart
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, words", [
    ("bp_switch",      "PASS switch: switch between HOLD and IN at ("),
    ("bp_switch_min",  "PASS switch: switch between HOLD and IN at ("),
    ("bp_tgate",       "PASS tgate: transmission gate between A and B at ("),
    ("bp_tgate_min",   "PASS tgate: transmission gate between A and B at ("),
    ("bp_tgate_large", "PASS tgate: transmission gate between A and B at ("),
])
def test_gallery_switch_or_gate_is_told_apart(name, words, tmp_path, capsys):
    code, lines, _ = run(capsys, *cells.gallery(name, tmp_path))
    assert code == 0, "\n".join(lines)
    found = [line for line in lines if line.startswith(("PASS switch:", "PASS tgate:"))]
    assert len(found) == 1 and found[0].startswith(words), "\n".join(lines)


@pytest.mark.parametrize("kind, gate", [("nfet_01v8", "PHIB"), ("pfet_01v8", "PHI")])
def test_gate_with_a_stray_dummy_fails(kind, gate, tmp_path, capsys):
    code, lines, _ = run(capsys, *gates.stray_dummy("tgate_stray", kind, tmp_path))
    assert code == 1
    found = failures(lines, "tgate")
    assert len(found) == 1, "\n".join(lines)
    assert (f"the layout draws 1 dummy on its nets with its phases as gates, the first, {kind} on B with gate {gate}, "
            "at (") in found[0]


def test_gate_listed_as_a_switch_fails_without_its_dummies(tmp_path, capsys):
    code, lines, _ = run(capsys, *gates.listed_dummies("tgate_listed", tmp_path))
    assert code == 1
    assert not [line for line in lines if " tgate:" in line]
    found = "".join(failures(lines, "switch"))
    assert "nfet_01v8 dummy on B with gate PHIB has W 0.000 um, wants W 1.000 um, L 0.150 um" in found
    assert "pfet_01v8 dummy on B with gate PHI has W 0.000 um, wants W 1.000 um, L 0.150 um" in found


def test_dummies_listed_on_both_sides_fail(tmp_path, capsys):
    code, lines, _ = run(capsys, *gates.listed_dummies("tgate_both", tmp_path, sides=("A", "B")))
    assert code == 1
    assert "the schematic lists dummies on both sides, so its hold side is unknown" in "".join(failures(lines, "switch"))


# ------------------------------------------------------------------------------
# Guard rings
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("net, code", [("S", 0), ("VDD", 1)])
def test_ring_tied_to_body(net, code, tmp_path, capsys):
    found, lines, _ = run(capsys, *cells.tied_pair("pair_tied", net, tmp_path))
    assert found == code, "\n".join(lines)
    wrong = [line for line in failures(lines, "ring") if "is tied to VDD, but the schematic gives its 12 devices the body S" in line]
    assert len(wrong) == code and len(failures(lines, "ring")) == code


def test_ring_and_body_nets_compare_without_case(tmp_path, capsys):
    found, lines, _ = run(capsys, *cells.tied_pair("pair_tied_lower", "S", tmp_path, body="s"))
    assert found == 0, "\n".join(lines)


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top", "middle"])
def test_open_ring(side, tmp_path, capsys):
    code, lines, _ = run(capsys, *cells.open_ring("nfet_open", side, tmp_path))
    assert code == 1
    found = failures(lines, "ring")
    assert any(line.startswith("FAIL ring: guard ring open at (") for line in found)
    assert any("in no closed ring" in line for line in found)


# ------------------------------------------------------------------------------
# MiM arrays
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["bp_mimarray", "bp_mim_min", "bp_mim_typ", "bp_mim_large"])
def test_mim_gallery_cell_has_its_centroids_checked(name, tmp_path, capsys):
    code, lines, _ = run(capsys, *cells.gallery(name, tmp_path))
    assert code == 0, "\n".join(lines)
    assert [line for line in lines if line.startswith("PASS centroid: cap_mim_m3_1 ")]
    assert [line for line in lines if line.startswith("PASS mim: ")]


@pytest.mark.xfail(strict=True, reason="as for MOS pairs, a MiM set counts as matched only where the schematic lists "
                                        "dummy units of its size, so an array drawn and listed with none goes unchecked")
def test_mim_array_without_dummies_has_its_centroids_checked(tmp_path, capsys):
    code, lines, _ = run(capsys, *cells.mim_without_dummies("mim_bare", 20, tmp_path))
    assert code == 1
    assert failures(lines, "centroid")


def test_mim_unit_missing_from_the_layout_fails(tmp_path, capsys):
    code, lines, _ = run(capsys, *cells.mim_without_unit("mim_short", tmp_path))
    assert code == 1
    assert "the layout draws 15 MiM units (15 of 2 x 2 um), the schematic lists 16" in "".join(failures(lines, "mim"))


# ------------------------------------------------------------------------------
# Resistor rings
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["bp_rxhigh", "bp_rxhigh_min", "bp_rxhigh_typ", "bp_rxhigh_large"])
def test_resistor_ring_tie_passes(name, tmp_path, capsys):
    code, lines, _ = run(capsys, *cells.gallery(name, tmp_path))
    assert code == 0, "\n".join(lines)
    segments = len([line for line in cells.gallery(name, tmp_path)[1].read_text().splitlines() if line.startswith("XR")])
    assert f"is tied to VSS, the body of its {segments} device" in "".join(lines)


@pytest.mark.parametrize("fault, words", [
    ("ring label",     "is tied to SUB, but the schematic gives its 4 devices the body VSS"),
    ("schematic body", "is tied to VSS, but the schematic gives its 4 devices the body VDD"),
    ("no ring",        "4 devices in no closed ring"),
])
def test_resistor_ring_fault_fails(fault, words, tmp_path, capsys):
    code, lines, _ = run(capsys, *cells.resistor_tie("rxhigh_tie", fault, tmp_path))
    assert code == 1
    assert words in "".join(failures(lines, "ring")), "\n".join(lines)


def mim_cell(tmp_path):
    return cells.shifted_mim("mim_line", 0, tmp_path)


def resistor_cell(tmp_path):
    return cells.gallery("bp_rxhigh", tmp_path)


@pytest.mark.parametrize("build, edit, words", [
    (mim_cell,      (" w=2 ", " w=two "),                  "'two' is not a length"),
    (mim_cell,      (" w=2 l=2", ""),                      "a MiM line needs top and bottom plates"),
    (mim_cell,      ("cap_mim_m3_1", "cap_mim_m3_2"),      "the MiM model sky130_fd_pr__cap_mim_m3_2 is not one"),
    (resistor_cell, (" l=5.16", " l=long"),                "'long' is not a length"),
    (resistor_cell, (" l=5.16", ""),                       "a res_xhigh_po line needs two ends, the substrate, model and l="),
    (resistor_cell, ("res_xhigh_po_0p35", "res_xhigh_po"), "the res_xhigh_po model sky130_fd_pr__res_xhigh_po is not one"),
], ids=["garbled side", "no sides", "other MiM model", "garbled length", "no length", "width-less model"])
def test_unreadable_mim_or_resistor_line_exits_2(build, edit, words, tmp_path, capsys):
    gds, spice = build(tmp_path)
    text = spice.read_text()
    assert edit[0] in text
    spice.write_text(text.replace(edit[0], edit[1], 1))
    code, lines, error = run(capsys, gds, spice)
    assert code == 2 and not lines
    assert words in error, error


def test_resistor_count_differs(tmp_path, capsys):
    gds, spice = cells.gallery("bp_rxhigh", tmp_path)
    text = spice.read_text()
    spice.write_text(text.replace(".ends", "XR5 A B VSS sky130_fd_pr__res_xhigh_po_0p35 l=5.16\n.ends"))
    code, lines, _ = run(capsys, gds, spice)
    assert code == 1
    assert "the layout draws 4 res_xhigh_po bodies, the schematic lists 5" in "".join(failures(lines, "res"))


# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------

def test_ignored_gate_fails(tmp_path, capsys):
    code, lines, _ = run(capsys, *cells.half_gate("nfet_half_gate", tmp_path))
    assert code == 1
    assert any("gate shape ignored at (" in line for line in failures(lines, "extract"))


# ------------------------------------------------------------------------------
# Unreadable inputs
# ------------------------------------------------------------------------------

def broken(tmp_path, fault):
    """GDS, netlist and extra arguments of one unreadable case."""
    gds, spice = cells.gallery("bp_nfet", tmp_path)
    if fault == "missing GDS":
        gds = tmp_path / "absent.gds"
    elif fault == "garbled GDS":
        gds.write_text("this is not a layout\n")
    elif fault == "missing netlist":
        spice = tmp_path / "absent.spice"
    elif fault == "garbled netlist":
        spice.write_text(spice.read_text().replace(".subckt", "subckt"))
    elif fault == "bad MOS line":
        spice.write_text(spice.read_text().replace(" w=2", " w=two"))
    elif fault == "no cell":
        return gds, spice, ["--cell", "absent_cell"]
    elif fault in ("no device", "nothing to check"):
        empty = db.Layout()
        empty.create_cell("bp_nfet")
        empty.write(str(gds))
        if fault == "nothing to check":
            spice.write_text(".subckt bp_nfet A B\nXR1 A B VSS sky130_fd_pr__res_xhigh_po_0p35 l=5.16\n.ends bp_nfet\n")
    return gds, spice, []


@pytest.mark.parametrize("fault, words", [
    ("missing GDS",      ["absent.gds", "no such GDS"]),
    ("garbled GDS",      ["bp_nfet.gds", "not a readable GDS"]),
    ("missing netlist",  ["absent.spice", "no such netlist"]),
    ("garbled netlist",  ["bp_nfet.spice", "line 2 is not read"]),
    ("bad MOS line",     ["bp_nfet.spice", "'two' is not a length"]),
    ("no cell",          ["bp_nfet.gds", "has no cell absent_cell"]),
    ("no device",        ["bp_nfet.gds", "has no MOS device, where the schematic lists 4"]),
    ("nothing to check", ["bp_nfet.gds", "no device and no guard ring"]),
])
def test_unreadable_input_exits_2(fault, words, tmp_path, capsys):
    gds, spice, extra = broken(tmp_path, fault)
    code, lines, error = run(capsys, gds, spice, *extra)
    assert code == 2 and not lines
    assert all(word in error for word in words), error



# ------------------------------------------------------------------------------
# Block netlists
# ------------------------------------------------------------------------------

HIERARCHY = Path(__file__).parent / "cases" / "layout_hierarchy.spice"


def test_block_netlist_is_read_through_its_subcircuits():
    found = layoutcheck.read_netlist(HIERARCHY, "block")
    mos = {device.name: device for device in found.mos}
    assert sorted(mos) == ["XFIRST/N", "XFIRST/P", "XSECOND/N", "XSECOND/P", "XSWITCH/XINNER/NH",
                           "XSWITCH/XINNER/NS", "XSWITCH/XINNER/PH", "XSWITCH/XINNER/PS", "XTHIRD/N", "XTHIRD/P"]
    assert (mos["XFIRST/N"].drain, mos["XFIRST/N"].gate, mos["XFIRST/N"].source) == ("MID", "PHI_E", "VSS")
    assert (mos["XSECOND/P"].drain, mos["XSECOND/P"].gate, mos["XSECOND/P"].body) == ("PHI", "MID", "VDD")
    assert (mos["XSWITCH/XINNER/NH"].drain, mos["XSWITCH/XINNER/NH"].gate) == ("HOLD", "PHIB")
    assert [(c.top, c.bottom) for c in found.capacitors] == [("HOLD", "VSS")]


def test_inner_net_of_a_call_takes_the_instance_path(tmp_path):
    text = HIERARCHY.read_text().replace("xsecond MID PHI VDD VSS inverter", "xsecond MID PHI VDD VSS pair")
    text += ".subckt pair A Y VDD VSS\nXN Y A INNER VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n" \
            "XM INNER A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\nXP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15\n.ends\n"
    path = tmp_path / "pair.spice"
    path.write_text(text)
    mos = {device.name: device for device in layoutcheck.read_netlist(path, "block").mos}
    assert mos["XSECOND/N"].source == "XSECOND/INNER" == mos["XSECOND/M"].drain


@pytest.mark.parametrize("edit, words", [
    (("xfirst PHI_E MID VDD VSS inverter", "xfirst PHI_E MID VDD inverter"), "gives 3 nets to inverter, which has 4"),
    (("xinner IN HOLD PHI PHIB VDD VSS halves", "xinner IN HOLD PHI PHIB VDD VSS sampler"), "calls itself"),
    ((".ends inverter", ""), "is not read by the layout check"),
    (("\n.subckt halves ", "\n.subckt inverter "), "defined twice"),
])
def test_unreadable_block_netlist_exits_2(edit, words, tmp_path):
    path = tmp_path / "block.spice"
    path.write_text(HIERARCHY.read_text().replace(*edit))
    with pytest.raises(layoutcheck.InputError, match=words):
        layoutcheck.read_netlist(path, "block")

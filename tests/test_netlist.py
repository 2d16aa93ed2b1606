# ==============================================================================
# test_netlist.py            Subcircuit writer and primitive device lists
# ==============================================================================

import pytest

from bluprim.devices.mos import Device, Terminals, regions, transistor
from bluprim.geometry import SizeError
from bluprim.netlist import SYMBOLS, NetlistError, subckt
from bluprim.pattern import PatternError
from bluprim.primitives.diffpair import diffpair
from bluprim.primitives.mirror import mirror
from bluprim.primitives.switch import tgate

NFET = "sky130_fd_pr__nfet_01v8"


def device(name, drain="D", gate="G", source="S", body="B"):
    return Device(name, NFET, drain, gate, source, body, 420, 150)


def instances(text):
    """Every instance line of a .subckt: name, drain, gate, source, body, model, w, l."""
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def header(text):
    return next(line.split() for line in text.splitlines() if line.startswith(".subckt"))


# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------

def test_written_text():
    devices = [
        Device("M1", NFET, "D", "G", "S", "B", 1000, 150),
        Device("M2", NFET, "S", "G", "D", "B", 420,  500),
    ]
    expected = (
        "* pair, written by bluprim from its device list\n"
        ".subckt pair D G S B\n"
        "XM1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
        "XM2 S G D B sky130_fd_pr__nfet_01v8 w=0.42 l=0.5\n"
        ".ends pair\n"
    )
    assert subckt("pair", ["D", "G", "S", "B"], devices) == expected


@pytest.mark.parametrize("name, ports, devices, words", [
    pytest.param("c",  ["D", "G", "S", "B", "X"], [device("M1")],                ["X", "reach no device"],   id="port on no device"),
    pytest.param("c",  ["D", "G", "D", "S", "B"], [device("M1")],                ["repeat", "D G D"],        id="repeated port"),
    pytest.param("1c", ["D", "G", "S", "B"],      [device("M1")],                ["'1c'", "one word"],       id="bad subcircuit name"),
    pytest.param("c",  ["D", "G+", "S", "B"],     [device("M1")],                ["'G+'", "one word"],       id="bad port name"),
    pytest.param("c",  ["D", "G", "S", "B"],      [device("M1"), device("M1")],  ["device M1 twice"],       id="repeated device"),
])
def test_bad_subcircuit_is_refused(name, ports, devices, words):
    with pytest.raises(NetlistError) as caught:
        subckt(name, ports, devices)
    for word in words:
        assert word in str(caught.value)


@pytest.mark.parametrize("devices", [
    pytest.param([device("M 1")],            id="device name"),
    pytest.param([device("M1", drain="D 1")], id="net name"),
])
def test_bad_device_or_net_name_is_refused(devices):
    with pytest.raises(NetlistError):
        subckt("c", ["G", "S", "B"], devices)


@pytest.mark.parametrize("ports, devices", [
    pytest.param(["D", "d", "G", "S", "B"], [device("M1"), device("M2", drain="d")],  id="port"),
    pytest.param(["D", "G", "S", "B"],      [device("M1"), device("m1")],             id="device"),
])
def test_names_repeated_in_another_case_are_refused(ports, devices):
    with pytest.raises(NetlistError):
        subckt("c", ports, devices)


# ------------------------------------------------------------------------------
# Primitives
# ------------------------------------------------------------------------------

def test_transistor_subckt():
    text = transistor("bp_nfet", "nfet_01v8", 2, 0.5, 4).subckt()
    assert header(text) == [".subckt", "bp_nfet", "D", "G", "S", "VSS"]
    found = instances(text)
    assert len(found) == 4
    for name, drain, gate, source, body, model, w, l in found:
        assert (drain, gate, source, body) == ("D", "G", "S", "VSS")
        assert (model, w, l) == (NFET, "w=2", "l=0.5")


def test_mirror_subckt():
    text = mirror("m", "nfet_01v8", 2, 1, 2, "dBABd/dBABd").subckt()
    assert header(text) == [".subckt", "m", "IN", "OUT", "VSS"]
    found = instances(text)
    diode  = [line for line in found if line[0].startswith("XA_")]
    output = [line for line in found if line[0].startswith("XB_")]
    dummy  = [line for line in found if line[0].startswith("Xdummy_")]

    # Two A units and four B units, of two fingers each
    assert len(diode) == 4 and len(output) == 8 and len(dummy) == 8
    assert len(found) == len(diode) + len(output) + len(dummy)
    assert all(line[1:5] == ["IN", "IN", "VSS", "VSS"] for line in diode)
    assert all(line[1:5] == ["OUT", "IN", "VSS", "VSS"] for line in output)
    assert all(line[1:5] == ["VSS"] * 4 for line in dummy)
    assert all(line[6:] == ["w=2", "l=1"] for line in found)


def test_diffpair_subckt():
    text = diffpair("p", "pfet_01v8", 2, 0.5, 2, "dABBAd").subckt()
    assert header(text) == [".subckt", "p", "INP", "INN", "DP", "DN", "S"]
    found = instances(text)
    plus  = [line for line in found if line[0].startswith("XA_")]
    minus = [line for line in found if line[0].startswith("XB_")]
    assert len(plus) == 4 and len(minus) == 4
    assert all(line[1:4] == ["DP", "INP", "S"] for line in plus)
    assert all(line[1:4] == ["DN", "INN", "S"] for line in minus)
    assert all(line[4] == "S" for line in found)
    assert all(line[5] == "sky130_fd_pr__pfet_01v8" for line in found)


@pytest.mark.parametrize("fingers", [1, 2, 3])
def test_tgate_subckt(fingers):
    text = tgate("t", 0.42, 0.15, fingers).subckt()
    assert header(text) == [".subckt", "t", "A", "B", "PHI", "PHIB", "VDD", "VSS"]
    found = instances(text)
    nfets = [line for line in found if line[5] == NFET]
    pfets = [line for line in found if line[5] == "sky130_fd_pr__pfet_01v8"]

    # Every finger from A to B, and no dummy
    assert len(nfets) == len(pfets) == fingers and len(found) == 2 * fingers
    assert all(line[1:5] == ["B", "PHI", "A", "VSS"] for line in nfets)
    assert all(line[1:5] == ["B", "PHIB", "A", "VDD"] for line in pfets)
    assert all(line[6:] == ["w=0.42", "l=0.15"] for line in found)


def test_tgate_ports_are_its_symbol_pins():
    assert tgate("t", 1, 0.15, 1).ports == SYMBOLS["bp_tgate"].ports


@pytest.mark.parametrize("fingers", [0, 1.5, True])
def test_tgate_refuses_a_finger_count_that_is_no_whole_number(fingers):
    with pytest.raises(SizeError, match="must be a whole number of 1 or more"):
        tgate("t", 1, 0.15, fingers)


# ------------------------------------------------------------------------------
# Diffusion regions of a row
# ------------------------------------------------------------------------------

PAIR = {"A": Terminals("DP", "INP", "S"), "B": Terminals("DN", "INN", "S")}


def test_regions_of_one_finger_row():
    found = regions(["d", "A", "B", "B", "A", "d"], PAIR, "dABBAd")

    # Region n lies left of gate n
    assert found == ["DP", "DP", "S", "DN", "S", "DP", "DP"]


def test_regions_refuse_clashing_neighbours():
    with pytest.raises(PatternError) as caught:
        regions(["d", "A", "B", "A", "B", "d"], PAIR, "dABABd")
    message = str(caught.value)
    assert "row 1" in message and "dABABd" in message
    assert "share a diffusion" in message and "DN and DP" in message

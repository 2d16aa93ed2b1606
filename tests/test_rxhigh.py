# ==============================================================================
# test_rxhigh.py             Serpentine res_xhigh_po sizes, drawing and netlist
# ==============================================================================

import os
import re
from pathlib import Path

import pytest

from bluprim import spice, tech
from bluprim.devices.rxhigh import Size, resistor, size
from bluprim.geometry import SizeError

MODEL = "sky130_fd_pr__res_xhigh_po"


def instances(text):
    """Every instance line of a .subckt, split into words."""
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def boxes(cell, layer):
    return sorted((box.left, box.bottom, box.right, box.top) for box in (shape.bbox() for shape in cell.canvas.region(layer).each()))


# ------------------------------------------------------------------------------
# Accepted sizes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("width, suffix", [(0.35, "0p35"), (0.69, "0p69"), (1.41, "1p41"), (2.85, "2p85"), (5.73, "5p73")])
def test_every_kit_width_passes(width, suffix):
    found = size(width, 5, 2)
    assert found == Size(round(width * 1000), 5000, 2)
    assert found.model == f"{MODEL}_{suffix}"


def test_least_body_passes():
    assert size(0.35, 0.5, 1) == Size(350, 500, 1)


def test_reported_length_takes_in_both_heads():
    assert size(0.35, 5, 1).l == 5160


def test_kit_sets_no_longest_body():
    script = Path(os.environ.get("PDK_ROOT", "/absent"), "sky130A/libs.tech/magic/sky130A.tcl").read_text()
    for width, model in tech.RES_XHIGH_MODELS.items():
        defaults = re.search(rf"proc sky130::{model}_defaults \{{\}} \{{(.*?)\n\}}", script, re.S)[1]
        assert "lmax" not in defaults and f"wmax {width / 1000:.3f}" in defaults


# ------------------------------------------------------------------------------
# Refused sizes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("width", [0.5, 0.345, 0.355, 0.7, 6])
def test_width_not_in_the_kit_is_refused(width):
    with pytest.raises(SizeError) as caught:
        size(width, 5, 1)
    message = str(caught.value)
    assert "width =" in message
    assert "0.35, 0.69, 1.41, 2.85, 5.73" in message


@pytest.mark.parametrize("width, body, name", [(0.351, 5, "width"), (0.35, 5.001, "body"), (0.35, 5.0025, "body")])
def test_off_grid_is_refused(width, body, name):
    with pytest.raises(SizeError) as caught:
        size(width, body, 1)
    assert f"{name} =" in str(caught.value)
    assert "5 nm grid" in str(caught.value)


def test_body_below_minimum_is_refused():
    with pytest.raises(SizeError) as caught:
        size(0.35, 0.495, 1)
    assert "body =" in str(caught.value)
    assert "minimum of 0.5 um" in str(caught.value)


@pytest.mark.parametrize("segments", [0, -1, 1.5, True, "2"])
def test_bad_segment_count_is_refused(segments):
    with pytest.raises(SizeError) as caught:
        size(0.35, 5, segments)
    assert f"segments = {segments!r}" in str(caught.value)


@pytest.mark.parametrize("width, body", [("0.35", 5), (None, 5), (0.35, "5"), (0.35, float("nan"))])
def test_garbled_size_is_refused(width, body):
    with pytest.raises(SizeError, match="is not a number of microns"):
        size(width, body, 1)


def test_drawing_refuses_a_bad_size():
    with pytest.raises(SizeError, match="width ="):
        resistor("rx", 0.4, 5, 4)


# ------------------------------------------------------------------------------
# Subcircuit
# ------------------------------------------------------------------------------

def test_three_segments_in_series_from_a_to_b():
    text = resistor("rx3", 0.35, 5, 3).subckt()
    assert ".subckt rx3 A B VSS" in text.splitlines()
    lines = instances(text)
    assert len(lines) == 3
    assert [line[1:3] for line in lines] == [["A", "N1"], ["N1", "N2"], ["N2", "B"]]
    for line in lines:
        assert line[3] == "VSS"
        assert line[4:] == [f"{MODEL}_0p35", "l=5.16"]


def test_wide_strips_name_their_width_in_the_model():
    lines = instances(resistor("rx", 1.41, 2, 2).subckt())
    assert [line[4:] for line in lines] == [[f"{MODEL}_1p41", "l=2.16"]] * 2


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("segments", [1, 2, 3, 4])
def test_every_strip_carries_the_length_of_its_device(segments):
    cell = resistor("rx", 0.35, 5, segments)
    strips = boxes(cell, tech.POLYRES)
    assert len(strips) == len(cell.devices) == segments
    assert {top - bottom for _, bottom, _, top in strips} == {5160}
    assert {right - left for left, _, right, _ in strips} == {350}


def test_strips_share_one_implant_region():
    cell = resistor("rx", 0.35, 5, 4)
    for layer in (tech.URPM, tech.NPC):
        assert len(boxes(cell, layer)) == 1


def test_lone_strip_meets_the_least_urpm_width():
    (left, _, right, _), = boxes(resistor("rx", 0.35, 5, 1), tech.URPM)
    assert right - left >= tech.URPM_1A_WIDTH


@pytest.mark.parametrize("segments, b_at_top", [(1, True), (2, False), (3, True), (4, False)])
def test_ports_are_labelled_on_metal(segments, b_at_top):
    cell = resistor("rx", 0.35, 5, segments)
    assert list(cell.labels) == ["A", "B", "VSS"]
    assert {layer for layer, _, _ in cell.labels.values()} == {tech.MET1_LABEL}
    middle = (5000 + 2 * tech.LICON_1C_RES_HEAD) / 2
    assert cell.labels["A"][2] < middle
    assert (cell.labels["B"][2] > middle) == b_at_top


# ------------------------------------------------------------------------------
# Resistance of the schematic against the kit's model by hand
# ------------------------------------------------------------------------------

def by_hand(w, l, segments):
    """Ohms at tt from the kit model's equations: 2000 ohm/sq over the effective squares, and two heads a strip.

    The model narrows a strip by 0.056 um, and by 0.0672 um per um below 0.69 um for current crowding, and
    shortens it by 0.0592 um. Its heads are 188.2 ohm um over the width plus 1.41 um. Temperature is left
    out: the body's coefficient does not act in ngspice, and the heads' moves the sum by under 0.01 % at 27 C.
    """
    width = w - 0.056 - 0.0672 * max(0.69 - w, 0)
    body = 2000 * (l - 0.0592) / width
    head = 188.2 / (width + 1.41)
    return segments * (body + 2 * head)


BENCH = """
VA    a   0 0.1
VB    b   0 0
VS    vss 0 0
XDUT  a b vss {name}
.control
op
let r_ohm = 0.1 / i(vb)
print r_ohm
.endc
"""


@pytest.mark.parametrize("width, body, segments", [(0.35, 5, 4), (1.41, 2, 2)])
def test_schematic_resistance_matches_the_hand_calculation(tmp_path, width, body, segments):
    cell = resistor("rx", width, body, segments)
    found = spice.run(cell.subckt() + BENCH.format(name="rx"), tmp_path)
    assert found["r_ohm"] == pytest.approx(by_hand(width, body + 0.16, segments), rel=0.01)


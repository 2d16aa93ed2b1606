# ==============================================================================
# test_sizes.py              Unit transistor sizes checked against the kit
# ==============================================================================

import pytest

from bluprim.devices.mos import Size, size, transistor
from bluprim.geometry import SizeError
from bluprim.primitives.diffpair import diffpair
from bluprim.primitives.mirror import mirror

# ------------------------------------------------------------------------------
# Accepted sizes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["nfet_01v8", "pfet_01v8"])
def test_least_size_passes(kind):
    assert size(kind, 0.42, 0.15, 1) == Size(kind, 420, 150, 1)


def test_full_model_name_passes():
    found = size("sky130_fd_pr__nfet_01v8", 1, 0.15, 2)
    assert found == Size("nfet_01v8", 1000, 150, 2)
    assert found.model == "sky130_fd_pr__nfet_01v8"


def test_kit_named_sky130_passes():
    assert size("pfet_01v8", 0.5, 0.15, 1, kit="sky130") == Size("pfet_01v8", 500, 150, 1)


# ------------------------------------------------------------------------------
# Refused sizes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("w, l, name, limit", [
    (0.415, 0.15,  "W", "0.42 um"),
    (0.42,  0.145, "L", "0.15 um"),
])
def test_below_minimum_is_refused(w, l, name, limit):
    with pytest.raises(SizeError) as caught:
        size("nfet_01v8", w, l, 1)
    message = str(caught.value)
    assert f"{name} =" in message
    assert "minimum" in message and limit in message


@pytest.mark.parametrize("w, l, name", [
    (0.422, 0.15,  "W"),
    (0.42,  0.151, "L"),
])
def test_off_grid_is_refused(w, l, name):
    with pytest.raises(SizeError) as caught:
        size("nfet_01v8", w, l, 1)
    message = str(caught.value)
    assert f"{name} =" in message
    assert "5 nm grid" in message


@pytest.mark.parametrize("fingers", [0, -1, 1.5, True])
def test_bad_finger_count_is_refused(fingers):
    with pytest.raises(SizeError) as caught:
        size("nfet_01v8", 1, 0.15, fingers)
    assert f"fingers = {fingers!r}" in str(caught.value)


def test_unknown_device_type_is_refused():
    with pytest.raises(SizeError, match="device type 'widget'"):
        size("widget", 1, 0.15, 1)


def test_unknown_kit_is_refused():
    with pytest.raises(SizeError, match="kit 'nokit'"):
        size("nfet_01v8", 1, 0.15, 1, kit="nokit")


# ------------------------------------------------------------------------------
# Refusals passed through by primitives
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("build", [
    lambda: mirror("x", "nfet_01v8", 0.415, 1, 2, "dABBAd"),
    lambda: diffpair("x", "pfet_01v8", 0.415, 1, 2, "dABBAd"),
    lambda: transistor("x", "nfet_01v8", 0.415, 1, 2),
], ids=["mirror", "diffpair", "transistor"])
def test_primitive_passes_refusal_through(build):
    with pytest.raises(SizeError) as caught:
        build()
    assert "W =" in str(caught.value) and "0.42 um" in str(caught.value)

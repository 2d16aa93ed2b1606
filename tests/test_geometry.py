# ==============================================================================
# test_geometry.py           Grid snapping, cut offsets and canvas boxes
# ==============================================================================

import pytest

from bluprim import tech
from bluprim.geometry import Canvas, GridError, SizeError, centred, snap, spread, to_nm

# ------------------------------------------------------------------------------
# Snapping
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value, nearest, up, down", [
    (10,   10,  10,  10),
    (9,    10,  10,  5),
    (11,   10,  15,  10),
    (7,    5,   10,  5),
    (8,    10,  10,  5),
    (0,    0,   0,   0),
    (-9,   -10, -5,  -10),
    (-11,  -10, -10, -15),
])
def test_snap(value, nearest, up, down):
    assert snap(value) == nearest
    assert snap(value, "nearest") == nearest
    assert snap(value, "up") == up
    assert snap(value, "down") == down


def test_snap_of_float_on_grid():
    # A sum of floats lands a hair off the grid point: 300.00000000000006 and 299.99999999999994
    assert snap((0.1 + 0.2) * 1000, "up") == 300
    assert snap((0.7 - 0.4) * 1000, "down") == 300


# ------------------------------------------------------------------------------
# Microns to nanometres
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("microns, nm", [(0.42, 420), (0.415, 415), (1, 1000), (2.005, 2005)])
def test_to_nm(microns, nm):
    assert to_nm(microns, "W") == nm


def test_to_nm_refuses_off_grid():
    with pytest.raises(SizeError, match="W = 0.422 um is off the 5 nm grid"):
        to_nm(0.422, "W")


@pytest.mark.parametrize("microns", ["0.42", None, True, float("nan"), float("inf")])
def test_to_nm_refuses_non_number(microns):
    with pytest.raises(SizeError, match="not a number of microns"):
        to_nm(microns, "W")


def test_to_nm_refuses_below_least():
    with pytest.raises(SizeError, match="minimum of 0.42 um"):
        to_nm(0.415, "W", 420)


# ------------------------------------------------------------------------------
# Cut offsets
# ------------------------------------------------------------------------------

def check_cuts(offsets, length, size, space, margin):
    """Every cut inside the room, on the grid, and no closer than space to the next."""
    assert all(offset % tech.GRID == 0 for offset in offsets)
    assert all(margin <= offset and offset + size <= length - margin for offset in offsets)
    assert all(after - before >= size + space for before, after in zip(offsets, offsets[1:]))


@pytest.mark.parametrize("length, size, space, margin, expected", [
    (1000, 170, 170, 0,   [75, 415, 755]),
    (510,  170, 170, 0,   [0, 340]),
    (170,  170, 170, 0,   [0]),
    (500,  170, 170, 40,  [165]),
    (515,  170, 170, 40,  [170]),
    (100,  170, 170, 0,   []),
])
def test_centred(length, size, space, margin, expected):
    found = centred(length, size, space, margin)
    assert found == expected
    check_cuts(found, length, size, space, margin)


@pytest.mark.parametrize("length, size, pitch, space, margin, expected", [
    (2000, 170, 500, 170, 0,    [0, 455, 910, 1365, 1820]),
    (700,  170, 200, 170, 0,    [0, 530]),
    (1000, 170, 500, 170, 100,  [100, 730]),
    (300,  170, 500, 170, 0,    [65]),
    (100,  170, 500, 170, 0,    []),
])
def test_spread(length, size, pitch, space, margin, expected):
    found = spread(length, size, pitch, space, margin)
    assert found == expected
    check_cuts(found, length, size, space, margin)


def test_spread_keeps_pitch_where_room_allows():
    found = spread(2000, 170, 500, 170)
    assert all(after - before <= 500 for before, after in zip(found, found[1:]))


# ------------------------------------------------------------------------------
# Canvas boxes
# ------------------------------------------------------------------------------

def test_rect_on_grid_is_drawn():
    canvas = Canvas("box")
    box = canvas.rect(tech.MET1, 0, 0, 100, 200)
    assert (box.left, box.bottom, box.right, box.top) == (0, 0, 100, 200)
    assert canvas.region(tech.MET1).area() == 20000


@pytest.mark.parametrize("corners", [(2, 0, 100, 100), (0, 0, 102, 100), (0, -3, 100, 100), (0, 0, 100, 101)])
def test_rect_refuses_off_grid(corners):
    with pytest.raises(GridError, match="off the 5 nm grid"):
        Canvas("box").rect(tech.MET1, *corners)


@pytest.mark.parametrize("corners", [(0, 0, 0, 100), (0, 100, 100, 100), (100, 0, 0, 100), (0, 100, 100, 0)])
def test_rect_refuses_empty_box(corners):
    with pytest.raises(GridError, match="empty box"):
        Canvas("box").rect(tech.MET1, *corners)

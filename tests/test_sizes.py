# ==============================================================================
# test_sizes.py              Unit transistor sizes checked against the kit
# ==============================================================================

import os
import re
from pathlib import Path

import pytest

from bluprim import spice, tech
from bluprim.devices.mos import Size, size, transistor
from bluprim.geometry import SizeError
from bluprim.primitives.diffpair import diffpair
from bluprim.primitives.logic import inv, nand2
from bluprim.primitives.mirror import mirror
from bluprim.primitives.switch import switch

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
# Largest sizes: the kit's model bins
# ------------------------------------------------------------------------------

KINDS   = ["nfet_01v8", "pfet_01v8"]
LARGEST = {"W": (1009.995, 0.15), "L": (0.42, 20.195)}
PAST    = {"W": (1010, 0.15), "L": (0.42, 20.2)}
MODELS  = Path(os.environ.get("PDK_ROOT", "/absent"), "sky130A/libs.tech/combined/continuous/models_fet.spice")


def bins(kind):
    """(lmin, lmax, wmin, wmax) in nm of every bin in the kit's subcircuit of the device."""
    text = MODELS.read_text()
    start = text.index(f".subckt  sky130_fd_pr__{kind}  ")
    body = text[start:text.index(f".ends sky130_fd_pr__{kind}", start)]
    found = []
    for model in re.split(r"(?im)^\.model\s+", body)[1:]:
        values = {key: re.search(rf"(?i)\b{key}\s*=\s*([-+0-9.eE]+)", model) for key in ("lmin", "lmax", "wmin", "wmax")}
        found.append(tuple(round(float(values[key][1]) * 1e9) for key in ("lmin", "lmax", "wmin", "wmax")))
    return found


@pytest.mark.parametrize("kind", KINDS)
def test_kit_bins_tile_the_range_that_size_takes(kind):
    found = bins(kind)
    lengths = sorted({edge for bin in found for edge in bin[:2]})
    widths = sorted({edge for bin in found for edge in bin[2:]})
    assert (lengths[0], lengths[-1]) == (tech.DEVICE_L_MIN, tech.DEVICE_L_END)
    assert (widths[0], widths[-1]) == (tech.DEVICE_W_MIN, tech.DEVICE_W_END)
    for low, high in zip(lengths, lengths[1:]):
        for narrow, wide in zip(widths, widths[1:]):
            assert any(b[0] <= low and high <= b[1] and b[2] <= narrow and wide <= b[3] for b in found), \
                f"no bin holds L {low} to {high} nm, W {narrow} to {wide} nm"


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("name", ["W", "L"])
def test_largest_size_on_the_grid_is_drawn(kind, name):
    w, l = LARGEST[name]
    cell = transistor("x", kind, w, l, 1)
    assert {(device.w, device.l) for device in cell.devices} == {(round(w * 1000), round(l * 1000))}
    assert cell.canvas.extent().height() > (w * 1000 if name == "W" else 0)


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("name", ["W", "L"])
def test_five_nm_past_the_largest_is_refused(kind, name):
    with pytest.raises(SizeError) as caught:
        size(kind, *PAST[name], 1)
    message = str(caught.value)
    end = {"W": "0.42 um up to, but not including, 1010 um", "L": "0.15 um up to, but not including, 20.2 um"}[name]
    assert f"{name} = " in message and end in message


def test_largest_sizes_simulate(tmp_path):
    lines, probes = ["Vd D 0 0.9", "Vg G 0 0.9", "Vp VDD 0 1.8"], []
    for kind in KINDS:
        for name, (w, l) in LARGEST.items():
            cell = transistor(f"largest_{kind[0]}{name.lower()}", kind, w, l, 1)
            rail = "VDD" if kind.startswith("pfet") else "0"
            lines += [cell.subckt(), f"V{cell.name} D {cell.name}_d 0", f"X{cell.name} {cell.name}_d G {rail} {rail} {cell.name}"]
            probes.append(cell.name)
    lines += [".control", "op", *(f"let {name} = i(V{name})" for name in probes), f"print {' '.join(probes)}", ".endc"]
    found = spice.run("\n".join(lines), tmp_path / "largest")
    assert all(abs(found[name.lower()]) > 1e-9 for name in probes), found


@pytest.mark.parametrize("kind, w, l", [("nfet_01v8", 1010, 0.15), ("pfet_01v8", 0.42, 20.2)])
def test_the_models_end_does_not_simulate(kind, w, l, tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run(f"X1 D G 0 0 sky130_fd_pr__{kind} w={w} l={l}\nVd D 0 0.9\nVg G 0 0.9\n"
                  ".control\nop\nprint i(Vd)\n.endc", tmp_path / "end")
    assert "could not find a valid modelname" in (tmp_path / "end" / "run.log").read_text()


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


@pytest.mark.parametrize("build", [
    lambda: switch("x", 1010, 0.15),
    lambda: inv("x", 1, 20.2),
    lambda: nand2("x", 1010, 0.15),
    lambda: diffpair("x", "pfet_01v8", 1, 20.2, 2, "dABBAd"),
], ids=["switch", "inverter", "nand2", "diffpair"])
def test_primitive_passes_the_model_end_through(build):
    with pytest.raises(SizeError, match="up to, but not including"):
        build()

# ==============================================================================
# test_spice_library.py      Kit model section against ngspice's own .lib
# ==============================================================================

import os
from pathlib import Path

import pytest

from bluprim import spice

# Every kit device that the project draws, each read by one printed figure.
DECK = """
Vdd     vdd     0       1.8
Vn      dn      0       1.2
Vp      dp      0       0.6
Vr      ra      0       1
Vc      ca      0       dc 0 ac 1
Xn      dn vdd  0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xp      dp 0    vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xr      ra 0    0       sky130_fd_pr__res_xhigh_po_0p35 l=5
Xc      ca 0            sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.control
op
let nfet_a = i(vn)
let pfet_a = i(vp)
let res_a  = i(vr)
print nfet_a pfet_a res_a
ac lin 1 1meg 1meg
let cap_a = imag(i(vc))
print cap_a
.endc
"""


def kit_lib(corner):
    path = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    return f".lib {path} {corner}"


# ------------------------------------------------------------------------------
# Same models as the kit's .lib
# ------------------------------------------------------------------------------

# ngspice's .lib takes about 5 s a run here, so two corners stand for the rest,
# whose sections differ only in the names of their files.
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_section_loads_the_models_of_the_kit_lib(corner, tmp_path, monkeypatch):
    section = spice.run(DECK, tmp_path / "section", corner)
    monkeypatch.setattr(spice, "library", kit_lib)
    whole = spice.run(DECK, tmp_path / "lib", corner)
    assert set(section) == {"nfet_a", "pfet_a", "res_a", "cap_a"}
    assert section == whole
    assert all(value != 0 for value in section.values())


# Each section of the library, with the process of its transistors.
SECTIONS = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "sf", "fs": "fs", "ll": "tt", "hh": "tt", "hl": "tt", "lh": "tt"}


@pytest.mark.parametrize("corner, process", SECTIONS.items())
def test_section_names_the_corners_own_files(corner, process):
    text = spice.library(corner)
    assert f"parameters_fet_{process}.spice" in text and f"corners/{process}.spice" in text
    root = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined")
    for line in text.splitlines():
        if line.startswith(".include"):
            assert Path(line.split()[1]).is_file() and Path(line.split()[1]).is_relative_to(root)


# ------------------------------------------------------------------------------
# Refused
# ------------------------------------------------------------------------------

def test_unknown_section_is_refused():
    with pytest.raises(spice.SpiceError, match="no complete section xx"):
        spice.library("xx")


def test_missing_kit_is_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="is missing"):
        spice.library("tt")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(spice.SpiceError, match="PDK_ROOT is not set"):
        spice.library("tt")

# ==============================================================================
# test_ppaz_benches.py       Sampling path benches against known answers
# ==============================================================================

import re
from pathlib import Path

import pytest

from bluprim import spice

from standins import command, met, printed, specs, spliced

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "ppaz"
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
STANDIN = CASES / "azswitch_standin.spice"
SCHEMATIC = ROOT / "build" / "spice" / "ppaz_azswitch.spice"
COUPLING = BENCHES / "coupling.py"

# The nets of the azswitch_coupling bench, as its command in ppaz.toml gives them.
AZSWITCH_NETS = ("--from", "IN", "--to", "HOLD")

# The kit's nominal MiM, parameters_cap_nom.spice: 2 fF/um2 over each side
# grown by 0.15 um.
MIM_AREA_F_PER_UM2 = 2e-15
MIM_GROWTH_UM      = 0.15


def bench(name):
    """The bench deck without its title and .end, as signoff would splice it."""
    lines = (BENCHES / f"{name}.sp").read_text().splitlines()
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")


def judged(found, row):
    return met(found, row, "ppaz")


# ------------------------------------------------------------------------------
# Hold step
# ------------------------------------------------------------------------------

# Ccouple's charge is 0.5 V x its value; Ileak takes 0.0006 fC before the reading.
@pytest.mark.parametrize("node, farads, expected, holds", [
    ("KICK",  "0.31f", -0.1556, False),
    ("KICKB", "0.31f",  0.1544, False),
    ("KICK",  "0.29f", -0.1456, True),
    ("KICKB", "0.29f",  0.1444, True),
])
def test_hold_step_reads_a_known_step(tmp_path, node, farads, expected, holds):
    cell = spliced(STANDIN.read_text(), r"^Ccouple\s.*$", f"Ccouple {node} HOLD {farads}")
    found = spice.run(cell + bench("hold_step"), tmp_path)
    assert found["q_fc"] == pytest.approx(expected, rel=0.01)
    assert found["chold_pf"] == pytest.approx(8.0003, rel=0.01)
    assert judged(found, "hold_step") is holds


def test_hold_step_without_its_figure_fails(tmp_path):
    deck = spliced(bench("hold_step"), r"^\.meas tran q_fc\s.*$", "")
    found = spice.run(STANDIN.read_text() + deck, tmp_path)
    assert "q_fc" not in found
    assert not judged(found, "hold_step")


def test_hold_step_measures_the_schematic_mim(tmp_path):
    assert SCHEMATIC.is_file(), f"{SCHEMATIC} is missing: make {SCHEMATIC.relative_to(ROOT)}"
    text = SCHEMATIC.read_text()
    units = re.findall(r"^X\S+\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)", text, re.M)
    hold = sum(MIM_AREA_F_PER_UM2 * (float(w) + MIM_GROWTH_UM) * (float(l) + MIM_GROWTH_UM)
               for top, bottom, w, l in units if top != bottom)
    assert hold > 1e-12, "the schematic should hold a MiM array"
    found = spice.run(text + bench("hold_step"), tmp_path)
    assert found["chold_pf"] == pytest.approx(hold * 1e12, rel=0.002)


# ------------------------------------------------------------------------------
# Droop
# ------------------------------------------------------------------------------

# Ileak over 49 us on 8.0003 pF.
@pytest.mark.parametrize("amperes, expected, holds", [
    ("4p",    -24.499, True),
    ("-4p",    24.499, True),
    ("4.1p",  -25.111, False),
    ("-4.1p",  25.111, False),
])
def test_droop_reads_a_known_leak(tmp_path, amperes, expected, holds):
    cell = spliced(STANDIN.read_text(), r"^Ileak\s.*$", f"Ileak HOLD VSS {amperes}")
    found = spice.run(cell + bench("droop"), tmp_path)
    assert found["droop_uv"] == pytest.approx(expected, rel=0.01)
    assert judged(found, "droop") is holds


def test_droop_without_its_figure_fails(tmp_path):
    deck = spliced(bench("droop"), r"^\.meas tran droop_uv\s.*$", "")
    found = spice.run(STANDIN.read_text() + deck, tmp_path)
    assert "droop_uv" not in found
    assert not judged(found, "droop")


# ------------------------------------------------------------------------------
# Coupling
# ------------------------------------------------------------------------------

def coupling(tmp_path, text=None, path=None, vdd="1.8", nets=AZSWITCH_NETS):
    """The coupling bench's run on a netlist, given as text or as a path, with the nets as arguments."""
    if text is not None:
        path = tmp_path / "netlist.spice"
        path.write_text(text)
    return command(COUPLING, *nets, timeout=60, NETLIST=path, VDD=vdd)


def split():
    return (CASES / "azswitch_coupling.spice").read_text()


def test_coupling_sums_split_pieces_in_either_order(tmp_path):
    found = printed(coupling(tmp_path, path=CASES / "azswitch_coupling.spice"))
    assert found["cx_ff"] == pytest.approx(0.875, rel=1e-6)


def test_coupling_leaves_out_other_nets(tmp_path):
    text = spliced(split(), r"^\.ends.*$", "Cthird IN__2 PHI_E 100f\nCfourth VDD HOLD 100f\n.ends ppaz_azswitch")
    assert printed(coupling(tmp_path, text))["cx_ff"] == pytest.approx(0.875, rel=1e-6)


def test_coupling_sums_subcircuits_of_the_cell(tmp_path):
    found = printed(coupling(tmp_path, path=CASES / "azswitch_coupling_nested.spice"))
    assert found["cx_ff"] == pytest.approx(0.4, rel=1e-6)


@pytest.mark.parametrize("value", ["1.25e-16", "0.125f", "0.125fF", "125e-18", "0.000125p"])
def test_coupling_reads_each_way_of_writing_a_value(tmp_path, value):
    text = spliced(split(), r"^Cw2\s.*$", f"Cw2 IN HOLD {value}")
    assert printed(coupling(tmp_path, text))["cx_ff"] == pytest.approx(0.875, rel=1e-6)


@pytest.mark.parametrize("excess, holds", [(1.01, False), (0.99, True)])
def test_coupling_judged_at_its_limit(tmp_path, excess, holds):
    farads = (specs("ppaz")["azswitch_coupling"]["max"] * excess - 0.75) * 1e-15
    text = spliced(split(), r"^Cw2\s.*$", f"Cw2 IN HOLD {farads:.6e}")
    assert judged(printed(coupling(tmp_path, text)), "azswitch_coupling") is holds


def test_coupling_prints_the_supply_it_ran_at(tmp_path):
    assert printed(coupling(tmp_path, path=CASES / "azswitch_coupling.spice", vdd="1.62"))["vdd_v"] == 1.62


@pytest.mark.parametrize("net", ["IN", "HOLD"])
def test_coupling_fails_without_a_net(tmp_path, net):
    text = re.sub(rf"\b{net}(?=__|\s)", f"{net}X", split())
    done = coupling(tmp_path, text)
    assert done.returncode != 0
    assert f"net {net}" in done.stderr


@pytest.mark.parametrize("value", ["0.5q", "1.2.3f", "{cx}", "-0.5f", "f"])
def test_coupling_fails_on_a_garbled_value(tmp_path, value):
    done = coupling(tmp_path, spliced(split(), r"^Cw0\s.*$", f"Cw0 IN__1 HOLD__1 {value}"))
    assert done.returncode != 0
    assert "line" in done.stderr


@pytest.mark.parametrize("line", ["Q1 IN HOLD VSS npn", ".include other.spice", "Cw9 IN HOLD", "+ w=1"])
def test_coupling_fails_on_a_line_it_cannot_read(tmp_path, line):
    done = coupling(tmp_path, f"{line}\n{split()}" if line.startswith("+") else
                    spliced(split(), r"^\.ends.*$", f"{line}\n.ends ppaz_azswitch"))
    assert done.returncode != 0
    assert "line" in done.stderr


def test_coupling_refuses_a_kit_capacitor_between_the_nets(tmp_path):
    text = spliced(split(), r"^X4\s.*$", "X4 HOLD__2 IN__1 sky130_fd_pr__cap_mim_m3_1 w=16 l=16")
    done = coupling(tmp_path, text)
    assert done.returncode != 0
    assert "kit capacitor" in done.stderr


def test_coupling_fails_when_the_top_cell_is_unclear(tmp_path):
    done = coupling(tmp_path, split() + "\n.subckt spare A B\nC1 A B 1f\n.ends spare\n")
    assert done.returncode != 0
    assert "top cell" in done.stderr


def test_coupling_fails_without_its_netlist(tmp_path):
    missing = coupling(tmp_path, path=tmp_path / "absent.spice")
    unset = coupling(tmp_path)
    assert missing.returncode != 0 and "missing" in missing.stderr
    assert unset.returncode != 0 and "SIGNOFF_NETLIST" in unset.stderr


@pytest.mark.parametrize("vdd", [None, "fast", "nan", "-1.8"])
def test_coupling_fails_without_the_supply(tmp_path, vdd):
    done = coupling(tmp_path, path=CASES / "azswitch_coupling.spice", vdd=vdd)
    assert done.returncode != 0
    assert "SIGNOFF_VDD" in done.stderr


# Written by `signoff extract signoff/primitives.toml bp_switch` after
# `make gallery`, as build/extracted/bp_switch.spice. The third review read
# 1.08 fF from IN to HOLD in it.
def test_coupling_reads_the_extracted_bp_switch(tmp_path):
    found = printed(coupling(tmp_path, path=FIXTURES / "bp_switch_extracted.spice"))
    assert found["cx_ff"] == pytest.approx(1.08, rel=0.005)


def test_coupling_reads_the_schematic_as_no_wiring(tmp_path):
    assert SCHEMATIC.is_file(), f"{SCHEMATIC} is missing: make {SCHEMATIC.relative_to(ROOT)}"
    assert printed(coupling(tmp_path, path=SCHEMATIC))["cx_ff"] == 0

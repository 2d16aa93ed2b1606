# ==============================================================================
# test_coupling.py           Coupling bench on several nets, as hold_coupling
# ==============================================================================

import math
import re
import shlex
import tomllib
from pathlib import Path

import pytest

import test_ppaz_benches as benches
from standins import printed, refused, specs

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CASE = CASES / "half_coupling.spice"
SCHEMATIC = ROOT / "build" / "spice" / "ppaz_half.spice"
COUPLING = "benches/ppaz/coupling.py"

# The capacitors of the case that join a piece of HALF_OUT or OUT to a piece of
# HOLD, in fF, by hand from the case's lines.
HALF_OUT_TO_HOLD = 0.025 + 0.0125      # Ch0 HALF_OUT__1-HOLD__1, Ch1 HOLD__2-HALF_OUT
OUT_TO_HOLD      = 0.04 + 0.005        # Ch2 OUT__1-HOLD, Ch3 HOLD__1-OUT__2
EXPECTED_FF      = HALF_OUT_TO_HOLD + OUT_TO_HOLD


def configuration():
    text = (ROOT / "signoff" / "ppaz.toml").read_text()
    limits = (ROOT / "signoff" / "ppaz.limits.toml").read_text()
    return tomllib.loads(text), tomllib.loads(limits)


def configured(bench):
    """The arguments after the script in a command bench of ppaz.toml."""
    own, _ = configuration()
    command = shlex.split(next(entry["command"] for entry in own["bench"] if entry["name"] == bench))
    assert command[:2] == ["python3", COUPLING], f"bench {bench} runs {command[:2]}"
    return command[2:]


HALF_NETS = configured("half_coupling")


def coupling(tmp_path, text=None, path=CASE, nets=HALF_NETS, vdd="1.8"):
    """The coupling bench's run on a netlist, as the sampling path's tests start it, with the half's nets."""
    return benches.coupling(tmp_path, text, path, vdd, nets)


def swapped(text, pattern=r"C\w+"):
    """The text with the two nodes of every capacitor matching pattern swapped."""
    return re.sub(rf"(?m)^({pattern})(\s+)(\S+)(\s+)(\S+)", r"\1\2\5\4\3", text)


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def test_benches_name_their_nets():
    assert configured("half_coupling") == ["--from", "HALF_OUT", "--from", "OUT", "--to", "HOLD"]
    assert configured("azswitch_coupling") == ["--from", "IN", "--to", "HOLD"]


def test_hold_coupling_row():
    own, _ = configuration()
    names = [spec["name"] for spec in own["spec"]]
    assert names.index("hold_coupling") == names.index("azswitch_coupling") + 1
    spec = specs("ppaz")["hold_coupling"]
    assert spec["figure"] == "half_coupling.cx_ff"
    assert spec["cell"] == "ppaz_half" and spec["max"] == 0.10 and spec["unit"] == "fF"
    assert next(entry for entry in own["bench"] if entry["name"] == "half_coupling")["cell"] == "ppaz_half"


def test_hold_coupling_limit_from_the_gain_ceiling():
    """The row's 0.10 fF: 8.00 pF x 4.59 / 10^4.5 at ff_cold, less azswitch's 1.054 fF, rounded down."""
    room = {corner: hold * ratio / 10 ** 4.5 - 1.054e-15
            for corner, hold, ratio in (("tt", 9.08e-12, 4.33), ("ss_hot", 10.24e-12, 4.27),
                                        ("ff_cold", 8.00e-12, 4.59))}
    assert min(room, key=room.get) == "ff_cold"
    assert room["ff_cold"] == pytest.approx(0.107e-15, abs=0.001e-15)
    assert specs("ppaz")["hold_coupling"]["max"] == math.floor(room["ff_cold"] * 1e17) / 100


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_sums_half_out_and_out_to_hold(tmp_path):
    found = printed(coupling(tmp_path))
    assert found["cx_ff"] == pytest.approx(EXPECTED_FF, rel=1e-6)
    assert found["vdd_v"] == 1.8


@pytest.mark.parametrize("nets, expected", [
    (["--from", "HALF_OUT", "--to", "HOLD"], HALF_OUT_TO_HOLD),
    (["--from", "OUT", "--to", "HOLD"], OUT_TO_HOLD),
    (["--from", "OUT", "--from", "HALF_OUT", "--to", "HOLD"], EXPECTED_FF),
    (["--from", "half_out", "--from", "out", "--to", "hold"], EXPECTED_FF),
    # Cx0 and Cx1, between the two --from nets above, count only as a --to net.
    (["--from", "HALF_OUT", "--to", "OUT"], 3.0 + 1.5),
])
def test_each_net_adds_its_own(tmp_path, nets, expected):
    assert printed(coupling(tmp_path, nets=nets))["cx_ff"] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("pattern", [r"Ch0|Ch2", r"Ch\d", r"C\w+"])
def test_either_node_order_counts_the_same(tmp_path, pattern):
    text = swapped(CASE.read_text(), pattern)
    assert text != CASE.read_text()
    assert printed(coupling(tmp_path, text))["cx_ff"] == pytest.approx(EXPECTED_FF, rel=1e-6)


def test_coupling_between_from_nets_is_left_out(tmp_path):
    text = CASE.read_text().replace("3e-15", "3e-12")
    assert printed(coupling(tmp_path, text))["cx_ff"] == pytest.approx(EXPECTED_FF, rel=1e-6)


def test_reads_top_level_elements(tmp_path):
    text = "* a flat deck\nR1 OUT OUT__1 3\nC1 OUT__1 HOLD 0.01f\nC2 HOLD__4 HALF_OUT 2e-17\nC3 HALF_OUT OUT 1f\n"
    assert printed(coupling(tmp_path, text))["cx_ff"] == pytest.approx(0.03, rel=1e-6)


@pytest.mark.parametrize("excess, holds", [(1.01, False), (0.99, True)])
def test_judged_at_the_limit(tmp_path, excess, holds):
    farads = (specs("ppaz")["hold_coupling"]["max"] * excess - (EXPECTED_FF - 0.04)) * 1e-15
    text = re.sub(r"(?m)^Ch2 .*$", f"Ch2 OUT__1 HOLD {farads:.6e}", CASE.read_text())
    found = printed(coupling(tmp_path, text))
    assert (found["cx_ff"] <= specs("ppaz")["hold_coupling"]["max"]) is holds


def test_reads_the_schematic_as_no_wiring(tmp_path):
    assert SCHEMATIC.is_file(), f"{SCHEMATIC} is missing: make {SCHEMATIC.relative_to(ROOT)}"
    assert printed(coupling(tmp_path, path=SCHEMATIC))["cx_ff"] == 0


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("nets, missing", [
    (["--from", "HALF_OUT", "--from", "OUT", "--to", "HOLDX"], "net HOLDX"),
    (["--from", "HALF_OUTX", "--from", "OUT", "--to", "HOLD"], "net HALF_OUTX"),
    (["--from", "HALF_OUT", "--from", "OUT_A", "--to", "HOLD"], "net OUT_A"),
])
def test_fails_on_a_net_that_no_element_touches(tmp_path, nets, missing):
    refused(coupling(tmp_path, nets=nets), missing)


def test_fails_when_a_net_was_renamed_in_the_netlist(tmp_path):
    text = re.sub(r"\bOUT(?=__|\s)", "OUTX", CASE.read_text())
    refused(coupling(tmp_path, text), "net OUT")


@pytest.mark.parametrize("nets", [
    [],
    ["--from", "HALF_OUT"],
    ["--to", "HOLD"],
    ["--from", "HOLD", "--to", "HOLD"],
    ["--from", "OUT", "--from", "out", "--to", "HOLD"],
    ["--from", "OUT", "--to", "HOLD__1"],
    ["--from", "OUT", "--to", ""],
])
def test_fails_on_nets_it_cannot_sum(tmp_path, nets):
    assert coupling(tmp_path, nets=nets).returncode != 0


def test_fails_without_its_netlist(tmp_path):
    refused(coupling(tmp_path, path=tmp_path / "absent.spice"), "missing")
    refused(coupling(tmp_path, path=None), "SIGNOFF_NETLIST")


def test_fails_on_an_unreadable_netlist(tmp_path):
    refused(coupling(tmp_path, path=tmp_path), "missing")
    binary = tmp_path / "binary.spice"
    binary.write_bytes(b"\xff\xfe\x00garbled")
    refused(coupling(tmp_path, path=binary), "can't read")
    refused(coupling(tmp_path, CASE.read_text().replace(".ends ppaz_half", "")), "no .ends")


@pytest.mark.parametrize("vdd", [None, "", "fast", "0"])
def test_fails_without_the_supply(tmp_path, vdd):
    refused(coupling(tmp_path, vdd=vdd), "SIGNOFF_VDD")


@pytest.mark.parametrize("line, value", [("Ch1", "0.0125x"), ("Ch3", "5e-18.2"), ("Cx3", "{cx}"), ("Cx6", "")])
def test_fails_on_a_garbled_value(tmp_path, line, value):
    text, count = re.subn(rf"(?m)^({line}\s+\S+\s+\S+)\s+\S+$", rf"\1 {value}", CASE.read_text())
    assert count == 1
    refused(coupling(tmp_path, text), "line")


@pytest.mark.parametrize("nodes", ["HALF_OUT__2 HOLD", "HOLD__1 OUT__2", "OUT HOLD__2"])
def test_fails_on_a_kit_capacitor_between_the_nets(tmp_path, nodes):
    text = CASE.read_text().replace("X9 HALF_OUT__2 VSS", f"X9 {nodes}")
    refused(coupling(tmp_path, text), "kit capacitor")


def test_kit_capacitor_to_other_nets_is_left_alone(tmp_path):
    text = CASE.read_text().replace("X9 HALF_OUT__2 VSS", "X9 HALF_OUT__2 OUT__1")
    assert printed(coupling(tmp_path, text))["cx_ff"] == pytest.approx(EXPECTED_FF, rel=1e-6)

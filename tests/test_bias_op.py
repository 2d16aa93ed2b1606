# ==============================================================================
# test_bias_op.py            Operating-point bench of bias_ref, known answers
# ==============================================================================

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from bluprim import spice

from standins import command, header, judged, limit, printed, spliced

ROOT      = Path(__file__).resolve().parent.parent
BENCH     = ROOT / "benches" / "bias" / "bias_op.py"
STANDIN   = ROOT / "tests" / "cases" / "bias_op_standin.spice"
SCHEMATIC = ROOT / "build" / "spice" / "bias_ref.spice"

# Rows of the bench, each with its figure and the side of its bound.
ROWS = {
    "startup_branch": ("bias_op.startup_ua",  "max"),
    "vref_low":       ("bias_op.vref_v",      "min"),
    "vref_high":      ("bias_op.vref_v",      "max"),
    "pc_low":         ("bias_op.pc_offset_v", "min"),
    "pc_high":        ("bias_op.pc_offset_v", "max"),
    "nc_low":         ("bias_op.nc_offset_v", "min"),
    "nc_high":        ("bias_op.nc_offset_v", "max"),
}
ROW_NAMES = {"startup_branch": "startup_branch", "vref_low": "vref", "vref_high": "vref", "pc_low": "pc_offset",
             "pc_high": "pc_offset", "nc_low": "nc_offset", "nc_high": "nc_offset"}


def bound(key):
    """(figure, side, bound) of one side of a row, as the configuration holds it."""
    figure, side = ROWS[key]
    return limit("bias", {ROW_NAMES[key]: (figure, side)}, ROW_NAMES[key])


def variant(folder, *edits):
    """A copy of the stand-in with lines changed."""
    text = STANDIN.read_text()
    for pattern, replacement in edits:
        text = spliced(text, pattern, replacement)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / STANDIN.name
    path.write_text(text)
    return path


def run(folder, netlist, vdd="1.8", schematic=None, unset=()):
    """The bench's run on a netlist at tt, as signoff would start it."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run").mkdir(exist_ok=True)
    variables = {"VDD": vdd, "HEADER": header(folder), "NETLIST": netlist, "DIR": folder / "run"}
    for name in unset:
        variables[name.removeprefix("SIGNOFF_")] = None
    return command(BENCH, "--schematic", schematic or netlist, timeout=120, **variables)


# ------------------------------------------------------------------------------
# Stand-in runs
# ------------------------------------------------------------------------------

# Each case edits the start-up current, VREF and the two offsets of the
# stand-in. The cases at the limits sit 1 mV or 1 nA inside or past each
# bound, all at once, and each row is judged on its own figure.
CASES = {
    "known":        {"vdd": "1.62", "edits": []},
    "inside_low":   {"vdd": "1.8",  "edits": [("0.199u", "0.201", "0.201", "0.201")]},
    "outside_low":  {"vdd": "1.8",  "edits": [("0.201u", "0.199", "0.199", "0.199")]},
    "inside_high":  {"vdd": "1.8",  "edits": [("0.1u",   "0.299", "0.379", "0.379")]},
    "outside_high": {"vdd": "1.8",  "edits": [("0.1u",   "0.301", "0.381", "0.381")]},
}


def edits(istart, vref, pc, nc):
    return [(r"^Istart\s.*$", f"Istart   SL1      VSS       {istart}"),
            (r"^Vref\s.*$",   f"Vref     VREF     VSS       {vref}"),
            (r"^Vpc\s.*$",    f"Vpc      VPT      VPC       {pc}"),
            (r"^Vnc\s.*$",    f"Vnc      VNC      VNT       {nc}")]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """{case: completed run} of every stand-in case, two at a time."""
    folder = tmp_path_factory.mktemp("bias_op")

    def attempt(name):
        case = CASES[name]
        netlist = variant(folder / name, *[edit for values in case["edits"] for edit in edits(*values)])
        return run(folder / name, netlist, vdd=case["vdd"])

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(CASES, pool.map(attempt, CASES)))


def copies(vdd, vpt, vpc, vnc, vnt, folder):
    """{figure: uA} of the bench's copies at given gate voltages, read as each unit's own drain current."""
    deck = f"""
Vdd         vdd       0         {vdd}
Vhalf       half      0         {vdd / 2}
Vpt         vpt       0         {vpt}
Vpc         vpc       0         {vpc}
Vnc         vnc       0         {vnc}
Vnt         vnt       0         {vnt}
Xn_unit     n_stack   vnt       0         0     sky130_fd_pr__nfet_01v8 w=1 l=2
Xn_cascode  half      vnc       n_stack   0     sky130_fd_pr__nfet_01v8 w=1 l=2
Xp_unit     p_stack   vpt       vdd       vdd   sky130_fd_pr__pfet_01v8 w=2 l=1
Xp_cascode  half      vpc       p_stack   vdd   sky130_fd_pr__pfet_01v8 w=2 l=1
.control
op
let iref_n_ua = 1e6 * @m.xn_unit.msky130_fd_pr__nfet_01v8[id]
let iref_p_ua = 1e6 * @m.xp_unit.msky130_fd_pr__pfet_01v8[id]
print iref_n_ua iref_p_ua
.endc
"""
    return spice.run(deck, folder)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_bias_op_reads_known_levels(runs):
    found = printed(runs["known"])
    assert found["vdd"] == 1.62
    assert found["startup_ua"] == pytest.approx(0.1, rel=1e-3)
    assert found["vref_v"] == pytest.approx(0.25, abs=1e-5)
    assert found["pc_offset_v"] == pytest.approx(0.3, abs=1e-5)
    assert found["nc_offset_v"] == pytest.approx(0.25, abs=1e-5)


# The copies' currents rest on the kit's models and have no hand answer. Each
# ammeter is compared with its unit's drain current at the stand-in's gate
# voltages, which ngspice gives positive in the sense in which the unit
# conducts. That catches a swapped sense, swapped gates or a wrong drain
# level.
def test_bias_op_copies_agree_with_device_currents(runs, tmp_path):
    found = printed(runs["known"])
    direct = copies(1.62, 0.62, 0.32, 0.95, 0.7, tmp_path)
    assert found["iref_n_ua"] > 0.1 and found["iref_p_ua"] > 0.1
    assert found["iref_n_ua"] == pytest.approx(direct["iref_n_ua"], rel=1e-4)
    assert found["iref_p_ua"] == pytest.approx(direct["iref_p_ua"], rel=1e-4)


@pytest.mark.parametrize("case, key, holds", [
    ("inside_low",   "startup_branch", True),
    ("outside_low",  "startup_branch", False),
    ("inside_low",   "vref_low",       True),
    ("outside_low",  "vref_low",       False),
    ("inside_high",  "vref_high",      True),
    ("outside_high", "vref_high",      False),
    ("inside_low",   "pc_low",         True),
    ("outside_low",  "pc_low",         False),
    ("inside_high",  "pc_high",        True),
    ("outside_high", "pc_high",        False),
    ("inside_low",   "nc_low",         True),
    ("outside_low",  "nc_low",         False),
    ("inside_high",  "nc_high",        True),
    ("outside_high", "nc_high",        False),
])
def test_bias_op_judged_at_its_limits(runs, case, key, holds):
    found = printed(runs[case])
    figure, side, value = bound(key)
    assert found[figure] == pytest.approx(value, abs=1.5e-3)
    assert judged(found, (figure, side, value)) is holds


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

# The bench averages each reading over 10 us before 100 us and before 150 us,
# and takes a reference as settled where the two agree within 0.1 % or 0.1 mV.
# For VREF at 0.25 V the bound is 0.25 mV, which a ramp of 5 V/s crosses in
# 50 us: 4.8 V/s stays 10 uV inside and 5.2 V/s lands 10 uV past, either way.
@pytest.mark.parametrize("rate, holds", [(4.8, True), (5.2, False), (-4.8, True), (-5.2, False)])
def test_bias_op_takes_a_reference_as_settled_within_its_bound(tmp_path, rate, holds):
    netlist = variant(tmp_path, (r"^Vref\s.*$", f"Bref     VREF     VSS       V = 0.25 + {rate} * time"))
    done = run(tmp_path, netlist)
    if holds:
        assert printed(done)["vref_v"] == pytest.approx(0.25 + rate * 145e-6, abs=2e-6)
    else:
        assert done.returncode != 0
        assert "vref_v moved from" in done.stderr and "had not settled" in done.stderr
        assert "vref_v" not in done.stdout


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_bias_op_fails_a_start_up_device_of_the_wrong_width(tmp_path):
    assert SCHEMATIC.is_file(), f"{SCHEMATIC} is missing: make schematics"
    netlist = variant(tmp_path, (r"^XSTART\s.*$", "XSTART   SL1      VSS       VDD      VDD     "
                                                  "sky130_fd_pr__pfet_01v8 w=1 l=20"))
    done = run(tmp_path, netlist, schematic=SCHEMATIC)
    assert done.returncode != 0
    assert "adds up to 1 um" in done.stderr and "where 0.5 um were expected" in done.stderr
    assert "startup_ua" not in done.stdout


def test_bias_op_fails_without_a_start_up_device(tmp_path):
    assert SCHEMATIC.is_file(), f"{SCHEMATIC} is missing: make schematics"
    netlist = variant(tmp_path, (r"^XSTART\s.*$", "XSTART   SL1      VREF      VDD      VDD     "
                                                  "sky130_fd_pr__pfet_01v8 w=0.5 l=20"))
    done = run(tmp_path, netlist, schematic=SCHEMATIC)
    assert done.returncode != 0
    assert "no device of bias_ref is the start-up branch's top device" in done.stderr
    assert "startup_ua" not in done.stdout


@pytest.mark.parametrize("name", ["SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_bias_op_fails_without_its_variable(tmp_path, name):
    done = run(tmp_path, STANDIN, unset=(name,))
    assert done.returncode != 0
    assert name in done.stderr
    assert "vref_v" not in done.stdout


@pytest.mark.parametrize("edit", [
    (r"^XSTART\s.*$", "XSTART   SL1      VSS       VDD      sky130_fd_pr__pfet_01v8 w=0.5 l=20"),
    (r"^XSTART\s.*$", "XSTART   SL1      VSS       VDD      VDD     sky130_fd_pr__pfet_01v8 w=0.5x l=20"),
    (r"^\.ends\s.*$", ""),
], ids=["three nodes", "unread width", "unclosed subcircuit"])
def test_bias_op_fails_a_garbled_netlist(tmp_path, edit):
    done = run(tmp_path, variant(tmp_path, edit))
    assert done.returncode != 0
    assert "bias_op.py:" in done.stderr
    assert "vref_v" not in done.stdout


def test_bias_op_fails_a_failed_run(tmp_path):
    netlist = variant(tmp_path, (r"^Vref\s.*$", "Vref     VREF     VSS       0.25\nVloop    VREF     VSS       0.3"))
    done = run(tmp_path, netlist)
    assert done.returncode != 0
    assert "ngspice failed" in done.stderr
    assert "vref_v" not in done.stdout

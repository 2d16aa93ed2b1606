# ==============================================================================
# test_restore_tc.py         xhigh_po body lengths scaled for temperature
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from bluprim import spice

from standins import printed, refused

ROOT      = Path(__file__).resolve().parent.parent
CASE      = ROOT / "tests" / "cases" / "restore_tc.spice"
RESTORE   = ROOT / "benches" / "bias" / "restore_tc.py"
SCHEMATIC = ROOT / "build" / "spice" / "bias_ref.spice"

# Scales by hand from tc1 -2.47e-3 and tc2 2.7e-6 about 25 C.
SCALE_HOT  = 0.780        # 125 C, 1 - 0.247 + 0.027
SCALE_COLD = 1.1719575    # -40 C, 1 + 0.16055 + 0.0114075

# The case's lengths by hand, as drawn, at 125 C and at -40 C.
CASE_LENGTHS = {"XR1": (15.16, 11.8248, 17.7668757), "XR2": (6.16, 4.8048, 7.2192582)}
UNTOUCHED    = {"XM1": 4.0, "XR3": 9.66, "XM2": 2.0}

# The bias reference holds 22 bodies, 2 of 12.06 um, 8 of 13.54 um, 8 of 10.16 um and 4 of 8.41 um.
BIAS_BODIES = 22
BIAS_LENGTH = 2 * 12.06 + 8 * 13.54 + 8 * 10.16 + 4 * 8.41


def restore(tmp_path, text=None, path=CASE, temp="125"):
    """The script's run on a netlist, written to out.spice in tmp_path."""
    if text is not None:
        path = tmp_path / "case.spice"
        path.write_text(text)
    return subprocess.run([sys.executable, str(RESTORE), str(path), str(tmp_path / "out.spice"), "--temp", temp],
                          capture_output=True, text=True)


def failed(tmp_path, done, words):
    refused(done, words)
    assert not (tmp_path / "out.spice").exists()


def statements(text):
    """(name, model, l= value) of every instance with an l=, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = []
    for line in joined.splitlines():
        length = re.search(r"(?<!\S)l=(\S+)", line)
        if line[:1] in "Xx" and length:
            words = line.split()
            first = next(index for index, word in enumerate(words) if "=" in word)
            found.append((words[0], words[first - 1], float(length[1])))
    return found


def lengths(text):
    return {name: length for name, _, length in statements(text)}


def bodies(text):
    """The l= of every res_xhigh_po instance, in order."""
    return [length for _, model, length in statements(text) if model.startswith("sky130_fd_pr__res_xhigh_po")]


# ------------------------------------------------------------------------------
# Scale
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("temp, expected", [("125", SCALE_HOT), ("-40", SCALE_COLD)])
def test_scale_matches_the_hand_calculation(tmp_path, temp, expected):
    assert printed(restore(tmp_path, temp=temp))["scale"] == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("temp", ["-55", "150", "25"])
def test_limits_themselves_pass(tmp_path, temp):
    found = printed(restore(tmp_path, temp=temp))
    assert found["bodies"] == 2
    if temp == "25":
        assert found["scale"] == 1


# ------------------------------------------------------------------------------
# Lengths
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("temp, column", [("125", 1), ("-40", 2)])
def test_case_bodies_scaled_by_hand(tmp_path, temp, column):
    assert printed(restore(tmp_path, temp=temp))["bodies"] == 2
    found = lengths((tmp_path / "out.spice").read_text())
    for name, row in CASE_LENGTHS.items():
        assert found[name] == pytest.approx(row[column], rel=1e-7), name
    for name, drawn in UNTOUCHED.items():
        assert found[name] == drawn, name


def test_rest_of_the_case_unchanged(tmp_path):
    printed(restore(tmp_path))
    written = (tmp_path / "out.spice").read_text().splitlines()
    drawn = CASE.read_text().splitlines()
    assert len(written) == len(drawn)
    changed = [(old, new) for old, new in zip(drawn, written) if old != new]
    assert changed == [("XR1 A N1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=15.16",
                        "XR1 A N1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=11.8248"),
                       ("+ w=1.41 l=6.16", "+ w=1.41 l=4.8048")]


# The extracted netlist exists only after signoff's extraction, which CI runs
# after the tests, so the expanded schematic stands for the reference here.
def test_bias_reference_netlist(tmp_path):
    path = SCHEMATIC
    assert path.is_file(), f"{path} is missing: make build/spice/bias_ref.spice"
    assert printed(restore(tmp_path, path=path))["bodies"] == BIAS_BODIES
    drawn = bodies(path.read_text())
    written = bodies((tmp_path / "out.spice").read_text())
    assert len(drawn) == len(written) == BIAS_BODIES
    assert sum(drawn) == pytest.approx(BIAS_LENGTH, rel=1e-9)
    assert written == pytest.approx([length * SCALE_HOT for length in drawn], rel=1e-8)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("temp", ["-55.1", "150.1", "-273", "nan", "inf", "hot"])
def test_fails_outside_the_temperature_range(tmp_path, temp):
    done = restore(tmp_path, temp=temp)
    assert done.returncode != 0, done.stdout
    assert "-55 to 150 C" in done.stderr or "invalid float" in done.stderr, done.stderr
    assert not (tmp_path / "out.spice").exists()


def test_fails_without_its_netlist(tmp_path):
    failed(tmp_path, restore(tmp_path, path=tmp_path / "absent.spice"), "missing")


def test_fails_on_an_unreadable_netlist(tmp_path):
    failed(tmp_path, restore(tmp_path, path=tmp_path), "missing")
    binary = tmp_path / "binary.spice"
    binary.write_bytes(b"\xff\xfe\x00garbled")
    failed(tmp_path, restore(tmp_path, path=binary), "can't read")
    failed(tmp_path, restore(tmp_path, CASE.read_text().replace(".ends restore_case", "")), "no .ends")


@pytest.mark.parametrize("old, new, words", [
    ("l=15.16", "", "line 9: no l="),
    ("w=1.41 l=6.16", "w=1.41", "line 10: no l="),
    ("l=15.16", "l=15.16x", "line 9: can't read the length l=15.16x"),
    ("l=15.16", "l=15.16u", "line 9: can't read the length l=15.16u"),
    ("l=6.16", "l={len}", "line 11: can't read the length l={len}"),
    ("l=6.16", "l=", "line 11: can't read the length l="),
    ("l=15.16", "l=0", "line 9: the length l=0 is not positive"),
    ("l=15.16", "l=-15.16", "line 9: the length l=-15.16 is not positive"),
    ("l=15.16", "l=15.16 l=15.16", "line 9: l= given 2 times"),
])
def test_fails_on_a_garbled_length(tmp_path, old, new, words):
    text = CASE.read_text()
    assert text.count(old) == 1
    failed(tmp_path, restore(tmp_path, text.replace(old, new)), words)


def test_fails_without_an_xhigh_po_body(tmp_path):
    text = CASE.read_text().replace("res_xhigh_po", "res_high_po")
    failed(tmp_path, restore(tmp_path, text), "no sky130_fd_pr__res_xhigh_po instance")


# ------------------------------------------------------------------------------
# Resistance in ngspice
# ------------------------------------------------------------------------------

# The model lines of the sign-off header at tt. Its .include lines alone leave
# corner_factor and the Monte Carlo switches undefined, so its .param lines
# come too.
PARAMETERS = ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1"]
INCLUDES   = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
              "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
              "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
              "continuous/models_resistors.spice", "continuous/models_capacitors.spice", "corners/tt.spice",
              "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
              "rescap/res_typical__cap_typical__lin.spice"]

# 10 mV across the body keeps its voltage coefficient out of the reading.
BODY  = "XBODY a b 0 sky130_fd_pr__res_xhigh_po_0p35 l=5\n"
BENCH = """
.option seed=1 itl1=200
.temp {temp}
.include body.spice
VA    a   0 0.01
VB    b   0 0
.control
op
let r_ohm = 0.01 / i(vb)
print r_ohm
.endc
.end
"""


def header():
    root = Path(os.environ.get("PDK_ROOT", "/absent"), "sky130A/libs.tech/combined")
    for name in INCLUDES:
        assert (root / name).is_file(), f"the kit's model file {root / name} is missing"
    return "".join([*(f".param {line}\n" for line in PARAMETERS), *(f".include {root / name}\n" for name in INCLUDES)])


def resistance(folder, netlist, temp):
    """Ohms of the body in netlist at temp in C, in a run folder of its own."""
    folder.mkdir()
    (folder / ".spiceinit").write_text("\n".join(spice.INIT) + "\n")
    (folder / "body.spice").write_text(netlist)
    (folder / "run.sp").write_text(f"* xhigh_po body at {temp} C\n{header()}{BENCH.format(temp=temp)}")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not spice.FAULT.search(log), log
    return spice.values(log)["r_ohm"]


def test_scaled_body_reads_the_kit_coefficient(tmp_path):
    (tmp_path / "drawn.spice").write_text(BODY)
    assert printed(restore(tmp_path, path=tmp_path / "drawn.spice"))["bodies"] == 1
    assert lengths((tmp_path / "out.spice").read_text())["XBODY"] == pytest.approx(3.9, rel=1e-9)
    warm = resistance(tmp_path / "warm", BODY, 27)
    hot = resistance(tmp_path / "hot", (tmp_path / "out.spice").read_text(), 125)
    assert hot == pytest.approx(warm * SCALE_HOT, rel=0.02)


def test_kit_drops_the_body_coefficient(tmp_path):
    """The drawn body reads the same at 125 C as at 27 C, but for its heads.

    Were the body's coefficient to act in ngspice, the scaled netlist would count it twice.
    """
    warm = resistance(tmp_path / "warm", BODY, 27)
    hot = resistance(tmp_path / "hot", BODY, 125)
    assert hot == pytest.approx(warm, rel=0.005)

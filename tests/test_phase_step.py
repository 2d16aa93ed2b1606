# ==============================================================================
# test_phase_step.py         Phase-change step study against known steps
# ==============================================================================

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "ppaz"))

import phase_step  # noqa: E402
from standins import spliced  # noqa: E402

CASES     = ROOT / "tests" / "cases"
HALF      = CASES / "phase_step_half.spice"
AZSWITCH  = CASES / "phase_step_azswitch.spice"
MIM       = CASES / "phase_step_mim.spice"
SCHEMATIC = ROOT / "build" / "spice" / "ppaz_half.spice"

# The stand-in's parts, and the load of the tt corner.
CLOAD   = 10e-12
CC      = 7e-12
CC_NULL = 1.5e-12
CHALF   = 1e-12
RBACK   = 500e3
TARGET  = -100                   # mV

# Capacitance at HALF_OUT and at OUT as they join, by arrangement.
SIDES = {"a": (CHALF, CLOAD + CC), "b": (CHALF + CC_NULL, CLOAD + CC), "c": (CHALF + CC, CLOAD)}

# A settled run at vcm with its nulling level 100 mV below, in volts.
SETTLED = {"out_before": 0.3, "half_before": 0.2, "half_settling": 0.2, "out_high": 0.3, "out_low": 0.29,
           "out_after": 0.2999}


def hand(arrangement):
    """(step, OUT after) in mV of the stand-in, by charge sharing and the decay through Rback."""
    half, out = SIDES[arrangement]
    step = TARGET * half / (half + out)

    # The switches close at the middle of PHI_AMP's edge.
    elapsed = phase_step.WINDOW_S + phase_step.EDGE_S / 2
    return step, step * math.exp(-elapsed / (RBACK * (half + out)))


@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    """{arrangement: figures} of the stand-in at tt, 100 mV below OUT."""
    tt = phase_step.corners(names=("tt",))[0]
    assert (tt.cload, tt.vcm) == (CLOAD, 0.3), "the hand values take cload 10 pF and vcm 0.3 V"
    results = phase_step.study(tmp_path_factory.mktemp("phase_step"), HALF, AZSWITCH, corner_names=("tt",),
                               differences=(TARGET,))
    return {result.arrangement: result.figures for result in results}


# ------------------------------------------------------------------------------
# Steps of the stand-in
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("arrangement", ["a", "b", "c"])
def test_standin_step_is_the_charge_shared(standin, arrangement):
    step, after = hand(arrangement)
    found = standin[arrangement]
    assert found["step_mv"] == pytest.approx(step, rel=0.01)
    assert found["after_mv"] == pytest.approx(after, rel=0.01)
    assert found["difference_mv"] == pytest.approx(TARGET, abs=0.01)
    assert found["drift_mv"] == pytest.approx(0, abs=1e-3)


def test_nulling_level_just_past_its_tolerance_fails(tmp_path):
    # The nulling level sits 5.1 mV above VREF, so 94.9 mV below OUT.
    text = spliced(HALF.read_text(), r"^xnull\s+HALF_OUT\s+VREF\s", "Voffset   NULL_LEVEL VREF       5.1m\n"
                   "xnull     HALF_OUT   NULL_LEVEL ")
    half = tmp_path / "half.spice"
    half.write_text(text)
    with pytest.raises(phase_step.StudyError, match=r"lies -94\.9 mV from OUT"):
        phase_step.study(tmp_path / "runs", half, AZSWITCH, corner_names=("tt",), differences=(TARGET,),
                         arrangements=("a",))


def test_main_writes_the_report(tmp_path):
    report = tmp_path / "phase_step.txt"
    status = phase_step.main(["--folder", str(tmp_path / "runs"), "--report", str(report), "--half", str(HALF),
                              "--azswitch", str(AZSWITCH), "--corner", "tt", "--arrangement", "c",
                              "--difference-mv", str(TARGET)])
    assert status == 0
    step, after = hand("c")
    row = [line.split() for line in report.read_text().splitlines() if line.startswith("tt ")]
    assert len(row) == 2, "the report should hold one row of steps and one of estimates"
    assert row[0][:3] == ["tt", "c", str(TARGET)]
    assert float(row[0][4]) == pytest.approx(step, rel=0.01)
    assert float(row[0][5]) == pytest.approx(after * 1e3, rel=0.01)


# ------------------------------------------------------------------------------
# Failing runs and inputs
# ------------------------------------------------------------------------------

def test_failed_run_fails(tmp_path):
    text = spliced(HALF.read_text(), r"^(xs_out\s.*)phase_step_switch$", r"\1phase_step_nowhere")
    half = tmp_path / "half.spice"
    half.write_text(text)
    with pytest.raises(phase_step.StudyError, match="1 of 1 runs failed"):
        phase_step.study(tmp_path / "runs", half, AZSWITCH, corner_names=("tt",), differences=(TARGET,),
                         arrangements=("a",))


def test_failed_run_writes_no_report(tmp_path):
    text = spliced(HALF.read_text(), r"^(xs_out\s.*)phase_step_switch$", r"\1phase_step_nowhere")
    half = tmp_path / "half.spice"
    half.write_text(text)
    report = tmp_path / "phase_step.txt"
    status = phase_step.main(["--folder", str(tmp_path / "runs"), "--report", str(report), "--half", str(half),
                              "--azswitch", str(AZSWITCH), "--corner", "tt", "--arrangement", "a",
                              "--difference-mv", str(TARGET)])
    assert status == 1
    assert not report.exists()


def test_missing_netlist_fails(tmp_path):
    report = tmp_path / "phase_step.txt"
    status = phase_step.main(["--folder", str(tmp_path / "runs"), "--report", str(report), "--half",
                              str(tmp_path / "missing.spice"), "--azswitch", str(AZSWITCH)])
    assert status == 1
    assert not report.exists()


def test_limits_without_a_corner_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n'
                      'params = {vcm = 0.3, cload = 10e-12}\n')
    assert phase_step.corners(limits, ("tt",))[0].cload == CLOAD
    with pytest.raises(phase_step.StudyError, match="no corner ff_cold"):
        phase_step.corners(limits, ("tt", "ff_cold"))


def test_corner_without_its_load_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n'
                      'params = {vcm = 0.3, cload = "10p"}\n')
    with pytest.raises(phase_step.StudyError, match="has no cload as a number"):
        phase_step.corners(limits, ("tt",))


def test_deck_without_bias_standin_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* a deck\nVdd vdd 0 1.8\n.end\n")
    with pytest.raises(phase_step.StudyError, match="holds 0 .subckt bias_standin"):
        phase_step.bias(deck)


def test_bias_standin_is_read_from_the_loop_deck():
    text = phase_step.bias()
    assert text.splitlines()[0].split()[:2] == [".subckt", "bias_standin"]
    assert phase_step.ports(text, "bias_standin", "the loop deck") == ["VDD", "VSS", "VPT", "VPC", "VNC", "VNT",
                                                                        "VREF"]


# ------------------------------------------------------------------------------
# Figures of one run
# ------------------------------------------------------------------------------

def test_settled_run_reads_its_figures():
    found = phase_step.figures(SETTLED, TARGET)
    assert found["step_mv"] == pytest.approx(-10)
    assert found["after_mv"] == pytest.approx(-0.1)
    assert found["difference_mv"] == pytest.approx(-100)


@pytest.mark.parametrize("high, low, expected", [
    (0.305, 0.293, -7),
    (0.307, 0.295, 7),
])
def test_step_is_the_larger_deviation_with_its_sign(high, low, expected):
    found = phase_step.figures(dict(SETTLED, out_high=high, out_low=low), TARGET)
    assert found["step_mv"] == pytest.approx(expected)


def test_step_of_equal_deviations_is_the_rise():
    # Levels exact in binary, so that the two deviations are equal.
    found = {"out_before": 0.5, "half_before": 0.4, "half_settling": 0.4, "out_high": 0.625, "out_low": 0.375,
             "out_after": 0.5}
    assert phase_step.figures(found, TARGET)["step_mv"] == 125


@pytest.mark.parametrize("moved, holds", [
    (0.099e-3, True),
    (-0.099e-3, True),
    (0.101e-3, False),
    (-0.101e-3, False),
])
def test_nulling_level_that_still_moves_fails(moved, holds):
    found = dict(SETTLED, half_settling=SETTLED["half_before"] - moved)
    if holds:
        assert phase_step.figures(found, TARGET)["drift_mv"] == pytest.approx(moved * 1e3)
    else:
        with pytest.raises(phase_step.StudyError, match="HALF_OUT moved"):
            phase_step.figures(found, TARGET)


@pytest.mark.parametrize("level, holds", [
    (0.19501, True),
    (0.20499, True),
    (0.19499, False),
    (0.20501, False),
])
def test_nulling_level_away_from_its_target_fails(level, holds):
    found = dict(SETTLED, half_before=level, half_settling=level)
    if holds:
        assert phase_step.figures(found, TARGET)["difference_mv"] == pytest.approx((level - 0.3) * 1e3)
    else:
        with pytest.raises(phase_step.StudyError, match="nulling level lies"):
            phase_step.figures(found, TARGET)


@pytest.mark.parametrize("name", phase_step.FIGURES)
def test_missing_figure_fails(name):
    found = {key: value for key, value in SETTLED.items() if key != name}
    with pytest.raises(phase_step.StudyError, match=f"printed no {name}"):
        phase_step.figures(found, TARGET)


# ------------------------------------------------------------------------------
# Arrangements and capacitors
# ------------------------------------------------------------------------------

def test_arrangements_edit_the_schematic():
    assert SCHEMATIC.is_file(), f"{SCHEMATIC} is missing: make {SCHEMATIC.relative_to(ROOT)}"
    text = SCHEMATIC.read_text()

    def nets(edited):
        first, last, lines = phase_step.block(edited, "ppaz_half", "the edit")
        body = phase_step.statements(lines[first + 1:last])
        return {words[0].lower(): tuple(words[1:3]) for words in map(str.split, body)}

    built, shorted, single = (nets(phase_step.arranged(text, name)) for name in "abc")
    assert built["xcc"] == ("CC_PLATE", "OUT") and built["xcc_null"] == ("GATE_N", "CCN_PLATE")
    assert "xs_ccn" not in shorted and shorted["xcc_null"] == ("GATE_N", "HALF_OUT")
    assert shorted["xs_cc"] == ("CC_PLATE", "GATE_N") and shorted["xcc"] == ("CC_PLATE", "OUT")
    assert not {"xs_cc", "xs_ccn", "xcc_null"} & set(single) and single["xcc"] == ("GATE_N", "HALF_OUT")
    assert set(built) - set(single) == {"xs_cc", "xs_ccn", "xcc_null"}


def test_half_without_its_cc_null_switch_fails():
    text = spliced(HALF.read_text(), r"^xs_ccn\s.*$", "")
    with pytest.raises(phase_step.StudyError, match="0 instances xs_ccn"):
        phase_step.arranged(text, "b")


def test_cc_null_switch_on_other_nets_fails():
    text = spliced(HALF.read_text(), r"^xs_ccn\s+CCN_PLATE\s+HALF_OUT", "xs_ccn    CCN_PLATE  OUT")
    with pytest.raises(phase_step.StudyError, match="xs_ccn joins CCN_PLATE and OUT"):
        phase_step.arranged(text, "a")


@pytest.mark.parametrize("path, instance, farads", [
    (HALF, "xcc", 7e-12),
    (HALF, "xcc_null", 1.5e-12),
    (MIM, "xcc", 412.09e-15),
    (MIM, "xcc_null", 42.745e-15),
])
def test_capacitance_of_the_compensation_capacitors(path, instance, farads):
    assert phase_step.capacitance(path.read_text(), instance) == pytest.approx(farads, rel=1e-6)


def test_mim_side_with_a_unit_fails():
    text = spliced(MIM.read_text(), r"^XA_1\s+A\s+BOT\s.*w=10 l=10$",
                   "XA_1 A BOT sky130_fd_pr__cap_mim_m3_1 w=10u l=10")
    with pytest.raises(phase_step.StudyError, match="can't read the side '10u'"):
        phase_step.capacitance(text, "xcc")


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def test_report_compares_with_the_reviews_estimates():
    tt = phase_step.Corner("tt", "tt", 1.8, 27, 0.3, CLOAD)
    steps = {"a": -10.0, "b": -30.0, "c": -50.0}
    results = [phase_step.Result(tt, name, TARGET, {"difference_mv": -100.0, "drift_mv": 0.0, "step_mv": step,
                                                    "after_mv": 0.0}, 1.0) for name, step in steps.items()]
    text = phase_step.report(results, CC, CC_NULL, "runs", [HALF, AZSWITCH])
    row = [line.split() for line in text.splitlines() if line.startswith("tt ") and len(line.split()) == 8]
    assert len(row) == 1, "the report should hold one row of estimates"

    # T4: 1.5 / 8.5 of -100 mV against b less a. S2: 7 / 17 of -100 mV against c.
    added, t4, t4_ratio, c, s2, s2_ratio = map(float, row[0][2:])
    assert (added, t4, t4_ratio) == pytest.approx((-20.0, -17.65, 1.13), abs=0.006)
    assert (c, s2, s2_ratio) == pytest.approx((-50.0, -41.18, 1.21), abs=0.006)

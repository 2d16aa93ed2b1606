# ==============================================================================
# test_reference_benches.py  Supply and temperature benches of bias_ref
# ==============================================================================

from pathlib import Path

import pytest

from bluprim import spice

import standins
from standins import parameters, run_ideal, with_parameters
from test_half_benches import spliced

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "bias"
CASES   = ROOT / "tests" / "cases"
STANDIN = (CASES / "iref_standin.spice").read_text()
DEVICES = (CASES / "startup_devices.spice").read_text()

# Rows of the two benches, each with its figure and the side of its bound.
ROWS = {"iref_line": ("iref.line_pct_per_v", "max")}


def run(deck, standin, folder, after=""):
    """A bench deck on a stand-in with ideal devices, then the lines after; its figures, or {} where the run fails."""
    lines = (BENCHES / deck).read_text().splitlines()
    text = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    try:
        return run_ideal(standin + DEVICES + text + after, folder)
    except spice.SpiceError:
        return {}


def by_hand(standin):
    """Line in %/V from 1.6 to 2.0 V, and span in % from -40 to 125 C, against 1.8 V and 27 C."""
    values = parameters(standin)
    return {"line_pct_per_v": 100 * values["line"] * (2.0 - 1.6) / (2.0 - 1.6),
            "span_pct": 100 * abs(values["drift"]) * (125 - -40)}


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_line_by_hand(tmp_path):
    found = run("iref.sp", STANDIN, tmp_path)
    assert found["line_pct_per_v"] == pytest.approx(by_hand(STANDIN)["line_pct_per_v"], rel=1e-4)
    assert by_hand(STANDIN)["line_pct_per_v"] == pytest.approx(1.0)


def test_span_by_hand(tmp_path):
    found = run("itemp.sp", STANDIN, tmp_path)
    assert found["span_pct"] == pytest.approx(by_hand(STANDIN)["span_pct"], rel=1e-4)
    assert by_hand(STANDIN)["span_pct"] == pytest.approx(33.0)


# The reference comes up at the corner's supply, but the line is read at 1.6,
# 1.8 and 2.0 V whatever that supply, so a corner of 1.62 or 1.98 V reads the
# same 1 %/V. signoff writes the corner's vdd after the deck as well.
@pytest.mark.parametrize("vdd", ["1.62", "1.98"])
def test_line_holds_its_levels_at_any_corner(tmp_path, vdd):
    found = run("iref.sp", STANDIN, tmp_path, after=f"\n.param vdd={vdd}\n")
    assert found["line_pct_per_v"] == pytest.approx(1.0, rel=1e-4)


# A falling current reads as a negative line and the same span.
def test_falling_slopes(tmp_path):
    standin = with_parameters(STANDIN, {"line": -0.01, "drift": -0.002})
    assert run("iref.sp", standin, tmp_path / "line")["line_pct_per_v"] == pytest.approx(-1.0, rel=1e-4)
    assert run("itemp.sp", standin, tmp_path / "span")["span_pct"] == pytest.approx(33.0, rel=1e-4)


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("line, met", [(0.019, True), (0.021, False), (-0.019, True), (-0.021, False)])
def test_line_either_side_of_its_limit(tmp_path, line, met):
    found = run("iref.sp", with_parameters(STANDIN, {"line": line}), tmp_path)
    name, _, bound = standins.limit("bias", ROWS, "iref_line")
    assert bound == 2
    assert (abs(found[name]) <= bound) is met


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("deck, figure", [("iref.sp", "line_pct_per_v"), ("itemp.sp", "span_pct")])
def test_reference_that_never_starts_prints_nothing(tmp_path, deck, figure):
    found = run(deck, with_parameters(STANDIN, {"level": 1e-9}), tmp_path)
    assert figure not in found


@pytest.mark.parametrize("deck", ["iref.sp", "itemp.sp"])
def test_reference_short_of_a_port_fails(tmp_path, deck):
    standin = spliced(STANDIN, r"^(\.subckt bias_ref\s.*)\s+VREF$", r"\1")
    assert run(deck, standin, tmp_path) == {}

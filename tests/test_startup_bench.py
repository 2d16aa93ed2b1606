# ==============================================================================
# test_startup_bench.py      Start-up bench against ideal stand-ins
# ==============================================================================

import math
from pathlib import Path

import pytest

import standins
from standins import figures, parameters, spliced, with_parameters

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "bias" / "startup.sp"
CASES = ROOT / "tests" / "cases"
STANDIN = CASES / "startup_standin.spice"
DEVICES = CASES / "startup_devices.spice"

# The deck's default, which a corner replaces.
VDD = 1.8

# The deck's ramps, each under its figure, with its run's length and the
# time from which the figure counts.
RAMPS = {
    "settle_us":      (10e-6, 410e-6, 0.0),
    "settle_fast_us": (1e-6,  401e-6, 0.0),
    "settle_slow_us": (1e-3,  1.4e-3, 1e-3),
}
SETTLE = set(RAMPS)

# Rows of the start-up bench, each with its figure and the side of its bound.
ROWS = {
    "startup":      ("startup.settle_us",      "max"),
    "startup_fast": ("startup.settle_fast_us", "max"),
    "startup_slow": ("startup.settle_slow_us", "max"),
}

# A copy's final current under this marks a reference that never started.
LEAST_CURRENT = 0.1e-6

# Settle times hold to 0.02 us. The stand-in's count of time from its
# threshold is good to 0.008 us at the deck's time steps.
US = 0.02


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def limit(row):
    return standins.limit("bias", ROWS, row)


def judged(found, row):
    return standins.judged(found, limit(row))


# ------------------------------------------------------------------------------
# Stand-ins
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Figures by hand
# ------------------------------------------------------------------------------

def rise(values, side, figure, vdd):
    """When one side's current starts to rise, from the start of the ramp, its tau and its level at the run's end.

    The supply passes threshold at threshold / vdd of the ramp. The current
    then rises from the side's delay, or from its restart where it collapses,
    as level x (1 - exp(-age / tau)). The stand-in's count of age holds from
    0.15 V past threshold, before any current here starts to rise.
    """
    ramp, length, _ = RAMPS[figure]
    collapses = values[f"{side}_collapse"] < values[f"{side}_restart"]
    start = values["threshold"] / vdd * ramp + values[f"{side}_restart" if collapses else f"{side}_delay"]
    tau = values[f"{side}_tau"]
    final = values[f"{side}_level"] * (1 - math.exp(-(length - start) / tau)) if length > start else 0.0
    return start, tau, final


def settled(values, side, figure, vdd):
    """When one side's current last lies outside 5 % of its final value, from the start of the ramp."""
    start, tau, final = rise(values, side, figure, vdd)
    return start - tau * math.log(1 - 0.95 * final / values[f"{side}_level"])


def by_hand(standin, vdd=VDD):
    """The figures of the start-up bench on a stand-in, by hand.

    A run in which either side ends under the least current prints no
    settle figure.
    """
    values = parameters(standin)
    found = {}
    for figure, (_, _, counted_from) in RAMPS.items():
        if all(rise(values, side, figure, vdd)[2] >= LEAST_CURRENT for side in "np"):
            later = max(settled(values, side, figure, vdd) for side in "np")
            found[figure] = max(later - counted_from, 0) * 1e6
    found["iref_ua"] = rise(values, "n", "settle_us", vdd)[2] * 1e6
    return found


def assert_by_hand(found, expected):
    assert SETTLE & set(found) == SETTLE & set(expected)
    for name in SETTLE & set(expected):
        assert found[name] == pytest.approx(expected[name], abs=US), name
    assert found["iref_ua"] == pytest.approx(expected["iref_ua"], rel=1e-4)


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

DEFAULT = STANDIN.read_text()


def settling_at(figure, target):
    """A stand-in whose figure reads target us, set by the nfet side, with the pfet side 5 us earlier.

    Each side rises with tau of 5 us from a delay that puts its settling
    where it is wanted. The other ramps' figures fall where they may.
    """
    ramp, _, counted_from = RAMPS[figure]
    values = parameters(DEFAULT)
    start = values["threshold"] / VDD * ramp
    changed = {}
    for side, when in (("n", target), ("p", target - 5)):
        changed[f"{side}_tau"] = 5e-6
        changed[f"{side}_delay"] = counted_from + when * 1e-6 - start - 5e-6 * math.log(20)
    return with_parameters(DEFAULT, changed)


def ordered(later):
    """A stand-in whose later side settles 7 us after the other in each run.

    Delays of 330 us put the settling past the 1 ms ramp's end, so that its
    figure too is read from the copies rather than set to 0.
    """
    earlier = "p" if later == "n" else "n"
    return with_parameters(DEFAULT, {f"{later}_delay": 330e-6, f"{later}_tau": 10e-6,
                                     f"{earlier}_delay": 335e-6, f"{earlier}_tau": 6e-6})


def collapsing(side):
    """A stand-in whose side settles, collapses at 55 us of age and starts again at 60 us."""
    return with_parameters(DEFAULT, {f"{side}_collapse": 55e-6, f"{side}_restart": 60e-6})


# Every case's stand-in is built here, and the runs go two at a time. Only the
# known answer on kit devices reads the kit's models. Every other run takes
# the ideal devices in the place of the kit's.
KIT = {"kit"}
LIMITS = {(row, side): (limit(row)[0], limit(row)[2] + step) for row in ROWS for side, step in (("inside", -1), ("past", 1))}
RUNS = {
    "standin":    (DEFAULT, ""),
    "kit":        (DEFAULT, ""),
    "corner":     (DEFAULT, "\n.param vdd=1.62"),
    "n_later":    (ordered("n"), ""),
    "p_later":    (ordered("p"), ""),
    "n_collapse": (collapsing("n"), ""),
    "p_collapse": (collapsing("p"), ""),
    **{f"{row}-{side}": (settling_at(figure, target), "") for (row, side), (figure, target) in LIMITS.items()},
    "never":      (with_parameters(DEFAULT, {"n_level": 0, "p_level": 0}), ""),
    "stuck":      (with_parameters(DEFAULT, {"n_level": 1e-9, "p_level": 1e-9}), ""),
    "n_stuck":    (with_parameters(DEFAULT, {"n_level": 1e-9}), ""),
    "p_stuck":    (with_parameters(DEFAULT, {"p_level": 1e-9}), ""),
    "no_ref":     ("", ""),
    "no_port":    (spliced(DEFAULT, r"^(\.subckt bias_ref\s.*)\s+VREF$", r"\1"), ""),
}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    attempt = standins.attempts(DECK, KIT, ideal_devices=DEVICES.read_text())
    yield from standins.pooled(RUNS, attempt, tmp_path_factory.mktemp("startup"), 2)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

# By hand, the supply passes 1.2 V at 6.667 us of the 10 us ramp. The nfet
# side then rises from 20 us with tau of 10 us and last leaves 5 % at
# 6.667 + 20 + 10 x ln 20 = 56.624 us, the pfet side from 25 us with 6 us at
# 49.641 us. The 1 us ramp reads 6 us less. On the 1 ms ramp both settle
# before its end and read 0.
def test_startup_reads_the_standin(runs):
    expected = by_hand(DEFAULT)
    assert expected == pytest.approx({"settle_us": 56.624, "settle_fast_us": 50.624, "settle_slow_us": 0.0,
                                      "iref_ua": 1.0}, abs=1e-3)
    assert_by_hand(figures(runs, "standin"), expected)


# The kit's copies carry the stand-in's unit current within a few per cent,
# and hold that ratio while the current rises. On the 1 ms ramp the copies
# settle while the supply still rises and moves their currents, but well
# before the ramp's end, so that the figure reads 0 as by hand.
def test_startup_reads_the_standin_on_kit_devices(runs):
    expected = by_hand(DEFAULT)
    found = figures(runs, "kit")
    for name in ("settle_us", "settle_fast_us", "settle_slow_us"):
        assert found[name] == pytest.approx(expected[name], abs=US), name
    assert found["iref_ua"] == pytest.approx(1.0, rel=0.1)


# At 1.62 V the supply passes 1.2 V at 7.407 us of the 10 us ramp, 0.74 us
# later than at 1.8 V, in all three runs.
def test_startup_takes_vdd_from_the_corner(runs):
    expected = by_hand(DEFAULT, vdd=1.62)
    assert expected["settle_us"] - by_hand(DEFAULT)["settle_us"] == pytest.approx(0.741, abs=1e-3)
    assert_by_hand(figures(runs, "corner"), expected)


# ------------------------------------------------------------------------------
# Later of the two copies
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("later", ["n", "p"])
def test_startup_takes_the_later_copy(runs, later):
    standin = RUNS[f"{later}_later"][0]
    values = parameters(standin)
    earlier = "p" if later == "n" else "n"
    for figure in SETTLE:
        assert settled(values, later, figure, VDD) - settled(values, earlier, figure, VDD) > 5e-6
    expected = by_hand(standin)
    assert expected["settle_slow_us"] == pytest.approx(26.62, abs=0.01)
    assert_by_hand(figures(runs, f"{later}_later"), expected)


# ------------------------------------------------------------------------------
# Last excursion
# ------------------------------------------------------------------------------

# Each side's current is within 5 % before 50 us of age, collapses at 55 us
# and starts again at 60 us. The nfet side, with tau of 10 us, last leaves
# 5 % at 60 + 29.96 us of age, 96.62 us into the 10 us ramp, and the pfet
# side, with 6 us, at 84.64 us. Either is later than the other side.
@pytest.mark.parametrize("side", ["n", "p"])
def test_startup_reads_a_collapse_from_its_last_excursion(runs, side):
    standin = RUNS[f"{side}_collapse"][0]
    values = parameters(standin)
    assert values[f"{side}_delay"] + values[f"{side}_tau"] * math.log(20) < values[f"{side}_collapse"]
    expected = by_hand(standin)
    assert expected["settle_us"] == pytest.approx(96.62 if side == "n" else 84.64, abs=0.01)
    assert_by_hand(figures(runs, f"{side}_collapse"), expected)


# ------------------------------------------------------------------------------
# Rows at their limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("side, holds", [("inside", True), ("past", False)])
@pytest.mark.parametrize("row", list(ROWS))
def test_startup_rows_at_their_limits(runs, row, side, holds):
    figure, target = LIMITS[(row, side)]
    expected = by_hand(RUNS[f"{row}-{side}"][0])
    assert expected[figure] == pytest.approx(target, abs=1e-6)
    found = figures(runs, f"{row}-{side}")
    assert found[figure] == pytest.approx(target, abs=US)
    assert judged(found, row) is holds


# ------------------------------------------------------------------------------
# References that never start
# ------------------------------------------------------------------------------

# A reference stuck at 1 nA settles with the same time constants as one that
# starts, so only its final current tells it apart. iref_ua, the nfet copy's
# current, still reads, and is the unit current where only the pfet is stuck.
@pytest.mark.parametrize("name", ["never", "stuck", "n_stuck", "p_stuck"])
def test_startup_without_a_start_leaves_the_settle_figures_out(runs, name):
    found = figures(runs, name)
    assert not SETTLE & set(found)
    assert not any(judged(found, row) for row in ROWS)
    assert (found["iref_ua"] < LEAST_CURRENT * 1e6) is (name != "p_stuck")


# ------------------------------------------------------------------------------
# Missing cell and port
# ------------------------------------------------------------------------------

def test_startup_without_the_reference_cell_fails(runs):
    (_, error), _ = runs("no_ref")
    assert error is not None


def test_startup_on_a_reference_short_of_a_port_fails(runs):
    (found, error), _ = runs("no_port")
    assert error is not None
    assert not SETTLE & set(found)

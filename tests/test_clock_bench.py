# ==============================================================================
# test_clock_bench.py        Clock bench against ideal stand-ins
# ==============================================================================

import re
from pathlib import Path

import pytest

from bluprim import spice

import standins
from standins import figures, number, parameters, spliced, with_parameters

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ppaz" / "clock.sp"
CASES = ROOT / "tests" / "cases"
STANDIN = CASES / "clock_standin.spice"
LOADS = CASES / "clock_loads.spice"

# The deck's defaults, which a corner replaces.
VDD  = 1.8
FCLK = 10e3

# Rows of the clock bench, each with its figure and the side of its bound.
ROWS = {
    "clock_nonoverlap": ("clock.nonoverlap_ns", "min"),
    "clock_lead":       ("clock.lead_ns",       "min"),
    "clock_edge":       ("clock.edge_ns",       "max"),
    "clock_idd":        ("clock.idd_ua",        "max"),
}
FIGURES = {"nonoverlap_ns", "lead_ns", "edge_ns", "idd_ua"}

# Outputs, each with the level it starts the run at.
OUTPUTS = {
    "phi_a":   "0",
    "phib_a":  "{vdd}",
    "phi_a_e": "0",
    "phi_b":   "{vdd}",
    "phib_b":  "0",
    "phi_b_e": "{vdd}",
}
EDGES = [(output, sense) for output in OUTPUTS for sense in ("rise", "fall")]

# The edges that bound each gap, and the level at which the gap is read.
GAPS = {
    "at_fall":             (("phi_a", "fall"),  ("phi_b", "rise"),  0.1),
    "at_rise":             (("phi_b", "fall"),  ("phi_a", "rise"),  0.1),
    "complements_at_fall": (("phib_a", "rise"), ("phib_b", "fall"), 0.9),
    "complements_at_rise": (("phib_b", "rise"), ("phib_a", "fall"), 0.9),
}

# Each line that a failed measure and the figures resting on it put in the log.
FOLLOW_ON = re.compile(r"(?i)measure|\bmeas\b.*failed|RHS .* invalid")


# Times hold to 0.001 ns. The stand-in's edges are straight, with a time step
# at each corner, so meas reads them exactly.
NS = 1e-3


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def limit(row):
    return standins.limit("ppaz", ROWS, row)


def judged(found, row):
    return standins.judged(found, limit(row))


# ------------------------------------------------------------------------------
# Stand-ins
# ------------------------------------------------------------------------------

def resistors(text):
    """{element: value} of the stand-in's R lines, the value being each line's last word."""
    return {words[0].lower(): number(words[-1]) for words in map(str.split, text.splitlines()) if words and words[0][0] in "Rr"}


def with_resistor(text, element, value):
    return spliced(text, rf"^({element}\s.*\s)\S+$", rf"\g<1>{value:.9e}")


def with_source(text, output, value):
    """The stand-in with one output's pulse, and its continuation line, replaced by a fixed level."""
    return spliced(text, rf"^(V{output}\s+\S+\s+VSS\s+)pulse\(.*\n\+.*$", rf"\g<1>{value}")


def with_sense_swapped(text, output):
    """The stand-in with one output's levels swapped, so that it moves against its sense."""
    old, new = (r"pulse\(0 \{vdd\}", "pulse({vdd} 0") if OUTPUTS[output] == "0" else (r"pulse\(\{vdd\} 0", "pulse(0 {vdd}")
    return spliced(text, rf"^(V{output}\s.*){old}", rf"\g<1>{new}")


# ------------------------------------------------------------------------------
# Figures by hand
# ------------------------------------------------------------------------------

def crossing(edges, output, sense, level):
    """When an edge of the stand-in crosses level x vdd, from the start of the CLK ramp that leads it."""
    delay, time = edges[f"{output}_{sense}_delay"], edges[f"{output}_{sense}_time"]
    return delay + (level if sense == "rise" else 1 - level) * time


def delay_for(edges, edge, level, when):
    """The delay that puts an edge's crossing of level at a time."""
    output, sense = edge
    return {f"{output}_{sense}_delay": when - crossing(edges, output, sense, level) + edges[f"{output}_{sense}_delay"]}


def gaps(edges):
    return {name: crossing(edges, *starting, level) - crossing(edges, *ending, level)
            for name, (ending, starting, level) in GAPS.items()}


def crossed_gaps(edges):
    """The gap at each CLK edge, from the later of the ending pair's drives to the earlier of the starting pair's."""
    found = {}
    for name, ending, starting in (("at_fall", "a", "b"), ("at_rise", "b", "a")):
        ends = (crossing(edges, f"phi_{ending}", "fall", 0.1), crossing(edges, f"phib_{ending}", "rise", 0.9))
        starts = (crossing(edges, f"phi_{starting}", "rise", 0.1), crossing(edges, f"phib_{starting}", "fall", 0.9))
        found[name] = min(starts) - max(ends)
    return found


def leads(edges):
    return {half: min(crossing(edges, f"phi_{half}", "fall", 0.9), crossing(edges, f"phib_{half}", "rise", 0.1))
            - crossing(edges, f"phi_{half}_e", "fall", 0.1) for half in "ab"}


def by_hand(standin, vdd=VDD, fclk=FCLK):
    """The four figures of the clock bench on a stand-in, by hand."""
    edges, loads = parameters(standin), resistors(standin)
    slowest = max(0.8 * edges[f"{output}_{sense}_time"] for output, sense in EDGES)

    # Rphase carries vdd / Rphase while PHIB_A is low, and half that on average over each of its edges.
    period = 1 / fclk
    fall, rise = edges["phib_a_fall_time"], edges["phib_a_rise_time"]
    low = period / 2 + edges["phib_a_rise_delay"] - edges["phib_a_fall_delay"] - fall
    phase = vdd / loads["rphase"] * (low + (fall + rise) / 2) / period
    return {"nonoverlap_ns": min(crossed_gaps(edges).values()) * 1e9, "lead_ns": min(leads(edges).values()) * 1e9,
            "edge_ns": slowest * 1e9, "idd_ua": (vdd / loads["rsupply"] + phase) * 1e6}


def assert_by_hand(found, expected):
    for name in ("nonoverlap_ns", "lead_ns", "edge_ns"):
        assert found[name] == pytest.approx(expected[name], abs=NS), name
    assert found["idd_ua"] == pytest.approx(expected["idd_ua"], rel=2e-5)


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

DEFAULT = STANDIN.read_text()


def picking(slow, gap, half, first):
    """A stand-in whose slowest edge, least gap and least lead are the ones named.

    The slow edge takes 4 ns, 3.2 ns from 10 to 90 %, against 3 ns at most
    elsewhere. The gap closes to 25 ns against 35.5 ns or more. The half's
    phase ends first at PHI_x's 90 % or PHIB_x's 10 %, 2 ns before the other,
    and its early phase falls 7 ns before that, against 10.5 ns or more.
    """
    output, sense = slow
    standin = with_parameters(DEFAULT, {f"{output}_{sense}_time": 4e-9})
    edges = parameters(standin)
    phase, complement = ((f"phi_{half}", "fall"), 0.9), ((f"phib_{half}", "rise"), 0.1)
    (ending, level), (other, other_level) = (phase, complement) if first == "phase" else (complement, phase)
    end = crossing(edges, *ending, level)
    edges |= delay_for(edges, other, other_level, end + 2e-9)
    edges |= delay_for(edges, (f"phi_{half}_e", "fall"), 0.1, end - 7e-9)
    ending, starting, level = GAPS[gap]
    edges |= delay_for(edges, starting, level, crossing(edges, *ending, level) + 25e-9)
    return with_parameters(standin, {name: value for name, value in edges.items() if name.endswith("_delay")})


PICKS = {f"{output}_{sense}-{gap}-{half}_{first}": (output, sense, gap, half, first)
         for (output, sense), gap, (half, first) in zip(EDGES, list(GAPS) * 3,
                                                       [("a", "phase"), ("b", "complement"), ("a", "complement"), ("b", "phase")] * 3)}


def at_limits(side):
    """A stand-in with each figure 0.5 ns, or 0.1 uA, inside its row's bound (side 1) or past it (side -1).

    PHI_A rises after PHI_B falls by the gap, PHI_B_E leads PHI_B's fall by
    the lead, and PHI_A_E rises in the edge. Rsupply takes what Rphase leaves
    of the current.
    """
    target = {row: limit(row)[2] + step * side * (1 if limit(row)[1] == "min" else -1)
              for row, step in [("clock_nonoverlap", 0.5), ("clock_lead", 0.5), ("clock_edge", 0.5), ("clock_idd", 0.1)]}
    edges = parameters(DEFAULT)
    edges["phi_a_e_rise_time"] = target["clock_edge"] * 1e-9 / 0.8
    shift = target["clock_nonoverlap"] * 1e-9 - crossed_gaps(edges)["at_rise"]
    edges["phi_a_rise_delay"] += shift
    edges["phib_a_fall_delay"] += shift
    edges |= delay_for(edges, ("phi_b_e", "fall"), 0.1, crossing(edges, "phi_b", "fall", 0.9) - target["clock_lead"] * 1e-9)
    standin = with_parameters(DEFAULT, {name: edges[name] for name in ("phi_a_e_rise_time", "phi_a_rise_delay", "phib_a_fall_delay",
                                                                          "phi_b_e_fall_delay")})
    phase = by_hand(standin)["idd_ua"] - VDD / resistors(standin)["rsupply"] * 1e6
    return with_resistor(standin, "Rsupply", VDD / ((target["clock_idd"] - phase) * 1e-6)), target


# Every case's stand-in is built here, and the runs go three at a time. The
# stand-ins hold no kit device, so only the known answers read the kit's
# models, as signoff's runs do.
KIT = {"standin", "corner"}
RUNS = {
    "standin":  (DEFAULT, ""),
    "corner":   (DEFAULT, "\n.param vdd=1.62\n.param fclk=5e3"),
    "overlap":  (with_parameters(DEFAULT, {"phi_b_rise_delay": 20e-9}), ""),
    "crossed":  (with_parameters(DEFAULT, {name: parameters(DEFAULT)[name] + 45e-9
                                           for name in ("phib_a_rise_delay", "phib_b_fall_delay")}), ""),
    "inside":   (at_limits(1)[0], ""),
    "past":     (at_limits(-1)[0], ""),
    "short":    (spliced(DEFAULT, r"^(Vphi_a_e\s.*pulse\(0 )\{vdd\}", r"\g<1>{0.85 * vdd}"), ""),
    "no_clock": ("", ""),
    "no_port":  (spliced(DEFAULT, r"^(\.subckt ppaz_clock\s.*)\s+VSS$", r"\1"), ""),
    **{f"pick-{name}": (picking((output, sense), gap, half, first), "") for name, (output, sense, gap, half, first) in PICKS.items()},
    **{f"still-{output}": (with_source(DEFAULT, output, level), "") for output, level in OUTPUTS.items()},
    **{f"sense-{output}": (with_sense_swapped(DEFAULT, output), "") for output in ("phi_a", "phib_b", "phi_b_e")},
}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    attempt = standins.attempts(DECK, KIT, loads=LOADS.read_text())
    yield from standins.pooled(RUNS, attempt, tmp_path_factory.mktemp("clock"), 3)


def figures_without(runs, name):
    """The figures of a run that must fail in its measures alone."""
    (found, error), folder = runs(name)
    assert error is not None, f"run {name} should fail"
    faults = [line.strip() for line in (folder / "run.log").read_text().splitlines() if spice.FAULT.match(line)]
    assert faults and all(FOLLOW_ON.search(line) for line in faults), f"run {name} should fail only in its measures: {faults}"
    return found


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

# By hand, the pairs' gaps are 41.2, 35.5, 43.1 and 36.9 ns. At the rising
# edge PHIB_B reaches 90 % 0.55 ns after PHI_B reaches 10 %, so the crossed
# gap there is 34.95 ns. The leads are 13.16 and
# 10.5 ns, and the slowest edge 0.8 x 3 ns. Rsupply draws 0.5 uA, and Rphase
# 0.1 uA for 49.964 us of each 100 us. Rload in each load stand-in draws
# 1.8 uA from the loads' supply, which the clock's figure leaves out.
def test_clock_reads_the_standin(runs):
    expected = by_hand(DEFAULT)
    assert expected == pytest.approx({"nonoverlap_ns": 34.95, "lead_ns": 10.5, "edge_ns": 2.4, "idd_ua": 0.549964}, abs=1e-6)
    assert_by_hand(figures(runs, "standin"), expected)


# Levels fixed at 10 and 90 % of 1.8 V would move each crossing by up to
# 0.3 ns at 1.62 V. At 5 kHz, windows of the default period would hold CLK's
# falling edge where the bench looks for edges after its rising one.
def test_clock_takes_vdd_and_fclk_from_the_corner(runs):
    assert_by_hand(figures(runs, "corner"), by_hand(DEFAULT, vdd=1.62, fclk=5e3))


def test_clock_reads_an_overlap_as_a_negative_gap(runs):
    expected = by_hand(RUNS["overlap"][0])
    assert expected["nonoverlap_ns"] == pytest.approx(20.18 - 28.98, abs=1e-6)
    found = figures(runs, "overlap")
    assert_by_hand(found, expected)
    assert not judged(found, "clock_nonoverlap")


# PHIB_A and PHIB_B both move 45 ns later at the falling edge, so that each
# pair keeps its gap while PHIB_A still holds half A's switches on when PHI_B
# turns half B's on.
def test_clock_reads_an_overlap_between_a_complement_and_the_other_phase(runs):
    edges = parameters(RUNS["crossed"][0])
    assert min(gaps(edges).values()) > 30e-9
    expected = by_hand(RUNS["crossed"][0])
    assert expected["nonoverlap_ns"] < 0
    found = figures(runs, "crossed")
    assert_by_hand(found, expected)
    assert not judged(found, "clock_nonoverlap")


# ------------------------------------------------------------------------------
# Least and largest
# ------------------------------------------------------------------------------

# Each edge is the slowest once. Each gap is the least three times, and so is
# each half's lead, ended by its phase or by its complement.
@pytest.mark.parametrize("name", list(PICKS))
def test_clock_takes_the_least_gap_and_lead_and_the_slowest_edge(runs, name):
    output, sense, gap, half, first = PICKS[name]
    standin = RUNS[f"pick-{name}"][0]
    edges = parameters(standin)
    assert gaps(edges)[gap] == pytest.approx(25e-9, abs=1e-15)
    assert sorted(gaps(edges).values())[1] > 30e-9
    assert leads(edges)[half] == pytest.approx(7e-9, abs=1e-15)
    assert leads(edges)["b" if half == "a" else "a"] > 8e-9
    ends = (crossing(edges, f"phi_{half}", "fall", 0.9), crossing(edges, f"phib_{half}", "rise", 0.1))
    assert (ends[0] < ends[1]) is (first == "phase")
    expected = by_hand(standin)
    assert expected["edge_ns"] == pytest.approx(3.2, abs=1e-6)
    assert_by_hand(figures(runs, f"pick-{name}"), expected)


# ------------------------------------------------------------------------------
# Rows at their limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("side, holds", [("inside", True), ("past", False)])
@pytest.mark.parametrize("row", list(ROWS))
def test_clock_rows_at_their_limits(runs, row, side, holds):
    standin, target = at_limits(1 if side == "inside" else -1)
    expected = by_hand(standin)
    assert expected[limit(row)[0]] == pytest.approx(target[row], abs=1e-6)
    found = figures(runs, side)
    assert_by_hand(found, expected)
    assert judged(found, row) is holds


# ------------------------------------------------------------------------------
# Missing and garbled outputs
# ------------------------------------------------------------------------------

# A phase or complement that never moves leaves every figure of edges out,
# an early phase all but the gaps. The supply current still reads.
@pytest.mark.parametrize("output", list(OUTPUTS))
def test_clock_with_an_output_that_never_moves_leaves_its_figures_out(runs, output):
    found = figures_without(runs, f"still-{output}")
    missing = {"lead_ns", "edge_ns"} | (set() if output.endswith("_e") else {"nonoverlap_ns"})
    assert not missing & set(found)
    assert FIGURES - missing <= set(found)
    assert not any(judged(found, row) for row in ROWS if limit(row)[0] in missing)


# The lead rests on the early phase's 10 % alone, so it still reads.
def test_clock_with_an_early_phase_short_of_90_percent_leaves_its_edge_out(runs):
    found = figures_without(runs, "short")
    assert "edge_ns" not in found
    assert found["lead_ns"] == pytest.approx(by_hand(DEFAULT)["lead_ns"], abs=NS)
    assert {"nonoverlap_ns", "idd_ua"} <= set(found)
    assert not judged(found, "clock_edge")


# A phase high while CLK is low, a complement in phase with its phase, or an
# early phase of the wrong sense has no edge of its sense where the bench
# looks for one.
@pytest.mark.parametrize("output", ["phi_a", "phib_b", "phi_b_e"])
def test_clock_with_an_output_of_the_wrong_sense_leaves_its_figures_out(runs, output):
    found = figures_without(runs, f"sense-{output}")
    assert not {"lead_ns", "edge_ns"} & set(found)
    assert ("nonoverlap_ns" in found) is output.endswith("_e")
    assert "idd_ua" in found


def test_clock_without_the_clock_cell_fails(runs):
    (_, error), _ = runs("no_clock")
    assert error is not None


def test_clock_on_a_clock_short_of_a_port_fails(runs):
    (_, error), _ = runs("no_port")
    assert error is not None

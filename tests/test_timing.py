# ==============================================================================
# test_timing.py             Timing diagrams of known clock phases
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

from bluprim import spice, timing

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SVG   = "{http://www.w3.org/2000/svg}"


# ------------------------------------------------------------------------------
# Known phases
# ------------------------------------------------------------------------------

# Each trace's delay in ns from each CLK edge, different at the two edges,
# so that a label put in the wrong panel or on the wrong trace is caught.
DELAYS = {
    "rising":  {"CLK": 0.0, "PHI_A": 50.2, "PHIB_A": 47.7, "PHI_A_E": 50.9,
                "PHI_B": 20.3, "PHIB_B": 23.4, "PHI_B_E": 8.6},
    "falling": {"CLK": 0.0, "PHI_A": 31.5, "PHIB_A": 34.1, "PHI_A_E": 12.8,
                "PHI_B": 62.3, "PHIB_B": 59.6, "PHI_B_E": 63.0},
}

# The traces that rise at the CLK rising edge, and the one that does not
# swing from rail to rail.
RISES   = {"CLK", "PHI_A", "PHI_A_E", "PHIB_B"}
LEVELS  = {"PHIB_A": (0.6, 1.8)}
VDD     = 1.8

# The second period's phases come this much later, so that taking an edge
# other than the first moves every label.
PERIOD  = 1000.0
LATER   = 5.0
RAMP    = 2.0
STEP    = 0.5
END     = 2800.0

# The stand-in deck's measures, named by edge and trace. A trig and targ
# measure prints its times after its value, on the same line.
MEASURES  = {"rising": "rise", "falling": "fall"}
TRIGGERED = re.compile(r"(?m)^(\w+)\s*=\s*(\S+)\s+targ=")


def trace(name, rising=1000.0, falling=1500.0, swing=None, skip=()):
    """Low and high level, start state and crossing times in ns of one trace."""
    low, high = LEVELS.get(name, (0.0, VDD))
    if swing is not None:
        high = low + swing
    # A trace starts in the state that it leaves at the earlier CLK edge.
    toggles = sorted(edge + PERIOD * repeat + (DELAYS[sense][name] + LATER * repeat if name != "CLK" else 0.0)
                     for sense, edge in (("rising", rising), ("falling", falling)) for repeat in (0, 1)
                     if (sense, repeat) not in skip)
    return low, high, (name in RISES) != (rising < falling), toggles


def phases(**changes):
    """Every trace of the clock cell, with some replaced."""
    return {name: changes.get(name) or trace(name) for name in timing.NAMES}


def value(time, low, high, start_high, toggles):
    """A trace's level at a time, ramping straight through each crossing."""
    share = float(start_high)
    for centre in toggles:
        progress = min(max((time - centre) / RAMP + 0.5, 0.0), 1.0)
        if progress < 1:
            share += (1 - 2 * share) * progress
            break
        share = 1 - share
    return low + (high - low) * share


def waves(folder, traces=None, begin=0.0, end=END, header=True):
    """A waves file laid out as ngspice's wrdata writes it with wr_vecnames set."""
    traces = traces or phases()
    lines = [" ".join(f"time v({name.lower()})" for name in traces)] if header else []
    for index in range(round((end - begin) / STEP) + 1):
        time = begin + index * STEP
        lines.append(" ".join(f" {time * 1e-9:.10e}  {value(time, *shape):.10e}" for shape in traces.values()))
    path = folder / "waves.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def edited(folder, line, change):
    """The known waves with one line changed by a function of its words."""
    path = waves(folder)
    lines = path.read_text().splitlines()
    lines[line] = " ".join(change(lines[line].split()))
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Diagram reading
# ------------------------------------------------------------------------------

def panels(svg):
    """{edge: [(trace name, [labelled delays])]} of each panel, with one dashed marker to each label."""
    root = ElementTree.parse(svg).getroot()
    assert root.tag == f"{SVG}svg"
    found = {}
    for panel in (group for group in root.iter(f"{SVG}g") if group.get("class") == "panel"):
        rows = []
        for row in (group for group in panel.iter(f"{SVG}g") if group.get("class") == "trace"):
            labels = [float(text.text) for text in row.iter(f"{SVG}text") if text.get("class") == "delay"]
            markers = [line for line in row.iter(f"{SVG}line") if line.get("stroke-dasharray")]
            assert len(markers) == len(labels)
            assert len(list(row.iter(f"{SVG}polyline"))) == 1
            rows.append((row.get("data-name"), labels))
        found[panel.get("data-edge")] = rows
    return found


def assert_delays(svg):
    found = panels(svg)
    assert list(found) == ["rising", "falling"]
    for sense, rows in found.items():
        assert [name for name, _ in rows] == timing.NAMES
        for name, labels in rows:
            assert len(labels) == 1, f"{name} at the {sense} edge: {labels}"
            assert labels[0] == pytest.approx(DELAYS[sense][name], abs=0.1), f"{name} at the {sense} edge"


def run(capsys, *argv):
    """Exit code and error text of one diagram."""
    code = timing.main([str(arg) for arg in argv])
    return code, capsys.readouterr().err


def command(*argv):
    return subprocess.run([sys.executable, "-m", "bluprim.timing", *map(str, argv)], cwd=ROOT,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True, text=True, timeout=60)


# ------------------------------------------------------------------------------
# Diagrams
# ------------------------------------------------------------------------------

def test_delays(tmp_path, capsys):
    svg = tmp_path / "timing.svg"
    code, error = run(capsys, waves(tmp_path), svg)
    assert code == 0, error
    assert_delays(svg)


def test_falling_edge_first(tmp_path, capsys):
    svg = tmp_path / "timing.svg"
    traces = {name: trace(name, rising=1500.0, falling=1000.0) for name in timing.NAMES}
    code, error = run(capsys, waves(tmp_path, traces), svg)
    assert code == 0, error
    assert_delays(svg)


def test_first_edges_taken(tmp_path):
    times, values = timing.read_waves(waves(tmp_path), timing.NAMES)
    edges = timing.clock_edges(times, values[0], "CLK")
    assert [(sense, round(edge * 1e9, 6)) for sense, edge in edges] == [("rising", 1000.0), ("falling", 1500.0)]


def test_edges_after_a_time(tmp_path):
    times, values = timing.read_waves(waves(tmp_path), timing.NAMES)
    edges = timing.clock_edges(times, values[0], "CLK", 1600e-9)
    assert [(sense, round(edge * 1e9, 6)) for sense, edge in edges] == [("rising", 2000.0), ("falling", 2500.0)]


def test_second_period_delays_move_by_its_lateness(tmp_path, capsys):
    svg = tmp_path / "timing.svg"
    code, error = run(capsys, waves(tmp_path), svg, "--after", 1600)
    assert code == 0, error
    for sense, rows in panels(svg).items():
        for name, labels in rows:
            if name != "CLK":
                assert labels[0] == pytest.approx(DELAYS[sense][name] + LATER, abs=0.1), f"{name} at the {sense} edge"


def test_glitch_labelled_twice(tmp_path, capsys):
    svg = tmp_path / "timing.svg"
    low, high, start_high, toggles = trace("PHI_A")
    glitch = (low, high, start_high, sorted(toggles + [1100.0, 1110.0]))
    code, error = run(capsys, waves(tmp_path, phases(PHI_A=glitch)), svg)
    assert code == 0, error
    labels = dict(panels(svg)["rising"])["PHI_A"]
    assert labels == pytest.approx([50.2, 100.0, 110.0], abs=0.1)


def test_own_names(tmp_path, capsys):
    svg = tmp_path / "timing.svg"
    traces = {"CK": trace("CLK"), "OUT": trace("PHI_B")}
    code, error = run(capsys, waves(tmp_path, traces), svg, "--names", "CK,OUT")
    assert code == 0, error
    found = panels(svg)
    assert found["rising"] == [("CK", [0.0]), ("OUT", [pytest.approx(20.3, abs=0.1)])]
    assert found["falling"] == [("CK", [0.0]), ("OUT", [pytest.approx(62.3, abs=0.1)])]


def test_ngspice_waves(tmp_path, capsys):
    """Waves that ngspice writes, against the delays that its own measures give."""
    shutil.copy(CASES / "timing_phases.sp", tmp_path)
    (tmp_path / ".spiceinit").write_text("\n".join(spice.INIT) + "\n")
    done = subprocess.run(["ngspice", "-b", "timing_phases.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path), OMP_NUM_THREADS="1"), timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    measured = {match[1]: float(match[2]) for match in TRIGGERED.finditer(done.stdout)}
    assert len(measured) == 12, done.stdout
    svg = tmp_path / "timing.svg"
    code, error = run(capsys, tmp_path / "clock_waves.txt", svg)
    assert code == 0, error
    found = panels(svg)
    assert list(found) == ["rising", "falling"]
    for sense, rows in found.items():
        assert rows[0] == ("CLK", [0.0])
        for name, labels in rows[1:]:
            delay = measured[f"{MEASURES[sense]}_{name.lower()}"] * 1e9
            assert labels == [pytest.approx(delay, abs=0.1)], f"{name} at the {sense} edge"


def test_command(tmp_path):
    svg = tmp_path / "pictures" / "timing.svg"
    done = command(waves(tmp_path), svg, "--window", 100)
    assert done.returncode == 0, done.stderr
    assert_delays(svg)


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("share, code", [(1.1 * timing.FLAT, 0), (0.9 * timing.FLAT, 2)],
                         ids=["just over the flat limit", "just under it"])
def test_flat_limit(share, code, tmp_path, capsys):
    svg = tmp_path / "timing.svg"
    found, error = run(capsys, waves(tmp_path, phases(PHI_A_E=trace("PHI_A_E", swing=share * VDD))), svg)
    assert found == code, error
    assert svg.exists() == (code == 0)
    if code:
        assert "PHI_A_E swings" in error


# The falling edge's window ends 200 ns after it, and the rising edge's starts
# 20 ns before it.
@pytest.mark.parametrize("begin, end, code", [
    (0.0,   1700.5, 0),
    (0.0,   1699.5, 2),
    (979.5, END,    0),
    (980.5, END,    2),
], ids=["end inside", "end just short", "start inside", "start just late"])
def test_waves_span_limit(begin, end, code, tmp_path, capsys):
    svg = tmp_path / "timing.svg"
    found, error = run(capsys, waves(tmp_path, begin=begin, end=end), svg)
    assert found == code, error
    if code:
        assert "runs past the waves" in error


# PHI_B_E crosses 63.0 ns after the falling edge, the last of all crossings.
@pytest.mark.parametrize("window, code", [(63.1, 0), (62.9, 2)], ids=["last crossing inside", "just outside"])
def test_window_limit(window, code, tmp_path, capsys):
    found, error = run(capsys, waves(tmp_path), tmp_path / "timing.svg", "--window", window)
    assert found == code, error
    if code:
        assert "PHI_B_E never crosses" in error and "falling edge" in error


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def empty(folder):
    path = folder / "waves.txt"
    path.write_text("")
    return path


def header_only(folder):
    return waves(folder, end=-1.0)


def binary(folder):
    path = folder / "waves.txt"
    path.write_bytes(b"\x89PNG\r\n\x1a\n\xff\xfe")
    return path


def single_scale(folder):
    path = waves(folder)
    lines = [line.split() for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join(words[:1] + words[1::2]) for words in lines) + "\n")
    return path


def swapped_names(folder):
    return edited(folder, 0, lambda words: [*words[:2], "time", "v(phi_b)", *words[4:8], "time", "v(phi_a)",
                                            *words[10:]])


def backwards(folder):
    path = waves(folder)
    lines = path.read_text().splitlines()
    lines[100], lines[101] = lines[101], lines[100]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("build, argv, fault", [
    (lambda folder: folder / "missing.txt",                          [], "no such waves file"),
    (empty,                                                           [], "is empty"),
    (header_only,                                                     [], "holds 0 time points"),
    (binary,                                                          [], "not a readable text file"),
    (lambda folder: waves(folder, header=False),                      [], "names no vectors"),
    (single_scale,                                                    [], "not time v(clk) time v(phi_a)"),
    (swapped_names,                                                   [], "not time v(clk) time v(phi_a)"),
    (lambda folder: edited(folder, 500, lambda words: words[:-1]),    [], "line 501 has 13 columns, not 14"),
    (lambda folder: edited(folder, 500, lambda words: words + ["0"]), [], "line 501 has 15 columns, not 14"),
    (lambda folder: edited(folder, 500, lambda words: [*words[:5], "1.8x", *words[6:]]), [], "not a finite number"),
    (lambda folder: edited(folder, 500, lambda words: [*words[:5], "nan", *words[6:]]),  [], "not a finite number"),
    (lambda folder: edited(folder, 500, lambda words: [*words[:4], "1e-3", *words[5:]]), [], "different times"),
    (backwards,                                                       [], "line 102 goes back in time"),
    (lambda folder: waves(folder, phases(CLK=(0.0, VDD, False, []))),   [], "CLK has no rising edge"),
    (lambda folder: waves(folder, phases(CLK=(0.0, VDD, False, [1000.0]))), [], "CLK has no falling edge"),
    (lambda folder: waves(folder, phases(CLK=(0.0, VDD, True, [1000.0]))),  [], "CLK has no rising edge"),
    (lambda folder: waves(folder, phases(PHI_A=(0.0, VDD, False, []))),   [], "PHI_A swings 0 V"),
    (lambda folder: waves(folder, phases(PHI_A_E=trace("PHI_A_E", skip={("falling", 0)}))), [],
     "PHI_A_E never crosses"),
    (lambda folder: waves(folder, phases(PHI_B=trace("PHI_B", skip={("rising", 0)}))), [], "PHI_B never crosses"),
    (lambda folder: waves(folder), ["--names", "CLK,PHI_A"],        "not time v(clk) time v(phi_a)\n"),
    (lambda folder: waves(folder), ["--names", "CLK,,PHIB_A"],      "not time v(clk) time v()"),
    (lambda folder: waves(folder), ["--window", "0"],               "not a length in ns"),
    (lambda folder: waves(folder), ["--window", "-5"],              "not a length in ns"),
    (lambda folder: waves(folder), ["--window", "nan"],             "not a length in ns"),
    (lambda folder: waves(folder), ["--window", "inf"],             "not a length in ns"),
], ids=["missing", "empty", "header only", "binary", "no vector names", "single scale", "swapped columns",
        "short line", "long line", "garbled number", "not a number", "times differ", "time backwards",
        "flat clock", "clock never falls", "clock never rises", "flat trace", "no crossing at falling",
        "no crossing at rising", "too few names", "empty name", "zero window", "negative window", "nan window",
        "endless window"])
def test_failure(build, argv, fault, tmp_path, capsys):
    svg = tmp_path / "failed.svg"
    svg.write_text("<svg/>")
    code, error = run(capsys, build(tmp_path), svg, *argv)
    assert code == 2
    assert fault in error
    assert not svg.exists()


def test_crossing_failure_names_its_edge(tmp_path, capsys):
    traces = phases(PHI_A_E=trace("PHI_A_E", skip={("falling", 0)}))
    code, error = run(capsys, waves(tmp_path, traces), tmp_path / "failed.svg")
    assert code == 2
    assert "around the CLK falling edge" in error


def test_unwritable_diagram(tmp_path, capsys):
    folder = tmp_path / "taken"
    (folder / "inside").mkdir(parents=True)
    code, error = run(capsys, waves(tmp_path), folder)
    assert code == 2
    assert "cannot write the diagram" in error


def test_command_failure(tmp_path):
    svg = tmp_path / "failed.svg"
    done = command(tmp_path / "missing.txt", svg)
    assert done.returncode != 0
    assert "no such waves file" in done.stderr
    assert not svg.exists()

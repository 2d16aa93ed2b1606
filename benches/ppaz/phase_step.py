# ==============================================================================
# phase_step.py              Output step of ppaz_half when it rejoins OUT
# ==============================================================================

# A study outside CI, on the schematic. The half runs alone in unity gain into
# cload at vcm. While it nulls, an ideal switch holds OUT at vcm in place of
# the other half, and ppaz_azswitch carries HALF_OUT to HOLD so that the half
# settles at its nulling level, near VREF. The phases then swap as the clock
# swaps them and the step of OUT is read. Arrangements b and c are edits of a
# copy of the netlist text (Design review, section 2, item S2, and section 3,
# item T4).

import argparse
import concurrent.futures
import dataclasses
import hashlib
import math
import re
import statistics
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from bluprim import spice  # noqa: E402

HALF      = ROOT / "build" / "spice" / "ppaz_half.spice"
AZSWITCH  = ROOT / "build" / "spice" / "ppaz_azswitch.spice"
BIAS_DECK = ROOT / "benches" / "ppaz" / "half_loop.sp"
LIMITS    = ROOT / "signoff" / "ppaz.limits.toml"

HALF_CELL     = "ppaz_half"
AZSWITCH_CELL = "ppaz_azswitch"
BIAS_CELL     = "bias_standin"

CORNERS     = ("tt", "ss_hot", "ff_cold")
DIFFERENCES = (-50, -100, -150)              # mV, nulling level less OUT
WORKERS     = 2

# The kit's nominal MiM, parameters_cap_nom.spice: 2 fF/um2 over each side
# grown by 0.15 um.
MIM_MODEL          = "sky130_fd_pr__cap_mim_m3_1"
MIM_AREA_F_PER_UM2 = 2e-15
MIM_GROWTH_UM      = 0.15

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE  = re.compile(rf"^({NUMBER})(meg|[tgkmunpf])?$", re.I)
SCALE  = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class StudyError(RuntimeError):
    """A netlist, deck or run whose steps must not be reported."""


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

START_S    = 1e-6        # amplifying from the operating point until PHI_AMP falls
NULLING_S  = 20e-6       # from PHI_AMP's fall to PHI_E's fall
EDGE_S     = 5e-9
GAP_S      = 20e-9       # non-overlap between one phase's fall and the other's rise
EARLY_S    = 20e-9       # PHI_E falls this far ahead of PHI_NULL
WINDOW_S   = 5e-6        # read after PHI_AMP has risen
SETTLING_S = 2e-6        # span over which HALF_OUT must hold still before the change
STEP_S     = 10e-9       # largest time step away from the change

# A floating node takes the charge of its opening switches, and the half's
# inner node runs free while neither compensation capacitor is on it, so the
# step hangs on the time steps at the change. Breakpoints 0.25 ns apart, from
# one edge before PHI_E falls to 200 ns on, read arrangement a at 100 mV within
# 0.05 mV of breakpoints 0.1 ns apart at tt and within 0.3 mV at ff_cold. A
# largest time step of 1 or 10 ns without them left it 7 or 3 mV off at tt.
GRID_S      = 0.25e-9
GRID_SPAN_S = 200e-9

CHANGE_S = START_S + NULLING_S                                   # PHI_E starts to fall
JOINED_S = CHANGE_S + EARLY_S + EDGE_S + GAP_S + EDGE_S          # PHI_AMP is high again
END_S    = JOINED_S + WINDOW_S

# The nulling level must hold still, and lie as far below OUT as asked.
DRIFT_LIMIT_V          = 0.1e-3
DIFFERENCE_TOLERANCE_V = 5e-3


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    vcm: float
    cload: float


def corners(path=LIMITS, names=CORNERS):
    """The named [[corner]] tables of a limits file, with vcm and cload from their params."""
    path = Path(path)
    try:
        tables = tomllib.loads(path.read_text()).get("corner", [])
    except FileNotFoundError:
        raise StudyError(f"the limits file {path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path}: not TOML ({error})") from None
    found = {}
    for table in tables:
        name = table.get("name")
        if name not in names:
            continue
        values = {key: table.get(key) for key in ("vdd", "temp")}
        values.update({key: table.get("params", {}).get(key) for key in ("vcm", "cload")})
        for key, value in values.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise StudyError(f"{path}: corner {name} has no {key} as a number (found {value!r})")
        found[name] = Corner(name, table.get("process", name), **{key: float(value) for key, value in values.items()})
    if missing := [name for name in names if name not in found]:
        raise StudyError(f"{path}: no corner {', '.join(missing)}")
    return [found[name] for name in names]


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def read(path, what):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"the {what} {path} is missing")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"can't read {path}: {error}") from None


def block(text, cell, where):
    """(first line, last line, lines) of the .subckt block of a cell, the .ends line included."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if [word.lower() for word in line.split()[:2]] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise StudyError(f"{where} holds {len(starts)} .subckt {cell}, not one")
    first = starts[0]
    for index in range(first + 1, len(lines)):
        words = lines[index].split()
        if words and words[0].lower() == ".subckt":
            break
        if words and words[0].lower() == ".ends":
            return first, index, lines
    raise StudyError(f"{where}: .subckt {cell} has no .ends")


def header(lines, first, last):
    """The number of lines of a .subckt header, its continuation lines counted."""
    count = 1
    while first + count < last and lines[first + count].startswith("+"):
        count += 1
    return count


def ports(text, cell, where):
    """The port names of a cell in upper case."""
    first, last, lines = block(text, cell, where)
    words = " ".join(line.lstrip("+") for line in lines[first:first + header(lines, first, last)]).split()[2:]
    return [word.upper() for word in words if "=" not in word and word.lower() != "params:"]


def statements(lines):
    """Statements of a block body, continuation lines joined and comments dropped."""
    joined = []
    for line in lines:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise StudyError(f"the line {stripped!r} continues no statement")
            joined[-1] += " " + stripped[1:].strip()
            continue
        joined.append(stripped)
    return joined


def bias(path=BIAS_DECK):
    """The bias stand-in's .subckt block as the loop deck holds it."""
    text = read(path, f"deck that holds {BIAS_CELL}")
    first, last, lines = block(text, BIAS_CELL, str(path))
    return "\n".join(lines[first:last + 1]) + "\n"


# ------------------------------------------------------------------------------
# Arrangements
# ------------------------------------------------------------------------------

ARRANGEMENTS = {
    "a": "as built, Cc lifted off GATE_N by S_cc and Cc_null lifted off HALF_OUT by S_ccn",
    "b": "Cc_null on HALF_OUT in both phases, S_ccn shorted",
    "c": "one Cc of the built value from GATE_N to HALF_OUT, no switch and no Cc_null",
}

# The instances that the edits touch, each with its first two nets as built.
PARTS = {
    "xs_cc":    ("CC_PLATE", "GATE_N"),
    "xs_ccn":   ("CCN_PLATE", "HALF_OUT"),
    "xcc":      ("CC_PLATE", "OUT"),
    "xcc_null": ("GATE_N", "CCN_PLATE"),
    "xs_out":   ("HALF_OUT", "OUT"),
}

# Per arrangement, the instances dropped and the instances given new first nets.
EDITS = {
    "a": ((), {}),
    "b": (("xs_ccn",), {"xcc_null": ("GATE_N", "HALF_OUT")}),
    "c": (("xs_cc", "xs_ccn", "xcc_null"), {"xcc": ("GATE_N", "HALF_OUT")}),
}


def parts(body, where):
    """{instance: statement} of the instances in PARTS, each found once on its nets as built."""
    found = {}
    for name, nets in PARTS.items():
        matches = [statement for statement in body if statement.split()[0].lower() == name]
        if len(matches) != 1:
            raise StudyError(f"{where}: {HALF_CELL} has {len(matches)} instances {name}, not one")
        words = matches[0].split()
        if tuple(word.upper() for word in words[1:3]) != nets:
            raise StudyError(f"{where}: {name} joins {' and '.join(words[1:3])}, not {' and '.join(nets)}")
        found[name] = matches[0]
    return found


def arranged(text, arrangement, where="the half's netlist"):
    """The netlist text with the body of ppaz_half edited into an arrangement."""
    if arrangement not in EDITS:
        raise StudyError(f"no arrangement {arrangement!r}")
    first, last, lines = block(text, HALF_CELL, where)
    body_start = first + header(lines, first, last)
    body = statements(lines[body_start:last])
    parts(body, where)
    dropped, renetted = EDITS[arrangement]
    edited = []
    for statement in body:
        words = statement.split()
        name = words[0].lower()
        if name in dropped:
            continue
        if name in renetted:
            words[1:3] = renetted[name]
        edited.append(" ".join(words))
    return "\n".join(lines[:body_start] + edited + lines[last:]) + "\n"


def farads(text, where):
    match = VALUE.match(text)
    if not match:
        raise StudyError(f"{where}: can't read the capacitance {text!r}")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def microns(text, name, where):
    """A MiM unit's side, which the kit takes as a plain number of um."""
    if not re.fullmatch(NUMBER, text):
        raise StudyError(f"{where}: can't read the side {text!r} of {name} in um")
    return float(text)


def capacitance(text, instance, where="the half's netlist"):
    """Farads between the first two nets of an instance in ppaz_half: kit MiM units or plain capacitors."""
    first, last, lines = block(text, HALF_CELL, where)
    statement = parts(statements(lines[first + header(lines, first, last):last]), where)[instance]
    cell = [word for word in statement.split() if "=" not in word][-1]
    inner = ports(text, cell, where)
    if len(inner) < 2:
        raise StudyError(f"{where}: {cell} has fewer than two ports")
    ends = {inner[0], inner[1]}
    first, last, lines = block(text, cell, where)
    total = 0.0
    for element in statements(lines[first + header(lines, first, last):last]):
        words = element.split()
        if {word.upper() for word in words[1:3]} != ends or len(words) < 4:
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if words[0][0].lower() == "c":
            total += farads(words[3], where)
        elif words[0][0].lower() == "x" and words[3].lower() == MIM_MODEL and {"w", "l"} <= set(values):
            width, length = (microns(values[key], words[0], where) for key in ("w", "l"))
            total += MIM_AREA_F_PER_UM2 * (width + MIM_GROWTH_UM) * (length + MIM_GROWTH_UM)
        else:
            raise StudyError(f"{where}: can't read the capacitance of {words[0]} in {cell}")
    if total <= 0:
        raise StudyError(f"{where}: {cell} has no capacitor between {' and '.join(inner[:2])}")
    return total


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def pwl(points):
    return "pwl(" + " ".join(f"{seconds:.12g} {volts:.6g}" for seconds, volts in points) + ")"


def phases(vdd):
    """{source: PWL points} of PHI_AMP, PHI_NULL and PHI_E; each complement is vdd less its phase."""
    amp = [(0, vdd), (START_S, vdd), (START_S + EDGE_S, 0), (JOINED_S - EDGE_S, 0), (JOINED_S, vdd)]
    rise = START_S + EDGE_S + GAP_S
    null = [(0, 0), (rise, 0), (rise + EDGE_S, vdd), (CHANGE_S + EARLY_S, vdd), (CHANGE_S + EARLY_S + EDGE_S, 0)]
    early = [(0, 0), (rise, 0), (rise + EDGE_S, vdd), (CHANGE_S, vdd), (CHANGE_S + EDGE_S, 0)]
    return {"phi_amp": amp, "phi_null": null, "phi_e": early}


def instance(name, cell, cell_ports, nodes):
    """An instance line, each port of the cell given its node by name."""
    if missing := [port for port in cell_ports if port not in nodes]:
        raise StudyError(f"the study has no node for the port {', '.join(missing)} of {cell}")
    return f"{name:<10} {' '.join(nodes[port] for port in cell_ports)} {cell}"


def deck(half, azswitch, bias_text, corner, target_mv):
    """The deck body of one run, for spice.run at the corner."""
    vdd, vref = corner.vdd, corner.vcm + target_mv / 1e3
    half_nodes = {"VDD": "vdd", "VSS": "0", "INP": "cm", "INN": "out", "OUT": "out", "HALF_OUT": "half_out",
                  "HOLD": "hold", "VREF": "vref", "PHI_AMP": "phi_amp", "PHIB_AMP": "phib_amp",
                  "PHI_NULL": "phi_null", "PHIB_NULL": "phib_null", "VPT": "vpt", "VPC": "vpc", "VNC": "vnc",
                  "VNT": "vnt"}
    azswitch_nodes = {"IN": "half_out", "HOLD": "hold", "PHI_E": "phi_e", "VDD": "vdd", "VSS": "0"}
    bias_nodes = {"VDD": "vdd", "VSS": "0", "VPT": "vpt", "VPC": "vpc", "VNC": "vnc", "VNT": "vnt",
                  "VREF": "vref_standin"}
    sources = []
    for node, points in phases(vdd).items():
        sources.append(f"V{node:<9} {node:<10} 0          {pwl(points)}")
        if node != "phi_e":
            complement = node.replace("phi_", "phib_")
            sources.append(f"V{complement:<9} {complement:<10} 0          "
                           f"{pwl([(seconds, vdd - volts) for seconds, volts in points])}")
    count = round(GRID_SPAN_S / GRID_S)
    grid = pwl([(CHANGE_S - EDGE_S + index * GRID_S, 0) for index in range(count + 1)])
    measures = [
        f"meas tran out_before find v(out) at={CHANGE_S:.12g}",
        f"meas tran half_before find v(half_out) at={CHANGE_S:.12g}",
        f"meas tran half_settling find v(half_out) at={CHANGE_S - SETTLING_S:.12g}",
        f"meas tran out_high max v(out) from={CHANGE_S:.12g} to={END_S:.12g}",
        f"meas tran out_low min v(out) from={CHANGE_S:.12g} to={END_S:.12g}",
        f"meas tran out_after find v(out) at={END_S:.12g}",
    ]
    return f"""* phase_step
{half}
{azswitch}
{bias_text}
Vdd        vdd        0          {vdd:g}
Vcm        cm         0          {corner.vcm:g}
Vref       vref       0          {vref:.6g}

* The stand-in's own VREF is left on a net of its own.
{instance("Xbias", BIAS_CELL, ports(bias_text, BIAS_CELL, "the bias stand-in"), bias_nodes)}

{instance("Xhalf", HALF_CELL, ports(half, HALF_CELL, "the half's netlist"), half_nodes)}
{instance("Xsample", AZSWITCH_CELL, ports(azswitch, AZSWITCH_CELL, "the sampling path's netlist"), azswitch_nodes)}
Cload      out        0          {corner.cload:g}

* Other half, on OUT while this half nulls
Sother     out        cm         phi_null   0          other_half
.model other_half sw vt={vdd / 2:g} vh=0 ron=1 roff=1e12

* Phases
{chr(10).join(sources)}

* Time grid, whose corners are breakpoints
Vgrid      grid       0          {grid}

* The hold node starts at VREF, where nulling will leave it.
.ic v(hold)={vref:.6g}

.control
tran {STEP_S:g} {END_S + STEP_S:.12g} 0 {STEP_S:g}
{chr(10).join(measures)}
print out_before half_before half_settling out_high out_low out_after
.endc
"""


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

FIGURES = ("out_before", "half_before", "half_settling", "out_high", "out_low", "out_after")


def step(high, low):
    """The larger deviation in magnitude, with its sign; a tie reads as the rise."""
    return high if abs(high) >= abs(low) else low


def figures(found, target_mv):
    """{figure: value} in mV of one run's printed values, which must show a settled nulling level as asked."""
    if missing := [name for name in FIGURES if name not in found]:
        raise StudyError(f"the run printed no {', '.join(missing)}")
    before = found["out_before"]
    drift = found["half_before"] - found["half_settling"]
    actual = found["half_before"] - before
    if abs(drift) > DRIFT_LIMIT_V:
        raise StudyError(f"HALF_OUT moved by {drift * 1e3:.4g} mV over the last {SETTLING_S * 1e6:g} us of nulling, "
                         f"more than {DRIFT_LIMIT_V * 1e3:g} mV")
    if abs(actual - target_mv / 1e3) > DIFFERENCE_TOLERANCE_V:
        raise StudyError(f"the nulling level lies {actual * 1e3:.4g} mV from OUT, not within "
                         f"{DIFFERENCE_TOLERANCE_V * 1e3:g} mV of {target_mv:g} mV")
    return {"difference_mv": actual * 1e3, "drift_mv": drift * 1e3,
            "step_mv": step(found["out_high"] - before, found["out_low"] - before) * 1e3,
            "after_mv": (found["out_after"] - before) * 1e3}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Result:
    corner: Corner
    arrangement: str
    target_mv: int
    figures: dict
    seconds: float


def label(arrangement, target_mv):
    return f"{arrangement}_{-target_mv}mv"


def study(folder, half_path=HALF, azswitch_path=AZSWITCH, bias_path=BIAS_DECK, limits=LIMITS,
          corner_names=CORNERS, differences=DIFFERENCES, arrangements=tuple(ARRANGEMENTS)):
    """A Result for every corner, arrangement and difference, each run in a folder of its own."""
    half = read(half_path, "half's netlist")
    azswitch = read(azswitch_path, "sampling path's netlist")
    bias_text = bias(bias_path)
    texts = {arrangement: arranged(half, arrangement, str(half_path)) for arrangement in arrangements}
    jobs = [(corner, arrangement, target_mv) for corner in corners(limits, corner_names)
            for arrangement in arrangements for target_mv in differences]

    def run(job):
        corner, arrangement, target_mv = job
        place = Path(folder) / corner.name / label(arrangement, target_mv)
        started = time.monotonic()
        found = spice.run(deck(texts[arrangement], azswitch, bias_text, corner, target_mv), place, corner.process,
                          corner.temp)
        seconds = time.monotonic() - started
        try:
            return Result(corner, arrangement, target_mv, figures(found, target_mv), seconds)
        except StudyError as error:
            raise StudyError(f"{place}: {error}") from None

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run, job) for job in jobs]
        results, failures = [], []
        for future in futures:
            try:
                results.append(future.result())
            except (StudyError, spice.SpiceError) as error:
                failures.append(str(error))
    if failures:
        raise StudyError(f"{len(failures)} of {len(jobs)} runs failed\n" + "\n".join(failures))
    return results


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]


def report(results, cc, cc_null, folder, netlists):
    """The study's text report."""
    corners_run = list({result.corner.name: result.corner for result in results}.values())
    arrangements = sorted({result.arrangement for result in results})
    targets = list(dict.fromkeys(result.target_mv for result in results))
    if len({(corner.vcm, corner.cload) for corner in corners_run}) != 1:
        raise StudyError("the corners differ in vcm or cload, which the report gives once")
    vcm, cload = corners_run[0].vcm, corners_run[0].cload
    lines = [
        "Phase-change step of ppaz_half",
        "",
        f"The half runs alone in unity gain into {cload * 1e12:g} pF with INP at vcm, {vcm:g} V, biased by the "
        f"loop bench's bias stand-in. It amplifies from the operating point for {START_S * 1e6:g} us and nulls for "
        f"{NULLING_S * 1e6:g} us, while an ideal switch holds OUT at vcm in place of the other half. PHI_E then "
        f"falls, the phases swap {EARLY_S * 1e9:g} ns later with {EDGE_S * 1e9:g} ns edges and a "
        f"{GAP_S * 1e9:g} ns gap, and OUT is read until {WINDOW_S * 1e6:g} us after PHI_AMP has risen. VREF comes "
        "from a source of the study, below vcm by the target difference, and the stand-in's own VREF is left "
        "unconnected. The MOS models follow each corner, while the MiM capacitors stay at the kit's typical "
        "capacitance. The corners are "
        + ", ".join(f"{corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C)" for corner in corners_run)
        + ".",
        "",
        "The arrangements are the following.",
    ]
    lines += [f"  {name}  {ARRANGEMENTS[name]}" for name in arrangements]
    lines += [
        "",
        "The step is the largest deviation of OUT from its level just before PHI_E falls, sign kept, from that fall "
        f"to {WINDOW_S * 1e6:g} us after PHI_AMP has risen. OUT after is the deviation at the end of that window. "
        "The difference is the settled HALF_OUT less OUT just before PHI_E falls.",
        "",
        f"{'corner':<9} {'arrangement':>11} {'target mV':>10} {'difference mV':>14} {'step mV':>9} "
        f"{'OUT after uV':>13}",
    ]
    for result in results:
        found = result.figures
        lines.append(f"{result.corner.name:<9} {result.arrangement:>11} {result.target_mv:>10d} "
                     f"{found['difference_mv']:>14.2f} {found['step_mv']:>9.2f} {found['after_mv'] * 1e3:>13.1f}")

    # Hand estimates
    share_t4 = cc_null / (cc + cc_null)
    share_s2 = cc / (cc + cload)
    compare_t4 = {"a", "b"} <= set(arrangements)
    compare_s2 = "c" in arrangements
    if compare_t4 or compare_s2:
        lines += [
            "",
            f"From the MiM units at the kit's typical capacitance, Cc is {cc * 1e12:.3f} pF and Cc_null "
            f"{cc_null * 1e12:.3f} pF. Design review, section 3, item T4, puts the step that a connected Cc_null "
            f"adds at Cc_null / (Cc + Cc_null) of the difference, about 0.17 for the plan's capacitors and "
            f"{share_t4:.3f} for the built ones. It is set against b less a, which also holds whatever a alone "
            "picks up in the non-overlap gap, where a leaves GATE_N with neither capacitor. Design review, section 2, "
            f"item S2, puts the step of c by charge sharing at Cc / (Cc + cload) of the difference, {share_s2:.3f} "
            "here. Each estimate takes the actual difference, and each ratio is the simulated step over its estimate.",
            "",
        ]
        heading = f"{'corner':<9} {'target mV':>10}"
        if compare_t4:
            heading += f" {'b - a mV':>9} {'T4 mV':>7} {'ratio':>6}"
        if compare_s2:
            heading += f" {'c mV':>7} {'S2 mV':>7} {'ratio':>6}"
        lines.append(heading)
        runs = {(result.corner.name, result.arrangement, result.target_mv): result.figures for result in results}
        for corner in corners_run:
            for target_mv in targets:
                row = f"{corner.name:<9} {target_mv:>10d}"
                if compare_t4:
                    a, b = runs[(corner.name, "a", target_mv)], runs[(corner.name, "b", target_mv)]
                    added = b["step_mv"] - a["step_mv"]
                    estimate = share_t4 * b["difference_mv"]
                    row += f" {added:>9.2f} {estimate:>7.2f} {added / estimate:>6.2f}"
                if compare_s2:
                    c = runs[(corner.name, "c", target_mv)]
                    estimate = share_s2 * c["difference_mv"]
                    row += f" {c['step_mv']:>7.2f} {estimate:>7.2f} {c['step_mv'] / estimate:>6.2f}"
                lines.append(row)

    # Runs
    seconds = [result.seconds for result in results]
    lines += [
        "",
        f"The {len(results)} transients ran in {folder}, {WORKERS} at a time, and took "
        f"{statistics.mean(seconds):.1f} s each on average and {max(seconds):.1f} s at most. They read "
        + " and ".join(f"{Path(path).name} (SHA-256 {digest(path)})" for path in netlists) + ".",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Output step of ppaz_half when it rejoins OUT")
    parser.add_argument("--folder", required=True, help="run folder, one ngspice run a folder under it")
    parser.add_argument("--report", required=True, help="file to write the report to")
    parser.add_argument("--half", default=str(HALF), help=f"netlist that holds .subckt {HALF_CELL}")
    parser.add_argument("--azswitch", default=str(AZSWITCH), help=f"netlist that holds .subckt {AZSWITCH_CELL}")
    parser.add_argument("--bias", default=str(BIAS_DECK), help=f"deck that holds .subckt {BIAS_CELL}")
    parser.add_argument("--limits", default=str(LIMITS), help="limits file whose corners are run")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="run only this corner (may be repeated)")
    parser.add_argument("--arrangement", action="append", choices=tuple(ARRANGEMENTS),
                        help="run only this arrangement (may be repeated)")
    parser.add_argument("--difference-mv", action="append", type=int, choices=DIFFERENCES,
                        help="run only this target difference in mV (may be repeated)")
    options = parser.parse_args(argv)
    corner_names = tuple(options.corner or CORNERS)
    arrangements = tuple(options.arrangement or ARRANGEMENTS)
    differences = tuple(options.difference_mv or DIFFERENCES)
    try:
        results = study(options.folder, options.half, options.azswitch, options.bias, options.limits, corner_names,
                        differences, arrangements)
        half = read(options.half, "half's netlist")
        text = report(results, capacitance(half, "xcc", options.half), capacitance(half, "xcc_null", options.half),
                      options.folder, (options.half, options.azswitch))
    except (StudyError, spice.SpiceError) as error:
        print(f"phase_step.py: {error}", file=sys.stderr)
        return 1
    Path(options.report).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())

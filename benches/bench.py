# ==============================================================================
# bench.py                   Shared steps of the command benches
# ==============================================================================

import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bluprim import spice, splice  # noqa: E402

# At a point that Newton's method misses, ngspice tries gmin stepping, source
# stepping and a transient operating point in turn, warning of each aid that
# fails. The stepping aids end on a full Newton solution, so their warnings
# alone void no run. The transient aid stops where its ramp ends, which on the
# half's stand-ins left the output up to 0.8 mV from the DC solution, so a run
# that needed it is void.
AID_FAILED = re.compile(r"(?im)^\s*warning: ((dynamic|true) gmin stepping failed|source stepping failed"
                        r"|singular matrix:.*)$")
TRANSIENT_AID = re.compile(r"(?im)^\s*note: transient op started")


class BenchError(RuntimeError):
    """A run whose figures must not be printed."""


# ------------------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Corner:
    """What signoff gives a command bench's run: the supply, the model header, the netlist and the run folder."""

    vdd: float
    header: Path
    netlist: Path
    folder: Path


def number(name):
    """A corner value in volts from its SIGNOFF_ variable."""
    text = os.environ.get(name, "")
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"{name} is {text!r}, not a level in volts")
    return value


def path(name):
    """A file or folder that signoff names in a SIGNOFF_ variable."""
    text = os.environ.get(name)
    if not text:
        raise BenchError(f"{name} is not set")
    found = Path(text)
    if not found.exists():
        raise BenchError(f"{name} names {found}, which is missing")
    return found.resolve()


def corner():
    return Corner(number("SIGNOFF_VDD"), path("SIGNOFF_HEADER"), path("SIGNOFF_NETLIST"), path("SIGNOFF_DIR"))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def preamble(title, header, cell_file, **parameters):
    """A deck's first lines: its title, the model header, the corner's parameters and the bench's cell file.

    The parameters come from the corner, since ngspice keeps a parameter's last definition.
    """
    values = " ".join(f"{name}={value}" for name, value in parameters.items())
    return f'* {title}\n.include "{header}"\n.param {values}\n.include "{cell_file}"\n'


def instance(name, flat, nodes):
    """An instance line of a cell, each port given its node by name."""
    try:
        return f"{name} {' '.join(nodes[port.upper()] for port in flat.ports)} {flat.name}"
    except KeyError as missing:
        raise BenchError(f"the bench has no node for the port {missing.args[0]} of {flat.name}") from None


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def simulate(deck, folder, name):
    """Run a deck with ngspice on one thread in the run folder; returns its log."""
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    # signoff points SPICE_USERINIT_DIR at its own start-up file. A run by
    # hand gets the project's, with one thread.
    if not environment.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text("\n".join(spice.INIT) + "\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)

    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True)
    except FileNotFoundError:
        raise BenchError("ngspice is not on the PATH") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or (fault := spice.FAULT.search(AID_FAILED.sub("", log))):
        reason = f"exit code {done.returncode}" if done.returncode else fault[0].strip()
        raise BenchError(f"ngspice failed on {folder / name}.sp: {reason}")
    if TRANSIENT_AID.search(log):
        raise BenchError(f"ngspice reached a point of {folder / name}.sp only by a transient run, "
                         "which need not end on the DC solution")
    return log


def readings(log, names):
    """{name: value} of a run's printed values, each of names among them."""
    found = spice.values(log)
    if missing := [name for name in names if name not in found]:
        raise BenchError(f"the run printed no {', '.join(missing)}")
    return found


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(script, work, supply="vdd"):
    """Print the supply and the figures that work returns as (vdd, {figure: value}); the exit code."""
    try:
        vdd, found = work()
    except (BenchError, splice.NetlistError, spice.SpiceError) as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    print(f"{supply} = {vdd:g}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0

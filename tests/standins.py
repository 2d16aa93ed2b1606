# ==============================================================================
# standins.py                Rows, stand-ins and runs shared by bench tests
# ==============================================================================

import cmath
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bluprim import spice

ROOT = Path(__file__).resolve().parent.parent

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", re.I)


# ------------------------------------------------------------------------------
# Text
# ------------------------------------------------------------------------------

def spliced(text, pattern, replacement):
    """The text with one line changed; a text that no longer has that line fails the test."""
    changed, count = re.subn(pattern, replacement, text, flags=re.M | re.I)
    assert count == 1, f"the text should have one line matching {pattern}"
    return changed


def number(word):
    """A SPICE value with its scale suffix, such as 4.7p."""
    match = VALUE.fullmatch(word)
    assert match, f"{word} is not a value"
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1)


# ------------------------------------------------------------------------------
# Loop gain by hand
# ------------------------------------------------------------------------------

def crossing(gain):
    """The frequency at which |T| falls through 1, by bisection from 1 Hz to 1 GHz, and the phase margin there."""
    low, high = 1.0, 1e9
    assert abs(gain(low)) > 1 > abs(gain(high)), "the hand loop gain should cross 0 dB once in the sweep"
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    return low, 180 + math.degrees(cmath.phase(gain(low)))


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def specs(configuration):
    """{row: spec} of a configuration and its locked limits."""
    found = []
    for name in (f"{configuration}.limits.toml", f"{configuration}.toml"):
        found += tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", [])
    return {spec["name"]: spec for spec in found}


def limit(configuration, rows, row):
    """A row's figure, the side of its bound and the bound, from a configuration and its locked limits."""
    figure, side = rows[row]
    found = specs(configuration).get(row)
    assert found, f"the configuration has no row {row}"
    assert found["figure"] == figure, f"row {row} of the configuration judges {found['figure']}, not {figure}"
    assert side in found, f"row {row} of the configuration has no {side}"
    return figure.split(".", 1)[1], side, found[side]


def met(found, row, configuration):
    """Whether a run's figures meet both bounds of a configuration's row as signoff judges it.

    A missing figure fails, and so does a lone max met only by a negative value.
    """
    spec = specs(configuration)[row]
    name = spec["figure"].split(".", 1)[1].lower()
    if name not in found:
        return False
    least = spec.get("min", 0 if "max" in spec else -math.inf)
    return least <= found[name] <= spec.get("max", math.inf)


def judged(found, bound):
    """Whether a run's figures meet a row's (name, side, bound) as signoff judges it.

    A missing figure fails, and so does a lone max met only by a negative value.
    """
    name, side, value = bound
    if name not in found:
        return False
    return found[name] >= value if side == "min" else 0 <= found[name] <= value


# ------------------------------------------------------------------------------
# Stand-ins
# ------------------------------------------------------------------------------

def parameters(text):
    """{name: value} of the stand-in's .param lines."""
    return {name.lower(): number(value) for name, value in re.findall(r"(?im)^\.param\s+(\w+)\s*=\s*(\S+)\s*$", text)}


def with_parameters(text, values):
    """The stand-in with some .param values set."""
    for name, value in values.items():
        text = spliced(text, rf"^(\.param\s+{name}\s*=\s*)\S+$", rf"\g<1>{value:.9e}")
    return text


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def pooled(cases, attempt, folder, workers):
    """Each case's run through attempt, a few at a time, as a lookup by name that waits for its run."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(attempt, name, folder / name, *case) for name, case in cases.items()}
        yield lambda name: (futures[name].result(), folder / name)
        for future in futures.values():
            future.cancel()


def attempts(deck, kit, loads="", ideal_devices=""):
    """The attempt function of a bench deck's cases, for pooled.

    A case named in kit runs on the kit's models, and every other on ideal
    devices. Each run is the case's stand-in, the loads, the ideal devices
    where the case takes them, the deck without its title and .end, and the
    case's own closing lines. An attempt returns the run's figures, or the
    error that ended it and the figures its log holds.
    """
    body = "\n".join(line for line in Path(deck).read_text().splitlines()[1:] if line.strip().lower() != ".end")

    def attempt(name, folder, standin, after):
        simulate, devices = (spice.run, "") if name in kit else (run_ideal, ideal_devices)
        try:
            return simulate(standin + loads + devices + body + after, folder), None
        except spice.SpiceError as error:
            try:
                return spice.values((folder / "run.log").read_text()), error
            except (OSError, spice.SpiceError):
                return {}, error
    return attempt


def figures(runs, name):
    """The figures of a run that must succeed."""
    (found, error), _ = runs(name)
    assert error is None, f"run {name} failed: {error}"
    return found


def header(folder, corner="tt", temp=27):
    """A model header for a command bench, as signoff writes one for a corner."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(f"{spice.library(corner)}\n.temp {temp}\n")
    return path


def command(script, *arguments, timeout=300, **variables):
    """A command bench's run from the project's root, with only the SIGNOFF_ variables given that are not None."""
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update({f"SIGNOFF_{name}": str(value) for name, value in variables.items() if value is not None})
    return subprocess.run([sys.executable, str(script), *map(str, arguments)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=timeout)


def printed(done):
    """The figures that a command printed, which must have succeeded."""
    assert done.returncode == 0, done.stderr
    return spice.values(done.stdout)


def refused(done, words):
    """A command that must have failed, with words in its message."""
    assert done.returncode != 0, done.stdout
    assert words in done.stderr, done.stderr


def run_ideal(deck, folder, timeout=600):
    """As spice.run, with the same start-up lines and reading of the log, but without the kit's models."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(spice.INIT) + "\n")
    (folder / "run.sp").write_text(f"* ideal run\n.temp 27\n{deck}\n.end\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True,
                              timeout=timeout)
    except FileNotFoundError as error:
        raise spice.SpiceError("ngspice is not on the PATH") from error
    except subprocess.TimeoutExpired as error:
        raise spice.SpiceError(f"ngspice did not finish in {timeout} s") from error
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode or (fault := spice.FAULT.search(log)):
        reason = f"exit code {done.returncode}" if done.returncode else fault[0].strip()
        raise spice.SpiceError(f"ngspice failed in {folder}: {reason}")
    return spice.values(log)

# ==============================================================================
# standins.py                Rows and stand-in parameters shared by bench tests
# ==============================================================================

import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bluprim import spice

from test_half_benches import number, spliced

ROOT = Path(__file__).resolve().parent.parent


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def limit(configuration, rows, row):
    """A row's figure, the side of its bound and the bound, from a configuration and its locked limits."""
    figure, side = rows[row]
    specs = []
    for name in (f"{configuration}.limits.toml", f"{configuration}.toml"):
        specs += tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", [])
    found = [spec for spec in specs if spec["name"] == row]
    assert found, f"the configuration has no row {row}"
    assert found[0]["figure"] == figure, f"row {row} of the configuration judges {found[0]['figure']}, not {figure}"
    assert side in found[0], f"row {row} of the configuration has no {side}"
    return figure.split(".", 1)[1], side, found[0][side]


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


def figures(runs, name):
    """The figures of a run that must succeed."""
    (found, error), _ = runs(name)
    assert error is None, f"run {name} failed: {error}"
    return found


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

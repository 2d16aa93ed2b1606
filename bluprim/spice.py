# ==============================================================================
# spice.py                   ngspice runs on the kit's models
# ==============================================================================

import math
import os
import re
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
FAULT = re.compile(r"(?im)^\s*(error\b|fatal\b|.*simulation\(s\) aborted|.*timestep too small|.*singular matrix|.*failed!?\s*$)")

# The start-up lines that the kit's models expect of ngspice.
INIT = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1", "set numdgt=10"]


class SpiceError(RuntimeError):
    """An ngspice run whose results must not be read."""


def library(corner="tt"):
    """The lines of the kit's model library section for a corner, each included file under its full path.

    ngspice's .lib reads the files of every section of the library to pick one, which takes about 5 s of each
    run; the section's own lines take a fraction of a second and load the same models, as signoff's header does.
    """
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the kit's models can't be found")
    path = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not path.is_file():
        raise SpiceError(f"the kit's model library {path} is missing")
    lines, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".lib", corner]:
            inside = True
        elif words[:2] == [".endl", corner] and inside:
            return "\n".join(lines)
        elif inside and words and words[0].lower() in (".include", ".inc", ".lib"):
            lines.append(" ".join([words[0], str(path.parent / words[1].strip("'\"")), *words[2:]]))
        elif inside:
            lines.append(line)
    raise SpiceError(f"the kit's model library {path} has no complete section {corner}")


def run(deck, folder, corner="tt", temp=27, timeout=600):
    """Run a deck body with the kit's models at a corner, in its own folder. Returns {name: value} of its printed figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(INIT) + "\n")
    text = f"* bluprim run at {corner}\n{library(corner)}\n.temp {temp}\n{deck}\n.end\n"
    (folder / "run.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not on the PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"ngspice did not finish in {timeout} s") from error
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode or (fault := FAULT.search(log)):
        reason = f"exit code {done.returncode}" if done.returncode else fault[0].strip()
        raise SpiceError(f"ngspice failed in {folder}: {reason}")
    return values(log)


def values(log):
    """{name: value} of every 'name = number' line; a name printed twice keeps its last value."""
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    if not found:
        raise SpiceError("the run printed no figure")
    if bad := [name for name, value in found.items() if not math.isfinite(value)]:
        raise SpiceError(f"the figures {', '.join(bad)} are not finite")
    return found

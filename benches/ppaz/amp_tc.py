# ==============================================================================
# amp_tc.py                  ppaz_amp with the xhigh_po coefficient restored
# ==============================================================================
# A study outside CI, on the schematic (Design review, section 3, item T2).
# The kit's combined models drop the xhigh_po body's temperature coefficient,
# which sets bias_ref's unit current and the halves' degeneration. Each
# temperature gets a copy of the amplifier's netlist with every body length
# scaled by the coefficient there, and signoff runs the supply bench at 125 C
# and the loop bench at -40 C at the three corners' processes and passives,
# on the copy and on the netlist as built. Each corner runs at its own supply,
# and the supply bench's crossing row adds 1.62 and 1.98 V.

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "bias"))

from restore_tc import NetlistError, scale, scaled  # noqa: E402

NETLIST = ROOT / "build" / "spice" / "ppaz_amp.spice"
LIMITS  = ROOT / "signoff" / "ppaz.limits.toml"
CONFIG  = "signoff/ppaz.toml"
CORNERS = "tt,ss_hot,ff_cold"
JOBS    = 2

# Bench, temperature and the figures read, with the row's bound
RUNS = [
    ("supply",    125, {"idd_ua": ("max", 150)}),
    ("loop",      -40, {"ugf_a_mhz": ("min", 1.0), "ugf_b_mhz": ("min", 1.0), "pm_a_deg": ("min", 55),
                        "pm_b_deg": ("min", 55), "gain_a_db": ("min", 80), "gain_b_db": ("min", 80)}),
]

# signoff sim prints each run as "BENCH CORNER temp=T: name=value, ..."
PRINTED = re.compile(r"^(\w+) (\w+)((?: \w+=\S+)*): (.*)$")


class StudyError(RuntimeError):
    """A run whose figures must not be reported."""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(bench, temp, netlist, folder):
    """{(corner, supply): {figure: value}} of one bench at one temperature on one netlist.

    A run at the corner's own supply has no vdd in signoff's line, and is keyed by the corner's supply. A run
    that printed no figure is left out, and shows as unprinted in the report.
    """
    command = ["signoff", "sim", CONFIG, bench, "-D", f"amp_netlist={netlist}", "--corner", CORNERS,
               "--at", f"temp={temp}", "--schematic", "--out", str(folder), "-j", str(JOBS)]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise StudyError("signoff is not on the PATH") from None
    found, vdd = {}, supplies()
    for line in done.stdout.splitlines():
        match = PRINTED.match(line)
        if not match or match[1] != bench:
            continue
        where = dict(pair.split("=") for pair in match[3].split())
        key = (match[2], float(where.get("vdd", vdd.get(match[2], "nan"))))
        values = {}
        for pair in match[4].split(", "):
            name, _, value = pair.partition("=")
            try:
                values[name] = float(value)
            except ValueError:
                raise StudyError(f"{bench} at {match[2]} printed {pair!r}, which is no figure") from None
        found[key] = values
    if not found:
        raise StudyError(f"{bench} at {temp} C gave no figures:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return found


def restored(temp, folder):
    """The amplifier's netlist with its bodies scaled for temp, written into folder."""
    path = folder / f"ppaz_amp_{temp:+d}C.spice"
    text, count = scaled(NETLIST.read_text(), scale(temp))
    path.write_text(text)
    return path, count


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def supplies():
    """{corner: vdd} of the specification's corners."""
    return {corner["name"]: corner["vdd"] for corner in tomllib.loads(LIMITS.read_text())["corner"]}


def study(folder):
    if not NETLIST.is_file():
        raise StudyError(f"{NETLIST} is missing; run make schematics first")
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"{'bench':10s} {'corner':8s} {'temp C':>6s} {'vdd V':>6s} {'figure':10s} {'dropped':>9s} "
             f"{'restored':>9s} {'limit':>9s}"]
    for bench, temp, figures in RUNS:
        path, count = restored(temp, folder)
        dropped = simulate(bench, temp, NETLIST.relative_to(ROOT), folder / f"{bench}_dropped")
        kept = simulate(bench, temp, path.resolve(), folder / f"{bench}_restored")
        for corner, vdd in sorted({*dropped, *kept}, key=lambda key: (CORNERS.split(",").index(key[0]), key[1])):
            for figure, (side, bound) in figures.items():
                values = [found.get((corner, vdd), {}).get(figure) for found in (dropped, kept)]
                text = ["unprinted" if value is None else f"{value:.3f}" for value in values]
                lines.append(f"{bench:10s} {corner:8s} {temp:6d} {vdd:6.2f} {figure:10s} {text[0]:>9s} "
                             f"{text[1]:>9s} {side + ' ' + format(bound, 'g'):>9s}")
        lines.append(f"{bench} at {temp} C: {count} bodies scaled by {scale(temp):.6f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="ppaz_amp's supply and loop with the xhigh_po coefficient restored")
    parser.add_argument("--folder", required=True, help="folder of the runs")
    options = parser.parse_args(argv)
    try:
        print(study(Path(options.folder).resolve()))
    except (StudyError, NetlistError, OSError) as error:
        print(f"amp_tc.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

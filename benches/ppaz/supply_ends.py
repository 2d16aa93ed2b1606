# ==============================================================================
# supply_ends.py             Reference and half at the supply's two ends
# ==============================================================================

# A study outside CI. The half amplifies in unity gain at vcm, biased by
# bias_ref itself, with every res_xhigh_po body of the reference scaled by the
# coefficient that the kit's combined models drop (architecture section 4.5).
# Each end runs twice, with the coefficient and without it.

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "bias"))

from bluprim import spice, splice  # noqa: E402
from restore_tc import scale, scaled  # noqa: E402

KIT       = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A", "libs.tech", "combined")
REFERENCE = ROOT / "build" / "spice" / "bias_ref.spice"
HALF      = ROOT / "build" / "spice" / "ppaz_half.spice"
VCM       = 0.3            # V, the amplifier corners' common mode
HOLD      = 0.25           # V, the hold node at its nulled level
FIGURES   = ("unit_ua", "iq_ua", "gm_main_us", "half_ua", "reference_ua")

# The two ends of section 4.3, process with its passives, temperature and supply.
ENDS = {"fast_hot":  ("ff", "low", 125.0, 1.98),
        "slow_cold": ("ss", "high", -40.0, 1.62)}

# The architecture's budget at tt, in uA, of what neither the reference nor
# the two halves carry: the clock generator and its drivers.
CLOCK_UA  = 1.0


class StudyError(RuntimeError):
    """A run whose figures must not be reported."""


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def header(process, passives, temp):
    """The model lines of one end, as signoff writes them for a corner."""
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{passives}.spice",
             f"continuous/parameters_cap_{passives}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors",
                                                             "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{passives}__cap_{passives}.spice", f"rescap/res_{passives}__cap_{passives}__lin.spice"]
    missing = [name for name in files if not (KIT / name).is_file()]
    if missing:
        raise StudyError(f"the kit's model files {', '.join(missing)} are missing under {KIT}")
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {KIT / name}" for name in files]
    return "\n".join(lines + [".option gmin=1e-15", f".temp {temp:g}"])


def devices(path, cell, wanted):
    """Paths of the half's MOS units that wanted picks, in ngspice's @ form under the instance xhalf."""
    flat = splice.cell(path, cell)
    found = [device for device in flat.devices if wanted(device)]
    if not found:
        raise StudyError(f"{cell} holds no device of the kind asked")
    return [f"@m.xhalf.{device.path.lower().replace('/', '.')}.msky130_fd_pr__{device.kind}_01v8"
            for device in found]


def deck(reference, half, process, passives, temp, vdd):
    """The study's deck at one end, the reference's netlist already scaled or not."""
    output = devices(HALF, "ppaz_half", lambda d: d.kind == "nfet" and d.gate == "GATE_N"
                     and d.ends == {"VSS", "HALF_OUT"})
    main = devices(HALF, "ppaz_half", lambda d: d.kind == "pfet" and d.gate == "INPUT")
    iq = " + ".join(f"{name}[id]" for name in output)
    gm = " + ".join(f"{name}[gm]" for name in main)
    return f"""* supply_ends {process} {passives} {temp:g} C {vdd:g} V
{header(process, passives, temp)}
{reference}
{half}

* Supplies, the reference's apart from the half's
Vreference vdd_ref   0         {vdd:g}
Vhalf      vdd_half  0         {vdd:g}
Vcm        cm        0         {VCM:g}
Vhold      hold      0         {HOLD:g}
Cload      out       0         10p

* Reference, half and the bench copy of the nfet unit
xref       vdd_ref 0 vpt vpc vnc vnt vref bias_ref
xhalf      vdd_half 0 cm out out half_out hold vref vdd_half 0 0 vdd_half vpt vpc vnc vnt ppaz_half
Xn_unit    n_stack   vnt       0         0     sky130_fd_pr__nfet_01v8 w=1 l=2
Xn_cascode n_drain   vnc       n_stack   0     sky130_fd_pr__nfet_01v8 w=1 l=2
Vn_meter   vdd_ref   n_drain   0

.control
op
let unit_ua      = i(vn_meter) * 1e6
let iq_ua        = ({iq}) * 1e6
let gm_main_us   = ({gm}) * 1e6
let half_ua      = -i(vhalf) * 1e6
let reference_ua = -i(vreference) * 1e6 - unit_ua
print unit_ua iq_ua gm_main_us half_ua reference_ua
.endc
.end
"""


# ------------------------------------------------------------------------------
# Runs and arithmetic
# ------------------------------------------------------------------------------

def run(text, folder):
    """{figure: value} of one deck's run in its own folder."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(spice.INIT) + "\n")
    (folder / "study.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "study.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=600)
    except FileNotFoundError as error:
        raise StudyError("ngspice is not on the PATH") from error
    except subprocess.TimeoutExpired as error:
        raise StudyError(f"ngspice did not finish in 600 s in {folder}") from error
    log = done.stdout + done.stderr
    (folder / "study.log").write_text(log)
    if done.returncode:
        raise StudyError(f"ngspice failed in {folder} with exit code {done.returncode}")
    return readings(log)


def readings(log):
    """The study's figures from a log; each must be printed once as a finite number."""
    found = {}
    for name in FIGURES:
        values = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", log)
        if len(values) != 1:
            raise StudyError(f"the log prints {name} {len(values)} times, not once")
        try:
            value = float(values[0])
        except ValueError:
            raise StudyError(f"{name} = {values[0]} is not a number") from None
        if not math.isfinite(value):
            raise StudyError(f"{name} = {values[0]} is not finite")
        found[name] = value
    return found


def forecast(figures):
    """The amplifier's supply current in uA: both halves, the reference with its own bench copy left out, the clock."""
    return 2 * figures["half_ua"] + figures["reference_ua"] + CLOCK_UA


def study(folder):
    for path in (REFERENCE, HALF):
        if not path.is_file():
            raise StudyError(f"{path} is missing; run make first")
    reference, half = REFERENCE.read_text(), HALF.read_text()
    lines = [f"{'end':10s} {'coefficient':12s} {'unit uA':>8s} {'Iq uA':>8s} {'gm_main uS':>11s} "
             f"{'half uA':>8s} {'ref uA':>8s} {'forecast uA':>12s}"]
    for end, (process, passives, temp, vdd) in ENDS.items():
        for restored in (False, True):
            text = scaled(reference, scale(temp))[0] if restored else reference
            found = run(deck(text, half, process, passives, temp, vdd),
                        folder / f"{end}_{'restored' if restored else 'dropped'}")
            lines.append(f"{end:10s} {'restored' if restored else 'dropped':12s} {found['unit_ua']:8.3f} "
                         f"{found['iq_ua']:8.2f} {found['gm_main_us']:11.1f} {found['half_ua']:8.2f} "
                         f"{found['reference_ua']:8.2f} {forecast(found):12.1f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="bias_ref and ppaz_half at the supply current's two ends")
    parser.add_argument("--folder", required=True, help="folder of the runs")
    options = parser.parse_args(argv)
    try:
        print(study(Path(options.folder)))
    except (StudyError, splice.NetlistError, spice.SpiceError) as error:
        print(f"supply_ends.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

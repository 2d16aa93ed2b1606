# ==============================================================================
# sizing_half.py             Amplifier half sized from kit operating points
# ==============================================================================

import argparse
import dataclasses
import math
import sys
import tempfile
from pathlib import Path

from . import spice, tech
from .sizing import LIMITS, SizingError, corners, each_corner, figure, hold_array, read_kit, simulate

# ------------------------------------------------------------------------------
# Budget and fixed choices
# ------------------------------------------------------------------------------
# Currents are counted in units of the bias reference's 1 uA. Architecture
# section 4.3 budgets the main tail at 8 uA and the folded-cascode top sources
# at 5 uA; the top sources carry 2 units each here so that every sink is a
# whole 8 units.

UNIT           = 1e-6           # A
MAIN_TAIL      = 8              # units
BRANCH         = 2              # units in each folded-cascode branch
STACK          = 2              # units in each class-AB stack
FLOATING       = 1              # units in each floating device at rest
OUTPUT_FINGERS = 12             # fingers of each output device

PMOS_UNIT      = (2.0, 1.0)     # um, W and L of one pfet source finger at one unit
NMOS_UNIT      = (1.0, 2.0)     # um, the same of one nfet sink finger
MAIN_FINGER    = (5.0, 0.5)     # um
AUX_FINGER     = (1.0, 2.0)     # um
NLOOP_FINGER   = (2.0, 0.5)     # um, nfet class-AB loop
PLOOP_FINGER   = (2.0, 0.15)    # um, pfet class-AB loop, short for headroom

VCM            = 0.3            # V, the benches' common mode
VREF           = 0.25           # V
FOLD           = 0.2            # V, folding nodes, for the pairs' drains
GATE_N_LEVEL   = 0.65           # V, drain of the floating pfet
OUT_LEVEL      = 0.3            # V, drains of the output devices
CASCODE_OFFSET = 0.3            # V, cascode gates beyond their sources' gates

CC             = 7e-12          # F, Miller capacitor (first review R1)
GBW_LEAST      = 1.1e6          # Hz, gm_main / (2 pi Cc) at every corner, 10 % over the 1 MHz row
GM_RATIO       = 5              # gm_main / gm_aux aimed at
GM_RATIO_BAND  = (4.0, 6.0)     # held at every corner
RANGE_LEAST    = 40e-3          # V, main-input offset the auxiliary pair must cancel
STEER_MOST     = 0.9            # of the auxiliary tail, steered at the edge of the range
MARGIN_LEAST   = 0.05           # V, source-drain voltage beyond saturation of every source

MAIN_CHOICES     = (4, 8, 12, 16)           # fingers each side, four units of a two-finger pattern
AUX_CHOICES      = (2, 4, 6, 8)             # fingers each side
AUX_TAIL_CHOICES = (3, 4, 5, 6)             # units, from 0.35 of the main tail up

NFET = tech.MODEL["nfet_01v8"]
PFET = tech.MODEL["pfet_01v8"]


# ------------------------------------------------------------------------------
# Kit operating points at one corner
# ------------------------------------------------------------------------------

def fingers(name, count, drain, gate, source, body, model, size):
    """count equal fingers of one device, as the primitives list them."""
    w, l = size
    return [f"X{name}_{k} {drain} {gate} {source} {body} {model} w={w:g} l={l:g}" for k in range(count)]


def read(name, model, quantity):
    return f"@m.x{name}_0.m{model}[{quantity}]"


def half_deck(corner):
    """The deck that reads every device of the half at its design current, and the main pairs' steering."""
    vdd, top = corner.vdd, corner.vdd - 0.7
    lines = ["", "* Supplies and levels", f"Vsupply vdd 0 {vdd:g}", f"Vcm cm 0 {VCM:g}", f"Vref ref 0 {VREF:g}",
             f"Vfold fold 0 {FOLD:g}", f"Vout out 0 {OUT_LEVEL:g}", f"Vgaten gaten 0 {GATE_N_LEVEL:g}",
             f"Vtop top 0 {top:g}"]
    reads = {}

    # Main pair, one side at half the tail
    lines += ["", "* Main devices"]
    for count in MAIN_CHOICES:
        lines += [f"Imain{count} vdd smain{count} {MAIN_TAIL / 2 * UNIT:g}"]
        lines += fingers(f"main{count}", count, "fold", "cm", f"smain{count}", f"smain{count}", PFET, MAIN_FINGER)
        reads[f"gm_main_{count}"] = f"{count} * {read(f'main{count}', PFET, 'gm')}"
        reads[f"vsg_main_{count}"] = f"v(vdd) - v(smain{count})"

    # Auxiliary devices at each tail
    lines += ["", "* Auxiliary devices"]
    for tail in AUX_TAIL_CHOICES:
        for count in AUX_CHOICES:
            name = f"aux{tail}_{count}"
            lines += [f"I{name} vdd s{name} {tail / 2 * UNIT:g}"]
            lines += fingers(name, count, "fold", "ref", f"s{name}", f"s{name}", PFET, AUX_FINGER)
            reads[f"gm_aux_{tail}_{count}"] = f"{count} * {read(name, PFET, 'gm')}"
            reads[f"vsg_aux_{tail}_{count}"] = f"v(vdd) - v(s{name})"

    # Main pairs steered by a differential input
    lines += ["", "* Main pairs for the steering sweep", "Vdiff diff 0 0",
              "Bplus plus 0 V = v(cm) + v(diff) / 2", "Bminus minus 0 V = v(cm) - v(diff) / 2"]
    for count in MAIN_CHOICES:
        lines += [f"Itail{count} vdd tail{count} {MAIN_TAIL * UNIT:g}",
                  f"Vleft{count} fold left{count} 0", f"Vright{count} fold right{count} 0"]
        lines += fingers(f"left{count}", count, f"left{count}", "plus", f"tail{count}", f"tail{count}", PFET,
                         MAIN_FINGER)
        lines += fingers(f"right{count}", count, f"right{count}", "minus", f"tail{count}", f"tail{count}", PFET,
                         MAIN_FINGER)

    # Sources and cascodes at one unit a finger
    # Each bias input is a low-voltage cascode mirror's input, whose unit
    # device sits at the same drain voltage as the sources it biases.
    lines += ["", "* Bias inputs, sources and cascodes",
              f"Ipt pt 0 {UNIT:g}", *fingers("ptcascode", 1, "pt", "pc", "ptsource", "vdd", PFET, PMOS_UNIT),
              *fingers("pt", 1, "ptsource", "pt", "vdd", "vdd", PFET, PMOS_UNIT),
              f"Int vdd nt {UNIT:g}", *fingers("ntcascode", 1, "nt", "nc", "ntsource", "0", NFET, NMOS_UNIT),
              *fingers("nt", 1, "ntsource", "nt", "0", "0", NFET, NMOS_UNIT),
              f"Bpc pc 0 V = v(pt) - {CASCODE_OFFSET:g}", f"Bnc nc 0 V = v(nt) + {CASCODE_OFFSET:g}",
              *fingers("sink", 1, "foldn", "nt", "0", "0", NFET, NMOS_UNIT),
              *fingers("ncascode", 1, "top", "nc", "foldn", "0", NFET, NMOS_UNIT),
              *fingers("source", 1, "foldp", "pt", "vdd", "vdd", PFET, PMOS_UNIT),
              *fingers("pcascode", 1, "out", "pc", "foldp", "vdd", PFET, PMOS_UNIT)]
    reads["sink_margin"] = f"v(foldn) - {read('sink', NFET, 'vdsat')}"
    reads["source_margin"] = f"v(vdd) - v(foldp) - {read('source', PFET, 'vdsat')}"
    reads["tail_vdsat"] = read("pt", PFET, "vdsat")

    # Class-AB stage, its stacks fed by bias units as in the half
    # The branch's sink stands in for the first stage, which moves both gates
    # together until the output devices carry equal currents. Two ideal
    # currents leave the gates' level free, so they are started near it.
    lines += ["", "* Class-AB stacks"]
    lines += [*fingers("stacknfeed", STACK, "stackn", "pt", "vdd", "vdd", PFET, PMOS_UNIT),
              *fingers("stacknlow", STACK, "stacknmid", "stacknmid", "0", "0", NFET, NLOOP_FINGER),
              *fingers("stacknhigh", STACK, "stackn", "stackn", "stacknmid", "0", NFET, NLOOP_FINGER),
              *fingers("stackphigh", STACK, "stackpmid", "stackpmid", "vdd", "vdd", PFET, PLOOP_FINGER),
              *fingers("stackplow", STACK, "replica", "stackp", "stackpmid", "stackpmid", PFET, PLOOP_FINGER),
              *fingers("replica", STACK, "stackp", "0", "replica", "replica", PFET, PLOOP_FINGER),
              *fingers("stackpfeed", STACK, "stackp", "nt", "0", "0", NFET, NMOS_UNIT)]
    lines += ["", "* Branch, floating pair and output devices",
              f"Ibranch vdd gp {2 * FLOATING * UNIT:g}",
              f"Bbranch gn 0 I = {2 * FLOATING * UNIT:g} - 100 * (i(voutp) - i(voutn))",
              "Vfloatn gn floatn 0", "Vfloatp gn floatp 0",
              *fingers("floatn", FLOATING, "gp", "stackn", "floatn", "0", NFET, NLOOP_FINGER),
              *fingers("floatp", FLOATING, "floatp", "stackp", "gp", "gp", PFET, PLOOP_FINGER),
              "Voutn out outn 0",
              *fingers("outn", OUTPUT_FINGERS, "outn", "gn", "0", "0", NFET, NLOOP_FINGER),
              *fingers("outp", OUTPUT_FINGERS, "drainp", "gp", "vdd", "vdd", PFET, PLOOP_FINGER),
              "Voutp outp out 0",
              *fingers("cascodep", OUTPUT_FINGERS, "outp", "stackp", "drainp", "drainp", PFET, PLOOP_FINGER),
              f".nodeset v(gp)={top:g} v(gn)={GATE_N_LEVEL:g}"]
    reads["iq"] = "i(voutn)"
    reads["iq_p"] = "i(voutp)"
    reads["floating_n"] = "-i(vfloatn)"
    reads["floating_p"] = "-i(vfloatp)"

    control = [".control", "op"] + [f"let {name} = {expression}" for name, expression in reads.items()]
    control += [f"print {name}" for name in reads]
    control += ["dc vdiff 0 0.2 0.0005"]
    for count in MAIN_CHOICES:
        control += [f"let steer{count} = i(vleft{count}) - i(vright{count})"]
        for tail in AUX_TAIL_CHOICES:
            control += [f"meas dc range_{count}_{tail} when steer{count} = {STEER_MOST * tail * UNIT:g}"]
    control += [".endc"]
    return "\n".join(lines + [""] + control) + "\n"


@dataclasses.dataclass(frozen=True)
class Point:
    """The half's devices at one corner, read at their design currents."""

    corner: object
    gm_main: dict              # S of one side, by fingers a side
    vsg_main: dict             # V
    gm_aux: dict               # S of one side, by (tail units, fingers a side)
    vsg_aux: dict              # V
    range: dict                # V of main input steering STEER_MOST of the auxiliary tail, by (fingers, tail)
    sink_margin: float         # V beyond saturation
    source_margin: float       # V
    tail_vdsat: float          # V
    iq: float                  # A, in the output nfet
    iq_p: float                # A, in the output pfet, equal to iq when the stand-in has settled
    floating: tuple            # A, in the floating nfet and pfet
    unit: object               # F of one MiM unit of side um


def read_point(corner, folder):
    """The half's devices at one corner, from one ngspice run, and the kit's MiM unit from another."""
    folder = Path(folder)
    found = simulate(half_deck(corner), folder / "half", corner)
    get = lambda name: figure(found, name, folder / "half")
    mim = read_kit(corner, folder / "kit")
    return Point(corner,
                 gm_main={count: get(f"gm_main_{count}") for count in MAIN_CHOICES},
                 vsg_main={count: get(f"vsg_main_{count}") for count in MAIN_CHOICES},
                 gm_aux={(tail, count): get(f"gm_aux_{tail}_{count}")
                         for tail in AUX_TAIL_CHOICES for count in AUX_CHOICES},
                 vsg_aux={(tail, count): get(f"vsg_aux_{tail}_{count}")
                          for tail in AUX_TAIL_CHOICES for count in AUX_CHOICES},
                 range={(count, tail): get(f"range_{count}_{tail}")
                        for count in MAIN_CHOICES for tail in AUX_TAIL_CHOICES},
                 sink_margin=get("sink_margin"), source_margin=get("source_margin"), tail_vdsat=get("tail_vdsat"),
                 iq=get("iq"), iq_p=get("iq_p"), floating=(get("floating_n"), get("floating_p")), unit=mim.unit)


# ------------------------------------------------------------------------------
# Choices
# ------------------------------------------------------------------------------

def typical(points):
    """The point of the typical corner, which sets nominal values."""
    for point in points:
        if point.corner.process == "tt":
            return point
    raise SizingError("the corners hold no typical one, which sets the nominal capacitors and current")


def capacitance(point, cc, side, nominal):
    """Cc at the corner, moved by the corner's MiM unit against the typical corner's."""
    return cc * point.unit(side) / nominal.unit(side)


def bandwidth(point, count, capacitor):
    """gm_main / (2 pi Cc) in Hz."""
    return point.gm_main[count] / (2 * math.pi * capacitor)


def main_fingers(points, cc, side, nominal, least=GBW_LEAST):
    """The fewest main fingers a side whose gm_main / (2 pi Cc) reaches least at every corner."""
    for count in MAIN_CHOICES:
        reached, corner = min((bandwidth(point, count, capacitance(point, cc, side, nominal)), point.corner.name)
                              for point in points)
        if reached >= least:
            return count
    raise SizingError(f"gm_main / (2 pi Cc) reaches only {reached / 1e6:.3g} MHz at {corner} with "
                      f"{MAIN_CHOICES[-1]} fingers a side, below the {least / 1e6:g} MHz asked for")


def auxiliary_tail(points, count, least=RANGE_LEAST):
    """The smallest auxiliary tail whose steering cancels least at the main input at every corner."""
    for tail in AUX_TAIL_CHOICES:
        if min(point.range[(count, tail)] for point in points) >= least:
            return tail
    worst = min(points, key=lambda point: point.range[(count, AUX_TAIL_CHOICES[-1])])
    raise SizingError(f"the largest auxiliary tail, {AUX_TAIL_CHOICES[-1]} units, cancels only "
                      f"{worst.range[(count, AUX_TAIL_CHOICES[-1])] * 1e3:.3g} mV at {worst.corner.name}, "
                      f"below the {least * 1e3:g} mV asked for")


def ratio(point, count, tail, aux):
    return point.gm_main[count] / point.gm_aux[(tail, aux)]


def auxiliary_fingers(points, count, tail, aimed=GM_RATIO, band=GM_RATIO_BAND):
    """The auxiliary fingers a side whose gm ratio at the typical corner is nearest aimed, inside band everywhere."""
    nominal = typical(points)
    inside = [aux for aux in AUX_CHOICES
              if all(band[0] <= ratio(point, count, tail, aux) <= band[1] for point in points)]
    if not inside:
        raise SizingError(f"no auxiliary pair of {', '.join(map(str, AUX_CHOICES))} fingers a side keeps "
                          f"gm_main / gm_aux within {band[0]:g} to {band[1]:g} at every corner")
    return min(inside, key=lambda aux: (abs(ratio(nominal, count, tail, aux) - aimed), aux))


def check_margins(points, count, least=MARGIN_LEAST):
    """Every source and sink of the folded cascode, and the main tail, saturated with margin at every corner."""
    for point in points:
        tail = point.corner.vdd - VCM - point.vsg_main[count] - point.tail_vdsat
        for name, margin in (("sink", point.sink_margin), ("top source", point.source_margin), ("main tail", tail)):
            if margin < least:
                raise SizingError(f"the {name} is {margin * 1e3:.0f} mV beyond saturation at {point.corner.name}, "
                                  f"below the {least * 1e3:g} mV asked for")


def check_stage(points, balance=0.01):
    """The class-AB stage settled with equal output currents, and both floating devices conducting, at every corner."""
    for point in points:
        if abs(point.iq_p - point.iq) > balance * point.iq:
            raise spice.SpiceError(f"the class-AB stage at {point.corner.name} did not settle: the output nfet "
                                   f"carries {point.iq * 1e6:.3g} uA and the pfet {point.iq_p * 1e6:.3g} uA")
        if min(point.floating) <= 0:
            raise SizingError(f"a floating device carries no current at {point.corner.name}")


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class HalfSizing:
    """The half's sizes as the schematic takes them, and the figures behind them."""

    main: int                  # fingers a side
    aux: int                   # fingers a side
    aux_tail: int              # units
    sink: int                  # units each side
    cc: object                 # Array
    cc_null: object            # Array
    quiescent: float           # A, the design value, the stage's at the typical corner
    points: list

    def gm_main(self, point):
        return point.gm_main[self.main]

    def gm_aux(self, point):
        return point.gm_aux[(self.aux_tail, self.aux)]


def half(folder=None, limits=LIMITS):
    """The half's sizes from the kit at every corner of limits."""
    if folder is None:
        with tempfile.TemporaryDirectory(prefix="sizing_half_") as scratch:
            return half(scratch, limits)
    folder, found = Path(folder), corners(limits)
    points = each_corner(lambda corner: read_point(corner, folder / corner.name), found)
    nominal = typical(points)

    # Miller capacitor and main pair
    cc = hold_array(CC, nominal.unit)
    count = main_fingers(points, CC, cc.side / 1000, nominal)

    # Auxiliary pair for range, then for its gm
    tail = auxiliary_tail(points, count)
    aux = auxiliary_fingers(points, count, tail)

    # Nulling capacitor in the gm ratio
    cc_null = hold_array(CC / ratio(nominal, count, tail, aux), nominal.unit)

    # Folded cascode
    check_margins(points, count)
    sink = MAIN_TAIL // 2 + tail // 2 + BRANCH
    check_stage(points)
    quiescent = nominal.iq
    return HalfSizing(count, aux, tail, sink, cc, cc_null, quiescent, points)


def report(sized):
    """The half's sizing as text, naming every figure."""
    rule = "-" * 78
    lines = ["Sizing of ppaz_half", rule, "Devices at their design currents", rule]
    lines.append(f"{'corner':<10}{'gm main':>10}{'gm aux':>10}{'ratio':>8}{'GBW':>8}{'range':>8}"
                 f"{'sink':>8}{'source':>8}{'Iq':>8}{'share':>8}")
    lines.append(f"{'':<10}{'uS':>10}{'uS':>10}{'':>8}{'MHz':>8}{'mV':>8}{'mV':>8}{'mV':>8}{'uA':>8}{'%':>8}")
    nominal = typical(sized.points)
    side = sized.cc.side / 1000
    for point in sized.points:
        capacitor = capacitance(point, CC, side, nominal)
        lines.append(f"{point.corner.name:<10}{sized.gm_main(point) * 1e6:>10.2f}{sized.gm_aux(point) * 1e6:>10.2f}"
                     f"{ratio(point, sized.main, sized.aux_tail, sized.aux):>8.2f}"
                     f"{bandwidth(point, sized.main, capacitor) / 1e6:>8.3f}"
                     f"{point.range[(sized.main, sized.aux_tail)] * 1e3:>8.1f}"
                     f"{point.sink_margin * 1e3:>8.0f}{point.source_margin * 1e3:>8.0f}"
                     f"{point.iq * 1e6:>8.2f}{100 * min(point.floating) / sum(point.floating):>8.0f}")
    lines.append(f"GBW is gm_main / (2 pi Cc) with the corner's own MiM. The range is the main input offset that "
                 f"steers {STEER_MOST:g} of the auxiliary tail. Sink and source margins are beyond saturation "
                 f"with cascode gates {CASCODE_OFFSET:g} V past their sources' gates. Iq and the least floating share are the "
                 "class-AB stage's, its stacks fed by bias units and its branch by an ideal current.")
    lines += [rule, "Sizes", rule]
    main_w, main_l = MAIN_FINGER
    aux_w, aux_l = AUX_FINGER
    lines.append(f"main pair      {sized.main} fingers a side of W {main_w:g} um, L {main_l:g} um, tail "
                 f"{MAIN_TAIL} units")
    lines.append(f"auxiliary pair {sized.aux} fingers a side of W {aux_w:g} um, L {aux_l:g} um, tail "
                 f"{sized.aux_tail} units")
    lines.append(f"sinks          {sized.sink} units each, branches {BRANCH} units each, unit {UNIT * 1e6:g} uA")
    for name, array in (("Cc", sized.cc), ("Cc_null", sized.cc_null)):
        lines.append(f"{name:<14} {array.rows} x {array.columns} units of {array.side / 1000:g} um, "
                     f"{array.capacitance * 1e12:.3f} pF at the typical corner, {array.area:.0f} um2")
    lines.append(f"output stage   {OUTPUT_FINGERS} fingers each, quiescent design value "
                 f"{sized.quiescent * 1e6:.2f} uA at the typical corner")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bluprim.sizing_half", description="sizes of ppaz_half")
    parser.add_argument("--folder", help="run folder for the ngspice runs (default: a temporary one)")
    parser.add_argument("--limits", default=str(LIMITS), help="limits file whose corners are run")
    args = parser.parse_args(argv)
    try:
        sized = half(args.folder, args.limits)
    except SizingError as error:
        print(f"refused: {error}", file=sys.stderr)
        return 1
    except spice.SpiceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(report(sized), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())

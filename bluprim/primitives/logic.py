# ==============================================================================
# logic.py                   Inverter and two-input NAND from the MOS row
# ==============================================================================

from .. import names
from ..devices import mos
from ..cell import Primitive
from .cmos import flatten, join

WELL_GAP = 300     # p+ ring to the pfet half's n-well, beyond difftap.11


def half(kind, w, l, gates, nets, terminals, rail, levels, internal=()):
    """One row of a gate's nfet or pfet devices, in its own ring."""
    size = mos.size(kind, w, l)
    row = mos.Row(list(gates), list(nets), list(gates), levels, size, internal=tuple(internal))
    return lambda canvas: mos.draw_rows(canvas, [row], terminals, rail, prefix=kind[0].upper())


def gate(name, lower, upper, ports, canvas=None):
    halves = join(name, lower, upper, WELL_GAP, canvas)
    if halves.unjoined:
        raise AssertionError(f"the halves of {name} differ in their tracks: {sorted(halves.unjoined)}")
    devices = halves.lower.devices + halves.upper.devices
    return Primitive(name, flatten(halves), ports, halves.lower.ports | halves.upper.ports, devices)


def inv(name, w, l, canvas=None):
    """An inverter from A to Y, with nfet and pfet of one width."""
    names.cell(name)
    lower = half("nfet_01v8", w, l, "A", ["VSS", "Y"], {"A": mos.Terminals("Y", "A", "VSS")}, "VSS", {"A": 0})
    upper = half("pfet_01v8", w, l, "A", ["VDD", "Y"], {"A": mos.Terminals("Y", "A", "VDD")}, "VDD", {"A": 0})
    return gate(name, lower, upper, ["A", "Y", "VDD", "VSS"], canvas)


def nand2(name, w, l, canvas=None):
    """A two-input NAND: nfets in series from Y to VSS, A at the output, and pfets in parallel, all of one width."""
    names.cell(name)
    levels = {"A": 0, "B": 1}
    series = {"A": mos.Terminals("Y", "A", "X"), "B": mos.Terminals("X", "B", "VSS")}
    lower = half("nfet_01v8", w, l, "BA", ["VSS", "X", "Y"], series, "VSS", levels, internal=["X"])
    parallel = {"A": mos.Terminals("Y", "A", "VDD"), "B": mos.Terminals("Y", "B", "VDD")}
    upper = half("pfet_01v8", w, l, "AB", ["VDD", "Y", "VDD"], parallel, "VDD", levels)
    return gate(name, lower, upper, ["A", "B", "Y", "VDD", "VSS"], canvas)

# ==============================================================================
# mirror.py                  Common-centroid current mirrors, 1:1 and 1:N
# ==============================================================================

from .. import names
from ..devices import mos
from ..geometry import Canvas
from ..pattern import PatternError, parse
from ..cell import Primitive


def mirror(name, kind, w, l, fingers, pattern, canvas=None):
    """A mirror whose unit A is the diode on IN and whose units B copy it to OUT, in the ratio of their counts."""
    names.cell(name)
    size = mos.size(kind, w, l, fingers)
    found = parse(pattern)
    if found.letters != ["A", "B"]:
        raise PatternError(f"the mirror pattern {pattern} names {' '.join(found.letters)}; a mirror takes A (the diode) and B (the output)")
    rail = "VDD" if size.well else "VSS"
    nets = {"A": mos.Terminals("IN", "IN", rail), "B": mos.Terminals("OUT", "IN", rail)}
    canvas = canvas or Canvas(name)
    array = mos.draw_array(canvas, size, found, nets, rail)
    return Primitive(name, canvas, ["IN", "OUT", rail], array.ports, array.devices)

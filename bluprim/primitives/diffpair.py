# ==============================================================================
# diffpair.py                Interdigitated differential pairs with dummies
# ==============================================================================

from .. import names
from ..devices import mos
from ..geometry import Canvas
from ..pattern import PatternError, parse
from ..cell import Primitive


def diffpair(name, kind, w, l, fingers, pattern, canvas=None, prefix=""):
    """A pair whose unit A takes INP to DP and whose unit B takes INN to DN, on the common source S.

    A pfet pair sits in its own n-well, whose ring is tied to S. An nfet pair sits in a p+ ring tied to VSS.
    """
    names.cell(name)
    if prefix:
        names.word(prefix + "S", "net")
    size = mos.size(kind, w, l, fingers)
    found = parse(pattern)
    if found.letters != ["A", "B"]:
        raise PatternError(f"the pair pattern {pattern} names {' '.join(found.letters)}; a pair takes A and B")
    net = {port: prefix + port for port in ("INP", "INN", "DP", "DN", "S", "VSS")}
    nets = {"A": mos.Terminals(net["DP"], net["INP"], net["S"]), "B": mos.Terminals(net["DN"], net["INN"], net["S"])}
    body = net["S"] if size.well else net["VSS"]
    canvas = canvas or Canvas(name)
    array = mos.draw_array(canvas, size, found, nets, body, prefix=prefix)
    ports = [net[port] for port in ("INP", "INN", "DP", "DN", "S")] + ([] if size.well else [net["VSS"]])
    return Primitive(name, canvas, ports, array.ports, array.devices)

# ==============================================================================
# geometry.py                Grid-true boxes, cut arrays, labels and canvases
# ==============================================================================

import math

import klayout.db as db

from . import tech


class SizeError(ValueError):
    """A requested size that the kit or the grid refuses."""


class GridError(ValueError):
    """A drawn coordinate off the manufacturing grid."""


# ------------------------------------------------------------------------------
# Units and grid
# ------------------------------------------------------------------------------

def snap(value, direction="nearest"):
    """The grid point nearest to value in nm, or the next one up or down."""
    steps = value / tech.GRID
    whole = {"nearest": round, "up": math.ceil, "down": math.floor}[direction](round(steps, 6))
    return int(whole) * tech.GRID


def to_nm(microns, name, least=None, most=None, end=None):
    """A size given in um, as whole nm on the grid, no less than least, and no more than most or short of end."""
    if isinstance(microns, bool) or not isinstance(microns, (int, float)) or not math.isfinite(microns):
        raise SizeError(f"{name} = {microns!r} is not a number of microns")
    value = microns * 1000
    if abs(value - round(value)) > 1e-6 or round(value) % tech.GRID:
        raise SizeError(f"{name} = {microns:g} um is off the {tech.GRID} nm grid")
    value = int(round(value))
    if least is not None and value < least:
        raise SizeError(f"{name} = {microns:g} um is below the kit's minimum of {least / 1000:g} um")
    if most is not None and value > most:
        raise SizeError(f"{name} = {microns:g} um is above the kit's range of {(least or 0) / 1000:g} to "
                        f"{most / 1000:g} um")
    if end is not None and value >= end:
        raise SizeError(f"{name} = {microns:g} um is past the kit's models, which cover {name} from "
                        f"{(least or 0) / 1000:g} um up to, but not including, {end / 1000:g} um")
    return value


def centred(length, size, space, margin=0):
    """Offsets of as many cuts of size at the least pitch as fit in length less margin at each end, centred on the grid."""
    room = length - 2 * margin
    count = (room + space) // (size + space)
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    start = margin + snap((room - span) / 2, "down")
    return [start + n * (size + space) for n in range(count)]


def spread(length, size, pitch, space, margin=0):
    """Offsets of cuts of size, no further apart than pitch where room allows and never closer than space, over length."""
    room = length - 2 * margin
    if room < size:
        return []
    most = (room + space) // (size + space)
    count = min(most, max(1, math.ceil((room - size) / pitch) + 1))
    if count == 1:
        return [margin + snap((room - size) / 2, "down")]
    step = snap((room - size) / (count - 1), "down")
    return [margin + n * step for n in range(count)]


# ------------------------------------------------------------------------------
# Canvas
# ------------------------------------------------------------------------------

class Canvas:
    """A cell to draw into, through a placement that may move and mirror."""

    def __init__(self, name, layout=None, trans=None, cell=None):
        self.layout = layout or db.Layout()
        self.layout.dbu = 0.001
        self.cell = cell or self.layout.create_cell(name)
        self.trans = trans or db.Trans()

    def placed(self, dx=0, dy=0, mirrored=False):
        """A view of the same cell whose drawing lands moved by (dx, dy), and mirrored in y first where asked."""
        step = db.Trans(db.Trans.M0 if mirrored else db.Trans.R0, dx, dy)
        return Canvas(None, self.layout, self.trans * step, self.cell)

    def index(self, layer):
        return self.layout.layer(*layer)

    def rect(self, layer, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise GridError(f"an empty box on {layer[0]}/{layer[1]}: ({left}, {bottom}) to ({right}, {top})")
        for value in (left, bottom, right, top):
            if value % tech.GRID:
                raise GridError(f"a box on {layer[0]}/{layer[1]} has the coordinate {value} nm, off the {tech.GRID} nm grid")
        box = self.trans * db.Box(left, bottom, right, top)
        self.cell.shapes(self.index(layer)).insert(box)
        return box

    def box(self, layer, box):
        return self.rect(layer, box.left, box.bottom, box.right, box.top)

    def cuts(self, layer, left, bottom, right, top, size, space):
        """An array of square cuts at the least pitch, centred in the box given."""
        placed = []
        for y in centred(top - bottom, size, space):
            for x in centred(right - left, size, space):
                placed.append(self.rect(layer, left + x, bottom + y, left + x + size, bottom + y + size))
        return placed

    def text(self, layer, string, x, y):
        point = self.trans * db.Point(x, y)
        self.cell.shapes(self.index(layer)).insert(db.Text(string, point.x, point.y))

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.index(layer))).merged()

    def extent(self, layers=None):
        """The bounding box of what is drawn, in the cell's own coordinates."""
        found = db.Box()
        for number in self.layout.layer_indexes():
            info = self.layout.get_info(number)
            if layers is None or (info.layer, info.datatype) in layers:
                found += self.cell.bbox_per_layer(number)
        return found

    def write(self, path):
        self.layout.write(str(path))


def via1(canvas, x, y):
    """A via1 centred at (x, y), with met1 and met2 pads that enclose it in every direction."""
    half = tech.VIA_1A_SIZE // 2
    canvas.rect(tech.VIA1, x - half, y - half, x + half, y + half)
    low, high = half + tech.VIA_4A_MET1, half + tech.VIA_5A_MET1_ONE
    canvas.rect(tech.MET1, x - low, y - high, x + low, y + high)
    low, high = half + tech.MET2_4_VIA, half + tech.MET2_5_VIA_ONE
    canvas.rect(tech.MET2, x - high, y - low, x + high, y + low)

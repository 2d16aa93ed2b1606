# ==============================================================================
# caparray.py                Common-centroid MiM unit arrays in a dummy ring
# ==============================================================================

import dataclasses

from .. import guardring, names, tech
from ..cell import Primitive
from ..devices import mim
from ..devices.mos import check_centroids
from ..geometry import Canvas, snap
from ..netlist import subckt
from ..pattern import DUMMY, NEXT_ROW, PatternError, parse

BOTTOM = "BOT"
RING   = "VSS"

# ------------------------------------------------------------------------------
# Pitches derived from the rules
# ------------------------------------------------------------------------------

LINE        = tech.MET4_1_WIDTH                                                 # lines, stubs and spines
CLEAR       = tech.MET4_5B_WIDE_SPACE                                           # a line to the plates beside it
GAP_X       = max(tech.CAPM_2A_SPACE, mim.TIE_REACH + CLEAR - mim.PLATE_INSET)   # capm to capm across a column gap
GAP_Y       = 2 * mim.PLATE_INSET + 2 * CLEAR + 2 * LINE + tech.MET4_2_SPACE   # the same across a row gap, two lines wide
LOWER_SLOT  = mim.PLATE_INSET + CLEAR                                           # above a row's capm, to the line over it
UPPER_SLOT  = LOWER_SLOT + LINE + tech.MET4_2_SPACE                             # the same, to the line under the next row
SHEET       = tech.CAPM_3_MET3                                                  # met3 beyond the outer capm


@dataclasses.dataclass
class CapArray(Primitive):
    """A drawn array, whose ring port taps only the substrate and so reaches no capacitor."""

    def subckt(self):
        return subckt(self.name, self.ports, self.devices, bare=[RING])


# ------------------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------------------

def read_pattern(text):
    """The parsed core of a pattern whose first and last rows are all dummies, and whose rows are of one length."""
    if not isinstance(text, str) or not text:
        raise PatternError(f"the pattern {text!r} is empty or not a string")
    rows = text.split(NEXT_ROW)
    if len(rows) < 3:
        raise PatternError(f"the pattern {text} has {len(rows)} rows; a capacitor array needs a row of dummies "
                           "below and above its matched rows")
    for number in (1, len(rows)):
        if set(rows[number - 1]) != {DUMMY}:
            raise PatternError(f"row {number} of the pattern {text} is not all dummies; the first and last rows "
                               "close the dummy ring")
    lengths = sorted({len(row) for row in rows})
    if len(lengths) > 1:
        raise PatternError(f"the rows of the pattern {text} differ in length ({', '.join(map(str, lengths))} units); "
                           "the array is a rectangle")
    try:
        core = parse(NEXT_ROW.join(rows[1:-1]))
    except PatternError as error:
        raise PatternError(f"{error}: in the matched rows of {text}, whose row 1 is the pattern's row 2") from error
    if len(core.letters) > 2:
        raise PatternError(f"the pattern {text} names {len(core.letters)} capacitors, {' '.join(core.letters)}; "
                           "the array wires at most two on met4, one line each side of a row")
    return rows, core


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------

# One met3 sheet is the bottom plate of every unit. Each matched unit has a
# met4 stub to a met4 line in the gap beside its row: the first capacitor's
# line lies above the row, the second's below, and each line spans the whole
# core. The first capacitor's lines meet on a spine left of the array, the
# second's on one to the right. Where a half turn maps the pattern onto itself
# with the capacitors exchanged, as it does ABBA/BAAB/ABBA/BAAB, it maps the
# wiring of one capacitor onto the other's, so that both see the same wiring
# capacitance to the bottom plate.

def caparray(name, side, pattern, canvas=None):
    """Unit capacitors placed by pattern on one met3 bottom plate, BOT, each letter's top plates joined to its own port.

    Rows run upwards from the first of the pattern. Dummy units have their top plates tied to BOT. A p+ ring
    on VSS gives the substrate its tap.
    """
    names.cell(name)
    size = mim.unit(side)
    rows, core = read_pattern(pattern)
    letters = core.letters
    canvas = canvas or Canvas(name)
    pitch_x, pitch_y = size.side + GAP_X, size.side + GAP_Y
    columns, count = len(rows[0]), len(rows)

    # Units, and the ties of the dummies
    # Dummies tie to the met3 where no line runs: those of the first and last rows into the free slot of the
    # gap beside them, those at the ends of a matched row into the gap towards the core.
    devices, centres = [], {}
    for number, units in enumerate(rows):
        for column, letter in enumerate(units):
            x, y = column * pitch_x, number * pitch_y
            mim.draw(canvas, size, x, y)
            label = f"{'dummy' if letter == DUMMY else letter}_{number + 1}_{column + 1}"
            devices.append(size.device(label, BOTTOM if letter == DUMMY else letter, BOTTOM))
            if letter != DUMMY:
                centres.setdefault(letter, []).append((x, y))
                continue
            if number in (0, count - 1):
                mim.tie(canvas, size, x, y, "up" if number == 0 else "down")
            else:
                mim.tie(canvas, size, x, y, "right" if column == 0 else "left")

    # Bottom plate
    width, height = (columns - 1) * pitch_x + size.side, (count - 1) * pitch_y + size.side
    canvas.rect(tech.MET3, -SHEET, -SHEET, width + SHEET, height + SHEET)

    # Lines beside every matched row, and the stubs down or up to them
    spine_left = (mim.PLATE_INSET - CLEAR - LINE, mim.PLATE_INSET - CLEAR)
    spine_right = (width - mim.PLATE_INSET + CLEAR, width - mim.PLATE_INSET + CLEAR + LINE)
    core_left, core_right = pitch_x + mim.PLATE_INSET, (columns - 2) * pitch_x + size.side - mim.PLATE_INSET
    reach = {letters[0]: (spine_left[0], core_right)}
    if len(letters) > 1:
        reach[letters[1]] = (core_left, spine_right[1])
    stub = snap((size.side - LINE) / 2)
    levels = {letter: [] for letter in letters}
    for number in range(1, count - 1):
        row_bottom, row_top = number * pitch_y, number * pitch_y + size.side
        lines = {letters[0]: row_top + LOWER_SLOT}
        if len(letters) > 1:
            lines[letters[1]] = row_bottom - GAP_Y + UPPER_SLOT
        for letter, bottom in lines.items():
            canvas.rect(tech.MET4, reach[letter][0], bottom, reach[letter][1], bottom + LINE)
            levels[letter].append(bottom)
        for column, letter in enumerate(rows[number]):
            if letter == DUMMY:
                continue
            x = column * pitch_x + stub
            if letter == letters[0]:
                canvas.rect(tech.MET4, x, row_top - mim.PLATE_INSET, x + LINE, lines[letter] + LINE)
            else:
                canvas.rect(tech.MET4, x, lines[letter], x + LINE, row_bottom + mim.PLATE_INSET)

    # Spines and their labels
    ports = {}
    for letter, (left, right) in zip(letters, (spine_left, spine_right)):
        low, high = min(levels[letter]), max(levels[letter]) + LINE
        canvas.rect(tech.MET4, left, low, right, high)
        ports[letter] = (tech.MET4_LABEL, (left + right) // 2, snap((low + high) / 2))
    ports[BOTTOM] = (tech.MET3_LABEL, snap(-SHEET / 2), snap(-SHEET / 2))

    # Guard ring
    span = canvas.extent()
    ring = guardring.around(canvas, span, "p", RING)
    ports[RING] = (tech.MET1_LABEL, ring.left_x, snap((ring.outer[1] + ring.outer[3]) / 2))
    for net, (layer, x, y) in ports.items():
        canvas.text(layer, net, x, y)
    means = {letter: (sum(x for x, _ in spots) / len(spots), sum(y for _, y in spots) / len(spots)) for letter, spots in centres.items()}
    check_centroids(core, means)
    return CapArray(name, canvas, [*letters, BOTTOM, RING], ports, devices)


# ------------------------------------------------------------------------------
# Gallery
# ------------------------------------------------------------------------------

# Two equal capacitors of eight 5 um units, about 0.42 pF each at the typical
# corner: the unit and the placement that the 4 pF hold capacitors repeat over
# a larger core.

HOLD_SIDE    = 5
HOLD_PATTERN = "dddddd/dABBAd/dBAABd/dABBAd/dBAABd/dddddd"


def hold_pair(name):
    """The gallery's bp_mimarray."""
    return caparray(name, HOLD_SIDE, HOLD_PATTERN)

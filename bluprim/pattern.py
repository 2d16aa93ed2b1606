# ==============================================================================
# pattern.py                 Placement pattern strings of matched units
# ==============================================================================

import dataclasses
import string
from fractions import Fraction

DUMMY = "d"
NEXT_ROW = "/"
LETTERS = string.ascii_uppercase


class PatternError(ValueError):
    """A pattern string that names no buildable placement."""


@dataclasses.dataclass(frozen=True)
class Pattern:
    text: str
    rows: tuple

    @property
    def letters(self):
        return sorted({unit for row in self.rows for unit in row if unit != DUMMY})

    def count(self, letter):
        return sum(row.count(letter) for row in self.rows)

    def centroid(self, letter):
        """The mean (column, row) of the letter's units, as exact fractions."""
        places = [(column, number) for number, row in enumerate(self.rows) for column, unit in enumerate(row) if unit == letter]
        return (Fraction(sum(x for x, _ in places), len(places)), Fraction(sum(y for _, y in places), len(places)))


def parse(text, dummies=True, centroid=True):
    """Read a pattern such as dABBAd/dBAABd. dummies asks for a dummy at both ends of every row, centroid for one centre."""
    if not isinstance(text, str) or not text:
        raise PatternError(f"the pattern {text!r} is empty or not a string")
    for place, character in enumerate(text, 1):
        if character not in LETTERS and character not in (DUMMY, NEXT_ROW):
            raise PatternError(f"the pattern {text} has the unknown character {character!r} at position {place}")

    rows = text.split(NEXT_ROW)
    for number, row in enumerate(rows, 1):
        if not row:
            raise PatternError(f"row {number} of the pattern {text} is empty")
        if not row.strip(DUMMY):
            raise PatternError(f"row {number} of the pattern {text} holds only dummies")

    if dummies:
        for number, row in enumerate(rows, 1):
            ends = [side for side, unit in (("left", row[0]), ("right", row[-1])) if unit != DUMMY]
            if ends:
                raise PatternError(f"row {number} of the pattern {text} has no dummy at its {' and '.join(ends)} end")
            inner = row.strip(DUMMY)
            if DUMMY in inner:
                place = row.index(DUMMY, len(row) - len(row.lstrip(DUMMY)))
                raise PatternError(f"row {number} of the pattern {text} has a dummy inside it, at unit {place + 1}; "
                                   "dummies stand only at the ends of a row")

    found = Pattern(text, tuple(tuple(row) for row in rows))
    if centroid and len(found.letters) > 1:
        first, *others = found.letters
        for letter in others:
            if found.centroid(letter) != found.centroid(first):
                shown = {name: tuple(float(value) for value in found.centroid(name)) for name in (first, letter)}
                raise PatternError(f"in the pattern {text} the devices {first} and {letter} do not share a centroid: "
                                   f"{first} at {shown[first]}, {letter} at {shown[letter]} (unit, row)")
    return found

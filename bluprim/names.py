# ==============================================================================
# names.py                   Cell and net names that every reader takes
# ==============================================================================

import re

WORD = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")

# The GDSII stream format allows a structure name of 32 characters at most,
# the tightest of the three readers. SPICE and Magic read longer names.
CELL_LONGEST = 32

WORD_RULE = "a letter or underscore, then letters, digits and underscores only"
CELL_RULE = f"{WORD_RULE}, {CELL_LONGEST} characters at most"


class NameRuleError(ValueError):
    """A name that SPICE, Magic and GDS would not all read as the same one word."""


def word(name, what="net"):
    """A net or port name, refused unless SPICE, Magic and GDS all read it as one word."""
    if not isinstance(name, str) or not WORD.fullmatch(name):
        raise NameRuleError(f"the {what} name {name!r} is refused: a {what} name is {WORD_RULE}, "
                            "so that SPICE, Magic and GDS read it as one word")
    return name


def cell(name):
    """A cell name, refused unless SPICE, Magic and GDS all read it as one word."""
    if not isinstance(name, str) or not WORD.fullmatch(name) or len(name) > CELL_LONGEST:
        raise NameRuleError(f"the cell name {name!r} is refused: a cell name is {CELL_RULE}, "
                            "so that SPICE, Magic and GDS read it as one word")
    return name

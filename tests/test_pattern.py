# ==============================================================================
# test_pattern.py            Placement pattern parser
# ==============================================================================

from fractions import Fraction

import pytest

from bluprim.pattern import PatternError, parse

# ------------------------------------------------------------------------------
# Valid patterns
# ------------------------------------------------------------------------------

VALID = [
    # text            dummies  rows                    counts              centroid
    ("dABBAd",        True,    ["dABBAd"],             {"A": 2, "B": 2},   (Fraction(5, 2), Fraction(0))),
    ("dABBAd/dBAABd", True,    ["dABBAd", "dBAABd"],   {"A": 4, "B": 4},   (Fraction(5, 2), Fraction(1, 2))),
    ("dBABd/dBABd",   True,    ["dBABd", "dBABd"],     {"A": 2, "B": 4},   (Fraction(2), Fraction(1, 2))),
    ("A",             False,   ["A"],                  {"A": 1},           (Fraction(0), Fraction(0))),
]


@pytest.mark.parametrize("text, dummies, rows, counts, centroid", VALID)
def test_valid_pattern(text, dummies, rows, counts, centroid):
    found = parse(text, dummies=dummies)
    assert found.text == text
    assert found.rows == tuple(tuple(row) for row in rows)
    assert found.letters == sorted(counts)
    assert {letter: found.count(letter) for letter in found.letters} == counts
    assert {found.centroid(letter) for letter in found.letters} == {centroid}


def test_off_centre_pattern_passes_without_centroid_check():
    found = parse("dAABBd", centroid=False)
    assert found.centroid("A") != found.centroid("B")


# ------------------------------------------------------------------------------
# Garbled patterns
# ------------------------------------------------------------------------------

GARBLED = [
    #            text                words the message must hold
    pytest.param("dAxBd",            ["'x'", "position 3", "unknown character"],   id="unknown letter"),
    pytest.param("dABB-Ad",          ["'-'", "position 5", "unknown character"],   id="unknown sign"),
    pytest.param("dABBAd//dBAABd",   ["row 2", "empty"],                           id="empty inner row"),
    pytest.param("dABBAd/",          ["row 2", "empty"],                           id="trailing slash"),
    pytest.param("/dABBAd",          ["row 1", "empty"],                           id="leading slash"),
    pytest.param("",                 ["empty"],                                    id="empty string"),
    pytest.param(None,               ["not a string"],                             id="none"),
    pytest.param(5,                  ["not a string"],                             id="number"),
    pytest.param(b"dABBAd",          ["not a string"],                             id="bytes"),
    pytest.param("ABBAd",            ["row 1", "no dummy", "its left end"],        id="no left dummy"),
    pytest.param("dABBA",            ["row 1", "no dummy", "its right end"],       id="no right dummy"),
    pytest.param("ABBA",             ["row 1", "no dummy", "left and right end"],  id="no dummy at either end"),
    pytest.param("dABBAd/BAABd",     ["row 2", "no dummy", "its left end"],        id="no left dummy in row 2"),
    pytest.param("dABdBAd",          ["row 1", "dummy inside", "unit 4"],          id="dummy inside"),
    pytest.param("ddd",              ["row 1", "only dummies"],                    id="only dummies"),
    pytest.param("dABBAd/dd",        ["row 2", "only dummies"],                    id="only dummies in row 2"),
    pytest.param("dAABBd",           ["A and B", "centroid"],                      id="off centre"),
    pytest.param("dABBAd/dABBBd",    ["A and B", "centroid"],                      id="off centre over rows"),
]


@pytest.mark.parametrize("text, words", GARBLED)
def test_garbled_pattern_is_refused(text, words):
    with pytest.raises(PatternError) as caught:
        parse(text)
    for word in words:
        assert word in str(caught.value)


def test_single_unit_needs_dummies_by_default():
    with pytest.raises(PatternError, match="left and right end"):
        parse("A")

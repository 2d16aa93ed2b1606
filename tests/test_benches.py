# ==============================================================================
# test_benches.py            Primitive benches against known answers
# ==============================================================================

from pathlib import Path

import pytest

from bluprim import gallery, spice

from standins import spliced

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "primitives"
CASES = ROOT / "tests" / "cases"


def bench(name):
    """The bench deck without its title and .end, as signoff would splice it."""
    lines = (BENCHES / f"{name}.sp").read_text().splitlines()
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")


def schematic(cell):
    return gallery.CELLS[cell](cell).subckt()


# ------------------------------------------------------------------------------
# Pair offset
# ------------------------------------------------------------------------------

def test_pair_reads_zero_on_its_schematic(tmp_path):
    found = spice.run(schematic("bp_diffpair_p") + bench("pair"), tmp_path)
    assert abs(found["vos_uv"]) < 1


@pytest.mark.parametrize("volts, expected", [("1m", 1000), ("-1m", -1000)])
def test_pair_reads_a_source_in_series_with_inp(tmp_path, volts, expected):
    deck = spliced(bench("pair"), r"^xdut\s+inp\s", f"Vknown inp_gate inp {volts}\nxdut  inp_gate ")
    found = spice.run(schematic("bp_diffpair_p") + deck, tmp_path)
    assert found["vos_uv"] == pytest.approx(expected, rel=0.01)


# ------------------------------------------------------------------------------
# Mirror error
# ------------------------------------------------------------------------------

def test_mirror_reads_zero_on_its_schematic(tmp_path):
    found = spice.run(schematic("bp_mirror_n") + bench("mirror"), tmp_path)
    assert abs(found["error_pct"]) < 0.01


def test_mirror_reads_a_known_ratio_error(tmp_path):
    found = spice.run((CASES / "mirror_unequal.spice").read_text() + bench("mirror"), tmp_path)
    assert found["error_pct"] == pytest.approx(12.5, abs=0.05)


# ------------------------------------------------------------------------------
# Switch charge
# ------------------------------------------------------------------------------

def test_switch_reads_a_known_coupled_charge(tmp_path):
    found = spice.run((CASES / "switch_coupled.spice").read_text() + bench("switch"), tmp_path)
    assert found["q_fc"] == pytest.approx(-0.89955, rel=0.01)


def test_switch_schematic_leaves_little_charge(tmp_path):
    found = spice.run(schematic("bp_switch") + bench("switch"), tmp_path)
    assert abs(found["q_fc"]) < 0.15


# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

def test_a_failed_run_is_an_error(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run("xdut a b nosuchcell\n.op", tmp_path)


def test_a_run_without_figures_is_an_error(tmp_path):
    with pytest.raises(spice.SpiceError, match="no figure"):
        spice.run("R1 a 0 1k\nV1 a 0 1\n.op", tmp_path)

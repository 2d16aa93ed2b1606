# ==============================================================================
# test_half_dc.py            Splicing and the half's DC benches, known answers
# ==============================================================================

import re
import sys
from pathlib import Path

import pytest

from bluprim import spice, splice

from standins import command, header, met, printed, spliced

ROOT         = Path(__file__).resolve().parent.parent
BENCHES      = ROOT / "benches" / "ppaz"
CASES        = ROOT / "tests" / "cases"
HIERARCHY    = CASES / "splice_hierarchy.spice"
EXTRACTED    = CASES / "splice_extracted.spice"
IQ_STANDIN   = CASES / "half_dc_iq_standin.spice"
NULL_STANDIN = CASES / "half_dc_null_standin.spice"
SCHEMATIC    = ROOT / "build" / "spice" / "ppaz_half.spice"
HALF_IQ      = BENCHES / "half_iq.py"
HALF_NULL    = BENCHES / "half_null.py"

sys.path.insert(0, str(BENCHES))
import half_iq  # noqa: E402
import half_null  # noqa: E402


def judged(found, row):
    return met(found, row, "ppaz")


def pair(device):
    return device.kind == "pfet" and device.gate == "IN" and device.ends == {"OUT", "TAIL"}


# ------------------------------------------------------------------------------
# Splice module
# ------------------------------------------------------------------------------

def test_splice_finds_the_pair_in_both_netlists():
    schematic = splice.cell(HIERARCHY, "splice_amp")
    extracted = splice.cell(EXTRACTED, "splice_amp")
    expected = splice.total_width(HIERARCHY, "splice_amp", pair, "the pair")
    assert expected == 4000
    assert [device.path for device in splice.select(schematic, pair, "the pair", expected)] == ["XPAIR/XU1",
                                                                                               "XPAIR/XU2"]
    assert [device.path for device in splice.select(extracted, pair, "the pair", expected)] == ["X0", "X1", "X2",
                                                                                               "X3"]


def test_splice_maps_ports_and_names_inner_nets_by_path():
    devices = {device.path: device for device in splice.cell(HIERARCHY, "splice_amp").devices}
    assert (devices["XPAIR/XU3"].drain, devices["XPAIR/XU3"].gate, devices["XPAIR/XU3"].bulk) == ("XPAIR/MID", "IN",
                                                                                                   "TAIL")
    assert (devices["XPAIR/XU2"].drain, devices["XPAIR/XU2"].source) == ("TAIL", "OUT")
    assert devices["XLOAD/XN"].width == 2000


def test_splice_counts_the_load_alike_in_both_netlists():
    def load(device):
        return device.kind == "nfet" and device.gate == "OUT" and device.ends == {"OUT", "VSS"}
    expected = splice.total_width(HIERARCHY, "splice_amp", load, "the load")
    assert len(splice.select(splice.cell(EXTRACTED, "splice_amp"), load, "the load", expected)) == 2


def test_splice_moves_the_terminal_on_the_net_whichever_side_it_is():
    flat = splice.cell(EXTRACTED, "splice_amp")
    spliced = splice.splice(flat, splice.select(flat, pair, "the pair", 4000), "OUT", "SPLICE_OUT")
    assert spliced.ports == ("VDD", "VSS", "IN", "OUT", "BIAS", "SPLICE_OUT")
    text = spliced.write()
    assert "X0 TAIL IN SPLICE_OUT TAIL sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.5" in text
    assert "X1 SPLICE_OUT IN TAIL TAIL sky130_fd_pr__pfet_01v8" in text
    assert "X3 SPLICE_OUT IN TAIL TAIL" in text
    assert "X4 a_310_120# IN TAIL TAIL" in text and "X7 OUT OUT VSS VSS" in text and "C2 IN OUT 0.12f" in text
    again = splice.parse(text)["splice_amp"]
    assert len(again.body) == len(flat.elements)


def test_splice_moves_gates_and_adds_an_inner_net_as_a_port():
    flat = splice.cell(HIERARCHY, "splice_amp")
    gates = splice.splice(flat, splice.select(flat, pair, "the pair"), "IN", "SPLICE_GATE", roles=("gate",))
    moved = [device for device in gates.devices if device.gate == "SPLICE_GATE"]
    assert [device.path for device in moved] == ["XPAIR/XU1", "XPAIR/XU2"]
    assert "XXPAIR/XU3 XPAIR/MID IN TAIL TAIL sky130_fd_pr__pfet_01v8 w=1 l=0.5" in gates.write()
    tail = splice.splice(flat, splice.select(flat, pair, "the pair"), "TAIL", "SPLICE_TAIL")
    assert tail.ports[-2:] == ("TAIL", "SPLICE_TAIL")


@pytest.mark.parametrize("edit, total", [
    (("^X3 .*$", ""), "3 um"),
    (("^X4 .*$", "X4 TAIL IN OUT__1 TAIL sky130_fd_pr__pfet_01v8 w=1 l=0.5"), "5 um"),
], ids=["missing unit", "extra unit"])
def test_splice_fails_a_width_other_than_the_schematic(tmp_path, edit, total):
    netlist = tmp_path / "extracted.spice"
    netlist.write_text(spliced(EXTRACTED.read_text(), *edit))
    expected = splice.total_width(HIERARCHY, "splice_amp", pair, "the pair")
    with pytest.raises(splice.NetlistError, match=f"adds up to {total} .* where 4 um were expected"):
        splice.select(splice.cell(netlist, "splice_amp"), pair, "the pair", expected)


@pytest.mark.parametrize("line", [
    "X2 TAIL IN OUT TAIL sky130_fd_pr__pfet_01v8 w=1x l=0.5",
    "X2 TAIL IN OUT TAIL sky130_fd_pr__pfet_01v8 l=0.5",
    "X2 TAIL IN OUT sky130_fd_pr__pfet_01v8 w=1 l=0.5",
    "X2 TAIL IN OUT TAIL sky130_fd_pr__pfet_01v8 w={wunit l=0.5",
    "M2 TAIL IN OUT TAIL mystery w=1 l=0.5",
    "K2 L1 L2 0.9",
    "X2 sky130_fd_pr__pfet_01v8",
    ".include other.spice",
])
def test_splice_fails_a_garbled_line_with_its_number(tmp_path, line):
    netlist = tmp_path / "extracted.spice"
    text = EXTRACTED.read_text()
    number = text.splitlines().index(next(row for row in text.splitlines() if row.startswith("X2 "))) + 1
    netlist.write_text(spliced(text, "^X2 .*$", line))
    with pytest.raises(splice.NetlistError, match=f"line {number}\\b"):
        splice.cell(netlist, "splice_amp").devices


def test_splice_reads_the_element_form_of_a_mos(tmp_path):
    netlist = tmp_path / "extracted.spice"
    netlist.write_text(spliced(EXTRACTED.read_text(), "^X2 .*$", "M2 TAIL IN OUT TAIL sky130_fd_pr__pfet_01v8 w=1 l=0.5"))
    flat = splice.cell(netlist, "splice_amp")
    assert [device.path for device in splice.select(flat, pair, "the pair", 4000)] == ["X0", "X1", "M2", "X3"]


def test_splice_fails_an_empty_selection():
    flat = splice.cell(EXTRACTED, "splice_amp")
    with pytest.raises(splice.NetlistError, match="no device of splice_amp is the nfet pair"):
        splice.select(flat, lambda device: device.kind == "nfet" and device.gate == "IN", "the nfet pair")


def test_splice_fails_without_its_netlist_or_cell(tmp_path):
    with pytest.raises(splice.NetlistError, match="missing"):
        splice.cell(tmp_path / "absent.spice", "splice_amp")
    with pytest.raises(splice.NetlistError, match="no subcircuit ppaz_half"):
        splice.cell(HIERARCHY, "ppaz_half")


def test_splice_refuses_a_source_that_names_nets_inside_a_subcircuit(tmp_path):
    netlist = tmp_path / "hierarchy.spice"
    netlist.write_text(spliced(HIERARCHY.read_text(), "^Rmid .*$", "Bmid MID D V = v(G) - 0.5"))
    with pytest.raises(splice.NetlistError, match="names nets or sources"):
        splice.cell(netlist, "splice_amp")


def test_splice_refuses_a_new_net_that_exists():
    flat = splice.cell(EXTRACTED, "splice_amp")
    with pytest.raises(splice.NetlistError, match="already a net"):
        splice.splice(flat, splice.select(flat, pair, "the pair"), "OUT", "TAIL")


# ------------------------------------------------------------------------------
# Bench runs
# ------------------------------------------------------------------------------

def run(script, tmp_path, netlist, *options, vdd="1.8", schematic=None):
    """A bench's run on a netlist at tt, as signoff would start it."""
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    return command(script, "--schematic", schematic or netlist, *options, VCM="0.3", HEADER=header(tmp_path),
                   DIR=folder, NETLIST=netlist, VDD=vdd)


def variant(tmp_path, source, *edits):
    """A copy of a stand-in with lines changed."""
    text = source.read_text()
    for pattern, replacement in edits:
        text = spliced(text, pattern, replacement)
    path = tmp_path / source.name
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Quiescent current
# ------------------------------------------------------------------------------

def iq(tmp_path, netlist=IQ_STANDIN, **options):
    return run(HALF_IQ, tmp_path, netlist, "--quiescent-ua", "15", **options)


def iq_holds(found):
    return judged(found, "iq") and judged(found, "iq_share")


def test_iq_reads_known_currents(tmp_path):
    found = printed(iq(tmp_path, vdd="1.62"))
    assert found["vdd"] == 1.62
    assert found["iq_ua"] == pytest.approx(15, rel=0.005)
    assert found["float_n_ua"] == pytest.approx(3, rel=0.005)
    assert found["float_p_ua"] == pytest.approx(2, rel=0.005)
    assert found["share_pct"] == pytest.approx(40, rel=0.005)
    assert found["iq_error_pct"] == pytest.approx(0, abs=0.1)
    assert iq_holds(found)


@pytest.mark.parametrize("float_n, float_p", [("1u", "4u"), ("4u", "1u")])
def test_iq_share_takes_the_lesser_in_either_order(tmp_path, float_n, float_p):
    netlist = variant(tmp_path, IQ_STANDIN, (r"^Ifn\s.*$", f"Ifn REP_N VSS {float_n}"),
                      (r"^Ifp\s.*$", f"Ifp REP_P VSS {float_p}"))
    assert printed(iq(tmp_path, netlist))["share_pct"] == pytest.approx(20, rel=0.005)


@pytest.mark.parametrize("amperes, error, holds", [
    ("10.65u", -29, True),
    ("10.35u", -31, False),
    ("19.35u",  29, True),
    ("19.65u",  31, False),
])
def test_iq_judged_at_its_limits(tmp_path, amperes, error, holds):
    netlist = variant(tmp_path, IQ_STANDIN, (r"^Iout\s.*$", f"Iout VDD HALF_OUT {amperes}"))
    found = printed(iq(tmp_path, netlist))
    assert found["iq_error_pct"] == pytest.approx(error, abs=0.1)
    assert iq_holds(found) is holds


@pytest.mark.parametrize("float_n, float_p, holds", [
    ("1.01u", "2.99u", True),
    ("0.99u", "3.01u", False),
])
def test_iq_share_judged_at_its_limit(tmp_path, float_n, float_p, holds):
    netlist = variant(tmp_path, IQ_STANDIN, (r"^Ifn\s.*$", f"Ifn REP_N VSS {float_n}"),
                      (r"^Ifp\s.*$", f"Ifp REP_P VSS {float_p}"))
    assert iq_holds(printed(iq(tmp_path, netlist))) is holds


def device_currents(netlist, folder):
    """{figure: uA} as the sum of @m...[id] over each selection's units, the netlist unspliced, set up as the bench.

    ngspice gives a kit unit's id in the sense in which it conducts, the same for a unit drawn either way round, so
    the sense of each current rests on the readings against known currents.
    """
    flat = splice.cell(netlist, half_iq.CELL)
    groups = {"iq_ua": half_iq.output_nfet, "float_n_ua": half_iq.floating_nfet, "float_p_ua": half_iq.floating_pfet}
    sums = []
    for figure, wanted in groups.items():
        terms = [f"@m.xhalf.{device.path.lower().replace('/', '.')}.msky130_fd_pr__{device.kind}_01v8[id]"
                 for device in splice.select(flat, wanted, figure)]
        sums.append(f"let {figure} = 1e6 * ({' + '.join(terms)})")
    lines = "\n".join(sums)
    deck = f"""
.param vdd=1.8 vcm=0.3
.include "{netlist}"
{half_iq.bias(half_iq.BIAS_DECK)}
Vdd vdd 0 {{vdd}}
Vcm cm 0 {{vcm}}
Xbias vdd 0 vpt vpc vnc vnt vref {half_iq.BIAS_CELL}
{half_iq.instance("Xhalf", flat, half_iq.AMPLIFYING)}
.control
op
{lines}
print {' '.join(groups)}
.endc
"""
    return spice.run(deck, folder)


def test_iq_ammeters_agree_with_device_currents(tmp_path):
    netlist = variant(tmp_path, IQ_STANDIN, (r"^Iout\s.*$", "Iout VDD HALF_OUT 13u"))
    spliced = printed(iq(tmp_path, netlist))
    direct = device_currents(netlist, tmp_path / "direct")
    for name in ("iq_ua", "float_n_ua", "float_p_ua"):
        assert spliced[name] == pytest.approx(direct[name], rel=1e-4), name
    assert direct["iq_ua"] == pytest.approx(13, rel=0.005)


def test_iq_ammeters_agree_with_device_currents_on_the_schematic(tmp_path):
    assert SCHEMATIC.is_file(), f"{SCHEMATIC} is missing: make {SCHEMATIC.relative_to(ROOT)}"
    spliced = printed(iq(tmp_path, SCHEMATIC))
    direct = device_currents(SCHEMATIC, tmp_path / "direct")
    for name in ("iq_ua", "float_n_ua", "float_p_ua"):
        assert spliced[name] == pytest.approx(direct[name], rel=1e-4), name


# ------------------------------------------------------------------------------
# Nulling range
# ------------------------------------------------------------------------------

def null(tmp_path, netlist=NULL_STANDIN, **options):
    return run(HALF_NULL, tmp_path, netlist, **options)


def reads(found, edge_mv):
    """Whether a side's figure is the edge as read on the sweep's grid. The stand-in's followers move the edge out by up to 1 %."""
    step = half_null.STEP_V * 1e3
    return edge_mv - step < found <= edge_mv * 1.015


def test_null_reads_a_known_range(tmp_path):
    found = printed(null(tmp_path, vdd="1.62"))
    assert found["vdd"] == 1.62
    assert reads(found["null_up_mv"], 42.2)
    assert reads(found["null_down_mv"], 58.2)
    assert found["null_range_mv"] == found["null_up_mv"]
    assert found["hold_per_offset"] == pytest.approx(-1.026, rel=0.02)
    assert found["hold_v"] == pytest.approx(0.24194, abs=2e-4)
    assert found["residual_uv"] == pytest.approx(-11.39, rel=0.02)
    assert judged(found, "null_range")


# Without the half's own offset, an auxiliary pair that corrects 42.2 mV
# upward and 58.2 mV downward limits the other side first, so the range is
# the lesser side in either order. Its hold node sits at VREF at zero.
def test_null_range_takes_the_lesser_side_in_either_order(tmp_path):
    bout = re.search(r"(?m)^Bout\s.*$", NULL_STANDIN.read_text())[0].replace("+ 0.008 ", "")
    baux = ("Baux AUX VSS V = v(HOLD, VREF) > 0 ? 1 + 0.0422 * tanh(v(HOLD, VREF) / 0.0422) "
            ": 1 + 0.0582 * tanh(v(HOLD, VREF) / 0.0582)")
    netlist = variant(tmp_path, NULL_STANDIN, (r"^Baux\s.*$", baux), (r"^Bout\s.*$", bout))
    found = printed(null(tmp_path, netlist))
    assert reads(found["null_up_mv"], 58.2)
    assert reads(found["null_down_mv"], 42.2)
    assert found["null_range_mv"] == found["null_down_mv"]
    assert found["hold_v"] == pytest.approx(0.25, abs=1e-4)


@pytest.mark.parametrize("limit, edge, holds", [
    ("0.049", 41.0, True),
    ("0.047", 39.0, False),
])
def test_null_judged_at_its_limit(tmp_path, limit, edge, holds):
    netlist = variant(tmp_path, NULL_STANDIN,
                      (r"^Baux\s.*$", f"Baux AUX VSS V = 1 + {limit} * tanh(v(HOLD, VREF) / {limit})"))
    found = printed(null(tmp_path, netlist))
    assert reads(found["null_range_mv"], edge)
    assert judged(found, "null_range") is holds


def test_null_without_its_figure_fails(tmp_path):
    found = printed(null(tmp_path))
    del found["null_range_mv"]
    assert not judged(found, "null_range")


def test_null_fails_a_failed_run(tmp_path):
    netlist = variant(tmp_path, NULL_STANDIN, (r"^Baux\s.*$", "Baux AUX VSS V = v(HOLD, NOWHERE)"))
    done = null(tmp_path, netlist)
    assert done.returncode != 0
    assert "ngspice failed" in done.stderr
    assert "null_range_mv" not in done.stdout


def test_null_fails_an_offset_source_of_the_wrong_sense():
    offsets = [index * half_null.STEP_V - half_null.SPAN_V for index in range(2 * half_null.POINTS - 1)]
    with pytest.raises(half_iq.BenchError, match="above INN"):
        half_null.figures([(offset, -offset, -offset, 0.0, 0.25) for offset in offsets])


# ------------------------------------------------------------------------------
# Both benches
# ------------------------------------------------------------------------------

BOTH = [(HALF_IQ, IQ_STANDIN, ["--quiescent-ua", "15"]), (HALF_NULL, NULL_STANDIN, [])]


@pytest.mark.parametrize("script, netlist, options", BOTH, ids=["half_iq", "half_null"])
def test_bench_fails_without_its_netlist(tmp_path, script, netlist, options):
    unset = run(script, tmp_path, None, *options, schematic=netlist)
    missing = run(script, tmp_path, tmp_path / "absent.spice", *options, schematic=netlist)
    assert unset.returncode != 0 and "SIGNOFF_NETLIST" in unset.stderr
    assert missing.returncode != 0 and "missing" in missing.stderr


@pytest.mark.parametrize("script, netlist, options", BOTH, ids=["half_iq", "half_null"])
@pytest.mark.parametrize("vdd", [None, "fast"])
def test_bench_fails_without_the_supply(tmp_path, script, netlist, options, vdd):
    done = run(script, tmp_path, netlist, *options, vdd=vdd)
    assert done.returncode != 0
    assert "SIGNOFF_VDD" in done.stderr


@pytest.mark.parametrize("script, netlist, options, line", [
    (HALF_IQ, IQ_STANDIN, ["--quiescent-ua", "15"], r"^XFP\s.*$"),
    (HALF_NULL, NULL_STANDIN, [], r"^XMAIN_A\s.*$"),
], ids=["half_iq", "half_null"])
def test_bench_fails_a_netlist_without_the_devices(tmp_path, script, netlist, options, line):
    if script == HALF_NULL:
        edits = [(line, ""), (r"^XMAIN_B\s.*$", "")]
    else:
        edits = [(line, "")]
    stripped = variant(tmp_path, netlist, *edits)
    done = run(script, tmp_path, stripped, *options)
    assert done.returncode != 0
    assert "no device of ppaz_half is" in done.stderr


@pytest.mark.parametrize("script, netlist, options, line, replacement", [
    (HALF_IQ, IQ_STANDIN, ["--quiescent-ua", "15"], r"^XON_B\s.*$",
     "XON_B VSS GATE_N HALF_OUT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5"),
    (HALF_NULL, NULL_STANDIN, [], r"^XMAIN_B\s.*$",
     "XMAIN_B MAIN_D INN MAIN_S MAIN_S sky130_fd_pr__pfet_01v8 w=2 l=1\n"
     "XMAIN_C MAIN_D INN MAIN_S MAIN_S sky130_fd_pr__pfet_01v8 w=2 l=1"),
], ids=["half_iq", "half_null"])
def test_bench_fails_a_width_other_than_the_schematic(tmp_path, script, netlist, options, line, replacement):
    done = run(script, tmp_path, variant(tmp_path, netlist, (line, replacement)), *options, schematic=netlist)
    assert done.returncode != 0
    assert "were expected" in done.stderr


@pytest.mark.parametrize("script, netlist, options", BOTH, ids=["half_iq", "half_null"])
def test_bench_fails_without_the_bias_deck(tmp_path, script, netlist, options):
    done = run(script, tmp_path, netlist, *options, "--bias", str(tmp_path / "absent.sp"))
    assert done.returncode != 0
    assert "bias_standin" in done.stderr

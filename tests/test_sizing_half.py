# ==============================================================================
# test_sizing_half.py        Amplifier half's sizing against kit and schematic
# ==============================================================================

import dataclasses
import math
import re
import shlex
import tomllib
from pathlib import Path

import pytest

from bluprim import sizing, sizing_half, tech
from bluprim.sizing import SizingError

from standins import command, header, printed

ROOT      = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "build" / "spice" / "ppaz_half.spice"
LOOP      = ROOT / "benches" / "ppaz" / "half_loop.sp"
HALF_IQ   = ROOT / "benches" / "ppaz" / "half_iq.py"
CONFIG    = ROOT / "signoff" / "ppaz.toml"
GM_CLOSE  = 0.05         # first review R1


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    return sizing_half.half(tmp_path_factory.mktemp("sizing_half"))


def schematic():
    assert SCHEMATIC.is_file(), f"{SCHEMATIC} is missing: make {SCHEMATIC.relative_to(ROOT)}"
    return SCHEMATIC.read_text()


def cell(text, instance):
    """The device lines of one instance's subcircuit in the expanded netlist."""
    match = re.search(rf"^\.subckt \S+_{instance} .*?^\.ends", text, re.M | re.S)
    assert match, f"the schematic has no subcircuit of {instance}"
    return re.findall(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+)$", match[0], re.M)


def active(devices, gate):
    """(count, w, l) of the devices on one gate net, every one of one size."""
    found = [(float(w), float(l)) for name, drain, g, source, body, model, w, l in devices if g == gate]
    assert len(set(found)) == 1, f"the devices on {gate} should be of one size, found {sorted(set(found))}"
    return len(found), *found[0]


def standin():
    """The bias stand-in block of the loop deck."""
    match = re.search(r"^\.subckt bias_standin .*?^\.ends bias_standin", LOOP.read_text(), re.M | re.S)
    assert match, f"{LOOP} holds no bias_standin block"
    return match[0]


# ------------------------------------------------------------------------------
# Schematic against the sizing
# ------------------------------------------------------------------------------

def nets(text, instance):
    """The nets of one instance in the half's own subcircuit, in its symbol's order."""
    match = re.search(rf"^{instance} (.*) ppaz_half_{instance}$", text, re.M)
    assert match, f"the half places no {instance}"
    return tuple(match[1].split())


def test_schematic_takes_the_pairs(sized):
    text = schematic()
    assert active(cell(text, "xmain"), "INP") == (sized.main, *sizing_half.MAIN_FINGER)
    assert active(cell(text, "xmain"), "INN") == (sized.main, *sizing_half.MAIN_FINGER)
    assert active(cell(text, "xaux_ref"), "G") == (sized.aux, *sizing_half.AUX_FINGER)
    assert active(cell(text, "xaux_hold"), "G") == (sized.aux, *sizing_half.AUX_FINGER)
    assert nets(text, "xaux_ref") == ("FOLD_B", "VREF", "CS_AUX", "CS_AUX")
    assert nets(text, "xaux_hold") == ("FOLD_A", "HOLD", "CS_AUX_HOLD", "CS_AUX_HOLD")


def test_schematic_takes_the_degeneration():
    text = schematic()
    width, body, segments = sizing_half.DEGEN
    sheet = (ROOT / "blocks" / "ppaz" / "ppaz_half.sch").read_text()
    assert f"name=xdegen width={width:g} body={body:g} segments={segments}}}" in sheet
    assert nets(text, "xdegen") == ("CS_AUX", "CS_AUX_HOLD", "VSS")


def test_schematic_takes_the_currents(sized):
    text = schematic()
    assert active(cell(text, "xtail_main"), "G") == (sizing_half.MAIN_TAIL, *sizing_half.PMOS_UNIT)
    assert active(cell(text, "xtail_aux"), "G") == (sized.aux_tail // 2, *sizing_half.PMOS_UNIT)
    assert active(cell(text, "xtail_aux_hold"), "G") == (sized.aux_tail // 2, *sizing_half.PMOS_UNIT)
    assert active(cell(text, "xsink"), "INP") == (sized.sink, *sizing_half.NMOS_UNIT)
    for name in ("xcascode_a", "xcascode_b"):
        assert active(cell(text, name), "G") == (sizing_half.BRANCH, *sizing_half.NMOS_UNIT)
    for name in ("xtop_cascode_a", "xtop_cascode_b"):
        assert active(cell(text, name), "G") == (sizing_half.BRANCH, *sizing_half.PMOS_UNIT)


@pytest.mark.parametrize("name", list(sizing_half.STAGE))
def test_schematic_takes_the_stage(name):
    text = schematic()
    kind, count, w, l, *wired = sizing_half.STAGE[name]
    devices = cell(text, name)
    assert {model for *_, model, _, _ in devices} == {tech.MODEL[f"{kind}_01v8"]}
    assert active(devices, "G") == (count, w, l)
    assert nets(text, name) == tuple(wired)


def test_schematic_takes_the_output_switch():
    count, w, l = sizing_half.SWITCH_OUT
    devices = cell(schematic(), "xs_out")
    assert active(devices, "PHI") == (count, w, l)
    assert active(devices, "PHIB") == (count, w, l)


def test_schematic_takes_the_capacitors(sized):
    sheet = (ROOT / "blocks" / "ppaz" / "ppaz_half.sch").read_text()
    for name, array in (("xcc", sized.cc), ("xcc_null", sized.cc_null), ("xstack_comp", sized.stack_comp)):
        match = re.search(rf"name={name} side=(\S+) pattern=(\S+)\}}", sheet)
        assert match, f"the schematic has no {name} with a side and a pattern"
        assert float(match[1]) == pytest.approx(array.side / 1000, abs=1e-9)
        assert match[2] == array.pattern


def test_quiescent_bench_takes_the_design_value(sized):
    benches = {bench["name"]: bench for bench in tomllib.loads(CONFIG.read_text())["bench"]}
    words = shlex.split(benches["half_iq"]["command"])
    given = float(words[words.index("--quiescent-ua") + 1])
    assert given == pytest.approx(sized.quiescent * 1e6, abs=0.005)


# The sizing's stage deck is the half without its switches and capacitors,
# so the quiescent current bench on the schematic reads the same current.
def test_stage_deck_reads_the_half_at_the_typical_corner(sized, tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    found = printed(command(HALF_IQ, "--quiescent-ua", f"{sized.quiescent * 1e6:.6g}", "--schematic", SCHEMATIC,
                            VCM="0.3", HEADER=header(tmp_path), DIR=folder, NETLIST=SCHEMATIC, VDD="1.8"))
    assert found["iq_ua"] == pytest.approx(sized.quiescent * 1e6, rel=0.002)
    nominal = next(stage for stage in sized.stages if stage.corner.process == "tt")
    assert found["share_pct"] == pytest.approx(100 * nominal.share, abs=0.2)


def test_standin_cascodes_take_the_sizing_offset():
    block = standin()
    assert re.search(rf"V = v\(VPT, VSS\) - {sizing_half.CASCODE_OFFSET:g}$", block, re.M)
    assert re.search(rf"V = v\(VNT, VSS\) \+ {sizing_half.CASCODE_OFFSET:g}$", block, re.M)


# ------------------------------------------------------------------------------
# gm of the main pair against the half's own operating point (review R1)
# ------------------------------------------------------------------------------

def half_deck():
    """The half at rest in unity gain on the bias stand-in, printing the main pair's gm on INP."""
    text = schematic()
    units = [name for name, drain, gate, source, body, model, w, l in cell(text, "xmain") if gate == "INP"]
    gm = " + ".join(f"@m.xdut.xmain.x{name.lower()}.msky130_fd_pr__pfet_01v8[gm]" for name in units)
    return "\n".join([text, standin(), "Vdd vdd 0 {vdd}", "Vcm cm 0 0.3", "Cload out 0 10p",
                      "xbias vdd 0 vpt vpc vnc vnt vref bias_standin",
                      "xdut vdd 0 cm out out half_out hold vref vdd 0 0 vdd vpt vpc vnc vnt ppaz_half",
                      "Vhold hold 0 0.25",
                      ".control", "op", f"let gm_main = {gm}", "print gm_main", ".endc"])


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_main_gm_matches_the_half(sized, corner, tmp_path):
    point = next(point for point in sized.points if point.corner.name == corner)
    deck = f".param vdd = {point.corner.vdd:g}\n" + half_deck()
    found = sizing.simulate(deck, tmp_path, point.corner)
    assert found["gm_main"] == pytest.approx(sized.gm_main(point), rel=GM_CLOSE)


# ------------------------------------------------------------------------------
# Choices against hand figures
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float


def point(name, process="ss", gm=60e-6, unit=1.0, ranges=50e-3, aux_gm=12e-6, sink=0.1, source=0.1, vsg=0.8,
          degen=0.0):
    """A corner's figures made by hand, every choice given the same values."""
    return sizing_half.Point(
        Corner(name, process, 1.62), gm_main={count: gm * count / 4 for count in sizing_half.MAIN_CHOICES},
        vsg_main={count: vsg for count in sizing_half.MAIN_CHOICES},
        gm_aux={(tail, count): aux_gm for tail in sizing_half.AUX_TAIL_CHOICES for count in sizing_half.AUX_CHOICES},
        vsg_aux={}, range={(count, tail): ranges * tail / 4 for count in sizing_half.MAIN_CHOICES
                           for tail in sizing_half.AUX_TAIL_CHOICES},
        sink_margin=sink, source_margin=source, tail_vdsat=0.1, degen=degen, unit=lambda side, unit=unit: unit)


def test_bandwidth_is_gm_over_two_pi_c():
    assert sizing_half.bandwidth(point("tt", "tt", gm=62.83e-6), 4, 10e-12) == pytest.approx(1e6, rel=1e-3)


# 4 fingers give gm / (2 pi 7 pF): 60 uS reaches 1.364 MHz, 48 uS 1.091 MHz.
@pytest.mark.parametrize("gm, expected", [(48.5e-6, 4), (48e-6, 8)])
def test_main_fingers_fewest_reaching_the_bandwidth(gm, expected):
    points = [point("tt", "tt"), point("ss_hot", gm=gm)]
    assert sizing_half.main_fingers(points, 7e-12, 10, points[0]) == expected


def test_main_fingers_count_the_corner_mim():
    points = [point("tt", "tt"), point("ss_hot", gm=50e-6, unit=1.1)]
    assert sizing_half.main_fingers(points, 7e-12, 10, points[0]) == 8


@pytest.mark.parametrize("order", [1, -1])
def test_main_fingers_refused_past_the_largest(order):
    points = [point("tt", "tt"), point("ss_hot", gm=10e-6)][::order]
    with pytest.raises(SizingError, match="reaches only .* at ss_hot"):
        sizing_half.main_fingers(points, 7e-12, 10, point("tt", "tt"))


# Ranges scale with the tail: 50 mV at 4 units, 75 mV at 6.
@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("least, expected", [(49.9e-3, 4), (50.1e-3, 6)])
def test_auxiliary_tail_least_over_the_corners(order, least, expected):
    points = [point("tt", "tt", ranges=60e-3), point("ff_cold")][::order]
    assert sizing_half.auxiliary_tail(points, 4, least) == expected


def test_auxiliary_tail_refused_past_the_largest():
    with pytest.raises(SizingError, match="cancels only 75 mV at ff_cold"):
        sizing_half.auxiliary_tail([point("tt", "tt", ranges=200e-3), point("ff_cold")], 4, 80e-3)


@pytest.mark.parametrize("aux_gm, holds", [(60e-6 / 5.999, True), (60e-6 / 6.001, False)])
def test_auxiliary_ratio_held_in_its_band(aux_gm, holds):
    points = [point("tt", "tt", aux_gm=12e-6), point("ss_hot", aux_gm=aux_gm)]
    if holds:
        assert sizing_half.auxiliary_fingers(points, 4, 4) == sizing_half.AUX_CHOICES[0]
    else:
        with pytest.raises(SizingError, match="within 4 to 6"):
            sizing_half.auxiliary_fingers(points, 4, 4)


@pytest.mark.parametrize("name, margin, holds", [("sink", 0.05, True), ("sink", 0.049, False),
                                                  ("source", 0.05, True), ("source", 0.049, False)])
def test_margins_just_inside_and_past(name, margin, holds):
    points = [point("tt", "tt"), point("ss_hot", **{name: margin})]
    if holds:
        sizing_half.check_margins(points, 4)
    else:
        with pytest.raises(SizingError, match=f"{margin * 1e3:.0f} mV beyond saturation at ss_hot"):
            sizing_half.check_margins(points, 4)


def test_main_tail_margin_from_the_common_mode():
    # 1.62 V less 0.3 V, 1.171 V and 0.1 V leaves 49 mV.
    with pytest.raises(SizingError, match="main tail is 49 mV"):
        sizing_half.check_margins([point("ss_hot", vsg=1.171)], 4)


# 30 uS degenerated by half of 50 kohm: 1 / (33.33 + 25) kohm is 17.14 uS.
def test_auxiliary_gm_degenerated_by_half_the_resistor():
    found = point("tt", "tt", aux_gm=30e-6, degen=50e3)
    assert sizing_half.degenerated(found, 4, 2) == pytest.approx(17.143e-6, rel=1e-4)
    assert sizing_half.ratio(found, 4, 4, 2) == pytest.approx(60e-6 / 17.143e-6, rel=1e-4)


# 24 uS on 60 uS of main gm: half of 50 kohm gives 1 / (41.67 + 25) kohm = 15 uS, a ratio of 4.0.
@pytest.mark.parametrize("degen, holds", [(50e3 * 1.002, True), (50e3 * 0.998, False)])
def test_auxiliary_ratio_counts_the_degeneration(degen, holds):
    points = [point("tt", "tt", aux_gm=12e-6), point("ss_hot", aux_gm=24e-6, degen=degen)]
    if holds:
        assert sizing_half.auxiliary_fingers(points, 4, 4) == sizing_half.AUX_CHOICES[0]
    else:
        with pytest.raises(SizingError, match="within 4 to 6"):
            sizing_half.auxiliary_fingers(points, 4, 4)


def stage(iq=9e-6, iq_p=9e-6, floating=(1e-6, 1e-6)):
    return sizing_half.Stage(Corner("tt", "tt", 1.8), iq=iq, iq_p=iq_p, floating=floating, out=0.3)


def test_stage_that_did_not_settle_fails():
    with pytest.raises(sizing.spice.SpiceError, match="did not settle"):
        sizing_half.check_stage([stage(), stage(iq_p=9.1e-6)])


@pytest.mark.parametrize("floating", [(0.0, 1e-6), (1e-6, -1e-9)])
def test_stage_with_a_floating_device_off_fails(floating):
    with pytest.raises(SizingError, match="carries no current at tt"):
        sizing_half.check_stage([stage(floating=floating)])


@pytest.mark.parametrize("floating", [(1.2e-6, 0.8e-6), (0.8e-6, 1.2e-6)])
def test_stage_share_takes_the_lesser_in_either_order(floating):
    assert stage(floating=floating).share == pytest.approx(0.4)


@pytest.mark.parametrize("order", [1, -1])
def test_switch_worst_is_the_highest_in_either_order(order):
    resistance = list({("ss", 0.3): 336.0, ("ss", 1.32): 1110.0, ("ff", 1.32): 810.0}.items())[::order]
    assert sizing_half.worst_switch(dict(resistance)) == (1110.0, "ss", 1.32)


def test_switch_read_nowhere_fails():
    with pytest.raises(SizingError, match="at no crossing"):
        sizing_half.worst_switch({})


def test_switch_of_another_length_is_refused(tmp_path):
    with pytest.raises(SizingError, match="not the 0.15 um"):
        sizing_half.read_switch(tmp_path, size=(6, 1.0, 0.5))


def test_typical_corner_needed():
    with pytest.raises(SizingError, match="no typical one"):
        sizing_half.typical([point("ss_hot"), point("ff_cold", "ff")])


def test_report_names_every_size(sized):
    text = sizing_half.report(sized)
    for word in ("main pair", "auxiliary pair", "degeneration", "sinks", "Cc ", "Cc_null", "stack comp",
                 "output stage", "S_out at 125 C and 1.62 V"):
        assert word in text
    assert f"{sized.quiescent * 1e6:.2f} uA" in text
    assert math.isfinite(sized.quiescent) and sized.quiescent > 0

# ==============================================================================
# test_netlist_expansion.py  xschem symbols, netlist reading and expansion
# ==============================================================================

import collections
import os
import re
import subprocess
from pathlib import Path

import pytest

from bluprim import spice
from bluprim.netlist import SYMBOLS, NetlistError, cell_name, expand, expand_file, instances, symbol_text

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases"
LIBRARY = ROOT / "xschem" / "bluprim"
RCFILE  = LIBRARY / "xschemrc"
HOME    = ROOT / "build" / "xschem" / "home"

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def xschem(schematic, folder):
    """The SPICE netlist that xschem writes of a schematic; a run that fails or writes nothing fails the test."""
    # Concurrent runs need a .xschem folder in HOME, and many at once need undo kept in memory.
    (HOME / ".xschem").mkdir(parents=True, exist_ok=True)
    folder.mkdir(parents=True, exist_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "-r", "--pipe", "--rcfile", str(RCFILE),
               "--tcl", "set undo_type memory; set lvs_netlist 1", "-o", str(folder), str(schematic)]
    try:
        done = subprocess.run(command, env=dict(os.environ, HOME=str(HOME)), stdin=subprocess.DEVNULL,
                              capture_output=True, text=True)
    except FileNotFoundError:
        pytest.fail("xschem is not on the PATH")
    netlist = folder / f"{Path(schematic).stem}.spice"
    if done.returncode or not netlist.is_file():
        pytest.fail(f"xschem exit code {done.returncode}, netlist {'written' if netlist.is_file() else 'missing'}:\n"
                    f"{done.stdout}{done.stderr}")
    return netlist


def spliced(text, pattern, replacement):
    """The text with one match changed; a case that no longer has that match fails the test."""
    changed, count = re.subn(pattern, replacement, text, flags=re.M)
    assert count == 1, f"the case should have one match of {pattern}"
    return changed


def subcircuits(text):
    """{name: (ports, element lines)} of every .subckt of a netlist."""
    found, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            name = words[1]
            found[name] = (words[2:], [])
        elif words[:1] == [".ends"]:
            name = None
        elif name and words and words[0][0].isalpha():
            found[name][1].append(words)
    return found


def devices(text, top):
    """Every kit device under the top subcircuit: (model, drain, gate, source, body, W, L) in the top's nets."""
    cells = subcircuits(text)
    found = collections.Counter()
    for words in cells[top][1]:
        ports, lines = cells[words[-1]]
        nets = dict(zip(ports, words[1:-1], strict=True))
        for _, drain, gate, source, body, model, w, l in lines:
            found[(model, nets[drain], nets[gate], nets[source], nets[body], w, l)] += 1
    return found


def fault(text):
    with pytest.raises(NetlistError) as caught:
        expand(text)
    return str(caught.value)


# ------------------------------------------------------------------------------
# Symbol files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", list(SYMBOLS))
def test_symbol_file_is_drawn_from_the_table(name):
    path = LIBRARY / f"{name}.sym"
    assert path.is_file(), f"{path} is missing; write it with bluprim.netlist.write_symbols"
    assert path.read_text() == symbol_text(SYMBOLS[name]), f"{path} differs from its table entry"


def test_library_holds_no_symbol_outside_the_table():
    assert sorted(path.stem for path in LIBRARY.glob("*.sym")) == sorted(SYMBOLS)


def test_every_symbol_netlists_as_one_call_with_its_defaults(tmp_path):
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for n, name in enumerate(SYMBOLS):
        lines.append(f"C {{bluprim/{name}.sym}} {(n % 4) * 400} {(n // 4) * 400} 0 0 {{name=x{n + 1}}}")
    schematic = tmp_path / "every_symbol.sch"
    schematic.write_text("\n".join(lines) + "\n")
    text = xschem(schematic, tmp_path / "netlist").read_text()
    found = instances(text)
    assert [instance.symbol for instance in found] == list(SYMBOLS)
    for instance in found:
        symbol = SYMBOLS[instance.symbol]
        assert len(instance.nets) == len(symbol.ports)
        assert instance.parameters == {attribute.name: attribute.read(attribute.default) for attribute in symbol.attributes}

    # Every symbol expands as it is placed
    cells = [line.split()[1] for line in expand(text).splitlines() if line.startswith(".subckt ")]
    assert sorted(cells[-len(SYMBOLS):]) == sorted(cell_name(instance) for instance in found)


# ------------------------------------------------------------------------------
# A five-transistor amplifier through xschem
# ------------------------------------------------------------------------------

AMPLIFIER = [
    ("x1", "bp_diffpair_n", ("INP", "INN", "MID", "OUT", "TAIL", "VSS"),
     {"type": "nfet_01v8", "W": 1, "L": 0.5, "fingers": 2, "pattern": "dABBAd/dBAABd"}),
    ("x2", "bp_mirror_p",   ("MID", "OUT", "VDD"),
     {"type": "pfet_01v8", "W": 2, "L": 1, "fingers": 2, "pattern": "dABBAd"}),
    ("x3", "bp_nfet",       ("TAIL", "BIAS", "VSS", "VSS"),
     {"type": "nfet_01v8", "W": 2, "L": 1, "fingers": 4}),
]

# Two rows of two A and two B units, two fingers each; outer dummies take the tail's diffusion.
AMPLIFIER_DEVICES = {
    (NFET, "MID",  "INP",  "TAIL", "VSS", "w=1", "l=0.5"): 8,
    (NFET, "OUT",  "INN",  "TAIL", "VSS", "w=1", "l=0.5"): 8,
    (NFET, "TAIL", "VSS",  "TAIL", "VSS", "w=1", "l=0.5"): 8,
    (PFET, "MID",  "MID",  "VDD",  "VDD", "w=2", "l=1"):   4,
    (PFET, "OUT",  "MID",  "VDD",  "VDD", "w=2", "l=1"):   4,
    (PFET, "VDD",  "VDD",  "VDD",  "VDD", "w=2", "l=1"):   4,
    (NFET, "TAIL", "BIAS", "VSS",  "VSS", "w=2", "l=1"):   4,
}


@pytest.fixture(scope="module")
def amplifier(tmp_path_factory):
    """The xschem netlist of the amplifier and its expansion."""
    folder = tmp_path_factory.mktemp("amplifier")
    netlist = xschem(CASES / "schematic_ota.sch", folder)
    expand_file(netlist, folder / "expanded.spice")
    return netlist.read_text(), (folder / "expanded.spice").read_text()


def test_amplifier_instances_read_from_xschem(amplifier):
    found = [(instance.name, instance.symbol, instance.nets, instance.parameters) for instance in instances(amplifier[0])]
    assert found == AMPLIFIER


def test_amplifier_expands_to_its_devices(amplifier):
    assert devices(amplifier[1], "schematic_ota") == AMPLIFIER_DEVICES


def test_amplifier_expansion_calls_no_bluprim_symbol(amplifier):
    cells = subcircuits(amplifier[1])
    calls = [words[-1] for _, lines in cells.values() for words in lines if words[0][0] in "xX" and words[-1] in cells]
    models = {words[5] for _, lines in cells.values() for words in lines if words[0][0] in "xX" and words[-1] not in cells}
    assert sorted(calls) == ["schematic_ota_x1", "schematic_ota_x2", "schematic_ota_x3"]
    assert models == {NFET, PFET}
    assert instances(amplifier[1]) == []


def test_amplifier_expansion_runs_in_ngspice(amplifier, tmp_path):
    """As a unity-gain follower the amplifier holds its output within a few mV of its input."""
    ports = subcircuits(amplifier[1])["schematic_ota"][0]
    nets = {"INP": "inp", "INN": "out", "OUT": "out", "BIAS": "bias", "VDD": "vdd", "VSS": "0"}
    body = "\n".join(line for line in amplifier[1].splitlines() if line.strip().lower() != ".end")
    deck = body + f"""
Vdd   vdd  0  1.8
Vbias bias 0  0.7
Vinp  inp  0  1.0
xdut  {' '.join(nets[port] for port in ports)}  schematic_ota
.dc   Vinp 0.9 1.1 0.01
.meas dc vout     find v(out) at=1.0
.meas dc error_mv param='(vout - 1.0) * 1000'
"""
    assert abs(spice.run(deck, tmp_path)["error_mv"]) < 10


def test_failed_xschem_run_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception) as caught:
        xschem(CASES / "schematic_absent.sch", tmp_path)
    assert "netlist missing" in str(caught.value)


# ------------------------------------------------------------------------------
# Reading and expanding small netlists
# ------------------------------------------------------------------------------

def test_good_netlist_instances():
    found = [(instance.line, instance.name, instance.symbol, instance.nets, instance.parameters, instance.scope)
             for instance in instances((CASES / "netlist_good.spice").read_text())]
    assert found == [
        (8,  "x1", "bp_diffpair_n", ("INP", "INN", "MID", "OUT", "TAIL", "VSS"),
         {"type": "nfet_01v8", "W": 1, "L": 0.5, "fingers": 2, "pattern": "dABBAd"}, ""),
        (10, "x2", "bp_mirror_p", ("MID", "OUT", "VDD"),
         {"type": "pfet_01v8", "W": 2, "L": 1, "fingers": 2, "pattern": "dABBAd"}, ""),
        (11, "x3", "bp_nfet", ("TAIL", "BIAS", "VSS", "VSS"),
         {"type": "nfet_01v8", "W": 0.42, "L": 0.15, "fingers": 1}, ""),
        (17, "x1", "bp_mirror_n", ("A", "B", "B"),
         {"type": "nfet_01v8", "W": 1, "L": 1, "fingers": 2, "pattern": "dBABd"}, "load"),
    ]


def test_good_netlist_expansion():
    source = (CASES / "netlist_good.spice").read_text()
    text = expand(source)
    lines = text.splitlines()

    # Instances call their own subcircuits; other lines stand as written
    assert "x1 INP INN MID OUT TAIL VSS bp_diffpair_n_x1" in lines
    assert "x2 MID OUT VDD bp_mirror_p_x2" in lines
    assert "x3 TAIL BIAS VSS VSS bp_nfet_x3" in lines
    assert "x1 A B B load_x1" in lines
    assert [line for line in lines if line.startswith(("xload", "R1", ".subckt load "))] == ["xload OUT VSS load", "R1 OUT VSS 10k", ".subckt load A B"]
    assert not any(line.startswith("+") for line in lines)

    # Subcircuits of their own, before the closing .end
    headers = [line for line in lines if line.startswith(".subckt")]
    assert headers == [".subckt load A B", ".subckt bp_diffpair_n_x1 INP INN DP DN S VSS", ".subckt bp_mirror_p_x2 IN OUT VDD",
                       ".subckt bp_nfet_x3 D G S VSS", ".subckt load_x1 IN OUT VSS"]
    assert lines[-1] == ".end" and lines.count(".end") == 1
    cells = subcircuits(text)
    assert [words[5:] for words in cells["bp_nfet_x3"][1]] == [[NFET, "w=0.42", "l=0.15"]]
    assert instances(text) == []


def test_expansion_of_an_lvs_netlist_ends_with_the_subcircuits():
    source = ".subckt block A B VSS\nx1 A B VSS bp_mirror_n type=nfet_01v8 W=1 L=1 fingers=2 pattern=dBABd\n.ends\n"
    lines = expand(source).splitlines()
    assert lines[:3] == [".subckt block A B VSS", "x1 A B VSS block_x1", ".ends"]
    assert lines[3:5] == ["* block_x1, written by bluprim from its device list", ".subckt block_x1 IN OUT VSS"]
    assert lines[-1] == ".ends block_x1"


@pytest.mark.parametrize("case, words", [
    pytest.param("netlist_no_symbol.spice",  ["line 6:", "x1", "bp_diffpair,", "no bluprim symbol"],        id="unknown symbol"),
    pytest.param("netlist_no_pattern.spice", ["line 7:", "x2 (bp_mirror_p)", "no value", "pattern"],       id="missing attribute"),
    pytest.param("netlist_garbled_w.spice",  ["line 6:", "x1 (bp_nfet)", "W=2u", "not a length"],          id="garbled value"),
    pytest.param("netlist_few_nets.spice",   ["line 7:", "x2 (bp_mirror_p)", "2 nets", "3 ports", "IN OUT VDD"], id="wrong net count"),
])
def test_faulty_netlist_names_its_fault(case, words):
    message = fault((CASES / case).read_text())
    for word in words:
        assert word in message


def test_faulty_file_names_its_path(tmp_path):
    with pytest.raises(NetlistError) as caught:
        expand_file(CASES / "netlist_few_nets.spice", tmp_path / "expanded.spice")
    assert str(caught.value).startswith(f"{CASES / 'netlist_few_nets.spice'}, line 7:")
    assert not (tmp_path / "expanded.spice").exists()


# One change to the good netlist, each past a limit of the reader, a builder or the expander
@pytest.mark.parametrize("pattern, replacement, words", [
    pytest.param(r" W=0\.42 ",     " W= ",              ["line 11:", "no value", "W"],                     id="empty value"),
    pytest.param(r" fingers=1$",   "",                   ["line 11:", "no value", "fingers"],               id="absent attribute"),
    pytest.param(r" fingers=1$",   " fingers=1 m=2",     ["line 11:", "attribute m", "does not take"],     id="extra attribute"),
    pytest.param(r" fingers=1$",   " fingers=1 W=1",     ["line 11:", "W twice"],                           id="repeated attribute"),
    pytest.param(r" fingers=1$",   " fingers=1 =1",      ["line 11:", "garbled attribute '=1'"],            id="attribute without a name"),
    pytest.param(r" W=0\.42 ",     " W=0.42 um ",        ["line 11:", "garbled attribute 'um'"],            id="word without a value"),
    pytest.param(r" W=0\.42 ",     " W = 0.42 ",         ["line 11:", "garbled attribute 'W'"],             id="spaced attribute"),
    pytest.param(r"VSS bp_nfet type=nfet_01v8", "VSS bp_nfet type = nfet_01v8", ["line 11:", "x3 (bp_nfet)", "garbled attributes: type = nfet_01v8"], id="spaced first attribute"),
    pytest.param(r" fingers=1$",   " fingers=1.5",       ["line 11:", "fingers=1.5", "not a whole number"], id="fractional fingers"),
    pytest.param(r" fingers=1$",   " fingers=0",         ["line 11:", "fingers = 0", "1 or more"],          id="no fingers"),
    pytest.param(r" W=0\.42 ",     " W=0.415 ",          ["line 11:", "W = 0.415", "minimum of 0.42"],      id="width below the kit"),
    pytest.param(r" L=0\.15 ",     " L=0.145 ",          ["line 11:", "L = 0.145", "minimum of 0.15"],      id="length below the kit"),
    pytest.param(r" W=0\.42 ",     " W=0.4225 ",         ["line 11:", "W = 0.4225", "off the 5 nm grid"],   id="width off the grid"),
    pytest.param(r" W=0\.42 ",     " W=-1 ",             ["line 11:", "W=-1", "not a length"],              id="negative width"),
    pytest.param(r"VSS bp_nfet type=nfet_01v8", "VSS bp_nfet type=pfet_01v8", ["line 11:", "type=pfet_01v8", "not a type of nfet"], id="type of the other well"),
    pytest.param(r"VSS bp_nfet type=nfet_01v8", "VSS bp_nfet type=nfet_05v0", ["line 11:", "nfet_05v0", "not one of"],       id="type the kit lacks"),
    pytest.param(r"^x3 TAIL BIAS VSS VSS ",     "x3 TAIL BIAS VSS VSS VSS ",  ["line 11:", "5 nets", "4 ports"],           id="one net too many"),
    pytest.param(r"^x3 TAIL BIAS VSS VSS ",     "M3 TAIL BIAS VSS VSS ",      ["line 11:", "M3", "no subcircuit call"],    id="name without x"),
    pytest.param(r"^x3 (.*) bp_nfet ",          r"x3 \1 BP_NFET ",            ["line 11:", "BP_NFET", "no bluprim symbol"], id="symbol in capitals"),
    pytest.param(r"^x3 ",                        "x3[0] ",                     ["line 11:", "x3[0]", "one word"],           id="name SPICE splits"),
    pytest.param(r"^\+ pattern=dABBAd$",        "+ pattern=dABABd",           ["line 8:", "dABABd", "centroid"],           id="pattern the builder refuses"),
    pytest.param(r"^\+ pattern=dABBAd$",        "+ pattern=dAB?Ad",           ["line 8:", "dAB?Ad", "not a pattern"],      id="garbled pattern"),
    pytest.param(r"^\.subckt load A B$",        ".subckt bp_nfet_x3 A B",     ["line 11:", "bp_nfet_x3", "line 16"],       id="subcircuit name taken"),
    pytest.param(r"^xload OUT VSS load$",       "*  x4 -  bp_switch  IS MISSING !!!!", ["line 12:", "no symbol bp_switch", "x4"], id="symbol xschem lacks"),
])
def test_good_netlist_changed_past_a_limit_is_refused(pattern, replacement, words):
    message = fault(spliced((CASES / "netlist_good.spice").read_text(), pattern, replacement))
    for word in words:
        assert word in message


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_empty_netlist_is_refused(text):
    assert "empty" in fault(text)

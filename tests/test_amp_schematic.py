# ==============================================================================
# test_amp_schematic.py      Block symbols and the amplifier's wiring
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from bluprim import splice
from bluprim.netlist import NetlistError, block_text, read_block

ROOT     = Path(__file__).resolve().parent.parent
SYMBOLS  = ROOT / "build" / "symbols" / "bluprim"
SPICE    = ROOT / "build" / "spice"
XSCHEMRC = ROOT / "xschem" / "bluprim" / "xschemrc"
AMP      = SPICE / "ppaz_amp.spice"

# Each block's schematic, as make writes its symbol from it
BLOCKS = {
    "ppaz_half":     ROOT / "blocks" / "ppaz" / "ppaz_half.sch",
    "ppaz_azswitch": ROOT / "blocks" / "ppaz" / "ppaz_azswitch.sch",
    "ppaz_clock":    ROOT / "blocks" / "ppaz" / "ppaz_clock.sch",
    "bias_ref":      ROOT / "blocks" / "bias" / "bias_ref.sch",
    "ppaz_amp":      ROOT / "blocks" / "ppaz" / "ppaz_amp.sch",
}

# Phase of each half: amplifying, its complement, nulling, its complement,
# and the early phase that opens its sampling switch
PHASES = {
    "a": ("PHI_A", "PHIB_A", "PHI_B", "PHIB_B", "PHI_B_E"),
    "b": ("PHI_B", "PHIB_B", "PHI_A", "PHIB_A", "PHI_A_E"),
}


# ------------------------------------------------------------------------------
# Symbols
# ------------------------------------------------------------------------------

def pins(symbol):
    """{port: (x, y)} of a symbol file's pin boxes."""
    found = {}
    for line in symbol.read_text().splitlines():
        if match := re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+) ", line):
            x1, y1, x2, y2 = map(float, match.groups()[:4])
            found[match[5]] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return found


def subckt_ports(path, name):
    """The ports of a .subckt in a netlist file, in order."""
    match = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", path.read_text())
    assert match, f"{path} defines no .subckt {name}"
    return match[1].split()


def netlisted(folder, schematic):
    """The xschem netlist of a schematic, written with the project's xschemrc as make writes one."""
    assert shutil.which("xschem"), "xschem is not on the PATH"
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "-r", "--pipe", "--rcfile", str(XSCHEMRC),
                           "--tcl", "set undo_type memory; set lvs_netlist 1", "-o", str(folder), str(schematic)],
                          cwd=folder, env={"HOME": str(home), "PATH": "/usr/local/bin:/usr/bin:/bin"},
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    netlist = folder / f"{schematic.stem}.spice"
    assert done.returncode == 0 and netlist.is_file(), done.stdout + done.stderr
    return netlist.read_text()


def placing(symbols, folder):
    """A schematic that places each symbol once, every pin on a port of its own named after the symbol and the port.

    A net that only a label names reads to xschem as undriven, which it counts as an error.
    """
    lines = ["v {xschem version=3.4.7 file_version=1.2", "}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for number, symbol in enumerate(symbols):
        x, y = 0, 1000 * number
        lines.append(f"C {{bluprim/{symbol.stem}.sym}} {x} {y} 0 0 {{name=x{symbol.stem}}}")
        for port, (px, py) in pins(symbol).items():
            lines.append(f"C {{iopin.sym}} {x + px:g} {y + py:g} 0 0 {{name=p{number}_{port} "
                         f"lab=n_{symbol.stem}_{port}}}")
    path = folder / "placing.sch"
    path.write_text("\n".join(lines) + "\n")
    return path


def instance_orders(text):
    """{block: [port]} of each instance line x<block> outside every block's .subckt, read back from its net names."""
    found, inside = {}, None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            inside = words[1] if words[1] in BLOCKS else None
        if inside:
            continue
        if words and words[0].lower().startswith("x") and len(words) > 2 and words[-1] in BLOCKS:
            block = words[-1]
            found[block] = [re.sub(rf"^n_{block}_", "", net) for net in words[1:-1]]
    return found


def mismatches(text):
    """The blocks whose instance line's port order differs from the block's own .subckt."""
    return [block for block, ports in instance_orders(text).items()
            if ports != subckt_ports(SPICE / f"{block}.spice", block)]


@pytest.fixture(scope="module")
def placed(tmp_path_factory):
    symbols = [SYMBOLS / f"{block}.sym" for block in BLOCKS]
    missing = [str(symbol) for symbol in symbols if not symbol.is_file()]
    assert not missing, f"run make symbols first: {', '.join(missing)}"
    folder = tmp_path_factory.mktemp("placed")
    return netlisted(folder, placing(symbols, folder))


def test_each_block_symbol_netlists_in_its_subckt_order(placed):
    assert sorted(instance_orders(placed)) == sorted(BLOCKS)
    assert mismatches(placed) == []


def test_a_symbol_with_two_pins_swapped_is_caught(tmp_path):
    library = tmp_path / "symbols" / "bluprim"
    library.mkdir(parents=True)
    text = (SYMBOLS / "ppaz_azswitch.sym").read_text()
    swapped = text.replace("{name=IN dir=", "{name=TEMPORARY dir=").replace("{name=HOLD dir=", "{name=IN dir=")
    swapped = swapped.replace("{name=TEMPORARY dir=", "{name=HOLD dir=")
    assert swapped != text
    (library / "ppaz_azswitch.sym").write_text(swapped)

    # The swapped symbol names its pins in the other order
    ports = [port for port in pins(library / "ppaz_azswitch.sym")]
    assert ports[:2] == ["HOLD", "IN"]
    line = "xppaz_azswitch " + " ".join(f"n_ppaz_azswitch_{port}" for port in ports) + " ppaz_azswitch"
    assert mismatches(line) == ["ppaz_azswitch"]


@pytest.mark.parametrize("block", list(BLOCKS))
def test_block_symbol_is_written_from_its_schematic(block):
    symbol = SYMBOLS / f"{block}.sym"
    assert symbol.read_text() == block_text(read_block(BLOCKS[block]))
    assert list(pins(symbol)) == read_block(BLOCKS[block]).ports


def test_block_reads_ports_and_directions_in_order():
    block = read_block(BLOCKS["ppaz_azswitch"])
    assert block.pins == (("IN", "in"), ("HOLD", "inout"), ("PHI_E", "in"), ("VDD", "inout"), ("VSS", "inout"))
    assert block.sides == ["l", "r", "l", "t", "b"]
    assert block.schematic == "ppaz/ppaz_azswitch.sch"


HEAD = "v {xschem version=3.4.7 file_version=1.2\n* ==\n* cell.sch                   A cell\n* ==\n}\n"


@pytest.mark.parametrize("text, words", [
    pytest.param(HEAD + "C {ipin.sym} 0 0 0 0 {name=p1 lab=A}\nC {opin.sym} 0 40 0 0 {name=p2}\n",
                 "without a port name", id="pin without a name"),
    pytest.param(HEAD + "C {ipin.sym} 0 0 0 0 {name=p1 lab=A}\nC {opin.sym} 0 40 0 0 {name=p2 lab=A}\n",
                 "placed twice", id="port twice"),
    pytest.param(HEAD + "C {ipin.sym} 0 0 0 0 {name=p1 lab=a;b}\n", "one word", id="garbled port"),
    pytest.param(HEAD + "C {lab_pin.sym} 0 0 0 0 {name=l1 lab=A}\n", "no ports", id="no pins"),
    pytest.param("v {xschem version=3.4.7 file_version=1.2\n}\nC {ipin.sym} 0 0 0 0 {name=p1 lab=A}\n",
                 "no banner", id="no banner"),
])
def test_a_bad_block_schematic_is_refused(tmp_path, text, words):
    path = tmp_path / "cell.sch"
    path.write_text(text)
    with pytest.raises(NetlistError, match=words):
        read_block(path)


def test_a_missing_block_schematic_is_refused(tmp_path):
    with pytest.raises(NetlistError, match="cannot be read"):
        read_block(tmp_path / "absent.sch")


def test_symbols_command_refuses_a_bad_schematic(tmp_path):
    path = tmp_path / "cell.sch"
    path.write_text(HEAD)
    done = subprocess.run(["python3", "-m", "bluprim.cli", "symbols", str(tmp_path / "out"), "--block", str(path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and "no ports" in done.stderr
    assert not (tmp_path / "out" / "cell.sym").exists()


# ------------------------------------------------------------------------------
# The amplifier's wiring
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def amplifier():
    assert AMP.is_file(), f"run make schematics first: {AMP} is missing"
    return splice.cell(AMP, "ppaz_amp")


def gates(flat, under, kind):
    """The gate nets of the MOS units of one kind under an instance path."""
    return {device.gate for device in flat.devices if device.path.startswith(under + "/") and device.kind == kind}


def wiring_faults(flat):
    """What in a flat amplifier breaks the ping-pong wiring, as sentences; none for a sound one."""
    faults = []
    for half, (phase, complement, null, null_complement, early) in PHASES.items():
        for switch, on, off in (("xs_out", phase, complement), ("xs_in", phase, complement),
                                ("xs_null", null, null_complement)):
            found = (gates(flat, f"xhalf_{half}/{switch}", "nfet"), gates(flat, f"xhalf_{half}/{switch}", "pfet"))
            if found != ({on}, {off}):
                faults.append(f"half {half}'s {switch} is driven by {found}, not by {on} and {off}")
        drive = gates(flat, f"xsample_{half}/xchain_a1", "nfet") | gates(flat, f"xsample_{half}/xchain_b", "nfet")
        if drive != {early}:
            faults.append(f"half {half}'s sampling cell is driven by {sorted(drive)}, not by {early}")

        # The hold net reaches the own sampling cell and the auxiliary gate alone
        hold = f"HOLD_{half.upper()}"
        for element in flat.elements:
            if hold not in (splice.base(node) for node in element.nodes):
                continue
            if element.path.startswith(f"xsample_{half}/"):
                continue
            device = splice.mos(element, 0)
            if (device and element.path.startswith(f"xhalf_{half}/xaux_hold/") and device.gate == hold
                    and hold not in (device.drain, device.source, device.bulk)):
                continue
            faults.append(f"{hold} reaches {element.path}")
        if not any(d.path.startswith(f"xhalf_{half}/xaux_hold/") and d.gate == hold for d in flat.devices):
            faults.append(f"{hold} does not reach half {half}'s auxiliary gate")
    return faults


def test_amplifier_wiring_is_sound(amplifier):
    assert wiring_faults(amplifier) == []


def test_amplifier_probed_nets_keep_their_names(amplifier):
    nets = amplifier.nodes()
    for net in ("HALF_OUT_A", "HALF_OUT_B", "HOLD_A", "HOLD_B", "PHI_A", "PHIB_A", "PHI_A_E", "PHI_B", "PHIB_B",
                "PHI_B_E", "VREF"):
        assert net in nets


def test_amplifier_netlist_has_no_multiplier():
    assert not re.search(r"(?im)^x.*\sm\s*=", AMP.read_text())


@pytest.mark.parametrize("old, new, words", [
    pytest.param(r"^(xhalf_b .*) HOLD_B ", r"\1 HOLD_A ", "HOLD_A reaches xhalf_b", id="hold nets crossed"),
    pytest.param(r"^(xhalf_a \S+ \S+ \S+ \S+ \S+ \S+ \S+ \S+) PHI_A PHIB_A PHI_B PHIB_B ",
                 r"\1 PHI_B PHIB_B PHI_A PHIB_A ", "half a's xs_out", id="half a on the wrong phase"),
    pytest.param(r"^(xsample_a \S+ \S+) PHI_B_E ", r"\1 PHI_A_E ", "half a's sampling cell", id="early phase swapped"),
    pytest.param(r"^(xsample_b) HALF_OUT_B HOLD_B ", r"\1 HALF_OUT_B HOLD_A ", "HOLD_A reaches xsample_b",
                 id="sampling cell on the other hold net"),
])
def test_a_miswired_amplifier_is_caught(tmp_path, old, new, words):
    text, count = re.subn(old, new, AMP.read_text(), count=1, flags=re.M)
    assert count == 1
    path = tmp_path / "ppaz_amp.spice"
    path.write_text(text)
    faults = wiring_faults(splice.cell(path, "ppaz_amp"))
    assert any(words in fault for fault in faults), faults

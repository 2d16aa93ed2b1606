# ==============================================================================
# netlist.py                 Subcircuits written from requested device lists
# ==============================================================================

import re

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class NetlistError(ValueError):
    """A subcircuit that would not read back as written."""


def microns(value_nm):
    """A length in nm written in um, exactly, since lengths lie on the 5 nm grid."""
    return f"{value_nm / 1000:.3f}".rstrip("0").rstrip(".")


def subckt(name, ports, devices):
    """A .subckt of the devices as requested, one kit instance per gate finger."""
    nets = [net for device in devices for net in (device.drain, device.gate, device.source, device.body)]
    for word in dict.fromkeys([name, *ports, *(device.name for device in devices), *nets]):
        if not isinstance(word, str) or not NAME.fullmatch(word):
            raise NetlistError(f"{word!r} is not a name that SPICE reads as one word")
    # SPICE reads names without regard to case.
    if repeated := repeats(ports):
        raise NetlistError(f"the ports of {name} repeat the name {repeated}: {' '.join(ports)}")
    if missing := [port for port in ports if port.lower() not in {net.lower() for net in nets}]:
        raise NetlistError(f"the ports {' '.join(missing)} of {name} reach no device")
    if repeated := repeats(device.name for device in devices):
        raise NetlistError(f"{name} names the device {repeated} twice")
    lines = [f"* {name}, written by bluprim from its device list", f".subckt {name} {' '.join(ports)}"]
    for device in devices:
        lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} {device.body} {device.model} "
                     f"w={microns(device.w)} l={microns(device.l)}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def repeats(words):
    """The first word that comes again in another case or the same, or None."""
    seen = set()
    for word in words:
        if word.lower() in seen:
            return word
        seen.add(word.lower())
    return None

# ==============================================================================
# primitives                 Guard rings, pairs and mirrors built from devices
# ==============================================================================

import dataclasses


@dataclasses.dataclass
class Primitive:
    """A drawn primitive: its cell, its ports in order, their labels, and its devices."""

    name: str
    canvas: object
    ports: list
    labels: dict
    devices: list

    def subckt(self):
        from ..netlist import subckt
        return subckt(self.name, self.ports, self.devices)

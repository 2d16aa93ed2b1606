# ==============================================================================
# cell.py                    Record of a drawn cell and its devices
# ==============================================================================

import dataclasses

from .netlist import subckt


@dataclasses.dataclass
class Primitive:
    """A drawn cell: its canvas, its ports in order, their labels, and its devices."""

    name: str
    canvas: object
    ports: list
    labels: dict
    devices: list

    def subckt(self):
        return subckt(self.name, self.ports, self.devices)

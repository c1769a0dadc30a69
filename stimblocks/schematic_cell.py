# ----------------------------------------------------------------------------
# schematic_cell.py    block drawn from its own subcircuit of a netlist
# ----------------------------------------------------------------------------

import dataclasses
import re

from stimlayout.params import ParameterError
from stimlayout.sizing import netlist_devices


@dataclasses.dataclass(frozen=True)
class SchematicCell:
    """A block named after its subcircuit, read from the schematic netlist that make writes.

    A subclass sets name, schematic (the netlist's file name) and pins.
    """
    netlist: str = ""

    name = ""
    schematic = ""
    pins = ()

    @property
    def schematic_cell(self):
        return self.name

    @classmethod
    def from_name(cls, name):
        if name != cls.name:
            raise ValueError(f"{name!r} is not the {cls.name} cell")
        return cls()

    def from_schematic(self, text):
        return dataclasses.replace(self, netlist=text)

    @property
    def ports(self):
        return list(self.pins)

    def body(self):
        """The text of the cell's own subcircuit."""
        match = re.search(rf"(?ims)^\.subckt\s+{re.escape(self.name)}\s.*?^\.ends", self.netlist)
        if not match:
            raise ParameterError(self.name, "netlist", f"holds no .subckt {self.name}")
        return match.group(0)

    def devices(self):
        """{name: (model, [d, g, s, b], parameters)} of the cell's own transistors."""
        return netlist_devices(self.body())

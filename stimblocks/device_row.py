# ----------------------------------------------------------------------------
# device_row.py    row of single transistors of one polarity
# ----------------------------------------------------------------------------

"""Single transistors of one polarity side by side in one row.

Each device is given as (name, w, l, fingers), w being the width of one
finger. Its fingers share diffusion from source to drain, and a diffusion
break stands between devices. Gates, drains and sources are joined on met1,
met2 and met3 bars above the row, one set for each device, and a tap loop on
the rail goes round the row.

A device given as (name, w, l, fingers, shares) names the device just
before it, whose last column is its first, its source. The pair's bars part
at that column: the shared node and the first device's other node run to a
lane on the left, the second device's drain and gate to one on the right, so
that no column of the one device's outer node crosses a bar of the other's.
The shared node keeps the first device's pin.
"""

import dataclasses
import pathlib
import re

from stimlayout import kit, library, magic
from stimlayout.params import ParameterError, choice, length, whole


ROW = "device_row"
WORD = re.compile(r"[A-Za-z][A-Za-z0-9]*")
CELL = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


@dataclasses.dataclass(frozen=True)
class DeviceRow:
    device: str
    devices: tuple
    cell: str

    def __post_init__(self):
        self.check()

    # ------------------------------------------------------------------------
    # Rules
    # ------------------------------------------------------------------------

    def check(self):
        choice(ROW, "device", self.device, tuple(kit.MOSFETS))
        mos = kit.MOSFETS[self.device]
        if not isinstance(self.cell, str) or not CELL.fullmatch(self.cell):
            raise ParameterError(ROW, "cell", f"{self.cell!r} is not a cell name")
        if isinstance(self.devices, (str, bytes)) or not isinstance(self.devices, (tuple, list)):
            raise ParameterError(ROW, "devices", f"{self.devices!r} is not a list of (name, w, l, fingers)")
        if not self.devices:
            raise ParameterError(ROW, "devices", "the row holds no device")

        checked, seen = [], set()
        for entry in self.devices:
            if isinstance(entry, (str, bytes)) or not isinstance(entry, (tuple, list)) or len(entry) not in (4, 5):
                raise ParameterError(ROW, "devices", f"{entry!r} is not (name, w, l, fingers) or "
                                                     "(name, w, l, fingers, shares)")
            name, w, l, fingers, *shares = entry
            if not isinstance(name, str) or not WORD.fullmatch(name):
                raise ParameterError(ROW, "devices", f"{name!r} is not a plain word of letters and digits")

            # SPICE names are case-insensitive
            if name.upper() in seen:
                raise ParameterError(ROW, "devices", f"{name} is given twice")
            seen.add(name.upper())
            w = length(ROW, f"{name}.w", w, mos.w_min, f"the kit's least width for {self.device}")
            l = length(ROW, f"{name}.l", l, mos.l_min, f"the kit's least length for {self.device}")
            fingers = whole(ROW, f"{name}.fingers", fingers, 1)
            if shares:
                self.check_shares(name, shares[0], checked)
            checked.append((name, w, l, fingers, *shares))
        object.__setattr__(self, "devices", tuple(checked))

    @staticmethod
    def check_shares(name, shares, checked):
        if not checked or shares != checked[-1][0]:
            raise ParameterError(ROW, f"{name}.shares", f"{shares!r} is not the device just before {name}")
        if len(checked[-1]) == 5:
            raise ParameterError(ROW, f"{name}.shares", f"{shares} shares a column already, and a pair is "
                                                       "the longest chain")

    # ------------------------------------------------------------------------
    # Naming and ports
    # ------------------------------------------------------------------------

    @property
    def mosfet(self):
        return kit.MOSFETS[self.device]

    @property
    def name(self):
        return self.cell

    def terminals(self):
        """{name: (drain, gate, source)} as pins of the row. A pair's second source is the first device's
        pin on their shared column, its drain after an odd count of fingers and its source after an even one."""
        terminals, last = {}, {}
        for name, w, l, fingers, *shares in self.devices:
            source = last[shares[0]] if shares else f"{name}_S"
            terminals[name] = (f"{name}_D", f"{name}_G", source)
            last[name] = terminals[name][0 if fingers % 2 else 2]
        return terminals

    @property
    def ports(self):
        ports = []
        for pins in self.terminals().values():
            ports += [pin for pin in pins if pin not in ports]
        return [*ports, self.mosfet.rail]

    def pins(self):
        """(name, direction) of each port, in subcircuit order."""
        return [(port, "inout") for port in self.ports]

    # ------------------------------------------------------------------------
    # Views
    # ------------------------------------------------------------------------

    def tcl_modules(self):
        return []

    def tcl_parameters(self):
        devices = " ".join("{" + " ".join([name, f"{w:g}", f"{l:g}", str(fingers), *shares]) + "}"
                           for name, w, l, fingers, *shares in self.devices)
        return {"device": self.mosfet.model, "devices": devices, "cell": self.cell}

    def netlist(self):
        """The schematic that LVS compares the layout against, one device a finger."""
        mos, rail = self.mosfet, self.mosfet.rail
        lines = [f"* {self.cell}  row of {len(self.devices)} {self.device} devices, written by stimblocks",
                 f".subckt {self.cell} {' '.join(self.ports)}"]
        terminals = self.terminals()
        for name, w, l, fingers, *_ in self.devices:
            drain, gate, source = terminals[name]
            for finger in range(fingers):
                lines.append(f"X{name}_{finger} {drain} {gate} {source} {rail} {mos.model} "
                             f"w={w:g} l={l:g} nf=1")
        lines += [".ends", ""]
        return "\n".join(lines)


def build(row, out):
    """Write the GDS and the LVS netlist of one row under out."""
    from . import blocks

    paths = library.views(row.name, out)
    paths = {key: paths[key] for key in ("gds", "spice")}
    for path in paths.values():
        path.unlink(missing_ok=True)
        path.parent.mkdir(parents=True, exist_ok=True)
    magic.run(blocks.draw_script(row, paths["gds"].resolve()), pathlib.Path(out) / "magic" / row.name)
    if not paths["gds"].is_file():
        raise magic.MagicError(f"magic wrote no {paths['gds']}")
    paths["spice"].write_text(row.netlist())
    return paths

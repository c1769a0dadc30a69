# ----------------------------------------------------------------------------
# cascoded_mirror.py    wide-swing cascoded current mirror, 1:N
# ----------------------------------------------------------------------------

"""Wide-swing cascoded current mirror with a ratio of 1:N.

The reference mirror device is diode connected through its cascode: its gate
is tied to IREF, the drain of the reference cascode. Both cascode gates are
taken to the VCASC port, which the user biases. The mirror devices lie in one
row and the cascodes in a second row, each row interdigitated, with one dummy
at each end.

The fingers parameter is the finger count of the reference side, and the
output side has ratio times as many. Fingers are drawn in units of two that
share a drain. An odd ratio needs an even number of reference units, so that
the reference units sit symmetrically about the middle of the row.
"""

import dataclasses
import re

from . import kit
from .params import ParameterError, choice, length, um_word, whole, word_um

PRIMITIVE = "cascoded_mirror"

# internal nodes, the cascode sources
NODES = {"R": "XR", "O": "XO"}


@dataclasses.dataclass(frozen=True)
class CascodedMirror:
    device: str = "nfet_g5v0d10v5"
    w: float = 4.0
    l: float = 4.0
    cascode_w: float = 4.0
    cascode_l: float = 1.0
    ratio: int = 1
    fingers: int = 4

    def __post_init__(self):
        self.check()

    # ------------------------------------------------------------------------
    # Rules
    # ------------------------------------------------------------------------

    def check(self):
        choice(PRIMITIVE, "device", self.device, tuple(kit.MOSFETS))
        mos = kit.MOSFETS[self.device]
        for key in ("w", "cascode_w"):
            value = length(PRIMITIVE, key, getattr(self, key), mos.w_min, f"the kit's least width for {self.device}")
            object.__setattr__(self, key, value)
        for key in ("l", "cascode_l"):
            value = length(PRIMITIVE, key, getattr(self, key), mos.l_min, f"the kit's least length for {self.device}")
            object.__setattr__(self, key, value)
        ratio = whole(PRIMITIVE, "ratio", self.ratio, 1)
        object.__setattr__(self, "ratio", ratio)
        fingers = whole(PRIMITIVE, "fingers", self.fingers, 1)
        if fingers % 2:
            raise ParameterError(PRIMITIVE, "fingers", f"{fingers} is odd, and each unit is two fingers sharing a drain")
        if ratio % 2 and fingers % 4:
            raise ParameterError(PRIMITIVE, "fingers", f"{fingers} cannot be shared out evenly at ratio 1:{ratio}, "
                                                       "since an odd ratio needs a multiple of 4 to centre the reference units")
        object.__setattr__(self, "fingers", fingers)

    # ------------------------------------------------------------------------
    # Naming
    # ------------------------------------------------------------------------

    @property
    def mosfet(self):
        return kit.MOSFETS[self.device]

    @property
    def name(self):
        return (f"{PRIMITIVE}_{self.mosfet.polarity}_w{um_word(self.w)}_l{um_word(self.l)}"
                f"_cw{um_word(self.cascode_w)}_cl{um_word(self.cascode_l)}_r{self.ratio}_f{self.fingers}")

    @classmethod
    def from_name(cls, name):
        match = re.fullmatch(rf"{PRIMITIVE}_([np])_w(\w+?)_l(\w+?)_cw(\w+?)_cl(\w+?)_r(\d+)_f(\d+)", name)
        if not match:
            raise ValueError(f"{name!r} is not a {PRIMITIVE} instance name")
        polarity, w, l, cascode_w, cascode_l, ratio, fingers = match.groups()
        device = next(mos.name for mos in kit.MOSFETS.values() if mos.polarity == polarity)
        mirror = cls(device, word_um(w), word_um(l), word_um(cascode_w), word_um(cascode_l), int(ratio), int(fingers))
        if mirror.name != name:
            raise ValueError(f"{name!r} is not the canonical name {mirror.name!r}")
        return mirror

    # ------------------------------------------------------------------------
    # Ports and units
    # ------------------------------------------------------------------------

    @property
    def ports(self):
        return ["IREF", "IOUT", "VCASC", self.mosfet.rail]

    @property
    def output_fingers(self):
        return self.ratio * self.fingers

    @property
    def units(self):
        """Letters of each row, R for reference and O for output, one per two-finger unit."""
        count = self.fingers // 2
        if self.ratio % 2:
            side = "O" * self.ratio
            return f"{side}RR{side}" * (count // 2)
        side = "O" * (self.ratio // 2)
        return f"{side}R{side}" * count

    # ------------------------------------------------------------------------
    # Views
    # ------------------------------------------------------------------------

    def tcl_parameters(self):
        return {
            "device": self.mosfet.model,
            "w": f"{self.w:g}",
            "l": f"{self.l:g}",
            "cascode_w": f"{self.cascode_w:g}",
            "cascode_l": f"{self.cascode_l:g}",
            "ratio": self.ratio,
            "fingers": self.fingers,
            "cell": self.name,
        }

    def netlist(self):
        """The schematic that LVS compares the layout against."""
        model, rail = self.mosfet.model, self.mosfet.rail
        mirror = f"w={self.w:g} l={self.l:g}"
        cascode = f"w={self.cascode_w:g} l={self.cascode_l:g}"
        lines = [f"* {self.name}  {self.device} wide-swing cascoded mirror 1:{self.ratio}, "
                 f"{self.fingers} reference fingers, written by stimlayout",
                 f".subckt {self.name} {' '.join(self.ports)}"]

        # mirror row
        for finger in range(self.fingers):
            lines.append(f"XMR{finger} XR IREF {rail} {rail} {model} {mirror}")
        for finger in range(self.output_fingers):
            lines.append(f"XMO{finger} XO IREF {rail} {rail} {model} {mirror}")
        for side in "LR":
            lines.append(f"XDM{side} {rail} {rail} {rail} {rail} {model} {mirror}")

        # cascode row
        for finger in range(self.fingers):
            lines.append(f"XCR{finger} IREF VCASC XR {rail} {model} {cascode}")
        for finger in range(self.output_fingers):
            lines.append(f"XCO{finger} IOUT VCASC XO {rail} {model} {cascode}")

        # The inner diffusion of each cascode dummy is the source of the end unit
        for side, letter in zip("LR", (self.units[0], self.units[-1])):
            lines.append(f"XDC{side} {NODES[letter]} {rail} {rail} {rail} {model} {cascode}")
        lines += [".ends", ""]
        return "\n".join(lines)

    def pins(self):
        """(name, direction) of each port, in subcircuit order."""
        return [(port, "inout") for port in self.ports]

# ----------------------------------------------------------------------------
# matched_pair.py    interdigitated matched pair with dummies
# ----------------------------------------------------------------------------

"""Two matched MOSFETs, A and B, interdigitated in one row.

Each letter of the pattern is a unit of two fingers that share the drain,
with the sources on the outside, so every drain diffusion lies between two
gates of its own device and both drains see the same junction and wiring.

With lanes, the gate and drain bars of A run out to the right and those of
B to the left, past the outer source columns, so that a via stack fits on
each bar of a pair whose fingers stand too close for one between them.
"""

import dataclasses
import re

from . import kit
from .params import ParameterError, choice, length, um_word, whole, word_um

PRIMITIVE = "matched_pair"
PATTERNS = ("ABBA", "ABAB")
MAX_DUMMIES = 4


@dataclasses.dataclass(frozen=True)
class MatchedPair:
    device: str = "nfet_g5v0d10v5"
    w: float = 2.0
    l: float = 0.5
    fingers: int = 4
    pattern: str = "ABBA"
    dummies: int = 1
    shared_source: bool = True
    lanes: bool = False

    def __post_init__(self):
        self.check()

    # ------------------------------------------------------------------------
    # Rules
    # ------------------------------------------------------------------------

    def check(self):
        choice(PRIMITIVE, "device", self.device, tuple(kit.MOSFETS))
        mos = kit.MOSFETS[self.device]
        object.__setattr__(self, "w", length(PRIMITIVE, "w", self.w, mos.w_min, f"the kit's least width for {self.device}"))
        object.__setattr__(self, "l", length(PRIMITIVE, "l", self.l, mos.l_min, f"the kit's least length for {self.device}"))
        choice(PRIMITIVE, "pattern", self.pattern, PATTERNS)
        fingers = whole(PRIMITIVE, "fingers", self.fingers, 1)
        if fingers % 2:
            raise ParameterError(PRIMITIVE, "fingers", f"{fingers} is odd, and each {self.pattern} letter is a unit of two fingers sharing its drain")
        if self.pattern == "ABBA" and fingers % 4:
            raise ParameterError(PRIMITIVE, "fingers", f"{fingers} is not a multiple of 4, which ABBA needs to place A B B A units")
        object.__setattr__(self, "fingers", fingers)
        dummies = whole(PRIMITIVE, "dummies", self.dummies, 0)
        if dummies > MAX_DUMMIES:
            raise ParameterError(PRIMITIVE, "dummies", f"{dummies} is over the most of {MAX_DUMMIES} per end")
        object.__setattr__(self, "dummies", dummies)
        if not isinstance(self.shared_source, bool):
            raise ParameterError(PRIMITIVE, "shared_source", f"{self.shared_source!r} is not true or false")
        if not isinstance(self.lanes, bool):
            raise ParameterError(PRIMITIVE, "lanes", f"{self.lanes!r} is not true or false")

    # ------------------------------------------------------------------------
    # Naming
    # ------------------------------------------------------------------------

    @property
    def mosfet(self):
        return kit.MOSFETS[self.device]

    @property
    def name(self):
        source = "ss" if self.shared_source else "ds"
        return (f"{PRIMITIVE}_{self.mosfet.polarity}_w{um_word(self.w)}_l{um_word(self.l)}"
                f"_f{self.fingers}_{self.pattern.lower()}_d{self.dummies}_{source}{'_ln' if self.lanes else ''}")

    @classmethod
    def from_name(cls, name):
        match = re.fullmatch(rf"{PRIMITIVE}_([np])_w(\w+?)_l(\w+?)_f(\d+)_(abba|abab)_d(\d+)_(ss|ds)(_ln)?", name)
        if not match:
            raise ValueError(f"{name!r} is not a matched_pair instance name")
        polarity, w, l, fingers, pattern, dummies, source, lanes = match.groups()
        device = next(mos.name for mos in kit.MOSFETS.values() if mos.polarity == polarity)
        pair = cls(device, word_um(w), word_um(l), int(fingers), pattern.upper(), int(dummies), source == "ss",
                   lanes is not None)
        if pair.name != name:
            raise ValueError(f"{name!r} is not the canonical name {pair.name!r}")
        return pair

    # ------------------------------------------------------------------------
    # Ports and units
    # ------------------------------------------------------------------------

    @property
    def sources(self):
        return ("S", "S") if self.shared_source else ("SA", "SB")

    @property
    def ports(self):
        return ["DA", "DB", "GA", "GB", *dict.fromkeys(self.sources), self.mosfet.rail]

    @property
    def units(self):
        """The letters of the row, one for each two-finger unit."""
        count = self.fingers // 2
        word = "ABBA" if self.pattern == "ABBA" else "AB"
        return (word * count)[: 2 * count]

    def end_sources(self):
        source = dict(zip("AB", self.sources))
        return source[self.units[0]], source[self.units[-1]]

    # ------------------------------------------------------------------------
    # Views
    # ------------------------------------------------------------------------

    def tcl_parameters(self):
        return {
            "device": self.mosfet.model,
            "w": f"{self.w:g}",
            "l": f"{self.l:g}",
            "fingers": self.fingers,
            "pattern": self.pattern,
            "dummies": self.dummies,
            "shared_source": int(self.shared_source),
            "lanes": int(self.lanes),
            "cell": self.name,
        }

    def netlist(self):
        """The schematic that LVS compares the layout against."""
        mos, rail = self.mosfet, self.mosfet.rail
        sa, sb = self.sources
        size = f"w={self.w:g} l={self.l:g}"
        lines = [f"* {self.name}  {self.device} pair, {self.fingers} fingers a side, {self.pattern}, written by stimlayout",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        for finger in range(self.fingers):
            lines.append(f"XA{finger} DA GA {sa} {rail} {mos.model} {size}")
        for finger in range(self.fingers):
            lines.append(f"XB{finger} DB GB {sb} {rail} {mos.model} {size}")
        for side, source in zip("LR", self.end_sources()):
            for dummy in range(self.dummies):
                drain = source if dummy == 0 else rail
                lines.append(f"XD{side}{dummy} {drain} {rail} {rail} {rail} {mos.model} {size}")
        lines += [".ends", ""]
        return "\n".join(lines)

    def pins(self):
        """(name, direction) of each port, in subcircuit order."""
        return [(port, "inout") for port in self.ports]

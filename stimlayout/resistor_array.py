# ----------------------------------------------------------------------------
# resistor_array.py    interdigitated poly resistor groups with dummies
# ----------------------------------------------------------------------------

import dataclasses
import re
import string

from .mim_array import palindrome
from .params import GRID_UM, ParameterError, choice, length, um_word, whole, word_um

PRIMITIVE = "resistor_array"


@dataclasses.dataclass(frozen=True)
class PolyResistor:
    name: str
    model: str
    widths: tuple          # the kit's generators exist for these widths only, or () for any
    w_min: float
    l_min: float
    body: bool             # the model has a substrate terminal

    def device(self, w):
        return f"{self.model}_{um_word(w)}" if self.widths else self.model


UNITS = {
    "res_high_po": PolyResistor("res_high_po", "sky130_fd_pr__res_high_po",
                                (0.35, 0.69, 1.41, 2.85, 5.73), 0.35, 0.5, True),
    "res_xhigh_po": PolyResistor("res_xhigh_po", "sky130_fd_pr__res_xhigh_po",
                                 (0.35, 0.69, 1.41, 2.85, 5.73), 0.35, 0.5, True),
    "res_generic_po": PolyResistor("res_generic_po", "sky130_fd_pr__res_generic_po", (), 0.33, 1.65, False),
}
GROUPS_MAX = 6
UNITS_MAX = 64
DUMMIES_MAX = 4
# a unit is drawn centred on its body, so its sides need an even grid step
SIDE_GRID_UM = 2 * GRID_UM


@dataclasses.dataclass(frozen=True)
class ResistorArray:
    unit: str = "res_high_po"
    w: float = 1.41
    l: float = 2.05
    groups: tuple = (4, 2)
    dummies: int = 2

    def __post_init__(self):
        self.check()

    # ------------------------------------------------------------------------
    # Rules
    # ------------------------------------------------------------------------

    def check(self):
        choice(PRIMITIVE, "unit", self.unit, tuple(UNITS))
        kind = UNITS[self.unit]
        w = length(PRIMITIVE, "w", self.w, kind.w_min, f"the kit's least width for {self.unit}")
        if kind.widths and not any(abs(w - width) < 1e-6 for width in kind.widths):
            raise ParameterError(PRIMITIVE, "w", f"{w:g} um is not one of the kit's {self.unit} widths "
                                                 f"({', '.join(f'{width:g}' for width in kind.widths)} um)")
        l = length(PRIMITIVE, "l", self.l, kind.l_min, f"the kit's least length for {self.unit}")
        for key, value in (("w", w), ("l", l)):
            steps = value / SIDE_GRID_UM
            if not kind.widths or key == "l":
                if abs(steps - round(steps)) > 1e-6:
                    raise ParameterError(PRIMITIVE, key, f"{value:g} um is off the {SIDE_GRID_UM * 1000:g} nm grid "
                                                         f"that a unit centred on its body needs")
        object.__setattr__(self, "w", w)
        object.__setattr__(self, "l", l)

        groups = self.groups
        if isinstance(groups, (str, bytes)) or not hasattr(groups, "__iter__"):
            raise ParameterError(PRIMITIVE, "groups", f"{groups!r} is not a list of unit counts")
        groups = tuple(whole(PRIMITIVE, "groups", size, 1) for size in groups)
        if not 2 <= len(groups) <= GROUPS_MAX:
            raise ParameterError(PRIMITIVE, "groups", f"{len(groups)} groups, where an array holds 2 to {GROUPS_MAX}")
        if sum(groups) > UNITS_MAX:
            raise ParameterError(PRIMITIVE, "groups", f"{sum(groups)} units are over the most of {UNITS_MAX} per array")
        odd = [letter for letter, size in zip(string.ascii_uppercase, groups) if size % 2]
        if len(odd) > 1:
            raise ParameterError(PRIMITIVE, "groups", f"{'+'.join(map(str, groups))} cannot be interdigitated about a "
                                                      f"common centroid, because the row is a palindrome and only its "
                                                      f"middle place can hold a group of odd size (groups {', '.join(odd)})")
        object.__setattr__(self, "groups", groups)

        dummies = whole(PRIMITIVE, "dummies", self.dummies, 1)
        if dummies > DUMMIES_MAX:
            raise ParameterError(PRIMITIVE, "dummies", f"{dummies} is over the most of {DUMMIES_MAX} per end")
        object.__setattr__(self, "dummies", dummies)

    # ------------------------------------------------------------------------
    # Naming
    # ------------------------------------------------------------------------

    @property
    def kind(self):
        return UNITS[self.unit]

    @property
    def name(self):
        sizes = "x".join(str(size) for size in self.groups)
        return (f"{PRIMITIVE}_{self.unit.removeprefix('res_')}_w{um_word(self.w)}_l{um_word(self.l)}"
                f"_g{sizes}_d{self.dummies}")

    @classmethod
    def from_name(cls, name):
        match = re.fullmatch(rf"{PRIMITIVE}_(\w+?_po)_w(\w+?)_l(\w+?)_g(\d+(?:x\d+)+)_d(\d+)", name)
        if not match:
            raise ValueError(f"{name!r} is not a {PRIMITIVE} instance name")
        unit, w, l, sizes, dummies = match.groups()
        array = cls(f"res_{unit}", word_um(w), word_um(l), tuple(int(size) for size in sizes.split("x")), int(dummies))
        if array.name != name:
            raise ValueError(f"{name!r} is not the canonical name {array.name!r}")
        return array

    # ------------------------------------------------------------------------
    # Placement and chains
    # ------------------------------------------------------------------------

    @property
    def letters(self):
        return string.ascii_uppercase[: len(self.groups)]

    @property
    def pattern(self):
        """The group letter of every active unit, from left to right."""
        return palindrome(list(self.groups))

    def chain(self, letter):
        """Nets (first, second) of each unit of a group, from left to right."""
        count = self.groups[self.letters.index(letter)]
        nets = [f"{letter}1"] + [f"N{letter}{index}" for index in range(1, count)] + [f"{letter}2"]
        return list(zip(nets[:-1], nets[1:]))

    # ------------------------------------------------------------------------
    # Ports and views
    # ------------------------------------------------------------------------

    @property
    def ports(self):
        return [port for letter in self.letters for port in (f"{letter}1", f"{letter}2")] + ["VSS"]

    def tcl_parameters(self):
        return {
            "device": self.kind.device(self.w),
            "w": f"{self.w:g}",
            "l": f"{self.l:g}",
            "groups": " ".join(str(size) for size in self.groups),
            "pattern": self.pattern,
            "dummies": self.dummies,
            "cell": self.name,
        }

    def netlist(self):
        """The schematic that LVS compares the layout against."""
        device = self.kind.device(self.w)
        size = f"l={self.l:g}" if self.kind.widths else f"w={self.w:g} l={self.l:g}"
        body = " VSS" if self.kind.body else ""
        counts = ":".join(str(count) for count in self.groups)
        lines = [f"* {self.name}  {self.unit} units {counts} in series, row {self.pattern}, written by stimlayout",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        for letter in self.letters:
            for index, (first, second) in enumerate(self.chain(letter)):
                lines.append(f"XR{letter}{index} {first} {second}{body} {device} {size}")
        for index in range(2 * self.dummies):
            lines.append(f"XRD{index} VSS VSS{body} {device} {size}")
        lines += [".ends", ""]
        return "\n".join(lines)

    def pins(self):
        """(name, direction) of each port, in subcircuit order."""
        return [(port, "inout") for port in self.ports]

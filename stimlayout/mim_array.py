# ----------------------------------------------------------------------------
# mim_array.py    common-centroid array of MIM capacitor units
# ----------------------------------------------------------------------------

import dataclasses
import re
import string

from .params import GRID_UM, ParameterError, length, um_word, whole, word_um

PRIMITIVE = "mim_array"
MODEL = "sky130_fd_pr__cap_mim_m3_1"

# limits of the kit's cap_mim_m3_1 generator (wmin, lmin, wmax, lmax)
SIDE_MIN_UM = 2.0
SIDE_MAX_UM = 30.0

# the unit is drawn centred on its plate, so its sides need an even grid step
SIDE_GRID_UM = 2 * GRID_UM
GROUPS_MAX = 6
UNITS_MAX = 256


def palindrome(counts):
    """Letters A, B, ... repeated counts times in a symmetric row.

    Each group is spread evenly over the left half, which the right half
    mirrors, and a group of odd count takes the middle place.
    """
    letters = string.ascii_uppercase[: len(counts)]
    shares = [count // 2 for count in counts]
    half = sum(shares)
    placed = [0] * len(counts)
    left = []
    for position in range(half):
        deficit = [(position + 1) * share / half - done if share > done else float("-inf")
                   for share, done in zip(shares, placed)]
        chosen = max(range(len(counts)), key=lambda index: (deficit[index], -index))
        placed[chosen] += 1
        left.append(letters[chosen])
    middle = [letters[index] for index, count in enumerate(counts) if count % 2]
    if len(middle) > 1:
        raise ValueError(f"counts {counts} hold more than one odd count")
    return "".join(left + middle + left[::-1])


@dataclasses.dataclass(frozen=True)
class MimArray:
    w: float = 11.0
    l: float = 11.0
    groups: tuple = (8, 2)
    rows: int = 2
    cols: int = 5
    quiet: str = ""

    def __post_init__(self):
        self.check()

    # ------------------------------------------------------------------------
    # Rules
    # ------------------------------------------------------------------------

    def check(self):
        for key in ("w", "l"):
            value = length(PRIMITIVE, key, getattr(self, key), SIDE_MIN_UM, "the kit's least MIM side")
            if value > SIDE_MAX_UM + 1e-9:
                raise ParameterError(PRIMITIVE, key, f"{value:g} um is over the kit's largest MIM side of {SIDE_MAX_UM:g} um")
            steps = value / SIDE_GRID_UM
            if abs(steps - round(steps)) > 1e-6:
                raise ParameterError(PRIMITIVE, key, f"{value:g} um is off the {SIDE_GRID_UM * 1000:g} nm grid "
                                                     f"that a unit centred on its plate needs")
            object.__setattr__(self, key, value)

        rows = whole(PRIMITIVE, "rows", self.rows, 1)
        cols = whole(PRIMITIVE, "cols", self.cols, 1)
        object.__setattr__(self, "rows", rows)
        object.__setattr__(self, "cols", cols)

        groups = self.groups
        if isinstance(groups, (str, bytes)) or not hasattr(groups, "__iter__"):
            raise ParameterError(PRIMITIVE, "groups", f"{groups!r} is not a list of unit counts")
        groups = tuple(whole(PRIMITIVE, "groups", size, 1) for size in groups)
        if not 2 <= len(groups) <= GROUPS_MAX:
            raise ParameterError(PRIMITIVE, "groups", f"{len(groups)} groups, where an array holds 2 to {GROUPS_MAX}")
        object.__setattr__(self, "groups", groups)

        units = rows * cols
        if sum(groups) != units:
            raise ParameterError(PRIMITIVE, "groups", f"{'+'.join(map(str, groups))} = {sum(groups)} units do not fill "
                                                      f"{rows} rows by {cols} columns ({units} units)")
        if units > UNITS_MAX:
            raise ParameterError(PRIMITIVE, "groups", f"{units} units are over the most of {UNITS_MAX} per array")
        for letter, size in zip(string.ascii_uppercase, groups):
            if size % rows:
                raise ParameterError(PRIMITIVE, "groups", f"group {letter} of {size} units cannot be placed in common "
                                                          f"centroid in {rows} rows, because each group takes whole "
                                                          f"columns of {rows} units")
        odd = [letter for letter, size in zip(string.ascii_uppercase, groups) if (size // rows) % 2]
        if len(odd) > cols % 2:
            raise ParameterError(PRIMITIVE, "groups", f"{'+'.join(map(str, groups))} cannot be placed in common centroid "
                                                      f"in {rows} rows by {cols} columns, because the column pattern is "
                                                      f"a palindrome and only the middle column of an odd count can hold "
                                                      f"a group with an odd number of columns (groups {', '.join(odd)})")

        letters = string.ascii_uppercase[: len(groups)]
        if not isinstance(self.quiet, str) or (self.quiet and (len(self.quiet) != 1 or self.quiet not in letters)):
            raise ParameterError(PRIMITIVE, "quiet", f"{self.quiet!r} is not empty or the letter of one of the "
                                                     f"groups {', '.join(letters)}")

    # ------------------------------------------------------------------------
    # Naming
    # ------------------------------------------------------------------------

    @property
    def name(self):
        sizes = "x".join(str(size) for size in self.groups)
        quiet = f"_q{self.quiet.lower()}" if self.quiet else ""
        return f"{PRIMITIVE}_w{um_word(self.w)}_l{um_word(self.l)}_g{sizes}_r{self.rows}_c{self.cols}{quiet}"

    @classmethod
    def from_name(cls, name):
        match = re.fullmatch(rf"{PRIMITIVE}_w(\w+?)_l(\w+?)_g(\d+(?:x\d+)+)_r(\d+)_c(\d+)(?:_q([a-z]))?", name)
        if not match:
            raise ValueError(f"{name!r} is not a {PRIMITIVE} instance name")
        w, l, sizes, rows, cols, quiet = match.groups()
        array = cls(word_um(w), word_um(l), tuple(int(size) for size in sizes.split("x")), int(rows), int(cols),
                    (quiet or "").upper())
        if array.name != name:
            raise ValueError(f"{name!r} is not the canonical name {array.name!r}")
        return array

    # ------------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------------

    @property
    def letters(self):
        return string.ascii_uppercase[: len(self.groups)]

    @property
    def pattern(self):
        """The group letter of every active column, from left to right."""
        return palindrome([size // self.rows for size in self.groups])

    # ------------------------------------------------------------------------
    # Ports and views
    # ------------------------------------------------------------------------

    @property
    def ports(self):
        return [port for letter in self.letters for port in (f"T{letter}", f"B{letter}")] + ["DUMMY"]

    @property
    def dummies(self):
        return 2 * (self.rows + self.cols) + 4

    def tcl_parameters(self):
        return {
            "w": f"{self.w:g}",
            "l": f"{self.l:g}",
            "groups": " ".join(str(size) for size in self.groups),
            "rows": self.rows,
            "cols": self.cols,
            "pattern": self.pattern,
            "quiet": self.quiet,
            "cell": self.name,
        }

    def netlist(self):
        """The schematic that LVS compares the layout against."""
        size = f"w={self.w:g} l={self.l:g}"
        counts = ":".join(str(count) for count in self.groups)
        lines = [f"* {self.name}  {MODEL} units {counts}, columns {self.pattern}, written by stimlayout",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        for letter, count in zip(self.letters, self.groups):
            for unit in range(count):
                lines.append(f"XC{letter}{unit} T{letter} B{letter} {MODEL} {size}")
        for unit in range(self.dummies):
            lines.append(f"XCD{unit} DUMMY DUMMY {MODEL} {size}")
        lines += [".ends", ""]
        return "\n".join(lines)

    def pins(self):
        """(name, direction) of each port, in subcircuit order."""
        return [(port, "inout") for port in self.ports]

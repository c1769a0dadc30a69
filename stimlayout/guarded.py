# ----------------------------------------------------------------------------
# guarded.py    a library cell inside its guard ring
# ----------------------------------------------------------------------------

import dataclasses
import re

from . import magic
from .matched_pair import MatchedPair
from .nwell_ring import NwellRing
from .params import ParameterError, length, um_word, word_um
from .ptap_ring import RING_MIN_UM, PtapRing

PRIMITIVE = "guarded"
SPACE_MIN_UM = 0.4
INNER = {"matched_pair": MatchedPair}


@dataclasses.dataclass(frozen=True)
class Guarded:
    """An NMOS cell in a p-tap ring on VSS, or a PMOS cell in an n-well ring on VDD."""

    inner: MatchedPair
    ring: float = 0.5
    space: float = 0.5

    def __post_init__(self):
        self.check()

    def check(self):
        if not isinstance(self.inner, tuple(INNER.values())):
            raise ParameterError(PRIMITIVE, "inner", f"{self.inner!r} is not a cell that a ring can guard")
        object.__setattr__(self, "ring", length(PRIMITIVE, "ring", self.ring, RING_MIN_UM,
                                                "the kit's tap width for one row of 0.17 um contacts"))
        object.__setattr__(self, "space", length(PRIMITIVE, "space", self.space, SPACE_MIN_UM,
                                                 "the space kept between a cell and its ring"))

    @property
    def ring_type(self):
        return PtapRing if self.inner.mosfet.polarity == "n" else NwellRing

    @property
    def net(self):
        return self.inner.mosfet.rail

    @property
    def name(self):
        return f"{PRIMITIVE}_{self.inner.name}_r{um_word(self.ring)}_s{um_word(self.space)}"

    @property
    def ring_cell(self):
        return f"{self.name}_ring"

    @classmethod
    def from_name(cls, name):
        match = re.fullmatch(rf"{PRIMITIVE}_(\w+?)_r([0-9p]+)_s([0-9p]+)", name)
        if not match:
            raise ValueError(f"{name!r} is not a guarded instance name")
        inner_name, ring, space = match.groups()
        kind = next((kind for prefix, kind in INNER.items() if inner_name.startswith(prefix + "_")), None)
        if kind is None:
            raise ValueError(f"{name!r} guards no cell of the library")
        instance = cls(kind.from_name(inner_name), word_um(ring), word_um(space))
        if instance.name != name:
            raise ValueError(f"{name!r} is not the canonical name {instance.name!r}")
        return instance

    @property
    def ports(self):
        return self.inner.ports

    def pins(self):
        return self.inner.pins()

    def tcl_modules(self):
        inner = type(self.inner).__module__.rsplit(".", 1)[-1]
        return [inner, self.ring_type.primitive, PRIMITIVE]

    def tcl_parameters(self):
        return {"inner": type(self.inner).__module__.rsplit(".", 1)[-1],
                "inner_parameters": magic.tcl_dict(self.inner.tcl_parameters()),
                "ring": f"{self.ring:g}", "space": f"{self.space:g}",
                "kind": self.ring_type.kind, "net": self.net, "cell": self.name}

    def netlist(self):
        ports = " ".join(self.ports)
        return "\n".join([
            self.inner.netlist(),
            f".subckt {self.ring_cell} {self.net}",
            ".ends",
            "",
            f"* {self.name}  {self.inner.name} in a {self.ring_type.primitive}, written by stimlayout",
            f".subckt {self.name} {ports}",
            f"X0 {ports} {self.inner.name}",
            f"X1 {self.net} {self.ring_cell}",
            ".ends",
            "",
        ])

    def rings(self):
        return [{"name": "ring", "cell": self.ring_cell, "kind": self.ring_type.kind, "net": self.net,
                 "guards": [self.inner.name]}]

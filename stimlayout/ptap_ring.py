# ----------------------------------------------------------------------------
# ptap_ring.py    p-tap guard ring around a box
# ----------------------------------------------------------------------------

import dataclasses
import re

from .params import ParameterError, length, um_word, word_um

NET = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
RING_MIN_UM = 0.29


@dataclasses.dataclass(frozen=True)
class PtapRing:
    """A closed tap loop whose hole is width x height um, tied to net on met1."""

    width: float = 10.0
    height: float = 5.0
    ring: float = 0.5
    net: str = "VSS"

    primitive = "ptap_ring"
    kind = "ptap"

    def __post_init__(self):
        self.check()

    def check(self):
        for key in ("width", "height"):
            object.__setattr__(self, key, length(self.primitive, key, getattr(self, key), 0.0, "the inner box"))
        object.__setattr__(self, "ring", length(self.primitive, "ring", self.ring, RING_MIN_UM,
                                                "the kit's tap width for one row of 0.17 um contacts"))
        if not isinstance(self.net, str) or not NET.fullmatch(self.net):
            raise ParameterError(self.primitive, "net", f"{self.net!r} is not a net name")

    @property
    def name(self):
        return f"{self.primitive}_w{um_word(self.width)}_h{um_word(self.height)}_r{um_word(self.ring)}_{self.net}"

    @classmethod
    def from_name(cls, name):
        match = re.fullmatch(rf"{cls.primitive}_w(\w+?)_h(\w+?)_r(\w+?)_({NET.pattern})", name)
        if not match:
            raise ValueError(f"{name!r} is not a {cls.primitive} instance name")
        width, height, ring, net = match.groups()
        instance = cls(word_um(width), word_um(height), word_um(ring), net)
        if instance.name != name:
            raise ValueError(f"{name!r} is not the canonical name {instance.name!r}")
        return instance

    @property
    def ports(self):
        return [self.net]

    def pins(self):
        return [(self.net, "inout")]

    def tcl_parameters(self):
        return {"width": f"{self.width:g}", "height": f"{self.height:g}", "ring": f"{self.ring:g}",
                "net": self.net, "cell": self.name}

    def netlist(self):
        return "\n".join([f"* {self.name}  guard ring, written by stimlayout",
                          f".subckt {self.name} {self.net}", ".ends", ""])

    def rings(self):
        return [{"name": "ring", "cell": self.name, "kind": self.kind, "net": self.net, "guards": []}]

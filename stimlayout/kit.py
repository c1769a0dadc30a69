# ----------------------------------------------------------------------------
# kit.py    SKY130 devices and rules used by the primitives
# ----------------------------------------------------------------------------

import dataclasses


@dataclasses.dataclass(frozen=True)
class Mosfet:
    name: str
    model: str
    polarity: str
    w_min: float
    l_min: float
    rail: str


MOSFETS = {
    "nfet_g5v0d10v5": Mosfet("nfet_g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5", "n", 0.42, 0.5, "VSS"),
    "pfet_g5v0d10v5": Mosfet("pfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5", "p", 0.42, 0.5, "VDD"),
}

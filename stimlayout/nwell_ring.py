# ----------------------------------------------------------------------------
# nwell_ring.py    n-well guard ring with n-tap loop
# ----------------------------------------------------------------------------

import dataclasses

from .ptap_ring import PtapRing


@dataclasses.dataclass(frozen=True)
class NwellRing(PtapRing):
    """An n-tap loop in an n-well that also covers the box inside it."""

    net: str = "VDD"

    primitive = "nwell_ring"
    kind = "ntap"

# ----------------------------------------------------------------------------
# trim_layout.py    trim read path drawn from library cells
# ----------------------------------------------------------------------------

"""The trim read path of xschem/trim.sch drawn from its schematic netlist.

Every pair of equal transistors of a latch is one matched pair of the
library, ABAB with two fingers a side, a dummy at each end and lanes for
its gate and drain bars. The PMOS pairs stand in one row in an n-well ring
and the NMOS pairs, capacitors and inverters in one row in a p-tap ring
below it. Both rows start with the RD inverter and then hold the groups of
each bit together, bit 0 first. The four references are one resistor array
of four groups about a common centre, beside the rings.
"""

import dataclasses
import re

from stimlayout import kit
from stimlayout.matched_pair import MatchedPair
from stimlayout.params import ParameterError
from stimlayout.resistor_array import ResistorArray

from .device_row import DeviceRow
from .schematic_cell import SchematicCell
from .ota import groups_tcl

BLOCK = "trim"
BITS = 4
PORTS = ["VDD", "VSS", "RD", *(f"F{bit}" for bit in range(BITS)), *(f"Q{bit}" for bit in range(BITS))]
PATTERN = "ABAB"

# Pairs of each bit as (group, A, B, region). A's pins leave the cell
# upwards and B's downwards, whose risers pass the cell. The precharge
# switches have the reference side as A, so that the latch nodes' risers
# below the cells are about as long on both sides.
PAIRS = (
    ("pre", "MPCB", "MPCA", "pmos"),
    ("cross", "MPA", "MPB", "pmos"),
    ("out", "MDP", "MQP", "pmos"),
    ("pair", "MNA", "MNB", "nmos"),
    ("cap", "MCA", "MCB", "nmos"),
)

# Single devices in rows, as (group, names, region): the NMOS inverters of
# each bit after its pairs, the RD inverter's devices ahead of every bit
INVERTERS = ("inv", ("MDN", "MQN"), "nmos")
RD_ROWS = (("rdp", ["MRP"], "pmos"), ("rdn", ["MRN"], "nmos"))

# Band tracks from the bottom up. RD and the Q outputs lie apart from the
# fuse pins under VSS, the reference nodes follow the fuse pins, each bit's
# latch nodes lie side by side, and rdb, whose edge starts the decision,
# lies at the top, clear of every fuse and reference node.
PORT_TRACKS = ["RD", "VDD", *(f"Q{bit}" for bit in range(BITS)), "VSS", *(f"F{bit}" for bit in range(BITS))]
TRACKS = [*(f"s{bit}" for bit in range(BITS)), *(net for bit in range(BITS) for net in (f"a{bit}", f"b{bit}")),
          *(f"d{bit}" for bit in range(BITS)), "rdb"]

# Cells stand 1.2 um inside their ring rather than the engine's 0.5 um. At
# 0.5 um the thick-oxide markers of the ring and of the last inverter row
# closed up, and a 0.03 um step in the row's marker left a notch that
# failed the kit's hvi.2a.
RING_SPACE_UM = 1.2

# the reference of each bit, and its units
REFERENCE = re.compile(r"(?im)^XRREF(\d+)_(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(res_\w+?_po)_(\d+p\d+)\s+L=(\S+)")


@dataclasses.dataclass(frozen=True)
class Trim(SchematicCell):
    name = BLOCK
    schematic = "trim.spice"
    pins = tuple(PORTS)

    # ------------------------------------------------------------------------
    # Devices of the schematic
    # ------------------------------------------------------------------------

    def device(self, name):
        devices = self.devices()
        if name not in devices:
            raise ParameterError(BLOCK, name, "is not in the schematic")
        model, pins, parameters = devices[name]
        if model not in kit.MOSFETS:
            raise ParameterError(BLOCK, name, f"is a {model}, not a 5 V MOSFET of the kit")
        sizes = {key.lower(): value for key, value in parameters.items()}
        try:
            w, l, fingers = float(sizes["w"]), float(sizes["l"]), int(float(sizes.get("nf", 1)))
        except (KeyError, ValueError):
            raise ParameterError(BLOCK, name, "has no plain w, l and nf") from None
        if pins[3] != kit.MOSFETS[model].rail:
            raise ParameterError(BLOCK, name, f"has its body on {pins[3]}, not on {kit.MOSFETS[model].rail}")
        return model, pins, w, l, fingers

    def references(self):
        """[(top, bottom)] of each bit's reference, and the unit as (model, w, l, count)."""
        units = {}
        models = set()
        for bit, index, first, second, body, model, width, length in REFERENCE.findall(self.body()):
            if body != "VSS":
                raise ParameterError(BLOCK, f"RREF{bit}_{index}", f"has its body on {body}, not on VSS")
            units.setdefault(int(bit), []).append((first, second))
            models.add((model, float(width.replace("p", ".")), float(length)))
        if sorted(units) != list(range(BITS)):
            raise ParameterError(BLOCK, "reference", f"bits {sorted(units)} have units, not 0 to {BITS - 1}")
        if len(models) != 1:
            raise ParameterError(BLOCK, "reference", "units of more than one resistor or size")
        counts = {len(chain) for chain in units.values()}
        if len(counts) != 1:
            raise ParameterError(BLOCK, "reference", "bits with unequal unit counts")

        # One chain from the latch to VSS for each bit
        ends = []
        for bit in range(BITS):
            seen = {}
            for unit in units[bit]:
                for net in unit:
                    seen[net] = seen.get(net, 0) + 1
            outer = sorted(net for net, count in seen.items() if count == 1)
            if "VSS" not in outer or len(outer) != 2 or any(count > 2 for count in seen.values()):
                raise ParameterError(BLOCK, f"RREF{bit}", "units do not form one chain to VSS")
            outer.remove("VSS")
            ends.append((outer[0], "VSS"))
        model, width, length = models.pop()
        return ends, (model, width, length, counts.pop())

    # ------------------------------------------------------------------------
    # Groups
    # ------------------------------------------------------------------------

    def pair(self, name, first, second, region, row):
        """Two equal transistors as one matched pair, two fingers a side or more."""
        model, (da, ga, sa, rail), w, l, fingers = self.device(first)
        other, (db, gb, sb, _), w_b, l_b, fingers_b = self.device(second)
        if (other, w_b, l_b, fingers_b) != (model, w, l, fingers):
            raise ParameterError(BLOCK, name, f"{first} and {second} are not of one model and size")
        count = fingers if fingers % 2 == 0 else 2 * fingers
        cell = MatchedPair(model, round(w / count, 3), l, count, PATTERN, 1, sa == sb, True)
        nets = {"DA": da, "DB": db, "GA": ga, "GB": gb, rail: rail}
        nets.update({"S": sa} if sa == sb else {"SA": sa, "SB": sb})
        return {"name": name, "cell": cell, "region": region, "row": row, "nets": nets, "devices": (first, second)}

    def dummies(self, group):
        """The schematic's end dummies of a pair with sources apart, whose drains are those sources.
        A pair with a shared source on its rail has dummies shorted to the rail, which LVS drops."""
        cell, nets = group["cell"], group["nets"]
        if cell.shared_source:
            if nets["S"] != cell.mosfet.rail:
                raise ParameterError(BLOCK, group["name"], f"shares its source on {nets['S']}, which its "
                                                           "dummies would need in the schematic")
            return []
        found = []
        rail = cell.mosfet.rail
        for source in (nets["SA"], nets["SB"]):
            names = [name for name, (model, pins, _) in self.devices().items()
                     if model == cell.device and pins == [source, rail, rail, rail]]
            if len(names) != 1:
                raise ParameterError(BLOCK, group["name"], f"needs one dummy with its drain on {source} in the "
                                                           f"schematic, not {', '.join(names) or 'none'}")
            _, _, w, l, fingers = self.device(names[0])
            if (w, l, fingers) != (cell.w, cell.l, 1):
                raise ParameterError(BLOCK, names[0], f"is not one finger of {cell.w:g}/{cell.l:g} um")
            found.append(names[0])
        return found

    def row(self, name, names, region, row):
        entries = []
        nets = {}
        model = None
        for device in names:
            model_of, (drain, gate, source, rail), w, l, fingers = self.device(device)
            if model and model_of != model:
                raise ParameterError(BLOCK, name, f"{device} is not a {model}")
            model = model_of
            entries.append((device, round(w / fingers, 3), l, fingers))
            nets.update({f"{device}_D": drain, f"{device}_G": gate, f"{device}_S": source})
        cell = DeviceRow(model, tuple(entries), f"{BLOCK}_{name}")
        nets[cell.ports[-1]] = cell.ports[-1]
        return {"name": name, "cell": cell, "region": region, "row": row, "nets": nets}

    def groups(self):
        # Each bit's groups stand together, so that its nodes' tracks stay
        # short and apart from the other bits' tracks
        groups = [self.row(name, names, region, 0) for name, names, region in RD_ROWS]
        for bit in range(BITS):
            groups += [self.pair(f"{name}{bit}", f"{first}{bit}", f"{second}{bit}", region, 0)
                       for name, first, second, region in PAIRS]
            name, names, region = INVERTERS
            groups.append(self.row(f"{name}{bit}", [f"{device}{bit}" for device in names], region, 0))

        # Every transistor of the schematic is drawn once, the end dummies
        # of a pair with its sources apart as the dummies of its cell
        drawn = []
        for item in groups:
            cell = item["cell"]
            if isinstance(cell, DeviceRow):
                drawn += [device[0] for device in cell.devices]
            else:
                drawn += [*item["devices"], *self.dummies(item)]
        transistors = [name for name, (model, _, _) in self.devices().items() if model in kit.MOSFETS]
        undrawn = sorted(set(transistors) - set(drawn))
        twice = sorted({name for name in drawn if drawn.count(name) > 1})
        if undrawn or twice or len(transistors) != len(self.devices()):
            others = sorted(set(self.devices()) - set(transistors))
            raise ParameterError(BLOCK, "devices", f"not drawn: {', '.join(undrawn + others) or 'none'}; "
                                                   f"drawn twice: {', '.join(twice) or 'none'}")

        # references as the groups A to D of one array, each from its latch to VSS
        ends, (model, width, length, count) = self.references()
        array = ResistorArray(model, width, length, (count,) * BITS, 1)
        nets = {"VSS": "VSS"}
        for letter, (top, bottom) in zip(array.letters, ends):
            nets.update({f"{letter}1": top, f"{letter}2": bottom})
        groups.append({"name": "reference", "cell": array, "region": "reference", "row": 0, "nets": nets})
        return groups

    # ------------------------------------------------------------------------
    # Views
    # ------------------------------------------------------------------------

    def tcl_modules(self):
        return ["matched_pair", "ptap_ring", "nwell_ring", "resistor_array"]

    def tcl_parameters(self):
        return {"groups": groups_tcl(self.groups()), "regions": "{nmos ptap 0} {pmos nwell 0} {reference own 1}",
                "ports": " ".join(PORT_TRACKS), "order": " ".join(TRACKS), "space": f"{RING_SPACE_UM:g}",
                "cell": BLOCK}

    def rings(self):
        guarded = {}
        for item in self.groups():
            guarded.setdefault(item["region"], []).append(item["cell"].name)
        return [{"name": region, "cell": f"{BLOCK}_{region}_ring", "kind": kind, "net": net,
                 "guards": sorted(set(guarded[region]))}
                for region, kind, net in (("nmos", "ptap", "VSS"), ("pmos", "ntap", "VDD"))]

# ----------------------------------------------------------------------------
# driver.py    current driver composed of the OTA cell and library cells
# ----------------------------------------------------------------------------

"""The driver of xschem/driver.sch drawn from its schematic netlist.

The OTA is placed as its own finished cell. M1 and M2 stand in a p-tap ring
of their own, the other NMOS devices in rows inside a second p-tap ring and
the PMOS devices in rows inside an n-well ring. The Cmem switch shares its
gate-side diffusion with its charge-injection dummy at the left end of its
row. Cmem, Cc and the active-phase capacitor are one common-centroid MIM
array above the wiring band, with the tie capacitor of the T-switch in a
small array of its own beside it, and the lead resistor is one resistor
array of two series halves.
"""

import dataclasses
import re

from stimlayout.mim_array import MimArray
from stimlayout.params import ParameterError
from stimlayout.resistor_array import ResistorArray

from .device_row import DeviceRow
from .schematic_cell import SchematicCell
from .ota import Ota, groups_tcl

BLOCK = "driver"
PORTS = ["VDD", "VSS", "IIN", "VIN", "IBIAS", "WR", "EN", "OUT"]
POWER = ("M1", "M2")
ROW_DEVICES = 30

# Band tracks 0.8 um apart rather than the OTA's 0.4 um, to lower the load
# that the long tracks put on the active loop's nets
TRACK_PITCH_UM = 1.2

# The stored gate voltage: routed apart from every other net, between VSS shields
QUIET = ("gate", "mem", "lead_mid")

# Nets that swing against OUT in the active phase. Their devices stand at the
# far end of the Cmem switch's row, because every attofarad from them onto the
# stored gate lowers the output resistance.
SWINGING = ("amp", "cact", "OUT")

# nets of the OTA cell's ports in the driver
OTA_NETS = {"VDD": "VDD", "VSS": "VSS", "INP": "inp", "INN": "inn", "OUT": "amp", "IBIAS": "IBIAS"}

# unit capacitor and lead resistor of the schematic
MIM_UNIT_UM = 7.07
CAPACITORS = (("XCMEM", "mem", "VSS"), ("XCC", "amp", "vd"), ("XCACT", "cact", "VSS"))
TIE = ("XCTIE", "mem_tie", "VSS")


@dataclasses.dataclass(frozen=True)
class Driver(SchematicCell):
    name = BLOCK
    schematic = "driver.spice"
    pins = tuple(PORTS)

    # ------------------------------------------------------------------------
    # Devices of the schematic
    # ------------------------------------------------------------------------

    def capacitors(self):
        """Unit counts of Cmem, Cc and the active-phase capacitor, each checked against its nets and size."""
        return tuple(self.units(*capacitor) for capacitor in CAPACITORS)

    def tie_units(self):
        """Unit count of the T-switch's tie capacitor."""
        return self.units(*TIE)

    def units(self, prefix, top, bottom):
        units = re.findall(rf"(?im)^{prefix}\d+\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+W=(\S+)\s+L=(\S+)",
                           self.body())
        if not units:
            raise ParameterError(BLOCK, prefix, "has no units in the schematic")
        for plate_top, plate_bottom, w, l in units:
            if (plate_top, plate_bottom) != (top, bottom) or float(w) != MIM_UNIT_UM or float(l) != MIM_UNIT_UM:
                raise ParameterError(BLOCK, prefix, f"unit {plate_top} {plate_bottom} {w}x{l} is not "
                                                    f"{top} {bottom} {MIM_UNIT_UM}x{MIM_UNIT_UM}")
        return len(units)

    def lead(self):
        """The lead resistor's units in series from gate to mem, as (count, width, length)."""
        units = re.findall(r"(?im)^XRLEAD(\d+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__res_xhigh_po_(\w+)\s+L=(\S+)",
                           self.body())
        if not units or len(units) % 2:
            raise ParameterError(BLOCK, "lead", f"{len(units)} units cannot be drawn as two equal halves")
        widths = {unit[3] for unit in units}
        lengths = {float(unit[4]) for unit in units}
        if len(widths) != 1 or len(lengths) != 1:
            raise ParameterError(BLOCK, "lead", "units of more than one size")

        # One chain: gate and mem end it, every inner node joins two units
        ends = {}
        for unit in units:
            for net in unit[1:3]:
                ends[net] = ends.get(net, 0) + 1
        if ends.pop("gate", 0) != 1 or ends.pop("mem", 0) != 1 or any(count != 2 for count in ends.values()):
            raise ParameterError(BLOCK, "lead", "units do not form one chain from gate to mem")
        return len(units), float(widths.pop().replace("p", ".")), lengths.pop()

    def pairs(self):
        """{dummy: switch}: each transistor with drain and source on one quiet net, and the one other
        transistor of its model with a drain or a source there, which shares that diffusion in the layout."""
        devices = {name: item for name, item in self.devices().items() if "fet" in item[0] and name not in POWER}
        pairs = {}
        for name, (model, pins, _) in devices.items():
            net = pins[0]
            if pins[2] != net or net not in QUIET:
                continue
            switches = [other for other, (other_model, other_pins, _) in devices.items()
                        if other != name and net in (other_pins[0], other_pins[2])]
            if len(switches) != 1 or devices[switches[0]][0] != model or switches[0] in pairs:
                raise ParameterError(BLOCK, "pairs", f"dummy {name} on {net} needs exactly one switch of its "
                                                     f"own model on {net}, not {', '.join(switches) or 'none'}")
            pairs[name] = switches[0]
        return pairs

    # ------------------------------------------------------------------------
    # Groups
    # ------------------------------------------------------------------------

    def groups(self):
        devices = self.devices()
        groups = [{"name": "ota", "cell": Ota(), "region": "ota", "row": 0, "nets": dict(OTA_NETS)}]

        # Transistors: M1 and M2 apart, the others in rows by polarity. Each
        # charge-injection dummy stands first in its row with its switch after
        # it, and in that row the other devices on the switch's far net or on
        # a swinging net stand last, away from the quiet diffusion.
        rows = {"nfet": [], "pfet": []}
        power = []
        entries = {}
        for name, (model, pins, parameters) in devices.items():
            if "fet" not in model:
                continue
            sizes = {key.lower(): value for key, value in parameters.items()}
            fingers = int(float(sizes.get("nf", 1)))
            finger_w = round(float(sizes["w"]) / fingers, 3)
            entries[name] = (name, finger_w, float(sizes["l"]), fingers, pins)
        pairs = self.pairs()
        for name, entry in entries.items():
            model = devices[name][0]
            if name in POWER:
                power.append(entry)
            elif name in pairs:
                rows["nfet" if "nfet" in model else "pfet"].insert(0, [entry, entries[pairs[name]]])
            elif name not in pairs.values():
                rows["nfet" if "nfet" in model else "pfet"].append([entry])
        far = set(SWINGING)
        for dummy, switch in pairs.items():
            drain, _, source, _ = devices[switch][1]
            far.add(source if drain == devices[dummy][1][0] else drain)
        for polarity, region in (("nfet", "nsw"), ("pfet", "psw")):
            units = rows[polarity]
            if any(len(unit) == 2 for unit in units):
                units = sorted(units, key=lambda unit: (len(unit) == 1,
                                                        any(net in far for entry in unit for net in entry[4][:3])))
            chunks = []
            for unit in units:
                if not chunks or len(chunks[-1]) + len(unit) > ROW_DEVICES:
                    chunks.append([])
                chunks[-1] += unit
            for index, chunk in enumerate(chunks):
                groups.append(device_group(f"{region}{index}", f"{polarity}_g5v0d10v5", chunk, region, index,
                                           {switch: dummy for dummy, switch in pairs.items()}))
        for index, entry in enumerate(power):
            groups.append(device_group(f"power{index}", "nfet_g5v0d10v5", [entry], f"power{index}", 0))

        # lead resistor as two series halves, joined at the middle
        count, width, length = self.lead()
        groups.append({"name": "lead", "cell": ResistorArray("res_xhigh_po", width, length, (count // 2, count // 2), 1),
                       "region": "lead", "row": 0,
                       "nets": {"A1": "gate", "A2": "lead_mid", "B1": "lead_mid", "B2": "mem", "VSS": "VSS"}})

        # capacitors as one common-centroid array above the band, with
        # Cmem's top plate kept from the other groups' buses and leads
        cmem, cc, cact = self.capacitors()
        total = cmem + cc + cact
        columns = next(cols for cols in (7, 5, 6, 8, 9, 4) if total % cols == 0)
        caps = MimArray(MIM_UNIT_UM, MIM_UNIT_UM, (cmem, cc, cact), total // columns, columns, quiet="A")
        groups.append({"name": "caps", "cell": caps, "region": "caps", "row": 0,
                       "nets": {"TA": "mem", "BA": "VSS", "TB": "amp", "BB": "vd", "TC": "cact", "BC": "VSS",
                                "DUMMY": "VSS"}})

        # tie capacitor in one row beside it, both groups on mem_tie
        tie = self.tie_units()
        if tie < 3:
            raise ParameterError(BLOCK, TIE[0], f"{tie} units cannot be placed about a common centre in one row")
        middle = 1 if tie % 2 else 2
        ties = MimArray(MIM_UNIT_UM, MIM_UNIT_UM, (tie - middle, middle), 1, tie)
        groups.append({"name": "tie", "cell": ties, "region": "caps", "row": 0,
                       "nets": {"TA": "mem_tie", "BA": "VSS", "TB": "mem_tie", "BB": "VSS", "DUMMY": "VSS"}})
        return groups

    # ------------------------------------------------------------------------
    # Views
    # ------------------------------------------------------------------------

    def tcl_modules(self):
        return ["matched_pair", "cascoded_mirror", "ptap_ring", "nwell_ring", "guarded", "mim_array",
                "resistor_array"]

    def tcl_parameters(self):
        regions = "{ota own 0} {caps above 0} {nsw ptap 1} {psw nwell 2} {power0 ptap 3} {power1 ptap 5} {lead own 4}"
        return {"groups": groups_tcl(self.groups()), "regions": regions, "ports": " ".join(PORTS),
                "quiet": " ".join(QUIET), "shield": "VSS", "track_pitch": f"{TRACK_PITCH_UM:g}", "cell": BLOCK}

    def rings(self):
        """The driver's own rings, and those of the OTA inside it."""
        guarded = {}
        for item in self.groups():
            guarded.setdefault(item["region"], []).append(item["cell"].name)
        rings = [{"name": region, "cell": f"{BLOCK}_{region}_ring", "kind": kind, "net": net,
                  "guards": sorted(set(guarded[region]))}
                 for region, kind, net in (("nsw", "ptap", "VSS"), ("psw", "ntap", "VDD"), ("power0", "ptap", "VSS"),
                                           ("power1", "ptap", "VSS"))]
        for ring in Ota().rings():
            rings.append(dict(ring, name=f"ota/{ring['name']}"))
        return rings


def device_group(name, device, entries, region, row, shares=None):
    """A row of devices with the nets of its pins. A switch named in shares follows its dummy and
    takes the dummy's last column as its source, drain and source swapped if need be."""
    shares = shares or {}
    devices = tuple((*entry[:4], shares[entry[0]]) if entry[0] in shares else tuple(entry[:4]) for entry in entries)
    cell = DeviceRow(device, devices, f"{BLOCK}_{name}")
    terminals = cell.terminals()
    nets = {}
    for device_name, w, l, fingers, (drain, gate, source, _) in entries:
        if device_name in shares:
            shared = nets[terminals[device_name][2]]
            if drain == shared:
                drain, source = source, drain
            if source != shared:
                raise ParameterError(BLOCK, device_name, f"has no drain or source on {shared}, the net of the "
                                                         f"column it shares with {shares[device_name]}")
        nets.update(zip(terminals[device_name], (drain, gate, source)))
    nets[cell.ports[-1]] = cell.ports[-1]
    return {"name": name, "cell": cell, "region": region, "row": row, "nets": nets}

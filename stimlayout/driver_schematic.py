# ----------------------------------------------------------------------------
# driver_schematic.py    writes xschem/driver.sch from the sizes file
# ----------------------------------------------------------------------------

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import sheet
from .sizing import ROOT, SIZES

SCHEMATIC = ROOT / "xschem" / "driver.sch"
OTA_SYMBOL = ROOT / "xschem" / "ota.sym"
GENERATOR = "python -m stimlayout.driver_schematic"

RESISTORS = ("res_xhigh_po_0p35", "res_high_po_0p35")

PORTS = (("VDD", "iopin"), ("VSS", "iopin"), ("IIN", "ipin"), ("VIN", "ipin"),
         ("IBIAS", "ipin"), ("WR", "ipin"), ("EN", "ipin"), ("OUT", "opin"))
OTA_NETS = {"VDD": "VDD", "VSS": "VSS", "INP": "inp", "INN": "inn", "IBIAS": "IBIAS", "OUT": "amp"}

# MIM unit of Cmem and Cc, about 0.1 pF at the kit's 2 fF/um2
UNIT_UM = 7.07
UNIT_PF = 2e-3 * UNIT_UM * UNIT_UM

COMPENSATIONS = ("miller", "lead")
ACTIVE_NODES  = ("amp", "casc")
MILLER_NODES  = ("amp", "gate")
MAX_UNITS     = 80
MAX_CLAMPS    = 100


class DriverSchematicError(ValueError):
    """A sizes file or OTA symbol that cannot give the driver schematic."""


@dataclass(frozen=True)
class Lead:
    """Lead resistor from M1's gate to Cmem, the capacitors that go with it,
    and the parts tried against a DAC that stops before the Cmem switch opens.

    miller_units of None keeps the Cc of the sizes file, and segments of 0
    leaves the resistor out. miller_node names the net of Cc's top plate.
    """
    resistor:      str        = "res_xhigh_po_0p35"
    length_um:     float      = 10.0
    segments:      int        = 8
    active_node:   str        = "amp"
    active_units:  int        = 5
    setup_units:   int        = 0
    drain_units:   int        = 0
    miller_units:  int | None = None
    miller_node:   str        = "amp"
    miller_switch: bool       = False
    drain_clamp:   int        = 0
    tie_units:     int        = 3
    precharge:     bool       = True

    def check(self):
        if self.resistor not in RESISTORS:
            raise DriverSchematicError(f"lead resistor {self.resistor} is not one of {sorted(RESISTORS)}")
        if not 0.5 <= self.length_um <= 100:
            raise DriverSchematicError(f"lead resistor segment of {self.length_um:g} um is outside 0.5 to 100 um")
        if not 0 <= self.segments <= 40:
            raise DriverSchematicError(f"lead resistor of {self.segments} segments is outside 0 to 40")
        if self.active_node not in ACTIVE_NODES:
            raise DriverSchematicError(f"active capacitor node {self.active_node} is not one of {ACTIVE_NODES}")
        for name in ("active_units", "setup_units", "drain_units", "miller_units", "tie_units"):
            if getattr(self, name) is not None and not 0 <= getattr(self, name) <= MAX_UNITS:
                raise DriverSchematicError(f"{name} of {getattr(self, name)} is outside 0 to {MAX_UNITS}")
        if self.miller_node not in MILLER_NODES:
            raise DriverSchematicError(f"Cc node {self.miller_node} is not one of {MILLER_NODES}")
        if self.miller_switch and self.miller_node != "amp":
            raise DriverSchematicError("the Cc switch to amp needs Cc on amp")
        if not 0 <= self.drain_clamp <= MAX_CLAMPS:
            raise DriverSchematicError(f"drain_clamp of {self.drain_clamp} is outside 0 to {MAX_CLAMPS}")


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

class Sheet(sheet.Sheet):
    def mos(self, name, x, y, drain, gate, source, w, l, fingers=1, pmos=False):
        model = "pfet_g5v0d10v5" if pmos else "nfet_g5v0d10v5"
        self.transistor(name, x, y, model, drain, gate, source, w, l, fingers)

    def inverter(self, name, x, y, a, out, wn=0.42, ln=0.5, wp=0.84, lp=0.5):
        self.mos(f"M{name}P", x, y, out, a, "VDD", wp, lp, pmos=True)
        self.mos(f"M{name}N", x, y + 100, out, a, "VSS", wn, ln)

    def mim(self, name, x, y, top, bottom, side=UNIT_UM):
        super().mim(name, x, y, top, bottom, side)


def symbol_pins(path):
    """Pin centres of an xschem symbol as {name: (x, y)}."""
    pins = {}
    for match in re.finditer(r"(?m)^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", path.read_text()):
        x0, y0, x1, y1 = map(float, match.group(1, 2, 3, 4))
        pins[match[5]] = (round((x0 + x1) / 2, 3), round((y0 + y1) / 2, 3))
    return pins


def read_sizes(path):
    try:
        data = tomllib.loads(Path(path).read_text())
        m1, m2 = data["device"]["M1"], data["device"]["M2"]
        pair = {name: (float(entry["w"]), float(entry["l"]), int(entry["fingers"]))
                for name, entry in (("M1", m1), ("M2", m2))}
        cmem_pf = float(data["operating"]["cmem_pf"])
        cc_pf = float(data["operating"]["cc_pf"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise DriverSchematicError(f"{path} cannot give the driver's sizes: {error}") from None
    if min(cmem_pf, cc_pf) < UNIT_PF:
        raise DriverSchematicError(f"Cmem {cmem_pf:g} pF and Cc {cc_pf:g} pF must each hold one {UNIT_PF:.3f} pF unit")
    return pair, round(cmem_pf / UNIT_PF), round(cc_pf / UNIT_PF)


def schematic_text(sizes=SIZES, ota_symbol=OTA_SYMBOL, compensation="lead", lead=None):
    if compensation not in COMPENSATIONS:
        raise DriverSchematicError(f"compensation {compensation} is not one of {COMPENSATIONS}")
    if compensation == "miller" and lead is not None:
        raise DriverSchematicError("a lead resistor is given with Miller compensation")
    if compensation == "lead":
        lead = lead or Lead()
        lead.check()
    pair, cmem_units, cc_units = read_sizes(sizes)
    ota_pins = symbol_pins(Path(ota_symbol))
    if set(ota_pins) != set(OTA_NETS):
        raise DriverSchematicError(f"{ota_symbol} has pins {sorted(ota_pins)}, expected {sorted(OTA_NETS)}")
    sheet = Sheet()

    # ports
    for index, (pin, kind) in enumerate(PORTS):
        sheet.lines.append(f"C {{devices/{kind}.sym}} -600 {-400 + 30 * index} 0 {1 if kind == 'iopin' else 0} "
                           f"{{name=p{index + 1} lab={pin}}}")

    # OTA
    sheet.place("ota.sym", 0, 0, "name=x1", OTA_NETS, ota_pins)

    # storage and output pair
    sheet.mos("M1", 400, 300, "vd", "gate", "VSS", *pair["M1"])
    sheet.mos("M2", 400, 100, "OUT", "casc", "vd", *pair["M2"])

    # Cmem and Cc of equal units, one instance each
    stored = "mem" if compensation == "lead" and lead.segments else "gate"
    for index in range(cmem_units):
        sheet.mim(f"CMEM{index + 1}", 1600 + 100 * (index % 10), 100 + 150 * (index // 10), stored, "VSS")
    if compensation == "miller":
        for index in range(cc_units):
            sheet.mim(f"CC{index + 1}", 1600 + 100 * (index % 10), 500 + 150 * (index // 10), "amp", "vd")
    else:
        lead_compensation(sheet, lead, cc_units if lead.miller_units is None else lead.miller_units)

    # Cmem switch, a T of two series switches and a tie, and its half-size
    # dummy. amp moves against OUT in the active phase, so any capacitance
    # from amp onto the floating gate lowers the output resistance, and a
    # single switch cannot be drawn with its two diffusions apart. The tie
    # holds mem_tie at VIN outside a write, which keeps the gate-side switch
    # at a Vgs of -0.3 V in the hold, where VSS would leave it at 0 V.
    sheet.mos("MSAMP", 600, 100, "amp", "wr_mem", "mem_tie", 0.42, 0.5)
    sheet.mos("MSMEM", 800, 100, "mem_tie", "wr_mem", "gate", 0.84, 0.5)
    sheet.mos("MSTIE", 600, 300, "mem_tie", "wr_dum", "VIN", 0.42, 0.5)
    sheet.mos("MSDUM", 800, 300, "gate", "wr_dum", "gate", 0.42, 0.5)

    # DAC switch
    sheet.mos("MSIIN", 1000, 100, "IIN", "wr_iin", "vd", 4, 0.5)

    # Input swap, VD to INP while writing and to INN otherwise. Outside a
    # write the OTA pulls amp up against the hold clamp, which keeps it near
    # M2's gate voltage for the next EN.
    sheet.mos("MSSP", 0, 300, "vd", "wr_mem", "inp", 0.84, 0.5)
    sheet.mos("MSSN", 0, 450, "VIN", "wr_mem", "inn", 0.84, 0.5)
    sheet.mos("MSAP", 200, 300, "VIN", "wr_act", "inp", 0.84, 0.5)
    sheet.mos("MSAN", 200, 450, "vd", "wr_act", "inn", 0.84, 0.5)

    # phase switches on M2's gate
    sheet.mos("MSACN", 1000, 300, "amp", "en_a", "casc", 0.84, 0.5)
    sheet.mos("MSACP", 1200, 300, "amp", "en_b", "casc", 1.68, 0.5, pmos=True)
    sheet.mos("MSOFF", 1200, 100, "casc", "en_b", "VSS", 0.42, 0.5)

    # WR controls. The first inverter has a high threshold, so the Cmem
    # switch opens early on a falling WR, and the DAC switch follows it
    # through a slow pair loaded by gate capacitors.
    sheet.inverter("W1", 0, 700, "WR", "wr_b", wn=0.42, ln=2, wp=8, lp=0.5)
    sheet.inverter("W2", 200, 700, "wr_b", "wr_mem", wn=4, ln=0.5, wp=0.84, lp=0.5)
    sheet.inverter("W3", 400, 700, "wr_mem", "wr_dum")
    sheet.inverter("D1", 600, 700, "wr_b", "wr_d1", wn=0.42, ln=4, wp=0.42, lp=4)
    sheet.inverter("D2", 800, 700, "wr_d1", "wr_d2", wn=0.42, ln=4, wp=0.42, lp=4)
    sheet.inverter("D3", 1000, 700, "wr_d2", "wr_iin", wn=1, ln=0.5, wp=2, lp=0.5)
    sheet.mos("MDC1", 600, 950, "VSS", "wr_d1", "VSS", 2, 2)
    sheet.mos("MDC2", 800, 950, "VSS", "wr_d2", "VSS", 2, 2)

    # EN controls
    sheet.inverter("E1", 1200, 700, "EN", "en_b", wn=0.84, wp=1.68)
    sheet.inverter("E2", 1400, 700, "en_b", "en_a", wn=0.84, wp=1.68)

    # Hold clamp. With WR and EN low the OTA pulls amp up, and the diode
    # MCLAMP catches it through MSHOLD below M2's gate voltage, so the next EN
    # starts near its final value. Left to the OTA, amp would reach the rail and M2 would overshoot
    # at EN. The clamp follows wr_mem, so it closes only after the Cmem switch
    # opens. MSHOLD is long, because its leakage loads the OTA output at 85 C.
    # With Cc on M1's gate, amp alone is too small to share its charge with
    # the clamp node while the Cmem switch is still closing, so the clamp
    # then waits for the DAC switch gate.
    closing = "wr_iin" if compensation == "lead" and lead.miller_node == "gate" else "wr_mem"
    sheet.inverter("S1", 1600, 700, "wr_mem", "wr_act")
    sheet.mos("MHP1", 0, 1100, "hold_p", closing, "VDD", 1.68, 0.5, pmos=True)
    sheet.mos("MHP2", 0, 1250, "hold", "EN", "hold_p", 1.68, 0.5, pmos=True)
    sheet.mos("MHN1", 200, 1100, "hold", closing, "VSS", 0.42, 0.5)
    sheet.mos("MHN2", 200, 1250, "hold", "EN", "VSS", 0.42, 0.5)
    sheet.mos("MSHOLD", 400, 1100, "amp", "hold", "clamp", 0.84, 2)
    sheet.mos("MCLAMP", 600, 1100, "clamp", "clamp", "VSS", 4, 0.5)

    # Outside the hold the clamp node is pulled to VSS rather than left
    # floating, which would upset the DC operating point at gmin 1e-15.
    sheet.mos("MCLW", 400, 1250, "clamp", closing, "VSS", 0.42, 0.5)
    sheet.mos("MCLE", 600, 1250, "clamp", "EN", "VSS", 0.42, 0.5)

    # titles
    for words, x, y in (("OTA", -60, -80), ("M1, M2", 380, 20), ("Cmem T-switch and dummy", 560, 20),
                        ("DAC switch", 960, 20), ("input swap", -40, 230), ("M2 gate switches", 960, 230),
                        ("WR controls: Cmem switch first, DAC switch after the delay", -40, 620),
                        ("EN controls", 1160, 620), ("Hold clamp of amp", -40, 1020), ("Cmem", 1580, 20)):
        sheet.text(words, x, y)
    if compensation == "miller":
        sheet.text("Cc (Miller, VD to OTA output)", 1580, 420)
    sheet.text(f"Generated by {GENERATOR} from sizing/sizes.toml. Edit the generator, not this file.", -600, -480, 0.3)
    return "\n".join(sheet.lines) + "\n"


def lead_compensation(sheet, lead, miller_units):
    """Lead resistor from gate to Cmem, and the capacitors of both loops."""
    nets = ["gate", *(f"lead{index}" for index in range(1, lead.segments)), "mem"]
    for index in range(lead.segments):
        sheet.resistor(f"RLEAD{index + 1}", 1600 + 100 * (index % 10), 500 + 150 * (index // 10),
                       lead.resistor, lead.length_um, nets[index], nets[index + 1])

    # The active capacitor is switched onto amp while EN is high. Left
    # floating, it keeps the last casc voltage, and the next active phase
    # starts near it.
    if lead.active_node == "amp" and lead.active_units:
        sheet.mos("MSCA", 1400, 300, "amp", "en_a", "cact", 0.84, 0.5)
        sheet.mos("MSCAP", 1400, 100, "amp", "en_b", "cact", 1.68, 0.5, pmos=True)

    # Precharge of the active capacitor to M1's gate voltage during a write.
    # A first active phase found it at VSS, pulled amp down to about 0.43 V
    # and left the OTA slewing amp, cact and casc up for about 5 us at
    # ss_hot. The switch opens with the Cmem switch, before the hold clamp
    # closes on amp.
    if lead.active_node == "amp" and lead.active_units and lead.precharge:
        sheet.mos("MSCW", 1400, 500, "amp", "wr_mem", "cact", 0.42, 0.5)
    plate = "cact" if lead.active_node == "amp" else "casc"
    for index in range(lead.active_units):
        sheet.mim(f"CACT{index + 1}", 1600 + 100 * (index % 10), 1100 + 150 * (index // 10), plate, "VSS")

    # setup capacitor on amp, open while EN is high
    if lead.setup_units:
        sheet.mos("MSCS", 1400, 1100, "amp", "en_b", "cset", 0.84, 0.5)
        sheet.mos("MSCSP", 1400, 1300, "amp", "en_a", "cset", 1.68, 0.5, pmos=True)
    for index in range(lead.setup_units):
        sheet.mim(f"CSET{index + 1}", 4900 + 100 * (index % 10), 100 + 150 * (index // 10), "cset", "VSS")

    for index in range(lead.drain_units):
        sheet.mim(f"CVD{index + 1}", 2700 + 100 * (index % 10), 100 + 150 * (index // 10), "vd", "VSS")

    # A capacitor on mem_tie keeps it steady while the series switches open,
    # so that their charge does not pull the gate-side switch back on. It
    # also slows the last nanoseconds of amp on their way to the gate.
    for index in range(lead.tie_units):
        sheet.mim(f"CTIE{index + 1}", 2700 + 100 * (index % 10), 1700 + 150 * (index // 10), "mem_tie", "VSS")

    top, bottom = miller_plates(sheet, lead) if miller_units else ("amp", "vd")
    for index in range(miller_units):
        sheet.mim(f"CC{index + 1}", 3800 + 100 * (index % 10), 100 + 150 * (index // 10), top, bottom)
    if lead.drain_clamp:
        drain_clamp(sheet, lead.drain_clamp)

    miller = {"amp": "Cc (Miller, VD to OTA output)",
              "gate": "Cc (Miller, M1's gate to ccb, which is VD while writing and VIN after)"}[lead.miller_node]
    for words, x, y, count in (
            (f"Lead resistor, {lead.segments} x {lead.resistor} L={lead.length_um:g}, gate to Cmem", 1580, 420,
             lead.segments),
            (f"Active-loop capacitor on {lead.active_node}", 1580, 1020, lead.active_units),
            ("Setup capacitor on amp", 4880, 20, lead.setup_units),
            ("Capacitor on VD", 2680, 20, lead.drain_units),
            (miller, 3780, 20, miller_units),
            (f"VD clamp, {lead.drain_clamp} units, while WR is high", -40, 1420, lead.drain_clamp),
            ("Tie capacitor on mem_tie", 2680, 1620, lead.tie_units)):
        if count:
            sheet.text(words, x, y)


def miller_plates(sheet, lead):
    """Switches of Cc's plates, and the nets of its top and bottom plate."""
    if lead.miller_node == "gate":
        # Cc sits behind the Cmem switch, and its lower plate moves from VD
        # to VIN once the switch has opened. The charge that a fall of VD
        # put on M1's gate through Cc is then given back, as VD itself
        # returns to VIN only at the next EN.
        sheet.mos("MSCV", 3800, -300, "ccb", "wr_mem", "vd", 0.84, 0.5)
        sheet.mos("MSCR", 4000, -300, "ccb", "wr_act", "VIN", 0.84, 0.5)
        sheet.text("Cc plate: VD while writing, VIN after", 3780, -380)
        return "gate", "ccb"
    if lead.miller_switch:
        # Cc leaves amp ahead of the Cmem switch, through an inverter that
        # drives nothing else, and returns to it once wr_act rises.
        sheet.inverter("W4", 3800, -500, "wr_b", "wr_cc", wn=4, ln=0.5, wp=0.84, lp=0.5)
        sheet.mos("MSCCW", 4000, -300, "amp", "wr_cc", "cctop", 0.84, 0.5)
        sheet.mos("MSCCA", 4200, -300, "amp", "wr_act", "cctop", 0.84, 0.5)
        sheet.text("Cc switches: open from before the Cmem switch opens until wr_act rises", 3780, -580)
        return "cctop", "vd"
    return "amp", "vd"


def drain_clamp(sheet, units):
    """An NMOS from VDD into VD, biased one threshold above VIN while WR is high.

    A replica diode carries 100 nA from an IBIAS mirror into VIN, so that
    each clamp unit passes about 100 nA with VD at VIN and more as VD falls.
    """
    sheet.mos("MVCM", 0, 1500, "vcl_m", "IBIAS", "VSS", 1, 4)
    sheet.mos("MVCE", 200, 1500, "vcl_p", "wr_mem", "vcl_m", 1, 0.5)
    sheet.mos("MVCP", 400, 1500, "vcl_p", "vcl_p", "VDD", 1, 4, pmos=True)
    sheet.mos("MVCQ", 600, 1500, "vcl_b", "vcl_p", "VDD", 1, 4, pmos=True)
    sheet.mos("MVCB", 800, 1500, "vcl_b", "vcl_b", "VIN", 4, 0.5)
    sheet.mos("MVCO", 1000, 1500, "vcl_b", "wr_act", "VSS", 0.42, 0.5)
    sheet.mos("MVCD", 1200, 1500, "vcl_d", "wr_b", "VDD", 4 * units, 0.5, pmos=True)
    sheet.mos("MVCL", 1400, 1500, "vcl_d", "vcl_b", "vd", 4 * units, 0.5)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--out", default=str(SCHEMATIC))
    parser.add_argument("--compensation", choices=COMPENSATIONS, default="lead")
    parser.add_argument("--resistor", choices=RESISTORS, default=Lead.resistor)
    parser.add_argument("--length-um", type=float, default=Lead.length_um)
    parser.add_argument("--segments", type=int, default=Lead.segments)
    parser.add_argument("--active-node", choices=ACTIVE_NODES, default=Lead.active_node)
    parser.add_argument("--active-units", type=int, default=Lead.active_units)
    parser.add_argument("--setup-units", type=int, default=Lead.setup_units)
    parser.add_argument("--drain-units", type=int, default=Lead.drain_units)
    parser.add_argument("--miller-units", type=int, default=Lead.miller_units,
                        help="Cc units (default: the sizes file)")
    parser.add_argument("--miller-node", choices=MILLER_NODES, default=Lead.miller_node,
                        help="net of Cc's top plate")
    parser.add_argument("--miller-switch", action="store_true", help="Cc leaves amp before the Cmem switch opens")
    parser.add_argument("--drain-clamp", type=int, default=Lead.drain_clamp, help="units of the VD clamp")
    parser.add_argument("--tie-units", type=int, default=Lead.tie_units, help="units of the capacitor on mem_tie")
    parser.add_argument("--no-precharge", dest="precharge", action="store_false",
                        help="leave the active capacitor floating during a write")
    arguments = parser.parse_args(argv)
    lead = Lead(arguments.resistor, arguments.length_um, arguments.segments, arguments.active_node,
                arguments.active_units, arguments.setup_units, arguments.drain_units, arguments.miller_units,
                arguments.miller_node, arguments.miller_switch, arguments.drain_clamp, arguments.tie_units,
                arguments.precharge)
    if arguments.compensation == "miller" and lead == Lead():
        lead = None
    try:
        Path(arguments.out).write_text(schematic_text(compensation=arguments.compensation, lead=lead))
    except DriverSchematicError as error:
        print(f"driver_schematic: {error}", file=sys.stderr)
        return 1
    print(f"driver_schematic: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------------
# sheet.py    xschem schematic text of kit devices and labels
# ----------------------------------------------------------------------------

NFET = "sky130_fd_pr/nfet_g5v0d10v5.sym"
PFET = "sky130_fd_pr/pfet_g5v0d10v5.sym"
MIM = "sky130_fd_pr/cap_mim_m3_1.sym"

# pin places of the kit symbols, relative to the instance
MOS_PINS = {
    NFET: {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    PFET: {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
}
MIM_PINS = {"c0": (0, -30), "c1": (0, 30)}
RESISTOR_PINS = {"P": (0, -30), "M": (0, 30), "B": (-20, 0)}

# source and drain areas and perimeters that the kit's own symbols compute
DIFFUSION = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
             'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')


class Sheet:
    """Lines of one xschem schematic, every pin of a placed symbol joined by a net label."""

    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0

    def label(self, x, y, net, right):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x:g} {y:g} 0 {1 if right else 0} "
                          f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def place(self, symbol, x, y, properties, nets, pins):
        self.lines.append(f"C {{{symbol}}} {x:g} {y:g} 0 0 {{{properties}}}")
        for pin, net in nets.items():
            dx, dy = pins[pin]
            self.label(x + dx, y + dy, net, dx > 0)

    def transistor(self, name, x, y, model, drain, gate, source, w, l, fingers=1):
        """A 5 V kit MOSFET with its body on its rail."""
        pmos = model.startswith("pfet")
        symbol = PFET if pmos else NFET
        properties = f"name={name} W={w:g} L={l:g} nf={fingers} mult=1 {DIFFUSION} model={model} spiceprefix=X"
        self.place(symbol, x, y, properties, {"D": drain, "G": gate, "S": source, "B": "VDD" if pmos else "VSS"},
                   MOS_PINS[symbol])

    def mim(self, name, x, y, top, bottom, side):
        self.place(MIM, x, y, f"name={name} model=cap_mim_m3_1 W={side} L={side} MF=1 spiceprefix=X",
                   {"c0": top, "c1": bottom}, MIM_PINS)

    def resistor(self, name, x, y, model, length, top, bottom):
        self.place(f"sky130_fd_pr/{model}.sym", x, y, f"name={name} L={length:g} model={model} spiceprefix=X mult=1",
                   {"P": top, "M": bottom, "B": "VSS"}, RESISTOR_PINS)

    def text(self, words, x, y, size=0.4):
        self.lines.append(f"T {{{words}}} {x:g} {y:g} 0 0 {size} {size} {{}}")

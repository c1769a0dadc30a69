# ----------------------------------------------------------------------------
# trim.py    writes the trim read path schematic and symbol
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import sys
from pathlib import Path

from stimlayout import sheet
from stimlayout.symbol import symbol_text
from stimlayout.trim_sizing import ROOT, SIZES, BudgetError, read_sizes

SCHEMATIC = ROOT / "xschem" / "trim.sch"
SYMBOL = ROOT / "xschem" / "trim.sym"
GENERATOR = "python -m stimblocks.trim"

BITS = 4

# The layout draws each NMOS pair as two fingers a side between two end
# dummies, whose drains are the pair's outer sources, so they stand here too.
PAIR_FINGERS = 2
PINS = (("VDD", "inout"), ("VSS", "inout"), ("RD", "in"),
        *((f"F{bit}", "inout") for bit in range(BITS)), *((f"Q{bit}", "out") for bit in range(BITS)))

# column pitch of one bit and row places inside it
BIT_PITCH = 800
ROWS = {"precharge": 0, "cross": 150, "pair": 300, "reference": 450, "lower": 600, "output": 800}


class TrimSchematicError(ValueError):
    """A sizes file that cannot give the trim schematic."""


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

class Sheet(sheet.Sheet):
    def mos(self, name, x, y, part, drain, gate, source):
        self.transistor(name, x, y, part.device, drain, gate, source, part.w, part.l, part.fingers)


# ----------------------------------------------------------------------------
# Schematic and symbol
# ----------------------------------------------------------------------------

def schematic_text(sizes=SIZES):
    try:
        latch, lengths, parts = read_sizes(sizes)
    except BudgetError as error:
        raise TrimSchematicError(str(error)) from None
    needed = {"MPC", "MP", "MN", "MQP", "MQN", "MC", "MRP", "MRN"}
    if missing := sorted(needed - set(parts)):
        raise TrimSchematicError(f"{sizes} gives no {', '.join(missing)}")
    model = lengths["device"].removeprefix("sky130_fd_pr__")
    if lengths["units"] < 1:
        raise TrimSchematicError(f"{sizes} gives a reference of {lengths['units']} units")
    pair = parts["MN"]
    dummy = dataclasses.replace(pair, name="MDUM", w=round(pair.w / PAIR_FINGERS, 3), role="dummy")
    sheet = Sheet()

    # ports
    for index, (pin, direction) in enumerate(PINS):
        kind = {"in": "ipin", "out": "opin", "inout": "iopin"}[direction]
        sheet.lines.append(f"C {{devices/{kind}.sym}} -600 {-400 + 30 * index} 0 {1 if kind == 'iopin' else 0} "
                           f"{{name=p{index + 1} lab={pin}}}")

    # RD inverter, shared by the four latches
    sheet.mos("MRP", -400, 0, parts["MRP"], "rdb", "RD", "VDD")
    sheet.mos("MRN", -400, 150, parts["MRN"], "rdb", "RD", "VSS")

    for bit in range(BITS):
        x = BIT_PITCH * bit
        fuse, reference = f"a{bit}", f"b{bit}"

        # precharge while RD is high
        sheet.mos(f"MPCA{bit}", x, ROWS["precharge"], parts["MPC"], fuse, "rdb", "VDD")
        sheet.mos(f"MPCB{bit}", x + 300, ROWS["precharge"], parts["MPC"], reference, "rdb", "VDD")

        # cross-coupled latch, its NMOS sources on the fuse and the reference
        sheet.mos(f"MPA{bit}", x, ROWS["cross"], parts["MP"], fuse, reference, "VDD")
        sheet.mos(f"MPB{bit}", x + 300, ROWS["cross"], parts["MP"], reference, fuse, "VDD")
        sheet.mos(f"MNA{bit}", x, ROWS["pair"], parts["MN"], fuse, reference, f"F{bit}")
        sheet.mos(f"MNB{bit}", x + 300, ROWS["pair"], parts["MN"], reference, fuse, f"s{bit}")
        sheet.mos(f"MDUMA{bit}", x - 200, ROWS["lower"], dummy, f"F{bit}", "VSS", "VSS")
        sheet.mos(f"MDUMB{bit}", x + 300, ROWS["lower"], dummy, f"s{bit}", "VSS", "VSS")

        # MOS capacitors, gate on each node
        sheet.mos(f"MCA{bit}", x - 200, ROWS["pair"], parts["MC"], "VSS", fuse, "VSS")
        sheet.mos(f"MCB{bit}", x + 500, ROWS["pair"] - 150, parts["MC"], "VSS", reference, "VSS")

        # reference resistor, the units of one resistor array group in series
        nets = [f"s{bit}", *(f"r{bit}_{index}" for index in range(1, lengths["units"])), "VSS"]
        for index in range(lengths["units"]):
            sheet.resistor(f"RREF{bit}_{index}", x + 500, ROWS["reference"] + 150 * index, model,
                           lengths["reference_l"], nets[index], nets[index + 1])

        # Q from the reference side, a twin inverter on the fuse side
        sheet.mos(f"MQP{bit}", x + 300, ROWS["output"], parts["MQP"], f"Q{bit}", reference, "VDD")
        sheet.mos(f"MQN{bit}", x + 300, ROWS["output"] + 150, parts["MQN"], f"Q{bit}", reference, "VSS")
        sheet.mos(f"MDP{bit}", x, ROWS["output"], parts["MQP"], f"d{bit}", fuse, "VDD")
        sheet.mos(f"MDN{bit}", x, ROWS["output"] + 150, parts["MQN"], f"d{bit}", fuse, "VSS")
        sheet.text(f"Bit {bit}: fuse side a{bit}, reference side b{bit}", x - 40, -120)

    sheet.text("RD inverter", -440, -120)
    sheet.text(f"Reference: {lengths['units']} units of {model} L={lengths['reference_l']:g}, "
               f"one group of {lengths['array']}", -600, 1150, 0.3)
    sheet.text(f"MDUMAk, MDUMBk: end dummies of the layout's NMOS pair row, W={dummy.w:g} L={dummy.l:g}, off",
               -600, 1180, 0.3)
    sheet.text(f"Generated by {GENERATOR} from sizing/trim_sizes.toml. Edit the generator, not this file.",
               -600, -480, 0.3)
    return "\n".join(sheet.lines) + "\n"


def symbol_file_text():
    # The netlist of the cell comes from trim.sch, so xschem must descend into it.
    return symbol_text("trim", PINS).replace("spice_primitive=true\n", "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("--out", default=str(SCHEMATIC))
    parser.add_argument("--symbol", default=str(SYMBOL))
    arguments = parser.parse_args(argv)
    try:
        text = schematic_text(Path(arguments.sizes))
    except TrimSchematicError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    Path(arguments.symbol).write_text(symbol_file_text())
    print(f"trim: wrote {arguments.out} and {arguments.symbol}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------------
# ring_cases.py    hierarchical guard-ring layouts for the ring check
# ----------------------------------------------------------------------------

"""Writes ring_NAME.gds and ring_NAME.json for every case below into this folder,
or into the folder given as the only argument. Only the descriptions are
committed; the tests draw the layouts again into a folder of their own."""

import json
import pathlib
import sys

import klayout.db as db

GENERATOR = "tests/cases/ring_cases.py"

TAP    = (65, 44)
DIFF   = (65, 20)
POLY   = (66, 20)
LICON  = (66, 44)
LI     = (67, 20)
MCON   = (67, 44)
MET1   = (68, 20)
VIA    = (68, 44)
MET2   = (69, 20)
PSDM   = (94, 20)
NSDM   = (93, 44)
NWELL  = (64, 20)
LABEL1 = (68, 5)
LABEL2 = (69, 5)

HOLE  = (0.0, 0.0, 10.0, 5.0)
WIDTH = 0.5
STEP  = 0.005

SHIFTED  = db.Trans(db.Vector(2000, 1000))
TURNED   = db.Trans(db.Trans.R90, db.Vector(6000, -500))
MIRRORED = db.Trans(db.Trans.M45, db.Vector(3000, 2000))


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

def dbu(value):
    return round(value * 1000)


class Drawing:
    def __init__(self, top):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)

    def cell(self, name):
        return self.layout.cell(name) or self.layout.create_cell(name)

    def box(self, cell, pair, x1, y1, x2, y2):
        cell.shapes(self.layout.layer(*pair)).insert(db.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2)))

    def label(self, cell, pair, text, x, y):
        cell.shapes(self.layout.layer(*pair)).insert(db.Text(text, db.Trans(db.Vector(dbu(x), dbu(y)))))

    def place(self, cell, trans=db.Trans(), into=None):
        (into or self.top).insert(db.CellInstArray(cell.cell_index(), trans))

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        options.gds2_libname = GENERATOR
        self.layout.write(str(path), options)


def draw_ring(drawing, cell, hole=HOLE, widths=(WIDTH,) * 4, tap=TAP, contacts=True, gap=False, kind="ptap",
              tap_cell=None, implant_cell=None):
    """Tap, li and met1 loops round hole, with licon and mcon rows. widths are left, bottom, right, top.
    The tap and the implant (with the well of an n-tap) go into their own cells where given."""
    x1, y1, x2, y2 = hole
    left, bottom, right, top = widths
    ox1, oy1, ox2, oy2 = x1 - left, y1 - bottom, x2 + right, y2 + top
    tap_cell = tap_cell or cell
    implant_cell = implant_cell or cell

    # Implant over the loop, and the well of an n-tap ring
    if kind == "ptap":
        drawing.box(implant_cell, PSDM, ox1 - 0.125, oy1 - 0.125, ox2 + 0.125, oy2 + 0.125)
    elif kind == "ntap":
        drawing.box(implant_cell, NSDM, ox1 - 0.125, oy1 - 0.125, ox2 + 0.125, oy2 + 0.125)
        drawing.box(implant_cell, NWELL, ox1 - 0.4, oy1 - 0.4, ox2 + 0.4, oy2 + 0.4)
    sides = [(ox1, oy1, ox2, y1), (ox1, y2, ox2, oy2), (ox1, oy1, x1, oy2), (x2, oy1, ox2, oy2)]
    for layer in (LI, MET1):
        for side in sides:
            drawing.box(cell, layer, *side)

    # Tap gap of one grid step across the right side, halfway up
    middle = round((y1 + y2) / 2, 3)
    if gap:
        sides[3:] = [(x2, oy1, ox2, middle), (x2, middle + STEP, ox2, oy2)]
    for side in sides:
        drawing.box(tap_cell, tap, *side)

    if not contacts:
        return
    centres = [(x1 - left / 2, y) for y in frange(y1 + 0.2, y2 - 0.2)]
    centres += [(x2 + right / 2, y) for y in frange(y1 + 0.2, y2 - 0.2) if abs(y - middle) > 0.3]
    centres += [(x, y1 - bottom / 2) for x in frange(x1 + 0.2, x2 - 0.2)]
    centres += [(x, y2 + top / 2) for x in frange(x1 + 0.2, x2 - 0.2)]
    for x, y in centres:
        for layer in (LICON, MCON):
            drawing.box(cell, layer, x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def frange(start, stop, pitch=0.34):
    values = []
    value = start
    while value <= stop + 1e-9:
        values.append(round(value, 3))
        value += pitch
    return values


def ring_entry(cell, net="VSS", guards=(), name="ring", kind="ptap"):
    return {"name": name, "cell": cell, "kind": kind, "net": net, "guards": list(guards)}


def at(trans, x, y):
    """A point in um, moved by trans."""
    point = trans * db.Point(dbu(x), dbu(y))
    return point.x / 1000, point.y / 1000


def device(drawing, name, box, trans):
    """A cell holding one diffusion box, so that box lies at top coordinates once the cell is placed by trans."""
    cell = drawing.cell(name)
    local = db.Box(*(dbu(value) for value in box)).transformed(trans.inverted())
    cell.shapes(drawing.layout.layer(*DIFF)).insert(local)
    return cell


def plain_ring(drawing, name="ring"):
    """A flat ring cell at the origin, labelled VSS in the top cell."""
    ring = drawing.cell(name)
    draw_ring(drawing, ring)
    drawing.place(ring)
    drawing.label(drawing.top, LABEL1, "VSS", 5.0, 5.25)
    return ring


# ----------------------------------------------------------------------------
# Ring shapes below the ring cell
# ----------------------------------------------------------------------------

def tap_below(gap=False):
    """The ring cell holds the metal and contacts, and its one subcell the tap loop."""
    drawing = Drawing("gap_below" if gap else "tap_below")
    ring = drawing.cell("ring")
    tap = drawing.cell("ring_tap")
    draw_ring(drawing, ring, gap=gap, tap_cell=tap)
    drawing.place(tap, into=ring)
    trans = db.Trans(db.Vector(3000, -2000))
    drawing.place(ring, trans)
    drawing.label(drawing.top, LABEL1, "VSS", *at(trans, 5.0, 5.25))
    return drawing, [ring_entry("ring")]


def turned_below():
    """The whole loop two levels down, turned a quarter."""
    drawing = Drawing("turned_below")
    ring = drawing.cell("ring")
    loop = drawing.cell("ring_loop")
    draw_ring(drawing, loop)
    inner = db.Trans(db.Trans.R90, db.Vector(0, 0))
    outer = db.Trans(db.Vector(1000, 500))
    drawing.place(loop, inner, into=ring)
    drawing.place(ring, outer)
    drawing.label(drawing.top, LABEL1, "VSS", *at(outer * inner, 5.0, 5.25))
    return drawing, [ring_entry("ring")]


def sized_below():
    """Four unequal sides, with the thinnest left side of the loop turned to the bottom."""
    drawing = Drawing("sized_below")
    ring = drawing.cell("sized_ring")
    loop = drawing.cell("sized_loop")
    draw_ring(drawing, loop, hole=(3.125, -1.4, 10.475, 2.8), widths=(0.34, 0.5, 0.6, 0.45))
    inner = db.Trans(db.Trans.R90, db.Vector(-500, 4000))
    outer = db.Trans(db.Vector(-7000, 2500))
    drawing.place(loop, inner, into=ring)
    drawing.place(ring, outer)
    drawing.label(drawing.top, LABEL1, "VSS", *at(outer * inner, 6.0, 3.0))
    return drawing, [ring_entry("sized_ring")]


def label_below():
    """The only VSS label sits in the loop's own cell, below the ring cell."""
    drawing = Drawing("label_below")
    ring = drawing.cell("ring")
    loop = drawing.cell("ring_loop")
    draw_ring(drawing, loop)
    drawing.label(loop, LABEL1, "VSS", 5.0, 5.25)
    drawing.place(loop, into=ring)
    drawing.place(ring, db.Trans(db.Vector(2000, 0)))
    return drawing, [ring_entry("ring")]


def ntap_below(described="ntap"):
    """An n-tap ring whose well and implant are a subcell of the ring cell."""
    drawing = Drawing("ntap_below" if described == "ntap" else "ntap_below_as_ptap")
    ring = drawing.cell("ring")
    well = drawing.cell("ring_well")
    draw_ring(drawing, ring, kind="ntap", implant_cell=well)
    drawing.place(well, into=ring)
    drawing.place(ring)
    drawing.label(drawing.top, LABEL1, "VDD", 5.0, 5.25)
    return drawing, [ring_entry("ring", net="VDD", kind=described)]


def ptap_in_well_below():
    """A p-tap ring crossed by an n-well that another subcell of the top cell holds."""
    drawing = Drawing("ptap_in_well_below")
    plain_ring(drawing)
    well = drawing.cell("well")
    drawing.box(well, NWELL, 0.0, 0.0, 3.0, 3.0)
    drawing.place(well, db.Trans(db.Vector(-2000, 1000)))
    return drawing, [ring_entry("ring")]


# ----------------------------------------------------------------------------
# Conductors below the top cell
# ----------------------------------------------------------------------------

def strap_below():
    """The met1 strap and pad from the ring to the top-cell pin are a subcell of the top cell."""
    drawing = Drawing("strap_below")
    ring = drawing.cell("ring")
    draw_ring(drawing, ring)
    drawing.place(ring)
    strap = drawing.cell("strap")
    drawing.box(strap, MET1, 0.0, 0.0, 1.0, 1.0)
    drawing.box(strap, MET1, 0.2, -1.8, 0.8, 0.0)
    drawing.place(strap, db.Trans(db.Vector(2000, 7000)))
    drawing.label(drawing.top, LABEL1, "VSS", 2.5, 7.5)
    return drawing, [ring_entry("ring")]


def via_below():
    """The met1 riser, via and met2 pad under a met2 pin are a subcell of the top cell."""
    drawing = Drawing("via_below")
    ring = drawing.cell("ring")
    draw_ring(drawing, ring)
    drawing.place(ring)
    stack = drawing.cell("via_stack")
    drawing.box(stack, MET1, -0.2, -1.8, 0.2, 0.3)
    drawing.box(stack, MET2, -0.3, -0.3, 0.3, 0.3)
    drawing.box(stack, VIA, -0.075, -0.075, 0.075, 0.075)
    drawing.place(stack, db.Trans(db.Vector(5000, 7000)))
    drawing.label(drawing.top, LABEL2, "VSS", 5.0, 7.0)
    return drawing, [ring_entry("ring")]


def channel_below(gate=True):
    """A ring without contacts, joined by a diffusion strip in one subcell, which a gate in another may cross."""
    drawing = Drawing("channel_below" if gate else "strip_below")
    ring = drawing.cell("channel_ring")
    draw_ring(drawing, ring, contacts=False)
    drawing.place(ring)
    strip = drawing.cell("strip")
    drawing.box(strip, DIFF, -0.25, 2.0, 3.0, 2.5)
    for layer, box in ((LICON, (2.3, 2.165, 2.47, 2.335)), (LI, (2.2, 2.0, 2.6, 2.5)),
                       (MCON, (2.3, 2.165, 2.47, 2.335)), (MET1, (2.2, 2.0, 2.6, 2.5))):
        drawing.box(strip, layer, *box)
    drawing.place(strip)
    if gate:
        poly = drawing.cell("gate")
        drawing.box(poly, POLY, 0.0, 0.0, 0.5, 1.5)
        drawing.place(poly, db.Trans(db.Vector(1000, 1500)))
    drawing.label(drawing.top, LABEL1, "VSS", 2.4, 2.25)
    return drawing, [ring_entry("channel_ring")]


# ----------------------------------------------------------------------------
# Guarded devices below the guarded cell
# ----------------------------------------------------------------------------

INSIDE = {
    "left":   (0.005, 1.0, 4.0, 3.0),
    "bottom": (1.0, 0.005, 4.0, 3.0),
    "right":  (6.0, 1.0, 9.995, 3.0),
    "top":    (1.0, 2.0, 4.0, 4.995),
}
OUTSIDE = {
    "left":   (-0.005, 1.0, 4.0, 3.0),
    "bottom": (1.0, -0.005, 4.0, 3.0),
    "right":  (6.0, 1.0, 10.005, 3.0),
    "top":    (1.0, 2.0, 4.0, 5.005),
}

# Placement of each guarded cell in the top cell, and of its device in it
NESTING = {
    "left":   (SHIFTED, TURNED),
    "bottom": (TURNED, MIRRORED),
    "right":  (MIRRORED, SHIFTED),
    "top":    (TURNED, TURNED),
}


def devices_below(boxes, top):
    """Four guarded cells, each with its one device in a subcell one grid step from a side of the hole."""
    drawing = Drawing(top)
    plain_ring(drawing)
    for side, (outer, inner) in NESTING.items():
        pair = drawing.cell(f"pair_{side}")
        drawing.place(device(drawing, f"device_{side}", boxes[side], outer * inner), inner, into=pair)
        drawing.place(pair, outer)
    return drawing, [ring_entry("ring", guards=[f"pair_{side}" for side in NESTING])]


def pair_below_outside():
    """The guarded cell holds nothing of its own, and its device subcell lies wholly right of the ring."""
    drawing = Drawing("pair_below_outside")
    plain_ring(drawing)
    pair = drawing.cell("pair")
    drawing.place(device(drawing, "pair_device", (14.0, 1.0, 17.0, 3.0), SHIFTED), into=pair)
    drawing.place(pair, SHIFTED)
    return drawing, [ring_entry("ring", guards=["pair"])]


def guard_empty():
    """The guarded cell and its subcell hold metal inside the hole but no diffusion."""
    drawing = Drawing("guard_empty")
    plain_ring(drawing)
    pair = drawing.cell("pair")
    wiring = drawing.cell("pair_wiring")
    drawing.box(pair, MET1, 1.0, 1.0, 4.0, 1.5)
    drawing.box(wiring, LI, 1.0, 2.0, 4.0, 2.5)
    drawing.place(wiring, into=pair)
    drawing.place(pair)
    return drawing, [ring_entry("ring", guards=["pair"])]


def counted_below():
    """Four diffusion boxes of the guarded cell over two subcells, three of them outside the hole."""
    drawing = Drawing("counted_below")
    plain_ring(drawing)
    pair = drawing.cell("pair")
    for name, boxes in (("pair_a", [(1.0, 1.0, 4.0, 3.0), (-1.0, 1.0, 2.0, 2.0)]),
                        ("pair_b", [(-1.0, 1.5, 2.0, 2.5), (8.0, 4.0, 11.0, 6.0)])):
        half = drawing.cell(name)
        for box in boxes:
            drawing.box(half, DIFF, *box)
        drawing.place(half, into=pair)
    drawing.place(pair)
    return drawing, [ring_entry("ring", guards=["pair"])]


def instance_below():
    """The guarded cell sits in a block that the top cell places as an array of two, the second outside."""
    drawing = Drawing("instance_below")
    plain_ring(drawing)
    pair = drawing.cell("pair")
    drawing.place(device(drawing, "pair_device", (1.0, 1.0, 4.0, 3.0), TURNED), TURNED, into=pair)
    block = drawing.cell("block")
    drawing.place(pair, into=block)
    drawing.top.insert(db.CellInstArray(block.cell_index(), db.Trans(), db.Vector(20000, 0), db.Vector(0, 0), 2, 1))
    return drawing, [ring_entry("ring", guards=["pair"])]


def shared_device():
    """Two cells place one device cell, one inside the ring and guarded, the other outside and not guarded."""
    drawing = Drawing("shared_device")
    plain_ring(drawing)
    common = device(drawing, "device", (1.0, 1.0, 4.0, 3.0), db.Trans())
    for name, offset in (("pair_inside", 0), ("pair_outside", 20000)):
        pair = drawing.cell(name)
        drawing.place(common, into=pair)
        drawing.place(pair, db.Trans(db.Vector(offset, 0)))
    return drawing, [ring_entry("ring", guards=["pair_inside"])]


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

CASES = {
    "tap_below":           tap_below,
    "gap_below":           lambda: tap_below(gap=True),
    "turned_below":        turned_below,
    "sized_below":         sized_below,
    "label_below":         label_below,
    "ntap_below":          ntap_below,
    "ntap_below_as_ptap":  lambda: ntap_below("ptap"),
    "ptap_in_well_below":  ptap_in_well_below,
    "strap_below":         strap_below,
    "via_below":           via_below,
    "channel_below":       channel_below,
    "strip_below":         lambda: channel_below(gate=False),
    "inside_below":        lambda: devices_below(INSIDE, "inside_below"),
    "outside_below":       lambda: devices_below(OUTSIDE, "outside_below"),
    "pair_below_outside":  pair_below_outside,
    "guard_empty":         guard_empty,
    "counted_below":       counted_below,
    "instance_below":      instance_below,
    "shared_device":       shared_device,
}


def paths(name, folder):
    folder = pathlib.Path(folder)
    return folder / f"ring_{name}.gds", folder / f"ring_{name}.json"


def write(name, folder):
    drawing, rings = CASES[name]()
    gds, description = paths(name, folder)
    drawing.write(gds)
    text = json.dumps({"generator": GENERATOR, "cell": drawing.top.name, "rings": rings}, indent=2)
    description.write_text(text + "\n")


def main(argv):
    folder = pathlib.Path(argv[0]) if argv else pathlib.Path(__file__).resolve().parent
    for name in CASES:
        write(name, folder)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

# ----------------------------------------------------------------------------
# ringcheck.py    guard rings closed, tied and around their devices
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import json
import pathlib
import sys

import klayout.db as db

from .ptap_ring import RING_MIN_UM

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

# Magic writes tap on 65/44 and device diffusion on 65/20, so both are
# diffusion here.
DIFFUSION = [(65, 20), (65, 44)]
POLY      = (66, 20)

CONDUCTORS = {
    "poly":  (66, 20),
    "licon": (66, 44),
    "li":    (67, 20),
    "mcon":  (67, 44),
    "met1":  (68, 20),
    "via":   (68, 44),
    "met2":  (69, 20),
    "via2":  (69, 44),
    "met3":  (70, 20),
    "via3":  (70, 44),
    "met4":  (71, 20),
    "via4":  (71, 44),
    "met5":  (72, 20),
}

LINKS = [
    ("diff",  "licon"),
    ("poly",  "licon"),
    ("licon", "li"),
    ("li",    "mcon"),
    ("mcon",  "met1"),
    ("met1",  "via"),
    ("via",   "met2"),
    ("met2",  "via2"),
    ("via2",  "met3"),
    ("met3",  "via3"),
    ("via3",  "met4"),
    ("met4",  "via4"),
    ("via4",  "met5"),
]

NWELL   = (64, 20)
IMPLANT = {"ptap": (94, 20), "ntap": (93, 44)}

LABELLED        = ["li", "met1", "met2", "met3", "met4", "met5"]
LABEL_DATATYPES = (5, 16, 20)
KINDS           = ("ptap", "ntap")


class CheckError(Exception):
    pass


@dataclasses.dataclass
class Result:
    name: str
    net: str = ""
    problems: list = dataclasses.field(default_factory=list)
    hole: tuple | None = None
    width: float | None = None
    guards: int = 0

    @property
    def passed(self):
        return not self.problems

    @property
    def line(self):
        if not self.net:
            return f"FAIL {self.name}: " + "; ".join(self.problems)
        head = f"ring {self.name} net {self.net}"
        if self.problems:
            return f"FAIL {head}: " + "; ".join(self.problems)
        if self.guards:
            guarded = f"{self.guards} guarded cell{'s' if self.guards > 1 else ''} inside"
        else:
            guarded = "no guarded cell"
        return (f"PASS {head}: closed, hole {self.hole[0]:.3f} x {self.hole[1]:.3f} um, "
                f"width {self.width:.3f} um, tied to top-cell pin {self.net}, {guarded}")


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_description(path):
    path = pathlib.Path(path)
    try:
        data = json.loads(path.read_bytes())
    except OSError as error:
        raise CheckError(f"cannot read description {path} ({error.strerror})")
    except ValueError as error:
        raise CheckError(f"description {path} is not JSON ({error})")

    def text(value):
        return isinstance(value, str) and value != ""

    if not isinstance(data, dict) or not text(data.get("cell")):
        raise CheckError(f"description {path} has no top cell name under \"cell\"")
    rings = data.get("rings")
    if not isinstance(rings, list):
        raise CheckError(f"description {path} has no list under \"rings\"")
    if not rings:
        raise CheckError(f"description {path} holds no rings")

    names = set()
    for number, ring in enumerate(rings, 1):
        where = f"description {path}, ring {number}"
        if not isinstance(ring, dict):
            raise CheckError(f"{where} is not an object")
        for key in ("name", "cell", "kind", "net"):
            if not text(ring.get(key)):
                raise CheckError(f"{where} has no text under \"{key}\"")
        if ring["kind"] not in KINDS:
            raise CheckError(f"{where} has kind {ring['kind']!r}, not one of {', '.join(KINDS)}")
        guards = ring.get("guards")
        if not isinstance(guards, list) or not all(text(guard) for guard in guards):
            raise CheckError(f"{where} has no list of cell names under \"guards\"")
        if ring["name"] in names:
            raise CheckError(f"{where} repeats the ring name {ring['name']!r}")
        names.add(ring["name"])
    return data


def read_layout(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise CheckError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read GDS {path} ({str(error).splitlines()[0]})")
    return layout


def placements(layout, top, target):
    """Transformations into top coordinates of every placement of cell target in top's tree."""
    callers = set(layout.cell(target).caller_cells())
    found = {target: [db.ICplxTrans()]}

    def below(index):
        if index not in found:
            found[index] = []
            for instance in layout.cell(index).each_inst():
                if instance.cell_index != target and instance.cell_index not in callers:
                    continue
                inner = below(instance.cell_index)
                for element in instance.cell_inst.each_cplx_trans():
                    found[index] += [element * trans for trans in inner]
        return found[index]

    return below(top.cell_index())


def shapes(layout, top, pairs, within=None):
    """Shapes of the given layers in top coordinates, from top's whole tree or from the whole tree of
    cell within, at every placement of it."""
    region = db.Region()
    cell = top if within is None else layout.cell(within)
    where = [db.ICplxTrans()] if within is None else placements(layout, top, within)
    for layer, datatype in pairs:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        tree = db.Region(cell.begin_shapes_rec(index))
        for trans in where:
            region += tree.transformed(trans)
    return region


# ----------------------------------------------------------------------------
# Connectivity
# ----------------------------------------------------------------------------

def conductors(layout, top):
    # Gate areas are cut out of diffusion so that source and drain stay apart
    layers = {"diff": (shapes(layout, top, DIFFUSION) - shapes(layout, top, [POLY])).merged()}
    for name, pair in CONDUCTORS.items():
        layers[name] = shapes(layout, top, [pair]).merged()
    return layers


def neighbours():
    table = {}
    for lower, upper in LINKS:
        table.setdefault(lower, []).append(upper)
        table.setdefault(upper, []).append(lower)
    return table


NEIGHBOURS = neighbours()


def trace(layers, seed):
    """Polygons of each layer joined to seed (a diffusion region) through overlapping conductors."""
    reached = {name: db.Region() for name in layers}
    grown = True
    while grown:
        grown = False
        for name, region in layers.items():
            touching = seed.dup() if name == "diff" else db.Region()
            for neighbour in NEIGHBOURS[name]:
                touching += reached[neighbour]
            found = region.overlapping(touching)
            if found.count() > reached[name].count():
                reached[name] = found
                grown = True
    return reached


def top_labels(layout, top):
    labels = []
    for name in LABELLED:
        layer = CONDUCTORS[name][0]
        for datatype in LABEL_DATATYPES:
            index = layout.find_layer(layer, datatype)
            if index is None:
                continue
            for shape in top.shapes(index).each(db.Shapes.STexts):
                labels.append((shape.text_string, name, db.Point(shape.text.trans.disp)))
    return labels


def carried(reached, labels):
    found = set()
    for text, name, point in labels:
        if any(polygon.inside(point) for polygon in reached[name].each()):
            found.add(text)
    return found


# ----------------------------------------------------------------------------
# One ring
# ----------------------------------------------------------------------------

def check_ring(layout, top, ring, layers, labels):
    result = Result(f"{top.name}/{ring['name']}", ring["net"])
    problems = result.problems
    net = ring["net"]
    dbu = layout.dbu

    cell = layout.cell(ring["cell"])
    if cell is None:
        problems.append(f"ring cell {ring['cell']} is not in the GDS")
        return result
    if cell.cell_index() != top.cell_index() and cell.cell_index() not in top.called_cells():
        problems.append(f"ring cell {ring['cell']} is not placed in {top.name}")
        return result

    # Closed
    tap = shapes(layout, top, DIFFUSION, cell.cell_index()).merged()
    polygons = list(tap.each())
    holes = sum(polygon.holes() for polygon in polygons)
    hole = None
    if len(polygons) == 1 and holes == 1:
        outer = polygons[0].bbox()
        hole = db.Polygon(list(polygons[0].each_point_hole(0)))
        inner = hole.bbox()
        least = min(inner.left - outer.left, outer.right - inner.right,
                    inner.bottom - outer.bottom, outer.top - inner.top)
        result.hole = (inner.width() * dbu, inner.height() * dbu)
        result.width = least * dbu
        if least < round(RING_MIN_UM / dbu):
            problems.append(f"width {result.width:.3f} um under the {RING_MIN_UM:.2f} um of one contact row")
    else:
        problems.append(f"not closed ({len(polygons)} polygon{'' if len(polygons) == 1 else 's'}, "
                        f"{holes} hole{'' if holes == 1 else 's'})")

    # Tap type: its own implant, in a well for an n-tap and outside one for a p-tap
    if polygons:
        implant = shapes(layout, top, [IMPLANT[ring["kind"]]]).merged()
        well = shapes(layout, top, [NWELL]).merged()
        if tap.not_inside(implant).count():
            problems.append(f"tap not wholly under its {ring['kind']} implant")
        if ring["kind"] == "ptap" and tap.overlapping(well).count():
            problems.append("p-tap in an n-well")
        if ring["kind"] == "ntap" and tap.not_inside(well).count():
            problems.append("n-tap not wholly in an n-well")

    # Tied
    names = carried(trace(layers, tap), labels)
    others = ", ".join(sorted(names - {net}))
    if net not in names:
        problems.append(f"not tied to a top-cell pin {net}"
                        + (f" (its net reaches top-cell pin {others})" if others else ""))
    elif others:
        problems.append(f"tied to top-cell pin {net} but shorted to top-cell pin {others}")

    # Around its devices
    if ring["guards"] and hole is None:
        problems.append("guarded cells not checked without a hole")
        return result
    inside = db.Region(hole) if hole is not None else db.Region()
    for name in ring["guards"]:
        guarded = layout.cell(name)
        if guarded is None:
            problems.append(f"guarded cell {name} is not in the GDS")
            continue
        if guarded.cell_index() not in top.called_cells():
            problems.append(f"guarded cell {name} is not placed in {top.name}")
            continue
        diffusion = shapes(layout, top, DIFFUSION, guarded.cell_index())
        diffusion.merged_semantics = False
        if diffusion.is_empty():
            problems.append(f"guarded cell {name} holds no diffusion")
            continue
        outside = diffusion.not_inside(inside).count()
        if outside:
            problems.append(f"{outside} diffusion shape{'s' if outside > 1 else ''} of {name} outside the hole")
    result.guards = len(ring["guards"])
    return result


# ----------------------------------------------------------------------------
# One layout
# ----------------------------------------------------------------------------

def check(gds_path, description_path):
    """Check every ring of a description against its GDS, one Result per ring."""
    try:
        description = read_description(description_path)
        layout = read_layout(gds_path)
        top = layout.cell(description["cell"])
        if top is None:
            raise CheckError(f"top cell {description['cell']} is not in GDS {gds_path}")
    except CheckError as error:
        return [Result(str(description_path), problems=[str(error)])]

    layers = conductors(layout, top)
    labels = top_labels(layout, top)
    return [check_ring(layout, top, ring, layers, labels) for ring in description["rings"]]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m stimlayout.ringcheck",
                                     description="Check the guard rings of GDS layouts against their descriptions.")
    parser.add_argument("files", nargs="+", metavar="GDS DESCRIPTION")
    arguments = parser.parse_args(argv)
    if len(arguments.files) % 2:
        parser.error("files must come in GDS DESCRIPTION pairs")

    passed = True
    for gds_path, description_path in zip(arguments.files[::2], arguments.files[1::2]):
        for result in check(gds_path, description_path):
            print(result.line)
            passed = passed and result.passed
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

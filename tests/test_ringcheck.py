# ----------------------------------------------------------------------------
# test_ringcheck.py    guard-ring check on drawn and committed layouts
# ----------------------------------------------------------------------------

import importlib.util
import json
import pathlib
import random
import subprocess
import sys

import klayout.db as db
import pytest

from stimlayout import ringcheck

ROOT  = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

_spec = importlib.util.spec_from_file_location("ring_cases", CASES / "ring_cases.py")
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)

Drawing    = cases.Drawing
draw_ring  = cases.draw_ring
ring_entry = cases.ring_entry
dbu        = cases.dbu

TAP, DIFF, POLY, LICON, LI = cases.TAP, cases.DIFF, cases.POLY, cases.LICON, cases.LI
MCON, MET1, VIA, MET2      = cases.MCON, cases.MET1, cases.VIA, cases.MET2
LABEL1, LABEL2             = cases.LABEL1, cases.LABEL2


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

def run(tmp_path, drawing, rings, top=None):
    gds = tmp_path / "layout.gds"
    description = tmp_path / "layout.json"
    drawing.write(gds)
    description.write_text(json.dumps({"cell": top or drawing.top.name, "rings": rings}))
    return ringcheck.check(gds, description)


def bare_ring(tmp_path, labels=(("VSS", LABEL1, 5.0, 5.25),), **options):
    drawing = Drawing("ptap_ring_test")
    draw_ring(drawing, drawing.top, **options)
    for text, layer, x, y in labels:
        drawing.label(drawing.top, layer, text, x, y)
    return run(tmp_path, drawing, [ring_entry("ptap_ring_test")])


def guarded_pair(tmp_path, device, trans=db.Trans(db.Vector(2000, 1000)), strap=True, extra=None):
    """Top cell with a ring instance, a guarded cell with one diffusion box at device (top coordinates)
    and a met1 strap from the ring to the top-cell pin VSS."""
    drawing = Drawing("pair_guarded")
    ring = drawing.cell("pair_guarded_ring")
    draw_ring(drawing, ring)
    drawing.label(ring, LABEL1, "VSS", 5.0, 5.25)
    drawing.place(ring)

    pair = drawing.cell("pair")
    local = db.Box(*(dbu(value) for value in device)).transformed(trans.inverted())
    pair.shapes(drawing.layout.layer(*DIFF)).insert(local)
    drawing.place(pair, trans)
    if extra:
        drawing.place(pair, extra)

    drawing.box(drawing.top, MET1, 2.0, 7.0, 3.0, 8.0)
    drawing.label(drawing.top, LABEL1, "VSS", 2.5, 7.5)
    if strap:
        drawing.box(drawing.top, MET1, 2.2, 5.2, 2.8, 7.0)
    return run(tmp_path, drawing, [ring_entry("pair_guarded_ring", guards=["pair"])])


def only(results):
    assert len(results) == 1
    return results[0]


# ----------------------------------------------------------------------------
# Closed ring
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("tap", [TAP, DIFF])
@pytest.mark.parametrize("label", [LABEL1, (68, 16), MET1, (67, 5)])
def test_closed_ring_passes(tmp_path, tap, label):
    result = only(bare_ring(tmp_path, tap=tap, labels=[("VSS", label, 5.0, 5.25)]))
    assert result.passed, result.line
    assert result.line == ("PASS ring ptap_ring_test/ring net VSS: closed, hole 10.000 x 5.000 um, "
                           "width 0.500 um, tied to top-cell pin VSS, no guarded cell")


def test_gap_of_one_grid_step_fails(tmp_path):
    result = only(bare_ring(tmp_path, gap=True))
    assert result.problems == ["not closed (1 polygon, 0 holes)"]
    assert result.line == "FAIL ring ptap_ring_test/ring net VSS: not closed (1 polygon, 0 holes)"


def test_hole_and_width_match_the_drawing(tmp_path):
    hole = (3.125, -1.4, 10.475, 2.8)
    widths = (0.34, 0.5, 0.6, 0.45)
    drawing = Drawing("sized")
    ring = drawing.cell("sized_ring")
    draw_ring(drawing, ring, hole=hole, widths=widths)
    drawing.place(ring, db.Trans(db.Vector(-7000, 2500)))
    drawing.label(drawing.top, LABEL1, "VSS", 0.0, 2.5 + 2.8 + 0.2)
    result = only(run(tmp_path, drawing, [ring_entry("sized_ring")]))
    assert result.passed, result.line
    assert result.hole == pytest.approx((7.35, 4.2), abs=1e-9)
    assert result.width == pytest.approx(0.34, abs=1e-9)
    assert "hole 7.350 x 4.200 um, width 0.340 um" in result.line


SIDES = ("left", "bottom", "right", "top")


def sided_ring(tmp_path, side, width, others=(0.5, 0.6, 0.55, 0.65)):
    """A ring with width on one side and unequal widths on the other three."""
    widths = list(others)
    widths[SIDES.index(side)] = width
    drawing = Drawing("sided")
    draw_ring(drawing, drawing.top, widths=widths)
    drawing.label(drawing.top, LABEL1, "VSS", 5.0, 5.0 + widths[3] / 2)
    return only(run(tmp_path, drawing, [ring_entry("sided")]))


@pytest.mark.parametrize("side", SIDES)
def test_thinnest_side_is_the_width(tmp_path, side):
    result = sided_ring(tmp_path, side, 0.495)
    assert result.passed, result.line
    assert result.width == pytest.approx(0.495, abs=1e-9)
    assert "hole 10.000 x 5.000 um, width 0.495 um" in result.line


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("width, passed", [(0.29, True), (0.285, False)])
def test_width_limit_on_each_side(tmp_path, side, width, passed):
    result = sided_ring(tmp_path, side, width)
    assert result.passed is passed, result.line
    assert result.width == pytest.approx(width, abs=1e-9)
    if not passed:
        assert result.problems == ["width 0.285 um under the 0.29 um of one contact row"]


# ----------------------------------------------------------------------------
# Tied to a top-cell pin
# ----------------------------------------------------------------------------

def test_missing_label_fails(tmp_path):
    result = only(bare_ring(tmp_path, labels=()))
    assert result.problems == ["not tied to a top-cell pin VSS"]


def test_label_of_another_net_fails(tmp_path):
    result = only(bare_ring(tmp_path, labels=[("VDD", LABEL1, 5.0, 5.25)]))
    assert result.problems == ["not tied to a top-cell pin VSS (its net reaches top-cell pin VDD)"]


def test_short_to_another_pin_fails(tmp_path):
    result = only(bare_ring(tmp_path, labels=[("VSS", LABEL1, 5.0, 5.25), ("VDD", LABEL1, 5.0, -0.25)]))
    assert result.problems == ["tied to top-cell pin VSS but shorted to top-cell pin VDD"]


def test_ring_without_licon_fails(tmp_path):
    drawing = Drawing("ptap_ring_test")
    draw_ring(drawing, drawing.top)
    drawing.label(drawing.top, LABEL1, "VSS", 5.0, 5.25)
    drawing.layout.clear_layer(drawing.layout.layer(*LICON))
    result = only(run(tmp_path, drawing, [ring_entry("ptap_ring_test")]))
    assert result.problems == ["not tied to a top-cell pin VSS"]


def test_label_only_in_the_ring_cell_fails(tmp_path):
    result = only(guarded_pair(tmp_path, (1.0, 1.0, 4.0, 3.0), strap=False))
    assert result.problems == ["not tied to a top-cell pin VSS"]


def test_strapped_ring_passes(tmp_path):
    result = only(guarded_pair(tmp_path, (1.0, 1.0, 4.0, 3.0)))
    assert result.passed, result.line
    assert result.line.endswith("tied to top-cell pin VSS, 1 guarded cell inside")


@pytest.mark.parametrize("via, passed", [("over", True), ("none", False), ("abutting", False)])
def test_label_on_met2_over_a_via(tmp_path, via, passed):
    drawing = Drawing("ptap_ring_test")
    draw_ring(drawing, drawing.top)
    drawing.box(drawing.top, MET1, 4.8, 5.2, 5.2, 7.3)
    drawing.box(drawing.top, MET2, 4.7, 6.7, 5.3, 7.3)
    if via == "over":
        drawing.box(drawing.top, VIA, 4.925, 6.925, 5.075, 7.075)
    if via == "abutting":
        drawing.box(drawing.top, VIA, 4.925, 6.55, 5.075, 6.7)
    drawing.label(drawing.top, LABEL2, "VSS", 5.0, 7.0)
    result = only(run(tmp_path, drawing, [ring_entry("ptap_ring_test")]))
    assert result.passed is passed, result.line
    if not passed:
        assert result.problems == ["not tied to a top-cell pin VSS"]


@pytest.mark.parametrize("gate, passed", [(True, False), (False, True)])
def test_no_conduction_through_a_channel(tmp_path, gate, passed):
    """Ring without contacts, joined by diffusion to a contacted strip that a gate may cross."""
    drawing = Drawing("channel")
    ring = drawing.cell("channel_ring")
    draw_ring(drawing, ring, contacts=False)
    drawing.place(ring)
    drawing.box(drawing.top, DIFF, -0.25, 2.0, 3.0, 2.5)
    if gate:
        drawing.box(drawing.top, POLY, 1.0, 1.5, 1.5, 3.0)
    drawing.box(drawing.top, LICON, 2.3, 2.165, 2.47, 2.335)
    drawing.box(drawing.top, LI, 2.2, 2.0, 2.6, 2.5)
    drawing.box(drawing.top, MCON, 2.3, 2.165, 2.47, 2.335)
    drawing.box(drawing.top, MET1, 2.2, 2.0, 2.6, 2.5)
    drawing.label(drawing.top, LABEL1, "VSS", 2.4, 2.25)
    result = only(run(tmp_path, drawing, [ring_entry("channel_ring")]))
    assert result.passed is passed, result.line


# ----------------------------------------------------------------------------
# Around its devices
# ----------------------------------------------------------------------------

INSIDE  = cases.INSIDE
OUTSIDE = cases.OUTSIDE
TRANSFORMS = {
    "shifted":  cases.SHIFTED,
    "turned":   cases.TURNED,
    "mirrored": cases.MIRRORED,
}


@pytest.mark.parametrize("side", INSIDE)
@pytest.mark.parametrize("trans", TRANSFORMS)
def test_device_one_step_inside_passes(tmp_path, side, trans):
    result = only(guarded_pair(tmp_path, INSIDE[side], TRANSFORMS[trans]))
    assert result.passed, result.line


@pytest.mark.parametrize("side", OUTSIDE)
@pytest.mark.parametrize("trans", TRANSFORMS)
def test_device_one_step_outside_fails(tmp_path, side, trans):
    result = only(guarded_pair(tmp_path, OUTSIDE[side], TRANSFORMS[trans]))
    assert result.problems == ["1 diffusion shape of pair outside the hole"]


def test_outside_shapes_are_counted_one_by_one(tmp_path):
    drawing = Drawing("pair_guarded")
    ring = drawing.cell("pair_guarded_ring")
    draw_ring(drawing, ring)
    drawing.place(ring)
    drawing.label(drawing.top, LABEL1, "VSS", 5.0, 5.25)
    pair = drawing.cell("pair")
    for box in [(1.0, 1.0, 4.0, 3.0), (-1.0, 1.0, 2.0, 2.0), (-1.0, 1.5, 2.0, 2.5), (8.0, 4.0, 11.0, 6.0)]:
        drawing.box(pair, DIFF, *box)
    drawing.place(pair)
    result = only(run(tmp_path, drawing, [ring_entry("pair_guarded_ring", guards=["pair"])]))
    assert result.problems == ["3 diffusion shapes of pair outside the hole"]


def test_every_instance_of_a_guarded_cell_is_checked(tmp_path):
    result = only(guarded_pair(tmp_path, (1.0, 1.0, 4.0, 3.0), extra=db.Trans(db.Vector(20000, 1000))))
    assert result.problems == ["1 diffusion shape of pair outside the hole"]


# ----------------------------------------------------------------------------
# Several rings
# ----------------------------------------------------------------------------

def two_rings(tmp_path, order, second_gap=True):
    drawing = Drawing("two_rings")
    for name, offset, gap in (("ring_a", 0, False), ("ring_b", 20000, second_gap)):
        ring = drawing.cell(name)
        draw_ring(drawing, ring, gap=gap)
        drawing.place(ring, db.Trans(db.Vector(offset, 0)))
        drawing.label(drawing.top, LABEL1, "VSS", offset / 1000 + 5.0, 5.25)
    gds = tmp_path / "two_rings.gds"
    description = tmp_path / "two_rings.json"
    drawing.write(gds)
    rings = {"ring_a": ring_entry("ring_a", name="a"), "ring_b": ring_entry("ring_b", name="b")}
    description.write_text(json.dumps({"cell": "two_rings", "rings": [rings[name] for name in order]}))
    return gds, description


@pytest.mark.parametrize("order", [("ring_a", "ring_b"), ("ring_b", "ring_a")])
def test_one_bad_ring_of_two_fails(tmp_path, order, capsys):
    gds, description = two_rings(tmp_path, order)
    assert ringcheck.main([str(gds), str(description)]) == 1
    lines = capsys.readouterr().out.splitlines()
    expected = {"ring_a": "PASS ring two_rings/a net VSS: closed",
                "ring_b": "FAIL ring two_rings/b net VSS: not closed (1 polygon, 0 holes)"}
    assert len(lines) == 2
    for line, name in zip(lines, order):
        assert line.startswith(expected[name])


def test_two_good_rings_pass(tmp_path, capsys):
    gds, description = two_rings(tmp_path, ("ring_a", "ring_b"), second_gap=False)
    assert ringcheck.main([str(gds), str(description)]) == 0
    assert [line[:4] for line in capsys.readouterr().out.splitlines()] == ["PASS", "PASS"]


# ----------------------------------------------------------------------------
# Inputs that stop the check
# ----------------------------------------------------------------------------

def good_pair(tmp_path, diffusion=True):
    drawing = Drawing("pair_guarded")
    ring = drawing.cell("pair_guarded_ring")
    draw_ring(drawing, ring)
    drawing.place(ring)
    pair = drawing.cell("pair")
    if diffusion:
        drawing.box(pair, DIFF, 1.0, 1.0, 4.0, 3.0)
    drawing.place(pair)
    drawing.cell("loose")
    drawing.label(drawing.top, LABEL1, "VSS", 5.0, 5.25)
    gds = tmp_path / "pair.gds"
    drawing.write(gds)
    return gds


BASE = {"cell": "pair_guarded", "rings": [ring_entry("pair_guarded_ring", guards=["pair"])]}


def changed(**keys):
    data = json.loads(json.dumps(BASE))
    ring = keys.pop("ring", {})
    data["rings"][0].update(ring)
    data.update(keys)
    return json.dumps(data)


STOPS = {
    "not json":           ('{"cell": "pair_guarded", "rings": [', "is not JSON"),
    "binary":             (bytes(range(256)), "is not JSON"),
    "a list":             ("[]", "no top cell name"),
    "no rings key":       ('{"cell": "pair_guarded"}', "no list under \"rings\""),
    "no rings":           (changed(rings=[]), "holds no rings"),
    "rings not a list":   (changed(rings={"ring": {}}), "no list under \"rings\""),
    "ring not an object": (changed(rings=["ring"]), "ring 1 is not an object"),
    "cell a number":      (changed(cell=3), "no top cell name"),
    "net missing":        (json.dumps({"cell": "pair_guarded", "rings": [{"name": "ring", "cell": "pair_guarded_ring",
                                                                           "kind": "ptap", "guards": []}]}),
                           "no text under \"net\""),
    "net a number":       (changed(ring={"net": 0}), "no text under \"net\""),
    "guards a string":    (changed(ring={"guards": "pair"}), "no list of cell names"),
    "unknown kind":       (changed(ring={"kind": "pwell"}), "kind 'pwell'"),
    "repeated name":      (changed(rings=[ring_entry("pair_guarded_ring")] * 2), "repeats the ring name"),
    "top not in gds":     (changed(cell="other"), "top cell other is not in GDS"),
}


@pytest.mark.parametrize("case", STOPS)
def test_garbled_description_fails(tmp_path, case):
    text, message = STOPS[case]
    gds = good_pair(tmp_path)
    description = tmp_path / "pair.json"
    if isinstance(text, bytes):
        description.write_bytes(text)
    else:
        description.write_text(text)
    result = only(ringcheck.check(gds, description))
    assert not result.passed
    assert result.line.startswith(f"FAIL {description}: ")
    assert message in result.line


@pytest.mark.parametrize("ring, message", [
    ({"cell": "no_such_ring"}, "ring cell no_such_ring is not in the GDS"),
    ({"cell": "loose"}, "ring cell loose is not placed in pair_guarded"),
    ({"guards": ["no_such_pair"]}, "guarded cell no_such_pair is not in the GDS"),
    ({"guards": ["loose"]}, "guarded cell loose is not placed in pair_guarded"),
])
def test_missing_cells_fail(tmp_path, ring, message):
    gds = good_pair(tmp_path)
    description = tmp_path / "pair.json"
    description.write_text(changed(ring=ring))
    result = only(ringcheck.check(gds, description))
    assert message in result.problems


def test_good_pair_passes(tmp_path):
    gds = good_pair(tmp_path)
    description = tmp_path / "pair.json"
    description.write_text(json.dumps(BASE))
    assert only(ringcheck.check(gds, description)).passed


def test_guarded_cell_without_diffusion_fails(tmp_path):
    gds = good_pair(tmp_path, diffusion=False)
    description = tmp_path / "pair.json"
    description.write_text(json.dumps(BASE))
    assert only(ringcheck.check(gds, description)).problems == ["guarded cell pair holds no diffusion"]


def test_missing_description_fails(tmp_path):
    result = only(ringcheck.check(good_pair(tmp_path), tmp_path / "absent.json"))
    assert not result.passed
    assert "cannot read description" in result.line


def test_missing_gds_fails(tmp_path):
    description = tmp_path / "pair.json"
    description.write_text(json.dumps(BASE))
    result = only(ringcheck.check(tmp_path / "absent.gds", description))
    assert result.problems == [f"no GDS at {tmp_path / 'absent.gds'}"]


@pytest.mark.parametrize("content", ["random", "truncated", "empty"])
def test_garbled_gds_fails(tmp_path, content):
    gds = good_pair(tmp_path)
    data = gds.read_bytes()
    gds.write_bytes({"random": random.Random(130).randbytes(4096),
                     "truncated": data[:len(data) // 2],
                     "empty": b""}[content])
    description = tmp_path / "pair.json"
    description.write_text(json.dumps(BASE))
    result = only(ringcheck.check(gds, description))
    assert not result.passed
    assert "cannot read GDS" in result.line


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command_line(tmp_path):
    gds, description = two_rings(tmp_path, ("ring_a", "ring_b"), second_gap=False)
    command = [sys.executable, "-m", "stimlayout.ringcheck"]
    done = subprocess.run(command + [str(gds), str(description)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert len(done.stdout.splitlines()) == 2

    done = subprocess.run(command + [str(gds), str(description), str(tmp_path / "absent.gds"), str(description)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout.splitlines()[2].startswith("FAIL ")

    done = subprocess.run(command + [str(gds)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "pairs" in done.stderr


# ----------------------------------------------------------------------------
# Tap type
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("drawn, described, passes, problem", [
    ("ptap", "ptap", True, None),
    ("ntap", "ntap", True, None),
    ("ntap", "ptap", False, "p-tap in an n-well"),
    ("ptap", "ntap", False, "n-tap not wholly in an n-well"),
    (None, "ptap", False, "tap not wholly under its ptap implant"),
    (None, "ntap", False, "tap not wholly under its ntap implant"),
])
def test_tap_type(tmp_path, drawn, described, passes, problem):
    drawing = Drawing("typed_ring")
    draw_ring(drawing, drawing.top, kind=drawn)
    drawing.label(drawing.top, LABEL1, "VSS", 5.0, 5.25)
    [result] = run(tmp_path, drawing, [ring_entry("typed_ring", kind=described)])
    assert result.passed is passes
    if problem:
        assert problem in result.line


# ----------------------------------------------------------------------------
# Through the cell hierarchy
# ----------------------------------------------------------------------------

HIERARCHY = {
    "tap_below":          "PASS ring tap_below/ring net VSS: closed, hole 10.000 x 5.000 um, width 0.500 um, "
                          "tied to top-cell pin VSS, no guarded cell",
    "gap_below":          "FAIL ring gap_below/ring net VSS: not closed (1 polygon, 0 holes)",
    "turned_below":       "PASS ring turned_below/ring net VSS: closed, hole 5.000 x 10.000 um, width 0.500 um, "
                          "tied to top-cell pin VSS, no guarded cell",
    "sized_below":        "PASS ring sized_below/ring net VSS: closed, hole 4.200 x 7.350 um, width 0.340 um, "
                          "tied to top-cell pin VSS, no guarded cell",
    "label_below":        "FAIL ring label_below/ring net VSS: not tied to a top-cell pin VSS",
    "ntap_below":         "PASS ring ntap_below/ring net VDD: closed, hole 10.000 x 5.000 um, width 0.500 um, "
                          "tied to top-cell pin VDD, no guarded cell",
    "ntap_below_as_ptap": "FAIL ring ntap_below_as_ptap/ring net VDD: tap not wholly under its ptap implant; "
                          "p-tap in an n-well",
    "ptap_in_well_below": "FAIL ring ptap_in_well_below/ring net VSS: p-tap in an n-well",
    "strap_below":        "PASS ring strap_below/ring net VSS: closed, hole 10.000 x 5.000 um, width 0.500 um, "
                          "tied to top-cell pin VSS, no guarded cell",
    "via_below":          "PASS ring via_below/ring net VSS: closed, hole 10.000 x 5.000 um, width 0.500 um, "
                          "tied to top-cell pin VSS, no guarded cell",
    "channel_below":      "FAIL ring channel_below/ring net VSS: not tied to a top-cell pin VSS",
    "strip_below":        "PASS ring strip_below/ring net VSS: closed, hole 10.000 x 5.000 um, "
                          "width 0.500 um, tied to top-cell pin VSS, no guarded cell",
    "inside_below":       "PASS ring inside_below/ring net VSS: closed, hole 10.000 x 5.000 um, width 0.500 um, "
                          "tied to top-cell pin VSS, 4 guarded cells inside",
    "outside_below":      "FAIL ring outside_below/ring net VSS: "
                          + "; ".join(f"1 diffusion shape of pair_{side} outside the hole" for side in SIDES),
    "pair_below_outside": "FAIL ring pair_below_outside/ring net VSS: 1 diffusion shape of pair outside the hole",
    "guard_empty":        "FAIL ring guard_empty/ring net VSS: guarded cell pair holds no diffusion",
    "counted_below":      "FAIL ring counted_below/ring net VSS: 3 diffusion shapes of pair outside the hole",
    "instance_below":     "FAIL ring instance_below/ring net VSS: 1 diffusion shape of pair outside the hole",
    "shared_device":      "PASS ring shared_device/ring net VSS: closed, hole 10.000 x 5.000 um, width 0.500 um, "
                          "tied to top-cell pin VSS, 1 guarded cell inside",
}


# The layouts are drawn afresh by the generator, because GDS is never
# committed. Each description in tests/cases names the generator.
@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ring_cases")
    for name in cases.CASES:
        cases.write(name, folder)
    return folder


@pytest.mark.parametrize("name", HIERARCHY)
def test_hierarchical_case(drawn, name):
    gds, _ = cases.paths(name, drawn)
    _, description = cases.paths(name, CASES)
    assert [result.line for result in ringcheck.check(gds, description)] == [HIERARCHY[name]]


def test_every_case_is_listed():
    assert set(HIERARCHY) == set(cases.CASES)
    described = {path.name for path in CASES.glob("ring_*.json")}
    assert described == {cases.paths(name, CASES)[1].name for name in cases.CASES}


@pytest.mark.parametrize("name", sorted(cases.CASES))
def test_description_is_what_its_generator_writes(drawn, name):
    fresh, committed = cases.paths(name, drawn), cases.paths(name, CASES)
    assert json.loads(fresh[1].read_text()) == json.loads(committed[1].read_text())
    assert json.loads(committed[1].read_text())["generator"] == cases.GENERATOR

    layout = db.Layout()
    layout.read(str(fresh[0]))
    assert layout.meta_info_value("libname") == cases.GENERATOR
    assert layout.cell(json.loads(committed[1].read_text())["cell"]) is not None

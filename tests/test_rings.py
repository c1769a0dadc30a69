# ----------------------------------------------------------------------------
# test_rings.py    parameters, names and netlists of the guard rings
# ----------------------------------------------------------------------------

import json

import klayout.db as db
import pytest

from stimlayout import ParameterError, library, magic, ringcheck
from stimlayout.__main__ import main
from stimlayout.guarded import Guarded
from stimlayout.matched_pair import MatchedPair
from stimlayout.nwell_ring import NwellRing
from stimlayout.ptap_ring import PtapRing

RINGS = [PtapRing, NwellRing]


# ----------------------------------------------------------------------------
# Rejected parameter sets
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind", RINGS)
@pytest.mark.parametrize("change, parameter, rule", [
    ({"ring": 0.285}, "ring", "under the kit's tap width"),
    ({"ring": 0.15}, "ring", "under the kit's tap width"),
    ({"width": 0}, "width", "must be positive"),
    ({"height": 0}, "height", "must be positive"),
    ({"width": -3}, "width", "must be positive"),
    ({"height": -0.5}, "height", "must be positive"),
    ({"ring": -0.5}, "ring", "must be positive"),
    ({"width": "ten"}, "width", "not a number"),
    ({"height": None}, "height", "not a number"),
    ({"ring": float("inf")}, "ring", "not a finite number"),
    ({"width": 10.002}, "width", "off the 5 nm grid"),
    ({"net": ""}, "net", "not a net name"),
    ({"net": "V SS"}, "net", "not a net name"),
    ({"net": None}, "net", "not a net name"),
])
def test_rejected(kind, change, parameter, rule):
    with pytest.raises(ParameterError) as caught:
        kind(**change)
    assert caught.value.parameter == parameter
    assert rule in caught.value.rule


@pytest.mark.parametrize("kind", RINGS)
def test_least_ring_accepted(kind):
    assert kind(ring=0.29).ring == 0.29


@pytest.mark.parametrize("change, parameter", [
    ({"ring": 0.2}, "ring"),
    ({"space": 0.395}, "space"),
    ({"space": 0}, "space"),
    ({"space": "wide"}, "space"),
])
def test_guarded_rejected(change, parameter):
    with pytest.raises(ParameterError) as caught:
        Guarded(MatchedPair(), **change)
    assert caught.value.parameter == parameter


def test_guarded_rejects_a_ring_inside():
    with pytest.raises(ParameterError) as caught:
        Guarded(PtapRing())
    assert caught.value.parameter == "inner"


def test_bad_ring_writes_nothing(tmp_path):
    config = tmp_path / "bad.toml"
    config.write_text('[library]\ncells = ["ptap_ring_w10_h5_r0p5_VSS", "ptap_ring_w10_h5_r0p2_VSS"]\n')
    out = tmp_path / "build"
    assert main(["build", str(config), "--out", str(out)]) == 1
    assert not out.exists() or not any(out.rglob("*.*"))


def test_tcl_check_rejects_thin_ring(tmp_path):
    script = library.generator_script("ptap_ring", "ring 0.2 cell thin", tmp_path / "thin.gds")
    with pytest.raises(magic.MagicError, match="ring 0.2"):
        magic.run(script, tmp_path)
    assert not (tmp_path / "thin.gds").exists()


@pytest.mark.parametrize("key", ["width", "height"])
def test_tcl_check_rejects_an_off_grid_box(tmp_path, key):
    script = library.generator_script("ptap_ring", f"{key} 3.7775 cell off", tmp_path / "off.gds")
    with pytest.raises(magic.MagicError, match=f"{key} 3.7775 of the inner box is off the 5 nm grid"):
        magic.run(script, tmp_path)
    assert not (tmp_path / "off.gds").exists()


# ----------------------------------------------------------------------------
# Names and views
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("instance", [
    PtapRing(), PtapRing(2, 1, 0.29, "VSS"), NwellRing(40, 20, 1.5, "VDD"), NwellRing(3.5, 7.25, 0.6, "AVDD"),
    Guarded(MatchedPair()), Guarded(MatchedPair("pfet_g5v0d10v5", 4, 2, 4, "ABBA", 1, True), 0.6, 0.8),
])
def test_name_round_trip(instance):
    assert library.primitive(instance.name) == instance


@pytest.mark.parametrize("name", [
    "ptap_ring_w10_h5_r0p5",
    "ptap_ring_w10_h5_r0p5_V-SS",
    "nwell_ring_w10_h5_r0p50_VDD",
    "guarded_nokit_r0p5_s0p5",
    "guarded_matched_pair_n_w2_l0p5_f4_abba_d1_ss_r0p5",
])
def test_bad_names(name):
    with pytest.raises(ValueError):
        library.primitive(name)


def test_ring_netlist_and_description():
    ring = NwellRing(10, 5, 0.5, "VDD")
    assert f".subckt {ring.name} VDD" in ring.netlist()
    assert ring.rings() == [{"name": "ring", "cell": ring.name, "kind": "ntap", "net": "VDD", "guards": []}]


@pytest.mark.parametrize("pair, kind, net", [
    (MatchedPair(), "ptap", "VSS"),
    (MatchedPair("pfet_g5v0d10v5", 4, 2, 4, "ABBA", 1, True), "ntap", "VDD"),
])
def test_guarded_netlist(pair, kind, net):
    guarded = Guarded(pair)
    text = guarded.netlist()
    assert f".subckt {guarded.name} {' '.join(pair.ports)}" in text
    assert f"X0 {' '.join(pair.ports)} {pair.name}" in text
    assert f"X1 {net} {guarded.ring_cell}" in text
    assert f".subckt {pair.name} " in text
    assert guarded.rings() == [{"name": "ring", "cell": guarded.ring_cell, "kind": kind, "net": net,
                                "guards": [pair.name]}]


# ----------------------------------------------------------------------------
# Generated rings under the ring check
# ----------------------------------------------------------------------------

# The last two have a width and a height of an odd number of 5 nm steps
@pytest.mark.parametrize("ring", [
    PtapRing(7.5, 3.25, 0.45, "VSS"), NwellRing(4, 6.5, 0.29, "AVDD"),
    PtapRing(3.775, 3.16, 0.625, "VSS"), NwellRing(4, 2.345, 0.295, "VDD"),
])
def test_generated_ring_measures_as_drawn(tmp_path, ring):
    paths = library.build(ring, tmp_path)
    [result] = ringcheck.check(paths["gds"], paths["rings"])
    assert result.passed, result.line

    # The hole is the inner box and the loop is the ring width, on every side
    assert result.hole == pytest.approx((ring.width, ring.height), abs=1e-6)
    assert result.width == pytest.approx(ring.ring, abs=1e-6)
    assert f"hole {ring.width:.3f} x {ring.height:.3f} um, width {ring.ring:.3f} um" in result.line


def test_check_rings_fails_without_views(tmp_path):
    config = tmp_path / "rings.toml"
    config.write_text('[library]\ncells = ["ptap_ring_w10_h5_r0p5_VSS"]\n')
    assert main(["check-rings", str(config), "--out", str(tmp_path / "empty")]) == 1


def test_check_rings_fails_without_rings(tmp_path):
    config = tmp_path / "pairs.toml"
    config.write_text('[library]\ncells = ["matched_pair_n_w2_l0p5_f4_abba_d1_ss"]\n')
    assert main(["check-rings", str(config), "--out", str(tmp_path)]) == 1


def test_guarded_space_is_exact_round_an_odd_step_cell(tmp_path):
    """The guarded generator around a bare ring of 3.775 x 2.345 um, whose own outer size is an odd number of
    5 nm steps both ways."""
    inner = "{width 3.775 height 2.345 ring 0.29 net VSS cell inner_ring}"
    parameters = f"inner ptap_ring inner_parameters {inner} ring 0.5 space 0.5 kind ptap net VSS cell odd"
    gds = tmp_path / "odd.gds"
    magic.run(library.generator_script("guarded", parameters, gds, ["ptap_ring", "guarded"]), tmp_path)

    layout = ringcheck.read_layout(gds)
    top = layout.cell("odd")
    taps = {name: ringcheck.shapes(layout, top, ringcheck.DIFFUSION, layout.cell(name).cell_index()).merged()
            for name in ("odd_ring", "inner_ring")}
    [loop] = taps["odd_ring"].each()
    hole = db.Polygon(list(loop.each_point_hole(0))).bbox()
    cell = taps["inner_ring"].bbox()
    assert (cell.width(), cell.height()) == (4355, 2925)
    assert (hole.width(), hole.height()) == (5355, 3925)
    assert [cell.left - hole.left, hole.right - cell.right, cell.bottom - hole.bottom, hole.top - cell.top] == [500] * 4

    description = tmp_path / "odd.json"
    description.write_text(json.dumps({"cell": "odd", "rings": [
        {"name": "ring", "cell": "odd_ring", "kind": "ptap", "net": "VSS", "guards": ["inner_ring"]}]}))
    [result] = ringcheck.check(gds, description)
    assert result.line == ("PASS ring odd/ring net VSS: closed, hole 5.355 x 3.925 um, width 0.500 um, "
                           "tied to top-cell pin VSS, 1 guarded cell inside")

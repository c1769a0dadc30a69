# ----------------------------------------------------------------------------
# test_matched_pair_lanes.py    matched pair with gate and drain lanes
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from stimblocks import blocks
from stimlayout import ParameterError, library, magic
from stimlayout.matched_pair import MatchedPair

NFET, PFET = "nfet_g5v0d10v5", "pfet_g5v0d10v5"

PAIRS = {
    "n_ds": MatchedPair(NFET, 1.5, 0.5, 2, "ABAB", 1, False, True),
    "p_ss": MatchedPair(PFET, 0.42, 0.5, 2, "ABAB", 1, True, True),
    "n_abba": MatchedPair(NFET, 1, 0.5, 4, "ABBA", 2, True, True),
}
LAYERS = {"m1": (68, 20), "m2": (69, 20), "m3": (70, 20)}


# ----------------------------------------------------------------------------
# Parameters and names
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value", ["yes", 1, None])
def test_lanes_must_be_true_or_false(value):
    with pytest.raises(ParameterError) as caught:
        MatchedPair(lanes=value)
    assert caught.value.parameter == "lanes"


@pytest.mark.parametrize("pair", PAIRS.values())
def test_name_round_trip(pair):
    assert pair.name.endswith("_ln")
    assert library.primitive(pair.name) == pair
    assert MatchedPair.from_name(pair.name.removesuffix("_ln")) == pair.__class__(
        pair.device, pair.w, pair.l, pair.fingers, pair.pattern, pair.dummies, pair.shared_source)


@pytest.mark.parametrize("name", [
    "matched_pair_n_w1p5_l0p5_f2_abab_d1_ds_lanes",
    "matched_pair_n_w1p5_l0p5_f2_abab_d1_ds_ln_ln",
    "matched_pair_n_w1p5_l0p5_f2_abab_d1_ln_ds",
])
def test_bad_lane_names(name):
    with pytest.raises(ValueError):
        library.primitive(name)


def test_lanes_leave_the_netlist_alone():
    plain = MatchedPair(NFET, 1.5, 0.5, 2, "ABAB", 1, False)
    laned = PAIRS["n_ds"]
    assert laned.netlist().replace(laned.name, plain.name) == plain.netlist()


def test_tcl_check_rejects(tmp_path):
    script = library.generator_script("matched_pair", "lanes 2 cell laned", tmp_path / "laned.gds")
    with pytest.raises(magic.MagicError, match="lanes 2"):
        magic.run(script, tmp_path)
    assert not (tmp_path / "laned.gds").exists()


# ----------------------------------------------------------------------------
# Drawn pairs
# ----------------------------------------------------------------------------

# Draws the pair and prints the places where the block engine's via stack
# fits on each pin, as the block engine searches them
PLACES_SCRIPT = """
set pins [stimlayout::make_cell matched_pair {%(parameters)s}]
load %(cell)s -silent
select top cell
flatten %(cell)s_scan
foreach {name layer x1 y1 x2 y2} $pins {
    set places [stimlayout::block_pin_places %(cell)s_scan $layer $x1 $y1 $y2 0.05]
    puts stdout "PLACES $name [stimlayout::on_grid $x1] [llength $places] [lsearch -real $places [stimlayout::on_grid $x1]]"
}
"""


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("lanes")
    views, places = {}, {}
    for key, pair in PAIRS.items():
        views[key] = library.build(pair, out)
        script = "\n".join([f"source {{{magic.TCL / 'common.tcl'}}}", f"source {{{magic.TCL / 'matched_pair.tcl'}}}",
                            f"source {{{blocks.TCL / 'block.tcl'}}}",
                            PLACES_SCRIPT % {"parameters": magic.tcl_dict(pair.tcl_parameters()), "cell": pair.name}])
        places[key] = {}
        for line in magic.run(script, out / "places" / key).splitlines():
            words = line.split()
            if words[:1] == ["PLACES"]:
                places[key][words[1]] = (float(words[2]), int(words[3]), int(words[4]))
    return views, places


def layout(path):
    read = db.Layout()
    read.read(str(path))
    return read, read.top_cell()


def region(read, top, layer):
    index = read.find_layer(*layer)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()


def labels(read, top):
    found = {}
    for layer in (68, 69, 70):
        index = read.find_layer(layer, 5)
        if index is None:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            found[shape.text.string] = (shape.text.x * read.dbu, shape.text.y * read.dbu)
    return found


@pytest.mark.parametrize("key", PAIRS)
def test_a_stack_fits_on_each_lane_pin_at_its_label(drawn, key):
    _, places = drawn
    for pin in ("DA", "DB", "GA", "GB"):
        _, count, at_label = places[key][pin]
        assert count > 0 and at_label >= 0, f"{pin}: no stack fits at its label"


@pytest.mark.parametrize("key", PAIRS)
def test_lanes_lie_beyond_the_outer_sources(drawn, key):
    views, _ = drawn
    read, top = layout(views[key]["gds"])
    gates = region(read, top, (66, 20)) & region(read, top, (65, 20))
    sources = region(read, top, LAYERS["m3"]).bbox()
    found = labels(read, top)
    active = sorted(gate.bbox().center().x * read.dbu for gate in gates.each())
    left, right = active[PAIRS[key].dummies], active[-1 - PAIRS[key].dummies]
    for pin in ("DA", "GA"):
        assert found[pin][0] > right and found[pin][0] > sources.right * read.dbu, pin
    for pin in ("DB", "GB"):
        assert found[pin][0] < left and found[pin][0] < sources.left * read.dbu, pin


@pytest.mark.parametrize("key", ["n_ds", "p_ss"])
def test_an_abab_pair_with_lanes_is_point_symmetric(drawn, key):
    views, _ = drawn
    read, top = layout(views[key]["gds"])
    box = (region(read, top, (66, 20)) & region(read, top, (65, 20))).bbox()
    turn = db.Trans(2, False, box.left + box.right, box.bottom + box.top)
    for name in ("m1", "m2"):
        metal = region(read, top, LAYERS[name])
        assert (metal ^ metal.transformed(turn)).is_empty(), f"{name} is not the same after a half turn"

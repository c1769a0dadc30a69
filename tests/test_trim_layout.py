# ----------------------------------------------------------------------------
# test_trim_layout.py    trim block generator read from its schematic
# ----------------------------------------------------------------------------

import re

import klayout.db as db
import pytest

from benchutil import made_netlist
from stimblocks import blocks
from stimblocks.device_row import DeviceRow
from stimblocks.trim_layout import PORT_TRACKS, PORTS, TRACKS, Trim
from stimlayout import ParameterError, ringcheck
from stimlayout.matched_pair import MatchedPair
from stimlayout.resistor_array import ResistorArray


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return made_netlist("trim", tmp_path_factory.mktemp("build")).read_text()


@pytest.fixture(scope="module")
def trim(netlist):
    return Trim().from_schematic(netlist)


def edited(netlist, old, new):
    assert re.search(old, netlist, re.M), old
    return Trim().from_schematic(re.sub(old, new, netlist, count=1, flags=re.M))


# ----------------------------------------------------------------------------
# Groups against the schematic
# ----------------------------------------------------------------------------

def test_every_transistor_is_drawn_once(trim):
    drawn = []
    for item in trim.groups():
        cell = item["cell"]
        if isinstance(cell, DeviceRow):
            drawn += [device[0] for device in cell.devices]
        elif isinstance(cell, MatchedPair):
            drawn += [*item["devices"], *trim.dummies(item)]
    assert sorted(drawn) == sorted(trim.devices())
    assert len(trim.devices()) == 4 * 14 + 2


def test_pair_pins_carry_the_schematic_nets(trim):
    devices = trim.devices()
    pairs = [item for item in trim.groups() if isinstance(item["cell"], MatchedPair)]
    assert len(pairs) == 4 * 5
    for item in pairs:
        first, second = item["devices"]
        nets = item["nets"]
        source_a, source_b = ("S", "S") if item["cell"].shared_source else ("SA", "SB")
        assert [nets["DA"], nets["GA"], nets[source_a]] == devices[first][1][:3]
        assert [nets["DB"], nets["GB"], nets[source_b]] == devices[second][1][:3]


def test_the_nmos_pairs_sit_on_fuse_and_reference_with_end_dummies(trim):
    for bit in range(4):
        item = next(item for item in trim.groups() if item["name"] == f"pair{bit}")
        assert item["cell"] == MatchedPair("nfet_g5v0d10v5", 1.5, 0.5, 2, "ABAB", 1, False, True)
        assert (item["nets"]["SA"], item["nets"]["SB"]) == (f"F{bit}", f"s{bit}")
        assert trim.dummies(item) == [f"MDUMA{bit}", f"MDUMB{bit}"]


def test_every_pair_has_lanes_and_one_dummy_a_side(trim):
    for item in trim.groups():
        if isinstance(item["cell"], MatchedPair):
            cell = item["cell"]
            assert (cell.pattern, cell.fingers, cell.dummies, cell.lanes) == ("ABAB", 2, 1, True), item["name"]


def test_references_are_one_array_of_four_groups(trim):
    ends, unit = trim.references()
    assert ends == [(f"s{bit}", "VSS") for bit in range(4)]
    assert unit == ("res_high_po", 1.41, 5.66, 2)
    item = next(item for item in trim.groups() if item["name"] == "reference")
    assert item["cell"] == ResistorArray("res_high_po", 1.41, 5.66, (2, 2, 2, 2), 1)
    assert item["nets"] == {"VSS": "VSS", "A1": "s0", "A2": "VSS", "B1": "s1", "B2": "VSS",
                            "C1": "s2", "C2": "VSS", "D1": "s3", "D2": "VSS"}


def test_regions_hold_one_polarity_each(trim):
    for item in trim.groups():
        cell = item["cell"]
        if isinstance(cell, (MatchedPair, DeviceRow)):
            assert item["region"] == {"n": "nmos", "p": "pmos"}[cell.mosfet.polarity], item["name"]


def test_rings_guard_every_group(trim):
    rings = {ring["name"]: ring for ring in trim.rings()}
    assert set(rings) == {"nmos", "pmos"}
    assert (rings["nmos"]["kind"], rings["nmos"]["net"]) == ("ptap", "VSS")
    assert (rings["pmos"]["kind"], rings["pmos"]["net"]) == ("ntap", "VDD")
    for item in trim.groups():
        if item["region"] in rings:
            assert item["cell"].name in rings[item["region"]]["guards"]


def test_every_bit_stands_together_after_the_rd_inverter(trim):
    names = [item["name"] for item in trim.groups()]
    assert names[:2] == ["rdp", "rdn"] and names[-1] == "reference"
    bits = [int(name[-1]) for name in names[2:-1]]
    assert bits == sorted(bits) and bits.count(0) == 6


def test_band_order_names_every_port_once_and_inner_nets_of_the_cell(trim):
    assert sorted(PORT_TRACKS) == sorted(PORTS)
    nets = {net for item in trim.groups() for net in item["nets"].values()}
    assert set(TRACKS) <= nets - set(PORTS)
    assert len(set(TRACKS)) == len(TRACKS)


def test_the_trim_is_a_block_by_name():
    assert blocks.is_block("trim")
    assert isinstance(blocks.block("trim"), Trim)
    with pytest.raises(ValueError):
        Trim.from_name("trim_x")


# ----------------------------------------------------------------------------
# Schematics the generator refuses
# ----------------------------------------------------------------------------

def test_no_trim_subcircuit_fails():
    with pytest.raises(ParameterError, match="no .subckt trim"):
        Trim().from_schematic(".subckt other A B\n.ends\n").groups()


@pytest.mark.parametrize("old, new, rule", [
    (r"^XMDUMA1 .*\n", "", "needs one dummy with its drain on F1"),
    (r"^XMDUMB3 s3 ", "XMDUMB3 r3_1 ", "needs one dummy with its drain on s3"),
    (r"^(XMDUMA2 F2 VSS VSS VSS \S+ L=0.5) W=1.5", r"\1 W=1.2", "is not one finger"),
    (r"^(XMNB0 b0 a0 s0 VSS \S+ L=0.5) W=3", r"\1 W=2.5", "are not of one model and size"),
    (r"^(XMPB1 b1 a1 VDD) VDD", r"\1 VSS", "has its body on VSS"),
    (r"^\.ends", "XMSPARE Q0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1\n.ends", "not drawn: MSPARE"),
])
def test_a_transistor_the_layout_cannot_draw_fails(netlist, old, new, rule):
    with pytest.raises(ParameterError, match=rule):
        edited(netlist, old, new).groups()


@pytest.mark.parametrize("old, new, rule", [
    (r"^XRREF2_1 VSS r2_1", "XRREF2_1 VSS r2_9", "do not form one chain"),
    (r"^XRREF0_1 VSS", "XRREF0_1 Q0", "do not form one chain"),
    (r"^XRREF1_0 r1_1 s1", "XRREF1_0 VSS s1", "do not form one chain"),
    (r"^XRREF3_1 VSS r3_1 VSS (.*)$", r"XRREF3_1 r3_2 r3_1 VSS \1\nXRREF3_2 VSS r3_2 VSS \1", "unequal unit counts"),
    (r"^(XRREF0_0 r0_1 s0) VSS", r"\1 VDD", "has its body on VDD"),
    (r"^(XRREF2_0 .* L=)5.66", r"\g<1>5.7", "more than one resistor or size"),
    (r"^XRREF3_0 .*\nXRREF3_1 .*\n", "", "bits \\[0, 1, 2\\] have units"),
])
def test_a_broken_reference_fails(netlist, old, new, rule):
    with pytest.raises(ParameterError, match=rule):
        edited(netlist, old, new).references()


# ----------------------------------------------------------------------------
# Drawn cell
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built(tmp_path_factory, netlist):
    out = tmp_path_factory.mktemp("trim")
    (out / "spice").mkdir()
    (out / "spice" / "trim.spice").write_text(netlist)
    return blocks.build(Trim(), out)


def test_rings_pass_the_ring_check(built):
    results = ringcheck.check(str(built["gds"]), str(built["rings"]))
    assert len(results) == 2
    assert all(result.passed for result in results), [result.line for result in results]


def test_ports_are_labelled_on_met4_in_the_top_cell(built):
    layout = db.Layout()
    layout.read(str(built["gds"]))
    top = layout.cell("trim")
    metal = db.Region(top.begin_shapes_rec(layout.find_layer(71, 20))).merged()
    labels = {}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            labels.setdefault(shape.text.string, []).append((layout.get_info(index).layer, shape.text.position()))
    assert sorted(labels) == sorted(PORTS)
    for name, found in labels.items():
        assert len(found) == 1, f"{name} is labelled {len(found)} times"
        layer, point = found[0]
        assert layer == 71, f"{name} is not on met4"
        assert not metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty(), f"{name} is off metal"

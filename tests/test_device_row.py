# ----------------------------------------------------------------------------
# test_device_row.py    parameters, netlist and drawn rows of single devices
# ----------------------------------------------------------------------------

import json
import os
import pathlib
import re
import subprocess

import klayout.db as db
import pytest

from stimblocks import blocks
from stimblocks.device_row import DeviceRow, build
from stimlayout import ParameterError, magic

ROOT = pathlib.Path(__file__).resolve().parents[1]
NFET, PFET = "nfet_g5v0d10v5", "pfet_g5v0d10v5"

# One device of every size class of the driver's switches and logic, with a
# two- and a three-finger device for shared diffusion
SIZES = (("MA", 0.42, 0.5, 1), ("MB", 0.84, 0.5, 1), ("MC", 4, 0.5, 1), ("MD", 8, 0.5, 1),
         ("ME", 0.42, 2, 1), ("MF", 0.42, 4, 1), ("MG", 2, 2, 1), ("MH", 1, 0.5, 2), ("MK", 0.84, 0.5, 3))

# Pairs that share a column: the driver's Cmem switch after its narrower
# dummy, an even-finger device before an odd one of another width, and two
# lengths whose pitches differ by an odd half grid step
PAIRS = (("MA", 0.84, 0.5, 1), ("MD", 0.42, 0.5, 1), ("MS", 0.84, 0.5, 1, "MD"), ("MB", 1, 0.5, 2),
         ("MC", 0.84, 0.5, 3, "MB"), ("ME", 0.42, 2, 2), ("MF", 0.42, 0.505, 1, "ME"), ("MG", 2, 0.5, 1))
ROWS = {"n": DeviceRow(NFET, SIZES, "device_row_test_n"), "p": DeviceRow(PFET, SIZES, "device_row_test_p"),
        "n_pair": DeviceRow(NFET, PAIRS, "device_row_test_n_pair"),
        "p_pair": DeviceRow(PFET, PAIRS, "device_row_test_p_pair")}
STACKED = {key: DeviceRow(row.device, row.devices, f"{row.cell}_stacked") for key, row in ROWS.items()}


# ----------------------------------------------------------------------------
# Rejected parameter sets
# ----------------------------------------------------------------------------

def row(*devices, device=NFET, cell="row"):
    return DeviceRow(device, devices, cell)


@pytest.mark.parametrize("devices, parameter, rule", [
    ((("MA", 0.415, 0.5, 1),), "MA.w", "under the kit's least width"),
    ((("MA", 0.42, 0.495, 1),), "MA.l", "under the kit's least length"),
    ((("MA", 0.42, 0.5, 0),), "MA.fingers", "must be positive"),
    ((("MA", 0.423, 0.5, 1),), "MA.w", "off the 5 nm grid"),
    ((("MA", 0.42, 0.502, 1),), "MA.l", "off the 5 nm grid"),
    ((("MA", 0, 0.5, 1),), "MA.w", "must be positive"),
    ((("MA", -1, 0.5, 1),), "MA.w", "must be positive"),
    ((("MA", "wide", 0.5, 1),), "MA.w", "not a number"),
    ((("MA", 0.42, float("nan"), 1),), "MA.l", "not a finite number"),
    ((("MA", 0.42, 0.5, 1.5),), "MA.fingers", "not a whole number"),
    ((("MA", 0.42, 0.5, "2"),), "MA.fingers", "not a whole number"),
    ((("M_A", 0.42, 0.5, 1),), "devices", "not a plain word"),
    ((("1M", 0.42, 0.5, 1),), "devices", "not a plain word"),
    ((("", 0.42, 0.5, 1),), "devices", "not a plain word"),
    (((None, 0.42, 0.5, 1),), "devices", "not a plain word"),
    ((("MA", 0.42, 0.5, 1), ("MA", 1, 0.5, 1)), "devices", "given twice"),
    ((("MA", 0.42, 0.5, 1), ("ma", 1, 0.5, 1)), "devices", "given twice"),
    ((("MA", 0.42, 0.5),), "devices", "not (name, w, l, fingers)"),
    ((("MA", 0.42, 0.5, 1, "MB", 1),), "devices", "not (name, w, l, fingers)"),
    (("MA",), "devices", "not (name, w, l, fingers)"),
    ((), "devices", "holds no device"),
    ((("MA", 0.42, 0.5, 1, "MB"),), "MA.shares", "not the device just before"),
    ((("MA", 0.42, 0.5, 1), ("MB", 1, 0.5, 1), ("MC", 1, 0.5, 1, "MA")), "MC.shares", "not the device just before"),
    ((("MA", 0.42, 0.5, 1), ("MB", 1, 0.5, 1, "ma")), "MB.shares", "not the device just before"),
    ((("MA", 0.42, 0.5, 1), ("MB", 1, 0.5, 1, None)), "MB.shares", "not the device just before"),
    ((("MA", 0.42, 0.5, 1), ("MB", 1, 0.5, 1, "MA"), ("MC", 1, 0.5, 1, "MB")), "MC.shares", "shares a column already"),
])
def test_rejected(devices, parameter, rule):
    with pytest.raises(ParameterError) as caught:
        row(*devices)
    assert caught.value.parameter == parameter
    assert rule in caught.value.rule


@pytest.mark.parametrize("change, parameter", [
    ({"device": "nokit"}, "device"),
    ({"cell": "row n"}, "cell"),
    ({"cell": ""}, "cell"),
    ({"devices": "MA 0.42 0.5 1"}, "devices"),
])
def test_rejected_row(change, parameter):
    arguments = {"device": NFET, "devices": (("MA", 0.42, 0.5, 1),), "cell": "row"} | change
    with pytest.raises(ParameterError) as caught:
        DeviceRow(**arguments)
    assert caught.value.parameter == parameter


def test_accepted_at_the_limits():
    accepted = row(["MA", 0.42, 0.5, 1], ("MB", 0.425, 0.505, 2), device=PFET)
    assert accepted.devices == (("MA", 0.42, 0.5, 1), ("MB", 0.425, 0.505, 2))


@pytest.mark.parametrize("devices, rule", [
    ("{MA 0.42 0.5 1} {ma 1 0.5 1}", "given twice"),
    ("{MA 0.42 0.5 1} {MB 1 0.5 1} {MC 1 0.5 1 MA}", "not the device before it"),
    ("{MA 0.42 0.5 1} {MB 1 0.5 1 MA} {MC 1 0.5 1 MB}", "shares a column already"),
    ("{MA 0.42 0.5 1 MB 1}", "is not {name w l fingers ?shares?}"),
])
def test_tcl_check_rejects(tmp_path, devices, rule):
    parameters = magic.tcl_dict({"devices": devices, "cell": "refused"})
    script = "\n".join([f"source {{{magic.TCL / 'common.tcl'}}}", f"source {{{blocks.TCL / 'device_row.tcl'}}}",
                        f"stimlayout::build device_row {{{parameters}}} {{{tmp_path / 'refused.gds'}}}"])
    with pytest.raises(magic.MagicError, match=re.escape(rule)):
        magic.run(script, tmp_path)
    assert not (tmp_path / "refused.gds").exists()


# ----------------------------------------------------------------------------
# Schematic netlist
# ----------------------------------------------------------------------------

def test_netlist_ports_and_fingers():
    text = row(("MSW", 0.84, 0.5, 1), ("MINV", 2, 1, 3), cell="switches").netlist()
    assert ".subckt switches MSW_D MSW_G MSW_S MINV_D MINV_G MINV_S VSS\n" in text
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert lines == [
        ["XMSW_0", "MSW_D", "MSW_G", "MSW_S", "VSS", "sky130_fd_pr__nfet_g5v0d10v5", "w=0.84", "l=0.5", "nf=1"],
        *[[f"XMINV_{finger}", "MINV_D", "MINV_G", "MINV_S", "VSS", "sky130_fd_pr__nfet_g5v0d10v5",
           "w=2", "l=1", "nf=1"] for finger in range(3)],
    ]
    assert "m=" not in text
    assert text.rstrip().endswith(".ends")


@pytest.mark.parametrize("first_fingers, shared", [(1, "MD_D"), (2, "MD_S")])
def test_a_pair_shares_one_pin(first_fingers, shared):
    pair = row(("MD", 0.42, 0.5, first_fingers), ("MS", 0.84, 0.5, 2, "MD"), ("MX", 1, 0.5, 1))
    assert pair.ports == ["MD_D", "MD_G", "MD_S", "MS_D", "MS_G", "MX_D", "MX_G", "MX_S", "VSS"]
    assert pair.terminals()["MS"] == ("MS_D", "MS_G", shared)
    lines = [line.split()[:4] for line in pair.netlist().splitlines() if line.startswith("XMS")]
    assert lines == [["XMS_0", "MS_D", "MS_G", shared], ["XMS_1", "MS_D", "MS_G", shared]]
    assert "{MS 0.84 0.5 2 MD}" in pair.tcl_parameters()["devices"]


def test_pmos_rail():
    pmos = row(("MP", 8, 0.5, 1), device=PFET)
    assert pmos.ports == ["MP_D", "MP_G", "MP_S", "VDD"]
    assert pmos.pins()[-1] == ("VDD", "inout")
    assert "MP_D MP_G MP_S VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1" in pmos.netlist()


# ----------------------------------------------------------------------------
# Drawn rows
# ----------------------------------------------------------------------------

# Draws the row, scans its pins with the OTA router's own place search, and
# with stacked set, puts a via stack and a met4 riser at each label (the
# rail's at its first place 0.7 um from every other riser).
PLACES_SCRIPT = """
set pins [stimlayout::make_cell device_row {%(parameters)s}]
load %(cell)s -silent
select top cell
flatten %(cell)s_scan
set risers {}
foreach {name layer x1 y1 x2 y2} $pins {
    set places [stimlayout::block_pin_places %(cell)s_scan $layer $x1 $y1 $y2 0.05]
    puts stdout "PLACES $name [stimlayout::on_grid $x1] [list $places]"
    lappend risers [list $name $layer $x1 [expr {($y1 + $y2) / 2.0}] $places]
}
if {%(stacked)s} {
    load %(cell)s -silent
    lassign [stimlayout::cell_bbox %(cell)s] bx1 by1 bx2 by2
    set taken {}
    foreach riser $risers {
        lassign $riser name layer x y places
        if {$name in {VDD VSS}} {
            set x {}
            foreach place $places {
                set clear 1
                foreach other $taken {if {abs($other - $place) < 0.7} {set clear 0}}
                if {$clear} {set x $place; break}
            }
            if {$x eq {}} {error "no free place on $name"}
        }
        set x [stimlayout::on_grid $x]
        set y [stimlayout::on_grid $y]
        lappend taken $x
        stimlayout::block_stack $layer $x $y
        stimlayout::rect m4 [expr {$x - 0.15}] [expr {$y - 0.165}] [expr {$x + 0.15}] [expr {$by2 + 1.0}]
    }
    gds write {%(gds)s}
}
"""


def places_script(instance, gds=None):
    text = PLACES_SCRIPT % {"parameters": magic.tcl_dict(instance.tcl_parameters()), "cell": instance.cell,
                            "stacked": int(gds is not None), "gds": gds}
    return "\n".join([f"source {{{magic.TCL / 'common.tcl'}}}", f"source {{{blocks.TCL / 'device_row.tcl'}}}",
                      f"source {{{blocks.TCL / 'block.tcl'}}}", text])


def parse_places(text):
    found = {}
    for line in text.splitlines():
        if match := re.fullmatch(r"PLACES (\S+) (\S+) \{?([-0-9. ]*)\}?", line.strip()):
            found[match[1]] = (float(match[2]), [float(value) for value in match[3].split()])
    return found


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("device_row")
    views, places = {}, {}
    for key, instance in ROWS.items():
        views[instance.cell] = build(instance, out)
        places[key] = parse_places(magic.run(places_script(instance), out / "places" / key))
        stacked = STACKED[key]
        gds = out / "gds" / f"{stacked.cell}.gds"
        magic.run(places_script(stacked, gds), out / "stacked" / key)
        (out / "spice" / f"{stacked.cell}.spice").write_text(stacked.netlist())
        views[stacked.cell] = {"gds": gds, "spice": out / "spice" / f"{stacked.cell}.spice"}
    return {"out": out, "views": views, "places": places}


@pytest.mark.parametrize("key", ROWS)
def test_every_pin_offers_a_stack_place(drawn, key):
    places = drawn["places"][key]
    assert list(places) == ROWS[key].ports
    for name, (label, found) in places.items():
        assert found, f"{name} offers no place for a via stack"
        if name not in ("VDD", "VSS"):
            assert label in found, f"{name} is labelled at {label}, where no stack fits"


def layout(path):
    read = db.Layout()
    read.read(str(path))
    return read, read.top_cell()


def region(read, top, layer, datatype):
    index = read.find_layer(layer, datatype)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()


def labelled_bars(read, top):
    """{pin: merged bar under its label} of a drawn row."""
    bars = {}
    for layer in (68, 69, 70):
        for shape in top.shapes(read.layer(layer, 5)).each(db.Shapes.STexts):
            x, y = shape.text.x, shape.text.y
            point = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
            bars[shape.text.string] = region(read, top, layer, 20).interacting(point)
    return bars


@pytest.mark.parametrize("key", ROWS)
def test_bars_are_long_enough(drawn, key):
    read, top = layout(drawn["views"][ROWS[key].cell]["gds"])
    bars = labelled_bars(read, top)
    assert set(bars) == set(ROWS[key].ports)
    for name, bar in bars.items():
        assert bar.count() == 1, f"{name} is labelled off its metal"
        assert bar.bbox().width() * read.dbu >= 1.6, f"{name}'s bar is {bar.bbox().width() * read.dbu:.2f} um long"


@pytest.mark.parametrize("key", ROWS)
def test_no_metal_above_met3_and_well_by_polarity(drawn, key):
    read, top = layout(drawn["views"][ROWS[key].cell]["gds"])
    for layer, datatype in ((70, 44), (71, 20), (71, 44), (72, 20)):
        assert region(read, top, layer, datatype).is_empty(), f"{layer}/{datatype} is drawn"
    well = region(read, top, 64, 20)
    if ROWS[key].mosfet.polarity == "p":
        assert well.count() == 1 and well.bbox() == top.bbox()
    else:
        assert well.is_empty()


@pytest.mark.parametrize("key", ["n_pair", "p_pair"])
def test_pairs_share_diffusion_aligned_at_the_top(drawn, key):
    read, top = layout(drawn["views"][ROWS[key].cell]["gds"])
    diffusion = region(read, top, 65, 20)
    channels = diffusion & region(read, top, 66, 20)
    islands = sorted(diffusion.each(), key=lambda polygon: polygon.bbox().left)
    assert len({island.bbox().top for island in islands}) == 1

    # Space between neighbouring gates of each island in um: 0.29 between
    # fingers and in a pair of one width, 0.075 more where the widths differ
    gaps = []
    for island in islands:
        gates = sorted((channel.bbox() for channel in channels.interacting(db.Region(island)).each()),
                       key=lambda box: box.left)
        gaps.append([round((right.left - left.right) * read.dbu, 3) for left, right in zip(gates, gates[1:])])
    assert gaps == [[], [0.365], [0.29, 0.365, 0.29, 0.29], [0.29, 0.29], []]


@pytest.mark.parametrize("key", ["n_pair", "p_pair"])
@pytest.mark.parametrize("first, second", [("MD", "MS"), ("ME", "MF")])
def test_a_pairs_outer_drain_stays_clear_of_the_first_devices_nodes(drawn, key, first, second):
    read, top = layout(drawn["views"][ROWS[key].cell]["gds"])
    bars = labelled_bars(read, top)
    drain = bars[f"{second}_D"].bbox()
    for pin in (f"{first}_D", f"{first}_S", f"{first}_G"):
        assert bars[pin].bbox().right < drain.left, f"{pin} reaches over {second}_D"
    assert bars[f"{first}_G"].bbox().right < bars[f"{second}_G"].bbox().left


def test_sign_off_drc_and_lvs(drawn, tmp_path):
    cells = [*ROWS.values(), *STACKED.values()]
    lines = ['include = "signoff/driver.limits.toml"', 'name = "device_row_test"']
    for instance in cells:
        views = drawn["views"][instance.cell]
        lines += ["", "[[cell]]", f'name      = "{instance.cell}"', f'layout    = "{views["gds"]}"',
                  f'schematic = "{views["spice"]}"']
    config = tmp_path / "device_row.toml"
    config.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["signoff", "run", str(config), "--only", "drc,lvs"], cwd=ROOT, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL, env=dict(os.environ))
    assert done.stdout.strip().splitlines()[-1].startswith("SIGNOFF PARTIAL"), done.stdout + done.stderr
    report = json.loads((ROOT / "build" / "signoff" / "device_row_test" / "report.json").read_text())
    for check in ("drc", "lvs"):
        items = {item["name"]: item for item in report["checks"][check]["items"]}
        assert set(items) == {instance.cell for instance in cells}, check
        assert all(item["status"] == "pass" for item in items.values()), (check, items)

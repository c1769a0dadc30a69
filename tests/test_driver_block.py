# ----------------------------------------------------------------------------
# test_driver_block.py    driver block generator read from its schematic
# ----------------------------------------------------------------------------

import pytest

from benchutil import made_netlist
from stimblocks import blocks
from stimblocks.device_row import DeviceRow
from stimblocks.driver import CAPACITORS, SWINGING, Driver, device_group
from stimblocks.ota import Ota
from stimlayout import ParameterError, magic


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return made_netlist("driver", tmp_path_factory.mktemp("build")).read_text()


@pytest.fixture(scope="module")
def driver(netlist):
    return Driver().from_schematic(netlist)


# ----------------------------------------------------------------------------
# Groups against the schematic
# ----------------------------------------------------------------------------

def test_every_transistor_is_drawn_once(driver):
    transistors = {name for name, (model, _, _) in driver.devices().items() if "fet" in model}
    drawn = [device[0] for item in driver.groups() if isinstance(item["cell"], DeviceRow)
             for device in item["cell"].devices]
    assert sorted(drawn) == sorted(transistors)


def test_device_pins_carry_the_schematic_nets(driver):
    devices = driver.devices()
    for item in driver.groups():
        if not isinstance(item["cell"], DeviceRow):
            continue
        terminals = item["cell"].terminals()
        for name, w, l, fingers, *_ in item["cell"].devices:
            _, pins, parameters = devices[name]
            nets = [item["nets"][pin] for pin in terminals[name]]
            assert nets in (pins[:3], pins[2::-1])
            sizes = {key.lower(): float(value) for key, value in parameters.items() if key.lower() in ("w", "l", "nf")}
            assert w * fingers == pytest.approx(sizes["w"]) and l == sizes["l"]
            assert fingers == int(sizes.get("nf", 1))


def nsw0(driver):
    return next(item for item in driver.groups() if item["name"] == "nsw0")


def test_the_cmem_switch_shares_its_dummys_diffusion(driver):
    assert driver.pairs() == {"MSDUM": "MSMEM"}
    row = nsw0(driver)
    assert row["cell"].devices[:2] == (("MSDUM", 0.42, 0.5, 1), ("MSMEM", 0.84, 0.5, 1, "MSDUM"))
    assert row["cell"].terminals()["MSMEM"] == ("MSMEM_D", "MSMEM_G", "MSDUM_D")
    assert [row["nets"][pin] for pin in ("MSDUM_D", "MSDUM_S", "MSMEM_D")] == ["gate", "gate", "mem_tie"]


def test_the_devices_on_the_tie_or_a_swinging_net_stand_at_the_far_end(driver):
    devices = driver.devices()
    names = [entry[0] for entry in nsw0(driver)["cell"].devices]
    far = [index for index, name in enumerate(names)
           if name != "MSMEM" and {"mem_tie", *SWINGING} & set(devices[name][1][:3])]
    assert {"MSAMP", "MSTIE"} <= {names[index] for index in far}
    assert any("cact" in devices[names[index]][1][:3] for index in far)
    assert far == list(range(len(names) - len(far), len(names)))


def test_the_pair_is_found_by_its_nets(netlist):
    renamed = netlist.replace("XMSDUM ", "XMQA ").replace("XMSMEM ", "XMQB ")
    assert renamed.count("XMQA ") == renamed.count("XMQB ") == 1
    driver = Driver().from_schematic(renamed)
    assert driver.pairs() == {"MQA": "MQB"}
    assert nsw0(driver)["cell"].devices[1] == ("MQB", 0.84, 0.5, 1, "MQA")


def test_a_switch_with_its_terminals_swapped_keeps_its_source_on_gate(netlist):
    swapped = netlist.replace("XMSMEM mem_tie wr_mem gate ", "XMSMEM gate wr_mem mem_tie ", 1)
    assert swapped != netlist
    row = nsw0(Driver().from_schematic(swapped))
    assert [row["nets"][pin] for pin in row["cell"].terminals()["MSMEM"]] == ["mem_tie", "wr_mem", "gate"]


@pytest.mark.parametrize("old, new, rule", [
    ("XMSCA amp en_a cact ", "XMSCA amp en_a gate ", "MSCA, MSMEM"),
    ("XMSMEM mem_tie wr_mem gate ", "XMSMEM mem_tie wr_mem vd ", "not none"),
    ("XMSMEM mem_tie wr_mem gate VSS sky130_fd_pr__nfet", "XMSMEM mem_tie wr_mem gate VDD sky130_fd_pr__pfet",
     "own model"),
])
def test_a_dummy_without_one_switch_fails(netlist, old, new, rule):
    assert old in netlist
    with pytest.raises(ParameterError, match=rule):
        Driver().from_schematic(netlist.replace(old, new, 1)).pairs()


def test_a_switch_off_its_dummys_net_fails():
    entries = [("MQA", 0.42, 0.5, 1, ["gate", "wr", "gate", "VSS"]), ("MQB", 0.84, 0.5, 1, ["amp", "wr", "vd", "VSS"])]
    with pytest.raises(ParameterError, match="no drain or source on gate"):
        device_group("nsw0", "nfet_g5v0d10v5", entries, "nsw", 0, {"MQB": "MQA"})


def test_capacitors_and_lead(driver):
    assert driver.capacitors() == (20, 10, 5)
    assert driver.lead() == (8, 0.35, 10.0)
    caps = next(item for item in driver.groups() if item["name"] == "caps")
    assert caps["cell"].groups == (20, 10, 5)
    assert (caps["nets"]["TA"], caps["nets"]["BA"]) == ("mem", "VSS")
    assert (caps["nets"]["TB"], caps["nets"]["BB"]) == ("amp", "vd")
    assert caps["cell"].quiet == "A"


def test_tie_capacitor_stands_beside_the_array(driver):
    assert driver.tie_units() == 3
    tie = next(item for item in driver.groups() if item["name"] == "tie")
    assert (tie["region"], tie["row"]) == ("caps", 0)
    assert tie["cell"].groups == (2, 1) and (tie["cell"].rows, tie["cell"].cols) == (1, 3)
    assert {tie["nets"][pin] for pin in ("TA", "TB")} == {"mem_tie"}
    assert {tie["nets"][pin] for pin in ("BA", "BB", "DUMMY")} == {"VSS"}


@pytest.mark.parametrize("units, groups", [(4, (2, 2)), (5, (4, 1))])
def test_tie_capacitor_of_other_counts(netlist, units, groups):
    extra = "".join(f"XCTIE{index} mem_tie VSS sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 MF=1 m=1\n"
                    for index in range(4, units + 1))
    text = netlist.replace("XCTIE1 ", extra + "XCTIE1 ", 1)
    tie = next(item for item in Driver().from_schematic(text).groups() if item["name"] == "tie")
    assert tie["cell"].groups == groups


@pytest.mark.parametrize("units", [1, 2])
def test_too_few_tie_units_fail(netlist, units):
    text = "\n".join(line for line in netlist.splitlines()
                     if not any(line.startswith(f"XCTIE{index} ") for index in range(units + 1, 4)))
    assert Driver().from_schematic(text).tie_units() == units
    with pytest.raises(ParameterError, match="XCTIE"):
        Driver().from_schematic(text).groups()


def test_the_ota_is_placed_as_its_own_cell(driver):
    ota = next(item for item in driver.groups() if item["name"] == "ota")
    assert ota["cell"] == Ota()
    assert ota["nets"]["OUT"] == "amp"


def test_rings_include_the_otas(driver):
    names = {ring["name"] for ring in driver.rings()}
    assert {"nsw", "psw", "power0", "power1", "ota/nwell", "ota/ptap", "ota/input"} == names


# ----------------------------------------------------------------------------
# Refused schematics
# ----------------------------------------------------------------------------

def test_no_driver_subcircuit_fails():
    with pytest.raises(ParameterError, match="no .subckt driver"):
        Driver().from_schematic(".subckt other A B\n.ends\n").devices()


def test_a_capacitor_on_other_nets_fails(netlist):
    prefix, top, bottom = CAPACITORS[0]
    garbled = netlist.replace(f"{prefix}1 {top} {bottom}", f"{prefix}1 {top} vd", 1)
    assert garbled != netlist
    with pytest.raises(ParameterError, match=prefix):
        Driver().from_schematic(garbled).capacitors()


def test_a_tie_unit_on_other_nets_fails(netlist):
    garbled = netlist.replace("XCTIE2 mem_tie VSS", "XCTIE2 mem_tie gate", 1)
    assert garbled != netlist
    with pytest.raises(ParameterError, match="XCTIE"):
        Driver().from_schematic(garbled).tie_units()


@pytest.mark.parametrize("check", ["devices", "capacitors", "tie_units", "lead"])
def test_every_reader_refuses_a_netlist_without_the_driver(check):
    with pytest.raises(ParameterError, match="no .subckt driver"):
        getattr(Driver().from_schematic(".subckt ota A B\n.ends\n"), check)()


@pytest.mark.parametrize("old, new", [("XRLEAD8 mem ", "XRLEAD8 vd "), ("XRLEAD1 lead1 gate ", "XRLEAD1 lead1 lead2 ")])
def test_a_broken_lead_chain_fails(netlist, old, new):
    assert old in netlist
    with pytest.raises(ParameterError, match="one chain"):
        Driver().from_schematic(netlist.replace(old, new, 1)).lead()


def test_an_odd_lead_fails(netlist):
    garbled = "\n".join(line for line in netlist.splitlines() if not line.upper().startswith("XRLEAD8 "))
    with pytest.raises(ParameterError, match="two equal halves"):
        Driver().from_schematic(garbled).lead()


def test_the_driver_is_a_block_by_name():
    assert blocks.is_block("driver")
    assert isinstance(blocks.block("driver"), Driver)
    with pytest.raises(ValueError):
        Driver.from_name("drivers")


# ----------------------------------------------------------------------------
# Quiet runs beside the cells above the band
# ----------------------------------------------------------------------------

def block_call(tmp_path, call):
    script = "\n".join([f"source {{{magic.TCL / 'common.tcl'}}}", f"source {{{blocks.TCL / 'block.tcl'}}}",
                         f"puts \"RESULT [{call}]\""])
    text = magic.run(script, tmp_path)
    return next(line.split(" ", 1)[1] for line in text.splitlines() if line.startswith("RESULT "))


@pytest.mark.parametrize("lanes, lane", [
    ("", -4.5),
    ("amp -1.0", -4.5),
    ("amp -2.4", -4.5),
    ("amp -2.5", -4.6),
    ("amp -2.5 cact -3.0", -5.1),
    ("cact -3.0 amp -2.5", -5.1),
    ("VSS -3.0", -4.5),
])
def test_far_lane_keeps_clear_of_other_lanes(tmp_path, lanes, lane):
    assert float(block_call(tmp_path, f"stimlayout::block_far_lane -4.5 {{{lanes}}} VSS 2.1")) == pytest.approx(lane)


@pytest.mark.parametrize("runs, crossed", [
    ("", ""),
    ("amp 6.0 cact 35.0", "amp"),
    ("cact 35.0 amp 6.0", "amp"),
    ("amp 2.0 cact 5.0", "amp cact"),
    ("amp 10.0", ""),
    ("amp 9.99", "amp"),
])
def test_runs_over_a_quiet_pin(tmp_path, runs, crossed):
    assert block_call(tmp_path, f"stimlayout::block_runs_over 10.0 {{{runs}}}").split() == crossed.split()


@pytest.mark.parametrize("x, taken, clash", [
    (10.0, "", 0),
    (10.0, "{10.0 1e9 0 VSS 0}", 1),
    (10.0, "{10.69 1e9 0 VSS 0}", 1),
    (10.0, "{10.7 1e9 0 VSS 0}", 0),
    (10.0, "{9.31 5.0 1 amp 0}", 1),
    (10.0, "{10.0 5.0 0 IBIAS 0}", 0),
    (10.0, "{12.0 1e9 0 VSS 0} {10.3 1e9 0 VSS 0}", 1),
    (10.0, "{10.3 1e9 0 VSS 0} {12.0 1e9 0 VSS 0}", 1),
])
def test_edge_riser_steps_past_other_nets(tmp_path, x, taken, clash):
    assert int(block_call(tmp_path, f"stimlayout::block_clashes {x} IBIAS {{{taken}}} 0.7")) == clash


@pytest.mark.parametrize("call", ["stimlayout::block_far_lane -4.5 {amp} VSS 2.1",
                                  "stimlayout::block_far_lane -4.5 {amp 2.5um} VSS 2.1",
                                  "stimlayout::block_runs_over 10.0 {amp 6.0 cact}"])
def test_garbled_positions_fail(tmp_path, call):
    with pytest.raises(magic.MagicError, match="is no position"):
        block_call(tmp_path, call)


def test_edge_riser_beside_a_garbled_riser_fails(tmp_path):
    with pytest.raises(magic.MagicError):
        block_call(tmp_path, "stimlayout::block_clashes 10.0 IBIAS {{ten 1e9 0 VSS 0}} 0.7")


# ----------------------------------------------------------------------------
# Order of the band's tracks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order, tracks", [
    ("", "VDD VSS amp cact gate"),
    ("gate", "VDD VSS gate amp cact"),
    ("gate amp", "VDD VSS gate amp cact"),
    ("amp gate", "VDD VSS amp gate cact"),
    ("cact gate amp", "VDD VSS cact gate amp"),
])
def test_track_order_puts_the_named_inner_nets_first(tmp_path, order, tracks):
    call = f"stimlayout::block_track_order {{VDD VSS}} {{gate cact amp}} {{{order}}}"
    assert block_call(tmp_path, call).split() == tracks.split()


@pytest.mark.parametrize("order, message", [
    ("mem", "net mem of the track order reaches no pin"),
    ("VSS", "port VSS stands in the order"),
    ("amp amp", "names a net twice"),
])
def test_a_bad_track_order_fails(tmp_path, order, message):
    with pytest.raises(magic.MagicError, match=message):
        block_call(tmp_path, f"stimlayout::block_track_order {{VDD VSS}} {{gate cact amp}} {{{order}}}")

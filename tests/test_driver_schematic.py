# ----------------------------------------------------------------------------
# test_driver_schematic.py    driver schematic against the sizes file
# ----------------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

import pytest

from stimlayout import driver_schematic, sizing, spice

ROOT      = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "xschem" / "driver.sch"
SYMBOL    = ROOT / "xschem" / "driver.sym"
SIZES     = ROOT / "sizing" / "sizes.toml"

PORTS = ["VDD", "VSS", "IIN", "VIN", "IBIAS", "WR", "EN", "OUT"]
KIT = "sky130_fd_pr__"
MIM_FF_PER_UM2 = 2.0
MIM_TOLERANCE = 0.02


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    """The driver netlisted by xschem as a subcircuit, with the OTA below it."""
    return sizing.netlist(SCHEMATIC, tmp_path_factory.mktemp("driver_netlist"))


def test_missing_symbol_fails(tmp_path):
    # A copy away from xschem/ cannot find ota.sym, so xschem leaves the OTA out.
    copy = tmp_path / "driver.sch"
    copy.write_text(SCHEMATIC.read_text())
    with pytest.raises(sizing.SimulationError, match="was not found"):
        sizing.netlist(copy, tmp_path / "run")


def cell_lines(text, cell):
    """Logical lines of one subcircuit, its .subckt line first."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    start = next(index for index, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{cell}\s", line + " "))
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    return lines[start:end]


def elements(netlist):
    """{name: (model, [nodes], {parameter: value})} of every element line of the driver."""
    found = {}
    for line in cell_lines(netlist.read_text(), "driver")[1:]:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        end = next((index for index, word in enumerate(words) if "=" in word), len(words))
        parameters = dict(re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", " ".join(words[end:])))
        found[words[0].upper()] = (words[end - 1], words[1:end - 1], {key.lower(): value for key, value in parameters.items()})
    return found


def sizes():
    with open(SIZES, "rb") as handle:
        return tomllib.load(handle)


# ----------------------------------------------------------------------------
# Ports and parts
# ----------------------------------------------------------------------------

def test_ports_follow_the_symbol(netlist):
    header = cell_lines(netlist.read_text(), "driver")[0].split()
    assert header[2:] == PORTS
    pins = re.findall(r"(?m)^B 5 .*\{name=(\w+) dir=\w+ sim_pinnumber=(\d+)\}$", SYMBOL.read_text())
    assert [name for name, _ in sorted(pins, key=lambda pin: int(pin[1]))] == PORTS
    assert 'format="@name @pinlist driver"' in SYMBOL.read_text()


def test_only_kit_devices_and_the_ota(netlist):
    for name, (model, nodes, parameters) in elements(netlist).items():
        assert name.startswith("X"), f"{name} is not a subcircuit call, so it is an ideal element"
        assert model.startswith(KIT) or model == "ota", f"{name} calls {model}"
        assert parameters.get("m", "1") == "1" and parameters.get("mult", "1") == "1", f"{name} carries a multiplier"
    calls = [name for name, (model, _, _) in elements(netlist).items() if model == "ota"]
    assert calls == ["X1"]


@pytest.mark.parametrize("name, device, pins", [
    ("M1", "nfet_g5v0d10v5", ["vd", "gate", "VSS", "VSS"]),
    ("M2", "nfet_g5v0d10v5", ["OUT", "casc", "vd", "VSS"]),
])
def test_pair_follows_the_sizes_file(netlist, name, device, pins):
    wanted = sizes()["device"][name]
    model, nodes, parameters = elements(netlist)[f"X{name}"]
    assert model == KIT + wanted["device"] == KIT + device
    assert nodes == pins
    assert float(parameters["w"]) == pytest.approx(float(wanted["w"]))
    assert float(parameters["l"]) == pytest.approx(float(wanted["l"]))
    assert int(parameters["nf"]) == int(wanted["fingers"])


@pytest.mark.parametrize("nets, entry", [(["mem", "VSS"], "cmem_pf"), (["amp", "vd"], "cc_pf")],
                         ids=["cmem", "cc"])
def test_capacitors_follow_the_sizes_file(netlist, nets, entry):
    units = [(nodes, parameters) for model, nodes, parameters in elements(netlist).values()
             if model == KIT + "cap_mim_m3_1" and nodes == nets]
    assert units, f"no MIM unit between {nets}"
    total_pf = sum(float(parameters["w"]) * float(parameters["l"]) for _, parameters in units) * MIM_FF_PER_UM2 / 1000
    assert total_pf == pytest.approx(float(sizes()["operating"][entry]), rel=MIM_TOLERANCE)
    # equal units, so that Cmem and Cc can share one common-centroid array
    assert len({(parameters["w"], parameters["l"]) for _, parameters in units}) == 1


def test_every_mim_unit_is_cmem_cc_active_or_tie(netlist):
    placed = [nodes for model, nodes, _ in elements(netlist).values() if model == KIT + "cap_mim_m3_1"]
    assert all(nodes in (["mem", "VSS"], ["amp", "vd"], ["cact", "VSS"], ["mem_tie", "VSS"]) for nodes in placed)
    assert placed.count(["cact", "VSS"]) == driver_schematic.Lead().active_units
    assert placed.count(["mem_tie", "VSS"]) == driver_schematic.Lead().tie_units == 3


def test_cmem_switch_and_dummy(netlist):
    # Apart from M1's gate, only the gate-side switch and its dummy touch the
    # Cmem net, and both are NMOS.
    on_cmem = {name: value for name, value in elements(netlist).items()
               if "fet" in value[0] and "gate" in (value[1][0], value[1][2])}
    assert sorted(on_cmem) == ["XMSDUM", "XMSMEM"]
    assert all(model == KIT + "nfet_g5v0d10v5" for model, _, _ in on_cmem.values())

    model, nodes, parameters = on_cmem["XMSMEM"]
    assert sorted([nodes[0], nodes[2]]) == ["gate", "mem_tie"]
    assert nodes[1] == "wr_mem"
    assert (float(parameters["w"]), float(parameters["l"])) == (0.84, 0.5)
    model, nodes, parameters = on_cmem["XMSDUM"]
    assert nodes[0] == nodes[2] == "gate"
    assert nodes[1] == "wr_dum"
    assert (float(parameters["w"]), float(parameters["l"])) == (0.42, 0.5)


def test_cmem_switch_is_a_t_tied_to_vin(netlist):
    # amp reaches the gate-side switch only through mem_tie, which the tie
    # holds at VIN while wr_dum is high.
    found = elements(netlist)
    on_tie = {name: (model, nodes, parameters) for name, (model, nodes, parameters) in found.items()
              if "fet" in model and "mem_tie" in (nodes[0], nodes[2])}
    assert sorted(on_tie) == ["XMSAMP", "XMSMEM", "XMSTIE"]
    assert all(model == KIT + "nfet_g5v0d10v5" and nodes[3] == "VSS" for model, nodes, _ in on_tie.values())

    ends = {name: ({nodes[0], nodes[2]} - {"mem_tie"}, nodes[1]) for name, (_, nodes, _) in on_tie.items()}
    assert ends == {"XMSAMP": ({"amp"}, "wr_mem"), "XMSMEM": ({"gate"}, "wr_mem"), "XMSTIE": ({"VIN"}, "wr_dum")}
    for name in ("XMSAMP", "XMSTIE"):
        parameters = on_tie[name][2]
        assert (float(parameters["w"]), float(parameters["l"])) == (0.42, 0.5), name

    assert mim_pf(netlist, ["mem_tie", "VSS"]) == pytest.approx(3 * driver_schematic.UNIT_PF, rel=MIM_TOLERANCE)

    # no channel joins amp to gate directly
    assert not [name for name, (model, nodes, _) in found.items()
                if "fet" in model and {nodes[0], nodes[2]} == {"amp", "gate"}]


def test_active_capacitor_follows_amp_during_a_write(netlist):
    found = elements(netlist)
    on_cact = {name: (model.removeprefix(KIT), nodes[1], parameters) for name, (model, nodes, parameters) in found.items()
               if "fet" in model and {nodes[0], nodes[2]} == {"amp", "cact"}}
    assert sorted((model, gate) for model, gate, _ in on_cact.values()) == [
        ("nfet_g5v0d10v5", "en_a"), ("nfet_g5v0d10v5", "wr_mem"), ("pfet_g5v0d10v5", "en_b")]
    parameters = on_cact["XMSCW"][2]
    assert (float(parameters["w"]), float(parameters["l"])) == (0.42, 0.5)


def test_no_precharge_leaves_the_active_capacitor_floating():
    text = driver_schematic.schematic_text(compensation="lead", lead=driver_schematic.Lead(precharge=False))
    assert "MSCW" not in text
    assert "MSCW" in driver_schematic.schematic_text(compensation="lead", lead=driver_schematic.Lead())


def test_input_swap(netlist):
    # switch nodes as an unordered pair, with the control net
    pairs = {(frozenset([nodes[0], nodes[2]]), nodes[1]) for model, nodes, _ in elements(netlist).values()
             if model == KIT + "nfet_g5v0d10v5"}
    setup, active = "wr_mem", "wr_act"
    assert (frozenset(["vd", "inp"]), setup) in pairs
    assert (frozenset(["VIN", "inn"]), setup) in pairs
    assert (frozenset(["VIN", "inp"]), active) in pairs
    assert (frozenset(["vd", "inn"]), active) in pairs
    assert elements(netlist)["X1"][1] == ["VDD", "VSS", "inp", "inn", "amp", "IBIAS"]


def test_hold_clamp_is_a_nor_of_wr_mem_and_en(netlist):
    # amp is clamped only while the Cmem switch gate and EN are both low, so
    # the clamp never fights the OTA in setup or in the active phase.
    found = elements(netlist)
    model, nodes, _ = found["XMSHOLD"]
    assert model == KIT + "nfet_g5v0d10v5"
    assert sorted([nodes[0], nodes[2]]) == ["amp", "clamp"]
    hold = nodes[1]

    def touching(kind, net):
        return {name: value[1] for name, value in found.items()
                if value[0] == KIT + kind and net in (value[1][0], value[1][2])}

    pull_down = touching("nfet_g5v0d10v5", hold)
    assert sorted(nodes[1] for nodes in pull_down.values()) == ["EN", "wr_mem"]
    assert all({nodes[0], nodes[2]} == {hold, "VSS"} for nodes in pull_down.values())

    # two PMOS in series from VDD, one gated by each input
    (lower,) = touching("pfet_g5v0d10v5", hold).values()
    middle = lower[2] if lower[0] == hold else lower[0]
    (upper,) = [nodes for model, nodes, _ in found.values()
                if model == KIT + "pfet_g5v0d10v5" and {nodes[0], nodes[2]} == {middle, "VDD"}]
    assert sorted([upper[1], lower[1]]) == ["EN", "wr_mem"]


def test_clamp_is_a_diode_only_in_the_hold(netlist):
    found = elements(netlist)
    model, nodes, parameters = found["XMCLAMP"]
    assert model == KIT + "nfet_g5v0d10v5"
    assert nodes[:3] == ["clamp", "clamp", "VSS"]

    # The clamp node is pulled to VSS by WR (through wr_mem) or EN, never left
    # floating, and MSHOLD alone joins it to amp.
    assert [name for name, (_, nodes, _) in found.items() if "amp" in nodes[:3:2] and "clamp" in nodes[:3:2]] == \
        ["XMSHOLD"]
    pull_down = {name: nodes for name, (model, nodes, _) in found.items()
                 if model == KIT + "nfet_g5v0d10v5" and name not in ("XMSHOLD", "XMCLAMP")
                 and "clamp" in (nodes[0], nodes[2])}
    assert sorted(nodes[1] for nodes in pull_down.values()) == ["EN", "wr_mem"]
    assert all({nodes[0], nodes[2]} == {"clamp", "VSS"} for nodes in pull_down.values())


def test_active_polarity_is_the_inverse_of_wr_mem(netlist):
    found = elements(netlist)
    inverter = {model: nodes for model, nodes, _ in found.values() if nodes[0] == "wr_act"}
    assert inverter[KIT + "nfet_g5v0d10v5"][1:3] == ["wr_mem", "VSS"]
    assert inverter[KIT + "pfet_g5v0d10v5"][1:3] == ["wr_mem", "VDD"]


# ----------------------------------------------------------------------------
# Switch order at the end of a write
# ----------------------------------------------------------------------------

DECK = """{title}
.lib "{models}" {process}
.include "{netlist}"
.temp {temp}
{options}
vsupply  vdd  0    {vdd}
vref     vin  0    0.3
{sources}
{instances}
.tran {tran}
.control
set num_threads = 1
run
{measures}
.endc
.end
"""


def driver_deck(title, process, netlist, temp, vdd, sources, instances, tran, measures, options=""):
    """A deck of driver instances at one corner, with the kit's models."""
    return DECK.format(title=title, models=spice.kit_models(), process=process, netlist=netlist, temp=temp,
                       vdd=vdd, options=options, sources=sources, instances=instances, tran=tran, measures=measures)


ORDER_SOURCES = "ven      en   0    0"
ORDER_TRAN    = "0.1n 300n 0 0.02n"

# Each edge time gets a driver of its own, with its own DAC, line and load.
INSTANCE = """ibias_{tag}  vdd  ibias_{tag}  100n
idac_{tag}   0    iin_{tag}    pwl(0 0 10n 100u 200n 100u {stop} 0)
cline_{tag}  iin_{tag}  0      0.5p
rload_{tag}  vdd  out_{tag}    10k
vwr_{tag}    wr_{tag}   0      pwl(0 0 10n {vdd} 200n {vdd} {stop} 0)
x{tag}  vdd 0 iin_{tag} vin ibias_{tag} wr_{tag} en out_{tag}  driver
"""

MEASURES = """meas tran mem_off_{tag} when v(x{tag}.wr_mem) = {half} fall=1
meas tran dummy_on_{tag} when v(x{tag}.wr_dum) = {half} rise=1
meas tran iin_off_{tag} when v(x{tag}.wr_iin) = {half} fall=1
echo "mem_off_{tag}_s = $&mem_off_{tag}"
echo "dummy_on_{tag}_s = $&dummy_on_{tag}"
echo "iin_off_{tag}_s = $&iin_off_{tag}"
"""

FALLS_NS = (1, 20)


@pytest.mark.parametrize("process, vdd, temp", [("tt", 3.3, 27), ("ss", 3.135, 85), ("ff", 3.465, -40)],
                         ids=["tt", "ss_hot", "ff_cold"])
def test_cmem_switch_opens_before_the_dac_switch(netlist, tmp_path, process, vdd, temp):
    tags = [f"fall{fall}" for fall in FALLS_NS]
    instances = "".join(INSTANCE.format(tag=tag, vdd=vdd, stop=200e-9 + fall * 1e-9) for tag, fall in zip(tags, FALLS_NS))
    measures = "".join(MEASURES.format(tag=tag, half=vdd / 2) for tag in tags)
    deck = driver_deck("driver switch order", process, netlist, temp, vdd, ORDER_SOURCES, instances, ORDER_TRAN,
                       measures)
    names = [f"{event}_{tag}_s" for tag in tags for event in ("mem_off", "dummy_on", "iin_off")]
    found = spice.run(deck, tmp_path, names, "order.sp")

    for tag in tags:
        mem_off, dummy_on, iin_off = (found[f"{event}_{tag}_s"][0] for event in ("mem_off", "dummy_on", "iin_off"))
        print(f"{process} {tag}: series switches off {mem_off * 1e9 - 200:.2f} ns, dummy and tie on "
              f"{dummy_on * 1e9 - 200:.2f} ns, DAC switch off {iin_off * 1e9 - 200:.2f} ns after WR starts to fall")
        assert mem_off < dummy_on < iin_off, tag
        assert iin_off - mem_off > 2e-9, tag


# ----------------------------------------------------------------------------
# Start of the active phase after a long hold
# ----------------------------------------------------------------------------

EDGE_SOURCES = """vwr      wr   0    pwl(0 0 1u 0 1.002u {vdd} 21.002u {vdd} 21.004u 0)
ven      en   0    pwl(0 0 {enable} 0 {enable_high} {vdd})"""

EDGE_INSTANCE = """ibias_{tag}  vdd  ibias_{tag}  100n
idac_{tag}   0    iin_{tag}    pwl(0 0 1u 0 1.002u {current} 21.002u {current} 21.004u 0)
cline_{tag}  iin_{tag}  0      0.5p
vload_{tag}  vdd  load_{tag}   0
rload_{tag}  load_{tag}  out_{tag}  10k
x{tag}  vdd 0 iin_{tag} vin ibias_{tag} wr en out_{tag}  driver
.ic v(x{tag}.gate)=0 v(x{tag}.mem)=0 v(x{tag}.cact)=0
"""

EDGE_MEASURES = """meas tran final_{tag} find i(vload_{tag}) at={stop}
meas tran peak_{tag} max i(vload_{tag}) from={enable} to={stop}
let error_{tag} = abs(i(vload_{tag}) / final_{tag} - 1)
meas tran settled_{tag} when error_{tag} = 0.01 cross=last from={enable}
let overshoot_{tag} = (peak_{tag} / final_{tag} - 1) * 100
let settle_{tag} = (settled_{tag} - {enable}) * 1e6
echo "overshoot_{tag}_pct = $&overshoot_{tag}"
echo "settle_{tag}_us = $&settle_{tag}"
"""

HOLD_US = 50
READ_US = 5
OVERSHOOT_PCT = 5


@pytest.mark.parametrize("process, vdd, temp", [("tt", 3.3, 27), ("ss", 3.135, 85), ("ff", 3.465, -40)],
                         ids=["tt", "ss_hot", "ff_cold"])
def test_active_phase_starts_cleanly_after_a_hold(netlist, tmp_path, process, vdd, temp):
    # After the hold amp rests on the clamp, so EN must neither kick M2 on
    # hard nor leave it slewing past the 5 us at which the rows read Iout.
    enable = (21.004 + HOLD_US) * 1e-6
    stop = enable + 30e-6
    currents = {"i10": 10e-6, "i250": 250e-6}
    instances = "".join(EDGE_INSTANCE.format(tag=tag, current=current) for tag, current in currents.items())
    measures = "".join(EDGE_MEASURES.format(tag=tag, enable=enable, stop=stop) for tag in currents)
    sources = EDGE_SOURCES.format(vdd=vdd, enable=enable, enable_high=enable + 2e-9)
    deck = driver_deck("driver EN edge after a hold", process, netlist, temp, vdd, sources, instances,
                       f"10n {stop} 0 100n", measures, options=".option gmin=1e-15 reltol=1e-5")
    names = [f"{figure}_{tag}_{unit}" for tag in currents for figure, unit in (("overshoot", "pct"), ("settle", "us"))]
    found = spice.run(deck, tmp_path, names, "edge.sp")

    for tag in currents:
        overshoot, settle = found[f"overshoot_{tag}_pct"][0], found[f"settle_{tag}_us"][0]
        print(f"{process} {tag}: overshoot {overshoot:.2f} %, within 1 % of the final current from {settle:.2f} us after EN")
        assert overshoot < OVERSHOOT_PCT, tag
        assert 0 < settle < READ_US, tag


def test_schematic_is_drawn_from_the_sizes_file():
    assert driver_schematic.SCHEMATIC.read_text() == driver_schematic.schematic_text()


def test_garbled_sizes_file_fails(tmp_path):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text("[operating]\ncmem_pf = 2\n")
    with pytest.raises(driver_schematic.DriverSchematicError, match="cannot give"):
        driver_schematic.schematic_text(sizes)


def test_missing_ota_pin_fails(tmp_path):
    symbol = tmp_path / "ota.sym"
    symbol.write_text(driver_schematic.OTA_SYMBOL.read_text().replace("name=IBIAS", "name=IREF"))
    with pytest.raises(driver_schematic.DriverSchematicError, match="expected"):
        driver_schematic.schematic_text(ota_symbol=symbol)


# ----------------------------------------------------------------------------
# Lead compensation
# ----------------------------------------------------------------------------

# res_xhigh_po from the kit model: 2 kOhm per square on the effective width,
# and one head at each end
SHEET_OHMS         = 2000
LENGTH_TRIM_UM     = 0.0592
HEAD_OHMS          = 188.2
RESISTOR_TOLERANCE = 0.03

PURE_LEAD = driver_schematic.Lead(length_um=5, segments=1, miller_units=0, active_units=10, setup_units=20)


def lead_netlist(tmp_path_factory, lead):
    run = tmp_path_factory.mktemp("lead_netlist")
    schematic = run / "driver.sch"
    schematic.write_text(driver_schematic.schematic_text(compensation="lead", lead=lead))
    return sizing.netlist(schematic, run, library=SCHEMATIC.parent)


@pytest.fixture(scope="module")
def lead(tmp_path_factory):
    return lead_netlist(tmp_path_factory, driver_schematic.Lead())


@pytest.fixture(scope="module")
def pure_lead(tmp_path_factory):
    return lead_netlist(tmp_path_factory, PURE_LEAD)


# Variants tried against a DAC that stops before the Cmem switch opens
@pytest.fixture(scope="module")
def gate_cc(tmp_path_factory):
    return lead_netlist(tmp_path_factory, driver_schematic.Lead(miller_node="gate"))


@pytest.fixture(scope="module")
def switched_cc(tmp_path_factory):
    return lead_netlist(tmp_path_factory, driver_schematic.Lead(miller_switch=True))


@pytest.fixture(scope="module")
def drain_clamp(tmp_path_factory):
    return lead_netlist(tmp_path_factory, driver_schematic.Lead(drain_clamp=1))


def mim_pf(netlist, nets):
    units = [parameters for model, nodes, parameters in elements(netlist).values()
             if model == KIT + "cap_mim_m3_1" and nodes == nets]
    return sum(float(parameters["w"]) * float(parameters["l"]) for parameters in units) * MIM_FF_PER_UM2 / 1000


def resistor_chain(netlist):
    """Kit resistors from gate onwards as [(name, nodes, length)], and the net at the far end."""
    left = {name: (nodes, float(parameters["l"])) for name, (model, nodes, parameters) in elements(netlist).items()
            if model == KIT + "res_xhigh_po_0p35"}
    chain, net = [], "gate"
    while steps := [name for name, (nodes, _) in left.items() if net in nodes[:2]]:
        assert len(steps) == 1, f"{net} branches into {steps}"
        nodes, length = left.pop(steps[0])
        chain.append((steps[0], nodes, length))
        net = nodes[1] if nodes[0] == net else nodes[0]
    assert not left, f"{sorted(left)} lie outside the chain from gate"
    return chain, net


def test_default_lead_keeps_cc_and_puts_a_resistor_before_cmem(lead):
    chain, end = resistor_chain(lead)
    assert end == "mem"
    assert len(chain) == 8
    assert all(nodes[2] == "VSS" and length == 10 for _, nodes, length in chain)
    assert mim_pf(lead, ["mem", "VSS"]) == pytest.approx(float(sizes()["operating"]["cmem_pf"]), rel=MIM_TOLERANCE)
    assert mim_pf(lead, ["amp", "vd"]) == pytest.approx(float(sizes()["operating"]["cc_pf"]), rel=MIM_TOLERANCE)
    assert mim_pf(lead, ["gate", "VSS"]) == 0
    assert mim_pf(lead, ["cact", "VSS"]) == pytest.approx(5 * driver_schematic.UNIT_PF, rel=MIM_TOLERANCE)


@pytest.mark.parametrize("which", ["lead", "pure_lead", "gate_cc", "switched_cc", "drain_clamp"])
def test_lead_adds_no_diffusion_on_the_stored_nets(request, which):
    netlist = request.getfixturevalue(which)
    stored = {"gate", "mem"} | {f"lead{index}" for index in range(1, 40)}
    on_stored = sorted(name for name, (model, nodes, _) in elements(netlist).items()
                       if "fet" in model and stored & {nodes[0], nodes[2]})
    assert on_stored == ["XMSDUM", "XMSMEM"]
    assert all(model.startswith(KIT) or model == "ota" for model, _, _ in elements(netlist).values())


def test_pure_lead_switches_its_capacitors_by_phase(pure_lead):
    found = elements(pure_lead)
    assert mim_pf(pure_lead, ["amp", "vd"]) == 0
    assert mim_pf(pure_lead, ["cact", "VSS"]) == pytest.approx(10 * driver_schematic.UNIT_PF, rel=MIM_TOLERANCE)
    assert mim_pf(pure_lead, ["cset", "VSS"]) == pytest.approx(20 * driver_schematic.UNIT_PF, rel=MIM_TOLERANCE)

    # (device, gate) of each switch, closed while EN is high for cact, with its
    # precharge during a write, and while EN is low for cset
    switches = {net: sorted((model.removeprefix(KIT)[:4], nodes[1]) for model, nodes, _ in found.values()
                            if "fet" in model and {nodes[0], nodes[2]} == {"amp", net})
                for net in ("cact", "cset")}
    assert switches["cact"] == [("nfet", "en_a"), ("nfet", "wr_mem"), ("pfet", "en_b")]
    assert switches["cset"] == [("nfet", "en_b"), ("pfet", "en_a")]


def test_lead_resistance_against_the_sheet_resistance(lead, tmp_path):
    chain, _ = resistor_chain(lead)
    names = {name for name, _, _ in chain}
    lines = [line for line in cell_lines(lead.read_text(), "driver") if line.split() and line.split()[0].upper() in names]
    assert len(lines) == len(chain)
    deck = "\n".join([
        "lead resistor",
        *(line.replace(" gate ", " a ").replace(" mem ", " b ").replace(" VSS ", " 0 ") for line in lines),
        "vtest a 0 0.1",
        "vsense b 0 0",
        ".control",
        "set num_threads = 1",
        "op",
        "let ohms = 0.1 / i(vsense)",
        'echo "ohms = $&ohms"',
        ".endc",
        ".end",
    ])
    found = spice.run(spice.with_models(deck), tmp_path, ("ohms",), "lead.sp")

    width = 0.35 - 0.056 - 0.0672 * (0.69 - 0.35)
    head = HEAD_OHMS / (width + 1.41)
    expected = sum(SHEET_OHMS * (length - LENGTH_TRIM_UM) / width + 2 * head for _, _, length in chain)
    print(f"lead resistor {found['ohms'][0] / 1e3:.1f} kOhm, hand {expected / 1e3:.1f} kOhm")
    assert found["ohms"][0] == pytest.approx(expected, rel=RESISTOR_TOLERANCE)


@pytest.mark.parametrize("field, inside, past", [
    ("segments", 40, 41),
    ("segments", 0, -1),
    ("length_um", 0.5, 0.49),
    ("length_um", 100, 100.1),
    ("active_units", driver_schematic.MAX_UNITS, driver_schematic.MAX_UNITS + 1),
    ("setup_units", 0, -1),
    ("miller_units", 0, -1),
    ("drain_clamp", driver_schematic.MAX_CLAMPS, driver_schematic.MAX_CLAMPS + 1),
    ("drain_clamp", 0, -1),
    ("tie_units", driver_schematic.MAX_UNITS, driver_schematic.MAX_UNITS + 1),
    ("tie_units", 0, -1),
])
def test_lead_limits(field, inside, past):
    driver_schematic.schematic_text(compensation="lead", lead=driver_schematic.Lead(**{field: inside}))
    with pytest.raises(driver_schematic.DriverSchematicError, match="outside"):
        driver_schematic.schematic_text(compensation="lead", lead=driver_schematic.Lead(**{field: past}))


@pytest.mark.parametrize("compensation, lead, match", [
    ("nulling", None, "compensation"),
    ("miller", driver_schematic.Lead(), "Miller"),
    ("lead", driver_schematic.Lead(resistor="res_generic_po"), "resistor"),
    ("lead", driver_schematic.Lead(active_node="vd"), "node"),
    ("lead", driver_schematic.Lead(miller_node="vd"), "Cc node"),
    ("lead", driver_schematic.Lead(miller_node="gate", miller_switch=True), "Cc switch"),
])
def test_bad_compensation_fails(compensation, lead, match):
    with pytest.raises(driver_schematic.DriverSchematicError, match=match):
        driver_schematic.schematic_text(compensation=compensation, lead=lead)


def test_command_line_rejects_a_bad_lead(tmp_path, capsys):
    out = tmp_path / "driver.sch"
    assert driver_schematic.main(["--out", str(out), "--compensation", "lead", "--segments", "41"]) == 1
    assert not out.exists()
    assert "outside" in capsys.readouterr().err
    assert driver_schematic.main(["--out", str(out), "--compensation", "miller", "--segments", "4"]) == 1
    assert "Miller" in capsys.readouterr().err
    assert driver_schematic.main(["--out", str(out), "--compensation", "lead"]) == 0
    assert out.read_text() == driver_schematic.schematic_text(compensation="lead", lead=driver_schematic.Lead())


def test_tie_units_of_zero_leave_the_tie_switch_alone():
    text = driver_schematic.schematic_text(compensation="lead", lead=driver_schematic.Lead(tie_units=0))
    assert "CTIE" not in text
    assert len(re.findall(r"lab=mem_tie\}", text)) == 3


def test_segments_of_zero_put_cmem_on_the_gate():
    text = driver_schematic.schematic_text(compensation="lead", lead=driver_schematic.Lead(segments=0))
    assert "RLEAD" not in text and "lab=mem}" not in text
    assert len(re.findall(r"name=CMEM\d+ ", text)) == 20


# ----------------------------------------------------------------------------
# Variants against an early DAC stop
# ----------------------------------------------------------------------------

def switches_on(netlist, net):
    """{(other terminal, gate)} of every transistor whose channel touches net."""
    return {(nodes[2] if nodes[0] == net else nodes[0], nodes[1]) for model, nodes, _ in elements(netlist).values()
            if "fet" in model and net in (nodes[0], nodes[2])}


def test_gate_cc_moves_its_plate_from_vd_to_vin(gate_cc):
    assert mim_pf(gate_cc, ["gate", "ccb"]) == pytest.approx(float(sizes()["operating"]["cc_pf"]), rel=MIM_TOLERANCE)
    assert mim_pf(gate_cc, ["amp", "vd"]) == 0
    assert switches_on(gate_cc, "ccb") == {("vd", "wr_mem"), ("VIN", "wr_act")}

    # The hold clamp and its pull-down wait for the DAC switch gate.
    found = elements(gate_cc)
    assert found["XMHN1"][1][1] == found["XMHP1"][1][1] == found["XMCLW"][1][1] == "wr_iin"


def test_switched_cc_leaves_amp_on_its_own_inverter(switched_cc):
    found = elements(switched_cc)
    assert mim_pf(switched_cc, ["cctop", "vd"]) == pytest.approx(float(sizes()["operating"]["cc_pf"]),
                                                                  rel=MIM_TOLERANCE)
    assert switches_on(switched_cc, "cctop") == {("amp", "wr_cc"), ("amp", "wr_act")}
    inverter = {model.removeprefix(KIT)[:4]: nodes for model, nodes, _ in found.values()
                if "fet" in model and nodes[0] == "wr_cc"}
    assert inverter["nfet"][1:3] == ["wr_b", "VSS"] and inverter["pfet"][1:3] == ["wr_b", "VDD"]
    assert found["XMHN1"][1][1] == "wr_mem"


def test_drain_clamp_feeds_vd_from_vdd_while_writing(drain_clamp):
    found = elements(drain_clamp)
    assert found["XMVCL"][1][:3] == ["vcl_d", "vcl_b", "vd"]
    assert found["XMVCD"][0] == KIT + "pfet_g5v0d10v5" and found["XMVCD"][1][:3] == ["vcl_d", "wr_b", "VDD"]
    assert found["XMVCB"][1][:3] == ["vcl_b", "vcl_b", "VIN"]
    assert switches_on(drain_clamp, "vcl_b") >= {("VSS", "wr_act")}
    assert float(found["XMVCL"][2]["w"]) == float(found["XMVCB"][2]["w"])


def test_switched_cc_leaves_amp_before_the_cmem_switch_opens(switched_cc, tmp_path):
    tags = [f"fall{fall}" for fall in FALLS_NS]
    vdd = 3.3
    instances = "".join(INSTANCE.format(tag=tag, vdd=vdd, stop=200e-9 + fall * 1e-9) for tag, fall in zip(tags, FALLS_NS))
    measures = "".join(f"meas tran cc_off_{tag} when v(x{tag}.wr_cc) = {vdd / 2} fall=1\n"
                       f"meas tran mem_off_{tag} when v(x{tag}.wr_mem) = {vdd / 2} fall=1\n"
                       f'echo "cc_off_{tag}_s = $&cc_off_{tag}"\necho "mem_off_{tag}_s = $&mem_off_{tag}"\n'
                       for tag in tags)
    deck = driver_deck("driver switch order", "tt", switched_cc, 27, vdd, ORDER_SOURCES, instances, ORDER_TRAN,
                       measures)
    found = spice.run(deck, tmp_path, [f"{event}_{tag}_s" for tag in tags for event in ("cc_off", "mem_off")],
                      "order.sp")
    for tag in tags:
        cc_off, mem_off = found[f"cc_off_{tag}_s"][0], found[f"mem_off_{tag}_s"][0]
        print(f"tt {tag}: Cc switch off {cc_off * 1e9 - 200:.2f} ns, Cmem switch off {mem_off * 1e9 - 200:.2f} ns "
              "after WR starts to fall")
        assert cc_off < mem_off, tag

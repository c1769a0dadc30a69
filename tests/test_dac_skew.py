# ----------------------------------------------------------------------------
# test_dac_skew.py    closed-form charge error of an early DAC stop
# ----------------------------------------------------------------------------

import dataclasses
import importlib.util
import math
import re

import pytest

from benchutil import ROOT, corner_header, driver_netlist
from stimlayout import dac_skew, devices, spice
from stimlayout.dac_skew import SetupPoint, SkewError, kick

DECK = ROOT / "benches" / "transfer.sp"

_spec = importlib.util.spec_from_file_location("transfer_fit", ROOT / "benches" / "transfer_fit.py")
transfer_fit = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(transfer_fit)

# A setup point near the driver's at 100 uA: gm/Id 12, k 0.9545
POINT = SetupPoint(current=100e-6, gm=1.2e-3, gds=0.1e-3, c_drain=1.6e-12, c_drain_node=1.05e-12,
                   c_node=1.1e-12, c_node_drain=1.05e-12, c_gate=66e-15, c_gate_node=66e-15,
                   c_gate_drain=15e-15, c_memory=2e-12, r_lead=600e3)


def follow(point):
    return point.c_node_drain / point.c_node


def load(point):
    return point.c_drain - point.c_drain_node * follow(point)


def slope(point):
    return (follow(point) * point.gm + point.gds) / point.current


# ----------------------------------------------------------------------------
# Closed form
# ----------------------------------------------------------------------------

def test_no_time_leaves_no_error():
    result = kick(POINT, 0.0)
    assert result == dac_skew.Kick(0.0, 0.0, 0.0, 0.0, 0.0)


def test_short_stop_discharges_vd_linearly():
    # Before M1 turns off, VD falls as I t / C and the node by k of that
    seconds = 1e-13
    result = kick(POINT, seconds)
    assert result.drain == pytest.approx(-POINT.current * seconds / load(POINT), rel=1e-3)
    assert result.node == pytest.approx(follow(POINT) * result.drain, rel=1e-12)


def test_long_stop_turns_m1_off():
    # The square law reaches zero current 2 / a below its operating point
    result = kick(POINT, 1e-6)
    assert 2 / slope(POINT) < dac_skew.VIN
    assert result.drain == pytest.approx(-2 / slope(POINT), rel=1e-3)


def seconds_for(point, fall):
    """The time after which the closed form gives VD a fall of exactly fall."""
    a = slope(point)
    x = fall * a / (1 - fall * a / 2)
    return x * load(point) / (a * point.current)


@pytest.mark.parametrize("share, capped", [(0.999, False), (1.001, True)], ids=["under", "past"])
def test_vd_stops_at_vss(share, capped):
    # With gm/Id of 4, M1 would need 0.45 V to turn off, more than VD has
    point = dataclasses.replace(POINT, gm=0.4e-3)
    seconds = seconds_for(point, dac_skew.VIN * share)
    result = kick(point, seconds)
    assert result.drain == pytest.approx(-dac_skew.VIN * (1 if capped else share), rel=1e-9)


def test_charge_divides_with_cmem():
    # With no current through the lead resistor, the gate's charge, less the
    # part that returns with VD, shares with Cmem.
    point = dataclasses.replace(POINT, r_lead=1e30)
    result = kick(point, 5e-9)
    charge = point.c_gate_node * result.node - point.c_gate_drain * result.drain
    assert result.memory == pytest.approx(0, abs=1e-20)
    assert result.stored == pytest.approx(charge / (point.c_memory + point.c_gate), rel=1e-9)
    assert result.error == pytest.approx(point.gm / point.current * result.stored, rel=1e-12)


def test_cmem_follows_the_mean_fall_through_the_resistor():
    # On a short stop VD falls linearly, so the node's mean fall is half its last
    seconds = 1e-13
    result = kick(POINT, seconds)
    expected = result.node / 2 * seconds / (POINT.r_lead * POINT.c_memory)
    assert result.memory == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("field, value", [
    ("gm", 0.0),
    ("current", -1e-6),
    ("c_memory", math.nan),
    ("r_lead", math.inf),
    ("c_node_drain", 1.1e-12),
    ("c_drain_node", 1.7e-12),
])
def test_garbled_point_fails(field, value):
    with pytest.raises(SkewError):
        kick(dataclasses.replace(POINT, **{field: value}), 5e-9)


def test_dac_stopping_after_the_switch_fails():
    with pytest.raises(SkewError, match="after"):
        kick(POINT, -1e-9)


def test_gain_error_of_the_fitted_line():
    # The least-squares slope through the read currents, less one
    points = [dataclasses.replace(POINT, current=current, gm=current * gm_id)
              for current, gm_id in ((10e-6, 18.0), (130e-6, 12.0), (250e-6, 9.0))]
    seconds = 5e-9
    written = [point.current for point in points]
    read = [point.current * (1 + kick(point, seconds).error) for point in points]
    mean_in, mean_out = sum(written) / 3, sum(read) / 3
    slope = (sum((a - mean_in) * (b - mean_out) for a, b in zip(written, read))
             / sum((a - mean_in) ** 2 for a in written))
    assert dac_skew.gain_error_pct(points, seconds) == pytest.approx((slope - 1) * 100, rel=1e-9)
    assert dac_skew.gain_error_pct(points, 0.0) == pytest.approx(0, abs=1e-9)
    with pytest.raises(SkewError, match="three"):
        dac_skew.gain_error_pct(points[:2], seconds)


@pytest.mark.parametrize("simulated, estimate, inside", [
    (1.99, 1.0, True), (2.01, 1.0, False),
    (1.0, 1.99, True), (1.0, 2.01, False),
    (-7.0, -3.6, True), (-7.0, -3.4, False),
    (-1.0, 1.0, False), (0.0, 1.0, False), (1.0, 0.0, False),
])
def test_agreement_within_a_factor(simulated, estimate, inside):
    assert dac_skew.agrees(simulated, estimate) is inside


@pytest.mark.parametrize("simulated, estimate, factor", [(math.nan, 1.0, 2.0), (1.0, math.inf, 2.0), (1.0, 1.0, 1.0)])
def test_agreement_refuses_what_it_cannot_compare(simulated, estimate, factor):
    with pytest.raises(SkewError):
        dac_skew.agrees(simulated, estimate, factor)


def test_opening_delay():
    # The DAC ramps off over 1 ns from skew_ns after WR starts to fall
    assert dac_skew.opening_delay(27.6e-9, 20e-9, -10) == pytest.approx(17.1e-9, rel=1e-12)
    assert dac_skew.opening_delay(27.6e-9, 20e-9, 10) == pytest.approx(-2.9e-9, rel=1e-12)


# ----------------------------------------------------------------------------
# Figures of the capacitance deck
# ----------------------------------------------------------------------------

def printed(current=100e-6):
    """Figures of one current as the capacitance deck prints them, with a plain amp, gate and VD."""
    values = {"m1_gm": 1.2e-3, "m1_id": current, "m1_gds": 0.1e-3,
              "c_vd_drain": 1.6e-12, "c_amp_drain": -1.04e-12, "c_gate_drain": -15e-15, "c_mem_drain": 0.0,
              "c_vd_node": -1.06e-12, "c_amp_node": 1.04e-12, "c_gate_node": 66e-15, "c_mem_node": 0.0,
              "c_gate_gate": 66e-15, "c_mem_memory": 2e-12, "g_mem_gate": -1 / 600e3}
    return {f"{name}0": [value] for name, value in values.items()}


def test_point_from_the_printed_figures():
    point = dac_skew.point_from(printed(), 0, 100e-6, ("amp", "gate"), ("vd",))
    assert point.c_drain == pytest.approx(1.6e-12)
    assert point.c_drain_node == pytest.approx(1.06e-12)
    assert point.c_node == pytest.approx(1.106e-12)
    assert point.c_node_drain == pytest.approx(1.055e-12)
    assert point.c_gate_drain == pytest.approx(15e-15)
    assert point.r_lead == pytest.approx(600e3)


def test_missing_figure_fails():
    found = printed()
    del found["c_gate_gate0"]
    with pytest.raises(SkewError, match="c_gate_gate0"):
        dac_skew.point_from(found, 0, 100e-6, ("amp", "gate"), ("vd",))


def test_point_at_another_current_fails():
    with pytest.raises(SkewError, match="carries"):
        dac_skew.point_from(printed(current=100.2e-6), 0, 100e-6, ("amp", "gate"), ("vd",))


def test_lead_conducting_the_wrong_way_fails():
    found = printed()
    found["g_mem_gate0"] = [1 / 600e3]
    point = dac_skew.point_from(found, 0, 100e-6, ("amp", "gate"), ("vd",))
    with pytest.raises(SkewError, match="r_lead"):
        kick(point, 5e-9)


def test_command_fails_without_a_netlist(tmp_path, capsys):
    assert dac_skew.main(["--netlist", str(tmp_path / "absent.spice"), "--out", str(tmp_path)]) == 1
    assert "dac_skew:" in capsys.readouterr().err


def test_netlist_without_its_nets_fails(tmp_path):
    netlist = tmp_path / "driver.spice"
    netlist.write_text(".subckt driver VDD VSS IIN VIN IBIAS WR EN OUT\nr1 VDD VSS 1k\n.ends\n")
    with pytest.raises(SkewError, match="no amp"):
        dac_skew.setup_points(netlist, tmp_path / "header.spice", tmp_path, 3.3)


# ----------------------------------------------------------------------------
# Closed form against the transfer bench
# ----------------------------------------------------------------------------

SKEW_NS, FALL_NS = -10, 20


def transfer_deck(header, netlist, vdd):
    """The transfer bench as signoff runs it at one corner, with the DAC stopping early."""
    title, body = DECK.read_text().split("\n", 1)
    overrides = f".param vdd = {vdd:g}\n.param dac_skew_ns = {SKEW_NS}\n.param wr_fall_ns = {FALL_NS}\n"
    body = re.sub(r"(?m)^\.end\s*$", lambda match: overrides + ".end", body)
    return f'{title}\n.include "{header}"\n.include "{netlist}"\n{body}'


def test_closed_form_against_the_transfer_bench(tmp_path):
    # tt, with the DAC stopping 10 ns before WR starts its 20 ns fall. The
    # closed form takes M1's gm, gds and Id and the capacitances of the setup
    # phase from an operating point with the loop's nets held.
    at = devices.corner("tt")
    header = corner_header(tmp_path, at.name)
    netlist = driver_netlist(tmp_path / "netlist")
    points, delay = dac_skew.setup_points(netlist, header, tmp_path / "points", at.vdd, fall_ns=FALL_NS)
    seconds = dac_skew.opening_delay(dac_skew.WRITE + delay, dac_skew.WRITE, SKEW_NS)
    estimate = dac_skew.gain_error_pct(points, seconds)

    bench = tmp_path / "bench"
    spice.run(transfer_deck(header, netlist, at.vdd), bench, (), "transfer.sp")
    simulated = transfer_fit.figures(bench / transfer_fit.WAVE)["gain_error_pct"]
    print(f"tt, DAC {-SKEW_NS} ns early, WR fall {FALL_NS} ns: switch opens {seconds * 1e9:.2f} ns after the DAC "
          f"stops; gain error {simulated:.2f} % simulated, {estimate:.2f} % closed form")
    assert estimate < 0
    assert dac_skew.agrees(simulated, estimate)

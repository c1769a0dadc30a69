# ----------------------------------------------------------------------------
# test_trim_sizing.py    closed forms, budgets and files of the trim study
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

from stimlayout import trim_sizing
from stimlayout.devices import SimulationError
from stimlayout.sizing import BudgetError, Table

ROOT = Path(__file__).resolve().parents[1]


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

def linear_curves(vdd=3.3, k=100e-6, vt=0.8, conductance=None):
    """Curves whose pair carries k (top - vt - source) per square and whose switch drops I / conductance."""
    pair = {offset: [(source / 100, k * max(vdd - offset - vt - source / 100, 0.0)) for source in range(0, 331)]
            for offset in trim_sizing.TOP_OFFSETS_V}
    conductance = conductance or 1e3
    precharge = [(drop / 1000, drop / 1000 * conductance) for drop in range(0, 1001)]
    capacitance = {"cgg_n": 1e-15, "cgg_p": 1e-15, "capbd_n": 1e-16, "capbd_p": 1e-16}
    return trim_sizing.Curves("tt", vdd, pair, precharge, [(2.0, 738.0), (20.0, 4884.0)], capacitance)


def test_committed_curves_hold_every_corner():
    curves = trim_sizing.read_curves()
    assert set(curves) == {"tt", "ss_hot", "ff_cold"}
    assert curves["ss_hot"].vdd == pytest.approx(3.135)
    # the resistor corners: high at ss_hot, low at ff_cold
    assert curves["ss_hot"].resistance(10) > curves["tt"].resistance(10) > curves["ff_cold"].resistance(10)


def curves_copy(tmp_path, change):
    text = trim_sizing.CURVES.read_text()
    path = tmp_path / "trim_curves.csv"
    path.write_text(change(text))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("tt,resistor,2,0,", "tt,resistor,2,0,x", 1), "garbled"),
    (lambda text: text.replace("tt,resistor,2,0,", "tt,resistance,2,0,", 1), "garbled"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("ff_cold,")), "no curves at ff_cold"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("tt,cgg_p")), "incomplete"),
    (lambda text: text.replace("corner,curve,x,y,value", "corner,curve,x,value"), "columns"),
], ids=["number", "kind", "corner", "capacitance", "columns"])
def test_garbled_curves_fail(tmp_path, change, message):
    with pytest.raises(SimulationError, match=message):
        trim_sizing.read_curves(curves_copy(tmp_path, change))


def test_missing_curves_fail(tmp_path):
    with pytest.raises(SimulationError, match="no trim curves"):
        trim_sizing.read_curves(tmp_path / "absent.csv")


def test_curves_are_not_extrapolated():
    curves = linear_curves()
    with pytest.raises(SimulationError, match="outside"):
        curves.pair_current(3.3 - 1.2, 0.5)
    with pytest.raises(SimulationError, match="outside"):
        curves.precharge_drop(2e6)


# ----------------------------------------------------------------------------
# Read currents against hand calculations
# ----------------------------------------------------------------------------

def test_read_current_without_switch_drop():
    # I = k S (VDD - vt - I R), so I = k S (VDD - vt) / (1 + k S R)
    curves = linear_curves(conductance=1e6)
    latch = trim_sizing.Latch(pair_w=3, precharge_w=16)
    k, squares = 100e-6, 6
    for ohm in (1e3, 3.16e3, 1e4):
        expected = k * squares * (3.3 - 0.8) / (1 + k * squares * ohm)
        result = trim_sizing.read_currents(curves, latch, ohm, 3.16e3)
        assert result["fuse_a"] == pytest.approx(expected, rel=2e-3)


def test_each_pair_gate_sits_on_the_other_node():
    # With a switch drop of I / (g Sp) on each node and the fuse side's gate
    # on the reference node, the two currents solve
    #   If (1 + a Rf) = a (VDD - vt) - a Ir / b
    #   Ir (1 + a Rr) = a (VDD - vt) - a If / b
    # with a = k S and b = g Sp.
    conductance = 2e-4
    curves = linear_curves(conductance=conductance)
    latch = trim_sizing.Latch(pair_w=3, precharge_w=16)
    a, b = 100e-6 * 6, conductance * 32
    fuse_ohm, reference_ohm = 1e3, 3.16e3
    drive = a * (3.3 - 0.8)
    m11, m12, m21, m22 = 1 + a * fuse_ohm, a / b, a / b, 1 + a * reference_ohm
    determinant = m11 * m22 - m12 * m21
    fuse = (drive * m22 - m12 * drive) / determinant
    reference = (m11 * drive - m21 * drive) / determinant
    result = trim_sizing.read_currents(curves, latch, fuse_ohm, reference_ohm)
    assert result["fuse_a"] == pytest.approx(fuse, rel=2e-3)
    assert result["reference_a"] == pytest.approx(reference, rel=2e-3)
    assert result["node_fuse_v"] == pytest.approx(3.3 - fuse / b, abs=1e-3)


def test_non_positive_resistance_fails():
    with pytest.raises(BudgetError):
        trim_sizing.read_currents(linear_curves(), trim_sizing.Latch(3, 16), 0.0, 3.16e3)


# ----------------------------------------------------------------------------
# Budgets
# ----------------------------------------------------------------------------

def figures(**changes):
    base = {"ratio_intact": 1.9, "ratio_blown": 2.4, "intact_a": 600e-6, "precharge_drop_v": 0.29, "vdd": 3.3,
            "offset_sigma": 0.007, "regeneration_s": 4e-9}
    corner = {**base, **changes}
    return {"tt": dict(base), "ss_hot": corner}


AIM = 1.778


def test_budgets_met():
    bound = trim_sizing.judge(figures(intact_a=700e-6), AIM)
    assert bound["ratio"][1] == pytest.approx(1.9)
    assert bound["intact_a"] == ("ss_hot", pytest.approx(700e-6))


@pytest.mark.parametrize("changes, name", [
    ({"ratio_intact": AIM - 1e-3}, "ratio"),
    ({"ratio_blown": AIM - 1e-3}, "ratio"),
    ({"intact_a": trim_sizing.READ_MAX_A * 1.001}, "intact fuse"),
    ({"precharge_drop_v": 0.1 * 3.3 * 1.001}, "precharge"),
    ({"offset_sigma": 0.25 * math.log(1.9) / 6 * 1.001}, "offset"),
    ({"regeneration_s": trim_sizing.REGENERATION_MAX * 1.001}, "regeneration"),
], ids=["intact_ratio", "blown_ratio", "current", "precharge", "offset", "regeneration"])
def test_each_budget_just_past(changes, name):
    with pytest.raises(BudgetError, match=name):
        trim_sizing.judge(figures(**changes), AIM)


@pytest.mark.parametrize("changes", [
    {"ratio_intact": AIM + 1e-3},
    {"intact_a": trim_sizing.READ_MAX_A * 0.999},
    {"precharge_drop_v": 0.1 * 3.3 * 0.999},
    {"offset_sigma": 0.25 * math.log(1.9) / 6 * 0.999},
    {"regeneration_s": trim_sizing.REGENERATION_MAX * 0.999},
], ids=["ratio", "current", "precharge", "offset", "regeneration"])
def test_each_budget_just_met(changes):
    trim_sizing.judge(figures(**changes), AIM)


@pytest.mark.parametrize("intact, blown", [(1.80, 2.40), (2.40, 1.80)])
def test_least_ratio_in_both_orders(intact, blown):
    bound = trim_sizing.judge(figures(ratio_intact=intact, ratio_blown=blown), AIM)
    assert bound["ratio"] == ("ss_hot", pytest.approx(1.80))


def test_missing_figure_fails():
    broken = figures()
    del broken["ss_hot"]["regeneration_s"]
    with pytest.raises(BudgetError, match="regeneration_s"):
        trim_sizing.judge(broken, AIM)
    with pytest.raises(BudgetError, match="no corner"):
        trim_sizing.judge({}, AIM)


# ----------------------------------------------------------------------------
# Study and committed sizes
# ----------------------------------------------------------------------------

def test_fuses_and_reference_at_tt():
    curves = trim_sizing.read_curves()["tt"]
    lengths = trim_sizing.resistors(curves)
    assert curves.resistance(lengths["intact_l"]) == pytest.approx(1e3, rel=5e-3)
    assert curves.resistance(lengths["blown_l"]) == pytest.approx(1e4, rel=5e-3)
    assert curves.resistance(lengths["reference_l"], 2) == pytest.approx(math.sqrt(1e7), rel=5e-3)
    for key in ("intact_l", "blown_l", "reference_l"):
        assert lengths[key] == pytest.approx(round(lengths[key] / 0.01) * 0.01, abs=1e-9)
    assert lengths["array"].startswith("resistor_array_high_po_w1p41_")


def test_committed_sizes_are_the_studys():
    curves = trim_sizing.read_curves()
    mismatch = trim_sizing.mismatch_coefficients()
    latch, lengths, aim, result, bound, _ = trim_sizing.choose(curves, Table.load(), mismatch, trim_sizing.corners())
    assert trim_sizing.sizes_text(latch, lengths, aim, result, bound, mismatch) == trim_sizing.SIZES.read_text()


def test_read_sizes_of_the_committed_file():
    latch, lengths, parts = trim_sizing.read_sizes()
    assert latch.pair_w == parts["MN"].w
    assert parts["MPC"].device == "pfet_g5v0d10v5"
    assert lengths["units"] == 2


@pytest.mark.parametrize("old, new", [("w       = 3\n", "w       = -3\n"), ("[device.MN]", "[device.MNX]"),
                                      ("reference_l     =", "reference_length =")],
                         ids=["width", "device", "key"])
def test_garbled_sizes_fail(tmp_path, old, new):
    text = trim_sizing.SIZES.read_text()
    assert old in text
    path = tmp_path / "sizes.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(BudgetError):
        trim_sizing.read_sizes(path)


def test_mismatch_coefficients_of_the_kit():
    found = trim_sizing.mismatch_coefficients()
    assert set(found) == set(trim_sizing.MISMATCH)
    assert all(value > 0 for value in found.values())


def test_missing_mismatch_coefficient_fails(tmp_path):
    path = tmp_path / "models_global.spice"
    path.write_text("+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.2e-03\n")
    with pytest.raises(SimulationError, match="gives no"):
        trim_sizing.mismatch_coefficients(path)


# ----------------------------------------------------------------------------
# Offset runs
# ----------------------------------------------------------------------------

NETLIST = """.subckt trim VDD VSS RD F0
XMNA0 a0 b0 F0 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=3 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ nrd='0.29 / W' mult=1 m=1
XMNB0 b0 a0 s0 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=3 nf=1
.ends
"""


def test_offset_goes_in_series_with_the_gate():
    text = trim_sizing.offset_netlist(NETLIST, "XMNA0", 0.02)
    lines = text.splitlines()
    assert lines[1].startswith("XMNA0 a0 b0_offset F0 VSS ")
    assert "'int((nf+1)/2) * W/nf * 0.29'" in lines[1]
    assert lines[2].startswith("+ nrd")
    assert lines[3] == "voffset_xmna0 b0_offset b0 0.02"


def test_offset_on_a_missing_instance_fails():
    with pytest.raises(SimulationError, match="no XMPA0"):
        trim_sizing.offset_netlist(NETLIST, "XMPA0", 0.02)


def margin_lines(points):
    lines = []
    for run, (length, levels) in enumerate(points, start=1):
        lines.append(f"margin_vdd {run} 3.3")
        lines += [f"margin_fuse {run} {bit} {length:g} {q} 3e-4" for bit, q in enumerate(levels)]
    return "\n".join(lines)


def test_trip_between_the_reads():
    log = margin_lines([(3.0, [0, 0]), (40.0, [3.3, 3.3]), (12.0, [0, 3.3]), (13.0, [3.3, 3.3]), (11.0, [0, 0])])
    assert trim_sizing.trip_lengths(log) == {0: pytest.approx(12.5), 1: pytest.approx(11.5)}


@pytest.mark.parametrize("points", [[(3.0, [0]), (40.0, [0])], [(3.0, [1.65]), (40.0, [3.3])],
                                    [(3.0, [3.3]), (40.0, [0])]], ids=["no_high", "mid", "reversed"])
def test_no_trip_fails(points):
    with pytest.raises(SimulationError, match="no trip"):
        trim_sizing.trip_lengths(margin_lines(points))


def test_trip_without_supply_fails():
    log = re.sub(r"(?m)^margin_vdd 2 .*\n", "", margin_lines([(3.0, [0]), (40.0, [3.3])]))
    with pytest.raises(SimulationError, match="no supply"):
        trim_sizing.trip_lengths(log)

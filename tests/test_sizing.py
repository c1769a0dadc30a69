# ----------------------------------------------------------------------------
# test_sizing.py    budget checks, corner picks and the sizes file
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from stimlayout import sizing
from stimlayout.devices import SimulationError
from stimlayout.sizing import BudgetError

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = ("tt", "ss_hot", "ff_cold")


# ----------------------------------------------------------------------------
# Bounds
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value, past", [(0.251, True), (0.25, True), (0.249, False)],
                         ids=["past", "equal", "inside"])
def test_vdsat_bound(value, past):
    if past:
        with pytest.raises(BudgetError, match="not under"):
            sizing.below("Vdsat of M1", value, sizing.VDSAT_M1_MAX)
    else:
        assert sizing.below("Vdsat of M1", value, sizing.VDSAT_M1_MAX) == value


@pytest.mark.parametrize("value, past", [(79.99, True), (80.0, False), (80.01, False)],
                         ids=["past", "equal", "inside"])
def test_gain_bound(value, past):
    if past:
        with pytest.raises(BudgetError, match="under its budget"):
            sizing.at_least("gain", value, sizing.GAIN_MIN_DB)
    else:
        assert sizing.at_least("gain", value, sizing.GAIN_MIN_DB) == value


@pytest.mark.parametrize("value", [None, "0.2", float("nan"), float("inf"), True])
def test_garbled_value_fails(value):
    with pytest.raises(BudgetError):
        sizing.below("Vdsat of M1", value, 0.25)


# ----------------------------------------------------------------------------
# Binding corner
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("tt", "ss_hot", "ff_cold"), ("ff_cold", "ss_hot", "tt")])
def test_greatest_binds_a_maximum_in_either_order(order):
    values = {"tt": 0.153, "ss_hot": 0.186, "ff_cold": 0.117}
    assert sizing.binding({name: values[name] for name in order}, "max") == ("ss_hot", 0.186)


@pytest.mark.parametrize("order", [("tt", "ss_hot", "ff_cold"), ("ff_cold", "ss_hot", "tt")])
def test_least_binds_a_minimum_in_either_order(order):
    values = {"tt": 87.4, "ss_hot": 84.3, "ff_cold": 90.4}
    assert sizing.binding({name: values[name] for name in order}, "min") == ("ss_hot", 84.3)


def test_binding_corner_is_checked():
    with pytest.raises(BudgetError, match="ss_hot"):
        sizing.check_corners("quiescent current", {"tt": 1.9, "ss_hot": 2.01, "ff_cold": 1.8}, 2.0, "max")
    assert sizing.check_corners("quiescent current", {"tt": 1.9, "ss_hot": 1.99}, 2.0, "max") == ("ss_hot", 1.99)


@pytest.mark.parametrize("sense", ["maximum", "least", None])
def test_garbled_sense_fails(sense):
    with pytest.raises(BudgetError, match="a max or a min"):
        sizing.binding({"tt": 1.9, "ss_hot": 2.01}, sense)


def test_no_corner_fails():
    with pytest.raises(BudgetError):
        sizing.binding({}, "max")
    with pytest.raises(BudgetError):
        sizing.binding({"tt": float("nan")}, "max")


# ----------------------------------------------------------------------------
# Judging the OTA figures
# ----------------------------------------------------------------------------

def good_figures():
    figure = {"gain_db": 84.3, "ota_gain_db": 90.7, "iq_ua": 1.2, "pm_setup_deg": 71.0, "pm_active_deg": 70.5,
              "saturated_at_vin": 1.0, "swing_low_v": 0.71, "swing_high_v": 2.42, "gate_m1_s10": 0.75,
              "gate_m1_s250": 1.01, "gate_m2_a10": 1.01, "gate_m2_a250": 1.31}
    return {name: dict(figure) for name in CORNERS}


def test_good_figures_pass():
    bound = sizing.judge(good_figures())
    assert bound["gain_db"] == ("ff_cold", 84.3)
    assert bound["swing_under_m1_gate_v"][1] == pytest.approx(0.04)


@pytest.mark.parametrize("order", [CORNERS, tuple(reversed(CORNERS))])
def test_judge_names_the_binding_corner_in_either_order(order):
    figures = good_figures()
    figures["ss_hot"]["gain_db"] = 81.0
    figures["ff_cold"]["iq_ua"] = 1.5
    figures["tt"]["iq_ua"] = 1.9
    bound = sizing.judge({name: figures[name] for name in order})
    assert bound["gain_db"] == ("ss_hot", 81.0)
    assert bound["iq_ua"] == ("tt", 1.9)


@pytest.mark.parametrize("key, value", [("gain_db", 79.99), ("ota_gain_db", 79.99), ("iq_ua", 2.0),
                                        ("iq_ua", 2.01), ("pm_setup_deg", 44.99), ("pm_active_deg", 44.99),
                                        ("saturated_at_vin", 0.0), ("gate_m2_a250", 2.43),
                                        ("gate_m1_s10", 0.70)])
@pytest.mark.parametrize("corner", ["ss_hot", "ff_cold"])
def test_figure_past_its_budget_fails(key, value, corner):
    figures = good_figures()
    figures[corner][key] = value
    with pytest.raises(BudgetError, match=corner):
        sizing.judge(figures)


@pytest.mark.parametrize("key, value", [("gain_db", 80.0), ("ota_gain_db", 80.0), ("iq_ua", 1.99),
                                        ("pm_setup_deg", 45.0), ("pm_active_deg", 45.0)])
def test_figure_at_its_budget_passes(key, value):
    figures = good_figures()
    figures["ss_hot"][key] = value
    assert sizing.judge(figures)[key] == ("ss_hot", value)


# Headroom over M2's gate is swing_high_v less the greater M2 gate, and
# under M1's gate the lesser M1 gate less swing_low_v, each 0 V or more. The
# good figures swing from 0.71 to 2.42 V with the gates at 0.75 to 1.31 V,
# and each case moves one of them 1 mV past, onto or inside its end.
@pytest.mark.parametrize("key, value, headroom", [
    ("gate_m2_a10",  2.421, -0.001), ("gate_m2_a10",  2.42, 0.0), ("gate_m2_a10",  2.419, 0.001),
    ("gate_m2_a250", 2.421, -0.001), ("gate_m2_a250", 2.42, 0.0), ("gate_m2_a250", 2.419, 0.001),
    ("swing_high_v", 1.309, -0.001), ("swing_high_v", 1.31, 0.0), ("swing_high_v", 1.311, 0.001),
])
def test_swing_over_m2_gate_at_its_budget(key, value, headroom):
    figures = good_figures()
    figures["ss_hot"][key] = value
    if headroom < 0:
        with pytest.raises(BudgetError, match="swing over M2's gate.*ss_hot"):
            sizing.judge(figures)
    else:
        corner, least = sizing.judge(figures)["swing_over_m2_gate_v"]
        assert (corner, least) == ("ss_hot", pytest.approx(headroom, abs=1e-12))


@pytest.mark.parametrize("key, value, headroom", [
    ("gate_m1_s10",  0.709, -0.001), ("gate_m1_s10",  0.71, 0.0), ("gate_m1_s10",  0.711, 0.001),
    ("gate_m1_s250", 0.709, -0.001), ("gate_m1_s250", 0.71, 0.0), ("gate_m1_s250", 0.711, 0.001),
    ("swing_low_v",  0.751, -0.001), ("swing_low_v",  0.75, 0.0), ("swing_low_v",  0.749, 0.001),
])
def test_swing_under_m1_gate_at_its_budget(key, value, headroom):
    figures = good_figures()
    figures["ss_hot"][key] = value
    if headroom < 0:
        with pytest.raises(BudgetError, match="swing under M1's gate.*ss_hot"):
            sizing.judge(figures)
    else:
        corner, least = sizing.judge(figures)["swing_under_m1_gate_v"]
        assert (corner, least) == ("ss_hot", pytest.approx(headroom, abs=1e-12))


@pytest.mark.parametrize("gates", [(1.40, 1.31), (1.31, 1.40)], ids=["a10_greater", "a250_greater"])
def test_greater_m2_gate_binds_in_either_order(gates):
    # 2.42 - 1.40 at ss_hot against 2.42 - 1.31 elsewhere
    figures = good_figures()
    figures["ss_hot"]["gate_m2_a10"], figures["ss_hot"]["gate_m2_a250"] = gates
    corner, least = sizing.judge(figures)["swing_over_m2_gate_v"]
    assert (corner, least) == ("ss_hot", pytest.approx(2.42 - 1.40, abs=1e-12))


@pytest.mark.parametrize("gates", [(0.73, 1.01), (1.01, 0.73)], ids=["s10_lesser", "s250_lesser"])
def test_lesser_m1_gate_binds_in_either_order(gates):
    # 0.73 - 0.71 at ss_hot against 0.75 - 0.71 elsewhere
    figures = good_figures()
    figures["ss_hot"]["gate_m1_s10"], figures["ss_hot"]["gate_m1_s250"] = gates
    corner, least = sizing.judge(figures)["swing_under_m1_gate_v"]
    assert (corner, least) == ("ss_hot", pytest.approx(0.73 - 0.71, abs=1e-12))


@pytest.mark.parametrize("key", ["gain_db", "ota_gain_db", "iq_ua", "pm_setup_deg", "pm_active_deg",
                                 "saturated_at_vin", "swing_low_v", "swing_high_v", "gate_m1_s10",
                                 "gate_m1_s250", "gate_m2_a10", "gate_m2_a250"])
def test_missing_figure_fails(key):
    figures = good_figures()
    del figures["tt"][key]
    with pytest.raises(BudgetError, match=f"tt hold no {key}$"):
        sizing.judge(figures)


# A NaN gate must fail even where max() or min() would pass over it.
@pytest.mark.parametrize("key", ["gate_m2_a250", "gate_m1_s250", "iq_ua", "saturated_at_vin"])
@pytest.mark.parametrize("value", [float("nan"), float("inf"), "1.2", None, True])
def test_garbled_figure_fails(key, value):
    figures = good_figures()
    figures["ff_cold"][key] = value
    with pytest.raises(BudgetError, match=f"{key} at ff_cold is not"):
        sizing.judge(figures)


@pytest.mark.parametrize("results", [{}, {"tt": None}, {"tt": [84.3, 90.7]}], ids=["empty", "none", "list"])
def test_garbled_results_fail(results):
    with pytest.raises(BudgetError):
        sizing.judge(results)


# ----------------------------------------------------------------------------
# Table lookups
# ----------------------------------------------------------------------------

def test_lookup_outside_the_table_fails():
    table = sizing.Table.load()
    with pytest.raises(SimulationError, match="outside"):
        table.at_density(sizing.NFET, "tt", 2, 1.0, 1.0)
    with pytest.raises(SimulationError, match="no nfet"):
        table.at_level(sizing.NFET, "nokit", 2, 1.0, 1)


def test_lookup_between_rows_is_monotonic():
    table = sizing.Table.load()
    low = table.at_level(sizing.PFET, "tt", 4, 1.0, 1)
    middle = table.at_level(sizing.PFET, "tt", 4, 1.0, 1.5)
    high = table.at_level(sizing.PFET, "tt", 4, 1.0, 2)
    assert low["gm_id"] > middle["gm_id"] > high["gm_id"]
    assert low["vgs_v"] < middle["vgs_v"] < high["vgs_v"]


# ----------------------------------------------------------------------------
# Sizes file
# ----------------------------------------------------------------------------

def test_sizes_follow_from_the_committed_table():
    """The device part of the sizes file is what the code gives from the table."""
    table = sizing.Table.load()
    parts, _ = sizing.ota_devices(table, list(CORNERS))
    committed, operating = sizing.read_sizes()
    for part in parts:
        entry = committed[part.name]
        assert (entry.device, entry.w, entry.l, entry.fingers, entry.copies) == \
               (part.device, part.w, part.l, part.fingers, part.copies), part.name
        assert [entry.drain, entry.gate, entry.source, entry.body] == [part.drain, part.gate, part.source, part.body]
    assert set(committed) == {part.name for part in parts} | {"M1", "M2"}

    for name, finger_um, aim in (("M1", 5.5, sizing.VDSAT_M1_AIM), ("M2", 8.0, sizing.VDSAT_M2_AIM)):
        fingers, _ = sizing.pair_fingers(table, list(CORNERS), finger_um, aim)
        assert (committed[name].fingers, committed[name].w, committed[name].l) == (fingers, fingers * finger_um, 0.5)
    assert operating["vin_v"] == sizing.PAPER["vin_v"]
    assert operating["cmem_pf"] == sizing.CMEM_PF
    assert operating["cc_pf"] in sizing.CC_CHOICES_PF


def test_pair_stays_under_its_aim_at_every_corner():
    table = sizing.Table.load()
    for finger_um, aim in ((5.5, sizing.VDSAT_M1_AIM), (8.0, sizing.VDSAT_M2_AIM)):
        fingers, vdsat = sizing.pair_fingers(table, list(CORNERS), finger_um, aim)
        assert max(vdsat.values()) <= aim
        fewer = (fingers - 2) * finger_um / 0.5
        worst = max(table.at_density(sizing.NFET, corner, 0.5, 0.5, sizing.IOUT_HIGH_A / fewer)["vdsat_v"]
                    for corner in CORNERS)
        assert worst > aim, "two fingers fewer would also meet the aim"


def test_garbled_sizes_file_fails():
    with pytest.raises(BudgetError, match="garbled"):
        sizing.read_sizes(CASES / "sizing_sizes_garbled.toml")


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(BudgetError, match="no sizes file"):
        sizing.read_sizes(tmp_path / "sizes.toml")


def test_sizes_file_names_its_generator():
    assert "python -m stimlayout.sizing sizes" in sizing.SIZES.read_text()

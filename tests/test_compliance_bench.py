# ----------------------------------------------------------------------------
# test_compliance_bench.py    held current against a falling OUT
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from deckutil import csparams, element, parameters, pulses, pwl, statements, with_stand_in
from stimlayout import spice

ROOT     = Path(__file__).resolve().parents[1]
CASES    = Path(__file__).resolve().parent / "cases"
DECK     = ROOT / "benches" / "compliance.sp"
STAND_IN = CASES / "driver_ideal.spice"

CURRENTS = {"10ua": 10e-6, "250ua": 250e-6}
LIMIT_PCT = 1.0
FLOOR_V = 1.0
SETTLE = 20e-6
CORNER_VDD = (3.135, 3.3, 3.465)

# The current that the ramp itself draws must stay under a tenth of the limit.
RAMP_SHARE = 0.1

# Newton's reltol of 1e-5 on the currents, and the step of the slow ramp
ERROR_TOL_PCT = 0.005
VOLT_TOL = 0.003


def figures(tmp_path, required=("error_pct", "out_min_v"), replace=(), **overrides):
    text = with_stand_in(DECK, STAND_IN, overrides.items(), replace)
    return spice.run(text, tmp_path, required, "compliance.sp")


def lowest_within(step_pct, floor_v):
    """OUT at which a current stepped by step_pct above its floor first leaves the limit."""
    return (1 - LIMIT_PCT / 100) * floor_v / (1 + step_pct / 100)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("vdd", CORNER_VDD)
def test_ramp_starts_at_vdd_and_passes_the_floor(vdd):
    text = DECK.read_text()
    names = parameters(text, vdd=vdd)
    _, points = pwl(text, "vramp", names)
    times = [time for time, _ in points]
    assert times == sorted(times)
    assert points[0] == (0, vdd) and points[1] == (names["t_ramp"], vdd)
    assert (names["t_floor"], FLOOR_V) in points
    assert names["out_floor"] == FLOOR_V
    assert points[-1][1] < FLOOR_V
    read = csparams(text, names)
    assert read["t_ramp"] == names["t_ramp"] and read["t_floor"] == names["t_floor"]
    assert names["t_ramp"] - names["t_enable"] >= SETTLE


@pytest.mark.parametrize("vdd", CORNER_VDD)
def test_ramp_is_slow_enough_for_its_stated_bound(vdd):
    text = DECK.read_text()
    names = parameters(text, vdd=vdd)
    _, points = pwl(text, "vramp", names)
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v1 == v0:
            continue
        rate = (v0 - v1) / (t1 - t0)
        assert rate > 0
        assert rate <= names["ramp_v_per_ms"] * 1e3 * (1 + 1e-9)
        for tag, current in CURRENTS.items():
            assert names[f"c_ramp_{tag}"] * rate <= RAMP_SHARE * LIMIT_PCT / 100 * current


def test_each_driver_has_its_own_gated_dac_line_and_bias():
    text = DECK.read_text()
    names = parameters(text)
    _, wr = pwl(text, "vwr", names)
    for tag, current in CURRENTS.items():
        nodes, dac = pwl(text, f"idac_{tag}", names)
        assert nodes == ("0", f"iin_{tag}")
        assert pulses(dac) == [pytest.approx((*pulse[:4], current), rel=1e-9) for pulse in pulses(wr)]
        assert element(text, f"cline_{tag}").split()[1:] == [f"iin_{tag}", "0", "0.5p"]
        assert element(text, f"ibias_{tag}").split()[1:] == ["vdd", f"ibias_{tag}", "{ibias}"]
        assert element(text, f"vout_{tag}").split()[1:] == ["ramp", f"out_{tag}", "0"]
        driver = element(text, f"x{tag}").split()
        assert driver[1:] == ["vdd", "0", f"iin_{tag}", "vin", f"ibias_{tag}", "wr", "en", f"out_{tag}", "driver"]
    (write,) = pulses(wr)
    assert names["t_enable"] > write[3]


def test_stored_nets_start_from_zero():
    found = set()
    for line in statements(DECK.read_text()):
        if line.lower().startswith(".ic"):
            found |= set(re.findall(r"v\((\w+\.\w+)\)=0\b", line))
    assert found == {f"x{tag}.{net}" for tag in CURRENTS for net in ("gate", "mem", "cact")}


# ----------------------------------------------------------------------------
# Figures on the ideal stand-in
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("step_pct", [-2, 2], ids=["drop", "rise"])
def test_step_above_the_floor_is_read(tmp_path, step_pct):
    result = figures(tmp_path, knee_v=2.0, step_10ua_pct=step_pct, step_250ua_pct=step_pct)
    assert result["held_10ua_ua"] == [pytest.approx(10, rel=1e-3)]
    assert result["held_250ua_ua"] == [pytest.approx(250, rel=1e-3)]
    assert result["error_pct"] == [pytest.approx(2, abs=ERROR_TOL_PCT)] * 2
    for tag in CURRENTS:
        assert result[f"error_{tag}_pct"] == [pytest.approx(2, abs=ERROR_TOL_PCT)]
        assert result[f"compliance_low_v_{tag}"] == [pytest.approx(2.0, abs=VOLT_TOL)]
    assert result["out_min_v"] == [pytest.approx(2.0, abs=VOLT_TOL)] * 2


def test_flat_current_reads_its_floor(tmp_path):
    result = figures(tmp_path, floor_10ua_v=0.7, floor_250ua_v=0.45)
    assert max(result["error_pct"]) < ERROR_TOL_PCT
    assert result["compliance_low_v_10ua"] == [pytest.approx(0.693, abs=VOLT_TOL)]
    assert result["compliance_low_v_250ua"] == [pytest.approx(0.4455, abs=VOLT_TOL)]
    assert sorted(result["out_min_v"]) == [pytest.approx(0.4455, abs=VOLT_TOL), pytest.approx(0.693, abs=VOLT_TOL)]


@pytest.mark.parametrize("step_pct, over", [(-1.02, True), (-0.98, False), (1.02, True), (0.98, False)],
                         ids=["drop_past", "drop_under", "rise_past", "rise_under"])
def test_limit(tmp_path, step_pct, over):
    result = figures(tmp_path, knee_v=2.0, step_10ua_pct=step_pct, step_250ua_pct=step_pct, floor_10ua_v=0.7,
                     floor_250ua_v=0.7)
    assert result["error_pct"] == [pytest.approx(abs(step_pct), abs=ERROR_TOL_PCT)] * 2
    assert (max(result["error_pct"]) > LIMIT_PCT) is over
    for tag in CURRENTS:
        # A step past the limit ends the compliance at the knee, within the
        # 5 mV width of the stand-in's step. A smaller one leaves it to the floor.
        if over:
            assert 1.98 < result[f"compliance_low_v_{tag}"][0] <= 2.0
        else:
            assert result[f"compliance_low_v_{tag}"] == [pytest.approx(lowest_within(step_pct, 0.7), abs=VOLT_TOL)]


@pytest.mark.parametrize("knee_v, counted", [(1.03, True), (0.97, False)], ids=["above_floor", "below_floor"])
def test_error_is_taken_down_to_one_volt(tmp_path, knee_v, counted):
    result = figures(tmp_path, knee_v=knee_v, step_10ua_pct=-2, step_250ua_pct=-2)
    assert max(result["error_pct"]) == (pytest.approx(2, abs=ERROR_TOL_PCT) if counted else pytest.approx(0, abs=0.01))
    assert result["out_min_v"] == [pytest.approx(knee_v, abs=VOLT_TOL)] * 2


@pytest.mark.parametrize("worse", ["10ua", "250ua"])
def test_unequal_currents_in_both_orders(tmp_path, worse):
    steps = {"10ua": -0.5, "250ua": -0.5}
    steps[worse] = -1.5
    result = figures(tmp_path, knee_v=2.0, step_10ua_pct=steps["10ua"], step_250ua_pct=steps["250ua"],
                     floor_10ua_v=0.7, floor_250ua_v=0.7)
    assert max(result["error_pct"]) == pytest.approx(1.5, abs=ERROR_TOL_PCT)
    assert sorted(result["error_pct"]) == [pytest.approx(0.5, abs=ERROR_TOL_PCT), pytest.approx(1.5, abs=ERROR_TOL_PCT)]
    better = "250ua" if worse == "10ua" else "10ua"
    assert result[f"error_{worse}_pct"] == [pytest.approx(1.5, abs=ERROR_TOL_PCT)]
    assert result[f"error_{better}_pct"] == [pytest.approx(0.5, abs=ERROR_TOL_PCT)]
    assert result[f"compliance_low_v_{worse}"] == [pytest.approx(2.0, abs=VOLT_TOL)]
    assert result[f"compliance_low_v_{better}"] == [pytest.approx(lowest_within(-0.5, 0.7), abs=VOLT_TOL)]


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    text = with_stand_in(DECK, tmp_path / "absent.spice")
    with pytest.raises(spice.SpiceError):
        spice.run(text, tmp_path, ("error_pct",), "compliance.sp")


def test_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(STAND_IN.read_text().replace("bout    OUT    VSS  I =", "bout    OUT    VSS  I"))
    with pytest.raises(spice.SpiceError):
        spice.run(with_stand_in(DECK, garbled), tmp_path, ("error_pct",), "compliance.sp")


def test_current_that_never_leaves_the_limit_fails(tmp_path):
    # The 250 uA driver holds its current down to the end of the ramp, so its
    # compliance measure finds nothing. The run must fail, and must not print
    # the 10 uA value again under the 250 uA name.
    with pytest.raises(spice.SpiceError, match="reported"):
        figures(tmp_path, floor_250ua_v=0.1)
    log = (tmp_path / "compliance.log").read_text()
    assert re.search(r"(?m)^compliance_low_v_10ua = \S", log)
    assert not re.search(r"(?m)^compliance_low_v_250ua = \S", log)
    assert len(re.findall(r"(?m)^out_min_v = \S", log)) == 1

# ----------------------------------------------------------------------------
# test_rout_study.py    estimate, sweep, comparisons and coupling budget
# ----------------------------------------------------------------------------

import cmath
import math
import subprocess

import pytest

from benchutil import CASCODE, CASES, IDEAL, ROOT, ideal_copy, recorded, recorded_copy
from stimlayout import devices, driver_bench, rout_study, spice
from stimlayout.driver_bench import HOLD, BenchError
from stimlayout.rout_study import StudyError

RECORDED = CASES / "rout_sweep_tt.txt"


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------

def made_up_op():
    # copies of one device add, unequal here so that a copy read twice shows
    device = lambda gm, gds, gmbs=0.0: {"gm": gm, "gds": gds, "gmbs": gmbs}
    return {
        "m1":         device(2e-3, 2e-4),
        "m2":         device(3e-3, 1.25e-4, 6e-4),
        "inp_1":      device(4.2e-6, 1e-8),
        "inn_1":      device(1.2e-6, 0.4e-8),
        "inn_2":      device(2.6e-6, 0.6e-8),
        "ncascode_1": device(3e-6, 2.5e-9, 1e-6),
        "pcascode_1": device(0.5e-6, 1e-9, 0.2e-6),
        "pcascode_2": device(1.5e-6, 4e-9, 0.3e-6),
        "mirror_1":   device(1.9e-6, 1e-8),
        "sink_1":     device(1.4e-6, 1.5e-8),
        "sink_2":     device(1.4e-6, 2.5e-8),
    }


def test_estimate_against_the_written_product():
    # copies summed: inn 3.8 uS and 10 nS, pcascode 2 uS, 5 nS and 0.5 uS, sinks 40 nS
    # fold 1 / (1e-8 + 1.5e-8 + 2.5e-8) = 20 MOhm
    # down 400 MOhm x (1 + 4e-6 x 20 MOhm) + 20 MOhm = 32.42 GOhm
    # up   200 MOhm x (1 + 2.5e-6 x 100 MOhm) + 100 MOhm = 50.3 GOhm
    # A    4 uS x (32.42 || 50.3 GOhm), then x gm2 3 mS, ro2 8 kOhm, ro1 5 kOhm
    ota = 32.42e9 * 50.3e9 / (32.42e9 + 50.3e9)
    expected = 4e-6 * ota * 3e-3 * 8e3 * 5e3
    found = rout_study.estimate(made_up_op())
    assert found["ota_rout_gohm"] * 1e9 == pytest.approx(ota, rel=1e-9)
    assert found["ota_gain"] == pytest.approx(4e-6 * ota, rel=1e-9)
    assert found["rout_mohm"] * 1e6 == pytest.approx(expected, rel=1e-9)
    assert (found["gm2_ms"], found["ro2_kohm"], found["ro1_kohm"]) == pytest.approx((3, 8, 5))


@pytest.mark.parametrize("role, quantity", [("m1", "gds"), ("sink_2", "gds"), ("inn_1", "gm")])
def test_estimate_of_a_dead_device_fails(role, quantity):
    op = made_up_op()
    op[role][quantity] = 0.0
    with pytest.raises(StudyError, match=role):
        rout_study.estimate(op)


def test_operating_point_with_a_figure_missing_or_repeated_fails():
    roles = {"m1": "@m.xdut.xm1.mnfet", "m2": "@m.xdut.xm2.mnfet"}
    printed = {f"op_{role}_{quantity}": [1.0] for role in roles for quantity in rout_study.QUANTITIES}
    printed["op_m1_cgg"] = [4e-14]
    assert rout_study.operating_point(printed, roles)["m1"]["cgg"] == 4e-14
    with pytest.raises(StudyError, match="op_m2_gm"):
        rout_study.operating_point(printed | {"op_m2_gm": []}, roles)
    with pytest.raises(StudyError, match="op_m2_gds"):
        rout_study.operating_point(printed | {"op_m2_gds": [1.0, 2.0]}, roles)
    with pytest.raises(StudyError, match="op_m1_cgg"):
        rout_study.operating_point({name: value for name, value in printed.items() if name != "op_m1_cgg"}, roles)


COPIED_OTA = """* driver whose OTA repeats each device once per finger
.subckt ota VDD VSS INP INN OUT IBIAS
xminp_1 fold1 INP tail VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.28 l=4 nf=1
xminp_2 fold1 INP tail VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.28 l=4 nf=1
xminn_2 fold2 INN tail VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.28 l=4 nf=1
xminn_1 fold2 INN tail VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.28 l=4 nf=1
xmcn2_1 OUT vcn fold2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.59 l=8 nf=1
xmcp2_1 OUT vcp mirs2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.655 l=4 nf=1
xmtop2_1 mirs2 mird VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.72 l=8 nf=1
xmsink2_1 fold2 IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 nf=1
xmsink2_10 fold2 IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 nf=1
xmsink1_1 fold1 IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 nf=1
.ends
.subckt driver VDD VSS IIN VIN IBIAS WR EN OUT
x1 VDD VSS inp inn IBIAS amp ota
xm1 vd gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=44 l=0.5 nf=8
xm2 OUT casc vd VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=10
xmsoff casc VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
.ends
"""


def test_estimate_reads_every_copy_of_an_ota_device():
    found = rout_study.estimate_devices(COPIED_OTA)
    ota = {role: path for role, path in found.items() if ".x1." in path}
    assert sorted(ota) == ["inn_1", "inn_2", "inp_1", "inp_2", "mirror_1", "ncascode_1", "pcascode_1",
                           "sink_1", "sink_2"]
    assert ota["sink_2"] == "@m.xdut.x1.xmsink2_10.msky130_fd_pr__nfet_g5v0d10v5"
    assert ota["inn_1"] == "@m.xdut.x1.xminn_1.msky130_fd_pr__pfet_g5v0d10v5"
    assert found["m1"] == "@m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5"


@pytest.mark.parametrize("edit", [lambda text: text.replace("xmsink2_", "xmsinkb_"),
                                  lambda text: text.replace("xmcn2_1 ", "xmcn2 ")], ids=["no_sink", "no_copy"])
def test_estimate_without_copies_of_a_device_fails(edit):
    with pytest.raises(StudyError, match="_N in the netlist"):
        rout_study.estimate_devices(edit(COPIED_OTA))


def test_estimate_needs_the_schematic():
    with pytest.raises(StudyError, match="schematic"):
        rout_study.estimate_devices((CASES / "driver_standin.spice").read_text().replace("x1 ", "xota "))
    with pytest.raises(StudyError, match="xm2"):
        rout_study.estimate_devices((CASES / "driver_standin.spice").read_text().replace("xm2 ", "xq2 "))


# ----------------------------------------------------------------------------
# DC sweep
# ----------------------------------------------------------------------------

def test_sweep_of_the_ideal_driver(tmp_path):
    # The inductor is a short at DC, so coupling onto the gate is not seen.
    paths = ideal_copy(tmp_path, 100e-18, rdev="50meg")
    assert rout_study.run_sweep(paths, 3.3, 0.1, tmp_path / "run") == pytest.approx(50.000001, rel=1e-6)


def test_recorded_sweep_of_the_driver_at_tt(tmp_path):
    rows = [line.split() for line in recorded(RECORDED).splitlines()[1:]]
    first, last = [float(value) for value in rows[0]], [float(value) for value in rows[-1]]
    chord = (first[1] - last[1]) / (first[2] - last[2]) / 1e6
    found = rout_study.sweep_rout(recorded_copy(RECORDED, tmp_path))
    assert found == pytest.approx(chord, rel=0.01)
    assert found == pytest.approx(6094, abs=1)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        rout_study.sweep_rout(tmp_path / "sweep.txt")


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [lines[0], lines[1].replace("e-01", "e-0.1"), *lines[2:]], "not a number"),
    (lambda lines: [lines[0].replace("v-sweep", "time"), *lines[1:]], "does not start"),
    (lambda lines: [lines[0].replace("i(vload)", "i(vother)"), *lines[1:]], "no column i\\(vload\\)"),
    (lambda lines: lines[:3], "three or more"),
    (lambda lines: [lines[0], *(" ".join(line.split()[:2]) for line in lines[1:])], "values for"),
    (lambda lines: [lines[0], *reversed_current(lines[1:])], "not a resistance"),
], ids=["number", "not_dc", "column_missing", "two_points", "short_row", "sign"])
def test_garbled_sweep_fails(tmp_path, edit, message):
    path = tmp_path / "sweep.txt"
    path.write_text("\n".join(edit(recorded(RECORDED).splitlines())) + "\n")
    with pytest.raises(BenchError, match=message):
        rout_study.sweep_rout(path)


def reversed_current(rows):
    """Rows with the currents in reverse order, so the current falls as OUT falls."""
    words = [row.split() for row in rows]
    currents = [row[2] for row in words][::-1]
    return [" ".join([row[0], row[1], current]) for row, current in zip(words, currents)]


# ----------------------------------------------------------------------------
# Coupling budget
# ----------------------------------------------------------------------------

def test_coupling_budget_of_the_ideal_driver(tmp_path):
    # 1 / (rdev + 1) + gm1 Cx / (Cx + Cmem) = 1 / 20 MOhm gives
    # Cx = Cmem d / (gm1 - d) with d = 1 / 20 MOhm - 1 / (rdev + 1), 30.0005 aF
    rdev, gm1, cmem, limit = 50e6 + 1, 2e-3, 2e-12, 20e6
    d = 1 / limit - 1 / rdev
    exact_af = cmem * d / (gm1 - d) * 1e18
    assert 30.0 < exact_af < 30.1

    paths = ideal_copy(tmp_path, rdev="50meg")
    text = (IDEAL.read_text() + ".param rdev = 50meg\n")
    found = rout_study.run_coupling(text, paths["header"], 3.3, 0.1, tmp_path / "coupling", 20)
    assert found["cx_budget_af"] == pytest.approx(30.0)
    assert found["cx_missed_af"] == pytest.approx(30.1)
    # gm1 / Cmem, 1 nS per aF, less the Cx / Cmem bow of a few percent
    assert found["cx_slope_ns_per_af"] == pytest.approx(gm1 / cmem * 1e-18 * 1e9, rel=0.03)


def line_rout(offset_ns, slope_ns_per_af):
    return lambda value_af: 1e3 / (offset_ns + slope_ns_per_af * value_af)


def test_budget_on_its_grid():
    # 50 nS is the limit: met at exactly 37.5 aF, missed just above
    budget, missed, points = rout_study.largest_holding(line_rout(12.5, 1.0), 20)
    assert (budget, missed) == pytest.approx((37.5, 37.6))
    assert points[0] == (0, pytest.approx(80))
    assert all(value > 0 for value, _ in points[1:])


def test_budget_with_no_room_fails():
    with pytest.raises(StudyError, match="no budget"):
        rout_study.largest_holding(line_rout(51, 1.0), 20)


def test_budget_that_never_ends_fails():
    with pytest.raises(StudyError, match="still holds"):
        rout_study.largest_holding(line_rout(1, 1e-9), 20)


# ----------------------------------------------------------------------------
# Comparisons on the regulated-cascode stand-in
# ----------------------------------------------------------------------------

GM1, RO1, GM2, RO2, GAIN, RPOLE, CGD, CMEM = 2e-3, 5e3, 3e-3, 8e3, 1000, 1e6, 20e-15, 2e-12


def cascode(frequency, floating=False, cpole=40e-9):
    """Output resistance in Ohm, v(gate)/v(vd) and v(amp)/v(vd) of the stand-in.

    vd = i z1, amp = -a vd and i = gm2 (amp - vd) + (vout - vd) / ro2 give
    Rout = z1 + ro2 + gm2 ro2 z1 (1 + a). The floating gate divides vd by cgd
    against cmem and the hold inductor, and M1 then adds gm1 v(gate).
    """
    if frequency == 0:
        return RO1 + RO2 + GM2 * RO2 * RO1 * (1 + GAIN), 0, GAIN
    omega = 2 * math.pi * frequency
    gain = GAIN / (1 + 1j * omega * RPOLE * cpole)
    coupling = 0
    if floating:
        ground = 1j * omega * CMEM + 1 / (1j * omega * HOLD)
        coupling = 1j * omega * CGD / (1j * omega * CGD + ground)
    z1 = 1 / (1 / RO1 + GM1 * coupling + 1j * omega * CGD * (1 - coupling))
    return z1 + RO2 + GM2 * RO2 * z1 * (1 + gain), coupling, gain


def cascode_result(folder, cpole=40e-9):
    """The study's figures of the stand-in, with its element values as the estimate."""
    paths = ideal_copy(folder, stand_in=CASCODE, cpole=f"{cpole:g}")
    floating = rout_study.run_impedance(paths, 3.3, 0.1, folder / "floating")
    slow = rout_study.run_impedance(paths, 3.3, 0.1, folder / "slow", held=True, frequency=rout_study.SLOW)
    return {
        "sweep_mohm": rout_study.run_sweep(paths, 3.3, 0.1, folder / "sweep"),
        "slow_mohm": slow["rout_mohm"],
        "ac_mohm": floating["rout_mohm"],
        "ac_ota_gain": floating["ota_gain"],
        "gate_coupling": floating["gate_coupling"],
        "estimate": {"rout_mohm": GAIN * GM2 * RO2 * RO1 / 1e6, "gm1_ms": GM1 * 1e3, "gm2_ms": GM2 * 1e3,
                     "ro2_kohm": RO2 / 1e3, "ro1_kohm": RO1 / 1e3},
    }


def test_stand_in_figures_in_closed_form(tmp_path):
    found = cascode_result(tmp_path)
    dc, _, _ = cascode(0)
    slow, _, _ = cascode(rout_study.SLOW)
    floating, coupling, gain = cascode(rout_study.FREQUENCY, floating=True)
    assert found["sweep_mohm"] * 1e6 == pytest.approx(dc, rel=1e-6)
    assert found["slow_mohm"] * 1e6 == pytest.approx(abs(slow), rel=1e-6)
    assert found["ac_mohm"] * 1e6 == pytest.approx(abs(floating), rel=1e-6)
    assert found["gate_coupling"] == pytest.approx(abs(coupling), rel=1e-6)
    assert found["ac_ota_gain"] == pytest.approx(abs(gain), rel=1e-6)


def test_stand_in_comparisons_in_closed_form(tmp_path):
    # held      1 mHz is 1e-3 of the pole, so the gain has not fallen
    # floating  |a(1 Hz)| gm2 ro2 ro1 / (1 + gm1 ro1 |g|) against |Rout(1 Hz)|, 0.1 % apart
    # paper     A gm2 ro2 ro1 against ro1 + ro2 + gm2 ro2 ro1 (1 + A), 0.1 % apart
    found = rout_study.comparisons(cascode_result(tmp_path))
    dc, _, _ = cascode(0)
    slow, _, _ = cascode(rout_study.SLOW)
    floating, coupling, gain = cascode(rout_study.FREQUENCY, floating=True)
    extended = abs(gain) * GM2 * RO2 * RO1 / (1 + GM1 * RO1 * abs(coupling))
    expected = {"held_gate": abs(slow) / dc, "floating_gate": extended / abs(floating),
                "paper": GAIN * GM2 * RO2 * RO1 / dc}
    assert set(found) == set(expected)
    for name, ratio in expected.items():
        assert found[name] == (pytest.approx(ratio, rel=1e-5), True)
    assert expected["floating_gate"] == pytest.approx(0.9989, abs=0.0001)
    assert expected["paper"] == pytest.approx(0.9989, abs=0.0001)


def test_stand_in_with_the_gain_fallen_at_1_mhz_misses(tmp_path):
    # The pole at 1 mHz, so the .ac at 1 mHz no longer describes the sweep's circuit
    cpole = 1 / (2 * math.pi * RPOLE * 1e-3)
    found = rout_study.comparisons(cascode_result(tmp_path, cpole=cpole))
    slow, _, _ = cascode(rout_study.SLOW, cpole=cpole)
    assert found["held_gate"] == (pytest.approx(abs(slow) / cascode(0)[0], rel=1e-5), False)
    assert found["held_gate"][0] == pytest.approx(1 / math.sqrt(2), abs=0.001)


# ----------------------------------------------------------------------------
# Comparison bounds
# ----------------------------------------------------------------------------

def result(sweep=1000.0, slow=1000.0, ac=1000.0, paper=1000.0, floating=1000.0, budget=40.0):
    """Made-up figures in MOhm; with no gate coupling the floating estimate is A(1 Hz) / 1000."""
    return {"sweep_mohm": sweep, "slow_mohm": slow, "ac_mohm": ac, "held_mohm": ac, "gate_coupling": 0.0,
            "ac_ota_gain": floating * 1e3, "cx_budget_af": budget,
            "estimate": {"rout_mohm": paper, "gm1_ms": 2.0, "gm2_ms": 1.0, "ro2_kohm": 1.0, "ro1_kohm": 1.0}}


@pytest.mark.parametrize("slow, holds", [(900.1, True), (899.9, False), (1099.9, True), (1100.1, False)],
                         ids=["low_inside", "low_past", "high_inside", "high_past"])
def test_held_comparison_within_ten_percent(slow, holds):
    ratio, found = rout_study.comparisons(result(slow=slow))["held_gate"]
    assert ratio == pytest.approx(slow / 1000)
    assert found is holds


FACTORS = [(1.499, True), (1.501, False), (1 / 1.499, True), (1 / 1.501, False)]
FACTOR_IDS = ["above_inside", "above_past", "below_inside", "below_past"]


@pytest.mark.parametrize("factor, holds", FACTORS, ids=FACTOR_IDS)
def test_floating_estimate_within_a_factor_of_one_and_a_half(factor, holds):
    found = rout_study.comparisons(result(floating=1000 * factor))
    assert found["floating_gate"] == (pytest.approx(factor), holds)
    assert found["paper"][1] and found["held_gate"][1]


@pytest.mark.parametrize("factor, holds", FACTORS, ids=FACTOR_IDS)
def test_paper_estimate_within_a_factor_of_one_and_a_half(factor, holds):
    found = rout_study.comparisons(result(paper=1000 * factor))
    assert found["paper"] == (pytest.approx(factor), holds)
    assert found["floating_gate"][1] and found["held_gate"][1]


def test_each_comparison_reads_its_own_pair():
    # The floating-gate .ac far from the sweep is no miss: they describe different circuits
    found = rout_study.comparisons(result(ac=500.0, floating=500.0))
    assert all(holds for _, holds in found.values())
    assert rout_study.comparisons(result(sweep=2000.0))["held_gate"][1] is False
    assert rout_study.comparisons(result(sweep=2000.0, slow=2000.0))["paper"] == (pytest.approx(0.5), False)


def test_floating_estimate_divides_ro1():
    # 1 + 2 mS x 5 kOhm x 0.01 = 1.1
    values = result() | {"gate_coupling": 0.01, "ac_ota_gain": 1000.0}
    values["estimate"] |= {"ro1_kohm": 5.0}
    assert rout_study.floating_gate_factor(values) == pytest.approx(1.1)
    assert rout_study.floating_estimate(values) == pytest.approx(1000 * 1 * 1 * 5 / 1.1 / 1e3)


def without(path):
    values = result()
    *parents, key = path
    (values[parents[0]] if parents else values).pop(key)
    return values


@pytest.mark.parametrize("path", [("sweep_mohm",), ("slow_mohm",), ("ac_mohm",), ("ac_ota_gain",),
                                  ("gate_coupling",), ("estimate", "rout_mohm"), ("estimate", "gm1_ms"),
                                  ("estimate", "ro1_kohm"), ("estimate",)])
def test_missing_figure_fails(path):
    with pytest.raises(StudyError, match=f"no figure.*{path[-1]}"):
        rout_study.comparisons(without(path))


@pytest.mark.parametrize("key, value", [
    ("slow_mohm", float("nan")), ("sweep_mohm", float("inf")), ("ac_mohm", -1000.0), ("sweep_mohm", 0.0),
    ("slow_mohm", "1000"), ("ac_mohm", None), ("ac_ota_gain", True), ("gate_coupling", -0.01),
], ids=["nan", "inf", "negative", "zero", "text", "none", "bool", "negative_coupling"])
def test_garbled_figure_fails(key, value):
    with pytest.raises(StudyError, match=f"{key} is .*not a number"):
        rout_study.comparisons(result() | {key: value})
    values = result()
    values["estimate"] |= {"rout_mohm": value}
    with pytest.raises(StudyError, match="estimate.rout_mohm is .*not a number"):
        rout_study.comparisons(values)


def test_figures_name_their_comparisons():
    # Every compared figure is printed with the comparisons it belongs to, and no other
    expected = {}
    for comparison in rout_study.COMPARISONS:
        for key in (comparison.value, comparison.reference):
            expected.setdefault(key, set()).add(comparison.name)
    assert {key: set(names) for _, key, names in rout_study.FIGURES} == expected
    lines = rout_study.table({"tt": result()}, rout_study.figure_rows())
    assert lines[1].startswith("DC sweep, gate held (MOhm) [held_gate, paper]")


# ----------------------------------------------------------------------------
# Study verdict and the worst corner
# ----------------------------------------------------------------------------

NAMES = ["tt", "ss_hot", "ff_cold"]


def test_study_met_only_when_every_comparison_holds_at_every_corner():
    every = {name: result() for name in NAMES}
    assert rout_study.study_misses(every, NAMES) == []
    assert rout_study.study_verdict(every, NAMES) == \
        "sizing:study:rout_estimate: met, every comparison holds at tt, ss_hot, ff_cold"

    one_off = every | {"ss_hot": result(paper=1600.0)}
    assert rout_study.study_misses(one_off, NAMES) == ["paper at ss_hot (1.600)"]
    assert rout_study.study_verdict(one_off, NAMES).startswith("sizing:study:rout_estimate: missed")

    partial = {"tt": result()}
    assert rout_study.study_misses(partial, NAMES) == ["ss_hot not run", "ff_cold not run"]


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_least_corner_in_both_orders(order):
    values = {"tt": result(6000, 6000, 5500, 6300, 5500, 49.5), "ss_hot": result(3800, 3800, 3500, 4300, 3500, 68.2)}
    results = {name: values[name] for name in order}
    assert rout_study.least_rout(results) == ("ss_hot", 3500)
    assert rout_study.least_rout(results, "sweep_mohm") == ("ss_hot", 3800)

    lines = rout_study.report_verdicts(results, 20)
    assert "least .ac output resistance: 3500 MOhm at ss_hot" in lines
    assert "least coupling budget: 49.5 aF at tt" in lines
    assert "coupling budget at tt: 49.5 aF holds 20 MOhm" in lines
    assert "coupling budget at ss_hot: 68.2 aF holds 20 MOhm" in lines


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_verdict_names_the_corner_that_misses_in_both_orders(order):
    values = {"tt": result(), "ss_hot": result(slow=1200.0)}
    lines = rout_study.report_verdicts({name: values[name] for name in order}, 20, list(order))
    held = next(line for line in lines if line.startswith("held_gate:"))
    assert held.endswith("missed at ss_hot")
    assert lines[-1] == "sizing:study:rout_estimate: missed, held_gate at ss_hot (1.200)"


# ----------------------------------------------------------------------------
# Corner models
# ----------------------------------------------------------------------------

def test_study_and_device_tables_read_the_same_corners(tmp_path):
    assert rout_study.corners() == devices.corners()
    passives = {at.name: (at.res, at.cap) for at in rout_study.corners()}
    assert passives == {"tt": ("nom", "nom"), "ss_hot": ("high", "high"), "ff_cold": ("low", "low")}
    garbled = tmp_path / "limits.toml"
    garbled.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = "high"\ntemp = 27\n')
    with pytest.raises(StudyError, match="no corners"):
        rout_study.corners(garbled)


def test_header_of_each_corner():
    by_name = {at.name: at for at in rout_study.corners()}
    hot = rout_study.header_text(by_name["ss_hot"])
    assert "parameters_fet_ss.spice" in hot and "parameters_cap_high.spice" in hot
    assert "rescap/res_high__cap_high__lin.spice" in hot
    assert ".temp 85" in hot and ".param vdd=3.135" in hot
    typical = rout_study.header_text(by_name["tt"])
    assert "parameters_res_nom.spice" in typical and "res_typical__cap_typical.spice" in typical


def test_header_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError):
        rout_study.header_text(rout_study.corners()[0])
    monkeypatch.undo()
    with pytest.raises(StudyError, match="passive corner"):
        rout_study.header_text(devices.Corner("odd", "tt", 3.3, 27, res="mid"))


# ----------------------------------------------------------------------------
# The driver schematic
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def driver_netlist(tmp_path_factory):
    """The driver netlisted by the project's own make rule, into a scratch build folder."""
    build = tmp_path_factory.mktemp("build")
    done = subprocess.run(["make", "-s", "netlists", f"BUILD={build}"], cwd=ROOT, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)
    path = build / "spice" / "driver.spice"
    if done.returncode != 0 or not path.is_file():
        pytest.fail(f"make netlists wrote no driver netlist:\n{done.stdout}{done.stderr}")
    return path


CORNERS = {at.name: at for at in rout_study.corners()}


@pytest.fixture(scope="module")
def driver_results(driver_netlist, tmp_path_factory):
    cache = {}

    def get(name):
        if name not in cache:
            folder = tmp_path_factory.mktemp(name)
            cache[name] = rout_study.run_corner(driver_netlist, CORNERS[name], folder, rout_study.rout_limit(),
                                                coupling=False) | {"folder": folder}
        return cache[name]
    return get


def test_driver_sweep_against_the_held_ac(driver_results):
    # At 1 mHz, with the gate on a source, the .ac is the small-signal slope
    # that the sweep measures. At 1 Hz the OTA's gain has started to fall,
    # the more so as the active capacitor loads its output.
    found = driver_results("tt")
    assert found["slow_mohm"] == pytest.approx(found["sweep_mohm"], rel=0.005)
    assert found["held_mohm"] / found["sweep_mohm"] == pytest.approx(0.980, abs=0.01)
    assert found["ac_ota_gain"] / found["slow_ota_gain"] == pytest.approx(0.979, abs=0.01)


def test_driver_floating_gate_explains_the_ac(driver_results):
    found = driver_results("tt")
    assert found["held_mohm"] / found["ac_mohm"] == pytest.approx(rout_study.floating_gate_factor(found), rel=0.01)


@pytest.mark.parametrize("name", ["tt", "ss_hot", "ff_cold"])
def test_driver_comparisons_hold(driver_results, name):
    found = driver_results(name)
    assert {key: holds for key, (_, holds) in rout_study.comparisons(found).items()} == \
        {"held_gate": True, "floating_gate": True, "paper": True}
    assert rout_study.row_met(found["ac_mohm"], rout_study.rout_limit())


# The floating-gate .ac and the sweep describe two circuits, so the study no
# longer compares them. The case is kept as it was, with its misses listed.
@pytest.mark.parametrize("name", [
    "tt",
    "ss_hot",
    pytest.param("ff_cold", marks=pytest.mark.xfail(
        strict=True, reason="the .ac reads 11.7 % under the sweep at ff_cold, because M1's gate floats at 1 Hz "
                            "and follows vd through M1's gate-drain capacitance")),
])
def test_driver_floating_gate_ac_against_the_sweep(driver_results, name):
    found = driver_results(name)
    assert abs(found["ac_mohm"] / found["sweep_mohm"] - 1) <= 0.10


def test_recorded_output_names_its_run(tmp_path):
    for name in ("rout_sweep_tt.txt", "rout_impedance_tt.txt"):
        assert "commit f91e7a7" in (CASES / name).read_text().splitlines()[0]
    bare = tmp_path / "sweep.txt"
    bare.write_text(recorded(RECORDED))
    with pytest.raises(ValueError, match="does not name the run"):
        recorded(bare)


# ----------------------------------------------------------------------------
# Starting point of the impedance deck
# ----------------------------------------------------------------------------

def test_impedance_deck_starts_from_the_written_state():
    paths = {"header": "header.spice", "netlist": "driver.spice"}
    started = rout_study.impedance_deck(paths, 3.3, 1.0, start={"amp": 1.3, "vd": 0.3, "out": 0.8})
    assert ".nodeset v(amp)=1.3 v(vd)=0.3 v(out)=0.8" in started.splitlines()
    assert ".nodeset" not in rout_study.impedance_deck(paths, 3.3, 1.0)


def test_write_deck_prints_each_exposed_net():
    deck = driver_bench.write_deck({"header": "header.spice", "netlist": "driver.spice"}, 3.3, 250e-6,
                                   rout_study.EXPOSED)
    for net in ("amp", "vd"):
        assert f'echo "{net}_v = $&{net}_end"' in deck
    assert "gate_end" not in deck

# ----------------------------------------------------------------------------
# test_rout_bench.py    .ac impedance of the rout bench and its row
# ----------------------------------------------------------------------------

import math

import pytest

from benchutil import CASES, IDEAL, ideal_copy, load_bench, printed, recorded, recorded_copy
from stimlayout import rout_study, spice
from stimlayout.driver_bench import BenchError
from stimlayout.rout_study import StudyError

RECORDED = CASES / "rout_impedance_tt.txt"
GATE_V = 0.1

rout = load_bench("rout")


def ideal_impedance(folder, coupling=0.0, held=False, **parameters):
    paths = ideal_copy(folder, coupling, **parameters)
    return rout_study.run_impedance(paths, 3.3, GATE_V, folder / "run", held=held)


# ----------------------------------------------------------------------------
# .ac impedance against hand values
# ----------------------------------------------------------------------------

def test_impedance_of_the_ideal_driver(tmp_path):
    found = ideal_impedance(tmp_path, rdev="50meg")
    assert found["rout_mohm"] == pytest.approx(50.000001, rel=1e-6)
    assert found["phase_deg"] == pytest.approx(0, abs=1e-3)
    assert found["ota_gain"] == pytest.approx(1000, rel=1e-6)
    # 2 mS at 0.1 V, and OUT at 3.3 V less the drop across the load
    assert found["iout_ua"] == pytest.approx(200 + found["out_v"] / 50.000001, rel=1e-4)


def test_coupling_onto_the_floating_gate(tmp_path):
    # Cx and Cmem divide OUT onto the gate, so OUT sees gm1 Cx / (Cx + Cmem)
    # beside rdev + 1. A source on the gate holds it and hides the coupling.
    coupling, cmem, gm1, rdev = 100e-18, 2e-12, 2e-3, 50e6
    floating = ideal_impedance(tmp_path / "floating", coupling, rdev="50meg")
    held = ideal_impedance(tmp_path / "held", coupling, held=True, rdev="50meg")

    expected = 1 / (1 / (rdev + 1) + gm1 * coupling / (coupling + cmem))
    assert floating["rout_mohm"] * 1e6 == pytest.approx(expected, rel=1e-4)
    assert held["rout_mohm"] * 1e6 == pytest.approx(rdev + 1, rel=1e-6)
    assert floating["gate_coupling"] == pytest.approx(coupling / (coupling + cmem) * (rdev + 1), rel=1e-3)


@pytest.mark.parametrize("rdev, met", [("19.99meg", False), ("20.01meg", True)], ids=["just_under", "just_over"])
def test_row_just_under_and_just_over(tmp_path, rdev, met):
    limit = rout_study.rout_limit()
    assert limit == 20
    found = ideal_impedance(tmp_path, rdev=rdev)
    assert abs(found["rout_mohm"] - limit) < 0.02
    assert rout_study.row_met(found["rout_mohm"], limit) is met


@pytest.mark.parametrize("edit", [
    lambda text: text.replace('name   = "rout"', 'name   = "r_out"'),
    lambda text: text.replace("min    = 20\nunit   = \"MOhm\"", "unit   = \"MOhm\""),
    lambda text: text.replace('unit   = "MOhm"\nabout  = "Output', 'unit   = "kOhm"\nabout  = "Output'),
    lambda text: text + "\n[[spec\n",
], ids=["no_row", "no_minimum", "other_unit", "garbled"])
def test_limit_that_cannot_be_read_fails(tmp_path, edit):
    limits = tmp_path / "driver.limits.toml"
    original = rout_study.LIMITS.read_text()
    changed = edit(original)
    assert changed != original
    limits.write_text(changed)
    with pytest.raises(StudyError):
        rout_study.rout_limit(limits)


# ----------------------------------------------------------------------------
# Result file
# ----------------------------------------------------------------------------

def test_recorded_file_of_the_driver_at_tt(tmp_path):
    # columns of the file: v(out) and i(vload) at 1 Hz
    out = complex(-9.999982213150e-01, 3.518133403861e-07)
    current = complex(-1.778685041051e-10, -3.518133403861e-11)
    found = rout_study.impedance_figures(recorded_copy(RECORDED, tmp_path))
    assert found["rout_mohm"] == pytest.approx(abs(out / current) / 1e6, rel=1e-9)
    assert found["rout_mohm"] == pytest.approx(5515.3, abs=0.1)
    assert found["phase_deg"] == pytest.approx(-11.19, abs=0.01)


def write_recorded(tmp_path, edit):
    path = tmp_path / "impedance.txt"
    path.write_text(edit(recorded(RECORDED)))
    return path


def test_missing_file_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        rout_study.impedance_figures(tmp_path / "impedance.txt")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("-1.778685041051e-10", "-1.77868504.1051e-10"), "not a number"),
    (lambda text: "\n".join(" ".join(line.split()[:-1]) for line in text.splitlines()), "does not start"),
    (lambda text: text.splitlines()[0] + "\n", "no values"),
    (lambda text: text.replace("frequency", "time"), "does not start"),
    (lambda text: text.replace("v(amp)", "v(other)"), "no column v\\(amp\\)"),
    (lambda text: text + text.splitlines()[1].replace(" 1.000000000000e+00", " 2.000000000000e+00") + "\n",
     "alone"),
    (lambda text: text.replace(" 1.000000000000e+00", " 1.000000000000e+01"), "alone"),
    (lambda text: text.replace("-1.778685041051e-10 -3.518133403861e-11", "0 0"), "no current"),
    (lambda text: text.replace("-1.778685041051e-10", "1.778685041051e-10"), "not a resistance"),
], ids=["number", "column_dropped", "header_only", "not_ac", "column_missing", "two_frequencies",
        "other_frequency", "no_current", "sign"])
def test_garbled_file_fails(tmp_path, edit, message):
    with pytest.raises(BenchError, match=message):
        rout_study.impedance_figures(write_recorded(tmp_path, edit))


# ----------------------------------------------------------------------------
# Whole command
# ----------------------------------------------------------------------------

def test_stand_in_driver(tmp_path):
    # The stand-in OTA gives 0.5 uA tanh(8 v) into 16 GOhm to each rail,
    # 4 uS into 8 GOhm, a gain of 32000 (90.10 dB). Its switches are plain
    # conductances, so the copy at 250 uA is only near.
    header = tmp_path / "header.spice"
    header.write_text(f'.lib "{spice.kit_models()}" tt\n.temp 27\n')
    figures = printed(rout.report(rout_study.bench(CASES / "driver_standin.spice", header, tmp_path, 3.3)))
    assert figures["ota_gain_db"] == pytest.approx(20 * math.log10(32000), abs=0.1)
    assert figures["iout_ua"] == pytest.approx(250, rel=0.1)
    assert figures["out_v"] == pytest.approx(3.3 - figures["iout_ua"] * 1e-6 * 10e3, abs=1e-3)
    # 1 fS across the stand-in's open Cmem switch lets amp pull the gate,
    # which sets its output resistance near 150 MOhm
    assert 100 < figures["rout_mohm"] < 200


def test_netlist_without_the_gate_fails(tmp_path):
    text = IDEAL.read_text().replace("gate", "g1")
    with pytest.raises(BenchError, match="no net gate"):
        rout_study.rout_netlist(text)

# ----------------------------------------------------------------------------
# test_devices.py    device tables and the ngspice runner
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from stimlayout import devices
from stimlayout.devices import SimulationError

CASES = Path(__file__).resolve().parent / "cases"


# ----------------------------------------------------------------------------
# Parsing printed figures
# ----------------------------------------------------------------------------

def test_figures_are_read_in_order():
    figures = devices.parse_figures("gain = 1.5\nrow = 1 2 3\nrow = 4 5 6\n", required=("gain",))
    assert figures == {"gain": [[1.5]], "row": [[1, 2, 3], [4, 5, 6]]}


@pytest.mark.parametrize("log", ["gain = \n", "gain = 1.5e\n", "gain = nan\n", "gain = 1 two\n"],
                         ids=["empty", "cut", "nan", "word"])
def test_garbled_figure_fails(log):
    with pytest.raises(SimulationError):
        devices.parse_figures(log)


def test_garbled_sweep_log_fails():
    with pytest.raises(SimulationError, match="not a number"):
        devices.parse_figures((CASES / "sizing_garbled.txt").read_text())


def test_missing_figure_fails():
    with pytest.raises(SimulationError, match="no figure gain"):
        devices.parse_figures("phase = 10\n", required=("gain",))


def test_error_line_fails():
    with pytest.raises(SimulationError, match="reported"):
        devices.parse_figures("Error: no such vector foo\ngain = 1\n")


def test_single_value_only():
    assert devices.single({"gain": [[2.0]]}, "gain") == 2.0
    for figures in ({}, {"gain": [[1.0], [2.0]]}, {"gain": [[1.0, 2.0]]}):
        with pytest.raises(SimulationError):
            devices.single(figures, "gain")


def test_missing_include_fails(tmp_path):
    deck = "missing include\n.include \"/nonexistent/nokit.spice\"\nv1 a 0 1\n.control\nop\necho \"gain = 1\"\n.endc\n.end\n"
    with pytest.raises(SimulationError):
        devices.run_deck(deck, tmp_path, required=("gain",))


def test_deck_that_prints_nothing_fails(tmp_path):
    deck = "silent\nv1 a 0 1\nr1 a 0 1k\n.control\nset num_threads = 1\nop\n.endc\n.end\n"
    with pytest.raises(SimulationError, match="no figure"):
        devices.run_deck(deck, tmp_path, required=("gain",))


def test_unknown_corner_fails():
    with pytest.raises(SimulationError, match="nokit"):
        devices.corner("nokit")


def test_corners_follow_the_specification():
    found = {at.name: (at.process, at.vdd, at.temp) for at in devices.corners()}
    assert found == {"tt": ("tt", 3.3, 27), "ss_hot": ("ss", 3.135, 85), "ff_cold": ("ff", 3.465, -40)}


# ----------------------------------------------------------------------------
# Inversion coefficient
# ----------------------------------------------------------------------------

def ekv_sweep(technology_current, slope, thermal_voltage, squares):
    """A sweep that follows the EKV model exactly, with IC from 1e-3 to 100."""
    levels = [10 ** (exponent / 20) for exponent in range(-60, 41)]
    current = [technology_current * squares * level for level in levels]
    gm = [value * 2 / (slope * thermal_voltage * (1 + math.sqrt(1 + 4 * level)))
          for value, level in zip(current, levels)]
    return devices.Sweep(vgs=[0.01 * index for index in range(len(levels))], drain_current=current, gm=gm,
                         gds=[value / 500 for value in gm], vdsat=[0.1] * len(levels), vt=[0.8] * len(levels))


def test_inversion_level_matches_the_ekv_model():
    at = devices.corner("tt")
    squares = devices.WIDTH_UM / 2
    rows = devices.inversion_rows(ekv_sweep(200e-9, 1.3, at.thermal_voltage, squares), 2)
    by_level = {row["ic"]: row for row in rows}
    assert by_level[1]["density_a"] == pytest.approx(200e-9, rel=0.01)
    peak = 1 / (1.3 * at.thermal_voltage)
    for level, row in by_level.items():
        expected = peak * 2 / (1 + math.sqrt(1 + 4 * level))
        assert row["gm_id"] == pytest.approx(expected, rel=0.01), f"IC {level}"
        assert row["gm_ro"] == pytest.approx(500, rel=1e-6)


def test_sweep_that_never_reaches_strong_inversion_fails():
    at = devices.corner("tt")
    sweep = ekv_sweep(200e-9, 1.3, at.thermal_voltage, 2)
    weak = devices.Sweep(*(values[:30] for values in (sweep.vgs, sweep.drain_current, sweep.gm, sweep.gds,
                                                      sweep.vdsat, sweep.vt)))
    with pytest.raises(SimulationError):
        devices.inversion_rows(weak, 2)


def test_falling_current_fails():
    at = devices.corner("tt")
    sweep = ekv_sweep(200e-9, 1.3, at.thermal_voltage, 2)
    sweep.drain_current[40], sweep.drain_current[41] = sweep.drain_current[41], sweep.drain_current[40]
    with pytest.raises(SimulationError, match="does not rise"):
        devices.inversion_rows(sweep, 2)


# ----------------------------------------------------------------------------
# Committed table
# ----------------------------------------------------------------------------

def test_committed_table_is_whole():
    rows = devices.read_table()
    keys = {(row["device"], row["corner"], row["l_um"], row["vds_v"]) for row in rows}
    assert len(keys) == 2 * 3 * len(devices.LENGTHS_UM) * len(devices.VDS_V)
    required = [level for level in devices.LEVELS if level <= devices.LEVELS_REQUIRED]
    for key in keys:
        levels = sorted(row["ic"] for row in rows if (row["device"], row["corner"], row["l_um"], row["vds_v"]) == key)
        assert levels[:len(required)] == required, key


def test_garbled_table_fails():
    with pytest.raises(SimulationError, match="garbled"):
        devices.read_table(CASES / "sizing_table_garbled.csv")


def test_missing_table_fails(tmp_path):
    with pytest.raises(SimulationError, match="no device table"):
        devices.read_table(tmp_path / "devices.csv")


def test_table_matches_a_fresh_sweep(tmp_path):
    """One length at tt, swept again, must give the committed rows."""
    at = devices.corner("tt")
    fresh = devices.characterise(at, tmp_path, lengths=(2,), drains=(1.0,))
    committed = {(row["device"], row["ic"]): row for row in devices.read_table()
                 if row["corner"] == "tt" and row["l_um"] == 2 and row["vds_v"] == 1.0}
    assert len(fresh) == len(committed)
    for row in fresh:
        old = committed[(row["device"], row["ic"])]
        for key in ("gm_id", "gm_ro", "density_a", "vdsat_v", "vgs_v"):
            assert row[key] == pytest.approx(old[key], rel=1e-3), f"{row['device']} IC {row['ic']} {key}"


def test_gm_over_id_agrees_with_a_finite_difference(tmp_path):
    """gm/Id of the table at IC 1 against d ln Id / d VGS from three operating points."""
    at = devices.corner("tt")
    row = next(row for row in devices.read_table() if row["device"] == "nfet_g5v0d10v5" and row["corner"] == "tt"
               and row["l_um"] == 2 and row["vds_v"] == 1.0 and row["ic"] == 1)
    step = 0.002
    lines = [devices.header("finite difference of Id", at), "vd d 0 1.0", f"vg g 0 {row['vgs_v']:.6f}",
             f"xn d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={devices.WIDTH_UM:g} l=2",
             ".control", "set num_threads = 1",
             f"dc vg {row['vgs_v'] - step:.6f} {row['vgs_v'] + step:.6f} {step:.6f}",
             "let low = -i(vd)[0]", "let high = -i(vd)[2]",
             "echo \"id_low = $&low\"", "echo \"id_high = $&high\"", ".endc", ".end", ""]
    figures = devices.run_deck("\n".join(lines), tmp_path, required=("id_low", "id_high"))
    difference = (math.log(devices.single(figures, "id_high")) - math.log(devices.single(figures, "id_low"))) / (2 * step)
    assert row["gm_id"] == pytest.approx(difference, rel=0.02)

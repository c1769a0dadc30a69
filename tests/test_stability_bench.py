# ----------------------------------------------------------------------------
# test_stability_bench.py    loop break, loop gain and margins of the stability bench
# ----------------------------------------------------------------------------

import cmath
import math
import re

import pytest

from benchutil import CASES, load_bench, printed, two_pole_deck, two_pole_gain
from stimlayout import driver_bench, spice
from stimlayout.analysis import AnalysisError

stability = load_bench("stability")


def subckt_line(text, cell="driver"):
    return next(line for line in text.splitlines() if line.lower().startswith(f".subckt {cell}"))


def instance(text, name):
    lines = driver_bench.logical_lines(text)
    return next(line for line in lines if line.split() and line.split()[0] == name)


# ----------------------------------------------------------------------------
# Loop break
# ----------------------------------------------------------------------------

def test_hierarchical_netlist_is_broken_at_the_ota_output():
    probed = stability.probe_netlist((CASES / "driver_probe_hier.spice").read_text())
    assert subckt_line(probed).split()[-4:] == ["probe_o", "amp", "gate", "vd"]
    assert instance(probed, "x1").split() == ["x1", "VDD", "VSS", "inp", "inn", "probe_o", "IBIAS", "ota"]
    assert instance(probed, "XMSMEM").split()[1] == "amp"
    assert instance(probed, "XCC1").split()[1] == "amp"
    # the OTA's own subcircuit is left alone
    assert instance(probed, "XMOUT").split()[1] == "OUT"


def test_flat_netlist_is_broken_at_the_ota_devices():
    probed = stability.probe_netlist((CASES / "driver_probe_flat.spice").read_text())
    assert instance(probed, "X0").split()[1] == "probe_o"
    assert instance(probed, "X1").split()[3] == "probe_o"
    assert instance(probed, "X2").split()[1] == "amp"
    assert instance(probed, "X4").split()[1] == "amp"
    assert instance(probed, "C0").split()[1] == "amp"


def test_flat_device_shorted_across_the_ota_output_stays_on_the_ota_side():
    text = (CASES / "driver_probe_flat.spice").read_text().replace("X0 amp x1_vcn x1_fold2", "X0 amp x1_vcn amp")
    probed = stability.probe_netlist(text)
    assert instance(probed, "X0").split()[1:4] == ["probe_o", "x1_vcn", "probe_o"]
    assert instance(probed, "X2").split()[1] == "amp"


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(".subckt driver", ".subckt other"), "no subcircuit driver"),
    (lambda text: text.replace("inn amp IBIAS ota", "inn out2 IBIAS ota"), "no terminal of the OTA"),
    (lambda text: text.replace("XM1 vd gate", "XM1 vd gate2").replace("XMSMEM amp wr_mem gate", "XMSMEM amp wr_mem g"),
     "no net gate"),
    (lambda text: text.replace("OUT\n*.PININFO", "OUT amp\n*.PININFO"), "already a port"),
    (lambda text: text.replace(".ends", "* end"), "no .ends"),
])
def test_netlist_that_cannot_be_broken(edit, message):
    text = edit((CASES / "driver_probe_hier.spice").read_text())
    with pytest.raises(stability.ProbeError, match=message):
        stability.probe_netlist(text)


def test_flat_device_of_unknown_kind_is_refused():
    text = (CASES / "driver_probe_flat.spice").read_text().replace("sky130_fd_pr__pfet_g5v0d10v5", "mystery_cell")
    with pytest.raises(stability.ProbeError, match="not known"):
        stability.probe_netlist(text)


# ----------------------------------------------------------------------------
# Loop gain from the two injections
# ----------------------------------------------------------------------------

def test_formula_on_a_loaded_amplifier():
    # Amplifier of gain A with output resistance Ro driving RL, fed back with
    # factor beta. In closed form, the voltage injection gives Tv = A beta + r
    # and the current injection Ti = (A beta + 1) / r, with r = Ro / RL, and
    # the loop gain is A beta RL / (RL + Ro).
    gain, beta, ro, rl = 400.0, 0.25, 2e3, 6e3
    r = ro / rl
    tv, ti = gain * beta + r, (gain * beta + 1) / r
    # readings that give those ratios: v(probe_o) - v(probe_r) = 1, and 1 A in
    voltage = {"v(probe_o)": [tv / (tv + 1)], "v(probe_r)": [-1 / (tv + 1)]}
    current = {"i(vprobe)": [1 / (1 + ti)]}
    assert stability.loop_gain(voltage, current)[0] == pytest.approx(gain * beta * rl / (rl + ro))


def test_open_probe_is_an_error():
    with pytest.raises(stability.ProbeError, match="open"):
        stability.loop_gain({"v(probe_o)": [1.0], "v(probe_r)": [0.0]}, {"i(vprobe)": [0.5]})


def ideal_runs(folder, gain, elements=None, **values):
    """Probe and opened loop on the two-pole loop, in one folder as the bench runs them."""
    spice.run(two_pole_deck(stability.AC, gain, **values), folder, ("done",), "loop.sp")
    opened = two_pole_deck(stability.OPENED_AC, gain, elements or stability.opened(), **values)
    spice.run(opened, folder, ("done",), "opened.sp")
    return stability.figures(folder)


def test_two_pole_loop_against_closed_form(tmp_path):
    gain, ro, rl, c1, c2 = 1500.0, 1e3, 3e3, 1.59155e-9, 1.0e-12
    result = ideal_runs(tmp_path, gain, ro=ro, rl=rl, c1=c1, c2=c2)

    # Poles at the RC of stage one and of Ro || RL with c2
    pole1 = 1 / (2 * math.pi * 1e3 * c1)
    pole2 = 1 / (2 * math.pi * (ro * rl / (ro + rl)) * c2)
    a = 1 / pole1 ** 2 + 1 / pole2 ** 2
    b = 1 / (pole1 * pole2) ** 2
    unity = math.sqrt((-a + math.sqrt(a * a + 4 * b * (gain ** 2 - 1))) / (2 * b))
    margin = 180 - math.degrees(math.atan(unity / pole1) + math.atan(unity / pole2))

    assert result["probe_db"] == pytest.approx(20 * math.log10(gain), abs=0.01)
    assert result["opened_db"] == pytest.approx(result["probe_db"], abs=0.01)
    assert result["pm_deg"] == pytest.approx(margin, abs=1.0)
    assert result["unity_mhz"] * 1e6 == pytest.approx(unity, rel=0.05)


# ----------------------------------------------------------------------------
# Opened loop against the probe
# ----------------------------------------------------------------------------

# The 110 dB loop has its first pole at 100 Hz, so that it crosses unity
# below 1 GHz.
LOOPS = {"60db": (1e3, 1.59155e-9), "110db": (10 ** 5.5, 1.59155e-6)}


def inductor_error_db(gain, inductance, c1, ro=1e3, rl=3e3, c2=1e-12):
    """Closed-form error of the opened loop at 1 Hz with the break of the given inductance.

    The break adds y = 1 / (s L) across the two sides, so the OTA side, of
    admittance a = 1 / ro, returns b / a open and b / d shorted, with d the load
    side's admittance, each with y added. The two readings then give
    (b - y) / (a + d + 2 y) in place of b / (a + d).
    """
    s = 2j * math.pi
    load = 1 / (1 / rl + s * c2)
    forward = gain * (rl + ro) / rl / (1 + s * 1e3 * c1) * load / (load + 1e-3) / ro
    ota, rest, across = 1 / ro, 1 / (load + 1e-3), 1 / (s * inductance)
    true = forward / (ota + rest)
    read = (forward - across) / (ota + rest + 2 * across)
    return 20 * math.log10(abs(true) / abs(read))


@pytest.mark.parametrize("loop", LOOPS)
def test_opened_loop_and_probe_agree_with_closed_form(tmp_path, loop):
    gain, c1 = LOOPS[loop]
    expected = 20 * math.log10(abs(two_pole_gain(gain, 1.0, c1=c1)))
    result = ideal_runs(tmp_path, gain, c1=c1)
    assert result["probe_db"] == pytest.approx(expected, abs=1e-3)
    assert result["opened_db"] == pytest.approx(expected, abs=1e-3)
    assert abs(result["probe_db"] - result["opened_db"]) < 1e-4


@pytest.mark.parametrize("loop", LOOPS)
def test_single_reading_carries_the_other_side(tmp_path, loop):
    # With the OTA side open the return is the OTA's unloaded gain, (Ro + RL) / RL
    # over the loop gain, and with it shorted (Ro + RL) / Ro over, so neither
    # reading alone meets the 1 dB of the check.
    gain, c1 = LOOPS[loop]
    result = ideal_runs(tmp_path, gain, c1=c1)
    assert result["open_voltage_db"] - result["probe_db"] == pytest.approx(20 * math.log10(4 / 3), abs=1e-3)
    assert result["short_current_db"] - result["probe_db"] == pytest.approx(20 * math.log10(4), abs=1e-3)


def resistive_break(elements):
    """The opened loop's elements with the inductor replaced by 1 mOhm, which keeps the loop closed at 1 Hz."""
    return re.sub(r"(?m)^lbreak .*$", "rbreak   probe_o  probe_r  1m", elements)


@pytest.mark.parametrize("loop", LOOPS)
@pytest.mark.parametrize("elements", [stability.opened(1.0), resistive_break(stability.opened())],
                         ids=["small_inductor", "unbroken"])
def test_check_fails_without_the_break(tmp_path, loop, elements):
    gain, c1 = LOOPS[loop]
    result = ideal_runs(tmp_path, gain, elements, c1=c1)
    assert abs(result["probe_db"] - result["opened_db"]) > 1


@pytest.mark.parametrize("loop", LOOPS)
@pytest.mark.parametrize("inductance, over", [(460.0, True), (480.0, False)], ids=["just_past", "just_within"])
def test_check_just_past_and_within_one_db(tmp_path, loop, inductance, over):
    # About 470 H at 1 Hz (3 kOhm) leaves the opened loop 1 dB under the probe.
    gain, c1 = LOOPS[loop]
    result = ideal_runs(tmp_path, gain, stability.opened(inductance), c1=c1)
    error = inductor_error_db(gain, inductance, c1)
    assert result["probe_db"] - result["opened_db"] == pytest.approx(error, abs=1e-3)
    assert 0.95 < error < 1.05
    figures = printed(stability.report({(phase, "10ua"): result for phase in ("setup", "active")}))
    assert (figures["probe_check_setup_db"] > 1) is over
    assert (figures["probe_check_active_db"] > 1) is over


# ----------------------------------------------------------------------------
# Result files
# ----------------------------------------------------------------------------

def write_runs(folder, gains, frequencies=(1.0, 10.0, 100.0), ratio=0.5):
    """Result files whose readings give the loop gains asked for.

    The loop is the loaded amplifier of test_formula_on_a_loaded_amplifier,
    with ratio = Ro / RL and A beta set so that the loop gain comes out. The
    opened loop returns A beta open and A beta / ratio shorted, at the first
    frequency.
    """
    rows_v = ["frequency v(probe_o) v(probe_o) v(probe_r) v(probe_r)"]
    rows_i = ["frequency i(vprobe) i(vprobe)"]
    for frequency, gain in zip(frequencies, gains):
        forward = gain * (1 + ratio)
        tv, ti = forward + ratio, (forward + 1) / ratio
        v_ota, v_load, i_load = tv / (tv + 1), -1 / (tv + 1), 1 / (1 + ti)
        rows_v.append(f"{frequency} {v_ota.real} {v_ota.imag} {v_load.real} {v_load.imag}")
        rows_i.append(f"{frequency} {i_load.real} {i_load.imag}")
    forward = complex(gains[0]) * (1 + ratio)
    returned = -forward / ratio
    rows_s = ["frequency i(vshort) i(vshort)", f"{frequencies[0]} {returned.real} {returned.imag}"]
    rows_o = ["frequency v(probe_o) v(probe_o) v(probe_r) v(probe_r)",
              f"{frequencies[0]} {-2 * forward.real} {-2 * forward.imag} 2 0"]
    for name, rows in (("voltage", rows_v), ("current", rows_i), ("short", rows_s), ("open", rows_o)):
        (folder / f"{name}.txt").write_text("\n".join(rows) + "\n")


def test_files_give_the_interpolated_crossing(tmp_path):
    # |T| from 4 to 0.25 over two decades at -120 degrees, so unity at 10 Hz
    turn = cmath.exp(-2j * math.pi / 3)
    write_runs(tmp_path, [4 * turn, 1 * turn * 1.0000001, 0.25 * turn])
    result = stability.figures(tmp_path)
    assert result["pm_deg"] == pytest.approx(60.0, abs=1e-3)
    assert result["probe_db"] == pytest.approx(20 * math.log10(4))
    assert result["opened_db"] == pytest.approx(result["probe_db"])


def test_loop_that_never_falls_to_unity_is_an_error(tmp_path):
    write_runs(tmp_path, [1e4, 5e3, 2e3])
    with pytest.raises(AnalysisError, match="stays above unity"):
        stability.figures(tmp_path)


@pytest.mark.parametrize("name", ["current", "short", "open"])
def test_missing_run_file_fails(tmp_path, name):
    write_runs(tmp_path, [4.0, 1.5, 0.25])
    (tmp_path / f"{name}.txt").unlink()
    with pytest.raises(stability.ProbeError, match="cannot read"):
        stability.figures(tmp_path)


GARBLES = [
    lambda text: text.replace("1.0 ", "one ", 1),
    lambda text: "\n".join(line.rsplit(" ", 1)[0] for line in text.splitlines()),
    lambda text: text.splitlines()[0] + "\n",
    lambda text: text.replace("frequency", "time"),
]


@pytest.mark.parametrize("name", ["voltage", "short", "open"])
@pytest.mark.parametrize("garble", GARBLES, ids=["word", "short_row", "header_only", "scale"])
def test_garbled_run_file_fails(tmp_path, name, garble):
    write_runs(tmp_path, [4.0, 1.5, 0.25])
    path = tmp_path / f"{name}.txt"
    path.write_text(garble(path.read_text()))
    with pytest.raises(stability.ProbeError):
        stability.figures(tmp_path)


@pytest.mark.parametrize("name, column", [("short", "i(vshort)"), ("open", "v(probe_r)")])
def test_opened_file_without_its_column_fails(tmp_path, name, column):
    write_runs(tmp_path, [4.0, 1.5, 0.25])
    path = tmp_path / f"{name}.txt"
    path.write_text(path.read_text().replace(column, "v(other)"))
    with pytest.raises(stability.ProbeError, match="no column"):
        stability.figures(tmp_path)


def test_probe_runs_of_unequal_frequencies_fail(tmp_path):
    write_runs(tmp_path, [4.0, 1.5, 0.25])
    path = tmp_path / "current.txt"
    path.write_text(path.read_text().replace("100.0", "200.0"))
    with pytest.raises(stability.ProbeError, match="differ in frequency"):
        stability.figures(tmp_path)


@pytest.mark.parametrize("names, message", [(("voltage", "current"), "start at 1.1 Hz"), (("short",), "1 Hz alone"),
                                             (("open",), "1 Hz alone")], ids=["probe", "short", "open"])
def test_runs_away_from_one_hertz_fail(tmp_path, names, message):
    write_runs(tmp_path, [4.0, 1.5, 0.25])
    for name in names:
        path = tmp_path / f"{name}.txt"
        path.write_text(path.read_text().replace("\n1.0 ", "\n1.1 "))
    with pytest.raises(stability.ProbeError, match=message):
        stability.figures(tmp_path)


def test_opened_file_of_two_frequencies_fails(tmp_path):
    write_runs(tmp_path, [4.0, 1.5, 0.25])
    path = tmp_path / "open.txt"
    path.write_text(path.read_text() + path.read_text().splitlines()[1].replace("1.0 ", "10.0 ", 1) + "\n")
    with pytest.raises(stability.ProbeError, match="1 Hz alone"):
        stability.figures(tmp_path)


@pytest.mark.parametrize("name, row, message", [
    ("short", "1.0 0 0", "exactly zero"),
    ("open", "1.0 0 0 2 0", "exactly zero"),
    ("open", "1.0 -2 0 2 0", "cancel"),
], ids=["no_current", "no_voltage", "cancelling"])
def test_opened_loop_that_returns_nothing_fails(tmp_path, name, row, message):
    # the short-circuit return is -i(vshort), so 1 A returned open and -1 A shorted cancel
    write_runs(tmp_path, [4.0, 1.5, 0.25])
    if message == "cancel":
        (tmp_path / "short.txt").write_text("frequency i(vshort) i(vshort)\n1.0 1 0\n")
    path = tmp_path / f"{name}.txt"
    path.write_text(path.read_text().splitlines()[0] + "\n" + row + "\n")
    with pytest.raises(stability.ProbeError, match=message):
        stability.figures(tmp_path)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def results(setup, active):
    return {
        ("setup", "10ua"): {"pm_deg": setup[0], "probe_db": 100.0, "opened_db": 100.5},
        ("active", "10ua"): {"pm_deg": active[0], "probe_db": 85.0, "opened_db": 85.25},
        ("setup", "250ua"): {"pm_deg": setup[1], "probe_db": 98.0, "opened_db": 96.0},
        ("active", "250ua"): {"pm_deg": active[1], "probe_db": 87.0, "opened_db": 87.1},
    }


@pytest.mark.parametrize("setup, active", [((52.0, 71.0), (66.0, 47.5)), ((71.0, 52.0), (47.5, 66.0))],
                         ids=["low_current_worse", "high_current_worse"])
def test_worse_current_is_printed_in_both_orders(setup, active):
    figures = printed(stability.report(results(setup, active)))
    assert float(figures["pm_setup_deg"]) == 52.0
    assert float(figures["pm_active_deg"]) == 47.5
    assert float(figures["pm_setup_10ua_deg"]) == setup[0]
    assert float(figures["pm_active_250ua_deg"]) == active[1]


def test_probe_check_is_the_larger_gap_of_each_loop():
    figures = printed(stability.report(results((60.0, 60.0), (60.0, 60.0))))
    assert float(figures["probe_check_setup_db"]) == pytest.approx(2.0)
    assert float(figures["probe_check_active_db"]) == pytest.approx(0.25)


# ----------------------------------------------------------------------------
# Whole command on the stand-in driver
# ----------------------------------------------------------------------------

def test_stand_in_driver_probe_agrees_with_opened_loop(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(f'.lib "{spice.kit_models()}" tt\n.temp 27\n')
    monkeypatch.setattr(stability, "CURRENTS", {"10ua": 10e-6})

    found = stability.run_corner(CASES / "driver_standin.spice", header, tmp_path, 3.3)
    figures = printed(stability.report(found))
    for phase in ("setup", "active"):
        assert float(figures[f"probe_check_{phase}_db"]) < 0.01
        assert float(figures[f"probe_{phase}_10ua_db"]) > 60
        assert 45 < float(figures[f"pm_{phase}_deg"]) < 90
    assert float(figures["iout_active_10ua_ua"]) == pytest.approx(10, rel=0.02)


def test_setup_deck_starts_the_search_at_the_loop_solution():
    # Without the hint the search at tt settled with M1 off and vd near 20 V.
    deck = stability.setup_deck({"header": "header.spice", "netlist": "probed.spice"}, 3.3, 10e-6)
    hints = dict(word.split("=") for line in deck.splitlines() if line.startswith(".nodeset") for word in line.split()[1:])
    assert float(hints["v(vd)"]) == driver_bench.VIN
    assert 0.7 < float(hints["v(gate)"]) < 1.1
    assert hints["v(probe_o)"] == hints["v(probe_r)"] == hints["v(gate)"]

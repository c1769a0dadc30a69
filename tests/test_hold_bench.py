# ----------------------------------------------------------------------------
# test_hold_bench.py    drift and hold drift of the hold bench
# ----------------------------------------------------------------------------

import math
import re

import pytest

from benchutil import CASES, ROOT, corner_header, driver_netlist
from stimlayout import devices, driver_bench, driver_schematic, rout_study, spice

DECK    = ROOT / "benches" / "hold.sp"
STANDIN = CASES / "driver_hold_standin.spice"

LIMIT_PCT = 1.0
GMIN_MAX, RELTOL_MAX = 1e-15, 1e-5

# Stand-in values and the bench's timing
RIN, CSTORE = 10e3, 1e-12
T_SHORT, T_LONG, T_READ, T_DRIVE = 200e-9, 1e-3, 5e-6, 1e-3
CURRENTS = {"low": 10e-6, "high": 250e-6}

FIGURES = ("drift_pct", "hold_drift_pct", *(f"{name}_{tag}_{unit}" for tag in CURRENTS
                                           for name, unit in (("iout", "ua"), ("drift", "pct"), ("hold_drift", "pct"))))

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE number with its scale suffix, as 1m or 200n."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def parameters(text):
    """Plain numeric .param values of a deck, by name."""
    return {name.lower(): number(value) for name, value in re.findall(r"(?m)^\.param\s+(\w+)\s*=\s*([\w.+-]+)\s*$", text)}


def option_problems(text):
    """What keeps a deck from the options its figures need: gmin, reltol and one thread."""
    options = {}
    for line in re.findall(r"(?im)^\.options?\s+(.*)$", text):
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            options[name.lower()] = number(value)
    problems = []
    if options.get("gmin", math.inf) > GMIN_MAX:
        problems.append(f"gmin {options.get('gmin')} over {GMIN_MAX:g}")
    if options.get("reltol", math.inf) > RELTOL_MAX:
        problems.append(f"reltol {options.get('reltol')} over {RELTOL_MAX:g}")
    if not re.search(r"(?m)^set num_threads = 1$", text):
        problems.append("no single thread")
    return problems


def deck_with(include=STANDIN, text=None, **values):
    """The bench with a netlist included after its title and parameters set ahead of .end, as signoff sets its own."""
    title, body = (text or DECK.read_text()).split("\n", 1)
    overrides = "".join(f".param {name} = {value}\n" for name, value in values.items())
    body = re.sub(r"(?m)^\.end\s*$", lambda match: overrides + ".end", body)
    return f'{title}\n.include "{include}"\n{body}'


def run(folder, **values):
    found = spice.run(deck_with(**values), folder, FIGURES, "hold.sp")
    return {name: found[name] if name in ("drift_pct", "hold_drift_pct") else found[name][0] for name in found}


def stored_v(figures, tag, gain=1.0):
    """The stand-in's stored voltage at the first read, from its output current."""
    return figures[f"iout_{tag}_ua"] * 1e-6 * RIN / gain


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_deck_keeps_its_options():
    # With ngspice's default gmin of 1e-12 S the deck read -1.55 % at ss_hot
    # and 10 uA in place of -0.18 %, because gmin outweighs the leakage.
    assert option_problems(DECK.read_text()) == []


@pytest.mark.parametrize("edit, problem", [
    (lambda text: text.replace("gmin=1e-15", "gmin=1.1e-15"), "gmin"),
    (lambda text: text.replace("gmin=1e-15 ", ""), "gmin"),
    (lambda text: text.replace("reltol=1e-5", "reltol=1.1e-5"), "reltol"),
    (lambda text: re.sub(r"(?m)^\.option .*$", "", text), "gmin"),
    (lambda text: text.replace("set num_threads = 1", "set num_threads = 4"), "thread"),
], ids=["gmin_over", "gmin_missing", "reltol_over", "options_missing", "threads"])
def test_options_check_refuses_a_changed_deck(edit, problem):
    changed = edit(DECK.read_text())
    assert changed != DECK.read_text()
    assert any(problem in text for text in option_problems(changed))


def test_deck_timing_and_currents():
    values = parameters(DECK.read_text())
    assert values["t_short"] == pytest.approx(T_SHORT)
    assert values["t_long"] == pytest.approx(T_LONG)
    assert values["t_read"] == pytest.approx(T_READ)
    assert values["t_drive"] == pytest.approx(T_DRIVE)
    assert values["t_write"] == pytest.approx(20e-6)
    assert values["iin_low"] == pytest.approx(CURRENTS["low"])
    assert values["iin_high"] == pytest.approx(CURRENTS["high"])


def test_deck_leaves_models_and_cells_to_signoff():
    text = DECK.read_text().lower()
    assert not re.search(r"(?m)^\s*\.(lib|temp|include|inc)\b", text)
    assert not re.search(r"(?m)^\s*\.subckt\b", text)


# ----------------------------------------------------------------------------
# Stand-in driver
# ----------------------------------------------------------------------------

def test_reads_fall_5_us_after_each_en(tmp_path):
    # The stand-in's output rises as 1 - exp(-t / 2 us) after its EN, so a
    # read 5 us after EN sees 91.8 % of the written current (86.5 % at 4 us)
    # and the read 1 ms later all of it. Both drivers of a current read the
    # same, where a read 1 us early would give a hold drift of -5.8 %. The
    # deck's 2 us step limit costs 0.1 % of the drift and 0.02 % of hold drift.
    figures = run(tmp_path, lag_tau="2u")
    seen = 1 - math.exp(-(T_READ - 1e-9) / 2e-6)
    for tag, current in CURRENTS.items():
        assert figures[f"iout_{tag}_ua"] == pytest.approx(current * 1e6 * seen, rel=1e-3)
        assert figures[f"drift_{tag}_pct"] == pytest.approx((1 / seen - 1) * 100, rel=3e-3)
        assert figures[f"hold_drift_{tag}_pct"] == pytest.approx(0, abs=0.05)


def test_constant_leak_against_closed_form(tmp_path):
    # A constant leak I lowers the stored voltage by I t / C, so the drift over
    # 1 ms of drive is -I_active 1 ms / (C V) and the hold drift is
    # -I_hold (1 ms - 200 ns) / (C V), with V stored at the first read.
    leak_active, leak_hold = 3e-13, 5e-13
    figures = run(tmp_path, leak_active=leak_active, leak_hold=leak_hold)
    for tag, current in CURRENTS.items():
        stored = stored_v(figures, tag)
        assert stored == pytest.approx(current * RIN, rel=1e-3)
        drift = -leak_active * T_DRIVE / (CSTORE * stored) * 100
        hold = -leak_hold * (T_LONG - T_SHORT) / (CSTORE * stored) * 100
        assert figures[f"drift_{tag}_pct"] == pytest.approx(drift, rel=1e-3)
        assert figures[f"hold_drift_{tag}_pct"] == pytest.approx(hold, rel=1e-3)


def test_square_law_leak_against_closed_form(tmp_path):
    # A leak k v^2 gives 1/v(t) = 1/V + k t / C, so V falls to 1 / (1 + V k t / C)
    # of itself in each phase.
    leak_active, leak_hold = 4e-12, 2e-12
    figures = run(tmp_path, law=2, leak_active=leak_active, leak_hold=leak_hold)
    for tag in CURRENTS:
        stored = stored_v(figures, tag)
        drift = (1 / (1 + stored * leak_active * T_DRIVE / CSTORE) - 1) * 100
        hold = (1 / (1 + stored * leak_hold * (T_LONG - T_SHORT) / CSTORE) - 1) * 100
        assert figures[f"drift_{tag}_pct"] == pytest.approx(drift, rel=1e-3)
        assert figures[f"hold_drift_{tag}_pct"] == pytest.approx(hold, rel=1e-3)


@pytest.mark.parametrize("law, worse", [(0, "low"), (2, "high")], ids=["low_current_worse", "high_current_worse"])
def test_larger_magnitude_is_judged_in_both_orders(tmp_path, law, worse):
    # A constant leak moves the smaller stored voltage more, and a square-law
    # leak the larger. signoff judges every value printed under a name.
    leak = 2e-13 if law == 0 else 4e-12
    figures = run(tmp_path, law=law, leak_active=leak, leak_hold=leak)
    other = "high" if worse == "low" else "low"
    for name in ("drift", "hold_drift"):
        assert len(figures[f"{name}_pct"]) == 2
        assert abs(figures[f"{name}_{worse}_pct"]) > 5 * abs(figures[f"{name}_{other}_pct"])
        assert max(figures[f"{name}_pct"]) == pytest.approx(abs(figures[f"{name}_{worse}_pct"]), rel=1e-5)


def test_rising_current_reads_as_a_positive_magnitude(tmp_path):
    figures = run(tmp_path, leak_active=-3e-13, leak_hold=-5e-13)
    assert figures["drift_low_pct"] > 0.2
    assert figures["hold_drift_low_pct"] > 0.4
    assert max(figures["drift_pct"]) == pytest.approx(figures["drift_low_pct"], rel=1e-5)
    assert max(figures["hold_drift_pct"]) == pytest.approx(figures["hold_drift_low_pct"], rel=1e-5)


@pytest.mark.parametrize("factor, over", [(1.005, True), (0.995, False)], ids=["just_past", "just_under"])
def test_limit(tmp_path, factor, over):
    # The leak that takes 1 % of 10 uA in 1 ms, scaled just past and just under
    leak = LIMIT_PCT / 100 * CSTORE * CURRENTS["low"] * RIN / T_DRIVE * factor
    figures = run(tmp_path / "drift", leak_active=leak)
    assert (max(figures["drift_pct"]) > LIMIT_PCT) is over
    assert max(figures["drift_pct"]) == pytest.approx(LIMIT_PCT * factor, rel=2e-3)

    leak = LIMIT_PCT / 100 * CSTORE * CURRENTS["low"] * RIN / (T_LONG - T_SHORT) * factor
    figures = run(tmp_path / "hold", leak_hold=leak)
    assert (max(figures["hold_drift_pct"]) > LIMIT_PCT) is over
    assert max(figures["hold_drift_pct"]) == pytest.approx(LIMIT_PCT * factor, rel=2e-3)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run(deck_with(include=tmp_path / "absent.spice"), tmp_path, ("drift_pct",), "hold.sp")


def test_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(STANDIN.read_text().replace("bout    OUT    VSS    I =", "bout    OUT    VSS    I"))
    with pytest.raises(spice.SpiceError):
        spice.run(deck_with(include=garbled), tmp_path, ("drift_pct",), "hold.sp")


@pytest.mark.parametrize("values, stops", [
    ({"gain": 0}, True),
    ({"gain": 0.49}, True),
    ({"gain": 0.51}, False),
    ({"ceiling": "120u"}, True),
    ({"ceiling": "130u"}, False),
], ids=["no_output", "just_under_half", "just_over_half", "high_just_under_half", "high_just_over_half"])
def test_driver_without_its_output_current_stops_the_run(tmp_path, values, stops):
    # With no output every read is 0 A and each ratio would read no drift, so
    # a first read under half the written current must stop the run.
    if not stops:
        figures = run(tmp_path, **values)
        assert len(figures["drift_pct"]) == 2
        return
    with pytest.raises(spice.SpiceError, match="too little to judge a drift"):
        run(tmp_path, **values)


# ----------------------------------------------------------------------------
# Drift against the leakage of the held net
# ----------------------------------------------------------------------------

def low_current_deck(header, netlist, vdd):
    """The bench at 10 uA alone, with the stored gate printed at the first read.

    The 250 uA drivers, their sources and their reads are left out to keep the
    run short.
    """
    text = DECK.read_text()
    start, end = text.index("meas tran first_high"), text.index(".endc")
    text = (text[:start] + "meas tran stored find v(xlow_short.gate) at=$&t_read_short\n"
            'echo "gate_v = $&stored"\n' + text[end:])
    text = "\n".join(line for line in text.splitlines() if "high" not in line.lower())
    text = re.sub(r"(?m)^\.end\s*$", f".param vdd = {vdd:g}\n.end", text)
    title, body = text.split("\n", 1)
    return f'{title}\n.include "{header}"\n.include "{netlist}"\n{body}'


def leakage_deck(paths, vdd, gate, unit_um):
    """Active phase with the gate on a source at its written value, and one MIM unit on a source of its own."""
    m1 = "@m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5"
    return "\n".join([
        "held-net leakage",
        driver_bench.testbench(paths, vdd, rout_study.EXPOSED),
        *driver_bench.active_phase(vdd),
        f"vhold    gate   0      {gate:.9g}",
        f"xunit    unit   0      sky130_fd_pr__cap_mim_m3_1 W={unit_um:g} L={unit_um:g} MF=1 m=1",
        "vunit    unit   0      dc 0 ac 1",
        ".control",
        "set num_threads = 1",
        "op",
        "let held = -i(vhold)",
        'echo "leak_a = $&held"',
        *(line for quantity in ("gm", "id", "cgg")
          for line in (f"let value = {m1}[{quantity}]", f'echo "m1_{quantity} = $&value"')),
        "ac lin 1 1meg 1meg",
        "let unit_c = mag(i(vunit)) / (2 * pi * 1e6)",
        'echo "unit_f = $&unit_c"',
        ".endc",
        ".end",
    ])


def test_drift_against_leakage_of_the_held_net(tmp_path):
    # With the gate on a source at its written value, the source supplies the
    # current that the held net's devices draw (the Cmem switch, its dummy and
    # M1's gate). Over 1 ms that current moves the net by I t / C, with C the
    # Cmem units and M1's gate, and Iout by gm/Id of M1 times that.
    at = devices.corner("ss_hot")
    header = corner_header(tmp_path, at.name)
    netlist = driver_netlist(tmp_path / "netlist")
    bench = spice.run(low_current_deck(header, netlist, at.vdd), tmp_path / "bench", ("drift_low_pct", "gate_v"),
                      "hold.sp")
    drift, gate = bench["drift_low_pct"][0], bench["gate_v"][0]

    copy = tmp_path / "exposed.spice"
    copy.write_text(rout_study.rout_netlist(netlist.read_text()))
    deck = leakage_deck({"header": header, "netlist": copy}, at.vdd, gate, driver_schematic.UNIT_UM)
    op = {name: values[0] for name, values in spice.run(deck, tmp_path / "leak", ("leak_a", "unit_f"),
                                                         "leak.sp").items()}

    _, cmem_units, _ = driver_schematic.read_sizes(driver_schematic.SIZES)
    capacitance = cmem_units * op["unit_f"] + op["m1_cgg"]
    estimate = -op["leak_a"] * T_DRIVE / capacitance * op["m1_gm"] / op["m1_id"] * 100
    print(f"ss_hot, 10 uA: drift {drift:.4f} %, leakage {op['leak_a'] * 1e12:.3f} pA into "
          f"{capacitance * 1e12:.3f} pF, gm/Id {op['m1_gm'] / op['m1_id']:.2f} /V, estimate {estimate:.4f} %")
    assert op["leak_a"] > 0
    assert 0.5 < drift / estimate < 2

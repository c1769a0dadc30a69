# ----------------------------------------------------------------------------
# rout_study.py    driver output resistance by estimate, sweep and .ac
# ----------------------------------------------------------------------------

import argparse
import cmath
import math
import re
import sys
import tomllib
from collections import namedtuple
from pathlib import Path

from . import devices, driver_bench, spice
from .analysis import AnalysisError, fit_line, worst
from .driver_bench import DRAIN, GATE, OTA, OTA_OUT, BenchError

ROOT    = Path(__file__).resolve().parents[1]
LIMITS  = ROOT / "signoff" / "driver.limits.toml"
NETLIST = ROOT / "build" / "spice" / "driver.spice"

CURRENT    = 250e-6
FREQUENCY  = 1.0
SLOW       = 1e-3
RELTOL     = 1e-6
SWEEP_SPAN = 0.05
SWEEP_STEP = 0.01
EXPOSED    = (GATE, DRAIN, OTA_OUT)

AGREEMENT       = 0.10
ESTIMATE_FACTOR = 1.5
STUDY_ROW       = "sizing:study:rout_estimate"

# Coupling search: the first step in aF, the most doublings and the resolution
COUPLING_START_AF = 10.0
COUPLING_DOUBLINGS = 10
COUPLING_STEP_AF = 0.1

AC_COLUMNS = ("v(out)", "i(vload)", "v(gate)", "v(vd)", "v(amp)")


class StudyError(BenchError):
    """A study input that is missing or garbled, or a result that cannot be decided."""


# ----------------------------------------------------------------------------
# Corners and the row
# ----------------------------------------------------------------------------

def load_limits(limits=LIMITS):
    try:
        with open(limits, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read {limits}: {error}") from None


def corners(limits=LIMITS):
    """The corners of the driver's specification, with their passive corners."""
    try:
        return devices.corners(limits)
    except spice.SpiceError as error:
        raise StudyError(str(error)) from None


def rout_limit(limits=LIMITS):
    """The least output resistance in MOhm that the rout row accepts."""
    rows = [row for row in load_limits(limits).get("spec", []) if row.get("name") == "rout"]
    if len(rows) != 1 or not isinstance(rows[0].get("min"), (int, float)):
        raise StudyError(f"{limits} holds no single rout row with a minimum")
    if rows[0].get("unit") != "MOhm":
        raise StudyError(f"the rout row of {limits} is not in MOhm")
    return float(rows[0]["min"])


def row_met(rout_mohm, limit_mohm):
    return rout_mohm >= limit_mohm


def header_text(at):
    """Models of one corner, laid out as signoff lays out its own header."""
    return spice.corner_header(at, StudyError)


# ----------------------------------------------------------------------------
# Netlist copies
# ----------------------------------------------------------------------------

def output_port(text, cell=driver_bench.CELL):
    """Name of the eighth port of the cell, its output."""
    lines = driver_bench.logical_lines(text)
    start, _ = driver_bench.subckt_span(lines, cell)
    ports = [word for word in lines[start].split()[2:] if "=" not in word]
    if len(ports) < len(driver_bench.PINS):
        raise StudyError(f"the subcircuit {cell} has {len(ports)} ports, fewer than {len(driver_bench.PINS)}")
    return ports[len(driver_bench.PINS) - 1]


def rout_netlist(text, coupling=0.0):
    """The netlist with gate, vd and amp exposed, and coupling farads from OUT to the Cmem net."""
    added = []
    if coupling:
        added = ["* Study only: an ideal capacitor from OUT to the Cmem net",
                 f"ccouple {output_port(text)} {GATE} {coupling:.6g}"]
    return driver_bench.expose(text, EXPOSED, added=added)


# ----------------------------------------------------------------------------
# Impedance at 1 Hz
# ----------------------------------------------------------------------------

def impedance_deck(paths, vdd, gate, held=False, frequency=FREQUENCY, start=None):
    """Active phase with 1 V of .ac in series with the load and the gate held at its written value.

    The gate is held through the bench's large inductor, which leaves it
    floating at 1 Hz. held=True holds it with the source alone. start gives
    node voltages for the operating point to begin from, as {net: volts}.
    """
    hold = [f"vhold    gate   0      {gate:.9g}"] if held else driver_bench.gate_hold(gate)
    if start:
        hold.append(".nodeset " + " ".join(f"v({net})={volts:.9g}" for net, volts in start.items()))
    return "\n".join([
        f"impedance at {frequency:g} Hz",
        driver_bench.testbench(paths, vdd, EXPOSED, options=f".option reltol={RELTOL:g}",
                               load_source="dc 0 ac 1"),
        *driver_bench.active_phase(vdd),
        *hold,
        ".control",
        "set num_threads = 1",
        "op",
        "let level = v(out)",
        "let read = i(vload)",
        'echo "out_v = $&level"',
        'echo "iout_a = $&read"',
        f"ac lin 1 {frequency:g} {frequency:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt = 12",
        f"wrdata impedance.txt {' '.join(AC_COLUMNS)}",
        ".endc",
        ".end",
    ])


def impedance_figures(path, frequency=FREQUENCY):
    """Output resistance, its phase, the OTA gain and the gate coupling from one .ac file."""
    frequencies, found = driver_bench.read_table(path, "frequency", paired=True)
    if len(frequencies) != 1 or not math.isclose(frequencies[0], frequency, rel_tol=1e-6):
        raise StudyError(f"{path} must hold {frequency:g} Hz alone, not {frequencies}")
    out, current, gate, drain, amp = (column[0] for column in driver_bench.columns_of(found, AC_COLUMNS, path))
    if current == 0 or drain == 0:
        raise StudyError(f"{path} holds no current into OUT or no signal on vd")

    # i(vload) flows from VDD through the load into OUT, so a resistance is positive
    impedance = out / current
    if impedance.real <= 0:
        raise StudyError(f"{path} gives a real part of {impedance.real:.4g} Ohm at OUT, not a resistance")
    return {
        "rout_mohm": abs(impedance) / 1e6,
        "phase_deg": math.degrees(cmath.phase(impedance)),
        "ota_gain": abs(amp / drain),
        "gate_coupling": abs(gate / drain),
    }


def run_impedance(paths, vdd, gate, folder, held=False, frequency=FREQUENCY, start=None):
    printed = spice.run(impedance_deck(paths, vdd, gate, held, frequency, start), folder, ("out_v", "iout_a"),
                        "impedance.sp")
    return impedance_figures(Path(folder) / "impedance.txt", frequency) | {
        "out_v": printed["out_v"][-1], "iout_ua": printed["iout_a"][-1] * 1e6}


def run_write(paths, vdd, folder):
    printed = spice.run(driver_bench.write_deck(paths, vdd, CURRENT, EXPOSED), folder,
                        ("gate_v", "iout_a", "out_v", "amp_v", "vd_v"), "write.sp")
    return {"gate_v": printed["gate_v"][-1], "iout_ua": printed["iout_a"][-1] * 1e6, "out_v": printed["out_v"][-1],
            "amp_v": printed["amp_v"][-1], "vd_v": printed["vd_v"][-1]}


def bench(netlist, header, folder, vdd):
    """The rout bench: a write at 250 uA, then the impedance at 1 Hz with the gate floating."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "rout.spice"
    copy.write_text(rout_netlist(Path(netlist).read_text()))
    paths = {"header": header, "netlist": copy}
    written = run_write(paths, vdd, folder / "write")

    # The operating point starts from the end of the write's active phase,
    # because on some extractions it found no solution from zero
    start = {net: written[f"{net}_v"] for net in ("amp", "vd", "out")}
    found = run_impedance(paths, vdd, written["gate_v"], folder / "impedance", start=start)
    return {
        "rout_mohm": found["rout_mohm"],
        "rout_phase_deg": found["phase_deg"],
        "ota_gain_db": 20 * math.log10(found["ota_gain"]),
        "gate_v": written["gate_v"],
        "iout_ua": found["iout_ua"],
        "out_v": found["out_v"],
    }


# ----------------------------------------------------------------------------
# DC sweep
# ----------------------------------------------------------------------------

def sweep_deck(paths, vdd, gate):
    """OUT moved around the operating point of the load by a source in series with it."""
    return "\n".join([
        "output sweep",
        driver_bench.testbench(paths, vdd, EXPOSED, options=f".option reltol={RELTOL:g}"),
        *driver_bench.active_phase(vdd),
        *driver_bench.gate_hold(gate),
        ".control",
        "set num_threads = 1",
        f"dc vload {-SWEEP_SPAN:g} {SWEEP_SPAN:g} {SWEEP_STEP:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt = 15",
        "wrdata sweep.txt v(out) i(vload)",
        'echo "done = 1"',
        ".endc",
        ".end",
    ])


def sweep_rout(path):
    """Output resistance in MOhm from the least-squares slope of the current into OUT against OUT."""
    _, found = driver_bench.read_table(path, "v-sweep", paired=False)
    voltage, current = driver_bench.columns_of(found, ("v(out)", "i(vload)"), path)
    try:
        conductance, _ = fit_line(voltage, current)
    except AnalysisError as error:
        raise StudyError(f"{path}: {error}") from None
    if conductance <= 0:
        raise StudyError(f"{path} gives a conductance of {conductance:.4g} S at OUT, not a resistance")
    return 1 / conductance / 1e6


def run_sweep(paths, vdd, gate, folder):
    spice.run(sweep_deck(paths, vdd, gate), folder, ("done",), "sweep.sp")
    return sweep_rout(Path(folder) / "sweep.txt")


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------

# Roles of the devices in the estimate, as instance names of the driver and of its OTA.
# MSOFF is read only to show what loads the OTA output besides its own branch.
# Each OTA device is repeated once per finger, as xminp_1 to xminp_4, and every
# copy is read as role_1 to role_N.
DRIVER_DEVICES = {"m1": "xm1", "m2": "xm2", "off": "xmsoff"}
OTA_DEVICES = {"inp": "xminp", "inn": "xminn", "ncascode": "xmcn2", "pcascode": "xmcp2", "mirror": "xmtop2",
               "sink": "xmsink2"}
COPY = re.compile(r"_(\d+)$")
QUANTITIES = ("gm", "gds", "gmbs")
EXTRA = {"m1": ("cgg",)}


def instance_cells(text, cell):
    """Instance names of a subcircuit, in lower case, with the cell each calls."""
    lines = driver_bench.logical_lines(text)
    start, end = driver_bench.subckt_span(lines, cell)
    found = {}
    for line in lines[start + 1:end]:
        words = line.split()
        if words and words[0][0] in "xX":
            _, model = driver_bench.instance_nodes(words)
            found[words[0].lower()] = model.lower()
    return found


def estimate_devices(text):
    """Role, ngspice path and model of every device that the estimate reads."""
    driver = instance_cells(text, driver_bench.CELL)
    ota_cell = driver.get(OTA)
    if ota_cell is None:
        raise StudyError(f"the driver has no OTA instance {OTA}, so the estimate needs the schematic netlist")
    ota = instance_cells(text, ota_cell)

    devices = {}
    for role, name in DRIVER_DEVICES.items():
        if name not in driver:
            raise StudyError(f"no instance {name} in the netlist, so the estimate needs the schematic")
        devices[role] = f"@m.xdut.{name}.m{driver[name]}"
    for role, name in OTA_DEVICES.items():
        copies = sorted((int(COPY.search(found)[1]), found) for found in ota
                        if COPY.search(found) and COPY.sub("", found) == name)
        if not copies:
            raise StudyError(f"no instance {OTA}.{name}_N in the netlist, so the estimate needs the schematic")
        for index, (_, found) in enumerate(copies, start=1):
            devices[f"{role}_{index}"] = f"@m.xdut.{OTA}.{found}.m{ota[found]}"
    return devices


def operating_point_deck(paths, vdd, gate, devices):
    lines = []
    for role, path in devices.items():
        for quantity in (*QUANTITIES, *EXTRA.get(role, ())):
            lines += [f"let value = {path}[{quantity}]", f'echo "op_{role}_{quantity} = $&value"']
    return "\n".join([
        "operating point at 250 uA",
        driver_bench.testbench(paths, vdd, EXPOSED, options=f".option reltol={RELTOL:g}"),
        *driver_bench.active_phase(vdd),
        *driver_bench.gate_hold(gate),
        ".control",
        "set num_threads = 1",
        "op",
        *lines,
        ".endc",
        ".end",
    ])


def operating_point(printed, roles):
    """{role: {quantity: value}} from the printed figures, each printed exactly once."""
    found = {}
    for role in roles:
        found[role] = {}
        for quantity in (*QUANTITIES, *EXTRA.get(role, ())):
            values = printed.get(f"op_{role}_{quantity}")
            if not values or len(values) != 1:
                raise StudyError(f"op_{role}_{quantity} must be printed once, got {values!r}")
            found[role][quantity] = values[0]
    return found


def parallel(a, b):
    return a * b / (a + b)


def combined(op):
    """{device: {quantity: sum}}, the copies role_1 to role_N of a device taken in parallel."""
    found = {}
    for role, values in op.items():
        total = found.setdefault(COPY.sub("", role), {})
        for quantity, value in values.items():
            total[quantity] = total.get(quantity, 0.0) + value
    return found


def estimate(op):
    """The paper's Rout = A gm2 ro2 ro1, with A from the OTA's output branch at the operating point."""
    used = ("m1", "m2", *OTA_DEVICES)
    for role, values in op.items():
        if COPY.sub("", role) in used and (values["gds"] <= 0 or values["gm"] <= 0):
            raise StudyError(f"{role} has a gm of {values['gm']:.4g} S and a gds of {values['gds']:.4g} S")
    op = combined(op)
    if missing := [role for role in used if role not in op]:
        raise StudyError(f"the operating point holds no {', '.join(missing)}")
    ro = {role: 1 / op[role]["gds"] for role in used}

    fold = 1 / (op["inn"]["gds"] + op["sink"]["gds"])
    ncascode = op["ncascode"]["gm"] + op["ncascode"]["gmbs"]
    pcascode = op["pcascode"]["gm"] + op["pcascode"]["gmbs"]
    down = ro["ncascode"] * (1 + ncascode * fold) + fold
    up = ro["pcascode"] * (1 + pcascode * ro["mirror"]) + ro["mirror"]
    pair_gm = (op["inp"]["gm"] + op["inn"]["gm"]) / 2
    gain = pair_gm * parallel(down, up)

    return {
        "pair_gm_us": pair_gm * 1e6,
        "ota_rout_gohm": parallel(down, up) / 1e9,
        "ota_gain": gain,
        "gm1_ms": op["m1"]["gm"] * 1e3,
        "gm2_ms": op["m2"]["gm"] * 1e3,
        "ro2_kohm": ro["m2"] / 1e3,
        "ro1_kohm": ro["m1"] / 1e3,
        "rout_mohm": gain * op["m2"]["gm"] * ro["m2"] * ro["m1"] / 1e6,
        "m1_cgg_ff": op["m1"].get("cgg", math.nan) * 1e15,
        "msoff_gds_ps": op.get("off", {}).get("gds", math.nan) * 1e12,
    }


def run_estimate(text, paths, vdd, gate, folder):
    devices = estimate_devices(text)
    printed = spice.run(operating_point_deck(paths, vdd, gate, devices), folder, (), "op.sp")
    return estimate(operating_point(printed, devices))


# ----------------------------------------------------------------------------
# Coupling budget
# ----------------------------------------------------------------------------

def largest_holding(rout_at, limit_mohm, start=COUPLING_START_AF, step=COUPLING_STEP_AF,
                    doublings=COUPLING_DOUBLINGS):
    """Largest coupling in aF, on a grid of step, at which rout_at(aF) still meets the limit.

    rout_at is called with values in aF and returns MOhm. Returns the value,
    the least value found to miss, and every (aF, MOhm) point tried.
    """
    tried = {}

    def holds(steps):
        if steps not in tried:
            tried[steps] = rout_at(round(steps * step, 9))
        return row_met(tried[steps], limit_mohm)

    if not holds(0):
        raise StudyError(f"the output resistance misses {limit_mohm:g} MOhm with no coupling, so there is no budget")
    low, high = 0, max(1, round(start / step))
    for _ in range(doublings):
        if not holds(high):
            break
        low, high = high, 2 * high
    else:
        raise StudyError(f"the output resistance still holds {limit_mohm:g} MOhm at {high * step:g} aF")

    while high - low > 1:
        middle = (low + high) // 2
        if holds(middle):
            low = middle
        else:
            high = middle
    return round(low * step, 9), round(high * step, 9), [(round(steps * step, 9), rout)
                                                         for steps, rout in sorted(tried.items())]


def coupling_slope(points):
    """Output conductance per aF of coupling (nS per aF) and at none, by a line fit."""
    try:
        slope, offset = fit_line([value for value, _ in points], [1e3 / rout for _, rout in points])
    except AnalysisError as error:
        raise StudyError(f"coupling sweep: {error}") from None
    return slope, offset


def run_coupling(text, header, vdd, gate, folder, limit_mohm):
    folder = Path(folder)

    def rout_at(value_af):
        run = folder / f"cx_{value_af:.1f}af"
        run.mkdir(parents=True, exist_ok=True)
        copy = run / "rout.spice"
        copy.write_text(rout_netlist(text, value_af * 1e-18))
        return run_impedance({"header": header, "netlist": copy}, vdd, gate, run)["rout_mohm"]

    budget, missed, points = largest_holding(rout_at, limit_mohm)
    slope, _ = coupling_slope(points)
    return {"cx_budget_af": budget, "cx_missed_af": missed, "cx_slope_ns_per_af": slope, "cx_points": points}


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def run_corner(netlist, at, folder, limit_mohm, coupling=True):
    """Every figure of the study at one corner."""
    # ngspice runs inside each run folder, so the decks must name absolute paths
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text(at))
    text = Path(netlist).read_text()
    copy = folder / "rout.spice"
    copy.write_text(rout_netlist(text))
    paths = {"header": header, "netlist": copy}

    written = run_write(paths, at.vdd, folder / "write")
    gate = written["gate_v"]
    floating = run_impedance(paths, at.vdd, gate, folder / "impedance")
    held = run_impedance(paths, at.vdd, gate, folder / "held", held=True)
    slow = run_impedance(paths, at.vdd, gate, folder / "slow", held=True, frequency=SLOW)
    result = {
        "gate_v": gate,
        "out_v": floating["out_v"],
        "iout_ua": floating["iout_ua"],
        "estimate": run_estimate(text, paths, at.vdd, gate, folder / "op"),
        "sweep_mohm": run_sweep(paths, at.vdd, gate, folder / "sweep"),
        "ac_mohm": floating["rout_mohm"],
        "ac_phase_deg": floating["phase_deg"],
        "ac_ota_gain": floating["ota_gain"],
        "gate_coupling": floating["gate_coupling"],
        "held_mohm": held["rout_mohm"],
        "slow_mohm": slow["rout_mohm"],
        "slow_phase_deg": slow["phase_deg"],
        "slow_ota_gain": slow["ota_gain"],
    }
    if coupling:
        result |= run_coupling(text, header, at.vdd, gate, folder / "coupling", limit_mohm)
    return result


# ----------------------------------------------------------------------------
# Comparisons
# ----------------------------------------------------------------------------

# Each comparison holds two descriptions of one circuit: value over reference
Comparison = namedtuple("Comparison", "name value reference bound title")

COMPARISONS = (
    Comparison("held_gate", "slow_mohm", "sweep_mohm", "simulations",
               ".ac at 1 mHz with the gate on a source, over the DC sweep"),
    Comparison("floating_gate", "floating_estimate_mohm", "ac_mohm", "estimate",
               "A(1 Hz) gm2 ro2 ro1 / (1 + gm1 ro1 v(gate)/v(vd)), over the .ac at 1 Hz with the gate floating"),
    Comparison("paper", "estimate_mohm", "sweep_mohm", "estimate",
               "A gm2 ro2 ro1, over the DC sweep"),
)


def number(values, key, where, zero=False):
    """A figure that must be a finite real number above zero, or at zero when zero is allowed."""
    if not isinstance(values, dict) or key not in values:
        raise StudyError(f"the study has no figure {where}{key}")
    value = values[key]
    usable = (isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
              and (value > 0 or (zero and value == 0)))
    if not usable:
        raise StudyError(f"the figure {where}{key} is {value!r}, not a number the study can use")
    return float(value)


def floating_gate_factor(result):
    """Division of ro1 by the gate following vd through its own coupling, 1 + gm1 ro1 v(gate)/v(vd)."""
    values = result.get("estimate")
    coupling = number(result, "gate_coupling", "", zero=True)
    return 1 + number(values, "gm1_ms", "estimate.") * number(values, "ro1_kohm", "estimate.") * coupling


def floating_estimate(result):
    """The estimate of the floating-gate .ac: A seen at 1 Hz, and ro1 divided by the gate-drain divider."""
    values = result.get("estimate")
    product = (number(result, "ac_ota_gain", "") * number(values, "gm2_ms", "estimate.")
               * number(values, "ro2_kohm", "estimate.") * number(values, "ro1_kohm", "estimate."))
    return product / floating_gate_factor(result) / 1e3


def compared_figures(result):
    """The figures of the comparisons in MOhm, each checked."""
    return {
        "sweep_mohm": number(result, "sweep_mohm", ""),
        "slow_mohm": number(result, "slow_mohm", ""),
        "ac_mohm": number(result, "ac_mohm", ""),
        "estimate_mohm": number(result.get("estimate"), "rout_mohm", "estimate."),
        "floating_estimate_mohm": floating_estimate(result),
    }


def within(bound, ratio):
    if bound == "simulations":
        return abs(ratio - 1) <= AGREEMENT
    return 1 / ESTIMATE_FACTOR <= ratio <= ESTIMATE_FACTOR


def bound_text(bound):
    if bound == "simulations":
        return f"within {AGREEMENT:.0%}"
    return f"within a factor of {ESTIMATE_FACTOR:g}"


def comparisons(result):
    """{name: (ratio, holds)} of every comparison at one corner."""
    figures = compared_figures(result)
    found = {}
    for comparison in COMPARISONS:
        ratio = figures[comparison.value] / figures[comparison.reference]
        found[comparison.name] = (ratio, within(comparison.bound, ratio))
    return found


def study_misses(results, names):
    """Misses of the study over the corners named, each as text; a corner not run is a miss."""
    misses = [f"{name} not run" for name in names if name not in results]
    for name, values in results.items():
        for comparison, (ratio, holds) in comparisons(values).items():
            if not holds:
                misses.append(f"{comparison} at {name} ({ratio:.3f})")
    return misses


def least_rout(results, key="ac_mohm"):
    """Corner with the least output resistance, as (corner, MOhm)."""
    return worst({name: values[key] for name, values in results.items()}, "least")


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

FACTORS = (
    ("OTA pair gm (uS)",                    lambda r: r["estimate"]["pair_gm_us"], "{:.3f}"),
    ("OTA output resistance (GOhm)",        lambda r: r["estimate"]["ota_rout_gohm"], "{:.2f}"),
    ("A, OTA gain from the op",             lambda r: r["estimate"]["ota_gain"], "{:.0f}"),
    ("A seen at 1 mHz",                     lambda r: r["slow_ota_gain"], "{:.0f}"),
    ("A seen at 1 Hz",                      lambda r: r["ac_ota_gain"], "{:.0f}"),
    ("gm2 (mS)",                            lambda r: r["estimate"]["gm2_ms"], "{:.3f}"),
    ("ro2 (kOhm)",                          lambda r: r["estimate"]["ro2_kohm"], "{:.2f}"),
    ("ro1 (kOhm)",                          lambda r: r["estimate"]["ro1_kohm"], "{:.2f}"),
    ("gm1 (mS)",                            lambda r: r["estimate"]["gm1_ms"], "{:.3f}"),
    ("M1 gate capacitance cgg (fF)",        lambda r: r["estimate"]["m1_cgg_ff"], "{:.1f}"),
    ("MSOFF gds (pS)",                      lambda r: r["estimate"]["msoff_gds_ps"], "{:.3f}"),
    ("v(gate)/v(vd) at 1 Hz",               lambda r: r["gate_coupling"], "{:.5f}"),
    ("1 + gm1 ro1 v(gate)/v(vd)",           lambda r: floating_gate_factor(r), "{:.3f}"),
    ("Gate voltage (V)",                    lambda r: r["gate_v"], "{:.4f}"),
    ("OUT (V)",                             lambda r: r["out_v"], "{:.4f}"),
    ("Iout (uA)",                           lambda r: r["iout_ua"], "{:.2f}"),
)

# Figures in MOhm with the comparisons each belongs to
FIGURES = (
    ("DC sweep, gate held",                              "sweep_mohm",             ("held_gate", "paper")),
    (".ac at 1 mHz, gate on a source",                   "slow_mohm",              ("held_gate",)),
    (".ac at 1 Hz, gate floating (rout bench)",          "ac_mohm",                ("floating_gate",)),
    ("A(1 Hz) gm2 ro2 ro1 / (1 + gm1 ro1 v(gate)/v(vd))", "floating_estimate_mohm", ("floating_gate",)),
    ("A gm2 ro2 ro1",                                    "estimate_mohm",          ("paper",)),
)

DIAGNOSTICS = (
    (".ac at 1 Hz, gate on a source (MOhm)",  lambda r: r["held_mohm"], "{:.0f}"),
    (".ac at 1 Hz, gate floating, over sweep", lambda r: r["ac_mohm"] / r["sweep_mohm"], "{:.3f}"),
    (".ac phase at 1 mHz (deg)",              lambda r: r["slow_phase_deg"], "{:.3f}"),
    (".ac phase at 1 Hz (deg)",               lambda r: r["ac_phase_deg"], "{:.1f}"),
)

COUPLING_ROWS = (
    ("Cx budget (aF)",                      lambda r: r["cx_budget_af"], "{:.1f}"),
    ("Cx that misses (aF)",                 lambda r: r["cx_missed_af"], "{:.1f}"),
    ("Conductance per aF of Cx (nS)",       lambda r: r["cx_slope_ns_per_af"], "{:.5f}"),
)


def table(results, rows, title=""):
    names = list(results)
    width = max(len(title), *(len(text) for text, _, _ in rows))
    lines = ["  ".join([f"{title:<{width}}", *(f"{name:>10}" for name in names)])]
    for text, pick, style in rows:
        lines.append("  ".join([f"{text:<{width}}", *(f"{style.format(pick(results[name])):>10}" for name in names)]))
    return lines


def figure_rows():
    return tuple((f"{text} (MOhm) [{', '.join(names)}]", lambda r, key=key: compared_figures(r)[key], "{:.0f}")
                 for text, key, names in FIGURES)


def comparison_rows():
    return tuple((f"{comparison.name}, {bound_text(comparison.bound)}",
                  lambda r, name=comparison.name: comparisons(r)[name][0], "{:.3f}")
                 for comparison in COMPARISONS)


def report_verdicts(results, limit_mohm, names=None):
    lines = []
    for comparison in COMPARISONS:
        missed = [name for name, values in results.items() if not comparisons(values)[comparison.name][1]]
        state = f"missed at {', '.join(missed)}" if missed else f"holds at {', '.join(results)}"
        lines.append(f"{comparison.name}: {comparison.title}, {bound_text(comparison.bound)}, {state}")
    for name, values in results.items():
        row = "met" if row_met(values["ac_mohm"], limit_mohm) else "missed"
        lines.append(f"{name}: rout row {row}")
    corner, value = least_rout(results)
    lines.append(f"least .ac output resistance: {value:.0f} MOhm at {corner}")
    if all("cx_budget_af" in values for values in results.values()):
        for name, values in results.items():
            lines.append(f"coupling budget at {name}: {values['cx_budget_af']:.1f} aF holds {limit_mohm:g} MOhm")
        tightest, budget = worst({name: values["cx_budget_af"] for name, values in results.items()}, "least")
        lines.append(f"least coupling budget: {budget:.1f} aF at {tightest}")
    if names is not None:
        lines.append(study_verdict(results, names))
    return lines


def study_verdict(results, names):
    """The study's line: met only when every comparison holds at every corner named."""
    misses = study_misses(results, names)
    if misses:
        return f"{STUDY_ROW}: missed, {'; '.join(misses)}"
    return f"{STUDY_ROW}: met, every comparison holds at {', '.join(names)}"


def report(results, limit_mohm, names=None):
    lines = [*table(results, FACTORS), "", *table(results, figure_rows(), "Figure [comparisons]"),
             "", *table(results, comparison_rows(), "Comparison"), "", *table(results, DIAGNOSTICS, "Not compared")]
    if all("cx_budget_af" in values for values in results.values()):
        lines += ["", *table(results, COUPLING_ROWS)]
    return [*lines, "", *report_verdicts(results, limit_mohm, names)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m stimlayout.rout_study")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--runs", default="build/rout_study")
    parser.add_argument("--corner", action="append", help="run only this corner (repeatable)")
    parser.add_argument("--no-coupling", action="store_true", help="leave out the coupling budget")
    arguments = parser.parse_args(argv)
    try:
        limit = rout_limit()
        every = corners()
        chosen = [at for at in every if not arguments.corner or at.name in arguments.corner]
        if not chosen:
            raise StudyError(f"no corner named {', '.join(arguments.corner)}")
        results = {at.name: run_corner(arguments.netlist, at, Path(arguments.runs) / at.name, limit,
                                       coupling=not arguments.no_coupling)
                   for at in chosen}
        names = [at.name for at in every]
        lines = report(results, limit, names)
        met = not study_misses(results, names)
    except (BenchError, AnalysisError, spice.SpiceError, OSError) as error:
        print(f"rout_study: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())

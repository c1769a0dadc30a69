# ----------------------------------------------------------------------------
# stability.py    phase margin of both driver loops by double injection
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

# Run from a clean clone too, where the package is not installed
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from stimlayout import driver_bench, spice
from stimlayout.analysis import phase_margin, worst
from stimlayout.driver_bench import (PROBE, PROBE_PORTS, BenchError, columns_of, loop_gain, probe_netlist,
                                     read_ac, read_table)

CURRENTS = {"10ua": 10e-6, "250ua": 250e-6}

ProbeError = BenchError


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

FREQUENCY = 1.0

AC = driver_bench.probe_control("dec 20 1 1g")

# Opened loop, a deck of its own. lbreak is a short at DC, so the operating
# point is the closed loop's, and 6e18 Ohm at 1 Hz, about 1e9 times the 6 to
# 22 GOhm on either side of amp. cshort (1.6e-7 Ohm at 1 Hz, open at DC)
# shorts the OTA side for the current reading and is then made 1e-30 F, which
# leaves it open, for the voltage reading.
BREAK = 1e18
SHORT = 1e6
OPEN  = 1e-30


def opened(inductance=BREAK):
    """Elements that open the loop between probe_o and probe_r and inject 1 A into probe_r."""
    return "\n".join([
        f"lbreak   probe_o  probe_r  {inductance:g}",
        f"cshort   probe_o  short    {SHORT:g}",
        "vshort   short    0        dc 0",
        "iinject  0        probe_r  dc 0 ac 1",
        "",
    ])


OPENED_AC = f"""\
.control
set num_threads = 1
op
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
alter cshort = {OPEN:g}
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
set wr_singlescale
set wr_vecnames
option numdgt = 12
setplot ac1
wrdata short.txt i(vshort)
setplot ac2
wrdata open.txt v(probe_o) v(probe_r)
echo "done = 1"
.endc
.end
"""


GATE_GUESS = 0.9


def setup_deck(paths, vdd, current, probe=PROBE, control=AC):
    """Setup phase: the closed loop sets the gate, and nothing is held."""
    return "\n".join([
        f"setup loop at {current * 1e6:g} uA",
        driver_bench.testbench(paths, vdd, PROBE_PORTS),
        f"vwr      wr     0      {vdd}",
        "ven      en     0      0",
        f"idac     0      iin    {current}",
        # The DAC source has no path but M1, so the operating point search can
        # also settle with M1 off and vd far above VDD. The hint starts it
        # near the loop's own solution, with M1's gate between its values at
        # 10 and 250 uA. The other one leaves the loop open, with no
        # unity crossing, so it fails the run rather than passing unseen.
        f".nodeset v(vd)={driver_bench.VIN} v(gate)={GATE_GUESS} v(probe_o)={GATE_GUESS} v(probe_r)={GATE_GUESS}",
        probe,
        control,
    ])


def write_deck(paths, vdd, current):
    """One write with the probe shorted, for the stored gate voltage."""
    return driver_bench.probe_write_deck(paths, vdd, current)


def active_deck(paths, vdd, current, gate, probe=PROBE, control=AC):
    """Active phase with the gate held at its written value through a large inductor."""
    return driver_bench.probe_active_deck(paths, vdd, current, gate, control, probe)


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def single_point(path):
    """Columns of a file of the opened loop, which must hold the one frequency of its run."""
    frequencies, found = read_table(path, "frequency", paired=True)
    if len(frequencies) != 1 or not math.isclose(frequencies[0], FREQUENCY, rel_tol=1e-9):
        raise ProbeError(f"{path} must hold {FREQUENCY:g} Hz alone, not {frequencies}")
    return found


def opened_gains(folder):
    """Loop gain of the opened loop, and its open-circuit voltage and short-circuit current returns.

    With 1 A into the load side, the OTA side returns -v(probe_o) / v(probe_r)
    when open and -i(vshort) when shorted. These are the loop gain over the OTA
    side's share of the admittance at amp and over the load side's share, so
    1 / T = 1 / Toc + 1 / Tsc gives the loop gain with both sides on amp, which
    the double injection reads too. It holds while the OTA output reaches the
    load side only through amp, so a path across the break shows as a gap.
    """
    short = single_point(folder / "short.txt")
    opened = single_point(folder / "open.txt")
    (returned,) = columns_of(short, ("i(vshort)",), folder / "short.txt")
    v_ota, v_load = columns_of(opened, ("v(probe_o)", "v(probe_r)"), folder / "open.txt")
    if 0 in (returned[0], v_ota[0], v_load[0]):
        raise ProbeError(f"a reading of the opened loop in {folder} is exactly zero, so nothing returns")
    voltage = -v_ota[0] / v_load[0]
    current = -returned[0]
    if voltage + current == 0:
        raise ProbeError(f"the two returns of the opened loop in {folder} cancel")
    return voltage * current / (voltage + current), voltage, current


def db(value):
    return 20 * math.log10(abs(value))


def figures(folder):
    """Margin, unity frequency and the loop gains at 1 Hz from the files of one setting."""
    folder = Path(folder)
    frequencies, voltage = read_ac(folder / "voltage.txt")
    current_frequencies, current = read_ac(folder / "current.txt")
    if frequencies != current_frequencies:
        raise ProbeError(f"the two probe runs in {folder} differ in frequency")
    columns_of(voltage, ("v(probe_o)", "v(probe_r)"), folder / "voltage.txt")
    columns_of(current, ("i(vprobe)",), folder / "current.txt")
    if not math.isclose(frequencies[0], FREQUENCY, rel_tol=1e-9):
        raise ProbeError(f"the probe runs in {folder} start at {frequencies[0]:g} Hz, not at {FREQUENCY:g} Hz")

    gains = loop_gain(voltage, current)
    margin = phase_margin(frequencies, gains)
    opened_gain, voltage_return, current_return = opened_gains(folder)
    return {
        "pm_deg": margin["pm_deg"],
        "unity_mhz": margin["unity_hz"] / 1e6,
        "probe_db": db(gains[0]),
        "opened_db": db(opened_gain),
        "open_voltage_db": db(voltage_return),
        "short_current_db": db(current_return),
    }


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_corner(netlist, header, folder, vdd):
    """Figures of both loops at both currents, keyed by (phase, current tag)."""
    folder.mkdir(parents=True, exist_ok=True)
    probed = folder / "probed.spice"
    probed.write_text(probe_netlist(Path(netlist).read_text()))
    paths = {"header": header, "netlist": probed}

    results = {}
    for tag, current in CURRENTS.items():
        run = folder / f"setup_{tag}"
        spice.run(setup_deck(paths, vdd, current), run, ("done",), "setup.sp")
        spice.run(setup_deck(paths, vdd, current, opened(), OPENED_AC), run, ("done",), "opened.sp")
        results["setup", tag] = figures(run)

        run = folder / f"active_{tag}"
        written = spice.run(write_deck(paths, vdd, current), run / "write", ("gate_v", "iout_a"), "write.sp")
        gate = written["gate_v"][-1]
        spice.run(active_deck(paths, vdd, current, gate), run, ("done",), "active.sp")
        spice.run(active_deck(paths, vdd, current, gate, opened(), OPENED_AC), run, ("done",), "opened.sp")
        results["active", tag] = figures(run) | {"gate_v": gate, "iout_ua": written["iout_a"][-1] * 1e6}
    return results


def report(results):
    """Printed lines: each run's figures, the worse margin of each loop and the probe check."""
    lines = []
    for (phase, tag), values in results.items():
        for key, value in values.items():
            quantity, unit = key.rsplit("_", 1)
            lines.append(f"{quantity}_{phase}_{tag}_{unit} = {value:.6g}")
    for phase in ("setup", "active"):
        margins = {tag: values["pm_deg"] for (name, tag), values in results.items() if name == phase}
        checks = [abs(values["probe_db"] - values["opened_db"]) for (name, _), values in results.items()
                  if name == phase]
        lines.append(f"pm_{phase}_deg = {worst(margins)[1]:.6g}")
        lines.append(f"probe_check_{phase}_db = {max(checks):.4g}")
    return lines


def main():
    return driver_bench.command_main("stability", run_corner, report)


if __name__ == "__main__":
    sys.exit(main())

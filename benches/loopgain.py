# ----------------------------------------------------------------------------
# loopgain.py    DC loop gain of the active-phase loop
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

# Run from a clean clone too, where the package is not installed
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from stimlayout import driver_bench, spice
from stimlayout.driver_bench import BenchError

CURRENTS  = {"10ua": 10e-6, "250ua": 250e-6}
FREQUENCY = 1.0

# The control block of the active deck. The gate inductor is open at 1 Hz,
# so the stored gate floats there as it does in the rout bench.
AC = driver_bench.probe_control(f"lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                                 after_op=("let level = v(probe_r)", 'echo "amp_v = $&level"'),
                                 options=("option numdgt = 12",))


# ----------------------------------------------------------------------------
# Loop gain at 1 Hz
# ----------------------------------------------------------------------------

def single_point(path, frequency=FREQUENCY):
    """Columns of an .ac file that must hold the one frequency of the bench."""
    frequencies, found = driver_bench.read_table(path, "frequency", paired=True)
    if len(frequencies) != 1 or not math.isclose(frequencies[0], frequency, rel_tol=1e-6):
        raise BenchError(f"{path} must hold {frequency:g} Hz alone, not {frequencies}")
    return found


def gain_db(folder):
    """Loop gain in dB from the voltage and current injections of one run."""
    voltage = single_point(Path(folder) / "voltage.txt")
    current = single_point(Path(folder) / "current.txt")
    driver_bench.columns_of(voltage, ("v(probe_o)", "v(probe_r)"), Path(folder) / "voltage.txt")
    driver_bench.columns_of(current, ("i(vprobe)",), Path(folder) / "current.txt")
    gain = driver_bench.loop_gain(voltage, current)[0]
    if gain.real <= 0:
        raise BenchError(f"the loop gain in {folder} is {gain:.4g} at {FREQUENCY:g} Hz, so the loop is not negative")
    return 20 * math.log10(abs(gain))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_current(paths, vdd, current, folder):
    """Write one current, then read the loop gain with the gate held at the written value."""
    written = spice.run(driver_bench.probe_write_deck(paths, vdd, current), folder / "write", ("gate_v", "iout_a"),
                        "write.sp")
    gate = written["gate_v"][-1]
    active = spice.run(driver_bench.probe_active_deck(paths, vdd, current, gate, AC), folder, ("done", "amp_v"),
                       "active.sp")
    return {"gain_db": gain_db(folder), "gate_v": gate, "iout_ua": written["iout_a"][-1] * 1e6,
            "amp_v": active["amp_v"][-1]}


def run_corner(netlist, header, folder, vdd):
    """Figures at each current, keyed by its tag."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    probed = folder / "probed.spice"
    probed.write_text(driver_bench.probe_netlist(Path(netlist).read_text()))
    paths = {"header": header, "netlist": probed}
    return {tag: run_current(paths, vdd, current, folder / tag) for tag, current in CURRENTS.items()}


def report(results):
    """Each current's figures, then gain_db once for each current, so that signoff judges the lower."""
    lines = []
    for tag, values in results.items():
        lines += [f"loop_gain_{tag}_db = {values['gain_db']:.6g}",
                  f"gate_{tag}_v = {values['gate_v']:.6g}",
                  f"amp_{tag}_v = {values['amp_v']:.6g}",
                  f"iout_{tag}_ua = {values['iout_ua']:.6g}"]
    lines += [f"gain_db = {values['gain_db']:.6g}" for values in results.values()]
    return lines


def main():
    return driver_bench.command_main("loopgain", run_corner, report)


if __name__ == "__main__":
    sys.exit(main())

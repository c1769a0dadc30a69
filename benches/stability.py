# ----------------------------------------------------------------------------
# stability.py    phase margin of both driver loops by Tian probe
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

# Run from a clean clone too, where the package is not installed
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from stimlayout import driver_bench, spice
from stimlayout.analysis import phase_margin, worst
from stimlayout.driver_bench import PROBE, PROBE_PORTS, BenchError, loop_gain, probe_netlist, read_ac

CURRENTS = {"10ua": 10e-6, "250ua": 250e-6}

ProbeError = BenchError


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

PROBE = """\
vprobe   probe_o  probe_r  dc 0 ac 1
iprobe   0        probe_o  dc 0 ac 0
"""

AC = """\
.control
set num_threads = 1
op
ac dec 20 1 1g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 1g
alter @iprobe[acmag] = 0
alter @vref[acmag] = 1
ac dec 20 1 1g
set wr_singlescale
set wr_vecnames
setplot ac1
wrdata voltage.txt v(probe_o) v(probe_r)
setplot ac2
wrdata current.txt i(vprobe)
setplot ac3
wrdata closed.txt v(vin) v(vd)
echo "done = 1"
.endc
.end
"""


GATE_GUESS = 0.9


def setup_deck(paths, vdd, current):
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
        PROBE,
        AC,
    ])


def write_deck(paths, vdd, current):
    """One write with the probe shorted, for the stored gate voltage."""
    return driver_bench.probe_write_deck(paths, vdd, current)


def active_deck(paths, vdd, current, gate):
    """Active phase with the gate held at its written value through a large inductor."""
    return driver_bench.probe_active_deck(paths, vdd, current, gate, AC)


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def closed_loop_gain(closed):
    """Loop gain implied by the closed-loop transfer A from VIN to VD, A / (1 - A)."""
    transfer = closed["v(vd)"][0] / closed["v(vin)"][0]
    if transfer == 1:
        raise ProbeError("the closed loop follows VIN exactly, so its loop gain cannot be read")
    return transfer / (1 - transfer)


def db(value):
    return 20 * math.log10(abs(value))


def figures(folder):
    """Margin, unity frequency and both DC loop gains from the files of one run."""
    frequencies, voltage = read_ac(folder / "voltage.txt")
    current_frequencies, current = read_ac(folder / "current.txt")
    closed_frequencies, closed = read_ac(folder / "closed.txt")
    if not frequencies == current_frequencies == closed_frequencies:
        raise ProbeError(f"the three runs in {folder} differ in frequency")
    for name, columns in (("v(probe_o)", voltage), ("v(probe_r)", voltage), ("i(vprobe)", current),
                          ("v(vin)", closed), ("v(vd)", closed)):
        if name not in columns:
            raise ProbeError(f"no column {name} in {folder}")

    gains = loop_gain(voltage, current)
    margin = phase_margin(frequencies, gains)
    return {
        "pm_deg": margin["pm_deg"],
        "unity_mhz": margin["unity_hz"] / 1e6,
        "probe_db": db(gains[0]),
        "closed_db": db(closed_loop_gain(closed)),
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
        results["setup", tag] = figures(run)

        run = folder / f"active_{tag}"
        written = spice.run(write_deck(paths, vdd, current), run / "write", ("gate_v", "iout_a"), "write.sp")
        gate = written["gate_v"][-1]
        spice.run(active_deck(paths, vdd, current, gate), run, ("done",), "active.sp")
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
        checks = [abs(values["probe_db"] - values["closed_db"]) for (name, _), values in results.items()
                  if name == phase]
        lines.append(f"pm_{phase}_deg = {worst(margins)[1]:.6g}")
        lines.append(f"probe_check_{phase}_db = {max(checks):.4g}")
    return lines


def main():
    return driver_bench.command_main("stability", run_corner, report)


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------------
# stability.py    phase margin of both driver loops by Tian probe
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

# Run from a clean clone too, where the package is not installed
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from stimlayout import spice
from stimlayout.analysis import AnalysisError, phase_margin, worst

CELL     = "driver"
OTA      = "x1"
OTA_OUT  = "amp"
GATE     = "gate"
DRAIN    = "vd"
CURRENTS = {"10ua": 10e-6, "250ua": 250e-6}

VIN       = 0.3
IBIAS     = 100e-9
LINE_CAP  = 0.5e-12
LOAD      = 10e3
HOLD      = 1e15
WRITE     = 20e-6
SETTLE    = 200e-9
ACTIVE    = 5e-6
EDGE      = 2e-9

# Terminal count of the kit devices that an extracted netlist can hold
TERMINALS = {"nfet": 4, "pfet": 4, "cap_mim": 2, "res_": 3}


class ProbeError(ValueError):
    """A netlist in which the loop cannot be broken, or a run that gives no loop gain."""


# ----------------------------------------------------------------------------
# Netlist with the loop broken
# ----------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _nodes(words):
    """Node words of an instance line: those before the cell name and the first parameter."""
    end = next((index for index, word in enumerate(words) if "=" in word), len(words))
    return words[1:end - 1], words[end - 1]


def _kit_terminals(model):
    for key, count in TERMINALS.items():
        if key in model:
            return count
    return None


def probe_netlist(text, cell=CELL, ota=OTA, net=OTA_OUT, exposed=(GATE, DRAIN)):
    """The netlist with net split at the OTA output into probe_o (OTA side) and net,
    and with probe_o, net and the exposed nets added to the ports of cell."""
    lines = logical_lines(text)
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"(?i)\.subckt\s+{re.escape(cell)}\s", line.strip() + " ")), None)
    if start is None:
        raise ProbeError(f"the netlist holds no subcircuit {cell}")
    end = next((index for index in range(start + 1, len(lines))
                if lines[index].strip().lower().startswith(".ends")), None)
    if end is None:
        raise ProbeError(f"the subcircuit {cell} has no .ends")

    defined = {line.split()[1].lower() for line in lines if re.match(r"(?i)\s*\.subckt\s+\S", line)}
    body = lines[start + 1:end]
    seen = {exposed_net.lower(): False for exposed_net in (net, *exposed)}
    split = 0
    for index, line in enumerate(body):
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        nodes, model = _nodes(words)
        for node in nodes:
            if node.lower() in seen:
                seen[node.lower()] = True

        if words[0].lower() == ota.lower() and model.lower() in defined:
            on_ota = True
        elif words[0][0] in "xX" and ota.lower() + "_" in " ".join(nodes).lower():
            count = _kit_terminals(model.lower())
            if count is None:
                raise ProbeError(f"{words[0]} calls {model}, whose terminals are not known")
            nodes = words[1:1 + count]
            on_ota = any(node.lower().startswith(ota.lower() + "_") for node in nodes)
        else:
            on_ota = False
        if not on_ota:
            continue

        places = [position for position, node in enumerate(nodes, start=1) if node.lower() == net.lower()]
        if len(places) > 1:
            raise ProbeError(f"{words[0]} meets {net} at more than one terminal")
        for position in places:
            words[position] = "probe_o"
            split += 1
        body[index] = " ".join(words)

    if missing := [name for name, found in seen.items() if not found]:
        raise ProbeError(f"the subcircuit {cell} has no net {', '.join(missing)}")
    if split == 0:
        raise ProbeError(f"no terminal of the OTA {ota} lies on {net}")

    header = lines[start].split()
    ports = [word for word in header[2:] if "=" not in word]
    extra = ["probe_o", net, *exposed]
    if any(port.lower() in (name.lower() for name in extra) for port in ports):
        raise ProbeError(f"the net {net} or an exposed net is already a port of {cell}")
    header = header[:2] + ports + extra + [word for word in header[2:] if "=" in word]
    return "\n".join([*lines[:start], " ".join(header), *body, *lines[end:]]) + "\n"


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

COMMON = """\
.include "{header}"
.include "{netlist}"
.option gmin=1e-15

vsupply  vdd    0      {vdd}
vref     vin    0      dc {vin} ac 0
ibias    vdd    ibias  {ibias}
cline    iin    0      {line_cap}
vload    vdd    load   0
rload    load   out    {load}
xdut     vdd 0 iin vin ibias wr en out probe_o probe_r gate vd  {cell}
"""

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


def setup_deck(paths, vdd, current):
    """Setup phase: the closed loop sets the gate, and nothing is held."""
    return "\n".join([
        f"setup loop at {current * 1e6:g} uA",
        COMMON.format(vdd=vdd, vin=VIN, ibias=IBIAS, line_cap=LINE_CAP, load=LOAD, cell=CELL, **paths),
        f"vwr      wr     0      {vdd}",
        "ven      en     0      0",
        f"idac     0      iin    {current}",
        PROBE,
        AC,
    ])


def write_deck(paths, vdd, current):
    """One write and the start of the active phase, for the stored gate voltage."""
    enable = EDGE + WRITE + EDGE + SETTLE
    stop = enable + EDGE + ACTIVE
    return "\n".join([
        f"write at {current * 1e6:g} uA",
        COMMON.format(vdd=vdd, vin=VIN, ibias=IBIAS, line_cap=LINE_CAP, load=LOAD, cell=CELL, **paths),
        f"vwr      wr     0      pwl(0 0 {EDGE} {vdd} {EDGE + WRITE} {vdd} {2 * EDGE + WRITE} 0)",
        f"ven      en     0      pwl(0 0 {enable} 0 {enable + EDGE} {vdd})",
        f"idac     0      iin    pwl(0 0 {EDGE} {current} {EDGE + WRITE} {current} {2 * EDGE + WRITE} 0)",
        "vprobe   probe_o  probe_r  0",
        f".tran 10n {stop}",
        ".control",
        "set num_threads = 1",
        "run",
        f"meas tran stored find v(gate) at={stop}",
        f"meas tran read find i(vload) at={stop}",
        'echo "gate_v = $&stored"',
        'echo "iout_a = $&read"',
        ".endc",
        ".end",
    ])


def active_deck(paths, vdd, current, gate):
    """Active phase with the gate held at its written value through a large inductor."""
    return "\n".join([
        f"active loop at {current * 1e6:g} uA",
        COMMON.format(vdd=vdd, vin=VIN, ibias=IBIAS, line_cap=LINE_CAP, load=LOAD, cell=CELL, **paths),
        "vwr      wr     0      0",
        f"ven      en     0      {vdd}",
        "idac     0      iin    0",
        f"lhold    gate   held   {HOLD:g}",
        f"vhold    held   0      {gate:.9g}",
        PROBE,
        AC,
    ])


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def read_ac(path):
    """Frequencies and complex columns of an ngspice wrdata file of an .ac run."""
    path = Path(path)
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ProbeError(f"cannot read {path}: {error.strerror}") from None
    if len(rows) < 3:
        raise ProbeError(f"{path} holds fewer than two frequencies")
    names = rows[0]
    if names[0].lower() != "frequency" or len(names) % 2 == 0:
        raise ProbeError(f"{path} does not start with frequency and pairs of real and imaginary columns")
    columns = {names[index].lower(): [] for index in range(1, len(names), 2)}
    frequencies = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names):
            raise ProbeError(f"{path} line {number} has {len(row)} values for {len(names)} columns")
        try:
            values = [float(value) for value in row]
        except ValueError:
            raise ProbeError(f"{path} line {number} holds a value that is not a number") from None
        frequencies.append(values[0])
        for offset, name in enumerate(columns):
            columns[name].append(complex(values[1 + 2 * offset], values[2 + 2 * offset]))
    return frequencies, columns


def loop_gain(voltage, current):
    """Return ratio from the two injections (Middlebrook's formula).

    voltage holds v(probe_o) and v(probe_r) with 1 V in series, current holds
    i(vprobe) with 1 A pushed into probe_o. The result is positive at low
    frequency for negative feedback.
    """
    gains = []
    for v_ota, v_load, i_load in zip(voltage["v(probe_o)"], voltage["v(probe_r)"], current["i(vprobe)"]):
        if v_load == 0 or i_load == 0:
            raise ProbeError("a probe reading is exactly zero, so the loop is open")
        tv = -v_ota / v_load
        ti = (1 - i_load) / i_load
        gains.append((tv * ti - 1) / (2 + tv + ti))
    return gains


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
    try:
        netlist = os.environ["SIGNOFF_NETLIST"]
        header = os.environ["SIGNOFF_HEADER"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"stability: {missing} is not set; signoff runs this command", file=sys.stderr)
        return 2
    except ValueError:
        print("stability: SIGNOFF_VDD is not a number", file=sys.stderr)
        return 2

    try:
        results = run_corner(netlist, header, folder, vdd)
    except (ProbeError, AnalysisError, spice.SpiceError, OSError) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(results)))
    return 0


if __name__ == "__main__":
    sys.exit(main())

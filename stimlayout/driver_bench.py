# ----------------------------------------------------------------------------
# driver_bench.py    shared parts of the driver's command benches
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

from .analysis import AnalysisError
from .spice import SpiceError

CELL     = "driver"
OTA      = "x1"
OTA_OUT  = "amp"
GATE     = "gate"
DRAIN    = "vd"

VIN       = 0.3
IBIAS     = 100e-9
LINE_CAP  = 0.5e-12
LOAD      = 10e3
HOLD      = 1e15
WRITE     = 20e-6
SETTLE    = 200e-9
ACTIVE    = 5e-6
EDGE      = 2e-9

PINS = ("vdd", "0", "iin", "vin", "ibias", "wr", "en", "out")

# Terminal count of the kit devices that an extracted netlist can hold
TERMINALS = {"nfet": 4, "pfet": 4, "cap_mim": 2, "res_": 3}


class BenchError(ValueError):
    """A netlist that a bench cannot use, or a run whose results cannot be read."""


# ----------------------------------------------------------------------------
# Netlist copies
# ----------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance_nodes(words):
    """Node words of an instance line and its cell: those before the cell name and the first parameter."""
    end = next((index for index, word in enumerate(words) if "=" in word), len(words))
    return words[1:end - 1], words[end - 1]


def kit_terminals(model):
    for key, count in TERMINALS.items():
        if key in model:
            return count
    return None


def subckt_span(lines, cell=CELL):
    """Indices of the .subckt line of cell and of its .ends."""
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"(?i)\.subckt\s+{re.escape(cell)}\s", line.strip() + " ")), None)
    if start is None:
        raise BenchError(f"the netlist holds no subcircuit {cell}")
    end = next((index for index in range(start + 1, len(lines))
                if lines[index].strip().lower().startswith(".ends")), None)
    if end is None:
        raise BenchError(f"the subcircuit {cell} has no .ends")
    return start, end


def body_nets(body):
    """Lower-case names of every net that an instance line of a subcircuit body touches."""
    nets = set()
    for line in body:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        nodes, _ = instance_nodes(words)
        nets.update(node.lower() for node in nodes)
    return nets


def missing_nets(body, nets):
    found = body_nets(body)
    return [net for net in nets if net.lower() not in found]


def with_ports(header, extra, cell=CELL):
    """The .subckt line with extra nets added after its ports, ahead of its parameters."""
    words = header.split()
    ports = [word for word in words[2:] if "=" not in word]
    if any(port.lower() in (name.lower() for name in extra) for port in ports):
        raise BenchError(f"the net {extra[0]} or an exposed net is already a port of {cell}")
    return " ".join(words[:2] + ports + list(extra) + [word for word in words[2:] if "=" in word])


def expose(text, nets, cell=CELL, added=()):
    """The netlist with inner nets of cell made ports after its own, and lines added to its body."""
    lines = logical_lines(text)
    start, end = subckt_span(lines, cell)
    body = lines[start + 1:end]
    if missing := missing_nets(body, nets):
        raise BenchError(f"the subcircuit {cell} has no net {', '.join(missing)}")
    header = with_ports(lines[start], nets, cell)
    return "\n".join([*lines[:start], header, *body, *added, *lines[end:]]) + "\n"


# ----------------------------------------------------------------------------
# Testbench
# ----------------------------------------------------------------------------

TESTBENCH = """\
* Testbench elements, all ideal: supply, reference, bias and DAC sources, the
* IIN line capacitor, the load and any gate hold.
.include "{header}"
.include "{netlist}"
.option gmin=1e-15
{options}
vsupply  vdd    0      {vdd}
vref     vin    0      dc {vin} ac 0
ibias    vdd    ibias  {ibias}
cline    iin    0      {line_cap}
vload    vdd    load   {load_source}
rload    load   out    {load}
xdut     {ports}  {cell}
"""


def testbench(paths, vdd, extra_ports, options="", load_source="0"):
    """Supplies, reference, bias, IIN line, load and the driver with its exposed nets."""
    return TESTBENCH.format(vdd=vdd, vin=VIN, ibias=IBIAS, line_cap=LINE_CAP, load=LOAD, cell=CELL,
                            ports=" ".join([*PINS, *extra_ports]), options=options,
                            load_source=load_source, **paths)


def active_phase(vdd):
    """Sources of the active phase, with the DAC off."""
    return [
        "vwr      wr     0      0",
        f"ven      en     0      {vdd}",
        "idac     0      iin    0",
    ]


def gate_hold(gate):
    """The gate held at its written value through an inductor, open at 1 Hz and a short at DC."""
    return [
        f"lhold    gate   held   {HOLD:g}",
        f"vhold    held   0      {gate:.9g}",
    ]


def write_deck(paths, vdd, current, extra_ports, added=()):
    """One write and the start of the active phase, for the stored gate voltage."""
    enable = EDGE + WRITE + EDGE + SETTLE
    stop = enable + EDGE + ACTIVE
    return "\n".join([
        f"write at {current * 1e6:g} uA",
        testbench(paths, vdd, extra_ports),
        f"vwr      wr     0      pwl(0 0 {EDGE} {vdd} {EDGE + WRITE} {vdd} {2 * EDGE + WRITE} 0)",
        f"ven      en     0      pwl(0 0 {enable} 0 {enable + EDGE} {vdd})",
        f"idac     0      iin    pwl(0 0 {EDGE} {current} {EDGE + WRITE} {current} {2 * EDGE + WRITE} 0)",
        *added,
        f".tran 10n {stop}",
        ".control",
        "set num_threads = 1",
        "run",
        f"meas tran stored find v(gate) at={stop}",
        f"meas tran read find i(vload) at={stop}",
        f"meas tran level find v(out) at={stop}",
        'echo "gate_v = $&stored"',
        'echo "iout_a = $&read"',
        'echo "out_v = $&level"',
        *(line for port in extra_ports if port != GATE
          for line in (f"meas tran {port}_end find v({port}) at={stop}", f'echo "{port}_v = $&{port}_end"')),
        ".endc",
        ".end",
    ])


# ----------------------------------------------------------------------------
# Loop-gain probe
# ----------------------------------------------------------------------------

# probe_o is the OTA side of the broken net and probe_r the load side
PROBE_PORTS = ("probe_o", "probe_r", GATE, DRAIN)

PROBE = """\
vprobe   probe_o  probe_r  dc 0 ac 1
iprobe   0        probe_o  dc 0 ac 0
"""


def probe_control(sweep, after_op=(), options=()):
    """Control block of the probe: the voltage, then the current injection, over one .ac sweep."""
    return "\n".join([
        ".control",
        "set num_threads = 1",
        "op",
        *after_op,
        f"ac {sweep}",
        "alter @vprobe[acmag] = 0",
        "alter @iprobe[acmag] = 1",
        f"ac {sweep}",
        "set wr_singlescale",
        "set wr_vecnames",
        *options,
        "setplot ac1",
        "wrdata voltage.txt v(probe_o) v(probe_r)",
        "setplot ac2",
        "wrdata current.txt i(vprobe)",
        'echo "done = 1"',
        ".endc",
        ".end",
    ]) + "\n"


def probe_netlist(text, cell=CELL, ota=OTA, net=OTA_OUT, exposed=(GATE, DRAIN)):
    """The netlist with net split at the OTA output into probe_o (OTA side) and net,
    and with probe_o, net and the exposed nets added to the ports of cell."""
    lines = logical_lines(text)
    start, end = subckt_span(lines, cell)
    defined = {line.split()[1].lower() for line in lines if re.match(r"(?i)\s*\.subckt\s+\S", line)}
    body = lines[start + 1:end]
    missing = missing_nets(body, (net, *exposed))

    split = 0
    for index, line in enumerate(body):
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        nodes, model = instance_nodes(words)

        if words[0].lower() == ota.lower() and model.lower() in defined:
            on_ota = True
        elif words[0][0] in "xX" and ota.lower() + "_" in " ".join(nodes).lower():
            count = kit_terminals(model.lower())
            if count is None:
                raise BenchError(f"{words[0]} calls {model}, whose terminals are not known")
            nodes = words[1:1 + count]
            on_ota = any(node.lower().startswith(ota.lower() + "_") for node in nodes)
        else:
            on_ota = False
        if not on_ota:
            continue

        # a device of the OTA with two terminals on the net (one shorted across)
        # stays whole on the OTA side
        places = [position for position, node in enumerate(nodes, start=1) if node.lower() == net.lower()]
        for position in places:
            words[position] = "probe_o"
            split += 1
        body[index] = " ".join(words)

    if missing:
        raise BenchError(f"the subcircuit {cell} has no net {', '.join(missing)}")
    if split == 0:
        raise BenchError(f"no terminal of the OTA {ota} lies on {net}")

    header = with_ports(lines[start], ["probe_o", net, *exposed], cell)
    return "\n".join([*lines[:start], header, *body, *lines[end:]]) + "\n"


def probe_write_deck(paths, vdd, current):
    """One write on the probed netlist with the probe shorted, for the stored gate voltage."""
    return write_deck(paths, vdd, current, PROBE_PORTS, ["vprobe   probe_o  probe_r  0"])


def probe_active_deck(paths, vdd, current, gate, control, probe=PROBE):
    """Active phase on the probed netlist with the gate held at its written value, the
    elements that join probe_o to probe_r, and a control block."""
    return "\n".join([
        f"active loop at {current * 1e6:g} uA",
        testbench(paths, vdd, PROBE_PORTS),
        *active_phase(vdd),
        *gate_hold(gate),
        probe,
        control,
    ])


def loop_gain(voltage, current):
    """Loop gain at each frequency from the two injections (Middlebrook's formula).

    voltage holds v(probe_o) and v(probe_r) with 1 V in series, current holds
    i(vprobe) with 1 A pushed into probe_o. The result is positive at low
    frequency for negative feedback.
    """
    gains = []
    for v_ota, v_load, i_load in zip(voltage["v(probe_o)"], voltage["v(probe_r)"], current["i(vprobe)"]):
        if v_load == 0 or i_load == 0:
            raise BenchError("a probe reading is exactly zero, so the loop is open")
        tv = -v_ota / v_load
        ti = (1 - i_load) / i_load
        gains.append((tv * ti - 1) / (2 + tv + ti))
    return gains


# ----------------------------------------------------------------------------
# Result files
# ----------------------------------------------------------------------------

def read_table(path, scale, paired):
    """Sweep values and named columns of an ngspice wrdata file written with wr_vecnames.

    A paired file holds a real and an imaginary column for each vector, as
    an .ac run writes it, and its columns come back complex.
    """
    path = Path(path)
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    if len(rows) < 2:
        raise BenchError(f"{path} holds no values")
    names = rows[0]
    step = 2 if paired else 1
    if names[0].lower() != scale or len(names) < 1 + step or (len(names) - 1) % step:
        kind = "pairs of real and imaginary columns" if paired else "one column for each vector"
        raise BenchError(f"{path} does not start with {scale} and {kind}")
    columns = {names[index].lower(): [] for index in range(1, len(names), step)}
    sweep = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names):
            raise BenchError(f"{path} line {number} has {len(row)} values for {len(names)} columns")
        try:
            values = [float(value) for value in row]
        except ValueError:
            raise BenchError(f"{path} line {number} holds a value that is not a number") from None
        sweep.append(values[0])
        for offset, name in enumerate(columns):
            position = 1 + step * offset
            columns[name].append(complex(values[position], values[position + 1]) if paired else values[position])
    return sweep, columns


def read_ac(path):
    """Frequencies and complex columns of an ngspice wrdata file of an .ac run."""
    frequencies, columns = read_table(path, "frequency", paired=True)
    if len(frequencies) < 2:
        raise BenchError(f"{path} holds fewer than two frequencies")
    return frequencies, columns


def columns_of(found, names, where):
    """The named columns of a table, each of which must be there."""
    if missing := [name for name in names if name not in found]:
        raise BenchError(f"no column {', '.join(missing)} in {where}")
    return [found[name] for name in names]


# ----------------------------------------------------------------------------
# Command environment
# ----------------------------------------------------------------------------

def signoff_environment(bench):
    """Netlist, header, run folder and supply that signoff hands to a command bench."""
    try:
        netlist = os.environ["SIGNOFF_NETLIST"]
        header = os.environ["SIGNOFF_HEADER"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise BenchError(f"{bench}: {missing} is not set; signoff runs this command") from None
    except ValueError:
        raise BenchError(f"{bench}: SIGNOFF_VDD is not a number") from None
    return netlist, header, folder, vdd


def command_main(bench, measure, report):
    """Run a command bench as signoff does and print its figures.

    measure(netlist, header, folder, vdd) gives the results and report(results)
    the printed lines. The exit status is 2 outside signoff and 1 when a run
    fails or its results cannot be read.
    """
    try:
        netlist, header, folder, vdd = signoff_environment(bench)
    except BenchError as error:
        print(error, file=sys.stderr)
        return 2

    try:
        lines = report(measure(netlist, header, folder, vdd))
    except (BenchError, AnalysisError, SpiceError, OSError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0

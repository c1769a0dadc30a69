# ----------------------------------------------------------------------------
# dac_skew.py    charge error of a DAC that stops early
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import devices, driver_bench, rout_study, spice
from .analysis import AnalysisError, transfer_figures
from .sizing import ROOT

NETLIST = ROOT / "build" / "spice" / "driver.spice"

# the written currents of the transfer bench
CURRENTS = (10e-6, 50e-6, 90e-6, 130e-6, 170e-6, 210e-6, 250e-6)

# Nets that the closed switches join in the setup phase: the Cmem T-switch
# joins M1's gate to amp through mem_tie (and the top plate of a switched Cc),
# the precharge switch joins cact to amp, and the Cc plate switch joins ccb to
# VD where Cc sits on the gate.
NODE_NETS   = ("amp", "mem_tie", "cact", "gate", "cctop")
DRAIN_NETS  = ("vd", "ccb")
GATE        = "gate"
MEMORY      = "mem"
M1          = "xm1.msky130_fd_pr__nfet_g5v0d10v5"

VIN       = 0.3
WRITE     = 12e-6
EDGE      = 2e-9
DAC_EDGE  = 1e-9
FREQUENCY = 100e6
FACTOR    = 2.0


class SkewError(ValueError):
    """A setup point, netlist or run that cannot give the charge error."""


@dataclass(frozen=True)
class SetupPoint:
    """M1 and the capacitances of the setup phase at one written current.

    Capacitances are in farads, each the charge drawn per volt. The node is
    amp and M1's gate joined by the Cmem switch, with every net that a closed
    switch joins to them, the drain is VD, and the
    couplings are positive.
    """
    current:      float
    gm:           float
    gds:          float
    c_drain:      float
    c_drain_node: float
    c_node:       float
    c_node_drain: float
    c_gate:       float
    c_gate_node:  float
    c_gate_drain: float
    c_memory:     float
    r_lead:       float

    def check(self):
        for name, value in vars(self).items():
            if not math.isfinite(value) or value <= 0:
                raise SkewError(f"{name} of {value!r} is not a positive number")
        if not self.c_node_drain < self.c_node:
            raise SkewError("the node couples to VD by more than its own capacitance")
        if not self.c_drain_node * self.c_node_drain < self.c_drain * self.c_node:
            raise SkewError("VD and the node couple by more than their own capacitances")


@dataclass(frozen=True)
class Kick:
    """Moves of one write, in volts, and the stored current's relative error."""
    drain:  float
    node:   float
    memory: float
    stored: float
    error:  float


# ----------------------------------------------------------------------------
# Closed form
# ----------------------------------------------------------------------------

def kick(point, seconds, vin=VIN):
    """Charge error of a write whose DAC stopped seconds before the Cmem switch opened.

    Once the DAC stops, M1 discharges VD, and Cc and the closed switch move
    the node by k = c_node_drain / c_node of it, which turns M1 off. With
    M1's current as a square law of its gate voltage around its gm/Id, and
    with its gds, VD falls by x / (a (1 + x / 2)) with a = k gm/Id + gds/Id
    and x = a I t / C, C being VD's capacitance with the node following. VD
    stops at VSS. Through the lead resistor Cmem follows the node's mean
    fall. Once the switch opens, the gate's charge shares with Cmem, and VD
    and amp return, so the stored voltage moves by the gate's charge over
    Cmem and the gate's own capacitance. gm/Id turns that into the error.
    """
    point.check()
    if seconds < 0:
        raise SkewError(f"the DAC stops {-seconds:.3g} s after the Cmem switch opens, so nothing is kicked")
    gm_id, gds_id = point.gm / point.current, point.gds / point.current
    follow = point.c_node_drain / point.c_node
    load = point.c_drain - point.c_drain_node * follow
    slope = follow * gm_id + gds_id
    x = slope * point.current * seconds / load

    fall = x / (slope * (1 + x / 2))
    mean = 2 / slope * (1 - math.log1p(x / 2) / (x / 2)) if x > 0 else 0.0
    if fall > vin:
        mean *= vin / fall
        fall = vin

    drain, node = -fall, -follow * fall
    memory = -follow * mean * seconds / (point.r_lead * point.c_memory)
    charge = point.c_memory * memory + point.c_gate_node * node - point.c_gate_drain * drain
    stored = charge / (point.c_memory + point.c_gate)
    return Kick(drain, node, memory, stored, gm_id * stored)


def gain_error_pct(points, seconds, vin=VIN):
    """Gain error of the best-fit line through the currents that the closed form gives."""
    if len(points) < 3:
        raise SkewError("a gain error needs three or more written currents")
    written = [point.current * 1e6 for point in points]
    read = [current * (1 + kick(point, seconds, vin).error) for point, current in zip(points, written)]
    try:
        return transfer_figures(written, read)["gain_error_pct"]
    except AnalysisError as error:
        raise SkewError(str(error)) from None


def agrees(simulated, estimate, factor=FACTOR):
    """Whether two figures of one sign lie within factor of each other."""
    if not (math.isfinite(simulated) and math.isfinite(estimate)) or factor <= 1:
        raise SkewError(f"cannot compare {simulated!r} with {estimate!r} within {factor!r}")
    if simulated == 0 or estimate == 0 or (simulated > 0) != (estimate > 0):
        return False
    return 1 / factor < simulated / estimate < factor


def opening_delay(switch_off, wr_fall_start, skew_ns):
    """Seconds from the DAC stopping to the Cmem switch opening, skew_ns after WR starts to fall."""
    return switch_off - wr_fall_start - skew_ns * 1e-9 - DAC_EDGE / 2


# ----------------------------------------------------------------------------
# Setup points from the netlist
# ----------------------------------------------------------------------------

def present(text, nets):
    lines = driver_bench.logical_lines(text)
    start, end = driver_bench.subckt_span(lines)
    found = driver_bench.body_nets(lines[start + 1:end])
    return tuple(net for net in nets if net.lower() in found)


def exposed_nets(text):
    node, drain = present(text, NODE_NETS), present(text, DRAIN_NETS)
    if GATE not in node or "amp" not in node or "vd" not in drain or not present(text, (MEMORY,)):
        raise SkewError("the driver has no amp, gate, vd or mem net")
    return node, drain


def drivers(currents, nets, dc):
    """One driver with its own DAC, line, bias and load for each current."""
    lines = []
    for index, current in enumerate(currents):
        source = f"dc {current:g}" if dc else f"pwl(0 0 {EDGE:g} {current:g})"
        lines += [
            f"ibias{index}  vdd  ibias{index}  {driver_bench.IBIAS:g}",
            f"idac{index}   0    iin{index}    {source}",
            f"cline{index}  iin{index}  0      {driver_bench.LINE_CAP:g}",
            f"rload{index}  vdd  out{index}    {driver_bench.LOAD:g}",
            f"x{index} vdd 0 iin{index} vin ibias{index} wr en out{index} "
            + " ".join(f"{net}{index}" for net in nets) + " driver",
        ]
    return lines


def write_deck(paths, vdd, currents, nets, fall_ns):
    """Writes of each current, the exposed nets at the end, and the Cmem switch opening as WR falls."""
    measures = []
    for index in range(len(currents)):
        measures += [f"meas tran {net}{index} find v({net}{index}) at={WRITE:g}" for net in nets]
        measures += [f"meas tran open{index} when v(x{index}.wr_mem) = {vdd / 2:g} fall=1",
                     f'echo "open{index}_s = $&open{index}"',
                     *(f'echo "{net}{index}_v = $&{net}{index}"' for net in nets)]
    return "\n".join([
        "setup of each current",
        f'.include "{paths["header"]}"',
        f'.include "{paths["netlist"]}"',
        ".option gmin=1e-15",
        f"vsupply  vdd  0  {vdd:g}",
        f"vref     vin  0  {VIN:g}",
        "ven      en   0  0",
        f"vwr      wr   0  pwl(0 0 {EDGE:g} {vdd:g} {WRITE:g} {vdd:g} {WRITE + fall_ns * 1e-9:g} 0)",
        *drivers(currents, nets, dc=False),
        f".tran 10n {WRITE + fall_ns * 1e-9 + 50e-9:g} 0 10n",
        ".control",
        "set num_threads = 1",
        "run",
        *measures,
        ".endc",
        ".end",
    ])


GROUPS = ("drain", "node", "gate", "memory")


def capacitance_deck(paths, vdd, currents, nets, groups, voltages):
    """Setup operating point with the exposed nets held, and an .ac from each group in turn.

    With every net of the loop held, the imaginary current of each hold over
    the angular frequency is the charge that its net draws per volt of the
    excited group.
    """
    w = 2 * math.pi * FREQUENCY
    lines = [
        "setup capacitances",
        f'.include "{paths["header"]}"',
        f'.include "{paths["netlist"]}"',
        ".option gmin=1e-15",
        f"vsupply  vdd  0  {vdd:g}",
        f"vref     vin  0  {VIN:g}",
        "ven      en   0  0",
        f"vwr      wr   0  {vdd:g}",
        *drivers(currents, nets, dc=True),
        *(f"vh_{net}{index}  {net}{index}  0  dc {voltages[index][net]:.9g} ac 0"
          for index in range(len(currents)) for net in nets),
        ".control",
        "set num_threads = 1",
        "op",
    ]
    for index in range(len(currents)):
        for quantity in ("gm", "id", "gds"):
            lines += [f"let value = @m.x{index}.{M1}[{quantity}]", f'echo "m1_{quantity}{index} = $&value"']
    for group in GROUPS:
        held = groups[group]
        lines += [f"alter vh_{net}{index} ac = 1" for index in range(len(currents)) for net in held]
        lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        for index in range(len(currents)):
            for net in nets:
                lines += [f"let value = -imag(vh_{net}{index}#branch) / {w:.9g}",
                          f'echo "c_{net}_{group}{index} = $&value"',
                          f"let value = -real(vh_{net}{index}#branch)",
                          f'echo "g_{net}_{group}{index} = $&value"']
        lines += [f"alter vh_{net}{index} ac = 0" for index in range(len(currents)) for net in held]
    return "\n".join([*lines, ".endc", ".end"])


def point_from(found, index, current, node, drain):
    """A SetupPoint from the figures of the capacitance deck."""
    def value(name):
        key = f"{name}{index}"
        if key not in found:
            raise SkewError(f"the capacitance deck printed no {key}")
        return found[key][-1]

    def total(rows, group):
        return sum(value(f"c_{net}_{group}") for net in rows)

    if not math.isclose(value("m1_id"), current, rel_tol=1e-3):
        raise SkewError(f"M1 carries {value('m1_id'):.4g} A at the write of {current:.4g} A")
    conductance = -value(f"g_{MEMORY}_gate")
    return SetupPoint(
        current=current, gm=value("m1_gm"), gds=value("m1_gds"),
        c_drain=total(drain, "drain"), c_drain_node=-total(drain, "node"),
        c_node=total(node, "node"), c_node_drain=-total(node, "drain"),
        c_gate=value(f"c_{GATE}_gate"), c_gate_node=value(f"c_{GATE}_node"),
        c_gate_drain=-value(f"c_{GATE}_drain"), c_memory=value(f"c_{MEMORY}_memory"),
        r_lead=1 / conductance if conductance > 0 else math.nan)


def setup_points(netlist, header, folder, vdd, currents=CURRENTS, fall_ns=20):
    """SetupPoints of each current, and the Cmem switch's delay after WR starts to fall."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(netlist).read_text()
    node, drain = exposed_nets(text)
    nets = (*node, *drain, MEMORY)
    copy = folder / "exposed.spice"
    copy.write_text(driver_bench.expose(text, nets))
    paths = {"header": header, "netlist": copy}

    names = [f"{net}{index}_v" for index in range(len(currents)) for net in nets]
    names += [f"open{index}_s" for index in range(len(currents))]
    written = spice.run(write_deck(paths, vdd, currents, nets, fall_ns), folder, names, "write.sp")
    voltages = [{net: written[f"{net}{index}_v"][-1] for net in nets} for index in range(len(currents))]
    delay = max(written[f"open{index}_s"][-1] for index in range(len(currents))) - WRITE

    groups = {"drain": drain, "node": node, "gate": (GATE,), "memory": (MEMORY,)}
    found = spice.run(capacitance_deck(paths, vdd, currents, nets, groups, voltages), folder, (),
                      "capacitance.sp")
    return [point_from(found, index, current, node, drain) for index, current in enumerate(currents)], delay


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m stimlayout.dac_skew",
                                     description="closed-form gain error of a DAC that stops early")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--skew-ns", type=float, default=-10)
    parser.add_argument("--fall-ns", type=float, default=20)
    parser.add_argument("--out", default=str(ROOT / "build" / "dac_skew"))
    arguments = parser.parse_args(argv)
    try:
        at = devices.corner(arguments.corner)
        folder = Path(arguments.out).resolve() / at.name
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(rout_study.header_text(at))
        points, delay = setup_points(arguments.netlist, header, folder, at.vdd, fall_ns=arguments.fall_ns)
        seconds = opening_delay(WRITE + delay, WRITE, arguments.skew_ns)
        rows = [(point, kick(point, seconds)) for point in points]
        gain = gain_error_pct(points, seconds)
    except (SkewError, spice.SpiceError, devices.SimulationError, driver_bench.BenchError, OSError) as error:
        print(f"dac_skew: {error}", file=sys.stderr)
        return 1

    print(f"{at.name}: Cmem switch opens {delay * 1e9:.2f} ns after WR starts to fall, "
          f"{seconds * 1e9:.2f} ns after the DAC stops")
    print(f"{'uA':>5} {'gm/Id':>6} {'k':>6} {'C_vd pF':>8} {'x':>7} {'VD mV':>7} {'gate mV':>8} {'Cmem mV':>8} "
          f"{'stored mV':>9} {'error %':>8}")
    for point, result in rows:
        follow = point.c_node_drain / point.c_node
        load = point.c_drain - point.c_drain_node * follow
        slope = follow * point.gm / point.current + point.gds / point.current
        print(f"{point.current * 1e6:5.0f} {point.gm / point.current:6.2f} {follow:6.3f} {load * 1e12:8.3f} "
              f"{slope * point.current * seconds / load:7.2f} {result.drain * 1e3:7.1f} {result.node * 1e3:8.1f} "
              f"{result.memory * 1e3:8.2f} {result.stored * 1e3:9.2f} {result.error * 100:8.2f}")
    print(f"gain_error_pct = {gain:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

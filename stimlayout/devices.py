# ----------------------------------------------------------------------------
# devices.py    operating-point tables of the 5 V devices
# ----------------------------------------------------------------------------

import argparse
import csv
import dataclasses
import io
import math
import re
import sys
import tomllib
from pathlib import Path

from .kit import MOSFETS
from . import spice
from .spice import SpiceError, kit_models

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "driver.limits.toml"
TABLE = ROOT / "sizing" / "devices.csv"

LENGTHS_UM = (0.5, 1, 2, 4, 8)
VDS_V = (0.3, 0.5, 1.0)
WIDTH_UM = 4
LEVELS = (0.05, 0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50)
LEVELS_REQUIRED = 20
PEAK_FLOOR_A = 1e-10
VGS_START, VGS_STOP, VGS_STEP = 0.2, 5.0, 0.01

BOLTZMANN_OVER_Q = 8.617333262e-5

COLUMNS = ("device", "corner", "l_um", "vds_v", "ic", "gm_id", "gm_ro", "density_a", "vdsat_v", "vt_v", "vgs_v")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
ERROR = re.compile(r"\berror\b|\bfatal\b|\bcannot\b|\bno such\b|\bunknown\b|\bnot available\b", re.IGNORECASE)


class SimulationError(SpiceError):
    """ngspice did not run, reported an error, or left out or garbled a figure.

    The table sweeps print rows of several numbers under one name, which the
    shared runner in spice.py refuses, so the tables keep a runner of their own.
    """


# ----------------------------------------------------------------------------
# Corners and models
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"

    @property
    def thermal_voltage(self):
        return BOLTZMANN_OVER_Q * (self.temp + 273.15)


def corners(limits=LIMITS):
    """The corners of the driver's specification with their passive corners, in the order it gives them."""
    try:
        with open(limits, "rb") as handle:
            data = tomllib.load(handle)
        found = [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                        entry.get("res", "nom"), entry.get("cap", "nom"))
                 for entry in data["corner"]]
    except (OSError, tomllib.TOMLDecodeError, AttributeError, KeyError, TypeError, ValueError) as error:
        raise SimulationError(f"no corners in {limits}: {error}") from None
    if not found:
        raise SimulationError(f"no corners in {limits}")
    return found


def corner(name, limits=LIMITS):
    for entry in corners(limits):
        if entry.name == name:
            return entry
    raise SimulationError(f"no corner {name!r} in {limits}")


def kit_library():
    try:
        return kit_models()
    except SpiceError as error:
        raise SimulationError(str(error)) from None


def header(title, at):
    """Title, models, temperature and supply of a deck at one corner, as signoff sets them."""
    return "\n".join([title, f'.lib "{kit_library()}" {at.process}', f".temp {at.temp:g}",
                      f".param vdd = {at.vdd:g}", ""])


# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------

def run_deck(text, folder, name="run", required=()):
    """Run a deck in its own folder and return {figure: [[numbers], ...]} in printed order."""
    try:
        log = spice.run_log(text, folder, f"{name}.sp")
    except SpiceError as error:
        raise SimulationError(str(error)) from None
    return parse_figures(log, required, source=str(Path(folder) / f"{name}.sp"))


def parse_figures(log, required=(), source="the log"):
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            if ERROR.search(line):
                raise SimulationError(f"ngspice reported in {source}: {line.strip()}")
            continue
        words = match[2].split()
        if not words:
            raise SimulationError(f"{match[1]} has no value in {source}: {line.strip()}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SimulationError(f"{match[1]} is not a number in {source}: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise SimulationError(f"{match[1]} is not finite in {source}: {line.strip()}")
        figures.setdefault(match[1].lower(), []).append(values)
    if missing := [figure for figure in required if figure not in figures]:
        raise SimulationError(f"no figure {', '.join(missing)} in {source}")
    return figures


def single(figures, name):
    """The one value printed under name."""
    values = figures.get(name)
    if not values or len(values) != 1 or len(values[0]) != 1:
        raise SimulationError(f"{name} must be printed once with one value, got {values!r}")
    return values[0][0]


# ----------------------------------------------------------------------------
# Sweep deck
# ----------------------------------------------------------------------------

def tag(device, l_um, vds):
    return f"{device[0]}_l{l_um:g}_v{vds:g}".replace(".", "p")


def sweep_deck(at, lengths=LENGTHS_UM, drains=VDS_V, start=VGS_START, stop=VGS_STOP, step=VGS_STEP):
    """Every device, length and drain voltage under one gate sweep.

    PMOS devices have source and body at ground and see the sweep negated, so
    one DC sweep serves both types.
    """
    lines = [header("device operating-point sweep", at)]
    lines.append("vgs  gn  0  0")
    lines.append("egp  gp  0  gn  0  -1")
    saves, prints = [], []
    for device, mosfet in MOSFETS.items():
        sign = 1 if mosfet.polarity == "n" else -1
        for vds in drains:
            drain = f"d_{tag(device, 0, vds)}"
            lines.append(f"vd_{tag(device, 0, vds)}  {drain}  0  {sign * vds:g}")
            for l_um in lengths:
                name = tag(device, l_um, vds)
                gate = "gn" if sign > 0 else "gp"
                lines.append(f"x{name}  {drain}  {gate}  0  0  {mosfet.model}  w={WIDTH_UM:g}  l={l_um:g}")
                internal = f"@m.x{name}.m{mosfet.model}"
                quantities = [f"{internal}[{part}]" for part in ("id", "gm", "gds", "vdsat", "vth")]
                saves.extend(quantities)
                prints.append((name, quantities))

    lines += ["", ".control", "set num_threads = 1", "save gn " + " ".join(saves),
              f"dc vgs {start:g} {stop:g} {step:g}", "let count = length(v(gn))", "echo \"points = $&count\""]
    for name, (drain_current, gm, gds, vdsat, vth) in prints:
        lines += [
            "let k = 0",
            "while k < count",
            "  let a = v(gn)[k]",
            f"  let b = abs({drain_current}[k])",
            f"  let c = {gm}[k]",
            f"  let d = {gds}[k]",
            f"  let e = abs({vdsat}[k])",
            f"  let f = abs({vth}[k])",
            f"  echo \"{name} = $&a $&b $&c $&d $&e $&f\"",
            "  let k = k + 1",
            "end",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@dataclasses.dataclass
class Sweep:
    """One device, length and drain voltage over the gate sweep, with current rising."""
    vgs: list
    drain_current: list
    gm: list
    gds: list
    vdsat: list
    vt: list


def read_sweeps(figures, lengths=LENGTHS_UM, drains=VDS_V):
    count = figures.get("points")
    if not count or len(count) != 1 or len(count[0]) != 1:
        raise SimulationError("the sweep did not print its point count once")
    count = int(count[0][0])
    if count < 10:
        raise SimulationError(f"the sweep has only {count} points")
    sweeps = {}
    for device in MOSFETS:
        for vds in drains:
            for l_um in lengths:
                name = tag(device, l_um, vds)
                rows = figures.get(name)
                if rows is None:
                    raise SimulationError(f"no sweep {name} in the output")
                if len(rows) != count or any(len(row) != 6 for row in rows):
                    raise SimulationError(f"sweep {name} has {len(rows)} rows, expected {count} of 6 values")
                columns = list(zip(*rows))
                sweeps[(device, l_um, vds)] = Sweep(*[list(column) for column in columns])
    return sweeps


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def inversion_rows(sweep, l_um, levels=LEVELS):
    """Rows at each inversion coefficient, interpolated in log density.

    The coefficient is the density over the technology current I0, and I0 is
    the density at which gm/Id has fallen to 2 / (1 + sqrt 5) of its
    weak-inversion peak, where the EKV model puts IC = 1.
    """
    squares = WIDTH_UM / l_um
    points = [(current / squares, gm / current, gm / gds, vdsat, vt, vgs)
              for vgs, current, gm, gds, vdsat, vt in zip(sweep.vgs, sweep.drain_current, sweep.gm, sweep.gds,
                                                          sweep.vdsat, sweep.vt)
              if current > 0 and gm > 0 and gds > 0]
    if len(points) < 10:
        raise SimulationError(f"the sweep at L {l_um:g} um has {len(points)} usable points")
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise SimulationError(f"the current at L {l_um:g} um does not rise with the gate voltage")

    # The 5 V NMOS model has a hump in gm/Id below about 100 pA per square,
    # so the weak-inversion peak is sought above that density.
    above = [index for index, point in enumerate(points) if point[0] >= PEAK_FLOOR_A]
    if not above:
        raise SimulationError(f"the sweep at L {l_um:g} um never reaches {PEAK_FLOOR_A:g} A per square")
    peak_index = max(above, key=lambda index: points[index][1])
    peak = points[peak_index][1]
    target = 2 / (1 + math.sqrt(5)) * peak
    tail = points[peak_index:]
    reference = None
    for low, high in zip(tail, tail[1:]):
        if low[1] >= target > high[1]:
            share = (low[1] - target) / (low[1] - high[1])
            reference = math.exp(math.log(low[0]) + share * (math.log(high[0]) - math.log(low[0])))
            break
    if reference is None:
        raise SimulationError(f"gm/Id at L {l_um:g} um never falls to {target:.3g} per volt, so I0 is unknown")

    # A short device at a low drain voltage runs into triode before it
    # reaches the top levels, so those rows are left out. Every level up to
    # LEVELS_REQUIRED must be there.
    rows = []
    for level in levels:
        density = level * reference
        if not points[0][0] <= density <= points[-1][0]:
            if level <= LEVELS_REQUIRED:
                raise SimulationError(f"IC {level:g} at L {l_um:g} um is outside the sweep")
            continue
        values = interpolate(points, math.log(density))
        rows.append({"ic": level, "gm_id": values[1], "gm_ro": values[2], "density_a": density,
                     "vdsat_v": values[3], "vt_v": values[4], "vgs_v": values[5]})
    return rows


def interpolate(points, log_density):
    logs = [math.log(point[0]) for point in points]
    for index in range(1, len(points)):
        if logs[index - 1] <= log_density <= logs[index]:
            share = (log_density - logs[index - 1]) / (logs[index] - logs[index - 1])
            return [a + share * (b - a) for a, b in zip(points[index - 1], points[index])]
    raise SimulationError("density outside the sweep")


def characterise(at, folder, lengths=LENGTHS_UM, drains=VDS_V):
    """Table rows of both devices at one corner, from one ngspice run in folder."""
    figures = run_deck(sweep_deck(at, lengths, drains), folder, "sweep", required=("points",))
    sweeps = read_sweeps(figures, lengths, drains)
    rows = []
    for (device, l_um, vds), sweep in sweeps.items():
        for row in inversion_rows(sweep, l_um):
            rows.append({"device": device, "corner": at.name, "l_um": l_um, "vds_v": vds, **row})
    return rows


def write_table(rows, path=TABLE):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    buffer = io.StringIO()
    rule = "# " + "-" * 76 + "\n"
    buffer.write(rule + "# devices.csv    operating points of the 5 V devices\n" + rule)
    buffer.write("# Generated by python -m stimlayout.devices. W 4 um, one finger, density is Id per square.\n")
    writer = csv.DictWriter(buffer, COLUMNS, lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})
    path.write_text(buffer.getvalue())


def read_table(path=TABLE):
    """Rows of the committed table, every number checked."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    except OSError as error:
        raise SimulationError(f"no device table: {error}") from None
    reader = csv.DictReader(lines)
    if tuple(reader.fieldnames or ()) != COLUMNS:
        raise SimulationError(f"{path} has columns {reader.fieldnames}, expected {list(COLUMNS)}")
    rows = []
    for number, row in enumerate(reader, start=2):
        try:
            parsed = {"device": row["device"], "corner": row["corner"]}
            for key in COLUMNS[2:]:
                parsed[key] = float(row[key])
                if not math.isfinite(parsed[key]):
                    raise ValueError(key)
        except (TypeError, ValueError, KeyError):
            raise SimulationError(f"{path} line {number} is garbled: {row}") from None
        if parsed["device"] not in MOSFETS:
            raise SimulationError(f"{path} line {number} names an unknown device {parsed['device']!r}")
        rows.append(parsed)
    if not rows:
        raise SimulationError(f"{path} holds no rows")
    return rows


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m stimlayout.devices")
    parser.add_argument("--out", default=str(TABLE))
    parser.add_argument("--runs", default="build/sizing/devices")
    arguments = parser.parse_args(argv)
    try:
        rows = []
        for at in corners():
            rows += characterise(at, Path(arguments.runs) / at.name)
        write_table(rows, arguments.out)
    except SimulationError as error:
        print(f"devices: {error}", file=sys.stderr)
        return 1
    print(f"devices: {len(rows)} rows in {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

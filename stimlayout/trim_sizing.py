# ----------------------------------------------------------------------------
# trim_sizing.py    sizes of the trim read path's sense latch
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

from . import devices, spice
from .devices import SimulationError
from .resistor_array import UNITS, ResistorArray
from .sizing import BudgetError, Table, check_corners

ROOT = devices.ROOT
LIMITS = ROOT / "signoff" / "trim.limits.toml"
CURVES = ROOT / "sizing" / "trim_curves.csv"
SIZES = ROOT / "sizing" / "trim_sizes.toml"
GENERATOR = "python -m stimlayout.trim_sizing"

NFET, PFET = "nfet_g5v0d10v5", "pfet_g5v0d10v5"

# ----------------------------------------------------------------------------
# Fuses, reference and budgets
# ----------------------------------------------------------------------------

# fuse values of the specification, at the typical corner
INTACT_OHM = 1e3
BLOWN_OHM  = 10e3

# Fuses and reference are units of one kit resistor. The reference is two
# units in series, as the resistor array draws one group.
UNIT            = "res_high_po"
UNIT_W          = 1.41
REFERENCE_UNITS = 2
PROBE_L         = (2.0, 20.0)
L_GRID_UM       = 0.01

PAIR_L           = 0.5
PAIR_WIDTHS      = (2, 3, 4, 6, 8)
PRECHARGE_L      = 0.5
PRECHARGE_WIDTHS = (4, 8, 16, 32)
FINGER_MAX_UM    = 8.0

# fixed devices: cross-coupled PMOS, output and dummy inverters, RD inverter
CROSS_W, CROSS_L     = 1.0, 0.5
OUTPUT_WN, OUTPUT_WP = 0.42, 0.84
STROBE_WN, STROBE_WP = 8.0, 16.0
LOGIC_L              = 0.5

# A MOS capacitor on each latch node slows the discharge after RD falls, so
# that the precharge switches are off before the nodes have moved far. The
# threshold mismatch of those switches would otherwise set the trip point
# (python -m stimlayout.trim_sizing sensitivity).
CAPACITOR_W, CAPACITOR_L = 10.0, 4.0

READ_MAX_A        = 1e-3
PRECHARGE_SHARE   = 0.10
OFFSET_SHARE      = 0.25
SIGMAS            = 6
READ_WINDOW_S     = 5e-6
REGENERATION_MAX  = READ_WINDOW_S / 100
START_IMBALANCE_V = 1e-3

# characterisation grid of the pair: gate and drain at VDD less each offset,
# source swept
TOP_OFFSETS_V  = (0.0, 0.25, 0.5, 0.75, 1.0)
SOURCE_STEP_V  = 0.025
CHARACTERISE_W = 4.0

COLUMNS      = ("corner", "curve", "x", "y", "value")
CURVES_KINDS = ("pair", "precharge", "resistor", "cgg_n", "cgg_p", "capbd_n", "capbd_p")

# kit mismatch coefficients, looked up in the kit's global model parameters
MISMATCH = {
    "vt_n":      "sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5",
    "vt_p":      "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5",
    "unit_body": "sw_mm_sky130_fd_pr__res_high_po",
    "unit_head": "sw_mm_sky130_fd_pr__res_generic_po_head",
}


# ----------------------------------------------------------------------------
# Corners and models
# ----------------------------------------------------------------------------

def corners(limits=LIMITS):
    return devices.corners(limits)


def header(at):
    """Models of one corner, with its passive corners, as signoff lays them out."""
    return spice.corner_header(at, SimulationError)


def unit_device(w=UNIT_W):
    return UNITS[UNIT].device(w)


def mismatch_coefficients(path=None):
    """The kit's mismatch coefficients that the offset estimate needs."""
    path = Path(path) if path else spice.kit_models().parent / "continuous" / "models_global.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise SimulationError(f"no kit mismatch parameters: {error}") from None
    found = {}
    for key, name in MISMATCH.items():
        match = re.search(rf"(?m)^\+?\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
        if not match:
            raise SimulationError(f"{path} gives no {name}")
        found[key] = float(match[1])
    return found


# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------

def characterise_deck(at):
    """Resistor units, the pair as a diode below each top, the precharge switch and the node capacitances."""
    device = unit_device()
    nfet, pfet = "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"
    w = CHARACTERISE_W
    junction = f"ad={w * 0.29:g} pd={2 * (w + 0.29):g} as={w * 0.29:g} ps={2 * (w + 0.29):g}"
    lines = ["trim latch characterisation", header(at)]

    # resistor units at two lengths
    for index, l_um in enumerate(PROBE_L):
        lines += [f"vres{index}  res{index}  0  0.1", f"xres{index}  res{index}  0  0  {device}  l={l_um:g}"]

    # Pair device with gate and drain tied at each top. The source sweep
    # moves the body bias as the fuse does in the read.
    lines.append("vsource  source  0  0")
    for index, offset in enumerate(TOP_OFFSETS_V):
        lines += [f"vtop{index}  top{index}  0  {{vdd - {offset:g}}}",
                  f"xpair{index}  top{index}  top{index}  source  0  {nfet}  w={w:g}  l={PAIR_L:g}"]

    # precharge switch, its drop the source sweep
    lines += ["vswitch  switch  0  {vdd}", "bdrain  drain  0  v = {vdd} - v(source)",
              f"xswitch  drain  0  switch  switch  {pfet}  w={w:g}  l={PRECHARGE_L:g}"]

    # node capacitances at mid-supply
    lines += ["vmid  mid  0  {vdd / 2}", "vrail  rail  0  {vdd}",
              f"xcapn  mid  mid  0  0  {nfet}  w={w:g}  l={PAIR_L:g}  {junction}",
              f"xcapp  mid  mid  rail  rail  {pfet}  w={w:g}  l={PAIR_L:g}  {junction}"]

    currents = " ".join(f"i(vtop{index})" for index in range(len(TOP_OFFSETS_V)))
    lines += [
        "", ".control", "set num_threads = 1", "op",
        *(f"let r = 0.1 / i(vres{index})\necho \"resistor = {l_um:g} $&r\"" for index, l_um in enumerate(PROBE_L)),
        f"let a = @m.xcapn.m{nfet}[cgg] / {w:g}", f"let b = @m.xcapp.m{pfet}[cgg] / {w:g}",
        f"let c = @m.xcapn.m{nfet}[capbd] / {w:g}", f"let d = @m.xcapp.m{pfet}[capbd] / {w:g}",
        "echo \"cgg_n = $&a\"", "echo \"cgg_p = $&b\"", "echo \"capbd_n = $&c\"", "echo \"capbd_p = $&d\"",
        f"save v(source) i(vswitch) {currents}",
        f"dc vsource 0 {at.vdd:g} {SOURCE_STEP_V:g}",
        "let count = length(v(source))", "echo \"points = $&count\"",
        "let k = 0", "while k < count", "  let s = v(source)[k]", "  let p = abs(i(vswitch)[k])",
    ]
    for index, offset in enumerate(TOP_OFFSETS_V):
        lines += [f"  let n = abs(i(vtop{index})[k])", f"  echo \"pair = {offset:g} $&s $&n\""]
    lines += ["  echo \"precharge = $&s $&p\"", "  let k = k + 1", "end", ".endc", ".end", ""]
    return "\n".join(lines)


def characterise(at, folder):
    """Curve rows of one corner, from one ngspice run in folder, currents per square."""
    figures = devices.run_deck(characterise_deck(at), folder, "characterise",
                               required=("resistor", "pair", "precharge", "points", "cgg_n", "cgg_p", "capbd_n",
                                         "capbd_p"))
    count = int(devices.single(figures, "points"))
    pair_squares = CHARACTERISE_W / PAIR_L
    switch_squares = CHARACTERISE_W / PRECHARGE_L
    if len(figures["pair"]) != count * len(TOP_OFFSETS_V) or len(figures["precharge"]) != count:
        raise SimulationError(f"the characterisation at {at.name} printed {len(figures['pair'])} pair and "
                              f"{len(figures['precharge'])} precharge rows for {count} points")
    rows = []
    for values in figures["resistor"]:
        if len(values) != 2:
            raise SimulationError(f"resistor rows hold length and resistance, got {values}")
        rows.append((at.name, "resistor", values[0], 0.0, abs(values[1])))
    for values in figures["pair"]:
        if len(values) != 3:
            raise SimulationError(f"pair rows hold offset, source and current, got {values}")
        rows.append((at.name, "pair", values[0], values[1], values[2] / pair_squares))
    for values in figures["precharge"]:
        if len(values) != 2:
            raise SimulationError(f"precharge rows hold drop and current, got {values}")
        rows.append((at.name, "precharge", values[0], 0.0, values[1] / switch_squares))
    for kind in ("cgg_n", "cgg_p", "capbd_n", "capbd_p"):
        rows.append((at.name, kind, 0.0, 0.0, devices.single(figures, kind)))
    return rows


def write_curves(rows, path=CURVES):
    path = Path(path)
    buffer = io.StringIO()
    rule = "# " + "-" * 76 + "\n"
    buffer.write(rule + "# trim_curves.csv    characterised curves of the trim latch devices\n" + rule)
    buffer.write(f"# Generated by {GENERATOR} curves. Currents are per square, capacitances per um of width.\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(COLUMNS)
    for corner, kind, x, y, value in rows:
        writer.writerow([corner, kind, f"{x:.6g}", f"{y:.6g}", f"{value:.6g}"])
    path.write_text(buffer.getvalue())


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Curves:
    """Characterised curves of one corner."""
    corner: str
    vdd: float
    pair: dict          # top offset: [(source, current per square)], source rising
    precharge: list     # [(drop, current per square)], drop rising
    resistor: list      # [(length, ohm)]
    capacitance: dict   # cgg_n, cgg_p, capbd_n, capbd_p per um of width

    # ------------------------------------------------------------------------
    # Resistors
    # ------------------------------------------------------------------------

    def resistor_line(self):
        """(intercept, slope) of the unit's resistance against its length."""
        if len(self.resistor) != 2 or self.resistor[0][0] == self.resistor[1][0]:
            raise SimulationError(f"the curves at {self.corner} need two resistor lengths, got {self.resistor}")
        (l0, r0), (l1, r1) = sorted(self.resistor)
        slope = (r1 - r0) / (l1 - l0)
        if slope <= 0:
            raise SimulationError(f"the resistance at {self.corner} does not rise with length")
        return r0 - slope * l0, slope

    def resistance(self, l_um, units=1):
        intercept, slope = self.resistor_line()
        return units * (intercept + slope * l_um)

    # ------------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------------

    def pair_current(self, top, source):
        """Current per square of the pair with gate and drain at top and its source at source."""
        offset = self.vdd - top
        offsets = sorted(self.pair)
        if not offsets[0] - 1e-9 <= offset <= offsets[-1] + 1e-9:
            raise SimulationError(f"a pair top {offset:.3g} V under VDD at {self.corner} is outside the curves "
                                  f"({offsets[0]:g} to {offsets[-1]:g} V)")
        offset = min(max(offset, offsets[0]), offsets[-1])
        low = max(value for value in offsets if value <= offset)
        high = min(value for value in offsets if value >= offset)
        a = _along(self.pair[low], source, f"pair source at {self.corner}")
        b = _along(self.pair[high], source, f"pair source at {self.corner}")
        share = 0.0 if high == low else (offset - low) / (high - low)
        return a + share * (b - a)

    def precharge_drop(self, current_per_square):
        """Drop of the precharge switch at a current per square."""
        points = [(current, drop) for drop, current in self.precharge]
        return _along(points, current_per_square, f"precharge current at {self.corner}")


def _along(points, x, what):
    """Linear interpolation in sorted (x, y) points, refusing to extrapolate."""
    if not points:
        raise SimulationError(f"no points for the {what}")
    if not points[0][0] - 1e-12 <= x <= points[-1][0] + 1e-12:
        raise SimulationError(f"the {what} {x:.4g} is outside the curve ({points[0][0]:.4g} to {points[-1][0]:.4g})")
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= x <= x1:
            return y0 if x1 == x0 else y0 + (x - x0) / (x1 - x0) * (y1 - y0)
    return points[-1][1]


def read_curves(path=CURVES, limits=LIMITS):
    """Curves of every corner of the specification from the committed file, every number checked."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    except OSError as error:
        raise SimulationError(f"no trim curves: {error}") from None
    reader = csv.DictReader(lines)
    if tuple(reader.fieldnames or ()) != COLUMNS:
        raise SimulationError(f"{path} has columns {reader.fieldnames}, expected {list(COLUMNS)}")
    parts = {}
    for number, row in enumerate(reader, start=2):
        try:
            kind = row["curve"]
            values = [float(row[key]) for key in ("x", "y", "value")]
            if kind not in CURVES_KINDS or not all(math.isfinite(value) for value in values):
                raise ValueError(kind)
        except (TypeError, ValueError, KeyError):
            raise SimulationError(f"{path} line {number} is garbled: {row}") from None
        parts.setdefault(row["corner"], []).append((kind, *values))

    found = {}
    for at in corners(limits):
        rows = parts.get(at.name)
        if not rows:
            raise SimulationError(f"{path} holds no curves at {at.name}")
        pair, precharge, resistor, capacitance = {}, [], [], {}
        for kind, x, y, value in rows:
            if kind == "pair":
                pair.setdefault(x, []).append((y, value))
            elif kind == "precharge":
                precharge.append((x, value))
            elif kind == "resistor":
                resistor.append((x, value))
            else:
                capacitance[kind] = value
        if set(pair) != set(TOP_OFFSETS_V) or len(capacitance) != 4 or len(precharge) < 10:
            raise SimulationError(f"{path} holds incomplete curves at {at.name}")
        for curve in [*pair.values(), precharge]:
            curve.sort()
            if any(b[0] <= a[0] for a, b in zip(curve, curve[1:])):
                raise SimulationError(f"{path} repeats a point at {at.name}")
        found[at.name] = Curves(at.name, at.vdd, pair, precharge, resistor, capacitance)
    return found


# ----------------------------------------------------------------------------
# Read currents
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Latch:
    pair_w: float
    precharge_w: float
    pair_l: float = PAIR_L
    precharge_l: float = PRECHARGE_L

    @property
    def pair_squares(self):
        return self.pair_w / self.pair_l

    @property
    def precharge_squares(self):
        return self.precharge_w / self.precharge_l


def path_current(curves, latch, gate, resistance):
    """Current of one side, whose pair gate sits at gate, into a resistance to VSS.

    The pair device is taken with its drain at its gate. In the read the
    drain is the own node and the gate the other one, a few tenths of a volt
    apart at most, which the closed form leaves out.
    """
    if resistance <= 0:
        raise BudgetError(f"a read path of {resistance:g} Ohm")
    low, high = 0.0, gate / resistance
    for _ in range(60):
        current = (low + high) / 2
        if latch.pair_squares * curves.pair_current(gate, current * resistance) > current:
            low = current
        else:
            high = current
    return (low + high) / 2


def read_currents(curves, latch, fuse_ohm, reference_ohm):
    """Read currents of the fuse and the reference while RD is high.

    Each current is VDD less the latch's drop (precharge switch and pair),
    over its resistor: I = (VDD - Vpre(I) - Vgs(I, Vsb = I R)) / R.
    """
    node_fuse = node_reference = curves.vdd
    for _ in range(100):
        fuse = path_current(curves, latch, node_reference, fuse_ohm)
        reference = path_current(curves, latch, node_fuse, reference_ohm)
        new_fuse = curves.vdd - curves.precharge_drop(fuse / latch.precharge_squares)
        new_reference = curves.vdd - curves.precharge_drop(reference / latch.precharge_squares)
        settled = abs(new_fuse - node_fuse) < 1e-7 and abs(new_reference - node_reference) < 1e-7
        node_fuse, node_reference = new_fuse, new_reference
        if settled:
            return {"fuse_a": fuse, "reference_a": reference, "node_fuse_v": node_fuse,
                    "node_reference_v": node_reference}
    raise SimulationError(f"the read currents at {curves.corner} do not settle")


# ----------------------------------------------------------------------------
# Figures of one latch at one corner
# ----------------------------------------------------------------------------

def resistors(curves_tt):
    """Unit lengths of the intact and blown fuse and of each reference unit, sized at tt."""
    intercept, slope = curves_tt.resistor_line()

    def length(ohm, units=1):
        l_um = round(round((ohm / units - intercept) / slope / L_GRID_UM) * L_GRID_UM, 2)
        if l_um < UNITS[UNIT].l_min:
            raise BudgetError(f"{ohm:g} Ohm needs a {UNIT} unit of {l_um:g} um, under the kit's least length")
        return l_um

    reference_ohm = math.sqrt(INTACT_OHM * BLOWN_OHM)
    sizes = {"intact_l": length(INTACT_OHM), "blown_l": length(BLOWN_OHM),
             "reference_l": length(reference_ohm, REFERENCE_UNITS)}
    array = ResistorArray(UNIT, UNIT_W, sizes["reference_l"], (REFERENCE_UNITS,) * 4, 1)
    sizes["array"] = array.name
    return sizes


def corner_figures(curves, latch, lengths, table, mismatch):
    """Read currents, ratios, offset and regeneration of one latch at one corner."""
    intact = curves.resistance(lengths["intact_l"])
    blown = curves.resistance(lengths["blown_l"])
    reference = curves.resistance(lengths["reference_l"], REFERENCE_UNITS)

    read_intact = read_currents(curves, latch, intact, reference)
    read_blown = read_currents(curves, latch, blown, reference)
    balance = read_currents(curves, latch, reference, reference)
    current = balance["reference_a"]

    # offset of the pair and of the reference, as a share of the read current
    gm_id = table.at_density(NFET, curves.corner, latch.pair_l, 1.0, current / latch.pair_squares)["gm_id"]
    gm = gm_id * current
    loop = gm * reference
    pair_sigma = math.sqrt(2) * mismatch["vt_n"] / math.sqrt(latch.pair_w * latch.pair_l) * gm_id / (1 + loop)
    intercept, slope = curves.resistor_line()
    head, body = intercept, slope * lengths["reference_l"]
    unit_sigma = math.hypot(mismatch["unit_head"] / math.sqrt(UNIT_W) * head,
                            mismatch["unit_body"] / math.sqrt(UNIT_W * lengths["reference_l"]) * body)
    reference_sigma = math.sqrt(REFERENCE_UNITS) * unit_sigma / reference * loop / (1 + loop)
    sigma = math.hypot(pair_sigma, reference_sigma)

    # regeneration from a small imbalance, with the degenerated pair
    capacitance = node_capacitance(curves, latch)
    regeneration = capacitance / (gm / (1 + loop)) * math.log(curves.vdd / START_IMBALANCE_V)

    return {
        "intact_ohm": intact, "blown_ohm": blown, "reference_ohm": reference,
        "intact_a": read_intact["fuse_a"], "reference_a": read_intact["reference_a"],
        "blown_a": read_blown["fuse_a"], "reference_blown_a": read_blown["reference_a"],
        "ratio_intact": read_intact["fuse_a"] / read_intact["reference_a"],
        "ratio_blown": read_blown["reference_a"] / read_blown["fuse_a"],
        "precharge_drop_v": curves.vdd - read_intact["node_fuse_v"],
        "cell_read_a": 4 * (read_intact["fuse_a"] + read_intact["reference_a"]),
        "balance_a": current, "gm_s": gm, "offset_sigma": sigma,
        "node_f": capacitance, "regeneration_s": regeneration,
    }


def node_capacitance(curves, latch):
    """Capacitance of one latch node: the gates it drives and the drains on it."""
    cap = curves.capacitance
    gates = cap["cgg_n"] * latch.pair_w + cap["cgg_p"] * CROSS_W + cap["cgg_n"] * OUTPUT_WN + cap["cgg_p"] * OUTPUT_WP
    gates += cap["cgg_n"] * CAPACITOR_W * CAPACITOR_L / PAIR_L
    drains = cap["capbd_n"] * latch.pair_w + cap["capbd_p"] * (CROSS_W + latch.precharge_w)
    return gates + drains


# ----------------------------------------------------------------------------
# Budgets and choice
# ----------------------------------------------------------------------------

def ratio_aim(lengths, curves_tt):
    """Least current ratio each way: half the resistance margin of the typical corner, in decibels."""
    intact = curves_tt.resistance(lengths["intact_l"])
    blown = curves_tt.resistance(lengths["blown_l"])
    reference = curves_tt.resistance(lengths["reference_l"], REFERENCE_UNITS)
    return min(math.sqrt(reference / intact), math.sqrt(blown / reference))


def judge(figures, aim):
    """Check every budget at every corner and return the corner that binds each, with its value."""
    if not figures:
        raise BudgetError("no corner to judge")

    def column(key):
        values = {}
        for name, value in figures.items():
            if not isinstance(value, dict) or key not in value:
                raise BudgetError(f"the figures at {name} hold no {key}")
            values[name] = value[key]
        return values

    least_ratio = {name: min(intact, blown) for (name, intact), blown
                   in zip(column("ratio_intact").items(), column("ratio_blown").values())}
    bound = {"ratio": check_corners("least read current ratio", least_ratio, aim, "min")}
    bound["intact_a"] = check_corners("read current of an intact fuse", column("intact_a"), READ_MAX_A, "max")
    drops = {name: drop / vdd for (name, drop), vdd in zip(column("precharge_drop_v").items(), column("vdd").values())}
    bound["precharge_share"] = check_corners("precharge drop over VDD", drops, PRECHARGE_SHARE, "max")

    # six sigmas of offset against a share of the ratio, both on a log scale
    offsets = {name: SIGMAS * sigma / math.log(least_ratio[name]) if least_ratio[name] > 1 else math.inf
               for name, sigma in column("offset_sigma").items()}
    bound["offset_share"] = check_corners("offset over the read margin", offsets, OFFSET_SHARE, "max")
    bound["regeneration_s"] = check_corners("regeneration time", column("regeneration_s"), REGENERATION_MAX, "max")
    return bound


def choose(all_curves, table, mismatch, at_corners):
    """Least pair width that meets every budget, with the least precharge switch that holds its drop."""
    lengths = resistors(all_curves["tt"])
    aim = ratio_aim(lengths, all_curves["tt"])
    tried = {}
    for pair_w in PAIR_WIDTHS:
        for precharge_w in PRECHARGE_WIDTHS:
            latch = Latch(pair_w, precharge_w)
            try:
                figures = {at.name: {**corner_figures(all_curves[at.name], latch, lengths, table, mismatch),
                                     "vdd": at.vdd} for at in at_corners}
            except SimulationError as error:
                tried[(pair_w, precharge_w)] = str(error)
                continue
            drops = {name: value["precharge_drop_v"] / value["vdd"] for name, value in figures.items()}
            if max(drops.values()) >= PRECHARGE_SHARE:
                tried[(pair_w, precharge_w)] = f"precharge drop {max(drops.values()):.1%} of VDD"
                continue
            try:
                bound = judge(figures, aim)
            except BudgetError as error:
                tried[(pair_w, precharge_w)] = str(error)
                break
            return latch, lengths, aim, figures, bound, tried
    raise BudgetError(f"no pair of {PAIR_WIDTHS} um and precharge switch of {PRECHARGE_WIDTHS} um meets "
                      f"the budgets: {tried}")


def fingers(w):
    return max(1, math.ceil(w / FINGER_MAX_UM - 1e-9))


# ----------------------------------------------------------------------------
# Sizes file
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Part:
    name: str
    device: str
    w: float
    l: float
    role: str

    @property
    def fingers(self):
        return fingers(self.w)


def parts(latch):
    """The devices of one latch and the shared RD inverter."""
    return [
        Part("MPC", PFET, latch.precharge_w, latch.precharge_l, "precharge"),
        Part("MP", PFET, CROSS_W, CROSS_L, "cross"),
        Part("MN", NFET, latch.pair_w, latch.pair_l, "pair"),
        Part("MQP", PFET, OUTPUT_WP, LOGIC_L, "output"),
        Part("MQN", NFET, OUTPUT_WN, LOGIC_L, "output"),
        Part("MC", NFET, CAPACITOR_W, CAPACITOR_L, "capacitor"),
        Part("MRP", PFET, STROBE_WP, LOGIC_L, "strobe"),
        Part("MRN", NFET, STROBE_WN, LOGIC_L, "strobe"),
    ]


def sizes_text(latch, lengths, aim, figures, bound, mismatch):
    rule = "# " + "-" * 76
    lines = [rule, "# trim_sizes.toml    device and resistor sizes of the trim read path", rule, "",
             f"# Generated by {GENERATOR} sizes; edit the code, not this file.", "",
             "[resistor]",
             f'unit            = "{UNIT}"',
             f'device          = "{unit_device()}"',
             f"w               = {UNIT_W:g}",
             f"reference_units = {REFERENCE_UNITS}",
             f"reference_l     = {lengths['reference_l']:g}",
             f"intact_l        = {lengths['intact_l']:g}",
             f"blown_l         = {lengths['blown_l']:g}",
             f'array           = "{lengths["array"]}"', ""]
    reasons = reasons_text(latch, aim, figures, bound)
    for part in parts(latch):
        lines += [f"[device.{part.name}]",
                  f'device  = "{part.device}"',
                  f"w       = {part.w:g}",
                  f"l       = {part.l:g}",
                  f"fingers = {part.fingers}",
                  f'role    = "{part.role}"',
                  f'reason  = "{reasons[part.role]}"', ""]
    lines += ["[aims]",
              f"ratio           = {aim:.4g}",
              f"read_max_ua     = {READ_MAX_A * 1e6:g}",
              f"precharge_share = {PRECHARGE_SHARE:g}",
              f"offset_share    = {OFFSET_SHARE:g}",
              f"regeneration_ns = {REGENERATION_MAX * 1e9:g}", ""]
    lines += ["[mismatch]", *(f"{key:<9} = {value:g}" for key, value in mismatch.items()), ""]
    for name, value in figures.items():
        lines += [f"[figures.{name}]",
                  f"intact_ohm       = {value['intact_ohm']:.1f}",
                  f"reference_ohm    = {value['reference_ohm']:.1f}",
                  f"blown_ohm        = {value['blown_ohm']:.1f}",
                  f"intact_ua        = {value['intact_a'] * 1e6:.1f}",
                  f"reference_ua     = {value['reference_a'] * 1e6:.1f}",
                  f"blown_ua         = {value['blown_a'] * 1e6:.1f}",
                  f"ratio_intact     = {value['ratio_intact']:.3f}",
                  f"ratio_blown      = {value['ratio_blown']:.3f}",
                  f"precharge_drop_v = {value['precharge_drop_v']:.3f}",
                  f"cell_read_ma     = {value['cell_read_a'] * 1e3:.2f}",
                  f"offset_sigma_pct = {value['offset_sigma'] * 100:.3f}",
                  f"node_ff          = {value['node_f'] * 1e15:.1f}",
                  f"regeneration_ns  = {value['regeneration_s'] * 1e9:.3f}", ""]
    return "\n".join(lines)


def reasons_text(latch, aim, figures, bound):
    ratio_corner, ratio = bound["ratio"]
    read_corner, read = bound["intact_a"]
    offset_corner, offset = bound["offset_share"]
    regeneration_corner, regeneration = bound["regeneration_s"]
    drop_corner, drop = bound["precharge_share"]
    return {
        "pair": (f"the least width of {', '.join(f'{value:g}' for value in PAIR_WIDTHS)} um at L {PAIR_L:g} um "
                 f"whose least read current ratio, {ratio:.2f} at {ratio_corner}, meets the aim of {aim:.2f}; "
                 f"an intact fuse then reads {read * 1e6:.0f} uA at {read_corner} against {READ_MAX_A * 1e6:g} uA, "
                 f"six sigmas of offset take {offset:.1%} of the margin at {offset_corner} and the latch "
                 f"regenerates in {regeneration * 1e9:.2f} ns at {regeneration_corner}"),
        "precharge": (f"the least width of {', '.join(f'{value:g}' for value in PRECHARGE_WIDTHS)} um whose drop "
                      f"at the intact read current stays under {PRECHARGE_SHARE:.0%} of VDD "
                      f"({drop:.1%} at {drop_corner})"),
        "cross": "holds the word after the read; the pair and the resistors set the decision",
        "output": "inverter on the reference side drives Q, its twin on the fuse side balances the nodes",
        "strobe": f"drives the gates of the eight precharge switches, {8 * latch.precharge_w:g} um in all, with a fast edge",
        "capacitor": ("gate on a latch node, so that the precharge switches are off before the nodes have fallen far; "
                      "it takes the switches' share of the offset under the pair's"),
    }


def read_sizes(path=SIZES):
    """(Latch, resistor lengths, {part: Part}) of the committed sizes file."""
    try:
        data = tomllib.loads(Path(path).read_text())
        resistor = data["resistor"]
        lengths = {key: float(resistor[key]) for key in ("intact_l", "blown_l", "reference_l")}
        lengths["array"] = str(resistor["array"])
        lengths["units"] = int(resistor["reference_units"])
        lengths["device"] = str(resistor["device"])
        lengths["w"] = float(resistor["w"])
        found = {name: Part(name, str(entry["device"]), float(entry["w"]), float(entry["l"]), str(entry["role"]))
                 for name, entry in data["device"].items()}
        latch = Latch(found["MN"].w, found["MPC"].w, found["MN"].l, found["MPC"].l)
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise BudgetError(f"{path} cannot give the trim sizes: {error}") from None
    for name, part in found.items():
        if part.device not in (NFET, PFET) or not part.w >= 0.42 or not part.l >= 0.5:
            raise BudgetError(f"{path} gives {name} as a {part.w:g}/{part.l:g} um {part.device}")
    if any(value <= 0 for value in (lengths["intact_l"], lengths["blown_l"], lengths["reference_l"])):
        raise BudgetError(f"{path} gives a resistor length that is not positive")
    return latch, lengths, found


# ----------------------------------------------------------------------------
# Offset by simulation
# ----------------------------------------------------------------------------

MARGIN_DECK = ROOT / "benches" / "read_margin.sp"
SCHEMATIC = ROOT / "xschem" / "trim.sch"
OFFSET_V = 0.02

# device pairs of bit 0 whose threshold mismatch moves the trip point
SENSED = (
    ("pair",      ("XMNA0", "XMNB0"),   "vt_n", "MN"),
    ("precharge", ("XMPCA0", "XMPCB0"), "vt_p", "MPC"),
    ("cross",     ("XMPA0", "XMPB0"),   "vt_p", "MP"),
)


def offset_netlist(text, instance, volts):
    """The netlist with a source of volts in series with one instance's gate."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        fields = line.split(None, 3)
        if fields and fields[0].upper() == instance.upper():
            if len(fields) < 4 or len(fields[3].split()) < 3:
                raise SimulationError(f"{instance} has no drain, gate, source and body: {line}")
            name, drain, gate, rest = fields
            lines[index] = f"{name} {drain} {gate}_offset {rest}"
            end = index + 1
            while end < len(lines) and lines[end].startswith("+"):
                end += 1
            lines.insert(end, f"voffset_{instance.lower()} {gate}_offset {gate} {volts:g}")
            return "\n".join(lines) + "\n"
    raise SimulationError(f"the netlist holds no {instance}")


def trip_lengths(log):
    """{bit: fuse length at which it trips}, midway between the longest that read low and the shortest high."""
    reads = {}
    vdd = {}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] == ["margin_vdd"] and len(fields) == 3:
            vdd[fields[1]] = float(fields[2])
        elif fields[:1] == ["margin_fuse"] and len(fields) == 6:
            reads.setdefault(int(fields[2]), []).append((fields[1], float(fields[3]), float(fields[4])))
    if not reads:
        raise SimulationError("the margin log holds no reads")
    trips = {}
    for bit, found in reads.items():
        try:
            low = [length for run, length, q in found if q < vdd[run] / 3]
            high = [length for run, length, q in found if q > 2 * vdd[run] / 3]
        except KeyError as error:
            raise SimulationError(f"the margin log has no supply for run {error}") from None
        if not low or not high or max(low) >= min(high):
            raise SimulationError(f"bit {bit} gives no trip between the lengths that read low and high")
        trips[bit] = (max(low) + min(high)) / 2
    return trips


def margin_run(netlist_text, folder, name):
    title, body = MARGIN_DECK.read_text().split("\n", 1)
    at = next(at for at in corners() if at.name == "tt")
    netlist = Path(folder).resolve() / f"{name}.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(netlist_text)
    try:
        log = spice.run_log(f'{title}\n{header(at)}.include "{netlist}"\n{body}', folder, f"{name}.sp")
    except spice.SpiceError as error:
        raise SimulationError(str(error)) from None
    return trip_lengths(log)


def sensitivity(runs, netlist=None):
    """Trip shift of bit 0 per volt of gate offset on each device pair, and the offset sigma they give.

    Shifts are taken in the resistance of the fuse at the trip, and each
    pair's sigma is its kit coefficient times the square root of two over
    the root of its gate area.
    """
    from .sizing import netlist as xschem_netlist
    runs = Path(runs)
    path = Path(netlist) if netlist else xschem_netlist(SCHEMATIC, runs / "xschem")
    text = path.read_text()
    latch, lengths, found = read_sizes()
    tt = read_curves()["tt"]
    mismatch = mismatch_coefficients()

    base = margin_run(text, runs, "reference")[0]
    resistance = tt.resistance(base)
    rows = {}
    for kind, instances, coefficient, part in SENSED:
        shifts = []
        for instance in instances:
            trip = margin_run(offset_netlist(text, instance, OFFSET_V), runs, instance.lower())[0]
            shifts.append(abs(tt.resistance(trip) - resistance) / resistance / OFFSET_V)
        device = found[part]
        sigma = math.sqrt(2) * mismatch[coefficient] / math.sqrt(device.w * device.l)
        per_volt = sum(shifts) / len(shifts)
        rows[kind] = {"per_mv_pct": per_volt * 1e-3 * 100, "sigma_mv": sigma * 1e3, "share_pct": per_volt * sigma * 100}

    # reference resistor: two units, head and body each drawn apart
    intercept, slope = tt.resistor_line()
    unit = math.hypot(mismatch["unit_head"] / math.sqrt(UNIT_W) * intercept,
                      mismatch["unit_body"] / math.sqrt(UNIT_W * lengths["reference_l"]) * slope * lengths["reference_l"])
    reference = tt.resistance(lengths["reference_l"], lengths["units"])
    rows["reference"] = {"per_mv_pct": 0.0, "sigma_mv": 0.0,
                         "share_pct": math.sqrt(lengths["units"]) * unit / reference * 100}
    total = math.sqrt(sum(row["share_pct"] ** 2 for row in rows.values()))
    return base, resistance, rows, total


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

def run_curves(runs):
    rows = []
    for at in corners():
        rows += characterise(at, Path(runs) / at.name)
    write_curves(rows)
    return rows


def run_sizes():
    all_curves = read_curves()
    table = Table.load()
    mismatch = mismatch_coefficients()
    latch, lengths, aim, figures, bound, tried = choose(all_curves, table, mismatch, corners())
    SIZES.write_text(sizes_text(latch, lengths, aim, figures, bound, mismatch))
    return latch, lengths, aim, figures, bound, tried


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("command", choices=("curves", "sizes", "sensitivity"))
    parser.add_argument("--runs", default="build/sizing/trim")
    parser.add_argument("--netlist", help="netlist of the cell (default: xschem/trim.sch netlisted anew)")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "curves":
            rows = run_curves(arguments.runs)
            print(f"trim_sizing: {len(rows)} rows in {CURVES}")
            return 0
        if arguments.command == "sensitivity":
            base, resistance, rows, total = sensitivity(Path(arguments.runs) / "sensitivity", arguments.netlist)
            print(f"trim_sizing: bit 0 trips at a fuse of {base:.4g} um, {resistance:.1f} Ohm at tt")
            for kind, row in rows.items():
                print(f"trim_sizing: {kind:<10} {row['per_mv_pct']:.3f} % per mV, sigma {row['sigma_mv']:.2f} mV, "
                      f"{row['share_pct']:.2f} % of the fuse resistance")
            print(f"trim_sizing: offset sigma {total:.2f} % of the fuse resistance at the trip")
            return 0
        latch, lengths, aim, figures, bound, tried = run_sizes()
    except (SimulationError, BudgetError) as error:
        print(f"trim_sizing: {error}", file=sys.stderr)
        return 1
    for (pair_w, precharge_w), reason in tried.items():
        print(f"trim_sizing: pair {pair_w:g} um, precharge {precharge_w:g} um left out: {reason}")
    print(f"trim_sizing: pair {latch.pair_w:g}/{latch.pair_l:g} um, precharge {latch.precharge_w:g}/"
          f"{latch.precharge_l:g} um, reference {REFERENCE_UNITS} x {UNIT} {UNIT_W:g}/{lengths['reference_l']:g} um, "
          f"fuses {lengths['intact_l']:g} and {lengths['blown_l']:g} um, ratio aim {aim:.3f}")
    for name, value in figures.items():
        print(f"trim_sizing: {name} intact {value['intact_a'] * 1e6:.0f} uA, reference {value['reference_a'] * 1e6:.0f}"
              f" uA, blown {value['blown_a'] * 1e6:.0f} uA, ratios {value['ratio_intact']:.2f} and "
              f"{value['ratio_blown']:.2f}, offset sigma {value['offset_sigma']:.2%}, regeneration "
              f"{value['regeneration_s'] * 1e9:.2f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())

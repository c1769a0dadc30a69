# ----------------------------------------------------------------------------
# read_margin.py    least current ratio that each latch reads right
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

# Run from a clean clone too, where the package is not installed
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from stimlayout.spice import post_main

LOG  = "run.log"
BITS = 4

# A Q between these shares of VDD is neither level, so it reads right on neither side.
LOW_SHARE  = 1 / 3
HIGH_SHARE = 2 / 3


class MarginError(ValueError):
    """A margin log that is missing, garbled or cannot give the figure."""


# ----------------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------------

def number(word, line_number, line):
    try:
        value = float(word)
    except ValueError:
        raise MarginError(f"line {line_number} holds a value that is not a number: {line.strip()}") from None
    if not math.isfinite(value):
        raise MarginError(f"line {line_number} holds a value that is not finite: {line.strip()}")
    return value


def read_log(text):
    """{run: {"vdd": V, "supply": A, "fuses": {bit: (length, q, current)}}} of the margin_ lines."""
    runs = {}
    for line_number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or not words[0].startswith("margin_"):
            continue
        shapes = {"margin_fuse": 6, "margin_supply": 3, "margin_vdd": 3}
        if words[0] not in shapes:
            raise MarginError(f"line {line_number} is of no known kind: {line.strip()}")
        if len(words) != shapes[words[0]]:
            raise MarginError(f"line {line_number} has {len(words) - 1} fields, expected {shapes[words[0]] - 1}: "
                              f"{line.strip()}")
        if not words[1].isdigit():
            raise MarginError(f"line {line_number} names no run: {line.strip()}")
        run = runs.setdefault(int(words[1]), {"fuses": {}})
        if words[0] == "margin_fuse":
            if words[2] not in {str(bit) for bit in range(BITS)}:
                raise MarginError(f"line {line_number} names no bit of the cell: {line.strip()}")
            bit = int(words[2])
            if bit in run["fuses"]:
                raise MarginError(f"line {line_number} repeats bit {bit} of run {words[1]}")
            run["fuses"][bit] = tuple(number(word, line_number, line) for word in words[3:])
        else:
            key = "supply" if words[0] == "margin_supply" else "vdd"
            if key in run:
                raise MarginError(f"line {line_number} repeats the {key} of run {words[1]}")
            run[key] = number(words[2], line_number, line)

    if len(runs) < 3:
        raise MarginError(f"the log holds {len(runs)} runs, at least 3 are needed")
    for run, values in runs.items():
        if missing := [key for key in ("vdd", "supply") if key not in values]:
            raise MarginError(f"run {run} has no {' or '.join(missing)}")
        if len(values["fuses"]) != BITS:
            raise MarginError(f"run {run} has {len(values['fuses'])} fuses, expected {BITS}")
        if not values["vdd"] > 0:
            raise MarginError(f"run {run} reads with VDD at {values['vdd']:g} V")
    return runs


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def reads(runs):
    """(current ratio, level) of the cell in every run, the level True when all four bits read high,
    False when all four read low and None otherwise.

    Every run gives the four fuses one length, so the reference current of a
    latch is the cell's supply current less the four fuse currents, over four.
    """
    found = []
    for run, values in sorted(runs.items()):
        fuses = values["fuses"]
        lengths = {length for length, _, _ in fuses.values()}
        if len(lengths) != 1:
            raise MarginError(f"run {run} gives its fuses {len(lengths)} lengths, where one is needed")
        currents = [current for _, _, current in fuses.values()]
        reference = (values["supply"] - sum(currents)) / BITS
        if reference <= 0 or min(currents) <= 0:
            raise MarginError(f"run {run} has a read current that is not positive")
        vdd = values["vdd"]
        levels = {True if q > HIGH_SHARE * vdd else False if q < LOW_SHARE * vdd else None
                  for _, q, _ in fuses.values()}
        level = levels.pop() if len(levels) == 1 else None
        found.append((sum(currents) / BITS / reference, level))
    return found


def needed_ratio(points):
    """Least ratio, fuse over reference or reference over fuse, at and past which every bit reads right.

    From the largest ratio down, every read must be low (intact) as far as the
    lowest such ratio; from the smallest up, every read high (blown). The
    figure is the larger of that lowest ratio and the inverse of the highest.
    """
    if not points:
        raise MarginError("no reads to judge")
    descending = sorted(points, key=lambda point: -point[0])
    ascending = sorted(points, key=lambda point: point[0])
    if descending[0][1] is not False:
        raise MarginError(f"the largest current ratio, {descending[0][0]:.4g}, does not read intact")
    if ascending[0][1] is not True:
        raise MarginError(f"the smallest current ratio, {ascending[0][0]:.4g}, does not read blown")
    low = descending[0][0]
    for ratio, level in descending:
        if level is not False:
            break
        low = ratio
    high = ascending[0][0]
    for ratio, level in ascending:
        if level is not True:
            break
        high = ratio
    if high >= low:
        raise MarginError(f"reads of ratio {high:.4g} and {low:.4g} overlap")
    return max(low, 1 / high)


def figures(runs):
    return {"margin_ratio": needed_ratio(reads(runs)), "runs": len(runs)}


def measure(folder):
    try:
        text = (folder / LOG).read_text()
    except OSError as error:
        raise MarginError(f"cannot read {folder / LOG}: {error.strerror}") from None
    return figures(read_log(text))


def main(argv=None):
    return post_main("read_margin", measure, MarginError, argv)


if __name__ == "__main__":
    sys.exit(main())

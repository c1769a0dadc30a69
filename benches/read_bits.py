# ----------------------------------------------------------------------------
# read_bits.py    wrong bits and currents of the read bench
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

# Run from a clean clone too, where the package is not installed
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from stimlayout.spice import post_main

LOG   = "run.log"
WORDS = ("0000", "1111", "0101", "1010")
BITS  = 4

# A Q between these shares of VDD is neither level, so it counts as wrong.
LOW_SHARE  = 1 / 3
HIGH_SHARE = 2 / 3


class ReadError(ValueError):
    """A bench log that is missing, garbled or short of a value."""


# ----------------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------------

def read_log(text):
    """{kind: {key: value}} of the read_ lines that the bench prints."""
    shapes = {"read_q": 2, "read_fuse": 2, "read_supply": 1, "read_hold": 1, "read_vdd": 0}
    found = {kind: {} for kind in shapes}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or not words[0].startswith("read_"):
            continue
        kind = words[0]
        if kind not in shapes:
            raise ReadError(f"line {number} is of no known kind: {line.strip()}")
        if len(words) != shapes[kind] + 2:
            raise ReadError(f"line {number} has {len(words) - 1} fields, expected {shapes[kind] + 1}: {line.strip()}")
        key = tuple(words[1:-1])
        if key and key[0] not in WORDS:
            raise ReadError(f"line {number} names no word of the bench: {line.strip()}")
        if len(key) == 2 and key[1] not in {str(bit) for bit in range(BITS)}:
            raise ReadError(f"line {number} names no bit of the cell: {line.strip()}")
        try:
            value = float(words[-1])
        except ValueError:
            raise ReadError(f"line {number} holds a value that is not a number: {line.strip()}") from None
        if not math.isfinite(value):
            raise ReadError(f"line {number} holds a value that is not finite: {line.strip()}")
        if key in found[kind]:
            raise ReadError(f"line {number} repeats {kind} {' '.join(key)}")
        found[kind][key] = value

    wanted = {
        "read_q": [(word, str(bit)) for word in WORDS for bit in range(BITS)],
        "read_fuse": [(word, str(bit)) for word in WORDS for bit in range(BITS)],
        "read_supply": [(word,) for word in WORDS],
        "read_hold": [(word,) for word in WORDS],
        "read_vdd": [()],
    }
    for kind, keys in wanted.items():
        if missing := [key for key in keys if key not in found[kind]]:
            raise ReadError(f"the log has no {kind} for {', '.join(' '.join(key) or 'the supply' for key in missing)}")
    return found


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def expected(word, bit):
    """The level that bit must read: a 1 in the word, written Q3 first, is a blown fuse and a high Q."""
    return word[BITS - 1 - bit] == "1"


def level(q, vdd):
    """True for high, False for low, None for a Q that is neither."""
    if not vdd > 0:
        raise ReadError(f"the supply at the read is {vdd:g} V")
    if q > HIGH_SHARE * vdd:
        return True
    if q < LOW_SHARE * vdd:
        return False
    return None


def wrong_bits(values):
    vdd = values["read_vdd"][()]
    return sum(1 for (word, bit), q in values["read_q"].items() if level(q, vdd) != expected(word, int(bit)))


def worst_hold(values):
    """(word, current in A) of the word that draws the most after the read."""
    word, current = max(((key[0], value) for key, value in values["read_hold"].items()), key=lambda item: item[1])
    return word, current


def reference_current(values, word):
    """Mean reference current of a word's four latches: the cell's supply less its fuse currents."""
    fuses = sum(values["read_fuse"][(word, str(bit))] for bit in range(BITS))
    return (values["read_supply"][(word,)] - fuses) / BITS


def figures(values):
    intact = [values["read_fuse"][("0000", str(bit))] for bit in range(BITS)]
    blown = [values["read_fuse"][("1111", str(bit))] for bit in range(BITS)]
    reference_intact = reference_current(values, "0000")
    reference_blown = reference_current(values, "1111")
    if min(*intact, *blown, reference_intact, reference_blown) <= 0:
        raise ReadError("a read current is not positive, so no ratio can be formed")
    _, hold = worst_hold(values)
    return {
        "errors": wrong_bits(values),
        "iq_hold_ua": hold * 1e6,
        "intact_ua": sum(intact) / BITS * 1e6,
        "blown_ua": sum(blown) / BITS * 1e6,
        "reference_ua": reference_intact * 1e6,
        "ratio_intact": min(intact) / reference_intact,
        "ratio_blown": reference_blown / max(blown),
        "read_supply_ma": max(values["read_supply"].values()) * 1e3,
    }


def measure(folder):
    try:
        text = (folder / LOG).read_text()
    except OSError as error:
        raise ReadError(f"cannot read {folder / LOG}: {error.strerror}") from None
    return figures(read_log(text))


def main(argv=None):
    return post_main("read_bits", measure, ReadError, argv)


if __name__ == "__main__":
    sys.exit(main())

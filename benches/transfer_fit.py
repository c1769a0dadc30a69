# ----------------------------------------------------------------------------
# transfer_fit.py    INL and gain error from the transfer waveform
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

# Run from a clean clone too, where the package is not installed
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from stimlayout.analysis import AnalysisError, transfer_figures
from stimlayout.spice import post_main

WAVE       = "transfer.wave"
COLUMNS    = ("time", "i(vdac)", "i(vload)", "v(wr)", "v(en)")
READ_DELAY = 5e-6
MIN_POINTS = 7


class WaveError(ValueError):
    """A transfer waveform that is missing, garbled or too short to read."""


# ----------------------------------------------------------------------------
# Waveform
# ----------------------------------------------------------------------------

def read_wave(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error.strerror}") from None

    rows = [line.split() for line in lines if line.strip()]
    if not rows:
        raise WaveError(f"{path} is empty")
    names = [name.lower() for name in rows[0]]
    if repeated := sorted({name for name in names if names.count(name) > 1}):
        raise WaveError(f"{path} repeats the column {', '.join(repeated)}")
    if missing := [name for name in COLUMNS if name not in names]:
        raise WaveError(f"{path} has no column {', '.join(missing)}")

    columns = {name: [] for name in names}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names):
            raise WaveError(f"{path} line {number} has {len(row)} values for {len(names)} columns")
        try:
            values = [float(value) for value in row]
        except ValueError:
            raise WaveError(f"{path} line {number} holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path} line {number} holds a value that is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)

    time = columns["time"]
    if len(time) < 2:
        raise WaveError(f"{path} holds fewer than two time points")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise WaveError(f"{path} has time points that do not rise")
    return columns


def edges(time, values, level):
    """Times at which values cross level upwards and downwards, interpolated."""
    rising, falling = [], []
    for index in range(1, len(time)):
        low, high = values[index - 1], values[index]
        if (low < level) == (high < level):
            continue
        share = (level - low) / (high - low)
        at = time[index - 1] + share * (time[index] - time[index - 1])
        (rising if high >= level else falling).append(at)
    return rising, falling


def sample(time, values, at):
    """Value at time at, interpolated between the two points around it."""
    if not time[0] <= at <= time[-1]:
        raise WaveError(f"{at:.4g} s lies outside the waveform")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    share = (at - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


# ----------------------------------------------------------------------------
# Written and read currents
# ----------------------------------------------------------------------------

def windows(time, values):
    """(start, end) of every interval in which a phase signal is high."""
    level = max(values) / 2
    if level <= 0:
        raise WaveError("a phase signal never rises")
    rising, falling = edges(time, values, level)
    spans = []
    for start in rising:
        end = next((fall for fall in falling if fall > start), None)
        if end is None:
            raise WaveError(f"the phase that starts at {start:.4g} s never ends")
        spans.append((start, end))
    return spans


def points(wave):
    """(Iin, Iout) in uA of each write, Iin near the end of the write and Iout READ_DELAY into the next active phase."""
    time = wave["time"]
    writes = windows(time, wave["v(wr)"])
    actives = windows(time, wave["v(en)"])
    pairs = []
    for index, (start, end) in enumerate(writes):
        following = writes[index + 1][0] if index + 1 < len(writes) else time[-1]
        active = next((span for span in actives if end < span[0] < following), None)
        if active is None:
            raise WaveError(f"no active phase follows the write that ends at {end:.4g} s")
        read = active[0] + READ_DELAY
        if read > active[1]:
            raise WaveError(f"the active phase at {active[0]:.4g} s ends before the read")
        written = sample(time, wave["i(vdac)"], start + 0.75 * (end - start))
        pairs.append((written * 1e6, sample(time, wave["i(vload)"], read) * 1e6))
    if len(pairs) < MIN_POINTS:
        raise WaveError(f"{len(pairs)} writes were read, at least {MIN_POINTS} are needed")
    return pairs


def figures(path):
    pairs = points(read_wave(path))
    result = transfer_figures([iin for iin, _ in pairs], [iout for _, iout in pairs])
    return {"inl_ua": result["inl"], "gain_error_pct": result["gain_error_pct"], "points": len(pairs)}


def main(argv=None):
    return post_main("transfer_fit", lambda folder: figures(folder / WAVE), (WaveError, AnalysisError), argv)


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------------
# analysis.py    line fit, INL and phase margin of bench results
# ----------------------------------------------------------------------------

import cmath
import math
import numbers


class AnalysisError(ValueError):
    """Results that cannot give a figure: too few points, no crossing, not numbers."""


def _numbers(values, name):
    try:
        values = [float(value) for value in values]
    except (TypeError, ValueError):
        raise AnalysisError(f"{name} holds a value that is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise AnalysisError(f"{name} holds a value that is not finite")
    return values


# ----------------------------------------------------------------------------
# Transfer line
# ----------------------------------------------------------------------------

def fit_line(x, y):
    """Least-squares slope and offset of y against x."""
    x = _numbers(x, "x")
    y = _numbers(y, "y")
    if len(x) != len(y):
        raise AnalysisError(f"{len(x)} inputs against {len(y)} outputs")
    if len(x) < 3 or len(set(x)) < 3:
        raise AnalysisError("a line fit needs three or more distinct inputs")
    count = len(x)
    mean_x = sum(x) / count
    mean_y = sum(y) / count
    slope = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / sum((a - mean_x) ** 2 for a in x)
    return slope, mean_y - slope * mean_x


def transfer_figures(iin, iout):
    """INL (largest distance from the best-fit line) and gain error in percent, in the unit of the currents."""
    slope, offset = fit_line(iin, iout)
    inl = max(abs(b - (slope * a + offset)) for a, b in zip(iin, iout))
    return {"inl": inl, "gain_error_pct": (slope - 1.0) * 100.0}


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def phase_margin(frequencies, gains):
    """Phase margin in degrees of a loop gain T(f) given as complex values.

    The loop is taken with the sign of a negative-feedback return ratio, so a
    stable loop has a phase near 0 degrees at low frequency and the margin is
    180 degrees plus the phase at a unity crossing. Each crossing is
    interpolated on a log-frequency scale between the two points around it.

    A loop gain that dips under unity and rises again crosses more than once.
    Every crossing, up or down, is taken and the least margin is returned with
    the frequency of its crossing, because any one of them can be the one
    that rings. A loop gain that never falls through unity, or that ends above
    it, is an error.
    """
    frequencies = _numbers(frequencies, "frequencies")
    gains = [complex(gain) for gain in gains]
    if len(frequencies) != len(gains) or len(gains) < 2:
        raise AnalysisError("a loop gain needs two or more points, one for each frequency")
    if any(not (math.isfinite(gain.real) and math.isfinite(gain.imag)) for gain in gains):
        raise AnalysisError("the loop gain holds a value that is not finite")
    if zeros := [frequency for frequency, gain in zip(frequencies, gains) if gain == 0]:
        raise AnalysisError(f"the loop gain is exactly zero at {zeros[0]:.3g} Hz, so the loop is open")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise AnalysisError("frequencies must rise")
    if abs(gains[0]) <= 1:
        raise AnalysisError(f"the loop gain is {abs(gains[0]):.3g} at the first frequency, so it has no unity crossing")

    phases = _unwrapped([cmath.phase(gain) for gain in gains])
    crossings = []
    for index in range(1, len(gains)):
        low, high = abs(gains[index - 1]), abs(gains[index])
        if (low > 1) != (high > 1):
            share = -math.log(low) / (math.log(high) - math.log(low))
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            frequency = math.exp(math.log(frequencies[index - 1]) + share * (
                math.log(frequencies[index]) - math.log(frequencies[index - 1])))
            crossings.append((180.0 + math.degrees(phase), frequency))
    if not crossings:
        raise AnalysisError(f"the loop gain stays above unity up to {frequencies[-1]:.3g} Hz")
    if abs(gains[-1]) > 1:
        raise AnalysisError(f"the loop gain rises above unity again and is {abs(gains[-1]):.3g} "
                            f"at {frequencies[-1]:.3g} Hz, the last frequency")
    margin, frequency = min(crossings)
    return {"pm_deg": margin, "unity_hz": frequency}


def _unwrapped(phases):
    """Phases without jumps of 2 pi, starting from the first one taken in -pi..pi."""
    result = [phases[0]]
    for phase in phases[1:]:
        step = phase - result[-1]
        step -= 2 * math.pi * round(step / (2 * math.pi))
        result.append(result[-1] + step)
    return result


def worst(values, key="least"):
    """The least or greatest of named figures as (name, value), same result in any order."""
    if not values:
        raise AnalysisError("no figure to pick from")
    if key not in ("least", "greatest"):
        raise AnalysisError(f"a figure is picked as the least or the greatest, not the {key}")
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise AnalysisError(f"the figure {name} is not a finite number: {value!r}")
    pick = min if key == "least" else max
    return pick(sorted(values.items()), key=lambda item: item[1])

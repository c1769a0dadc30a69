# ----------------------------------------------------------------------------
# params.py    parameter checks shared by the primitives
# ----------------------------------------------------------------------------

import math
import numbers

GRID_UM = 0.005


class ParameterError(ValueError):
    """A parameter set that the kit's rules or the primitive cannot take."""

    def __init__(self, primitive, parameter, rule):
        self.primitive = primitive
        self.parameter = parameter
        self.rule = rule
        super().__init__(f"{primitive}: {parameter}: {rule}")


def number(primitive, parameter, value):
    """A finite real number, else ParameterError. bool is not a number here."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ParameterError(primitive, parameter, f"{value!r} is not a number")
    if not math.isfinite(value):
        raise ParameterError(primitive, parameter, f"{value!r} is not a finite number")
    return float(value)


def length(primitive, parameter, value, minimum, rule):
    """A positive dimension in um on the manufacturing grid, no smaller than minimum."""
    value = number(primitive, parameter, value)
    if value <= 0:
        raise ParameterError(primitive, parameter, f"{value:g} um must be positive")
    if value < minimum - 1e-9:
        raise ParameterError(primitive, parameter, f"{value:g} um is under {rule} of {minimum:g} um")
    steps = value / GRID_UM
    if abs(steps - round(steps)) > 1e-6:
        raise ParameterError(primitive, parameter, f"{value:g} um is off the {GRID_UM * 1000:g} nm grid")
    return value


def whole(primitive, parameter, value, minimum):
    """A whole number no smaller than minimum."""
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        if isinstance(value, numbers.Real) and not isinstance(value, bool) and float(value).is_integer():
            value = int(value)
        else:
            raise ParameterError(primitive, parameter, f"{value!r} is not a whole number")
    if value < minimum:
        if value <= 0 and minimum > 0:
            raise ParameterError(primitive, parameter, f"{value} must be positive")
        raise ParameterError(primitive, parameter, f"{value} is under the least of {minimum}")
    return int(value)


def choice(primitive, parameter, value, allowed):
    if value not in allowed:
        raise ParameterError(primitive, parameter, f"{value!r} is not one of {', '.join(allowed)}")
    return value


def um_word(value):
    """2.5 -> '2p5', 0.42 -> '0p42': a size as it stands in a cell name."""
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return text.replace(".", "p")


def word_um(word):
    if not word or not all(part.isdigit() for part in word.split("p", 1)):
        raise ValueError(f"{word!r} is not a size word")
    return float(word.replace("p", "."))

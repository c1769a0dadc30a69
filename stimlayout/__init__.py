# ----------------------------------------------------------------------------
# __init__.py    layout primitives for the current-copying driver
# ----------------------------------------------------------------------------

"""Layout primitives on the SKY130 5 V devices, drawn by Magic."""

from .params import ParameterError

__all__ = ["ParameterError"]

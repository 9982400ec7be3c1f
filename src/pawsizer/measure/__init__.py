"""Measurements from bench runs"""

import math


class MeasureError(ValueError):
    """A measurement whose input is missing, garbled or undecidable."""


def finite(value, what):
    """The value as a float, or MeasureError when it is missing or not a finite number."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is {value!r}, not a number") from None
    if not math.isfinite(number):
        raise MeasureError(f"{what} is {number}, not a finite number")
    return number


def positive(value, what):
    """The value as a float, or MeasureError unless it is finite and above zero."""
    number = finite(value, what)
    if number <= 0:
        raise MeasureError(f"{what} is {number:g}, it must be above zero")
    return number

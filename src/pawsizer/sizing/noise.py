"""Sampled kT/C noise"""

import math

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15


def input_noise(total, sampled, temp_c):
    """Differential input-referred noise in V rms of two sides sampling on their top nodes.

    Each side holds the top-node charge, whose noise is kT times the whole top-node
    capacitance, and the input sees it through the sampling capacitance.
    """
    for name, value in (("total", total), ("sampled", sampled)):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} capacitance {value!r} is not positive")
    if sampled > total * (1 + 1e-12):
        raise ValueError(f"sampling capacitance {sampled:g} F exceeds the top node's "
                         f"{total:g} F")
    kelvin = temp_c + ZERO_CELSIUS
    if kelvin <= 0:
        raise ValueError(f"temperature {temp_c} C is below absolute zero")
    return math.sqrt(2 * BOLTZMANN * kelvin * total) / sampled

"""Damping of a reference pin and its switched load"""

import math

import numpy
from scipy.optimize import minimize_scalar

SWITCH_RANGE = (1.0, 1e5)          # ohms
POINTS_PER_DECADE = 100

# A pole whose imaginary part is below this fraction of its magnitude is real
REAL_POLE = 1e-9


class DampingError(ValueError):
    """A package, switch or load that the damping model refuses."""


def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DampingError(f"{name}: expected a finite number, got {value!r}")
    if value <= 0:
        raise DampingError(f"{name}: {value} is not positive")
    return float(value)


def _package(package):
    values = []
    for name in ("source", "wire", "inductance", "pin"):
        if not hasattr(package, name):
            raise DampingError(f"package lacks {name!r}")
        values.append(_positive(getattr(package, name), f"package.{name}"))
    source, wire, inductance, pin = values
    return source + wire, inductance, pin


def poles(package, r_switch, c_load):
    """The three natural frequencies in rad/s from the source to the load voltage.

    The source drives the pin through the package resistance and the bond wire,
    the pin has its own capacitance to ground, and the switch (r_switch, ohms)
    joins the pin to c_load (F) to ground.
    """
    resistance, inductance, pin = _package(package)
    r_switch = _positive(r_switch, "r_switch")
    c_load = _positive(c_load, "c_load")

    # Denominator 1 + (a + R (Cp + Cl)) s + (L (Cp + Cl) + a R Cp) s^2 + a L Cp s^3, a = Rsw Cl
    load = r_switch * c_load
    coefficients = [load * inductance * pin,
                    inductance * (pin + c_load) + load * resistance * pin,
                    load + resistance * (pin + c_load),
                    1.0]

    # Solve in s / w0 of the bond wire and pin, which keeps the coefficients near one
    scale = 1 / math.sqrt(inductance * pin)
    scaled = [value * scale ** (3 - power) for power, value in enumerate(coefficients)]
    return numpy.roots(scaled) * scale


def damping(package, r_switch, c_load):
    """Damping ratio of the least damped complex pole pair, 1.0 when every pole is real."""
    ratios = [-pole.real / abs(pole) for pole in poles(package, r_switch, c_load)
              if abs(pole.imag) > REAL_POLE * abs(pole)]
    return min(ratios, default=1.0)


def best_damping(package, c_load):
    """The largest damping ratio over the switch resistance, and that resistance in ohms."""
    _package(package)
    c_load = _positive(c_load, "c_load")

    # Scan a log grid, then refine between the neighbours of its best point
    low, high = (math.log10(value) for value in SWITCH_RANGE)
    grid = numpy.linspace(low, high, int(round((high - low) * POINTS_PER_DECADE)) + 1)
    ratios = [damping(package, 10 ** exponent, c_load) for exponent in grid]
    best = int(numpy.argmax(ratios))
    if ratios[best] >= 1.0:
        return 1.0, float(10 ** grid[best])

    bounds = (grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)])
    found = minimize_scalar(lambda exponent: -damping(package, 10 ** exponent, c_load),
                            bounds=bounds, method="bounded", options={"xatol": 1e-6})
    if -found.fun < ratios[best]:
        return float(ratios[best]), float(10 ** grid[best])
    return float(-found.fun), float(10 ** found.x)

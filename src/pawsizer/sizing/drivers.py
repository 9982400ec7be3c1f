"""Tapered switch drivers"""

import math
from dataclasses import dataclass

MAX_STAGES = 32

# Accept a load that lands on an exact power of the fan-out despite rounding
RATIO_TOLERANCE = 1e-12


class DriverError(ValueError):
    """A driver load or fan-out that the taper refuses."""


def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DriverError(f"{name}: expected a number, got {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise DriverError(f"{name}: must be positive and finite, got {value!r}")
    return float(value)


@dataclass(frozen=True)
class Chain:
    """Inverters from a minimum one up, each stage `fanout` times the one before."""

    load: float
    input: float
    fanout: float
    scales: tuple
    last_fanout: float

    @property
    def stages(self):
        return len(self.scales)

    def widths(self, n_um, p_um):
        """NMOS and PMOS width in um of every stage, from the minimum inverter's."""
        n_um = _positive(n_um, "n_um")
        p_um = _positive(p_um, "p_um")
        return [(n_um * scale, p_um * scale) for scale in self.scales]


def taper(load, input, fanout=4.0, inverting=None):
    """The shortest chain whose last stage drives `load` (F) at a fan-out of at most `fanout`.

    `input` is the input capacitance (F) of the minimum inverter. inverting=True
    asks for an odd stage count and False for an even one.
    """
    load = _positive(load, "load")
    input = _positive(input, "input")
    if isinstance(fanout, bool) or not isinstance(fanout, (int, float)):
        raise DriverError(f"fanout: expected a number, got {fanout!r}")
    if not math.isfinite(fanout) or fanout <= 1:
        raise DriverError(f"fanout: must be finite and above 1, got {fanout!r}")
    if inverting is not None and not isinstance(inverting, bool):
        raise DriverError(f"inverting: expected True, False or None, got {inverting!r}")
    fanout = float(fanout)
    ratio = load / input

    # Grow the chain until the last stage's fan-out is within the limit
    scales = [1.0]
    while ratio / scales[-1] > fanout * (1 + RATIO_TOLERANCE):
        if len(scales) == MAX_STAGES:
            raise DriverError(f"a load of {ratio:.4g} times the minimum inverter's input "
                              f"needs more than {MAX_STAGES} stages at a fan-out of {fanout:g}")
        scales.append(scales[-1] * fanout)

    # Add a stage to get the asked polarity
    if inverting is not None and (len(scales) % 2 == 1) != inverting:
        scales.append(scales[-1] * fanout)

    return Chain(load=load, input=input, fanout=fanout, scales=tuple(scales),
                 last_fanout=ratio / scales[-1])

"""Made-up array of 4 bits with linear switches"""

from dataclasses import dataclass
from types import SimpleNamespace

import numpy as np

from pawsizer.devices.tables import Curve
from pawsizer.sizing.block import Corner

FF = 1e-15
VCM = 0.9
VREFP = 1.7
VREFM = 0.1
LEVELS = {"vcm": VCM, "vrefp": VREFP, "vrefm": VREFM}

# MSB groups 3 and 2 of 2 and 1 units on the top node, LSB groups 1 and 0 of 2 and 1
# units behind the bridge, and one termination unit to vcm
UNIT = 100 * FF
BRIDGE = 100 * FF
TOP_PARASITIC = 50 * FF
LSB_PARASITIC = 20 * FF
BOTTOM_PARASITIC = 5 * FF
DRAIN_OFF = 1 * FF


def linear_table(ohms, level=VCM, span=1.6, step=0.01):
    """Drain table of a resistor of `ohms` with one end on `level`."""
    count = round(2 * span / step) + 1
    volts = np.linspace(level - span, level + span, count)
    return Curve(volts, (volts - level) / ohms, "amps", f"linear_{ohms:g}", level)


@dataclass(frozen=True)
class Device:
    """A stand-in for a Mos: a role, a finger count and the ohms of one finger."""

    role: str
    fingers: int
    ohms: float


def device_data(corner_name, mos):
    """Linear tables of a device at every level, and a flat drain capacitance."""
    drain = {name: linear_table(mos.ohms, level) for name, level in LEVELS.items()}
    return SimpleNamespace(
        drain=drain,
        drain_off=Curve([-1.0, 3.0], [DRAIN_OFF, DRAIN_OFF], "farads", "drain_off"),
        ron=Curve([-1.0, 3.0], [mos.ohms, mos.ohms], "ohms", "ron"))


def tiny_corner(package, bridge=BRIDGE, data=device_data):
    """The array at one corner, every pin behind `package`."""
    return Corner(name="tiny", vdd=1.8, vcm=VCM, vrefp=VREFP, vrefm=VREFM, bits=4, m=2,
                  unit=UNIT, bridge=bridge, top_parasitic=TOP_PARASITIC,
                  lsb_parasitic=LSB_PARASITIC, bottom_parasitic=BOTTOM_PARASITIC,
                  data=data, package={"vinp": package, "vinn": package, "vrefp": package,
                                      "vrefm": package})

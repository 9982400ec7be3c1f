"""One side of the front end as a switched-capacitor circuit"""

from dataclasses import dataclass, field

import numpy as np

from ..devices.tables import DeviceDataError
from .transient import Circuit, TransientError

GROUP_ROLES = ("m2", "m3", "m4_n", "m4_p", "m5", "m6")

# The LSB groups stay on vcm during track, so they have no input gate
LSB_ROLES = ("m4_n", "m4_p", "m5", "m6")
LSB = "bl"

# Switches that conduct in each phase
PHASES = {
    "reset": {"m1", "m4"},
    "track": {"m1", "m23", "m4_lsb"},
    "hold": {"m4"},
    "up": {"m5", "m4_rest"},
    "down": {"m6", "m4_rest"},
}


@dataclass
class Switches:
    """Every switch of one side: M1 and M1L (drawn alike) and the devices of each group.

    edges holds the time (s) over which M2 and M3 turn on at the start of track, by role,
    which the conductance of each follows linearly from none; an absent role closes at once.
    """

    m1_n: object
    m1_p: object
    groups: dict = field(default_factory=dict)
    reset: float = 0.0
    edges: dict = field(default_factory=dict)

    def group(self, k):
        return self.groups[k]


@dataclass(frozen=True)
class Corner:
    """What the dynamic models need of one corner."""

    name: str
    vdd: float
    vcm: float
    vrefp: float
    vrefm: float
    bits: int
    m: int
    unit: float
    bridge: float
    top_parasitic: float
    lsb_parasitic: float
    bottom_parasitic: float
    data: object
    package: dict

    @property
    def lsb_bits(self):
        return self.bits - self.m

    def units(self, k):
        return 2 ** (k - self.lsb_bits) if k >= self.lsb_bits else 2 ** k

    def msb_groups(self):
        return list(range(self.bits - 1, self.lsb_bits - 1, -1))

    def lsb_groups(self):
        return list(range(self.lsb_bits))

    def tables(self, mos):
        return self.data(self.name, mos)

    def drain(self, mos, volts):
        """The drain-current table of a device at the level nearest `volts`."""
        data = self.tables(mos)
        level = min(data.drain.values(), key=lambda curve: abs(curve.level - volts))
        return level

    def bottom(self, switches, groups):
        """Capacitance of the bottom plates of some groups, with their switch drains."""
        farads = 0.0
        for k in groups:
            farads += self.units(k) * self.bottom_parasitic
            for mos in switches.group(k).values():
                farads += mos.fingers * self.tables(mos).drain_off.at(self.vcm)
        return farads


def side(corner, switches, phase, state, pin=None):
    """The circuit of one side in a phase, from node voltages in `state`.

    pin is (name of the pin's source, its level) for the phase that uses a pin (the input
    in track, a reference in a DAC step). Nodes: top, lsb, b<k> for every MSB group, bl
    for the LSB groups together, and pin.
    """
    if phase not in PHASES:
        raise TransientError(f"unknown phase {phase!r}")
    on = PHASES[phase]
    circuit = Circuit()
    circuit.source("vcm", corner.vcm)
    for name in ("top", "lsb"):
        circuit.node(name, state[name])
    msb = corner.msb_groups()
    for k in msb:
        circuit.node(f"b{k}", state[f"b{k}"])
    lsb_groups = corner.lsb_groups()
    if lsb_groups:
        circuit.node(LSB, state[LSB])

    # Array and parasitics
    circuit.capacitor("top", "0", corner.top_parasitic)
    circuit.capacitor("lsb", "0", corner.lsb_parasitic)
    circuit.capacitor("top", "lsb", corner.bridge)
    circuit.capacitor("lsb", "vcm", corner.unit)
    for k in msb:
        circuit.capacitor(f"b{k}", "top", corner.units(k) * corner.unit)
        circuit.capacitor(f"b{k}", "0", corner.bottom(switches, [k]))
    if lsb_groups:
        circuit.capacitor(LSB, "lsb", sum(corner.units(k) for k in lsb_groups) * corner.unit)
        circuit.capacitor(LSB, "0", corner.bottom(switches, lsb_groups))

    # Package of the pin in use
    if pin is not None:
        name, level = pin
        package = corner.package[name]
        circuit.source(name, level)
        circuit.node("pin", state.get("pin", level))
        circuit.capacitor("pin", "0", package.pin)
        circuit.package(name, "pin", package.inductance, package.source + package.wire)

    # Switches of the phase
    if "m1" in on:
        for mos in (switches.m1_n, switches.m1_p):
            table = corner.drain(mos, corner.vcm)
            circuit.switch("top", "vcm", table, mos.fingers)
            circuit.switch("lsb", "vcm", table, mos.fingers)
    for k in msb:
        group = switches.group(k)
        if "m4" in on or ("m4_rest" in on and k != msb[0]):
            for role in ("m4_n", "m4_p"):
                circuit.switch(f"b{k}", "vcm", corner.drain(group[role], corner.vcm),
                               group[role].fingers)
        if "m23" in on:
            for role in ("m2", "m3"):
                circuit.switch(f"b{k}", "pin", corner.drain(group[role], pin[1]),
                               group[role].fingers, switches.edges.get(role, 0.0))
        if k == msb[0] and ("m5" in on or "m6" in on):
            role = "m5" if "m5" in on else "m6"
            circuit.switch(f"b{k}", "pin", corner.drain(group[role], pin[1]),
                           group[role].fingers)
    if {"m4", "m4_lsb", "m4_rest"} & on:
        for k in lsb_groups:
            group = switches.group(k)
            for role in ("m4_n", "m4_p"):
                circuit.switch(LSB, "vcm", corner.drain(group[role], corner.vcm),
                               group[role].fingers)
    return circuit


def held_error(corner, switches, state, ideal):
    """Input-referred error (V) of the charge held on top and lsb against an ideal state.

    The held charge is read as the top-plate voltage once every bottom plate returns
    to vcm, and referred to the input by the top-plate step per volt of input.
    """
    circuit = side(corner, switches, "hold", ideal)
    names = circuit.names()
    actual = circuit.charges([state[name] for name in names])
    wanted = circuit.charges([ideal[name] for name in names])
    floating = [names.index("top"), names.index("lsb")]
    matrix = circuit.maxwell()[:2, :2] if names[:2] == ["top", "lsb"] else None
    if matrix is None:
        raise TransientError("the circuit does not start with top and lsb")
    step = np.linalg.solve(matrix, (actual - wanted)[floating])
    return -step[0] / attenuation(corner)


def attenuation(corner):
    """Top-plate step per volt on every MSB bottom plate, with the LSB node floating."""
    msb = sum(corner.units(k) for k in corner.msb_groups()) * corner.unit
    # Top and lsb nodes, bottoms held
    top = corner.top_parasitic + corner.bridge + msb
    lsb = (corner.lsb_parasitic + corner.bridge + corner.unit
           + sum(corner.units(k) for k in corner.lsb_groups()) * corner.unit)
    matrix = np.array([[top, -corner.bridge], [-corner.bridge, lsb]])
    return float(np.linalg.solve(matrix, [msb, 0.0])[0])


def check_tables(corner, switches):
    """Read every table once, so missing data stop before any integration."""
    try:
        for mos in (switches.m1_n, switches.m1_p):
            corner.tables(mos)
        for group in switches.groups.values():
            for mos in group.values():
                corner.tables(mos)
    except DeviceDataError as error:
        raise TransientError(f"{corner.name}: {error}") from None

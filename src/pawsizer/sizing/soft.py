"""Soft turn-on of the input gate"""

import math
from dataclasses import dataclass

import numpy as np

from .array import SizingError

# Part of the supply over which an edge is timed
EDGE_LOW, EDGE_HIGH = 0.1, 0.9


@dataclass(frozen=True)
class Soft:
    """Fingers of the minimum inverter's device that turn each half of the input gate on.

    on pulls the NMOS gates (trk_on) up with PMOS fingers, off pulls the PMOS gates
    (trk_off) down with NMOS fingers. edges holds the 10-90 % edge (s) of both nets at
    every corner, by corner name, as {"m2": s, "m3": s}.
    """

    on: int
    off: int
    edges: dict


def edge_time(drive, fingers, farads, vdd):
    """10-90 % time (s) of a gate node of `farads` that `fingers` pull towards their rail.

    drive is the output-current table of one finger (A against the output voltage),
    which the device delivers towards its own rail.
    """
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise SizingError(f"edge: finger count {fingers!r} is not positive")
    if not (math.isfinite(farads) and farads > 0):
        raise SizingError(f"edge: load {farads!r} F is not positive")
    volts = np.linspace(EDGE_LOW * vdd, EDGE_HIGH * vdd, 161)
    if volts[0] < drive.volts[0] - 1e-9 or volts[-1] > drive.volts[-1] + 1e-9:
        raise SizingError(f"edge: the {drive.name} table does not span {volts[0]:g} to "
                          f"{volts[-1]:g} V")
    amps = fingers * np.interp(volts, drive.volts, drive.values)
    if np.any(amps <= 0):
        raise SizingError(f"edge: the {drive.name} table holds no current at "
                          f"{volts[np.argmin(amps)]:.3g} V")
    return float(farads * np.trapezoid(1.0 / amps, volts))


def gate_load(tables, fingers):
    """Gate capacitance (F) of `fingers` fingers, the larger of on and off at any channel."""
    return fingers * max(tables.gate_on.values.max(), tables.gate_off.values.max())


def soft(spec, corners, loads, pull_up, pull_down):
    """The soft devices for the least edge of spec.drivers.turn_on at every corner.

    loads gives, by corner name, the gate capacitance (F) of the NMOS halves ("m2") and
    of the PMOS halves ("m3") of every MSB input gate. pull_up and pull_down give the
    drive tables of one finger of the minimum inverter's PMOS and NMOS by corner name.
    Each net takes the most fingers whose edge is still no shorter than the target, and at
    least one finger, whose edge may then be shorter.
    """
    target = spec.drivers.turn_on
    for name in corners:
        for what, table in (("load", loads), ("drive table", pull_up), ("drive table", pull_down)):
            if name not in table:
                raise SizingError(f"soft turn-on: no {what} at {name}")
    counts = {}
    for role, drives in (("m2", pull_up), ("m3", pull_down)):
        shortest = min(edge_time(drives[name], 1, loads[name][role], spec.vdd)
                       for name in corners)
        # A light gate that one finger already turns on faster keeps that finger
        counts[role] = max(1, math.floor(shortest / target * (1 + 1e-9)))
    edges = {name: {role: edge_time((pull_up if role == "m2" else pull_down)[name],
                                    counts[role], loads[name][role], spec.vdd)
                    for role in ("m2", "m3")} for name in corners}
    return Soft(counts["m2"], counts["m3"], edges)

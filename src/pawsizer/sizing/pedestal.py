"""Sampling pedestal of M1"""

import math
from dataclasses import dataclass

from ..devices.tables import Curve


class PedestalError(ValueError):
    """Pedestal inputs that cannot be used."""


def _real(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PedestalError(f"{name}: expected a finite number, got {value!r}")
    return float(value)


def _positive(value, name):
    value = _real(value, name)
    if value <= 0:
        raise PedestalError(f"{name}: {value} is not positive")
    return value


def _gate_area(width, length, cox):
    return _positive(width, "width") * _positive(length, "length") * _positive(cox, "cox")


# Thesis equations 5.5 to 5.11

def channel_charge(v_high, v_in, v_threshold, width, length, cox):
    """Channel charge in C of an NMOS switch on at zero drain-source voltage (5.5)."""
    overdrive = _real(v_high, "v_high") - _real(v_in, "v_in") - _real(v_threshold, "v_threshold")
    if overdrive <= 0:
        raise PedestalError(f"the switch is off: V_H - V_IN - V_T = {overdrive:g} V")
    return -overdrive * _gate_area(width, length, cox)


def injection_step(v_high, v_in, v_threshold, width, length, cox, c_sample):
    """Step in V of the sampled voltage from half the channel charge (5.6)."""
    charge = channel_charge(v_high, v_in, v_threshold, width, length, cox)
    return charge / (2 * _positive(c_sample, "c_sample"))


def feedthrough_step(v_high, v_low, c_overlap, c_sample):
    """Step in V of the sampled voltage from the gate edge through the overlap (5.7)."""
    swing = _real(v_high, "v_high") - _real(v_low, "v_low")
    c_overlap = _real(c_overlap, "c_overlap")
    if c_overlap < 0:
        raise PedestalError(f"c_overlap: {c_overlap} F is negative")
    return -swing * c_overlap / (c_overlap + _positive(c_sample, "c_sample"))


def gain_error(width, length, cox, c_sample):
    """Signal-dependent part of the injection, per volt of input (5.10).

    With the charge of (5.5) the held voltage is V_IN (1 + eps) + V_os, so an
    NMOS switch raises the gain rather than lowering it as (5.9) is printed.
    """
    return 0.5 * _gate_area(width, length, cox) / _positive(c_sample, "c_sample")


def offset(v_high, v_low, v_threshold, width, length, cox, c_overlap, c_sample):
    """Signal-independent step in V, the sum of (5.6) at zero input and (5.7).

    The printed (5.11) gives the channel term as +(V_H - V_T) W L Cox / C_s,
    which is -2 times what (5.6) gives at zero input, so (5.6) is followed here.
    """
    v_high, v_threshold = _real(v_high, "v_high"), _real(v_threshold, "v_threshold")
    if v_high - v_threshold <= 0:
        raise PedestalError(f"the switch is off at zero input: V_H - V_T = "
                            f"{v_high - v_threshold:g} V")
    channel = -0.5 * (v_high - v_threshold) * _gate_area(width, length, cox) \
        / _positive(c_sample, "c_sample")
    return channel + feedthrough_step(v_high, v_low, c_overlap, c_sample)


# Top-plate step from the device tables

def side_step(charge_curves, top_volts, top_farads):
    """Top-plate step in V of one side as M1 opens with its channel at top_volts.

    charge_curves holds (charge table of one finger, finger count) for each device
    of M1. The table gives the signed charge that one finger leaves on the held
    node, channel charge and feedthrough together.
    """
    charge_curves = list(charge_curves)
    if not charge_curves:
        raise PedestalError("no charge table given")
    top_volts = _real(top_volts, "top_volts")
    top_farads = _positive(top_farads, "top_farads")

    charge = 0.0
    for item in charge_curves:
        try:
            table, fingers = item
        except (TypeError, ValueError):
            raise PedestalError(f"{item!r} is not (charge table, fingers)") from None
        if not isinstance(table, Curve) or table.unit != "coulombs":
            raise PedestalError(f"{getattr(table, 'name', table)!r} is not a charge table")
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 0:
            raise PedestalError(f"{table.name}: finger count {fingers!r} is not a whole "
                                f"number of zero or more")
        charge += fingers * table.at(top_volts)
    return charge / top_farads


# Span over the input levels

@dataclass(frozen=True)
class Span:
    """Spread in V of the input-referred differential step, and the inputs at its ends."""

    volts: float
    lowest: float
    highest: float


def span(levels):
    """Max minus min over levels of (P step - N step) / attenuation.

    levels holds (differential input, P-side step, N-side step, attenuation) in
    V, V, V and V/V.
    """
    levels = list(levels)
    if not levels:
        raise PedestalError("no input level given")

    referred = []
    for index, item in enumerate(levels):
        try:
            level, step_p, step_n, attenuation = item
        except (TypeError, ValueError):
            raise PedestalError(f"level {index}: {item!r} is not "
                                f"(input, P step, N step, attenuation)") from None
        level = _real(level, f"level {index} input")
        step_p = _real(step_p, f"level {index} P step")
        step_n = _real(step_n, f"level {index} N step")
        attenuation = _positive(attenuation, f"level {index} attenuation")
        referred.append(((step_p - step_n) / attenuation, level))

    low, high = min(referred), max(referred)
    return Span(high[0] - low[0], low[1], high[1])

"""Bridged capacitor arrays"""

import math

from scipy.optimize import brentq

from .network import GROUND, Network

SEGMENTS = 5
TOP_NODES = ("vt1", "vt1", "vt2", "vt3", "vt4")
COUPLER_BRACKET = (1e-3, 1e3)      # times cp2
BRIDGE_BRACKET = (0.5, 8.0)        # times the nominal bridge
HALF = 0.5


class BridgeError(ValueError):
    """A bridged array that cannot be built or solved."""


def _whole(value, name, low):
    if isinstance(value, bool) or not isinstance(value, int):
        raise BridgeError(f"{name}: expected a whole number, got {value!r}")
    if value < low:
        raise BridgeError(f"{name}: {value} is below {low}")
    return value


def _real(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BridgeError(f"{name}: expected a finite number, got {value!r}")
    return float(value)


def _parasitic(value, name):
    value = _real(value, name)
    if value < 0:
        raise BridgeError(f"{name}: {value} F is negative")
    return value


# Five-segment array of the thesis

def segmented_array(cp1, cp2, couplers, units=16):
    """Five segments of equal units, c1 first, and three couplers, all in F."""
    units = _whole(units, "units", 1)
    couplers = tuple(couplers)
    if len(couplers) != SEGMENTS - 2:
        raise BridgeError(f"expected {SEGMENTS - 2} couplers, got {len(couplers)}")

    network = Network()
    totals = (cp1, cp2, cp2, cp2, cp2)
    for segment, (total, top) in enumerate(zip(totals, TOP_NODES)):
        unit = _real(total, f"segment {segment + 1} total") / units
        for index in range(units):
            name = f"c{segment * units + index + 1}"
            network.add(name, top, unit)
            network.drive(name)

    for index, coupler in enumerate(couplers):
        network.add(TOP_NODES[index + 1], TOP_NODES[index + 2], coupler)
    return network


def segment_weight(network, segment, units=16):
    """Step of vt1 per volt on every unit of one segment, segment 1 first."""
    first = (segment - 1) * units + 1
    return sum(network.transfer(f"c{n}", "vt1") for n in range(first, first + units))


def solve_couplers(cp1, cp2, ratio=8, units=16):
    """Couplers in F that make each segment weigh ratio times the next one."""
    ratio = _real(ratio, "ratio")
    if ratio <= 1:
        raise BridgeError(f"ratio {ratio} must exceed 1")
    cp2 = _real(cp2, "cp2")
    couplers = [cp2 / ratio] * (SEGMENTS - 2)

    # Solve from the far end, because a coupler moves only the ratios nearer vt1
    for index in reversed(range(SEGMENTS - 2)):
        def error(value):
            trial = list(couplers)
            trial[index] = value
            network = segmented_array(cp1, cp2, trial, units)
            near = segment_weight(network, index + 2, units)
            far = segment_weight(network, index + 3, units)
            return near / far - ratio

        low, high = (cp2 * factor for factor in COUPLER_BRACKET)
        at_low, at_high = error(low), error(high)
        if at_low * at_high > 0:
            raise BridgeError(
                f"coupler Cc{index + 1}: no root between {low:.4g} F and {high:.4g} F "
                f"for ratio {ratio} (ratio error {at_low:.4g} and {at_high:.4g})")
        couplers[index] = brentq(error, low, high, xtol=cp2 * 1e-15, rtol=1e-14)
    return tuple(couplers)


# Split array of the project

def split_array(bits, m, unit, bridge, top_parasitic=0.0, lsb_parasitic=0.0):
    """MSB groups on top, LSB groups and termination behind the bridge, in F."""
    bits = _whole(bits, "bits", 1)
    m = _whole(m, "m", 1)
    if m > bits:
        raise BridgeError(f"m = {m} exceeds bits = {bits}")
    lsb_bits = bits - m
    top_parasitic = _parasitic(top_parasitic, "top_parasitic")
    lsb_parasitic = _parasitic(lsb_parasitic, "lsb_parasitic")
    if lsb_bits == 0 and bridge is not None:
        raise BridgeError(f"m = bits = {bits} leaves no LSB array, yet a bridge of {bridge!r} F is given")
    if lsb_bits == 0 and lsb_parasitic:
        raise BridgeError(f"m = bits = {bits} leaves no LSB node for a parasitic of {lsb_parasitic} F")
    if lsb_bits and bridge is None:
        raise BridgeError(f"bits = {bits} and m = {m} need a bridge capacitor")

    network = Network()
    for k in range(bits):
        name = f"b{k}"
        network.drive(name)
        if k >= lsb_bits:
            network.add(name, "top", unit * 2 ** (k - lsb_bits))
        else:
            network.add(name, "lsb", unit * 2 ** k)

    if lsb_bits:
        network.add("lsb", GROUND, unit)
        network.add("lsb", "top", bridge)
    if top_parasitic:
        network.add("top", GROUND, top_parasitic)
    if lsb_parasitic:
        network.add("lsb", GROUND, lsb_parasitic)
    return network


def weights(network, bits):
    """Step of the top node per volt on each group, group 0 first."""
    return [network.transfer(f"b{k}", "top") for k in range(bits)]


def nominal_bridge(bits, m, unit):
    """Bridge in F that makes the split array binary without parasitics."""
    bits = _whole(bits, "bits", 1)
    m = _whole(m, "m", 1)
    if m >= bits:
        raise BridgeError(f"bits = {bits} and m = {m} leave no LSB array to bridge")
    unit = _real(unit, "unit")
    if unit <= 0:
        raise BridgeError(f"unit: {unit} F is not positive")
    lsb_units = 2 ** (bits - m)
    return unit * lsb_units / (lsb_units - 1)


def solve_bridge(bits, m, unit, top_parasitic=0.0, lsb_parasitic=0.0):
    """Bridge in F that gives the largest LSB group half the smallest MSB group's weight."""
    nominal = nominal_bridge(bits, m, unit)
    lsb_bits = bits - m

    def error(bridge):
        network = split_array(bits, m, unit, bridge, top_parasitic, lsb_parasitic)
        below = network.transfer(f"b{lsb_bits - 1}", "top")
        above = network.transfer(f"b{lsb_bits}", "top")
        return below / above - HALF

    low, high = (nominal * factor for factor in BRIDGE_BRACKET)
    at_low, at_high = error(low), error(high)
    if at_low * at_high > 0:
        raise BridgeError(
            f"no bridge between {low:.4g} F and {high:.4g} F for bits = {bits}, m = {m}, "
            f"unit {unit:.4g} F, top parasitic {top_parasitic:.4g} F, "
            f"LSB parasitic {lsb_parasitic:.4g} F (ratio error {at_low:.4g} and {at_high:.4g})")
    return brentq(error, low, high, xtol=nominal * 1e-15, rtol=1e-14)

"""Hold leak through M1 and M1L"""

import math
from dataclasses import dataclass

from ..devices.tables import Curve

TOP, LSB = "top", "lsb"

# A full-scale sample ends the MSB cycles with both top plates at the same voltage, because
# the MSB weights sum to the attenuation. Decide such a tie as 0 so that rounding cannot
# flip the LSB cycles.
TIE = 1e-12


class LeakError(ValueError):
    """A conversion path or leak that cannot be computed."""


@dataclass(frozen=True)
class State:
    """Top and LSB node voltages held for a time; lsb is None without an LSB node."""

    top: float
    lsb: float
    seconds: float


@dataclass(frozen=True)
class Conversion:
    """The states of both sides from the sampling edge to the last bit, and the code."""

    bits: int
    m: int
    vrefp: float
    vrefm: float
    p: tuple
    n: tuple
    code: int


@dataclass(frozen=True)
class Leak:
    """Charge lost by each side, its top-plate step and the input-referred figure."""

    charge_p: tuple
    charge_n: tuple
    volts_p: float
    volts_n: float
    attenuation: float
    lsb: float

    @property
    def differential(self):
        """Input-referred change of the differential top-plate voltage, in V."""
        return (self.volts_p - self.volts_n) / self.attenuation

    @property
    def larger_side(self):
        return "p" if abs(self.volts_p) >= abs(self.volts_n) else "n"


def _real(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LeakError(f"{name}: expected a finite number, got {value!r}")
    return float(value)


def _whole(value, name, low, high=None):
    if isinstance(value, bool) or not isinstance(value, int):
        raise LeakError(f"{name}: expected a whole number, got {value!r}")
    if value < low:
        raise LeakError(f"{name}: {value} is below {low}")
    if high is not None and value > high:
        raise LeakError(f"{name}: {value} is above {high}")
    return value


def _references(vrefp, vrefm):
    vrefp, vrefm = _real(vrefp, "vrefp"), _real(vrefm, "vrefm")
    if vrefp <= vrefm:
        raise LeakError(f"vrefp {vrefp} V is not above vrefm {vrefm} V")
    return vrefp, vrefm


def _phase_times(phases):
    times = {}
    for name in ("hold", "msb", "bit"):
        if not hasattr(phases, name):
            raise LeakError(f"phases lack the time {name!r}")
        times[name] = _real(getattr(phases, name), f"phases.{name}")
        if times[name] <= 0:
            raise LeakError(f"phases.{name}: {times[name]} s is not positive")
    return times


def _check_split(network, bits, m):
    """Check that the network is a split array of bits groups with m of them on the top node."""
    bits = _whole(bits, "bits", 1)
    m = _whole(m, "m", 1, bits)
    groups = {f"b{k}": TOP if k >= bits - m else LSB for k in range(bits)}
    free = network.free_nodes()
    needed = [TOP] if m == bits else [TOP, LSB]
    for node in needed:
        if node not in free:
            raise LeakError(f"the array lacks the free node {node!r} for bits = {bits}, m = {m}")
    for name in groups:
        if name not in network.driven:
            raise LeakError(f"the array lacks the driven group {name!r}")

    # Match each group capacitor to its sub-array
    for a, b, _ in network.capacitors:
        for group, other in ((a, b), (b, a)):
            if group in groups and other != groups[group]:
                raise LeakError(f"group {group} sits on {other!r}, not on {groups[group]!r} "
                                f"as bits = {bits}, m = {m} need")
    return bits, m


def conversion_path(network, bits, m, vin_p, vin_n, vcm, vrefp, vrefm, phases):
    """Top and LSB node voltages of both sides from the sampling edge through the bit cycles.

    network is one side's split array. Voltages are in V and times in s. Bit k
    is 1 when the N side's top plate is above the P side's by more than TIE,
    which moves group k of the P side to vrefp and of the N side to vrefm.
    """
    bits, m = _check_split(network, bits, m)
    vin_p, vin_n, vcm = _real(vin_p, "vin_p"), _real(vin_n, "vin_n"), _real(vcm, "vcm")
    vrefp, vrefm = _references(vrefp, vrefm)
    times = _phase_times(phases)
    has_lsb = LSB in network.free_nodes()
    steps = [(network.transfer(f"b{k}", TOP),
              network.transfer(f"b{k}", LSB) if has_lsb else 0.0) for k in range(bits)]

    # Move the MSB bottom plates from the input to vcm
    nodes = {}
    for side, vin in (("p", vin_p), ("n", vin_n)):
        top = vcm + sum(steps[k][0] for k in range(bits - m, bits)) * (vcm - vin)
        lsb = vcm + sum(steps[k][1] for k in range(bits - m, bits)) * (vcm - vin)
        nodes[side] = [top, lsb]
    path = {side: [(*nodes[side], times["hold"])] for side in nodes}

    # Resolve the bits from the MSB down
    code = 0
    for k in reversed(range(bits)):
        bit = nodes["n"][0] - nodes["p"][0] > TIE
        code |= bit << k
        levels = {"p": vrefp, "n": vrefm} if bit else {"p": vrefm, "n": vrefp}
        seconds = times["msb"] if k == bits - 1 else times["bit"]
        for side, level in levels.items():
            nodes[side][0] += steps[k][0] * (level - vcm)
            nodes[side][1] += steps[k][1] * (level - vcm)
            path[side].append((*nodes[side], seconds))

    def states(side):
        return tuple(State(top, lsb if has_lsb else None, seconds)
                     for top, lsb, seconds in path[side])

    return Conversion(bits, m, vrefp, vrefm, states("p"), states("n"), code)


def _branches(branches, node):
    branches = list(branches)
    for item in branches:
        try:
            table, fingers = item
        except (TypeError, ValueError):
            raise LeakError(f"{node} branch {item!r} is not (off-current table, fingers)") from None
        if not isinstance(table, Curve) or table.unit != "amps":
            raise LeakError(f"{node} branch: {getattr(table, 'name', table)!r} "
                            f"is not an off-current table")
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 0:
            raise LeakError(f"{node} branch {table.name}: finger count {fingers!r} "
                            f"is not a whole number of zero or more")
    return branches


def _current(branches, volts):
    return sum(fingers * table.at(volts) for table, fingers in branches)


def lost_charge(path, branches_top, branches_lsb):
    """Charge in C that leaves the top node and the LSB node of one side over its states.

    Each branch is (off-current table of one finger, finger count). The table
    holds the current into the swept terminal, so a positive value drains the node.
    """
    branches_top = _branches(branches_top, TOP)
    branches_lsb = _branches(branches_lsb, LSB)
    path = list(path)
    if not path:
        raise LeakError("the path holds no state")

    top = lsb = 0.0
    for index, state in enumerate(path):
        seconds = _real(state.seconds, f"state {index} time")
        if seconds <= 0:
            raise LeakError(f"state {index}: time {seconds} s is not positive")
        top += _current(branches_top, _real(state.top, f"state {index} top")) * seconds
        if branches_lsb:
            if state.lsb is None:
                raise LeakError(f"state {index} has no LSB node for the LSB branches")
            lsb += _current(branches_lsb, _real(state.lsb, f"state {index} lsb")) * seconds
    return top, lsb


def lost_lsb(network, conversion, branches_top, branches_lsb):
    """The leak of both sides of a conversion, referred to the input in LSB of the converter."""
    bits, m = _check_split(network, conversion.bits, conversion.m)
    vrefp, vrefm = _references(conversion.vrefp, conversion.vrefm)
    has_lsb = LSB in network.free_nodes()

    # Turn the lost charge into a top-plate step per side
    per_top = network.charge_step(TOP, TOP)
    per_lsb = network.charge_step(LSB, TOP) if has_lsb else 0.0
    charges, volts = {}, {}
    for side in ("p", "n"):
        charges[side] = lost_charge(getattr(conversion, side), branches_top, branches_lsb)
        volts[side] = 0.0 - (charges[side][0] * per_top + charges[side][1] * per_lsb)

    attenuation = sum(network.transfer(f"b{k}", TOP) for k in range(bits - m, bits))
    step = 2 * (vrefp - vrefm) / 2 ** bits
    figure = abs(volts["p"] - volts["n"]) / attenuation / step
    return Leak(charges["p"], charges["n"], volts["p"], volts["n"], attenuation, figure)

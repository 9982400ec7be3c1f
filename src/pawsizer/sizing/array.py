"""Unit capacitor, split point and bridge"""

import math
from dataclasses import dataclass, field

from ..cells import GRID_NM, Mim
from ..layout.parasitics import plate_parasitics
from . import bridge as bridges
from .noise import input_noise
from .pick import largest

MAX_SIDE_NM = 30000

# Largest unit side, which leaves the bridge (a few percent larger) inside the MiM's range
MAX_UNIT_NM = 28000
UV = 1e-6


class SizingError(ValueError):
    """A specification that the sizing cannot meet, with the failing constraint."""


@dataclass(frozen=True)
class CornerLoad:
    """What a corner gives the array: its MiM data, temperature and switch junctions."""

    name: str
    temp: float
    mim: object
    top_junction: float
    lsb_junction: float


@dataclass
class CornerArray:
    """The array at one corner."""

    corner: str
    unit: float
    bridge: float
    top_parasitic: float
    lsb_parasitic: float
    sampled: float
    total: float
    weights: list
    noise: float = None

    @property
    def lsb_weight(self):
        """Top-node step of one LSB of the converter, per volt."""
        return self.weights[len(self.weights) - 1] / 2 ** (len(self.weights) - 1)

    def weights_lsb(self):
        return [weight / self.lsb_weight for weight in self.weights]


@dataclass
class Array:
    bits: int
    m: int
    unit: Mim
    bridge: Mim
    bridge_target: float
    corners: dict = field(default_factory=dict)

    @property
    def msb_units(self):
        return 2 ** self.m - 1

    @property
    def lsb_units(self):
        """Units behind the bridge, the termination unit included."""
        return 2 ** (self.bits - self.m)

    def group_units(self, k):
        lsb_bits = self.bits - self.m
        return 2 ** (k - lsb_bits) if k >= lsb_bits else 2 ** k

    def group_node(self, k):
        return "top" if k >= self.bits - self.m else "lsb"

    def bridge_error_lsb(self, corner):
        """Error of the LSB array's whole weight, in LSB of the converter."""
        state = self.corners[corner]
        lsb_bits = self.bits - self.m
        lsb = state.weights[lsb_bits] / 2 ** lsb_bits
        behind = sum(state.weights[:lsb_bits])
        return behind / lsb - (2 ** lsb_bits - 1)

    def msb_sigma_lsb(self, mismatch_um):
        """Sigma of the MSB transition in LSB, from the units' mismatch alone."""
        sigma = mismatch_um / math.sqrt(self.unit.w_um * self.unit.l_um)
        return sigma * 2 ** (self.m / 2) * 2 ** (self.bits - self.m)


def side_floor_nm(spec):
    """Smallest unit side that the MiM rules and the matching target allow."""
    capacitor = spec.capacitor
    matching = (capacitor.mismatch_um / capacitor.sigma) ** 2
    side_um = max(capacitor.min_side_um, math.sqrt(matching))
    return _grid_up(side_um * 1000)


def _grid_up(nm):
    return int(math.ceil(nm / GRID_NM - 1e-9)) * GRID_NM


def _square(nm):
    return Mim(nm, nm)


def bridge_side_nm(mim_data, farads):
    """Side of a square MiM of the given capacitance at one corner, on the grid."""
    area, edge, offset = mim_data.area, mim_data.edge, mim_data.offset

    # Solve area s^2 + 2 edge s + offset = C for the side s in um
    root = (-2 * edge + math.sqrt(4 * edge ** 2 + 4 * area * (farads - offset))) / (2 * area)
    nm = round(root * 1000 / GRID_NM) * GRID_NM
    if not 2000 <= nm <= MAX_SIDE_NM:
        raise SizingError(f"bridge: a square MiM of {farads * 1e15:.2f} fF has a side of "
                          f"{root:.3f} um, outside 2 to 30 um")
    return nm


def parasitics(unit, bridge, m, bits, load):
    """Parasitic capacitance of the top node and of the LSB node at one corner."""
    unit_top, _ = plate_parasitics(unit)
    bridge_top, bridge_bottom = plate_parasitics(bridge)
    top = (2 ** m - 1) * unit_top + bridge_top + load.top_junction
    lsb = 2 ** (bits - m) * unit_top + bridge_bottom + load.lsb_junction
    return top, lsb


def at_corner(bits, m, unit, bridge, load):
    """Capacitances, weights and noise of the array at one corner."""
    c_unit = load.mim.capacitance(unit.w_um, unit.l_um)
    c_bridge = load.mim.capacitance(bridge.w_um, bridge.l_um)
    top, lsb = parasitics(unit, bridge, m, bits, load)
    network = bridges.split_array(bits, m, c_unit, c_bridge, top, lsb)
    sampled = (2 ** m - 1) * c_unit
    total = network.capacitance("top")
    state = CornerArray(load.name, c_unit, c_bridge, top, lsb, sampled, total,
                        bridges.weights(network, bits))
    state.noise = input_noise(total, sampled, load.temp)
    return state


def design_bridge(bits, m, unit, nominal):
    """The bridge MiM for the nominal corner, with the parasitic of its own bottom plate."""
    c_unit = nominal.mim.capacitance(unit.w_um, unit.l_um)
    bridge = unit
    for _ in range(4):
        top, lsb = parasitics(unit, bridge, m, bits, nominal)
        target = bridges.solve_bridge(bits, m, c_unit, top, lsb)
        side = bridge_side_nm(nominal.mim, target)
        if _square(side) == bridge:
            break
        bridge = _square(side)
    return bridge, target


def build(bits, m, side_nm, loads, nominal):
    unit = _square(side_nm)
    bridge, target = design_bridge(bits, m, unit, loads[nominal])
    array = Array(bits, m, unit, bridge, target)
    for name, load in loads.items():
        array.corners[name] = at_corner(bits, m, unit, bridge, load)
    return array


def worst_noise(array, corners):
    """Corner and value of the largest predicted noise over the given corners."""
    return largest({name: array.corners[name].noise for name in corners}, "noise")


def smallest_side(bits, m, loads, nominal, corners, target, floor_nm):
    """Smallest grid side at or above the floor whose noise meets the target, or None."""
    needed = {name: loads[name] for name in (nominal, *corners)}

    def meets(side):
        return worst_noise(build(bits, m, side, needed, nominal), corners)[1] <= target

    # Shrink the upper end until its bridge fits the MiM's range
    high = MAX_UNIT_NM
    while True:
        try:
            if not meets(high):
                return None
            break
        except SizingError:
            high = int(high * 0.95) // GRID_NM * GRID_NM
            if high < floor_nm:
                raise
    low = floor_nm
    if meets(low):
        return low
    while high - low > GRID_NM:
        middle = (low + high) // 2 // GRID_NM * GRID_NM
        if middle in (low, high):
            break
        if meets(middle):
            high = middle
        else:
            low = middle
    return high


def nominal_corner(spec):
    """The typical corner nearest 27 C, where the bridge is solved."""
    typical = [c for c in spec.corners if c.process == "tt" and c.res == "typ" and c.cap == "typ"]
    if not typical:
        raise SizingError(f"{spec.limits}: no typical corner (tt, typical resistors and "
                          f"capacitors) to solve the bridge at")
    return min(typical, key=lambda corner: abs(corner.temp - 27)).name

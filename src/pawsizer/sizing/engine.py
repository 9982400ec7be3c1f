"""Sizing of the capacitor array and the drivers"""

from dataclasses import dataclass, field, replace

from ..cells import WIDTH_FLOOR_NM, load_cells
from ..layout.floorplan import group_slice_extent
from ..layout.mim import footprint_nm
from . import area as areas
from .array import (MAX_UNIT_NM, SizingError, CornerLoad, build, side_floor_nm,
                    smallest_side, worst_noise, UV)
from .drivers import taper
from .pick import largest

# Drawn switches whose gates the drivers load, by role
DRIVEN = ("m2", "m3", "m4_n", "m4_p", "m5", "m6", "m1_n", "m1_p")


@dataclass
class Constraint:
    name: str
    value: float
    limit: float
    unit: str
    sense: str = "max"
    binding: bool = False
    note: str = ""

    @property
    def margin(self):
        """Fraction of the limit left free, negative when the constraint fails."""
        if self.sense == "max":
            return (self.limit - self.value) / abs(self.limit)
        return (self.value - self.limit) / abs(self.limit)

    @property
    def met(self):
        return self.margin >= -1e-12


@dataclass
class Sizing:
    spec: object
    nominal: str
    array: object
    area: object
    candidates: dict
    constraints: list = field(default_factory=list)
    drivers: dict = field(default_factory=dict)
    cells: dict = field(default_factory=dict)
    unit_binding: str = ""


def nominal_corner(spec):
    """The typical corner nearest 27 C, where the bridge is solved."""
    typical = [c for c in spec.corners if c.process == "tt" and c.res == "typ" and c.cap == "typ"]
    if not typical:
        raise SizingError(f"{spec.limits}: no typical corner (tt, typical resistors and "
                          f"capacitors) to solve the bridge at")
    return min(typical, key=lambda corner: abs(corner.temp - 27)).name


def corner_loads(spec, devices, mim):
    """MiM data, temperature and M1, M1L junctions at every corner."""
    loads = {}
    for corner in spec.corners:
        junction = sum(devices.roles[role].fingers
                       * devices.role(corner.name, role).junction.at(spec.vcm)
                       for role in ("m1_n", "m1_p"))
        if corner.name not in mim:
            raise SizingError(f"no MiM data at {corner.name}")
        loads[corner.name] = CornerLoad(corner.name, corner.temp, mim[corner.name],
                                        junction, junction)
    return loads


def _floor_class(devices, kind):
    for item in devices.classes:
        if item.identity() == (kind, WIDTH_FLOOR_NM, 150):
            return item
    raise SizingError(f"no device data for the {kind}-channel floor class")


def size_drivers(spec, devices):
    """A tapered chain for the gate of every drawn switch, at the corner of the largest ratio."""
    chains = {}
    n_floor, p_floor = _floor_class(devices, "n"), _floor_class(devices, "p")
    floor_um = WIDTH_FLOOR_NM / 1000
    for role in DRIVEN:
        mos = devices.roles[role]
        ratios, inputs, loads = {}, {}, {}
        for corner in spec.corners:
            gate = devices.role(corner.name, role)
            loads[corner.name] = mos.fingers * max(gate.gate_on.values.max(),
                                                   gate.gate_off.values.max())
            n = devices.get(corner.name, n_floor).gate_on.values.max()
            p = devices.get(corner.name, p_floor).gate_on.values.max()
            inputs[corner.name] = (spec.drivers.n_um * n + spec.drivers.p_um * p) / floor_um
            ratios[corner.name] = loads[corner.name] / inputs[corner.name]
        corner, _ = largest(ratios, "driver load ratio")
        chains[role] = (corner, taper(loads[corner], inputs[corner], spec.drivers.fanout))
    return chains


def size(spec, devices, mim, progress=print):
    """Size the unit, the split point, the bridge and the drivers of a specification."""
    row = spec.row("noise.noise_uvrms")
    if row is None or row.high is None:
        raise SizingError(f"{spec.limits}: no row bounds noise.noise_uvrms")
    limit = row.high * UV
    target = limit * (1 - spec.noise_margin)
    loads = corner_loads(spec, devices, mim)
    nominal = nominal_corner(spec)
    floor = side_floor_nm(spec)
    progress(f"sizing: {spec.name}: noise at most {target / UV:.1f} uVrms at "
             f"{', '.join(row.corners)} ({row.high:g} uVrms less {spec.noise_margin:.0%}), "
             f"unit side at least {floor / 1000:g} um")

    # Find the smallest unit at each split point and keep the smallest arrays
    candidates = {}
    for m in range(1, spec.bits):
        try:
            side = smallest_side(spec.bits, m, loads, nominal, row.corners, target, floor)
        except SizingError as error:
            progress(f"sizing: m = {m}: {error}")
            continue
        if side is None:
            progress(f"sizing: m = {m}: no unit up to {MAX_UNIT_NM / 1000:g} um meets the "
                     f"noise target")
            continue
        array = build(spec.bits, m, side, loads, nominal)
        predicted = areas.predict(array, spec.area)
        candidates[m] = (array, predicted)
        progress(f"sizing: m = {m}: unit {side / 1000:g} um, "
                 f"{array.msb_units} + {array.lsb_units} units a side, "
                 f"arrays {predicted.arrays:.0f} um2")
    if not candidates:
        best = build(spec.bits, spec.bits - 1, MAX_UNIT_NM, loads, nominal)
        corner, noise = worst_noise(best, row.corners)
        raise SizingError(f"noise: no split point meets {target / UV:.1f} uVrms even with "
                          f"{MAX_UNIT_NM / 1000:g} um units (m = {spec.bits - 1} gives "
                          f"{noise / UV:.1f} uVrms at {corner})")
    m = min(candidates, key=lambda key: candidates[key][1].arrays)
    array, predicted = candidates[m]

    sizing = Sizing(spec, nominal, array, predicted, candidates)
    sizing.constraints = constraints(spec, sizing, row, limit, target, floor)
    for item in sizing.constraints:
        if not item.met:
            raise SizingError(f"{item.name}: {item.value:.4g} {item.unit} against "
                              f"{'at most' if item.sense == 'max' else 'at least'} "
                              f"{item.limit:.4g} {item.unit} (m = {m}, unit "
                              f"{array.unit.w_um:g} um){'; ' + item.note if item.note else ''}")
    progress(f"sizing: chose m = {m}, unit {array.unit.w_um:g} x {array.unit.l_um:g} um, "
             f"bridge {array.bridge.w_um:g} um, predicted area {predicted.total:.0f} um2")

    sizing.drivers = size_drivers(spec, devices)
    sizing.cells = cell_areas(spec, array)
    return sizing


def constraints(spec, sizing, row, limit, target, floor):
    array = sizing.array
    found = []
    for corner in row.corners:
        found.append(Constraint(f"noise at {corner}", array.corners[corner].noise / UV,
                                row.high, "uVrms", note=f"sized to {target / UV:.1f} uVrms"))
    worst, _ = worst_noise(array, row.corners)

    capacitor = spec.capacitor
    sigma = capacitor.mismatch_um / (array.unit.w_um * array.unit.l_um) ** 0.5
    found.append(Constraint("unit mismatch sigma", sigma * 100, capacitor.sigma * 100, "%"))
    found.append(Constraint("unit side", array.unit.w_um, capacitor.min_side_um, "um",
                            sense="min"))
    errors = {name: abs(array.bridge_error_lsb(name)) for name in array.corners}
    corner, error = largest(errors, "bridge error")
    found.append(Constraint(f"bridge error at {corner}", error, capacitor.bridge_lsb, "LSB"))

    predicted = sizing.area
    found.append(Constraint("arrays area", predicted.arrays, spec.area.arrays, "um2",
                            note="capacitor arrays with one dummy ring"))
    found.append(Constraint("guard ring area", predicted.guard_ring, spec.area.guard_ring,
                            "um2"))
    area_row = spec.row(f"{spec.name}.area_um2")
    if area_row is not None and area_row.high is not None:
        found.append(Constraint("block area", predicted.total, area_row.high, "um2",
                                note="switches, drivers and phase generator at their budget "
                                     "line until they are sized"))

    # Mark what set the unit side
    if array.unit.w_nm > floor:
        sizing.unit_binding = f"noise at {worst}"
        binding = f"noise at {worst}"
    elif floor > round(capacitor.min_side_um * 1000):
        sizing.unit_binding = "unit mismatch sigma"
        binding = "unit mismatch sigma"
    else:
        sizing.unit_binding = "unit side"
        binding = "unit side"
    for item in found:
        item.binding = item.name == binding
    return found


def cell_areas(spec, array):
    """Predicted bounding boxes of the cells drawn with the sized unit, in um2."""
    cells = load_cells(spec.cells)
    group = replace(cells.group_slice, unit=array.unit)
    width, height = footprint_nm(array.unit)
    slice_width, slice_height = group_slice_extent(group)
    return {"unitcap": width * height / 1e6, "group_slice": slice_width * slice_height / 1e6}

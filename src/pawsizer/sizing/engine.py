"""Sizing of the array, the switches and the drivers"""

from dataclasses import dataclass, field, replace

from ..cells import WIDTH_FLOOR_NM, GroupSlice, Inverter, Mos, Tgate
from ..layout.floorplan import group_slice_extent
from ..layout.mim import footprint_nm
from . import area as areas
from .array import (MAX_UNIT_NM, SizingError, CornerLoad, build, nominal_corner,
                    side_floor_nm, smallest_side, worst_noise, UV)
from .drivers import taper
from .pick import largest
from .switches import Counts, Models, Search, parallel

# First guess of M1's fingers, for the junctions on the top and LSB nodes
START = Counts(m1_n=8, m1_p=4, m2=16, m3=16, m4=8, m5=16, m6=16, reset=0.0)
ROUNDS = 3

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
    counts: object = None
    models: object = None
    bounds: dict = field(default_factory=dict)
    predicted: dict = field(default_factory=dict)
    rows: list = field(default_factory=list)
    bank: float = 0.0


def corner_loads(spec, devices, mim, counts=START):
    """MiM data, temperature and M1, M1L junctions at every corner."""
    loads = {}
    fingers = {"m1_n": counts.m1_n, "m1_p": counts.m1_p}
    for corner in spec.corners:
        junction = sum(number * devices.role(corner.name, role).junction.at(spec.vcm)
                       for role, number in fingers.items())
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


def size_drivers(spec, devices, sized):
    """A tapered chain for the gate of every sized switch, at the corner of the largest ratio.

    sized holds the MSB group's switches and M1 by role.
    """
    chains = {}
    n_floor, p_floor = _floor_class(devices, "n"), _floor_class(devices, "p")
    floor_um = WIDTH_FLOOR_NM / 1000
    for role in DRIVEN:
        mos = sized[role]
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


def size_array(spec, loads, progress=print):
    """The unit, the split point and the bridge with the least arrays area."""
    row = spec.row("noise.noise_uvrms")
    if row is None or row.high is None:
        raise SizingError(f"{spec.limits}: no row bounds noise.noise_uvrms")
    limit = row.high * UV
    target = limit * (1 - spec.noise_margin)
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
             f"bridge {array.bridge.w_um:g} um, arrays {predicted.arrays:.0f} um2")
    return sizing


def size_group_switches(search, start):
    """Finger counts of the input gate, the hold gate and the DAC switches.

    The drains of M4, M5 and M6 load the bottom plates that the input gate drives, and the
    input gate's drains load the hold and DAC steps, so the three are sized in turn until
    no count moves. The counts reached must not depend on the first guess.
    """
    counts = start
    for _ in range(ROUNDS):
        gated = search.gate(counts)
        search.progress(f"sizing: M2/M3 {gated.m2} + {gated.m3} fingers")
        stepped = search.dac(search.hold_gate(gated))
        search.progress(f"sizing: M4 {stepped.m4} + {stepped.m4}, M5 {stepped.m5}, "
                        f"M6 {stepped.m6} fingers")
        if stepped == counts:
            return counts
        counts = stepped
    raise SizingError(f"the input gate, hold gate and DAC switches do not settle in {ROUNDS} "
                      f"rounds (last M2/M3 {counts.m2} + {counts.m3}, M4 {counts.m4}, "
                      f"M5 {counts.m5}, M6 {counts.m6} fingers)")


def size_switches(models, start, progress=print, jobs=1, unmet=False):
    """Finger counts of every switch and the reset length."""
    search = Search(models, progress, jobs, unmet)
    counts = size_group_switches(search, start)
    counts = search.top_switch(counts)
    return counts, search.bounds


def size(spec, devices, mim, progress=print, jobs=1, unmet=False):
    """Size the array, the switches, the reset and the drivers of a specification.

    With unmet set, a row that the sized design misses is printed instead of stopping, and
    an M1 that nothing meets keeps the count that comes closest.
    """
    sizing = size_array(spec, corner_loads(spec, devices, mim, START), progress)
    models = Models(spec, devices, sizing.array)
    counts, bounds = size_switches(models, replace(START, reset=spec.phases.reset_min),
                                   progress, jobs, unmet)

    # Size the array again with the junctions of the sized M1, until neither moves
    predicted = None
    for _ in range(ROUNDS):
        again = size_array(spec, corner_loads(spec, devices, mim, counts), lambda line: None)
        if (again.array.m, again.array.unit, again.array.bridge) == \
                (sizing.array.m, sizing.array.unit, sizing.array.bridge):
            break
        progress(f"sizing: the sized M1 moves the array to a unit of "
                 f"{again.array.unit.w_um:g} um and a bridge of {again.array.bridge.w_um:g} um")
        sizing = again
        models = Models(spec, devices, sizing.array)
        sizing.counts, sizing.models = counts, models
        sizing.predicted = predicted = predict(models, counts, jobs)
        if all(row["met"] for row in row_figures(spec, sizing)):
            progress("sizing: the switches still meet every row on the new array")
            continue
        predicted = None
        counts, bounds = size_switches(models, counts, progress, jobs, unmet)
    else:
        raise SizingError(f"the array and M1 do not settle in {ROUNDS} rounds")

    sizing.counts, sizing.bounds, sizing.models = counts, bounds, models
    sized = models.devices_of(counts)
    sizing.drivers = size_drivers(spec, devices, sized)
    sizing.cells = cell_areas(spec, sizing)
    sizing.bank = slice_bank(spec, sizing)
    sizing.predicted = predicted or predict(models, counts, jobs)
    sizing.rows = row_figures(spec, sizing)
    for row in sizing.rows:
        progress(f"sizing: {row['row']} at {row['corner']}: {row['value']:.4g} {row['unit']}"
                 f" ({row['margin_text']})")
    failed = [row for row in sizing.rows if not row["met"]]
    if unmet:
        for row in failed:
            progress(f"sizing: unmet: {row['row']} at {row['corner']}: {row['value']:.4g} "
                     f"{row['unit']} against {row['limit_text']}")
    elif failed:
        row = failed[0]
        raise SizingError(f"{row['row']}: predicted {row['value']:.4g} {row['unit']} at "
                          f"{row['corner']} against {row['limit_text']}")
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
                                     "line until the top cell is drawn"))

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


def two_unit_slice(spec, sizing):
    """The group slice that the layout draws: the MSB sub-array's group of two units."""
    array = sizing.array
    switches = sizing.models.switches(sizing.counts)
    group = next(k for k in range(array.bits)
                 if array.group_node(k) == "top" and array.group_units(k) == 2)
    devices = switches.group(group)
    driver = Inverter(Mos.from_um("n", 1, spec.drivers.n_um, "drivers.n"),
                      Mos.from_um("p", 1, spec.drivers.p_um, "drivers.p"))
    return GroupSlice(m23=Tgate(devices["m2"], devices["m3"]),
                      m4=Tgate(devices["m4_n"], devices["m4_p"]), m5=devices["m5"],
                      m6=devices["m6"], driver=driver, unit=array.unit)


def slice_bank(spec, sizing):
    """Area in um2 of both sides' switches and drivers, drawn as one group slice a group.

    Each group is taken as the switch part of a group_slice with its own devices, which
    is what the cells draw today, and an LSB group with the floor input gate of a slice.
    The top cell may pack the bank more densely.
    """
    array = sizing.array
    switches = sizing.models.switches(sizing.counts)
    base = two_unit_slice(spec, sizing)
    width, _ = footprint_nm(array.unit)
    total = 0.0
    for k in range(array.bits):
        devices = switches.group(k)
        floor = {role: replace(spec.fingers[role], finger_nm=WIDTH_FLOOR_NM)
                 for role in ("m2", "m3")}
        devices = {**floor, **devices}
        group = replace(base, m23=Tgate(devices["m2"], devices["m3"]),
                        m4=Tgate(devices["m4_n"], devices["m4_p"]), m5=devices["m5"],
                        m6=devices["m6"], units=1)
        slice_width, slice_height = group_slice_extent(group)
        total += (slice_width - width) * slice_height / 1e6
    return 2 * total


def cell_areas(spec, sizing):
    """Predicted bounding boxes of the unit and the group slice, in um2."""
    width, height = footprint_nm(sizing.array.unit)
    slice_width, slice_height = group_slice_extent(two_unit_slice(spec, sizing))
    return {"unitcap": width * height / 1e6, "group_slice": slice_width * slice_height / 1e6}


# Predicted figures

def _corner_figures(models, counts, name):
    spec = models.spec
    tones = spec.tones
    settled = models.settling(name, counts)
    figures = {
        "settling.error_lsb": settled.error_lsb,
        "settling.top_high_v": settled.high,
        "settling.top_low_v": settled.low,
        "settling.cases": {case: error for case, (error, _, _) in settled.cases.items()},
        "msb.error_lsb": models.msb(name, counts),
        "hold.settle_lsb": models.hold(name, counts),
        "hold.lost_lsb": models.leak(name, counts),
    }
    span, offset = models.pedestal(name, counts, settled)
    figures["pedestal.span_mv"] = span * 1e3
    figures["pedestal.offset_mv"] = offset * 1e3
    for bench, bin_ in zip(("thd", "thd490"), tones.bins):
        figures[f"{bench}.thd_dbc"] = models.thd(name, counts, bin_ * spec.rate / tones.samples)
    return figures


def predict(models, counts, jobs=1):
    """Every predicted figure at every corner."""
    names = [corner.name for corner in models.spec.corners]
    found = parallel(lambda name: _corner_figures(models, counts, name), names, jobs)
    predicted = dict(zip(names, found))
    for name, state in models.array.corners.items():
        predicted[name]["noise.noise_uvrms"] = state.noise / UV
    return predicted


def _peak(figures, row):
    """The top-plate extreme nearer its bound."""
    high, low = figures["settling.top_high_v"], figures["settling.top_low_v"]
    return high if (row.high - high) <= (low - row.low) else low


def row_figures(spec, sizing):
    """The predicted figure of every row at each of its corners, with its margin."""
    found = []
    area = sizing.area.total
    for row in spec.rows:
        # Judge the area once, and a mismatch row at the nominal corner without mismatch
        corners = row.corners
        if row.figure == f"{spec.name}.area_um2":
            found.append(_row(row, "layout", area))
            continue
        if row.samples:
            corners = [sizing.nominal]
        for corner in corners:
            if row.figure == "settling.top_peak_v":
                value = _peak(sizing.predicted[corner], row)
            elif row.figure in sizing.predicted.get(corner, {}):
                value = sizing.predicted[corner][row.figure]
            else:
                raise SizingError(f"{spec.limits}: row {row.name} judges {row.figure}, which "
                                  f"the engine does not predict")
            found.append(_row(row, corner, value))
    return found


def _row(row, corner, value):
    value = float(value)
    margins = []
    if row.high is not None:
        margins.append(row.high - value)
    if row.low is not None:
        margins.append(value - row.low)
    slack = float(min(margins))
    if row.unit == "dBc":
        text = f"{slack:.1f} dB"
    else:
        span = max(abs(row.high if row.high is not None else row.low), 1e-30)
        text = f"{slack / span * 100:.1f} %"
    limits = []
    if row.low is not None:
        limits.append(f"at least {row.low:g}")
    if row.high is not None:
        limits.append(f"at most {row.high:g}")
    return {"row": row.name, "figure": row.figure, "corner": corner, "value": value,
            "unit": row.unit, "low": row.low, "high": row.high, "stretch": row.stretch,
            "samples": row.samples, "slack": slack, "margin_text": text,
            "limit_text": f"{' and '.join(limits)} {row.unit}",
            "met": bool(slack >= 0 or row.stretch)}

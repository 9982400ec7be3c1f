"""Switch widths from the dynamics"""

import math
import multiprocessing
from dataclasses import dataclass, field, replace

from ..cells import Mos
from ..devices.resistance import on_resistance
from ..layout.parasitics import plate_parasitics
from . import bridge as bridges
from .array import SizingError, nominal_corner
from .block import GROUP_ROLES, LSB_ROLES, Corner, Switches, attenuation
from .delays import reset_delay
from .distortion import tracking_thd
from .leak import conversion_path, lost_lsb
from .msb import dac_step, hold_error, msb_error
from .pedestal import side_step
from .scaling import scale
from .settling import acquisition
from .soft import gate_load, soft
from .transient import OutsideTables

MAX_FINGERS = 400
RESET_STEP = 5e-9

# Finger ratios of the input gate tried, PMOS fingers per NMOS finger
GATE_RATIOS = (0.25, 0.5, 1.0, 2.0)

# Points a tone period in the searches; the reported figures use the module's default
SEARCH_POINTS = 1024


@dataclass(frozen=True)
class Counts:
    """Finger counts of M1 (and M1L) and of the MSB group's switches, and the reset."""

    m1_n: int
    m1_p: int
    m2: int
    m3: int
    m4: int
    m5: int
    m6: int
    reset: float


@dataclass
class Settling:
    """Settling figures of one corner."""

    error_lsb: float
    high: float
    low: float
    cases: dict = field(default_factory=dict)


class Models:
    """The corners of a sized array, with the tables of every device class."""

    def __init__(self, spec, devices, array):
        self.spec, self.devices, self.array = spec, devices, array
        _, bottom = plate_parasitics(array.unit)
        self._soft = {}
        if devices.build is None:
            raise SizingError("the device data name no build folder, where the reset stage of "
                              "the phase generator is characterised")
        self.delays = reset_delay(spec, devices.build, progress=lambda line: None)
        self.nominal = nominal_corner(spec)
        self.corners = {}
        for corner in spec.corners:
            state = array.corners[corner.name]
            self.corners[corner.name] = Corner(
                corner.name, spec.vdd, spec.vcm, spec.vrefp, spec.vrefm, array.bits, array.m,
                state.unit, state.bridge, state.top_parasitic, state.lsb_parasitic, bottom,
                self.tables, spec.package)

    def tables(self, corner, mos):
        for item in self.devices.classes:
            if item.identity() == (mos.kind, mos.finger_nm, mos.length_nm):
                return self.devices.get(corner, item)
        raise SizingError(f"no device data for a {mos.kind}-channel finger of "
                          f"{mos.finger_um:g} um at L = {mos.length_um:g} um")

    def devices_of(self, counts):
        """The MSB group's devices and M1, by role."""
        fingers = self.spec.fingers
        found = {}
        for role, number in (("m1_n", counts.m1_n), ("m1_p", counts.m1_p), ("m2", counts.m2),
                             ("m3", counts.m3), ("m4_n", counts.m4), ("m4_p", counts.m4),
                             ("m5", counts.m5), ("m6", counts.m6)):
            if not 1 <= number <= MAX_FINGERS:
                raise SizingError(f"{role}: {number} fingers is outside 1 to {MAX_FINGERS}")
            found[role] = replace(fingers[role], fingers=number)
        return found

    def switches(self, counts):
        devices = self.devices_of(counts)
        array = self.array
        msb_units = array.group_units(array.bits - 1)
        groups = {}
        for k in range(array.bits):
            ratio = array.group_units(k) / msb_units
            roles = GROUP_ROLES if array.group_node(k) == "top" else LSB_ROLES
            groups[k] = {role: scale(devices[role], ratio) for role in roles}
        return Switches(devices["m1_n"], devices["m1_p"], groups, counts.reset)

    def soft(self, counts):
        """The soft turn-on devices of the input gate, and their edges at every corner."""
        key = (counts.m2, counts.m3)
        if key not in self._soft:
            switches = self.switches(counts)
            loads = {}
            for name, corner in self.corners.items():
                loads[name] = {role: sum(gate_load(self.tables(name, switches.group(k)[role]),
                                                   switches.group(k)[role].fingers)
                                         for k in corner.msb_groups())
                               for role in ("m2", "m3")}
            names = list(self.corners)
            pull_up = {name: self.devices.role(name, "inverter_p").drive for name in names}
            pull_down = {name: self.devices.role(name, "inverter_n").drive for name in names}
            self._soft[key] = soft(self.spec, names, loads, pull_up, pull_down)
        return self._soft[key]

    def resets(self, reset):
        """The phase generator's reset at every corner when it lasts `reset` at the nominal one."""
        length = self.delays.length_for(self.nominal, reset)
        return {name: self.delays.at(name, length) for name in self.corners}

    def reset_length(self, reset):
        """Capacitor length (um) of the reset stage for a nominal reset."""
        return self.delays.length_for(self.nominal, reset)

    def tracking(self, name, counts):
        """The switches of one corner, with that corner's reset and input-gate edges."""
        return replace(self.switches(counts), reset=self.resets(counts.reset)[name],
                       edges=self.soft(counts).edges[name])

    # Figures of one corner

    def thd(self, name, counts, frequency, points=None):
        spec, corner = self.spec, self.corners[name]
        switches = self.switches(counts)
        swing = spec.tones.amplitude / 4
        groups = []
        for k in corner.msb_groups():
            group = switches.group(k)
            branches = [(self.tables(name, group[role]).ron, group[role].fingers)
                        for role in ("m2", "m3")]
            volts, ohms = on_resistance(branches, spec.vcm - swing, spec.vcm + swing, curve=True)
            farads = corner.units(k) * corner.unit + corner.bottom(switches, [k])
            groups.append((volts, ohms, farads))
        options = {"points": points} if points else {}
        return tracking_thd(groups, spec.vcm, spec.tones.amplitude, frequency, **options).thd_dbc

    def gate_bound(self, name, counts, error):
        """Time constant of the MSB group through the worst on-resistance over the input range,
        against the track left after the longest reset, as a fraction (at most 1 to meet).
        """
        spec, corner = self.spec, self.corners[name]
        switches = self.switches(counts)
        k = corner.msb_groups()[0]
        group = switches.group(k)
        branches = [(self.tables(name, group[role]).ron, group[role].fingers)
                    for role in ("m2", "m3")]
        ohms = on_resistance(branches, spec.vrefm, spec.vrefp)
        farads = corner.units(k) * corner.unit + corner.bottom(switches, [k])
        step = (spec.vrefp - spec.vrefm) / 2
        needed = ohms * farads * math.log(step / error)
        return needed / (spec.phases.track - spec.phases.reset_max)

    def settling_cases(self):
        """Steps of each side from the opposite reference, hardest first."""
        spec = self.spec
        peak = spec.peak_input / 2
        return {
            "full scale": ((spec.vrefm, spec.vrefp), (spec.vrefp, spec.vrefm)),
            "gate peak": ((spec.vrefm, spec.vcm + peak), (spec.vrefp, spec.vcm - peak)),
        }

    def settling(self, name, counts, only=None, track=None):
        spec, corner = self.spec, self.corners[name]
        switches = self.tracking(name, counts)
        cases = self.settling_cases()
        track = spec.phases.track if track is None else track
        found, high, low, worst = {}, -math.inf, math.inf, 0.0
        for case, (positive, negative) in cases.items():
            if only is not None and case not in only:
                continue
            rising = acquisition(corner, switches, *positive, track, pin="vinp")
            falling = acquisition(corner, switches, *negative, track, pin="vinn")
            error = abs(rising.error - falling.error) / spec.lsb
            found[case] = (error, rising, falling)
            worst = max(worst, error)
            high = max(high, rising.high, falling.high)
            low = min(low, rising.low, falling.low)
        return Settling(worst, high, low, found)

    def settling_time(self, name, counts, case, limit, resolution=0.5e-9):
        """Shortest track (s) after which a settling case is within `limit` LSB."""
        if case not in self.settling_cases():
            raise SizingError(f"no settling case {case!r}")

        def error(track):
            return self.settling(name, counts, only=(case,), track=track).error_lsb

        low, high = self.resets(counts.reset)[name] + resolution, self.spec.phases.track
        while error(high) > limit:
            low, high = high, 2 * high
            if high > 100 * self.spec.phases.track:
                raise SizingError(f"{case} at {name} does not settle within {limit} LSB")
        if error(low) <= limit:
            return low
        while high - low > resolution:
            middle = (low + high) / 2
            if error(middle) > limit:
                low = middle
            else:
                high = middle
        return high

    def leak(self, name, counts):
        spec, array = self.spec, self.array
        state = array.corners[name]
        network = bridges.split_array(array.bits, array.m, state.unit, state.bridge,
                                      state.top_parasitic, state.lsb_parasitic)
        conversion = conversion_path(network, array.bits, array.m, spec.vrefp, spec.vrefm,
                                     spec.vcm, spec.vrefp, spec.vrefm, spec.phases)
        devices = self.devices_of(counts)
        branches = [(self.tables(name, devices[role]).off, devices[role].fingers)
                    for role in ("m1_n", "m1_p")]
        return lost_lsb(network, conversion, branches, branches).lsb

    def hold(self, name, counts):
        return hold_error(self.corners[name], self.switches(counts),
                          self.spec.phases.hold) / self.spec.lsb

    def msb(self, name, counts, ideal=False):
        return msb_error(self.corners[name], self.switches(counts), self.spec.phases.msb,
                         ideal) / self.spec.lsb

    def pedestal(self, name, counts, settled):
        """Top-plate step of each side as M1 opens, and the span over the settling cases."""
        spec, corner = self.spec, self.corners[name]
        devices = self.devices_of(counts)
        curves = [(self.tables(name, devices[role]).charge, devices[role].fingers)
                  for role in ("m1_n", "m1_p")]
        farads = self.array.corners[name].total
        gain = attenuation(corner)
        steps = []
        for _, rising, falling in settled.cases.values():
            positive = side_step(curves, rising.top, farads)
            negative = side_step(curves, falling.top, farads)
            steps.append((positive - negative) / gain)
        offset = side_step(curves, spec.vcm, farads)
        return max(steps) - min(steps), offset


def first_passing(test, low, high):
    """Least whole count in low..high that passes, found by doubling and then halving.

    Counts are tried from the bottom up, so a test that fails again at large counts (such
    as the MSB step, whose switch drains load the other groups) still finds its least
    passing count. None when nothing up to high passes.
    """
    failed, count = low - 1, low
    while not test(count):
        failed = count
        if count >= high:
            return None
        count = min(high, 2 * count)
    while count - failed > 1:
        middle = (failed + count) // 2
        if test(middle):
            count = middle
        else:
            failed = middle
    return count


@dataclass
class Bound:
    """What set one device: the constraint, its corner and the count it asked for."""

    device: str
    constraint: str
    corner: str
    fingers: int


_TASK = None


def _run(item):
    return _TASK(item)


def parallel(task, items, jobs):
    """task over items on `jobs` forked workers, in order.

    The workers are forked after task is set, so task may be any callable and only the
    items and results cross between processes.
    """
    global _TASK
    items = list(items)
    if jobs <= 1 or len(items) <= 1:
        return [task(item) for item in items]
    _TASK = task
    try:
        with multiprocessing.get_context("fork").Pool(min(jobs, len(items))) as pool:
            return pool.map(_run, items, chunksize=1)
    finally:
        _TASK = None


class Search:
    """Finger counts from the rows of a specification, corner by corner."""

    def __init__(self, models, progress=print, jobs=1, unmet=False):
        self.models, self.spec, self.progress = models, models.spec, progress
        self.jobs = jobs
        self.unmet = unmet
        self.names = [corner.name for corner in self.spec.corners]
        self.bounds = {}
        margins = self.spec.margins
        self.settle_target = self._limit("settling.error_lsb") * (1 - margins.settling)
        self.msb_target = self._limit("msb.error_lsb") * (1 - margins.msb)
        self.leak_target = self._limit("hold.lost_lsb") * (1 - margins.leak)
        self.thd_target = self._limit("thd.thd_dbc") + 20 * math.log10(1 - margins.thd)
        self.gate_error = self.settle_target * self.spec.lsb / 2
        row = self.spec.row("settling.top_peak_v")
        if row is None or row.low is None or row.high is None:
            raise SizingError(f"{self.spec.limits}: no row bounds settling.top_peak_v")
        vcm = self.spec.vcm
        self.peak_high = vcm + (row.high - vcm) * (1 - margins.settling)
        self.peak_low = vcm - (vcm - row.low) * (1 - margins.settling)

    def _limit(self, figure):
        row = self.spec.row(figure)
        if row is None or row.high is None:
            raise SizingError(f"{self.spec.limits}: no row bounds {figure}")
        return row.high

    def worst(self, ratio, count):
        values = dict(zip(self.names, parallel(lambda name: ratio(name, count), self.names,
                                               self.jobs)))
        return max(values, key=values.get)

    def failing(self, ratio, count, skip):
        names = [name for name in self.names if name != skip]
        values = parallel(lambda name: ratio(name, count), names, self.jobs)
        return [name for name, value in zip(names, values) if value > 1]

    def least(self, ratio, start, low=1, high=MAX_FINGERS, corner=None):
        """Least count whose ratio(corner, count) is at most 1 at every corner.

        The search runs at `corner`, or at the corner that is worst at `start`, then checks
        every corner and repeats at a corner that fails. Returns the count and the corner
        that set it.
        """
        if corner is None:
            corner = self.worst(ratio, start)
        while True:
            count = first_passing(lambda c: ratio(corner, c) <= 1, low, high)
            if count is None:
                return None, corner
            failed = self.failing(ratio, count, corner)
            if not failed:
                return count, corner
            corner, low = failed[0], count

    # Input gate M2/M3

    def gate(self, counts):
        spec, models = self.spec, self.models
        frequency = spec.tones.bins[0] * spec.rate / spec.tones.samples
        best, corner = None, None
        for ratio in GATE_RATIOS:
            def thd(name, n, ratio=ratio):
                trial = replace(counts, m2=n, m3=max(1, round(ratio * n)))
                figure = models.thd(name, trial, frequency, SEARCH_POINTS)
                return 10 ** ((figure - self.thd_target) / 20)

            n, corner = self.least(thd, 16, 1, MAX_FINGERS // 2, corner)
            if n is None:
                self.progress(f"sizing: an input gate of {ratio:g} PMOS fingers an NMOS "
                              f"finger misses {self.thd_target:.1f} dBc at {corner}")
                continue
            p = max(1, round(ratio * n))
            width = n * spec.fingers["m2"].finger_um + p * spec.fingers["m3"].finger_um
            self.progress(f"sizing: input gate {n} + {p} fingers ({width:g} um), THD set at "
                          f"{corner}")
            if best is None or width < best[0]:
                best = (width, n, p, corner)
        if best is None:
            raise SizingError(f"thd: no input gate up to {MAX_FINGERS} fingers meets "
                              f"{self.thd_target:.1f} dBc")
        _, n, p, corner = best
        self.bounds["m2, m3"] = Bound("m2, m3", "thd", corner, n)

        # Raise both halves together until the gate's own settling bound is met
        def bound(name, factor):
            return models.gate_bound(name, replace(counts, m2=n * factor, m3=p * factor),
                                     self.gate_error)

        factor, corner = self.least(bound, 1, 1, MAX_FINGERS // max(n, p))
        if factor is None:
            raise SizingError(f"settling: no input gate settles within the track at {corner}")
        if factor > 1:
            self.bounds["m2, m3"] = Bound("m2, m3", "settling bound of the input gate",
                                          corner, n * factor)
        return replace(counts, m2=n * factor, m3=p * factor)

    # Hold gate M4 and the DAC switches M5, M6

    def hold_gate(self, counts):
        models = self.models

        def hold(name, count):
            return models.hold(name, replace(counts, m4=count)) / self.msb_target

        def back(name, count):
            return models.msb(name, replace(counts, m4=count), ideal=True) / (self.msb_target / 2)

        held, hold_corner = self.least(hold, counts.m4)
        if held is None:
            raise SizingError(f"hold: no M4 up to {MAX_FINGERS} fingers settles within "
                              f"{self.msb_target:.3g} LSB at {hold_corner}")
        returned, back_corner = self.least(back, counts.m4)
        if returned is None:
            raise SizingError(f"msb: no M4 up to {MAX_FINGERS} fingers returns the other "
                              f"groups within {self.msb_target / 2:.3g} LSB at {back_corner}")
        if held >= returned:
            self.bounds["m4"] = Bound("m4", "hold settling", hold_corner, held)
        else:
            self.bounds["m4"] = Bound("m4", "return of the MSB step", back_corner, returned)
        return replace(counts, m4=max(held, returned))

    def dac(self, counts):
        found = {}
        for role, direction in (("m5", "up"), ("m6", "down")):
            def step(name, count, role=role, direction=direction):
                corner = self.models.corners[name]
                trial = self.models.switches(replace(counts, **{role: count}))
                error = dac_step(corner, trial, direction, self.spec.phases.msb)
                return abs(error) / self.spec.lsb / (self.msb_target / 2)

            count, corner = self.least(step, getattr(counts, role))
            if count is None:
                raise SizingError(f"msb: no {role.upper()} up to {MAX_FINGERS} fingers settles "
                                  f"within {self.msb_target / 2:.3g} LSB a side at {corner}")
            self.bounds[role] = Bound(role, "MSB step", corner, count)
            found[role] = count
        return replace(counts, **found)

    # Top-plate switch M1 and the reset

    def _settling(self, name, counts):
        """Worst of the settling error and the top-plate peak, against their targets.

        The cases run hardest first and the first one past its target ends the check.
        """
        worst = 0.0
        vcm = self.spec.vcm
        for case in self.models.settling_cases():
            try:
                figure = self.models.settling(name, counts, [case])
            except OutsideTables:
                return math.inf
            worst = max(worst, figure.error_lsb / self.settle_target,
                        (figure.high - vcm) / (self.peak_high - vcm),
                        (vcm - figure.low) / (vcm - self.peak_low))
            if worst > 1:
                break
        return worst

    def _m1(self, name, counts):
        leak = self.models.leak(name, counts) / self.leak_target
        return leak if leak > 1 else max(leak, self._settling(name, counts))

    def top_switch(self, counts):
        spec = self.spec
        resets = []
        reset = spec.phases.reset_min
        while reset <= spec.phases.reset_max * (1 + 1e-9):
            if self._reset_fits(reset):
                resets.append(reset)
            reset += RESET_STEP
        if not resets:
            raise SizingError(f"reset: no nominal reset in {RESET_STEP * 1e9:g} ns steps keeps "
                              f"the phase generator's reset within "
                              f"{spec.phases.reset_min * 1e9:g} to "
                              f"{spec.phases.reset_max * 1e9:g} ns at every corner")
        middle = resets[len(resets) // 2]

        def joint(name, n):
            return self._m1(name, replace(counts, m1_n=n, m1_p=max(1, n // 2), reset=middle))

        corner = self.worst(joint, counts.m1_n)
        while True:
            # Grow both halves together at a middle reset
            n = first_passing(lambda c: joint(corner, c) <= 1, 1, MAX_FINGERS)
            if n is None:
                text = (f"settling: no M1 up to {MAX_FINGERS} fingers settles within "
                        f"{self.settle_target:.3g} LSB with the top plate inside "
                        f"{self.peak_low:.2f} to {self.peak_high:.2f} V at {corner}")
                if not self.unmet:
                    raise SizingError(text)

                # Keep the count that comes closest, on a doubling grid
                grid = sorted({*(2 ** power for power in range(9)), MAX_FINGERS})
                scores = parallel(lambda c: joint(corner, c), grid, self.jobs)
                n = grid[min(range(len(grid)), key=lambda index: scores[index])]
                current = replace(counts, m1_n=n, m1_p=max(1, n // 2), reset=middle)
                self.progress(f"{text}; unmet, keeping the closest, {n} + {current.m1_p} "
                              f"fingers")
                break
            current = replace(counts, m1_n=n, m1_p=max(1, n // 2), reset=middle)

            # Take the best reset, then trim each half
            scores = dict(zip(resets, parallel(
                lambda reset: self._m1(corner, replace(current, reset=reset)), resets,
                self.jobs)))
            current = replace(current, reset=min(scores, key=scores.get))
            for role in ("m1_p", "m1_n"):
                count = first_passing(lambda c, role=role: self._m1(
                    corner, replace(current, **{role: c})) <= 1, 1, getattr(current, role))
                current = replace(current, **{role: count})
            self.progress(f"sizing: M1 {current.m1_n} + {current.m1_p} fingers at a "
                          f"{current.reset * 1e9:g} ns reset, set at {corner}")

            # Check every corner and search again at one that fails
            failed = self.failing(lambda name, _: self._m1(name, current), None, corner)
            if not failed:
                break
            corner = failed[0]
            counts = replace(counts, m1_n=current.m1_n)
        self.bounds["m1"] = Bound("m1, m1l, reset", self._m1_binding(corner, current), corner,
                                  current.m1_n)
        return current

    def _reset_fits(self, reset):
        """True when the generator's reset stays within the phase limits at every corner."""
        phases = self.spec.phases
        try:
            found = self.models.resets(reset)
        except SizingError:
            return False
        return all(phases.reset_min * (1 - 1e-9) <= value <= phases.reset_max * (1 + 1e-9)
                   for value in found.values())

    def _m1_binding(self, name, counts):
        """Name the target that the sized M1 comes closest to at its corner."""
        figure = self.models.settling(name, counts)
        vcm = self.spec.vcm
        ratios = {
            "settling": figure.error_lsb / self.settle_target,
            "top-plate peak": max((figure.high - vcm) / (self.peak_high - vcm),
                                  (vcm - figure.low) / (vcm - self.peak_low)),
            "hold leak": self.models.leak(name, counts) / self.leak_target,
        }
        return max(ratios, key=ratios.get)

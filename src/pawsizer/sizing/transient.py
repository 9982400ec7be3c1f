"""Switched-capacitor transients"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.linalg import expm

GROUND = "0"

# Tolerances of the large-signal integration, in V and A
RELATIVE = 1e-6
VOLTS = 1e-7
AMPS = 1e-9


class TransientError(ValueError):
    """A circuit that cannot be built or integrated."""


class OutsideTables(TransientError):
    """A node that left the voltage range of the device tables."""


@dataclass(frozen=True)
class Switch:
    """Fingers of one device class between nodes a and b, from a drain-current table.

    The table holds the current into the swept terminal of one finger whose other
    terminal sits on the table's level. Between any two nodes the current from a to b
    is taken as fingers (T(va) - T(vb)), which is exact when either node is on the level
    and is the gradual-channel difference otherwise.
    """

    a: str
    b: str
    table: object
    fingers: int
    ramp: float = 0.0

    def current(self, va, vb):
        volts, amps = self.table.volts, self.table.values
        for value in (va, vb):
            if not volts[0] - 1e-9 <= value <= volts[-1] + 1e-9:
                raise OutsideTables(f"{self.a}-{self.b}: {value:.4g} V is outside the "
                                     f"{self.table.name} table ({volts[0]:g} to "
                                     f"{volts[-1]:g} V)")
        return self.fingers * (np.interp(va, volts, amps) - np.interp(vb, volts, amps))

    def currents(self, va, vb):
        """current(v, vb) for every v of the array va, refused where current() would be."""
        volts, amps = self.table.volts, self.table.values
        low, high = volts[0] - 1e-9, volts[-1] + 1e-9
        outside = ~((va >= low) & (va <= high))
        if not low <= vb <= high:
            return self.current(va[0], vb)
        if outside.any():
            return self.current(va[int(np.argmax(outside))], vb)
        return self.fingers * (np.interp(va, volts, amps) - np.interp(vb, volts, amps))

    def chord(self, low, high, level):
        """Least chord conductance from a node at `level` to one anywhere in low..high."""
        volts = np.linspace(low, high, 201)
        volts = volts[np.abs(volts - level) > 1e-4]
        if not len(volts):
            raise TransientError(f"{self.a}-{self.b}: empty chord window")
        return float(np.min([self.current(level, v) / (level - v) for v in volts]))


@dataclass(frozen=True)
class Inductor:
    """A source behind a series resistance and inductance, feeding a free node."""

    source: str
    node: str
    henries: float
    ohms: float


class Circuit:
    """Free nodes joined by capacitors, switches and package branches to fixed sources."""

    def __init__(self):
        self.fixed = {GROUND: 0.0}
        self.free = {}
        self.capacitors = []
        self.switches = []
        self.inductors = []

    def source(self, name, volts):
        self._new(name)
        self.fixed[name] = float(volts)

    def node(self, name, volts):
        self._new(name)
        self.free[name] = float(volts)

    def capacitor(self, a, b, farads):
        self._known(a, b)
        if not (math.isfinite(farads) and farads > 0):
            raise TransientError(f"capacitor {a}-{b}: {farads!r} F is not positive")
        self.capacitors.append((a, b, float(farads)))

    def switch(self, a, b, table, fingers, ramp=0.0):
        """Fingers of a device class between a and b.

        ramp is the time (s) over which the switch turns on from the start of the
        integration, its fingers growing linearly from none, as its gate edge crosses
        from the threshold to the rail; zero closes it at once.
        """
        self._known(a, b)
        if isinstance(fingers, bool) or not isinstance(fingers, (int, float)) \
                or not math.isfinite(fingers) or fingers < 0:
            raise TransientError(f"switch {a}-{b}: finger count {fingers!r}")
        if isinstance(ramp, bool) or not isinstance(ramp, (int, float)) \
                or not math.isfinite(ramp) or ramp < 0:
            raise TransientError(f"switch {a}-{b}: ramp {ramp!r} s")
        if fingers:
            self.switches.append(Switch(a, b, table, fingers, float(ramp)))

    def package(self, source, node, henries, ohms):
        self._known(source, node)
        if source not in self.fixed or node not in self.free:
            raise TransientError(f"package {source}-{node}: needs a source and a free node")
        self.inductors.append(Inductor(source, node, float(henries), float(ohms)))

    def _new(self, name):
        if not isinstance(name, str) or not name or name in self.fixed or name in self.free:
            raise TransientError(f"node {name!r} is not new")

    def _known(self, *names):
        for name in names:
            if name not in self.fixed and name not in self.free:
                raise TransientError(f"unknown node {name!r}")

    def names(self):
        return list(self.free)

    def maxwell(self):
        """Capacitance matrix of the free nodes, fixed nodes held."""
        index = {name: i for i, name in enumerate(self.free)}
        matrix = np.zeros((len(index), len(index)))
        for a, b, farads in self.capacitors:
            for here, there in ((a, b), (b, a)):
                if here in index:
                    matrix[index[here], index[here]] += farads
                    if there in index:
                        matrix[index[here], index[there]] -= farads
        if np.any(np.diag(matrix) <= 0):
            empty = [name for name, i in index.items() if matrix[i, i] <= 0]
            raise TransientError(f"node {empty[0]!r} has no capacitance")
        return matrix

    def charges(self, volts):
        """Charge on every free node (sum over its capacitors), fixed nodes at their level."""
        level = dict(self.fixed)
        level.update(zip(self.free, volts))
        index = {name: i for i, name in enumerate(self.free)}
        charge = np.zeros(len(index))
        for a, b, farads in self.capacitors:
            if a in index:
                charge[index[a]] += farads * (level[a] - level[b])
            if b in index:
                charge[index[b]] += farads * (level[b] - level[a])
        return charge

    def simulate(self, duration, start=None, points=400, near=None, watch=None):
        """Integrate from the node voltages given (or the initial ones) for `duration` s.

        near is (final voltage of every free node, window): the integration then stops
        once every node is within the window of its final voltage. watch names a free node
        whose highest and lowest voltage the trace keeps exactly: the solver stops on every
        turn of that node, so a peak between two output points is not lost.
        """
        names = list(self.free)
        count = len(names)
        extended = names + list(self.fixed)
        where = {name: i for i, name in enumerate(extended)}
        fixed = np.array(list(self.fixed.values()))
        inverse = np.linalg.inv(self.maxwell())
        state = np.zeros(count + len(self.inductors))
        if start is None:
            state[:count] = [self.free[name] for name in names]
        else:
            state[:len(start)] = start

        # Stack the tables that share a voltage grid, so one lookup serves them all
        grids = {}
        for item in self.switches:
            key = (len(item.table.volts), float(item.table.volts[0]), float(item.table.volts[-1]))
            grids.setdefault(key, []).append(item)
        stacks = []
        for items in grids.values():
            volts = items[0].table.volts
            for item in items:
                if not np.array_equal(item.table.volts, volts):
                    raise TransientError(f"{item.table.name}: a table on its own grid")
            rows = {}
            for item in items:
                rows.setdefault(id(item.table), (len(rows), item.table))
            values = np.array([table.values for _, table in rows.values()])
            slopes = np.array([np.gradient(table.values, volts) for _, table in rows.values()])
            row = np.array([rows[id(item.table)][0] for item in items])
            a = np.array([where[item.a] for item in items])
            b = np.array([where[item.b] for item in items])
            ramps = np.array([item.ramp for item in items])
            stacks.append(Stack(volts, np.arange(len(volts), dtype=float), values, slopes,
                                np.r_[row, row], a, b, np.r_[a, b],
                                np.array([float(item.fingers) for item in items]),
                                ramps > 0, np.where(ramps > 0, ramps, 1.0)))
        size = len(extended)

        def levels(x):
            return np.concatenate([x[:count], fixed])

        # Keep the lookup arrays in the stack and use bare ufuncs, because on every solver
        # call the wrappers of np.clip and np.r_ cost more than the arithmetic
        def lookup(stack, matrix, volts):
            grid = stack.grid
            position = np.interp(volts, grid, stack.positions)
            index = np.minimum(position.astype(int), len(grid) - 2)
            weight = position - index
            return (matrix[stack.rows, index] * (1 - weight)
                    + matrix[stack.rows, index + 1] * weight)

        def check(grid, volts):
            low, high = volts.min(), volts.max()
            if low < grid[0] - 1e-9 or high > grid[-1] + 1e-9:
                raise OutsideTables(f"a node at {low:.4g} to {high:.4g} V is outside the "
                                     f"drain-current tables ({grid[0]:g} to {grid[-1]:g} V)")

        def share(t, stack):
            """Fingers conducting at time t, each growing over its ramp."""
            if not stack.ramped.any():
                return stack.fingers
            grown = np.minimum(np.maximum(t / stack.ramps, 0), 1)
            return stack.fingers * np.where(stack.ramped, grown, 1.0)

        def flows(t, volts):
            current = np.zeros(size)
            for stack in stacks:
                ends = volts[stack.ends]
                check(stack.grid, ends)
                amps = lookup(stack, stack.values, ends)
                half = len(stack.a)
                flow = share(t, stack) * (amps[:half] - amps[half:])
                current -= np.bincount(stack.a, flow, size)
                current += np.bincount(stack.b, flow, size)
            return current

        def slope(t, x):
            volts = levels(x)
            current = flows(t, volts)[:count]
            change = np.zeros(len(x))
            for j, item in enumerate(self.inductors):
                amps = x[count + j]
                node = where[item.node]
                current[node] += amps
                change[count + j] = (self.fixed[item.source] - item.ohms * amps
                                     - volts[node]) / item.henries
            change[:count] = inverse @ current
            return change

        def jacobian(t, x):
            volts = levels(x)
            conductance = np.zeros((size, size))
            for stack in stacks:
                a, b = stack.a, stack.b
                gains = share(t, stack) * lookup(stack, stack.slopes,
                                                 volts[stack.ends]).reshape(2, -1)
                np.add.at(conductance, (a, a), -gains[0])
                np.add.at(conductance, (a, b), gains[1])
                np.add.at(conductance, (b, a), gains[0])
                np.add.at(conductance, (b, b), -gains[1])
            matrix = np.zeros((len(x), len(x)))
            matrix[:count, :count] = inverse @ conductance[:count, :count]
            for j, item in enumerate(self.inductors):
                node = where[item.node]
                matrix[:count, count + j] += inverse[:, node]
                matrix[count + j, node] = -1.0 / item.henries
                matrix[count + j, count + j] = -item.ohms / item.henries
            return matrix

        tolerance = np.r_[np.full(count, VOLTS), np.full(len(self.inductors), AMPS)]
        times = np.linspace(0.0, duration, points)
        events = []
        if near is not None:
            finals, window = np.asarray(near[0], dtype=float), near[1]

            def inside(_, x):
                return np.max(np.abs(x[:count] - finals)) - window
            inside.terminal = True
            inside.direction = -1
            events.append(inside)
            if inside(0.0, state) <= 0:
                trace = Trace(names, np.array([0.0]), state[:, None].copy())
                trace.turns = state[:count, None].copy()
                return trace
        if watch is not None:
            if watch not in names:
                raise TransientError(f"watch: {watch!r} is not a free node")
            watched = names.index(watch)

            def turn(t, x):
                return slope(t, x)[watched]
            events.append(turn)
        # Integrate the ramps of the switches in short steps, then the rest freely
        ramps = [item.ramp for item in self.switches if item.ramp > 0]
        pieces = [(0.0, duration, np.inf)]
        if ramps and max(ramps) < duration:
            pieces = [(0.0, max(ramps), min(ramps) / 20), (max(ramps), duration, np.inf)]
        elif ramps:
            pieces = [(0.0, duration, min(ramps) / 20)]
        found_t, found_y, turns, stopped = [], [], [], None
        for begin, end, longest in pieces:
            # Each piece ends on its last point, where the next one starts
            wanted = times[((times > begin) | (begin == 0.0)) & (times < end)]
            wanted = np.r_[wanted, end]
            result = solve_ivp(slope, (begin, end), state, method="LSODA", t_eval=wanted,
                               rtol=RELATIVE, atol=tolerance, jac=jacobian,
                               events=events or None, max_step=longest)
            if not result.success:
                raise TransientError(f"integration failed: {result.message}")
            found_t.append(np.asarray(result.t, dtype=float).ravel())
            found_y.append(np.asarray(result.y, dtype=float).reshape(len(state), -1))
            caught = [np.asarray(item) for item in (result.y_events or [])]
            if watch is not None and len(caught[-1]):
                turns.append(caught[-1][:, :count].T)
            if near is not None and len(caught[0]):
                stopped = (result.t_events[0][0], caught[0][0])
                break
            state = result.y[:, -1].copy()
        times_out, values = np.concatenate(found_t), np.hstack(found_y)
        if stopped is not None:
            times_out = np.r_[times_out, stopped[0]]
            values = np.hstack([values, stopped[1][:, None]])
        trace = Trace(names, times_out, values)
        trace.turns = np.hstack(turns) if turns else np.zeros((count, 0))
        return trace


@dataclass(frozen=True)
class Stack:
    """Switches whose tables share one voltage grid, with the arrays of their lookup."""

    grid: np.ndarray
    positions: np.ndarray
    values: np.ndarray
    slopes: np.ndarray
    rows: np.ndarray
    a: np.ndarray
    b: np.ndarray
    ends: np.ndarray
    fingers: np.ndarray
    ramped: np.ndarray
    ramps: np.ndarray


@dataclass
class Trace:
    """Node voltages at the output points, and at every turn of the watched node."""

    names: list
    times: np.ndarray
    values: np.ndarray
    turns: np.ndarray = None

    def __getitem__(self, name):
        return self.values[self.names.index(name)]

    def extremes(self, name):
        """Highest and lowest voltage of a node over the output points and the turns."""
        values = self[name]
        if self.turns is not None and self.turns.shape[1]:
            values = np.r_[values, self.turns[self.names.index(name)]]
        return float(values.max()), float(values.min())

    @property
    def last(self):
        return self.values[:, -1].copy()


def linear_tail(circuit, conductances, start, duration, finals):
    """Small-signal decay of a circuit over `duration` s.

    conductances holds (a, b, siemens) between nodes. start and finals give every free
    node (and then every package current) at the tail's start and at the end of an
    infinitely long tail. Returns the state at the end.
    """
    names = list(circuit.free)
    index = {name: i for i, name in enumerate(names)}
    count = len(names)
    size = count + len(circuit.inductors)
    conductance = np.zeros((count, count))
    for a, b, siemens in conductances:
        for here, there in ((a, b), (b, a)):
            if here in index:
                conductance[index[here], index[here]] += siemens
                if there in index:
                    conductance[index[here], index[there]] -= siemens
    inverse = np.linalg.inv(circuit.maxwell())
    system = np.zeros((size, size))
    system[:count, :count] = -inverse @ conductance
    for j, item in enumerate(circuit.inductors):
        node = index[item.node]
        system[:count, count + j] += inverse[:, node]
        system[count + j, node] = -1.0 / item.henries
        system[count + j, count + j] = -item.ohms / item.henries
    offset = np.asarray(start, dtype=float) - np.asarray(finals, dtype=float)
    return np.asarray(finals, dtype=float) + expm(system * duration) @ offset

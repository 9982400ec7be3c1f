"""Linear capacitor network"""

import math

import numpy

GROUND = "0"


class NetworkError(ValueError):
    """A capacitor network that cannot be built or solved."""


def _name(value, what):
    if not isinstance(value, str) or not value:
        raise NetworkError(f"{what}: expected a node name, got {value!r}")
    return value


class Network:
    """Capacitors between named nodes, some of them driven by ideal sources."""

    def __init__(self):
        self.capacitors = []
        self.nodes = {GROUND}
        self.driven = {GROUND}

    def add(self, a, b, farads):
        """Place a capacitor of the given value in F between nodes a and b."""
        a = _name(a, "capacitor node")
        b = _name(b, "capacitor node")
        label = f"capacitor {a}-{b}"
        if a == b:
            raise NetworkError(f"{label} joins node {a!r} to itself")
        if isinstance(farads, bool):
            raise NetworkError(f"{label}: expected a value in F, got {farads!r}")
        try:
            value = float(farads)
        except (TypeError, ValueError):
            raise NetworkError(f"{label}: expected a value in F, got {farads!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise NetworkError(f"{label}: capacitance must be positive and finite, got {farads!r}")
        self.capacitors.append((a, b, value))
        self.nodes.update((a, b))

    def drive(self, name):
        """Declare a node driven by an ideal voltage source."""
        name = _name(name, "driven node")
        self.nodes.add(name)
        self.driven.add(name)

    def free_nodes(self):
        return sorted(self.nodes - self.driven)

    def transfer(self, source, probe):
        """Step at free node probe per volt step on driven node source."""
        self._known(source, "source")
        self._known(probe, "probe")
        if source not in self.driven:
            raise NetworkError(f"source {source!r} is not a driven node")
        if probe in self.driven:
            raise NetworkError(f"probe {probe!r} is a driven node")

        free = self.free_nodes()
        maxwell = self._maxwell(free)
        coupling = numpy.zeros(len(free))
        index = {name: i for i, name in enumerate(free)}
        for a, b, value in self.capacitors:
            if a == source and b in index:
                coupling[index[b]] += value
            elif b == source and a in index:
                coupling[index[a]] += value

        volts = self._solve(maxwell, coupling)
        return float(volts[index[probe]])

    def charge_step(self, node, probe):
        """Step in V at free node probe per coulomb added at free node node, driven nodes held."""
        self._known(node, "node")
        self._known(probe, "probe")
        for name, what in ((node, "node"), (probe, "probe")):
            if name in self.driven:
                raise NetworkError(f"{what} {name!r} is a driven node")

        free = self.free_nodes()
        charge = numpy.zeros(len(free))
        charge[free.index(node)] = 1.0
        volts = self._solve(self._maxwell(free), charge)
        return float(volts[free.index(probe)])

    def capacitance(self, node):
        """Driving-point capacitance in F of a free node, driven nodes at AC ground."""
        self._known(node, "node")
        if node in self.driven:
            raise NetworkError(f"node {node!r} is driven and has no driving-point capacitance")

        free = self.free_nodes()
        maxwell = self._maxwell(free)
        n = free.index(node)
        rest = [i for i in range(len(free)) if i != n]
        own = maxwell[n, n]
        if not rest:
            return float(own)

        # Eliminate the floating free nodes
        across = maxwell[n, rest]
        inner = maxwell[numpy.ix_(rest, rest)]
        return float(own - across @ self._solve(inner, across))

    def _known(self, name, what):
        if not isinstance(name, str) or name not in self.nodes:
            raise NetworkError(f"unknown {what} {name!r}")

    def _maxwell(self, free):
        self._check_paths()
        index = {name: i for i, name in enumerate(free)}
        matrix = numpy.zeros((len(free), len(free)))
        for a, b, value in self.capacitors:
            for here, there in ((a, b), (b, a)):
                if here in index:
                    matrix[index[here], index[here]] += value
                    if there in index:
                        matrix[index[here], index[there]] -= value
        return matrix

    def _check_paths(self):
        """Refuse a free node that no capacitor path ties to a driven node."""
        neighbours = {name: set() for name in self.nodes}
        for a, b, _ in self.capacitors:
            neighbours[a].add(b)
            neighbours[b].add(a)

        reached = set(self.driven)
        front = list(self.driven)
        while front:
            for other in neighbours[front.pop()]:
                if other not in reached:
                    reached.add(other)
                    front.append(other)

        floating = sorted(self.nodes - reached)
        if floating:
            raise NetworkError(
                f"free node {floating[0]!r} has no capacitor path to a driven node"
                + (f" (also {', '.join(floating[1:])})" if len(floating) > 1 else ""))

    @staticmethod
    def _solve(matrix, vector):
        try:
            return numpy.linalg.solve(matrix, vector)
        except numpy.linalg.LinAlgError as error:
            raise NetworkError(f"singular capacitor network: {error}") from None

"""Acquisition settling from the reset kick to the end of track"""

from dataclasses import dataclass

import numpy as np

from .block import LSB, held_error, side
from .transient import Circuit, TransientError, linear_tail

# Tail window about each node's final voltage, where the small-signal model takes over
WINDOW = 0.05


@dataclass
class Acquisition:
    """One side's track: the held error referred to the input and the top-plate extremes."""

    start: float
    level: float
    error: float
    high: float
    low: float
    tail_from: float
    top: float
    reset_top: float = 0.0


def chord(switches, final, window=WINDOW):
    """Least chord conductance of switches in parallel from a node within window of final."""
    switches = list(switches)
    if not switches:
        raise TransientError("chord: no switch given")
    if not (np.isfinite(window) and window > 0):
        raise TransientError(f"chord: window {window!r} V is not positive")
    volts = np.linspace(final - window, final + window, 201)
    volts = volts[np.abs(volts - final) > 1e-4]
    total = np.zeros(len(volts))
    for item in switches:
        total += item.currents(volts, final)
    return float(np.min(total / (volts - final)))


def _finals(circuit, corner, level):
    finals = {"top": corner.vcm, "lsb": corner.vcm, LSB: corner.vcm, "pin": level}
    for name in circuit.names():
        if name.startswith("b") and name != LSB:
            finals[name] = level
    return finals


def acquisition(corner, switches, start, level, track, pin="vinp"):
    """Integrate one side from bottom plates at `start` to the input `level`.

    The reset turns on M4 of every group and M1 for switches.reset, then M2/M3 of the
    MSB groups track the input through the pin's package until `track` ends. Large
    motion is integrated with the drain-current tables until every node stays within
    WINDOW of its final voltage, and the rest of the track is the small-signal tail with
    the least chord conductance of each switch over that window.
    """
    if not 0 < switches.reset < track:
        raise TransientError(f"reset of {switches.reset * 1e9:g} ns does not fit a "
                             f"{track * 1e9:g} ns track")
    state = {"top": corner.vcm, "lsb": corner.vcm, LSB: start}
    state.update({f"b{k}": start for k in corner.msb_groups()})

    # Reset: bottom plates to vcm with M1 on
    circuit = side(corner, switches, "reset", state)
    trace = circuit.simulate(switches.reset, watch="top")
    high, low = trace.extremes("top")
    state = dict(zip(trace.names, trace.last))
    reset_top = state["top"]

    # Track through the input pin until every node is near its final voltage
    circuit = side(corner, switches, "track", state, pin=(pin, level))
    names = circuit.names()
    finals = _finals(circuit, corner, level)
    length = track - switches.reset
    trace = circuit.simulate(length, near=([finals[name] for name in names], WINDOW / 2),
                             watch="top")
    peak, trough = trace.extremes("top")
    high, low = max(high, peak), min(low, trough)
    tail_from = float(trace.times[-1])

    # Finish with the small-signal tail
    if tail_from < length * (1 - 1e-12):
        pairs = {}
        for item in circuit.switches:
            pairs.setdefault((item.a, item.b), []).append(item)
        conductances = []
        for (a, b), items in pairs.items():
            final = finals.get(b, circuit.fixed.get(b))
            conductances.append((a, b, chord(items, final)))
        final_state = [finals[name] for name in names] + [0.0] * len(circuit.inductors)
        end = linear_tail(circuit, conductances, trace.last, length - tail_from, final_state)
    else:
        end = trace.last

    ended = dict(zip(names, end))
    ideal = {name: finals[name] for name in names}
    error = held_error(corner, switches, ended, ideal)
    return Acquisition(start, level, float(error), float(high), float(low), float(tail_from),
                       float(ended["top"]), float(reset_top))


def discharge(table, fingers, farads, level, start, duration):
    """Voltage left on a capacitor that one switch pulls from `start` to `level` (R1).

    The switch's drain-current table must be the one at `level`. The large motion is
    integrated and the tail within WINDOW is the small-signal decay with the least chord
    conductance, as in the acquisition.
    """
    circuit = Circuit()
    circuit.source("level", level)
    circuit.node("top", start)
    circuit.capacitor("top", "0", farads)
    circuit.switch("top", "level", table, fingers)
    trace = circuit.simulate(duration, near=([level], WINDOW / 2))
    left = trace.last[0] - level
    elapsed = float(trace.times[-1])
    if elapsed < duration * (1 - 1e-12):
        siemens = chord(circuit.switches, level)
        left = float(linear_tail(circuit, [("top", "level", siemens)], trace.last,
                                 duration - elapsed, [level])[0] - level)
    return left


def settle_time(table, fingers, farads, level, start, threshold, longest=1e-6):
    """First time (s) at which the capacitor of `discharge` stays within `threshold`."""
    if abs(start - level) <= threshold:
        return 0.0
    if abs(discharge(table, fingers, farads, level, start, longest)) > threshold:
        raise TransientError(f"does not settle within {threshold:g} V in {longest:g} s")
    low, high = 0.0, longest
    while high - low > 1e-3 * high:
        middle = (low + high) / 2
        if abs(discharge(table, fingers, farads, level, start, middle)) > threshold:
            low = middle
        else:
            high = middle
    return high

"""DAC steps: the hold phase and the MSB step"""

import numpy as np

from .block import LSB, attenuation, side
from .transient import TransientError


def _settled(circuit, start, finals):
    """Top-plate voltage at the end of an infinitely long step, charge conserved."""
    names = circuit.names()
    matrix = circuit.maxwell()
    before = circuit.charges([start[name] for name in names])[:2]
    target = dict(finals)
    target.update({"top": 0.0, "lsb": 0.0})
    offset = circuit.charges([target[name] for name in names])[:2]
    return float(np.linalg.solve(matrix[:2, :2], before - offset)[0])


def hold_step(corner, switches, level, duration):
    """Input-referred error (V) of one side's top plate `duration` s into the hold phase.

    Track ended with the MSB bottom plates at `level` and the top and lsb nodes at vcm.
    Every M4 returns its bottom plates to vcm while the top plate floats.
    """
    state = {"top": corner.vcm, "lsb": corner.vcm, LSB: corner.vcm}
    state.update({f"b{k}": level for k in corner.msb_groups()})
    circuit = side(corner, switches, "hold", state)
    finals = {name: corner.vcm for name in circuit.names()}
    settled = _settled(circuit, state, finals)
    trace = circuit.simulate(duration)
    return -(trace["top"][-1] - settled) / attenuation(corner)


def dac_step(corner, switches, direction, duration, ideal=False):
    """Input-referred error (V) of one side's top plate `duration` s after the MSB step.

    From the hold state at zero input the MSB group switches to vrefp through M5
    (direction "up") or to vrefm through M6 ("down"), each through its pin's package,
    while every other group returns to vcm through its M4. With ideal=True the MSB
    bottom plate steps at once, which leaves the return alone.
    """
    if direction not in ("up", "down"):
        raise TransientError(f"unknown direction {direction!r}")
    pin, level = ("vrefp", corner.vrefp) if direction == "up" else ("vrefm", corner.vrefm)
    msb = corner.msb_groups()[0]
    state = {name: corner.vcm for name in ("top", "lsb", LSB)}
    state.update({f"b{k}": corner.vcm for k in corner.msb_groups()})
    state["pin"] = level
    circuit = side(corner, switches, direction, state, pin=(pin, level))
    finals = {name: corner.vcm for name in circuit.names()}
    finals[f"b{msb}"] = level
    finals["pin"] = level
    settled = _settled(circuit, state, finals)

    start = None
    if ideal:
        # Step the MSB bottom plate and share the charge of every other node at once
        names = circuit.names()
        matrix = circuit.maxwell()
        index = names.index(f"b{msb}")
        others = [i for i in range(len(names)) if i != index]
        volts = np.array([state[name] for name in names])
        step = level - volts[index]
        coupling = -matrix[np.ix_(others, [index])][:, 0]
        jump = np.linalg.solve(matrix[np.ix_(others, others)], coupling * step)
        volts[others] += jump
        volts[index] = level
        circuit.switches = [item for item in circuit.switches
                            if f"b{msb}" not in (item.a, item.b) or item.b == "vcm"]
        circuit.free[f"b{msb}"] = level
        start = np.r_[volts, np.zeros(len(circuit.inductors))]
        # Hold the stepped plate with a large capacitor to ground
        circuit.capacitor(f"b{msb}", "0", 1.0)
    trace = circuit.simulate(duration, start=start)
    return -(trace["top"][-1] - settled) / attenuation(corner)


def msb_error(corner, switches, duration, ideal=False):
    """Differential MSB-step error (V, input-referred): P side up, N side down."""
    return abs(dac_step(corner, switches, "up", duration, ideal)
               - dac_step(corner, switches, "down", duration, ideal))


def hold_error(corner, switches, duration):
    """Differential hold error (V, input-referred) after a full-scale sample."""
    return abs(hold_step(corner, switches, corner.vrefp, duration)
               - hold_step(corner, switches, corner.vrefm, duration))

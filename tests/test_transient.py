"""Switched-capacitor transients"""

import math

import numpy as np
import pytest

from pawsizer.devices.tables import Curve
from pawsizer.sizing.transient import (
    Circuit, OutsideTables, Switch, TransientError, linear_tail)

PF = 1e-12
NH = 1e-9
VCM = 0.9
SPAN = 1.6


def linear_table(ohms, level=VCM, span=SPAN, step=0.01):
    """Drain table of a resistor: I = (v - level) / R over level +/- span."""
    count = round(2 * span / step) + 1
    volts = np.linspace(level - span, level + span, count)
    return Curve(volts, (volts - level) / ohms, "amps", f"linear_{ohms:g}", level)


def discharge_circuit(ohms, farads, kick, fingers=1):
    circuit = Circuit()
    circuit.source("vcm", VCM)
    circuit.node("top", VCM + kick)
    circuit.capacitor("top", "0", farads)
    circuit.switch("top", "vcm", linear_table(ohms), fingers)
    return circuit


def refined_peaks(times, values):
    """Time and height of every local maximum, refined by a parabola through three samples."""
    found = []
    for i in range(1, len(values) - 1):
        if values[i - 1] < values[i] >= values[i + 1]:
            left, middle, right = values[i - 1:i + 2]
            curvature = left - 2 * middle + right
            shift = 0.5 * (left - right) / curvature
            step = times[i + 1] - times[i]
            found.append((times[i] + shift * step, middle - 0.25 * (left - right) * shift))
    return found


# Hand cases with a linear switch

def test_switch_current_by_hand():
    # Two fingers of 1 kohm with 0.3 V across carry 2 x 0.3 mA, in either direction
    item = Switch("a", "b", linear_table(1e3), 2)
    forward, backward = item.current(1.2, 0.9), item.current(0.9, 1.2)
    print(f"current {forward:.6g} A and {backward:.6g} A against +/-0.6 mA")
    assert forward == pytest.approx(0.6e-3, rel=1e-9)
    assert backward == pytest.approx(-0.6e-3, rel=1e-9)


@pytest.mark.parametrize("kick", [1.0, -1.0])
def test_rc_discharge_by_hand(kick):
    # 1 kohm and 1 pF: tau = 1 ns, so 3 tau leaves exp(-3) = 49.79 mV of a 1 V kick
    ohms, farads = 1e3, 1 * PF
    tau = ohms * farads
    trace = discharge_circuit(ohms, farads, kick).simulate(3 * tau, points=301)
    for index, constants in ((100, 1), (300, 3)):
        left = trace["top"][index] - VCM
        expected = kick * math.exp(-constants)
        print(f"kick {kick:+g} V at {trace.times[index] * 1e9:.3f} ns: left {left:.6f} V, "
              f"hand {expected:.6f} V, ratio {left / expected:.5f}")
        assert trace.times[index] == pytest.approx(constants * tau, rel=1e-12)
        assert left == pytest.approx(expected, rel=0.005)


def test_finger_count_scales_the_time_constant():
    # Four fingers of 4 kohm are one of 1 kohm
    wide = discharge_circuit(4e3, 1 * PF, 1.0, fingers=4).simulate(2e-9, points=3)
    single = discharge_circuit(1e3, 1 * PF, 1.0).simulate(2e-9, points=3)
    print(f"left after 2 ns: 4 x 4 kohm {wide['top'][-1] - VCM:.6f} V, "
          f"1 kohm {single['top'][-1] - VCM:.6f} V, hand {math.exp(-2):.6f} V")
    assert wide["top"][-1] - VCM == pytest.approx(math.exp(-2), rel=0.005)
    assert single["top"][-1] - VCM == pytest.approx(math.exp(-2), rel=0.005)


@pytest.mark.parametrize("first, second", [((1 * PF, 1.5), (3 * PF, 0.5)),
                                           ((3 * PF, 0.5), (1 * PF, 1.5)),
                                           ((2 * PF, 0.2), (0.5 * PF, 1.7))])
def test_charge_sharing_by_hand(first, second):
    (c_a, v_a), (c_b, v_b) = first, second
    expected = (c_a * v_a + c_b * v_b) / (c_a + c_b)
    circuit = Circuit()
    circuit.node("a", v_a)
    circuit.node("b", v_b)
    circuit.capacitor("a", "0", c_a)
    circuit.capacitor("b", "0", c_b)
    circuit.switch("a", "b", linear_table(1e3), 1)

    # Run for 30 time constants of the series capacitance
    tau = 1e3 * c_a * c_b / (c_a + c_b)
    trace = circuit.simulate(30 * tau)
    before = circuit.charges([v_a, v_b]).sum()
    after = circuit.charges(trace.last).sum()
    print(f"{c_a / PF:g} pF at {v_a} V with {c_b / PF:g} pF at {v_b} V: ends at "
          f"{trace.last[0]:.7f} V and {trace.last[1]:.7f} V, hand {expected:.7f} V; "
          f"charge {before:.6g} C before, {after:.6g} C after")
    assert trace.last == pytest.approx([expected, expected], abs=1e-6)
    assert after == pytest.approx(before, rel=1e-6)


def test_package_rings_by_hand():
    # 20 ohm, 2 nH and 0.2 pF: f0 = 1 / (2 pi sqrt(L C)) = 7.958 GHz and
    # zeta = R/2 sqrt(C/L) = 10 x 0.01 = 0.1
    ohms, henries, farads = 20.0, 2 * NH, 0.2 * PF
    natural = 1 / (2 * math.pi * math.sqrt(henries * farads))
    zeta = ohms / 2 * math.sqrt(farads / henries)
    circuit = Circuit()
    circuit.source("vref", 1.0)
    circuit.node("pin", 0.0)
    circuit.capacitor("pin", "0", farads)
    circuit.package("vref", "pin", henries, ohms)
    trace = circuit.simulate(300e-12, points=3001)

    # Fit frequency and damping to the first two peaks of the step response
    peaks = refined_peaks(trace.times, trace["pin"])
    assert len(peaks) >= 2, f"fewer than two peaks in 300 ps: {peaks}"
    (first_time, first), (second_time, second) = peaks[:2]
    decrement = math.log((first - 1.0) / (second - 1.0))
    fitted_zeta = decrement / math.sqrt(4 * math.pi ** 2 + decrement ** 2)
    damped = 1 / (second_time - first_time)
    fitted_natural = damped / math.sqrt(1 - fitted_zeta ** 2)
    print(f"peaks {first:.6f} V at {first_time * 1e12:.3f} ps, {second:.6f} V at "
          f"{second_time * 1e12:.3f} ps")
    print(f"natural frequency {fitted_natural / 1e9:.4f} GHz, hand {natural / 1e9:.4f} GHz; "
          f"zeta {fitted_zeta:.5f}, hand {zeta:.5f}")
    assert fitted_natural == pytest.approx(natural, rel=0.01)
    assert fitted_zeta == pytest.approx(zeta, rel=0.02)

    # The first peak of a step sits at half a damped period
    half = 1 / (2 * natural * math.sqrt(1 - zeta ** 2))
    print(f"first peak at {first_time * 1e12:.3f} ps, hand {half * 1e12:.3f} ps")
    assert first_time == pytest.approx(half, rel=0.01)


def coupled_circuit():
    circuit = Circuit()
    circuit.source("vcm", VCM)
    circuit.node("top", 1.9)
    circuit.node("bottom", 0.4)
    circuit.capacitor("top", "0", 1 * PF)
    circuit.capacitor("bottom", "0", 0.5 * PF)
    circuit.capacitor("top", "bottom", 0.3 * PF)
    circuit.switch("top", "vcm", linear_table(2e3), 1)
    circuit.switch("bottom", "vcm", linear_table(1e3), 2)
    conductances = [("top", "vcm", 1 / 2e3), ("bottom", "vcm", 2 / 1e3)]
    return circuit, conductances, [VCM, VCM]


def packaged_circuit():
    circuit = Circuit()
    circuit.source("vref", 1.7)
    circuit.node("pin", 1.7)
    circuit.node("plate", 0.9)
    circuit.capacitor("pin", "0", 0.2 * PF)
    circuit.capacitor("plate", "0", 0.5 * PF)
    circuit.package("vref", "pin", 2 * NH, 0.4)
    circuit.switch("plate", "pin", linear_table(300.0, level=1.7), 1)
    return circuit, [("plate", "pin", 1 / 300.0)], [1.7, 1.7, 0.0]


@pytest.mark.parametrize("build, duration", [(coupled_circuit, 1e-9),
                                             (coupled_circuit, 4e-9),
                                             (packaged_circuit, 0.2e-9),
                                             (packaged_circuit, 0.5e-9)])
def test_linear_tail_matches_integration(build, duration):
    circuit, conductances, finals = build()
    start = [circuit.free[name] for name in circuit.names()] + [0.0] * len(circuit.inductors)
    integrated = circuit.simulate(duration).last
    tail = linear_tail(circuit, conductances, start, duration, finals)
    print(f"{build.__name__} after {duration * 1e9:g} ns: integrated {integrated}, "
          f"tail {tail}")
    volts = len(circuit.names())
    for name, found, wanted in zip(circuit.names(), tail[:volts], integrated[:volts]):
        print(f"  {name}: tail {found:.9f} V, integrated {wanted:.9f} V, "
              f"relative {abs(found - wanted) / abs(wanted):.2e}")
        assert found == pytest.approx(wanted, rel=1e-6)
    for found, wanted in zip(tail[volts:], integrated[volts:]):
        print(f"  package current: tail {found:.6g} A, integrated {wanted:.6g} A")
        assert found == pytest.approx(wanted, rel=1e-3, abs=1e-8)


# Tables and limits

@pytest.mark.parametrize("start", [VCM + SPAN + 1e-6, VCM - SPAN - 1e-6, 3.0])
def test_a_start_outside_the_tables_fails(start):
    print(f"a node starting at {start:.7g} V, outside {VCM - SPAN:g} to {VCM + SPAN:g} V")
    with pytest.raises(OutsideTables, match="outside the drain-current tables") as caught:
        discharge_circuit(1e3, 1 * PF, start - VCM).simulate(1e-9)
    print(caught.value)


@pytest.mark.parametrize("start", [VCM + SPAN, VCM - SPAN])
def test_a_start_on_the_table_edge_runs(start):
    trace = discharge_circuit(1e3, 1 * PF, start - VCM).simulate(1e-9)
    left = trace.last[0] - VCM
    print(f"from {start:g} V on the table edge: {left:.6f} V left after 1 ns, "
          f"hand {(start - VCM) * math.exp(-1):.6f} V")
    assert left == pytest.approx((start - VCM) * math.exp(-1), rel=0.005)


def test_a_node_pushed_outside_the_tables_fails():
    # A strong switch lifts a plate by 1.6 V, and the coupled top plate leaves the
    # narrow table of the weak switch that holds it
    circuit = Circuit()
    circuit.source("vcm", VCM)
    circuit.source("vrefp", 2.5)
    circuit.node("top", 2.3)
    circuit.node("plate", VCM)
    circuit.capacitor("top", "plate", 1 * PF)
    circuit.capacitor("top", "0", 0.1 * PF)
    circuit.capacitor("plate", "0", 0.1 * PF)
    circuit.switch("top", "vcm", linear_table(1e6), 1)
    circuit.switch("plate", "vrefp", linear_table(10.0, level=VCM, span=3.0), 1)
    print("top at 2.3 V, its plate driven from 0.9 V to 2.5 V; its own table ends at 2.5 V")
    with pytest.raises(OutsideTables) as caught:
        circuit.simulate(1e-9)
    print(caught.value)


def test_a_switch_current_outside_its_table_fails():
    item = Switch("a", "b", linear_table(1e3), 1)
    print(f"current at {VCM + SPAN + 1e-6:.7g} V against a table ending at {VCM + SPAN:g} V")
    with pytest.raises(TransientError, match="outside"):
        item.current(VCM + SPAN + 1e-6, VCM)
    with pytest.raises(TransientError, match="outside"):
        item.current(VCM, VCM - SPAN - 1e-6)


def test_a_node_just_below_the_first_table_point_fails():
    # The check lets 1 nV of rounding past either end of a table, and 1.5 nV is beyond it
    table = linear_table(1e3)
    below = table.volts[0] - 1.5e-9
    item = Switch("a", "b", table, 1)
    print(f"a node 1.5 nV below the first point of a table from {table.volts[0]:g} V")
    for va, vb in ((below, VCM), (VCM, below)):
        with pytest.raises(OutsideTables, match="is outside the linear_1000 table"):
            item.current(va, vb)

    circuit = Circuit()
    circuit.source("vcm", VCM)
    circuit.node("top", below)
    circuit.capacitor("top", "0", 1 * PF)
    circuit.switch("top", "vcm", table, 1)
    with pytest.raises(OutsideTables, match="outside the drain-current tables") as caught:
        circuit.simulate(1e-9)
    print(caught.value)


def test_a_node_within_a_nanovolt_of_the_first_table_point_runs():
    table = linear_table(1e3)
    below = table.volts[0] - 0.5e-9
    current = Switch("a", "b", table, 1).current(below, VCM)
    circuit = Circuit()
    circuit.source("vcm", VCM)
    circuit.node("top", below)
    circuit.capacitor("top", "0", 1 * PF)
    circuit.switch("top", "vcm", table, 1)
    left = circuit.simulate(1e-9).last[0] - VCM
    print(f"0.5 nV below {table.volts[0]:g} V: {current * 1e3:.6f} mA, {left:.6f} V left "
          f"after 1 ns, hand {-SPAN * math.exp(-1):.6f} V")
    assert current == pytest.approx(-SPAN / 1e3, rel=1e-6)
    assert left == pytest.approx(-SPAN * math.exp(-1), rel=0.005)


def test_tables_on_a_shared_length_but_other_points_fail():
    # Same count and ends, one interior point moved
    plain = linear_table(1e3)
    volts = plain.volts.copy()
    volts[5] += 0.004
    moved = Curve(volts, (volts - VCM) / 1e3, "amps", "moved", VCM)
    circuit = Circuit()
    circuit.source("vcm", VCM)
    circuit.node("a", 1.0)
    circuit.node("b", 1.0)
    circuit.capacitor("a", "0", 1 * PF)
    circuit.capacitor("b", "0", 1 * PF)
    circuit.switch("a", "vcm", plain, 1)
    circuit.switch("b", "vcm", moved, 1)
    print("two tables of 321 points from -0.7 to 2.5 V, one with a point moved by 4 mV")
    with pytest.raises(TransientError, match="its own grid") as caught:
        circuit.simulate(1e-9)
    print(caught.value)


# Refused circuits

@pytest.mark.parametrize("farads", [0.0, -1 * PF, math.nan, math.inf])
def test_a_capacitor_that_is_not_positive_fails(farads):
    circuit = Circuit()
    circuit.node("a", 0.0)
    print(f"a capacitor of {farads!r} F")
    with pytest.raises(TransientError, match="not positive"):
        circuit.capacitor("a", "0", farads)


def test_a_tiny_capacitor_is_kept():
    circuit = Circuit()
    circuit.node("a", 0.0)
    circuit.capacitor("a", "0", 1e-30)
    print(f"a 1e-30 F capacitor gives the matrix {circuit.maxwell()}")
    assert circuit.maxwell()[0, 0] == 1e-30


@pytest.mark.parametrize("part", ["capacitor", "switch", "package_source", "package_node"])
def test_an_unknown_node_fails(part):
    circuit = Circuit()
    circuit.source("vref", 1.0)
    circuit.node("a", 0.0)
    print(f"{part} to the unknown node 'nowhere'")
    with pytest.raises(TransientError, match="unknown node 'nowhere'"):
        if part == "capacitor":
            circuit.capacitor("a", "nowhere", 1 * PF)
        elif part == "switch":
            circuit.switch("nowhere", "a", linear_table(1e3), 1)
        elif part == "package_source":
            circuit.package("nowhere", "a", 2 * NH, 0.4)
        else:
            circuit.package("vref", "nowhere", 2 * NH, 0.4)


@pytest.mark.parametrize("first, second", [("node", "node"), ("source", "node"),
                                           ("node", "source"), ("source", "source")])
def test_a_repeated_node_name_fails(first, second):
    circuit = Circuit()
    getattr(circuit, first)("a", 0.5)
    print(f"a {second} named like an existing {first}")
    with pytest.raises(TransientError, match="is not new"):
        getattr(circuit, second)("a", 0.7)


@pytest.mark.parametrize("name", ["0", "", None])
def test_ground_or_no_name_fails(name):
    circuit = Circuit()
    print(f"a node named {name!r}")
    with pytest.raises(TransientError, match="is not new"):
        circuit.node(name, 0.0)


@pytest.mark.parametrize("fingers", [-1, -1e-9, math.nan, True, "2"])
def test_a_bad_finger_count_fails(fingers):
    circuit = Circuit()
    circuit.source("vcm", VCM)
    circuit.node("a", 0.0)
    print(f"a switch of {fingers!r} fingers")
    with pytest.raises(TransientError, match="finger count"):
        circuit.switch("a", "vcm", linear_table(1e3), fingers)


@pytest.mark.parametrize("fingers, kept", [(0, 0), (0.5, 1), (3, 1)])
def test_zero_or_fractional_fingers(fingers, kept):
    circuit = Circuit()
    circuit.source("vcm", VCM)
    circuit.node("a", 0.0)
    circuit.switch("a", "vcm", linear_table(1e3), fingers)
    print(f"{fingers} fingers: {len(circuit.switches)} switch kept, expected {kept}")
    assert len(circuit.switches) == kept


@pytest.mark.parametrize("source, node", [("a", "b"), ("vref", "vcm")])
def test_a_package_between_the_wrong_kinds_fails(source, node):
    circuit = Circuit()
    circuit.source("vref", 1.0)
    circuit.source("vcm", VCM)
    circuit.node("a", 0.0)
    circuit.node("b", 0.0)
    print(f"a package from {source} to {node}")
    with pytest.raises(TransientError, match="needs a source and a free node"):
        circuit.package(source, node, 2 * NH, 0.4)


# Capacitance matrix

def test_maxwell_by_hand():
    # a: 1 pF to ground and 0.5 pF to b; b: 0.5 pF to a and 2 pF to the source
    circuit = Circuit()
    circuit.source("vcm", VCM)
    circuit.node("a", 0.0)
    circuit.node("b", 0.0)
    circuit.capacitor("a", "0", 1 * PF)
    circuit.capacitor("a", "b", 0.5 * PF)
    circuit.capacitor("vcm", "b", 2 * PF)
    matrix = circuit.maxwell() / PF
    print(f"matrix in pF {matrix.tolist()}, hand [[1.5, -0.5], [-0.5, 2.5]]")
    assert matrix == pytest.approx(np.array([[1.5, -0.5], [-0.5, 2.5]]), rel=1e-12)


def test_maxwell_refuses_a_node_without_capacitance():
    circuit = Circuit()
    circuit.source("vcm", VCM)
    circuit.node("a", 1.0)
    circuit.node("bare", 1.0)
    circuit.capacitor("a", "0", 1 * PF)
    circuit.switch("bare", "vcm", linear_table(1e3), 1)
    circuit.switch("a", "bare", linear_table(1e3), 1)
    print("node 'bare' joins only switches")
    with pytest.raises(TransientError, match="'bare' has no capacitance") as caught:
        circuit.maxwell()
    print(caught.value)
    with pytest.raises(TransientError, match="'bare' has no capacitance"):
        circuit.simulate(1e-9)


# Extremes between output points and switches that turn on over a ramp

def ringing_pin(ohms=20.0):
    circuit = Circuit()
    circuit.source("vref", 1.0)
    circuit.node("pin", 0.0)
    circuit.capacitor("pin", "0", 0.2 * PF)
    circuit.package("vref", "pin", 2 * NH, ohms)
    return circuit


def test_watched_peak_between_output_points_by_hand():
    # Underdamped step with zeta = 0.1: the first peak overshoots by exp(-pi zeta / sqrt(1 - zeta^2))
    zeta = 0.1
    overshoot = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    coarse = ringing_pin().simulate(300e-12, points=4)
    watched = ringing_pin().simulate(300e-12, points=4, watch="pin")
    high, low = watched.extremes("pin")
    print(f"highest pin: output points only {coarse['pin'].max():.4f} V, watched {high:.4f} V, "
          f"hand {1 + overshoot:.4f} V; lowest {low:.4f} V")
    assert high == pytest.approx(1 + overshoot, rel=2e-3)
    assert coarse["pin"].max() < high - 0.1
    assert low == pytest.approx(0.0, abs=1e-9)


def test_watch_of_an_unknown_node_refused():
    with pytest.raises(TransientError, match="not a free node"):
        ringing_pin().simulate(1e-9, watch="vref")


def ramped_circuit(ramp, fingers=1):
    circuit = Circuit()
    circuit.source("vcm", VCM)
    circuit.node("top", VCM + 1.0)
    circuit.capacitor("top", "0", 1 * PF)
    circuit.switch("top", "vcm", linear_table(1e3), fingers, ramp)
    return circuit


def test_ramped_switch_by_hand():
    # G(t) = G t / T over the ramp T, so v(T) = exp(-T / 2 tau) and the decay then goes on at tau
    tau, ramp = 1e-9, 2e-9
    trace = ramped_circuit(ramp).simulate(3e-9, points=31)
    at_ramp = trace["top"][20] - VCM
    at_end = trace["top"][-1] - VCM
    print(f"left at the end of the ramp {at_ramp:.5f} V (hand {math.exp(-ramp / 2 / tau):.5f} V), "
          f"1 ns later {at_end:.5f} V (hand {math.exp(-ramp / 2 / tau - 1):.5f} V)")
    assert trace.times[20] == pytest.approx(ramp)
    assert at_ramp == pytest.approx(math.exp(-ramp / 2 / tau), rel=0.005)
    assert at_end == pytest.approx(math.exp(-ramp / 2 / tau - 1), rel=0.005)


def test_ramp_longer_than_the_run_by_hand():
    # Over 1 ns of a 4 ns ramp the conductance reaches a quarter: v = exp(-t^2 / 2 tau T)
    trace = ramped_circuit(4e-9).simulate(1e-9, points=11)
    left = trace["top"][-1] - VCM
    print(f"left after 1 ns of a 4 ns ramp {left:.5f} V, hand {math.exp(-1 / 8):.5f} V")
    assert left == pytest.approx(math.exp(-1 / 8), rel=0.005)


@pytest.mark.parametrize("ramp", [-1e-9, math.nan, math.inf, True, "1 ns"])
def test_bad_ramp_refused(ramp):
    circuit = Circuit()
    circuit.source("vcm", VCM)
    circuit.node("top", VCM)
    with pytest.raises(TransientError, match="ramp"):
        circuit.switch("top", "vcm", linear_table(1e3), 1, ramp)

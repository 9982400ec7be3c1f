"""Hold and MSB steps of the DAC"""

import math

import numpy as np
import pytest

from pawsizer.sizing.block import GROUP_ROLES, Corner, Switches, attenuation, side
from pawsizer.sizing.msb import _settled, dac_step, hold_error, hold_step, msb_error
from pawsizer.sizing.transient import OutsideTables, TransientError
from pawsizer.spec import Package

import tiny_array
from tiny_array import FF, VCM, VREFM, VREFP, Device, device_data

STEP = 40e-9
STRONG = 1.0
WEAK = 1e5

# Package small enough to be an ideal source, and damped so that it does not ring
TINY_PACKAGE = Package(source=0.5, wire=0.5, inductance=1e-15, pin=0.1e-12)

# Hand values with every bottom plate held, in fF: the top node holds 50 + 100 + 200 + 100,
# the lsb node 20 + 100 + 100 + 300, and the determinant is 450 x 520 - 100^2
TOP = 450.0
LSB = 520.0
DETERMINANT = TOP * LSB - 100.0 ** 2

# Top-plate step per volt on one group's plate, top and lsb floating: C_k x 520 / 224000
PER_VOLT = {3: 200 * LSB / DETERMINANT, 2: 100 * LSB / DETERMINANT}

# What one group's switch sees with the other plates held and the top floating: its own
# bottom (units x 5 fF and six drains of 1 fF) and its capacitor in series with the rest
# of the top node (the parasitic, the other MSB group and the bridge in series with 420 fF)
BOTTOM = {3: 2 * 5 + 6.0, 2: 1 * 5 + 6.0}
BEHIND_BRIDGE = 100 * 420 / 520
C_EFFECTIVE = {
    3: BOTTOM[3] + 200 * (50 + 100 + BEHIND_BRIDGE) / (200 + 50 + 100 + BEHIND_BRIDGE),
    2: BOTTOM[2] + 100 * (50 + 200 + BEHIND_BRIDGE) / (100 + 50 + 200 + BEHIND_BRIDGE),
}


def tiny_corner(package=TINY_PACKAGE, data=device_data):
    return tiny_array.tiny_corner(package, data=data)


def switches(m4=STRONG, m5=STRONG, m6=STRONG, m4_by_group=None):
    """Switches of the tiny array in ohms a finger, M4 per group where given."""
    groups = {}
    for k in range(4):
        m4_ohms = (m4_by_group or {}).get(k, m4)
        ohms = {"m2": 1e3, "m3": 1e3, "m4_n": m4_ohms, "m4_p": m4_ohms, "m5": m5, "m6": m6}
        groups[k] = {role: Device(role, 1, ohms[role]) for role in GROUP_ROLES}
    return Switches(Device("m1_n", 1, 1e3), Device("m1_p", 1, 1e3), groups, 20e-9)


def floating_plate(group, other, step):
    """Voltage change of `group`'s plate when `other`'s plate steps with top and lsb floating.

    Node order top, lsb, plate. The plate holds its capacitor to the top and its bottom.
    """
    own = {3: 200.0, 2: 100.0}[group]
    driver = {3: 200.0, 2: 100.0}[other]
    matrix = np.array([[TOP, -100.0, -own], [-100.0, LSB, 0.0],
                       [-own, 0.0, own + BOTTOM[group]]])
    return float(np.linalg.solve(matrix, [driver * step, 0.0, 0.0])[2])


def test_hand_values_of_the_tiny_array():
    corner = tiny_corner()
    print(f"attenuation {attenuation(corner):.6f}, hand {300 * LSB / DETERMINANT:.6f}")
    assert attenuation(corner) == pytest.approx(300 * LSB / DETERMINANT, rel=1e-12)
    print(f"effective capacitance {C_EFFECTIVE[3]:.4f} fF on group 3, "
          f"{C_EFFECTIVE[2]:.4f} fF on group 2; hand 123.1429 and 87.7857 fF")
    assert C_EFFECTIVE[3] == pytest.approx(123.142857, rel=1e-6)
    assert C_EFFECTIVE[2] == pytest.approx(87.785714, rel=1e-6)


# Settled values by charge conservation

@pytest.mark.parametrize("level", [VREFP, VREFM])
def test_hold_settles_to_charge_conservation(level):
    # Both MSB plates return from level to vcm: top moves by (vcm - level) x 300 x 520 / 224000
    expected = VCM + (VCM - level) * 300 * LSB / DETERMINANT
    corner = tiny_corner()
    state = {"top": VCM, "lsb": VCM, "bl": VCM, "b3": level, "b2": level}
    circuit = side(corner, switches(), "hold", state)
    settled = _settled(circuit, state, {name: VCM for name in circuit.names()})
    ended = circuit.simulate(STEP).last[circuit.names().index("top")]
    error = hold_step(corner, switches(), level, STEP)
    print(f"hold from {level} V: settled top {settled:.9f} V, integrated {ended:.9f} V, "
          f"hand {expected:.9f} V; error {error:.3g} V")
    assert settled == pytest.approx(expected, abs=1e-9)
    assert ended == pytest.approx(expected, abs=1e-6)
    assert abs(error) < 1e-6


@pytest.mark.parametrize("direction, level", [("up", VREFP), ("down", VREFM)])
def test_dac_step_settles_to_charge_conservation(direction, level):
    # Only group 3 moves, from vcm to its reference: top moves by (level - vcm) x 0.464286
    expected = VCM + (level - VCM) * PER_VOLT[3]
    corner = tiny_corner()
    state = {"top": VCM, "lsb": VCM, "bl": VCM, "b3": VCM, "b2": VCM, "pin": level}
    pin = "vrefp" if direction == "up" else "vrefm"
    circuit = side(corner, switches(), direction, state, pin=(pin, level))
    finals = {name: VCM for name in circuit.names()}
    finals.update({"b3": level, "pin": level})
    settled = _settled(circuit, state, finals)
    ended = circuit.simulate(STEP).last[circuit.names().index("top")]
    error = dac_step(corner, switches(), direction, STEP)
    print(f"step {direction}: settled top {settled:.9f} V, integrated {ended:.9f} V, "
          f"hand {expected:.9f} V; error {error:.3g} V")
    assert settled == pytest.approx(expected, abs=1e-9)
    assert ended == pytest.approx(expected, abs=1e-6)
    assert abs(error) < 1e-6


# Weak switches against the hand time constant

@pytest.mark.parametrize("direction", ["up", "down"])
@pytest.mark.parametrize("duration", [20e-9, 40e-9, 60e-9])
def test_weak_dac_switch_follows_its_rc(direction, duration):
    # Group 3 alone moves through 100 kohm on 123.14 fF, tau = 12.314 ns. The error is the
    # settled top step over the attenuation, 0.8 x 0.464286 / 0.696429 = 0.533333 V, decaying.
    weak = {"m5": WEAK} if direction == "up" else {"m6": WEAK}
    tau = WEAK * C_EFFECTIVE[3] * FF
    sign = 1 if direction == "up" else -1
    expected = sign * 0.8 * PER_VOLT[3] / (300 * LSB / DETERMINANT) * math.exp(-duration / tau)
    found = dac_step(tiny_corner(), switches(**weak), direction, duration)
    print(f"{direction}, weak switch after {duration * 1e9:g} ns (tau {tau * 1e9:.3f} ns): "
          f"error {found * 1e3:.5f} mV, hand {expected * 1e3:.5f} mV, "
          f"ratio {found / expected:.5f}")
    assert found == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("level", [VREFP, VREFM])
@pytest.mark.parametrize("duration", [10e-9, 20e-9, 40e-9])
def test_weak_m4_in_hold_follows_its_rc(level, duration):
    # Group 2 returns at once and kicks the floating plate of group 3, which then returns
    # through its M4 halves in parallel: 50 kohm on 123.14 fF, tau = 6.157 ns
    kicked = level + floating_plate(3, 2, VCM - level)
    tau = WEAK / 2 * C_EFFECTIVE[3] * FF
    expected = -(kicked - VCM) * PER_VOLT[3] / (300 * LSB / DETERMINANT) * math.exp(
        -duration / tau)
    found = hold_step(tiny_corner(), switches(m4_by_group={3: WEAK}), level, duration)
    print(f"hold from {level} V, weak M4 on group 3 after {duration * 1e9:g} ns: plate "
          f"kicked to {kicked:.6f} V, error {found * 1e3:.5f} mV, hand {expected * 1e3:.5f} mV, "
          f"ratio {found / expected:.5f}")
    assert found == pytest.approx(expected, rel=0.05)


def test_hold_error_is_the_difference_of_both_levels():
    corner = tiny_corner()
    weak = switches(m4_by_group={3: WEAK})
    high = hold_step(corner, weak, VREFP, STEP)
    low = hold_step(corner, weak, VREFM, STEP)
    found = hold_error(corner, weak, STEP)
    print(f"hold errors {high * 1e3:.5f} mV from vrefp and {low * 1e3:.5f} mV from vrefm, "
          f"differential {found * 1e3:.5f} mV")
    assert found == pytest.approx(abs(high - low), rel=1e-12)
    assert found == pytest.approx(2 * abs(high), rel=0.01)


# Differential MSB error

@pytest.mark.parametrize("m5, m6", [(WEAK, STRONG), (STRONG, WEAK), (WEAK, 2 * WEAK),
                                    (2 * WEAK, WEAK)])
def test_msb_error_takes_both_sides(m5, m6):
    # The up error is positive and the down error negative, so |e_up - e_down| adds them
    corner = tiny_corner()
    amplitude = 0.8 * PER_VOLT[3] / (300 * LSB / DETERMINANT)
    hand = {name: amplitude * math.exp(-STEP / (ohms * C_EFFECTIVE[3] * FF))
            for name, ohms in (("up", m5), ("down", m6))}
    up = dac_step(corner, switches(m5=m5, m6=m6), "up", STEP)
    down = dac_step(corner, switches(m5=m5, m6=m6), "down", STEP)
    found = msb_error(corner, switches(m5=m5, m6=m6), STEP)
    print(f"M5 {m5:g} ohm, M6 {m6:g} ohm: up {up * 1e3:.5f} mV (hand {hand['up'] * 1e3:.5f}), "
          f"down {down * 1e3:.5f} mV (hand {-hand['down'] * 1e3:.5f}), msb_error "
          f"{found * 1e3:.5f} mV, hand {(hand['up'] + hand['down']) * 1e3:.5f} mV")
    assert found == pytest.approx(abs(up - down), rel=1e-12)
    assert found == pytest.approx(hand["up"] + hand["down"], rel=0.05)
    assert up > -1e-9 and down < 1e-9


# Ideal MSB step: only the return through M4

@pytest.mark.parametrize("m5", [STRONG, 1e9])
def test_ideal_step_with_strong_m4_is_tiny(m5):
    corner = tiny_corner()
    up = dac_step(corner, switches(m5=m5, m6=m5), "up", STEP, ideal=True)
    found = msb_error(corner, switches(m5=m5, m6=m5), STEP, ideal=True)
    print(f"ideal step with M5 and M6 at {m5:g} ohm and strong M4: up {up:.3g} V, "
          f"msb_error {found:.3g} V")
    assert abs(up) < 1e-6
    assert found < 1e-6


@pytest.mark.parametrize("duration", [10e-9, 20e-9])
def test_ideal_step_with_weak_m4_follows_its_return(duration):
    # Group 3 steps by 0.8 V at once and kicks the floating plate of group 2, which
    # returns through 50 kohm on 87.79 fF, tau = 4.389 ns. Top and lsb float throughout.
    kicked = VCM + floating_plate(2, 3, VREFP - VCM)
    tau = WEAK / 2 * C_EFFECTIVE[2] * FF
    expected = -(kicked - VCM) * PER_VOLT[2] / (300 * LSB / DETERMINANT) * math.exp(
        -duration / tau)
    corner = tiny_corner()
    weak = switches(m5=1e9, m4_by_group={2: WEAK})
    found = dac_step(corner, weak, "up", duration, ideal=True)
    print(f"ideal step, weak M4 on group 2 after {duration * 1e9:g} ns: plate kicked to "
          f"{kicked:.6f} V, error {found * 1e3:.5f} mV, hand {expected * 1e3:.5f} mV, "
          f"ratio {found / expected:.5f}")
    assert found == pytest.approx(expected, rel=0.05)
    assert msb_error(corner, weak, duration, ideal=True) > 1e-3


# Refused inputs

def test_an_unknown_direction_fails():
    print("a step 'sideways' must fail")
    with pytest.raises(TransientError, match="sideways"):
        dac_step(tiny_corner(), switches(), "sideways", STEP)


def test_a_level_outside_the_tables_fails():
    print(f"a hold from 2.6 V on M4 tables that end at {VCM + 1.6:g} V")
    with pytest.raises(OutsideTables):
        hold_step(tiny_corner(), switches(), 2.6, STEP)


def test_a_missing_group_fails():
    partial = switches()
    del partial.groups[2]
    print(f"switches of groups {sorted(partial.groups)} only")
    with pytest.raises(KeyError):
        dac_step(tiny_corner(), partial, "up", STEP)
    with pytest.raises(KeyError):
        hold_step(tiny_corner(), partial, VREFP, STEP)


def test_a_package_without_pin_capacitance_fails():
    bare = Package(source=0.5, wire=0.5, inductance=1e-15, pin=0.0)
    print("a reference pin of 0 F")
    with pytest.raises(TransientError, match="not positive"):
        dac_step(tiny_corner(package=bare), switches(), "up", STEP)

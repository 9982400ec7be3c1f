"""Damping of a reference pin"""

import math

import pytest

from pawsizer.sizing.damping import DampingError, best_damping, damping, poles
from pawsizer.spec import Package

PF = 1e-12
NH = 1e-9

# 0.1 + 0.3 ohm, 2 nH and 0.2 pF, the package model of every pin
PACKAGE = Package(source=0.1, wire=0.3, inductance=2 * NH, pin=0.2 * PF)


def test_best_damping_with_half_a_picofarad():
    zeta, ohms = best_damping(PACKAGE, 0.5 * PF)
    print(f"0.5 pF load: best zeta {zeta:.4f} at {ohms:.1f} ohm, against 0.44 at about 102 ohm")
    assert zeta == pytest.approx(0.44, abs=0.02)
    assert 102 / 1.5 < ohms < 102 * 1.5


@pytest.mark.parametrize("ohms", [30.0, 70.0, 150.0, 400.0])
def test_best_damping_beats_its_neighbours(ohms):
    zeta, best_ohms = best_damping(PACKAGE, 0.5 * PF)
    here = damping(PACKAGE, ohms, 0.5 * PF)
    print(f"zeta {here:.4f} at {ohms} ohm against the best {zeta:.4f} at {best_ohms:.1f} ohm")
    assert here < zeta


def test_series_rlc_by_hand():
    # A tiny load behind a large switch leaves R_pkg, L and C_pin: zeta = 0.2 sqrt(1e-4) = 0.002
    expected = 0.4 / 2 * math.sqrt(0.2 * PF / (2 * NH))
    found = damping(PACKAGE, 1e9, 1e-18)
    print(f"zeta {found:.6f} against (R/2) sqrt(C_pin / L) = {expected:.6f}")
    assert expected == pytest.approx(0.002, rel=1e-12)
    assert found == pytest.approx(expected, rel=0.01)

    # Its pair rings at 1 / sqrt(L C_pin) = 5e10 rad/s
    ringing = max(abs(pole) for pole in poles(PACKAGE, 1e9, 1e-18) if abs(pole.imag) > 0)
    print(f"  natural frequency {ringing:.4g} rad/s against 5e10 rad/s")
    assert ringing == pytest.approx(5e10, rel=0.01)


def test_shorted_switch_by_hand():
    # A 1 mohm switch puts the load on the pin: zeta = 0.2 sqrt(0.7 pF / 2 nH) = 0.0037417
    expected = 0.4 / 2 * math.sqrt(0.7 * PF / (2 * NH))
    found = damping(PACKAGE, 1e-3, 0.5 * PF)
    print(f"zeta {found:.6f} against {expected:.6f}")
    assert found == pytest.approx(expected, rel=0.01)


def test_pole_sum_and_product_by_hand():
    # a = 102 ohm * 0.5 pF = 51 ps; a L Cp = 2.04e-32 s^3, so the poles multiply to
    # -1 / 2.04e-32 = -4.902e31 and sum to -(1.4e-21 + 4.08e-24) / 2.04e-32 = -6.8827e10
    found = poles(PACKAGE, 102.0, 0.5 * PF)
    product = found[0] * found[1] * found[2]
    print(f"poles {found}: product {product:.5g}, sum {sum(found):.5g}")
    assert len(found) == 3
    assert product.real == pytest.approx(-1 / 2.04e-32, rel=1e-9)
    assert sum(found).real == pytest.approx(-1.40408e-21 / 2.04e-32, rel=1e-9)
    assert abs(product.imag) < 1e-9 * abs(product)
    assert all(pole.real < 0 for pole in found)


def test_real_poles_give_one():
    overdamped = Package(source=1000.0, wire=0.3, inductance=2 * NH, pin=0.2 * PF)
    found = poles(overdamped, 100.0, 0.5 * PF)
    print(f"1 kohm source: poles {found}, zeta {damping(overdamped, 100.0, 0.5 * PF)}")
    assert all(pole.imag == 0 for pole in found)
    assert damping(overdamped, 100.0, 0.5 * PF) == 1.0
    print(f"  best over the switch {best_damping(overdamped, 0.5 * PF)}")
    assert best_damping(overdamped, 0.5 * PF)[0] == 1.0


@pytest.mark.parametrize("field", ["source", "wire", "inductance", "pin"])
@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, math.inf, None, "2n"])
def test_bad_package_refused(field, value):
    values = {"source": 0.1, "wire": 0.3, "inductance": 2 * NH, "pin": 0.2 * PF}
    values[field] = value
    package = Package(**values)
    print(f"package.{field} = {value!r} must be refused")
    with pytest.raises(DampingError, match=f"package.{field}"):
        poles(package, 100.0, 0.5 * PF)
    with pytest.raises(DampingError, match=f"package.{field}"):
        best_damping(package, 0.5 * PF)


@pytest.mark.parametrize("value", [0.0, -100.0, math.nan, math.inf, None, True])
def test_bad_switch_and_load_refused(value):
    print(f"r_switch or c_load = {value!r} must be refused")
    with pytest.raises(DampingError, match="r_switch"):
        damping(PACKAGE, value, 0.5 * PF)
    with pytest.raises(DampingError, match="c_load"):
        damping(PACKAGE, 100.0, value)
    with pytest.raises(DampingError, match="c_load"):
        best_damping(PACKAGE, value)


def test_missing_package_field_refused():
    class Partial:
        source, wire, inductance = 0.1, 0.3, 2 * NH

    print("a package without a pin capacitance must be refused")
    with pytest.raises(DampingError, match="'pin'"):
        poles(Partial(), 100.0, 0.5 * PF)

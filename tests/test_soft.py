"""Soft turn-on of the input gate"""

from dataclasses import dataclass

import numpy as np
import pytest

from pawsizer.devices.tables import Curve
from pawsizer.sizing.array import SizingError
from pawsizer.sizing.soft import edge_time, soft

VDD = 1.8
PF = 1e-12
NS = 1e-9


def flat(amps, name="drive"):
    """A drive table that delivers the same current at every output voltage."""
    volts = np.linspace(0.0, VDD, 181)
    return Curve(volts, np.full(len(volts), amps), "amps", name)


@dataclass(frozen=True)
class Drivers:
    turn_on: float


@dataclass(frozen=True)
class Spec:
    vdd: float
    drivers: Drivers


SPEC = Spec(VDD, Drivers(2 * NS))


def test_constant_current_edge_by_hand():
    # 1 pF slewed over 80 % of 1.8 V by 100 uA takes 14.4 ns
    found = edge_time(flat(100e-6), 1, 1 * PF, VDD)
    print(f"edge {found / NS:.4f} ns against 14.4 ns by hand")
    assert found == pytest.approx(14.4 * NS, rel=1e-6)


def test_edge_scales_with_fingers_and_load():
    one = edge_time(flat(100e-6), 1, 1 * PF, VDD)
    assert edge_time(flat(100e-6), 4, 1 * PF, VDD) == pytest.approx(one / 4)
    assert edge_time(flat(100e-6), 1, 2 * PF, VDD) == pytest.approx(2 * one)


def test_falling_current_slows_the_edge():
    # Current falling linearly from 200 uA at 0 V to 0 at VDD, as a pull-up's does:
    # t = C VDD / I0 ln(0.9 / 0.1)
    volts = np.linspace(0.0, VDD, 1801)
    table = Curve(volts, 200e-6 * (1 - volts / VDD), "amps", "drive")
    found = edge_time(table, 1, 1 * PF, VDD)
    by_hand = 1 * PF * VDD / 200e-6 * np.log(9)
    print(f"edge {found / NS:.4f} ns against {by_hand / NS:.4f} ns by hand")
    assert found == pytest.approx(by_hand, rel=2e-3)


@pytest.mark.parametrize("fingers, farads", [(0, PF), (1.5, PF), (True, PF), (1, 0.0),
                                             (1, -PF), (1, float("nan"))])
def test_bad_fingers_or_load_refused(fingers, farads):
    with pytest.raises(SizingError):
        edge_time(flat(100e-6), fingers, farads, VDD)


def test_dead_table_refused():
    volts = np.linspace(0.0, VDD, 181)
    table = Curve(volts, np.where(volts > 1.0, 0.0, 100e-6), "amps", "drive")
    with pytest.raises(SizingError, match="no current"):
        edge_time(table, 1, PF, VDD)


def test_short_table_refused():
    volts = np.linspace(0.0, 1.0, 101)
    with pytest.raises(SizingError, match="does not span"):
        edge_time(Curve(volts, np.full(101, 1e-4), "amps", "drive"), 1, PF, VDD)


def loads(m2, m3):
    return {"a": {"m2": m2, "m3": m3}, "b": {"m2": m2, "m3": m3}}


def test_fingers_just_meet_the_edge():
    # 1 pF at 100 uA a finger: 14.4 ns for one finger, so seven give 2.06 ns and eight 1.8 ns
    drive = {"a": flat(100e-6), "b": flat(100e-6)}
    found = soft(SPEC, ["a", "b"], loads(PF, PF), drive, drive)
    print(f"on {found.on}, off {found.off}, edges {found.edges}")
    assert (found.on, found.off) == (7, 7)
    assert found.edges["a"]["m2"] >= 2 * NS
    assert found.edges["a"]["m2"] * 7 / 8 < 2 * NS


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_fastest_corner_sets_the_fingers(order):
    # Corner b drives twice the current, so its edge is the shorter and sets the count
    drive = {"a": flat(100e-6), "b": flat(200e-6)}
    found = soft(SPEC, list(order), loads(PF, PF), drive, drive)
    print(f"order {order}: on {found.on}, edges {found.edges}")
    assert found.on == 3
    assert found.edges["b"]["m2"] >= 2 * NS
    assert found.edges["a"]["m2"] == pytest.approx(2 * found.edges["b"]["m2"])


def test_each_half_takes_its_own_count():
    up = {"a": flat(100e-6), "b": flat(100e-6)}
    down = {"a": flat(50e-6), "b": flat(50e-6)}
    found = soft(SPEC, ["a", "b"], loads(PF, 2 * PF), up, down)
    print(f"on {found.on}, off {found.off}")
    assert (found.on, found.off) == (7, 28)


def test_load_too_light_for_one_finger_keeps_one():
    # 0.1 pF at 100 uA: one finger gives 1.44 ns, under the 2 ns target
    drive = {"a": flat(100e-6), "b": flat(100e-6)}
    found = soft(SPEC, ["a", "b"], loads(0.1 * PF, PF), drive, drive)
    print(f"on {found.on}, edge {found.edges['a']['m2'] / NS:.3f} ns")
    assert found.on == 1
    assert found.edges["a"]["m2"] == pytest.approx(1.44 * NS)


def test_missing_corner_refused():
    drive = {"a": flat(100e-6)}
    with pytest.raises(SizingError, match="no drive table"):
        soft(SPEC, ["a", "b"], loads(PF, PF), drive, drive)


def test_edge_of_the_sized_design(frontend12):
    # Every corner's edge is at least the target, and the fastest is under twice it
    # unless one finger is already slower
    spec, _, _, sizing = frontend12
    found = sizing.models.soft(sizing.counts)
    target = spec.drivers.turn_on
    for role, count in (("m2", found.on), ("m3", found.off)):
        shortest = min(edges[role] for edges in found.edges.values())
        print(f"{role}: {count} fingers, shortest edge {shortest / NS:.3f} ns")
        assert shortest >= target * (1 - 1e-9) or count == 1
        assert shortest * count / (count + 1) < target

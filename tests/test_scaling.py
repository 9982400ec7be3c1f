"""Group switch scaling"""

import math

import pytest

from pawsizer.cells import WIDTH_FLOOR_NM, Mos
from pawsizer.sizing.scaling import ScalingError, scale

M1N = Mos.from_um("n", 8, 1.5)


@pytest.mark.parametrize("mos, ratio, fingers, finger_nm", [
    (M1N, 1, 8, 1500),
    (M1N, 1 / 2, 4, 1500),
    (M1N, 1 / 4, 2, 1500),
    (M1N, 1 / 8, 1, 1500),
    (M1N, 1 / 16, 1, 1500),
    (M1N, 0.51, 5, 1500),
    (Mos.from_um("p", 2, 1.0), 1 / 8, 1, 420),
    (Mos.from_um("n", 1, 0.85), 1 / 2, 1, 850),
    (Mos.from_um("n", 1, 0.84), 1 / 2, 1, 420),
    (Mos.from_um("n", 10, 1.0), 0.1, 1, 1000),
    (Mos.from_um("n", 6, 1.5), 1 / 3, 2, 1500),
    (Mos.from_um("p", 7, 4.0), 1 / 7, 1, 4000),
    (Mos.from_um("p", 6, 4.0), 1 / 3 + 1e-6, 3, 4000)])
def test_by_hand(mos, ratio, fingers, finger_nm):
    scaled = scale(mos, ratio)
    print(f"{mos.fingers} x {mos.finger_um} um at {ratio:.6g} "
          f"({mos.width_um * ratio:.4f} um): {scaled.fingers} x {scaled.finger_um} um, "
          f"expected {fingers} x {finger_nm / 1000} um")
    assert (scaled.fingers, scaled.finger_nm) == (fingers, finger_nm)
    assert scaled.kind == mos.kind and scaled.length_nm == mos.length_nm


def test_exact_half():
    print("8 x 1.5 um at 1/2 gives exactly 4 fingers of 1.5 um, 6 um")
    scaled = scale(M1N, 1 / 2)
    assert scaled == Mos("n", 4, 1500)
    assert scaled.width_um == 6.0


def test_floor_keeps_length():
    print("the L = 0.5 um PMOS half at 1/8 goes to the floor at L = 0.5 um")
    half = Mos.from_um("p", 2, 1.5, length_um=0.5)
    scaled = scale(half, 1 / 8)
    print(f"  {scaled}")
    assert scaled == Mos("p", 1, WIDTH_FLOOR_NM, 500)


def test_floor_edge_both_sides():
    print("a width of 0.42 um goes to the floor, 0.425 um stays one class finger")
    mos = Mos.from_um("n", 4, 0.85)
    at_floor = scale(mos, 0.42 / 3.4)
    above = scale(mos, 0.425 / 3.4)
    print(f"  {at_floor} and {above}")
    assert (at_floor.fingers, at_floor.finger_nm) == (1, 420)
    assert (above.fingers, above.finger_nm) == (1, 850)


@pytest.mark.parametrize("ratio", [0, -0.5, 1.5, 1.0000001, math.nan, math.inf, True, "0.5",
                                   None])
def test_refused_ratio(ratio):
    print(f"a ratio of {ratio!r} must be refused")
    with pytest.raises(ScalingError):
        scale(M1N, ratio)


@pytest.mark.parametrize("mos", [None, (8, 1.5), "n"])
def test_refused_device(mos):
    print(f"scaling {mos!r}, which is not a Mos, must be refused")
    with pytest.raises(ScalingError):
        scale(mos, 0.5)

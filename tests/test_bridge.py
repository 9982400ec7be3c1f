"""Bridged capacitor array tests"""

import csv
import math
import tomllib
from pathlib import Path

import pytest

from pawsizer.sizing.bridge import (
    BridgeError, nominal_bridge, segment_weight, segmented_array, solve_bridge,
    solve_couplers, split_array, weights)

FIXTURES = Path(__file__).resolve().parent / "fixtures"
FF = 1e-15
STEP_V = 1.25
TABLE_TOLERANCE = 5e-4


def load_table():
    with open(FIXTURES / "thesis_table_2_2.csv", newline="") as handle:
        rows = csv.DictReader(line for line in handle if not line.startswith("#"))
        table = {f"c{row['capacitor']}": float(row["weight"]) for row in rows}
    assert list(table) == [f"c{n}" for n in range(1, 81)]
    return table


def load_appendix():
    with open(FIXTURES / "thesis_appendix_f.toml", "rb") as handle:
        return tomllib.load(handle)


def worst_table_error(couplers):
    """Largest relative error of 1.25 V times each transfer against Table 2.2."""
    appendix = load_appendix()
    network = segmented_array(appendix["cp1"], appendix["cp2"], couplers)
    worst = (0.0, None)
    for name, weight in load_table().items():
        error = abs(STEP_V * network.transfer(name, "vt1") / weight - 1)
        worst = max(worst, (error, name))
    return worst


# Five-segment array of the thesis

def test_table_2_2():
    couplers = load_appendix()["couplers"]
    error, name = worst_table_error(couplers)
    print(f"80 weights against Table 2.2: worst {error:.3g} relative at {name}, "
          f"limit {TABLE_TOLERANCE}")
    assert error <= TABLE_TOLERANCE


@pytest.mark.parametrize("index", [0, 1, 2])
def test_table_2_2_catches_coupler_error(index):
    couplers = list(load_appendix()["couplers"])
    couplers[index] *= 1.01
    error, name = worst_table_error(couplers)
    print(f"Cc{index + 1} up 1 percent: worst {error:.3g} relative at {name}, "
          f"must exceed {TABLE_TOLERANCE}")
    assert error > TABLE_TOLERANCE


def test_segmented_array_names():
    network = segmented_array(16e-12, 2e-12, (300 * FF, 300 * FF, 300 * FF))
    print("driven nodes c1 to c80 plus ground, free nodes vt1 to vt4")
    assert network.driven == {"0"} | {f"c{n}" for n in range(1, 81)}
    assert network.free_nodes() == ["vt1", "vt2", "vt3", "vt4"]

    print("units 1 pF in segment 1 and 125 fF in segments 2 to 5, on vt1, vt1, vt2, vt3, vt4")
    units = {a: (b, value) for a, b, value in network.capacitors if a.startswith("c")}
    for first, top, value in ((1, "vt1", 1e-12), (17, "vt1", 125 * FF), (33, "vt2", 125 * FF),
                              (49, "vt3", 125 * FF), (65, "vt4", 125 * FF)):
        for n in range(first, first + 16):
            assert units[f"c{n}"][0] == top
            assert units[f"c{n}"][1] == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("couplers", [(300 * FF, 300 * FF), (1, 2, 3, 4)])
def test_segmented_array_coupler_count(couplers):
    print(f"{len(couplers)} couplers must be refused")
    with pytest.raises(BridgeError, match="3 couplers"):
        segmented_array(16e-12, 2e-12, couplers)


@pytest.mark.parametrize("index", [
    0,
    pytest.param(1, marks=pytest.mark.xfail(strict=True, reason=(
        "the thesis prints Cc2 = 321.4 fF, rounded to 0.1 fF, while its own Appendix F "
        "equations give 9/28 pF = 321.43 fF, 0.029 fF away"))),
    2,
])
def test_appendix_f(index):
    appendix = load_appendix()
    solved = solve_couplers(appendix["cp1"], appendix["cp2"], appendix["ratio"])
    expected = appendix["couplers"][index]
    print(f"Cc{index + 1} solved {solved[index] / FF:.4f} fF against the thesis's "
          f"{expected / FF:g} fF, limit 0.01 fF")
    assert abs(solved[index] - expected) <= 0.01 * FF


def test_appendix_f_equations():
    appendix = load_appendix()
    cc1, cc2, cc3 = (value * 1e12 for value in solve_couplers(
        appendix["cp1"], appendix["cp2"], appendix["ratio"]))

    # Appendix F's EQ2 to EQ4 in pF, for Cp1 = 16 pF and Cp2 = 2 pF
    eq2 = ((8 * cc3 + 8 + 6 * cc2 * cc3 + 8 * cc2 + 4 * cc3 * cc1 + 4 * cc1
            + cc2 * cc3 * cc1 + 2 * cc2 * cc1) / cc1 / (4 * cc3 + 4 + cc2 * cc3 + 2 * cc2))
    eq3 = (4 * cc3 + 4 + cc2 * cc3 + 2 * cc2) / cc2 / (cc3 + 2)
    eq4 = (cc3 + 2) / cc3
    print(f"Appendix F's equations at the solved couplers: {eq2}, {eq3}, {eq4}, each must be 8")
    for value in (eq2, eq3, eq4):
        assert value == pytest.approx(8, rel=1e-9)


def test_segment_ratio_restored():
    cp1, cp2 = 16e-12, 2e-12
    network = segmented_array(cp1, cp2, solve_couplers(cp1, cp2, ratio=4))
    totals = [segment_weight(network, segment) for segment in range(1, 6)]
    ratios = [near / far for near, far in zip(totals[1:], totals[2:])]
    print(f"ratio 4: segment 2 to 5 ratios {ratios}")
    for ratio in ratios:
        assert ratio == pytest.approx(4, rel=1e-9)


@pytest.mark.parametrize("ratio", [1, 0.5, -8, math.nan, math.inf, "8"])
def test_bad_ratio_refused(ratio):
    print(f"a segment ratio of {ratio!r} must be refused")
    with pytest.raises(BridgeError, match="ratio"):
        solve_couplers(16e-12, 2e-12, ratio)


def test_coupler_bracket():
    print("a ratio of 2000 lies past the coupler bracket and must be refused, naming Cc3")
    with pytest.raises(BridgeError, match="Cc3"):
        solve_couplers(16e-12, 2e-12, 2000)


# Split array of the project

def test_split_array_by_hand():
    unit = 1 * FF
    bridge = nominal_bridge(4, 2, unit)
    print(f"bits 4, m 2: nominal bridge {bridge / FF} fF against 4/3 fF")
    assert bridge == pytest.approx(4 / 3 * FF, rel=1e-12)

    network = split_array(4, 2, unit, bridge)
    found = weights(network, 4)
    print(f"weights {found} against 1/16, 1/8, 1/4, 1/2")
    assert found == pytest.approx([1 / 16, 1 / 8, 1 / 4, 1 / 2], rel=1e-9)
    for k in range(1, 4):
        assert found[k] == pytest.approx(2 * found[k - 1], rel=1e-9)

    # Top node: 3 fF of MSB groups plus the bridge in series with 4 fF
    top = 3 * FF + bridge * 4 * FF / (bridge + 4 * FF)
    print(f"top capacitance {network.capacitance('top') / FF} fF against {top / FF} fF")
    assert top == pytest.approx(4 * FF, rel=1e-12)
    assert network.capacitance("top") == pytest.approx(top, rel=1e-12)


def test_split_array_parasitics_by_hand():
    unit = 1 * FF
    bridge = 4 / 3 * FF
    network = split_array(4, 2, unit, bridge, top_parasitic=1 * FF, lsb_parasitic=2 * FF)

    # Nodal matrix in fF [[16/3, -4/3], [-4/3, 22/3]], determinant 112/3
    expected = [4 / 112, 8 / 112, 22 / 112, 44 / 112]
    found = weights(network, 4)
    print(f"top 1 fF, LSB node 2 fF: weights {found} against {expected}")
    assert found == pytest.approx(expected, rel=1e-12)


def test_split_array_without_lsb():
    network = split_array(5, 5, 1 * FF, None)
    found = weights(network, 5)
    print(f"m = bits = 5: weights {found} against k/31, capacitance 31 fF")
    assert found == pytest.approx([2 ** k / 31 for k in range(5)], rel=1e-12)
    assert network.free_nodes() == ["top"]
    assert network.capacitance("top") == pytest.approx(31 * FF, rel=1e-12)


@pytest.mark.parametrize("bits, m", [(4, 2), (12, 6), (12, 4), (10, 9), (12, 1)])
def test_nominal_without_parasitics(bits, m):
    unit = 2 * FF
    solved = solve_bridge(bits, m, unit, 0.0, 0.0)
    nominal = nominal_bridge(bits, m, unit)
    print(f"bits {bits}, m {m}: solved {solved / FF:.12f} fF, nominal {nominal / FF:.12f} fF")
    assert solved == pytest.approx(nominal, rel=1e-12)
    found = weights(split_array(bits, m, unit, solved), bits)
    assert [b / a for a, b in zip(found, found[1:])] == pytest.approx([2] * (bits - 1), rel=1e-9)


@pytest.mark.parametrize("bits, m", [(4, 2), (12, 6), (12, 5)])
def test_lsb_parasitic(bits, m):
    unit = 1 * FF
    lsb_units = 2 ** (bits - m)
    parasitic = 0.1 * lsb_units * unit
    solved = solve_bridge(bits, m, unit, 0.0, parasitic)

    # Group bits-m-1 reaches the top through the divider Cb / (Cb + C_lsb), the
    # unit on top directly, so 2**(bits-m-1) Cb / (Cb + C_lsb) = 1/2
    lsb_node = lsb_units * unit + parasitic
    by_hand = lsb_node / (lsb_units - 1)
    nominal = nominal_bridge(bits, m, unit)
    print(f"bits {bits}, m {m}, LSB parasitic {parasitic / FF:.3f} fF: bridge {solved / FF:.6f} fF, "
          f"by hand {by_hand / FF:.6f} fF, nominal {nominal / FF:.6f} fF")
    assert solved > nominal
    assert solved == pytest.approx(by_hand, rel=1e-9)

    found = weights(split_array(bits, m, unit, solved, 0.0, parasitic), bits)
    ratio = found[bits - m - 1] / found[bits - m]
    print(f"  weight ratio across the bridge {ratio}")
    assert ratio == pytest.approx(0.5, rel=1e-9)


def test_parasitic_side_matters():
    unit = 1 * FF
    nominal = nominal_bridge(8, 4, unit)
    on_top = solve_bridge(8, 4, unit, 3 * FF, 0.0)
    on_lsb = solve_bridge(8, 4, unit, 0.0, 3 * FF)
    print(f"3 fF on top: {on_top / FF:.9f} fF, equal to nominal {nominal / FF:.9f} fF; "
          f"3 fF on the LSB node: {on_lsb / FF:.9f} fF, by hand {19 / 15:.9f} fF")
    assert on_top == pytest.approx(nominal, rel=1e-12)
    assert on_lsb == pytest.approx(19 / 15 * FF, rel=1e-9)


def test_bridge_bracket_limit():
    unit = 1 * FF
    lsb_units = 2 ** 4

    # The bracket ends at 8 nominal bridges, which an LSB parasitic of 7 LSB arrays reaches
    inside = solve_bridge(8, 4, unit, 0.0, 6.9 * lsb_units * unit)
    print(f"LSB parasitic 6.9 LSB arrays: bridge {inside / FF:.6f} fF, by hand {7.9 * 16 / 15:.6f} fF")
    assert inside == pytest.approx(7.9 * lsb_units * unit / (lsb_units - 1), rel=1e-9)

    print("LSB parasitic 7.1 LSB arrays must be refused, naming the numbers")
    with pytest.raises(BridgeError, match=r"bits = 8, m = 4.*LSB parasitic 1\.136e-13 F"):
        solve_bridge(8, 4, unit, 0.0, 7.1 * lsb_units * unit)


@pytest.mark.parametrize("bits, m, bridge, extra, message", [
    (4, 0, 1 * FF, {}, "m: 0 is below 1"),
    (4, 5, 1 * FF, {}, "m = 5 exceeds bits = 4"),
    (4, 4, 1 * FF, {}, "no LSB array"),
    (4, 4, None, {"lsb_parasitic": 1 * FF}, "no LSB node"),
    (4, 2, None, {}, "need a bridge"),
    (0, 0, None, {}, "bits: 0 is below 1"),
    (4.0, 2, 1 * FF, {}, "bits: expected a whole number"),
    (4, True, 1 * FF, {}, "m: expected a whole number"),
    (4, 2, 1 * FF, {"top_parasitic": -1 * FF}, "top_parasitic.*negative"),
    (4, 2, 1 * FF, {"lsb_parasitic": math.nan}, "lsb_parasitic: expected a finite number"),
    (4, 2, 1 * FF, {"lsb_parasitic": "2f"}, "lsb_parasitic: expected a finite number"),
])
def test_bad_split_array_refused(bits, m, bridge, extra, message):
    print(f"split_array({bits!r}, {m!r}, bridge {bridge!r}, {extra}) must be refused with '{message}'")
    with pytest.raises(BridgeError, match=message):
        split_array(bits, m, 1 * FF, bridge, **extra)


@pytest.mark.parametrize("unit, bridge", [(0.0, 1 * FF), (1 * FF, -1 * FF), (math.nan, 1 * FF)])
def test_bad_split_capacitance_refused(unit, bridge):
    print(f"unit {unit!r} and bridge {bridge!r} must be refused")
    with pytest.raises(ValueError):
        split_array(4, 2, unit, bridge)


@pytest.mark.parametrize("bits, m, unit", [(4, 4, 1 * FF), (4, 0, 1 * FF), (4, 2, "1f"),
                                           (4, 2, math.inf), (4, 2, 0.0), (4, 2, -1 * FF)])
def test_bad_nominal_refused(bits, m, unit):
    print(f"nominal_bridge({bits}, {m}, {unit!r}) must be refused")
    with pytest.raises(BridgeError):
        nominal_bridge(bits, m, unit)
    with pytest.raises(BridgeError):
        solve_bridge(bits, m, unit)


def test_errors_are_value_errors():
    print("BridgeError is a ValueError")
    assert issubclass(BridgeError, ValueError)

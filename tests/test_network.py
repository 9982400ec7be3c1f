"""Capacitor network tests"""

import math

import pytest

from pawsizer.sizing.network import Network, NetworkError

PF = 1e-12


def series_to_ground():
    network = Network()
    network.drive("a")
    network.add("a", "x", 1 * PF)
    network.add("x", "0", 3 * PF)
    return network


def two_free_nodes():
    """s -1p- x -2p- y -3p- ground, with 4 pF from x to ground."""
    network = Network()
    network.drive("s")
    network.add("s", "x", 1 * PF)
    network.add("x", "y", 2 * PF)
    network.add("y", "0", 3 * PF)
    network.add("x", "0", 4 * PF)
    return network


def test_series_by_hand():
    network = series_to_ground()
    print("1 pF from a driven node onto 3 pF to ground: transfer 1/(1+3), capacitance 4 pF")
    print(f"  transfer {network.transfer('a', 'x')}, capacitance {network.capacitance('x') / PF} pF")
    assert network.transfer("a", "x") == pytest.approx(0.25, rel=1e-12)
    assert network.capacitance("x") == pytest.approx(4 * PF, rel=1e-12)


def test_two_free_nodes_by_hand():
    network = two_free_nodes()

    # Nodal equations 7 vx - 2 vy = 1 and 5 vy - 2 vx = 0 in pF
    vx = 1 / 6.2
    vy = 0.4 / 6.2
    print(f"transfer to x {network.transfer('s', 'x')} against {vx}, to y {network.transfer('s', 'y')} against {vy}")
    assert network.transfer("s", "x") == pytest.approx(vx, rel=1e-12)
    assert network.transfer("s", "y") == pytest.approx(vy, rel=1e-12)

    # Driving points: 1 + 4 + (2 in series with 3) and 3 + (2 in series with 1 + 4)
    at_x = (1 + 4 + 2 * 3 / (2 + 3)) * PF
    at_y = (3 + 2 * 5 / (2 + 5)) * PF
    print(f"capacitance at x {network.capacitance('x') / PF} pF against {at_x / PF} pF, "
          f"at y {network.capacitance('y') / PF} pF against {at_y / PF} pF")
    assert network.capacitance("x") == pytest.approx(at_x, rel=1e-12)
    assert network.capacitance("y") == pytest.approx(at_y, rel=1e-12)


def test_transfers_sum_to_one():
    network = two_free_nodes()
    network.drive("t")
    network.add("t", "y", 5 * PF)
    for probe in ("x", "y"):
        total = sum(network.transfer(source, probe) for source in ("s", "t", "0"))
        print(f"transfers into {probe} from s, t and ground sum to {total}")
        assert total == pytest.approx(1.0, rel=1e-12)


def test_parallel_capacitors_add():
    network = series_to_ground()
    network.add("x", "a", 1 * PF)
    print(f"a second 1 pF from a to x: transfer {network.transfer('a', 'x')} against 2/5")
    assert network.transfer("a", "x") == pytest.approx(0.4, rel=1e-12)


def test_small_capacitance_accepted():
    network = Network()
    network.drive("a")
    network.add("a", "x", 1e-18)
    network.add("x", "0", 1e-18)
    print(f"two 1 aF capacitors: transfer {network.transfer('a', 'x')}")
    assert network.transfer("a", "x") == pytest.approx(0.5, rel=1e-12)


def test_floating_node_refused():
    network = series_to_ground()
    network.add("y", "z", 1 * PF)
    print("free nodes y and z joined only to each other must be refused, naming y")
    with pytest.raises(NetworkError, match="'y'"):
        network.transfer("a", "x")
    with pytest.raises(NetworkError, match="'y'"):
        network.capacitance("x")


@pytest.mark.parametrize("farads", [0.0, -1e-15, -0.0, math.nan, math.inf, -math.inf,
                                    "1p", None, True])
def test_bad_capacitance_refused(farads):
    print(f"a capacitance of {farads!r} must be refused, naming the capacitor")
    with pytest.raises(NetworkError, match="a-x"):
        Network().add("a", "x", farads)


def test_self_loop_refused():
    print("a capacitor from x to x must be refused")
    with pytest.raises(NetworkError, match="'x'"):
        Network().add("x", "x", 1 * PF)


@pytest.mark.parametrize("name", ["", None, 3])
def test_bad_node_name_refused(name):
    print(f"a node named {name!r} must be refused")
    with pytest.raises(NetworkError):
        Network().add(name, "x", 1 * PF)
    with pytest.raises(NetworkError):
        Network().drive(name)


@pytest.mark.parametrize("source, probe, message", [
    ("nowhere", "x", "unknown source 'nowhere'"),
    ("a", "nowhere", "unknown probe 'nowhere'"),
    ("a", "a", "probe 'a' is a driven"),
    ("a", "0", "probe '0' is a driven"),
    ("x", "x", "source 'x' is not a driven"),
])
def test_bad_transfer_refused(source, probe, message):
    print(f"transfer({source!r}, {probe!r}) must be refused with '{message}'")
    with pytest.raises(NetworkError, match=message):
        series_to_ground().transfer(source, probe)


@pytest.mark.parametrize("node, message", [
    ("nowhere", "unknown node 'nowhere'"),
    ("a", "'a' is driven"),
    ("0", "'0' is driven"),
])
def test_bad_capacitance_node_refused(node, message):
    print(f"capacitance({node!r}) must be refused with '{message}'")
    with pytest.raises(NetworkError, match=message):
        series_to_ground().capacitance(node)


def test_error_is_value_error():
    print("NetworkError is a ValueError")
    assert issubclass(NetworkError, ValueError)


# Charge added at a free node

def test_charge_step_by_hand():
    network = series_to_ground()
    print(f"1 C on x with 4 pF to held nodes: {network.charge_step('x', 'x')} V against 1/4 pF")
    assert network.charge_step("x", "x") == pytest.approx(1 / (4 * PF), rel=1e-12)

    # Inverse of the Maxwell matrix [[7, -2], [-2, 5]] pF is [[5, 2], [2, 7]] / 31 per pF
    network = two_free_nodes()
    for node, probe, expected in (("x", "x", 5 / 31), ("x", "y", 2 / 31),
                                  ("y", "x", 2 / 31), ("y", "y", 7 / 31)):
        found = network.charge_step(node, probe) * PF
        print(f"charge at {node}, step at {probe}: {found} V per pC against {expected}")
        assert found == pytest.approx(expected, rel=1e-12)


def test_charge_step_matches_capacitance():
    network = two_free_nodes()
    for node in ("x", "y"):
        inverse = 1 / network.capacitance(node)
        print(f"charge_step({node!r}, {node!r}) {network.charge_step(node, node)} "
              f"against 1 / capacitance {inverse}")
        assert network.charge_step(node, node) == pytest.approx(inverse, rel=1e-12)


@pytest.mark.parametrize("node, probe, message", [
    ("nowhere", "x", "unknown node 'nowhere'"),
    ("x", "nowhere", "unknown probe 'nowhere'"),
    ("a", "x", "node 'a' is a driven"),
    ("x", "a", "probe 'a' is a driven"),
    ("0", "x", "node '0' is a driven"),
])
def test_bad_charge_step_refused(node, probe, message):
    print(f"charge_step({node!r}, {probe!r}) must be refused with '{message}'")
    with pytest.raises(NetworkError, match=message):
        series_to_ground().charge_step(node, probe)


def test_charge_step_refuses_floating_node():
    network = series_to_ground()
    network.add("y", "z", 1 * PF)
    print("charge_step on a network with a floating pair must be refused, naming y")
    with pytest.raises(NetworkError, match="'y'"):
        network.charge_step("x", "x")

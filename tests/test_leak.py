"""Hold leak through M1 and M1L"""

import math

import pytest

from pawsizer.devices.tables import Curve, DeviceDataError
from pawsizer.sizing.bridge import nominal_bridge, split_array
from pawsizer.sizing.leak import (Conversion, LeakError, State, conversion_path, lost_charge,
                                  lost_lsb)
from pawsizer.spec import Phases

PF = 1e-12
NS = 1e-9
NA = 1e-9
VCM, VREFP, VREFM = 0.9, 1.7, 0.1
PHASES = Phases(track=200 * NS, reset_min=10 * NS, reset_max=50 * NS, hold=40 * NS,
                msb=40 * NS, bit=65 * NS)
TIMES = [40 * NS, 40 * NS, 65 * NS, 65 * NS, 65 * NS]


def off_curve(volts, amps, name="off"):
    return Curve(volts, amps, "amps", name)


def flat(amps):
    return off_curve([-0.3, 2.1], [amps, amps])


def above_vcm(amps):
    """No current up to vcm and a constant current above it."""
    return off_curve([-0.3, VCM, VCM + 1e-4, 2.1], [0.0, 0.0, amps, amps])


def all_msb(top_parasitic=0.0):
    return split_array(4, 4, 1 * PF, None, top_parasitic)


def split_4_2():
    """Four bits, two on the top node, 1 pF units and the nominal bridge of 4/3 pF."""
    return split_array(4, 2, 1 * PF, nominal_bridge(4, 2, 1 * PF))


def tops(states):
    return [state.top for state in states]


def show(conversion):
    print(f"  code {conversion.code:04b}")
    for side in ("p", "n"):
        print(f"  {side}: " + ", ".join(f"({state.top:.6f} V, {state.seconds / NS:g} ns)"
                                        for state in getattr(conversion, side)))


def hand(p, n, bits=4, m=4):
    """A conversion built from (top, lsb, seconds) states."""
    return Conversion(bits, m, VREFP, VREFM, tuple(State(*s) for s in p),
                      tuple(State(*s) for s in n), 0)


# Conversion path

def test_all_msb_full_scale_by_hand():
    # Four groups of 1, 2, 4, 8 pF and nothing else, so group k weighs 2^k / 15 and the
    # attenuation is 1. The P side holds 0.9 - 0.8 = 0.1 V and climbs by 0.8 * 2^k / 15:
    # 0.1, 0.526667, 0.74, 0.846667, 0.9 V. The N side mirrors it about vcm.
    p_tops = [0.1, 0.1 + 6.4 / 15, 0.74, 0.74 + 1.6 / 15, 0.9]
    n_tops = [2 * VCM - volts for volts in p_tops]
    conversion = conversion_path(all_msb(), 4, 4, VREFP, VREFM, VCM, VREFP, VREFM, PHASES)
    print("4-bit array without bridge, full-scale input: code 1111")
    show(conversion)
    print(f"  expected p {[round(v, 6) for v in p_tops]}")
    assert conversion.code == 0b1111
    assert tops(conversion.p) == pytest.approx(p_tops, abs=1e-12)
    assert tops(conversion.n) == pytest.approx(n_tops, abs=1e-12)
    assert [state.seconds for state in conversion.p] == pytest.approx(TIMES, rel=1e-12)
    assert [state.seconds for state in conversion.n] == pytest.approx(TIMES, rel=1e-12)
    assert all(state.lsb is None for state in conversion.p + conversion.n)


def test_steps_follow_the_thesis_example():
    # The thesis's 4-bit example (section 2.2) uses vcm 1.25 V, references 2.5 V and 0 V
    # and 16 units, so each bit moves a top plate by 1.25 * 2^k / 16 V: 0.625, 0.3125,
    # 0.15625, 0.078125 V (Table 2.1). Here the sixteenth unit goes to ground and does
    # not sample, so the attenuation is 15/16 and the hold level 1.25 - 1.171875 =
    # 0.078125 V sits that much above the table's 0 V: 0.078125, 0.703125, 1.015625,
    # 1.171875, 1.25 V.
    table_x = [0.0, 0.625, 0.9375, 1.09375, 1.171875]
    table_y = [2.5, 1.875, 1.5625, 1.40625, 1.328125]
    conversion = conversion_path(all_msb(top_parasitic=1 * PF), 4, 4, 2.5, 0.0, 1.25, 2.5,
                                 0.0, PHASES)
    print("thesis levels with a grounded sixteenth unit")
    show(conversion)
    assert conversion.code == 0b1111
    assert tops(conversion.p) == pytest.approx([v + 0.078125 for v in table_x], abs=1e-12)
    assert tops(conversion.n) == pytest.approx([v - 0.078125 for v in table_y], abs=1e-12)
    steps = [after - before for before, after in zip(tops(conversion.p), tops(conversion.p)[1:])]
    print(f"  steps {steps} against 0.625, 0.3125, 0.15625, 0.078125")
    assert steps == pytest.approx([0.625, 0.3125, 0.15625, 0.078125], abs=1e-12)


@pytest.mark.parametrize("differential, code", [(0.5, 0b1010), (-0.5, 0b0101)])
def test_mid_scale_code_by_hand(differential, code):
    # Top-plate difference starts at -0.5 V; each bit adds or takes 1.6 * 2^k / 15 V:
    # -0.5 + 0.853333 = 0.353333 (1), - 0.426667 = -0.073333 (0), + 0.213333 = 0.14 (1),
    # - 0.106667 = 0.033333 (0), so code 1010 and a residue of 1/30 V
    conversion = conversion_path(all_msb(), 4, 4, VCM + differential / 2, VCM - differential / 2,
                                 VCM, VREFP, VREFM, PHASES)
    residue = conversion.p[-1].top - conversion.n[-1].top
    print(f"differential input {differential} V: code {conversion.code:04b} against {code:04b}, "
          f"residue {residue:.6f} V")
    assert conversion.code == code
    assert residue == pytest.approx(math.copysign(1 / 30, differential), abs=1e-12)


def test_split_array_full_scale_ends_in_a_tie():
    # With m = 2 of 4 bits and the nominal bridge the top node has 4 pF, the attenuation is
    # 3/4 and the LSB node follows the top node by 1/4 for MSB steps. The LSB groups of 2
    # and 1 pF move the LSB node by 13/32 and 13/64 of their step and the top node by 1/8
    # and 1/16. P side: top 0.3, 0.7, 0.9 (the tie, bit 1 is 0), 0.8, 0.85 V and LSB node
    # 0.75, 0.85, 0.9, 0.575, 0.7375 V, so the code is 1101.
    conversion = conversion_path(split_4_2(), 4, 2, VREFP, VREFM, VCM, VREFP, VREFM, PHASES)
    print("4-bit split array, m = 2, full-scale input")
    show(conversion)
    print(f"  lsb p: {[round(state.lsb, 6) for state in conversion.p]}")
    assert conversion.code == 0b1101
    assert tops(conversion.p) == pytest.approx([0.3, 0.7, 0.9, 0.8, 0.85], abs=1e-12)
    assert [state.lsb for state in conversion.p] == pytest.approx(
        [0.75, 0.85, 0.9, 0.575, 0.7375], abs=1e-12)
    assert [state.lsb for state in conversion.n] == pytest.approx(
        [1.05, 0.95, 0.9, 1.225, 1.0625], abs=1e-12)


@pytest.mark.parametrize("excess, code", [(1e-6, 0b1110), (-1e-6, 0b1101)])
def test_split_array_just_off_the_tie(excess, code):
    # 1 uV a side past full scale leaves 1.5 uV between the top plates after the MSB
    # cycles, far above the tie, so bit 1 follows the sign of the excess
    conversion = conversion_path(split_4_2(), 4, 2, VREFP + excess, VREFM - excess, VCM,
                                 VREFP, VREFM, PHASES)
    difference = conversion.n[2].top - conversion.p[2].top
    print(f"{excess} V past full scale: top plates {difference:.3e} V apart after the MSB "
          f"cycles, code {conversion.code:04b} against {code:04b}")
    assert difference == pytest.approx(1.5 * excess, rel=1e-6)
    assert conversion.code == code


# Lost charge

def test_flat_current_by_hand():
    # 1 nA for 80 ns is 80 aC; the top node of the split array has 4 pF, so it falls 20 uV
    network = split_4_2()
    path = [(1.3, 0.9, 80 * NS)]
    top, lsb = lost_charge([State(*path[0])], [(flat(1 * NA), 1)], [])
    print(f"1 nA for 80 ns: top {top} C against 8e-17 C, LSB node {lsb} C against 0")
    assert top == pytest.approx(8e-17, rel=1e-12)
    assert lsb == 0.0

    leak = lost_lsb(network, hand(path, path, m=2), [(flat(1 * NA), 1)], [])
    total = network.capacitance("top")
    print(f"  C_T {total / PF} pF against 4 pF, step {leak.volts_p} V against -2e-5 V")
    assert total == pytest.approx(4 * PF, rel=1e-12)
    assert leak.volts_p == pytest.approx(-8e-17 / total, rel=1e-12)
    assert leak.volts_p == pytest.approx(-2e-5, rel=1e-12)
    assert leak.volts_n == pytest.approx(-2e-5, rel=1e-12)
    print(f"  equal sides cancel: {leak.lsb} LSB")
    assert leak.lsb == pytest.approx(0.0, abs=1e-12)


def test_one_side_leaks_by_hand():
    # The N side at 1.3 V draws 1 nA and the P side at 0.5 V none, so the difference is
    # 20 uV, 26.667 uV at the input (attenuation 3/4), or 1.3333e-4 of a 0.2 V LSB
    network = split_4_2()
    conversion = hand([(0.5, 0.9, 80 * NS)], [(1.3, 0.9, 80 * NS)], m=2)
    leak = lost_lsb(network, conversion, [(above_vcm(1 * NA), 1)], [])
    print(f"N side leaks 1 nA for 80 ns: {leak.lsb} LSB against 1.3333e-4, "
          f"attenuation {leak.attenuation} against 0.75")
    assert leak.charge_p == (0.0, 0.0)
    assert leak.charge_n[0] == pytest.approx(8e-17, rel=1e-12)
    assert leak.attenuation == pytest.approx(0.75, rel=1e-12)
    assert leak.differential == pytest.approx(2e-5 / 0.75, rel=1e-12)
    assert leak.lsb == pytest.approx(2e-5 / 0.75 / 0.2, rel=1e-12)


def test_lsb_node_leak_by_hand():
    # Maxwell matrix of (top, lsb) in pF is [[13/3, -4/3], [-4/3, 16/3]], determinant 64/3,
    # so a charge on the LSB node moves the top node by 1/16 per pF: 80 aC gives 5 uV
    network = split_4_2()
    conversion = hand([(0.9, 0.5, 80 * NS)], [(0.9, 1.3, 80 * NS)], m=2)
    leak = lost_lsb(network, conversion, [], [(above_vcm(1 * NA), 1)])
    print(f"N-side LSB node leaks 80 aC: top step {leak.volts_n} V against -5e-6 V")
    assert leak.charge_n == pytest.approx((0.0, 8e-17), rel=1e-12)
    assert leak.volts_p == 0.0
    assert leak.volts_n == pytest.approx(-5e-6, rel=1e-12)
    assert leak.lsb == pytest.approx(5e-6 / 0.75 / 0.2, rel=1e-12)


def test_full_path_by_hand():
    # I = 1 nA/V (v - vcm) along the P path 0.1, 0.526667, 0.74, 0.846667, 0.9 V for 40, 40,
    # 65, 65, 65 ns: -32 - 14.9333 - 10.4 - 3.4667 - 0 = -60.8 aC, the N side the opposite.
    # On 15 pF that is 4.0533 uV a side, 8.1067 uV differential, 4.0533e-5 of a 0.2 V LSB.
    curve = off_curve([-0.3, 2.1], [-1.2 * NA, 1.2 * NA])
    conversion = conversion_path(all_msb(), 4, 4, VREFP, VREFM, VCM, VREFP, VREFM, PHASES)
    top, _ = lost_charge(conversion.p, [(curve, 1)], [])
    print(f"linear current along the P path: {top} C against -6.08e-17 C")
    assert top == pytest.approx(-60.8e-18, rel=1e-9)

    leak = lost_lsb(all_msb(), conversion, [(curve, 2)], [])
    print(f"  two fingers: p {leak.volts_p} V, n {leak.volts_n} V, {leak.lsb} LSB "
          f"against 8.1067e-5")
    assert leak.volts_p == pytest.approx(2 * 60.8e-18 / 15e-12, rel=1e-9)
    assert leak.volts_n == pytest.approx(-2 * 60.8e-18 / 15e-12, rel=1e-9)
    assert leak.lsb == pytest.approx(4 * 60.8e-18 / 15e-12 / 0.2, rel=1e-9)


def test_fingers_and_branches_add():
    path = [State(1.3, 0.9, 80 * NS)]
    one, _ = lost_charge(path, [(flat(1 * NA), 1)], [])
    three, _ = lost_charge(path, [(flat(1 * NA), 2), (flat(1 * NA), 1)], [])
    empty, _ = lost_charge(path, [(flat(1 * NA), 1), (flat(5 * NA), 0)], [])
    print(f"one finger {one} C, two plus one {three} C, an empty branch adds {empty - one} C")
    assert three == pytest.approx(3 * one, rel=1e-12)
    assert empty == pytest.approx(one, rel=1e-12)


@pytest.mark.parametrize("amps", [1 * NA, -1 * NA])
def test_sign(amps):
    leak = lost_lsb(all_msb(), hand([(1.3, None, 80 * NS)], [(VCM, None, 80 * NS)]),
                    [(above_vcm(amps), 1)], [])
    print(f"top at 1.3 V with {amps} A into the switch: lost {leak.charge_p[0]} C, "
          f"step {leak.volts_p} V")
    assert math.copysign(1, leak.charge_p[0]) == math.copysign(1, amps)
    assert math.copysign(1, leak.volts_p) == -math.copysign(1, amps)


@pytest.mark.parametrize("vin_p, vin_n, larger", [(VREFP, VREFM, "n"), (VREFM, VREFP, "p")])
def test_larger_side_in_both_orders(vin_p, vin_n, larger):
    # Only a top plate above vcm leaks, and a full-scale sample holds one side above it
    conversion = conversion_path(all_msb(), 4, 4, vin_p, vin_n, VCM, VREFP, VREFM, PHASES)
    leak = lost_lsb(all_msb(), conversion, [(above_vcm(1 * NA), 1)], [])
    print(f"vin_p {vin_p} V, vin_n {vin_n} V: p {leak.volts_p} V, n {leak.volts_n} V, "
          f"larger {leak.larger_side}, {leak.lsb} LSB")

    # Four states above vcm on the leaking side, 40 + 40 + 65 + 65 ns of 1 nA on 15 pF
    step = 1 * NA * 210 * NS / (15 * PF)
    assert leak.larger_side == larger
    assert abs(leak.volts_n if larger == "n" else leak.volts_p) == pytest.approx(step, rel=1e-9)
    assert (leak.volts_p if larger == "n" else leak.volts_n) == 0.0
    assert leak.lsb == pytest.approx(step / 0.2, rel=1e-9)


# Refused inputs

def test_curve_outside_its_range_fails():
    narrow = off_curve([0.5, 1.3], [1 * NA, 1 * NA], "narrow")
    print("a node at 1.3 V is on the table's edge and passes")
    lost_charge([State(1.3, None, 80 * NS)], [(narrow, 1)], [])
    print("a node at 1.31 V is past it and must fail")
    with pytest.raises(DeviceDataError, match="narrow"):
        lost_charge([State(1.31, None, 80 * NS)], [(narrow, 1)], [])
    print("a full-scale path reaching 0.1 V must fail too")
    conversion = conversion_path(all_msb(), 4, 4, VREFP, VREFM, VCM, VREFP, VREFM, PHASES)
    with pytest.raises(DeviceDataError, match="outside"):
        lost_lsb(all_msb(), conversion, [(narrow, 1)], [])


@pytest.mark.parametrize("branch, message", [
    ((flat(1 * NA), -1), "finger count -1"),
    ((flat(1 * NA), True), "finger count True"),
    ((flat(1 * NA), 1.0), "finger count 1.0"),
    ((Curve([0.0, 1.0], [1.0, 1.0], "ohms", "ron"), 1), "not an off-current"),
    (("off", 1), "not an off-current"),
    ((flat(1 * NA),), "not \\(off-current table, fingers\\)"),
    (None, "not \\(off-current table, fingers\\)"),
])
def test_bad_branch_refused(branch, message):
    print(f"branch {branch!r} must be refused with '{message}'")
    path = [State(1.3, 0.9, 80 * NS)]
    with pytest.raises(LeakError, match=message):
        lost_charge(path, [branch], [])
    with pytest.raises(LeakError, match=message):
        lost_charge(path, [], [branch])


@pytest.mark.parametrize("seconds", [0.0, -1 * NS, math.nan, math.inf, None])
def test_bad_state_time_refused(seconds):
    print(f"a state of {seconds!r} s must be refused")
    with pytest.raises(LeakError, match="state 1"):
        lost_charge([State(1.3, 0.9, 80 * NS), State(1.3, 0.9, seconds)],
                    [(flat(1 * NA), 1)], [])


def test_short_state_accepted():
    print("a state of 1 fs passes")
    top, _ = lost_charge([State(1.3, 0.9, 1e-15)], [(flat(1 * NA), 1)], [])
    assert top == pytest.approx(1e-24, rel=1e-12)


def test_empty_path_refused():
    print("an empty path must be refused")
    with pytest.raises(LeakError, match="no state"):
        lost_charge([], [(flat(1 * NA), 1)], [])


def test_lsb_branch_without_lsb_node_refused():
    print("LSB branches on a path without an LSB node must be refused")
    with pytest.raises(LeakError, match="no LSB node"):
        lost_charge([State(1.3, None, 80 * NS)], [], [(flat(1 * NA), 1)])


@pytest.mark.parametrize("name, seconds", [("hold", 0.0), ("msb", -40 * NS), ("bit", math.nan),
                                           ("hold", None)])
def test_bad_phase_refused(name, seconds):
    times = {"track": 200 * NS, "reset_min": 10 * NS, "reset_max": 50 * NS,
             "hold": 40 * NS, "msb": 40 * NS, "bit": 65 * NS}
    times[name] = seconds
    print(f"phases.{name} = {seconds!r} must be refused")
    with pytest.raises(LeakError, match=f"phases.{name}"):
        conversion_path(all_msb(), 4, 4, VREFP, VREFM, VCM, VREFP, VREFM, Phases(**times))


def test_missing_phase_refused():
    print("phases without a bit time must be refused")

    class Partial:
        hold = msb = 40 * NS

    with pytest.raises(LeakError, match="'bit'"):
        conversion_path(all_msb(), 4, 4, VREFP, VREFM, VCM, VREFP, VREFM, Partial())


@pytest.mark.parametrize("network, bits, m, message", [
    (all_msb(), 4, 3, "lacks the free node 'lsb'"),
    (split_4_2(), 4, 3, "group b1 sits on 'lsb'"),
    (split_4_2(), 4, 4, "group b0 sits on 'lsb'"),
    (split_4_2(), 5, 2, "lacks the driven group 'b4'"),
    (all_msb(), 4, 5, "m: 5 is above 4"),
    (all_msb(), 0, 1, "bits: 0 is below 1"),
    (all_msb(), 4, 4.0, "m: expected a whole number"),
])
def test_mismatched_array_refused(network, bits, m, message):
    print(f"bits = {bits}, m = {m} on the wrong array must be refused with '{message}'")
    with pytest.raises(LeakError, match=message):
        conversion_path(network, bits, m, VREFP, VREFM, VCM, VREFP, VREFM, PHASES)


@pytest.mark.parametrize("vin_p, vcm, vrefp, vrefm, message", [
    (math.nan, VCM, VREFP, VREFM, "vin_p"),
    (VREFP, None, VREFP, VREFM, "vcm"),
    (VREFP, VCM, VREFM, VREFM, "not above vrefm"),
    (VREFP, VCM, VREFM, VREFP, "not above vrefm"),
])
def test_bad_levels_refused(vin_p, vcm, vrefp, vrefm, message):
    print(f"vin_p {vin_p}, vcm {vcm}, vrefp {vrefp}, vrefm {vrefm} must be refused")
    with pytest.raises(LeakError, match=message):
        conversion_path(all_msb(), 4, 4, vin_p, VREFM, vcm, vrefp, vrefm, PHASES)

"""Acquisition settling and M1's discharge"""

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from pawsizer import ngspice
from pawsizer.devices import DeviceClass, characterise
from pawsizer.devices.kit import corner_cards
from pawsizer.devices.tables import Curve
from pawsizer.sizing.block import GROUP_ROLES, Corner, Switches, attenuation
from pawsizer.sizing.settling import acquisition, chord, discharge, settle_time
from pawsizer.sizing.transient import Switch, TransientError
from pawsizer.spec import Package, load_spec

import tiny_array
from tiny_array import (BRIDGE, LSB_PARASITIC, TOP_PARASITIC, UNIT, Device, device_data,
                        linear_table)

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "frontend12.toml"

PF = 1e-12
FF = 1e-15
NH = 1e-9
VCM = 0.9
SPAN = 1.6
HALF_LSB = 0.390625e-3
LEVELS = {"vcm": 0.9, "vrefp": 1.7, "vrefm": 0.1}

# M1 of design review R1 and R16: NMOS fingers of 1.5 um at L = 0.15 um, at ss_cold
M1_FINGER = DeviceClass("n", 1500, 150)
M1_CORNER = "ss_cold"
R1_FARADS = 2.35 * PF
R1_START = 2.4
R1_TRACK = 200e-9
R16_FINGERS = 10
R16_STEP = 0.1e-9


def kinked_table(below, above, level=VCM):
    """A table whose chord conductance is `below` S under the level and `above` S over it."""
    volts = np.linspace(level - SPAN, level + SPAN, 321)
    amps = np.where(volts < level, below, above) * (volts - level)
    return Curve(volts, amps, "amps", f"kinked_{below:g}_{above:g}", level)


# Chord conductance

@pytest.mark.parametrize("first, second, least", [
    ((1e-3, 2e-3), (0.5e-3, 0.5e-3), 1.5e-3),
    ((2e-3, 1e-3), (0.5e-3, 0.5e-3), 1.5e-3),
    ((0.5e-3, 0.5e-3), (1e-3, 2e-3), 1.5e-3),
    ((0.5e-3, 0.5e-3), (2e-3, 1e-3), 1.5e-3),
    ((1e-3, 3e-3), (2e-3, 0.5e-3), 3.0e-3),
    ((2e-3, 0.5e-3), (1e-3, 3e-3), 3.0e-3),
])
def test_chord_picks_the_lesser_side(first, second, least):
    # Parallel switches add: 1 + 0.5 mS below against 2 + 0.5 mS above leaves 1.5 mS
    parallel = [Switch("top", "vcm", kinked_table(*first), 1),
                Switch("top", "vcm", kinked_table(*second), 1)]
    below, above = first[0] + second[0], first[1] + second[1]
    found = chord(parallel, VCM)
    print(f"switches {first} and {second} S: {below * 1e3:g} mS below, "
          f"{above * 1e3:g} mS above, chord {found * 1e3:.6f} mS, hand {least * 1e3:g} mS")
    assert found == pytest.approx(least, rel=1e-9)


@pytest.mark.parametrize("window", [0.05, 0.02])
def test_chord_of_a_quadratic_switch_by_hand(window):
    # I = g0 (v - vcm) + k (v - vcm)^2 has the chord g0 + k (v - vcm), least at vcm - window
    g0, k = 1e-3, 5e-3
    volts = np.linspace(VCM - SPAN, VCM + SPAN, 3201)
    table = Curve(volts, g0 * (volts - VCM) + k * (volts - VCM) ** 2, "amps", "quadratic", VCM)
    parallel = [Switch("top", "vcm", table, 2), Switch("top", "vcm", linear_table(1e4), 1)]
    expected = 2 * (g0 - k * window) + 1e-4
    found = chord(parallel, VCM, window)
    print(f"window {window * 1e3:g} mV: chord {found * 1e3:.6f} mS, hand {expected * 1e3:.6f} mS")
    assert found == pytest.approx(expected, rel=1e-4)


def test_chord_window_at_the_table_edge():
    item = Switch("top", "vcm", linear_table(1e3), 1)
    edge = VCM + SPAN - 0.05
    print(f"window up to {VCM + SPAN:g} V, the table's end: {chord([item], edge) * 1e3:.6f} mS")
    assert chord([item], edge) == pytest.approx(1e-3, rel=1e-9)
    print(f"window up to {VCM + SPAN + 1e-6:.7g} V must fail")
    with pytest.raises(TransientError, match="outside"):
        chord([item], edge + 1e-6)


def test_chord_of_an_empty_window_fails():
    item = Switch("top", "vcm", linear_table(1e3), 1)
    print("a window of 0 V holds no voltage to take a chord at")
    with pytest.raises(ValueError):
        chord([item], VCM, 0.0)


def test_chord_without_switches_fails():
    print("no switch at all must not read as a conductance of 0 S")
    with pytest.raises(TransientError):
        print(f"chord of no switch: {chord([], VCM)} S")


# Discharge with a linear switch

@pytest.mark.parametrize("kick", [1.0, -1.0, 0.5])
@pytest.mark.parametrize("constants", [0.5, 2.0, 5.0, 10.0])
def test_discharge_by_hand(kick, constants):
    # 1 kohm and 1 pF: tau = 1 ns. Past 3.7 tau a 1 V kick is inside the tail window.
    tau = 1e3 * PF
    left = discharge(linear_table(1e3), 1, 1 * PF, VCM, VCM + kick, constants * tau)
    expected = kick * math.exp(-constants)
    print(f"kick {kick:+g} V after {constants:g} tau: left {left:.6g} V, hand {expected:.6g} V, "
          f"ratio {left / expected:.5f}")
    assert left == pytest.approx(expected, rel=0.01)


def test_settle_time_by_hand():
    # 1 V to 0.5 LSB through 1 kohm on 1 pF: tau ln(1 / 0.390625 mV) = 7.8478 ns
    expected = 1e-9 * math.log(1.0 / HALF_LSB)
    found = settle_time(linear_table(1e3), 1, 1 * PF, VCM, VCM + 1.0, HALF_LSB)
    print(f"settle time {found * 1e9:.4f} ns, hand {expected * 1e9:.4f} ns")
    assert found == pytest.approx(expected, rel=0.005)

    # Just past the longest time allowed, and just inside it
    print(f"longest {expected * 0.99 * 1e9:.4f} ns must fail")
    with pytest.raises(TransientError, match="does not settle"):
        settle_time(linear_table(1e3), 1, 1 * PF, VCM, VCM + 1.0, HALF_LSB,
                    longest=expected * 0.99)
    found = settle_time(linear_table(1e3), 1, 1 * PF, VCM, VCM + 1.0, HALF_LSB,
                        longest=expected * 1.01)
    print(f"longest {expected * 1.01 * 1e9:.4f} ns: {found * 1e9:.4f} ns")
    assert found == pytest.approx(expected, rel=0.005)


def test_settle_time_from_inside_the_threshold():
    found = settle_time(linear_table(1e3), 1, 1 * PF, VCM, VCM + 1e-4, HALF_LSB)
    print(f"a start 0.1 mV from the level settles at {found} s")
    assert found < 1e-12


# Kit: M1 alone at ss_cold

@pytest.fixture(scope="module")
def kit_table(tmp_path_factory):
    """The vcm drain table of one M1 finger at ss_cold, built here with two ngspice decks."""
    spec = load_spec(SPEC)
    build = tmp_path_factory.mktemp("build")
    print(f"characterising {M1_FINGER.name} at {M1_CORNER} in {build}")
    data = characterise(spec, build, jobs=2, classes=[M1_FINGER],
                        corners=[spec.corner(M1_CORNER)], progress=print)
    assert data.built == 1, f"{data.built} tables built, expected 1"
    table = data.get(M1_CORNER, M1_FINGER).drain["vcm"]
    assert table.level == pytest.approx(VCM)
    assert table.volts[0] <= VCM - SPAN + 1e-9 and table.volts[-1] >= VCM + SPAN - 1e-9
    return spec, table


@pytest.mark.parametrize("width_um, check", [(6.9, "over"), (15.0, "under")])
def test_r1_m1_width(kit_table, width_um, check):
    """Design review R1: 6.9 um leaves over 100 mV at 200 ns, 15 um under 0.5 LSB."""
    _, table = kit_table
    fingers = width_um / M1_FINGER.finger_um
    left = discharge(table, fingers, R1_FARADS, VCM, R1_START, R1_TRACK)
    print(f"{width_um:g} um ({fingers:.3f} fingers) on 2.35 pF from {R1_START} V: "
          f"{left * 1e3:.5f} mV left at 200 ns")
    if check == "over":
        assert left > 0.1, f"{left * 1e3:.3f} mV left, expected over 100 mV"
    else:
        assert abs(left) < HALF_LSB, f"{left * 1e3:.5f} mV left, expected under 0.390625 mV"


def discharge_deck(spec, corner_name, fingers):
    corner = spec.corner(corner_name)
    lines = [
        "* M1 discharging the top plate at " + corner_name, "",
        "* Models", *corner_cards(corner), f".temp {corner.temp:g}", "",
        "* Sources", f"vgate gate 0 {spec.vdd:g}", f"vcm vcm 0 {VCM:g}", "",
        "* DUT", f"Xm1 top gate vcm 0 {M1_FINGER.spice()} m={fingers} mult={fingers}",
        f"ctop top 0 {R1_FARADS:g} ic={R1_START:g}", "",
        ".control",
        f"tran {R16_STEP:g} {2 * R1_TRACK:g} 0 {R16_STEP:g} uic",
        f"meas tran settle when v(top)={VCM + HALF_LSB:.9f} fall=1",
        "let last = v(top)[length(v(top)) - 1]",
        "print last",
        "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_r16_settle_time_against_ngspice(kit_table, tmp_path):
    """Design review R16: the engine's settling time within 30 percent of one transient."""
    spec, table = kit_table
    predicted = settle_time(table, R16_FINGERS, R1_FARADS, VCM, R1_START, HALF_LSB)
    print(f"engine: {R16_FINGERS} fingers on 2.35 pF from {R1_START} V reach 0.5 LSB "
          f"at {predicted * 1e9:.2f} ns")

    deck = ngspice.Deck("r16", discharge_deck(spec, M1_CORNER, R16_FINGERS), tmp_path / "r16")
    result = ngspice.run(deck)
    assert "set num_threads=1" in (deck.folder / ".spiceinit").read_text()
    simulated, last = result.values["settle"], result.values["last"]
    print(f"ngspice: {simulated * 1e9:.2f} ns to 0.5 LSB, {last:.9f} V at "
          f"{2 * R1_TRACK * 1e9:g} ns, in {result.seconds:.1f} s")
    print(f"engine over ngspice: {predicted / simulated:.3f}")
    assert abs(last - VCM) < HALF_LSB, f"the transient ends at {last} V, not near {VCM} V"
    assert abs(predicted - simulated) <= 0.3 * simulated, (
        f"engine {predicted * 1e9:.2f} ns against ngspice {simulated * 1e9:.2f} ns, "
        f"over 30 percent apart")


# Acquisition on a tiny array: 4 bits, m = 2

PACKAGE = Package(source=0.1, wire=0.3, inductance=2 * NH, pin=0.2 * PF)
TRACK = 200e-9
RESET = 20e-9


def tiny_corner(bridge=BRIDGE):
    return tiny_array.tiny_corner(PACKAGE, bridge=bridge)


def switches(m1, m23, m4, reset=RESET):
    """Every group's M2/M3 at m23 ohms and M4 halves at m4 ohms, M1 halves at m1 ohms."""
    ohms = {"m2": m23, "m3": m23, "m4_n": m4, "m4_p": m4, "m5": 1e3, "m6": 1e3}
    groups = {k: {role: Device(role, 1, ohms[role]) for role in GROUP_ROLES} for k in range(4)}
    return Switches(Device("m1_n", 1, m1), Device("m1_p", 1, m1), groups, reset)


def test_tiny_corner_by_hand():
    # MSB groups 3 and 2 hold 2 and 1 units, LSB groups 1 and 0 hold 2 and 1
    corner = tiny_corner()
    units = {k: corner.units(k) for k in range(4)}
    print(f"units {units}, MSB groups {corner.msb_groups()}, LSB groups {corner.lsb_groups()}")
    assert units == {3: 2, 2: 1, 1: 2, 0: 1}
    assert corner.msb_groups() == [3, 2] and corner.lsb_groups() == [0, 1]

    # Top 450 fF and lsb 520 fF with 100 fF between them: 300 x 520 / 224000 = 0.696429
    print(f"attenuation {attenuation(corner):.6f}, hand {300 * 520 / 224000:.6f}")
    assert attenuation(corner) == pytest.approx(300 * 520 / 224000, rel=1e-12)


@pytest.mark.parametrize("start, level", [(0.1, 1.7), (1.7, 0.1), (VCM, VCM)])
def test_strong_switches_settle(start, level):
    result = acquisition(tiny_corner(), switches(1e3, 10.0, 10.0), start, level, TRACK)
    print(f"strong switches, {result.start:g} V to {level:g} V: error {result.error:.3g} V, "
          f"top {result.top:.9f} V, tail from {result.tail_from * 1e9:.3f} ns")
    assert abs(result.error) < 1e-6
    assert result.top == pytest.approx(VCM, abs=1e-6)
    assert result.tail_from < TRACK - RESET


@pytest.mark.parametrize("start, level", [(0.1, 1.7), (1.7, 0.1)])
def test_weak_switches_leave_a_large_error(start, level):
    result = acquisition(tiny_corner(), switches(1e6, 1e6, 1e6), start, level, TRACK)
    print(f"1 Mohm switches, {result.start:g} V to {level:g} V: error {result.error:.4g} V, "
          f"tail from {result.tail_from * 1e9:.3f} ns")
    assert abs(result.error) > 0.1


@pytest.mark.parametrize("start, level", [(0.1, 1.7), (0.1, VCM), (1.7, 0.1)])
def test_open_m1_holds_the_old_charge(start, level):
    # With M1 open the top and lsb charges stay those of the old sample. The held error is
    # then -(level - start) from the MSB plates, plus the LSB plates' step through the
    # bridge: (vcm - start) x 100 x 300 / 224000 / 0.696429 = (vcm - start) x 0.192308
    corner = tiny_corner()
    expected = -(level - start) - (VCM - start) * (100 * 300 / 224000) / attenuation(corner)
    result = acquisition(corner, switches(1e15, 10.0, 10.0), start, level, TRACK)
    print(f"M1 open, {start:g} V to {level:g} V: error {result.error:.6f} V, "
          f"hand {expected:.6f} V")
    assert result.error == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("start", [0.1, 1.7])
@pytest.mark.parametrize("bridge", [BRIDGE, 1e-21])
def test_reset_kick_by_capacitive_division(start, bridge):
    # Every bottom plate steps by vcm - start while top and lsb float. By Cramer's rule
    # the top moves by step (C_msb C_ll + C_b C_lsbarray) / (C_tt C_ll - C_b^2), which is
    # step x 0.830357 with the 100 fF bridge and step x C_msb / C_total = step x 300/350
    # with almost none
    top = TOP_PARASITIC + bridge + 3 * UNIT
    lsb = LSB_PARASITIC + bridge + UNIT + 3 * UNIT
    step = VCM - start
    jump = step * (3 * UNIT * lsb + bridge * 3 * UNIT) / (top * lsb - bridge ** 2)
    result = acquisition(tiny_corner(bridge), switches(1e15, 10.0, 10.0), start, VCM, TRACK)
    peak = result.high if step > 0 else result.low
    print(f"bridge {bridge / FF:g} fF, plates {start:g} V to {VCM} V: top peak {peak:.6f} V, "
          f"hand {VCM + jump:.6f} V (jump {jump:.6f} V)")
    assert peak == pytest.approx(VCM + jump, abs=1e-3 * abs(jump))
    other = result.low if step > 0 else result.high
    assert other == pytest.approx(VCM, abs=1e-6)


@pytest.mark.parametrize("reset", [0.0, -1e-9, TRACK, TRACK + 1e-9])
def test_a_reset_that_does_not_fit_fails(reset):
    print(f"a reset of {reset * 1e9:g} ns in a {TRACK * 1e9:g} ns track")
    with pytest.raises(TransientError, match="does not fit"):
        acquisition(tiny_corner(), switches(1e3, 10.0, 10.0, reset), 0.1, 1.7, TRACK)


def test_a_reset_just_inside_the_track_runs():
    reset = TRACK * (1 - 1e-3)
    result = acquisition(tiny_corner(), switches(1e3, 10.0, 10.0, reset), 0.1, 1.7, TRACK)
    print(f"a reset of {reset * 1e9:g} ns leaves 0.2 ns of track: error {result.error:.4g} V, "
          f"tail from {result.tail_from * 1e9:.3f} ns")
    assert math.isfinite(result.error) and result.tail_from <= (TRACK - reset) * (1 + 1e-9)

    # Leave 20 ns, some 40 time constants of M1 on the top node
    reset = TRACK - 20e-9
    result = acquisition(tiny_corner(), switches(1e3, 10.0, 10.0, reset), 0.1, 1.7, TRACK)
    print(f"a reset of {reset * 1e9:g} ns leaves 20 ns of track: error {result.error:.3g} V")
    assert abs(result.error) < 1e-6


def test_an_unknown_pin_fails():
    print("a track through the pin 'nopin', which has no package")
    with pytest.raises(KeyError, match="nopin"):
        acquisition(tiny_corner(), switches(1e3, 10.0, 10.0), 0.1, 1.7, TRACK, pin="nopin")


def test_kick_out_of_the_tables_fails():
    # A 1.6 V plate step on a 0.3 V table span pushes the top plate off its M1 table
    def narrow(corner_name, mos):
        data = device_data(corner_name, mos)
        if mos.role.startswith("m1"):
            data.drain = {name: linear_table(mos.ohms, level, span=0.3)
                          for name, level in LEVELS.items()}
        return data
    corner = dataclasses.replace(tiny_corner(), data=narrow)
    print("M1 tables span vcm +/- 0.3 V, the reset kicks the top plate by 0.66 V")
    with pytest.raises(TransientError, match="outside") as caught:
        acquisition(corner, switches(1e15, 10.0, 10.0), 0.1, VCM, TRACK)
    print(caught.value)

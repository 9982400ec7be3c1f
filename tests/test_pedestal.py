"""Sampling pedestal of M1"""

import math

import pytest

from pawsizer.devices.tables import Curve, DeviceDataError
from pawsizer.sizing.pedestal import (PedestalError, Span, channel_charge, feedthrough_step,
                                      gain_error, injection_step, offset, side_step, span)

UM = 1e-6
FF = 1e-15
PF = 1e-12

# 15 um by 0.15 um at 8.4 fF/um2 is 18.9 fF of gate
WIDTH, LENGTH, COX = 15 * UM, 0.15 * UM, 8.4 * FF / UM ** 2
V_HIGH, V_LOW, V_IN, V_T = 1.8, 0.0, 0.9, 0.5
C_SAMPLE = 2.8 * PF
C_OVERLAP = 3 * FF


def charge_curve(coulombs, name="charge"):
    return Curve([-0.3, 2.1], [coulombs, coulombs], "coulombs", name)


# Thesis equations

def test_channel_charge_by_hand():
    # -(1.8 - 0.9 - 0.5) V * 18.9 fF = -7.56 fC
    found = channel_charge(V_HIGH, V_IN, V_T, WIDTH, LENGTH, COX)
    print(f"channel charge {found / FF:.6f} fC against -7.56 fC")
    assert found == pytest.approx(-7.56 * FF, rel=1e-12)


def test_injection_step_by_hand():
    # Half of -7.56 fC on 2.8 pF is -1.35 mV
    found = injection_step(V_HIGH, V_IN, V_T, WIDTH, LENGTH, COX, C_SAMPLE)
    print(f"injection step {found * 1e3:.6f} mV against -1.35 mV")
    assert found == pytest.approx(-1.35e-3, rel=1e-12)


def test_feedthrough_step_by_hand():
    # -1.8 V * 3 fF / 2.803 pF = -1.926507 mV
    found = feedthrough_step(V_HIGH, V_LOW, C_OVERLAP, C_SAMPLE)
    print(f"feedthrough step {found * 1e3:.6f} mV against -1.926507 mV")
    assert found == pytest.approx(-1.8 * 3 / 2803, rel=1e-12)
    assert feedthrough_step(V_HIGH, V_LOW, 0.0, C_SAMPLE) == 0.0


def test_gain_error_by_hand():
    # 18.9 fF / (2 * 2.8 pF) = 3.375e-3
    found = gain_error(WIDTH, LENGTH, COX, C_SAMPLE)
    print(f"gain error {found} against 3.375e-3")
    assert found == pytest.approx(3.375e-3, rel=1e-12)


def test_offset_is_both_steps_at_zero_input():
    # -0.5 * 1.3 V * 6.75e-3 - 1.926507 mV = -6.314007 mV
    steps = injection_step(V_HIGH, 0.0, V_T, WIDTH, LENGTH, COX, C_SAMPLE) \
        + feedthrough_step(V_HIGH, V_LOW, C_OVERLAP, C_SAMPLE)
    found = offset(V_HIGH, V_LOW, V_T, WIDTH, LENGTH, COX, C_OVERLAP, C_SAMPLE)
    print(f"offset {found * 1e3:.6f} mV, (5.6) + (5.7) at zero input {steps * 1e3:.6f} mV, "
          f"by hand -6.314007 mV")
    assert found == pytest.approx(steps, rel=1e-12)
    assert found == pytest.approx(-4.3875e-3 - 1.8 * 3 / 2803, rel=1e-12)


@pytest.mark.xfail(strict=True, reason="the thesis prints (5.11) with the channel term "
                   "+(V_H - V_T) W L Cox / C_s, which is -2 times (5.6) at zero input")
def test_printed_offset_is_both_steps_at_zero_input():
    printed = -(V_HIGH - V_LOW) * C_OVERLAP / (C_OVERLAP + C_SAMPLE) \
        + (V_HIGH - V_T) * WIDTH * LENGTH * COX / C_SAMPLE
    steps = injection_step(V_HIGH, 0.0, V_T, WIDTH, LENGTH, COX, C_SAMPLE) \
        + feedthrough_step(V_HIGH, V_LOW, C_OVERLAP, C_SAMPLE)
    print(f"(5.11) as printed {printed * 1e3:.6f} mV against (5.6) + (5.7) {steps * 1e3:.6f} mV")
    assert printed == pytest.approx(steps, rel=1e-9)


@pytest.mark.parametrize("v_in", [0.0, 0.3, 0.7, 1.25])
def test_held_voltage_is_gain_and_offset(v_in):
    held = v_in + injection_step(V_HIGH, v_in, V_T, WIDTH, LENGTH, COX, C_SAMPLE) \
        + feedthrough_step(V_HIGH, V_LOW, C_OVERLAP, C_SAMPLE)
    model = v_in * (1 + gain_error(WIDTH, LENGTH, COX, C_SAMPLE)) \
        + offset(V_HIGH, V_LOW, V_T, WIDTH, LENGTH, COX, C_OVERLAP, C_SAMPLE)
    print(f"V_IN {v_in} V: held {held:.9f} V, V_IN (1 + eps) + V_os {model:.9f} V")
    assert held == pytest.approx(model, abs=1e-15)


@pytest.mark.parametrize("v_in", [1.3, 1.31])
def test_switch_at_and_past_threshold_refused(v_in):
    print(f"V_IN {v_in} V leaves no overdrive and must be refused")
    with pytest.raises(PedestalError, match="the switch is off"):
        channel_charge(V_HIGH, v_in, V_T, WIDTH, LENGTH, COX)


def test_switch_just_on_accepted():
    found = channel_charge(V_HIGH, 1.29, V_T, WIDTH, LENGTH, COX)
    print(f"V_IN 1.29 V: {found / FF:.6f} fC against -0.189 fC")
    assert found == pytest.approx(-0.01 * 18.9 * FF, rel=1e-9)


@pytest.mark.parametrize("name, value", [
    ("width", 0.0), ("width", -1 * UM), ("length", math.nan), ("cox", math.inf),
    ("cox", "8.4f"), ("c_sample", 0.0), ("c_sample", -1 * PF), ("v_in", math.nan),
    ("v_high", None), ("v_threshold", True)])
def test_bad_equation_input_refused(name, value):
    arguments = {"v_high": V_HIGH, "v_in": V_IN, "v_threshold": V_T, "width": WIDTH,
                 "length": LENGTH, "cox": COX, "c_sample": C_SAMPLE}
    arguments[name] = value
    print(f"{name} = {value!r} must be refused")
    with pytest.raises(PedestalError, match=name):
        injection_step(**arguments)


@pytest.mark.parametrize("name, value", [("c_overlap", -1 * FF), ("c_overlap", math.nan),
                                         ("c_sample", 0.0), ("v_low", math.inf)])
def test_bad_feedthrough_input_refused(name, value):
    arguments = {"v_high": V_HIGH, "v_low": V_LOW, "c_overlap": C_OVERLAP,
                 "c_sample": C_SAMPLE}
    arguments[name] = value
    print(f"{name} = {value!r} must be refused")
    with pytest.raises(PedestalError, match=name):
        feedthrough_step(**arguments)


# Top-plate step from the tables

def test_side_step_by_hand():
    # 3 fingers of -10 fC and 2 of +1 fC leave -28 fC on 2.8 pF, so -10 mV
    curves = [(charge_curve(-10 * FF, "nmos"), 3), (charge_curve(1 * FF, "pmos"), 2)]
    found = side_step(curves, 0.9, C_SAMPLE)
    print(f"side step {found * 1e3:.6f} mV against -10 mV")
    assert found == pytest.approx(-10e-3, rel=1e-12)

    print("an empty PMOS half adds nothing")
    assert side_step(curves[:1] + [(charge_curve(1 * FF), 0)], 0.9, C_SAMPLE) == \
        pytest.approx(-30 * FF / C_SAMPLE, rel=1e-12)


def test_side_step_reads_the_table_at_the_top_voltage():
    # -4 fC at 0.4 V to -12 fC at 1.4 V reads -8 fC at 0.9 V
    curve = Curve([0.4, 1.4], [-4 * FF, -12 * FF], "coulombs", "charge")
    found = side_step([(curve, 1)], 0.9, 1 * PF)
    print(f"sloped table at 0.9 V on 1 pF: {found * 1e3:.6f} mV against -8 mV")
    assert found == pytest.approx(-8e-3, rel=1e-12)
    print("0.39 V is outside the table and must fail")
    with pytest.raises(DeviceDataError, match="outside"):
        side_step([(curve, 1)], 0.39, 1 * PF)


@pytest.mark.parametrize("curves, volts, farads, message", [
    ([], 0.9, C_SAMPLE, "no charge table"),
    ([(charge_curve(-1 * FF), 1)], 0.9, 0.0, "top_farads"),
    ([(charge_curve(-1 * FF), 1)], 0.9, -1 * PF, "top_farads"),
    ([(charge_curve(-1 * FF), 1)], 0.9, math.nan, "top_farads"),
    ([(charge_curve(-1 * FF), 1)], math.nan, C_SAMPLE, "top_volts"),
    ([(charge_curve(-1 * FF), -1)], 0.9, C_SAMPLE, "finger count -1"),
    ([(charge_curve(-1 * FF), 1.5)], 0.9, C_SAMPLE, "finger count 1.5"),
    ([(Curve([0, 1], [1, 1], "amps", "off"), 1)], 0.9, C_SAMPLE, "not a charge table"),
    ([charge_curve(-1 * FF)], 0.9, C_SAMPLE, "not \\(charge table, fingers\\)"),
])
def test_bad_side_step_refused(curves, volts, farads, message):
    print(f"side_step with {message} must be refused")
    with pytest.raises(PedestalError, match=message):
        side_step(curves, volts, farads)


# Span over the levels

LEVELS = [
    (-1.6, 1.0e-3, 1.0e-3, 0.9),     # 0
    (0.2, 1.2e-3, 1.0e-3, 0.9),      # +0.2 mV / 0.9, the highest
    (1.6, 0.9e-3, 1.0e-3, 0.9),      # -0.1 mV / 0.9, the lowest
    (-0.2, 1.05e-3, 1.0e-3, 0.9),
]


@pytest.mark.parametrize("levels", [LEVELS, LEVELS[::-1], LEVELS[1:] + LEVELS[:1]])
def test_span_by_hand_in_any_order(levels):
    found = span(levels)
    print(f"levels at {[level[0] for level in levels]}: span {found.volts * 1e3:.6f} mV "
          f"against 0.333333 mV, lowest at {found.lowest} V, highest at {found.highest} V")
    assert isinstance(found, Span)
    assert found.volts == pytest.approx(0.3e-3 / 0.9, rel=1e-12)
    assert (found.lowest, found.highest) == (1.6, 0.2)


def test_span_uses_each_level_attenuation():
    # 1 mV over 0.5 is 2 mV, 1 mV over 1 is 1 mV
    found = span([(0.0, 1e-3, 0.0, 0.5), (1.0, 1e-3, 0.0, 1.0)])
    print(f"equal steps under unequal attenuation: {found.volts * 1e3:.6f} mV against 1 mV")
    assert found.volts == pytest.approx(1e-3, rel=1e-12)
    assert (found.lowest, found.highest) == (1.0, 0.0)


def test_equal_sides_give_no_span():
    found = span([(level, 2e-3 * level, 2e-3 * level, 0.9) for level in (-1.6, 0.0, 1.6)])
    print(f"P and N steps equal at every level: {found.volts} V")
    assert found.volts == 0.0


@pytest.mark.parametrize("levels, message", [
    ([], "no input level"),
    ([(0.0, math.nan, 1e-3, 0.9)], "level 0 P step"),
    ([(0.0, 1e-3, 1e-3, 0.9), (0.2, 1e-3, math.nan, 0.9)], "level 1 N step"),
    ([(math.nan, 1e-3, 1e-3, 0.9)], "level 0 input"),
    ([(0.0, 1e-3, 1e-3, 0.0)], "level 0 attenuation"),
    ([(0.0, 1e-3, 1e-3, -0.9)], "level 0 attenuation"),
    ([(0.0, 1e-3, 1e-3)], "is not \\(input"),
    ([None], "is not \\(input"),
    ([(0.0, "1m", 1e-3, 0.9)], "level 0 P step"),
])
def test_bad_levels_refused(levels, message):
    print(f"span of {levels!r} must be refused with '{message}'")
    with pytest.raises(PedestalError, match=message):
        span(levels)

"""Tracking distortion"""

import math
import time

import numpy as np
import pytest

from pawsizer.sizing.distortion import (
    FLOOR_RATIO, MIN_POINTS, SETTLE_CONSTANTS, Distortion, DistortionError,
    harmonic_distortion, tracking_record, tracking_thd)

VCM = 0.9
AMPLITUDE = 1.4              # differential peak-to-peak
PEAK = AMPLITUDE / 4         # one side
FREQUENCY = 93.75e3
OMEGA = 2 * math.pi * FREQUENCY
R0 = 1e3
C0 = 1e-12
VOLTS = np.linspace(VCM - 0.4, VCM + 0.4, 801)


def dbc(ratio):
    return 20 * math.log10(ratio)


def square_law(r0, b):
    return r0 * (1 + b * (VOLTS - VCM) ** 2)


def flat(r0):
    return np.full_like(VOLTS, r0)


# Hand calculations

def test_third_harmonic_by_hand():
    # With v close to vin, the tracking error is e = R(v) C dv/dt. For v - vcm = a sin(x),
    # x = wt, e = R0 C w a cos(x) (1 + b a^2 sin(x)^2), and cos(x) sin(x)^2 = (cos x - cos 3x)/4
    # leaves R0 C w b a^3 / 4 at 3w, so HD3 = R0 C w b a^2 / 4. The N side's error is the
    # negative of the P side's, so P minus N keeps the same ratio.
    b = 2.0
    expected = R0 * C0 * OMEGA * b * PEAK ** 2 / 4
    result = tracking_thd([(VOLTS, square_law(R0, b), C0)], VCM, AMPLITUDE, FREQUENCY)
    print(f"HD3 {result.harmonics_dbc[3]:.3f} dBc, hand {dbc(expected):.3f} dBc, "
          f"THD {result.thd_dbc:.3f} dBc")
    assert isinstance(result, Distortion)
    assert sorted(result.harmonics_dbc) == list(range(2, 10))
    assert 10 ** (result.harmonics_dbc[3] / 20) == pytest.approx(expected, rel=0.02)
    assert result.thd_dbc == pytest.approx(result.harmonics_dbc[3], abs=0.01)


def test_differential_swing_is_half_the_amplitude():
    positive, negative = tracking_record([(VOLTS, flat(R0), C0)], VCM, AMPLITUDE, FREQUENCY)
    spectrum = np.abs(np.fft.rfft(positive - negative)) * 2 / len(positive)
    print(f"differential fundamental {spectrum[1]:.6f} V peak, expected {AMPLITUDE / 2} V; "
          f"P mean {positive.mean():.6f} V, expected {VCM} V")
    assert spectrum[1] == pytest.approx(AMPLITUDE / 2, rel=1e-5)
    assert positive.mean() == pytest.approx(VCM, abs=1e-9)
    assert negative.mean() == pytest.approx(VCM, abs=1e-9)


def test_doubling_capacitance_adds_six_db():
    curve = square_law(R0, 2.0)
    single = tracking_thd([(VOLTS, curve, C0)], VCM, AMPLITUDE, FREQUENCY).harmonics_dbc[3]
    double = tracking_thd([(VOLTS, curve, 2 * C0)], VCM, AMPLITUDE, FREQUENCY).harmonics_dbc[3]
    print(f"HD3 {single:.3f} dBc at 1 pF, {double:.3f} dBc at 2 pF, "
          f"rise {double - single:.3f} dB, expected 6.021 dB")
    assert double - single == pytest.approx(20 * math.log10(2), abs=0.1)


def test_even_order_cancels():
    # With R = R0 (1 + c (v - vcm)), e = R0 C w a cos(x) (1 + c a sin(x)), and
    # cos(x) sin(x) = sin(2x)/2 leaves R0 C w c a^2 / 2 at 2w on each side, so HD2 = R0 C w c a / 2.
    # The N side sees -a, so its 2w term has the same sign and drops out of P minus N.
    c = 1.0
    expected = R0 * C0 * OMEGA * c * PEAK / 2
    curve = R0 * (1 + c * (VOLTS - VCM))
    positive, negative = tracking_record([(VOLTS, curve, C0)], VCM, AMPLITUDE, FREQUENCY)
    single = harmonic_distortion(positive).harmonics_dbc[2]
    other = harmonic_distortion(negative).harmonics_dbc[2]
    differential = tracking_thd([(VOLTS, curve, C0)], VCM, AMPLITUDE, FREQUENCY)
    print(f"HD2 P {single:.3f} dBc, N {other:.3f} dBc, hand {dbc(expected):.3f} dBc, "
          f"differential {differential.harmonics_dbc[2]:.1f} dBc")
    assert 10 ** (single / 20) == pytest.approx(expected, rel=0.02)
    assert 10 ** (other / 20) == pytest.approx(expected, rel=0.02)
    assert differential.harmonics_dbc[2] <= single - 60


# Groups

def test_equal_time_constants_act_as_one_group():
    # Groups of equal R C track alike, so they hold what one group of C1 + C2 holds
    b = 2.0
    pair = [(VOLTS, square_law(R0, b), C0), (VOLTS, square_law(R0 / 3, b), 3 * C0)]
    merged = [(VOLTS, square_law(R0 / 4, b), 4 * C0)]
    two = tracking_thd(pair, VCM, AMPLITUDE, FREQUENCY)
    one = tracking_thd(merged, VCM, AMPLITUDE, FREQUENCY)
    print(f"THD of 1 pF at 1 kohm and 3 pF at 333 ohm {two.thd_dbc:.4f} dBc, "
          f"4 pF at 250 ohm {one.thd_dbc:.4f} dBc")
    assert two.thd_dbc == pytest.approx(one.thd_dbc, abs=0.1)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_held_signal_is_charge_weighted(order):
    b = 2.0
    groups = [(VOLTS, square_law(R0, b), C0), (VOLTS, square_law(R0 / 2, b), 3 * C0)]
    groups = [groups[index] for index in order]
    farads = [group[2] for group in groups]
    records = [tracking_record([group], VCM, AMPLITUDE, FREQUENCY) for group in groups]
    expected = (farads[0] * records[0] + farads[1] * records[1]) / sum(farads)
    held = tracking_record(groups, VCM, AMPLITUDE, FREQUENCY)
    worst = float(np.abs(held - expected).max())
    print(f"groups in order {order}: largest gap to the charge-weighted mean {worst:.3g} V")
    assert worst < 1e-12

    # Each group's HD3 is R0 C w b a^2 / 4 in the same phase, so they add charge-weighted
    hand = sum(c * r0 * c * OMEGA * b * PEAK ** 2 / 4 for r0, c in ((R0, C0), (R0 / 2, 3 * C0)))
    hand /= 4 * C0
    result = tracking_thd(groups, VCM, AMPLITUDE, FREQUENCY).harmonics_dbc[3]
    print(f"  HD3 {result:.3f} dBc, hand {dbc(hand):.3f} dBc")
    assert 10 ** (result / 20) == pytest.approx(hand, rel=0.02)


def test_flat_curve_is_linear():
    result = tracking_thd([(VOLTS, flat(R0), C0)], VCM, AMPLITUDE, FREQUENCY)
    print(f"constant 1 kohm: THD {result.thd_dbc:.1f} dBc, floor "
          f"{10 * math.log10(FLOOR_RATIO):.0f} dBc")
    assert result.thd_dbc < -200
    assert math.isfinite(result.thd_dbc)


# Harmonics of a given record

@pytest.mark.parametrize("points", [19, 32])
def test_harmonics_by_hand(points):
    phase = 2 * math.pi * np.arange(points) / points
    record = 0.5 + np.sin(phase) + 1e-2 * np.sin(3 * phase) + 1e-3 * np.cos(2 * phase)
    result = harmonic_distortion(record)
    expected = 10 * math.log10(1e-4 + 1e-6)
    print(f"{points} points: HD2 {result.harmonics_dbc[2]:.3f}, HD3 {result.harmonics_dbc[3]:.3f}, "
          f"THD {result.thd_dbc:.4f} dBc, hand -60, -40 and {expected:.4f} dBc")
    assert result.harmonics_dbc[2] == pytest.approx(-60, abs=1e-6)
    assert result.harmonics_dbc[3] == pytest.approx(-40, abs=1e-6)
    assert result.thd_dbc == pytest.approx(expected, abs=1e-6)
    assert result.harmonics_dbc[9] == pytest.approx(10 * math.log10(FLOOR_RATIO), abs=1e-9)


@pytest.mark.parametrize("record", [
    np.sin(2 * math.pi * np.arange(18) / 18), np.full(32, 0.9), np.zeros(32),
    np.append(np.ones(31), np.nan), np.ones((2, 32)), ["a"] * 32, None])
def test_harmonics_refuse_bad_records(record):
    shape = getattr(record, "shape", record if record is None else len(record))
    print(f"record of shape {shape} must fail")
    with pytest.raises(DistortionError):
        harmonic_distortion(record)


# Limits and errors

def settle_limit(periods=2):
    return periods / FREQUENCY / SETTLE_CONSTANTS


@pytest.mark.parametrize("low, high", [(VCM - PEAK, VCM + PEAK), (0.0, 1.8)])
def test_curve_covering_the_swing(low, high):
    volts = np.array([low, high])
    result = tracking_thd([(volts, [R0, R0], C0)], VCM, AMPLITUDE, FREQUENCY)
    print(f"curve {low:g} to {high:g} V covers {VCM - PEAK:g} to {VCM + PEAK:g} V: "
          f"THD {result.thd_dbc:.1f} dBc")
    assert result.thd_dbc < -200


@pytest.mark.parametrize("settings", [{"points": MIN_POINTS}, {"periods": 1},
                                      {"amplitude": 1e-6}])
def test_just_inside_the_limits(settings):
    arguments = {"amplitude": AMPLITUDE, "periods": 2, "points": 4096, **settings}
    result = tracking_thd([(VOLTS, square_law(R0, 2.0), C0)], VCM, arguments["amplitude"],
                          FREQUENCY, periods=arguments["periods"], points=arguments["points"])
    print(f"{settings}: THD {result.thd_dbc:.2f} dBc")
    assert math.isfinite(result.thd_dbc)


@pytest.mark.parametrize("periods", [1, 2])
def test_start_up_limit(periods):
    limit = settle_limit(periods)
    inside = tracking_thd([(VOLTS, flat(R0), limit / R0 * (1 - 1e-6))], VCM, AMPLITUDE,
                          FREQUENCY, periods=periods)
    print(f"{periods} periods: R C {limit:.4g} s less 1 ppm gives THD {inside.thd_dbc:.1f} dBc, "
          f"1 ppm more must fail")
    assert inside.thd_dbc < -200
    with pytest.raises(DistortionError):
        tracking_thd([(VOLTS, flat(R0), limit / R0 * (1 + 1e-6))], VCM, AMPLITUDE, FREQUENCY,
                     periods=periods)


GOOD = (VOLTS, flat(R0), C0)


@pytest.mark.parametrize("label, groups, vcm, amplitude, frequency, options", [
    ("no groups", [], VCM, AMPLITUDE, FREQUENCY, {}),
    ("volts falling", [(VOLTS[::-1], flat(R0), C0)], VCM, AMPLITUDE, FREQUENCY, {}),
    ("volts repeated", [([0.0, 0.9, 0.9, 1.8], [R0] * 4, C0)], VCM, AMPLITUDE, FREQUENCY, {}),
    ("zero ohms", [(VOLTS, np.where(VOLTS > 1.2, 0.0, R0), C0)], VCM, AMPLITUDE, FREQUENCY, {}),
    ("negative ohms", [(VOLTS, -flat(R0), C0)], VCM, AMPLITUDE, FREQUENCY, {}),
    ("zero farads", [(VOLTS, flat(R0), 0.0)], VCM, AMPLITUDE, FREQUENCY, {}),
    ("negative farads", [GOOD, (VOLTS, flat(R0), -C0)], VCM, AMPLITUDE, FREQUENCY, {}),
    ("nan farads", [(VOLTS, flat(R0), math.nan)], VCM, AMPLITUDE, FREQUENCY, {}),
    ("nan ohms", [(VOLTS, np.append(flat(R0)[:-1], np.nan), C0)], VCM, AMPLITUDE, FREQUENCY,
     {}),
    ("inf volts", [(np.append(VOLTS[:-1], np.inf), flat(R0), C0)], VCM, AMPLITUDE, FREQUENCY,
     {}),
    ("short of the top", [([VCM - PEAK, VCM + PEAK - 1e-6], [R0, R0], C0)], VCM, AMPLITUDE,
     FREQUENCY, {}),
    ("short of the bottom", [([VCM - PEAK + 1e-6, VCM + PEAK], [R0, R0], C0)], VCM, AMPLITUDE,
     FREQUENCY, {}),
    ("covers 0.34 V", [([VCM - 0.34, VCM + 0.34], [R0, R0], C0)], VCM, AMPLITUDE, FREQUENCY, {}),
    ("one point", [([VCM], [R0], C0)], VCM, AMPLITUDE, FREQUENCY, {}),
    ("unequal lengths", [(VOLTS, flat(R0)[:-1], C0)], VCM, AMPLITUDE, FREQUENCY, {}),
    ("text curve", [(["a", "b"], [R0, R0], C0)], VCM, AMPLITUDE, FREQUENCY, {}),
    ("text farads", [(VOLTS, flat(R0), "1p")], VCM, AMPLITUDE, FREQUENCY, {}),
    ("two fields", [(VOLTS, flat(R0))], VCM, AMPLITUDE, FREQUENCY, {}),
    ("not a group", [None], VCM, AMPLITUDE, FREQUENCY, {}),
    ("zero amplitude", [GOOD], VCM, 0.0, FREQUENCY, {}),
    ("negative amplitude", [GOOD], VCM, -AMPLITUDE, FREQUENCY, {}),
    ("zero frequency", [GOOD], VCM, AMPLITUDE, 0.0, {}),
    ("negative frequency", [GOOD], VCM, AMPLITUDE, -FREQUENCY, {}),
    ("infinite frequency", [GOOD], VCM, AMPLITUDE, math.inf, {}),
    ("nan vcm", [GOOD], math.nan, AMPLITUDE, FREQUENCY, {}),
    ("text vcm", [GOOD], "0.9", AMPLITUDE, FREQUENCY, {}),
    ("no periods", [GOOD], VCM, AMPLITUDE, FREQUENCY, {"periods": 0}),
    ("fractional periods", [GOOD], VCM, AMPLITUDE, FREQUENCY, {"periods": 2.5}),
    ("points not a power of two", [GOOD], VCM, AMPLITUDE, FREQUENCY, {"points": 4095}),
    ("too few points", [GOOD], VCM, AMPLITUDE, FREQUENCY, {"points": MIN_POINTS // 2}),
])
def test_bad_input_fails(label, groups, vcm, amplitude, frequency, options):
    print(f"{label} must fail")
    with pytest.raises(DistortionError):
        tracking_thd(groups, vcm, amplitude, frequency, **options)


def test_error_is_a_value_error():
    print("DistortionError is a ValueError")
    assert issubclass(DistortionError, ValueError)


# Runtime

def test_eight_groups_runtime():
    # Transmission gate of unequal triode halves, scaled with each binary-weighted group
    volts = np.linspace(0.0, 1.8, 181)
    conductance = (1e-3 * np.maximum(1.35 - volts, 0) + 4e-4 * np.maximum(volts - 0.55, 0)
                   + 1e-6)
    groups = [(volts, 1 / (conductance * 2 ** k), 50e-15 * 2 ** k) for k in range(8)]
    start = time.perf_counter()
    result = tracking_thd(groups, VCM, AMPLITUDE, 0.5e6)
    elapsed = time.perf_counter() - start
    print(f"8 groups at 500 kHz: THD {result.thd_dbc:.2f} dBc in {elapsed:.3f} s "
          f"(the search loop wants under 2 s)")
    assert math.isfinite(result.thd_dbc) and result.thd_dbc < 0

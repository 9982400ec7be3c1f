"""Tracking distortion"""

import math
from dataclasses import dataclass

import numpy as np

PERIODS = 2          # tone periods integrated before the record
POINTS = 4096        # points per period, one integration step each
HIGHEST = 9          # last harmonic counted in the THD
MIN_POINTS = 32

# Ask for this many slowest time constants of start-up, which leaves a start-up error
# below 1e-15 of the swing
SETTLE_CONSTANTS = 36

# Clamp the power ratio so that a linear track gives a finite figure
FLOOR_RATIO = 1e-30


class DistortionError(ValueError):
    """A tracking model or record that cannot be integrated or analysed."""


@dataclass(frozen=True)
class Distortion:
    """Total and single harmonic distortion in dBc, harmonics 2 to 9."""

    thd_dbc: float
    harmonics_dbc: dict


def _real(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise DistortionError(f"{name}: expected a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise DistortionError(f"{name}: {value!r} is not finite")
    return value


def _positive(value, name):
    value = _real(value, name)
    if value <= 0:
        raise DistortionError(f"{name}: {value!r} is not positive")
    return value


def _whole(value, name, low):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise DistortionError(f"{name}: expected a whole number, got {value!r}")
    if value < low:
        raise DistortionError(f"{name}: {value} is below {low}")
    return int(value)


def _curve(volts, ohms, name):
    try:
        volts = np.asarray(volts, dtype=float)
        ohms = np.asarray(ohms, dtype=float)
    except (TypeError, ValueError) as error:
        raise DistortionError(f"{name}: curve is not numeric ({error})") from None
    if volts.ndim != 1 or volts.shape != ohms.shape or len(volts) < 2:
        raise DistortionError(f"{name}: volts and ohms must be two lists of equal length, "
                              f"at least 2, got shapes {volts.shape} and {ohms.shape}")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(ohms))):
        raise DistortionError(f"{name}: curve holds a value that is not finite")
    if np.any(np.diff(volts) <= 0):
        raise DistortionError(f"{name}: volts are not rising")
    if np.any(ohms <= 0):
        raise DistortionError(f"{name}: holds an on-resistance that is not positive")
    return volts, ohms


def _time_constants(groups, low, high):
    """Common voltage grid over the swing and every group's R C on it, in s."""
    groups = list(groups)
    if not groups:
        raise DistortionError("no group given")

    curves = []
    for index, group in enumerate(groups):
        name = f"group {index}"
        try:
            volts, ohms, farads = group
        except (TypeError, ValueError):
            raise DistortionError(f"{name}: expected (volts, ohms, farads), "
                                  f"got {group!r}") from None
        volts, ohms = _curve(volts, ohms, name)
        farads = _positive(farads, f"{name} farads")
        if volts[0] > low + 1e-9 or volts[-1] < high - 1e-9:
            raise DistortionError(f"{name}: curve ({volts[0]:g} to {volts[-1]:g} V) does not "
                                  f"cover the swing {low:g} to {high:g} V")
        curves.append((volts, ohms, farads))

    # Keep every breakpoint inside the swing, so the interpolation matches each curve's own
    points = [low, high]
    for volts, _, _ in curves:
        points += volts[(volts > low) & (volts < high)].tolist()
    grid = np.unique(np.asarray(points))
    taus = np.array([farads * np.interp(grid, volts, ohms) for volts, ohms, farads in curves])
    farads = np.array([farads for _, _, farads in curves])
    return grid, taus, farads


def tracking_record(groups, vcm, amplitude, frequency, periods=PERIODS, points=POINTS):
    """Held voltage of each side over one tone period, as an array (2, points) in V.

    Row 0 is the positive side and row 1 the negative one. Each is the charge-weighted
    mean of the group bottom plates, which track vcm +/- amplitude/4 (amplitude is the
    differential peak-to-peak voltage) through their own R(v) C. The first point is at
    phase zero of the positive input.
    """
    vcm = _real(vcm, "vcm")
    amplitude = _positive(amplitude, "amplitude")
    frequency = _positive(frequency, "frequency")
    periods = _whole(periods, "periods", 1)
    points = _whole(points, "points", MIN_POINTS)
    if points & (points - 1):
        raise DistortionError(f"points: {points} is not a power of two")
    peak = amplitude / 4
    low, high = vcm - peak, vcm + peak
    grid, taus, farads = _time_constants(groups, low, high)

    period = 1 / frequency
    slowest = float(taus.max())
    if periods * period < SETTLE_CONSTANTS * slowest:
        raise DistortionError(f"{periods} periods of {period:g} s leave the start-up of a "
                              f"{slowest:g} s time constant unsettled")

    # Positive input on whole steps, its phase taken modulo one period
    step = period / points
    steps = (periods + 1) * points
    phase = 2 * math.pi * (np.arange(steps + 1) % points) / points
    swing = peak * np.sin(phase)
    sides = np.array([[1.0], [-1.0]])
    slopes = np.diff(swing) / step

    # Group time constant at every voltage of both sides
    spans = np.diff(grid)
    rates = np.diff(taus, axis=1) / spans
    rows = np.arange(len(farads))
    last = len(grid) - 2

    # Clamp with ufuncs, because np.clip costs more than the lookup on a few groups
    def time_constant(voltage):
        voltage = np.minimum(np.maximum(voltage, low), high)
        column = np.minimum(np.maximum(np.searchsorted(grid, voltage, side="right") - 1, 0),
                            last)
        return taus[rows, column] + rates[rows, column] * (voltage - grid[column])

    # Exact step for a linear input and a constant R C, tau refreshed at the midpoint
    def advance(offset, slope, tau):
        decay = np.expm1(-step / tau)
        return offset * (1 + decay) + slope * tau * decay

    # Input of both sides at every step, and its slope over the step
    inputs = vcm + sides[None] * swing[:, None, None]
    ramps = sides[None] * slopes[:, None, None]

    voltage = vcm + sides * swing[0] * np.ones(len(farads))
    record = np.empty((points, 2, len(farads)))
    first = periods * points
    for index in range(steps):
        start = inputs[index]
        end = inputs[index + 1]
        slope = ramps[index]
        offset = voltage - start
        guess = end + advance(offset, slope, time_constant(voltage))
        voltage = end + advance(offset, slope, time_constant((voltage + guess) / 2))
        if index + 1 >= first and index + 1 < first + points:
            record[index + 1 - first] = voltage

    return (record @ farads / farads.sum()).T


def harmonic_distortion(record):
    """Distortion of one period of a signal, harmonics 2 to 9 against the fundamental."""
    try:
        record = np.asarray(record, dtype=float)
    except (TypeError, ValueError) as error:
        raise DistortionError(f"record is not numeric ({error})") from None
    if record.ndim != 1 or len(record) <= 2 * HIGHEST:
        raise DistortionError(f"record must be one period of more than {2 * HIGHEST} points, "
                              f"got shape {record.shape}")
    if not np.all(np.isfinite(record)):
        raise DistortionError("record holds a value that is not finite")

    # Bin h is harmonic h, since the record holds exactly one period
    spectrum = np.abs(np.fft.rfft(record))
    fundamental = spectrum[1]
    if not fundamental > 0:
        raise DistortionError("record holds no fundamental")
    ratios = {h: float(spectrum[h] / fundamental) ** 2 for h in range(2, HIGHEST + 1)}
    total = max(sum(ratios.values()), FLOOR_RATIO)
    return Distortion(thd_dbc=10 * math.log10(total),
                      harmonics_dbc={h: 10 * math.log10(max(ratio, FLOOR_RATIO))
                                     for h, ratio in ratios.items()})


def tracking_thd(groups, vcm, amplitude, frequency, periods=PERIODS, points=POINTS):
    """Distortion of the differential held signal of a differential sine.

    groups lists (volts, ohms, farads) for every group: its on-resistance curve, volts
    rising, and its capacitance. Both sides read the same curve at their own voltage.
    """
    positive, negative = tracking_record(groups, vcm, amplitude, frequency, periods, points)
    return harmonic_distortion(positive - negative)

"""THD of a coherent record"""

import argparse
import math
import re
import sys
from dataclasses import dataclass

import numpy as np

from . import MeasureError, finite, printed

HIGHEST = 9

# A record of a non-whole number of periods leaks about -20 dBc or worse into the bins
# next to the tone, while a coherent one holds there only harmonics above the 9th
LEAKAGE_DBC = -60.0

# Take a fundamental below this fraction of the record's peak as rounding noise
NOISE_FLOOR = 1e-9

# Clamp power ratios so that a clean record gives finite figures
FLOOR_RATIO = 1e-30

SAMPLE = re.compile(r"(?mi)^\s*sample_(\d+)\s*=")


@dataclass(frozen=True)
class Distortion:
    """Total and single harmonic distortion in dBc, and the fundamental's amplitude in V."""

    thd_dbc: float
    harmonics_dbc: dict
    fundamental_v: float
    leakage_dbc: float


def whole(value, what):
    """The value as an int, or MeasureError unless it is a whole number."""
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise MeasureError(f"{what} is {value!r}, not a whole number")
    return int(value)


def harmonic_bins(bin_, points, highest=HIGHEST):
    """The FFT bin {h: bin} of harmonics 2 to highest, folded into 0 .. points/2."""
    bin_ = whole(bin_, "tone bin")
    points = whole(points, "record length")
    highest = whole(highest, "highest harmonic")
    if highest < 2:
        raise MeasureError(f"highest harmonic {highest} is below 2")
    if points < 2 * highest + 2:
        raise MeasureError(f"{points} points are too few for harmonics up to {highest}, "
                           f"at least {2 * highest + 2} are needed")
    if not 0 < bin_ < points / 2:
        raise MeasureError(f"tone bin {bin_} is not between 0 and {points}/2")

    # Fold each harmonic and refuse DC, the tone, Nyquist and a shared bin
    bins = {}
    for h in range(2, highest + 1):
        folded = h * bin_ % points
        if folded > points / 2:
            folded = points - folded
        if folded == 0:
            raise MeasureError(f"harmonic {h} of bin {bin_} of {points} falls on DC")
        if folded == bin_:
            raise MeasureError(f"harmonic {h} of bin {bin_} of {points} falls on the "
                               f"fundamental")

        # A tone on the Nyquist bin is seen at a size that depends on its phase
        if 2 * folded == points:
            raise MeasureError(f"harmonic {h} of bin {bin_} of {points} falls on the "
                               f"Nyquist bin")
        shared = [other for other, taken in bins.items() if taken == folded]
        if shared:
            raise MeasureError(f"harmonics {shared[0]} and {h} of bin {bin_} of {points} "
                               f"share bin {folded}")
        bins[h] = folded

    if math.gcd(bin_, points) != 1:
        raise MeasureError(f"tone bin {bin_} shares a factor with {points} points, so the "
                           f"record repeats within itself")
    return bins


def decibels(ratio):
    return 10 * math.log10(max(ratio, FLOOR_RATIO))


def thd(samples, bin_, highest=HIGHEST):
    """The distortion of a coherent record whose tone sits in bin bin_."""
    try:
        record = np.asarray(samples, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"record is not numeric ({error})") from None
    if record.ndim != 1:
        raise MeasureError(f"record must be a list of samples, got shape {record.shape}")
    highest = whole(highest, "highest harmonic")
    if len(record) < 2 * highest + 2:
        raise MeasureError(f"record of {len(record)} points is too short, harmonics up to "
                           f"{highest} need at least {2 * highest + 2}")
    bad = np.flatnonzero(~np.isfinite(record))
    if len(bad):
        raise MeasureError(f"sample {bad[0]} is {record[bad[0]]}, not a finite number")
    bins = harmonic_bins(bin_, len(record), highest)

    # Scale each bin to the mean square of its tone, the Nyquist bin having no mirror
    points = len(record)
    spectrum = np.fft.rfft(record)
    power = 2 * np.abs(spectrum) ** 2 / points ** 2
    if points % 2 == 0:
        power[-1] /= 2
    fundamental = power[bin_]

    # Check the record for a fundamental in the claimed bin
    peak = float(np.max(np.abs(record)))
    if not math.sqrt(fundamental) > NOISE_FLOOR * peak:
        raise MeasureError(f"record holds no fundamental in bin {bin_}")
    largest = int(np.argmax(power[1:])) + 1
    if largest != bin_:
        raise MeasureError(f"the largest bin is {largest}, not the tone bin {bin_}, so the "
                           f"record is not coherent with its tone")

    # Refuse leakage into the bins that hold neither DC, the tone nor a harmonic
    others = sorted(set(range(1, len(power))) - {bin_} - set(bins.values()))
    leakage = float(np.sum(power[others])) / fundamental
    if decibels(leakage) >= LEAKAGE_DBC:
        raise MeasureError(f"bins {others} hold {decibels(leakage):.1f} dBc, at or above "
                           f"{LEAKAGE_DBC:g} dBc, so the record is not coherent")

    ratios = {h: float(power[b] / fundamental) for h, b in bins.items()}
    return Distortion(thd_dbc=decibels(sum(ratios.values())),
                      harmonics_dbc={h: decibels(ratio) for h, ratio in ratios.items()},
                      fundamental_v=math.sqrt(2 * fundamental),
                      leakage_dbc=decibels(leakage))


def load(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror or error}") from None


def tone(text, given):
    """The {thd_bin, thd_points} of a log, checked against the command line's where given."""
    printed_names = [name for name in given
                     if re.search(rf"(?mi)^\s*{name}\s*=", text) or given[name] is None]
    values = printed.read(text, printed_names)
    found = {}
    for name, option in given.items():
        if name not in values:
            found[name] = option
            continue

        # Take the log's value as a whole number and compare it with the option
        value = finite(values[name], name)
        if not value.is_integer():
            raise MeasureError(f"{name} = {value:g} is not a whole number")
        if option is not None and option != value:
            raise MeasureError(f"--{name.removeprefix('thd_')} {option} disagrees with the "
                               f"log's {name} = {value:g}")
        found[name] = int(value)
    return found["thd_bin"], found["thd_points"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pawsizer.measure.thd",
                                     description="THD of a THD bench log")
    parser.add_argument("log", help="ngspice output of the THD bench")
    parser.add_argument("--bin", type=int, help="FFT bin of the tone (default: thd_bin of "
                                                "the log)")
    parser.add_argument("--points", type=int, help="samples in the record (default: "
                                                   "thd_points of the log)")
    arguments = parser.parse_args(argv)

    try:
        text = load(arguments.log)
        try:
            bin_, points = tone(text, {"thd_bin": arguments.bin,
                                       "thd_points": arguments.points})
            harmonic_bins(bin_, points)

            # Refuse samples beyond the record, which a wrong length would leave unread
            extra = sorted(int(index) for index in SAMPLE.findall(text)
                           if int(index) >= points)
            if extra:
                raise MeasureError(f"sample_{extra[0]} is printed beyond the {points} points")

            names = [f"sample_{index}" for index in range(points)]
            values = printed.read(text, names)
        except MeasureError as error:
            raise MeasureError(f"{arguments.log}: {error}") from None
        found = thd([values[name] for name in names], bin_)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1

    print(f"thd_dbc = {found.thd_dbc:.6e}")
    for h, value in found.harmonics_dbc.items():
        print(f"h{h}_dbc = {value:.6e}")
    print(f"fundamental_v = {found.fundamental_v:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

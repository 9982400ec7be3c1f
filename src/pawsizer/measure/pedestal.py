"""Sampling pedestal figures"""

import argparse
import os
import re
import sys
from pathlib import Path

from . import MeasureError, finite, printed
from .settling import attenuation, lookup

# The deck prints the differential input of each level as input_<level>
INPUT = re.compile(r"(?im)^\s*input_([a-z][a-z0-9_]*)\s*=")


def read_text(source):
    """The text of a log given as a path, or the text itself when given as a str."""
    if not isinstance(source, os.PathLike):
        return source
    try:
        with open(source, encoding="utf-8", errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"{source}: {error.strerror or error}") from None


def levels(source):
    """The levels {name: differential input in V} that a pedestal log prints, in printed order.

    source is a path (a pathlib.Path) or the text of the log (a str).
    """
    text = read_text(source)
    try:
        return levels_of(text)
    except MeasureError as error:
        if isinstance(source, os.PathLike):
            raise MeasureError(f"{source}: {error}") from None
        raise


def levels_of(text):
    found = list(dict.fromkeys(name.lower() for name in INPUT.findall(text)))
    if not found:
        raise MeasureError("prints no input_<level>")

    # Refuse fewer than two distinct inputs, since the attenuation needs both ends
    inputs = printed.read(text, [f"input_{level}" for level in found])
    found = {level: inputs[f"input_{level}"] for level in found}
    if len(set(found.values())) < 2:
        raise MeasureError(f"the levels {list(found)} hold fewer than two distinct inputs, so "
                           f"the attenuation is undefined")
    return found


def span(pedestals):
    """The (max, min, max - min) of the pedestals {level: value}."""
    if len(pedestals) < 2:
        raise MeasureError(f"a span needs two levels or more, not {len(pedestals)}")
    values = [finite(value, f"pedestal of level {level}") for level, value in pedestals.items()]
    return max(values), min(values), max(values) - min(values)


def names(levels):
    """The printed names that figures() reads for the levels."""
    return ["t_top", "t_bottom"] + [f"{kind}_{level}" for level in levels
                                    for kind in ("held", "top", "common")]


def figures(values, levels):
    """The pedestal figures of the levels {name: differential input in V}."""
    if len(set(levels.values())) < 2:
        raise MeasureError(f"the levels {list(levels)} hold fewer than two distinct inputs")

    # Take the attenuation from the highest and the lowest input. Each held value is the
    # level's pedestal less the attenuated input, so the pedestal is taken out first: a
    # large one (a wrong phase order gives tens of mV) would otherwise bend the gain.
    high, low = max(levels, key=levels.get), min(levels, key=levels.get)
    gain = attenuation(lookup(values, f"held_{high}") - lookup(values, f"top_{high}"),
                       lookup(values, f"held_{low}") - lookup(values, f"top_{low}"),
                       levels[high], levels[low])

    # Refer the injected step of each level to the input
    pedestals = {level: lookup(values, f"top_{level}") / gain * 1e3 for level in levels}
    delay = (lookup(values, "t_bottom") - lookup(values, "t_top")) * 1e9

    # Average the common-mode step of the top plates, M1's own injection at the top plate
    commons = [lookup(values, f"common_{level}") for level in levels]
    offset = sum(commons) / len(commons) * 1e3

    found = {"span_mv": span(pedestals)[2], "attenuation": gain, "phase_delay_ns": delay,
             "offset_mv": offset}
    found.update((f"pedestal_mv_{level}", value) for level, value in pedestals.items())
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pawsizer.measure.pedestal",
                                     description="Pedestal figures of a pedestal bench log")
    parser.add_argument("log", help="ngspice output of the pedestal bench")
    arguments = parser.parse_args(argv)

    try:
        found_levels = levels(Path(arguments.log))
        values = printed.read_file(arguments.log, names(found_levels))
        found = figures(values, found_levels)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

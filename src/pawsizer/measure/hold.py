"""Hold leak figures"""

import argparse
import sys

from . import MeasureError, finite, positive, printed
from .settling import attenuation, lookup

NAMES = ["held_p", "held_n", "early_p", "late_p", "early_n", "late_n"]


def lost_lsb(early, late, attenuation, lsb):
    """Charge lost over the hold in LSB at the input: |late - early| / attenuation / lsb."""
    early = finite(early, "top-plate voltage right after the sampling edge")
    late = finite(late, "top-plate voltage after the bit cycles")
    attenuation = positive(attenuation, "attenuation")
    lsb = positive(lsb, "LSB")
    return abs(late - early) / attenuation / lsb


def figures(values, lsb, full_scale):
    """The hold leak figures of both full-scale samples."""
    full_scale = positive(full_scale, "full scale")
    lsb = positive(lsb, "LSB")

    # Take the attenuation from the held voltages of both full-scale samples
    gain = attenuation(lookup(values, "held_p"), lookup(values, "held_n"),
                       full_scale, -full_scale)
    found = {"attenuation": gain}

    for sign in ("p", "n"):
        found[f"lost_lsb_{sign}"] = lost_lsb(lookup(values, f"early_{sign}"),
                                             lookup(values, f"late_{sign}"), gain, lsb)
    found["lost_lsb"] = max(found["lost_lsb_p"], found["lost_lsb_n"])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pawsizer.measure.hold",
                                     description="Hold leak figures of a hold bench log")
    parser.add_argument("log", help="ngspice output of the hold bench")
    parser.add_argument("--lsb", type=float, required=True, help="LSB in V")
    parser.add_argument("--full-scale", type=float, required=True,
                        help="differential full scale in V")
    arguments = parser.parse_args(argv)

    try:
        values = printed.read_file(arguments.log, NAMES)
        found = figures(values, arguments.lsb, arguments.full_scale)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Hold leak figures"""

import argparse
import re
import sys

from . import MeasureError, finite, positive, printed
from .settling import attenuation, lookup

SIGNS = {"p": 1, "n": -1}
HELD = re.compile(r"(?m)^\s*held_([pn])\s*=")


def lost_lsb(early, late, attenuation, lsb):
    """Charge lost over the hold in LSB at the input: |late - early| / attenuation / lsb."""
    early = finite(early, "top-plate voltage right after the sampling edge")
    late = finite(late, "top-plate voltage after the bit cycles")
    attenuation = positive(attenuation, "attenuation")
    lsb = positive(lsb, "LSB")
    return abs(late - early) / attenuation / lsb


def gain(values, signs, full_scale):
    """Attenuation from the held voltages: of both signs where both ran, else of the one,
    which then takes the held offset (the pedestal, under 0.1 percent of full scale) in."""
    if set(signs) == {"p", "n"}:
        return attenuation(lookup(values, "held_p"), lookup(values, "held_n"), full_scale,
                           -full_scale)
    if len(signs) != 1 or signs[0] not in SIGNS:
        raise MeasureError(f"the signs {list(signs)} are not p, n or both")
    sign = signs[0]
    value = -lookup(values, f"held_{sign}") / (SIGNS[sign] * full_scale)
    if not 0 < value <= 1:
        raise MeasureError(f"attenuation {value:.6g} from held_{sign} is not in (0, 1]")
    return value


def figures(values, lsb, full_scale, signs=("p", "n")):
    """The hold leak figures of the full-scale samples of the given signs."""
    full_scale = positive(full_scale, "full scale")
    lsb = positive(lsb, "LSB")
    signs = list(signs)
    found = {"attenuation": gain(values, signs, full_scale)}

    for sign in signs:
        found[f"lost_lsb_{sign}"] = lost_lsb(lookup(values, f"early_{sign}"),
                                             lookup(values, f"late_{sign}"),
                                             found["attenuation"], lsb)
    found["lost_lsb"] = max(found[f"lost_lsb_{sign}"] for sign in signs)
    return found


def discover(path):
    """The signs whose held voltage a hold log prints."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror or error}") from None
    found = [sign for sign in SIGNS if sign in HELD.findall(text)]
    if not found:
        raise MeasureError(f"{path}: prints no held_p or held_n")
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
        signs = discover(arguments.log)
        names = [f"{kind}_{sign}" for sign in signs for kind in ("held", "early", "late")]
        values = printed.read_file(arguments.log, names)
        found = figures(values, arguments.lsb, arguments.full_scale, signs)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

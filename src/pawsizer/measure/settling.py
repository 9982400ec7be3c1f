"""Acquisition settling figures"""

import argparse
import math
import re
import sys

from . import MeasureError, finite, positive, printed

CASE = re.compile(r"[a-z][a-z0-9_]*")

# The deck prints the differential input of each case as input_<case>
INPUT = re.compile(r"(?m)^\s*input_([a-z][a-z0-9_]*)\s*=")

# A reference read in the same transient prints reclosed_<case>, one in a run of its own
# held_<case>_long
REFERENCES = {"reclose": re.compile(r"(?m)^\s*reclosed_[a-z]"),
              "long": re.compile(r"(?m)^\s*held_[a-z][a-z0-9_]*_long\s*=")}


def attenuation(held_plus, held_minus, input_plus, input_minus):
    """Gain a from the differential input to the held top plate, held = -a * vid + offset."""
    held_plus = finite(held_plus, "held voltage at the positive input")
    held_minus = finite(held_minus, "held voltage at the negative input")
    input_plus = finite(input_plus, "positive input")
    input_minus = finite(input_minus, "negative input")
    if input_plus == input_minus:
        raise MeasureError(f"both inputs are {input_plus:g} V, the attenuation is undefined")

    # Refuse a gain of the wrong sign (swapped plates or inputs) and a gain above one
    gain = (held_minus - held_plus) / (input_plus - input_minus)
    if gain <= 0:
        raise MeasureError(f"attenuation {gain:.6g} is not positive: the held voltage follows "
                           f"the input, so a sign is swapped")
    if gain > 1:
        raise MeasureError(f"attenuation {gain:.6g} is above 1")
    return gain


def error_lsb(held_short, held_long, attenuation, lsb):
    """Settling error in LSB at the input: |held_short - held_long| / attenuation / lsb."""
    held_short = finite(held_short, "held voltage after the short track")
    held_long = finite(held_long, "held voltage after the long track")
    attenuation = positive(attenuation, "attenuation")
    lsb = positive(lsb, "LSB")
    return abs(held_short - held_long) / attenuation / lsb


def worst(errors):
    """The (case, error) of the largest error of {case: error}."""
    if not errors:
        raise MeasureError("no cases to pick the worst of")
    found = None
    for case, value in errors.items():
        value = finite(value, f"error of case {case}")
        if value < 0:
            raise MeasureError(f"error of case {case} is {value:g}, below zero")
        if found is None or value > found[1]:
            found = (case, value)
    return found


def peaks(highs, lows):
    """The (highest, lowest) top-plate voltage over the highs and lows of every case."""
    highs = [finite(value, "highest top-plate voltage") for value in highs]
    lows = [finite(value, "lowest top-plate voltage") for value in lows]
    if not highs or not lows:
        raise MeasureError("no top-plate voltages to pick the peaks of")
    if len(highs) != len(lows):
        raise MeasureError(f"{len(highs)} highest but {len(lows)} lowest top-plate voltages")
    highest, lowest = max(highs), min(lows)
    if highest < lowest:
        raise MeasureError(f"highest top-plate voltage {highest:g} V is below the lowest, "
                           f"{lowest:g} V")
    return highest, lowest


def reclosed_error_lsb(reclosed, attenuation, lsb):
    """Settling error in LSB at the input from the top plates after the reclose with M1
    open, where a settled sample returns them to vcm: |reclosed| / attenuation / lsb."""
    reclosed = finite(reclosed, "top-plate voltage after the reclose")
    attenuation = positive(attenuation, "attenuation")
    lsb = positive(lsb, "LSB")
    return abs(reclosed) / attenuation / lsb


def names(cases, reference="reclose"):
    """The printed names that figures() reads for the cases."""
    check_cases(cases)
    if reference == "reclose":
        kinds = ("held_{}", "reclosed_{}", "top_max_{}", "top_min_{}")
    elif reference == "long":
        kinds = ("held_{}_short", "held_{}_long", "top_max_{}", "top_min_{}")
    else:
        raise MeasureError(f"no settling reference {reference!r}")
    return [kind.format(case) for case in cases for kind in kinds]


def check_cases(cases):
    """Refuse case names that cannot be printed, and cases without two distinct inputs."""
    for case, input_v in cases.items():
        if not CASE.fullmatch(case):
            raise MeasureError(f"case name {case!r} is not a lower-case word")
        finite(input_v, f"input of case {case}")
    if "fsp" not in cases:
        raise MeasureError(f"the cases {sorted(cases)} do not include fsp")
    if len(set(cases.values())) < 2:
        raise MeasureError(f"the cases {sorted(cases)} hold fewer than two inputs, so the "
                           f"attenuation is undefined")


def span(cases):
    """The two cases of the highest and the lowest input, whose long tracks give the gain."""
    check_cases(cases)
    return max(cases, key=cases.get), min(cases, key=cases.get)


def read_log(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror or error}") from None


def discover(path):
    """The cases {name: differential input} that a settling log prints as input_<case>."""
    text = read_log(path)
    found = sorted(set(INPUT.findall(text)))
    if not found:
        raise MeasureError(f"{path}: prints no input_<case>")
    inputs = printed.read(text, [f"input_{case}" for case in found])
    return {case: inputs[f"input_{case}"] for case in found}


def discover_reference(path):
    """The reference that a settling log prints: "reclose" or "long", never both."""
    text = read_log(path)
    found = [name for name, pattern in REFERENCES.items() if pattern.search(text)]
    if len(found) != 1:
        raise MeasureError(f"{path}: prints {'both' if found else 'neither'} of a reclosed "
                           f"and a long-track reference")
    return found[0]


def figures(values, cases, lsb, full_scale, reference="reclose"):
    """The settling figures of the cases {name: differential input in V}.

    With the reference "reclose" each case's error is its top plates after the reclose, and
    the attenuation comes from the held values less those; with "long" each case's error is
    its short track against its long one, and the attenuation comes from the long tracks.
    """
    check_cases(cases)
    full_scale = positive(full_scale, "full scale")
    lsb = positive(lsb, "LSB")
    if reference not in ("reclose", "long"):
        raise MeasureError(f"no settling reference {reference!r}")

    # Check that fsp is the positive full-scale step, and fsn the negative one where given
    for case, sign in (("fsp", 1), ("fsn", -1)):
        if case in cases and not math.isclose(cases[case], sign * full_scale, rel_tol=1e-9):
            raise MeasureError(f"case {case} has input {cases[case]:g} V, not "
                               f"{sign * full_scale:g} V")

    # Take the attenuation from the highest and the lowest input, after the reclose's step
    # is taken out of the held value as in the pedestal bench
    high, low = span(cases)
    if reference == "reclose":
        held = {case: lookup(values, f"held_{case}") - lookup(values, f"reclosed_{case}")
                for case in (high, low)}
    else:
        held = {case: lookup(values, f"held_{case}_long") for case in (high, low)}
    gain = attenuation(held[high], held[low], cases[high], cases[low])
    found = {"attenuation": gain}

    # Collect the error and the top-plate extremes of each case
    errors, highs, lows = {}, [], []
    for case in cases:
        if reference == "reclose":
            errors[case] = reclosed_error_lsb(lookup(values, f"reclosed_{case}"), gain, lsb)
        else:
            errors[case] = error_lsb(lookup(values, f"held_{case}_short"),
                                     lookup(values, f"held_{case}_long"), gain, lsb)
        found[f"error_lsb_{case}"] = errors[case]
        highs.append(lookup(values, f"top_max_{case}"))
        lows.append(lookup(values, f"top_min_{case}"))

    found["error_lsb"] = worst(errors)[1]
    found["top_peak_high_v"], found["top_peak_low_v"] = peaks(highs, lows)
    return found


def lookup(values, name):
    """One printed value, or MeasureError when it is missing or not finite."""
    if name not in values:
        raise MeasureError(f"{name} is missing")
    return finite(values[name], name)


def case_argument(text):
    """A --case argument NAME=VOLTS as (name, volts)."""
    name, equals, volts = text.partition("=")
    try:
        return name.strip().lower(), float(volts)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=VOLTS") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pawsizer.measure.settling",
                                     description="Settling figures of a settling bench log")
    parser.add_argument("log", help="ngspice output of the settling bench")
    parser.add_argument("--lsb", type=float, required=True, help="LSB in V")
    parser.add_argument("--full-scale", type=float, required=True,
                        help="differential full scale in V")
    parser.add_argument("--case", type=case_argument, action="append", default=[],
                        metavar="NAME=VOLTS",
                        help="a case and its differential input (default: the input_<case> "
                             "lines of the log)")
    arguments = parser.parse_args(argv)

    try:
        # Gather the cases, refusing a name given twice
        cases = {}
        for name, volts in arguments.case:
            if name in cases:
                raise MeasureError(f"case {name} is given twice")
            cases[name] = volts
        if not cases:
            cases = discover(arguments.log)

        reference = discover_reference(arguments.log)
        values = printed.read_file(arguments.log, names(cases, reference))
        found = figures(values, cases, arguments.lsb, arguments.full_scale, reference)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1

    # Print both top-plate extremes under the name of the signoff row, which bounds each
    for name, value in found.items():
        print(f"{name} = {value:.6e}")
    print(f"top_peak_v = {found['top_peak_high_v']:.6e}")
    print(f"top_peak_v = {found['top_peak_low_v']:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Mismatch spread of the pedestal"""

import argparse
import csv
import io
import re
import statistics
import sys
from pathlib import Path

from . import MeasureError, finite

ROW = "pedestal_mismatch"
FIGURE = "span_mv"
HEADER = ["row", "where", "value", "unit", "netlist"]

# Lines of signoff sim, such as 'row pedestal_mismatch, met on the schematic: 0.61 mV ...'
ROW_LINE = re.compile(r"^row (?P<row>[\w.+-]+), (?P<status>[^:]+): (?P<text>.*)$", re.M)
COUNT = re.compile(r"; (\d+) values from ")
FAILED = re.compile(r"^(?P<group>\S+ .+ mismatch): (?P<text>\d+ of \d+ runs failed: .*)$", re.M)
RUNS_IN = re.compile(r"^Not a sign-off\..*; runs in (?P<folder>.+?)\s*$", re.M)
ERROR = re.compile(r"^SIGNOFF ERROR: .*$", re.M)

# A sample's place in values.csv, such as 'tt sample 7' or 'tt vdd=1.7 sample 20003'
SAMPLE = re.compile(r"(?P<point>\S.*) sample (?P<seed>\d+)")


def read_printed(text, row=ROW):
    """The (spec folder, number of values) that signoff sim prints for a sampled row.

    Refuses a run that signoff could not start, a mismatch run that failed or was void, and a
    row that was not measured.
    """
    if not text.strip():
        raise MeasureError("signoff printed nothing")

    # Check the whole run, then the groups of mismatch runs
    error = ERROR.search(text)
    if error:
        raise MeasureError(f"signoff did not run: {error[0]}")
    failed = FAILED.search(text)
    if failed:
        raise MeasureError(f"{failed['group']}: {failed['text']}")

    # Find the row and its count of values
    lines = [line for line in ROW_LINE.finditer(text) if line["row"] == row]
    if not lines:
        raise MeasureError(f"signoff printed no line for row {row} (were the samples left out?)")
    if len(lines) > 1:
        raise MeasureError(f"signoff printed row {row} {len(lines)} times")
    line = lines[0]
    if line["status"] == "not measured":
        raise MeasureError(f"row {row} was not measured: {line['text']}")
    count = COUNT.search(line["text"])

    folder = RUNS_IN.search(text)
    if not folder:
        raise MeasureError("signoff printed no 'runs in' folder, so values.csv cannot be found")
    return Path(folder["folder"]), int(count[1]) if count else None


def read_values(text, row=ROW):
    """The samples {where: value} of a row in signoff's spec/values.csv, in file order."""
    table = list(csv.reader(io.StringIO(text)))
    if not table:
        raise MeasureError("values.csv is empty")
    if table[0] != HEADER:
        raise MeasureError(f"values.csv begins with {table[0]}, not {HEADER}")

    samples, points = {}, set()
    for number, line in enumerate(table[1:], 2):
        if not line or line[0] != row:
            continue
        if len(line) != len(HEADER):
            raise MeasureError(f"values.csv line {number} has {len(line)} fields, not "
                               f"{len(HEADER)}")
        where, value = line[1], line[2]

        # Refuse a row that holds a statistic or a corner in place of samples
        sample = SAMPLE.fullmatch(where)
        if not sample:
            raise MeasureError(f"values.csv line {number}: {row} at {where!r} is not a "
                               f"mismatch sample")
        points.add(sample["point"])

        # A sample that printed the figure twice would stand twice
        if where in samples:
            raise MeasureError(f"values.csv line {number}: {where} holds a second value")
        samples[where] = finite(value, f"values.csv line {number}: {FIGURE} of {where}")

    if not samples:
        raise MeasureError(f"values.csv holds no sample of row {row}; signoff leaves a row out "
                           f"when any of its runs failed")
    if len(points) > 1:
        raise MeasureError(f"the samples of row {row} were drawn at {sorted(points)}, and a "
                           f"spread mixes no corners")
    return samples


def seed(where):
    """The seed of a sample, as signoff names it in 'tt sample 7'."""
    sample = SAMPLE.fullmatch(where)
    if not sample:
        raise MeasureError(f"{where!r} names no sample")
    return int(sample["seed"])


def spread(samples):
    """The mean, sample standard deviation, extremes and worst (largest) of {where: value}."""
    values = {where: finite(value, f"{FIGURE} of {where}") for where, value in samples.items()}
    if len(values) < 2:
        raise MeasureError(f"a spread needs two samples or more, not {len(values)}")

    worst = None
    for where, value in values.items():
        if worst is None or value > values[worst]:
            worst = where
    numbers = list(values.values())
    return {"samples": len(numbers), "mean": statistics.fmean(numbers),
            "sigma": statistics.stdev(numbers), "min": min(numbers), "max": max(numbers),
            "worst": worst}


def read_source(name):
    """The text of a file, or of the standard input for '-'."""
    if name == "-":
        return sys.stdin.read()
    try:
        with open(name, encoding="utf-8", errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"{name}: {error.strerror or error}") from None


def gather(text, values=None):
    """The samples from signoff sim's printed text or from its values.csv itself."""
    if text.startswith(",".join(HEADER)):
        return read_values(text)

    folder, count = read_printed(text)
    path = Path(values) if values else folder / "values.csv"
    samples = read_values(read_source(str(path)))

    # Check that the file belongs to this run
    if count is not None and count != len(samples):
        raise MeasureError(f"signoff printed {count} values of row {ROW}, but {path} holds "
                           f"{len(samples)}")
    return samples


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pawsizer.measure.spread",
                                     description="Spread of span_mv over mismatch samples")
    parser.add_argument("source", nargs="?", default="-",
                        help="what signoff sim printed, or its spec/values.csv "
                             "(default: the standard input)")
    parser.add_argument("--values", help="values.csv in place of the one in the folder that "
                                         "signoff names")
    arguments = parser.parse_args(argv)

    try:
        samples = gather(read_source(arguments.source), arguments.values)
        found = spread(samples)
        worst_seed = seed(found["worst"])
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1

    print(f"samples = {found['samples']}")
    for name in ("mean", "sigma", "min", "max"):
        print(f"{FIGURE}_{name} = {found[name]:.6e}")
    print(f"worst_seed = {worst_seed}")
    print(f"worst_sample = {found['worst']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

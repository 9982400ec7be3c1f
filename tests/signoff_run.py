"""Figures of signoff's run of the same CI job"""

import csv
import os
from pathlib import Path

from pawsizer.measure import printed

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist" / "frontend12.spice"

# The run that make test starts before the tests that read it; PAWSIZER_SIGNOFF_RUN names
# another, such as a full-form run
DEFAULT = ROOT / "build" / "signoff" / "frontend12-short"


class SignoffRunError(AssertionError):
    """A signoff run that is missing, stale or lacks a figure."""


def folder():
    """signoff's run folder, which must hold the schematic that the build just wrote."""
    path = Path(os.environ.get("PAWSIZER_SIGNOFF_RUN", DEFAULT))
    values = path / "spec" / "values.csv"
    if not values.is_file():
        raise SignoffRunError(f"no {values}: run `make judge FORM=short` before these tests")
    judged = path / "netlists" / "frontend12.schematic.spice"
    if not judged.is_file():
        raise SignoffRunError(f"no {judged}: the run did not judge the schematic of frontend12")
    if not same_netlist(judged.read_text(), NETLIST.read_text()):
        raise SignoffRunError(f"{judged} is not the schematic {NETLIST} of this build: the "
                              f"signoff run is stale")
    return path


def same_netlist(judged, built):
    """True when signoff's copy holds every line of the built netlist but its comments.

    signoff orders the subcircuits its own way and writes parameter names in lower case, so
    lines are compared as sets of words in lower case.
    """
    def lines(text):
        return {" ".join(line.lower().split()) for line in text.splitlines()
                if line.strip() and not line.lstrip().startswith("*")}
    return lines(built) <= lines(judged)


def values():
    """Every figure of values.csv as {(row, where): value}."""
    path = folder() / "spec" / "values.csv"
    found = {}
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            try:
                key, value = (line["row"], line["where"]), float(line["value"])
            except (KeyError, TypeError, ValueError):
                raise SignoffRunError(f"{path}: unreadable line {line}") from None
            if key in found and found[key] != value:
                raise SignoffRunError(f"{path}: {key} holds two values")
            found[key] = value
    if not found:
        raise SignoffRunError(f"{path}: no figures")
    return found


def figure(row, corner):
    """One row's figure at one corner, from values.csv."""
    found = values()
    if (row, corner) not in found:
        raise SignoffRunError(f"values.csv holds no {row} at {corner}")
    return found[(row, corner)]


def log(bench, corner):
    """The output of one bench run at one corner."""
    path = folder() / "spec" / bench / corner / "run.log"
    if not path.is_file():
        raise SignoffRunError(f"no {path}")
    return path.read_text(errors="replace")


def read(bench, corner, names):
    """Values that one bench run printed, by name."""
    print(f"reading {', '.join(names)} of {bench} at {corner} from signoff's run")
    return printed.read(log(bench, corner), names)

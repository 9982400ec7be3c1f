"""Figures of signoff's run of the same CI job"""

import csv
import os
from pathlib import Path

from pawsizer.measure import printed

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist" / "frontend12.spice"

# The run of the short forms that make test starts before the tests that read it, and the
# run of the full forms of make signoff-full; PAWSIZER_SIGNOFF_RUN names another short run
SHORT = ROOT / "build" / "signoff" / "frontend12-short"
FULL = ROOT / "build" / "signoff" / "frontend12-full"


class SignoffRunError(AssertionError):
    """A signoff run that is missing, stale or lacks a figure."""


def folder(path=None):
    """signoff's run folder, the short forms' unless named, which must hold the schematic
    that the build just wrote."""
    path = Path(path or os.environ.get("PAWSIZER_SIGNOFF_RUN", SHORT))
    values = path / "spec" / "values.csv"
    if not values.is_file():
        raise SignoffRunError(f"no {values}: run signoff on this build before these tests")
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


def values(run=None):
    """Every figure of a run's values.csv as {(row, where): [values]}; a row such as
    top_peak prints two values a corner."""
    path = folder(run) / "spec" / "values.csv"
    found = {}
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            try:
                key, value = (line["row"], line["where"]), float(line["value"])
            except (KeyError, TypeError, ValueError):
                raise SignoffRunError(f"{path}: unreadable line {line}") from None
            found.setdefault(key, []).append(value)
    if not found:
        raise SignoffRunError(f"{path}: no figures")
    return found


def figure(row, corner, run=None):
    """The one figure of a row at a corner, from a run's values.csv."""
    found = values(run)
    if (row, corner) not in found:
        raise SignoffRunError(f"values.csv holds no {row} at {corner}")
    if len(found[(row, corner)]) != 1:
        raise SignoffRunError(f"values.csv holds {len(found[(row, corner)])} values of {row} "
                              f"at {corner}")
    return found[(row, corner)][0]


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

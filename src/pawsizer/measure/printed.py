"""Values printed by ngspice"""

import re

from . import MeasureError, finite

# A line such as 'top_max = 1.9e+00 at= 2.1e-07'. Any word is taken as the value here,
# so a wanted name with a garbled value is refused rather than skipped as noise.
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(.*)$")
NUMBER = r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?"
TRAILER = re.compile(rf"^(\s+[A-Za-z]+\s*=\s*{NUMBER})*\s*$")


def read(text, names):
    """The wanted values of a run's output as {lower-case name: float}."""
    wanted = {name.lower() for name in names}
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line)
        if not match or match[1].lower() not in wanted:
            continue
        name = match[1].lower()

        # Parse the value and the 'at=' or 'from= to=' words after it
        if not re.fullmatch(NUMBER, match[2]):
            raise MeasureError(f"line {number}: {name} = {match[2]!r} is not a finite number")
        value = finite(match[2], f"line {number}: {name}")
        if not TRAILER.match(match[3]):
            raise MeasureError(f"line {number}: {name} is followed by {match[3].strip()!r}")

        # Accept a repeat only when it prints the same value
        if name in values and values[name] != value:
            raise MeasureError(f"{name} is printed twice, as {values[name]!r} and {value!r}")
        values[name] = value

    missing = sorted(wanted - set(values))
    if missing:
        raise MeasureError(f"not printed: {', '.join(missing)}")
    return values


def read_file(path, names):
    """The wanted values printed in a log file."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror or error}") from None
    try:
        return read(text, names)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None

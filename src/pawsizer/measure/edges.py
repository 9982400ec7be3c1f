"""Edge times of sampled waveforms"""

import re

import numpy

from . import MeasureError, finite
from .printed import NUMBER

DIRECTIONS = ("rise", "fall")


def waveform(times, values):
    """Times and values as float arrays, refused unless they make one clean waveform."""
    try:
        times = numpy.asarray(times, dtype=float)
        values = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("times or values are not numbers") from None
    if times.ndim != 1 or values.ndim != 1:
        raise MeasureError("times and values must be flat lists")
    if len(times) != len(values):
        raise MeasureError(f"{len(times)} times but {len(values)} values")
    if len(times) == 0:
        raise MeasureError("the waveform is empty")
    if not (numpy.isfinite(times).all() and numpy.isfinite(values).all()):
        raise MeasureError("the waveform holds a value that is not finite")
    if (numpy.diff(times) <= 0).any():
        raise MeasureError("the times do not increase")
    return times, values


def crossing(times, values, level, direction, after=None):
    """First time at or after 'after' that the waveform crosses level going direction."""
    times, values = waveform(times, values)
    level = finite(level, "level")
    if direction not in DIRECTIONS:
        raise MeasureError(f"direction {direction!r} is not 'rise' or 'fall'")
    start = times[0] if after is None else finite(after, "start time")

    # Find the steps that leave one side of the level and reach or pass it
    earlier, later = values[:-1], values[1:]
    if direction == "rise":
        steps = numpy.flatnonzero((earlier < level) & (later >= level))
    else:
        steps = numpy.flatnonzero((earlier > level) & (later <= level))

    # Interpolate each crossing and keep the first one at or after the start
    for step in steps:
        share = (level - values[step]) / (values[step + 1] - values[step])
        time = times[step] + share * (times[step + 1] - times[step])
        if time >= start:
            return float(time)
    raise MeasureError(f"the waveform does not {direction} through {level:g} "
                       f"at or after {start:g} s")


def order(first, second):
    """Time from first to second in seconds, negative when second comes first."""
    return finite(second, "second time") - finite(first, "first time")


def before(first, second, margin):
    """True when first comes at least margin ahead of second."""
    first = finite(first, "first time")
    second = finite(second, "second time")
    margin = finite(margin, "margin")
    return first + margin <= second


def read_wrdata(path, names):
    """Times and the named columns of a wrdata file written with wr_singlescale and
    wr_vecnames, as (times, {name: array})."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = [(number, line.split()) for number, line in enumerate(handle, 1)
                     if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror or error}") from None
    if not lines:
        raise MeasureError(f"{path}: the file is empty")

    # Find each wanted column in the header, which must begin with time
    header = [word.lower() for word in lines[0][1]]
    if header[0] != "time":
        raise MeasureError(f"{path}: the header begins with {lines[0][1][0]!r}, not time")
    columns = {}
    for name in names:
        found = [index for index, word in enumerate(header) if word == name.lower()]
        if not found:
            raise MeasureError(f"{path}: no column {name}")
        if len(found) > 1:
            raise MeasureError(f"{path}: column {name} appears {len(found)} times")
        columns[name] = found[0]

    # Parse every row, each as long as the header
    rows = []
    for number, words in lines[1:]:
        if len(words) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(words)} numbers, "
                               f"the header {len(header)} names")
        for word in words:
            if not re.fullmatch(NUMBER, word):
                raise MeasureError(f"{path}: line {number}: {word!r} is not a finite number")
        rows.append([finite(word, f"{path}: line {number}") for word in words])
    if not rows:
        raise MeasureError(f"{path}: no rows under the header")

    table = numpy.array(rows)
    return table[:, 0], {name: table[:, index] for name, index in columns.items()}

"""Settling of one node against its target"""

import numpy

from . import MeasureError, finite, positive
from .edges import waveform


def settled_time(times, errors, limit, after):
    """Last time after 'after' at which the error's magnitude falls through limit, interpolated.

    The error must lie outside the limit at 'after' and inside it at the end of the run,
    otherwise the settling is undecided.
    """
    times, errors = waveform(times, errors)
    limit = positive(limit, "limit")
    after = finite(after, "start time")
    if not times[0] <= after < times[-1]:
        raise MeasureError(f"the start {after:g} s lies outside the run, {times[0]:g} to "
                           f"{times[-1]:g} s")

    # Keep the points from the start on
    start = numpy.searchsorted(times, after)
    times, magnitude = times[start:], numpy.abs(errors[start:])
    if magnitude[0] <= limit:
        raise MeasureError(f"the error is {magnitude[0]:g} at {times[0]:g} s, within "
                           f"{limit:g} before it settles, so the settling is undecided")
    if magnitude[-1] > limit:
        raise MeasureError(f"the error is still {magnitude[-1]:g} at the end of the run, "
                           f"outside {limit:g}")

    # Interpolate the last step that leaves the limit
    step = numpy.flatnonzero((magnitude[:-1] > limit) & (magnitude[1:] <= limit))[-1]
    share = (magnitude[step] - limit) / (magnitude[step] - magnitude[step + 1])
    return float(times[step] + share * (times[step + 1] - times[step]))


def error_at(times, errors, time):
    """Error at one time, interpolated between the points of the run."""
    times, errors = waveform(times, errors)
    time = finite(time, "time")
    if not times[0] <= time <= times[-1]:
        raise MeasureError(f"{time:g} s lies outside the run, {times[0]:g} to {times[-1]:g} s")
    return float(numpy.interp(time, times, errors))


def agree(reference, other, bound):
    """True when two figures differ by no more than bound."""
    reference = finite(reference, "reference figure")
    other = finite(other, "figure")
    bound = positive(bound, "bound")
    return abs(other - reference) <= bound

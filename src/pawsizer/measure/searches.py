"""Track length searches"""

import math

from . import MeasureError, finite, positive


def threshold_time(tracks, errors, limit):
    """Shortest track in s whose settling error falls to limit, interpolating log(error)."""
    tracks = [positive(track, "track length") for track in tracks]
    errors = [finite(error, "settling error") for error in errors]
    limit = positive(limit, "limit")
    if len(tracks) != len(errors):
        raise MeasureError(f"{len(tracks)} track lengths but {len(errors)} errors")
    if not tracks:
        raise MeasureError("no track lengths")
    if any(second <= first for first, second in zip(tracks, tracks[1:])):
        raise MeasureError("the track lengths do not increase")

    # Refuse an error of zero or less, which means the run could not resolve it
    for track, error in zip(tracks, errors):
        if error <= 0:
            raise MeasureError(f"the error at track {track:g} s is {error:g} LSB, so the run "
                               f"could not resolve it")

    # Refuse a search whose first point already meets the limit, as it brackets nothing
    if errors[0] <= limit:
        raise MeasureError(f"the error is already {errors[0]:g} LSB at the shortest track "
                           f"{tracks[0]:g} s, within {limit:g} LSB, so the threshold is "
                           f"undecided")

    # Interpolate log(error) between the last point above the limit and the next
    for index in range(1, len(tracks)):
        if errors[index] <= limit:
            above, within = math.log(errors[index - 1]), math.log(errors[index])
            share = (math.log(limit) - above) / (within - above)
            return tracks[index - 1] + share * (tracks[index] - tracks[index - 1])
    raise MeasureError(f"the error is still {errors[-1]:g} LSB at the longest track "
                       f"{tracks[-1]:g} s, above {limit:g} LSB")

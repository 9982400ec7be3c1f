"""Group switch scaling"""

import math

from ..cells import WIDTH_FLOOR_NM, Mos

# Finger counts within this of a whole number are taken as that number, because a ratio
# such as 0.1 is not exact in binary and 10 fingers at 0.1 must stay 1 finger
COUNT_TOLERANCE = 1e-9


class ScalingError(ValueError):
    """A device or capacitance ratio that group scaling refuses."""


def scale(mos, ratio):
    """The switch of a group whose capacitance is `ratio` times the MSB group's.

    The width follows the ratio in whole fingers of the MSB device's finger
    width. A width at or under the floor becomes one finger at the floor.
    """
    if not isinstance(mos, Mos):
        raise ScalingError(f"expected a Mos, got {mos!r}")
    if isinstance(ratio, bool) or not isinstance(ratio, (int, float)):
        raise ScalingError(f"ratio: expected a number, got {ratio!r}")
    if not math.isfinite(ratio) or not 0 < ratio <= 1:
        raise ScalingError(f"ratio: must lie in (0, 1], got {ratio!r}")

    # Count fingers of the MSB device rather than nm, so whole counts stay whole
    fingers = mos.fingers * ratio
    width_nm = fingers * mos.finger_nm
    if width_nm <= WIDTH_FLOOR_NM + COUNT_TOLERANCE:
        return Mos(mos.kind, 1, WIDTH_FLOOR_NM, mos.length_nm)
    return Mos(mos.kind, max(1, math.ceil(fingers - COUNT_TOLERANCE)), mos.finger_nm,
               mos.length_nm)

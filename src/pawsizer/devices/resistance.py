"""On-resistance accessor"""

import math

import numpy as np

from .tables import Curve, DeviceDataError


def on_resistance(branches, low, high, curve=False):
    """Worst on-resistance of switches in parallel over the channel range low to high.

    branches holds (on-resistance curve of one finger, finger count) for each
    device in parallel, such as the NMOS and PMOS of a transmission gate. The
    largest value over the range is returned, or the clipped curve as (volts,
    ohms) when curve is true. Every sizing path reads on-resistance here.
    """
    branches = list(branches)
    if not branches:
        raise DeviceDataError("no on-resistance table given")
    if not (math.isfinite(low) and math.isfinite(high)) or low > high:
        raise DeviceDataError(f"channel range {low:g} to {high:g} V is empty")
    for table, fingers in branches:
        if not isinstance(table, Curve) or table.unit != "ohms":
            raise DeviceDataError(f"{getattr(table, 'name', table)!r} is not an on-resistance table")
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise DeviceDataError(f"{table.name}: finger count {fingers!r} is not positive")
        if np.any(table.values <= 0):
            raise DeviceDataError(f"{table.name}: holds an on-resistance that is not positive")
        if low < table.volts[0] - 1e-9 or high > table.volts[-1] + 1e-9:
            raise DeviceDataError(f"{table.name}: range {low:g} to {high:g} V is outside the "
                                  f"table ({table.volts[0]:g} to {table.volts[-1]:g} V)")

    # Evaluate every branch on the union of the table points inside the range
    points = [low, high]
    for table, _ in branches:
        points += table.volts[(table.volts > low) & (table.volts < high)].tolist()
    volts = np.unique(np.asarray(points, dtype=float))
    conductance = np.zeros_like(volts)
    for table, fingers in branches:
        conductance += fingers / np.interp(volts, table.volts, table.values)
    ohms = 1.0 / conductance

    if curve:
        return volts, ohms
    return float(ohms.max())

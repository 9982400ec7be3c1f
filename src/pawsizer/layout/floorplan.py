"""Layout area model"""

import math

from ..cells import GRID_NM, GroupSlice, Mim, Mos
from .cells import (BAND, COLUMN_GAP, ROUTE, ROUTE_GAP, WELL_OVER_RAIL, column_reach,
                    slice_top)
from .mim import CAPM_TO_OTHER_MET3_NM, FOOTPRINT_SPACING_NM, footprint_nm, unit_pitch_nm
from .mos import (BUS, BUS_GAP, DRAIN_BUS_GAP, STRIP, STRIP_GAP, TAP_DIFF, TAP_GAP,
                  TAP_RAIL, WELL_ENCLOSURE, array_extent as finger_extent)

# Depth of the source bus and tap rail below a finger array's diffusion
RAIL_DEPTH = BUS_GAP + BUS + TAP_GAP + TAP_RAIL


class FloorplanError(ValueError):
    """A group, unit count or ring that the area model refuses."""


def snap(nm):
    return nm // GRID_NM * GRID_NM


def _whole(value, name, low):
    if isinstance(value, bool) or not isinstance(value, int):
        raise FloorplanError(f"{name}: expected a whole number, got {value!r}")
    if value < low:
        raise FloorplanError(f"{name}: must be at least {low}, got {value}")
    return value


def _columns(group):
    """NMOS, PMOS and strap flag of every column of the slice, left to right."""
    try:
        driver = (group.driver.n, group.driver.p, False)
        m23 = (group.m23.n, group.m23.p, True)
        m4 = (group.m4.n, group.m4.p, True)
    except AttributeError:
        raise FloorplanError(f"a driver or gate of the group is missing: {group!r}") from None
    m56 = (group.m6, group.m5, False)
    return [driver, driver, m23, driver, driver, m4, driver, driver, driver, m56]


def _right_edge(mos):
    return finger_extent(mos.fingers, mos.length_nm)[1]


def group_slice_extent(group):
    """Width and height in nm of the cell that group_slice draws for a group."""
    if not isinstance(group, GroupSlice):
        raise FloorplanError(f"expected a GroupSlice, got {group!r}")
    _whole(group.units, "units", 1)
    if not isinstance(group.unit, Mim):
        raise FloorplanError(f"group unit: expected a Mim, got {group.unit!r}")
    columns = _columns(group)
    for n, p, _ in columns:
        if not (isinstance(n, Mos) and isinstance(p, Mos)):
            raise FloorplanError(f"group device: expected a Mos, got {n!r} and {p!r}")

    # Place the columns as group_slice does
    right = 0
    origins = []
    for n, p, strap in columns:
        x = snap(right + COLUMN_GAP + column_reach(n, p))
        origins.append(x)
        right = x + max(_right_edge(n), _right_edge(p))
        if strap:
            right += ROUTE_GAP + ROUTE

    # Find the left edge at the first gate route or its well
    n, p, _ = columns[0]
    gate_left = origins[0] - column_reach(n, p)
    well_left = origins[0] + finger_extent(p.fingers, p.length_nm)[0] - WELL_ENCLOSURE
    left = min(gate_left, well_left)

    # Stack the row between the vss rail and the shared well
    top = slice_top(group)
    row_bottom = -RAIL_DEPTH
    tap_well = top + RAIL_DEPTH - (TAP_RAIL - TAP_DIFF) // 2 + WELL_ENCLOSURE
    row_top = max(top + RAIL_DEPTH + WELL_OVER_RAIL, tap_well)

    # Centre the units on the bottom-plate bus beyond the last column
    switches = (group.m23.n, group.m4.n, group.m6)
    bus_y0 = max(mos.finger_nm for mos in switches) + STRIP_GAP + STRIP + DRAIN_BUS_GAP
    bus_cy = snap((2 * bus_y0 + BAND) // 2)
    width, height = footprint_nm(group.unit)
    pitch = unit_pitch_nm(group.unit)[0]
    unit_x = right + COLUMN_GAP + CAPM_TO_OTHER_MET3_NM
    unit_y = snap(bus_cy - height // 2)
    units_right = unit_x + (group.units - 1) * pitch + width

    bottom = min(row_bottom, unit_y)
    upper = max(row_top, unit_y + height)
    return units_right - left, upper - bottom


def array_extent(units, mim, ring=1):
    """Width and height in nm, columns and rows of a unit array with its dummy rings.

    The units fill the most nearly square grid. The columns and rows returned
    are those of the units alone, without the rings.
    """
    _whole(units, "units", 1)
    _whole(ring, "ring", 0)
    if not isinstance(mim, Mim):
        raise FloorplanError(f"expected a Mim, got {mim!r}")
    columns = math.isqrt(units)
    if columns * columns < units:
        columns += 1
    rows = -(-units // columns)

    # Leave out the spacing after the last slot in each direction
    pitch_x, pitch_y = unit_pitch_nm(mim)
    width = (columns + 2 * ring) * pitch_x - FOOTPRINT_SPACING_NM
    height = (rows + 2 * ring) * pitch_y - FOOTPRINT_SPACING_NM
    return width, height, columns, rows


def ring_area(width_nm, height_nm, ring_nm, gap_nm):
    """Area in um2 that a guard ring adds around a rectangle, its gap included."""
    for name, value in (("width_nm", width_nm), ("height_nm", height_nm),
                        ("ring_nm", ring_nm), ("gap_nm", gap_nm)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise FloorplanError(f"{name}: expected a length in nm, got {value!r}")
        if not math.isfinite(value) or value < 0:
            raise FloorplanError(f"{name}: must be finite and not negative, got {value!r}")
        if value == 0 and name != "gap_nm":
            raise FloorplanError(f"{name}: must be positive")
    reach = 2 * (ring_nm + gap_nm)
    outer = (width_nm + reach) * (height_nm + reach)
    return (outer - width_nm * height_nm) / 1e6

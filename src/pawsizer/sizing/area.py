"""Block area from the layout's pitch model"""

import math
from dataclasses import dataclass

from ..layout.floorplan import ring_area
from ..layout.mim import FOOTPRINT_SPACING_NM, unit_pitch_nm

# Guard ring of tap, local interconnect and metal1, and its gap to the outer dummies
RING_NM = 500
RING_GAP_NM = 1000


@dataclass(frozen=True)
class Area:
    """Predicted area in um2, line by line of the budget."""

    columns: int
    rows: int
    units: int
    dummies: int
    width_um: float
    height_um: float
    arrays: float
    guard_ring: float
    switches: float

    @property
    def total(self):
        return self.arrays + self.guard_ring + self.switches


def arrays_extent(array, ring=1):
    """Width and height in nm of the two arrays side by side inside their dummy ring.

    Each side holds its MSB and LSB units, the termination unit and the bridge on the
    unit pitch. The bridge is a little larger than a unit, and its excess widens the row.
    """
    slots = array.msb_units + array.lsb_units + 1
    pitch_x, pitch_y = unit_pitch_nm(array.unit)
    bridge_x, bridge_y = unit_pitch_nm(array.bridge)

    def extent(columns):
        rows = math.ceil(slots / columns)
        width = ((2 * columns + 2 * ring) * pitch_x - FOOTPRINT_SPACING_NM
                 + 2 * max(0, bridge_x - pitch_x))
        height = (rows + 2 * ring) * pitch_y - FOOTPRINT_SPACING_NM + max(0, bridge_y - pitch_y)
        return width, height, columns, rows

    # Take the column count of least area, the squarer block on a tie
    shapes = [extent(columns) for columns in range(1, slots + 1)]
    return min(shapes, key=lambda shape: (shape[0] * shape[1],
                                          abs(math.log(shape[0] / shape[1]))))


def predict(array, budget):
    """Arrays and guard ring from the pitch model, the switch bank from its budget line."""
    width, height, columns, rows = arrays_extent(array)
    units = 2 * (array.msb_units + array.lsb_units + 1)
    dummies = (2 * columns + 2) * (rows + 2) - units
    return Area(columns=columns, rows=rows, units=units, dummies=dummies,
                width_um=width / 1000, height_um=height / 1000,
                arrays=width * height / 1e6,
                guard_ring=ring_area(width, height, RING_NM, RING_GAP_NM),
                switches=budget.switches)

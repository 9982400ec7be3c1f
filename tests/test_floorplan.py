"""Layout area model"""

import math
from dataclasses import replace
from pathlib import Path

import pytest

from pawsizer.cells import Inverter, Mim, Mos, Tgate, load_cells
from pawsizer.layout.cells import group_slice, slice_top
from pawsizer.layout.floorplan import (FloorplanError, array_extent, group_slice_extent,
                                       ring_area)
from pawsizer.layout.mim import FOOTPRINT_SPACING_NM
from pawsizer.sizing.saved import sized_cells
from pawsizer.spec import load_spec

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Bounding box of the first-cut group_slice GDS, as sign-off reports it. It is 85 nm
# taller than the painted shapes because Magic writes the psdm implant 125 nm around
# the substrate tap, below the vss rail.
SIGNOFF_GROUP_SLICE_UM2 = 376.64505


def first_cut():
    return load_cells(CASES / "first_cut.toml").group_slice


def small_group():
    """The 2-unit group of a sizing, with floor devices and the minimum inverter."""
    return sized_cells(load_spec(ROOT / "specs" / "frontend12.toml"),
                       CASES / "sizing_small.json").group_slice


def floor_group():
    """Every switch one finger at the 0.42 um floor, which raises the row above its columns."""
    return sized_cells(load_spec(ROOT / "specs" / "frontend12.toml"),
                       CASES / "sizing_floor.json").group_slice


def wide_group():
    """More and narrower M2/M3 fingers, a PMOS M4 at L = 0.5 um and three 6 x 5 um units."""
    group = first_cut()
    return replace(group,
                   m23=Tgate(Mos.from_um("n", 8, 1.5), Mos.from_um("p", 11, 3.0)),
                   m4=Tgate(Mos.from_um("n", 3, 1.0), Mos.from_um("p", 2, 2.0, length_um=0.5)),
                   unit=Mim.from_um(6, 5), units=3)


def tall_group():
    """A large M6 that sets the bus, a two-finger driver and one 3 x 14 um unit."""
    group = first_cut()
    return replace(group,
                   m6=Mos.from_um("n", 5, 3.0), m5=Mos.from_um("p", 3, 2.0),
                   driver=Inverter(Mos.from_um("n", 2, 0.84), Mos.from_um("p", 2, 2.0)),
                   unit=Mim.from_um(3, 14), units=1)


def bounding_box(tcl):
    """Bounding box in nm of every painted rectangle of a Magic script."""
    boxes = []
    box = None
    for line in tcl.lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "box":
            assert len(words) == 5 and all(word.endswith("um") for word in words[1:]), line
            box = [round(float(word[:-2]) * 1000) for word in words[1:]]
        elif words[0] == "paint":
            assert box is not None, f"paint before any box: {line}"
            boxes.append(box)
    assert boxes, f"{tcl.cell}: nothing painted"
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def test_bounding_box_reader():
    print("the box reader takes the extremes over paints only")
    from pawsizer.layout.magic import Tcl
    tcl = Tcl("scratch")
    tcl.paint("metal1", 0, 0, 1000, 500)
    tcl.paint("metal2", -200, 100, 300, 2000)
    tcl.label("a", "metal1", -5000, -5000, 5000, 5000)
    assert bounding_box(tcl) == (-200, 0, 1000, 2000)

    print("a script that paints nothing must fail")
    with pytest.raises(AssertionError):
        bounding_box(Tcl("empty"))


@pytest.mark.parametrize("make", [first_cut, wide_group, tall_group, small_group, floor_group])
def test_group_slice_extent_against_tcl(make):
    group = make()
    width, height = group_slice_extent(group)
    x0, y0, x1, y1 = bounding_box(group_slice(group))
    drawn = (x1 - x0) * (y1 - y0) / 1e6
    model = width * height / 1e6
    print(f"{make.__name__}: model {width} x {height} nm ({model:.4f} um2), "
          f"painted {x1 - x0} x {y1 - y0} nm ({drawn:.4f} um2)")
    assert abs(model - drawn) <= 0.01 * drawn


def floor_switches(driver):
    n, p = Mos.from_um("n", 1, 0.42), Mos.from_um("p", 1, 0.42)
    return replace(first_cut(), m23=Tgate(n, p), m4=Tgate(n, p), m5=p, m6=n, driver=driver)


MINIMUM = Inverter(Mos.from_um("n", 1, 0.42), Mos.from_um("p", 1, 0.84))
FIRST_CUT_DRIVER = Inverter(Mos.from_um("n", 1, 1.0), Mos.from_um("p", 1, 2.0))


@pytest.mark.parametrize("name, make, top", [
    # M23 column: 2 + 4 um and 1.38 um of strips and buses
    ("first cut", first_cut, 7380),
    # M5 landing from the driver drain bus: 0.84 + 0.52 + 0.34 um, 0.2 um gap, and the
    # jog over the driver NMOS drain bus: 0.42 + 0.52 + 0.34 um
    ("floor switches, minimum driver", lambda: floor_switches(MINIMUM), 3180),
    # The same with the 1 um / 2 um driver: 2.86 + 0.2 + 1.86 um
    ("floor switches, first-cut driver", lambda: floor_switches(FIRST_CUT_DRIVER), 4920),
    # Well over the deepest PMOS (4 um + 0.86 um), 0.34 um to the widest NMOS of 5 um
    ("wide M6", lambda: replace(first_cut(), m6=Mos.from_um("n", 1, 5.0),
                                m5=Mos.from_um("p", 1, 0.42)), 10200),
    ("wide M4 NMOS", lambda: replace(first_cut(), m4=Tgate(Mos.from_um("n", 1, 5.0),
                                                           Mos.from_um("p", 1, 0.42))), 10200),
])
def test_slice_top_by_hand(name, make, top):
    found = slice_top(make())
    print(f"{name}: PMOS origin {found} nm, by hand {top} nm")
    assert found == top


def test_first_cut_against_signoff():
    width, height = group_slice_extent(first_cut())
    model = width * height / 1e6
    error = (model - SIGNOFF_GROUP_SLICE_UM2) / SIGNOFF_GROUP_SLICE_UM2
    print(f"first-cut group_slice: model {model:.5f} um2, sign-off GDS box "
          f"{SIGNOFF_GROUP_SLICE_UM2} um2, {100 * error:+.2f} %")
    assert abs(error) <= 0.05


def test_unit_count_widens_the_slice():
    print("each further unit adds one unit pitch to the width and nothing to the height")
    group = first_cut()
    two = group_slice_extent(group)
    three = group_slice_extent(replace(group, units=3))
    one = group_slice_extent(replace(group, units=1))
    print(f"  1, 2, 3 units: {one}, {two}, {three}")
    assert three[0] - two[0] == two[0] - one[0] == 5745
    assert one[1] == two[1] == three[1]


@pytest.mark.parametrize("group", [
    None, "group_slice", replace(first_cut(), units=0), replace(first_cut(), units=2.0),
    replace(first_cut(), m5=None), replace(first_cut(), m23=None),
    replace(first_cut(), unit=(4, 4))])
def test_group_slice_extent_refused(group):
    print(f"the extent of {str(group)[:60]!r} must be refused")
    with pytest.raises(FloorplanError):
        group_slice_extent(group)


@pytest.mark.parametrize("units, ring, w_um, l_um, slots, grid", [
    (4, 1, 4, 4, (4, 4), (2, 2)),
    (5, 1, 4, 4, (5, 4), (3, 2)),
    (1, 0, 4, 4, (1, 1), (1, 1)),
    (2, 0, 4, 4, (2, 1), (2, 1)),
    (9, 1, 6, 5, (5, 5), (3, 3)),
    (10, 1, 6, 5, (6, 5), (4, 3)),
    (13, 2, 6, 5, (8, 8), (4, 4))])
def test_array_extent_by_hand(units, ring, w_um, l_um, slots, grid):
    pitch = {(4, 4): (5745, 5480), (6, 5): (7745, 6480)}[(w_um, l_um)]
    width = slots[0] * pitch[0] - 1200
    height = slots[1] * pitch[1] - 1200
    found = array_extent(units, Mim.from_um(w_um, l_um), ring)
    print(f"{units} units of {w_um} x {l_um} um, {ring} ring: {found}, "
          f"expected {width} x {height} nm on {grid[0]} x {grid[1]}")
    assert FOOTPRINT_SPACING_NM == 1200
    assert found == (width, height, *grid)


def test_single_unit_is_its_footprint():
    print("one unit without a ring is the 4545 x 4280 nm footprint of a 4 x 4 um unit")
    assert array_extent(1, Mim.from_um(4, 4), ring=0)[:2] == (4545, 4280)


@pytest.mark.parametrize("units, mim, ring", [
    (0, Mim.from_um(4, 4), 1), (-1, Mim.from_um(4, 4), 1), (4.0, Mim.from_um(4, 4), 1),
    (True, Mim.from_um(4, 4), 1), (4, Mim.from_um(4, 4), -1), (4, Mim.from_um(4, 4), 1.5),
    (4, None, 1), (4, (4, 4), 1)])
def test_array_extent_refused(units, mim, ring):
    print(f"an array of {units!r} units of {mim!r} with {ring!r} rings must be refused")
    with pytest.raises(FloorplanError):
        array_extent(units, mim, ring)


@pytest.mark.parametrize("width, height, ring, gap, area", [
    (10000, 20000, 500, 1000, 99.0),
    (10000, 20000, 500, 0, 31.0),
    (20000, 10000, 500, 1000, 99.0),
    (5000, 5000, 1000, 250, 31.25)])
def test_ring_area_by_hand(width, height, ring, gap, area):
    found = ring_area(width, height, ring, gap)
    print(f"ring of {ring} nm at {gap} nm around {width} x {height} nm: "
          f"{found} um2, expected {area} um2")
    assert found == pytest.approx(area, rel=1e-12)


@pytest.mark.parametrize("values", [
    (0, 1000, 500, 100), (1000, -1, 500, 100), (1000, 1000, 0, 100),
    (1000, 1000, 500, -1), (math.nan, 1000, 500, 100), (1000, math.inf, 500, 100),
    (1000, 1000, "500", 100), (1000, 1000, 500, None), (True, 1000, 500, 100)])
def test_ring_area_refused(values):
    print(f"ring_area{values!r} must be refused")
    with pytest.raises(FloorplanError):
        ring_area(*values)

"""MOS finger arrays painted from Magic's layers"""

from dataclasses import dataclass

from ..cells import GRID_NM

# Finger geometry in nm, taken from the kit's device generator at L = 0.15 um
CONTACT = 170
GATE_OFFSET = 165
DIFF_BEYOND_CONTACT = 60
CONTACT_INSET = 60
LI_BEYOND_CONTACT = 80
STRIPE = 230
GATE_EXTENSION = 130

# Gate strip above the diffusion, far enough for the PMOS contact rule
STRIP_GAP = 160
STRIP = 330
POLY_CONTACT_INSET = 80
POLY_END = 50
PAD_BEYOND_CONTACT = 60

# Buses and taps
BUS = 340
BUS_GAP = 140
DRAIN_BUS_GAP = 30
TAP_GAP = 180
TAP_DIFF = 260
TAP_RAIL = 340
TAP_CONTACT_END = 120
WELL_ENCLOSURE = 180


@dataclass
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def flipped(self):
        return Rect(self.x0, -self.y1, self.x1, -self.y0)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))

    @property
    def cx(self):
        return (self.x0 + self.x1) // 2 // 5 * 5

    @property
    def cy(self):
        return (self.y0 + self.y1) // 2 // 5 * 5

    def tuple(self):
        return (self.x0, self.y0, self.x1, self.y1)


@dataclass
class Array:
    """Where a painted finger array puts its terminals."""

    source: Rect
    drain: Rect
    gate: Rect
    rail: Rect
    box: Rect


class _Painter:
    """Paints into a Tcl script with an offset and an optional mirror in y."""

    def __init__(self, tcl, x, y, flip):
        self.tcl, self.x, self.y, self.flip = tcl, x, y, flip

    def place(self, rect):
        if self.flip:
            rect = rect.flipped()
        return rect.moved(self.x, self.y)

    def paint(self, layer, rect):
        self.tcl.paint(layer, *self.place(rect).tuple())


def pitch(length_nm):
    """Finger pitch, which keeps the contact to gate spacing at every length."""
    return 2 * GATE_OFFSET + length_nm


def column_x(k, length_nm):
    return k * pitch(length_nm)


def array_extent(fingers, length_nm):
    """Left and right edge of the diffusion of a finger array."""
    edge = CONTACT // 2 + DIFF_BEYOND_CONTACT
    return -edge, column_x(fingers, length_nm) + edge


def gate_pad_y(width_nm):
    """Bottom and top of the gate pad over a diffusion of the given width."""
    contact_y0 = width_nm + STRIP_GAP + POLY_CONTACT_INSET
    return contact_y0 - PAD_BEYOND_CONTACT, contact_y0 + CONTACT + PAD_BEYOND_CONTACT


def drain_bus_y(width_nm):
    """Bottom and top of the drain bus over a diffusion of the given width."""
    bottom = width_nm + STRIP_GAP + STRIP + DRAIN_BUS_GAP
    return bottom, bottom + BUS


def interior_diffusion_um(mos):
    """Area (um2) and perimeter (um) of one source or drain side of an inner finger.

    Magic gives each of the two gates beside a shared column half of the
    diffusion between them, so this is what it extracts as as/ps and ad/pd.
    """
    between = pitch(mos.length_nm) - mos.length_nm
    area = mos.finger_nm * between / 2 / 1e6
    perimeter = (mos.finger_nm + between) / 1000
    return area, perimeter


def paint_array(tcl, mos, x=0, y=0, flip=False, source_on_rail=False):
    """Paint a finger array with column 0 at x and the diffusion bottom at y.

    Even columns are sources and odd columns drains. The gate strip, the
    drain bus and the gate pad lie above the diffusion, the source bus and
    the tap rail below it; flip mirrors all of that about y.
    """
    paint = _Painter(tcl, x, y, flip)
    width = mos.finger_nm
    fingers = mos.fingers
    length = mos.length_nm
    n = mos.kind == "n"
    diff, contact = ("ndiff", "ndiffc") if n else ("pdiff", "pdiffc")
    tap, tap_contact = ("psubdiff", "psubdiffcont") if n else ("nsubdiff", "nsubdiffcont")
    left, right = array_extent(fingers, length)
    half = CONTACT // 2

    # Paint the diffusion and gates
    paint.paint(diff, Rect(left, 0, right, width))
    strip_y0 = width + STRIP_GAP
    strip_y1 = strip_y0 + STRIP
    for k in range(fingers):
        gate_x = column_x(k, length) + GATE_OFFSET
        paint.paint("poly", Rect(gate_x, -GATE_EXTENSION, gate_x + length, strip_y0))

    # Join the gates in a strip with a contact over every finger
    first_center = (GATE_OFFSET + length // 2) // GRID_NM * GRID_NM
    last_center = column_x(fingers - 1, length) + first_center
    paint.paint("poly", Rect(first_center - half - POLY_END, strip_y0,
                             last_center + half + POLY_END, strip_y1))
    contact_y0 = strip_y0 + POLY_CONTACT_INSET
    contact_y1 = contact_y0 + CONTACT
    for k in range(fingers):
        center = column_x(k, length) + first_center
        paint.paint("polycont", Rect(center - half, contact_y0, center + half, contact_y1))
    paint.paint("locali", Rect(-half - LI_BEYOND_CONTACT, contact_y0,
                               last_center + half + LI_BEYOND_CONTACT, contact_y1))

    # Put the gate pad over column 0, which carries a source and stops at the diffusion
    paint.paint("viali", Rect(-half, contact_y0, half, contact_y1))
    pad_y0, pad_y1 = gate_pad_y(width)
    gate = Rect(-STRIPE // 2, pad_y0, STRIPE // 2, pad_y1)
    paint.paint("metal1", gate)

    # Contact the source and drain columns
    drain_y0, drain_y1 = drain_bus_y(width)
    source_y1 = -BUS_GAP
    source_y0 = source_y1 - BUS
    for k in range(fingers + 1):
        center = column_x(k, length)
        body = Rect(center - half, CONTACT_INSET, center + half, width - CONTACT_INSET)
        paint.paint(contact, body)
        paint.paint("locali", Rect(center - half, body.y0 - LI_BEYOND_CONTACT,
                                   center + half, body.y1 + LI_BEYOND_CONTACT))
        paint.paint("viali", body)
        if k % 2:
            paint.paint("metal1", Rect(center - STRIPE // 2, 0, center + STRIPE // 2, drain_y1))
        else:
            paint.paint("metal1", Rect(center - STRIPE // 2, source_y0, center + STRIPE // 2, width))

    # Collect the drains and sources
    drain = Rect(column_x(1, length) - STRIPE // 2, drain_y0,
                 column_x(fingers if fingers % 2 else fingers - 1, length) + STRIPE // 2,
                 drain_y1)
    paint.paint("metal1", drain)
    source = Rect(-STRIPE // 2, source_y0,
                  column_x(fingers if fingers % 2 == 0 else fingers - 1, length) + STRIPE // 2,
                  source_y1)

    # Tap the body under the source bus, merged with it when the source is the rail
    paint.paint("metal1", source)
    rail_y1 = source_y0 - TAP_GAP
    if source_on_rail:
        paint.paint("metal1", Rect(left, rail_y1, right, source_y0))
    rail_y0 = rail_y1 - TAP_RAIL
    tap_y0 = rail_y0 + (TAP_RAIL - TAP_DIFF) // 2
    tap_rect = Rect(left, tap_y0, right, tap_y0 + TAP_DIFF)
    paint.paint(tap, tap_rect)
    tap_contact_rect = Rect(left + TAP_CONTACT_END, tap_y0 + 45,
                            right - TAP_CONTACT_END, tap_y0 + 45 + CONTACT)
    paint.paint(tap_contact, tap_contact_rect)
    paint.paint("viali", tap_contact_rect)
    paint.paint("locali", Rect(tap_contact_rect.x0 - LI_BEYOND_CONTACT, tap_contact_rect.y0,
                               tap_contact_rect.x1 + LI_BEYOND_CONTACT, tap_contact_rect.y1))
    rail = Rect(left, rail_y0, right, rail_y1)
    paint.paint("metal1", rail)
    if source_on_rail:
        source = rail.union(source)

    # Wrap the PMOS in its well
    box = Rect(left, rail_y0, right, drain_y1)
    if not n:
        paint.paint("nwell", Rect(left - WELL_ENCLOSURE, tap_rect.y0 - WELL_ENCLOSURE,
                                  right + WELL_ENCLOSURE, width + WELL_ENCLOSURE))
        box = box.union(Rect(left - WELL_ENCLOSURE, tap_rect.y0 - WELL_ENCLOSURE,
                             right + WELL_ENCLOSURE, drain_y1))

    return Array(source=paint.place(source), drain=paint.place(drain),
                 gate=paint.place(gate), rail=paint.place(rail), box=paint.place(box))

"""Cell layouts"""

from .magic import Tcl
from .mim import CAPM_TO_OTHER_MET3_NM, draw_unit, footprint_nm, unit_pitch_nm
from .mos import (Rect, paint_array, array_extent, drain_bus_y, gate_pad_y, STRIP_GAP, STRIP,
                  DRAIN_BUS_GAP, BUS)

ROUTE = 340
ROUTE_GAP = 300
GATE_REACH = 800


def stack_offset(n, p):
    """Diffusion bottom of a flipped PMOS whose drain bus lies on the NMOS one."""
    reach = STRIP_GAP + STRIP + DRAIN_BUS_GAP
    return n.finger_nm + p.finger_nm + 2 * reach + BUS


def gate_route(tcl, gate, left):
    """Run a gate pad out to the left edge on metal1."""
    route = Rect(left, gate.y0, gate.x1, gate.y1)
    tcl.paint("metal1", *route.tuple())
    return route


def label(tcl, name, layer, rect, use=None):
    tcl.label(name, layer, *rect.tuple(), use=use)


def pair(tcl, n, p, source_on_rail):
    """NMOS at the bottom and a flipped PMOS above, drains on one bus."""
    nmos = paint_array(tcl, n, 0, 0, source_on_rail=source_on_rail)
    pmos = paint_array(tcl, p, 0, stack_offset(n, p), flip=True,
                       source_on_rail=source_on_rail)
    drain = nmos.drain.union(pmos.drain)
    tcl.paint("metal1", *drain.tuple())
    return nmos, pmos, drain


def tgate(gate, name="tgate"):
    tcl = Tcl(name)
    nmos, pmos, drain = pair(tcl, gate.n, gate.p, source_on_rail=False)
    n_left, n_right = array_extent(gate.n.fingers, gate.n.length_nm)
    p_left, p_right = array_extent(gate.p.fingers, gate.p.length_nm)
    left = min(n_left, p_left) - GATE_REACH
    right = max(n_right, p_right) + ROUTE_GAP

    # Join the sources on the right
    strap = Rect(right, nmos.source.y0, right + ROUTE, pmos.source.y1)
    tcl.paint("metal1", *strap.tuple())
    tcl.paint("metal1", *Rect(nmos.source.x0, nmos.source.y0, right, nmos.source.y1).tuple())
    tcl.paint("metal1", *Rect(pmos.source.x0, pmos.source.y0, right, pmos.source.y1).tuple())

    # Run the gates to the left edge
    gn = gate_route(tcl, nmos.gate, left)
    gp = gate_route(tcl, pmos.gate, left)

    label(tcl, "a", "metal1", strap)
    label(tcl, "b", "metal1", drain)
    label(tcl, "gn", "metal1", gn, use="signal")
    label(tcl, "gp", "metal1", gp, use="signal")
    label(tcl, "vdd", "metal1", pmos.rail, use="power")
    label(tcl, "vss", "metal1", nmos.rail, use="ground")
    return tcl


def single(mos, name, rail_name):
    tcl = Tcl(name)
    array = paint_array(tcl, mos, 0, 0)
    left = array_extent(mos.fingers, mos.length_nm)[0] - GATE_REACH
    gate = gate_route(tcl, array.gate, left)
    label(tcl, "a", "metal1", array.source)
    label(tcl, "b", "metal1", array.drain)
    label(tcl, "g", "metal1", gate, use="signal")
    label(tcl, rail_name, "metal1", array.rail,
          use="ground" if rail_name == "vss" else "power")
    return tcl


def nswitch(mos):
    return single(mos, "nswitch", "vss")


def pswitch(mos):
    return single(mos, "pswitch", "vdd")


def inverter(inv):
    tcl = Tcl("inverter")
    nmos, pmos, drain = pair(tcl, inv.n, inv.p, source_on_rail=True)

    # Tie the gates over column 0
    joined = nmos.gate.union(pmos.gate)
    tcl.paint("metal1", *joined.tuple())

    label(tcl, "in", "metal1", joined, use="signal")
    label(tcl, "out", "metal1", drain, use="signal")
    label(tcl, "vdd", "metal1", pmos.rail, use="power")
    label(tcl, "vss", "metal1", nmos.rail, use="ground")
    return tcl


# Group slice floorplan
COLUMN_GAP = 700
BAND = 340
VIA_PAD = 340

# Magic's via types carry their metal enclosure, so they are drawn larger than the cut
VIA1 = 260
VIA2 = 280


VIA1_PAD = 320
VIA2_PAD = 400

# Shared well of the slice, above the vdd rail
WELL_OVER_RAIL = 200

# Least metal1 gap between a PMOS gate landing and the NMOS gate jog below it
LANDING_GAP = 200

# Nwell to N+ diffusion spacing, which the shared well must keep from every NMOS
WELL_TO_NDIFF = 340


def square(tcl, layer, x, y, size):
    tcl.paint(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def via1(tcl, x, y):
    square(tcl, "metal1", x, y, VIA1_PAD)
    square(tcl, "via1", x, y, VIA1)
    square(tcl, "metal2", x, y, VIA1_PAD)


def via_stack(tcl, x, y, top):
    """Drop a stack of vias centred at x, y from metal1 up to the named metal."""
    via1(tcl, x, y)
    square(tcl, "metal2", x, y, VIA2_PAD)
    square(tcl, "via2", x, y, VIA2)
    square(tcl, "metal3", x, y, VIA2_PAD)


class Column:
    """One switch or driver column: NMOS below, a flipped PMOS above."""

    def __init__(self, tcl, n, p, x, top, source_on_rail=False, strap=False):
        self.nmos = paint_array(tcl, n, x, 0, source_on_rail=source_on_rail) if n else None
        self.pmos = (paint_array(tcl, p, x, top, flip=True, source_on_rail=source_on_rail)
                     if p else None)
        arrays = [a for a in (self.nmos, self.pmos) if a]
        self.drain = arrays[0].drain
        for array in arrays[1:]:
            self.drain = self.drain.union(array.drain)
        tcl.paint("metal1", *self.drain.tuple())
        edges = [array_extent(d.fingers, d.length_nm) for d in (n, p) if d]
        self.left = x + min(edge[0] for edge in edges) - GATE_REACH
        self.right = x + max(edge[1] for edge in edges)
        self.strap = None
        if strap:
            x0 = self.right + ROUTE_GAP
            self.strap = Rect(x0, self.nmos.source.y0, x0 + ROUTE, self.pmos.source.y1)
            tcl.paint("metal1", *self.strap.tuple())
            for array in (self.nmos, self.pmos):
                tcl.paint("metal1", *Rect(array.source.x0, array.source.y0,
                                          x0, array.source.y1).tuple())
            self.right = self.strap.x1
        self.gn = gate_route(tcl, self.nmos.gate, self.left) if n else None
        self.gp = gate_route(tcl, self.pmos.gate, self.left) if p else None
        self.x = x


def column_reach(n, p):
    return -min(array_extent(d.fingers, d.length_nm)[0] for d in (n, p) if d) + GATE_REACH


def slice_top(group):
    """Origin of the flipped PMOS row of a group slice.

    The tallest column sets it, unless a PMOS gate landing would come too close
    to the jog that feeds the NMOS gate under it, or the shared well to an NMOS.
    """
    inv = group.driver
    columns = [(inv.n, inv.p), (group.m23.n, group.m23.p), (group.m4.n, group.m4.p),
               (group.m6, group.m5)]
    top = max(stack_offset(n, p) for n, p in columns)

    # Keep each PMOS gate landing clear of its NMOS gate jog
    jog_floor = drain_bus_y(inv.n.finger_nm)[0] + BAND
    strap_depth = gate_pad_y(inv.p.finger_nm)[0] + BAND
    drain_depth = drain_bus_y(inv.p.finger_nm)[0] + BAND
    for n, p, depth in ((group.m23.n, group.m23.p, strap_depth),
                        (group.m4.n, group.m4.p, strap_depth),
                        (group.m6, group.m5, drain_depth)):
        landing = max(gate_pad_y(p.finger_nm)[1], depth)
        jog = max(gate_pad_y(n.finger_nm)[1], jog_floor)
        top = max(top, landing + LANDING_GAP + jog)

    # Keep the well off every NMOS diffusion
    deepest = max(drain_bus_y(p.finger_nm)[1] for _, p in columns)
    widest = max(n.finger_nm for n, _ in columns)
    return max(top, deepest + WELL_TO_NDIFF + widest)


def group_slice(group):
    tcl = Tcl("group_slice")
    inv = group.driver
    top = slice_top(group)

    # Place the columns from left to right
    order = ["B1", "B2", "M23", "B3", "B4", "M4", "B5", "B6", "B7", "M56"]
    shapes = {"B": (inv.n, inv.p, True, False), "M23": (group.m23.n, group.m23.p, False, True),
              "M4": (group.m4.n, group.m4.p, False, True), "M56": (group.m6, group.m5, False, False)}
    columns = {}
    right = 0
    for name in order:
        n, p, on_rail, strap = shapes["B" if name.startswith("B") else name]
        x = right + COLUMN_GAP + column_reach(n, p)
        x = x // 5 * 5
        columns[name] = Column(tcl, n, p, x, top, source_on_rail=on_rail, strap=strap)
        right = columns[name].right

    # Tie each driver's gates over column 0
    for name in order:
        if name.startswith("B"):
            column = columns[name]
            column.input = column.nmos.gate.union(column.pmos.gate)
            tcl.paint("metal1", *column.input.tuple())

    # Chain B1 to B2, B3 to B4, B6 to B7 on metal1 across the middle of the driver drains
    drain = columns["B1"].drain
    band_y = (drain.y0 + drain.y1 - BAND) // 2 // 5 * 5
    chains = {}
    for source, sink in (("B1", "B2"), ("B3", "B4"), ("B6", "B7")):
        chains[sink] = Rect(columns[source].drain.x0, band_y, columns[sink].input.x1,
                            band_y + BAND)
        tcl.paint("metal1", *chains[sink].tuple())

    # Drive a gate band of the next column from a driver's drain
    def jog(driver, gate):
        region = Rect(columns[driver].drain.x0, min(gate.y0, columns[driver].drain.y0),
                      gate.x0 + ROUTE, max(gate.y1, columns[driver].drain.y0 + BAND))
        tcl.paint("metal1", *region.tuple())

    jog("B2", columns["M23"].gn)
    jog("B4", columns["M4"].gn)
    jog("B7", columns["M56"].gn)

    # Carry a driver node over the columns between on metal2 and land it on a PMOS gate route.
    # The band stays on the node's metal1 and as near the gate as it can, and the landing
    # spans from the band to the gate, which may lie above or below it.
    def carry(node, gate, chain=None):
        y0 = min(max(gate.y0, node.y0), node.y1 - BAND)
        landing = Rect(gate.x0, min(y0, gate.y0), gate.x0 + ROUTE, max(y0 + BAND, gate.y1))
        tcl.paint("metal1", *landing.tuple())
        tcl.paint("metal2", node.cx - VIA_PAD // 2, y0, landing.x1, y0 + BAND)
        for x in (node.cx, landing.cx):
            via1(tcl, x, y0 + BAND // 2)

        # Fill the strap out to the via pad's width up to the chain band, because the
        # pad is wider than the strap and would leave a metal1 notch beside the band
        if chain:
            pad = Rect(node.cx - VIA1_PAD // 2, y0 + (BAND - VIA1_PAD) // 2,
                       node.cx + VIA1_PAD // 2, y0 + (BAND + VIA1_PAD) // 2)
            tcl.paint("metal1", pad.x0, min(pad.y0, chain.y0), pad.x1, max(pad.y1, chain.y1))

    carry(columns["B2"].input, columns["M23"].gp, chains["B2"])
    carry(columns["B4"].input, columns["M4"].gp, chains["B4"])
    carry(columns["B5"].drain, columns["M56"].gp)

    # Lift every switch drain to the bottom-plate bus on metal3
    drains = [columns[name].drain for name in ("M23", "M4", "M56")]
    bus_y0 = max(d.y0 for d in drains)
    bus = Rect(drains[0].x0, bus_y0, right + COLUMN_GAP, bus_y0 + BAND)
    for drain in drains:
        via_stack(tcl, drain.cx, bus_y0 + BAND // 2, "metal3")
    tcl.paint("metal3", *bus.tuple())

    # Join the rails and draw one well over every column
    first, last = columns[order[0]], columns[order[-1]]
    vss = Rect(first.nmos.rail.x0, first.nmos.rail.y0, last.nmos.rail.x1, first.nmos.rail.y1)
    vdd = Rect(first.pmos.rail.x0, first.pmos.rail.y0, last.pmos.rail.x1, first.pmos.rail.y1)
    tcl.paint("metal1", *vss.tuple())
    tcl.paint("metal1", *vdd.tuple())
    well_bottom = min(c.pmos.box.y0 for c in columns.values())
    tcl.paint("nwell", first.pmos.box.x0, well_bottom, last.pmos.box.x1,
              vdd.y1 + WELL_OVER_RAIL)

    # Place the unit capacitors beside the switches
    width, height = footprint_nm(group.unit)
    pitch = unit_pitch_nm(group.unit)[0]
    unit_x = bus.x1 + CAPM_TO_OTHER_MET3_NM
    unit_y = (bus.cy - height // 2) // 5 * 5
    units = [draw_unit(tcl, group.unit, unit_x + k * pitch, unit_y) for k in range(group.units)]

    # Join the bottom plates on metal2 from the end of the bus, which keeps its distance
    # from the capm because Magic counts a joined met3 bus as unrelated metal
    pads = [unit["bot"] for unit in units]
    end_x = bus.x1 - VIA2_PAD // 2
    square(tcl, "metal2", end_x, bus.cy, VIA2_PAD)
    square(tcl, "via2", end_x, bus.cy, VIA2)
    tcl.paint("metal2", end_x, pads[0][1], pads[-1][2], pads[0][3])
    plates = [unit["top"] for unit in units]
    middle = (plates[0][1] + plates[0][3]) // 2 // 5 * 5
    top_strap = Rect(plates[0][0], middle - BAND, plates[-1][2], middle + BAND)
    tcl.paint("metal4", *top_strap.tuple())

    # Label the ports
    label(tcl, "top", "metal4", Rect(*plates[0]))
    label(tcl, "bot", "metal3", bus)
    label(tcl, "trk", "metal1", columns["B1"].input, use="signal")
    label(tcl, "z", "metal1", columns["B3"].input, use="signal")
    label(tcl, "up", "metal1", columns["B5"].input, use="signal")
    label(tcl, "dn", "metal1", columns["B6"].input, use="signal")
    label(tcl, "vin", "metal1", columns["M23"].strap)
    label(tcl, "vcm", "metal1", columns["M4"].strap)
    label(tcl, "vrefp", "metal1", columns["M56"].pmos.source)
    label(tcl, "vrefm", "metal1", columns["M56"].nmos.source)
    label(tcl, "vdd", "metal1", vdd, use="power")
    label(tcl, "vss", "metal1", vss, use="ground")
    return tcl

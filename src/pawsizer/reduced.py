"""Reduced instance of the front end"""

import copy
import math
from dataclasses import dataclass
from pathlib import Path

from . import ngspice
from .benches import NS, Accuracy, render
from .cells import Mim, ParameterError
from .devices.kit import corner_cards
from .frontend import assemble
from .layout.parasitics import plate_parasitics
from .measure import MeasureError, printed
from .measure import thd as thd_figures
from .netlist import render_top
from .sizing.bridge import BridgeError, split_array
from .sizing.network import GROUND, Network, NetworkError
from .sizing.saved import load_sizing, sized_cells
from .spec import load_spec

# Devices of M1 and M1L, which the reduced instance scales
SCALED = ("m1_n", "m1_p")

# Agreement of the sizing's top-node capacitance with the same network rebuilt from its
# parts; a larger gap means a sizing file that does not hang together
AGREEMENT = 1e-6

# Setting of each deck of the reduced instance, whose pairs (the deck against ten times
# tighter reltol and half the step) must agree within a tenth of the margin to -70 dBc at
# tt and ss_cold. Pairs at ss_cold, figures in dBc with CPU s beside other runs:
#   short trap 1e-3, 50 ns  -72.737 (2.2)   reference -72.710 (3.1)    0.027 dB
#   short trap 1e-3, 20 ns  -72.706 (3.8)   reference -72.707 (9.3)    0.0007 dB
#   full  trap 1e-3, 5 ns   -72.647 (102)   reference -72.498 (330)    0.149 dB
#   full  trap 1e-3, 2 ns   -72.336 (132)   reference -72.492 (373)    0.155 dB
#   full  trap 1e-3, 1 ns   -72.494 (151)   reference -72.498 (512)    0.003 dB
#   full  gear 1e-3, 1 ns   -72.523 (138)   reference -72.496 (400)    0.027 dB
# The test holds the difference of the two forms (about 0.2 dB) to a tenth of the block's
# margin (0.29 dB), so a setting must move its figure by far less than its own bound. The
# full form at 2 and 5 ns moves by 0.15 dB, in opposite directions, so it keeps 1 ns, and
# the short form takes 20 ns rather than 50 ns. With the trapezoidal rule the full form's
# pair at tt missed (-97.17 against -90.95 dBc), with the gear method it passes (-91.80
# against -91.01 dBc, within 2.1 dB).
SETTINGS = {
    ("thd", "short"): Accuracy(1e-3, 20 * NS),
    ("thd", "full"): Accuracy(1e-3, 1 * NS, "gear"),
}

# Share of the block's THD margin within which the two forms must agree
SHARE = 0.1


class ReducedError(ValueError):
    """A sizing that the reduced instance cannot be drawn from, or figures that cannot be
    compared."""


@dataclass(frozen=True)
class Scale:
    """How the reduced instance's M1 follows the block's top node.

    ratio is the reduced top node's capacitance over the block's at the nominal corner,
    and fingers holds (block, reduced) finger counts of M1's devices.
    """

    block_farads: float
    reduced_farads: float
    ratio: float
    fingers: dict

    @property
    def time_constant(self):
        """The reduced M1's time constant over the block's, with M1N setting the resistance."""
        block, reduced = self.fingers["m1_n"]
        return self.ratio * block / reduced


def _number(value, where, path):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReducedError(f"{path}: {where} is {value!r}, not a finite number")
    return float(value)


def _by_corner(data, key, corners, path):
    """A table of one figure by corner, key being a dotted path into the sizing."""
    table = data
    for part in key.split("."):
        table = table.get(part) if isinstance(table, dict) else None
    if not isinstance(table, dict):
        raise ReducedError(f"{path}: lacks {key}")
    missing = [name for name in corners if name not in table]
    if missing:
        raise ReducedError(f"{path}: {key} lacks the corner {missing[0]}")
    return {name: _number(table[name], f"{key}.{name}", path) for name in corners}


def msb_group(data, path):
    """The largest group on the top plate, which must be the only one of its size."""
    groups = data.get("groups")
    if not isinstance(groups, list) or not all(isinstance(g, dict) for g in groups):
        raise ReducedError(f"{path}: groups is not a list of tables")
    top = [group for group in groups if group.get("node") == "top"]
    if not top:
        raise ReducedError(f"{path}: no group lies on the top plate")
    for group in top:
        units = group.get("units")
        if isinstance(units, bool) or not isinstance(units, int) or units < 1:
            raise ReducedError(f"{path}: group {group.get('group')!r} has {units!r} units")
    most = max(group["units"] for group in top)
    largest = [group for group in top if group["units"] == most]
    if len(largest) != 1:
        raise ReducedError(f"{path}: {len(largest)} groups on the top plate have {most} units")
    return largest[0]


def reduced_network(units, unit, bridge, top_parasitic, lsb_parasitic):
    """The reduced array of one side: one group on the top plate, the bridge and the
    termination unit on the LSB node."""
    network = Network()
    network.drive("b0")
    network.add("b0", "top", units * unit)
    network.add("lsb", GROUND, unit)
    network.add("lsb", "top", bridge)
    network.add("top", GROUND, top_parasitic)
    network.add("lsb", GROUND, lsb_parasitic)
    return network


def parasitics(data, units, path):
    """The reduced array's top and LSB parasitics at every corner, as functions of the
    factor on M1's junctions.

    The sizing's parasitics are the top plates of the units on the node, a plate of the
    bridge and the junctions of M1 (M1L on the LSB node). The reduced node keeps its own
    units' plates and the bridge's, and the junctions are taken times the factor.
    """
    try:
        unit = Mim.from_um(data["unit"]["w_um"], data["unit"]["l_um"], "unit")
        bridge = Mim.from_um(data["bridge"]["w_um"], data["bridge"]["l_um"], "bridge")
    except (KeyError, TypeError) as missing:
        raise ReducedError(f"{path}: lacks {missing}") from None
    except ParameterError as error:
        raise ReducedError(f"{path}: {error}") from None
    unit_top, _ = plate_parasitics(unit)
    bridge_top, bridge_bottom = plate_parasitics(bridge)
    corners = list(data.get("corners") or [])
    if not corners:
        raise ReducedError(f"{path}: lacks corners")
    msb_units = data.get("msb_units")
    lsb_units = data.get("lsb_units")
    for name, value in (("msb_units", msb_units), ("lsb_units", lsb_units)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise ReducedError(f"{path}: {name} is {value!r}, not a positive count")
    on_top = sum(group["units"] for group in data["groups"] if group.get("node") == "top")
    if on_top != msb_units:
        raise ReducedError(f"{path}: msb_units is {msb_units}, but the groups on the top "
                           f"plate hold {on_top} units")

    top = _by_corner(data, "top_parasitic_farads", corners, path)
    lsb = _by_corner(data, "lsb_parasitic_farads", corners, path)
    junctions = {}
    for name in corners:
        top_junction = top[name] - msb_units * unit_top - bridge_top
        lsb_junction = lsb[name] - lsb_units * unit_top - bridge_bottom
        if top_junction < 0 or lsb_junction < 0:
            raise ReducedError(f"{path}: the parasitics at {name} are smaller than the plates "
                               f"of the units and the bridge")
        junctions[name] = (top_junction, lsb_junction)

    def at(name, factor):
        top_junction, lsb_junction = junctions[name]
        return (units * unit_top + bridge_top + factor * top_junction,
                unit_top + bridge_bottom + factor * lsb_junction)
    return corners, at


def scale(data, path):
    """The capacitance ratio of the reduced top node to the block's, and M1's fingers.

    M1's junctions scale with M1, so the ratio is solved with the junctions taken times
    itself. Each device of M1 keeps ratio times its fingers (scaled).
    """
    group = msb_group(data, path)
    corners, at = parasitics(data, group["units"], path)
    nominal = data.get("nominal")
    if nominal not in corners:
        raise ReducedError(f"{path}: the nominal corner {nominal!r} is not among the corners")
    unit = _by_corner(data, "unit.farads", corners, path)[nominal]
    bridge = _by_corner(data, "bridge.farads", corners, path)[nominal]
    block_top = _by_corner(data, "top_farads", corners, path)[nominal]

    # Check the block's top node against its own parts
    top, lsb = (_by_corner(data, key, corners, path)[nominal]
                for key in ("top_parasitic_farads", "lsb_parasitic_farads"))
    try:
        bits, m = data["bits"], data["m"]
        rebuilt = split_array(bits, m, unit, bridge, top, lsb).capacitance("top")
        if abs(rebuilt / block_top - 1) > AGREEMENT:
            raise ReducedError(f"{path}: top_farads.{nominal} is {block_top:.6g} F, but the "
                               f"array of the sizing gives {rebuilt:.6g} F")

        # Solve the ratio with the junctions scaled by it
        ratio = 0.5
        for _ in range(20):
            farads = reduced_network(group["units"], unit, bridge,
                                     *at(nominal, ratio)).capacitance("top")
            ratio = farads / block_top
    except KeyError as missing:
        raise ReducedError(f"{path}: lacks {missing}") from None
    except (BridgeError, NetworkError) as error:
        raise ReducedError(f"{path}: {error}") from None

    devices = data.get("devices")
    fingers = {}
    for role in SCALED:
        entry = devices.get(role) if isinstance(devices, dict) else None
        count = entry.get("fingers") if isinstance(entry, dict) else None
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ReducedError(f"{path}: devices.{role}.fingers is {count!r}, not a count")
        fingers[role] = (count, scaled(count, ratio))
    return Scale(block_top, farads, ratio, fingers)


def scaled(count, ratio):
    """A finger count times the ratio, rounded half up and at least one finger."""
    return max(1, math.floor(count * ratio + 0.5))


def reduce(data, path):
    """The sizing of the reduced instance, in the sizing's own form, and its Scale.

    The MSB group keeps its devices and is the only group, numbered 0 (one bit, m = 1).
    The LSB node keeps the termination unit and the bridge, which the array's schematic
    always holds, and M1L with it. M1, M1L and the load their driver sees are scaled.
    """
    found = scale(data, path)
    group = msb_group(data, path)
    corners, at = parasitics(data, group["units"], path)
    reduced = {key: copy.deepcopy(data[key])
               for key in ("name", "spec", "corners", "nominal", "unit", "bridge", "fanout",
                           "reset_s", "reset_stage", "soft", "drivers", "devices")
               if key in data}
    reduced.update(bits=1, m=1, msb_units=group["units"], lsb_units=1,
                   groups=[{"group": 0, "node": "top", "units": group["units"],
                            "devices": copy.deepcopy(group.get("devices"))}])

    # Scale M1, M1L and the gate load of their driver
    drivers = reduced.get("drivers")
    for role, (block, fingers) in found.fingers.items():
        reduced["devices"][role]["fingers"] = fingers
        entry = drivers.get(role) if isinstance(drivers, dict) else None
        if not isinstance(entry, dict) or "load_farads" not in entry:
            raise ReducedError(f"{path}: drivers lack the load of {role}")
        entry["load_farads"] = _number(entry["load_farads"], f"drivers.{role}.load_farads",
                                       path) * fingers / block

    # Write the capacitances of the reduced array at every corner
    units = _by_corner(data, "unit.farads", corners, path)
    bridges = _by_corner(data, "bridge.farads", corners, path)
    for key in ("top_parasitic_farads", "lsb_parasitic_farads", "sampled_farads",
                "top_farads"):
        reduced[key] = {}
    for name in corners:
        top, lsb = at(name, found.ratio)
        network = reduced_network(group["units"], units[name], bridges[name], top, lsb)
        reduced["top_parasitic_farads"][name] = top
        reduced["lsb_parasitic_farads"][name] = lsb
        reduced["sampled_farads"][name] = group["units"] * units[name]
        reduced["top_farads"][name] = network.capacitance("top")
    reduced["reduced"] = {"ratio": found.ratio, "block_farads": found.block_farads,
                          "farads": found.reduced_farads,
                          "fingers": {role: list(pair) for role, pair in found.fingers.items()}}
    return reduced, found


class Reduced:
    """The reduced instance of a specification's sizing, with the deck interface of
    schematic.Design; its netlist is written to netlist_path."""

    def __init__(self, spec_path, sizing_path, netlist_path):
        self.spec = load_spec(spec_path)
        self.source = Path(spec_path).as_posix()
        cells = sized_cells(self.spec, sizing_path)
        self.sizing, self.scale = reduce(load_sizing(sizing_path), sizing_path)
        self.top = assemble(self.spec, cells, self.sizing, sizing_path)
        self.top.name = f"{self.spec.name}_reduced"
        self.accuracy = dict(SETTINGS)
        self.netlist = Path(netlist_path).resolve()
        self.netlist.parent.mkdir(parents=True, exist_ok=True)
        self.netlist.write_text(render_top(self.top, Path(sizing_path).as_posix()))

    def deck(self, bench, form, corner, folder, label="", accuracy=None, **options):
        """One bench at one corner, with the kit's models of that corner, at the reduced
        instance's own setting unless accuracy is given."""
        if (bench, form) not in self.accuracy:
            known = ", ".join(f"{b} {f}" for b, f in self.accuracy)
            raise ReducedError(f"the reduced instance has no {bench} {form} deck; it has {known}")
        corner = self.spec.corner(corner)
        text = render(bench, form, self.spec, self.top, self.sizing, self.source,
                      str(self.netlist), corner_cards(corner), corner,
                      accuracy=accuracy or self.accuracy[(bench, form)], **options)
        name = f"{bench}_{form}_{corner.name}{'_' + label if label else ''}"
        return ngspice.Deck(name, text, Path(folder) / name)


@dataclass(frozen=True)
class Comparison:
    """The short and full forms' figures against a share of the block's margin."""

    short: float
    full: float
    margin: float

    @property
    def difference(self):
        return abs(self.full - self.short)

    @property
    def bound(self):
        return SHARE * self.margin

    @property
    def passed(self):
        return self.margin > 0 and self.difference <= self.bound


def least_margin(figures, limit, corners):
    """The corner and the margin of the figure closest to an upper limit, from
    {corner: figure}; every corner must hold a finite figure."""
    if not corners:
        raise ReducedError("no corner to take the least margin over")
    missing = [name for name in corners if name not in figures]
    if missing:
        raise ReducedError(f"no figure at {', '.join(missing)}")
    margins = {}
    for name in corners:
        value = figures[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or \
                not math.isfinite(value):
            raise ReducedError(f"the figure at {name} is {value!r}, not a finite number")
        margins[name] = limit - value
    least = min(corners, key=margins.get)
    return least, margins[least]


def figure(result):
    """The THD of one run of the thd bench, in dBc."""
    try:
        bin_, points = thd_figures.tone(result.stdout, {"thd_bin": None, "thd_points": None})
        names = [f"sample_{index}" for index in range(points)]
        values = printed.read(result.stdout, names)
        return thd_figures.thd([values[name] for name in names], bin_).thd_dbc
    except MeasureError as error:
        raise ReducedError(f"{result.deck.name}: {error}; see {result.log}") from None

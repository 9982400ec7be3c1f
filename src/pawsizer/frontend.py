"""The frontend12 top cell from the sizing"""

import math
from dataclasses import dataclass, field

from .cells import GRID_NM, WIDTH_FLOOR_NM, Mim, Mos, ParameterError
from .sizing.delays import RESET_CAP_W_UM, RESET_LENGTH_UM, Delay
from .sizing.saved import load_sizing, sized_cells

# Widest finger of a driver stage, NMOS and PMOS, so that a stage of scale 4 is one finger
DRIVER_FINGER_NM = {"n": 1680, "p": 3360}

# Gap stage of the phase generator: the starved device's gate length and the MOS capacitor
# it charges, in um, about 1 ns
GAP_DELAY = {"length": 1.0, "cap_w": 1.0, "cap_l": 1.0}

# Gate inputs on the buffered sample: two delays, two gates and an inverter
SAMPLE_LOADS = 5


class FrontendError(ValueError):
    """A sizing that the top cell cannot be drawn from."""


@dataclass(frozen=True)
class Stage:
    """One inverter."""

    n: Mos
    p: Mos


@dataclass(frozen=True)
class Chain:
    """Inverters in series from net `source` to net `drain`, named name_1, name_2, ...

    outputs, where given, names the output net of every stage.
    """

    name: str
    source: str
    drain: str
    stages: tuple
    outputs: tuple = ()

    def nets(self):
        if self.outputs:
            return [self.source, *self.outputs]
        inner = [f"{self.name}_{index}" for index in range(1, len(self.stages))]
        return [self.source, *inner, self.drain]


@dataclass(frozen=True)
class Switch:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    mos: Mos


@dataclass(frozen=True)
class Gate:
    """A logic gate of minimum devices: inv, nand2, nor2 or aoi21 (not (a and b) or c)."""

    kind: str
    name: str
    inputs: tuple
    output: str


@dataclass
class Bank:
    """One side's switches with their drivers and gate logic."""

    switches: list = field(default_factory=list)
    chains: list = field(default_factory=list)
    gates: list = field(default_factory=list)


@dataclass
class Phases:
    chains: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    delays: list = field(default_factory=list)


@dataclass
class Frontend:
    name: str
    bits: int
    m: int
    unit: Mim
    bridge: Mim
    groups: list
    msb: list
    lsb: list
    bank: Bank
    phases: Phases
    inverter: Stage
    reset_s: float
    source: str = ""

    def units(self, k):
        return next(group["units"] for group in self.groups if group["group"] == k)

    def bank_ports(self):
        bits = range(self.bits - 1, -1, -1)
        return (["vin", "vcm", "vrefp", "vrefm", "top", "lsb"]
                + [f"bot{k}" for k in bits] + [f"z{k}" for k in bits]
                + [f"u{k}" for k in bits] + [f"d{k}" for k in bits]
                + ["phi_top", "phi_bottom", "phi_reset", "phi_track", "vdd", "vss"])

    def cdac_ports(self):
        return ["top", "lsb"] + [f"bot{k}" for k in range(self.bits - 1, -1, -1)] + ["vcm", "vss"]

    def ports(self):
        bits = range(self.bits)
        return (["vinp", "vinn", "vcm", "vrefp", "vrefm", "topp", "topn", "sample", "test_hold"]
                + [f"z{k}" for k in bits] + [f"u{k}" for k in bits] + [f"d{k}" for k in bits]
                + ["vdd", "vss"])

    def devices(self):
        """Transistor and MiM instances, before fingers are counted."""
        bank = len(self.bank.switches) + 2 * sum(len(c.stages) for c in self.bank.chains)
        bank += sum(GATE_DEVICES[gate.kind] for gate in self.bank.gates)
        phases = 2 * sum(len(c.stages) for c in self.phases.chains)
        phases += sum(GATE_DEVICES[gate.kind] for gate in self.phases.gates)
        phases += DELAY_DEVICES * len(self.phases.delays)
        cdac = len(self.groups) + 2
        return 2 * (bank + cdac) + phases


GATE_DEVICES = {"inv": 2, "nand2": 4, "nor2": 4, "aoi21": 6}
DELAY_DEVICES = 9


def _stage(scale, inverter):
    """An inverter `scale` times the minimum one, in fingers no wider than the driver finger."""
    devices = []
    for mos in (inverter.n, inverter.p):
        width = mos.finger_nm * scale
        fingers = max(1, math.ceil(width / DRIVER_FINGER_NM[mos.kind] - 1e-9))
        finger = max(WIDTH_FLOOR_NM, GRID_NM * round(width / fingers / GRID_NM))
        devices.append(Mos(mos.kind, fingers, finger))
    return Stage(*devices)


def scales(load, fanout, inverting):
    """Stage sizes of the shortest chain of the asked polarity whose fan-out is at most
    `fanout`, spread evenly from the minimum inverter to a load in its inputs."""
    if not (math.isfinite(load) and load > 0):
        raise FrontendError(f"a driver load of {load!r} inputs is not positive")
    if not (math.isfinite(fanout) and fanout > 1):
        raise FrontendError(f"a fan-out of {fanout!r} is not above 1")
    stages = max(1, math.ceil(math.log(load) / math.log(fanout) - 1e-9))
    if stages % 2 != int(inverting):
        stages += 1
    step = max(1.0, load) ** (1 / stages)
    return [step ** index for index in range(stages)]


def chain(name, source, drain, load, inverting, inverter, fanout):
    """A tapered chain from the minimum inverter for a load in minimum-inverter inputs."""
    sizes = scales(load, fanout, inverting)
    return Chain(name, source, drain, tuple(_stage(scale, inverter) for scale in sizes))


def soft_chain(name, source, drain, load, inverting, inverter, fanout, device):
    """A chain whose last stage pulls its output to the on level through `device` alone.

    The device is the last stage's PMOS when the chain turns NMOS gates on with a rising
    edge, and its NMOS when it turns PMOS gates on with a falling edge.
    """
    built = chain(name, source, drain, load, inverting, inverter, fanout)
    last = built.stages[-1]
    if device.kind == "p":
        last = Stage(last.n, device)
    else:
        last = Stage(device, last.p)
    return Chain(built.name, built.source, built.drain, built.stages[:-1] + (last,))


def pair(name, source, nets, loads, inverter, fanout):
    """One chain that drives a complementary pair of gate nets from its last two stages.

    nets is (the net of the source's polarity, the inverted net) and loads their gate
    loads in minimum-inverter inputs. Each stage is sized back from its load at the
    fan-out, and the heavier net takes the last stage where the polarity allows it.
    """
    options = []
    for last in (0, 1):
        scales = [max(1.0, loads[last] / fanout)]
        scales.insert(0, max(1.0, (loads[1 - last] + scales[0]) / fanout))
        while scales[0] > fanout:
            scales.insert(0, max(1.0, scales[0] / fanout))
        inverted = len(scales) % 2 == 1
        if inverted != bool(last):
            scales.insert(0, 1.0)
        options.append((len(scales), -loads[last], last, scales))
    _, _, last, scales = min(options)
    stages = tuple(_stage(scale, inverter) for scale in scales)
    inner = [f"{name}_{index}" for index in range(1, len(stages) + 1)]
    inner[-1], inner[-2] = nets[last], nets[1 - last]
    return Chain(name, source, inner[-1], stages, tuple(inner))


def _ratios(data, devices, path):
    """Gate load of one finger of each driven role, in minimum-inverter inputs."""
    drivers = data.get("drivers")
    if not isinstance(drivers, dict):
        raise FrontendError(f"{path}: lacks drivers")
    msb = max((g for g in data["groups"] if g["node"] == "top"), key=lambda g: g["units"])
    fingers = {**{role: mos["fingers"] for role, mos in msb["devices"].items()},
               "m1_n": devices["m1_n"].fingers, "m1_p": devices["m1_p"].fingers}
    ratios = {}
    for role, count in fingers.items():
        entry = drivers.get(role)
        if not isinstance(entry, dict) or "load_farads" not in entry or "input_farads" not in entry:
            raise FrontendError(f"{path}: drivers lack the load of {role}")
        ratios[role] = entry["load_farads"] / entry["input_farads"] / count
    return ratios


def _reset_length(data, path):
    """Length (um) of the reset stage's capacitor from the sizing."""
    entry = data.get("reset_stage")
    length = entry.get("cap_l_um") if isinstance(entry, dict) else None
    if isinstance(length, bool) or not isinstance(length, (int, float)) or not length > 0:
        raise FrontendError(f"{path}: lacks a positive reset_stage.cap_l_um")
    return float(length)


def _soft(data, path):
    """The soft turn-on devices of the input gate from the sizing."""
    entry = data.get("soft")
    if not isinstance(entry, dict):
        raise FrontendError(f"{path}: lacks soft")
    found = {}
    for net, kind in (("on", "p"), ("off", "n")):
        item = entry.get(net)
        if not isinstance(item, dict) or item.get("kind") != kind:
            raise FrontendError(f"{path}: soft.{net} is not a {kind}-channel device")
        try:
            found[net] = Mos.from_um(kind, item["fingers"], item["finger_um"], f"soft.{net}",
                                     item["length_um"])
        except KeyError as missing:
            raise FrontendError(f"{path}: soft.{net} lacks {missing}") from None
        except ParameterError as error:
            raise FrontendError(f"{path}: soft.{net}: {error}") from None
    return found


def _bank(spec, data, devices, groups, inverter, ratios, soft):
    """Switches, drivers and the gate logic of one side."""
    bank = Bank()
    fanout = spec.drivers.fanout
    bits = data["bits"]
    msb = [g for g in groups if g["node"] == "top"]
    lsb = [g for g in groups if g["node"] == "lsb"]

    # Drive M1 and M1L from one chain
    m1_n, m1_p = devices["m1_n"], devices["m1_p"]
    for name, node in (("M1", "top"), ("M1L", "lsb")):
        bank.switches.append(Switch(f"{name}N", node, "m1_on", "vcm", "vss", m1_n))
        if m1_p is not None:
            bank.switches.append(Switch(f"{name}P", node, "m1_off", "vcm", "vdd", m1_p))
    bank.chains.append(pair("drv_m1", "phi_top", ("m1_on", "m1_off"),
                            (2 * m1_n.fingers * ratios["m1_n"], 2 * m1_p.fingers * ratios["m1_p"]),
                            inverter, fanout))

    # Drive the NMOS and the PMOS halves of every MSB input gate from a chain each, whose
    # last stage turns its half on through the soft devices and off at full strength
    load_n = sum(g["devices"]["m2"].fingers for g in msb) * ratios["m2"]
    load_p = sum(g["devices"]["m3"].fingers for g in msb) * ratios["m3"]
    bank.chains.append(soft_chain("drv_m2", "phi_bottom", "trk_on", load_n, False, inverter,
                                  fanout, soft["on"]))
    bank.chains.append(soft_chain("drv_m3", "phi_bottom", "trk_off", load_p, True, inverter,
                                  fanout, soft["off"]))
    bank.gates.append(Gate("inv", "inv_track", ("phi_track",), "track_b"))

    for group in groups:
        k = group["group"]
        parts = group["devices"]
        bottom = f"bot{k}"
        if group["node"] == "top":
            bank.switches.append(Switch(f"M2_{k}", bottom, "trk_on", "vin", "vss", parts["m2"]))
            bank.switches.append(Switch(f"M3_{k}", bottom, "trk_off", "vin", "vdd", parts["m3"]))

            # Turn M4 of an MSB group on in the reset, or on z once track has ended
            bank.gates.append(Gate("aoi21", f"aoi_z{k}", (f"z{k}", "track_b", "phi_reset"),
                                   f"hold{k}_b"))
            hold, inverted = f"hold{k}_b", True
        else:
            hold, inverted = f"z{k}", False
        bank.switches.append(Switch(f"M4N_{k}", bottom, f"m4on{k}", "vcm", "vss", parts["m4_n"]))
        bank.switches.append(Switch(f"M4P_{k}", bottom, f"m4off{k}", "vcm", "vdd", parts["m4_p"]))
        nets = (f"m4off{k}", f"m4on{k}") if inverted else (f"m4on{k}", f"m4off{k}")
        loads = (parts["m4_n"].fingers * ratios["m4_n"], parts["m4_p"].fingers * ratios["m4_p"])
        bank.chains.append(pair(f"drv_m4_{k}", hold, nets, loads[::-1] if inverted else loads,
                                inverter, fanout))

        # Switch the bottom plates to vrefp with M5 and to vrefm with M6
        bank.switches.append(Switch(f"M5_{k}", bottom, f"m5off{k}", "vrefp", "vdd", parts["m5"]))
        bank.switches.append(Switch(f"M6_{k}", bottom, f"m6on{k}", "vrefm", "vss", parts["m6"]))
        bank.chains.append(chain(f"drv_m5_{k}", f"u{k}", f"m5off{k}",
                                 parts["m5"].fingers * ratios["m5"], True, inverter, fanout))
        bank.chains.append(chain(f"drv_m6_{k}", f"d{k}", f"m6on{k}",
                                 parts["m6"].fingers * ratios["m6"], False, inverter, fanout))
    if len(msb) + len(lsb) != bits:
        raise FrontendError(f"the sizing holds {len(msb) + len(lsb)} groups for {bits} bits")
    return bank


def _phases(spec, bank, inverter, reset_cap_l):
    """The phase generator: phi_top, phi_reset, phi_bottom and phi_track from sample."""
    fanout = spec.drivers.fanout
    phases = Phases()

    # Buffer the inputs
    phases.chains.append(chain("buf_s", "sample", "s", SAMPLE_LOADS, False, inverter, fanout))
    phases.gates.append(Gate("inv", "inv_s", ("s",), "s_b"))
    phases.gates.append(Gate("inv", "inv_hold", ("test_hold",), "hold_b"))

    # Delay the rise of sample by the reset, and both phase edges by a gap
    gap = GAP_DELAY
    phases.delays.append(Delay("dly_reset", "s", "s_reset", "rise", RESET_LENGTH_UM,
                               RESET_CAP_W_UM, reset_cap_l))
    phases.delays.append(Delay("dly_gap", "s_reset", "s_bottom", "rise", gap["length"],
                               gap["cap_w"], gap["cap_l"]))
    phases.delays.append(Delay("dly_late", "s", "s_late", "fall", gap["length"], gap["cap_w"],
                               gap["cap_l"]))

    # Form the phases: top with sample unless test_hold, reset until the delayed rise,
    # bottom between the gaps, track until a gap after bottom falls
    phases.gates.append(Gate("nand2", "nand_top", ("s", "hold_b"), "top_b"))
    phases.gates.append(Gate("nor2", "nor_reset", ("s_b", "s_reset"), "reset_raw"))
    phases.gates.append(Gate("nand2", "nand_bottom", ("s_bottom", "s_late"), "bottom_b"))
    phases.delays.append(Delay("dly_track", "phi_bottom", "bottom_late", "fall", gap["length"],
                               gap["cap_w"], gap["cap_l"]))
    phases.gates.append(Gate("nor2", "nor_track", ("s", "bottom_late"), "track_b"))

    # Drive both banks
    loads = {net: 0.0 for net in ("phi_top", "phi_bottom", "phi_reset", "phi_track")}
    for item in bank.chains:
        if item.source in loads:
            loads[item.source] += item.stages[0].n.width_um / inverter.n.width_um
    for gate in bank.gates:
        for net in gate.inputs:
            if net in loads:
                loads[net] += 1
    loads = {net: 2 * load + (net == "phi_bottom") for net, load in loads.items()}
    phases.chains.append(chain("drv_top", "top_b", "phi_top", loads["phi_top"], True, inverter,
                               fanout))
    phases.chains.append(chain("drv_reset", "reset_raw", "phi_reset", loads["phi_reset"], False,
                               inverter, fanout))
    phases.chains.append(chain("drv_bottom", "bottom_b", "phi_bottom", loads["phi_bottom"], True,
                               inverter, fanout))
    phases.chains.append(chain("drv_track", "track_b", "phi_track", loads["phi_track"], True,
                               inverter, fanout))
    return phases


def build(spec, sizing_path):
    """The top cell of a specification, from its sizing."""
    return assemble(spec, sized_cells(spec, sizing_path), load_sizing(sizing_path), sizing_path)


def assemble(spec, cells, data, sizing_path):
    """The top cell from sizing data already read, with the inverter and the unit of cells.

    sizing_path only names the sizing in messages and in the top cell's source.
    """
    try:
        bridge = Mim.from_um(data["bridge"]["w_um"], data["bridge"]["l_um"], "bridge")
        bits, m, reset = data["bits"], data["m"], data["reset_s"]
    except (KeyError, TypeError) as missing:
        raise FrontendError(f"{sizing_path}: lacks {missing}") from None
    except ParameterError as error:
        raise FrontendError(f"{sizing_path}: {error}") from None

    groups = []
    for entry in data["groups"]:
        parts = {role: Mos.from_um(item["kind"], item["fingers"], item["finger_um"], role,
                                   item["length_um"])
                 for role, item in entry["devices"].items()}
        groups.append({"group": entry["group"], "node": entry["node"], "units": entry["units"],
                       "devices": parts})
    groups.sort(key=lambda g: -g["group"])
    numbers = [group["group"] for group in groups]
    if numbers != list(range(bits - 1, -1, -1)):
        raise FrontendError(f"{sizing_path}: the groups are {numbers}, not {bits - 1} down to 0 "
                            f"once each")
    on_top = [group["group"] for group in groups if group["node"] == "top"]
    if isinstance(m, bool) or not isinstance(m, int) or on_top != list(range(bits - 1, bits - m - 1, -1)):
        raise FrontendError(f"{sizing_path}: m = {m!r}, but the groups on the top plate are "
                            f"{on_top}")

    shared = data["devices"]
    devices = {role: Mos.from_um(shared[role]["kind"], shared[role]["fingers"],
                                 shared[role]["finger_um"], role, shared[role]["length_um"])
               for role in ("m1_n", "m1_p")}
    inverter = Stage(cells.inverter.n, cells.inverter.p)
    ratios = _ratios(data, devices, sizing_path)
    bank = _bank(spec, data, devices, groups, inverter, ratios, _soft(data, sizing_path))
    phases = _phases(spec, bank, inverter, _reset_length(data, sizing_path))
    return Frontend(name=spec.name, bits=bits, m=m, unit=cells.unitcap, bridge=bridge,
                    groups=groups, msb=[g["group"] for g in groups if g["node"] == "top"],
                    lsb=[g["group"] for g in groups if g["node"] == "lsb"], bank=bank,
                    phases=phases, inverter=inverter, reset_s=reset, source=str(sizing_path))


"""frontend12 top-cell netlist"""

import copy
import itertools
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from pawsizer.frontend import FrontendError, build
from pawsizer.netlist import render_top
from pawsizer.sizing.array import SizingError
from pawsizer.spec import load_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "frontend12.toml"
SIZING = ROOT / "build" / "sizing" / "frontend12.json"

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
BITS = 12

# Port order of the architecture's port table
PORTS = ("vinp vinn vcm vrefp vrefm topp topn sample test_hold".split()
         + [f"z{k}" for k in range(BITS)] + [f"u{k}" for k in range(BITS)]
         + [f"d{k}" for k in range(BITS)] + ["vdd", "vss"])

# Inner nets that the layout labels
LABELLED = ([f"bot{side}_{k}" for side in "pn" for k in range(BITS - 1, -1, -1)]
            + ["lsbp", "lsbn", "phi_top", "phi_bottom", "phi_reset"])

# Switch roles by their source net and bulk
ROLES = {"m1_n": ("vcm", "vss"), "m1_p": ("vcm", "vdd"), "m2": ("vin", "vss"),
         "m3": ("vin", "vdd"), "m4_n": ("vcm", "vss"), "m4_p": ("vcm", "vdd"),
         "m5": ("vrefp", "vdd"), "m6": ("vrefm", "vss")}
MODELS = {"n": NFET, "p": PFET}


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    params: dict

    @property
    def drain(self):
        return self.nodes[0]

    @property
    def gate(self):
        return self.nodes[1]

    @property
    def source(self):
        return self.nodes[2]

    @property
    def bulk(self):
        return self.nodes[3]

    @property
    def count(self):
        return int(self.params.get("m", 1))


@dataclass
class Cell:
    name: str
    ports: list
    elements: list = field(default_factory=list)

    def element(self, name):
        found = [item for item in self.elements if item.name == name]
        assert len(found) == 1, f"{self.name}: {len(found)} elements named {name}"
        return found[0]

    def transistors(self):
        return [item for item in self.elements if item.model in (NFET, PFET)]


def read_spice(text):
    """Every subcircuit definition of a netlist, in order, with its instance lines."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            assert lines, "a continuation line opens the netlist"
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    cells = []
    current = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            assert current is None, f"{words[1]} opens inside {current.name}"
            current = Cell(words[1], words[2:])
            cells.append(current)
        elif head == ".ends":
            assert current is not None, "an .ends without its .subckt"
            current = None
        elif head.startswith("x"):
            assert current is not None, f"{words[0]} sits outside every subcircuit"
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            rest = [word for word in words[1:] if "=" not in word]
            current.elements.append(Element(words[0], rest[:-1], rest[-1], params))
    assert current is None, f"{current.name} has no .ends"
    return cells


def by_name(cells):
    return {cell.name: cell for cell in cells}


# Logic levels of the switch-level evaluator
HIGH, LOW = 1, 0


def settle(cell, fixed):
    """Steady logic levels of a cell, each transistor a switch, with its inputs held.

    A net is high when closed switches join it to held high nets only and low when they
    join it to held low nets only. A net joined to both is a conflict, and a net joined to
    neither stays unknown (None). A MOS capacitor (drain on its source) is left out.
    """
    held = {"vdd": HIGH, "vss": LOW, **fixed}
    switches = [item for item in cell.transistors() if item.drain != item.source]
    nets = set(held)
    for item in switches:
        nets.update((item.drain, item.gate, item.source))
    levels = dict(held)

    for _ in range(len(switches) + 2):
        # Join the nets of every closed switch
        parent = {net: net for net in nets}

        def root(net):
            while parent[net] != net:
                parent[net] = parent[parent[net]]
                net = parent[net]
            return net

        for item in switches:
            closed = HIGH if item.model == NFET else LOW
            if levels.get(item.gate) == closed:
                parent[root(item.drain)] = root(item.source)

        # Level each group from the held nets it holds
        seen = {}
        for net, level in held.items():
            seen.setdefault(root(net), set()).add(level)
        update = {}
        conflicts = set()
        for net in nets:
            group = seen.get(root(net), set())
            if len(group) > 1:
                conflicts.add(net)
            update[net] = next(iter(group)) if len(group) == 1 else None
        if update == levels:
            return levels, conflicts
        levels = update
    raise AssertionError(f"{cell.name} does not settle")


@pytest.fixture(scope="module")
def spec():
    return load_spec(SPEC)


@pytest.fixture(scope="module")
def sizing():
    return json.loads(SIZING.read_text())


@pytest.fixture(scope="module")
def top(spec):
    print(f"building frontend12 from {SIZING.relative_to(ROOT)}")
    return build(spec, SIZING)


@pytest.fixture(scope="module")
def cells(top):
    return read_spice(render_top(top, "specs/frontend12.toml"))


@pytest.fixture(scope="module")
def cell(cells):
    return by_name(cells)


def test_reader_joins_continuations():
    print("reading a netlist with a continuation line")
    text = ("* title\n.subckt a p q\nX1 p\n+ q vss vss nfet W=1 m=2\n.ends a\n")
    (found,) = read_spice(text)
    assert found.ports == ["p", "q"]
    assert found.elements[0].nodes == ["p", "q", "vss", "vss"]
    assert found.elements[0].count == 2


def test_evaluator_flags_conflict():
    print("two inverters on one net must be a conflict")
    text = (".subckt pair a b y vdd vss\n"
            f"Xn1 y a vss vss {NFET}\nXp1 y a vdd vdd {PFET}\n"
            f"Xn2 y b vss vss {NFET}\nXp2 y b vdd vdd {PFET}\n.ends pair\n")
    (pair,) = read_spice(text)
    levels, conflicts = settle(pair, {"a": HIGH, "b": HIGH})
    assert levels["y"] == LOW and not conflicts
    levels, conflicts = settle(pair, {"a": HIGH, "b": LOW})
    assert "y" in conflicts and levels["y"] is None


def test_top_ports(top, cell):
    print("frontend12 ports in the architecture's order")
    assert cell["frontend12"].ports == PORTS
    assert top.ports() == PORTS


def test_hierarchy(cells, cell):
    print("each subcircuit defined once and instantiated as the layout does")
    names = [item.name for item in cells]
    for name in ("phases", "bank", "cdac", "frontend12"):
        assert names.count(name) == 1, f"{name} is defined {names.count(name)} times"

    # Count the instances of the top cell
    instances = cell["frontend12"].elements
    models = [item.model for item in instances]
    assert sorted(models) == ["bank", "bank", "cdac", "cdac", "phases"]
    for item in instances:
        assert len(item.nodes) == len(cell[item.model].ports), f"{item.name}: port count"

    # Find every labelled net on the instance lines
    nets = {net for item in instances for net in item.nodes}
    missing = [net for net in LABELLED if net not in nets]
    assert not missing, f"labelled nets not on any instance: {missing}"


def test_side_wiring(cell):
    print("N side's bank takes u and d swapped, both take the same z")
    ports = cell["bank"].ports
    bits = range(BITS)
    for side, up, down in (("p", "u", "d"), ("n", "d", "u")):
        wiring = dict(zip(ports, cell["frontend12"].element(f"Xbank{side}").nodes))
        for k in bits:
            assert wiring[f"z{k}"] == f"z{k}"
            assert wiring[f"u{k}"] == f"{up}{k}", f"bank {side}: u{k} on {wiring[f'u{k}']}"
            assert wiring[f"d{k}"] == f"{down}{k}", f"bank {side}: d{k} on {wiring[f'd{k}']}"
            assert wiring[f"bot{k}"] == f"bot{side}_{k}"
        assert wiring["vin"] == f"vin{side}"
        assert wiring["top"] == f"top{side}"
        assert wiring["lsb"] == f"lsb{side}"
        for net in ("vcm", "vrefp", "vrefm", "phi_top", "phi_bottom", "phi_reset", "phi_track",
                    "vdd", "vss"):
            assert wiring[net] == net

        # Share the plates with the same side's array
        array = dict(zip(cell["cdac"].ports, cell["frontend12"].element(f"Xcdac{side}").nodes))
        for port, net in array.items():
            if port not in ("vcm", "vss"):
                assert wiring[port] == net, f"side {side}: {port} differs between bank and cdac"


def check_switch(bank, name, item, drain, role):
    element = bank.element(name)
    source, bulk = ROLES[role]
    assert element.model == MODELS[item["kind"]], f"{name}: model {element.model}"
    assert element.nodes == [drain, element.gate, source, bulk], f"{name}: {element.nodes}"
    assert element.count == item["fingers"], f"{name}: m={element.count}"
    assert math.isclose(float(element.params["W"]), item["finger_um"]), f"{name}: W"
    assert math.isclose(float(element.params["L"]), item["length_um"]), f"{name}: L"


def test_switches_follow_sizing(cell, sizing):
    print("every sized switch in the bank with its fingers, width and length")
    bank = cell["bank"]
    expected = set()

    # Check M1 and M1L
    for name, node in (("M1", "top"), ("M1L", "lsb")):
        for half, role in (("N", "m1_n"), ("P", "m1_p")):
            item = sizing["devices"][role]
            if item["fingers"]:
                check_switch(bank, f"X{name}{half}", item, node, role)
                expected.add(f"X{name}{half}")

    # Check each group's switches
    for group in sizing["groups"]:
        k = group["group"]
        parts = group["devices"]
        names = {"m4_n": f"M4N_{k}", "m4_p": f"M4P_{k}", "m5": f"M5_{k}", "m6": f"M6_{k}"}
        if group["node"] == "top":
            names.update({"m2": f"M2_{k}", "m3": f"M3_{k}"})
        else:
            assert "m2" not in parts and "m3" not in parts, f"LSB group {k} has an input gate"
        print(f"  group {k}: {', '.join(names.values())}")
        for role, name in names.items():
            check_switch(bank, f"X{name}", parts[role], f"bot{k}", role)
            expected.add(f"X{name}")

    # Refuse any switch the sizing does not hold
    found = {item.name for item in bank.elements if item.name.startswith("XM")}
    assert found == expected, f"extra {found - expected}, missing {expected - found}"


def test_arrays_follow_sizing(cell, sizing):
    print("cdac units, termination and bridge from the sizing")
    array = cell["cdac"]
    unit = (sizing["unit"]["w_um"], sizing["unit"]["l_um"])
    bridge = (sizing["bridge"]["w_um"], sizing["bridge"]["l_um"])

    def size(element):
        return float(element.params["W"]), float(element.params["L"])

    for group in sizing["groups"]:
        k = group["group"]
        element = array.element(f"XC{k}")
        node = "top" if group["node"] == "top" else "lsb"
        print(f"  group {k} on {node}: m={group['units']}")
        assert element.model == MIM
        assert element.nodes == [node, f"bot{k}"], f"XC{k}: {element.nodes}"
        assert element.count == group["units"]
        assert size(element) == pytest.approx(unit)

    termination = array.element("XCT")
    assert termination.nodes == ["lsb", "vcm"] and termination.count == 1
    assert size(termination) == pytest.approx(unit)
    link = array.element("XCB")
    assert link.nodes == ["top", "lsb"] and link.count == 1
    assert size(link) == pytest.approx(bridge)

    # Count the units of a side, the bridge taking one slot
    assert all(item.model == MIM for item in array.elements)
    units = sum(item.count for item in array.elements if item.name != "XCB")
    assert units == sizing["msb_units"] + sizing["lsb_units"]
    assert units + link.count == sizing["msb_units"] + sizing["lsb_units"] + 1


def test_switch_gates_driven(cell):
    print("every switch gate driven, no two inverters on one net")
    bank = cell["bank"]
    drains = {item.drain for item in bank.transistors()}
    switches = [item for item in bank.elements if item.name.startswith("XM")]
    floating = sorted({item.gate for item in switches} - drains)
    assert not floating, f"switch gates that nothing drives: {floating}"
    assert not {item.gate for item in switches} & set(bank.ports), "a switch gate on a port"

    for name in ("bank", "phases"):
        found = cell[name]

        # Pair rail pull-downs and pull-ups on the same output and input into inverters
        down = {(item.drain, item.gate) for item in found.transistors()
                if item.model == NFET and item.source == "vss" and item.drain != "vss"}
        up = {(item.drain, item.gate) for item in found.transistors()
              if item.model == PFET and item.source == "vdd"}
        inputs = {}
        for net, gate in down & up:
            inputs.setdefault(net, set()).add(gate)
        shorted = {net: sorted(gates) for net, gates in inputs.items()
                   if len(gates) > 1 and net not in found.ports}
        assert not shorted, f"{name}: nets driven by several inverters: {shorted}"


def test_only_delay_capacitors_tie_drain_to_source(cell):
    print("the only MOS with drain on source are the delay capacitors on vss")
    for name in ("bank", "phases"):
        for item in cell[name].transistors():
            if item.drain == item.source:
                assert name == "phases" and item.model == NFET, item.name
                assert item.drain == item.source == item.bulk == "vss", item.name


# Phase generator steady states: (sample, test_hold) and the phases that must follow
PHASES = [
    ((1, 0), {"phi_top": 1, "phi_bottom": 1, "phi_reset": 0, "phi_track": 1}),
    ((0, 0), {"phi_top": 0, "phi_bottom": 0, "phi_reset": 0, "phi_track": 0}),
    ((0, 1), {"phi_top": 0, "phi_bottom": 0, "phi_reset": 0, "phi_track": 0}),
    ((1, 1), {"phi_top": 0, "phi_bottom": 1, "phi_reset": 0, "phi_track": 1}),
]


@pytest.mark.parametrize("inputs, expected", PHASES,
                         ids=[f"sample{s}_test_hold{t}" for (s, t), _ in PHASES])
def test_phase_levels(cell, inputs, expected):
    sample, test_hold = inputs
    print(f"phases with sample={sample}, test_hold={test_hold}")
    levels, conflicts = settle(cell["phases"], {"sample": sample, "test_hold": test_hold})
    assert not conflicts, f"nets joined to both rails: {sorted(conflicts)}"
    found = {net: levels.get(net) for net in expected}
    print(f"  {found}")
    assert found == expected


# Bank inputs at rest: every phase low and no code
REST = {"phi_top": 0, "phi_bottom": 0, "phi_reset": 0, "phi_track": 0,
        **{f"{bit}{k}": 0 for bit in "zud" for k in range(BITS)}}


def bank_levels(bank, **changes):
    levels, conflicts = settle(bank, {**REST, **changes})
    assert not conflicts, f"nets joined to both rails: {sorted(conflicts)}"
    return levels


def gate_level(bank, levels, name):
    level = levels.get(bank.element(name).gate)
    assert level is not None, f"gate of {name} does not settle"
    return level


def m4_state(bank, levels, k):
    """on, off, or the two gates disagreeing."""
    n = gate_level(bank, levels, f"XM4N_{k}")
    p = gate_level(bank, levels, f"XM4P_{k}")
    return {(1, 0): "on", (0, 1): "off"}.get((n, p), f"split (n={n}, p={p})")


def test_bank_top_switches(cell):
    print("M1 and M1L follow phi_top")
    bank = cell["bank"]
    for phase in (1, 0):
        levels = bank_levels(bank, phi_top=phase)
        for name in ("XM1N", "XM1LN"):
            assert gate_level(bank, levels, name) == phase, name
        for name in ("XM1P", "XM1LP"):
            assert gate_level(bank, levels, name) == 1 - phase, name


def test_bank_input_gates(top, cell):
    print("M2 and M3 follow phi_bottom")
    bank = cell["bank"]
    for phase in (1, 0):
        levels = bank_levels(bank, phi_bottom=phase)
        for k in top.msb:
            assert gate_level(bank, levels, f"XM2_{k}") == phase, f"M2_{k}"
            assert gate_level(bank, levels, f"XM3_{k}") == 1 - phase, f"M3_{k}"


def test_bank_msb_hold(top, cell):
    print("M4 of the MSB groups: on in the reset, on z only after track")
    bank = cell["bank"]
    for k in top.msb:
        for zero, track in itertools.product((0, 1), (0, 1)):
            levels = bank_levels(bank, phi_reset=1, phi_track=track, **{f"z{k}": zero})
            assert m4_state(bank, levels, k) == "on", f"M4_{k} in reset, z={zero}, track={track}"
        levels = bank_levels(bank, phi_track=1, **{f"z{k}": 1})
        assert m4_state(bank, levels, k) == "off", f"M4_{k} on during track"
        levels = bank_levels(bank, phi_track=0, **{f"z{k}": 1})
        assert m4_state(bank, levels, k) == "on", f"M4_{k} off on z after track"
        levels = bank_levels(bank, phi_track=0, **{f"z{k}": 0})
        assert m4_state(bank, levels, k) == "off", f"M4_{k} on without z"


def test_bank_lsb_hold(top, cell):
    print("M4 of the LSB groups follows z alone")
    bank = cell["bank"]
    for k in top.lsb:
        for reset, track, zero in itertools.product((0, 1), (0, 1), (0, 1)):
            levels = bank_levels(bank, phi_reset=reset, phi_track=track, **{f"z{k}": zero})
            expected = "on" if zero else "off"
            assert m4_state(bank, levels, k) == expected, (
                f"M4_{k} with z={zero}, reset={reset}, track={track}")


def test_bank_reference_switches(top, cell):
    print("u turns M5 on, d turns M6 on")
    bank = cell["bank"]
    for k in range(top.bits):
        for level in (1, 0):
            levels = bank_levels(bank, **{f"u{k}": level})
            assert gate_level(bank, levels, f"XM5_{k}") == 1 - level, f"M5_{k} with u={level}"
            levels = bank_levels(bank, **{f"d{k}": level})
            assert gate_level(bank, levels, f"XM6_{k}") == level, f"M6_{k} with d={level}"


def test_track_state(top, cell):
    print("the track phase: M1, M2/M3 and LSB M4 on, MSB M4, M5 and M6 off")
    bank = cell["bank"]
    levels = bank_levels(bank, phi_top=1, phi_bottom=1, phi_track=1,
                         **{f"z{k}": 1 for k in top.lsb})
    assert gate_level(bank, levels, "XM1N") == 1
    for k in top.msb:
        assert gate_level(bank, levels, f"XM2_{k}") == 1
        assert m4_state(bank, levels, k) == "off"
    for k in top.lsb:
        assert m4_state(bank, levels, k) == "on"
    for k in range(top.bits):
        assert gate_level(bank, levels, f"XM5_{k}") == 1
        assert gate_level(bank, levels, f"XM6_{k}") == 0


def test_device_count(top, cell):
    print("element lines against top.devices()")
    found = (2 * len(cell["bank"].elements) + 2 * len(cell["cdac"].elements)
             + len(cell["phases"].elements))
    print(f"  {found} element lines, devices() gives {top.devices()}")
    assert found == top.devices()


def test_expanded_fingers(top, cell):
    print("expanded view: one finger a line, as many fingers as the plain view's m")
    expanded = by_name(read_spice(render_top(top, "specs/frontend12.toml", expand=True)))
    for name in ("phases", "bank", "cdac"):
        plain = cell[name].elements
        lines = expanded[name].elements
        assert all(item.count == 1 for item in lines), f"{name}: a line with m > 1"
        for model in (NFET, PFET, MIM):
            want = sum(item.count for item in plain if item.model == model)
            have = sum(1 for item in lines if item.model == model)
            if want:
                print(f"  {name} {model}: {have} lines for m = {want}")
            assert have == want

    # Split each switch into fingers on the same nets and size
    split = {item.name: item for item in expanded["bank"].elements}
    for item in cell["bank"].elements:
        if not item.name.startswith("XM") or item.count == 1:
            continue
        for index in range(item.count):
            finger = split[f"{item.name}_f{index}"]
            assert finger.nodes == item.nodes and finger.model == item.model
            assert finger.params["W"] == item.params["W"]
            assert finger.params["L"] == item.params["L"]


def write_sizing(tmp_path, data):
    path = tmp_path / "frontend12.json"
    path.write_text(json.dumps(data))
    return path


def test_missing_group_refused(spec, sizing, tmp_path):
    print("a sizing without one group must not build")
    for index in (0, len(sizing["groups"]) - 1):
        data = copy.deepcopy(sizing)
        gone = data["groups"].pop(index)
        print(f"  without group {gone['group']}")
        with pytest.raises((FrontendError, SizingError)):
            build(spec, write_sizing(tmp_path, data))


@pytest.mark.parametrize("label", [5, 12])
def test_relabelled_group_refused(spec, sizing, tmp_path, label):
    print(f"a sizing whose group 0 is labelled {label} must not build")
    data = copy.deepcopy(sizing)
    lowest = min(data["groups"], key=lambda group: group["group"])
    lowest["group"] = label
    with pytest.raises((FrontendError, SizingError)):
        build(spec, write_sizing(tmp_path, data))


@pytest.mark.parametrize("split", [6, "seven"])
def test_split_point_refused(spec, sizing, tmp_path, split):
    print(f"a sizing with m = {split!r} and seven MSB groups must not build")
    data = copy.deepcopy(sizing)
    data["m"] = split
    with pytest.raises((FrontendError, SizingError)):
        build(spec, write_sizing(tmp_path, data))


# Garbled device fields: (where, role, field, value)
GARBLED = [
    ("group", "m2", "fingers", "seventy"),
    ("group", "m2", "fingers", 0),
    ("group", "m5", "finger_um", -2.0),
    ("group", "m4_n", "length_um", 0.1234),
    ("group", "m6", "kind", "p"),
    ("shared", "m1_n", "fingers", None),
    ("shared", "m1_p", "finger_um", "wide"),
]


@pytest.mark.parametrize("where, role, name, value", GARBLED,
                         ids=[f"{w}-{r}-{n}" for w, r, n, _ in GARBLED])
def test_garbled_device_refused(spec, sizing, tmp_path, where, role, name, value):
    print(f"a sizing with {role}.{name} = {value!r} must not build")
    data = copy.deepcopy(sizing)
    table = data["groups"][0]["devices"] if where == "group" else data["devices"]
    table[role][name] = value
    with pytest.raises((FrontendError, SizingError)):
        build(spec, write_sizing(tmp_path, data))


def test_missing_device_field_refused(spec, sizing, tmp_path):
    print("a sizing whose device lacks a field must not build")
    data = copy.deepcopy(sizing)
    del data["groups"][0]["devices"]["m3"]["finger_um"]
    with pytest.raises((FrontendError, SizingError)):
        build(spec, write_sizing(tmp_path, data))


@pytest.mark.parametrize("net, name, value", [("on", "kind", "n"), ("off", "fingers", 0),
                                              ("on", "finger_um", "wide"), ("off", None, None)])
def test_garbled_soft_device_refused(spec, sizing, tmp_path, net, name, value):
    print(f"a sizing with soft.{net}.{name} = {value!r} must not build")
    data = copy.deepcopy(sizing)
    if name is None:
        del data["soft"][net]
    else:
        data["soft"][net][name] = value
    with pytest.raises((FrontendError, SizingError)):
        build(spec, write_sizing(tmp_path, data))


def test_soft_devices_turn_the_input_gate_on(top, cell, sizing):
    print("the last stage of each input-gate chain turns its half on through the soft devices")
    bank = cell["bank"]
    soft = sizing["soft"]
    for net, model, rail, entry in (("trk_on", PFET, "vdd", soft["on"]),
                                    ("trk_off", NFET, "vss", soft["off"])):
        pulls = [item for item in bank.transistors()
                 if item.drain == net and item.model == model and item.source == rail]
        print(f"  {net}: {[(item.name, item.params) for item in pulls]}")
        assert len(pulls) == 1
        assert pulls[0].count == entry["fingers"]
        assert float(pulls[0].params["W"]) == pytest.approx(entry["finger_um"])

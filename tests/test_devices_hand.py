"""Device tables against hand values"""

import math
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from pawsizer import ngspice
from pawsizer.devices import characterise, on_resistance
from pawsizer.devices.kit import corner_cards
from pawsizer.spec import load_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "frontend12.toml"
BUILD = ROOT / "build"
NETLISTS = BUILD / "netlist"
CELLS = ("tgate", "m1gate", "nswitch", "pswitch")

EPS0 = 8.8541878128e-12
TOXE = {"n": 4.148e-9, "p": 4.23e-9}
ACROSS = 1e-3
CHANNEL_POINTS = (0.3, 0.9, 1.5)

# Channel voltages of each cell, where its switch conducts at ss_cold
CELL_POINTS = {"tgate": CHANNEL_POINTS, "m1gate": CHANNEL_POINTS, "nswitch": (0.3, 0.9),
               "pswitch": (0.9, 1.5)}
RAMP = (0.85, 0.95, 10e-9)
INSTANCE = re.compile(r"^(X\S+)(?:\s+\S+){4}\s+(sky130_fd_pr__[np]fet_01v8)\s+L=(\S+)\s+W=(\S+)"
                      r"\s+m=(\d+)(?:\s+mult=\5)?\s*$", re.M)
# Listed misses: these cases fail and stay in, as the document "Listed misses" records
OFF_SWITCH_MISS = pytest.mark.xfail(strict=True, reason=(
    "listed miss: the on-resistance table stops at 1 Tohm a finger where the switch is off"))
OVERLAP_MISS = pytest.mark.xfail(strict=True, reason=(
    "listed miss: the NMOS charge is 1.56 times the channel-charge hand value, because "
    "the overlap feedthrough is left out of the hand value"))
VTH = {"n": "@m.xvthn.msky130_fd_pr__nfet_01v8[vth]",
       "p": "@m.xvthp.msky130_fd_pr__pfet_01v8[vth]"}


def require_tools():
    """Fail with the name of whatever the checks cannot run without."""
    command = os.environ.get("NGSPICE", "ngspice")
    assert shutil.which(command), f"ngspice is not on PATH (looked for {command!r})"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so the kit's models cannot be read"
    for cell in CELLS:
        path = NETLISTS / f"{cell}.spice"
        assert path.is_file(), f"{path} is missing: run 'make all' to build build/netlist"


def compared(what, unit, table, source, other):
    return (f"{what}: table {table:.6g} {unit}, {source} {other:.6g} {unit}, "
            f"ratio {table / other:.4f}")


def find_class(data, name):
    for item in data.classes:
        if item.name == name:
            return item
    raise AssertionError(f"no device class {name} in {[item.name for item in data.classes]}")


def netlist_devices(data, cell):
    """Return (instance, class, finger count) of every transistor line of a cell netlist."""
    text = (NETLISTS / f"{cell}.spice").read_text()
    found = []
    for name, model, length, width, fingers in INSTANCE.findall(text):
        matches = [item for item in data.classes if item.model == model
                   and math.isclose(item.length_um, float(length), abs_tol=1e-6)
                   and math.isclose(item.finger_um, float(width), abs_tol=1e-6)]
        assert len(matches) == 1, f"{cell} {name}: no one class for {model} L={length} W={width}"
        found.append((name, matches[0], int(fingers)))
    assert found, f"{NETLISTS / cell}.spice holds no transistor line"
    return found


def deck_text(spec, corner_name, title, parameters, sources, dut, measures, includes=(),
              analysis="op"):
    corner = spec.corner(corner_name)
    cells = ["", "* Cells", *includes] if includes else []
    lines = [f"* {title}", "", "* Models", *corner_cards(corner),
             f".temp {corner.temp:g}",
             "* Resolve pA leaks, as the table deck does",
             ".option abstol=1e-15", *cells, "",
             "* Parameters", *parameters, "",
             "* Sources", *sources, "",
             "* DUT", *dut, "",
             "* Control", ".control", analysis, "",
             "* Measures", *measures, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def spec():
    return load_spec(SPEC)


@pytest.fixture(scope="module")
def tables(spec):
    """Read the device tables on first use, so that a missing tool fails the test."""
    found = []

    def read():
        if not found:
            require_tools()
            found.append(characterise(spec, BUILD, progress=print))
        return found[0]
    return read


@pytest.fixture(scope="module")
def simulate(spec, tables, tmp_path_factory):
    """Run the hand deck of a corner once, on first use."""
    results = {}
    builders = {"ss_cold": ss_cold_deck, "ff_hot": ff_hot_deck, "tt": tt_deck,
                "tt_ramp": ramp_deck}

    def run(corner_name):
        if corner_name not in results:
            require_tools()
            text = builders[corner_name](spec, tables())
            folder = tmp_path_factory.mktemp(f"hand_{corner_name}")
            print(f"running the {corner_name} hand deck in {folder}")
            result = ngspice.run(ngspice.Deck(f"hand_{corner_name}", text, folder))
            print(f"{corner_name}: {len(result.values)} values in {result.seconds:.1f} s")
            results[corner_name] = result.values
        return results[corner_name]
    return run


def ss_cold_deck(spec, data):
    sources, dut, measures = [], [], []

    # Drive each cell with 1 mV from b to a at every channel voltage
    gates = {"tgate": "vdd 0", "m1gate": "vdd vdd", "nswitch": "vdd", "pswitch": "0"}
    supplies = {"tgate": "vdd 0", "m1gate": "vdd 0", "nswitch": "0", "pswitch": "vdd"}
    for cell in CELLS:
        for k, volts in enumerate(CHANNEL_POINTS):
            if volts not in CELL_POINTS[cell]:
                continue
            node = f"{cell}{k}"
            sources += [f"va_{node} a_{node} 0 {volts:g}",
                        f"vb_{node} b_{node} 0 {{{volts:g} + across}}"]
            dut.append(f"x{node} a_{node} b_{node} {gates[cell]} {supplies[cell]} {cell}")
            measures += [f"let ia_{node} = i(va_{node})", f"let ib_{node} = -i(vb_{node})",
                         f"print ia_{node} ib_{node}"]

    # Set one point of each drain-current table
    for key, name, level, volts in (("n", "nfet_w1p5_l0p15", "vcm", 0.95),
                                    ("p", "pfet_w2_l0p15", "vrefp", 1.65)):
        item = find_class(data, name)
        gate, bulk = ("vdd", "0") if key == "n" else ("0", "vdd")
        sources += [f"vfix_{key} fix_{key} 0 {{{level}}}", f"vsw_{key} sw_{key} 0 {volts:g}"]
        dut.append(f"xdrain_{key} sw_{key} {gate} fix_{key} {bulk} {item.spice()}")
        measures += [f"let drain_{key} = -i(vsw_{key})", f"print drain_{key}"]

    return deck_text(
        spec, "ss_cold", "Hand checks of the device tables at ss_cold",
        [f".param vdd={spec.vdd:g} vcm={spec.vcm:g} vrefp={spec.vrefp:g} across={ACROSS:g}"],
        ["vdd vdd 0 {vdd}", *sources], dut, measures,
        [f'.include "{NETLISTS / cell}.spice"' for cell in CELLS])


def ff_hot_deck(spec, data):
    sources = ["vdd vdd 0 {vdd}", "vfix fix 0 {vcm}"]
    dut, measures = [], []

    # Hold each PMOS finger off between 1.7 V and vcm
    for key, name in (("short", "pfet_w1p5_l0p15"), ("long", "pfet_w1p5_l0p5")):
        item = find_class(data, name)
        sources.append(f"vsw_{key} sw_{key} 0 1.7")
        dut.append(f"xoff_{key} sw_{key} vdd fix vdd {item.spice()}")
        measures += [f"let off_{key} = -i(vsw_{key})", f"print off_{key}"]

    return deck_text(spec, "ff_hot", "Hand checks of the device tables at ff_hot",
                     [f".param vdd={spec.vdd:g} vcm={spec.vcm:g}"], sources, dut, measures)


def tt_deck(spec, data):
    nfet = find_class(data, "nfet_w1p5_l0p15")
    pfet = find_class(data, "pfet_w1p5_l0p15")
    return deck_text(
        spec, "tt", "Hand checks of the device tables at tt",
        [f".param vdd={spec.vdd:g}"],
        ["vdd vdd 0 {vdd}", "vsn sn 0 0", "vdn dn 0 0", "vsp sp 0 {vdd}", "vdp dp 0 {vdd}"],
        [f"xvthn dn vdd sn 0 {nfet.spice()}", f"xvthp dp 0 sp vdd {pfet.spice()}"],
        [f"let vth_n = {VTH['n']}", f"let vth_p = {VTH['p']}", "print vth_n vth_p"])


def ramp_deck(spec, data):
    nfet = find_class(data, "nfet_w1p5_l0p15")
    pfet = find_class(data, "pfet_w2_l0p15")
    return deck_text(
        spec, "tt", "Junction capacitance from a drain ramp at tt",
        [f".param vdd={spec.vdd:g} low={RAMP[0]:g} high={RAMP[1]:g} time={RAMP[2]:g}"],
        ["vdd vdd 0 {vdd}", "vmid mid 0 {(low + high) / 2}",
         "vjdn jdn 0 pwl(0 {low} {time} {high})", "vjbn jbn 0 0",
         "vjdp jdp 0 pwl(0 {low} {time} {high})", "vjbp jbp vdd 0"],
        [f"xrampn jdn 0 mid jbn {nfet.spice()}", f"xrampp jdp vdd mid jbp {pfet.spice()}"],
        [f"meas tran {name} find i({source}) at={RAMP[2] / 2:g}"
         for name, source in (("bulk_n", "vjbn"), ("drain_n", "vjdn"), ("bulk_p", "vjbp"),
                              ("drain_p", "vjdp"))],
        analysis=f"tran {RAMP[2] / 1000:g} {RAMP[2]:g}")


@pytest.mark.parametrize("cell, volts", [
    pytest.param(cell, volts, marks=OFF_SWITCH_MISS if (cell, volts) == ("m1gate", 1.5) else ())
    for cell in CELLS for volts in CELL_POINTS[cell]])
def test_ron_of_netlisted_switch(tables, simulate, cell, volts):
    """Design review R2: on-resistance of a multi-finger switch from the finger tables."""
    data = tables()
    values = simulate("ss_cold")
    on = [(name, item, fingers) for name, item, fingers in netlist_devices(data, cell)
          if cell in ("tgate", "pswitch") or item.kind == "n"]
    print(f"{cell} at ss_cold, {volts:g} V on the channel: on "
          + ", ".join(f"{name} {fingers} x {item.name}" for name, item, fingers in on))

    node = f"{cell}{CHANNEL_POINTS.index(volts)}"
    current = (values[f"ia_{node}"] + values[f"ib_{node}"]) / 2
    print(f"currents into b {values[f'ib_{node}']:.6g} A, out of a {values[f'ia_{node}']:.6g} A")
    simulated = ACROSS / current
    table = on_resistance([(data.get("ss_cold", item.name).ron, fingers)
                           for _, item, fingers in on], volts, volts)
    line = compared("on-resistance", "ohms", table, "ngspice", simulated)
    print(line)
    assert 0.95 <= table / simulated <= 1.05, f"{line}, over 5 percent apart"


def test_kit_oxide_thickness(tables):
    """Hand oxide thickness against the kit's model cards."""
    tables()
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    text = (library / "continuous" / "models_fet.spice").read_text()
    for kind, toxe in TOXE.items():
        model = f"sky130_fd_pr__{kind}fet_01v8"
        match = re.search(rf"^\.subckt\s+{model}\s.*?^\.ends", text, re.M | re.S)
        assert match, f"models_fet.spice holds no subcircuit {model}"
        found = {float(value) for value in re.findall(r"\btoxe\s*=\s*(\S+)", match[0])}
        print(f"{model}: toxe {sorted(found)} m, hand {toxe:g} m")
        assert found == {toxe}, f"{model}: toxe {sorted(found)} m, hand {toxe:g} m"


def test_gate_capacitance(tables, spec):
    data = tables()
    drawn = set(data.roles)
    classes = [item for item in data.classes
               if item.length_nm == 150 and drawn & set(item.users)]
    print("drawn classes at L = 0.15 um: " + ", ".join(item.name for item in classes))
    assert classes, "no drawn class at L = 0.15 um"
    failures = []
    for item in classes:
        finger = data.get("tt", item.name)
        volts = 0.0 if item.kind == "n" else spec.vdd
        cox_wl = 3.9 * EPS0 / TOXE[item.kind] * item.finger_um * item.length_um * 1e-12
        gate_on, gate_off = finger.gate_on.at(volts), finger.gate_off.at(volts)
        line = (compared(f"{item.name} gate_on at tt, {volts:g} V", "F", gate_on, "Cox W L",
                         cox_wl) + f", gate_off {gate_off:.6g} F")
        print(line)
        if not 0.8 <= gate_on / cox_wl <= 1.5:
            failures.append(line + " (gate_on outside 0.8 to 1.5 Cox W L)")
        if not gate_off < gate_on:
            failures.append(line + " (gate_off is not below gate_on)")
    assert not failures, "; ".join(failures)


@pytest.mark.parametrize("kind, name, sign", [
    pytest.param("n", "nfet_w1p5_l0p15", -1, marks=OVERLAP_MISS),
    ("p", "pfet_w1p5_l0p15", 1)])
def test_injected_charge(tables, simulate, spec, kind, name, sign):
    data = tables()
    values = simulate("tt")
    item = find_class(data, name)
    volts = 0.0 if kind == "n" else spec.vdd
    vth = values[f"vth_{kind}"]
    print(f"{VTH[kind]} = {vth:.4f} V")

    cox_wl = 3.9 * EPS0 / TOXE[kind] * item.finger_um * item.length_um * 1e-12
    hand = sign * cox_wl * (spec.vdd - abs(vth)) / 2
    charge = data.get("tt", name).charge.at(volts)
    line = compared(f"{name} charge at tt, {volts:g} V", "C", charge, "W L Cox (Vgs - Vt)/2", hand)
    print(line)
    assert 0.8 <= charge / hand <= 1.5, f"{line}, not 0.8 to 1.5 times with the same sign"


@pytest.mark.parametrize("key, name, level, volts", [("n", "nfet_w1p5_l0p15", "vcm", 0.95),
                                                     ("p", "pfet_w2_l0p15", "vrefp", 1.65)])
def test_drain_current_point(tables, simulate, key, name, level, volts):
    data = tables()
    values = simulate("ss_cold")
    table = data.get("ss_cold", name).drain[level].at(volts)
    line = compared(f"{name} drain current at ss_cold, {level} to {volts:g} V", "A", table,
                    "ngspice", values[f"drain_{key}"])
    print(line)
    assert 0.99 <= table / values[f"drain_{key}"] <= 1.01, f"{line}, over 1 percent apart"


@pytest.mark.parametrize("key, name", [("short", "pfet_w1p5_l0p15"), ("long", "pfet_w1p5_l0p5")])
def test_off_current_point(tables, simulate, key, name):
    data = tables()
    values = simulate("ff_hot")
    table = data.get("ff_hot", name).off.at(1.7)
    line = compared(f"{name} off current at ff_hot, 1.7 V to vcm", "A", table, "ngspice",
                    values[f"off_{key}"])
    print(line)
    assert 0.98 <= table / values[f"off_{key}"] <= 1.02, f"{line}, over 2 percent apart"


def test_pmos_leak_against_length(tables):
    """Design review, second review case 1 (R13): the PMOS half of M1 leaks at L = 0.15 um."""
    data = tables()
    short = data.get("ff_hot", "pfet_w1p5_l0p15").off.at(1.7)
    long = data.get("ff_hot", "pfet_w1p5_l0p5").off.at(1.7)
    print(f"ff_hot, 1.7 V to vcm: L = 0.15 um {short * 1e9:.3f} nA, "
          f"L = 0.5 um {long * 1e9:.5f} nA, ratio {abs(short / long):.0f}")
    assert 2e-9 <= short <= 20e-9, f"L = 0.15 um leaks {short * 1e9:.3f} nA, not 2 to 20 nA"
    assert abs(long) * 100 <= abs(short), (f"L = 0.5 um leaks {long * 1e9:.5f} nA, not 100 "
                                           f"times under {short * 1e9:.3f} nA")


def test_m1_tail_conductance(tables, spec):
    """Design review R16: the channel sweep of M1's finger near vcm at ss_cold."""
    finger = tables().get("ss_cold", "nfet_w1p5_l0p15")
    failures = []
    for volts, expected in ((0.85, 10.0e3), (0.9, 27.0e3), (0.95, 91.7e3)):
        ohms = finger.ron.at(volts)
        line = compared(f"ron at ss_cold, {volts:g} V", "ohms", ohms, "review", expected)
        print(line)
        if not 0.95 <= ohms / expected <= 1.05:
            failures.append(line)

    # Take the large-signal conductance of the vcm table within 50 mV of vcm
    drain = finger.drain["vcm"]
    offset = drain.volts - spec.vcm
    near = (np.abs(offset) <= 0.05 + 1e-9) & (np.abs(offset) > 1e-9)
    conductance = drain.values[near] / offset[near]
    weakest = int(np.argmin(conductance))
    low = 1.5 / finger.ron.at(spec.vcm + 0.05)
    high = 1 / finger.ron.at(spec.vcm)
    line = (f"smallest conductance {conductance[weakest] * 1e6:.3f} uS at "
            f"{drain.volts[near][weakest]:g} V ({1 / conductance[weakest] / 1e3:.1f} kohm), "
            f"range {low * 1e6:.3f} to {high * 1e6:.3f} uS")
    print(f"{near.sum()} points within 50 mV of vcm, {line}")
    if not low < conductance[weakest] < high:
        failures.append(line)
    assert not failures, "; ".join(failures)


@pytest.mark.parametrize("key, name", [("n", "nfet_w1p5_l0p15"), ("p", "pfet_w2_l0p15")])
def test_junction_capacitance_against_a_ramp(tables, simulate, spec, key, name):
    """The small-signal capacitance tables against the current of a drain ramp."""
    data = tables()
    values = simulate("tt_ramp")
    finger = data.get("tt", name)
    slope = (RAMP[1] - RAMP[0]) / RAMP[2]
    volts = (RAMP[0] + RAMP[1]) / 2
    failures = []
    for table, simulated in ((finger.junction, values[f"bulk_{key}"] / slope),
                             (finger.drain_off, -values[f"drain_{key}"] / slope)):
        line = compared(f"{name} {table.name} at tt, {volts:g} V", "F", table.at(volts),
                        "ramp current over slope", simulated)
        print(line)
        if not 0.97 <= table.at(volts) / simulated <= 1.03:
            failures.append(line)
    assert not failures, "; ".join(failures)

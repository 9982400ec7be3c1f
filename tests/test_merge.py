"""Merge of the extracted fingers"""

import math
import re
import shutil
from pathlib import Path

import pytest

from pawsizer.devices.kit import corner_cards
from pawsizer.layout.build import scripts
from pawsizer.layout.extract import extract_cell
from pawsizer.layout.magic import LayoutError, build_cell
from pawsizer.layout.merge import MergeError, merge_file
from pawsizer.netlist import write_cells
from pawsizer.ngspice import Deck, run
from pawsizer.sizing import report
from pawsizer.sizing.saved import sized_cells
from pawsizer.spec import load_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "frontend12.toml"
CASES = ROOT / "tests" / "cases"
CELLS = ("tgate", "m1gate", "group_slice")
KIT_DEVICE = re.compile(r"^sky130_fd_pr__\w+$")
MIM = "sky130_fd_pr__cap_mim_m3_1"

# Junction sums agree to the printed digits, port capacitances within 1 percent
JUNCTION_TOLERANCE = 1e-9
CAPACITANCE_TOLERANCE = 0.01

# DC bias of the capacitance runs: supplies at 1.8 V and 0, analog nodes at mid-supply,
# every switch off (tgate gates at gn = 0 and gp = 1.8 V, slice inputs low)
FREQUENCY_HZ = 1e7
BIAS = {
    "tgate": {"a": 0.9, "b": 0.9, "gn": 0.0, "gp": 1.8, "vdd": 1.8, "vss": 0.0},
    "m1gate": {"a": 0.9, "b": 0.9, "gn": 0.0, "gp": 1.8, "vdd": 1.8, "vss": 0.0},
    "group_slice": {"vin": 0.9, "vcm": 0.9, "vrefp": 1.8, "vrefm": 0.0, "top": 0.9,
                    "bot": 0.9, "trk": 0.0, "z": 0.0, "up": 0.0, "dn": 0.0, "vdd": 1.8,
                    "vss": 0.0},
}


# Reading netlists apart from the merge's own reader

def instances(text):
    """(nets, model, parameters) of every X line in a netlist."""
    found = []
    for line in text.splitlines():
        words = re.sub(r"\s\$.*$", "", line).split()
        if not words or not words[0].lower().startswith("x"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        found.append((plain[:-1], plain[-1], params))
    return found


def ports(text, cell):
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I)
    assert match, f"no .subckt {cell}"
    return match[1].split()


def net_junctions(text):
    """Summed drain and source area and perimeter of every net, times m."""
    sums = {}
    for nets, model, params in instances(text):
        if model == MIM:
            continue
        drain, _, source, _ = nets
        count = float(params.get("m", 1))
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            area_sum, perimeter_sum = sums.get(net, (0.0, 0.0))
            sums[net] = (area_sum + count * float(params[area]),
                         perimeter_sum + count * float(params[perimeter]))
    return sums


def paired(merged, unmerged):
    """Keys found on both sides, and a difference for each key found on one side only."""
    keys = sorted(set(merged) | set(unmerged))
    both = [key for key in keys if key in merged and key in unmerged]
    return both, [f"{key}: on one side only" for key in keys if key not in both]


def junction_differences(merged, unmerged, tolerance=JUNCTION_TOLERANCE):
    """Nets whose summed area or perimeter differs by more than the tolerance."""
    nets, differences = paired(merged, unmerged)
    for net in nets:
        for index, what in enumerate(("area", "perimeter")):
            new, old = merged[net][index], unmerged[net][index]
            if abs(new - old) > tolerance * abs(old):
                differences.append(f"{net}: {what} {new!r} against {old!r}")
    return differences


def capacitance_differences(merged, unmerged, tolerance=CAPACITANCE_TOLERANCE):
    """Ports whose capacitance differs by more than the tolerance, or is not positive."""
    ports, differences = paired(merged, unmerged)
    for port in ports:
        new, old = merged[port], unmerged[port]
        if not old > 0 or not new > 0:
            differences.append(f"{port}: {new!r} and {old!r} are not both positive")
        elif abs(new - old) > tolerance * old:
            differences.append(f"{port}: {new:.6g} F against {old:.6g} F")
    return differences


def schematic_counts(schematics, cell):
    """Kit instances of a schematic flattened through its cells: one a finger, and one a
    group of fingers with the MiM units one each."""
    fingers = groups = 0
    for _, model, params in instances(schematics[cell]):
        count = int(params.get("m", 1))
        if model in schematics:
            more_fingers, more_groups = schematic_counts(schematics, model)
            fingers, groups = fingers + count * more_fingers, groups + count * more_groups
        elif model == MIM:
            fingers, groups = fingers + count, groups + count
        else:
            assert KIT_DEVICE.match(model), f"{cell}: unknown model {model}"
            fingers, groups = fingers + count, groups + 1
    return fingers, groups


def port_capacitances(netlist, cell, folder):
    """Capacitance of every port from an AC run, one port driven at a time."""
    text = netlist.read_text()
    names = ports(text, cell)
    corner = load_spec(SPEC).corner("tt")
    lines = [f"* port capacitance of {cell}", *corner_cards(corner),
             f'.include "{netlist}"', f"xdut {' '.join(names)} {cell}"]
    lines += [f"v{port} {port} 0 dc {BIAS[cell][port]} ac 0" for port in names]
    lines += [".control", "op"]
    for port in names:
        lines += [f"alter v{port} acmag=1",
                  f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
                  f"let c_{port} = -imag(v{port}#branch)/(2*pi*{FREQUENCY_HZ:g})",
                  f"print c_{port}",
                  f"alter v{port} acmag=0"]
    lines += [".endc", ".end"]
    result = run(Deck(f"{cell}_{folder.name}", "\n".join(lines) + "\n", folder),
                 timeout=300)
    return {port: result.values[f"c_{port}"] for port in names}


@pytest.fixture(scope="module")
def extracted(frontend12, tmp_path_factory):
    """The design's tgate, m1gate and group_slice drawn, extracted and merged."""
    spec, _, _, sizing = frontend12
    root = tmp_path_factory.mktemp("merge")
    report.write(sizing, "pawsizer size specs/frontend12.toml", root / "frontend12.json",
                 root / "frontend12.md")
    cells = sized_cells(spec, root / "frontend12.json")
    write_cells(cells, "specs/frontend12.toml", root / "netlist")
    drawn = scripts(cells)
    found = {}
    for cell in CELLS:
        print(f"{cell}: drawing, extracting and merging in {root}")
        build_cell(drawn[cell], root)
        unmerged = extract_cell(cell, root, root / "netlist" / f"{cell}.spice")
        merged = root / "merged" / f"{cell}.spice"
        before, after = merge_file(unmerged, merged, cell)
        print(f"{cell}: {before} instances extracted, {after} merged")
        found[cell] = (unmerged, merged)
    schematics = {path.stem: path.read_text() for path in (root / "netlist").glob("*.spice")}
    return root, found, schematics


# The design's cells

@pytest.mark.parametrize("cell", CELLS)
def test_instance_counts(extracted, cell):
    _, found, schematics = extracted
    unmerged, merged = (path.read_text() for path in found[cell])
    fingers, groups = schematic_counts(schematics, cell)
    print(f"{cell}: {len(instances(unmerged))} extracted and {len(instances(merged))} merged "
          f"instances, the schematic has {fingers} fingers in {groups} groups")
    assert len(instances(unmerged)) == fingers
    assert len(instances(merged)) == groups
    assert ports(merged, cell) == ports(schematics[cell], cell)


@pytest.mark.parametrize("cell", CELLS)
def test_junctions_sum_to_the_extraction(extracted, cell):
    _, found, _ = extracted
    unmerged, merged = (net_junctions(path.read_text()) for path in found[cell])
    for net in sorted(unmerged):
        print(f"{cell} {net}: {unmerged[net][0]:.6g} um2, {unmerged[net][1]:.6g} um")
    assert unmerged
    assert junction_differences(merged, unmerged) == []


@pytest.mark.parametrize("cell", CELLS)
def test_parasitics_pass_through(extracted, cell):
    _, found, _ = extracted
    unmerged, merged = (path.read_text() for path in found[cell])
    wires = [[line for line in text.splitlines() if line.startswith("C")]
             for text in (unmerged, merged)]
    print(f"{cell}: {len(wires[0])} capacitors extracted")
    assert wires[0] and wires[0] == wires[1]


@pytest.mark.parametrize("cell", CELLS)
def test_port_capacitance_agrees(extracted, cell):
    root, found, _ = extracted
    unmerged, merged = found[cell]
    before = port_capacitances(unmerged, cell, root / "ac" / f"{cell}_unmerged")
    after = port_capacitances(merged, cell, root / "ac" / f"{cell}_merged")
    for port in before:
        print(f"{cell} {port}: {before[port] * 1e15:.4f} fF extracted, "
              f"{after[port] * 1e15:.4f} fF merged, "
              f"{(after[port] - before[port]) / before[port]:+.2e}")
    assert capacitance_differences(after, before) == []


def test_extraction_with_another_port_fails(extracted, tmp_path):
    root, _, schematics = extracted
    (tmp_path / "gds").mkdir()
    shutil.copyfile(root / "gds" / "tgate.gds", tmp_path / "gds" / "tgate.gds")
    schematic = tmp_path / "tgate.spice"
    schematic.write_text(schematics["tgate"].replace(".subckt tgate a b", ".subckt tgate a x b"))
    print("a schematic port that the layout lacks must fail the extraction")
    with pytest.raises(LayoutError, match="differ from the schematic"):
        extract_cell("tgate", tmp_path, schematic)
    assert not (tmp_path / "extract" / "tgate.spice").exists()


def test_extraction_without_gds_fails(tmp_path):
    schematic = tmp_path / "tgate.spice"
    schematic.write_text(".subckt tgate a b gn gp vdd vss\n.ends\n")
    with pytest.raises(LayoutError, match="GDS .* is missing"):
        extract_cell("tgate", tmp_path, schematic)


# Hand-written cases

def merged_hand(tmp_path):
    target = tmp_path / "hand.spice"
    counts = merge_file(CASES / "merge_hand.spice", target, "hand")
    return counts, target.read_text()


def test_first_line_says_generated(tmp_path):
    _, text = merged_hand(tmp_path)
    print(text.splitlines()[0])
    assert text.startswith("* hand: generated by pawsizer.layout.merge")


def test_swapped_fingers_merge_onto_their_nets(tmp_path):
    counts, text = merged_hand(tmp_path)
    print(f"{counts[0]} instances in, {counts[1]} out")
    pairs = [(nets, params) for nets, _, params in instances(text) if "m" in params]
    assert len(pairs) == 1
    nets, params = pairs[0]
    assert params["m"] == params["mult"] == "2"

    # Check the means of the pair on each of its nets
    on_a = {"area": (0.62 + 0.5) / 2, "perimeter": (4.62 + 3.5) / 2}
    on_b = {"area": (0.33 + 0.1) / 2, "perimeter": (2.33 + 1.1) / 2}
    drain, _, source, _ = nets
    assert {drain, source} == {"a", "b"}
    by_net = {drain: ("ad", "pd"), source: ("as", "ps")}
    for net, expected in (("a", on_a), ("b", on_b)):
        area, perimeter = (float(params[name]) for name in by_net[net])
        print(f"{net}: {area} um2 and {perimeter} um a finger")
        assert area == pytest.approx(expected["area"], rel=1e-12)
        assert perimeter == pytest.approx(expected["perimeter"], rel=1e-12)

    # Check every net's sums against the hand-written fingers
    unmerged = net_junctions((CASES / "merge_hand.spice").read_text())
    assert junction_differences(net_junctions(text), unmerged) == []


def test_devices_that_differ_stay_apart(tmp_path):
    counts, text = merged_hand(tmp_path)
    found = instances(text)
    widths = sorted(params["w"] for _, model, params in found
                    if model == "sky130_fd_pr__nfet_01v8" and params.get("m") is None)
    print(f"unmerged nfet widths {widths}, {counts}")
    assert counts == (7, 6)
    assert widths == ["1", "2"]
    assert [model for _, model, _ in found].count("sky130_fd_pr__pfet_01v8") == 1


def test_mim_units_stay_apart(tmp_path):
    _, text = merged_hand(tmp_path)
    units = [params for _, model, params in instances(text) if model == MIM]
    print(f"{len(units)} MiM units: {units}")
    assert len(units) == 2
    assert all("m" not in params and "mult" not in params for params in units)


def test_capacitors_pass_unchanged(tmp_path):
    _, text = merged_hand(tmp_path)
    assert "C0 a b 1.25f" in text.splitlines()
    assert "C1 g vss 0.5f $ **FLOATING" in text.splitlines()


# Inputs that must fail

def test_missing_file_fails(tmp_path):
    with pytest.raises(MergeError, match="missing"):
        merge_file(tmp_path / "gone.spice", tmp_path / "out.spice", "hand")
    assert not (tmp_path / "out.spice").exists()


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("\n")
    with pytest.raises(MergeError, match="empty"):
        merge_file(path, tmp_path / "out.spice", "hand")


def test_garbled_line_fails(tmp_path):
    with pytest.raises(MergeError, match="not a number"):
        merge_file(CASES / "merge_garbled.spice", tmp_path / "out.spice", "hand")


@pytest.mark.parametrize("old, new, message", [
    ("C0 a b 1.25f", "R0 a b 100", "unknown kind"),
    ("C0 a b 1.25f", "X8 a b vdd vss inverter", "unknown kind"),
    ("C0 a b 1.25f", "C0 a b", "cannot read the capacitor"),
    (" w=1 l=0.15", " l=0.15", "without w"),
    (" w=1 l=0.15", " w=1", "without l"),
    ("l=3.065 w=3.065\nX7", "l=3.065\nX7", "without w"),
    (" w=1 l=0.15", " w=1 l=0.15 m=2", "merged already"),
    (".ends", "", "without .ends"),
])
def test_unreadable_netlists_fail(tmp_path, old, new, message):
    text = (CASES / "merge_hand.spice").read_text()
    assert old in text
    path = tmp_path / "edited.spice"
    path.write_text(text.replace(old, new, 1))
    print(f"{old!r} replaced by {new!r}")
    with pytest.raises(MergeError, match=message):
        merge_file(path, tmp_path / "out.spice", "hand")


# The comparisons at their limits

def test_junction_comparison_limits():
    reference = {"a": (1.0, 4.0), "b": (0.5, 3.0)}
    inside = {"a": (1.0 * (1 + 0.9e-9), 4.0), "b": (0.5, 3.0 * (1 - 0.9e-9))}
    past_area = {"a": (1.0 * (1 + 1.1e-9), 4.0), "b": (0.5, 3.0)}
    past_perimeter = {"a": (1.0, 4.0), "b": (0.5, 3.0 * (1 - 1.1e-9))}
    assert junction_differences(inside, reference) == []
    assert len(junction_differences(past_area, reference)) == 1
    assert len(junction_differences(past_perimeter, reference)) == 1
    assert junction_differences({"a": (1.0, 4.0)}, reference) == ["b: on one side only"]


def test_capacitance_comparison_limits():
    reference = {"a": 100e-15, "b": 10e-15}
    assert capacitance_differences({"a": 100.99e-15, "b": 9.901e-15}, reference) == []
    assert len(capacitance_differences({"a": 101.01e-15, "b": 10e-15}, reference)) == 1
    assert len(capacitance_differences({"a": 100e-15, "b": 9.899e-15}, reference)) == 1
    assert len(capacitance_differences({"a": 100e-15}, reference)) == 1
    assert len(capacitance_differences({"a": 100e-15, "b": math.nan}, reference)) == 1
    assert len(capacitance_differences({"a": -100e-15, "b": 10e-15},
                                       {"a": -100e-15, "b": 10e-15})) == 1

"""Cell parameters, schematics and layouts"""

import re
from pathlib import Path

import pytest

from pawsizer.cells import Mos, Mim, ParameterError, load_cells, to_nm
from pawsizer.layout import cells as drawings
from pawsizer.layout.build import scripts
from pawsizer.layout.magic import LayoutError, build_cell, run_magic
from pawsizer.layout.mos import column_x, interior_diffusion_um
from pawsizer.netlist import render_all
from pawsizer.sizing.saved import sized_cells
from pawsizer.spec import load_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "frontend12.toml"
CASES = ROOT / "tests" / "cases"
FIRST_CUT = CASES / "first_cut.toml"
SIZINGS = ("sizing_small.json", "sizing_large.json", "sizing_floor.json")


def painted(tcl_text):
    """Return (layer, x0, y0, x1, y1) in nm for every paint in a Magic script."""
    shapes = []
    box = None
    for line in tcl_text.splitlines():
        words = line.split()
        if words and words[0] == "box":
            box = [round(float(word[:-2]) * 1000) for word in words[1:5]]
        elif words and words[0] == "paint":
            shapes.append((words[1], *box))
    return shapes


def fingers_in_tcl(tcl_text, diffusion):
    """Return (length, width) in nm of every gate that crosses a diffusion of the given kind."""
    shapes = painted(tcl_text)
    fingers = []
    for layer, x0, y0, x1, y1 in shapes:
        if layer != diffusion:
            continue
        for other, gx0, gy0, gx1, gy1 in shapes:
            if other == "poly" and gx0 >= x0 and gx1 <= x1 and gy0 < y0 and gy1 > y1:
                fingers.append((gx1 - gx0, y1 - y0))
    return fingers


def schematic_devices(text):
    """Return (name, model, L um, W um, m) for every transistor line of a netlist."""
    found = []
    for line in text.splitlines():
        match = re.match(r"^(X\S+) .* (sky130_fd_pr__[np]fet_01v8) L=(\S+) W=(\S+) m=(\d+)"
                         r"(?: mult=\5)?$", line)
        if match:
            found.append((match[1], match[2], float(match[3]), float(match[4]), int(match[5])))
    return found


def sized(case):
    return sized_cells(load_spec(SPEC), CASES / case)


@pytest.fixture(scope="module")
def cells():
    return sized("sizing_small.json")


@pytest.mark.parametrize("request_", [("n", 4, 2.0), ("p", 6, 4.0), ("n", 1, 0.42), ("p", 3, 1.5)])
def test_fingers_in_tcl_and_schematic(request_):
    kind, fingers, finger_um = request_
    print(f"checking {fingers} fingers of {finger_um} um ({kind})")
    mos = Mos.from_um(kind, fingers, finger_um)
    draw = drawings.nswitch if kind == "n" else drawings.pswitch
    found = fingers_in_tcl(draw(mos).text(), "ndiff" if kind == "n" else "pdiff")
    assert len(found) == fingers
    assert all(length == 150 and width == round(finger_um * 1000) for length, width in found)


def test_tgate_tcl_and_schematic_agree(cells):
    print("checking tgate fingers in the Tcl against the schematic")
    text = drawings.tgate(cells.tgate).text()
    devices = {name: (model, w, m) for name, model, _, w, m in
               schematic_devices(render_all(cells, "test")["tgate"])}
    for diffusion, name, mos in (("ndiff", "XMN", cells.tgate.n), ("pdiff", "XMP", cells.tgate.p)):
        found = fingers_in_tcl(text, diffusion)
        model, width, multiplier = devices[name]
        assert model == mos.model
        assert len(found) == multiplier == mos.fingers
        assert {w for _, w in found} == {round(width * 1000)} == {mos.finger_nm}


def test_m1gate_tcl(cells):
    print("checking m1gate gates in the Tcl: 12 NMOS at L = 0.15 um, 4 PMOS at L = 0.5 um")
    text = scripts(cells)["m1gate"].text()
    nmos = fingers_in_tcl(text, "ndiff")
    pmos = fingers_in_tcl(text, "pdiff")
    print(f"NMOS gates {nmos}, PMOS gates {pmos}")
    assert nmos == [(150, 1500)] * 12
    assert pmos == [(500, 1500)] * 4


def test_m1gate_schematic(cells):
    print("checking the gate lengths in the m1gate schematic")
    text = render_all(cells, "test")["m1gate"]
    print(text)
    devices = {name: rest for name, *rest in schematic_devices(text)}
    assert devices == {
        "XM1N": ["sky130_fd_pr__nfet_01v8", 0.15, 1.5, 12],
        "XM1P": ["sky130_fd_pr__pfet_01v8", 0.5, 1.5, 4],
    }
    assert text.splitlines()[1] == ".subckt m1gate a b gn gp vdd vss"


def test_pitch_follows_length():
    print("finger pitch is 480 nm at L = 0.15 um and 830 nm at L = 0.5 um")
    assert column_x(1, 150) == 480
    assert column_x(1, 500) == 830


@pytest.mark.parametrize("finger_um, length_um, expected", [
    (2.0, 0.15, (0.33, 2.33)), (1.5, 0.5, (0.2475, 1.83)),
])
def test_interior_diffusion(finger_um, length_um, expected):
    print(f"inner finger diffusion at W = {finger_um} um, L = {length_um} um")
    mos = Mos.from_um("n", 4, finger_um, length_um=length_um)
    area, perimeter = interior_diffusion_um(mos)
    print(f"as = {area:g} um2, ps = {perimeter:g} um")
    assert (area, perimeter) == pytest.approx(expected)


def test_group_slice_devices(cells):
    print("checking the thesis device names and sizes in group_slice")
    devices = {name: (w, m) for name, _, _, w, m in
               schematic_devices(render_all(cells, "test")["group_slice"])}
    group = cells.group_slice
    expected = {"XM2": group.m23.n, "XM3": group.m23.p, "XM4N": group.m4.n,
                "XM4P": group.m4.p, "XM5": group.m5, "XM6": group.m6}
    for name, mos in expected.items():
        assert devices[name] == (mos.finger_um, mos.fingers), name
    text = drawings.group_slice(group).text()
    n_fingers = len(fingers_in_tcl(text, "ndiff"))
    p_fingers = len(fingers_in_tcl(text, "pdiff"))
    drivers = 7
    assert n_fingers == group.m23.n.fingers + group.m4.n.fingers + group.m6.fingers \
        + drivers * group.driver.n.fingers
    assert p_fingers == group.m23.p.fingers + group.m4.p.fingers + group.m5.fingers \
        + drivers * group.driver.p.fingers


def test_every_netlist_names_its_generator(cells):
    for name, text in render_all(cells, "specs/frontend12.toml").items():
        print(f"first line of {name}: {text.splitlines()[0]}")
        assert text.startswith(f"* {name}: generated by pawsizer.netlist")
        assert f".subckt {name} " in text


@pytest.mark.parametrize("value, message", [
    (0.41, "floor"), (0.415, "floor"), (1.003, "grid"), (2.0001, "grid"),
    ("2u", "expected a length"), (None, "expected a length"), (True, "expected a length"),
    (-1.0, "positive"), (float("nan"), "positive"),
])
def test_bad_finger_width_refused(value, message):
    print(f"finger width {value!r} must be refused ({message})")
    with pytest.raises(ParameterError, match=message):
        Mos.from_um("n", 2, value)


@pytest.mark.parametrize("value, message", [
    (0.1, "0.1 um is outside"), (0.145, "0.145 um is outside"), (10.005, "10.005 um is outside"),
    (0.152, "0.152 um is off"), (0.5001, "0.5001 um is off"),
    ("0.5", "expected a length"), (None, "expected a length"), (0.0, "positive"),
])
def test_bad_gate_length_refused(value, message):
    print(f"gate length {value!r} must be refused ({message})")
    with pytest.raises(ParameterError, match=message):
        Mos.from_um("p", 2, 1.5, length_um=value)


@pytest.mark.parametrize("value, message", [
    (100, "0.1 um is outside"), (152, "152 nm is off"), ("150", "expected whole nm"),
    (150.0, "expected whole nm"), (True, "expected whole nm"),
])
def test_bad_gate_length_in_nm_refused(value, message):
    print(f"gate length {value!r} nm must be refused ({message})")
    with pytest.raises(ParameterError, match=message):
        Mos("n", 2, 1500, value)


def test_gate_lengths_accepted(cells):
    print("0.15 um is the default, 0.5 um and 10 um are legal")
    assert Mos.from_um("n", 1, 1.0).length_nm == 150
    assert Mos.from_um("p", 1, 1.0, length_um=0.5).length_um == 0.5
    assert Mos.from_um("p", 1, 1.0, length_um=10.0).length_nm == 10000
    assert cells.m1gate.p.length_nm == 500
    assert cells.tgate.p.length_nm == cells.m1gate.n.length_nm == 150


@pytest.mark.parametrize("fingers", [0, -1, 2.5, "4", 401])
def test_bad_finger_count_refused(fingers):
    print(f"finger count {fingers!r} must be refused")
    with pytest.raises(ParameterError):
        Mos.from_um("n", fingers, 1.0)


def test_floor_and_grid_accepted():
    print("0.42 um and 0.005 um steps are legal")
    assert Mos.from_um("p", 1, 0.42).finger_nm == 420
    assert to_nm(1.005, "w") == 1005


def test_bad_kind_and_mim_refused():
    with pytest.raises(ParameterError, match="kind"):
        Mos("x", 1, 1000)
    with pytest.raises(ParameterError, match="2 to 30"):
        Mim.from_um(1.5, 4.0)


@pytest.mark.parametrize("case, message", [
    ("first_cut_missing_key.toml", "lacks 'finger_um'"),
    ("first_cut_garbled.toml", "first_cut_garbled.toml"),
    ("first_cut_under_floor.toml", "floor"),
])
def test_bad_spec_refused(case, message):
    print(f"{case} must be refused with {message!r}")
    with pytest.raises(ParameterError, match=message):
        load_cells(CASES / case)


def test_first_cut_reads():
    print("the first-cut cell file of the generator tests: 8 x 1.5 um M1 NMOS, a 4 x 4 um unit")
    first = load_cells(FIRST_CUT)
    assert (first.m1gate.n.fingers, first.m1gate.n.finger_nm) == (8, 1500)
    assert first.unitcap == first.group_slice.unit == Mim(4000, 4000)


@pytest.mark.parametrize("old, new, message", [
    ("length_um = 0.5", "length_um = 0.1", "0.1 um is outside"),
    ("length_um = 0.5", 'length_um = "0.5"', "m1_p.length_um: expected a length"),
    ("[m1_n]", "[m1_nmos]", r"no \[m1_n\] table"),
])
def test_bad_spec_length_refused(tmp_path, old, new, message):
    print(f"first_cut.toml with {new!r} must be refused with {message!r}")
    text = FIRST_CUT.read_text()
    assert old in text
    spec = tmp_path / "first_cut.toml"
    spec.write_text(text.replace(old, new))
    with pytest.raises(ParameterError, match=message):
        load_cells(spec)


def test_missing_spec_refused(tmp_path):
    with pytest.raises(ParameterError, match="no such file"):
        load_cells(tmp_path / "absent.toml")


def read_mag_devices(path):
    """Return the gate rectangles of a saved .mag as (type, width nm, length nm)."""
    devices = []
    layer = None
    for line in Path(path).read_text().splitlines():
        header = re.match(r"^<< (\S+) >>$", line)
        if header:
            layer = header[1]
        elif line.startswith("rect ") and layer in ("nmos", "pmos"):
            x0, y0, x1, y1 = (int(word) * 5 for word in line.split()[1:5])
            devices.append((layer, y1 - y0, x1 - x0))
    return devices


def test_magic_draws_tgate_devices(cells, tmp_path):
    print("drawing tgate in batch Magic")
    count, log = build_cell(drawings.tgate(cells.tgate), tmp_path)
    print(f"Magic DRC count {count}, log {log}")
    devices = read_mag_devices(tmp_path / "mag" / "tgate.mag")
    nfet = [d for d in devices if d[0] == "nmos"]
    pfet = [d for d in devices if d[0] == "pmos"]
    print(f"{len(nfet)} NMOS and {len(pfet)} PMOS gates")
    assert len(nfet) == cells.tgate.n.fingers
    assert len(pfet) == cells.tgate.p.fingers
    assert {(w, l) for _, w, l in nfet} == {(cells.tgate.n.finger_nm, 150)}
    assert {(w, l) for _, w, l in pfet} == {(cells.tgate.p.finger_nm, 150)}
    assert (tmp_path / "gds" / "tgate.gds").stat().st_size > 0


def test_magic_draws_m1gate_devices(cells, tmp_path):
    print("drawing m1gate in batch Magic")
    count, log = build_cell(scripts(cells)["m1gate"], tmp_path)
    print(f"Magic DRC count {count}, log {log}")
    devices = read_mag_devices(tmp_path / "mag" / "m1gate.mag")
    nfet = [d for d in devices if d[0] == "nmos"]
    pfet = [d for d in devices if d[0] == "pmos"]
    print(f"{len(nfet)} NMOS and {len(pfet)} PMOS gates")
    assert count == 0
    assert len(nfet) == 12 and len(pfet) == 4
    assert {(w, l) for _, w, l in nfet} == {(1500, 150)}
    assert {(w, l) for _, w, l in pfet} == {(1500, 500)}


def test_every_cell_script_is_written(cells):
    names = list(scripts(cells))
    print(f"scripts for {names}")
    assert names == cells.names()


def test_missing_magic_fails(cells, tmp_path, monkeypatch):
    print("a missing Magic must fail with a message")
    monkeypatch.setenv("MAGIC", str(tmp_path / "no-magic-here"))
    with pytest.raises(LayoutError, match="Magic is not on PATH"):
        build_cell(drawings.inverter(cells.inverter), tmp_path)


def test_missing_kit_fails(cells, tmp_path, monkeypatch):
    print("a kit path without the Magic rc file must fail with a message")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(LayoutError, match="rc file is missing"):
        build_cell(drawings.inverter(cells.inverter), tmp_path)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(LayoutError, match="PDK_ROOT is not set"):
        build_cell(drawings.inverter(cells.inverter), tmp_path)


def test_group_slice_with_a_wide_m5(cells):
    print("a driver PMOS of 2 x 1.68 um with an M5 of 3 x 2.5 um must still draw")
    from dataclasses import replace
    group = cells.group_slice
    driver = replace(group.driver, p=Mos.from_um("p", 2, 1.68, "driver_p"))
    group = replace(group, driver=driver, m5=Mos.from_um("p", 3, 2.5, "m5"))
    drawings.group_slice(group)


@pytest.mark.parametrize("case", SIZINGS)
def test_every_cell_is_drc_clean(case, tmp_path):
    print(f"drawing every cell of {case} in batch Magic")
    counts = {}
    for name, tcl in scripts(sized(case)).items():
        counts[name], _ = build_cell(tcl, tmp_path)
        print(f"{case} {name}: Magic DRC count {counts[name]}")
    assert counts == {name: 0 for name in counts}


# Connectivity of the group slice

INSTANCE_LINE = re.compile(r"^X\S+ (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet_01v8) (.*)$")


def extracted_devices(text):
    """Return (model, drain, gate, source, bulk, W um) of every transistor that Magic extracted."""
    found = []
    for line in text.splitlines():
        match = INSTANCE_LINE.match(line)
        if match:
            width = re.search(r"\bw=(\S+)", match[6])
            assert width, f"no width in {line!r}"
            found.append((match[5], match[1], match[2], match[3], match[4], float(width[1])))
    return found


def schematic_group_devices(text, inverter):
    """The group slice schematic with every driver inverter expanded into its two devices."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if line.startswith("XB"):
            (_, a, b, vdd, vss, _) = words
            found += [("sky130_fd_pr__nfet_01v8", b, a, vss, vss, inverter.n.width_um),
                      ("sky130_fd_pr__pfet_01v8", b, a, vdd, vdd, inverter.p.width_um)]
        elif line.startswith("XM"):
            width, count = float(words[7].split("=")[1]), int(words[8].split("=")[1])
            found.append((words[5], words[1], words[2], words[3], words[4], width * count))
    assert found, "no transistor in the schematic"
    return found


def signature(devices, names):
    """Total width by model, gate, the two channel nets and bulk, with nets renamed."""
    total = {}
    for model, drain, gate, source, bulk, width in devices:
        key = (model, names.get(gate, gate), frozenset((names.get(drain, drain),
                                                        names.get(source, source))),
               names.get(bulk, bulk))
        total[key] = round(total.get(key, 0.0) + width, 6)
    return total


def match_nets(layout, schematic, ports):
    """Name the layout's inner nets after the schematic's by following the driver inverters."""
    def outputs(devices):
        found = {}
        for model, drain, gate, source, bulk, _ in devices:
            rail = "vss" if model.endswith("nfet_01v8") else "vdd"
            if rail in (source, drain) and bulk == rail:
                found.setdefault(gate, set()).add(drain if source == rail else source)
        return found

    wanted = outputs(schematic)
    found = outputs(layout)
    names = {port: port for port in ports}
    changed = True
    while changed:
        changed = False
        for net, name in list(names.items()):
            if name not in wanted or net not in found:
                continue
            (expected,) = wanted[name]
            for out in found[net]:
                if out in names and names[out] != expected:
                    raise AssertionError(f"layout net {out} is both {names[out]} and {expected}")
                if out not in names:
                    names[out] = expected
                    changed = True
    return names


def test_net_matching_finds_a_short():
    print("two inverter outputs on one net must be refused")
    schematic = [("sky130_fd_pr__nfet_01v8", "x", "a", "vss", "vss", 1.0),
                 ("sky130_fd_pr__nfet_01v8", "y", "b", "vss", "vss", 1.0)]
    layout = [("sky130_fd_pr__nfet_01v8", "n1", "a", "vss", "vss", 1.0),
              ("sky130_fd_pr__nfet_01v8", "n1", "b", "vss", "vss", 1.0)]
    with pytest.raises(AssertionError, match="is both x and y"):
        match_nets(layout, schematic, ["a", "b", "vss"])
    print("the same outputs on two nets are named")
    layout[1] = ("sky130_fd_pr__nfet_01v8", "n2", "b", "vss", "vss", 1.0)
    assert match_nets(layout, schematic, ["a", "b", "vss"]) == {
        "a": "a", "b": "b", "vss": "vss", "n1": "x", "n2": "y"}


GROUP_PORTS = ("vin", "vcm", "vrefp", "vrefm", "top", "bot", "trk", "z", "up", "dn", "vdd", "vss")


def wide_m5_cells():
    from dataclasses import replace
    cells = sized("sizing_small.json")
    group = cells.group_slice
    driver = replace(group.driver, p=Mos.from_um("p", 2, 1.68, "driver_p"))
    cells.group_slice = replace(group, driver=driver, m5=Mos.from_um("p", 3, 2.5, "m5"))
    return cells


CONNECTIVITY = {**{case: lambda case=case: sized(case) for case in SIZINGS},
                "first cut": lambda: load_cells(FIRST_CUT), "wide M5": wide_m5_cells}


@pytest.mark.parametrize("case", CONNECTIVITY)
def test_group_slice_connectivity(case, tmp_path):
    group_cells = CONNECTIVITY[case]()
    print(f"extracting group_slice of {case} in batch Magic")
    count, _ = build_cell(drawings.group_slice(group_cells.group_slice), tmp_path)
    assert count == 0, f"Magic DRC count {count}"
    folder = tmp_path / "mag"
    run_magic("load group_slice\nselect top cell\nextract all\next2spice lvs\n"
              "ext2spice -o group_slice_ext.spice\n", folder)
    layout = extracted_devices((folder / "group_slice_ext.spice").read_text())

    schematic = schematic_group_devices(render_all(group_cells, "test")["group_slice"],
                                        group_cells.group_slice.driver)
    names = match_nets(layout, schematic, GROUP_PORTS)
    inner = {net for device in layout for net in device[1:5]} - set(names)
    print(f"layout nets named {sorted(names.values())}")
    assert not inner, f"layout nets without a schematic name: {sorted(inner)}"
    found, expected = signature(layout, names), signature(schematic, {})
    for key in sorted(set(found) | set(expected), key=str):
        print(f"  {key[0][14:18]} gate {key[1]:7} {sorted(key[2])} bulk {key[3]}: "
              f"layout {found.get(key)} um, schematic {expected.get(key)} um")
    assert found == expected

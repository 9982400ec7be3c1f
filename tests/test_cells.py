"""Cell parameters, schematics and layouts"""

import re
from pathlib import Path

import pytest

from pawsizer.cells import Mos, Mim, ParameterError, load_cells, to_nm
from pawsizer.layout import cells as drawings
from pawsizer.layout.build import scripts
from pawsizer.layout.magic import LayoutError, build_cell
from pawsizer.layout.mos import column_x, interior_diffusion_um
from pawsizer.netlist import render_all

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "first_cut.toml"
CASES = ROOT / "tests" / "cases"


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
        match = re.match(r"^(X\S+) .* (sky130_fd_pr__[np]fet_01v8) L=(\S+) W=(\S+) m=(\d+)$", line)
        if match:
            found.append((match[1], match[2], float(match[3]), float(match[4]), int(match[5])))
    return found


@pytest.fixture(scope="module")
def cells():
    return load_cells(SPEC)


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
    print("checking m1gate gates in the Tcl: 8 NMOS at L = 0.15 um, 2 PMOS at L = 0.5 um")
    text = scripts(cells)["m1gate"].text()
    nmos = fingers_in_tcl(text, "ndiff")
    pmos = fingers_in_tcl(text, "pdiff")
    print(f"NMOS gates {nmos}, PMOS gates {pmos}")
    assert nmos == [(150, 1500)] * 8
    assert pmos == [(500, 1500)] * 2


def test_m1gate_schematic(cells):
    print("checking the gate lengths in the m1gate schematic")
    text = render_all(cells, "test")["m1gate"]
    print(text)
    devices = {name: rest for name, *rest in schematic_devices(text)}
    assert devices == {
        "XM1N": ["sky130_fd_pr__nfet_01v8", 0.15, 1.5, 8],
        "XM1P": ["sky130_fd_pr__pfet_01v8", 0.5, 1.5, 2],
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
    for name, text in render_all(cells, "specs/first_cut.toml").items():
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


@pytest.mark.parametrize("old, new, message", [
    ("length_um = 0.5", "length_um = 0.1", "0.1 um is outside"),
    ("length_um = 0.5", 'length_um = "0.5"', "m1_p.length_um: expected a length"),
    ("[m1_n]", "[m1_nmos]", r"no \[m1_n\] table"),
])
def test_bad_spec_length_refused(tmp_path, old, new, message):
    print(f"first_cut.toml with {new!r} must be refused with {message!r}")
    text = SPEC.read_text()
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
    assert len(nfet) == 8 and len(pfet) == 2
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


WIDE_M5_MISS = pytest.mark.xfail(strict=True, reason=(
    "group_slice paints an empty gate landing for M5 when M5's finger is much wider than "
    "the driver's PMOS finger, a listed miss of the layout generator"))


@WIDE_M5_MISS
def test_group_slice_with_a_wide_m5(cells):
    print("a driver PMOS of 2 x 1.68 um with an M5 of 3 x 2.5 um must still draw")
    from dataclasses import replace
    group = cells.group_slice
    driver = replace(group.driver, p=Mos.from_um("p", 2, 1.68, "driver_p"))
    group = replace(group, driver=driver, m5=Mos.from_um("p", 3, 2.5, "m5"))
    drawings.group_slice(group)

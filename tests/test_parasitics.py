"""Plate parasitics of the MiM unit against Magic"""

import re

import pytest

from pawsizer.cells import Mim
from pawsizer.layout.magic import LayoutError, build_cell, magic_binary, magic_rc, run_magic
from pawsizer.layout.mim import footprint_nm, unitcap_tcl
from pawsizer.layout.parasitics import magic_coefficients, plate_parasitics, tech_path

# Default extract style of the kit's Magic tech file, in F/um2 and F/um
KIT = {"met3_area": 12.37e-18, "met3_perimeter": 40.99e-18,
       "met4_area": 8.42e-18, "met4_perimeter": 36.68e-18}
TOLERANCE = 0.15
SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
CAPACITOR = re.compile(r"^C\w*\s+(\S+)\s+(\S+)\s+([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
                       r"([afpnum]?)F?(\s.*)?$")


def tech_copy(tmp_path, edit=None):
    text = tech_path().read_text()
    if edit:
        edited = edit(text)
        assert edited != text, "the edit changed nothing"
        text = edited
    path = tmp_path / "sky130A.tech"
    path.write_text(text)
    return path


def replace_first(pattern, replacement):
    return lambda text: re.sub(pattern, replacement, text, count=1, flags=re.M)


# Coefficients

def test_kit_coefficients():
    found = magic_coefficients()
    print(f"{tech_path()}: {found} against {KIT}")
    assert found.keys() == KIT.keys()
    for name, value in KIT.items():
        assert found[name] == pytest.approx(value, rel=1e-12)


def test_first_line_of_the_default_variant_counts(tmp_path):
    print("a new default met3 perimeter value is read")
    path = tech_copy(tmp_path, replace_first(r"^(\s*defaultperimeter\s+allm3\s+metal3\s+)40\.99",
                                             r"\g<1>41.5"))
    assert magic_coefficients(path)["met3_perimeter"] == pytest.approx(41.5e-18)

    print("a new met3 perimeter value of the (hrlc),(lrlc) variants is not")
    path = tech_copy(tmp_path, replace_first(r"^(\s*defaultperimeter\s+allm3\s+metal3\s+)36\.05",
                                             r"\g<1>99.9"))
    assert magic_coefficients(path)["met3_perimeter"] == pytest.approx(40.99e-18)


def test_a_removed_line_fails(tmp_path):
    removal = replace_first(r"^\s*defaultareacap\s+allm3\s+metal3\s+\S+\s*\n", "")
    path = tech_copy(tmp_path, removal)
    print("the default met3 area line removed, other variants keep theirs, must fail")
    assert re.search(r"defaultareacap\s+allm3\s+metal3", path.read_text())
    with pytest.raises(LayoutError, match="defaultareacap allm3 metal3") as caught:
        magic_coefficients(path)
    print(caught.value)
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("value", ["12,37", "abc", "nan", "inf", "-12.37", "0", "12.37 1"])
def test_a_garbled_value_fails(tmp_path, value):
    path = tech_copy(tmp_path, replace_first(r"^(\s*defaultareacap\s+allm4\s+metal4\s+)8\.42",
                                             rf"\g<1>{value}"))
    print(f"a met4 area value of {value!r} must fail")
    with pytest.raises(LayoutError, match="defaultareacap allm4 metal4") as caught:
        magic_coefficients(path)
    print(caught.value)
    assert str(path) in str(caught.value)


def test_a_missing_file_fails(tmp_path):
    print("a tech file that is not there must fail and name itself")
    with pytest.raises(LayoutError, match="gone.tech"):
        magic_coefficients(tmp_path / "gone.tech")


def test_no_extract_section_fails(tmp_path):
    rename = replace_first(r"^extract\s*$", "extraction")
    path = tech_copy(tmp_path, rename)
    print("a tech file without an extract section must fail")
    with pytest.raises(LayoutError, match="no extract style"):
        magic_coefficients(path)


def test_unset_pdk_root_fails(monkeypatch):
    print("the kit's tech file cannot be found without PDK_ROOT")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(LayoutError, match="PDK_ROOT"):
        magic_coefficients()


def test_nokit_pdk_root_fails(tmp_path, monkeypatch):
    print("a PDK_ROOT without the kit must fail and name the tech file")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(LayoutError, match="sky130A.tech"):
        magic_coefficients()


# Parasitics by hand

@pytest.mark.parametrize("w_um, l_um, top_af, bottom_af", [
    # met4 36.68 aF/um on the capm edge, met3 12.37 aF/um2 and 40.99 aF/um on the footprint
    (4, 4, 36.68 * 16, 12.37 * 4.545 * 4.28 + 40.99 * 2 * (4.545 + 4.28)),
    (10, 6, 36.68 * 32, 12.37 * 10.545 * 6.28 + 40.99 * 2 * (10.545 + 6.28)),
    (6, 10, 36.68 * 32, 12.37 * 6.545 * 10.28 + 40.99 * 2 * (6.545 + 10.28)),
])
def test_parasitics_by_hand(w_um, l_um, top_af, bottom_af):
    top, bottom = plate_parasitics(Mim.from_um(w_um, l_um), KIT)
    print(f"{w_um} x {l_um} um: top {top * 1e18:.3f} aF against {top_af:.3f}, "
          f"bottom {bottom * 1e18:.3f} aF against {bottom_af:.3f}")
    assert top == pytest.approx(top_af * 1e-18, rel=1e-12)
    assert bottom == pytest.approx(bottom_af * 1e-18, rel=1e-12)


@pytest.mark.parametrize("name", sorted(KIT))
def test_each_coefficient_reaches_its_term(name):
    mim = Mim.from_um(10, 6)
    width, height = (size / 1000 for size in footprint_nm(mim))
    expected = {
        "met3_area": (0.0, width * height),
        "met3_perimeter": (0.0, 2 * (width + height)),
        "met4_area": (0.0, 0.0),
        "met4_perimeter": (2 * (10 + 6), 0.0),
    }[name]
    found = plate_parasitics(mim, {key: float(key == name) for key in KIT})
    print(f"{name} alone gives top and bottom {found}, against {expected}")
    assert found == pytest.approx(expected, rel=1e-12)


def test_a_missing_coefficient_fails():
    print("coefficients without met4_perimeter must fail")
    coefficients = {name: value for name, value in KIT.items() if name != "met4_perimeter"}
    with pytest.raises(LayoutError, match="met4_perimeter"):
        plate_parasitics(Mim.from_um(4, 4), coefficients)


# Magic's own extraction

def capacitors(text):
    """Capacitance in F between each pair of nets of an ext2spice netlist."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("C"):
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise AssertionError(f"capacitor line does not parse: {line!r}")
        pair = tuple(sorted((match[1], match[2])))
        found[pair] = found.get(pair, 0.0) + float(match[3]) * SUFFIXES[match[4]]
    return found


def test_capacitor_lines():
    print("ext2spice capacitor lines are read, and a garbled one fails")
    text = "C0 top bot 1.51995f\nC1 top VSUBS 0.57769f\nC2 bot VSUBS 1.00077f $ **FLOATING\n"
    found = capacitors(text + "C3 top VSUBS 2a\n")
    assert found[("VSUBS", "top")] == pytest.approx(0.57969e-15)
    assert found[("VSUBS", "bot")] == pytest.approx(1.00077e-15)
    with pytest.raises(AssertionError, match="does not parse"):
        capacitors(text + "C3 top VSUBS 1.0x\n")


def extract(mim, folder):
    """Draw unitcap, extract its GDS in batch Magic and return its capacitors."""
    print(f"  rc file {magic_rc()}, magic {magic_binary()}")
    errors, _ = build_cell(unitcap_tcl(mim), folder)
    assert errors == 0
    gds = folder / "gds" / "unitcap.gds"
    script = "\n".join([
        "crashbackups stop",
        "drc off",
        f"gds read {gds}",
        "load unitcap",
        "select top cell",
        "expand",
        "extract do local",
        "ext2spice cthresh 0",
        "extract all",
        "ext2spice -o unitcap.spice",
        "",
    ])
    log = run_magic(script, folder / "extract")
    netlist = folder / "extract" / "unitcap.spice"
    assert netlist.is_file(), f"Magic wrote no netlist; see {log}"
    text = netlist.read_text()
    print(text)
    assert re.search(rf"sky130_fd_pr__cap_mim_m3_1 .*w={mim.w_um:g}\b", text)
    return capacitors(text)


@pytest.mark.parametrize("w_um, l_um", [(4, 4), (10, 6)])
def test_against_magic(tmp_path, w_um, l_um):
    mim = Mim.from_um(w_um, l_um)
    print(f"extracting unitcap of {w_um} x {l_um} um in {tmp_path}")
    found = extract(mim, tmp_path)
    for pair in (("VSUBS", "top"), ("VSUBS", "bot"), ("bot", "top")):
        assert pair in found, f"Magic extracted no capacitor between {pair}"

    top, bottom = plate_parasitics(mim)
    print(f"  top to bottom fringe {found[('bot', 'top')] * 1e15:.3f} fF, not modelled")
    for name, model, magic in (("top", top, found[("VSUBS", "top")]),
                               ("bottom", bottom, found[("VSUBS", "bot")])):
        print(f"  {name} to substrate: model {model * 1e15:.3f} fF, Magic {magic * 1e15:.3f} fF "
              f"({model / magic - 1:+.1%}, limit {TOLERANCE:.0%})")
        assert abs(model / magic - 1) <= TOLERANCE

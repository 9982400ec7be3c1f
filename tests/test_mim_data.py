"""MiM capacitance at each corner"""

import json
import math
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import null_space

from pawsizer import ngspice
from pawsizer.devices import DeviceDataError, kit, mim
from pawsizer.devices.mim import SIZES_UM, MimData, characterise_mim, fit
from pawsizer.spec import load_spec

from code_copies import copy_files

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "frontend12.toml"
CORNERS = ("tt", "ff_hot")

# Kit model sky130_fd_pr__cap_mim_m3_1 with its r+c corner files, in fF and um
KIT = {
    "tt": {"file": "res_typical__cap_typical", "camimc": 2.00, "cpmimc": 0.19, "tol_m3": 0.0},
    "ff_hot": {"file": "res_low__cap_low", "camimc": 1.778, "cpmimc": 0.03, "tol_m3": 0.0455},
}
M3_DW = -0.025

# The combined library that the decks load has an area term only, ca (w + dw)(l + dw)
COMBINED = {"tt": (2.00e-15, 0.15), "ff_hot": (1.78e-15, 0.055)}
COMBINED_FILES = {"tt": "nom", "ff_hot": "low"}


def by_hand(corner, w, l):
    """Kit model by hand: camimc (w + d)(l + d) + 2 cpmimc (w + l + 2d), in F."""
    model = KIT[corner]
    d = M3_DW + model["tol_m3"]
    return (model["camimc"] * (w + d) * (l + d) + 2 * model["cpmimc"] * (w + l + 2 * d)) * 1e-15


class Asked(Exception):
    """Raised by a runner that only records what it was asked to run."""


def recording_runner(asked):
    def runner(decks, jobs, progress):
        asked.extend(deck.name for deck in decks)
        raise Asked()
    return runner


def refusing_runner(decks, jobs, progress):
    raise AssertionError(f"the cache is current, yet {[deck.name for deck in decks]} ran")


def value_runner(values):
    """A runner that prints the given values for every deck."""
    def runner(decks, jobs, progress):
        return [ngspice.Result(deck, deck.folder / "fake.log", "", 0.0, dict(values))
                for deck in decks]
    return runner


@pytest.fixture(scope="module")
def spec():
    return load_spec(SPEC)


@pytest.fixture(scope="module")
def built(tmp_path_factory, spec):
    """MiM data at tt and ff_hot, run once with ngspice."""
    build = tmp_path_factory.mktemp("build")
    print(f"characterising the MiM at {', '.join(CORNERS)} in {build}")
    lines = []
    data = characterise_mim(spec, build, jobs=2, progress=lines.append,
                            corners=[spec.corner(name) for name in CORNERS])
    print("\n".join(lines))
    assert sorted(data) == sorted(CORNERS)
    assert any("2 built" in line for line in lines)
    return build, data


def run(spec, build, runner=refusing_runner, names=CORNERS, **options):
    return characterise_mim(spec, build, jobs=2, corners=[spec.corner(name) for name in names],
                            runner=runner, **options)


# Kit values

def read_parameter(path, name):
    """A .param value as written, with a trailing u (um) dropped."""
    text = Path(path).read_text()
    match = re.search(rf"^\+?\s*{name}\s*=\s*([-+\d.eE]+)u?\b", text, re.M)
    assert match, f"{path}: no parameter {name}"
    return float(match[1])


def test_hand_values_are_the_kit_files():
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "ngspice"
    dw = read_parameter(folder / "sky130_fd_pr__model__r+c.model.spice", "m3_dw")
    print(f"m3_dw {dw} um against {M3_DW} um")
    assert dw == pytest.approx(M3_DW)
    for corner, model in KIT.items():
        files = folder / "r+c"
        camimc = read_parameter(files / f"{model['file']}__lin.spice", "camimc") * 1e15
        cpmimc = read_parameter(files / f"{model['file']}__lin.spice", "cpmimc") * 1e15
        tol = read_parameter(files / f"{model['file']}.spice", "tol_m3")
        print(f"{corner} ({model['file']}): camimc {camimc:g} fF/um2, cpmimc {cpmimc:g} fF/um, "
              f"tol_m3 {tol:g} um")
        assert (camimc, cpmimc, tol) == pytest.approx(
            (model["camimc"], model["cpmimc"], model["tol_m3"]))


def combined_parameter(path, name):
    """A parameter of the combined library at corner_factor = 1."""
    text = Path(path).read_text()
    match = re.search(rf"^\.param\s+{name}\s*=\s*\{{([-+\d.eE]+)\+corner_factor\*([-+\d.eE]+)\}}",
                      text, re.M)
    assert match, f"{path}: no parameter {name}"
    return float(match[1]) + float(match[2])


def test_combined_values_are_the_kit_files():
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous"
    for corner, (area, dw) in COMBINED.items():
        path = folder / f"parameters_cap_{COMBINED_FILES[corner]}.spice"
        found = (combined_parameter(path, "sw_cap_mim_ca"),
                 combined_parameter(path, "sw_cap_mim_dw") * 1e6)
        print(f"{corner} ({path.name}): ca {found[0]:.4g} F/um2, dw {found[1]:.4g} um "
              f"against {area:g}, {dw:g}")
        assert found == pytest.approx((area, dw), rel=1e-9)


@pytest.mark.parametrize("corner", CORNERS)
def test_unit_against_the_kit_by_hand(built, corner):
    _, data = built
    found = data[corner].capacitance(10, 10)
    expected = by_hand(corner, 10, 10)
    print(f"{corner}: 10 x 10 um gives {found * 1e15:.3f} fF, the kit model by hand "
          f"{expected * 1e15:.3f} fF ({found / expected - 1:+.3%})")
    assert found == pytest.approx(expected, rel=5e-3)


@pytest.mark.parametrize("corner", CORNERS)
def test_fit_against_the_combined_library(built, corner):
    _, data = built
    area, dw = COMBINED[corner]
    expected = (area, area * dw, area * dw * dw)
    found = data[corner]
    print(f"{corner}: area {found.area:.6e} F/um2, edge {found.edge:.6e} F/um, "
          f"offset {found.offset:.6e} F against {expected}")
    assert (found.area, found.edge) == pytest.approx(expected[:2], rel=1e-4)
    assert found.offset == pytest.approx(expected[2], rel=1e-3)
    for w, l in SIZES_UM:
        assert found.capacitance(w, l) == pytest.approx(area * (w + dw) * (l + dw), rel=1e-6)


def test_fast_corner_is_lower(built):
    _, data = built
    fast, typical = data["ff_hot"].capacitance(10, 10), data["tt"].capacitance(10, 10)
    print(f"10 x 10 um: ff_hot {fast * 1e15:.3f} fF must be below tt {typical * 1e15:.3f} fF")
    assert fast < typical
    assert data["ff_hot"].corner == "ff_hot" and data["tt"].corner == "tt"


def test_deck_holds_the_corner(spec):
    corner = spec.corner("ff_hot")
    text = mim.render(corner, kit.corner_cards(corner))
    print(text.splitlines()[0])
    assert text.startswith("* MiM capacitance at ff_hot")
    assert ".temp 125.0" in text and "res_low__cap_low" in text
    assert text.count("sky130_fd_pr__cap_mim_m3_1 W=") == len(SIZES_UM)


# Data and fit

def test_capacitance_by_hand():
    data = MimData("tt", 2e-15, 3e-16, 4.5e-17)
    print("2 fF/um2, 0.3 fF/um, 0.045 fF: 10 x 10 um is 206.045 fF, 20 x 5 um 207.545 fF, "
          "5 x 20 um the same")
    assert data.capacitance(10, 10) == pytest.approx(206.045e-15, rel=1e-12)
    assert data.capacitance(20, 5) == pytest.approx(207.545e-15, rel=1e-12)
    assert data.capacitance(5, 20) == data.capacitance(20, 5)


@pytest.mark.parametrize("w, l", [(0, 10), (10, -1), (math.nan, 10), (10, "5"), (True, 10)])
def test_capacitance_refuses_a_size(w, l):
    print(f"a capacitor of {w!r} x {l!r} um must be refused")
    with pytest.raises(DeviceDataError):
        MimData("tt", 2e-15, 3e-16, 4.5e-17).capacitance(w, l)


def test_dict_round_trip():
    data = MimData("ff_hot", 1.78e-15, 9.79e-17, 5.3845e-18)
    print(f"{data} through a dict")
    assert MimData.from_dict(json.loads(json.dumps(data.to_dict()))) == data


@pytest.mark.parametrize("change, message", [
    ({"area": None}, "area"),
    ({"edge": None}, "edge"),
    ({"offset": None}, "offset"),
    ({"corner": None}, "corner"),
    ({"edge": math.nan}, "edge"),
    ({"offset": math.inf}, "offset"),
    ({"area": "2e-15"}, "area"),
    ({"edge": True}, "edge"),
    ({"corner": 3}, "corner"),
    ({"area": 0.0}, "area"),
])
def test_from_dict_refuses(change, message):
    data = MimData("tt", 2e-15, 3e-16, 4.5e-17).to_dict()
    for name, value in change.items():
        if value is None:
            del data[name]
        else:
            data[name] = value
    print(f"MiM data with {change} must be refused")
    with pytest.raises(DeviceDataError, match=message):
        MimData.from_dict(data)


def test_from_dict_refuses_a_list():
    print("MiM data that are a list must be refused")
    with pytest.raises(DeviceDataError, match="not a table"):
        MimData.from_dict([1, 2])


def exact(sizes=SIZES_UM):
    data = MimData("tt", 2e-15, 3e-16, 4.5e-17)
    return np.array([data.capacitance(w, l) for w, l in sizes])


def test_fit_of_exact_values():
    found = fit("tt", SIZES_UM, exact())
    print(f"exact values give {found}")
    assert (found.area, found.edge, found.offset) == pytest.approx((2e-15, 3e-16, 4.5e-17),
                                                                   rel=1e-9)


@pytest.mark.parametrize("miss, fails", [(0.00095, False), (0.00105, True)])
def test_fit_tolerance(miss, fails):
    # Perturb along the one direction that no fit can follow, so the residuals are known
    design = np.array([[w * l, w + l, 1.0] for w, l in SIZES_UM])
    direction = null_space(design.T)[:, 0]
    values = exact()
    step = miss / np.max(np.abs(direction) / values)
    values = values + step * direction
    print(f"values off the fit by up to {miss:.3%} must {'fail' if fails else 'pass'}")
    if fails:
        with pytest.raises(DeviceDataError, match="ff_cold") as caught:
            fit("ff_cold", SIZES_UM, values)
        print(caught.value)
    else:
        found = fit("ff_cold", SIZES_UM, values)
        assert found.capacitance(10, 10) == pytest.approx(206.045e-15, rel=1e-3)


@pytest.mark.parametrize("sizes, values", [
    (SIZES_UM[:3], exact(SIZES_UM[:3])),
    (SIZES_UM, exact()[:3]),
    (SIZES_UM, [1e-13, -1e-13, 1e-13, 1e-13]),
    (SIZES_UM, [1e-13, math.nan, 1e-13, 1e-13]),
    (((10, 10),) * 4, exact(((10, 10),) * 4)),
])
def test_fit_refuses(sizes, values):
    print(f"a fit through {len(values)} values at {sizes} must be refused")
    with pytest.raises(DeviceDataError, match="tt"):
        fit("tt", sizes, values)


# Cache

def test_warm_cache_runs_nothing(spec, built):
    build, data = built
    lines = []
    print("a second run reads the cache and runs no deck")
    again = run(spec, build, progress=lines.append)
    print("\n".join(lines))
    assert again == data
    assert all(line.startswith("devices: mim: ") for line in lines)
    assert any("0 built" in line for line in lines)


def test_every_cache_file_is_written(spec, built):
    build, _ = built
    for name in CORNERS:
        path = build / "devices" / name / "mim.json"
        stored = json.loads(path.read_text())
        print(f"{path}: {stored['mim']}")
        assert stored["key"]["corner"]["name"] == name
        assert stored["key"]["sizes"] == [list(size) for size in SIZES_UM]
        assert {"format", "code", "models", "ngspice"} <= set(stored["key"])


def garble_mim(text, change):
    data = json.loads(text)
    data["mim"] = change(data["mim"])
    return json.dumps(data)


@pytest.mark.parametrize("garble, message", [
    (lambda text: text[: len(text) // 2], "does not parse"),
    (lambda text: "[1, 2]", "does not hold a table"),
    (lambda text: json.dumps({"key": json.loads(text)["key"]}), "'mim'"),
    (lambda text: json.dumps({"mim": json.loads(text)["mim"]}), "'key'"),
    (lambda text: json.dumps({**json.loads(text), "key": 3}), "'key' is not a table"),
    (lambda text: garble_mim(text, lambda mim: {k: v for k, v in mim.items() if k != "edge"}),
     "edge"),
    (lambda text: garble_mim(text, lambda mim: {**mim, "area": "x"}), "area"),
])
def test_a_garbled_cache_file_fails_with_its_name(spec, built, tmp_path, garble, message):
    build = tmp_path / "build"
    shutil.copytree(built[0], build)
    path = build / "devices" / "ff_hot" / "mim.json"
    path.write_text(garble(path.read_text()))
    print(f"garbled {path} ({message}) must stop the run")
    with pytest.raises(DeviceDataError, match=message) as caught:
        run(spec, build)
    print(caught.value)
    assert str(path) in str(caught.value)


def test_a_changed_key_rebuilds(spec, built, tmp_path):
    build = tmp_path / "build"
    shutil.copytree(built[0], build)
    path = build / "devices" / "tt" / "mim.json"
    stored = json.loads(path.read_text())
    stored["key"]["sizes"] = [[5, 5]]
    path.write_text(json.dumps(stored))

    print("a stored key with other sizes asks for tt again, and only tt")
    asked = []
    with pytest.raises(Asked):
        run(spec, build, runner=recording_runner(asked))
    assert asked == ["tt_mim"]

    print("the rebuild with ngspice gives the same data and a current key")
    lines = []
    data = run(spec, build, runner=ngspice.run_all, progress=lines.append)
    print("\n".join(lines))
    assert any("tt: stale (sizes)" in line for line in lines)
    assert data == built[1]
    assert json.loads(path.read_text())["key"]["sizes"] == [list(size) for size in SIZES_UM]
    assert run(spec, build) == data


def test_a_new_ngspice_rebuilds(spec, built, monkeypatch):
    print("another ngspice version asks for every corner again")
    monkeypatch.setattr(ngspice, "version", lambda: "ngspice-99")
    asked = []
    with pytest.raises(Asked):
        run(spec, built[0], runner=recording_runner(asked))
    assert asked == ["tt_mim", "ff_hot_mim"]


@pytest.mark.parametrize("index", range(len(mim.CODE_FILES)),
                         ids=[path.name for path in mim.CODE_FILES])
def test_edited_code_rebuilds(spec, built, tmp_path, monkeypatch, index):
    copies = copy_files(mim.CODE_FILES, mim.PACKAGE, tmp_path)
    monkeypatch.setattr(mim, "CODE_FILES", copies)
    print("unedited copies of the MiM code keep the key")
    assert run(spec, built[0]) == built[1]

    edited = copies[index]
    with open(edited, "a") as handle:
        handle.write("{# edited #}\n" if edited.suffix == ".j2" else "# edited\n")
    print(f"an edited {edited.name} asks for every corner again")
    asked = []
    with pytest.raises(Asked):
        run(spec, built[0], runner=recording_runner(asked))
    assert asked == ["tt_mim", "ff_hot_mim"]


def test_the_key_holds_the_code_that_makes_the_data():
    names = {path.name for path in mim.CODE_FILES}
    print(f"MiM code in the key: {sorted(names)}")
    assert {"mim.py", "devices_mim.sp.j2", "kit.py", "ngspice.py"} <= names
    assert not names & {"resistance.py", "lookup.py", "tables.py", "sweeps.py", "netlist.py"}
    assert all(path.is_file() for path in mim.CODE_FILES)


def test_missing_values_fail(spec, tmp_path):
    print("a run that printed no mim3 must fail and name the corner")
    values = {f"mim{index}": 1e-13 for index in range(3)}
    with pytest.raises(DeviceDataError, match="tt.*mim3"):
        run(spec, tmp_path, runner=value_runner(values), names=("tt",))
    assert not (tmp_path / "devices" / "tt" / "mim.json").exists()


def test_a_bad_fit_names_the_corner(spec, tmp_path):
    values = {f"mim{index}": value for index, value in enumerate(exact())}
    values["mim2"] *= 1.01
    print("values 1 percent off the fit must fail and name ff_hot")
    with pytest.raises(DeviceDataError, match="ff_hot") as caught:
        run(spec, tmp_path, runner=value_runner(values), names=("ff_hot",))
    print(caught.value)
    assert not (tmp_path / "devices" / "ff_hot" / "mim.json").exists()

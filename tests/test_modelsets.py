"""Model set comparison"""

import json
import re
from pathlib import Path

import pytest

from pawsizer import ngspice
from pawsizer.devices import characterise, modelsets
from pawsizer.devices.kit import KitError
from pawsizer.devices.sweeps import Sweep
from pawsizer.devices.tables import DeviceDataError
from pawsizer.spec import load_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "frontend12.toml"
BUILD = ROOT / "build"
SIZING = BUILD / "sizing" / "frontend12.json"
CORNER = "ss_cold"
POINT_VOLTS = 1.0
TOLERANCE = 0.05
INCLUDE = re.compile(r'^\.include "(.*)"$', re.M)


@pytest.fixture(scope="module")
def spec():
    return load_spec(SPEC)


@pytest.fixture(scope="module")
def devices():
    assert SIZING.is_file(), f"{SIZING} is missing: size the design first"
    found = modelsets.sized_devices(SIZING)
    print("sized: " + ", ".join(f"{item.role} {item.fingers} x {item.item.name}"
                                 for item in found))
    return found


def write_sizing(path, edit):
    data = json.loads(SIZING.read_text())
    edit(data)
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("model_set, folder", [("continuous", "combined"),
                                               ("binned", "ngspice")])
def test_deck_names_its_library(spec, devices, model_set, folder):
    corner = spec.corner(CORNER)
    path = modelsets.library(spec.kit, model_set)
    print(f"{model_set}: {path}")
    assert path.parts[-2:] == (folder, "sky130.lib.spice")
    text = modelsets.render(corner, model_set, path, devices, Sweep.from_spec(spec), spec.vdd)
    assert f"Library: {path}, section {corner.process}" in text

    # Check that every model file comes from this set's folder
    includes = INCLUDE.findall(text)
    assert includes, "the deck includes no model file"
    for include in includes:
        assert Path(include).is_relative_to(path.parent), f"{include} is not under {path.parent}"
    assert any("res_high__cap_high" in include for include in includes)
    assert not any("res_typical__cap_typical" in include for include in includes)

    # Check the finger counts of the sizing file
    for device in devices:
        line = next(line for line in text.splitlines() if line.startswith(f"X{device.role} "))
        count = f"m={device.fingers}"
        if device.fingers > 1:
            count += f" mult={device.fingers}"
        assert line.endswith(count), line


def test_unknown_kit_fails():
    print("kit 'nokit' and model set 'discrete'")
    with pytest.raises(KitError, match="kit 'nokit' has no model sets"):
        modelsets.library("nokit", "binned")
    with pytest.raises(KitError, match="no model set 'discrete'"):
        modelsets.library("sky130", "discrete")


def test_missing_library_fails(tmp_path):
    print(f"an empty PDK_ROOT at {tmp_path}")
    with pytest.raises(KitError, match="binned model library of sky130 is missing"):
        modelsets.library("sky130", "binned", root=tmp_path)


def test_counts_come_from_the_sizing_file(tmp_path):
    print(f"copies of {SIZING} with M3 at 7 fingers and without M1's PMOS half")
    def edit(data):
        data["groups"][0]["devices"]["m3"]["fingers"] = 7
    found = modelsets.sized_devices(write_sizing(tmp_path / "seven.json", edit))
    assert {item.role: item.fingers for item in found}["m3"] == 7

    def drop(data):
        del data["devices"]["m1_p"]
    with pytest.raises(modelsets.ModelSetError, match=r"lacks devices\.m1_p"):
        modelsets.sized_devices(write_sizing(tmp_path / "short.json", drop))
    with pytest.raises(modelsets.ModelSetError, match="no such file"):
        modelsets.sized_devices(tmp_path / "none.json")


def test_bad_output_fails(spec, devices, tmp_path):
    sweep = Sweep.from_spec(spec)
    header = " ".join(["v-sweep"] + [f"i(v{end}{k})" for k in range(len(devices))
                                     for end in ("rond", "rons")])
    row = " ".join(["0.0"] + ["1e-4"] * (2 * len(devices)))
    cases = {
        "missing": None,
        "garbled": f"{header}\n{row}\n0.01 oops\n",
        "short": f"{header}\n{row}\n" + row.replace("0.0", "0.01", 1) + "\n",
        "nan": f"{header}\n{row}\n" + row.replace("1e-4", "nan", 1) + "\n",
    }
    for name, text in cases.items():
        folder = tmp_path / name
        folder.mkdir()
        if text is not None:
            (folder / modelsets.OUTPUT).write_text(text)
        print(f"{name} ron.dat")
        with pytest.raises(DeviceDataError):
            modelsets.parse(folder, devices, sweep, spec.vdd)


def test_failed_run_is_reported(spec, tmp_path, monkeypatch):
    def fail(deck):
        raise ngspice.SimulationError(f"{deck.name}: ngspice exited 1")

    monkeypatch.setattr(ngspice, "run", fail)
    print("every ngspice run fails")
    _, results, failures = modelsets.measure(spec, SIZING, tmp_path, CORNER, jobs=1)
    assert not results
    assert sorted(failures) == sorted(modelsets.SETS)
    code = modelsets.main([str(SPEC), "--sizing", str(SIZING), "--build", str(tmp_path),
                           "--out", str(tmp_path / "plots")])
    assert code == 1
    assert not (tmp_path / "plots").exists()


def test_continuous_set_matches_the_tables(spec, devices, tmp_path):
    """The continuous curve, finger for finger, against the project's device tables."""
    corner = spec.corner(CORNER)
    data = characterise(spec, BUILD, jobs=2, progress=print, corners=[corner],
                        classes=[device.item for device in devices])
    _, results, failures = modelsets.measure(spec, SIZING, tmp_path, CORNER,
                                             sets=("continuous",), jobs=1)
    assert not failures, failures
    curves = results["continuous"]
    for device in devices:
        table = data.role(CORNER, device.role).ron.at(POINT_VOLTS) / device.fingers
        swept = curves[device.role].at(POINT_VOLTS)
        ratio = swept / table
        print(f"{device.role} at {POINT_VOLTS:g} V: swept {swept:.6g} ohm, "
              f"table over {device.fingers} fingers {table:.6g} ohm, ratio {ratio:.4f}")
        assert abs(ratio - 1) <= TOLERANCE, f"{device.role}: ratio {ratio:.4f}"

"""Device cache and its key"""

import json
import shutil
from pathlib import Path

import pytest

from pawsizer import ngspice
from pawsizer.devices import DeviceClass, DeviceDataError, KitError, cache, characterise, kit
from pawsizer.spec import load_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "frontend12.toml"
FINGER = DeviceClass("n", 1000, 150)


class Asked(Exception):
    """Raised by a runner that only records what it was asked to run."""


def recording_runner(asked):
    def runner(decks, jobs, progress):
        asked.extend(deck.name for deck in decks)
        raise Asked()
    return runner


def refusing_runner(decks, jobs, progress):
    raise AssertionError(f"the cache is current, yet {[deck.name for deck in decks]} ran")


@pytest.fixture(scope="module")
def spec():
    return load_spec(SPEC)


@pytest.fixture(scope="module")
def library(tmp_path_factory, spec):
    """A copy of the kit's typical section that also includes a file of its own."""
    folder = tmp_path_factory.mktemp("kit")
    cards = kit.corner_cards(spec.corner("tt"))
    (folder / "extra.spice").write_text("* extra model file\n")
    (folder / "sky130.lib.spice").write_text(
        ".lib tt\n" + "\n".join(cards) + '\n.include "extra.spice"\n.endl tt\n')
    return folder / "sky130.lib.spice"


@pytest.fixture(scope="module")
def built(tmp_path_factory, spec, library):
    """One class at tt, characterised once with ngspice."""
    build = tmp_path_factory.mktemp("build")
    print("characterising one finger at tt")
    data = characterise(spec, build, jobs=2, library=library, classes=[FINGER],
                        corners=[spec.corner("tt")])
    assert data.built == 1
    return build


def run(spec, build, library, runner=refusing_runner, **options):
    return characterise(spec, build, jobs=2, library=library, classes=[FINGER],
                        corners=[spec.corner("tt")], runner=runner, **options)


def test_warm_cache_runs_nothing(spec, built, library):
    print("a second run reads the cache and runs no deck")
    data = run(spec, built, library)
    assert data.built == 0
    assert data.get("tt", FINGER).ron.at(0.9) > 0


def test_editing_a_model_file_forces_a_rebuild(spec, built, library, tmp_path):
    print("editing a model file that the library includes rebuilds the tables")
    build = tmp_path / "build"
    shutil.copytree(built, build)
    edited = tmp_path / "kit"
    shutil.copytree(library.parent, edited)
    with open(edited / "extra.spice", "a") as handle:
        handle.write("* edited\n")
    lines = []
    data = characterise(spec, build, jobs=2, library=edited / "sky130.lib.spice",
                        classes=[FINGER], corners=[spec.corner("tt")], progress=lines.append)
    print("\n".join(lines))
    assert data.built == 1
    assert any("stale (models)" in line for line in lines)
    assert run(spec, build, edited / "sky130.lib.spice").built == 0


def test_editing_the_device_code_forces_a_rebuild(spec, built, library, tmp_path, monkeypatch):
    print("editing a file of the device code rebuilds the tables")
    code = tmp_path / "sweeps.py"
    code.write_text("# device code\n")
    monkeypatch.setattr(cache, "CODE_FILES", [*cache.CODE_FILES, code])
    before = cache.code_digest()
    code.write_text("# device code, edited\n")
    assert cache.code_digest() != before
    asked = []
    with pytest.raises(Asked):
        run(spec, built, library, runner=recording_runner(asked))
    assert asked == ["tt_static", "tt_charge"]


def test_a_new_ngspice_forces_a_rebuild(spec, built, library, monkeypatch):
    print("another ngspice version rebuilds the tables")
    monkeypatch.setattr(ngspice, "version", lambda: "ngspice-99")
    asked = []
    with pytest.raises(Asked):
        run(spec, built, library, runner=recording_runner(asked))
    assert asked == ["tt_static", "tt_charge"]


def test_every_cache_file_of_the_design(spec):
    print("every corner and device class has its own file name")
    from pawsizer.devices import device_classes
    classes = device_classes(spec, spec.devices.extra)
    paths = {cache.table_path("build/devices", corner, item)
             for corner in spec.corners for item in classes}
    assert len(paths) == len(spec.corners) * len(classes)


def test_the_key_does_not_hold_the_roles(spec):
    print("a class keeps its key whichever roles draw it")
    from pawsizer.devices import device_classes
    from pawsizer.devices.sweeps import Sweep, levels_of
    drawn = next(item for item in device_classes(spec) if item.identity() == FINGER.identity())
    print(f"{drawn.name} is drawn as {drawn.users}, the bare class as {FINGER.users}")
    assert drawn.users and not FINGER.users
    corner = spec.corner("tt")
    keys = [cache.table_key(corner, item, Sweep.from_spec(spec), spec.vdd, levels_of(spec),
                            "code", "models", "ngspice-45") for item in (drawn, FINGER)]
    assert keys[0] == keys[1]


@pytest.mark.parametrize("garble, message", [
    (lambda text: text[: len(text) // 2], "does not parse"),
    (lambda text: "[1, 2]", "does not hold a table"),
    (lambda text: json.dumps({"key": json.loads(text)["key"]}), "tables"),
    (lambda text: json.dumps({**json.loads(text), "key": 3}), "'key' is not a table"),
    (lambda text: json.dumps({**json.loads(text), "tables": {
        name: value for name, value in json.loads(text)["tables"].items() if name != "ron"}}),
     "ron"),
    (lambda text: json.dumps({**json.loads(text), "tables": {
        **json.loads(text)["tables"], "junction": {"volts": [0, 1], "farads": "x"}}}),
     "junction"),
])
def test_a_garbled_cache_file_fails_with_its_name(spec, built, library, tmp_path, garble,
                                                  message):
    build = tmp_path / "build"
    shutil.copytree(built, build)
    path = cache.table_path(build / "devices", spec.corner("tt"), FINGER)
    path.write_text(garble(path.read_text()))
    print(f"garbled {path.name} ({message}) must stop the run")
    with pytest.raises(DeviceDataError, match=message) as caught:
        run(spec, build, library)
    print(caught.value)
    assert str(path) in str(caught.value)


def test_included_files_follow_nested_includes(tmp_path):
    print("a library's section, its includes and theirs are all hashed")
    (tmp_path / "inner.spice").write_text("* inner\n")
    (tmp_path / "outer.spice").write_text('.include "inner.spice"\n')
    (tmp_path / "lib.spice").write_text('.lib tt\n.include "outer.spice"\n.endl tt\n')
    cards = kit.section(tmp_path / "lib.spice", "tt")
    assert kit.included_files(cards) == [tmp_path / "inner.spice", tmp_path / "outer.spice"]
    before = kit.models_digest(cards)
    (tmp_path / "inner.spice").write_text("* inner, edited\n")
    assert kit.models_digest(cards) != before


def test_broken_library_fails(tmp_path):
    print("a missing include and a missing section must be refused")
    (tmp_path / "lib.spice").write_text('.lib tt\n.include "gone.spice"\n.endl tt\n')
    with pytest.raises(KitError, match="gone.spice"):
        kit.included_files(kit.section(tmp_path / "lib.spice", "tt"))
    with pytest.raises(KitError, match="no section 'ss'"):
        kit.section(tmp_path / "lib.spice", "ss")


def test_corner_cards_take_the_passive_corner(spec):
    print("ss corners use the high passive models and ff corners the low ones")
    slow = "\n".join(kit.corner_cards(spec.corner("ss_cold")))
    fast = "\n".join(kit.corner_cards(spec.corner("ff_hot")))
    typical = "\n".join(kit.corner_cards(spec.corner("tt")))
    assert "parameters_fet_ss" in slow and "res_high__cap_high" in slow
    assert "parameters_fet_ff" in fast and "res_low__cap_low" in fast
    assert "res_typical__cap_typical" in typical and "_nom" in typical


def test_command_fails_without_its_inputs(tmp_path, monkeypatch, capsys):
    from pawsizer.cli import main
    print("the devices command must fail and say why without a spec, the kit or ngspice")
    assert main(["devices", str(tmp_path / "gone.toml")]) == 1
    assert "gone.toml: no such file" in capsys.readouterr().err

    monkeypatch.delenv("PDK_ROOT")
    assert main(["devices", str(SPEC), "--build", str(tmp_path)]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err

    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert main(["devices", str(SPEC), "--build", str(tmp_path)]) == 1
    assert "kit 'sky130' is not under PDK_ROOT" in capsys.readouterr().err

    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("NGSPICE", str(tmp_path / "no-ngspice"))
    assert main(["devices", str(SPEC), "--build", str(tmp_path)]) == 1
    assert "ngspice is not on PATH" in capsys.readouterr().err

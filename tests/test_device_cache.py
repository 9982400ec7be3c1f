"""Device cache and its key"""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from pawsizer import ngspice
from pawsizer.devices import (DeviceClass, DeviceDataError, KitError, cache, characterise,
                              device_classes, kit, mim)
from pawsizer.devices.characterise import table_keys
from pawsizer.spec import load_spec

from code_copies import copy_files

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "frontend12.toml"
PATCH = ROOT / "tests" / "faults" / "best_case_ron.patch"
FINGER = DeviceClass("n", 1000, 150)

# Characterise one finger at tt in a copy of the source, with a runner that only records
PROBE = """
import json, sys
import pawsizer
from pawsizer.devices import DeviceClass, characterise
from pawsizer.spec import load_spec

class Asked(Exception):
    pass

def runner(decks, jobs, progress):
    asked.extend(deck.name for deck in decks)
    raise Asked()

spec_path, build, library = sys.argv[1:4]
spec = load_spec(spec_path)
asked, lines = [], []
finger = DeviceClass("n", 1000, 150)
try:
    data = characterise(spec, build, jobs=2, library=library, classes=[finger],
                        corners=[spec.corner("tt")], runner=runner, progress=lines.append)
    found = {"built": data.built, "ron": data.get("tt", finger).ron.at(0.9)}
except Asked:
    found = {"built": None}
found.update(source=pawsizer.__file__, asked=asked, lines=lines)
print("RESULT " + json.dumps(found))
"""

# Every table and MiM key of the design, as a copy of the source computes them
KEYS = """
import json, sys
import pawsizer
from pawsizer import ngspice
from pawsizer.devices import device_classes, mim
from pawsizer.devices.characterise import table_keys
from pawsizer.spec import load_spec

spec = load_spec(sys.argv[1])
version = ngspice.version()
tables, _ = table_keys(spec, device_classes(spec, spec.devices.extra), spec.corners, version)
found = {f"{corner}/{name}": key for (corner, name), key in tables.items()}
capacitors, _ = mim.mim_keys(spec.corners, version)
found.update({f"{corner}/mim": key for corner, key in capacitors.items()})
print("RESULT " + json.dumps({"source": pawsizer.__file__, "keys": found}))
"""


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


@pytest.mark.parametrize("index", range(len(cache.CODE_FILES)),
                         ids=[path.name for path in cache.CODE_FILES])
def test_editing_a_file_that_makes_the_tables_rebuilds(spec, built, library, tmp_path,
                                                       monkeypatch, index):
    copies = copy_files(cache.CODE_FILES, cache.PACKAGE, tmp_path)
    monkeypatch.setattr(cache, "CODE_FILES", copies)
    print("unedited copies of the table code keep the key")
    assert run(spec, built, library).built == 0

    edited = copies[index]
    with open(edited, "a") as handle:
        handle.write("{# edited #}\n" if edited.suffix == ".j2" else "# edited\n")
    print(f"an edited {edited.name} rebuilds the tables")
    asked, lines = [], []
    with pytest.raises(Asked):
        run(spec, built, library, runner=recording_runner(asked), progress=lines.append)
    print("\n".join(lines))
    assert asked == ["tt_static", "tt_charge"]
    assert any("stale (code)" in line for line in lines)


def test_every_device_module_is_placed():
    print("each module of pawsizer.devices makes the tables or is named as outside the key")
    inside = {path.name for path in cache.CODE_FILES if path.parent.name == "devices"}
    outside = set(cache.OUTSIDE)
    modules = {path.name for path in (cache.PACKAGE / "devices").glob("*.py")}
    print(f"in the key: {sorted(inside)}")
    print(f"outside: {sorted(outside)}")
    assert not inside & outside
    assert modules == inside | outside
    assert {"resistance.py", "lookup.py"} <= outside
    assert all(path.is_file() for path in cache.CODE_FILES)


def test_a_missing_code_file_fails(tmp_path, monkeypatch):
    print("a code file of the key that is gone must stop the run")
    monkeypatch.setattr(cache, "CODE_FILES", [*cache.CODE_FILES, tmp_path / "gone.py"])
    with pytest.raises(DeviceDataError, match="gone.py"):
        cache.code_digest()


def copy_source(folder):
    copy = Path(folder) / "copy"
    shutil.copytree(ROOT / "src", copy / "src",
                    ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    return copy


def run_in_copy(copy, script, *arguments):
    """Run a script on a copy of the source and return what it printed after RESULT."""
    result = subprocess.run([sys.executable, "-c", script, *map(str, arguments)], cwd=copy,
                            capture_output=True, text=True, timeout=300,
                            env=dict(os.environ, PYTHONPATH=str(copy / "src")))
    assert result.returncode == 0, result.stderr[-3000:]
    lines = [line for line in result.stdout.splitlines() if line.startswith("RESULT ")]
    assert len(lines) == 1, f"the script printed no result: {result.stdout[-2000:]}"
    found = json.loads(lines[0][len("RESULT "):])
    assert Path(found["source"]).is_relative_to(copy / "src"), found["source"]
    return found


@pytest.mark.parametrize("name, rebuilds", [
    ("devices/resistance.py", False),
    ("devices/lookup.py", False),
    ("devices/cache.py", False),
    ("devices/__init__.py", False),
    ("devices/plots.py", False),
    ("devices/modelsets.py", False),
    ("devices/mim.py", False),
    ("spec.py", False),
    ("cells.py", False),
    ("layout/mos.py", False),
    ("netlist.py", False),
    ("devices/sweeps.py", True),
])
def test_an_edited_copy_of_the_source(spec, built, library, tmp_path, name, rebuilds):
    copy = copy_source(tmp_path)
    with open(copy / "src" / "pawsizer" / name, "a") as handle:
        handle.write("# edited\n")
    print(f"a copy of the source with an edited {name} must "
          f"{'rebuild the tables' if rebuilds else 'read them from the cache'}")
    found = run_in_copy(copy, PROBE, SPEC, built, library)
    print("\n".join(found["lines"]))
    if rebuilds:
        assert found["asked"] == ["tt_static", "tt_charge"]
        assert any("stale (code)" in line for line in found["lines"])
    else:
        assert found["asked"] == [] and found["built"] == 0
        assert any("tt: 1 from the cache, 0 missing, 0 stale" in line
                   for line in found["lines"])
        assert found["ron"] == run(spec, built, library).get("tt", FINGER).ron.at(0.9)


def test_best_case_ron_keeps_every_key(spec, tmp_path):
    copy = copy_source(tmp_path)
    print(f"applying {PATCH.name} to {copy}")
    result = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    accessor = Path("src", "pawsizer", "devices", "resistance.py")
    assert (copy / accessor).read_text() != (ROOT / accessor).read_text()

    version = ngspice.version()
    tables, _ = table_keys(spec, device_classes(spec, spec.devices.extra), spec.corners, version)
    expected = {f"{corner}/{name}": key for (corner, name), key in tables.items()}
    capacitors, _ = mim.mim_keys(spec.corners, version)
    expected.update({f"{corner}/mim": key for corner, key in capacitors.items()})
    found = run_in_copy(copy, KEYS, SPEC)["keys"]
    changed = sorted(name for name in set(found) | set(expected)
                     if found.get(name) != expected.get(name))
    print(f"{len(found)} keys in the patched copy, {len(expected)} in the checkout, "
          f"{len(changed)} differ")
    assert len(expected) == len(spec.corners) * (len(device_classes(spec, spec.devices.extra)) + 1)
    assert not changed, changed[:5]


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

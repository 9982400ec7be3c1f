"""The key of a sizing, the kept sizing and the sizing rebuilt from its JSON"""

import json
import shutil
import subprocess
from pathlib import Path

import pytest

from pawsizer.cli import main
from pawsizer.devices import characterise
from pawsizer.devices.mim import characterise_mim
from pawsizer.ngspice import workers
from pawsizer.sizing import engine, report, reuse
from pawsizer.sizing.array import SizingError
from pawsizer.sizing.key import PACKAGE, changes, code_files, digest, sealed, sizing_key
from pawsizer.sizing.reuse import kept, rebuild
from pawsizer.spec import load_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "frontend12.toml"
LIMITS = ROOT / "signoff" / "frontend12.limits.toml"
BUILD = ROOT / "build"
FAULTS = ROOT / "tests" / "faults"


@pytest.fixture(scope="module")
def base(frontend12):
    spec, devices, mim, sizing = frontend12
    return spec, devices, mim, sizing, sizing_key(spec, devices)


def copied_source(tmp_path, patch=None):
    """A copy of the package, with a fault's patch applied when one is given."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "src", copy / "src", ignore=shutil.ignore_patterns("__pycache__"))
    if patch is not None:
        print(f"applying {patch.name} to {copy}")
        result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy,
                                capture_output=True, text=True, timeout=60)
        assert result.returncode == 0, result.stdout + result.stderr
    return copy / "src" / "pawsizer"


def patched_files(patch):
    """The files of the package that a patch changes, by path in the package."""
    found = [line[len("+++ b/src/pawsizer/"):].split("\t")[0].strip()
             for line in patch.read_text().splitlines() if line.startswith("+++ b/src/pawsizer/")]
    assert found, f"{patch.name} changes no file of the package"
    return found


def changed_code(found, key):
    return sorted(name for name in set(found["code"]) | set(key["code"])
                  if found["code"].get(name) != key["code"].get(name))


def spec_copy(tmp_path, name, old="", new="", limits=LIMITS):
    """frontend12's specification with its files named by whole paths, one value changed."""
    text = SPEC.read_text().replace('"../signoff/', f'"{ROOT}/signoff/')
    text = text.replace(f'"{LIMITS}"', f'"{limits}"')
    if old:
        assert text.count(old) == 1, f"{old!r} is not in the specification once"
        text = text.replace(old, new)
    path = tmp_path / name
    path.write_text(text)
    return path


# The key

def test_the_key_is_the_same_from_a_copy(base, tmp_path):
    spec, devices, _, _, key = base
    print(f"key {key['digest'][:12]} over {len(key['code'])} files of code and templates")
    assert sizing_key(spec, devices) == key
    assert sizing_key(spec, devices, package=copied_source(tmp_path)) == key


def test_the_key_holds_the_sizing_code_and_its_templates(base):
    _, _, _, _, key = base
    files = code_files(PACKAGE)
    print(", ".join(name for name in files if not name.startswith("sizing/")))
    for name in ("sizing/engine.py", "sizing/switches.py", "sizing/transient.py",
                 "sizing/delays.py", "sizing/report.py", "devices/tables.py",
                 "devices/characterise.py", "devices/cache.py", "spec.py",
                 "templates/reset_delay.sp.j2", "templates/macros.j2"):
        assert name in files and name in key["code"], f"{name} is not in the key"
    assert "frontend.py" not in files and "benches.py" not in files


@pytest.mark.parametrize("fault, moves", [("m1_quarter_width", True), ("best_case_ron", True),
                                          ("bottom_plate_order", False)])
def test_the_key_under_each_planted_fault(base, tmp_path, fault, moves):
    spec, devices, _, _, key = base
    patch = FAULTS / f"{fault}.patch"
    targets = patched_files(patch)
    found = sizing_key(spec, devices, package=copied_source(tmp_path, patch))
    changed = changed_code(found, key)
    print(f"{fault} patches {', '.join(targets)}; the key's code moves in "
          f"{', '.join(changed) or 'no file'}")
    if moves:
        assert found["digest"] != key["digest"]
        assert changed == sorted(targets)
        assert changes(found, key).startswith("its key differs in code (")
    else:
        assert found == key
        assert changes(found, key) == ""
        assert not set(targets) & set(key["code"])


def test_a_changed_specification_or_limits_value_moves_the_key(base, tmp_path):
    _, devices, _, _, _ = base
    same = sizing_key(load_spec(spec_copy(tmp_path, "same.toml")), devices)
    margin = sizing_key(load_spec(spec_copy(tmp_path, "margin.toml", "noise = 0.1\n",
                                            "noise = 0.11\n")), devices)
    limits = tmp_path / "limits.toml"
    text = LIMITS.read_text()
    assert text.count('figure = "noise.noise_uvrms"\nmax = 80\n') == 1
    limits.write_text(text.replace('figure = "noise.noise_uvrms"\nmax = 80\n',
                                   'figure = "noise.noise_uvrms"\nmax = 81\n'))
    row = sizing_key(load_spec(spec_copy(tmp_path, "row.toml", limits=limits)), devices)
    for name, found in (("margins.noise 0.11", margin), ("noise row at 81 uVrms", row)):
        print(f"{name}: {changes(found, same)}")
    assert changes(margin, same) == "its key differs in inputs (spec)"
    assert changes(row, same) == "its key differs in inputs (limits, spec)"


@pytest.mark.parametrize("name", ["sizing/settling.py", "templates/reset_delay.sp.j2",
                                  "templates/macros.j2"])
def test_a_changed_sizing_file_moves_the_key(base, tmp_path, name):
    spec, devices, _, _, key = base
    package = copied_source(tmp_path)
    path = package / name
    path.write_text(path.read_text() + "\n")
    found = sizing_key(spec, devices, package=package)
    print(f"{name} with one more line: {changes(found, key)}")
    assert changes(found, key) == f"its key differs in code ({name})"


def test_the_unmet_flag_moves_the_key(base):
    spec, devices, _, _, key = base
    found = sizing_key(spec, devices, unmet=True)
    print(f"--unmet: {changes(found, key)}")
    assert changes(found, key) == "its key differs in flags (unmet)"


@pytest.mark.parametrize("stored, reason", [
    ("garbled", "its key is garbled"), (None, "its key is garbled"), ([], "its key is garbled"),
    ({}, "its key is garbled")])
def test_a_garbled_stored_key_is_never_equal(base, stored, reason):
    _, _, _, _, key = base
    print(f"stored key {stored!r}: {changes(stored, key)}")
    assert changes(stored, key) == reason


# The command keeps a current sizing

@pytest.fixture
def command(tmp_path, base, monkeypatch):
    """A build folder on the device data under build/, and a stand-in for the engine that
    counts its calls and gives frontend12's sizing."""
    _, _, _, sizing, _ = base
    build = tmp_path / "build"
    build.mkdir()
    (build / "devices").symlink_to(BUILD / "devices")
    calls = []

    def stand_in(spec, devices, mim, progress=print, jobs=1, unmet=False):
        calls.append(unmet)
        return sizing

    monkeypatch.setattr(engine, "size", stand_in)

    def run(*flags, spec=SPEC):
        before = len(calls)
        status = main(["size", str(spec), "--build", str(build), "--doc",
                       str(tmp_path / "doc"), *flags])
        return status, len(calls) - before

    return build / "sizing" / "frontend12.json", tmp_path / "doc" / "frontend12.md", run


def garble_key(data):
    data["key"]["digest"] = "0" * 64


def other_code(data):
    data["key"]["code"]["sizing/engine.py"] = "0" * 64
    data["key"]["digest"] = digest(data["key"])


def moved_figure(data):
    data["devices"]["m1_n"]["fingers"] += 1


def edited(edit):
    def damage(path):
        data = json.loads(path.read_text())
        edit(data)
        path.write_text(json.dumps(data, indent=1))
    return damage


DAMAGES = [
    ("no key", edited(lambda data: data.pop("key")), "holds no key"),
    ("a key that is no table", edited(lambda data: data.update(key="0123")),
     "its key is garbled"),
    ("an edited digest", edited(garble_key), "its key is garbled"),
    ("the key of other code", edited(other_code), "its key differs in code (sizing/engine.py)"),
    ("a moved figure", edited(moved_figure),
     "its figures differ from those its key was written with"),
    ("a truncated file", lambda path: path.write_text(path.read_text()[:200]), "does not parse"),
    ("a list", lambda path: path.write_text("[]"), "does not hold a table"),
    ("no file", lambda path: path.unlink(), "does not exist"),
]


def test_the_command_keeps_a_current_sizing_and_sizes_any_other(command, capsys):
    json_path, doc_path, run = command
    assert run() == (0, 1)
    first, written = json_path.read_text(), doc_path.read_text()
    doc_path.unlink()
    assert run() == (0, 0)
    kept_out = capsys.readouterr().out
    assert f"sizing: kept {json_path}" in kept_out
    assert json_path.read_text() == first and doc_path.read_text() == written

    # Size again without a key and with another flag, and keep what that writes
    edited(lambda data: data.pop("key"))(json_path)
    assert run() == (0, 1)
    assert run("--unmet") == (0, 1)
    assert run("--unmet") == (0, 0)
    out = capsys.readouterr().out
    print(kept_out.splitlines()[-1])
    print("\n".join(line for line in out.splitlines() if "because" in line or "kept" in line))
    assert "holds no key" in out and "its key differs in flags (unmet)" in out


def test_a_damaged_key_or_sizing_is_never_kept(base, tmp_path):
    spec, _, _, sizing, key = base
    json_path = tmp_path / "frontend12.json"
    report.write(sizing, "pawsizer size specs/frontend12.toml", json_path,
                 tmp_path / "frontend12.md", key)
    good = json_path.read_text()
    assert kept(spec, json_path, key) == (json.loads(good), "")
    for name, damage, reason in DAMAGES:
        json_path.write_text(good)
        damage(json_path)
        data, found = kept(spec, json_path, key)
        print(f"{name}: {found}")
        assert data is None and found.endswith(reason)


def test_a_changed_specification_is_never_kept(base, tmp_path):
    spec, devices, _, sizing, key = base
    json_path = tmp_path / "frontend12.json"
    report.write(sizing, "pawsizer size specs/frontend12.toml", json_path,
                 tmp_path / "frontend12.md", key)

    # The same files in another folder keep the sizing, a changed value does not
    for folder in ("specs", "signoff"):
        (tmp_path / folder).mkdir()
    for path in (SPEC, LIMITS, ROOT / "signoff" / "frontend12.toml"):
        shutil.copy(path, tmp_path / path.parent.name / path.name)
    copy = tmp_path / "specs" / "frontend12.toml"
    moved = load_spec(copy)
    assert kept(moved, json_path, sizing_key(moved, devices))[0] is not None
    copy.write_text(copy.read_text().replace("noise = 0.1\n", "noise = 0.11\n"))
    moved = load_spec(copy)
    data, reason = kept(moved, json_path, sizing_key(moved, devices))
    print(f"margins.noise 0.11: {reason}")
    assert data is None and reason.endswith("its key differs in inputs (spec)")


# The sizing rebuilt from its JSON

@pytest.fixture(scope="module")
def fresh(base, tmp_path_factory):
    """The JSON of a fresh sizing: build/sizing's when current, else the fixture's own."""
    spec, devices, _, sizing, key = base
    data, reason = kept(spec, BUILD / "sizing" / "frontend12.json", key)
    if data is None:
        print(f"build/sizing: {reason}; the session sized afresh, its JSON is written here")
        folder = tmp_path_factory.mktemp("fresh")
        report.write(sizing, "pawsizer size specs/frontend12.toml", folder / "frontend12.json",
                     folder / "frontend12.md", key)
        data = json.loads((folder / "frontend12.json").read_text())
    return data


def test_the_rebuilt_sizing_predicts_the_figures_of_a_fresh_one(base, fresh):
    spec, devices, mim, _, _ = base
    rebuilt = rebuild(spec, devices, mim, fresh)
    found = json.loads(json.dumps(engine.predict(rebuilt.models, rebuilt.counts, workers())))
    for corner, figures in found.items():
        print(f"{corner}: settling {figures['settling.error_lsb']:.4g} LSB, THD "
              f"{figures['thd.thd_dbc']:.2f} dBc, as saved "
              f"{fresh['predicted'][corner]['settling.error_lsb']:.4g} LSB")
    assert found == fresh["predicted"]
    assert rebuilt.counts == reuse.saved_counts(fresh)
    assert report.markdown(report.to_dict(rebuilt, fresh["generated"], fresh["commit"])) == \
        report.markdown(fresh)


def unit_moved(data):
    data["unit"]["w_um"] += 0.005


def thd_moved(data):
    data["predicted"]["ss_cold"]["thd.thd_dbc"] += 1.0


@pytest.mark.parametrize("edit, where", [
    (moved_figure, "differs from the saved one in"),
    (unit_moved, "differs from the saved one in"),
    (thd_moved, "differs from the saved one in rows"),
    (lambda data: data.pop("bounds"), "cannot be read back"),
    (lambda data: data["groups"].clear(), "lacks a finger count"),
])
def test_a_sizing_that_does_not_rebuild_exactly_is_refused(base, fresh, edit, where):
    spec, devices, mim, _, _ = base
    data = json.loads(json.dumps(fresh))
    edit(data)
    with pytest.raises(SizingError) as error:
        rebuild(spec, devices, mim, data)
    print(error.value)
    assert where in str(error.value)


@pytest.fixture
def linked_build(tmp_path):
    """A build folder on the device data and stored delays under build/."""
    build = tmp_path / "build"
    (build / "sizing").mkdir(parents=True)
    for name in ("devices", "delays"):
        (build / name).symlink_to(BUILD / name)
    return build


def test_the_tests_take_a_current_sizing_and_size_again_otherwise(base, fresh, linked_build,
                                                                    monkeypatch, capsys):
    spec, _, _, sizing, key = base
    linked = characterise(spec, linked_build, progress=print)
    linked_mim = characterise_mim(spec, linked_build, progress=print)
    calls = []
    monkeypatch.setattr(reuse, "size", lambda *args, **options: calls.append(1) or sizing)
    path = linked_build / "sizing" / "frontend12.json"
    path.write_text(json.dumps(fresh, indent=1))
    found = reuse.current(spec, linked, linked_mim, progress=print)
    assert not calls and found.counts == reuse.saved_counts(fresh)
    assert "rebuilt from" in capsys.readouterr().out

    # A figure that was moved and sealed again passes the key, but not the rebuild
    data = json.loads(json.dumps(fresh))
    moved_figure(data)
    data["key"] = sealed({name: value for name, value in data["key"].items()
                          if name != "content"}, data)
    path.write_text(json.dumps(data, indent=1))
    assert kept(spec, path, key)[0] is not None
    assert reuse.current(spec, linked, linked_mim, progress=print) is sizing
    out = capsys.readouterr().out
    print(out)
    assert calls == [1] and "sizing afresh" in out and "differs from the saved one" in out

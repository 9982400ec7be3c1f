"""Planted fault best_case_ron against the engine's settling prediction"""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "best_case_ron.patch"
SIZING = ROOT / "build" / "sizing" / "frontend12.json"
LIMIT_LSB = 0.5

# Size the input gate in a copy of the source and predict the step to the gate's peak
SCRIPT = """
import json, re, sys
from dataclasses import replace
from pawsizer.spec import load_spec
from pawsizer.devices import characterise
from pawsizer.devices.mim import characterise_mim
from pawsizer.sizing.engine import corner_loads, size_array
from pawsizer.sizing.switches import Counts, Models, Search

spec_path, build, sizing_path = sys.argv[1:4]
spec = load_spec(spec_path)
devices = characterise(spec, build, progress=print)
lines = []

def progress(line):
    print(line)
    lines.append(line)

mim = characterise_mim(spec, build, progress=progress)
mim_built = int(re.fullmatch(r"devices: mim: \\d+ corners, (\\d+) built, .*", lines[-1])[1])
saved = json.load(open(sizing_path))
msb = saved["groups"][0]["devices"]
counts = Counts(saved["devices"]["m1_n"]["fingers"], saved["devices"]["m1_p"]["fingers"],
                msb["m2"]["fingers"], msb["m3"]["fingers"], msb["m4_n"]["fingers"],
                msb["m5"]["fingers"], msb["m6"]["fingers"], saved["reset_s"])
sizing = size_array(spec, corner_loads(spec, devices, mim, counts), print)
models = Models(spec, devices, sizing.array)
gate = Search(models, print).gate(counts)
figure = models.settling("ss_cold", gate, ["gate peak"])
print("RESULT " + json.dumps({"m2": gate.m2, "m3": gate.m3, "error_lsb": figure.error_lsb,
                              "built": devices.built, "mim_built": mim_built}))
"""


def run_copy(tmp_path, name, patched):
    """Copy the source, apply the patch when asked, and run the script on the copy."""
    copy = tmp_path / name
    shutil.copytree(ROOT / "src", copy / "src")
    if patched:
        print(f"applying {PATCH.name} to {copy}")
        result = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy,
                                capture_output=True, text=True, timeout=60)
        assert result.returncode == 0, result.stdout + result.stderr
    build = copy / "build"
    shutil.copytree(ROOT / "build" / "devices", build / "devices",
                    ignore=shutil.ignore_patterns("run"))
    result = subprocess.run(
        [sys.executable, "-c", SCRIPT, str(ROOT / "specs" / "frontend12.toml"), str(build),
         str(SIZING)], cwd=copy, capture_output=True, text=True, timeout=900,
        env=dict(os.environ, PYTHONPATH=str(copy / "src")))
    print(result.stdout[-2000:])
    assert result.returncode == 0, result.stderr[-3000:]
    lines = [line for line in result.stdout.splitlines() if line.startswith("RESULT ")]
    assert len(lines) == 1, "the script printed no result"
    return json.loads(lines[0][len("RESULT "):])


@pytest.fixture(scope="module")
def clean_sizing():
    if not SIZING.exists():
        pytest.fail(f"{SIZING} is missing; run `make sizing` first")
    return json.loads(SIZING.read_text())


def test_patch_starts_with_its_purpose():
    head = PATCH.read_text().splitlines()[0]
    print(f"first line: {head}")
    assert head.startswith("Deliberate test bug")


def test_best_case_ron_fails_settling_at_the_gate_peak(tmp_path, clean_sizing):
    clean = run_copy(tmp_path, "clean", patched=False)
    faulty = run_copy(tmp_path, "faulty", patched=True)
    print(f"clean copy: input gate {clean['m2']} + {clean['m3']} fingers, settling "
          f"{clean['error_lsb']:.4f} LSB at ss_cold to the gate peak")
    print(f"patched copy: input gate {faulty['m2']} + {faulty['m3']} fingers, settling "
          f"{faulty['error_lsb']:.4f} LSB, with {faulty['built']} device tables and "
          f"{faulty['mim_built']} MiM corners swept again")
    assert clean["built"] == 0 and clean["mim_built"] == 0, \
        "build/devices is not current; run `make devices` first"
    assert faulty["built"] == 0 and faulty["mim_built"] == 0, \
        "the accessor is outside the cache key, so the patched copy must sweep nothing"
    assert clean["error_lsb"] <= LIMIT_LSB
    assert faulty["m2"] < clean["m2"]
    assert faulty["error_lsb"] > LIMIT_LSB

"""group_slice switch states in ngspice"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "group_slice_states.sp"
EXPECTED = {"track": 1.2, "hold": 0.9, "up": 1.7, "down": 0.1}


def read_measures(text):
    """Return every 'name = value' that ngspice printed, failing on a failed measure."""
    if re.search(r"measure.*fail|failed|no such vector", text, re.I):
        raise AssertionError("ngspice reported a failed measure")
    found = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", text, re.M):
        found[name.lower()] = float(value)
    return found


def test_read_measures_refuses_failure():
    print("a failed measure must not pass")
    with pytest.raises(AssertionError):
        read_measures("track = 1.2\nmeas hold failed!\n")
    assert read_measures("track               =  1.19e+00 at=  9.5e-08\n") == {"track": 1.19}


def test_switch_states(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert library.is_file(), f"the kit's model library is missing: {library}"
    netlists = ROOT / "build" / "netlist"
    assert (netlists / "group_slice.spice").is_file(), "run make first: no build/netlist"

    deck = tmp_path / "states.sp"
    deck.write_text(DECK.read_text().replace("@PDK_LIB@", str(library))
                    .replace("@NETLIST@", str(netlists)))
    print(f"running ngspice on {deck}")
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    (tmp_path / "states.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, f"ngspice exited {result.returncode}"

    measures = read_measures(result.stdout)
    for state, volts in EXPECTED.items():
        assert state in measures, f"no measure {state} in the ngspice output"
        print(f"{state}: bot at {measures[state]:.4f} V, expected {volts} V")
        assert abs(measures[state] - volts) < 0.002

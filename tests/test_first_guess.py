"""Switch sizing against its first guess"""

import time
from dataclasses import replace
from pathlib import Path

from pawsizer.devices import characterise
from pawsizer.devices.mim import characterise_mim
from pawsizer.sizing.engine import START, corner_loads, size_array, size_group_switches
from pawsizer.sizing.switches import Models, Search, parallel
from pawsizer.spec import load_spec

ROOT = Path(__file__).resolve().parent.parent
STUDY = ROOT / "specs" / "frontend10.toml"
ROLES = ("m2", "m3", "m4", "m5", "m6")


def test_frontend10_switches_do_not_depend_on_the_first_guess():
    spec = load_spec(STUDY)
    devices = characterise(spec, ROOT / "build", progress=print)
    mim = characterise_mim(spec, ROOT / "build", progress=print)
    models = Models(spec, devices,
                    size_array(spec, corner_loads(spec, devices, mim, START), print).array)
    guesses = {"START": START, "START with m5 = 32": replace(START, m5=32)}

    def run(name):
        begin = time.time()
        search = Search(models, lambda line: print(f"{name}: {line}", flush=True))
        counts = size_group_switches(search, replace(guesses[name],
                                                     reset=spec.phases.reset_min))
        print(f"{name}: settled in {time.time() - begin:.0f} s", flush=True)
        return counts

    # Size from both guesses at once, one core each
    found = dict(zip(guesses, parallel(run, guesses, 2)))
    for name, counts in found.items():
        print(f"from {name}: " + ", ".join(f"{role.upper()} {getattr(counts, role)}"
                                           for role in ROLES))
    first, second = ([getattr(counts, role) for role in ROLES] for counts in found.values())
    assert first == second

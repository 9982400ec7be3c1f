"""Shared fixtures"""

from pathlib import Path

import pytest

from pawsizer.devices import characterise
from pawsizer.devices.mim import characterise_mim
from pawsizer.ngspice import workers
from pawsizer.sizing.reuse import current
from pawsizer.spec import load_spec

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def frontend12():
    """frontend12 from the device data under build/, rebuilt from its sizing there when that
    is current and sized afresh otherwise."""
    print("frontend12 from the device data and the sizing under build/")
    spec = load_spec(ROOT / "specs" / "frontend12.toml")
    devices = characterise(spec, ROOT / "build", progress=print)
    mim = characterise_mim(spec, ROOT / "build", progress=print)
    return spec, devices, mim, current(spec, devices, mim, progress=print, jobs=workers())


def pytest_collection_finish(session):
    """Start the long THD form runs as soon as the session holds their test."""
    if session.config.option.collectonly:
        return
    for item in session.items:
        module = getattr(item, "module", None)
        if module is not None and module.__name__.endswith("test_thd_forms"):
            module.start()
            return

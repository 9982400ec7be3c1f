"""Short and full THD forms on the reduced instance at ss_cold"""

import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from pawsizer import ngspice
from pawsizer.measure import printed
from pawsizer.reduced import Comparison, Reduced, figure, least_margin
from pawsizer.spec import load_spec

import signoff_run

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "frontend12.toml"
SIZING = ROOT / "build" / "sizing" / "frontend12.json"
CORNER = "ss_cold"
BENCH = "thd"
BIN = 3
ROW = "thd"
FORMS = ("short", "full")

# The full form took 150 to 175 CPU-s at its setting, and the other signoff tests share
# the cores
TIMEOUT_S = 1200

_started = {}


def _run(folder):
    reduced = Reduced(SPEC, SIZING, folder / "frontend12_reduced.spice")
    print(f"reduced instance: top node {reduced.scale.ratio:.4f} of the block's, M1 fingers "
          f"{reduced.scale.fingers}")
    decks = [reduced.deck(BENCH, form, CORNER, folder) for form in FORMS]
    return reduced, dict(zip(FORMS, ngspice.run_all(decks, len(decks), print, TIMEOUT_S)))


def start():
    """Start both forms in the background, once, so that they overlap the rest of the
    session; conftest.py calls this when the session holds this module.

    Nothing starts while signoff's run is missing, because the test then fails on reading
    the block's margin.
    """
    if "future" not in _started:
        try:
            signoff_run.folder()
        except signoff_run.SignoffRunError as error:
            print(f"not starting the thd forms: {error}")
            return None
        folder = Path(tempfile.mkdtemp(prefix="thd_forms_"))
        print(f"starting the short and full thd forms of the reduced instance at {CORNER} "
              f"in {folder}")
        pool = ThreadPoolExecutor(max_workers=1)
        _started["future"] = pool.submit(_run, folder)
        pool.shutdown(wait=False)
    return _started["future"]


def block_margin(run=None):
    """The least margin of the block's thd row over the specification's corners, from
    signoff's short-form run of the same job."""
    spec = load_spec(SPEC)
    row = next((row for row in spec.rows if row.name == ROW), None)
    assert row is not None and row.high is not None, f"no row {ROW} with an upper limit"
    values = signoff_run.values(run)
    corners = [corner.name for corner in spec.corners]
    figures = {name: signoff_run.figure(ROW, name, run) for name in corners
               if (ROW, name) in values}
    least, margin = least_margin(figures, row.high, corners)
    print(f"block's {ROW} row (short form): {figures[least]:.3f} dBc at {least}, the least "
          f"margin of {len(corners)} corners, {margin:.3f} dB to {row.high:g} dBc")
    return margin


@pytest.mark.signoff
def test_short_form_stands_in_for_the_full_one():
    margin = block_margin()
    assert margin > 0, "the block misses its thd row, so the forms cannot be compared"
    future = start()
    assert future is not None

    reduced, results = future.result()
    found = {}
    for form, result in results.items():
        assert printed.read(result.stdout, ["thd_bin"])["thd_bin"] == BIN
        found[form] = figure(result)
        setting = reduced.accuracy[(BENCH, form)]
        print(f"{form} form at {CORNER}: {found[form]:.3f} dBc at reltol {setting.reltol:g} "
              f"and a {setting.step * 1e9:g} ns step, {result.cpu_seconds:.1f} CPU s")
    comparison = Comparison(found["short"], found["full"], margin)
    print(f"difference {comparison.difference:.3f} dB against a tenth of the block's margin, "
          f"{comparison.bound:.3f} dB")
    assert comparison.passed


@pytest.mark.release
def test_block_forms_agree_at_ss_cold():
    # make signoff-full runs this after the full forms, against the short forms' last run
    margin = block_margin(signoff_run.SHORT)
    assert margin > 0, "the block misses its thd row, so the forms cannot be compared"
    found = {}
    for form, run in (("short", signoff_run.SHORT), ("full", signoff_run.FULL)):
        found[form] = signoff_run.figure(ROW, CORNER, run)
        print(f"block's {form} form at {CORNER}: {found[form]:.3f} dBc")
    comparison = Comparison(found["short"], found["full"], margin)
    print(f"difference {comparison.difference:.3f} dB against a tenth of the block's margin, "
          f"{comparison.bound:.3f} dB")
    assert comparison.passed

"""Stored reset-stage delays and the vectorised chord of the settling model"""

import json
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from pawsizer.devices.tables import Curve
from pawsizer.sizing import delays
from pawsizer.sizing.delays import LENGTHS_UM, reset_delay
from pawsizer.sizing.transient import OutsideTables, Switch
from pawsizer.spec import load_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "frontend12.toml"
DELAYS = [8e-9, 12e-9, 21e-9, 35e-9, 61e-9, 87e-9]


def printed(values):
    return "\n".join(f"dly{index:<10d} = {value:.6e}" for index, value in enumerate(values))


class Runner:
    """A stand-in for ngspice that prints the same delays for every deck and keeps the names."""

    def __init__(self):
        self.runs = []

    def __call__(self, decks, jobs=None, progress=None):
        self.runs.append([deck.name for deck in decks])
        return [SimpleNamespace(stdout=printed(DELAYS)) for _ in decks]


def refuse(decks, jobs=None, progress=None):
    raise AssertionError(f"ran {[deck.name for deck in decks]} where stored delays were current")


@pytest.fixture
def spec():
    """frontend12 at two of its corners, which keeps the digests of the model files short."""
    full = load_spec(SPEC)
    return replace(full, corners=(full.corner("tt"), full.corner("ss_cold")))


def test_stored_delays_are_read_back(spec, tmp_path, monkeypatch):
    runner = Runner()
    monkeypatch.setattr(delays, "_FOUND", {})
    first = reset_delay(spec, tmp_path, progress=print, runner=runner)
    print(f"first run: {len(runner.runs[0])} decks")
    assert runner.runs == [[f"reset_delay_{corner.name}" for corner in spec.corners]]

    monkeypatch.setattr(delays, "_FOUND", {})
    second = reset_delay(spec, tmp_path, progress=print, runner=refuse)
    assert second.seconds == first.seconds
    assert second.seconds["tt"] == tuple(DELAYS)


def garbled(path):
    path.write_text("{")


def stale(path):
    data = json.loads(path.read_text())
    data["key"]["deck"] = "0" * 64
    path.write_text(json.dumps(data))


def negative(path):
    data = json.loads(path.read_text())
    data["seconds"][2] = -1e-9
    path.write_text(json.dumps(data))


def short(path):
    data = json.loads(path.read_text())
    data["seconds"].pop()
    path.write_text(json.dumps(data))


def keyless(path):
    data = json.loads(path.read_text())
    del data["key"]
    path.write_text(json.dumps(data))


@pytest.mark.parametrize("damage, reason", [
    (garbled, "garbled"), (stale, "stale (deck)"), (negative, "garbled"), (short, "garbled"),
    (keyless, "garbled"), (lambda path: path.unlink(), "missing"),
])
def test_a_damaged_or_stale_corner_runs_again(spec, tmp_path, monkeypatch, capsys, damage,
                                              reason):
    runner = Runner()
    monkeypatch.setattr(delays, "_FOUND", {})
    reset_delay(spec, tmp_path, progress=print, runner=runner)
    stored = sorted((tmp_path / "delays").glob("ss_cold_*.json"))
    assert len(stored) == 1, f"stored delays of ss_cold: {stored}"
    damage(stored[0])
    capsys.readouterr()

    monkeypatch.setattr(delays, "_FOUND", {})
    found = reset_delay(spec, tmp_path, progress=print, runner=runner)
    out = capsys.readouterr().out
    print(out)
    assert runner.runs[-1] == ["reset_delay_ss_cold"]
    assert f"reset stage: ss_cold: {reason}" in out
    assert found.seconds["ss_cold"] == tuple(DELAYS)


def test_another_deck_runs_again(spec, tmp_path, monkeypatch):
    runner = Runner()
    monkeypatch.setattr(delays, "_FOUND", {})
    reset_delay(spec, tmp_path, progress=print, runner=runner)
    wider = replace(spec, drivers=replace(spec.drivers, n_um=spec.drivers.n_um + 0.005))
    monkeypatch.setattr(delays, "_FOUND", {})
    reset_delay(wider, tmp_path, progress=print, runner=runner)
    print(f"a wider driver NMOS ran {len(runner.runs[-1])} decks again")
    assert len(runner.runs) == 2 and len(runner.runs[-1]) == len(spec.corners)


def test_stored_delays_equal_those_of_ngspice(spec, tmp_path, monkeypatch):
    one = replace(spec, corners=(spec.corner("ss_cold"),))
    monkeypatch.setattr(delays, "_FOUND", {})
    ran = reset_delay(one, tmp_path, jobs=1, progress=print)
    monkeypatch.setattr(delays, "_FOUND", {})
    stored = reset_delay(one, tmp_path, jobs=1, progress=print, runner=refuse)
    print("ss_cold: " + ", ".join(f"{value * 1e9:.3f}" for value in ran.seconds["ss_cold"])
          + f" ns at {', '.join(f'{length:g}' for length in LENGTHS_UM)} um")
    assert stored.seconds == ran.seconds


# The chord conductance reads every voltage at once

@pytest.fixture(scope="module")
def switch():
    rng = np.random.default_rng(3)
    table = Curve(np.linspace(0, 1.8, 91), rng.normal(size=91) * 1e-3, "amps", "drain")
    return Switch("a", "b", table, 7)


def test_currents_are_those_of_each_voltage(switch):
    rng = np.random.default_rng(5)
    for final in rng.uniform(0.06, 1.74, 50):
        volts = np.linspace(final - 0.05, final + 0.05, 201)
        volts = volts[np.abs(volts - final) > 1e-4]
        one = np.array([switch.current(value, final) for value in volts])
        assert np.array_equal(switch.currents(volts, final), one)
    print("50 windows read alike one voltage at a time and all at once")


@pytest.mark.parametrize("final", [0.01, 1.79, 1.9, -0.1, float("nan")])
def test_currents_refuse_where_current_does(switch, final):
    volts = np.linspace(final - 0.05, final + 0.05, 201)
    with pytest.raises(OutsideTables) as every:
        switch.currents(volts, final)
    with pytest.raises(OutsideTables) as one:
        for value in volts:
            switch.current(value, final)
    print(every.value)
    assert str(every.value) == str(one.value)

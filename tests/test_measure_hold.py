"""Hold leak figures"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from pawsizer.measure import MeasureError
from pawsizer.measure.hold import discover, figures, gain, lost_lsb

SOURCE = Path(__file__).resolve().parent.parent / "src"
LSB = 3.2 / 4096
FULL_SCALE = 1.6
GAIN = 0.95


def hand_values(lost_p=0.3, lost_n=0.4):
    """Printed values at attenuation 0.95 and 1 mV offset, losing the given LSB."""
    # held = -0.95 * vid + 0.001: -1.519 V at +1.6 V and 1.521 V at -1.6 V
    held_p = -GAIN * FULL_SCALE + 0.001
    held_n = GAIN * FULL_SCALE + 0.001

    # Let the charge drift towards the middle in both samples
    return {"held_p": held_p, "held_n": held_n,
            "early_p": held_p, "late_p": held_p + lost_p * LSB * GAIN,
            "early_n": held_n, "late_n": held_n - lost_n * LSB * GAIN}


def test_lost_lsb_by_hand():
    print("|1.0 - 0.3 * 0.95 * LSB - 1.0| / 0.95 / LSB = 0.3")
    assert lost_lsb(1.0, 1.0 - 0.3 * GAIN * LSB, GAIN, LSB) == pytest.approx(0.3, abs=1e-9)


def test_lost_lsb_just_past_half():
    print("a loss of 0.5 + 1e-6 LSB lies above 0.5")
    lost = lost_lsb(1.0, 1.0 + (0.5 + 1e-6) * GAIN * LSB, GAIN, LSB)
    assert lost > 0.5
    assert lost == pytest.approx(0.5 + 1e-6, abs=1e-9)


@pytest.mark.parametrize("early, late, attenuation, lsb", [
    (float("nan"), 1.0, GAIN, LSB), (1.0, None, GAIN, LSB), (1.0, 1.0, 0, LSB),
    (1.0, 1.0, GAIN, -LSB), (1.0, "1.2.3", GAIN, LSB)])
def test_lost_lsb_of_garbled_input_raises(early, late, attenuation, lsb):
    print(f"early {early!r}, late {late!r}, attenuation {attenuation!r}, LSB {lsb!r}")
    with pytest.raises(MeasureError):
        lost_lsb(early, late, attenuation, lsb)


@pytest.mark.parametrize("lost_p, lost_n", [(0.3, 0.4), (0.4, 0.3)])
def test_figures_by_hand_in_both_orders(lost_p, lost_n):
    print(f"attenuation 0.95, losses {lost_p} and {lost_n} LSB: the larger is 0.4")
    found = figures(hand_values(lost_p, lost_n), LSB, FULL_SCALE)
    assert list(found) == ["attenuation", "lost_lsb_p", "lost_lsb_n", "lost_lsb"]
    assert found["attenuation"] == pytest.approx(0.95, abs=1e-12)
    assert found["lost_lsb_p"] == pytest.approx(lost_p, abs=1e-9)
    assert found["lost_lsb_n"] == pytest.approx(lost_n, abs=1e-9)
    assert found["lost_lsb"] == pytest.approx(0.4, abs=1e-9)


def test_figures_swapped_sign_raises():
    print("held_p above held_n: the sign is swapped")
    values = hand_values()
    values["held_p"], values["held_n"] = values["held_n"], values["held_p"]
    with pytest.raises(MeasureError, match="sign"):
        figures(values, LSB, FULL_SCALE)


@pytest.mark.parametrize("name", ["held_p", "held_n", "early_p", "late_p", "early_n", "late_n"])
def test_figures_missing_value_raises(name):
    print(f"{name} not printed")
    values = hand_values()
    del values[name]
    with pytest.raises(MeasureError, match=name):
        figures(values, LSB, FULL_SCALE)


def test_figures_inf_value_raises():
    print("late_n is inf")
    values = hand_values()
    values["late_n"] = float("inf")
    with pytest.raises(MeasureError, match="late_n"):
        figures(values, LSB, FULL_SCALE)


def run_main(tmp_path, text):
    log = tmp_path / "hold.log"
    log.write_text(text)
    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join(
        [str(SOURCE), *filter(None, [environment.get("PYTHONPATH")])])
    command = [sys.executable, "-m", "pawsizer.measure.hold", str(log), "--lsb", "7.8125e-4",
               "--full-scale", "1.6"]
    return subprocess.run(command, capture_output=True, text=True, env=environment,
                          timeout=60)


def test_main_prints_every_figure(tmp_path):
    print("running python -m pawsizer.measure.hold on a hand log")
    text = "".join(f"{name} = {value:.12e}\n" for name, value in hand_values().items())
    done = run_main(tmp_path, "Circuit: hold bench\n" + text)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert done.stdout.splitlines() == ["attenuation = 9.500000e-01",
                                        "lost_lsb_p = 3.000000e-01",
                                        "lost_lsb_n = 4.000000e-01",
                                        "lost_lsb = 4.000000e-01"]


def test_main_garbled_value_exits_one(tmp_path):
    print("late_p printed as nan")
    text = "".join(f"{name} = {value:.12e}\n" for name, value in hand_values().items())
    done = run_main(tmp_path, text + "late_p = nan\n")
    print(done.stderr)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith("measure: ") and "late_p" in done.stderr


# One sign, as the short form runs it

def test_one_sign_attenuation_by_hand():
    # held_p = -0.95 * 1.6 V gives 0.95; the loss of 0.3 LSB is read against it
    values = {"held_p": -0.95 * 1.6, "early_p": 0.0, "late_p": -0.3 * 0.95 * LSB}
    found = figures(values, LSB, 1.6, ["p"])
    print(f"one sign: {found}")
    assert found["attenuation"] == pytest.approx(0.95, rel=1e-12)
    assert found["lost_lsb"] == pytest.approx(0.3, rel=1e-9)
    assert "lost_lsb_n" not in found


def test_one_sign_of_the_wrong_polarity_is_refused():
    # held_p above zero means the top plate followed the input
    with pytest.raises(MeasureError):
        gain({"held_p": 0.95 * 1.6}, ["p"], 1.6)


@pytest.mark.parametrize("held", [0.0, -0.0])
def test_one_sign_of_zero_attenuation_is_refused(held):
    # A held top plate on vcm gives an attenuation of exactly zero, which gain() itself
    # must refuse rather than hand on to the division
    print(f"held_p = {held!r} V")
    with pytest.raises(MeasureError, match="attenuation"):
        gain({"held_p": held}, ["p"], 1.6)


def test_one_sign_just_inside_the_bounds_is_kept():
    # The least attenuation above zero and exactly one are both taken
    assert gain({"held_p": -1e-12}, ["p"], 1.6) == pytest.approx(1e-12 / 1.6, rel=1e-12)
    assert gain({"held_p": -1.6}, ["p"], 1.6) == 1.0


@pytest.mark.parametrize("signs", [[], ["q"], ["p", "q"]])
def test_unknown_signs_are_refused(signs):
    with pytest.raises(MeasureError):
        gain({"held_p": -1.5, "held_n": 1.5}, signs, 1.6)


@pytest.mark.parametrize("text, signs", [("held_p = -1.5\n", ["p"]),
                                         ("held_n = 1.5\nheld_p = -1.5\n", ["p", "n"]),
                                         ("held_n = 1.5\n", ["n"])])
def test_discover_the_signs(tmp_path, text, signs):
    path = tmp_path / "run.log"
    path.write_text(text)
    print(f"log {text!r}: signs {discover(path)}")
    assert discover(path) == signs


def test_discover_refuses_a_log_without_signs(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Circuit: hold\n")
    with pytest.raises(MeasureError):
        discover(path)

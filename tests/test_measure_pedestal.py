"""Sampling pedestal figures"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from pawsizer.measure import MeasureError
from pawsizer.measure.pedestal import figures, levels, names, span
from pawsizer.measure.printed import read

SOURCE = Path(__file__).resolve().parent.parent / "src"
CASES = Path(__file__).resolve().parent / "cases"
HAND = CASES / "pedestal_hand.log"
LIMIT_MV = 0.78
GAIN = 0.95
INPUTS = {"l0": -1.6, "l1": -0.2, "l2": 0.0, "l3": 0.2, "l4": 1.6}


def hand_values(pedestals_mv, gain=GAIN, t_top=2.058123e-07, t_bottom=2.071456e-07):
    """Printed values at the given attenuation with the given pedestals, each held value the
    pedestal less the attenuated input, and common-mode steps of -2.0 to -2.4 mV (mean -2.2)."""
    values = {"t_top": t_top, "t_bottom": t_bottom}
    for index, (level, volts) in enumerate(INPUTS.items()):
        values[f"top_{level}"] = gain * pedestals_mv[level] * 1e-3
        values[f"held_{level}"] = values[f"top_{level}"] - gain * volts
        values[f"common_{level}"] = -2.0e-3 - 1e-4 * index
    return values


def hand_log(values):
    """A pedestal log as ngspice prints it, inputs first."""
    lines = [f"input_{level} = {volts:g}" for level, volts in INPUTS.items()]
    lines.append("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000")
    lines += [f"{name:<20}=  {value:.6e}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def run_main(path):
    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join(
        [str(SOURCE), *filter(None, [environment.get("PYTHONPATH")])])
    command = [sys.executable, "-m", "pawsizer.measure.pedestal", str(path)]
    return subprocess.run(command, capture_output=True, text=True, env=environment, timeout=60)


def run_text(tmp_path, text):
    log = tmp_path / "pedestal.log"
    log.write_text(text)
    return run_main(log)


# Levels

def test_levels_of_the_hand_log_in_printed_order():
    print(f"reading the levels of {HAND.name}")
    assert levels(HAND) == INPUTS
    assert list(levels(HAND)) == ["l0", "l1", "l2", "l3", "l4"]


def test_levels_of_text():
    print("two levels given as text")
    assert levels("input_hi = 1.6\ninput_lo = -1.6\n") == {"hi": 1.6, "lo": -1.6}


@pytest.mark.parametrize("text, reason", [
    ("t_top = 2e-07\n", "no input"),
    ("input_l0 = 0.2\nheld_l0 = 1.0\n", "fewer than two"),
    ("input_l0 = 0.2\ninput_l1 = 0.2\n", "fewer than two"),
    ("input_l0 = -1.6\ninput_l1 = abc\n", "not a finite number"),
    ("input_l0 = -1.6\ninput_l1 = 1.6\ninput_l1 = 0.2\n", "printed twice")])
def test_levels_refused(text, reason):
    print(f"levels of a log with {reason}")
    with pytest.raises(MeasureError, match=reason):
        levels(text)


def test_levels_of_a_missing_file_raises(tmp_path):
    print("levels of a log that does not exist")
    with pytest.raises(MeasureError, match="absent.log"):
        levels(tmp_path / "absent.log")


# Span

@pytest.mark.parametrize("pedestals", [
    {"l0": 1.84, "l1": 1.45, "l2": 1.2},
    {"l0": 1.2, "l1": 1.45, "l2": 1.84},
    {"l0": 1.45, "l1": 1.84, "l2": 1.2}])
def test_span_picks_max_and_min_in_any_order(pedestals):
    print(f"span of {pedestals}: 1.84 - 1.2 = 0.64")
    high, low, width = span(pedestals)
    assert (high, low) == (1.84, 1.2)
    assert width == pytest.approx(0.64, abs=1e-12)


def test_span_of_negative_pedestals():
    print("span of -2.1 and -1.3 mV is 0.8 mV")
    assert span({"l0": -2.1, "l1": -1.3}) == pytest.approx((-1.3, -2.1, 0.8), abs=1e-12)


@pytest.mark.parametrize("pedestals", [{}, {"l0": 1.2}, {"l0": 1.2, "l1": float("nan")},
                                       {"l0": float("inf"), "l1": 1.2}, {"l0": 1.2, "l1": None}])
def test_span_refused(pedestals):
    print(f"span of {pedestals}")
    with pytest.raises(MeasureError):
        span(pedestals)


# Figures

def test_figures_of_the_hand_log():
    # held = top - 0.95 * vid, so held_l0 - top_l0 = 1.52 V at -1.6 V and held_l4 - top_l4 =
    # -1.52 V at +1.6 V, and a = (1.52 + 1.52) / 3.2 = 0.95. Each top_<level> is 0.95 times the
    # pedestal: l0 1.14 mV / 0.95 = 1.20 mV, l1 1.3775 / 0.95 = 1.45, l2 1.425 / 0.95 = 1.50,
    # l3 1.539 / 0.95 = 1.62 and l4 1.748 / 0.95 = 1.84, so span_mv = 1.84 - 1.20 = 0.64.
    # The phase delay is 207.1456 ns - 205.8123 ns = 1.3333 ns, and the common-mode steps of
    # -2.0, -2.1, -2.2, -2.3 and -2.4 mV average to -2.2 mV.
    print(f"figures of {HAND.name}: span 0.64 mV, attenuation 0.95, delay 1.3333 ns, "
          f"offset -2.2 mV")
    found_levels = levels(HAND)
    values = read(HAND.read_text(), names(found_levels))
    found = figures(values, found_levels)
    assert found["attenuation"] == pytest.approx(0.95, abs=1e-12)
    assert found["span_mv"] == pytest.approx(0.64, abs=1e-9)
    assert found["phase_delay_ns"] == pytest.approx(1.3333, abs=1e-9)
    assert found["offset_mv"] == pytest.approx(-2.2, abs=1e-9)
    for level, pedestal in zip(INPUTS, (1.20, 1.45, 1.50, 1.62, 1.84)):
        assert found[f"pedestal_mv_{level}"] == pytest.approx(pedestal, abs=1e-9)


@pytest.mark.parametrize("pedestals", [
    {"l0": 1.84, "l1": 1.5, "l2": 1.45, "l3": 1.62, "l4": 1.2},
    {"l0": 1.2, "l1": 1.5, "l2": 1.45, "l3": 1.62, "l4": 1.84},
    {"l0": 1.5, "l1": 1.2, "l2": 1.45, "l3": 1.84, "l4": 1.62}])
def test_figures_span_in_any_level_order(pedestals):
    print(f"pedestals {pedestals}: span 1.84 - 1.2 = 0.64 mV")
    found = figures(hand_values(pedestals), INPUTS)
    assert found["span_mv"] == pytest.approx(0.64, abs=1e-9)


@pytest.mark.parametrize("width, past", [(0.79, True), (0.77, False)])
def test_figures_either_side_of_the_limit(width, past):
    print(f"span of {width} mV against the limit of {LIMIT_MV} mV")
    pedestals = dict.fromkeys(INPUTS, 1.0) | {"l2": 1.0 + width}
    found = figures(hand_values(pedestals), INPUTS)
    assert found["span_mv"] == pytest.approx(width, abs=1e-9)
    assert (found["span_mv"] > LIMIT_MV) is past


def test_figures_negative_phase_delay():
    print("phi_bottom falls 1.3333 ns before phi_top: delay -1.3333 ns")
    values = hand_values(dict.fromkeys(INPUTS, 1.0) | {"l0": 1.5},
                         t_top=2.071456e-07, t_bottom=2.058123e-07)
    assert figures(values, INPUTS)["phase_delay_ns"] == pytest.approx(-1.3333, abs=1e-9)


def test_figures_held_following_the_input_raises():
    print("held = +0.95 * vid: the sign is swapped")
    values = hand_values(dict.fromkeys(INPUTS, 1.0), gain=-GAIN)
    with pytest.raises(MeasureError, match="sign"):
        figures(values, INPUTS)


@pytest.mark.parametrize("name", ["top_l3", "held_l0", "held_l4", "t_top", "t_bottom",
                                  "common_l2"])
def test_figures_missing_value_raises(name):
    print(f"{name} not printed")
    values = hand_values(dict.fromkeys(INPUTS, 1.0))
    del values[name]
    with pytest.raises(MeasureError, match=name):
        figures(values, INPUTS)


# Command line

def test_main_prints_every_figure():
    print(f"running python -m pawsizer.measure.pedestal on {HAND.name}")
    done = run_main(HAND)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert done.stdout.splitlines() == ["span_mv = 6.400000e-01",
                                        "attenuation = 9.500000e-01",
                                        "phase_delay_ns = 1.333300e+00",
                                        "offset_mv = -2.200000e+00",
                                        "pedestal_mv_l0 = 1.200000e+00",
                                        "pedestal_mv_l1 = 1.450000e+00",
                                        "pedestal_mv_l2 = 1.500000e+00",
                                        "pedestal_mv_l3 = 1.620000e+00",
                                        "pedestal_mv_l4 = 1.840000e+00"]
    assert all(re.fullmatch(r"\w+ = \S+", line) for line in done.stdout.splitlines())


@pytest.mark.parametrize("width, printed", [(0.79, "span_mv = 7.900000e-01"),
                                            (0.77, "span_mv = 7.700000e-01")])
def test_main_either_side_of_the_limit(tmp_path, width, printed):
    print(f"a log whose span is {width} mV")
    pedestals = dict.fromkeys(INPUTS, 1.0) | {"l3": 1.0 + width}
    done = run_text(tmp_path, hand_log(hand_values(pedestals)))
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert done.stdout.splitlines()[0] == printed


def test_main_negative_phase_delay(tmp_path):
    print("t_bottom before t_top prints a negative delay")
    values = hand_values(dict.fromkeys(INPUTS, 1.0) | {"l1": 1.2},
                         t_top=2.071456e-07, t_bottom=2.058123e-07)
    done = run_text(tmp_path, hand_log(values))
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert "phase_delay_ns = -1.333300e+00" in done.stdout.splitlines()


def hand_text_without(pattern):
    return re.sub(pattern, "", HAND.read_text(), flags=re.M)


@pytest.mark.parametrize("text, reason", [
    (hand_text_without(r"^top_l3 .*\n"), "top_l3"),
    (HAND.read_text().replace("1.521140e+00", "nan"), "held_l0"),
    (HAND.read_text().replace("1.521140e+00", "abc"), "held_l0"),
    (hand_text_without(r"^input_.*\n"), "input_"),
    (hand_text_without(r"^input_l[1-4] .*\n"), "fewer than two"),
    (HAND.read_text().replace("-1.518252e+00", "1.518252e+00")
     .replace("=  1.521140e+00", "=  -1.521140e+00"), "sign"),
    ("", "input_")])
def test_main_refused_log_exits_one(tmp_path, text, reason):
    print(f"a log refused for {reason}")
    done = run_text(tmp_path, text)
    print(done.stderr)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith("measure: ") and reason in done.stderr


def test_main_missing_file_exits_one(tmp_path):
    print("a log that does not exist")
    done = run_main(tmp_path / "absent.log")
    print(done.stderr)
    assert done.returncode == 1
    assert done.stderr.startswith("measure: ") and "absent.log" in done.stderr

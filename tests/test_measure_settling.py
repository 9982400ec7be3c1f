"""Settling figures"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from pawsizer.measure import MeasureError
from pawsizer.measure.settling import (attenuation, discover, discover_reference, error_lsb,
                                       figures, names, peaks, reclosed_error_lsb, span, worst)

SOURCE = Path(__file__).resolve().parent.parent / "src"
LSB = 3.2 / 4096
FULL_SCALE = 1.6
GAIN = 0.95
OFFSET = 0.001
CASES = {"fsp": 1.6, "fsn": -1.6, "peak": 0.2}


def hand_values():
    """Printed values of three cases at attenuation 0.95 and 1 mV offset."""
    # held_long = -0.95 * vid + 0.001: fsp -1.519 V, fsn 1.521 V, peak -0.189 V
    values = {}
    for case, error in (("fsp", 0.2), ("fsn", -0.45), ("peak", 0.3)):
        held_long = -GAIN * CASES[case] + OFFSET
        values[f"held_{case}_long"] = held_long
        values[f"held_{case}_short"] = held_long + error * LSB * GAIN

    # Spread the extremes so that fsp has the highest and fsn the lowest
    values.update(top_max_fsp=1.9, top_min_fsp=-0.1, top_max_fsn=1.7, top_min_fsn=-0.25,
                  top_max_peak=1.2, top_min_peak=0.3)
    return values


def test_attenuation_by_hand():
    print("(1.521 - -1.519) / (1.6 - -1.6) = 3.04 / 3.2 = 0.95")
    assert attenuation(-1.519, 1.521, 1.6, -1.6) == pytest.approx(0.95, abs=1e-12)


def test_attenuation_of_one_is_accepted():
    print("(1.6 - -1.6) / 3.2 = 1 exactly")
    assert attenuation(-1.6, 1.6, 1.6, -1.6) == 1


def test_attenuation_just_above_one_raises():
    print("(1.6 + 1e-9 + 1.6) / 3.2 is above 1")
    with pytest.raises(MeasureError, match="above 1"):
        attenuation(-1.6, 1.6 + 1e-9, 1.6, -1.6)


def test_attenuation_just_above_zero_is_accepted():
    print("a held difference of 1e-9 V over 3.2 V")
    assert attenuation(0, 1e-9, 1.6, -1.6) == pytest.approx(1e-9 / 3.2)


@pytest.mark.parametrize("held_plus, held_minus", [(1.521, -1.519), (0.5, 0.5)])
def test_attenuation_swapped_or_zero_raises(held_plus, held_minus):
    print(f"held {held_plus} V at +1.6 V and {held_minus} V at -1.6 V is not a positive gain")
    with pytest.raises(MeasureError, match="not positive"):
        attenuation(held_plus, held_minus, 1.6, -1.6)


def test_attenuation_of_equal_inputs_raises():
    print("both inputs 1.6 V")
    with pytest.raises(MeasureError, match="undefined"):
        attenuation(-1.5, 1.5, 1.6, 1.6)


@pytest.mark.parametrize("garbled", [float("nan"), float("inf"), None, "1.2.3"])
def test_attenuation_of_garbled_input_raises(garbled):
    print(f"a held voltage of {garbled!r}")
    with pytest.raises(MeasureError):
        attenuation(garbled, 1.5, 1.6, -1.6)


def test_error_lsb_by_hand():
    print("|0.1 + 0.2 * 0.95 * LSB - 0.1| / 0.95 / LSB = 0.2")
    assert error_lsb(0.1 + 0.2 * GAIN * LSB, 0.1, GAIN, LSB) == pytest.approx(0.2, abs=1e-9)


def test_error_lsb_is_a_magnitude():
    print("a short track below the long one gives the same positive error")
    assert error_lsb(0.1 - 0.2 * GAIN * LSB, 0.1, GAIN, LSB) == pytest.approx(0.2, abs=1e-9)


def test_error_lsb_just_past_half():
    print("an error of 0.5 + 1e-6 LSB lies above 0.5")
    error = error_lsb(0.1 + (0.5 + 1e-6) * GAIN * LSB, 0.1, GAIN, LSB)
    assert error > 0.5
    assert error == pytest.approx(0.5 + 1e-6, abs=1e-9)


@pytest.mark.parametrize("attenuation_value, lsb", [(0, LSB), (-0.95, LSB), (GAIN, 0),
                                                    (float("nan"), LSB), (GAIN, None)])
def test_error_lsb_of_bad_scale_raises(attenuation_value, lsb):
    print(f"attenuation {attenuation_value!r}, LSB {lsb!r}")
    with pytest.raises(MeasureError):
        error_lsb(0.1, 0.1, attenuation_value, lsb)


def test_error_lsb_of_nan_raises():
    print("a held voltage of nan")
    with pytest.raises(MeasureError):
        error_lsb(float("nan"), 0.1, GAIN, LSB)


@pytest.mark.parametrize("errors, expected", [({"a": 1, "b": 2}, ("b", 2)),
                                              ({"a": 2, "b": 1}, ("a", 2)),
                                              ({"a": 0.5, "b": 0.5 + 1e-12}, ("b", 0.5 + 1e-12))])
def test_worst_in_both_orders(errors, expected):
    print(f"worst of {errors} is {expected}")
    assert worst(errors) == expected


@pytest.mark.parametrize("errors", [{}, {"a": 1, "b": float("nan")}, {"a": float("inf")},
                                    {"a": None}, {"a": -1}])
def test_worst_of_bad_errors_raises(errors):
    print(f"worst of {errors} must be refused")
    with pytest.raises(MeasureError):
        worst(errors)


@pytest.mark.parametrize("highs, lows, expected", [([1.9, 1.7], [-0.1, -0.25], (1.9, -0.25)),
                                                   ([1.7, 1.9], [-0.25, -0.1], (1.9, -0.25))])
def test_peaks_in_both_orders(highs, lows, expected):
    print(f"highs {highs}, lows {lows}: peaks {expected}")
    assert peaks(highs, lows) == expected


@pytest.mark.parametrize("highs, lows", [([], []), ([1.9], []), ([], [-0.1]),
                                         ([1.9, float("nan")], [0, 0]), ([1.9], [0, 0]),
                                         ([0.1], [0.2])])
def test_peaks_of_bad_lists_raises(highs, lows):
    print(f"highs {highs}, lows {lows} must be refused")
    with pytest.raises(MeasureError):
        peaks(highs, lows)


@pytest.mark.parametrize("reference", ["long", "reclose"])
def test_figures_by_hand(reference):
    print(f"{reference}: attenuation 0.95; errors 0.2, 0.45 and 0.3 LSB; peaks 1.9 V and -0.25 V")
    values = hand_values() if reference == "long" else reclosed_values()
    found = figures(values, CASES, LSB, FULL_SCALE, reference)
    assert list(found) == ["attenuation", "error_lsb_fsp", "error_lsb_fsn", "error_lsb_peak",
                           "error_lsb", "top_peak_high_v", "top_peak_low_v"]
    assert found["attenuation"] == pytest.approx(0.95, abs=1e-12)
    assert found["error_lsb_fsp"] == pytest.approx(0.2, abs=1e-9)
    assert found["error_lsb_fsn"] == pytest.approx(0.45, abs=1e-9)
    assert found["error_lsb_peak"] == pytest.approx(0.3, abs=1e-9)
    assert found["error_lsb"] == found["error_lsb_fsn"]
    assert (found["top_peak_high_v"], found["top_peak_low_v"]) == (1.9, -0.25)


def test_figures_worst_follows_the_largest():
    print("fsp raised to 0.5 + 1e-6 LSB overtakes fsn at 0.45 LSB")
    values = hand_values()
    values["held_fsp_short"] = values["held_fsp_long"] + (0.5 + 1e-6) * LSB * GAIN
    found = figures(values, CASES, LSB, FULL_SCALE, "long")
    assert found["error_lsb"] == found["error_lsb_fsp"] > 0.5


def test_figures_swapped_sign_raises():
    print("held_fsp_long above held_fsn_long: the sign is swapped")
    values = hand_values()
    values["held_fsp_long"], values["held_fsn_long"] = (values["held_fsn_long"],
                                                        values["held_fsp_long"])
    with pytest.raises(MeasureError, match="sign"):
        figures(values, CASES, LSB, FULL_SCALE, "long")


@pytest.mark.parametrize("name", ["held_fsp_long", "held_fsn_long", "held_peak_short",
                                  "top_max_peak", "top_min_fsn"])
def test_figures_missing_value_raises(name):
    print(f"{name} not printed")
    values = hand_values()
    del values[name]
    with pytest.raises(MeasureError, match=name):
        figures(values, CASES, LSB, FULL_SCALE, "long")


def test_figures_nan_value_raises():
    print("top_max_fsp is nan")
    values = hand_values()
    values["top_max_fsp"] = float("nan")
    with pytest.raises(MeasureError, match="top_max_fsp"):
        figures(values, CASES, LSB, FULL_SCALE, "long")


@pytest.mark.parametrize("cases", [{"fsp": 1.6}, {"fsn": -1.6, "peak": 0.2},
                                   {"fsp": 1.5, "fsn": -1.6}, {"fsp": 1.6, "fsn": 1.6},
                                   {"fsp": 1.6, "fsn": -1.6, "Peak": 0.2}])
def test_figures_bad_cases_raise(cases):
    print(f"cases {cases} must be refused")
    with pytest.raises(MeasureError):
        figures(hand_values(), cases, LSB, FULL_SCALE, "long")


def run_main(log, *extra):
    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join(
        [str(SOURCE), *filter(None, [environment.get("PYTHONPATH")])])
    command = [sys.executable, "-m", "pawsizer.measure.settling", str(log), "--lsb",
               "7.8125e-4", "--full-scale", "1.6", "--case", "fsp=1.6", "--case", "fsn=-1.6",
               "--case", "peak=0.2", *extra]
    return subprocess.run(command, capture_output=True, text=True, env=environment,
                          timeout=60)


def write_log(tmp_path, values):
    log = tmp_path / "settling.log"
    log.write_text(log_text(values))
    return log


def log_text(values):
    """An ngspice-like log that prints the values among other lines."""
    lines = ["Circuit: settling bench", "Doing analysis at TEMP = 27.000000"]
    for name, value in values.items():
        if name.startswith("top_max"):
            lines.append(f"{name:<20}=  {value:.9e} at=  2.100000e-07")
        elif name.startswith("top_min"):
            lines.append(f"{name:<20}=  {value:.9e} at=  4.000000e-08")
        else:
            lines.append(f"{name} = {value:.12e}")
    return "\n".join(lines) + "\n"


def test_main_prints_every_figure(tmp_path):
    print("running python -m pawsizer.measure.settling on a hand log")
    done = run_main(write_log(tmp_path, hand_values()))
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    lines = done.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "attenuation", "error_lsb_fsp", "error_lsb_fsn", "error_lsb_peak", "error_lsb",
        "top_peak_high_v", "top_peak_low_v", "top_peak_v", "top_peak_v"]
    assert lines[0] == "attenuation = 9.500000e-01"
    assert lines[1] == "error_lsb_fsp = 2.000000e-01"
    assert lines[2] == "error_lsb_fsn = 4.500000e-01"
    assert lines[3] == "error_lsb_peak = 3.000000e-01"
    assert lines[4] == "error_lsb = 4.500000e-01"
    assert lines[7:] == ["top_peak_v = 1.900000e+00", "top_peak_v = -2.500000e-01"]


def test_main_missing_name_exits_one(tmp_path):
    print("the log lacks top_min_peak")
    values = hand_values()
    del values["top_min_peak"]
    done = run_main(write_log(tmp_path, values))
    print(done.stderr)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith("measure: ")
    assert "top_min_peak" in done.stderr


def test_main_missing_log_exits_one(tmp_path):
    print("the log was never written")
    done = run_main(tmp_path / "absent.log")
    print(done.stderr)
    assert done.returncode == 1
    assert done.stderr.startswith("measure: ") and "absent.log" in done.stderr


def test_main_case_given_twice_exits_one(tmp_path):
    print("--case peak given twice")
    done = run_main(write_log(tmp_path, hand_values()), "--case", "peak=0.3")
    print(done.stderr)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "peak is given twice" in done.stderr


def test_names_of_the_cases():
    print("four printed names a case, in case order")
    assert names({"fsp": 1.6, "fsn": -1.6}, "long") == [
        "held_fsp_short", "held_fsp_long", "top_max_fsp", "top_min_fsp",
        "held_fsn_short", "held_fsn_long", "top_max_fsn", "top_min_fsn"]


# Cases read from the log, and the attenuation of the short form

def test_span_picks_the_highest_and_lowest_input_in_both_orders():
    print("span of fsp, peak and fsn, given in two orders")
    assert span({"fsp": 1.6, "peak": 0.2, "fsn": -1.6}) == ("fsp", "fsn")
    assert span({"fsn": -1.6, "fsp": 1.6, "peak": 0.2}) == ("fsp", "fsn")
    assert span({"fsp": 1.6, "peak": 0.2}) == ("fsp", "peak")
    assert span({"peak": 0.2, "fsp": 1.6}) == ("fsp", "peak")


def test_short_form_attenuation_from_fsp_and_peak_by_hand():
    # held = -0.95 vid + 1 mV: (0.19 + 0.001) - (-1.52 + 0.001) over 1.4 V is 0.95
    values = {"held_fsp_long": -0.95 * 1.6 + 0.001, "held_peak_long": -0.95 * 0.2 + 0.001,
              "held_fsp_short": -0.95 * 1.6 + 0.001, "held_peak_short": -0.95 * 0.2 + 0.001,
              "top_max_fsp": 2.0, "top_min_fsp": 0.0, "top_max_peak": 1.6, "top_min_peak": 0.5}
    found = figures(values, {"fsp": 1.6, "peak": 0.2}, LSB, 1.6, "long")
    print(f"attenuation {found['attenuation']:.9f}")
    assert found["attenuation"] == pytest.approx(0.95, rel=1e-9)
    assert found["error_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_discover_reads_the_inputs_of_the_log(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Circuit: settling\ninput_fsp = 1.6\ninput_peak = 0.2\nother = 3\n")
    found = discover(path)
    print(f"cases {found}")
    assert found == {"fsp": 1.6, "peak": 0.2}


@pytest.mark.parametrize("text", ["Circuit: settling\n", "input_fsp = 1.6.2\n",
                                  "input_fsp = nan\n"])
def test_discover_refuses_a_log_without_readable_inputs(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    print(f"log {text!r} must be refused")
    with pytest.raises(MeasureError):
        discover(path)


def test_discover_refuses_a_missing_log(tmp_path):
    with pytest.raises(MeasureError):
        discover(tmp_path / "absent.log")


# The reference read in the same transient, after the reclose with M1 open

def reclosed_values():
    """Printed values of three cases at attenuation 0.95, each reclosed value its error."""
    # held = -0.95 vid + reclosed: the reclose's step is taken out before the attenuation
    values = {}
    for case, error in (("fsp", 0.2), ("fsn", -0.45), ("peak", 0.3)):
        values[f"reclosed_{case}"] = error * LSB * GAIN
        values[f"held_{case}"] = -GAIN * CASES[case] + values[f"reclosed_{case}"]
    values.update(top_max_fsp=1.9, top_min_fsp=-0.1, top_max_fsn=1.7, top_min_fsn=-0.25,
                  top_max_peak=1.2, top_min_peak=0.3)
    return values


def test_reclosed_error_by_hand():
    print("|-0.3 * 0.95 * LSB| / 0.95 / LSB = 0.3")
    assert reclosed_error_lsb(-0.3 * GAIN * LSB, GAIN, LSB) == pytest.approx(0.3, abs=1e-9)


def test_reclosed_error_just_past_half():
    error = reclosed_error_lsb((0.5 + 1e-6) * GAIN * LSB, GAIN, LSB)
    print(f"an error of {error:.9f} LSB")
    assert error > 0.5


@pytest.mark.parametrize("reclosed, gain", [(float("nan"), GAIN), (None, GAIN), (0.0, 0.0),
                                            (0.0, -GAIN)])
def test_reclosed_error_of_garbled_input_raises(reclosed, gain):
    with pytest.raises(MeasureError):
        reclosed_error_lsb(reclosed, gain, LSB)


@pytest.mark.parametrize("raised", ["fsp", "peak"])
def test_reclose_worst_follows_the_largest(raised):
    print(f"{raised} raised to 0.5 + 1e-6 LSB overtakes fsn at 0.45 LSB")
    values = reclosed_values()
    values[f"held_{raised}"] -= values[f"reclosed_{raised}"]
    values[f"reclosed_{raised}"] = (0.5 + 1e-6) * LSB * GAIN
    values[f"held_{raised}"] += values[f"reclosed_{raised}"]
    found = figures(values, CASES, LSB, FULL_SCALE)
    assert found["error_lsb"] == found[f"error_lsb_{raised}"] > 0.5


@pytest.mark.parametrize("name", ["held_fsp", "reclosed_fsn", "reclosed_peak", "top_min_peak"])
def test_reclose_missing_value_raises(name):
    values = reclosed_values()
    del values[name]
    with pytest.raises(MeasureError, match=name):
        figures(values, CASES, LSB, FULL_SCALE)


def test_reclose_swapped_sign_raises():
    values = reclosed_values()
    values["held_fsp"], values["held_fsn"] = values["held_fsn"], values["held_fsp"]
    with pytest.raises(MeasureError, match="sign"):
        figures(values, CASES, LSB, FULL_SCALE)


def test_unknown_reference_raises():
    with pytest.raises(MeasureError):
        figures(reclosed_values(), CASES, LSB, FULL_SCALE, "sweep")
    with pytest.raises(MeasureError):
        names(CASES, "sweep")


@pytest.mark.parametrize("values, reference", [(reclosed_values(), "reclose"),
                                               (hand_values(), "long")])
def test_discover_the_reference(tmp_path, values, reference):
    assert discover_reference(write_log(tmp_path, values)) == reference


@pytest.mark.parametrize("values", [{}, {**reclosed_values(), **hand_values()}])
def test_discover_refuses_neither_or_both_references(tmp_path, values):
    with pytest.raises(MeasureError):
        discover_reference(write_log(tmp_path, values))


def test_main_prints_the_reclose_figures(tmp_path):
    print("running python -m pawsizer.measure.settling on a hand log of the reclose")
    done = run_main(write_log(tmp_path, reclosed_values()))
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    lines = done.stdout.splitlines()
    assert lines[0] == "attenuation = 9.500000e-01"
    assert lines[4] == "error_lsb = 4.500000e-01"
    assert lines[7:] == ["top_peak_v = 1.900000e+00", "top_peak_v = -2.500000e-01"]

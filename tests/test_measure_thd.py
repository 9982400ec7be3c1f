"""THD of a coherent record"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pawsizer.measure import MeasureError
from pawsizer.measure.thd import LEAKAGE_DBC, harmonic_bins, main, thd

SOURCE = Path(__file__).resolve().parent.parent / "src"
POINTS = 32
AMPLITUDE = 0.7
OFFSET = 0.35


def record(bin_, levels, points=POINTS, periods=None, amplitude=AMPLITUDE, offset=OFFSET):
    """A sine of the given periods (default bin_) with harmonics {h: dBc} at scattered
    phases, plus a DC offset."""
    periods = bin_ if periods is None else periods
    n = np.arange(points)
    samples = offset + amplitude * np.sin(2 * np.pi * periods * n / points + 0.3)
    for h, level in levels.items():
        samples += (amplitude * 10 ** (level / 20)
                    * np.sin(2 * np.pi * h * periods * n / points + 0.7 * h))
    return samples


def split(total):
    """The 2nd and 3rd harmonic, each at half the total power."""
    return {2: total - 10 * math.log10(2), 3: total - 10 * math.log10(2)}


def log_text(samples, bin_=3, points=POINTS):
    lines = ["Circuit: thd bench", f"thd_bin = {bin_}", f"thd_points = {points}"]
    lines += [f"sample_{index:<14d} =  {value:.6e}" for index, value in enumerate(samples)]
    return "\n".join(lines) + "\n"


# Harmonic bins

@pytest.mark.parametrize("bin_, folded", [
    (3, {2: 6, 3: 9, 4: 12, 5: 15, 6: 14, 7: 11, 8: 8, 9: 5}),
    (15, {2: 2, 3: 13, 4: 4, 5: 11, 6: 6, 7: 9, 8: 8, 9: 7})])
def test_harmonic_bins_are_distinct(bin_, folded):
    bins = harmonic_bins(bin_, POINTS)
    print(f"bin {bin_} of 32: harmonics in {bins}")
    assert bins == folded
    assert len(set(bins.values())) == 8
    assert not {0, bin_} & set(bins.values())


@pytest.mark.parametrize("bin_, points, reason", [
    (8, 32, "Nyquist"), (4, 32, "Nyquist"), (4, 20, "share bin 8"), (7, 21, "fundamental"),
    (2, 38, "factor"), (0, 32, "between"), (16, 32, "between"), (3, 19, "too few"),
    (3.0, 32, "whole")])
def test_bad_bins_raise(bin_, points, reason):
    print(f"bin {bin_!r} of {points} points is refused: {reason}")
    with pytest.raises(MeasureError, match=reason):
        harmonic_bins(bin_, points)


# Distortion of synthetic records

def test_hand_calculation_second_harmonic():
    print("a 2nd harmonic of 0.001 times the fundamental is 20 log10(0.001) = -60 dBc")
    found = thd(record(3, {2: -60.0}), 3)
    assert found.thd_dbc == pytest.approx(-60.0, abs=1e-9)
    assert found.harmonics_dbc[2] == pytest.approx(-60.0, abs=1e-9)
    assert found.fundamental_v == pytest.approx(AMPLITUDE, rel=1e-9)


@pytest.mark.parametrize("bin_", [3, 15])
def test_known_harmonics_read_back(bin_):
    levels = {**split(-70.0), 9: -95.0}
    found = thd(record(bin_, levels), bin_)
    print(f"bin {bin_}: 2nd and 3rd at {levels[2]:.3f} dBc, 9th at -95 dBc, "
          f"read {found.thd_dbc:.3f} dBc")
    assert found.thd_dbc == pytest.approx(10 * math.log10(1e-7 + 10 ** -9.5), abs=0.1)
    for h, level in levels.items():
        assert found.harmonics_dbc[h] == pytest.approx(level, abs=0.1)
    assert found.fundamental_v == pytest.approx(AMPLITUDE, rel=1e-6)


@pytest.mark.parametrize("total, above", [(-69.9, True), (-70.1, False)])
def test_just_past_the_limit(total, above):
    found = thd(record(3, split(total)), 3)
    print(f"record at {total} dBc reads {found.thd_dbc:.4f} dBc against the -70 dBc limit")
    assert (found.thd_dbc > -70.0) == above
    assert found.thd_dbc == pytest.approx(total, abs=1e-6)


def test_harmonics_in_both_orders():
    larger_second = thd(record(3, {2: -72.0, 3: -76.0}), 3)
    larger_third = thd(record(3, {2: -76.0, 3: -72.0}), 3)
    print(f"2nd above 3rd: {larger_second.thd_dbc:.4f} dBc, "
          f"3rd above 2nd: {larger_third.thd_dbc:.4f} dBc")
    assert larger_second.thd_dbc == pytest.approx(larger_third.thd_dbc, abs=1e-9)


def test_offset_does_not_matter():
    without = thd(record(3, split(-70.0), offset=0.0), 3)
    shifted = thd(record(3, split(-70.0), offset=1.2), 3)
    print(f"no offset {without.thd_dbc:.6f} dBc, 1.2 V offset {shifted.thd_dbc:.6f} dBc")
    assert without.thd_dbc == pytest.approx(shifted.thd_dbc, abs=1e-9)


def test_clean_record_gives_a_finite_figure():
    found = thd(record(3, {}), 3)
    print(f"a pure tone reads {found.thd_dbc:.1f} dBc")
    assert math.isfinite(found.thd_dbc) and found.thd_dbc < -200


# Refused records

def test_short_record_raises():
    print("19 points are too few for harmonics up to the 9th")
    with pytest.raises(MeasureError, match="short"):
        thd(record(3, {}, points=19), 3)


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_not_finite_sample_raises(value):
    print(f"sample 5 is {value}")
    samples = record(3, {})
    samples[5] = value
    with pytest.raises(MeasureError, match="sample 5"):
        thd(samples, 3)


def test_no_fundamental_raises():
    print("a record at a constant 0.35 V holds no tone")
    with pytest.raises(MeasureError, match="no fundamental"):
        thd(np.full(POINTS, OFFSET), 3)


def test_not_coherent_raises():
    samples = record(3, {}, periods=3.1)
    spectrum = np.abs(np.fft.rfft(samples))
    print(f"3.1 periods in 32 points: bin 4 at "
          f"{20 * math.log10(spectrum[4] / spectrum[3]):.1f} dBc, limit {LEAKAGE_DBC} dBc")
    with pytest.raises(MeasureError, match="not coherent"):
        thd(samples, 3)


def test_wrong_bin_raises():
    print("a tone in bin 3 with its 5th harmonic in bin 15, read as bin 15")
    with pytest.raises(MeasureError, match="largest bin is 3"):
        thd(record(3, {5: -20.0}), 15)


# Command line

def run(tmp_path, text, *options):
    log = tmp_path / "thd.log"
    log.write_text(text)
    return main([str(log), *options])


def test_main_prints_the_figures(tmp_path, capsys):
    code = run(tmp_path, log_text(record(3, split(-70.0))))
    out, err = capsys.readouterr()
    print(out, err)
    assert code == 0
    lines = out.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["thd_dbc", *(f"h{h}_dbc" for h in range(2, 10)), "fundamental_v"]
    values = dict(line.split(" = ") for line in lines)
    assert float(values["thd_dbc"]) == pytest.approx(-70.0, abs=0.1)
    assert float(values["fundamental_v"]) == pytest.approx(AMPLITUDE, rel=1e-5)


def test_main_agreeing_options(tmp_path, capsys):
    text = log_text(record(15, split(-70.0)), bin_=15)
    bare = "".join(line + "\n" for line in text.splitlines() if "thd_" not in line)
    codes = [run(tmp_path, log, "--bin", "15", "--points", "32") for log in (text, bare)]
    capsys.readouterr()
    print(f"--bin 15 --points 32 on a bin 15 log and on a log without them: codes {codes}")
    assert codes == [0, 0]


@pytest.mark.parametrize("case", ["missing sample", "garbled sample", "no thd_bin",
                                  "--bin disagrees", "--points disagrees", "extra sample"])
def test_main_bad_log_exits_one(tmp_path, capsys, case):
    lines = log_text(record(3, split(-70.0))).splitlines()
    options = []
    if case == "missing sample":
        lines = [line for line in lines if not line.startswith("sample_7 ")]
    elif case == "garbled sample":
        lines = [("sample_5 = abc" if line.startswith("sample_5 ") else line)
                 for line in lines]
    elif case == "no thd_bin":
        lines = [line for line in lines if not line.startswith("thd_bin")]
    elif case == "--bin disagrees":
        options = ["--bin", "15"]
    elif case == "--points disagrees":
        options = ["--points", "64"]
    else:
        lines.append("sample_32 = 1.0e-01")
    code = run(tmp_path, "\n".join(lines) + "\n", *options)
    out, err = capsys.readouterr()
    print(f"{case}: {err.strip()}")
    assert code == 1
    assert out == ""
    assert err.startswith("measure: ")


def test_module_runs(tmp_path):
    print("running python -m pawsizer.measure.thd on a log")
    log = tmp_path / "thd.log"
    log.write_text(log_text(record(3, {2: -60.0})))
    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join(
        [str(SOURCE), *filter(None, [environment.get("PYTHONPATH")])])
    done = subprocess.run([sys.executable, "-m", "pawsizer.measure.thd", str(log)],
                          capture_output=True, text=True, env=environment, timeout=60)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert done.stdout.count("thd_dbc = ") == 1
    name, value = done.stdout.splitlines()[0].split(" = ")
    assert name == "thd_dbc"
    assert float(value) == pytest.approx(-60.0, abs=0.01)

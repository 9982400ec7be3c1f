"""Mismatch spread of the pedestal"""

import csv
import io
import os
import subprocess
import sys
from pathlib import Path

import pytest

from pawsizer.measure import MeasureError
from pawsizer.measure.spread import read_printed, read_values, seed, spread

SOURCE = Path(__file__).resolve().parent.parent / "src"
CASES = Path(__file__).resolve().parent / "cases"

# The spread_* cases are what signoff sim printed and left in spec/values.csv for a scratch
# sky130 project (one inverter, three corners, rows pedestal and pedestal_mismatch on the
# figure pedestal.span_mv), run as
#   signoff sim signoff/tiny.toml pedestal --schematic --samples 5 -D form=short --out /tmp/...
# Its post script printed the inverter's trip point less 0.1 V as span_mv, so only the format
# is that of the pedestal bench. spread_void.txt had the post fail on seed 3, and
# spread_missing.txt (run with --corner tt) had it print nothing for seed 2.
PRINTED = CASES / "spread_printed.txt"
VALUES = CASES / "spread_values.csv"
HEADER = "row,where,value,unit,netlist\n"


def values_csv(samples, row="pedestal_mismatch"):
    """A values.csv with the corner rows ahead of the samples, as signoff writes it."""
    stream = io.StringIO(newline="")
    table = csv.writer(stream)
    table.writerow(["row", "where", "value", "unit", "netlist"])
    table.writerow(["pedestal", "tt", 0.7816656, "mV", "schematic"])
    table.writerows([row, where, value, "mV", "schematic"] for where, value in samples)
    return stream.getvalue()


def run_main(*arguments, stdin=""):
    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join(
        [str(SOURCE), *filter(None, [environment.get("PYTHONPATH")])])
    command = [sys.executable, "-m", "pawsizer.measure.spread", *map(str, arguments)]
    return subprocess.run(command, capture_output=True, text=True, env=environment, input=stdin,
                          timeout=60)


def expect_refused(done, reason):
    print(done.stderr)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith("measure: ") and reason in done.stderr


# Printed text

def test_read_printed_of_a_real_run():
    print(f"reading {PRINTED.name}")
    folder, count = read_printed(PRINTED.read_text())
    assert folder == Path("/tmp/spreadcase_out/spec")
    assert count == 5


@pytest.mark.parametrize("case, reason", [
    ("spread_void.txt", "1 of 5 runs failed"),
    ("spread_missing.txt", "not measured")])
def test_read_printed_of_a_failed_run_raises(case, reason):
    print(f"reading {case}")
    with pytest.raises(MeasureError, match=reason):
        read_printed((CASES / case).read_text())


@pytest.mark.parametrize("text, reason", [
    ("", "printed nothing"),
    ("SIGNOFF ERROR: there is no bench pedestal; there are: settling, hold\n", "did not run"),
    (PRINTED.read_text().replace("row pedestal_mismatch", "row other"), "no line for row"),
    (PRINTED.read_text().replace("Not a sign-off.", "Done."), "runs in")])
def test_read_printed_refused(text, reason):
    print(f"printed text refused for {reason}")
    with pytest.raises(MeasureError, match=reason):
        read_printed(text)


# values.csv

def test_read_values_of_a_real_run():
    print(f"reading {VALUES.name}: five samples, the corner rows left out")
    samples = read_values(VALUES.read_text())
    assert list(samples) == [f"tt sample {number}" for number in range(1, 6)]
    assert samples["tt sample 5"] == 0.8206559


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    ("row,value\n", "begins with"),
    (HEADER, "no sample"),
    ((CASES / "spread_void_values.csv").read_text(), "no sample"),
    (values_csv([("tt sample 1", 0.7), ("tt sample 2", "abc")]), "not a number"),
    (values_csv([("tt sample 1", 0.7), ("tt sample 2", "nan")]), "not a finite number"),
    (values_csv([("tt sample 1", 0.7), ("tt sample 2", "")]), "not a number"),
    (values_csv([("tt sample 1", 0.7), ("tt sample 1", 0.8)]), "second value"),
    (values_csv([("tt, sigma of 40 samples", 0.04)]), "not a mismatch sample"),
    (values_csv([("tt sample 1", 0.7), ("ss_hot sample 2", 0.8)]), "mixes no corners"),
    (values_csv([("tt sample 1", 0.7)]) + "pedestal_mismatch,tt sample 2\n", "fields")])
def test_read_values_refused(text, reason):
    print(f"values.csv refused for {reason}")
    with pytest.raises(MeasureError, match=reason):
        read_values(text)


def test_seed_of_a_sample_with_conditions():
    print("the seed of 'tt vdd=1.7 sample 20003' is 20003")
    assert seed("tt vdd=1.7 sample 20003") == 20003
    with pytest.raises(MeasureError):
        seed("tt")


# Spread

def test_spread_by_hand():
    # Mean (0.70 + 0.74 + 0.78 + 0.82) / 4 = 0.76. Deviations -0.06, -0.02, 0.02, 0.06 square
    # to 0.0036 + 0.0004 + 0.0004 + 0.0036 = 0.008, and sqrt(0.008 / 3) = 0.0516398.
    print("spread of 0.70, 0.74, 0.78, 0.82: mean 0.76, sigma 0.0516398")
    found = spread({"tt sample 1": 0.70, "tt sample 2": 0.74, "tt sample 3": 0.78,
                    "tt sample 4": 0.82})
    assert found["samples"] == 4
    assert found["mean"] == pytest.approx(0.76, abs=1e-12)
    assert found["sigma"] == pytest.approx(0.0516398, abs=1e-7)
    assert (found["min"], found["max"]) == (0.70, 0.82)
    assert found["worst"] == "tt sample 4"


@pytest.mark.parametrize("order", ["worst first", "worst last", "worst inside"])
def test_spread_worst_in_any_order(order):
    values = {"worst first": [0.82, 0.70, 0.74, 0.78], "worst last": [0.70, 0.74, 0.78, 0.82],
              "worst inside": [0.74, 0.82, 0.70, 0.78]}[order]
    samples = {f"tt sample {number}": value for number, value in enumerate(values, 1)}
    print(f"{order}: {samples}")
    found = spread(samples)
    assert samples[found["worst"]] == 0.82
    assert found["mean"] == pytest.approx(0.76, abs=1e-12)


@pytest.mark.parametrize("samples", [{}, {"tt sample 1": 0.7},
                                     {"tt sample 1": 0.7, "tt sample 2": float("inf")}])
def test_spread_refused(samples):
    print(f"spread of {samples}")
    with pytest.raises(MeasureError):
        spread(samples)


# Command line

EXPECTED = ["samples = 5",
            "span_mv_mean = 7.553980e-01",
            "span_mv_sigma = 4.367075e-02",
            "span_mv_min = 7.146430e-01",
            "span_mv_max = 8.206559e-01",
            "worst_seed = 5",
            "worst_sample = tt sample 5"]


def test_main_on_the_real_run_worst_last():
    print(f"running python -m pawsizer.measure.spread on {PRINTED.name} and {VALUES.name}")
    done = run_main(PRINTED, "--values", VALUES)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert done.stdout.splitlines() == EXPECTED


def test_main_worst_first(tmp_path):
    print("the same samples with the worst first")
    lines = VALUES.read_text().splitlines(keepends=True)
    values = tmp_path / "values.csv"
    values.write_text("".join(lines[:4] + lines[:3:-1]))
    done = run_main(PRINTED, "--values", values)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert done.stdout.splitlines() == EXPECTED


def test_main_follows_the_folder_that_signoff_names(tmp_path):
    print("piping the printed text, whose 'runs in' folder holds values.csv")
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(VALUES.read_text())
    text = PRINTED.read_text().replace("/tmp/spreadcase_out/spec", str(tmp_path / "spec"))
    done = run_main(stdin=text)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert done.stdout.splitlines() == EXPECTED


def test_main_on_values_csv_by_hand(tmp_path):
    print("values.csv alone: 0.70, 0.74, 0.78, 0.82 at seeds 20001 to 20004")
    values = tmp_path / "values.csv"
    values.write_text(values_csv((f"tt sample {20001 + index}", value)
                                 for index, value in enumerate([0.82, 0.70, 0.74, 0.78])))
    done = run_main(values)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert done.stdout.splitlines() == ["samples = 4",
                                        "span_mv_mean = 7.600000e-01",
                                        "span_mv_sigma = 5.163978e-02",
                                        "span_mv_min = 7.000000e-01",
                                        "span_mv_max = 8.200000e-01",
                                        "worst_seed = 20001",
                                        "worst_sample = tt sample 20001"]


def test_main_empty_input_exits_one():
    print("nothing on the standard input")
    expect_refused(run_main(stdin=""), "printed nothing")


def test_main_missing_file_exits_one(tmp_path):
    print("a printed text that does not exist")
    expect_refused(run_main(tmp_path / "absent.txt"), "absent.txt")


@pytest.mark.parametrize("case, reason", [
    ("spread_void.txt", "runs failed"),
    ("spread_missing.txt", "no line 'span_mv = number'"),
    ("spread_void_values.csv", "no sample")])
def test_main_failed_run_exits_one(case, reason):
    print(f"running on {case}")
    expect_refused(run_main(CASES / case), reason)


@pytest.mark.parametrize("value, reason", [("abc", "abc"), ("nan", "nan"), ("", "not a number")])
def test_main_garbled_sample_exits_one(tmp_path, value, reason):
    print(f"sample 3 holds {value!r}")
    values = tmp_path / "values.csv"
    values.write_text(VALUES.read_text().replace("0.7372656", value))
    expect_refused(run_main(PRINTED, "--values", values), reason)


def test_main_missing_sample_exits_one(tmp_path):
    print("values.csv without sample 3, against the five that signoff printed")
    values = tmp_path / "values.csv"
    values.write_text(VALUES.read_text().replace("pedestal_mismatch,tt sample 3,0.7372656,mV,"
                                                 "schematic\n", ""))
    expect_refused(run_main(PRINTED, "--values", values), "holds 4")

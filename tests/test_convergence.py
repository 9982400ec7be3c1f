"""Convergence pairs and the settings of the committed decks"""

import re
from pathlib import Path

import pytest

from pawsizer.benches import ACCURACY, Accuracy, BENCHES
from pawsizer.convergence import (Bound, ConvergenceError, Pair, bound, measure,
                                  post_commands, recorded, recorded_settings, worst_corner)
from pawsizer.spec import load_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "frontend12.toml"
CONFIG = ROOT / "signoff" / "frontend12.toml"
RECORD = ROOT / "doc" / "ci_time.md"

# The forms that CI runs on the block
CI_FORMS = ("short",)


@pytest.fixture(scope="module")
def spec():
    return load_spec(SPEC)


def pair(deck, reference, limit=0.5, side="max", stretch=False):
    return Pair("frontend12", "settling", "short", "tt", "error_lsb",
                Bound("settling", limit, side, stretch), deck, reference, 1.0, 5.0,
                Accuracy(1e-3, 1e-9))


# Pairs against their bound

def test_pair_just_inside_and_just_past_the_bound():
    # Reference 0.1 LSB against at most 0.5 LSB leaves 0.4 LSB, a tenth of it 0.04 LSB
    inside, past = pair(0.1399, 0.1), pair(0.1401, 0.1)
    print(f"allowed {inside.allowed:.4g} LSB: {inside.difference:.4g} and {past.difference:.4g}")
    assert inside.allowed == pytest.approx(0.04)
    assert inside.passed
    assert not past.passed


def test_pair_of_a_lower_bound():
    # A top plate at 0.2 V against at least -0.3 V leaves 0.5 V
    found = pair(0.26, 0.2, limit=-0.3, side="min")
    assert found.allowed == pytest.approx(0.05)
    assert not found.passed
    assert pair(0.24, 0.2, limit=-0.3, side="min").passed


def test_pair_of_a_missed_stretch_row_takes_its_distance():
    # -60 dBc against at most -70 dBc misses by 10 dB, so the pair may move by 1 dB
    found = pair(-60.9, -60.0, limit=-70.0, stretch=True)
    assert found.bound.margin(found.reference) == pytest.approx(-10.0)
    assert found.allowed == pytest.approx(1.0)
    assert found.passed
    assert not pair(-61.1, -60.0, limit=-70.0, stretch=True).passed


def test_reference_setting_is_ten_times_tighter_with_half_the_step():
    reference = Accuracy(1e-3, 1e-9).reference()
    assert reference.reltol == pytest.approx(1e-4)
    assert reference.step == pytest.approx(0.5e-9)


# Rows and corners

def test_bound_takes_the_binding_row_before_the_stretch_one(spec):
    found = bound(spec, "thd.thd_dbc", "max")
    print(f"thd.thd_dbc: {found}")
    assert (found.row, found.limit, found.stretch) == ("thd", -70.0, False)
    stretch = bound(spec, "thd490.thd_dbc", "max")
    assert stretch.stretch and stretch.limit == -70.0
    low = bound(spec, "settling.top_peak_v", "min")
    assert (low.row, low.limit) == ("top_peak", -0.3)


def test_bound_of_an_unjudged_figure_fails(spec):
    with pytest.raises(ConvergenceError):
        bound(spec, "settling.nothing", "max")
    with pytest.raises(ConvergenceError):
        bound(spec, "settling.error_lsb", "min")


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_worst_corner_in_both_orders(spec, order):
    figures = {"tt": {"span_mv": 0.05}, "ss_cold": {"span_mv": 0.07}}
    found = worst_corner(spec, "pedestal", "span_mv",
                         {corner: figures[corner] for corner in order})
    assert found == "ss_cold"


def test_worst_corner_of_each_figure_of_a_bench(spec):
    # A low top plate of -0.25 V leaves 0.05 V, the highest one 0.2 V, the error 0.2 LSB
    base = {"error_lsb": 0.01, "top_peak_high_v": 1.8, "top_peak_low_v": 0.4}
    figures = {"tt": base, "ff_hot": {**base, "top_peak_low_v": -0.25},
               "ss_cold": {**base, "error_lsb": 0.3}, "tt_cold": {**base, "top_peak_high_v": 1.9}}
    found = {name: worst_corner(spec, "settling", name, figures)
             for name in ("error_lsb", "top_peak_high_v", "top_peak_low_v")}
    print(f"worst corners {found}")
    assert found == {"error_lsb": "ss_cold", "top_peak_high_v": "tt_cold",
                     "top_peak_low_v": "ff_hot"}


def test_worst_corner_with_a_missing_figure_fails(spec):
    with pytest.raises(ConvergenceError):
        worst_corner(spec, "pedestal", "span_mv", {"tt": {"offset_mv": 1.0}})
    with pytest.raises(ConvergenceError):
        worst_corner(spec, "pedestal", "span_mv", {})
    with pytest.raises(ConvergenceError):
        worst_corner(spec, "pedestal", "offset_mv", {"tt": {"offset_mv": 1.0}})


# Post scripts

def test_every_bench_has_its_post_script():
    posts = post_commands(CONFIG)
    assert set(BENCHES) <= set(posts)


def test_post_script_of_a_garbled_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("held_p = 1.0x\n")
    post = post_commands(CONFIG)["hold"]
    with pytest.raises(ConvergenceError):
        measure(post, log, ROOT, "hold")


def test_post_script_naming_more_than_the_log_fails(tmp_path):
    with pytest.raises(ConvergenceError):
        measure("python3 -m pawsizer.measure.hold $SIGNOFF_DIR/run.log $HOME", tmp_path, ROOT,
                "hold")


# The record

ROW = ("| frontend12 | `pedestal` | short | tt | `span_mv` | pedestal | 0.001 | 1 ns | gear | "
       "0.00791385 | 0.0641597 | 0.0562 | 0.0716 | 85 | 375 | passes |")


HEAD = "| instance | bench | form |\n|---|---|---|\n"


def test_record_is_read_back():
    found = recorded("Other text\n\n| setting | figure |\n|---|---|\n| gear | 1 |\n\n" + HEAD + ROW
                     + "\n\nMore text\n")
    key = ("frontend12", "pedestal", "short", "tt", "span_mv")
    setting, deck, reference = found[key]
    assert (setting.reltol, setting.step, setting.method) == (pytest.approx(1e-3),
                                                              pytest.approx(1e-9), "gear")
    assert (deck, reference) == (pytest.approx(0.00791385), pytest.approx(0.0641597))


@pytest.mark.parametrize("rows", [
    "",
    ROW.replace("0.001 |", "0.00x |"),
    ROW.replace("| gear |", "| euler |"),
    ROW.replace("`pedestal`", "`noise`"),
    ROW + "\n" + ROW,
    ROW + "\n" + ROW.replace("| tt |", "| ff_cold |").replace("| 1 ns |", "| 2 ns |"),
    ROW + "\n" + ROW.replace("| tt |", "| ff_cold |").replace("| gear |", "| trap |"),
])
def test_garbled_record_fails(rows):
    with pytest.raises(ConvergenceError):
        recorded_settings(HEAD + rows)


def test_rows_outside_a_convergence_table_are_not_read():
    with pytest.raises(ConvergenceError):
        recorded_settings(ROW)


def convergence_section():
    text = RECORD.read_text()
    match = re.search(r"(?ms)^## Convergence\n(.*?)(?=^## |\Z)", text)
    if not match:
        raise ConvergenceError(f"{RECORD}: no section 'Convergence'")
    return match[1]


def deck_setting(path):
    """The relative tolerance, the method and the steps of every transient of a deck."""
    text = path.read_text()
    options = re.findall(r"(?m)^\.options klu reltol=(\S+) method=(\S+)$", text)
    steps = re.findall(r"(?m)^tran (\S+)n \S+ 0 (\S+)n$", text)
    trans = re.findall(r"(?m)^tran\b", text)
    assert len(options) == 1, f"{path}: {len(options)} .options lines with reltol and method"
    assert steps and len(steps) == len(trans), f"{path}: a tran line without its largest step"
    return (float(options[0][0]), options[0][1],
            {(float(step) * 1e-9, float(largest) * 1e-9) for step, largest in steps})


@pytest.mark.parametrize("form", CI_FORMS)
@pytest.mark.parametrize("bench", BENCHES)
def test_committed_deck_sets_the_recorded_setting(bench, form):
    settings = recorded_settings(convergence_section())
    assert (bench, form) in settings, f"the convergence table holds no {bench} {form}"
    setting = settings[(bench, form)]
    reltol, method, steps = deck_setting(ROOT / "benches" / form / f"{bench}.sp")
    print(f"{bench} {form}: recorded {setting}; deck reltol {reltol:g}, {method}, steps "
          f"{sorted(steps)}")
    assert reltol == pytest.approx(setting.reltol)
    assert method == setting.method
    assert sorted(steps) == [(pytest.approx(setting.step), pytest.approx(setting.step))]
    assert ACCURACY[(bench, form)] == setting


# Outside CI: make convergence runs these after its pairs

FRESH = ROOT / "build" / "convergence" / "table.md"
PEDESTAL = ("frontend12", "pedestal", "short", "tt", "span_mv")

# Agreement of a fresh pair with its record: the same deck on the same ngspice, so only the
# printed digits differ
REPRODUCED = 1e-4


@pytest.mark.accuracy
def test_pedestal_pair_reproduces_its_record():
    if not FRESH.is_file():
        raise ConvergenceError(f"no {FRESH}: run `make convergence` first")
    fresh = recorded(FRESH.read_text())[PEDESTAL]
    kept = recorded(convergence_section())[PEDESTAL]
    print(f"short pedestal at tt: recorded deck {kept[1]:.6g} mV, reference {kept[2]:.6g} mV; "
          f"fresh deck {fresh[1]:.6g} mV, reference {fresh[2]:.6g} mV")
    assert fresh[0] == kept[0]
    for found, wanted in zip(fresh[1:], kept[1:]):
        assert found == pytest.approx(wanted, rel=REPRODUCED, abs=1e-6)

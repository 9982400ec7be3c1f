"""Sizing of the capacitor array and the drivers"""

import json
import math
from pathlib import Path

import pytest

from pawsizer.cells import Mim
from pawsizer.cli import main
from pawsizer.ngspice import workers
from pawsizer.devices import characterise
from pawsizer.devices.mim import MimData, characterise_mim
from pawsizer.layout.mim import unit_pitch_nm
from pawsizer.sizing import report
from pawsizer.sizing.area import arrays_extent
from pawsizer.sizing.array import (Array, SizingError, bridge_side_nm, build, side_floor_nm,
                                   worst_noise)
from pawsizer.sizing.compare import compare, signed_areas
from pawsizer.sizing.engine import Constraint, corner_loads, size
from pawsizer.sizing.noise import input_noise
from pawsizer.sizing.pick import largest, smallest
from pawsizer.sizing.reuse import current
from pawsizer.sizing.saved import load_sizing, sized_cells
from pawsizer.spec import load_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "frontend12.toml"
STUDY = ROOT / "specs" / "frontend10.toml"
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build"
KELVIN_125 = 398.15
BOLTZMANN = 1.380649e-23


def sized(path):
    """A specification's sizing, rebuilt from build/sizing when current, else sized afresh."""
    spec = load_spec(path)
    devices = characterise(spec, BUILD, progress=print)
    mim = characterise_mim(spec, BUILD, progress=print)
    return spec, devices, mim, current(spec, devices, mim, progress=print, jobs=workers())


# Noise

def test_noise_by_hand():
    print("one 1 pF capacitance at 125 C: sqrt(2 k 398.15 K / 1 pF) = 104.8 uVrms")
    expected = math.sqrt(2 * BOLTZMANN * KELVIN_125 / 1e-12)
    assert expected == pytest.approx(104.85e-6, rel=1e-3)
    assert input_noise(1e-12, 1e-12, 125) == pytest.approx(expected, rel=1e-9)


def test_noise_of_the_review_case():
    print("1 pF + 1 pF at 125 C: 52.4 uV a side charge-weighted, so 74.1 uV for two sides")
    assert input_noise(2e-12, 2e-12, 125) == pytest.approx(52.4e-6 * math.sqrt(2), rel=2e-3)


def test_noise_counts_the_whole_top_node():
    print("a parasitic on the top node raises the noise as the square root of C_T")
    assert input_noise(2e-12, 1e-12, 125) == pytest.approx(
        math.sqrt(2) * input_noise(1e-12, 1e-12, 125), rel=1e-9)


@pytest.mark.parametrize("total, sampled", [(1e-12, 2e-12), (0.0, 1e-12), (1e-12, -1e-12),
                                            (float("nan"), 1e-12)])
def test_noise_refuses_bad_capacitances(total, sampled):
    print(f"C_T {total}, C_msb {sampled} must fail")
    with pytest.raises(ValueError):
        input_noise(total, sampled, 27)


# Picking the worst

@pytest.mark.parametrize("values", [{"a": 1.0, "b": 2.0}, {"b": 2.0, "a": 1.0}])
def test_largest_and_smallest_in_both_orders(values):
    print(f"largest and smallest of {values}")
    assert largest(values) == ("b", 2.0)
    assert smallest(values) == ("a", 1.0)


@pytest.mark.parametrize("values", [{}, {"a": float("nan")}, {"a": "1"}, {"a": True}])
def test_pick_refuses_garbled_values(values):
    print(f"picking from {values} must fail")
    with pytest.raises(ValueError):
        largest(values)


# Constraints

@pytest.mark.parametrize("sense, value, met", [
    ("max", 80.0, True), ("max", 80.01, False), ("max", 79.99, True),
    ("min", 2.0, True), ("min", 1.99, False), ("min", 2.01, True),
])
def test_constraint_just_past_its_limit(sense, value, met):
    limit = 80.0 if sense == "max" else 2.0
    item = Constraint("case", value, limit, "x", sense=sense)
    print(f"{sense} {limit}: {value} gives margin {item.margin:+.5f}, met {item.met}")
    assert item.met is met


# Unit, bridge and area by hand

def test_unit_floor_from_matching():
    print("a sigma of 1 percent with 0.028 um needs a side of 2.8 um, above the 2 um MiM floor")
    assert side_floor_nm(load_spec(SPEC)) == 2800


def test_bridge_side_by_hand():
    print("32 fF of 2 fF/um2 with no edge term is a 4 um square")
    data = MimData("case", 2e-15, 0.0, 0.0)
    assert bridge_side_nm(data, 32e-15) == 4000
    print("with an edge term of 0.3 fF/um: 2 s^2 + 0.6 s = 32 gives s = 3.857 um")
    assert bridge_side_nm(MimData("case", 2e-15, 0.3e-15, 0.0), 32e-15) == 3855


def test_area_of_a_small_array_by_hand():
    print("bits 4, m 2: 3 + 4 units and the bridge a side, 4 x 4 um units on a "
          "5745 x 5480 nm pitch")
    array = Array(4, 2, Mim.from_um(4, 4), Mim.from_um(4, 4), 0.0)
    assert unit_pitch_nm(array.unit) == (5745, 5480)

    # Two columns of four a side, in one ring of dummies: 6 x 6 slots less one spacing
    width, height, columns, rows = arrays_extent(array)
    print(f"model {width} x {height} nm in {columns} x {rows} a side")
    assert (columns, rows) == (2, 4)
    assert (width, height) == (6 * 5745 - 1200, 6 * 5480 - 1200)


# The sizing of frontend12

def test_corners_are_the_limits_files(frontend12):
    spec, _, _, sizing = frontend12
    print("design review R11: the engine's corners are exactly the limits file's")
    names = [corner.name for corner in spec.corners]
    assert list(sizing.array.corners) == names
    assert {"tt_cold", "ss_cold", "ff_cold"} <= set(names)


def test_noise_at_the_hot_corners_by_hand(frontend12):
    spec, _, _, sizing = frontend12
    state = sizing.array.corners["ff_hot"]
    expected = math.sqrt(2 * BOLTZMANN * KELVIN_125 * state.total) / state.sampled
    print(f"ff_hot: C_T {state.total * 1e12:.4f} pF, C_msb {state.sampled * 1e12:.4f} pF, "
          f"{state.noise * 1e6:.2f} uVrms against {expected * 1e6:.2f} by hand")
    assert state.noise == pytest.approx(expected, rel=1e-9)
    assert state.sampled == pytest.approx(sizing.array.msb_units * state.unit, rel=1e-12)
    assert state.noise <= 80e-6 * (1 - spec.noise_margin) * (1 + 1e-9)

    # The low capacitor corner at 125 C binds
    worst = max(spec.row("noise.noise_uvrms").corners,
                key=lambda name: sizing.array.corners[name].noise)
    print(f"worst noise corner {worst}")
    assert worst == "ff_hot"


def test_unit_is_the_smallest_that_meets_the_noise(frontend12):
    spec, devices, mim, sizing = frontend12
    array = sizing.array
    target = 80e-6 * (1 - spec.noise_margin)
    corners = spec.row("noise.noise_uvrms").corners
    loads = corner_loads(spec, devices, mim)
    smaller = build(spec.bits, array.m, array.unit.w_nm - 5, loads, sizing.nominal)
    chosen, below = worst_noise(array, corners)[1], worst_noise(smaller, corners)[1]
    print(f"unit {array.unit.w_um} um: {chosen * 1e6:.3f} uVrms, 5 nm less: "
          f"{below * 1e6:.3f} uVrms, target {target * 1e6:.1f}")
    assert chosen <= target < below
    assert sizing.unit_binding == "noise at ff_hot"


def test_weights_are_binary(frontend12):
    spec, _, _, sizing = frontend12
    weights = sizing.array.corners[sizing.nominal].weights_lsb()
    print("weights at tt in LSB: " + ", ".join(f"{w:.4f}" for w in weights))
    for k, weight in enumerate(weights):
        assert weight == pytest.approx(2 ** k, abs=spec.capacitor.bridge_lsb)
    for name in sizing.array.corners:
        assert abs(sizing.array.bridge_error_lsb(name)) <= spec.capacitor.bridge_lsb


def test_the_chosen_split_has_the_least_area(frontend12):
    _, _, _, sizing = frontend12
    areas = {m: predicted.arrays for m, (_, predicted) in sizing.candidates.items()}
    print(f"arrays area by split point: {areas}")
    assert sizing.array.m == min(areas, key=areas.get)
    assert sizing.area.arrays <= 9500


def test_drivers_grow_by_four(frontend12):
    _, _, _, sizing = frontend12
    for role, (corner, chain) in sizing.drivers.items():
        print(f"{role} at {corner}: {chain.stages} stages, last fan-out {chain.last_fanout:.2f}")
        assert chain.last_fanout <= 4 + 1e-9
        assert chain.scales[0] == 1


def test_driver_load_against_the_oxide(frontend12):
    _, devices, _, sizing = frontend12
    print("the M2 gate load against Cox W L of its fingers (tox 4.148 nm)")
    corner, chain = sizing.drivers["m2"]
    mos = sizing.models.devices_of(sizing.counts)["m2"]
    cox_wl = 3.9 * 8.854e-12 / 4.148e-9 * mos.width_um * 0.15 * 1e-12
    print(f"{mos.fingers} x {mos.finger_um} um at {corner}: {chain.load * 1e15:.2f} fF, "
          f"Cox W L {cox_wl * 1e15:.2f} fF")
    assert 0.8 <= chain.load / cox_wl <= 2.0


def test_infeasible_noise_stops_with_the_area_it_needs():
    print("a 20 uVrms noise row needs arrays far beyond their 9500 um2 line")
    spec = load_spec(CASES / "frontend12_tight_noise.toml")
    devices = characterise(spec, BUILD, progress=print)
    mim = characterise_mim(spec, BUILD, progress=print)
    with pytest.raises(SizingError) as caught:
        size(spec, devices, mim, progress=print)
    print(caught.value)
    assert "arrays area" in str(caught.value)
    assert "against at most 9500 um2" in str(caught.value)


def test_frontend10_is_sized():
    print("the 10-bit study: 320 uVrms leaves the unit at its matching floor")
    spec, _, _, sizing = sized(STUDY)
    assert sizing.array.unit.w_um == pytest.approx(2.8)
    assert sizing.unit_binding == "unit mismatch sigma"
    for name in spec.row("noise.noise_uvrms").corners:
        assert sizing.array.corners[name].noise <= 320e-6


# Command line and saved results

@pytest.mark.parametrize("old, new, message", [
    ('kit = "sky130"', 'kit = "nokit"', "kit 'nokit' is not on this machine"),
    ('bits = 12\n', "", "missing key converter.bits"),
    ('rate = "1 MHz"', 'rate = "1 Msps"', "converter.rate = '1 Msps' does not parse"),
])
def test_size_refuses_a_garbled_specification(tmp_path, capsys, old, new, message):
    text = SPEC.read_text().replace('"../signoff/', f'"{ROOT}/signoff/')
    path = tmp_path / "spec.toml"
    path.write_text(text.replace(old, new))
    print(f"{old.strip()!r} -> {new.strip()!r}")
    assert main(["size", str(path), "--build", str(BUILD), "--doc", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert message in error and str(path) in error


def test_report_round_trip(frontend12, tmp_path):
    _, _, _, sizing = frontend12
    data = report.write(sizing, "pawsizer size specs/frontend12.toml",
                        tmp_path / "frontend12.json", tmp_path / "frontend12.md")
    text = (tmp_path / "frontend12.md").read_text()
    print(text.splitlines()[0])
    assert text.startswith("<!-- Generated by `pawsizer size specs/frontend12.toml`")
    assert "not sized yet" not in text
    assert "## Switches" in text and "## Predicted figures" in text
    saved = load_sizing(tmp_path / "frontend12.json")
    assert saved["mim"] == sizing.array.unit
    assert saved["m"] == data["m"] == sizing.array.m
    cells = sized_cells(load_spec(SPEC), tmp_path / "frontend12.json")
    sized = sizing.models.devices_of(sizing.counts)
    print(f"tgate {cells.tgate.n.fingers} + {cells.tgate.p.fingers} fingers, m1gate "
          f"{cells.m1gate.n.fingers} + {cells.m1gate.p.fingers} fingers")
    assert cells.unitcap == cells.group_slice.unit == sizing.array.unit
    assert (cells.tgate.n, cells.tgate.p) == (sized["m2"], sized["m3"])
    assert (cells.m1gate.n, cells.m1gate.p) == (sized["m1_n"], sized["m1_p"])
    assert (cells.pswitch, cells.nswitch) == (sized["m5"], sized["m6"])


def test_saved_sizing_refuses_missing_and_garbled_files(tmp_path):
    print("a missing, a garbled and a foreign sizing file must fail")
    with pytest.raises(SizingError, match="run `pawsizer size` first"):
        load_sizing(tmp_path / "gone.json")
    (tmp_path / "bad.json").write_text("{")
    with pytest.raises(SizingError, match="does not parse"):
        load_sizing(tmp_path / "bad.json")
    (tmp_path / "nounit.json").write_text(json.dumps({"name": "frontend12"}))
    with pytest.raises(SizingError, match="lacks unit"):
        load_sizing(tmp_path / "nounit.json")
    (tmp_path / "other.json").write_text(json.dumps({"name": "frontend10",
                                                     "unit": {"w_um": 3, "l_um": 3}}))
    with pytest.raises(SizingError, match="not of 'frontend12'"):
        sized_cells(load_spec(SPEC), tmp_path / "other.json")


# Predicted cell areas against signoff's

def test_area_comparison_just_past_five_percent():
    print("104.9 against 100 passes, 105.1 fails, both ways")
    assert compare({"cell": 104.9}, {"cell": 100.0})["cell"] == pytest.approx(0.049)
    assert compare({"cell": 95.1}, {"cell": 100.0})["cell"] == pytest.approx(-0.049)
    for value in (105.1, 94.9):
        with pytest.raises(SizingError, match="beyond 5%"):
            compare({"cell": value}, {"cell": 100.0})


@pytest.mark.parametrize("predicted", [{"a": 110.0, "b": 120.0}, {"b": 120.0, "a": 110.0}])
def test_area_comparison_names_the_worst_cell(predicted):
    print(f"{predicted} against 100 each must name b, in either order")
    with pytest.raises(SizingError, match="area of b"):
        compare(predicted, {"a": 100.0, "b": 100.0})


def test_area_comparison_refuses_missing_and_garbled_figures(tmp_path):
    print("a missing cell, a garbled figure, a missing or garbled report must fail")
    with pytest.raises(SizingError, match="no area for b"):
        compare({"b": 1.0}, {"a": 1.0})
    with pytest.raises(SizingError, match="not a positive number"):
        compare({"a": 1.0}, {"a": "big"})
    with pytest.raises(SizingError, match="no predicted"):
        compare({}, {"a": 1.0})
    with pytest.raises(SizingError, match="run signoff first"):
        signed_areas(tmp_path / "report.json")
    (tmp_path / "report.json").write_text('{"verdict": "PASS"}')
    with pytest.raises(SizingError, match="holds no figures"):
        signed_areas(tmp_path / "report.json")
    (tmp_path / "report.json").write_text('{"figures": {"unitcap.area_um2": 9.6, '
                                          '"unitcap.wiring_fF": 3.1}}')
    assert signed_areas(tmp_path / "report.json") == {"unitcap": 9.6}

"""Switch sizing from the dynamics"""

from dataclasses import replace

import pytest

from pawsizer.cells import Mos
from pawsizer.sizing import bridge as bridges
from pawsizer.sizing.array import SizingError
from pawsizer.sizing.engine import _peak, _row
from pawsizer.sizing.leak import conversion_path, lost_lsb
from pawsizer.sizing.switches import Search, first_passing, parallel
from pawsizer.spec import Row



# Searches

@pytest.mark.parametrize("passes, expected", [(lambda c: c >= 37, 37), (lambda c: c >= 1, 1),
                                              (lambda c: c >= 400, 400)])
def test_first_passing_finds_the_least_count(passes, expected):
    found = first_passing(passes, 1, 400)
    print(f"least passing count {found}, expected {expected}")
    assert found == expected


def test_first_passing_from_below_when_large_counts_fail_again():
    print("a test that passes from 5 to 40 only: the least count is still 5")
    assert first_passing(lambda c: 5 <= c <= 40, 1, 400) == 5


def test_first_passing_gives_none_when_nothing_passes():
    print("nothing up to 400 passes")
    assert first_passing(lambda c: False, 1, 400) is None


def test_parallel_keeps_the_order():
    values = parallel(lambda x: x * x, [3, 1, 2], 3)
    print(f"squares on three workers: {values}")
    assert values == [9, 1, 4]


class FakeSearch(Search):
    """A search over made-up corners, without models."""

    def __init__(self, names):
        self.names, self.jobs = names, 1


@pytest.mark.parametrize("names", [["a", "b"], ["b", "a"]])
def test_least_takes_the_corner_that_needs_most(names):
    need = {"a": 10, "b": 30}
    search = FakeSearch(names)
    count, corner = search.least(lambda name, c: need[name] / c, 1)
    print(f"corners {names}: least count {count} set at {corner}")
    assert (count, corner) == (30, "b")


@pytest.mark.parametrize("names", [["a", "b"], ["b", "a"]])
def test_least_moves_to_a_corner_that_fails_later(names):
    # Corner a is worst at the start count but b needs more at large counts
    def ratio(name, count):
        return {"a": 50 / count if count < 20 else 0.5, "b": 40 / count}[name]
    count, corner = FakeSearch(names).least(ratio, 1)
    print(f"corners {names}: least count {count} set at {corner}")
    assert (count, corner) == (40, "b")


@pytest.mark.parametrize("high, low, picked", [(2.0, 0.5, 2.0), (1.2, -0.25, -0.25)])
def test_peak_reports_the_extreme_nearer_its_bound(high, low, picked):
    row = Row("top_peak", "settling.top_peak_v", ("tt",), low=-0.3, high=2.1, unit="V")
    value = _peak({"settling.top_high_v": high, "settling.top_low_v": low}, row)
    print(f"high {high} V, low {low} V: reported {value} V")
    assert value == picked


@pytest.mark.parametrize("value, met", [(0.5, True), (0.5001, False), (0.4999, True)])
def test_row_just_past_its_limit(value, met):
    row = Row("settling", "settling.error_lsb", ("tt",), high=0.5, unit="LSB")
    found = _row(row, "tt", value)
    print(f"{value} LSB against 0.5: met {found['met']}, {found['margin_text']}")
    assert found["met"] is met


def test_stretch_row_is_printed_but_never_fails():
    row = Row("thd_stretch", "thd.thd_dbc", ("tt",), high=-80, unit="dBc", stretch=True)
    found = _row(row, "tt", -75.0)
    print(f"-75 dBc against -80: {found['margin_text']}, met {found['met']}")
    assert found["margin_text"] == "-5.0 dB" and found["met"]


# The sized design

def test_every_row_is_predicted_at_its_corners(frontend12):
    spec, _, _, sizing = frontend12
    judged = {(row["row"], row["corner"]) for row in sizing.rows}
    for row in spec.rows:
        if row.figure == "frontend12.area_um2":
            corners = ["layout"]
        elif row.samples:
            corners = [sizing.nominal]
        else:
            corners = row.corners
        for corner in corners:
            assert (row.name, corner) in judged, f"{row.name} at {corner} is not predicted"
    print(f"{len(sizing.rows)} predicted figures, every binding row met")
    assert all(row["met"] for row in sizing.rows if not row["stretch"])


def test_reset_lies_in_its_range(frontend12):
    spec, _, _, sizing = frontend12
    reset = sizing.counts.reset
    print(f"reset {reset * 1e9:g} ns, allowed {spec.phases.reset_min * 1e9:g} to "
          f"{spec.phases.reset_max * 1e9:g} ns")
    assert spec.phases.reset_min - 1e-15 <= reset <= spec.phases.reset_max + 1e-15


def test_r13_ten_short_pmos_fingers_lose_the_charge(frontend12):
    spec, _, _, sizing = frontend12
    models, array = sizing.models, sizing.array
    state = array.corners["ff_hot"]
    network = bridges.split_array(array.bits, array.m, state.unit, state.bridge,
                                  state.top_parasitic, state.lsb_parasitic)
    conversion = conversion_path(network, array.bits, array.m, spec.vrefp, spec.vrefm,
                                 spec.vcm, spec.vrefp, spec.vrefm, spec.phases)
    n = models.tables("ff_hot", replace(spec.fingers["m1_n"], fingers=1)).off
    short = models.tables("ff_hot", Mos("p", 1, 1500, 150)).off
    branches = [(n, sizing.counts.m1_n), (short, 10)]
    lost = lost_lsb(network, conversion, branches, branches).lsb
    sized = models.leak("ff_hot", sizing.counts)
    print(f"ff_hot: ten 1.5 um PMOS fingers at L = 0.15 um lose {lost:.3f} LSB, "
          f"the sized M1 ({sizing.counts.m1_n} + {sizing.counts.m1_p} fingers) {sized:.4f} LSB")
    assert lost > 0.5
    assert sized < 0.5


def test_infeasible_msb_step_stops_with_its_numbers(frontend12):
    _, _, _, sizing = frontend12
    search = Search(sizing.models, progress=print)
    search.msb_target = 1e-9
    with pytest.raises(SizingError) as error:
        search.dac(sizing.counts)
    print(f"stopped with: {error.value}")
    assert "msb" in str(error.value) and "LSB" in str(error.value)


def test_infeasible_settling_stops_with_its_numbers(frontend12):
    _, _, _, sizing = frontend12
    search = Search(sizing.models, progress=print)
    search.settle_target = 1e-12
    with pytest.raises(SizingError) as error:
        search.top_switch(sizing.counts)
    print(f"stopped with: {error.value}")
    assert "settling" in str(error.value) and "LSB" in str(error.value)


def test_gate_thd_falls_as_the_gate_doubles(frontend12):
    spec, _, _, sizing = frontend12
    frequency = spec.tones.bins[0] * spec.rate / spec.tones.samples
    counts = sizing.counts
    small = sizing.models.thd("ss_cold", replace(counts, m2=counts.m2 // 2,
                                                 m3=max(1, counts.m3 // 2)), frequency)
    large = sizing.models.thd("ss_cold", counts, frequency)
    print(f"ss_cold: THD {small:.1f} dBc at half the gate, {large:.1f} dBc sized")
    # Harmonics follow R C, so halving the gate costs close to 6 dB
    assert 4.5 < small - large < 7.5

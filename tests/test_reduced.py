"""Reduced instance of frontend12"""

import copy
import json
import re
from pathlib import Path

import pytest

from pawsizer.cells import Mim
from pawsizer.frontend import build
from pawsizer.layout.parasitics import plate_parasitics
from pawsizer.reduced import (AGREEMENT, Comparison, Reduced, ReducedError, least_margin,
                              reduce, scaled)
from pawsizer.sizing.array import SizingError
from pawsizer.spec import load_spec

from test_frontend import by_name, read_spice

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "frontend12.toml"
SIZING = ROOT / "build" / "sizing" / "frontend12.json"
OTHER = ROOT / "build" / "sizing" / "frontend10.json"

# Agreement of the hand ratio, which takes M1's junctions at half, with the solved one
HAND_AGREEMENT = 1e-4


@pytest.fixture(scope="module")
def sizing():
    return json.loads(SIZING.read_text())


@pytest.fixture(scope="module")
def reduced(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reduced")
    print(f"building the reduced instance of {SIZING.relative_to(ROOT)} in {folder}")
    return Reduced(SPEC, SIZING, folder / "frontend12_reduced.spice")


@pytest.fixture(scope="module")
def cell(reduced):
    return by_name(read_spice(reduced.netlist.read_text()))


@pytest.fixture(scope="module")
def block():
    return build(load_spec(SPEC), SIZING)


def msb(sizing):
    return max((g for g in sizing["groups"] if g["node"] == "top"), key=lambda g: g["units"])


def hand_ratio(sizing):
    """The reduced top node over the block's at tt, by hand: 64 units, the top plates of
    64 units and of the bridge with half of M1's junction, and the bridge in series with
    the termination unit and its own LSB parasitic."""
    nominal = sizing["nominal"]
    group = msb(sizing)["units"]
    unit = sizing["unit"]["farads"][nominal]
    bridge = sizing["bridge"]["farads"][nominal]
    unit_top, _ = plate_parasitics(Mim.from_um(sizing["unit"]["w_um"], sizing["unit"]["l_um"]))
    bridge_top, bridge_bottom = plate_parasitics(Mim.from_um(sizing["bridge"]["w_um"],
                                                             sizing["bridge"]["l_um"]))
    junction = (sizing["top_parasitic_farads"][nominal] - sizing["msb_units"] * unit_top
                - bridge_top)
    top = group * unit + group * unit_top + bridge_top + junction / 2
    lsb = unit + unit_top + bridge_bottom + junction / 2
    series = bridge * lsb / (bridge + lsb)
    print(f"  hand: {group} x {unit * 1e15:.3f} fF + {(top - group * unit) * 1e15:.2f} fF "
          f"+ bridge {series * 1e15:.2f} fF over {sizing['top_farads'][nominal] * 1e15:.2f} fF")
    return (top + series) / sizing["top_farads"][nominal]


def test_one_group_a_side(reduced, cell, sizing):
    print("the reduced array holds the MSB group a side, with its own input gate")
    group = msb(sizing)
    assert [(g["group"], g["node"], g["units"]) for g in reduced.top.groups] == \
        [(0, "top", group["units"])]
    assert reduced.top.msb == [0] and reduced.top.lsb == []

    cdac = cell["cdac"]
    print(f"  cdac: {[(item.name, item.params.get('m')) for item in cdac.elements]}")
    assert sorted(item.name for item in cdac.elements) == ["XC0", "XCB", "XCT"]
    assert cdac.element("XC0").count == group["units"]
    assert cdac.element("XC0").nodes == ["top", "bot0"]

    top = cell["frontend12_reduced"]
    assert sorted(item.name for item in top.elements) == \
        ["Xbankn", "Xbankp", "Xcdacn", "Xcdacp", "Xphases"]

    bank = cell["bank"]
    for role, name in (("m2", "XM2_0"), ("m3", "XM3_0")):
        item, sized = bank.element(name), group["devices"][role]
        print(f"  {name}: m={item.count} W={item.params['W']} against {sized}")
        assert item.count == sized["fingers"]
        assert float(item.params["W"]) == pytest.approx(sized["finger_um"])
        assert float(item.params["L"]) == pytest.approx(sized["length_um"])


def test_m1_scaled_by_the_capacitance_ratio(reduced, cell, sizing):
    print("M1 and M1L take the ratio of the reduced top node to the block's")
    ratio = hand_ratio(sizing)
    found = reduced.scale
    print(f"  ratio {found.ratio:.5f}, hand {ratio:.5f}, fingers {found.fingers}, time "
          f"constant {found.time_constant:.4f} of the block's")
    assert found.ratio == pytest.approx(ratio, rel=HAND_AGREEMENT)
    bank = cell["bank"]
    for role, names in (("m1_n", ("XM1N", "XM1LN")), ("m1_p", ("XM1P", "XM1LP"))):
        block = sizing["devices"][role]["fingers"]
        expected = max(1, int(block * ratio + 0.5))
        for name in names:
            print(f"  {name}: m={bank.element(name).count}, {block} x {ratio:.4f} "
                  f"= {block * ratio:.3f}")
            assert bank.element(name).count == expected
    assert abs(found.time_constant - 1) <= 0.5 / found.fingers["m1_n"][1]


def test_m1_driver_scaled(reduced, block):
    print("M1's driver drives the scaled gate load")
    ratio = reduced.scale.fingers["m1_n"][1] / reduced.scale.fingers["m1_n"][0]

    def last(top):
        chain = next(item for item in top.bank.chains if item.name == "drv_m1")
        return sum(stage.n.width_um for stage in chain.stages[-2:])
    print(f"  last two stages' NMOS: block {last(block):.3f} um, reduced "
          f"{last(reduced.top):.3f} um, finger ratio {ratio:.3f}")
    assert last(reduced.top) == pytest.approx(last(block) * ratio, rel=0.2)


@pytest.mark.parametrize("count, ratio, expected", [(14, 0.5044, 7), (3, 0.5, 2),
                                                    (3, 0.4999, 1), (1, 0.1, 1),
                                                    (4, 0.6249, 2), (4, 0.6251, 3)])
def test_finger_rounding(count, ratio, expected):
    print(f"{count} fingers x {ratio} = {count * ratio:.4f} -> {expected}")
    assert scaled(count, ratio) == expected


def test_short_form_weights(reduced, sizing, tmp_path):
    print("the short thd deck weighs the reduced array's charge")
    text = reduced.deck("thd", "short", "ss_cold", tmp_path).text
    nominal = sizing["nominal"]
    units = msb(sizing)["units"] * sizing["unit"]["farads"][nominal]
    line = next(line for line in text.splitlines() if line.startswith("let qp ="))
    print(f"  {line}")
    match = re.fullmatch(r"let qp = ([0-9.e+-]+)\*\(v\(xdut\.botp_0\)-v\(topp\)\) \+ "
                         r"([0-9.e+-]+)\*\(v\(xdut\.lsbp\)-v\(topp\)\) - "
                         r"([0-9.e+-]+)\*v\(topp\)", line)
    assert match
    group, bridge, parasitic = (float(value) for value in match.groups())
    assert group == 1
    assert bridge == pytest.approx(sizing["bridge"]["farads"][nominal] / units, rel=1e-5)
    assert parasitic == pytest.approx(reduced.sizing["top_parasitic_farads"][nominal] / units,
                                      rel=1e-5)
    assert str(reduced.netlist) in text
    assert re.search(r"(?m)^xdut .* frontend12_reduced$", text)


def test_both_forms_at_their_settings(reduced, tmp_path):
    print("both thd forms render at the reduced instance's settings")
    for form in ("short", "full"):
        setting = reduced.accuracy[("thd", form)]
        text = reduced.deck("thd", form, "ss_cold", tmp_path).text
        print(f"  {form}: reltol {setting.reltol:g}, step {setting.step * 1e9:g} ns")
        assert f"reltol={setting.reltol:g}" in text
        assert re.search(rf"(?m)^tran {setting.step * 1e9:.6g}n ", text)
    full = reduced.deck("thd", "full", "ss_cold", tmp_path).text
    assert "v(xdut.lsbp)" in full


@pytest.mark.parametrize("bench, form", [("thd490", "short"), ("settling", "full"),
                                         ("thd", "long")])
def test_other_decks_refused(reduced, tmp_path, bench, form):
    print(f"the reduced instance has no {bench} {form} deck")
    with pytest.raises(ReducedError):
        reduced.deck(bench, form, "ss_cold", tmp_path)


def write(tmp_path, data):
    path = tmp_path / "frontend12.json"
    path.write_text(json.dumps(data))
    return path


def test_missing_sizing_refused(tmp_path):
    print("a missing sizing must not build")
    with pytest.raises(SizingError):
        Reduced(SPEC, tmp_path / "frontend12.json", tmp_path / "reduced.spice")


def test_unparsed_sizing_refused(tmp_path):
    print("a sizing that is not JSON must not build")
    path = tmp_path / "frontend12.json"
    path.write_text(SIZING.read_text()[:500])
    with pytest.raises(SizingError):
        Reduced(SPEC, path, tmp_path / "reduced.spice")


def test_other_design_refused(tmp_path):
    print("the sizing of frontend10 must not build the reduced frontend12")
    with pytest.raises(SizingError):
        Reduced(SPEC, OTHER, tmp_path / "reduced.spice")


# Garbled fields of the sizing: (path of keys, value), None to delete
GARBLED = [
    (("top_farads",), None),
    (("top_farads", "tt"), "big"),
    (("top_parasitic_farads", "ss_cold"), None),
    (("top_parasitic_farads", "tt"), 1e-15),
    (("lsb_parasitic_farads", "tt"), -1e-15),
    (("devices", "m1_n", "fingers"), "seven"),
    (("devices", "m1_p", "fingers"), 0),
    (("drivers", "m1_n"), None),
    (("nominal",), "nominal"),
    (("msb_units",), 63.5),
    (("msb_units",), 126),
    (("unit", "farads", "tt"), float("nan")),
]


@pytest.mark.parametrize("keys, value", GARBLED, ids=["-".join(k) + f"={v!r}"
                                                      for k, v in GARBLED])
def test_garbled_sizing_refused(sizing, tmp_path, keys, value):
    print(f"a sizing with {'.'.join(keys)} = {value!r} must not reduce")
    data = copy.deepcopy(sizing)
    table = data
    for key in keys[:-1]:
        table = table[key]
    if value is None:
        del table[keys[-1]]
    else:
        table[keys[-1]] = value
    with pytest.raises((ReducedError, SizingError)):
        Reduced(SPEC, write(tmp_path, data), tmp_path / "reduced.spice")


def test_two_largest_groups_refused(sizing):
    print("a sizing with two 64-unit groups on the top plate has no one MSB group")
    data = copy.deepcopy(sizing)
    second = next(g for g in data["groups"] if g["node"] == "top" and g["units"] == 32)
    second["units"] = 64
    with pytest.raises(ReducedError, match="groups on the top plate"):
        reduce(data, "edited sizing")


@pytest.mark.parametrize("factor, passes", [(1 + AGREEMENT / 2, True),
                                            (1 + 2 * AGREEMENT, False),
                                            (1 - 2 * AGREEMENT, False)])
def test_top_capacitance_checked(sizing, factor, passes):
    print(f"top_farads times {factor!r} must {'pass' if passes else 'fail'} the check "
          f"against the array")
    data = copy.deepcopy(sizing)
    data["top_farads"][data["nominal"]] *= factor
    if passes:
        reduce(data, "edited sizing")
    else:
        with pytest.raises(ReducedError, match="top_farads"):
            reduce(data, "edited sizing")


# Comparison of the two forms

@pytest.mark.parametrize("difference, passes", [(0.2939, True), (0.2941, False)])
def test_comparison_bound(difference, passes):
    print(f"forms {difference} dB apart against a tenth of a 2.94 dB margin")
    for short, full in ((-72.94, -72.94 + difference), (-72.94 + difference, -72.94)):
        comparison = Comparison(short, full, 2.94)
        assert comparison.bound == pytest.approx(0.294)
        assert comparison.passed is passes


@pytest.mark.parametrize("margin", [0.0, -0.5])
def test_comparison_without_margin_fails(margin):
    print(f"a block margin of {margin} dB fails even for equal forms")
    assert not Comparison(-69.5, -69.5, margin).passed


def test_least_margin_in_both_orders():
    print("the least margin is the figure closest to the limit, in either order of corners")
    figures = {"tt": -98.2, "ss_cold": -72.9, "ff_hot": -101.0}
    for corners in (["tt", "ss_cold", "ff_hot"], ["ff_hot", "ss_cold", "tt"]):
        corner, margin = least_margin(figures, -70.0, corners)
        assert corner == "ss_cold" and margin == pytest.approx(2.9)
    corner, margin = least_margin({"a": -72.0, "b": -69.0}, -70.0, ["a", "b"])
    assert corner == "b" and margin == pytest.approx(-1.0)


@pytest.mark.parametrize("figures", [{"tt": -98.2}, {"tt": -98.2, "ss_cold": float("nan")},
                                     {"tt": -98.2, "ss_cold": "-72.9"}])
def test_least_margin_refuses_missing_or_garbled(figures):
    print(f"figures {figures} must not give a margin over tt and ss_cold")
    with pytest.raises(ReducedError):
        least_margin(figures, -70.0, ["tt", "ss_cold"])


def test_least_margin_refuses_no_corner():
    print("no corner gives no margin")
    with pytest.raises(ReducedError):
        least_margin({"tt": -98.2}, -70.0, [])

"""Cells from a saved sizing"""

import copy
import json
from pathlib import Path

import pytest

from pawsizer.cells import Mim
from pawsizer.sizing.array import SizingError
from pawsizer.sizing.saved import sized_cells
from pawsizer.spec import load_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "frontend12.toml"
CASES = ROOT / "tests" / "cases"
SMALL = CASES / "sizing_small.json"


@pytest.fixture(scope="module")
def spec():
    return load_spec(SPEC)


def shape(mos):
    """Kind, fingers, finger and length in nm of one device."""
    return (mos.kind, mos.fingers, mos.finger_nm, mos.length_nm)


def cell_shapes(cells):
    group = cells.group_slice
    return {
        "tgate": (shape(cells.tgate.n), shape(cells.tgate.p)),
        "m1gate": (shape(cells.m1gate.n), shape(cells.m1gate.p)),
        "nswitch": shape(cells.nswitch),
        "pswitch": shape(cells.pswitch),
        "inverter": (shape(cells.inverter.n), shape(cells.inverter.p)),
        "group_slice": (shape(group.m23.n), shape(group.m23.p), shape(group.m4.n),
                        shape(group.m4.p), shape(group.m5), shape(group.m6),
                        shape(group.driver.n), shape(group.driver.p), group.units),
    }


def written(tmp_path, edit, source=SMALL):
    """A copy of a sizing case with one edit applied."""
    data = json.loads(source.read_text())
    edit(data)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    return path


def group_of(data, number):
    return next(group for group in data["groups"] if group["group"] == number)


INVERTER = (("n", 1, 420, 150), ("p", 1, 840, 150))
FLOOR_N, FLOOR_P = ("n", 1, 420, 150), ("p", 1, 420, 150)


@pytest.mark.parametrize("case, expected", [
    ("sizing_small.json", {
        "tgate": (("n", 30, 2000, 150), ("p", 40, 4000, 150)),
        "m1gate": (("n", 12, 1500, 150), ("p", 4, 1500, 500)),
        "nswitch": ("n", 16, 1000, 150),
        "pswitch": ("p", 16, 2000, 150),
        "inverter": INVERTER,
        "group_slice": (("n", 1, 2000, 150), ("p", 1, 4000, 150), FLOOR_N, FLOOR_P,
                        ("p", 1, 2000, 150), ("n", 1, 1000, 150), *INVERTER, 2),
    }),
    ("sizing_large.json", {
        "tgate": (("n", 60, 2000, 150), ("p", 90, 4000, 150)),
        "m1gate": (("n", 30, 1500, 150), ("p", 12, 1500, 500)),
        "nswitch": ("n", 40, 1000, 150),
        "pswitch": ("p", 40, 2000, 150),
        "inverter": INVERTER,
        "group_slice": (("n", 2, 2000, 150), ("p", 3, 4000, 150), ("n", 1, 1000, 150),
                        ("p", 1, 2000, 150), ("p", 1, 2000, 150), ("n", 1, 1000, 150),
                        *INVERTER, 2),
    }),
    ("sizing_floor.json", {
        "tgate": (("n", 30, 2000, 150), ("p", 40, 4000, 150)),
        "m1gate": (("n", 12, 1500, 150), ("p", 4, 1500, 500)),
        "nswitch": ("n", 16, 1000, 150),
        "pswitch": ("p", 16, 2000, 150),
        "inverter": INVERTER,
        "group_slice": (FLOOR_N, FLOOR_P, FLOOR_N, FLOOR_P, FLOOR_P, FLOOR_N, *INVERTER, 2),
    }),
])
def test_cells_of_a_sizing(spec, case, expected):
    cells = sized_cells(spec, CASES / case)
    found = cell_shapes(cells)
    for name in expected:
        print(f"{case} {name}: {found[name]}, expected {expected[name]}")
    assert found == expected
    assert cells.unitcap == cells.group_slice.unit == Mim(3065, 3065)
    assert cells.group_slice.driver == cells.inverter


def test_msb_group_in_either_order(spec, tmp_path):
    print("the MSB group is the top group with the most units, first or last in the list")
    forward = cell_shapes(sized_cells(spec, SMALL))
    reverse = cell_shapes(sized_cells(spec, written(tmp_path, lambda data: data["groups"].reverse())))
    print(f"tgate {forward['tgate']} and {reverse['tgate']}")
    assert forward == reverse


def test_a_larger_lsb_group_is_not_the_msb(spec, tmp_path):
    print("an LSB group of 128 units does not replace the MSB group of 64")

    def edit(data):
        group_of(data, 4)["units"] = 128
        group_of(data, 4)["devices"]["m4_n"]["fingers"] = 99
    cells = sized_cells(spec, written(tmp_path, edit))
    assert cells.tgate.n.fingers == 30


def test_the_msb_group_may_be_first_or_last_of_unequal_top_groups(spec, tmp_path):
    print("of two top groups of 64 and 65 units, the 65 is the MSB, in both orders")
    for first in (True, False):
        def edit(data):
            extra = copy.deepcopy(group_of(data, 11))
            extra["group"], extra["units"] = 12, 65
            extra["devices"]["m2"]["fingers"] = 31
            if first:
                data["groups"].insert(0, extra)
            else:
                data["groups"].append(extra)
        cells = sized_cells(spec, written(tmp_path, edit))
        print(f"65-unit group {'first' if first else 'last'}: tgate NMOS {cells.tgate.n.fingers}")
        assert cells.tgate.n.fingers == 31


def drop(*keys):
    def edit(data):
        table = data
        for key in keys[:-1]:
            table = group_of(data, key) if isinstance(key, int) else table[key]
        del table[keys[-1]]
    return edit


def setting(*keys, value):
    def edit(data):
        table = data
        for key in keys[:-1]:
            table = group_of(data, key) if isinstance(key, int) else table[key]
        table[keys[-1]] = value
    return edit


def every_group(edit):
    def apply(data):
        for group in data["groups"]:
            edit(group)
    return apply


@pytest.mark.parametrize("edit, message", [
    (drop("devices"), "lacks devices"),
    (drop("devices", "m1_n"), "devices lacks m1_n"),
    (drop("devices", "inverter_p", "length_um"), "devices.inverter_p lacks length_um"),
    (setting("devices", "m1_n", "widths_um", value=1.5),
     "devices.m1_n has the unknown field widths_um"),
    (setting("devices", "spare", value={}), "devices has the unknown field spare"),
    (setting("devices", "m1_p", value=[4, 1.5]), "devices.m1_p is not a table"),
    (setting("devices", "m1_p", "kind", value="n"), "devices.m1_p.kind is 'n', but m1_p is 'p'"),
    (setting("devices", "inverter_n", "kind", value="p"),
     "devices.inverter_n.kind is 'p', but inverter_n is 'n'"),
    (setting("devices", "m1_n", "fingers", value=0), "devices.m1_n.fingers: 0 is outside 1"),
    (setting("devices", "m1_n", "fingers", value=-1), "devices.m1_n.fingers: -1 is outside 1"),
    (setting("devices", "m1_n", "fingers", value=2.5),
     "devices.m1_n.fingers: expected a whole number"),
    (setting("devices", "m1_n", "finger_um", value=1.502), "devices.m1_n.finger_um: 1.502 um is off"),
    (setting("devices", "m1_n", "finger_um", value="1.5"),
     "devices.m1_n.finger_um: expected a length"),
    (setting("devices", "m1_n", "finger_um", value=0.415),
     "devices.m1_n: finger width 0.415 um is under the 0.42 um floor"),
    (setting("devices", "m1_n", "finger_um", value=2.0),
     "devices.m1_n.finger_um is 2, neither the specification's 1.5 um finger"),
    (setting("devices", "m1_p", "length_um", value=0.15),
     "devices.m1_p.length_um is 0.15, but the specification draws m1_p at 0.5 um"),
    (setting("devices", "inverter_p", "finger_um", value=1.0),
     "devices.inverter_p.finger_um is 1, neither the specification's 0.84 um finger"),
    (drop("groups"), "groups must be a list of groups"),
    (setting("groups", value=[]), "groups must be a list of groups"),
    (setting("groups", value={"11": {}}), "groups must be a list of groups"),
    (drop(6, "devices"), "groups[5] lacks devices"),
    (drop(6, "node"), "groups[5] lacks node"),
    (drop(11, "devices", "m5"), "groups[0].devices lacks m5"),
    (drop(9, "devices", "m6", "kind"), "groups[2].devices.m6 lacks kind"),
    (setting(11, "devices", "m6", "kind", value="p"),
     "groups[0].devices.m6.kind is 'p', but m6 is 'n'"),
    (setting(6, "devices", "m5", "fingers", value=0), "groups[5].devices.m5.fingers: 0 is outside"),
    (setting(6, "devices", "m3", "finger_um", value=4.001), "groups[5].devices.m3.finger_um: 4.001"),
    (setting(7, "devices", "m4_n", "finger_um", value=0.84),
     "groups[4].devices.m4_n.finger_um is 0.84, neither"),
    (setting(6, "node", value="bottom"), "groups[5].node is 'bottom'"),
    (setting(6, "units", value=0), "groups[5].units must be a whole number of at least 1"),
    (setting(6, "units", value=2.0), "groups[5].units must be a whole number"),
    (setting(6, "group", value="six"), "groups[5].group must be a whole number"),
    (setting("groups", 0, value="group 11"), "groups[0] is not a table"),
    (every_group(lambda group: (group.update(node="lsb"), group["devices"].pop("m2", None),
                                group["devices"].pop("m3", None))),
     "groups holds no MSB group (node 'top' with the most units)"),
    (setting(10, "units", value=64), "more than one MSB group (node 'top' with the most units) "
                                     "(groups 11, 10)"),
    (setting(6, "units", value=3), "groups holds no 2-unit group in the MSB sub-array"),
    (every_group(lambda group: group["group"] == 6 and (
        group.update(node="lsb"), group["devices"].pop("m2"), group["devices"].pop("m3"))),
     "groups holds no 2-unit group in the MSB sub-array"),
    (every_group(lambda group: group["node"] == "lsb" and group["devices"].update(
        m2=dict(group["devices"]["m6"]))), "devices has the unknown field m2"),
    (setting(5, "units", value=2), "more than one 2-unit group in the MSB sub-array (groups 6, 5)"),
    (setting("name", value="frontend10"), "holds the sizing of 'frontend10', not of 'frontend12'"),
    (drop("unit"), "lacks unit.w_um or unit.l_um"),
])
def test_bad_sizing_names_file_and_field(spec, tmp_path, edit, message):
    print(f"must fail with {message!r}")
    path = written(tmp_path, edit)
    with pytest.raises(SizingError) as caught:
        sized_cells(spec, path)
    print(caught.value)
    assert message in str(caught.value)
    assert str(path) in str(caught.value)


def test_the_slice_is_exactly_the_2_unit_group(spec, tmp_path):
    print("beside top groups of 1 and 3 units, the slice takes the one of 2")

    def edit(data):
        group_of(data, 5)["devices"]["m2"] = {"kind": "n", "fingers": 5, "finger_um": 2.0,
                                              "length_um": 0.15}
        group_of(data, 6)["devices"]["m2"]["fingers"] = 7
        group_of(data, 7)["units"] = 3
        group_of(data, 7)["devices"]["m2"]["fingers"] = 9
    group = sized_cells(spec, written(tmp_path, edit)).group_slice
    print(f"slice M2: {group.m23.n.fingers} fingers")
    assert (group.m23.n.fingers, group.units) == (7, 2)


def test_missing_and_garbled_files(spec, tmp_path):
    print("a missing and a garbled sizing file must fail")
    with pytest.raises(SizingError, match="run `pawsizer size` first"):
        sized_cells(spec, tmp_path / "gone.json")
    (tmp_path / "bad.json").write_text('{"name": "frontend12", "devices": {')
    with pytest.raises(SizingError, match="bad.json: does not parse"):
        sized_cells(spec, tmp_path / "bad.json")

"""On-resistance accessor and device tables"""

import math

import pytest

from pawsizer.devices import Curve, DeviceData, DeviceDataError, on_resistance


def ron(volts, ohms, name="ron"):
    return Curve(volts, ohms, "ohms", name)


@pytest.mark.parametrize("ohms, worst", [([100.0, 300.0, 200.0], 300.0),
                                         ([300.0, 100.0, 200.0], 300.0),
                                         ([200.0, 100.0, 300.0], 300.0)])
def test_largest_value_in_either_order(ohms, worst):
    print(f"{ohms} over 0 to 1 V: the worst is {worst}")
    assert on_resistance([(ron([0.0, 0.5, 1.0], ohms), 1)], 0.0, 1.0) == worst


def test_clipped_range_and_interpolation():
    print("clipping 0.25 to 0.75 V of a peak at 0.5 V")
    table = ron([0.0, 0.5, 1.0], [100.0, 500.0, 100.0])
    assert on_resistance([(table, 1)], 0.0, 0.25) == pytest.approx(300.0)
    assert on_resistance([(table, 1)], 0.6, 1.0) == pytest.approx(420.0)
    volts, ohms = on_resistance([(table, 1)], 0.25, 0.75, curve=True)
    assert volts.tolist() == [0.25, 0.5, 0.75]
    assert ohms.tolist() == pytest.approx([300.0, 500.0, 300.0])


def test_fingers_and_parallel_branches():
    print("4 fingers of 1 kohm in parallel with 2 fingers of 2 kohm give 200 ohm")
    n = ron([0.0, 1.8], [1000.0, 1000.0], "n")
    p = ron([0.0, 1.8], [2000.0, 2000.0], "p")
    assert on_resistance([(n, 4), (p, 2)], 0.1, 1.7) == pytest.approx(200.0)
    assert on_resistance([(n, 4)], 0.9, 0.9) == pytest.approx(250.0)


@pytest.mark.parametrize("low, high", [(-0.1, 1.0), (0.0, 1.1), (2.0, 3.0), (0.8, 0.2),
                                       (math.nan, 1.0)])
def test_range_outside_the_table_fails(low, high):
    print(f"range {low} to {high} V on a 0 to 1 V table must be refused")
    with pytest.raises(DeviceDataError):
        on_resistance([(ron([0.0, 1.0], [1.0, 2.0]), 1)], low, high)


def test_empty_input_fails():
    print("no table, a one-point table and zero fingers must be refused")
    with pytest.raises(DeviceDataError, match="no on-resistance"):
        on_resistance([], 0.0, 1.0)
    with pytest.raises(DeviceDataError, match="fewer than two"):
        on_resistance([(ron([0.5], [1.0]), 1)], 0.5, 0.5)
    with pytest.raises(DeviceDataError, match="finger count"):
        on_resistance([(ron([0.0, 1.0], [1.0, 2.0]), 0)], 0.0, 1.0)


@pytest.mark.parametrize("volts, ohms, message", [
    ([0.0, 0.5, 0.4], [1.0, 2.0, 3.0], "do not rise"),
    ([0.0, 0.5, 1.0], [1.0, math.nan, 3.0], "not finite"),
    ([0.0, 0.5, 1.0], [1.0, 2.0], "voltages but"),
    ([0.0, 0.5, 1.0], ["a", "b", "c"], "not a list of numbers"),
])
def test_garbled_table_fails(volts, ohms, message):
    print(f"garbled table ({message}) must be refused")
    with pytest.raises(DeviceDataError, match=message):
        on_resistance([(ron(volts, ohms), 1)], 0.0, 0.5)


def test_negative_resistance_and_wrong_table_fail():
    print("a negative resistance and a current table must be refused")
    with pytest.raises(DeviceDataError, match="not positive"):
        on_resistance([(ron([0.0, 1.0], [1.0, -2.0]), 1)], 0.0, 1.0)
    with pytest.raises(DeviceDataError, match="not an on-resistance"):
        on_resistance([(Curve([0.0, 1.0], [1.0, 2.0], "amps", "off"), 1)], 0.0, 1.0)


def device_dict():
    def curve(unit, values=(1.0, 2.0), level=None):
        data = {"volts": [0.0, 1.8], unit: list(values)}
        if level is not None:
            data["level"] = level
        return data
    return {
        "corner": "tt", "device": "nfet_w1_l0p15",
        "ron": curve("ohms"), "off": curve("amps", level=0.9),
        "gate_on": curve("farads"), "gate_off": curve("farads"),
        "drain_off": curve("farads"), "junction": curve("farads"),
        "charge": curve("coulombs", (-1.0, -2.0)), "drive": curve("amps", (1e-4, 2e-4)),
        "drain": {level: curve("amps", level=value)
                  for level, value in (("vcm", 0.9), ("vrefp", 1.7), ("vrefm", 0.1))},
    }


def test_device_data_round_trip():
    print("a complete table reads back as it was written")
    data = DeviceData.from_dict(device_dict())
    assert data.to_dict() == device_dict()
    assert data.ron.at(0.9) == pytest.approx(1.5)


@pytest.mark.parametrize("path", ["ron", "drain.vrefp", "off.level", "gate_on.farads",
                                  "drain.vcm.level"])
def test_device_data_lacking_a_field_fails(path):
    print(f"a table without {path} must be refused and name it")
    data = device_dict()
    *parents, last = path.split(".")
    table = data
    for part in parents:
        table = table[part]
    del table[last]
    with pytest.raises(DeviceDataError, match=last):
        DeviceData.from_dict(data)


def test_device_data_with_a_negative_capacitance_fails():
    print("a negative gate capacitance points to a swapped sign and must be refused")
    data = device_dict()
    data["gate_on"]["farads"] = [1.0, -1.0]
    with pytest.raises(DeviceDataError, match="gate_on"):
        DeviceData.from_dict(data)

"""Drawn devices and device classes"""

from dataclasses import replace
from pathlib import Path

import pytest

from pawsizer.cells import Mos, ParameterError
from pawsizer.devices import DeviceDataError, Devices, device_classes
from pawsizer.devices.classes import drawn_devices
from pawsizer.spec import ExtraDevice, load_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "frontend12.toml"

# Classes of frontend12 and the roles that draw them, from its [fingers] and [drivers]
CLASSES = {
    "nfet_w0p42_l0p15": ("inverter_n", "floor"),
    "nfet_w1_l0p15": ("m4_n", "m6"),
    "nfet_w1p5_l0p15": ("m1_n",),
    "nfet_w2_l0p15": ("m2",),
    "pfet_w0p42_l0p15": ("floor",),
    "pfet_w0p84_l0p15": ("inverter_p",),
    "pfet_w1p5_l0p15": ("extra",),
    "pfet_w2_l0p15": ("m4_p", "m5"),
    "pfet_w4_l0p15": ("m3",),
    "pfet_w0p42_l0p5": ("floor",),
    "pfet_w1p5_l0p5": ("m1_p",),
}


@pytest.fixture(scope="module")
def spec():
    return load_spec(SPEC)


def test_drawn_devices_of_frontend12(spec):
    drawn = drawn_devices(spec)
    found = {role: (mos.kind, mos.fingers, mos.finger_nm, mos.length_nm)
             for role, mos in drawn.items()}
    print(f"drawn devices {found}")
    assert found == {
        "m1_n": ("n", 1, 1500, 150), "m1_p": ("p", 1, 1500, 500),
        "m2": ("n", 1, 2000, 150), "m3": ("p", 1, 4000, 150),
        "m4_n": ("n", 1, 1000, 150), "m4_p": ("p", 1, 2000, 150),
        "m5": ("p", 1, 2000, 150), "m6": ("n", 1, 1000, 150),
        "inverter_n": ("n", 1, 420, 150), "inverter_p": ("p", 1, 840, 150),
    }


def test_classes_of_frontend12(spec):
    classes = device_classes(spec, spec.devices.extra)
    found = {item.name: item.users for item in classes}
    for name, users in found.items():
        print(f"{name}: {', '.join(users)}")
    assert found == CLASSES


def test_without_extras_the_extra_class_goes(spec):
    print("the extra PMOS at L = 0.15 um is swept only when the specification asks")
    names = {item.name for item in device_classes(spec)}
    assert names == set(CLASSES) - {"pfet_w1p5_l0p15"}


def test_a_wider_driver_is_a_class_of_its_own(spec):
    print("a 0.5 um driver NMOS makes a class beside the 0.42 um floor")
    wider = replace(spec, drivers=replace(spec.drivers, n_um=0.5))
    found = {item.name: item.users for item in device_classes(wider)}
    print(found)
    assert found["nfet_w0p5_l0p15"] == ("inverter_n",)
    assert found["nfet_w0p42_l0p15"] == ("floor",)


def test_extra_at_a_drawn_class_joins_it(spec):
    print("an extra equal to a drawn finger adds no class")
    extra = (ExtraDevice("n", 2.0, 0.15),)
    found = {item.name: item.users for item in device_classes(spec, extra)}
    assert found["nfet_w2_l0p15"] == ("m2", "extra")
    assert len(found) == len(CLASSES) - 1


@pytest.mark.parametrize("n_um, p_um, message", [
    (0.423, 0.84, "frontend12.toml: drivers.n: 0.423 um is off the 5 nm"),
    (0.42, 0.4, "drivers.p: finger width 0.4 um is under the 0.42 um floor"),
])
def test_bad_driver_width_fails(spec, n_um, p_um, message):
    print(f"a minimum inverter of {n_um} / {p_um} um must be refused ({message})")
    bad = replace(spec, drivers=replace(spec.drivers, n_um=n_um, p_um=p_um))
    with pytest.raises(ParameterError) as caught:
        device_classes(bad)
    print(caught.value)
    assert message in str(caught.value) and str(spec.path) in str(caught.value)


def test_every_role_finds_its_tables(spec):
    print("every drawn role reads the tables of its own class")
    classes = device_classes(spec, spec.devices.extra)
    tables = {("tt", item.name): f"tables of {item.name}" for item in classes}
    devices = Devices(spec, classes, tables, drawn_devices(spec))
    for role in devices.roles:
        found = devices.role("tt", role)
        print(f"{role}: {found}")
        assert role in CLASSES[found.removeprefix("tables of ")]
    assert set(devices.roles) == {"m1_n", "m1_p", "m2", "m3", "m4_n", "m4_p", "m5", "m6",
                                  "inverter_n", "inverter_p"}


@pytest.mark.parametrize("corner, role, message", [
    ("tt", "tgate_n", "no drawn device 'tgate_n'"),
    ("ss_cold", "m2", "no device data for nfet_w2_l0p15 at ss_cold"),
])
def test_missing_role_or_table_fails(spec, corner, role, message):
    print(f"{role} at {corner} must fail with {message!r}")
    classes = device_classes(spec)
    tables = {("tt", item.name): item.name for item in classes}
    devices = Devices(spec, classes, tables, drawn_devices(spec))
    with pytest.raises(DeviceDataError, match=message):
        devices.role(corner, role)


def test_role_without_a_class_fails(spec):
    print("a role whose finger has no class must fail")
    roles = {**drawn_devices(spec), "m6": Mos("n", 1, 1200)}
    devices = Devices(spec, device_classes(spec), {}, roles)
    with pytest.raises(DeviceDataError, match="no device class for m6"):
        devices.role("tt", "m6")

"""Specification files"""

import tomllib
from pathlib import Path

import pytest

from pawsizer.spec import SpecError, load_spec, quantity

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "frontend12.toml"
LIMITS = ROOT / "signoff" / "frontend12.limits.toml"


def test_frontend12_reads():
    print("the frontend12 specification and the corners of its limits file")
    spec = load_spec(SPEC)
    assert (spec.vdd, spec.vcm, spec.vrefp, spec.vrefm) == (1.8, 0.9, 1.7, 0.1)
    assert spec.devices.edge == pytest.approx(100e-12)
    assert spec.devices.hold == pytest.approx(1e-12)
    assert spec.limits.resolve() == LIMITS.resolve()


def test_corners_are_the_limits_files():
    print("the sizing corners are exactly the limits file's, -40 C included")
    spec = load_spec(SPEC)
    locked = tomllib.loads(LIMITS.read_text())["corner"]
    assert [corner.name for corner in spec.corners] == [entry["name"] for entry in locked]
    assert [corner.temp for corner in spec.corners] == [entry["temp"] for entry in locked]
    assert min(corner.temp for corner in spec.corners) == -40
    assert {corner.res for corner in spec.corners if corner.process == "ss"} == {"high"}


def mutated(tmp_path, old, new):
    text = SPEC.read_text().replace('"../signoff/', f'"{ROOT}/signoff/')
    text = text.replace('cells = "first_cut.toml"', f'cells = "{ROOT}/specs/first_cut.toml"')
    assert old in text, old
    path = tmp_path / "spec.toml"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ('vcm = "0.9 V"\n', "", "missing key levels.vcm"),
    ('edge = "100 ps"\n', "", "missing key devices.edge"),
    ('vdd = "1.8 V"', 'vdd = "1.8 volts"', "supply.vdd = '1.8 volts' does not parse"),
    ('vdd = "1.8 V"', "vdd = 1.8", "supply.vdd must be a string"),
    ('edge = "100 ps"', 'edge = "100 pF"', "devices.edge"),
    ('edge = "100 ps"', 'edge = "-100 ps"', "devices.edge must be positive"),
    ('hold = "1 pF"', 'hold = "0 pF"', "devices.hold must be positive"),
    ('vrefp = "1.7 V"', 'vrefp = "1.9 V"', "levels.vrefp = 1.9 V is outside the supply"),
    ('vrefm = "0.1 V"', 'vrefm = "-0.1 V"', "levels.vrefm = -0.1 V is outside the supply"),
    ('vrefm = "0.1 V"', 'vrefm = "1.0 V"', "must rise"),
    ('vdd = "1.8 V"', 'vdd = "1.75 V"', "corner tt has vdd = 1.8 V"),
    ('vdd = "1.8 V"', 'vdd = "1.8 V"\nvddio = "3.3 V"', "unknown key supply.vddio"),
    ('limits = ', 'limit = ', "unknown key limit"),
    (f'cells = "{ROOT}/specs/first_cut.toml"\n', "", "missing key cells"),
    ('kind = "p"', 'kind = "x"', "devices.extra"),
    ('[{ kind', '[{ kinds = "p", kind', "unknown key devices.extra[0].kinds"),
])
def test_bad_specification_names_key_and_file(tmp_path, old, new, message):
    print(f"{old.strip()!r} -> {new.strip()!r} must fail with {message!r}")
    path = mutated(tmp_path, old, new)
    with pytest.raises(SpecError) as caught:
        load_spec(path)
    print(caught.value)
    assert message in str(caught.value)
    assert str(path) in str(caught.value) or "limits.toml" in str(caught.value)


def test_missing_and_garbled_files(tmp_path):
    print("a missing specification and one that is not TOML must fail")
    with pytest.raises(SpecError, match="no such file"):
        load_spec(tmp_path / "gone.toml")
    (tmp_path / "bad.toml").write_text("limits = [\n")
    with pytest.raises(SpecError, match="bad.toml"):
        load_spec(tmp_path / "bad.toml")


@pytest.mark.parametrize("text, unit, value", [
    ("1.8 V", "V", 1.8), ("100 ps", "s", 1e-10), ("1pF", "F", 1e-12), ("2.5e-3 V", "V", 2.5e-3),
    ("-0.3 V", "V", -0.3), ("20 ns", "s", 2e-8),
])
def test_quantity(text, unit, value):
    assert quantity(text, unit, "key", "file") == pytest.approx(value)


@pytest.mark.parametrize("text, unit", [("1.8", "V"), ("1.8 mV V", "V"), ("ps", "s"),
                                        ("1 xs", "s"), ("1e999 V", "V"), ("1 V", "s")])
def test_quantity_refuses(text, unit):
    with pytest.raises(SpecError):
        quantity(text, unit, "key", "file")

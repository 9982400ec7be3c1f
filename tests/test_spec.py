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
    ('kit = "sky130"', 'kit = "nokit"', "kit 'nokit' is not on this machine"),
    ('bits = 12\n', "", "missing key converter.bits"),
    ('bits = 12', "bits = 12.5", "converter.bits must be a whole number"),
    ('rate = "1 MHz"', 'rate = "1 MS/s"', "converter.rate = '1 MS/s' does not parse"),
    ('track = "200 ns"', 'track = "-200 ns"', "phases.track must be positive"),
    ('track = "200 ns"', 'track = "200 nm"', "phases.track = '200 nm' does not parse"),
    ('reset_min = "10 ns"', 'reset_min = "60 ns"', "reset_min is longer than phases.reset_max"),
    ('bit = "65 ns"', 'bit = "66 ns"', "longer than the conversion period of 1000 ns"),
    ('amplitude = "1.4 V"', 'amplitude = "1.4 Vpp"', "tones.amplitude = '1.4 Vpp' does not parse"),
    ('bins = [3, 15]', 'bins = [3, 16]', "tones.bins holds 16"),
    ('[package.vcm]', '[package.vcmx]', "unknown key package.vcmx"),
    ('inductance = "2 nH"\npin = "0.2 pF"\n\n[package.vrefp]',
     'pin = "0.2 pF"\n\n[package.vrefp]', "missing key package.vcm.inductance"),
    ('wire = "0.3 ohm"\ninductance = "2 nH"\npin = "0.2 pF"\n\n[package.vcm]',
     'wire = "0.3 ohms"\ninductance = "2 nH"\npin = "0.2 pF"\n\n[package.vcm]',
     "package.vinn.wire = '0.3 ohms' does not parse"),
    ('noise = 0.1', 'noise = "10 %"', "margins.noise must be a number"),
    ('min_side = "2 um"', 'min_side = "0 um"', "capacitor.min_side must be positive"),
    ('arrays = "9500 um2"', 'arrays = "9500 mm2"', "area.arrays = '9500 mm2' does not parse"),
    ('split = false', 'split = "no"', "options.split must be true or false"),
    ('[options]\nsplit = false\n', "", "missing key options"),
])
def test_bad_specification_names_key_and_file(tmp_path, old, new, message):
    print(f"{old.strip()!r} -> {new.strip()!r} must fail with {message!r}")
    path = mutated(tmp_path, old, new)
    with pytest.raises(SpecError) as caught:
        load_spec(path)
    print(caught.value)
    assert message in str(caught.value)
    assert str(path) in str(caught.value) or "limits.toml" in str(caught.value)


def test_frontend10_reads():
    print("the 10-bit study: 2 MS/s, LSB 3.125 mV, its own limits file and the same corners")
    spec = load_spec(ROOT / "specs" / "frontend10.toml")
    locked = load_spec(SPEC)
    assert (spec.name, spec.bits, spec.rate) == ("frontend10", 10, 2e6)
    assert spec.lsb == pytest.approx(3.125e-3)
    assert spec.phases.track == pytest.approx(100e-9)
    assert spec.corners == locked.corners
    assert spec.row("noise.noise_uvrms").high == 320
    assert spec.row("noise.noise_uvrms").corners == ("tt_hot", "ss_hot", "ff_hot")
    assert spec.row("pedestal.span_mv").high == 3.125
    assert spec.row("thd.thd_dbc").high == -62
    assert (spec.row("settling.top_peak_v").low, spec.row("settling.top_peak_v").high) == (-0.3, 2.1)
    assert spec.row("hold.lost_lsb").high == 0.5
    assert spec.row("frontend10.area_um2") is None


def test_rows_of_frontend12():
    print("the rows of the locked limits file, with the noise row at the three hot corners")
    spec = load_spec(SPEC)
    assert spec.lsb == pytest.approx(3.2 / 4096)
    assert spec.row("noise.noise_uvrms").high == 80
    assert spec.row("frontend12.area_um2").high == 15000
    assert spec.row("thd.thd_dbc").high == -70
    assert spec.package["vrefp"].inductance == pytest.approx(2e-9)
    assert spec.package["vinn"].pin == pytest.approx(0.2e-12)


def test_own_rows_of_frontend12():
    print("hold_leak and top_peak come from the signoff configuration, at every corner")
    spec = load_spec(SPEC)
    names = tuple(corner.name for corner in spec.corners)
    hold = spec.row("hold.lost_lsb")
    peak = spec.row("settling.top_peak_v")
    assert (hold.name, hold.high, hold.corners) == ("hold_leak", 0.5, names)
    assert (peak.name, peak.low, peak.high, peak.corners) == ("top_peak", -0.3, 2.1, names)


def test_own_row_repeating_a_limit_fails(tmp_path):
    print("an own row named like a locked row must fail")
    own = tmp_path / "own.toml"
    own.write_text('[[spec]]\nname = "noise"\nfigure = "noise.other"\nmax = 1\n')
    path = mutated(tmp_path, f'own = "{ROOT}/signoff/frontend12.toml"', f'own = "{own}"')
    with pytest.raises(SpecError, match="a row repeats one of"):
        load_spec(path)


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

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
    ('own = ', 'cells = "first_cut.toml"\nown = ', "unknown key cells"),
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
    error, path = refused(tmp_path, old, new, message)
    assert str(path) in error or "limits.toml" in error


def refused(tmp_path, old, new, message):
    """Load a mutated specification, which must fail with message; return the error text."""
    print(f"{old.strip()!r} -> {new.strip()!r} must fail with {message!r}")
    path = mutated(tmp_path, old, new)
    with pytest.raises(SpecError) as caught:
        load_spec(path)
    print(caught.value)
    assert message in str(caught.value)
    return str(caught.value), path


def test_fingers_of_frontend12():
    spec = load_spec(SPEC)
    expected = {"m1_n": ("n", 1500, 150), "m1_p": ("p", 1500, 500), "m2": ("n", 2000, 150),
                "m3": ("p", 4000, 150), "m4_n": ("n", 1000, 150), "m4_p": ("p", 2000, 150),
                "m5": ("p", 2000, 150), "m6": ("n", 1000, 150)}
    found = {role: (mos.kind, mos.finger_nm, mos.length_nm) for role, mos in spec.fingers.items()}
    print(f"fingers {found}")
    print(f"expected {expected}")
    assert found == expected
    assert {mos.fingers for mos in spec.fingers.values()} == {1}


def test_frontend10_has_the_same_fingers():
    print("the 10-bit study draws the same device classes")
    assert load_spec(ROOT / "specs" / "frontend10.toml").fingers == load_spec(SPEC).fingers


def test_margins_and_peak_of_frontend12():
    spec = load_spec(SPEC)
    margins = spec.margins
    print(f"margins {margins}, peak input {spec.peak_input:g} V")
    assert (margins.noise, margins.settling, margins.leak, margins.thd, margins.msb) == \
        (0.1, 0.2, 0.2, 0.3, 0.2)
    assert spec.noise_margin == margins.noise
    assert spec.peak_input == pytest.approx(0.2)


@pytest.mark.parametrize("old, new, check", [
    ('m4_n = { width = "1 um" }', 'm4_n = { width = "0.42 um" }',
     lambda spec: spec.fingers["m4_n"].finger_nm == 420),
    ('m6 = { width = "1 um" }', 'm6 = { width = "1.005 um", length = "0.15 um" }',
     lambda spec: (spec.fingers["m6"].finger_nm, spec.fingers["m6"].length_nm) == (1005, 150)),
    ('m3 = { width = "4 um" }', 'm3 = { width = "4 um", length = "0.18 um" }',
     lambda spec: spec.fingers["m3"].length_nm == 180),
    ('thd = 0.3', 'thd = 0.9', lambda spec: spec.margins.thd == 0.9),
    ('leak = 0.2', 'leak = 0', lambda spec: spec.margins.leak == 0.0),
    ('peak = "0.2 V"', 'peak = "1.6 V"', lambda spec: spec.peak_input == pytest.approx(1.6)),
    ('peak = "0.2 V"', 'peak = "-1.6 V"', lambda spec: spec.peak_input == pytest.approx(-1.6)),
    ('peak = "0.2 V"', 'peak = "0 V"', lambda spec: spec.peak_input == 0.0),
])
def test_values_at_the_limits_are_read(tmp_path, old, new, check):
    print(f"{old.strip()!r} -> {new.strip()!r} must be read")
    assert check(load_spec(mutated(tmp_path, old, new)))


@pytest.mark.parametrize("old, new, message", [
    ('m5 = { width = "2 um" }\n', "", "missing key fingers.m5"),
    ('m6 = { width = "1 um" }', 'm6 = { width = "1 um" }\nm7 = { width = "1 um" }',
     "unknown key fingers.m7"),
    ('m3 = { width = "4 um" }', 'm3 = { length = "0.15 um" }', "missing key fingers.m3.width"),
    ('m2 = { width = "2 um" }', 'm2 = { widths = "2 um" }', "unknown key fingers.m2.widths"),
    ('m2 = { width = "2 um" }', 'm2 = "2 um"', "fingers.m2 is not a table"),
    ('m4_n = { width = "1 um" }', 'm4_n = { width = "1.002 um" }',
     "fingers.m4_n.width = 1.002 um is off the 5 nm grid"),
    ('m4_n = { width = "1 um" }', 'm4_n = { width = "0.415 um" }',
     "fingers.m4_n.width = 0.415 um is under the 0.42 um floor"),
    ('m5 = { width = "2 um" }', 'm5 = { width = "2 uF" }',
     "fingers.m5.width = '2 uF' does not parse"),
    ('m5 = { width = "2 um" }', 'm5 = { width = 2 }', "fingers.m5.width must be a string"),
    ('m5 = { width = "2 um" }', 'm5 = { width = "-2 um" }', "fingers.m5.width must be positive"),
    ('m1_p = { width = "1.5 um", length = "0.5 um" }',
     'm1_p = { width = "1.5 um", length = "0.1 um" }', "fingers.m1_p: gate length 0.1 um"),
    ('m1_p = { width = "1.5 um", length = "0.5 um" }',
     'm1_p = { width = "1.5 um", length = "0.502 um" }',
     "fingers.m1_p.length = 0.502 um is off the 5 nm grid"),
    ('[fingers]\n', '[finger]\n', "unknown key finger"),
    ('msb = 0.2\n', "", "missing key margins.msb"),
    ('settling = 0.2\n', 'settling = 0.2\nlatch = 0.1\n', "unknown key margins.latch"),
    ('thd = 0.3', 'thd = 0.91', "margins.thd = 0.91 is outside 0 to 0.9"),
    ('leak = 0.2', 'leak = -0.01', "margins.leak = -0.01 is outside 0 to 0.9"),
    ('settling = 0.2', 'settling = "20 %"', "margins.settling must be a number"),
    ('peak = "0.2 V"\n', "", "missing key settling.peak"),
    ('[settling]\npeak = "0.2 V"\n', "", "missing key settling"),
    ('peak = "0.2 V"', 'peak = "0.2 Vpp"', "settling.peak = '0.2 Vpp' does not parse"),
    ('peak = "0.2 V"', 'peak = 0.2', "settling.peak must be a string"),
    ('peak = "0.2 V"', 'peak = "1.605 V"', "settling.peak = 1.605 V is beyond the differential"),
    ('peak = "0.2 V"', 'peak = "-1.605 V"', "settling.peak = -1.605 V is beyond the differential"),
])
def test_bad_fingers_margins_and_peak(tmp_path, old, new, message):
    error, path = refused(tmp_path, old, new, message)
    assert str(path) in error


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

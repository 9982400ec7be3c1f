"""MiM unit capacitor tests"""

import pytest

from pawsizer.cells import Mim, ParameterError
from pawsizer.layout.magic import Tcl, build_cell, magic_binary, magic_rc
from pawsizer.layout.mim import (
    FOOTPRINT_SPACING_NM, draw_unit, generator_footprint_nm, unit_pitch_nm,
    unitcap_tcl)

# Rule values in nm, as the two sign-off decks give them
CAPM_3 = 140             # met3 around capm
CAPM_8_CONTACT = 100     # via2 contact to capm, in Magic's units
VIA2_CONTACT = 200 + 2 * 40
MET3_OVER_CONTACT = 65 - 40
CAPM_11_MAGIC = 1340     # capm to another met3
CAPM_2B = 1200           # between bottom plates

SIZES = [(4, 4), (6, 5)]


def require_magic():
    print("looking for the kit's Magic rc file and the magic binary")
    print(f"  rc file {magic_rc()}, magic {magic_binary()}")


@pytest.mark.parametrize("w_um, l_um", SIZES)
def test_pitch_by_hand(w_um, l_um):
    mim = Mim.from_um(w_um, l_um)
    tab = CAPM_8_CONTACT + VIA2_CONTACT + MET3_OVER_CONTACT
    expected_x = CAPM_3 + w_um * 1000 + tab + CAPM_11_MAGIC - CAPM_3
    expected_y = CAPM_3 + l_um * 1000 + CAPM_3 + CAPM_2B
    print(f"pitch of {w_um} x {l_um} um against {expected_x} x {expected_y} nm")
    assert unit_pitch_nm(mim) == (expected_x, expected_y)


def test_pitch_values():
    print("pitch of 4 x 4 um is 5745 x 5480 nm, of 6 x 5 um 7745 x 6480 nm")
    assert unit_pitch_nm(Mim.from_um(4, 4)) == (5745, 5480)
    assert unit_pitch_nm(Mim.from_um(6, 5)) == (7745, 6480)


@pytest.mark.parametrize("w_um, l_um", SIZES)
def test_footprint_plus_spacing(w_um, l_um):
    mim = Mim.from_um(w_um, l_um)
    shapes = draw_unit(Tcl("scratch"), mim, 1000, 2000)
    x0, y0, x1, y1 = shapes["footprint"]
    pitch_x, pitch_y = unit_pitch_nm(mim)
    print(f"footprint {x1 - x0} x {y1 - y0} nm plus {FOOTPRINT_SPACING_NM} nm "
          f"against the pitch {pitch_x} x {pitch_y} nm")
    assert (x0, y0) == (1000, 2000)
    assert x1 - x0 + FOOTPRINT_SPACING_NM == pitch_x
    assert y1 - y0 + FOOTPRINT_SPACING_NM == pitch_y

    print("top and bot lie inside the footprint")
    for name in ("top", "bot"):
        left, bottom, right, top = shapes[name]
        assert x0 <= left < right <= x1 and y0 <= bottom < top <= y1


@pytest.mark.parametrize("w_um, l_um", SIZES)
def test_pitch_beats_generator(w_um, l_um):
    mim = Mim.from_um(w_um, l_um)
    pitch = unit_pitch_nm(mim)
    generator = generator_footprint_nm(mim)
    print(f"{w_um} x {l_um} um: pitch {pitch} nm, generator footprint {generator} nm")
    assert generator == (w_um * 1000 + 3060, l_um * 1000 + 1600)
    assert pitch[0] < generator[0] and pitch[1] < generator[1]


@pytest.mark.parametrize("w_um, l_um", [(4, 4.0025), (1.995, 4), (4, 31), (0, 4)])
def test_refused_size(w_um, l_um):
    print(f"a unit of {w_um} x {l_um} um must be refused")
    with pytest.raises(ParameterError):
        unit_pitch_nm(Mim.from_um(w_um, l_um))


def test_refused_object():
    print("a pitch of something that is not a Mim must be refused")
    with pytest.raises(ParameterError):
        unit_pitch_nm((4, 4))


def test_unitcap_magic(tmp_path):
    require_magic()
    mim = Mim.from_um(4, 4)
    tcl = unitcap_tcl(mim)
    assert tcl.ports == ["top", "bot"]

    print(f"building unitcap of 4 x 4 um in {tmp_path}")
    errors, log = build_cell(tcl, tmp_path)
    gds = tmp_path / "gds" / "unitcap.gds"
    print(f"  {gds.stat().st_size} bytes of GDS, {errors} Magic DRC errors")
    assert gds.stat().st_size > 0
    assert errors == 0, f"Magic DRC errors in unitcap; see {log}"


def array_errors(mim, pitch, folder):
    tcl = Tcl("unitarray")
    for row in range(3):
        for column in range(3):
            draw_unit(tcl, mim, column * pitch[0], row * pitch[1])
    errors, _ = build_cell(tcl, folder)
    return errors


@pytest.mark.parametrize("w_um, l_um", SIZES)
def test_array_pitch_is_tightest(w_um, l_um, tmp_path):
    require_magic()
    mim = Mim.from_um(w_um, l_um)
    pitch_x, pitch_y = unit_pitch_nm(mim)

    print(f"3 x 3 units of {w_um} x {l_um} um at {pitch_x} x {pitch_y} nm")
    errors = array_errors(mim, (pitch_x, pitch_y), tmp_path / "pitch")
    print(f"  {errors} Magic DRC errors")
    assert errors == 0

    for pitch in ((pitch_x - 5, pitch_y), (pitch_x, pitch_y - 5)):
        print(f"3 x 3 units at {pitch[0]} x {pitch[1]} nm must break a rule")
        errors = array_errors(mim, pitch, tmp_path / f"{pitch[0]}_{pitch[1]}")
        print(f"  {errors} Magic DRC errors")
        assert errors > 0

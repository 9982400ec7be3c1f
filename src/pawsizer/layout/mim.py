"""MiM unit capacitor"""

from ..cells import GRID_NM, Mim, ParameterError
from .magic import Tcl

# Magic draws a contact type as its cut plus the cut's own enclosure, so the
# via2 and mimcc values below are the kit's rules less that enclosure.
CAPM_ENCLOSURE_NM = 140          # capm.3
VIA2_TO_CAPM_NM = 100            # capm.8 less via2.4
VIA2_CONTACT_NM = 280            # via2.1a plus twice via2.4
MET3_OVER_VIA2_NM = 25           # met3.4 less via2.4
MET2_OVER_VIA2_NM = 45           # via2.5 less via2.4, top and bottom only
MIMCC_INSET_NM = 80              # capm.4 less via3.4
CAPM_TO_OTHER_MET3_NM = 1340     # capm.11 in Magic's deck

# A neighbour's plate sits capm.3 outside its capm, so every footprint keeps
# 1.2 um from the next one. This equals capm.2b of the KLayout deck.
FOOTPRINT_SPACING_NM = CAPM_TO_OTHER_MET3_NM - CAPM_ENCLOSURE_NM

TAB_NM = VIA2_TO_CAPM_NM + VIA2_CONTACT_NM + MET3_OVER_VIA2_NM

GENERATOR_EXTRA_NM = (3060, 1600)


def _check(mim):
    if not isinstance(mim, Mim):
        raise ParameterError(f"expected a Mim, got {mim!r}")


def footprint_nm(mim):
    """Width and height of the drawn shapes of one unit."""
    _check(mim)
    return (CAPM_ENCLOSURE_NM + mim.w_nm + TAB_NM,
            2 * CAPM_ENCLOSURE_NM + mim.l_nm)


def unit_pitch_nm(mim):
    """Tightest legal pitch of units whose bottom plates are all separate."""
    width, height = footprint_nm(mim)
    return width + FOOTPRINT_SPACING_NM, height + FOOTPRINT_SPACING_NM


def generator_footprint_nm(mim):
    """Footprint of the kit generator's cap_mim_m3_1 of the same size."""
    _check(mim)
    return mim.w_nm + GENERATOR_EXTRA_NM[0], mim.l_nm + GENERATOR_EXTRA_NM[1]


def draw_unit(tcl, mim, x, y):
    """Paint one unit with its footprint's lower left corner at x, y."""
    width, height = footprint_nm(mim)

    # Paint the bottom plate and capm
    cx0 = x + CAPM_ENCLOSURE_NM
    cy0 = y + CAPM_ENCLOSURE_NM
    cx1 = cx0 + mim.w_nm
    cy1 = cy0 + mim.l_nm
    tcl.paint("metal3", x, y, cx1 + CAPM_ENCLOSURE_NM, y + height)
    tcl.paint("mimcap", cx0, cy0, cx1, cy1)

    # Contact the top plate through mimcc to metal4
    tcl.paint("mimcc", cx0 + MIMCC_INSET_NM, cy0 + MIMCC_INSET_NM,
              cx1 - MIMCC_INSET_NM, cy1 - MIMCC_INSET_NM)
    tcl.paint("metal4", cx0, cy0, cx1, cy1)

    # Drop the bottom plate through a tab, via2 and met2 pad
    middle = cy0 + mim.l_nm // 2 // GRID_NM * GRID_NM
    half = VIA2_CONTACT_NM // 2
    vx0 = cx1 + VIA2_TO_CAPM_NM
    vx1 = vx0 + VIA2_CONTACT_NM
    tcl.paint("metal3", cx1, middle - half - MET3_OVER_VIA2_NM,
              vx1 + MET3_OVER_VIA2_NM, middle + half + MET3_OVER_VIA2_NM)
    pad = (vx0, middle - half - MET2_OVER_VIA2_NM,
           vx1, middle + half + MET2_OVER_VIA2_NM)
    tcl.paint("metal2", *pad)
    tcl.paint("via2", vx0, middle - half, vx1, middle + half)

    return {"top": (cx0, cy0, cx1, cy1), "bot": pad,
            "footprint": (x, y, x + width, y + height)}


def unitcap_tcl(mim):
    """The standalone cell unitcap with ports top and bot."""
    tcl = Tcl("unitcap")
    shapes = draw_unit(tcl, mim, 0, 0)

    # Label the top plate first, as LVS lists a MiM's pins
    tcl.label("top", "metal4", *shapes["top"])
    tcl.label("bot", "metal2", *shapes["bot"])
    return tcl

"""Plate parasitics of the MiM unit"""

import functools
import math
import os
from pathlib import Path

from .magic import LayoutError
from .mim import footprint_nm

TECH = Path("sky130A", "libs.tech", "magic", "sky130A.tech")
ATTOFARAD = 1e-18

# Coefficient name and the words of its tech file line before the value
LINES = {
    "met3_area": ("defaultareacap", "allm3", "metal3"),
    "met3_perimeter": ("defaultperimeter", "allm3", "metal3"),
    "met4_area": ("defaultareacap", "allm4", "metal4"),
    "met4_perimeter": ("defaultperimeter", "allm4", "metal4"),
}


def tech_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set, so the kit's Magic tech file cannot be found")
    return Path(root) / TECH


def default_extract_lines(path, text):
    """Lines of the first extract style that hold for its default variant."""
    lines, section, styles, active = [], None, 0, True
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if section is None:
            section = words[0]
            continue
        if words[0] == "end" and len(words) == 1:
            if section == "extract":
                break
            section = None
            continue
        if section != "extract":
            continue

        # Stop at a second style, and follow the variants that a block names
        if words[0] == "style":
            styles += 1
            if styles > 1:
                break
            active = True
        elif words[0] == "variants":
            names = [name.strip() for name in "".join(words[1:]).split(",")]
            active = "()" in names or "*" in names
        elif active:
            lines.append(words)
    if not styles:
        raise LayoutError(f"{path}: no extract style")
    return lines


def magic_coefficients(tech=None):
    """Substrate coefficients of metal3 and metal4: area in F/um2, perimeter in F/um."""
    path = Path(tech) if tech else tech_path()
    return dict(_coefficients(str(path)))


@functools.lru_cache(maxsize=8)
def _coefficients(name):
    path = Path(name)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise LayoutError(f"cannot read the Magic tech file {path}: {error.strerror}") from None
    lines = default_extract_lines(path, text)

    coefficients = {}
    for name, wanted in LINES.items():
        found = [words for words in lines if tuple(words[:3]) == wanted]
        if not found:
            raise LayoutError(f"{path}: the extract style has no line "
                              f"'{' '.join(wanted)} <value>'")
        words = found[0]
        try:
            value = float(words[3]) if len(words) == 4 else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or value <= 0:
            raise LayoutError(f"{path}: the line '{' '.join(wanted)} <value>' reads "
                              f"{' '.join(words)!r}, not one positive value in aF")
        coefficients[name] = value * ATTOFARAD
    return tuple(coefficients.items())


def plate_parasitics(mim, coefficients=None):
    """Capacitance in F of the top and the bottom plate to the substrate."""
    coefficients = coefficients if coefficients is not None else magic_coefficients()
    absent = [name for name in LINES if name not in coefficients]
    if absent:
        raise LayoutError(f"the coefficients lack {', '.join(absent)}")

    # Count only the edges of met4, which lies wholly over met3
    top = coefficients["met4_perimeter"] * 2 * (mim.w_um + mim.l_um)

    width, height = (size / 1000 for size in footprint_nm(mim))
    bottom = (coefficients["met3_area"] * width * height
              + coefficients["met3_perimeter"] * 2 * (width + height))
    return top, bottom

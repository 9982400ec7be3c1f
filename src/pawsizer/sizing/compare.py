"""Predicted cell areas against signoff's"""

import json
import math
from pathlib import Path

from .array import SizingError

TOLERANCE = 0.05


def signed_areas(report):
    """Every CELL.area_um2 figure of a signoff report.json."""
    report = Path(report)
    try:
        data = json.loads(report.read_text())
    except FileNotFoundError:
        raise SizingError(f"{report}: no such file; run signoff first") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SizingError(f"{report}: does not parse ({error})") from None
    figures = data.get("figures") if isinstance(data, dict) else None
    if not isinstance(figures, dict):
        raise SizingError(f"{report}: holds no figures")
    return {name[:-len(".area_um2")]: value for name, value in figures.items()
            if name.endswith(".area_um2")}


def compare(predicted, signed, tolerance=TOLERANCE):
    """Relative error of every predicted cell area; raise past the tolerance or when missing."""
    if not predicted:
        raise SizingError("no predicted cell areas to compare")
    errors = {}
    for cell, value in predicted.items():
        if cell not in signed:
            raise SizingError(f"signoff reports no area for {cell}")
        figure = signed[cell]
        if isinstance(figure, bool) or not isinstance(figure, (int, float)) \
                or not math.isfinite(figure) or figure <= 0:
            raise SizingError(f"signoff's area of {cell} is not a positive number: {figure!r}")
        errors[cell] = (value - figure) / figure
    worse = {cell: error for cell, error in errors.items() if abs(error) > tolerance}
    if worse:
        cell = max(worse, key=lambda name: abs(worse[name]))
        raise SizingError(f"area of {cell}: predicted {predicted[cell]:.2f} um2 against "
                          f"{signed[cell]:.2f} um2 from signoff, {errors[cell]:+.1%}, "
                          f"beyond {tolerance:.0%}")
    return errors

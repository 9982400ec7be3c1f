"""Sizing results read back"""

import json
from dataclasses import replace
from pathlib import Path

from ..cells import Mim, ParameterError, load_cells
from .array import SizingError


def load_sizing(path):
    """The JSON that `pawsizer size` wrote, with the fields the generators use checked."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"{path}: no such file; run `pawsizer size` first") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SizingError(f"{path}: does not parse ({error})") from None
    if not isinstance(data, dict):
        raise SizingError(f"{path}: does not hold a table")
    unit = data.get("unit")
    if not isinstance(unit, dict) or "w_um" not in unit or "l_um" not in unit:
        raise SizingError(f"{path}: lacks unit.w_um or unit.l_um")
    try:
        data["mim"] = Mim.from_um(unit["w_um"], unit["l_um"])
    except ParameterError as error:
        raise SizingError(f"{path}: {error}") from None
    return data


def sized_cells(spec, sizing_path):
    """The cells of a specification with the unit capacitor of its sizing."""
    data = load_sizing(sizing_path)
    if data.get("name") != spec.name:
        raise SizingError(f"{sizing_path}: holds the sizing of {data.get('name')!r}, "
                          f"not of {spec.name!r}")
    cells = load_cells(spec.cells)
    unit = data["mim"]
    cells.unitcap = unit
    cells.group_slice = replace(cells.group_slice, unit=unit)
    cells.source = str(spec.path)
    return cells

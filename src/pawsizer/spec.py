"""Specification files"""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0,
            "k": 1e3, "M": 1e6, "G": 1e9}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class SpecError(ValueError):
    """A specification file that cannot be used."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


@dataclass(frozen=True)
class ExtraDevice:
    kind: str
    finger_um: float
    length_um: float


@dataclass(frozen=True)
class DeviceSweep:
    edge: float
    hold: float
    extra: tuple


@dataclass(frozen=True)
class Spec:
    path: Path
    limits: Path
    cells: Path
    corners: tuple
    vdd: float
    vcm: float
    vrefp: float
    vrefm: float
    devices: DeviceSweep

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise SpecError(f"{self.limits}: no corner named {name!r}")


def quantity(text, unit, key, path):
    """Read a value such as '100 ps' in SI units, refusing any other unit."""
    if not isinstance(text, str):
        raise SpecError(f"{path}: {key} must be a string with a unit in {unit}, got {text!r}")
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([fpnumkMG]?)"
                         + re.escape(unit) + r"\s*", text)
    if not match:
        raise SpecError(f"{path}: {key} = {text!r} does not parse as a value in {unit}")
    value = float(match[1]) * PREFIXES[match[2]]
    if not math.isfinite(value):
        raise SpecError(f"{path}: {key} = {text!r} is not finite")
    return value


KEYS = {
    "": {"limits", "cells", "supply", "levels", "devices"},
    "supply.": {"vdd"},
    "levels.": {"vcm", "vrefp", "vrefm"},
    "devices.": {"edge", "hold", "extra"},
}


def _known(table, keys, path, where=""):
    if not isinstance(table, dict):
        raise SpecError(f"{path}: {where.rstrip('.') or 'the file'} is not a table")
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise SpecError(f"{path}: unknown key {where}{unknown[0]}")


def _get(table, key, path, where=""):
    if key not in table:
        raise SpecError(f"{path}: missing key {where}{key}")
    return table[key]


def _positive(value, key, path):
    if value <= 0:
        raise SpecError(f"{path}: {key} must be positive, got {value:g}")
    return value


def _toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise SpecError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: {error}") from None


def load_corners(path):
    """Read the corners of a limits file, which are the sizing corners."""
    data = _toml(path)
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise SpecError(f"{path}: no [[corner]] tables")
    corners = []
    for index, entry in enumerate(entries):
        where = f"corner[{index}]."
        name = _get(entry, "name", path, where)
        process = _get(entry, "process", path, where)
        if process not in PROCESSES:
            raise SpecError(f"{path}: {where}process {process!r} is not one of {PROCESSES}")
        vdd = _get(entry, "vdd", path, where)
        temp = _get(entry, "temp", path, where)
        for key, value in (("vdd", vdd), ("temp", temp)):
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise SpecError(f"{path}: {where}{key} must be a number, got {value!r}")
        res, cap = entry.get("res", "typ"), entry.get("cap", "typ")
        for key, value in (("res", res), ("cap", cap)):
            if value not in ("typ", "low", "high"):
                raise SpecError(f"{path}: {where}{key} {value!r} is not typ, low or high")
        corners.append(Corner(name, process, float(vdd), float(temp), res, cap))
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise SpecError(f"{path}: corner names repeat: {names}")
    return tuple(corners)


def _extra(entries, path):
    found = []
    if not isinstance(entries, list):
        raise SpecError(f"{path}: devices.extra must be a list of tables")
    for index, entry in enumerate(entries):
        where = f"devices.extra[{index}]."
        _known(entry, {"kind", "finger_um", "length_um"}, path, where)
        kind = _get(entry, "kind", path, where)
        if kind not in ("n", "p"):
            raise SpecError(f"{path}: {where}kind must be 'n' or 'p', got {kind!r}")
        values = []
        for key in ("finger_um", "length_um"):
            value = _get(entry, key, path, where)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise SpecError(f"{path}: {where}{key} must be a positive number, got {value!r}")
            values.append(float(value))
        found.append(ExtraDevice(kind, *values))
    return tuple(found)


def load_spec(path):
    """Read a specification file and the corners of the limits file that it names."""
    path = Path(path)
    data = _toml(path)
    folder = path.parent
    _known(data, KEYS[""], path)
    for section in ("supply", "levels", "devices"):
        _known(_get(data, section, path), KEYS[f"{section}."], path, f"{section}.")

    limits = folder / _get(data, "limits", path)
    cells = folder / _get(data, "cells", path)
    corners = load_corners(limits)

    supply = _get(data, "supply", path)
    vdd = _positive(quantity(_get(supply, "vdd", path, "supply."), "V", "supply.vdd", path),
                    "supply.vdd", path)
    levels = _get(data, "levels", path)
    volts = {key: quantity(_get(levels, key, path, "levels."), "V", f"levels.{key}", path)
             for key in ("vcm", "vrefp", "vrefm")}
    for key, value in volts.items():
        if not 0 <= value <= vdd:
            raise SpecError(f"{path}: levels.{key} = {value:g} V is outside the supply "
                            f"(0 to {vdd:g} V)")
    if not volts["vrefm"] < volts["vcm"] < volts["vrefp"]:
        raise SpecError(f"{path}: the levels must rise from vrefm through vcm to vrefp")

    # Hold every corner at the supply that the sweeps use
    for corner in corners:
        if not math.isclose(corner.vdd, vdd, rel_tol=1e-9):
            raise SpecError(f"{limits}: corner {corner.name} has vdd = {corner.vdd:g} V, "
                            f"but {path} gives supply.vdd = {vdd:g} V")

    devices = _get(data, "devices", path)
    edge = _positive(quantity(_get(devices, "edge", path, "devices."), "s", "devices.edge",
                              path), "devices.edge", path)
    hold = _positive(quantity(_get(devices, "hold", path, "devices."), "F", "devices.hold",
                              path), "devices.hold", path)
    sweep = DeviceSweep(edge, hold, _extra(devices.get("extra", []), path))

    return Spec(path=path, limits=limits, cells=cells, corners=corners, vdd=vdd,
                devices=sweep, **volts)

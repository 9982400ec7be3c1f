"""Specification files"""

import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .cells import GATE_LENGTH_NM, GRID_NM, ROLES, WIDTH_FLOOR_NM, Mos, ParameterError

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0,
            "k": 1e3, "M": 1e6, "G": 1e9}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PINS = ("vinp", "vinn", "vcm", "vrefp", "vrefm")

# Kits on this machine, by the name a specification uses and its folder under PDK_ROOT
KITS = {"sky130": "sky130A"}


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
class Row:
    """One row of a limits file."""

    name: str
    figure: str
    corners: tuple
    low: float = None
    high: float = None
    unit: str = ""
    stretch: bool = False
    samples: int = 0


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
class Phases:
    track: float
    reset_min: float
    reset_max: float
    hold: float
    msb: float
    bit: float


@dataclass(frozen=True)
class Tones:
    amplitude: float
    samples: int
    startup: int
    bins: tuple


@dataclass(frozen=True)
class Package:
    """Source resistance, bond wire and pin capacitance of one pin."""

    source: float
    wire: float
    inductance: float
    pin: float


@dataclass(frozen=True)
class Capacitor:
    min_side_um: float
    mismatch_um: float
    sigma: float
    bridge_lsb: float


@dataclass(frozen=True)
class Drivers:
    n_um: float
    p_um: float
    fanout: float
    turn_on: float


@dataclass(frozen=True)
class Margins:
    """Part of each limit that the sizing keeps free."""

    noise: float
    settling: float
    leak: float
    thd: float
    msb: float


@dataclass(frozen=True)
class AreaBudget:
    arrays: float
    switches: float
    guard_ring: float
    margin: float

    @property
    def total(self):
        return self.arrays + self.switches + self.guard_ring + self.margin


@dataclass(frozen=True)
class Spec:
    path: Path
    name: str
    kit: str
    limits: Path
    corners: tuple
    rows: tuple
    bits: int
    rate: float
    vdd: float
    vcm: float
    vrefp: float
    vrefm: float
    phases: Phases
    tones: Tones
    package: dict
    margins: Margins
    peak_input: float
    fingers: dict
    capacitor: Capacitor
    drivers: Drivers
    area: AreaBudget
    split: bool
    devices: DeviceSweep

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise SpecError(f"{self.limits}: no corner named {name!r}")

    def row(self, figure):
        """The binding row of a figure, or None when the limits file has none."""
        rows = [row for row in self.rows if row.figure == figure and not row.stretch
                and not row.samples]
        if len(rows) > 1:
            raise SpecError(f"{self.limits}: more than one row judges {figure}")
        return rows[0] if rows else None

    @property
    def noise_margin(self):
        return self.margins.noise

    @property
    def full_scale(self):
        """Differential full scale, peak to peak."""
        return 2 * (self.vrefp - self.vrefm)

    @property
    def lsb(self):
        return self.full_scale / 2 ** self.bits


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
    "": {"name", "kit", "limits", "own", "converter", "supply", "levels", "phases", "tones",
         "package", "margins", "settling", "fingers", "capacitor", "drivers", "area", "options",
         "devices"},
    "converter.": {"bits", "rate"},
    "supply.": {"vdd"},
    "levels.": {"vcm", "vrefp", "vrefm"},
    "phases.": {"track", "reset_min", "reset_max", "hold", "msb", "bit"},
    "tones.": {"amplitude", "samples", "startup", "bins"},
    "package.": set(PINS),
    "margins.": {"noise", "settling", "leak", "thd", "msb"},
    "settling.": {"peak"},
    "fingers.": set(ROLES),
    "capacitor.": {"min_side", "mismatch", "sigma", "bridge_lsb"},
    "drivers.": {"n", "p", "fanout", "turn_on"},
    "area.": {"arrays", "switches", "guard_ring", "margin"},
    "options.": {"split"},
    "devices.": {"edge", "hold", "extra"},
}
PIN_KEYS = {"source": "ohm", "wire": "ohm", "inductance": "H", "pin": "F"}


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


def _number(table, key, path, where, low=None, high=None, whole=False):
    """A plain number, with its bounds checked."""
    value = _get(table, key, path, where)
    kinds = int if whole else (int, float)
    if isinstance(value, bool) or not isinstance(value, kinds):
        kind = "a whole number" if whole else "a number"
        raise SpecError(f"{path}: {where}{key} must be {kind}, got {value!r}")
    if not math.isfinite(value):
        raise SpecError(f"{path}: {where}{key} is not finite")
    if low is not None and value < low or high is not None and value > high:
        raise SpecError(f"{path}: {where}{key} = {value:g} is outside {low:g} to {high:g}")
    return value


def _measure(table, key, unit, path, where):
    """A positive quantity with a unit."""
    full = f"{where}{key}"
    return _positive(quantity(_get(table, key, path, where), unit, full, path), full, path)


def _toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise SpecError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: {error}") from None


def load_corners(path, data=None):
    """Read the corners of a limits file, which are the sizing corners."""
    data = _toml(path) if data is None else data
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


def load_rows(path, corners, data=None):
    """Read the [[spec]] rows of a limits file, each with the corners it holds at."""
    data = _toml(path) if data is None else data
    entries = data.get("spec")
    if not isinstance(entries, list) or not entries:
        raise SpecError(f"{path}: no [[spec]] rows")
    names = [corner.name for corner in corners]
    rows = []
    for index, entry in enumerate(entries):
        where = f"spec[{index}]."
        name = _get(entry, "name", path, where)
        figure = _get(entry, "figure", path, where)
        if not isinstance(figure, str) or "." not in figure:
            raise SpecError(f"{path}: {where}figure {figure!r} is not BENCH.NAME")
        bounds = {}
        for key in ("min", "max"):
            if key in entry:
                bounds[key] = float(_number(entry, key, path, where))
        if not bounds:
            raise SpecError(f"{path}: row {name} has neither min nor max")
        chosen = entry.get("corners", names)
        if not isinstance(chosen, list) or not chosen or any(c not in names for c in chosen):
            raise SpecError(f"{path}: row {name} names corners {chosen!r}, not among {names}")
        stretch = entry.get("stretch", False)
        samples = entry.get("samples", 0)
        if not isinstance(stretch, bool):
            raise SpecError(f"{path}: row {name}: stretch must be true or false")
        if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
            raise SpecError(f"{path}: row {name}: samples must be a whole number")
        rows.append(Row(name, figure, tuple(chosen), bounds.get("min"), bounds.get("max"),
                        str(entry.get("unit", "")), stretch, samples))
    if len({row.name for row in rows}) != len(rows):
        raise SpecError(f"{path}: row names repeat")
    return tuple(rows)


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


def _fingers(table, path):
    """One finger of every drawn device class, by role."""
    fingers = {}
    for role, kind in ROLES.items():
        where = f"fingers.{role}."
        entry = _get(table, role, path, "fingers.")
        _known(entry, {"width", "length"}, path, where)
        width = _measure(entry, "width", "m", path, where)
        length = (_measure(entry, "length", "m", path, where) if "length" in entry
                  else GATE_LENGTH_NM * 1e-9)
        sizes = {}
        for key, value in (("width", width), ("length", length)):
            nm = value * 1e9
            sizes[key] = round(nm / GRID_NM) * GRID_NM
            if abs(nm - sizes[key]) > 1e-6:
                raise SpecError(f"{path}: {where}{key} = {value * 1e6:g} um is off the "
                                f"{GRID_NM} nm grid")
        if sizes["width"] < WIDTH_FLOOR_NM:
            raise SpecError(f"{path}: {where}width = {width * 1e6:g} um is under the "
                            f"{WIDTH_FLOOR_NM / 1000:g} um floor")
        try:
            fingers[role] = Mos(kind, 1, sizes["width"], sizes["length"])
        except ParameterError as error:
            raise SpecError(f"{path}: {where.rstrip('.')}: {error}") from None
    return fingers


def _kit(name, path):
    if name not in KITS:
        raise SpecError(f"{path}: kit {name!r} is not on this machine "
                        f"(known: {', '.join(sorted(KITS))})")
    root = os.environ.get("PDK_ROOT")
    if root and not (Path(root) / KITS[name]).is_dir():
        raise SpecError(f"{path}: kit {name!r} is not under PDK_ROOT={root}")
    return name


def _phases(table, path):
    where = "phases."
    times = {key: _measure(table, key, "s", path, where) for key in KEYS["phases."]}
    if times["reset_min"] > times["reset_max"]:
        raise SpecError(f"{path}: phases.reset_min is longer than phases.reset_max")
    if times["reset_max"] >= times["track"]:
        raise SpecError(f"{path}: phases.reset_max must be shorter than phases.track")
    return Phases(**times)


def _tones(table, path):
    where = "tones."
    amplitude = _measure(table, "amplitude", "V", path, where)
    samples = _number(table, "samples", path, where, 4, 1 << 16, whole=True)
    startup = _number(table, "startup", path, where, 0, 1 << 16, whole=True)
    bins = _get(table, "bins", path, where)
    if (not isinstance(bins, list) or not bins
            or any(isinstance(b, bool) or not isinstance(b, int) for b in bins)):
        raise SpecError(f"{path}: tones.bins must be a list of whole numbers")
    for tone in bins:
        if not 0 < tone < samples / 2 or math.gcd(tone, samples) != 1:
            raise SpecError(f"{path}: tones.bins holds {tone}, which is not coherent "
                            f"(prime to {samples} and below {samples // 2})")
    return Tones(amplitude, samples, startup, tuple(bins))


def _package(table, path):
    pins = {}
    for pin in PINS:
        where = f"package.{pin}."
        entry = _get(table, pin, path, "package.")
        _known(entry, PIN_KEYS, path, where)
        pins[pin] = Package(**{key: _measure(entry, key, unit, path, where)
                               for key, unit in PIN_KEYS.items()})
    return pins


def load_spec(path):
    """Read a specification file and the corners and rows of the limits file that it names."""
    path = Path(path)
    data = _toml(path)
    folder = path.parent
    _known(data, KEYS[""], path)
    for section in ("converter", "supply", "levels", "phases", "tones", "package", "margins",
                    "settling", "fingers", "capacitor", "drivers", "area", "options", "devices"):
        _known(_get(data, section, path), KEYS[f"{section}."], path, f"{section}.")

    name = _get(data, "name", path)
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", name):
        raise SpecError(f"{path}: name {name!r} is not a cell name")
    kit = _kit(_get(data, "kit", path), path)
    limits = folder / _get(data, "limits", path)
    limits_data = _toml(limits)
    if limits_data.get("kit") != kit:
        raise SpecError(f"{limits}: kit {limits_data.get('kit')!r} differs from {path}'s "
                        f"kit {kit!r}")
    corners = load_corners(limits, limits_data)
    rows = load_rows(limits, corners, limits_data)

    # Add the project's own rows, which bind like the limits
    if "own" in data:
        own = folder / data["own"]
        rows += load_rows(own, corners)
        names = [row.name for row in rows]
        if len(set(names)) != len(names):
            raise SpecError(f"{own}: a row repeats one of {limits}")

    converter = _get(data, "converter", path)
    bits = _number(converter, "bits", path, "converter.", 4, 16, whole=True)
    rate = _measure(converter, "rate", "Hz", path, "converter.")

    supply = _get(data, "supply", path)
    vdd = _measure(supply, "vdd", "V", path, "supply.")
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

    phases = _phases(data["phases"], path)
    busy = phases.track + phases.hold + phases.msb + (bits - 1) * phases.bit
    if busy > 1 / rate * (1 + 1e-9):
        raise SpecError(f"{path}: the phases take {busy * 1e9:g} ns, longer than the "
                        f"conversion period of {1e9 / rate:g} ns")
    tones = _tones(data["tones"], path)
    if tones.amplitude > 2 * (volts["vrefp"] - volts["vrefm"]):
        raise SpecError(f"{path}: tones.amplitude is beyond the full scale")

    margins = Margins(**{key: float(_number(data["margins"], key, path, "margins.", 0, 0.9))
                         for key in ("noise", "settling", "leak", "thd", "msb")})

    # Keep the peak of the input gate's on-resistance inside the differential full scale
    peak = quantity(_get(data["settling"], "peak", path, "settling."), "V", "settling.peak",
                    path)
    span = volts["vrefp"] - volts["vrefm"]
    if abs(peak) > span * (1 + 1e-9):
        raise SpecError(f"{path}: settling.peak = {peak:g} V is beyond the differential "
                        f"full scale of +/-{span:g} V")

    table = data["capacitor"]
    capacitor = Capacitor(
        min_side_um=round(_measure(table, "min_side", "m", path, "capacitor.") * 1e6, 6),
        mismatch_um=_number(table, "mismatch", path, "capacitor.", 1e-6, 1.0),
        sigma=_number(table, "sigma", path, "capacitor.", 1e-6, 1.0),
        bridge_lsb=_number(table, "bridge_lsb", path, "capacitor.", 1e-3, 10.0))

    table = data["drivers"]
    drivers = Drivers(n_um=round(_measure(table, "n", "m", path, "drivers.") * 1e6, 6),
                      p_um=round(_measure(table, "p", "m", path, "drivers.") * 1e6, 6),
                      fanout=_number(table, "fanout", path, "drivers.", 1.5, 10.0),
                      turn_on=_measure(table, "turn_on", "s", path, "drivers."))

    area = AreaBudget(**{key: _measure(data["area"], key, "um2", path, "area.")
                         for key in KEYS["area."]})

    split = _get(data["options"], "split", path, "options.")
    if not isinstance(split, bool):
        raise SpecError(f"{path}: options.split must be true or false")

    devices = data["devices"]
    edge = _measure(devices, "edge", "s", path, "devices.")
    hold = _measure(devices, "hold", "F", path, "devices.")
    sweep = DeviceSweep(edge, hold, _extra(devices.get("extra", []), path))

    return Spec(path=path, name=name, kit=kit, limits=limits, corners=corners,
                rows=rows, bits=bits, rate=rate, vdd=vdd, phases=phases, tones=tones,
                package=_package(data["package"], path), margins=margins, peak_input=peak,
                fingers=_fingers(data["fingers"], path), capacitor=capacitor,
                drivers=drivers, area=area, split=split, devices=sweep, **volts)

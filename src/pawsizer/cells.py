"""Cell parameters shared by the netlist and layout generators."""

from dataclasses import dataclass, field
import math
import tomllib
from pathlib import Path

GRID_NM = 5
GATE_LENGTH_NM = 150
MAX_GATE_LENGTH_NM = 10000
WIDTH_FLOOR_NM = 420
MAX_FINGERS = 400

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# Drawn switch roles and their kinds, and the minimum inverter of every driver
ROLES = {"m1_n": "n", "m1_p": "p", "m2": "n", "m3": "p", "m4_n": "n", "m4_p": "p",
         "m5": "p", "m6": "n"}
INVERTER_ROLES = {"inverter_n": "n", "inverter_p": "p"}


class ParameterError(ValueError):
    """A cell parameter that the generators refuse."""


def to_nm(value, name):
    """Return a length given in um as whole nm on the manufacturing grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name}: expected a length in um, got {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise ParameterError(f"{name}: length must be positive and finite, got {value!r}")
    nm = value * 1000.0
    steps = round(nm / GRID_NM)
    if abs(nm - steps * GRID_NM) > 1e-6:
        raise ParameterError(
            f"{name}: {value} um is off the {GRID_NM} nm manufacturing grid")
    return steps * GRID_NM


def count(value, name, low=1, high=MAX_FINGERS):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParameterError(f"{name}: expected a whole number, got {value!r}")
    if not low <= value <= high:
        raise ParameterError(f"{name}: {value} is outside {low} to {high}")
    return value


@dataclass(frozen=True)
class Mos:
    """A switch drawn as equal fingers of one width and one gate length."""

    kind: str
    fingers: int
    finger_nm: int
    length_nm: int = GATE_LENGTH_NM

    def __post_init__(self):
        if self.kind not in ("n", "p"):
            raise ParameterError(f"device kind must be 'n' or 'p', got {self.kind!r}")
        count(self.fingers, "fingers")
        if self.finger_nm % GRID_NM:
            raise ParameterError(
                f"finger width {self.finger_nm} nm is off the {GRID_NM} nm grid")
        if self.finger_nm < WIDTH_FLOOR_NM:
            raise ParameterError(
                f"finger width {self.finger_nm / 1000:g} um is under the "
                f"{WIDTH_FLOOR_NM / 1000:g} um floor")
        length = self.length_nm
        if isinstance(length, bool) or not isinstance(length, int):
            raise ParameterError(f"gate length: expected whole nm, got {length!r}")
        if length % GRID_NM:
            raise ParameterError(f"gate length {length} nm is off the {GRID_NM} nm grid")
        if not GATE_LENGTH_NM <= length <= MAX_GATE_LENGTH_NM:
            raise ParameterError(
                f"gate length {length / 1000:g} um is outside "
                f"{GATE_LENGTH_NM / 1000:g} to {MAX_GATE_LENGTH_NM / 1000:g} um")

    @classmethod
    def from_um(cls, kind, fingers, finger_um, name="device", length_um=0.15):
        return cls(kind, count(fingers, f"{name}.fingers"),
                   to_nm(finger_um, f"{name}.finger_um"),
                   to_nm(length_um, f"{name}.length_um"))

    @property
    def model(self):
        return NFET if self.kind == "n" else PFET

    @property
    def finger_um(self):
        return self.finger_nm / 1000.0

    @property
    def length_um(self):
        return self.length_nm / 1000.0

    @property
    def width_um(self):
        return self.fingers * self.finger_nm / 1000.0


@dataclass(frozen=True)
class Mim:
    """One MiM unit capacitor drawn from its layers."""

    w_nm: int
    l_nm: int

    def __post_init__(self):
        for name, value in (("w", self.w_nm), ("l", self.l_nm)):
            if value % GRID_NM:
                raise ParameterError(f"MiM {name} {value} nm is off the grid")
            if not 2000 <= value <= 30000:
                raise ParameterError(
                    f"MiM {name} {value / 1000:g} um is outside 2 to 30 um")

    @classmethod
    def from_um(cls, w_um, l_um, name="unitcap"):
        return cls(to_nm(w_um, f"{name}.w_um"), to_nm(l_um, f"{name}.l_um"))

    @property
    def w_um(self):
        return self.w_nm / 1000.0

    @property
    def l_um(self):
        return self.l_nm / 1000.0


@dataclass(frozen=True)
class Inverter:
    n: Mos
    p: Mos


@dataclass(frozen=True)
class Tgate:
    n: Mos
    p: Mos


@dataclass(frozen=True)
class GroupSlice:
    """One DAC group on one side: M2/M3, M4, M5, M6, drivers, two units."""

    m23: Tgate
    m4: Tgate
    m5: Mos
    m6: Mos
    driver: Inverter
    unit: Mim
    units: int = 2


@dataclass
class CellSet:
    unitcap: Mim
    tgate: Tgate
    m1gate: Tgate
    nswitch: Mos
    pswitch: Mos
    inverter: Inverter
    group_slice: GroupSlice
    source: str = field(default="")

    def names(self):
        return ["unitcap", "tgate", "m1gate", "nswitch", "pswitch", "inverter", "group_slice"]


def _mos(table, key, kind, path):
    if key not in table:
        raise ParameterError(f"{path}: no [{key}] table")
    try:
        entry = table[key]
        fingers, finger_um = entry["fingers"], entry["finger_um"]
        length_um = entry.get("length_um", GATE_LENGTH_NM / 1000)
        return Mos.from_um(kind, fingers, finger_um, key, length_um)
    except KeyError as missing:
        raise ParameterError(f"{path}: [{key}] lacks {missing}") from None
    except TypeError:
        raise ParameterError(f"{path}: [{key}] is not a table") from None


def load_cells(path):
    """Read the first-cut cell sizes from a TOML file."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ParameterError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(f"{path}: {error}") from None

    try:
        unit = Mim.from_um(data["unitcap"]["w_um"], data["unitcap"]["l_um"])
    except KeyError as missing:
        raise ParameterError(f"{path}: [unitcap] lacks {missing}") from None

    tgate = Tgate(_mos(data, "tgate_n", "n", path), _mos(data, "tgate_p", "p", path))
    inverter = Inverter(_mos(data, "inverter_n", "n", path),
                        _mos(data, "inverter_p", "p", path))
    m23 = Tgate(_mos(data, "m2", "n", path), _mos(data, "m3", "p", path))
    m4 = Tgate(_mos(data, "m4_n", "n", path), _mos(data, "m4_p", "p", path))
    group = GroupSlice(m23=m23, m4=m4,
                       m5=_mos(data, "m5", "p", path),
                       m6=_mos(data, "m6", "n", path),
                       driver=inverter, unit=unit)
    m1gate = Tgate(_mos(data, "m1_n", "n", path), _mos(data, "m1_p", "p", path))
    return CellSet(unitcap=unit, tgate=tgate, m1gate=m1gate,
                   nswitch=_mos(data, "nswitch", "n", path),
                   pswitch=_mos(data, "pswitch", "p", path),
                   inverter=inverter, group_slice=group, source=str(path))

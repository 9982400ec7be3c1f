"""Sizing results read back"""

import json
from pathlib import Path

from ..cells import (INVERTER_ROLES, ROLES, WIDTH_FLOOR_NM, CellSet, GroupSlice, Inverter, Mim,
                     Mos, ParameterError, Tgate)
from ..devices.classes import drawn_devices
from .array import SizingError

DEVICE_FIELDS = ("kind", "fingers", "finger_um", "length_um")
SHARED_ROLES = ("m1_n", "m1_p", "inverter_n", "inverter_p")
GROUP_ROLES = ("m2", "m3", "m4_n", "m4_p", "m5", "m6")

# The LSB groups stay on vcm during track, so they have no input gate
LSB_ROLES = ("m4_n", "m4_p", "m5", "m6")
GROUP_FIELDS = ("group", "node", "units", "devices")
NODES = ("top", "lsb")
KINDS = {**ROLES, **INVERTER_ROLES}
SLICE_UNITS = 2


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


def _fields(entry, fields, where, path):
    """Refuse an entry that is not a table or whose fields differ from the ones given."""
    if not isinstance(entry, dict):
        raise SizingError(f"{path}: {where} is not a table")
    missing = [name for name in fields if name not in entry]
    if missing:
        raise SizingError(f"{path}: {where} lacks {missing[0]}")
    unknown = sorted(set(entry) - set(fields))
    if unknown:
        raise SizingError(f"{path}: {where} has the unknown field {unknown[0]}")


def _device(entry, role, where, drawn, path):
    """One sized device, of its role's class in the specification or at the floor."""
    _fields(entry, DEVICE_FIELDS, where, path)
    kind = KINDS[role]
    if entry["kind"] != kind:
        raise SizingError(f"{path}: {where}.kind is {entry['kind']!r}, but {role} is "
                          f"{kind!r}")
    try:
        mos = Mos.from_um(kind, entry["fingers"], entry["finger_um"], where, entry["length_um"])
    except ParameterError as error:
        text = str(error)
        if not text.startswith(where):
            text = f"{where}: {text}"
        raise SizingError(f"{path}: {text}") from None

    # Hold the finger to the class that the device data were swept at
    finger = drawn[role]
    if mos.length_nm != finger.length_nm:
        raise SizingError(f"{path}: {where}.length_um is {mos.length_um:g}, but the "
                          f"specification draws {role} at {finger.length_um:g} um")
    if mos.finger_nm not in (finger.finger_nm, WIDTH_FLOOR_NM):
        raise SizingError(f"{path}: {where}.finger_um is {mos.finger_um:g}, neither the "
                          f"specification's {finger.finger_um:g} um finger of {role} nor the "
                          f"{WIDTH_FLOOR_NM / 1000:g} um floor")
    return mos


def _devices(table, roles, where, drawn, path):
    _fields(table, roles, where, path)
    return {role: _device(table[role], role, f"{where}.{role}", drawn, path) for role in roles}


def _whole(value, where, low, path):
    if isinstance(value, bool) or not isinstance(value, int) or value < low:
        raise SizingError(f"{path}: {where} must be a whole number of at least {low}, "
                          f"got {value!r}")
    return value


def _groups(entries, drawn, path):
    """Every group with its node, unit count and devices."""
    if not isinstance(entries, list) or not entries:
        raise SizingError(f"{path}: groups must be a list of groups")
    groups = []
    for index, entry in enumerate(entries):
        where = f"groups[{index}]"
        if not isinstance(entry, dict):
            raise SizingError(f"{path}: {where} is not a table")
        missing = [name for name in GROUP_FIELDS if name not in entry]
        if missing:
            raise SizingError(f"{path}: {where} lacks {missing[0]}")
        if entry["node"] not in NODES:
            raise SizingError(f"{path}: {where}.node is {entry['node']!r}, not one of {NODES}")
        _whole(entry["group"], f"{where}.group", 0, path)
        units = _whole(entry["units"], f"{where}.units", 1, path)
        roles = GROUP_ROLES if entry["node"] == "top" else LSB_ROLES
        devices = _devices(entry["devices"], roles, f"{where}.devices", drawn, path)
        groups.append((entry["group"], entry["node"], units, devices))
    return groups


def _only(groups, what, path):
    if not groups:
        raise SizingError(f"{path}: groups holds no {what}")
    if len(groups) > 1:
        numbers = ", ".join(str(group[0]) for group in groups)
        raise SizingError(f"{path}: groups holds more than one {what} (groups {numbers})")
    return groups[0]


def sized_cells(spec, sizing_path):
    """Every cell of a specification, drawn with the devices and the unit of its sizing."""
    data = load_sizing(sizing_path)
    if data.get("name") != spec.name:
        raise SizingError(f"{sizing_path}: holds the sizing of {data.get('name')!r}, "
                          f"not of {spec.name!r}")
    drawn = drawn_devices(spec)
    if "devices" not in data:
        raise SizingError(f"{sizing_path}: lacks devices")
    shared = _devices(data["devices"], SHARED_ROLES, "devices", drawn, sizing_path)
    groups = _groups(data.get("groups"), drawn, sizing_path)

    # Take the MSB group and the 2-unit group of the MSB sub-array
    top = [group for group in groups if group[1] == "top"]
    most = max((group[2] for group in top), default=None)
    _, _, _, msb = _only([group for group in top if group[2] == most],
                         "MSB group (node 'top' with the most units)", sizing_path)
    _, _, _, small = _only([group for group in top if group[2] == SLICE_UNITS],
                           f"{SLICE_UNITS}-unit group in the MSB sub-array", sizing_path)

    unit = data["mim"]
    inverter = Inverter(shared["inverter_n"], shared["inverter_p"])
    group = GroupSlice(m23=Tgate(small["m2"], small["m3"]), m4=Tgate(small["m4_n"], small["m4_p"]),
                       m5=small["m5"], m6=small["m6"], driver=inverter, unit=unit,
                       units=SLICE_UNITS)
    return CellSet(unitcap=unit, tgate=Tgate(msb["m2"], msb["m3"]),
                   m1gate=Tgate(shared["m1_n"], shared["m1_p"]), nswitch=msb["m6"],
                   pswitch=msb["m5"], inverter=inverter, group_slice=group,
                   source=str(sizing_path))

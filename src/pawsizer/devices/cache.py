"""Cache of device tables, one file per corner and device class"""

import hashlib
import json
import os
from dataclasses import asdict
from pathlib import Path

from .tables import DeviceData, DeviceDataError

FORMAT = 1
PACKAGE = Path(__file__).resolve().parent.parent

# Code that makes the tables: a change in any of these files rebuilds them. The key holds
# the values of the spec, the device geometry and the model name, so the files that give
# them are left out.
CODE_FILES = [
    *(PACKAGE / "devices" / name for name in
      ("characterise.py", "classes.py", "kit.py", "sweeps.py", "tables.py")),
    PACKAGE / "ngspice.py",
    PACKAGE / "templates" / "devices_static.sp.j2",
    PACKAGE / "templates" / "devices_charge.sp.j2",
]

# Modules of the package that read the tables, key them or keep data of their own
OUTSIDE = ("__init__.py", "cache.py", "lookup.py", "mim.py", "modelsets.py", "plots.py",
           "resistance.py")


def code_digest(files=None):
    """SHA-256 over the device code."""
    digest = hashlib.sha256()
    for path in files or CODE_FILES:
        path = Path(path)
        if not path.is_file():
            raise DeviceDataError(f"device code file is missing: {path}")
        digest.update(path.name.encode() + b"\0")
        digest.update(hashlib.sha256(path.read_bytes()).digest())
    return digest.hexdigest()


def table_key(corner, item, sweep, vdd, levels, code, models, ngspice):
    return {
        "format": FORMAT,
        "corner": asdict(corner),
        "device": item.model,
        "finger_um": item.finger_um,
        "length_um": item.length_um,
        "diffusion": list(item.diffusion()),
        "sweep": {**sweep.key(), "vdd": vdd, "levels": levels},
        "code": code,
        "models": models,
        "ngspice": ngspice,
    }


def table_path(root, corner, item):
    return Path(root) / corner.name / f"{item.name}.json"


def load(path, key, field="tables", parse=DeviceData.from_dict):
    """Return the cached data, or None and the reason when they must be rebuilt.

    A file that does not parse or lacks a field is an error, never a rebuild,
    so that garbled data are seen. field names the entry that parse reads.
    """
    path = Path(path)
    if not path.exists():
        return None, "missing"
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DeviceDataError(f"{path}: does not parse ({error}); delete it to rebuild") from None
    if not isinstance(data, dict):
        raise DeviceDataError(f"{path}: does not hold a table; delete it to rebuild")
    for name in ("key", field):
        if name not in data:
            raise DeviceDataError(f"{path}: lacks the field {name!r}; delete it to rebuild")
    if not isinstance(data["key"], dict):
        raise DeviceDataError(f"{path}: the field 'key' is not a table; delete it to rebuild")
    changed = sorted(name for name in set(key) | set(data["key"])
                     if key.get(name) != data["key"].get(name))
    if changed:
        return None, f"stale ({', '.join(changed)})"
    try:
        return parse(data[field]), "cached"
    except DeviceDataError as error:
        raise DeviceDataError(f"{path}: {error}; delete it to rebuild") from None


def store(path, key, tables, field="tables"):
    """Write a cache file whole, through a temporary file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text(json.dumps({"key": key, field: tables.to_dict()}))
    os.replace(temporary, path)

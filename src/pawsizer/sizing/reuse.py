"""Sizings kept from an earlier run"""

import json
import math
from pathlib import Path

from .array import SizingError
from .engine import (START, cell_areas, corner_loads, row_figures, size, size_array,
                     size_drivers, slice_bank)
from .key import changes, content, short, sizing_key
from .report import markdown, to_dict
from .switches import Bound, Counts, Models

# Fields that hold a command, a path or a commit, which a rebuilt sizing need not repeat
UNCHECKED = ("key", "generated", "commit", "spec", "limits")

# Key of each bound in the searches, where it differs from the device it names
BOUND_KEYS = {"m1, m1l, reset": "m1"}


def kept(spec, path, key):
    """The sizing JSON at path when its stored key is the given one, else None and why not.

    A file that is missing, does not parse, has no key, a garbled or another key, or
    figures that differ from those its key was written with is never kept.
    """
    path = Path(path)
    if not path.exists():
        return None, f"{path} does not exist"
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError):
        return None, f"{path} does not parse"
    if not isinstance(data, dict):
        return None, f"{path} does not hold a table"
    if "key" not in data:
        return None, f"{path} holds no key"
    reason = changes(data["key"], key)
    if reason:
        return None, f"{path}: {reason}"
    if data["key"].get("content") != content(data):
        return None, f"{path}: its figures differ from those its key was written with"
    if data.get("name") != spec.name:
        return None, f"{path} holds the sizing of {data.get('name')!r}"
    try:
        markdown(data)
    except (KeyError, IndexError, TypeError, ValueError, AttributeError) as error:
        return None, f"{path}: its report cannot be written ({type(error).__name__}: {error})"
    return data, ""


def saved_counts(data):
    """Finger counts of M1 and of the MSB group, and the reset, of a sizing JSON."""
    try:
        shared, msb = data["devices"], data["groups"][0]["devices"]
        return Counts(shared["m1_n"]["fingers"], shared["m1_p"]["fingers"],
                      msb["m2"]["fingers"], msb["m3"]["fingers"], msb["m4_n"]["fingers"],
                      msb["m5"]["fingers"], msb["m6"]["fingers"], data["reset_s"])
    except (KeyError, IndexError, TypeError) as error:
        raise SizingError(f"the sizing lacks a finger count or the reset ({error!r})") from None


def _first_difference(saved, found, where=""):
    if isinstance(saved, dict) and isinstance(found, dict):
        for name in sorted(set(saved) | set(found)):
            if name not in saved or name not in found:
                return f"{where}.{name}"
            difference = _first_difference(saved[name], found[name], f"{where}.{name}")
            if difference:
                return difference
        return ""
    if isinstance(saved, list) and isinstance(found, list) and len(saved) == len(found):
        for index, (first, second) in enumerate(zip(saved, found)):
            difference = _first_difference(first, second, f"{where}[{index}]")
            if difference:
                return difference
        return ""
    if isinstance(saved, float) and isinstance(found, float) and math.isnan(saved) \
            and math.isnan(found):
        return ""
    return "" if saved == found and type(saved) is type(found) else where or "."


def rebuild(spec, devices, mim, data):
    """The Sizing of a sizing JSON, with its models and counts, without the searches.

    The array is sized again from the junctions of the saved M1, or of the first guess
    where the engine kept the array of its first round, and the predicted figures are
    read from the JSON. Every other field of the JSON must come out of the rebuilt
    sizing exactly, or the rebuild is refused.
    """
    counts = saved_counts(data)
    saved = {name: value for name, value in data.items() if name not in UNCHECKED}
    differences = []
    for junctions, label in ((counts, "the saved M1"), (START, "the first guess")):
        sizing = size_array(spec, corner_loads(spec, devices, mim, junctions), lambda line: None)
        models = Models(spec, devices, sizing.array)
        sizing.counts, sizing.models = counts, models
        try:
            sizing.bounds = {BOUND_KEYS.get(item["device"], item["device"]):
                             Bound(item["device"], item["constraint"], item["corner"],
                                   item["fingers"]) for item in data["bounds"]}
            sizing.predicted = data["predicted"]
            sizing.drivers = size_drivers(spec, devices, models.devices_of(counts))
            sizing.cells = cell_areas(spec, sizing)
            sizing.bank = slice_bank(spec, sizing)
            sizing.rows = row_figures(spec, sizing)
            found = to_dict(sizing, data.get("generated"), data.get("commit"))
        except (KeyError, IndexError, TypeError) as error:
            raise SizingError(f"the sizing cannot be read back ({error!r})") from None
        found = {name: value for name, value in json.loads(json.dumps(found)).items()
                 if name not in UNCHECKED}
        difference = _first_difference(saved, found)
        if not difference:
            return sizing
        differences.append(f"{difference.lstrip('.')} with the junctions of {label}")
    raise SizingError(f"the rebuilt sizing differs from the saved one in "
                      f"{' and in '.join(differences)}")


def current(spec, devices, mim, progress=print, jobs=1):
    """The sizing in build/sizing rebuilt when its key is current, else sized afresh."""
    path = Path(devices.build) / "sizing" / f"{spec.name}.json"
    key = sizing_key(spec, devices)
    data, reason = kept(spec, path, key)
    if data is not None:
        try:
            sizing = rebuild(spec, devices, mim, data)
        except SizingError as error:
            reason = f"{path}: {error}"
        else:
            progress(f"sizing: {spec.name}: rebuilt from {path}, its key {short(key)} is "
                     f"current")
            return sizing
    progress(f"sizing: {spec.name}: sizing afresh, because {reason}")
    return size(spec, devices, mim, progress=progress, jobs=jobs)

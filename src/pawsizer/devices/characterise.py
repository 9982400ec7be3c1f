"""Device characterisation at every corner"""

import time
from collections import defaultdict
from pathlib import Path

from .. import ngspice
from . import cache, kit, sweeps
from .classes import device_classes, drawn_devices
from .lookup import Devices
from .tables import DeviceDataError


def table_keys(spec, classes, corners, version, library=None):
    """Cache key of every table by corner and class name, and the model cards of each corner."""
    sweep = sweeps.Sweep.from_spec(spec)
    levels = sweeps.levels_of(spec)
    code = cache.code_digest()
    keys, cards = {}, {}
    for corner in corners:
        cards[corner.name] = kit.corner_cards(corner, library)
        models = kit.models_digest(cards[corner.name])
        for item in classes:
            keys[(corner.name, item.name)] = cache.table_key(
                corner, item, sweep, spec.vdd, levels, code, models, version)
    return keys, cards


def characterise(spec, build="build", jobs=None, progress=print, library=None,
                 classes=None, corners=None, runner=ngspice.run_all):
    """Build or read the device tables of a specification.

    classes and corners narrow the work (for tests); library replaces the
    kit's model library.
    """
    start = time.monotonic()
    root = Path(build) / "devices"
    classes = list(classes or device_classes(spec, spec.devices.extra))
    corners = list(corners or spec.corners)
    sweep = sweeps.Sweep.from_spec(spec)
    levels = sweeps.levels_of(spec)
    version = ngspice.version()
    progress(f"devices: {len(classes)} classes at {len(corners)} corners, {version}")
    keys, cards = table_keys(spec, classes, corners, version, library)

    # Read what the cache holds
    tables, missing = {}, defaultdict(list)
    for corner in corners:
        reasons = defaultdict(int)
        for item in classes:
            key = keys[(corner.name, item.name)]
            data, reason = cache.load(cache.table_path(root, corner, item), key)
            reasons[reason.split(" ")[0]] += 1
            if data is None:
                missing[corner.name].append((item, key, reason))
            else:
                tables[(corner.name, item.name)] = data
        stale = sorted({reason for _, _, reason in missing[corner.name] if reason != "missing"})
        progress(f"devices: {corner.name}: {reasons['cached']} from the cache, "
                 f"{reasons['missing']} missing, {reasons['stale']} stale"
                 + (f" {'; '.join(stale)}" if stale else ""))

    # Run the missing classes, two decks a corner
    decks = []
    for corner in corners:
        if not missing[corner.name]:
            continue
        items = [item for item, _, _ in missing[corner.name]]
        folder = root / "run" / corner.name
        for kind, outputs in (("static", sweeps.static_outputs(sweep, spec.vdd)),
                              ("charge", ("charge.dat",))):
            text = sweeps.render(f"devices_{kind}.sp.j2", corner, cards[corner.name], items,
                                 sweep, spec.vdd, levels)
            decks.append(ngspice.Deck(f"{corner.name}_{kind}", text, folder / kind, outputs))
    if decks:
        jobs = jobs or ngspice.workers()
        progress(f"devices: running {len(decks)} decks on {min(jobs, len(decks))} workers")
        runner(decks, jobs, lambda line: progress(f"devices: {line}"))

    # Read the results and store them
    for corner in corners:
        if not missing[corner.name]:
            continue
        items = [item for item, _, _ in missing[corner.name]]
        folder = root / "run" / corner.name
        static = sweeps.parse_static(folder / "static", items, sweep, spec.vdd, levels)
        charge = sweeps.parse_charge(folder / "charge", items, sweep, spec.vdd)
        for item, key, _ in missing[corner.name]:
            try:
                data = sweeps.device_data(corner, item, static[item.name], charge[item.name])
            except DeviceDataError as error:
                raise DeviceDataError(f"{item.name} at {corner.name}: {error}; "
                                      f"see {folder}") from None
            cache.store(cache.table_path(root, corner, item), key, data)
            tables[(corner.name, item.name)] = data

    built = sum(len(entries) for entries in missing.values())
    progress(f"devices: {len(tables)} tables, {built} built, in {time.monotonic() - start:.1f} s")
    found = Devices(spec, classes, tables, drawn_devices(spec), built)
    found.build = Path(build)
    return found

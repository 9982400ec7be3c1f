"""Continuous and binned model sets of the kit"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .. import ngspice  # noqa: E402
from ..cells import Mos, ParameterError  # noqa: E402
from ..netlist import environment  # noqa: E402
from ..sizing.array import SizingError  # noqa: E402
from ..sizing.saved import load_sizing  # noqa: E402
from ..spec import SpecError, load_spec  # noqa: E402
from . import kit, sweeps  # noqa: E402
from .classes import DeviceClass  # noqa: E402
from .kit import KitError  # noqa: E402
from .plots import caption  # noqa: E402
from .resistance import on_resistance  # noqa: E402
from .tables import Curve, DeviceDataError  # noqa: E402

TEMPLATE = "modelsets.sp.j2"
OUTPUT = "ron.dat"
CORNER = "ss_cold"
PROBE_VOLTS = 1.0
MAX_JOBS = 2

# Library of each model set, under PDK_ROOT
LIBRARIES = {
    "sky130": {
        "continuous": Path("sky130A", "libs.tech", "combined", "sky130.lib.spice"),
        "binned": Path("sky130A", "libs.tech", "ngspice", "sky130.lib.spice"),
    },
}
SETS = ("continuous", "binned")

GATE_ROLES = ("m2", "m3")
M1_ROLES = ("m1_n", "m1_p")
PAIRS = {"input gate": GATE_ROLES, "M1": M1_ROLES}


class ModelSetError(ValueError):
    """A sizing file or a model set that the comparison cannot use."""


@dataclass(frozen=True)
class Device:
    """One sized device: a drawn role, its finger class and its finger count."""

    role: str
    item: DeviceClass
    fingers: int


def library(kit_name, model_set, root=None):
    """Path of the library of one model set of a kit."""
    if kit_name not in LIBRARIES:
        raise KitError(f"kit {kit_name!r} has no model sets here "
                       f"(known: {', '.join(sorted(LIBRARIES))})")
    sets = LIBRARIES[kit_name]
    if model_set not in sets:
        raise KitError(f"kit {kit_name!r} has no model set {model_set!r} "
                       f"(known: {', '.join(sets)})")
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit's model library cannot be found")
    path = Path(root) / sets[model_set]
    if not path.is_file():
        raise KitError(f"the {model_set} model library of {kit_name} is missing: {path}")
    return path


def binned_cards(corner, path):
    """Process section of the binned library, with the corner's passive files."""
    cards = kit.section(path, corner.process)
    if corner.res == "typ" and corner.cap == "typ":
        return cards
    text = "\n".join(cards)
    if "res_typical__cap_typical" not in text:
        raise KitError(f"{path}: section {corner.process} names no passive corner to swap")
    names = {"typ": "typical", "low": "low", "high": "high"}
    text = text.replace("res_typical__cap_typical",
                        f"res_{names[corner.res]}__cap_{names[corner.cap]}")
    return text.split("\n")


def model_cards(corner, model_set, path):
    """Model cards of a corner in one set, every included file checked."""
    if model_set == "continuous":
        cards = kit.corner_cards(corner, path)
    elif model_set == "binned":
        cards = binned_cards(corner, path)
    else:
        raise KitError(f"no model set {model_set!r} (known: {', '.join(SETS)})")
    kit.included_files(cards)
    return cards


def _field(data, keys, path):
    value = data
    for key in keys:
        try:
            value = value[key]
        except (KeyError, IndexError, TypeError):
            where = "".join(f"[{part}]" if isinstance(part, int) else f".{part}" for part in keys)
            raise ModelSetError(f"{path}: lacks {where.lstrip('.')}") from None
    return value


def sized_devices(path):
    """Input gate of the MSB group and M1, at the finger counts of a sizing file."""
    path = Path(path)
    try:
        data = load_sizing(path)
    except SizingError as error:
        raise ModelSetError(str(error)) from None

    # Take the gate from the first group, which is the MSB group
    entries = [(role, ("groups", 0, "devices", role)) for role in GATE_ROLES]
    entries += [(role, ("devices", role)) for role in M1_ROLES]
    devices = []
    for role, keys in entries:
        entry = _field(data, keys, path)
        try:
            mos = Mos.from_um(_field(entry, ("kind",), path), _field(entry, ("fingers",), path),
                              _field(entry, ("finger_um",), path), role,
                              _field(entry, ("length_um",), path))
        except ParameterError as error:
            raise ModelSetError(f"{path}: {error}") from None
        item = DeviceClass(mos.kind, mos.finger_nm, mos.length_nm, (role,))
        devices.append(Device(role, item, mos.fingers))
    return devices


def render(corner, model_set, path, devices, sweep, vdd):
    """Deck that sweeps the on-resistance of the sized devices in one model set."""
    return environment().get_template(TEMPLATE).render(
        corner=corner, model_set=model_set, library=path,
        cards=model_cards(corner, model_set, path), devices=devices, sweep=sweep, vdd=vdd)


def parse(folder, devices, sweep, vdd):
    """On-resistance of every sized device from a run folder, by role."""
    path = Path(folder) / OUTPUT
    names = [f"i(v{end}{k})" for k in range(len(devices)) for end in ("rond", "rons")]
    table = sweeps.read_columns(path, names)

    # Check that the sweep ran its whole span
    volts = table[:, 0]
    points = round(vdd / sweep.ron_step) + 1
    if (len(volts) != points or abs(volts[0]) > sweep.ron_step / 2
            or abs(volts[-1] - vdd) > sweep.ron_step / 2 or np.any(np.diff(volts) <= 0)):
        raise DeviceDataError(f"{path}: {len(volts)} points from {volts[0]:g} to "
                              f"{volts[-1]:g} V, not {points} from 0 to {vdd:g} V")

    # Average the currents at both ends, as the device tables do
    curves = {}
    for k, device in enumerate(devices):
        channel = (-table[:, 1 + 2 * k] + table[:, 2 + 2 * k]) / 2
        ohms = sweep.ron_across / np.maximum(channel, sweep.abstol)
        curves[device.role] = Curve(volts, ohms, "ohms", f"{device.role} ron")
    return curves


def parallel(curves, roles, vdd):
    """On-resistance of devices in parallel, as (volts, ohms)."""
    return on_resistance([(curves[role], 1) for role in roles], 0.0, vdd, curve=True)


def measure(spec, sizing, build="build", corner_name=CORNER, sets=SETS, jobs=None,
            progress=print):
    """Sweep the sized devices in each model set.

    Returns the devices, the curves of every set that ran and the error of
    every set that did not, so that one failed set still leaves the other.
    """
    corner = spec.corner(corner_name)
    devices = sized_devices(sizing)
    sweep = sweeps.Sweep.from_spec(spec)
    progress(f"modelsets: {corner.name} ({corner.process}, {corner.temp:g} C), "
             + ", ".join(f"{device.role} {device.fingers} x {device.item.name}"
                         for device in devices))

    # Write one deck a set, each in its own folder
    decks = {}
    for model_set in sets:
        path = library(spec.kit, model_set)
        progress(f"modelsets: {model_set}: {path}")
        text = render(corner, model_set, path, devices, sweep, spec.vdd)
        folder = Path(build) / "modelsets" / corner.name / model_set
        decks[model_set] = ngspice.Deck(f"{corner.name}_{model_set}", text, folder, (OUTPUT,))

    # Run the sets side by side and keep every failure
    def one(model_set):
        try:
            result = ngspice.run(decks[model_set])
            curves = parse(decks[model_set].folder, devices, sweep, spec.vdd)
        except (ngspice.SimulationError, DeviceDataError) as error:
            progress(f"modelsets: {model_set}: failed: {error}")
            return error
        progress(f"modelsets: {model_set}: done in {result.seconds:.1f} s")
        return curves

    jobs = max(1, min(jobs or ngspice.workers(), MAX_JOBS, len(decks)))
    progress(f"modelsets: running {len(decks)} decks on {jobs} workers")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        outcomes = dict(zip(decks, pool.map(one, decks)))
    results = {name: value for name, value in outcomes.items() if isinstance(value, dict)}
    failures = {name: value for name, value in outcomes.items() if not isinstance(value, dict)}
    return devices, results, failures


def report(devices, results, vdd, volts=PROBE_VOLTS, progress=print):
    """Print the on-resistance of every device and pair at one channel voltage."""
    progress(f"modelsets: on-resistance at {volts:g} V")
    rows = [(device.role, f"{device.fingers} x {device.item.name}", (device.role,))
            for device in devices]
    rows += [(name, " + ".join(roles), roles) for name, roles in PAIRS.items()]
    for label, what, roles in rows:
        values = {}
        for model_set, curves in results.items():
            found, ohms = parallel(curves, roles, vdd)
            values[model_set] = float(np.interp(volts, found, ohms))
        line = ", ".join(f"{name} {ohms / 1e3:.4g} kohm" for name, ohms in values.items())
        if len(values) == 2:
            (first, low), (second, high) = values.items()
            line += f", {second}/{first} {high / low:.2f}"
        progress(f"modelsets:   {label} ({what}): {line}")

    # Print the peak of each pair over the whole sweep
    for name, roles in PAIRS.items():
        peaks = []
        for model_set, curves in results.items():
            found, ohms = parallel(curves, roles, vdd)
            peak = ohms.argmax()
            peaks.append(f"{model_set} {ohms[peak] / 1e3:.4g} kohm at {found[peak]:.2f} V")
        progress(f"modelsets:   {name} peak: {', '.join(peaks)}")


def plot(spec, corner_name, devices, results, path, command):
    """On-resistance of the input gate and of M1 in each model set."""
    corner = spec.corner(corner_name)
    across = sweeps.Sweep.from_spec(spec).ron_across
    counts = {device.role: device for device in devices}
    styles = {"continuous": "-", "binned": "--"}
    figure, axes = plt.subplots(1, 2, figsize=(11, 4.5), sharey=True)
    for axis, (name, roles) in zip(axes, PAIRS.items()):
        for model_set, curves in results.items():
            volts, ohms = parallel(curves, roles, spec.vdd)
            where = "/".join(LIBRARIES[spec.kit][model_set].parts[-2:])
            axis.semilogy(volts, ohms, styles.get(model_set, ":"),
                          label=f"{model_set} set ({where})")
        parts = [f"{counts[role].fingers} x {counts[role].item.name}" for role in roles]
        axis.set_title(f"{name}: {' + '.join(parts)}", fontsize=9)
        axis.set_xlabel("channel voltage (V)")
        axis.axvline(PROBE_VOLTS, color="0.6", linewidth=0.8)
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=8)
    axes[0].set_ylabel("on-resistance (ohm)")
    figure.suptitle(f"On-resistance at {corner.name} ({corner.process}, {corner.temp:g} C), "
                    f"sized finger counts, gate fully on, {across * 1e3:g} mV across", fontsize=11)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, command)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m pawsizer.devices.modelsets",
        description="compare the on-resistance of the sized switches in the kit's model sets")
    parser.add_argument("spec", type=Path)
    parser.add_argument("--sizing", type=Path, help="sizing JSON (default: build/sizing/NAME.json)")
    parser.add_argument("--out", type=Path, default=Path("doc/devices"))
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--jobs", type=int, help=f"ngspice runs at a time (at most {MAX_JOBS})")
    argv = sys.argv[1:] if argv is None else list(argv)
    args = parser.parse_args(argv)

    try:
        spec = load_spec(args.spec)
        sizing = args.sizing or args.build / "sizing" / f"{spec.name}.json"
        devices, results, failures = measure(spec, sizing, args.build, args.corner,
                                             jobs=args.jobs)
        if results:
            report(devices, results, spec.vdd)
            command = " ".join(["python -m pawsizer.devices.modelsets", *argv])
            path = args.out / f"model_sets_{args.corner}.png"
            plot(spec, args.corner, devices, results, path, command)
            print(f"modelsets: plotted {path}")
    except (SpecError, KitError, ModelSetError, ngspice.SimulationError,
            DeviceDataError) as error:
        print(f"modelsets: {error}", file=sys.stderr)
        return 1
    for model_set, error in failures.items():
        print(f"modelsets: {model_set}: {error}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

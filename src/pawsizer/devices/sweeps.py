"""Sweep decks and their results"""

import math
from dataclasses import asdict, dataclass
from pathlib import Path

import jinja2
import numpy as np

from .tables import LEVELS, Curve, DeviceData, DeviceDataError

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"


@dataclass(frozen=True)
class Sweep:
    """Steps and ranges of every sweep; part of the cache key."""

    edge: float
    hold: float
    ron_step: float = 0.01
    ron_across: float = 1e-3
    drain_span: float = 1.6
    drain_step: float = 0.01
    fine_span: float = 0.05
    fine_step: float = 0.001
    off_margin: float = 0.3
    off_step: float = 0.01
    channel_step: float = 0.1
    frequency: float = 1e6
    charge_start: float = 100e-12
    charge_settle: float = 500e-12
    charge_step: float = 1e-12
    abstol: float = 1e-15

    @classmethod
    def from_spec(cls, spec):
        return cls(edge=spec.devices.edge, hold=spec.devices.hold)

    @property
    def charge_stop(self):
        return self.charge_start + self.edge + self.charge_settle

    def channel_points(self, vdd):
        count = round(vdd / self.channel_step)
        return [round(k * self.channel_step, 6) for k in range(count + 1)]

    def key(self):
        return asdict(self)


def levels_of(spec):
    return {"vcm": spec.vcm, "vrefp": spec.vrefp, "vrefm": spec.vrefm}


# Keep the deck environment here, not in the netlister, so that the files of the cache key
# hold everything that shapes a deck
def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def render(template, corner, cards, classes, sweep, vdd, levels):
    return environment().get_template(template).render(
        corner=corner, cards=cards, classes=classes, sweep=sweep, vdd=vdd, levels=levels)


def static_outputs(sweep, vdd):
    names = ["ron.dat", "off.dat", "drive.dat"]
    for level in LEVELS:
        names += [f"drain_{level}.dat", f"drain_{level}_fine.dat"]
    names += [f"cap_{index:02d}.dat" for index in range(len(sweep.channel_points(vdd)))]
    return tuple(names)


def read_columns(path, names):
    """Read a wrdata file written with one scale column and vector names."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise DeviceDataError(f"{path}: no such file") from None
    if len(lines) < 2:
        raise DeviceDataError(f"{path}: holds no data")
    header = lines[0].split()
    if [name.lower() for name in header[1:]] != [name.lower() for name in names]:
        raise DeviceDataError(f"{path}: columns {header[1:]} are not {list(names)}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise DeviceDataError(f"{path}: a line does not parse as numbers") from None
    if table.ndim != 2 or table.shape[1] != len(names) + 1:
        raise DeviceDataError(f"{path}: rows do not hold {len(names) + 1} numbers")
    if not np.all(np.isfinite(table)):
        raise DeviceDataError(f"{path}: holds a value that is not finite")
    return table


def _check_span(path, scale, start, stop, step):
    if (abs(scale[0] - start) > step / 2 or abs(scale[-1] - stop) > step / 2
            or np.any(np.diff(scale) <= 0)):
        raise DeviceDataError(f"{path}: the sweep runs {scale[0]:g} to {scale[-1]:g}, "
                              f"not {start:g} to {stop:g}")


def parse_static(folder, classes, sweep, vdd, levels):
    """Tables of the static deck, by class name."""
    folder = Path(folder)
    found = {item.name: {"drain": {}} for item in classes}
    count = len(classes)

    # Average the currents at both ends, which cancels the junction leakage
    names = [f"i(v{end}{k})" for k in range(count) for end in ("rond", "rons")]
    table = read_columns(folder / "ron.dat", names)
    _check_span(folder / "ron.dat", table[:, 0], 0.0, vdd, sweep.ron_step)
    for k, item in enumerate(classes):
        channel = (-table[:, 1 + 2 * k] + table[:, 2 + 2 * k]) / 2
        ohms = sweep.ron_across / np.maximum(channel, sweep.abstol)
        found[item.name]["ron"] = Curve(table[:, 0], ohms, "ohms", "ron")

    # Merge the fine steps about each level into the coarse sweep
    names = [f"i(vdrain{k})" for k in range(count)]
    for level, volts in levels.items():
        coarse_path = folder / f"drain_{level}.dat"
        fine_path = folder / f"drain_{level}_fine.dat"
        coarse = read_columns(coarse_path, names)
        fine = read_columns(fine_path, names)
        _check_span(coarse_path, coarse[:, 0], volts - sweep.drain_span,
                    volts + sweep.drain_span, sweep.drain_step)
        _check_span(fine_path, fine[:, 0], volts - sweep.fine_span, volts + sweep.fine_span,
                    sweep.fine_step)
        outside = np.abs(coarse[:, 0] - volts) > sweep.fine_span + sweep.fine_step / 2
        merged = np.vstack([coarse[outside], fine])
        merged = merged[np.argsort(merged[:, 0])]
        for k, item in enumerate(classes):
            found[item.name]["drain"][level] = Curve(
                merged[:, 0], merged[:, 1 + k], "amps", f"drain.{level}", level=volts)

    # Take the current that pulls the output towards the device's rail as positive
    names = [f"i(vdrv{k})" for k in range(count)]
    table = read_columns(folder / "drive.dat", names)
    _check_span(folder / "drive.dat", table[:, 0], 0.0, vdd, sweep.ron_step)
    for k, item in enumerate(classes):
        sign = 1.0 if item.kind == "n" else -1.0
        found[item.name]["drive"] = Curve(table[:, 0], sign * table[:, 1 + k], "amps", "drive")

    names = [f"i(voff{k})" for k in range(count)]
    table = read_columns(folder / "off.dat", names)
    _check_span(folder / "off.dat", table[:, 0], -sweep.off_margin, vdd + sweep.off_margin,
                sweep.off_step)
    for k, item in enumerate(classes):
        found[item.name]["off"] = Curve(table[:, 0], table[:, 1 + k], "amps", "off",
                                        level=levels["vcm"])

    # Turn the imaginary currents at 1 V into capacitance
    omega = 2 * math.pi * sweep.frequency
    names = [f"imag(i(v{source}{k}))" for k in range(count)
             for source in ("gon", "goff", "jd", "jb")]
    points = sweep.channel_points(vdd)
    rows = []
    for index in range(len(points)):
        path = folder / f"cap_{index:02d}.dat"
        table = read_columns(path, names)
        if len(table) != 1 or not math.isclose(table[0, 0], sweep.frequency, rel_tol=1e-6):
            raise DeviceDataError(f"{path}: expected one row at {sweep.frequency:g} Hz")
        rows.append(table[0, 1:])
    rows = np.array(rows)
    for k, item in enumerate(classes):
        column = 4 * k
        tables = found[item.name]
        tables["gate_on"] = Curve(points, -rows[:, column] / omega, "farads", "gate_on")
        tables["gate_off"] = Curve(points, -rows[:, column + 1] / omega, "farads", "gate_off")
        tables["drain_off"] = Curve(points, -rows[:, column + 2] / omega, "farads", "drain_off")
        tables["junction"] = Curve(points, rows[:, column + 3] / omega, "farads", "junction")
    return found


def parse_charge(folder, classes, sweep, vdd):
    """Charge that each finger leaves on the hold capacitor as it opens, by class name."""
    folder = Path(folder)
    points = sweep.channel_points(vdd)
    names = [f"v(qh{k}_{j})" for k in range(len(classes)) for j in range(len(points))]
    table = read_columns(folder / "charge.dat", names)
    if abs(table[0, 0]) > 1e-15 or table[-1, 0] < sweep.charge_stop * (1 - 1e-6):
        raise DeviceDataError(f"{folder / 'charge.dat'}: the transient does not run from 0 "
                              f"to {sweep.charge_stop:g} s")
    found = {}
    for k, item in enumerate(classes):
        columns = table[:, 1 + k * len(points): 1 + (k + 1) * len(points)]
        charge = sweep.hold * (columns[-1] - columns[0])
        found[item.name] = {"charge": Curve(points, charge, "coulombs", "charge")}
    return found


def device_data(corner, item, static, charge):
    curves = {name: static[name] for name in
              ("ron", "off", "gate_on", "gate_off", "drain_off", "junction", "drive")}
    curves["charge"] = charge["charge"]
    return DeviceData(corner.name, item.name, curves, static["drain"])

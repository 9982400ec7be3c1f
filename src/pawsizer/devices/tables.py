"""Device tables of one finger"""

import numpy as np


class DeviceDataError(ValueError):
    """Device data that are missing, garbled or asked for outside their range."""


LEVELS = ("vcm", "vrefp", "vrefm")
CURVES = {
    "ron": "ohms", "off": "amps", "gate_on": "farads", "gate_off": "farads",
    "drain_off": "farads", "junction": "farads", "charge": "coulombs", "drive": "amps",
}
POSITIVE = ("ron", "gate_on", "gate_off", "drain_off", "junction")


class Curve:
    """Values against a rising voltage."""

    def __init__(self, volts, values, unit, name="curve", level=None):
        try:
            self.volts = np.asarray(volts, dtype=float)
            self.values = np.asarray(values, dtype=float)
        except (TypeError, ValueError):
            raise DeviceDataError(f"{name}: not a list of numbers") from None
        self.unit, self.name, self.level = unit, name, level
        if self.volts.ndim != 1 or self.values.ndim != 1:
            raise DeviceDataError(f"{name}: not a flat list of numbers")
        if len(self.volts) < 2:
            raise DeviceDataError(f"{name}: fewer than two points")
        if len(self.volts) != len(self.values):
            raise DeviceDataError(f"{name}: {len(self.volts)} voltages but "
                                  f"{len(self.values)} {unit}")
        if not (np.all(np.isfinite(self.volts)) and np.all(np.isfinite(self.values))):
            raise DeviceDataError(f"{name}: holds a value that is not finite")
        if np.any(np.diff(self.volts) <= 0):
            raise DeviceDataError(f"{name}: voltages do not rise")

    def at(self, volts):
        if not self.volts[0] - 1e-9 <= volts <= self.volts[-1] + 1e-9:
            raise DeviceDataError(f"{self.name}: {volts:g} V is outside "
                                  f"{self.volts[0]:g} to {self.volts[-1]:g} V")
        return float(np.interp(volts, self.volts, self.values))

    def to_dict(self):
        data = {"volts": self.volts.tolist(), self.unit: self.values.tolist()}
        if self.level is not None:
            data["level"] = self.level
        return data

    @classmethod
    def from_dict(cls, data, unit, name):
        if not isinstance(data, dict):
            raise DeviceDataError(f"{name} is not a table")
        for key in ("volts", unit):
            if key not in data:
                raise DeviceDataError(f"{name} lacks the field {key!r}")
        level = data.get("level")
        if level is not None and (isinstance(level, bool) or not isinstance(level, (int, float))):
            raise DeviceDataError(f"{name}.level is not a number")
        return cls(data["volts"], data[unit], unit, name, level)


class DeviceData:
    """The tables of one finger of one device class at one corner."""

    def __init__(self, corner, device, curves, drain):
        self.corner, self.device = corner, device
        self.curves, self.drain = curves, drain
        for name in POSITIVE:
            if np.any(curves[name].values <= 0):
                raise DeviceDataError(f"{name} holds a value that is not positive")

    def __getattr__(self, name):
        curves = self.__dict__.get("curves", {})
        if name in curves:
            return curves[name]
        raise AttributeError(name)

    def to_dict(self):
        data = {"corner": self.corner, "device": self.device}
        data.update({name: curve.to_dict() for name, curve in self.curves.items()})
        data["drain"] = {name: curve.to_dict() for name, curve in self.drain.items()}
        return data

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise DeviceDataError("the file holds no table")
        for key in ("corner", "device", "drain", *CURVES):
            if key not in data:
                raise DeviceDataError(f"lacks the field {key!r}")
        curves = {name: Curve.from_dict(data[name], unit, name) for name, unit in CURVES.items()}
        if not isinstance(data["drain"], dict):
            raise DeviceDataError("drain is not a table")
        drain = {}
        for level in LEVELS:
            if level not in data["drain"]:
                raise DeviceDataError(f"drain lacks the level {level!r}")
            drain[level] = Curve.from_dict(data["drain"][level], "amps", f"drain.{level}")
            if drain[level].level is None:
                raise DeviceDataError(f"drain.{level} lacks the field 'level'")
        if curves["off"].level is None:
            raise DeviceDataError("off lacks the field 'level'")
        return cls(data["corner"], data["device"], curves, drain)

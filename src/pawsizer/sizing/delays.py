"""Reset of the phase generator"""

import hashlib
import json
import math
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import ngspice
from ..cells import Mos
from ..devices.cache import code_digest
from ..devices.kit import corner_cards, models_digest
from ..measure import MeasureError
from ..measure.printed import read
from ..netlist import environment
from .array import SizingError

# Starved device of the reset stage (L in um) and the width of the MOS capacitor it charges
RESET_LENGTH_UM = 9.0
RESET_CAP_W_UM = 2.0

# Capacitor lengths characterised, in um, and the longest the layout takes
LENGTHS_UM = (0.5, 1.0, 2.0, 4.0, 8.0, 12.0)

# Input step and transient of the delay deck, in s
START = 1e-9
STOP = 300e-9
STEP = 50e-12

# Code that runs the deck and reads its delays, which the key holds beside the deck text
FORMAT = 1
PACKAGE = Path(__file__).resolve().parent.parent
CODE_FILES = [Path(__file__).resolve(), PACKAGE / "ngspice.py",
              PACKAGE / "measure" / "__init__.py", PACKAGE / "measure" / "printed.py"]


@dataclass(frozen=True)
class Delay:
    """A delay of one edge: inverter, starved inverter with its MOS capacitor, two inverters.

    edge "rise" delays the rising edge of the output (starved PMOS), "fall" the falling
    edge (starved NMOS).
    """

    name: str
    source: str
    drain: str
    edge: str
    length_um: float
    cap_w_um: float
    cap_l_um: float


@dataclass(frozen=True)
class ResetDelay:
    """Delay (s) of the reset stage against its capacitor's length (um), by corner name."""

    lengths: tuple
    seconds: dict

    def at(self, corner, length_um):
        delays = self._delays(corner)
        if not self.lengths[0] <= length_um <= self.lengths[-1]:
            raise SizingError(f"reset stage: a {length_um:g} um capacitor is outside the "
                              f"{self.lengths[0]:g} to {self.lengths[-1]:g} um characterised")
        return float(np.interp(length_um, self.lengths, delays))

    def length_for(self, corner, seconds):
        """Capacitor length (um) whose delay at `corner` is `seconds`."""
        delays = self._delays(corner)
        if not delays[0] <= seconds <= delays[-1]:
            raise SizingError(f"reset stage: {seconds * 1e9:g} ns at {corner} is outside the "
                              f"{delays[0] * 1e9:.3g} to {delays[-1] * 1e9:.3g} ns of "
                              f"{self.lengths[0]:g} to {self.lengths[-1]:g} um capacitors")
        return float(np.interp(seconds, delays, self.lengths))

    def _delays(self, corner):
        if corner not in self.seconds:
            raise SizingError(f"reset stage: no delay at {corner}")
        delays = np.asarray(self.seconds[corner], dtype=float)
        if len(delays) != len(self.lengths) or np.any(np.diff(delays) <= 0):
            raise SizingError(f"reset stage: the delays at {corner} do not rise with the "
                              f"capacitor's length")
        return delays


def stage(name, source, drain, length_um):
    return Delay(name, source, drain, "rise", RESET_LENGTH_UM, RESET_CAP_W_UM, length_um)


def deck(spec, corner, cards, inverter, folder):
    stages = [stage(f"dly{index}", "s", f"out{index}", length)
              for index, length in enumerate(LENGTHS_UM)]
    text = environment().get_template("reset_delay.sp.j2").render(
        corner=corner, cards=cards, vdd=spec.vdd, start=START, edge=spec.devices.edge,
        step=STEP, stop=STOP, stages=stages, inverter=inverter)
    return ngspice.Deck(f"reset_delay_{corner.name}", text, Path(folder) / corner.name)


def parse(corner, stdout):
    names = [f"dly{index}" for index in range(len(LENGTHS_UM))]
    try:
        values = read(stdout, names)
    except MeasureError as error:
        raise SizingError(f"reset stage at {corner}: {error}") from None
    delays = [values[name] for name in names]
    if any(not np.isfinite(value) or value <= 0 for value in delays):
        raise SizingError(f"reset stage at {corner}: a delay is not positive ({delays})")
    return tuple(delays)


def delay_key(text, cards, version, code):
    return {"format": FORMAT, "deck": hashlib.sha256(text.encode()).hexdigest(),
            "models": models_digest(cards), "ngspice": version, "code": code}


def load(path, key):
    """The stored delays of one corner, or None and the reason to run the deck again."""
    path = Path(path)
    if not path.exists():
        return None, "missing"
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError):
        return None, "garbled"
    if not isinstance(data, dict) or not isinstance(data.get("key"), dict):
        return None, "garbled"
    if data["key"] != key:
        changed = sorted(name for name in set(key) | set(data["key"])
                         if key.get(name) != data["key"].get(name))
        return None, f"stale ({', '.join(changed)})"
    seconds = data.get("seconds")
    if not isinstance(seconds, list) or len(seconds) != len(LENGTHS_UM) or any(
            isinstance(value, bool) or not isinstance(value, float) or not math.isfinite(value)
            or value <= 0 for value in seconds):
        return None, "garbled"
    return tuple(seconds), "stored"


def store(path, key, seconds):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(f".{os.getpid()}.tmp")
    temporary.write_text(json.dumps({"key": key, "seconds": list(seconds)}))
    os.replace(temporary, path)


_FOUND = {}


def reset_delay(spec, build, jobs=None, progress=print, runner=ngspice.run_all):
    """The reset stage's delay at every corner, run once a build folder and specification.

    Each corner's delays are kept in build/delays/ with a key of the deck text, the model
    files, the ngspice version and the code that reads the delays, and the deck runs again
    only when that key changes. The file is named by the corner and the deck's digest, so
    specifications whose decks are alike share it.
    """
    key = (str(Path(build).resolve()), spec.name, tuple(c.name for c in spec.corners))
    if key in _FOUND:
        return _FOUND[key]
    inverter = (Mos.from_um("n", 1, spec.drivers.n_um), Mos.from_um("p", 1, spec.drivers.p_um))
    folder = Path(build) / "delays"
    version = ngspice.version()
    code = code_digest(CODE_FILES)

    # Read the stored delays, and run the decks of the corners without them
    seconds, missing = {}, []
    for corner in spec.corners:
        cards = corner_cards(corner)
        item = deck(spec, corner, cards, _Inverter(*inverter), folder)
        stored_key = delay_key(item.text, cards, version, code)
        path = folder / f"{corner.name}_{stored_key['deck'][:12]}.json"
        stored, reason = load(path, stored_key)
        progress(f"reset stage: {corner.name}: {reason}")
        if stored is None:
            missing.append((corner, item, stored_key, path))
        else:
            seconds[corner.name] = stored
    if missing:
        results = runner([item for _, item, _, _ in missing], jobs, progress)
        for (corner, _, stored_key, path), result in zip(missing, results):
            seconds[corner.name] = parse(corner.name, result.stdout)
            store(path, stored_key, seconds[corner.name])

    found = ResetDelay(LENGTHS_UM, {corner.name: seconds[corner.name] for corner in spec.corners})
    for corner in spec.corners:
        found._delays(corner.name)
    _FOUND[key] = found
    return found


@dataclass(frozen=True)
class _Inverter:
    n: Mos
    p: Mos

"""Reset of the phase generator"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import ngspice
from ..cells import Mos
from ..devices.kit import corner_cards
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


_FOUND = {}


def reset_delay(spec, build, jobs=None, progress=print):
    """The reset stage's delay at every corner, run once a build folder and specification."""
    key = (str(Path(build).resolve()), spec.name, tuple(c.name for c in spec.corners))
    if key in _FOUND:
        return _FOUND[key]
    inverter = (Mos.from_um("n", 1, spec.drivers.n_um), Mos.from_um("p", 1, spec.drivers.p_um))
    folder = Path(build) / "delays"
    decks = [deck(spec, corner, corner_cards(corner), _Inverter(*inverter), folder)
             for corner in spec.corners]
    results = ngspice.run_all(decks, jobs, progress)
    found = ResetDelay(LENGTHS_UM, {corner.name: parse(corner.name, result.stdout)
                                    for corner, result in zip(spec.corners, results)})
    for corner in spec.corners:
        found._delays(corner.name)
    _FOUND[key] = found
    return found


@dataclass(frozen=True)
class _Inverter:
    n: Mos
    p: Mos

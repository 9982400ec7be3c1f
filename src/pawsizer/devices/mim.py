"""MiM capacitance at every corner"""

import math
import time
from dataclasses import asdict, dataclass
from pathlib import Path

import jinja2
import numpy as np

from .. import ngspice
from . import cache, kit
from .tables import DeviceDataError

FORMAT = 1
TEMPLATE = "devices_mim.sp.j2"
PACKAGE = Path(__file__).resolve().parent.parent

# Code that makes the MiM data: the fit and the deck, the model cards and the runner
CODE_FILES = [Path(__file__).resolve(), PACKAGE / "templates" / TEMPLATE,
              PACKAGE / "devices" / "kit.py", PACKAGE / "ngspice.py"]

SIZES_UM = ((5, 5), (10, 10), (20, 5), (30, 30))
FREQUENCY = 1e6
FIT_TOLERANCE = 1e-3
FIELDS = ("corner", "area", "edge", "offset")


@dataclass(frozen=True)
class MimData:
    """Capacitance of sky130_fd_pr__cap_mim_m3_1 as area (F/um2), edge (F/um) and offset (F)."""

    corner: str
    area: float
    edge: float
    offset: float

    def capacitance(self, w_um, l_um):
        """Capacitance in F of one capacitor of w_um x l_um."""
        for name, value in (("w", w_um), ("l", l_um)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value) or value <= 0:
                raise DeviceDataError(f"MiM {name} {value!r} um is not a positive size")
        return self.area * w_um * l_um + self.edge * (w_um + l_um) + self.offset

    def to_dict(self):
        return asdict(self)

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise DeviceDataError("the MiM data are not a table")
        for name in FIELDS:
            if name not in data:
                raise DeviceDataError(f"lacks the field {name!r}")
        if not isinstance(data["corner"], str):
            raise DeviceDataError("corner is not a name")
        values = {}
        for name in FIELDS[1:]:
            value = data[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise DeviceDataError(f"{name} = {value!r} is not a finite number")
            values[name] = float(value)
        if values["area"] <= 0:
            raise DeviceDataError(f"area = {values['area']!r} is not positive")
        return cls(data["corner"], **values)


def fit(corner, sizes, farads, tolerance=FIT_TOLERANCE):
    """Least-squares MimData through capacitances in F measured at sizes in um."""
    sizes = [(float(w), float(l)) for w, l in sizes]
    measured = np.asarray(farads, dtype=float)
    if len(sizes) < 4 or measured.shape != (len(sizes),):
        raise DeviceDataError(f"MiM at {corner}: {measured.size} values for {len(sizes)} sizes, "
                              "at least four of each are needed")
    if not np.all(np.isfinite(measured)) or np.any(measured <= 0):
        raise DeviceDataError(f"MiM at {corner}: a capacitance is not positive")

    # Fit with each column scaled to unit length
    design = np.array([[w * l, w + l, 1.0] for w, l in sizes])
    scale = np.linalg.norm(design, axis=0)
    solution, _, rank, _ = np.linalg.lstsq(design / scale, measured, rcond=None)
    if rank < 3:
        raise DeviceDataError(f"MiM at {corner}: the sizes do not separate area, edge and offset")
    area, edge, offset = solution / scale

    residual = np.abs(design @ (solution / scale) - measured) / measured
    worst = int(np.argmax(residual))
    if residual[worst] > tolerance:
        w, l = sizes[worst]
        raise DeviceDataError(f"MiM at {corner}: the fit misses {w:g} x {l:g} um by "
                              f"{residual[worst]:.3%}, more than {tolerance:.1%}")
    return MimData(corner, float(area), float(edge), float(offset))


def mim_key(corner, code, models, version):
    return {
        "format": FORMAT,
        "corner": asdict(corner),
        "sizes": [list(size) for size in SIZES_UM],
        "code": code,
        "models": models,
        "ngspice": version,
    }


def mim_keys(corners, version, library=None):
    """Cache key of every corner by name, and the model cards of each corner."""
    code = cache.code_digest(CODE_FILES)
    keys, cards = {}, {}
    for corner in corners:
        cards[corner.name] = kit.corner_cards(corner, library)
        keys[corner.name] = mim_key(corner, code, kit.models_digest(cards[corner.name]), version)
    return keys, cards


def mim_path(root, corner):
    return Path(root) / corner.name / "mim.json"


def load(path, key):
    """Return the cached MimData, or None and the reason when it must be rebuilt."""
    return cache.load(path, key, "mim", MimData.from_dict)


def store(path, key, data):
    cache.store(path, key, data, "mim")


def render(corner, cards):
    # Render without the netlister's environment, which the key does not hold
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(PACKAGE / "templates")),
        undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template(TEMPLATE).render(
        corner=corner, cards=cards, sizes=SIZES_UM, frequency=FREQUENCY)


def characterise_mim(spec, build="build", jobs=None, progress=print, library=None,
                     corners=None, runner=ngspice.run_all):
    """Build or read the MiM capacitance of every corner, as MimData by corner name.

    corners narrows the work (for tests); library replaces the kit's model library.
    """
    start = time.monotonic()
    root = Path(build) / "devices"
    corners = list(corners or spec.corners)
    version = ngspice.version()
    progress(f"devices: mim: {len(corners)} corners, {version}")
    keys, cards = mim_keys(corners, version, library)

    # Read what the cache holds
    found, missing = {}, []
    for corner in corners:
        key = keys[corner.name]
        data, reason = load(mim_path(root, corner), key)
        progress(f"devices: mim: {corner.name}: {reason}")
        if data is None:
            missing.append((corner, cards[corner.name], key))
        else:
            found[corner.name] = data

    # Run one deck a corner
    decks = [ngspice.Deck(f"{corner.name}_mim", render(corner, cards),
                          root / "run" / corner.name / "mim")
             for corner, cards, _ in missing]
    results = []
    if decks:
        jobs = jobs or ngspice.workers()
        progress(f"devices: mim: running {len(decks)} decks on {min(jobs, len(decks))} workers")
        results = list(runner(decks, jobs, lambda line: progress(f"devices: mim: {line}")))
        if len(results) != len(decks):
            raise DeviceDataError(f"MiM: {len(decks)} decks ran, but {len(results)} "
                                  "results came back")

    # Fit and store
    for (corner, _, key), deck, result in zip(missing, decks, results):
        names = [f"mim{index}" for index in range(len(SIZES_UM))]
        absent = [name for name in names if name not in result.values]
        if absent:
            raise DeviceDataError(f"MiM at {corner.name}: ngspice printed no "
                                  f"{', '.join(absent)}; see {deck.folder}")
        try:
            data = fit(corner.name, SIZES_UM, [result.values[name] for name in names])
        except DeviceDataError as error:
            raise DeviceDataError(f"{error}; see {deck.folder}") from None
        store(mim_path(root, corner), key, data)
        found[corner.name] = data
        progress(f"devices: mim: {corner.name}: {data.area * 1e15:.4f} fF/um2, "
                 f"{data.edge * 1e15:.4f} fF/um, {data.offset * 1e15:.4f} fF")

    progress(f"devices: mim: {len(found)} corners, {len(missing)} built, "
             f"in {time.monotonic() - start:.1f} s")
    return {corner.name: found[corner.name] for corner in corners}

"""Testbench decks of the top cell"""

from dataclasses import dataclass
from pathlib import Path

from .netlist import environment
from .sizing.bridge import split_array
from .sizing.leak import conversion_path

NS = 1e-9
BENCHES = ("settling", "hold")
FORMS = ("full", "short")

# Start of the first track, and the time from the sampling edge to the hold codes
START = 5 * NS
SETTLE = 5 * NS

# Track of the settling bench's reference, by form
LONG_TRACK = {"full": 1000 * NS, "short": 400 * NS}

# The short forms leave out the mirror image of a case in the symmetric block: -full scale
# in settling and in hold
SHORT_CASES = ("fsp", "peak")
SHORT_SIGNS = ("p",)

# Print step of every transient, which ngspice also takes as its longest time step
STEP = 1 * NS

# Time from the reclosing edge of the hold bench to its reading
RECLOSE = 150 * NS


class BenchError(ValueError):
    """A bench that cannot be rendered."""


@dataclass(frozen=True)
class Case:
    name: str
    about: str
    vip: float
    vin: float
    up: int
    down: int


@dataclass(frozen=True)
class Run:
    name: str
    about: str
    track: float


def _common(spec, top):
    return {
        "vdd": spec.vdd, "vcm": spec.vcm, "vrefp": spec.vrefp, "vrefm": spec.vrefm,
        "edge": spec.devices.edge, "package": spec.package, "start": START, "settle": SETTLE,
        "hold": spec.phases.hold, "msb": top.msb, "lsb": top.lsb,
        "bits": list(range(top.bits)), "step": STEP,
    }


def settling(spec, top, form, only=None, tracks=None, long=True):
    """Full scale both ways and the input gate's peak, each from the opposite full scale.

    only keeps some cases by name, tracks replaces the 200 ns track by several, each run
    named t<ns>, for a sweep of the sampling edge, and long=False leaves out the long track.
    """
    half = spec.peak_input / 2
    cases = [
        Case("fsp", "+full scale from -full scale", spec.vrefp, spec.vrefm, 0, 1),
        Case("fsn", "-full scale from +full scale", spec.vrefm, spec.vrefp, 1, 0),
        Case("peak", f"+{spec.peak_input:g} V at the input gate's peak from -full scale",
             spec.vcm + half, spec.vcm - half, 0, 1),
    ]
    if only is None and form == "short":
        only = SHORT_CASES
    if only is not None:
        unknown = sorted(set(only) - {case.name for case in cases})
        if unknown:
            raise BenchError(f"settling has no case {unknown[0]!r}")
        cases = [case for case in cases if case.name in only]
    if tracks is None:
        runs = [Run("short", f"{spec.phases.track / NS:g} ns track", spec.phases.track)]
    else:
        runs = [Run(f"t{track / NS:.0f}", f"{track / NS:g} ns track", track) for track in tracks]
    if long:
        runs.append(Run("long", f"{LONG_TRACK[form] / NS:g} ns track", LONG_TRACK[form]))
    return {**_common(spec, top), "track": spec.phases.track, "cases": cases, "runs": runs}


def codes(spec, top, sizing):
    """The SAR codes of a full-scale sample of each sign, from the tt weights of the sizing."""
    unit = sizing["unit"]["farads"][sizing["nominal"]]
    bridge = sizing["bridge"]["farads"][sizing["nominal"]]
    network = split_array(top.bits, top.m, unit, bridge,
                          sizing["top_parasitic_farads"][sizing["nominal"]],
                          sizing["lsb_parasitic_farads"][sizing["nominal"]])
    found = {}
    for sign, (vip, vin) in (("p", (spec.vrefp, spec.vrefm)), ("n", (spec.vrefm, spec.vrefp))):
        path = conversion_path(network, top.bits, top.m, vip, vin, spec.vcm, spec.vrefp,
                               spec.vrefm, spec.phases)
        found[sign] = path.code
    return found


def render(name, form, spec, top, sizing, source, netlist, cards=None, corner=None,
           **options):
    """One bench deck; with cards it runs by itself at that corner, without them signoff's.

    options go to the bench's own builder, such as the cases and tracks of settling.
    """
    if name not in BENCHES:
        raise BenchError(f"no bench {name!r}; the benches are {', '.join(BENCHES)}")
    if form not in FORMS:
        raise BenchError(f"no form {form!r}; the forms are {', '.join(FORMS)}")
    if name == "settling":
        context = settling(spec, top, form, **options)
    else:
        context = hold(spec, top, sizing, form, **options)
    env = environment()
    env.filters["ns"] = lambda seconds: f"{seconds / NS:.6g}n"
    template = env.get_template(f"{name}.sp.j2")
    return template.render(b=context, t=context.get("times"), top=top, form=form, source=source, netlist=netlist,
                           cards=cards, corner=corner)


def hold(spec, top, sizing, form, signs=None):
    """A full-scale sample of each sign, reclosed before and after its conversion.

    signs keeps some of the two signs, p (+full scale) and n.
    """
    if signs is None:
        signs = SHORT_SIGNS if form == "short" else ("p", "n")
    unknown = sorted(set(signs) - {"p", "n"})
    if unknown or not signs:
        raise BenchError(f"hold takes the signs p and n, not {list(signs)}")
    found = codes(spec, top, sizing)
    cycles = [spec.phases.msb] + [spec.phases.bit] * (top.bits - 1)
    conversion = spec.phases.hold + sum(cycles)
    kept = []
    for name, vip, vin in (("p", spec.vrefp, spec.vrefm), ("n", spec.vrefm, spec.vrefp)):
        if name not in signs:
            continue
        code = found[name]
        kept.append({"name": name, "vip": vip, "vin": vin, "word": f"{code:0{top.bits}b}",
                      "levels": {k: (code >> k) & 1 for k in range(top.bits)}})
    times = {"start": START, "fall": START + spec.phases.track}
    times["hold"] = times["fall"] + SETTLE
    times["early_test"] = times["hold"] + SETTLE
    times["early_sample"] = times["early_test"] + SETTLE
    times["early_read"] = times["early_sample"] + RECLOSE
    start = times["hold"] + spec.phases.hold
    times["held"] = start - 1 * NS
    times["cycles"] = {}
    for k, length in zip(reversed(range(top.bits)), cycles):
        times["cycles"][k] = start
        start += length
    times["late_test"] = times["hold"] + conversion + SETTLE
    times["late_sample"] = times["late_test"] + SETTLE
    times["read"] = times["late_sample"] + RECLOSE
    return {**_common(spec, top), "track": spec.phases.track, "signs": kept, "times": times}


def write_all(spec, top, sizing, source, folder, netlist="../../netlist/frontend12.spice"):
    """Render every bench in both forms into folder/FORM/NAME.sp."""
    written = []
    for form in FORMS:
        for name in BENCHES:
            path = Path(folder) / form / f"{name}.sp"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(render(name, form, spec, top, sizing, source, netlist))
            written.append(path)
    return written


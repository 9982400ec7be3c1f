"""Testbench decks of the top cell"""

from dataclasses import dataclass
from pathlib import Path

from .netlist import environment
from .sizing.bridge import split_array
from .sizing.leak import conversion_path

NS = 1e-9
BENCHES = ("settling", "hold", "pedestal", "thd", "thd490")

# The tone bin of each THD bench, as an index into the specification's tone bins
TONES = {"thd": 0, "thd490": 1}
FORMS = ("full", "short")

# Start of the first track, and the time from the sampling edge to the hold codes
START = 5 * NS
SETTLE = 5 * NS

# Track of the settling bench's reference in a run of its own
LONG_TRACK = {"full": 1000 * NS, "short": 400 * NS}

# The short forms leave out the mirror image of a case in the symmetric block: -full scale
# in settling and in hold
SHORT_CASES = ("fsp", "peak")
SHORT_SIGNS = ("p",)

# Print step of every transient, which ngspice also takes as its longest time step
STEP = 1 * NS

# Time from the reclosing edge of the hold bench to its reading
RECLOSE = 150 * NS

# Pedestal bench: from the sampling edge to test_hold and to the reclosing edge, and from
# the reclosing edge to the reading (after the reclose's reset, its gap and the input
# gate's turn-on at every corner), to the fall of sample and to the next level
PEDESTAL_TEST = 5 * NS
PEDESTAL_RECLOSE = 10 * NS
PEDESTAL_READ = 70 * NS
PEDESTAL_OPEN = 72 * NS
PEDESTAL_NEXT = 80 * NS

# Evenly spaced pedestal levels of the full form, from -full scale to +full scale, to which
# the input gate's peak (+/- peak_input) is added
FULL_LEVELS = 9


class BenchError(ValueError):
    """A bench that cannot be rendered."""


@dataclass(frozen=True)
class Accuracy:
    """The relative tolerance of a deck, its largest time step (also its print step) and
    its integration method."""

    reltol: float
    step: float
    method: str = "trap"

    def reference(self):
        """The setting of a convergence pair's reference: ten times tighter, half the step."""
        return Accuracy(self.reltol / 10, self.step / 2, self.method)


# Setting of each bench deck, the cheapest that passed the convergence pairs of the
# document "CI time" (section "Convergence"). The gear method damps the package's ringing
# in fewer time points than the trapezoidal rule: at tt and a 1 ns step it made the settling
# and hold decks about 2.6 times cheaper, and it kept the charge on the floating top plates
# where the trapezoidal rule lost it (the short pedestal at tt read 0.057 mV against 0.008
# mV, with 0.063 mV at the reference), so the gear decks also take a 2 ns step. The
# trapezoidal rule lost that charge at any longer step (0.16 mV at 2 ns, 2.3 mV at 5 ns).
# The short THD forms hold the track with no edge and keep the trapezoidal rule with a 10 ns
# step, which moved them by under 0.002 dB against 1 ns at ss_cold.
ACCURACY = {
    ("settling", "short"): Accuracy(1e-3, 2 * NS, "gear"),
    ("settling", "full"): Accuracy(1e-3, 2 * NS, "gear"),
    ("hold", "short"): Accuracy(1e-3, 2 * NS, "gear"),
    ("hold", "full"): Accuracy(1e-3, 2 * NS, "gear"),
    ("pedestal", "short"): Accuracy(1e-3, 2 * NS, "gear"),
    ("pedestal", "full"): Accuracy(1e-3, 2 * NS, "gear"),
    ("thd", "short"): Accuracy(1e-3, 10 * NS),
    ("thd", "full"): Accuracy(1e-3, STEP, "gear"),
    ("thd490", "short"): Accuracy(1e-3, 10 * NS),
    ("thd490", "full"): Accuracy(1e-3, STEP, "gear"),
}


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
        "bits": list(range(top.bits)),
    }


def settling(spec, top, sizing, form, only=None, reference="reclose"):
    """Full scale both ways and the input gate's peak, each from the opposite full scale.

    only keeps some cases by name. The reference of each case is read in the same transient
    (reference "reclose": after the sampling edge test_hold recloses M2/M3 with M1 and M1L
    open) or in a run of its own with a long track ("long", the form that the one-transient
    reference replaced, kept for their comparison).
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
    if reference not in ("reclose", "long"):
        raise BenchError(f"settling has no reference {reference!r}")
    runs = [Run("short", f"{spec.phases.track / NS:g} ns track", spec.phases.track)]
    if reference == "long":
        runs.append(Run("long", f"{LONG_TRACK[form] / NS:g} ns track", LONG_TRACK[form]))
    return {**_common(spec, top), "track": spec.phases.track, "cases": cases, "runs": runs,
            "weights": weights(top, sizing), "threshold": spec.lsb / 2,
            "reference": reference, "reclose": {"test": PEDESTAL_TEST,
                                                "sample": PEDESTAL_RECLOSE,
                                                "read": PEDESTAL_RECLOSE + PEDESTAL_READ}}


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
           accuracy=None, **options):
    """One bench deck; with cards it runs by itself at that corner, without them signoff's.

    accuracy replaces the deck's own setting (ACCURACY), and options go to the bench's own
    builder, such as the cases and tracks of settling.
    """
    if name not in BENCHES:
        raise BenchError(f"no bench {name!r}; the benches are {', '.join(BENCHES)}")
    if form not in FORMS:
        raise BenchError(f"no form {form!r}; the forms are {', '.join(FORMS)}")
    if name == "settling":
        context = settling(spec, top, sizing, form, **options)
    elif name == "hold":
        context = hold(spec, top, sizing, form, **options)
    elif name == "pedestal":
        context = pedestal(spec, top, form, **options)
    else:
        context = thd(spec, top, sizing, form, TONES[name], **options)
    context["accuracy"] = accuracy or ACCURACY[(name, form)]
    env = environment()
    env.filters["ns"] = lambda seconds: f"{seconds / NS:.6g}n"
    template = env.get_template(f"{'thd' if name in TONES else name}.sp.j2")
    return template.render(b=context, t=context.get("times"), top=top, form=form, source=source,
                           netlist=netlist, cards=cards, corner=corner, bench=name)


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


def pedestal_levels(spec, form):
    """Differential input levels of the pedestal bench, lowest first.

    Both forms hold both full scales, zero and the input gate's peak (+/- peak_input); the
    full form adds evenly spaced levels, at least eleven in all.
    """
    full_scale = spec.vrefp - spec.vrefm
    levels = {-full_scale, -spec.peak_input, 0.0, spec.peak_input, full_scale}
    if form == "full":
        step = 2 * full_scale / (FULL_LEVELS - 1)
        levels |= {-full_scale + index * step for index in range(FULL_LEVELS)}
    return sorted({round(level, 9) for level in levels})


def pwl(points):
    """A pwl() source of (time, value) points, the values written as they are given."""
    words = " ".join(f"{time / NS:.6g}n {value}" for time, value in points)
    return f"pwl({words})"


def pedestal(spec, top, form, levels=None):
    """Each level tracked, sampled, then reclosed on the same input with M1 and M1L open.

    levels replaces the form's differential input levels in V. Each level takes one track
    of the conversion, the sampling edge, and a reclose whose reset reads the held value
    (the attenuation) and whose input gate reconnects the bottom plates (the pedestal).
    """
    if levels is None:
        levels = pedestal_levels(spec, form)
    levels = list(levels)
    full_scale = spec.vrefp - spec.vrefm
    if len(levels) < 2 or len(set(levels)) != len(levels):
        raise BenchError(f"the pedestal needs two or more distinct levels, not {levels}")
    if any(abs(level) > full_scale * (1 + 1e-9) for level in levels):
        raise BenchError(f"a pedestal level of {levels} is beyond the full scale")

    edge = spec.devices.edge
    track = spec.phases.track
    length = track + PEDESTAL_RECLOSE + PEDESTAL_NEXT
    sample, test, vinp, vinn, kept = [(0, 0)], [(0, 0)], [], [], []
    for index, level in enumerate(levels):
        start = START + index * length
        fall = start + track
        reclose = fall + PEDESTAL_RECLOSE
        vip, vin = spec.vcm + level / 2, spec.vcm - level / 2

        # sample tracks, falls, and rises again with test_hold high; both fall at the end
        sample += [(start, 0), (start + edge, "{vdd}"), (fall, "{vdd}"), (fall + edge, 0),
                   (reclose, 0), (reclose + edge, "{vdd}"), (reclose + PEDESTAL_OPEN, "{vdd}"),
                   (reclose + PEDESTAL_OPEN + edge, 0)]
        test += [(fall + PEDESTAL_TEST, 0), (fall + PEDESTAL_TEST + edge, "{vdd}"),
                 (reclose + PEDESTAL_OPEN + edge, "{vdd}"),
                 (reclose + PEDESTAL_OPEN + 2 * edge, 0)]

        # the input steps while M2/M3 are open, before the level's track
        for points, value in ((vinp, vip), (vinn, vin)):
            if index == 0:
                points.append((0, f"{value:.6g}"))
            else:
                points += [(start - 2 * edge, points[-1][1]), (start - edge, f"{value:.6g}")]
        kept.append({"name": f"l{index}", "level": level, "vip": vip, "vin": vin,
                     "fall": fall, "read": reclose + PEDESTAL_READ,
                     "about": f"{level:+.4g} V differential"})
    end = START + len(levels) * length
    return {**_common(spec, top), "track": track, "levels": kept, "end": end,
            "sample": pwl(sample),
            "test_hold": pwl(test), "vinp": pwl(vinp), "vinn": pwl(vinn)}


def weights(top, sizing):
    """Charge weights of the top node's quantity referred to the input, at tt.

    Per side the held quantity is sum over MSB groups of (C_k/C_msb)(v_bot_k - v_top), plus
    (C_bridge/C_msb)(v_lsb - v_top) and -(C_top/C_msb) v_top for the top node's parasitic.
    """
    nominal = sizing["nominal"]
    unit = sizing["unit"]["farads"][nominal]
    msb_units = sum(top.units(k) for k in top.msb)
    return {"groups": {k: top.units(k) / msb_units for k in top.msb},
            "bridge": sizing["bridge"]["farads"][nominal] / (msb_units * unit),
            "parasitic": sizing["top_parasitic_farads"][nominal] / (msb_units * unit)}


def thd(spec, top, sizing, form, tone):
    """A differential sine sampled coherently at the sample rate: one of the specification's
    THD tones (an index into its bins).

    The full form converts at every sample with the bit cycles held and reads the held
    top plates 40 ns into hold; the short form holds the track phase and reads the
    charge-weighted top-node quantity at the same instants.
    """
    tones = spec.tones
    if not 0 <= tone < len(tones.bins):
        raise BenchError(f"no THD tone {tone}; the specification has {len(tones.bins)}")
    bin_ = tones.bins[tone]
    period = 1 / spec.rate
    frequency = bin_ * spec.rate / tones.samples
    count = tones.startup + tones.samples
    track = spec.phases.track
    fall = START + track
    instants = [fall + (tones.startup + index) * period for index in range(tones.samples)]
    if form == "full":
        reads = [instant + SETTLE + spec.phases.hold for instant in instants]
    else:
        reads = instants
    return {**_common(spec, top), "bin": bin_, "points": tones.samples,
            "startup": tones.startup, "frequency": frequency, "period": period,
            "amplitude": tones.amplitude / 4, "track": track, "count": count,
            "end": START + count * period, "reads": reads, "weights": weights(top, sizing)}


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


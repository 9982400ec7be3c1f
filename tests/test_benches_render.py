"""Testbench decks of frontend12"""

import re
from pathlib import Path

import numpy
import pytest

from pawsizer import benches
from pawsizer.benches import BenchError, codes, render
from pawsizer.frontend import build
from pawsizer.sizing.saved import load_sizing
from pawsizer.spec import load_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "frontend12.toml"
SIZING = ROOT / "build" / "sizing" / "frontend12.json"
SOURCE = "specs/frontend12.toml"
NETLIST = "../../netlist/frontend12.spice"
LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
BITS = 12

# Port order of the architecture's port table
PORTS = ("vinp vinn vcm vrefp vrefm topp topn sample test_hold".split()
         + [f"z{k}" for k in range(BITS)] + [f"u{k}" for k in range(BITS)]
         + [f"d{k}" for k in range(BITS)] + ["vdd", "vss"])
PINS = ("vinp", "vinn", "vcm", "vrefp", "vrefm")
CASES = ("fsp", "fsn", "peak")

# Benches whose input pins leave out the bond wire's inductance
WITHOUT_WIRE = ("pedestal", "thd", "thd490")

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE number with its scale suffix and any unit letters after it."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    assert match, f"not a SPICE number: {text!r}"
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def statements(deck):
    """Lines of a deck without comments, continuation lines joined."""
    lines = []
    for raw in deck.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def elements(deck, letter):
    """Element lines of one kind (first letter) outside .control, as word lists."""
    found = []
    inside = False
    for line in statements(deck):
        head = line.split()[0].lower()
        if head == ".control":
            inside = True
        elif head == ".endc":
            inside = False
        elif not inside and head[0] == letter:
            found.append(line.split())
    return found


def runs(deck):
    """The alterparam values set before each tran of the control section."""
    found = []
    values = {}
    for line in statements(deck):
        words = line.split()
        if words[0] == "alterparam":
            name, value = words[1].split("=", 1)
            values[name] = value
        elif words[0] == "tran":
            found.append(dict(values))
    return found


@pytest.fixture(scope="module")
def spec():
    return load_spec(SPEC)


@pytest.fixture(scope="module")
def top(spec):
    print(f"building frontend12 from {SIZING.relative_to(ROOT)}")
    return build(spec, SIZING)


@pytest.fixture(scope="module")
def sizing():
    return load_sizing(SIZING)


@pytest.fixture(scope="module")
def decks(spec, top, sizing):
    return {(name, form): render(name, form, spec, top, sizing, SOURCE, NETLIST)
            for name in benches.BENCHES for form in benches.FORMS}


def test_number_reader():
    print("reading SPICE numbers")
    assert number("2e-09") == pytest.approx(2e-9)
    assert number("205n") == pytest.approx(205e-9)
    assert number("0.2pF") == pytest.approx(2e-13)
    assert number("1meg") == pytest.approx(1e6)


@pytest.mark.parametrize("name", benches.BENCHES)
@pytest.mark.parametrize("form", benches.FORMS)
def test_deck_frame(spec, top, decks, name, form):
    print(f"{name} bench, {form} form: title, models and the front end")
    deck = decks[(name, form)]
    assert deck.splitlines()[0].startswith(f"* frontend12 {name} bench, {form} form")

    # Check the models of signoff's own corner
    lines = statements(deck)
    assert not [line for line in lines if line.lower().startswith(".temp")]
    libraries = [line for line in lines if line.lower().startswith(".lib")]
    assert len(libraries) == 1, libraries
    assert LIBRARY in libraries[0]
    assert f".include {NETLIST}" in lines

    # Find the one front end with every port in order
    fronts = [words for words in elements(deck, "x") if words[-1] == "frontend12"]
    assert len(fronts) == 1
    assert fronts[0][1:-1] == PORTS == top.ports()
    print(f"  {len(PORTS)} ports")


@pytest.mark.parametrize("name", benches.BENCHES)
@pytest.mark.parametrize("form", benches.FORMS)
def test_package_model(spec, decks, name, form):
    print(f"{name} bench, {form} form: every analog pin through its package model")
    deck = decks[(name, form)]
    resistors = elements(deck, "r")
    inductors = elements(deck, "l")
    capacitors = elements(deck, "c")
    sources = elements(deck, "v")
    for pin in PINS:
        package = spec.package[pin]
        bare = name in WITHOUT_WIRE and pin in ("vinp", "vinn")

        # Walk from the pin back to its ideal source
        (pin_cap,) = [words for words in capacitors if pin in words[1:3]]
        assert sorted(pin_cap[1:3]) == sorted([pin, "0"])
        assert number(pin_cap[3]) == pytest.approx(package.pin)
        wires = [words for words in inductors if pin in words[1:3]]
        if bare:
            assert not wires, f"{pin}: {wires}"
            (series,) = [words for words in resistors if words[2] == pin]
        else:
            (wire,) = wires
            assert wire[2] == pin
            assert number(wire[3]) == pytest.approx(package.inductance)
            (series,) = [words for words in resistors if words[2] == wire[1]]
        assert number(series[3]) == pytest.approx(package.source + package.wire)
        (ideal,) = [words for words in sources if words[1] == series[1]]
        assert ideal[2] == "0"

        # Refuse a source or element that bypasses the package
        touching = [words[0] for words in resistors + inductors + capacitors + sources
                    if pin in words[1:3]]
        last = series[0] if bare else wire[0]
        assert sorted(touching) == sorted([pin_cap[0], last]), f"{pin}: {touching}"
        print(f"  {pin}: {series[3]} ohm, {'no' if bare else wire[3]} H, {pin_cap[3]} F")

    # Hold the package values of the specification file
    assert spec.package["vinp"].source + spec.package["vinp"].wire == pytest.approx(0.4)
    assert spec.package["vinp"].inductance == pytest.approx(2e-9)
    assert spec.package["vinp"].pin == pytest.approx(0.2e-12)


@pytest.mark.parametrize("name", benches.BENCHES)
def test_own_cards(spec, top, sizing, name):
    print(f"{name} bench with its own model cards at ss_cold")
    deck = render(name, "short", spec, top, sizing, SOURCE, NETLIST, cards=["* card"],
                  corner=spec.corner("ss_cold"))
    lines = statements(deck)
    temperatures = [line.split() for line in lines if line.lower().startswith(".temp")]
    assert len(temperatures) == 1
    assert number(temperatures[0][1]) == -40
    assert not [line for line in lines if line.lower().startswith(".lib")]
    assert "* card" in deck.splitlines()


@pytest.mark.parametrize("form", benches.FORMS)
def test_settling_measures(decks, form):
    print(f"settling bench, {form} form: measures and the reclose of each case")
    deck = decks[("settling", form)]
    cases = CASES if form == "full" else benches.SHORT_CASES
    measured = re.findall(r"^meas tran (\w+)", deck, re.M)
    expected = [f"{kind}_{case}" for case in cases
                for kind in ("held", "reclosed", "sampled", "settled")]
    expected += [f"top_{side}_{case}" for case in cases for side in ("max", "min", "reset")]
    assert sorted(measured) == sorted(expected)

    # Print the input of every case for the measurement
    inputs = dict(re.findall(r"^echo input_(\w+) = (\S+)$", deck, re.M))
    print(f"  inputs {inputs}")
    assert sorted(inputs) == sorted(cases)
    assert float(inputs["fsp"]) == pytest.approx(1.6)

    # Sample at 205 ns, raise test_hold 5 ns later and reclose 10 ns after the edge, once a
    # case, and read the reclose before the transient ends
    found = runs(deck)
    assert len(found) == len(cases)
    ends = [number(end) for end in re.findall(r"^tran \S+ (\S+) 0 \S+$", deck, re.M)]
    reads = [number(at) for at in re.findall(r"^meas tran reclosed_\w+ find held at=(\S+)$",
                                              deck, re.M)]
    for values, end, read in zip(found, ends, reads):
        assert number(values["tf"]) == pytest.approx(205e-9), values
        assert number(values["tt"]) == pytest.approx(210e-9), values
        assert number(values["tr"]) == pytest.approx(215e-9), values
        assert number(values["tr"]) < read <= end
        print(f"  tf = {values['tf']}, reclose at {values['tr']}, read at {read * 1e9:g} ns")


def test_settling_long_reference_keeps_its_long_track(spec, top, sizing):
    print("the reference in a run of its own, kept for the comparison of the two")
    deck = render("settling", "short", spec, top, sizing, SOURCE, NETLIST, reference="long")
    measured = re.findall(r"^meas tran (held_\w+)", deck, re.M)
    assert sorted(measured) == sorted(f"held_{case}_{run}" for case in benches.SHORT_CASES
                                      for run in ("short", "long"))
    assert [number(values["tf"]) for values in runs(deck)] == pytest.approx(
        [205e-9, 405e-9] * len(benches.SHORT_CASES))
    with pytest.raises(BenchError):
        render("settling", "short", spec, top, sizing, SOURCE, NETLIST, reference="sweep")


def test_hold_codes(spec, top, sizing, decks):
    print("hold bench: the bits of each run are the SAR code of its sign")
    found = codes(spec, top, sizing)
    print(f"  +full scale {found['p']:012b}, -full scale {found['n']:012b}")

    # Check the bits by hand at the MSB
    assert (found["p"] >> (BITS - 1)) & 1 == 1
    assert (found["n"] >> (BITS - 1)) & 1 == 0

    levels = {"p": spec.vrefp, "n": spec.vrefm}
    for form in benches.FORMS:
        signs = set()
        for values in runs(decks[("hold", form)]):
            sign = "p" if number(values["vip"]) == pytest.approx(levels["p"]) else "n"
            signs.add(sign)
            bits = [int(values[f"b{k}"]) for k in range(BITS)]
            assert bits == [(found[sign] >> k) & 1 for k in range(BITS)], f"{sign}: {bits}"
        assert signs == ({"p", "n"} if form == "full" else set(benches.SHORT_SIGNS))


def test_unknown_bench_refused(spec, top, sizing):
    print("an unknown bench or form must not render")
    with pytest.raises(BenchError):
        render("nonsense", "short", spec, top, sizing, SOURCE, NETLIST)
    with pytest.raises(BenchError):
        render("settling", "medium", spec, top, sizing, SOURCE, NETLIST)


@pytest.mark.parametrize("form", benches.FORMS)
def test_pedestal_levels(spec, decks, form):
    print(f"pedestal bench, {form} form: levels, reads and phase measures")
    deck = decks[("pedestal", form)]
    inputs = {name: float(value) for name, value in
              re.findall(r"^echo input_(\w+) = (\S+)$", deck, re.M)}
    levels = sorted(inputs.values())
    print(f"  levels {levels}")

    # Hold both full scales, zero and the input gate's peak either way
    for level in (-1.6, -spec.peak_input, 0.0, spec.peak_input, 1.6):
        assert any(abs(value - level) < 1e-9 for value in levels), level
    if form == "full":
        assert len(levels) >= 11
        assert max(numpy.diff(levels)) <= 0.4 + 1e-9
    else:
        assert len(levels) == 5

    # Read every level held at the reclose's reset, and reconnected
    measured = re.findall(r"^meas tran (\w+)", deck, re.M)
    expected = ["t_top", "t_bottom"] + [f"{kind}_{name}" for name in inputs
                                        for kind in ("held", "top", "common")]
    assert sorted(measured) == sorted(expected)
    falls = [int(value) for value in re.findall(r"phi_reset\)=\S+ fall=(\d+)$", deck, re.M)]
    assert falls == [2 * (index + 1) for index in range(len(inputs))]


def test_pedestal_read_after_the_longest_reset(spec, top):
    print("pedestal bench: each level read after the reclose's reset, gap and turn-on")
    context = benches.pedestal(spec, top, "short")
    for level in context["levels"]:
        reclose = level["fall"] + benches.PEDESTAL_RECLOSE
        after = level["read"] - reclose
        print(f"  {level['name']}: read {after * 1e9:.0f} ns after the reclose")
        assert after >= spec.phases.reset_max + 15e-9
        assert level["read"] < reclose + benches.PEDESTAL_OPEN


def test_pedestal_levels_refused(spec, top):
    print("pedestal levels beyond the full scale, repeated or single must not render")
    for levels in ([-1.7, 0.0], [0.2, 0.2], [0.0]):
        with pytest.raises(BenchError):
            benches.pedestal(spec, top, "short", levels=levels)


@pytest.mark.parametrize("name", ["thd", "thd490"])
@pytest.mark.parametrize("form", benches.FORMS)
def test_thd_record(spec, top, sizing, decks, name, form):
    print(f"{name} bench, {form} form: a coherent record at the sample rate")
    deck = decks[(name, form)]
    tone = spec.tones.bins[benches.TONES[name]]
    context = benches.thd(spec, top, sizing, form, benches.TONES[name])
    assert context["frequency"] == pytest.approx(tone * 1e6 / 32)
    print(f"  tone {context['frequency']:g} Hz, bin {tone} of 32")
    assert f"echo thd_bin = {tone}" in deck.splitlines()
    assert "echo thd_points = 32" in deck.splitlines()

    # Read 32 samples one period apart, after four periods of start-up
    reads = dict(re.findall(r"^meas tran sample_(\d+) find sampled at=(\S+)$", deck, re.M))
    assert sorted(int(index) for index in reads) == list(range(32))
    times = [number(reads[str(index)]) for index in range(32)]
    assert numpy.diff(times) == pytest.approx([1e-6] * 31)
    edge = benches.START + spec.phases.track + 4e-6
    offset = benches.SETTLE + spec.phases.hold if form == "full" else 0.0
    assert times[0] == pytest.approx(edge + offset)
    print(f"  first read {times[0] * 1e9:.0f} ns")

    # Switch in the full form only
    (sample,) = [words for words in elements(deck, "v") if words[1] == "sample"]
    if form == "full":
        assert sample[3].startswith("pulse(")
    else:
        assert sample[3:] == ["{vdd}"]


def test_thd_weights(top, sizing):
    print("short THD form: charge weights of the top-node quantity")
    weights = benches.weights(top, sizing)
    print(f"  {weights}")
    assert sum(weights["groups"].values()) == pytest.approx(1.0)
    assert weights["groups"][max(top.msb)] == pytest.approx(2 * weights["groups"][max(top.msb) - 1])
    assert 0 < weights["bridge"] < weights["groups"][min(top.msb)] * 2
    assert 0 < weights["parasitic"] < 0.1


def test_bench_command_refuses_an_unknown_bench(tmp_path, capsys):
    from pawsizer import cli

    print("pawsizer bench with a bench that does not exist")
    code = cli.main(["bench", str(SPEC), "nonsense", "--form", "short", "--sizing", str(SIZING),
                     "--netlist", str(ROOT / "build" / "netlist" / "frontend12.spice"),
                     "--out", str(tmp_path)])
    error = capsys.readouterr().err
    print(error)
    assert code == 1
    assert "no bench 'nonsense'" in error

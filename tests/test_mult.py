"""Mismatch multiplier of kit devices"""

import math
import re
from collections import namedtuple
from pathlib import Path

import jinja2
import numpy
import pytest

from pawsizer import cli, netlist, ngspice
from pawsizer.devices import modelsets
from pawsizer.devices.kit import corner_cards
from pawsizer.devices.sweeps import Sweep
from pawsizer.frontend import build
from pawsizer.mismatch import MultError, check_mult
from pawsizer.reduced import Reduced
from pawsizer.spec import load_spec

from code_copies import patched_source

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "frontend12.toml"
SIZING = ROOT / "build" / "sizing" / "frontend12.json"
CASES = ROOT / "tests" / "cases"
PATCH = ROOT / "tests" / "faults" / "no_mult_mim.patch"

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
UNIT = f"XC1 top bot {MIM} W=3.065 L=3.065"

# Files that make netlists benches writes, and the committed views
BUILT = ("netlist/*.spice", "netlist_fingers/*.spice", "benches/*/*.sp")
COMMITTED = ("netlist/*.spice", "benches/*/*.sp")

# Sigma run: instances of each kind in one deck at a fixed seed
SEED = 1
INSTANCES = 30
UNITS = 64
FREQUENCY = 1e6
LOW, HIGH = 0.6, 1.5
Kind = namedtuple("Kind", "name parameters")
KINDS = (Kind("mult", f"m={UNITS} mult={UNITS}"), Kind("plain", f"m={UNITS}"),
         Kind("unit", "m=1"))
SWITCHES = ("MC_MM_SWITCH", "MC_PR_SWITCH", "mismatch_factor")


class OutputError(Exception):
    """An ngspice output that the sigma test cannot read."""


# The check on small cases

@pytest.mark.parametrize("text", [
    f"{UNIT} m=64 mult=64",
    f"{UNIT} m=1",
    UNIT,
    f"{UNIT} m=64\n+ mult=64",
    f"{UNIT}\n* the multiplier\n+ m=64 mult=64.0",
    f"{UNIT} M = 64 MULT = 64",
    f"XM1 d g s b {NFET} L=0.15 W=2 m=70 mult=70",
    "XC1 top bot unitcap",
    f"* title\n.control\nlet m=64\n.endc\n{UNIT} m=2 mult=2",
], ids=["m64_mult64", "m1", "no_m", "continuation", "comment_between", "spaces_and_case",
        "nfet", "project_subcircuit", "control_section"])
def test_check_passes(text):
    print(f"passes: {text!r}")
    check_mult(text, "case")


@pytest.mark.parametrize("text, message", [
    (f"{UNIT} m=64", "m=64 without mult"),
    (f"{UNIT} m=64 mult=8", "m=64 but mult=8"),
    (f"{UNIT} m=1 mult=8", "m=1 but mult=8"),
    (f"{UNIT} m=64\n+ mult=8", "m=64 but mult=8"),
    (f"XM1 d g s b {PFET} L=0.15 W=4 m=35 ; mult=35", "m=35 without mult"),
    ("XC1 top bot unitcap m=4", "on a subcircuit"),
], ids=["m64_alone", "m64_mult8", "m1_mult8", "continuation_mult8", "mult_in_comment",
        "project_subcircuit_m4"])
def test_check_fails(text, message):
    print(f"fails: {text!r}")
    with pytest.raises(MultError, match=re.escape(message)) as error:
        check_mult(text, "case")
    print(f"  {error.value}")
    assert str(error.value).startswith("case:1: ")


@pytest.mark.parametrize("text", [
    f"{UNIT} m=",
    f"{UNIT} m=64 mult=",
    f"{UNIT} m=sixty",
    f"{UNIT} m={{64}} mult={{64}}",
    f"{UNIT} m=0",
    f"{UNIT} m=64 m=64 mult=64",
    f"{UNIT} m=64=64 mult=64",
    f"XC1 top bot m=64 {MIM} W=3.065 L=3.065",
    f"XC1 top {MIM} bot W=3.065 L=3.065 m=64",
    f"XC1 {MIM}",
    f"C1 top bot {MIM} m=64",
    f"+ {UNIT} m=64 mult=64",
    "* comment only\n",
    ".subckt empty a\n.ends empty\n",
    "",
    ".control\nop\n",
], ids=["m_empty", "mult_empty", "m_word", "m_expression", "m_zero", "m_twice",
        "two_equals", "param_before_model", "kit_among_nets", "no_nets", "not_x",
        "leading_continuation", "comment_only", "directives_only", "empty", "open_control"])
def test_check_refuses_garbled_lines(text):
    print(f"garbled: {text!r}")
    with pytest.raises(MultError) as error:
        check_mult(text, "case")
    print(f"  {error.value}")


def test_error_names_every_line():
    text = "\n".join(["* deck", f"{UNIT} m=64 mult=64", f"XC2 top bot {MIM} W=3 L=3 m=8",
                      f"XM1 d g s b {NFET} L=0.15 W=2", "+ m=4"])
    print("two faulty lines, the second with its mult missing on a continuation")
    with pytest.raises(MultError) as error:
        check_mult(text, "deck.sp")
    print(f"  {error.value}")
    lines = str(error.value).splitlines()
    assert lines[0].startswith("deck.sp:3: XC2 ")
    assert lines[1].startswith("deck.sp:4: XM1 ")


# Netlists and bench decks

@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """The netlists and benches of make netlists benches, written afresh from the sizing
    under build/ by the same commands."""
    assert SIZING.is_file(), f"{SIZING} is missing: size the design first"
    folder = tmp_path_factory.mktemp("views")
    print(f"writing the netlists and benches into {folder}")
    code = cli.main(["netlist", str(SPEC), "--sizing", str(SIZING),
                     "--out", str(folder / "netlist"), "--fingers",
                     str(folder / "netlist_fingers")])
    assert code == 0, "pawsizer netlist failed"
    code = cli.main(["benches", str(SPEC), "--sizing", str(SIZING),
                     "--out", str(folder / "benches")])
    assert code == 0, "pawsizer benches failed"
    return folder


def files(folder, patterns):
    found = sorted(path for pattern in patterns for path in Path(folder).glob(pattern))
    assert found, f"no file under {folder} matches {', '.join(patterns)}"
    return found


def check_files(paths):
    for path in paths:
        items = check_mult(path.read_text(), path)
        grouped = sum(1 for item in items if item.kit and item.m > 1)
        print(f"  {path}: {len(items)} instances, {grouped} kit devices with m above one")


def test_written_files_pass(written):
    print("netlists and benches written afresh")
    paths = files(written, BUILT)
    assert {path.parent.name for path in paths} >= {"netlist", "netlist_fingers", "full",
                                                     "short"}
    check_files(paths)


def test_build_folder_passes():
    print("netlists and benches under build/, as make netlists benches left them")
    check_files(files(ROOT / "build", BUILT))


def test_committed_views_pass():
    print("committed netlists and benches")
    check_files(files(ROOT, COMMITTED))


@pytest.mark.parametrize("folder", ["written", "committed"])
def test_every_device_class_is_grouped_in_the_schematic(folder, written):
    path = (written if folder == "written" else ROOT) / "netlist" / "frontend12.spice"
    items = check_mult(path.read_text(), path)
    for model in (NFET, PFET, MIM):
        grouped = [item for item in items if item.model == model and item.m > 1]
        print(f"{path}: {model}: {len(grouped)} instances with m above one")
        assert grouped, f"{path}: no {model} with m above one, so its mult goes untested"
        assert all(item.mult == item.m for item in grouped)


def test_reduced_instance_passes(tmp_path):
    assert SIZING.is_file(), f"{SIZING} is missing: size the design first"
    reduced = Reduced(SPEC, SIZING, tmp_path / "frontend12_reduced.spice")
    print(f"reduced instance in {reduced.netlist}")
    items = check_mult(reduced.netlist.read_text(), reduced.netlist)
    models = {item.model for item in items if item.kit and item.m > 1}
    print(f"  grouped kit devices: {sorted(models)}")
    assert models >= {NFET, MIM}


@pytest.mark.parametrize("model_set", ["continuous", "binned"])
def test_model_set_deck_passes(model_set):
    assert SIZING.is_file(), f"{SIZING} is missing: size the design first"
    spec = load_spec(SPEC)
    devices = modelsets.sized_devices(SIZING)
    path = modelsets.library(spec.kit, model_set)
    text = modelsets.render(spec.corner("ss_cold"), model_set, path, devices,
                            Sweep.from_spec(spec), spec.vdd)
    items = check_mult(text, f"{model_set} deck")
    grouped = [item for item in items if item.kit and item.m > 1]
    print(f"{model_set} deck: {len(grouped)} of {len(items)} instances with m above one")
    assert grouped and all(item.mult == item.m for item in grouped)


# Planted fault

def test_patch_starts_with_its_purpose():
    head = PATCH.read_text().splitlines()[0]
    print(f"first line: {head}")
    assert head.startswith("Deliberate test bug")


def test_mim_groups_without_mult_fail_the_check(tmp_path, monkeypatch):
    copy = tmp_path / "copy"
    patched_source(PATCH, copy)

    # Render the schematic from the patched templates
    assert SIZING.is_file(), f"{SIZING} is missing: size the design first"
    top = build(load_spec(SPEC), SIZING)
    clean = render_top_from(netlist.TEMPLATES, top, monkeypatch)
    check_mult(clean, "clean")
    patched = render_top_from(copy / "src" / "pawsizer" / "templates", top, monkeypatch)
    with pytest.raises(MultError) as error:
        check_mult(patched, "patched")
    print(f"  {error.value}")

    # Check that only the MiM groups lost their mult
    faults = [line for line in str(error.value).splitlines() if line.startswith("patched:")]
    assert faults and all(MIM in line for line in faults)
    assert all(NFET not in line and PFET not in line for line in faults)


def render_top_from(templates, top, monkeypatch):
    with monkeypatch.context() as patch:
        patch.setattr(netlist, "TEMPLATES", Path(templates))
        return netlist.render_top(top, "specs/frontend12.toml")


# Sigma of a 64-unit group

def relative_sigmas(stdout, count=INSTANCES, frequency=FREQUENCY):
    """Relative sigma of the capacitance of each kind, from the measures of one run."""
    found = ngspice.problems(stdout, "")
    if found:
        raise OutputError(f"ngspice reported {found[0]!r}")
    try:
        values = ngspice.read_values(stdout)
    except ngspice.SimulationError as error:
        raise OutputError(str(error)) from None
    sigmas = {}
    for kind in KINDS:
        names = [f"{kind.name}_{index}" for index in range(count)]
        missing = [name for name in names if name not in values]
        if missing:
            raise OutputError(f"no measure {missing[0]} ({len(missing)} of {count} missing)")
        farads = -numpy.array([values[name] for name in names]) / (2 * math.pi * frequency)
        if not numpy.all(numpy.isfinite(farads)) or not numpy.all(farads > 0):
            raise OutputError(f"{kind.name}: a capacitance is not positive")
        sigmas[kind.name] = float(numpy.std(farads, ddof=1) / numpy.mean(farads))
    return sigmas


def within_bound(group, unit, units=UNITS):
    """Whether a group's relative sigma lies within LOW to HIGH times unit / sqrt(units)."""
    for value in (group, unit):
        if not isinstance(value, float) or not math.isfinite(value) or value <= 0:
            raise OutputError(f"{value!r} is not a sigma")
    ratio = group / (unit / math.sqrt(units))
    return LOW <= ratio <= HIGH


@pytest.mark.parametrize("ratio, inside", [(0.599, False), (0.601, True), (1.499, True),
                                           (1.501, False)])
def test_bound_limits(ratio, inside):
    unit = 1.6e-3
    print(f"group at {ratio} times unit / 8")
    assert within_bound(ratio * unit / 8, unit) is inside


@pytest.mark.parametrize("group, unit", [(float("nan"), 1e-3), (2e-4, 0.0), (-2e-4, 1e-3),
                                         (None, 1e-3)])
def test_bound_refuses_non_sigmas(group, unit):
    print(f"group {group!r}, unit {unit!r}")
    with pytest.raises(OutputError):
        within_bound(group, unit)


def measures(count=2, skip=(), garble=()):
    lines = []
    for kind in KINDS:
        for index in range(count):
            name = f"{kind.name}_{index}"
            value = "-8.3e-06" if kind.name != "unit" else f"-1.3{index}e-07"
            if name in garble:
                value = "-8.3.1e-06"
            if name not in skip:
                lines.append(f"{name}                 =  {value}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("stdout", [
    measures(skip=("plain_1",)),
    measures(garble=("mult_0",)),
    measures() + " .meas ac unit_1 find vi(sense_unit1) at=1e6 failed!\n",
    measures() + measures(),
    "",
], ids=["missing", "garbled", "failed", "twice", "empty"])
def test_unreadable_output_fails(stdout):
    print(f"output of {len(stdout.splitlines())} lines")
    with pytest.raises(OutputError) as error:
        relative_sigmas(stdout, count=2)
    print(f"  {error.value}")


def unit_size():
    """W and L of the MiM unit in the committed schematic's group of UNITS units."""
    text = (ROOT / "netlist" / "frontend12.spice").read_text()
    found = re.search(rf"^XC\d+ \S+ \S+ {MIM} W=(\S+) L=(\S+) m={UNITS}\b", text, re.M)
    assert found, f"the committed schematic holds no MiM group of {UNITS} units"
    return float(found[1]), float(found[2])


def mismatch_deck(spec, seed):
    corner = spec.corner("tt")
    cards = corner_cards(corner)

    # Take the mismatch switches out of the kit's cards, since the deck sets them
    for name in SWITCHES:
        pattern = re.compile(rf"^\.param\s+{name}\s*=", re.I)
        hits = [card for card in cards if pattern.match(card)]
        assert len(hits) == 1, f"the kit's tt section sets {name} {len(hits)} times"
        cards = [card for card in cards if card not in hits]

    width, length = unit_size()
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(CASES)),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template("mim_mismatch.sp.j2").render(
        corner=corner, cards=cards, seed=seed, unit_w=width, unit_l=length, kinds=KINDS,
        count=INSTANCES, frequency=FREQUENCY)


def test_group_sigma_follows_mult(tmp_path):
    """A 64-unit MiM group with mult = 64 reads about a unit's relative sigma over 8, and
    one with m = 64 alone reads a unit's.

    The issue asks for 30 fixed seeds. Here each of the 30 instances of a kind draws its
    own sample in one run at a fixed seed, which gives the same statistics at a tenth of
    the cost.
    """
    spec = load_spec(SPEC)
    text = mismatch_deck(spec, SEED)

    # Check that the deck's plain group is what the netlist check refuses
    with pytest.raises(MultError, match="without mult"):
        check_mult(text, "mim_mismatch.sp")

    deck = ngspice.Deck("mim_mismatch", text, tmp_path / "mim_mismatch", seed=SEED)
    result = ngspice.run(deck, timeout=600)
    sigmas = relative_sigmas(result.stdout)
    unit = sigmas["unit"]
    print(f"seed {SEED}, {INSTANCES} instances a kind, {result.cpu_seconds:.2f} CPU s")
    for name, sigma in sigmas.items():
        print(f"  {name}: relative sigma {sigma * 100:.4f} percent, "
              f"{sigma / (unit / math.sqrt(UNITS)):.3f} times unit / 8")

    assert within_bound(sigmas["mult"], unit), "the group with mult is outside the bound"
    assert not within_bound(sigmas["plain"], unit), "the group without mult passes the bound"
    assert within_bound(sigmas["plain"], unit, units=1), "m alone does not read a unit's sigma"

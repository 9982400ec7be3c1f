"""Benches of frontend12 on its schematic"""

import re
from pathlib import Path

import jinja2
import pytest

from pawsizer import ngspice
from pawsizer.benches import NS, START
from pawsizer.cells import Mos
from pawsizer.devices.kit import corner_cards
from pawsizer.measure import hold as hold_figures
from pawsizer.measure.edges import crossing, read_wrdata
from pawsizer.netlist import TEMPLATES
from pawsizer.schematic import Design, run, values
from pawsizer.sizing.bridge import split_array
from pawsizer.sizing.leak import conversion_path, lost_lsb

import signoff_run

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "frontend12.toml"
SIZING = ROOT / "build" / "sizing" / "frontend12.json"
NETLIST = ROOT / "build" / "netlist" / "frontend12.spice"
CASES = ROOT / "tests" / "cases"

# Agreement of the engine with the benches
AGREEMENT = 0.3


@pytest.fixture(scope="module")
def design():
    print(f"reading the schematic {NETLIST} and the sizing {SIZING}")
    return Design(SPEC, SIZING, NETLIST)


def ns(seconds):
    return f"{seconds / NS:.6g}n"


# Phase order

GATES = ["phi_top", "phi_bottom", "phi_reset", "phi_track", "xbankp.m1_on", "xbankp.m1_off",
         "xbankp.trk_on", "xbankp.trk_off", "xbankn.trk_on"]

# Corners of the phase order: the generator's longest and shortest reset and the two
# extremes of the settling
PHASE_CORNERS = ("ss_cold", "ff_hot", "ss_hot", "ff_cold")

# Agreement of the generator's reset with the sizing's, and of the soft edges
RESET_AGREEMENT = 0.05
EDGE_AGREEMENT = 0.5

# Corners of the top-plate peak against the engine, and the agreement asked at the first two
PEAK_CORNERS = ("ss_cold", "tt", "ff_cold", "ff_hot")
PEAK_AGREEMENT = 0.05


def phase_deck(design, corner, folder, track=80 * NS):
    spec, top = design.spec, design.top
    env = jinja2.Environment(loader=jinja2.FileSystemLoader([str(CASES), str(TEMPLATES)]),
                             undefined=jinja2.StrictUndefined)
    env.filters["ns"] = ns
    msb_gates = [f"xbankp.m4on{k}" for k in top.msb] + [f"xbankp.m4off{k}" for k in top.msb]
    nets = [f"xdut.{net}" for net in GATES + msb_gates]
    corner = spec.corner(corner)
    text = env.get_template("phase_order.sp.j2").render(
        spec=spec, corner=corner, cards=corner_cards(corner), netlist=str(design.netlist),
        track=track, msb=top.msb, lsb=top.lsb, bits=list(range(top.bits)), nets=nets,
        levels={"vinp": spec.vrefp, "vinn": spec.vrefm, "vcm": spec.vcm,
                "vrefp": spec.vrefp, "vrefm": spec.vrefm})
    name = f"phase_order_{corner.name}"
    return ngspice.Deck(name, text, Path(folder) / name, outputs=("gates.dat",)), nets


def phase_decks(design, folder):
    return {corner: phase_deck(design, corner, folder) for corner in PHASE_CORNERS}


@pytest.fixture(scope="module")
def results(design, tmp_path_factory):
    """Every deck of this module, run side by side, by deck name."""
    folder = tmp_path_factory.mktemp("schematic")
    decks = [deck for deck, _ in phase_decks(design, folder).values()]
    decks += hold_decks(design, folder)
    print(f"running {len(decks)} decks on the schematic, longest first")
    decks.sort(key=lambda deck: "hold" not in deck.name)
    return {result.deck.name: result for result in run(decks)}


@pytest.fixture(scope="module")
def phase_runs(design, results, tmp_path_factory):
    found = {}
    for corner, (deck, nets) in phase_decks(design, tmp_path_factory.mktemp("names")).items():
        result = results[deck.name]
        times, waves = read_wrdata(result.output("gates.dat"), [f"v({net})" for net in nets])
        found[corner] = (times, {net.removeprefix("xdut."): waves[f"v({net})"] for net in nets})
    return found


def edge(times, wave, direction, after, vdd):
    return crossing(times, wave, vdd / 2, direction, after)


@pytest.mark.parametrize("corner", PHASE_CORNERS)
def test_phase_order(design, phase_runs, corner):
    spec, top = design.spec, design.top
    vdd = spec.vdd
    times, waves = phase_runs[corner]
    rise, fall = 5 * NS, 85 * NS

    # Take the reset from phi_reset
    reset_on = edge(times, waves["phi_reset"], "rise", rise, vdd)
    reset_off = edge(times, waves["phi_reset"], "fall", reset_on, vdd)
    reset = reset_off - reset_on
    sized = design.sizing["reset_stage"]["seconds"][corner]
    print(f"{corner}: reset {reset / NS:.2f} ns (sizing {sized / NS:.2f} ns at this corner, "
          f"limits {spec.phases.reset_min / NS:g} to {spec.phases.reset_max / NS:g} ns)")
    assert spec.phases.reset_min <= reset <= spec.phases.reset_max
    assert abs(reset / sized - 1) <= RESET_AGREEMENT

    # Open M4 of every MSB group before M2/M3 close
    m4_off = max([edge(times, waves[f"xbankp.m4on{k}"], "fall", rise, vdd) for k in top.msb]
                 + [edge(times, waves[f"xbankp.m4off{k}"], "rise", rise, vdd) for k in top.msb])
    m23_on = min(edge(times, waves["xbankp.trk_on"], "rise", rise, vdd),
                 edge(times, waves["xbankp.trk_off"], "fall", rise, vdd))
    print(f"{corner}: M4 of the MSB groups off {m4_off / NS:.3f} ns, M2/M3 on "
          f"{m23_on / NS:.3f} ns, gap {(m23_on - m4_off) / NS * 1e3:.0f} ps")
    assert m23_on > m4_off

    # Open M1 and M1L before M2/M3
    m1_open = max(edge(times, waves["xbankp.m1_on"], "fall", fall, vdd),
                  edge(times, waves["xbankp.m1_off"], "rise", fall, vdd))
    m23_open = min(edge(times, waves["xbankp.trk_on"], "fall", fall, vdd),
                   edge(times, waves["xbankp.trk_off"], "rise", fall, vdd))
    print(f"{corner}: M1 open {m1_open / NS:.3f} ns, M2/M3 open {m23_open / NS:.3f} ns, gap "
          f"{(m23_open - m1_open) / NS * 1e3:.0f} ps")
    assert m23_open > m1_open

    # Hold M4 off until phi_track falls after phi_bottom
    bottom_off = edge(times, waves["phi_bottom"], "fall", fall, vdd)
    track_off = edge(times, waves["phi_track"], "fall", fall, vdd)
    print(f"{corner}: phi_bottom falls {bottom_off / NS:.3f} ns, phi_track "
          f"{track_off / NS:.3f} ns")
    assert track_off > bottom_off


# Settling against the engine, as times to reach 0.5 LSB

@pytest.mark.signoff
def test_settling_against_engine_as_times(design, frontend12):
    # The settling bench prints the last time in each track that the charge-weighted
    # top-node quantity is 0.5 LSB from its sampled value, so signoff's run at ss_cold gives
    # the bench's time of each case without a sweep of the sampling edge
    printed = signoff_run.read("settling", "ss_cold", ["settled_fsp", "settled_peak"])
    bench = {case: printed[f"settled_{case}"] - START for case in ("fsp", "peak")}

    # Take the engine's time of the same cases
    _, _, _, sizing = frontend12
    engine = {}
    for case, name in (("fsp", "full scale"), ("peak", "gate peak")):
        engine[case] = sizing.models.settling_time("ss_cold", sizing.counts, name, 0.5)
    for case in bench:
        print(f"{case}: bench {bench[case] / NS:.1f} ns, engine {engine[case] / NS:.1f} ns, "
              f"engine/bench {engine[case] / bench[case]:.3f}")
    worst_bench, worst_engine = max(bench.values()), max(engine.values())
    ratio = worst_engine / worst_bench
    print(f"worst case: bench {worst_bench / NS:.1f} ns, engine {worst_engine / NS:.1f} ns, "
          f"engine/bench {ratio:.3f} against 1 +/- {AGREEMENT}")
    assert abs(ratio - 1) <= AGREEMENT


# Hold leak against the engine

def r14_netlist(folder):
    """The schematic with R13's PMOS half of M1 and M1L: ten 1.5 um fingers at L = 0.15 um."""
    text = NETLIST.read_text()
    changed, count = re.subn(r"(?m)^(XM1L?P \S+ \S+ \S+ \S+ sky130_fd_pr__pfet_01v8) L=\S+ W=\S+ "
                             r"m=\d+(?: mult=\d+)?$", r"\1 L=0.15 W=1.5 m=10 mult=10", text)
    assert count == 2, "the schematic holds no M1P and M1LP to replace"
    path = Path(folder) / "frontend12_r14.spice"
    path.write_text(changed)
    return path


def engine_leak(sizing, corner, m1_p):
    """The engine's leak at a corner with the given PMOS half of M1 and M1L."""
    models, counts = sizing.models, sizing.counts
    spec, array = models.spec, models.array
    state = array.corners[corner]
    network = split_array(array.bits, array.m, state.unit, state.bridge, state.top_parasitic,
                          state.lsb_parasitic)
    conversion = conversion_path(network, array.bits, array.m, spec.vrefp, spec.vrefm,
                                 spec.vcm, spec.vrefp, spec.vrefm, spec.phases)
    m1_n = models.devices_of(counts)["m1_n"]
    branches = [(models.tables(corner, m1_n).off, m1_n.fingers),
                (models.tables(corner, m1_p).off, m1_p.fingers)]
    return lost_lsb(network, conversion, branches, branches).lsb


def hold_decks(design, folder):
    r14 = Design(SPEC, SIZING, r14_netlist(folder))
    return [r14.deck("hold", "short", "ff_hot", folder, "r14")]


def hold_leak(printed, spec):
    """The leak of a +full-scale sample, referred to the input by its held full scale, the
    engine's case."""
    gain = -printed["held_p"] / (spec.full_scale / 2)
    return hold_figures.lost_lsb(printed["early_p"], printed["late_p"], gain, spec.lsb)


@pytest.fixture(scope="module")
def r14_leak(design, results, tmp_path_factory):
    (deck,) = hold_decks(design, tmp_path_factory.mktemp("hold"))
    result = results[deck.name]
    return hold_leak(values([result], ["held_p", "early_p", "late_p"])[deck.name], design.spec)


def test_hold_leak_of_r13_m1_is_caught(r14_leak, frontend12):
    _, _, _, sizing = frontend12
    bench = r14_leak
    predicted = engine_leak(sizing, "ff_hot", Mos("p", 10, 1500, 150))
    print(f"R13's M1 at ff_hot, +full scale: bench {bench:.4g} LSB, engine {predicted:.4g} LSB, "
          f"engine/bench {predicted / bench:.3f}")
    assert bench > 0.5
    assert abs(predicted / bench - 1) <= AGREEMENT


@pytest.mark.signoff
def test_hold_leak_against_engine(design, frontend12):
    _, _, _, sizing = frontend12
    printed = signoff_run.read("hold", "ff_hot", ["held_p", "early_p", "late_p"])
    bench = hold_leak(printed, design.spec)
    predicted = sizing.models.leak("ff_hot", sizing.counts)
    print(f"sized M1 at ff_hot, +full scale: bench {bench:.4g} LSB, engine {predicted:.4g} LSB")
    assert bench <= 0.5
    assert abs(predicted / bench - 1) <= AGREEMENT


# Soft turn-on edges of the input gate against the sizing

def edge_time(times, wave, direction, after, vdd):
    """10-90 % time of the first edge of a direction after a time."""
    levels = (0.1 * vdd, 0.9 * vdd) if direction == "rise" else (0.9 * vdd, 0.1 * vdd)
    first = crossing(times, wave, levels[0], direction, after)
    return crossing(times, wave, levels[1], direction, first) - first


@pytest.mark.parametrize("corner", PHASE_CORNERS)
def test_soft_edges_against_sizing(design, phase_runs, corner):
    # The NMOS halves of the negative side and the PMOS halves of the positive side conduct
    # at the phase deck's inputs, so their gates carry the load that the sizing takes
    vdd = design.spec.vdd
    times, waves = phase_runs[corner]
    after = edge(times, waves["phi_bottom"], "rise", 5 * NS, vdd)
    sized = design.sizing["soft"]["edges_s"][corner]
    for role, net, direction in (("m2", "xbankn.trk_on", "rise"),
                                 ("m3", "xbankp.trk_off", "fall")):
        found = edge_time(times, waves[net], direction, after, vdd)
        print(f"{corner}: {role} gate {net} {direction}s in {found / NS:.2f} ns, sizing "
              f"{sized[role] / NS:.2f} ns, sizing/bench {sized[role] / found:.3f}")
        assert abs(sized[role] / found - 1) <= EDGE_AGREEMENT


# Top-plate peak against the engine

def peak_figures(corner):
    """The +full-scale case's peak, top plate at the end of the reset and lowest top plate,
    from signoff's settling run at a corner."""
    wanted = ["top_max_fsp", "top_reset_fsp", "top_min_fsp"]
    printed = signoff_run.read("settling", corner, wanted)
    return [printed[name] for name in wanted]


@pytest.mark.signoff
def test_top_peak_against_engine(frontend12):
    _, _, _, sizing = frontend12
    rows = []
    for corner in PEAK_CORNERS:
        high, reset, low = peak_figures(corner)
        settled = sizing.models.settling(corner, sizing.counts, ["full scale"])
        _, rising, falling = settled.cases["full scale"]
        rows.append((corner, high, rising.high, reset, rising.reset_top, low, falling.low))
    print("corner    peak: bench  engine   reset end: bench  engine   low: bench  engine (V)")
    for corner, *figures in rows:
        print(f"{corner:8s} " + "  ".join(f"{value:7.4f}" for value in figures))
    for corner, bench, engine, *_ in rows:
        if corner in PEAK_CORNERS[:2]:
            print(f"{corner}: engine - bench {(engine - bench) * 1e3:+.1f} mV against "
                  f"{PEAK_AGREEMENT * 1e3:g} mV")
            assert abs(engine - bench) <= PEAK_AGREEMENT


@pytest.mark.signoff
@pytest.mark.xfail(reason="listed miss: the engine holds vcm ideal, so at ff_hot it misses the "
                   "ringing of the vcm pin after the reset kick, which sets the bench's peak")
def test_reset_kick_peak_against_engine(frontend12):
    _, _, _, sizing = frontend12
    bench, _, _ = peak_figures("ff_hot")
    engine = sizing.models.settling("ff_hot", sizing.counts, ["full scale"]).high
    print(f"ff_hot: peak on the bench {bench:.4f} V, engine {engine:.4f} V, engine - bench "
          f"{(engine - bench) * 1e3:+.1f} mV against {PEAK_AGREEMENT * 1e3:g} mV")
    assert abs(engine - bench) <= PEAK_AGREEMENT

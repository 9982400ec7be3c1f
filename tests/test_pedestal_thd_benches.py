"""Pedestal and THD benches of frontend12 on its schematic"""

import math
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from pawsizer.measure import pedestal as pedestal_figures
from pawsizer.measure import printed
from pawsizer.measure import thd as thd_figures
from pawsizer.schematic import Design, run
from pawsizer.sizing.pedestal import feedthrough_step, injection_step
from pawsizer.sizing.saved import load_sizing

from code_copies import patched_source
import signoff_run

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "frontend12.toml"
SIZING = ROOT / "build" / "sizing" / "frontend12.json"
NETLIST = ROOT / "build" / "netlist" / "frontend12.spice"
MODELS = ROOT / "tests" / "fixtures" / "sky130_m1_models_tt.toml"
FAULT = ROOT / "tests" / "faults" / "bottom_plate_order.patch"

EPSILON_OX = 3.9 * 8.854e-12
PEDESTAL_LIMIT_MV = 0.78
THD_LIMIT_DBC = -70.0

# Agreement of the bench's top-plate step with the hand value, and of THD with the engine
# as a linear harmonic ratio
HAND_AGREEMENT = 0.35
AGREEMENT = 0.3


@pytest.fixture(scope="module")
def design():
    print(f"reading the schematic {NETLIST} and the sizing {SIZING}")
    return Design(SPEC, SIZING, NETLIST)


@pytest.fixture(scope="module")
def faulted(tmp_path_factory):
    """The schematic of a copy of the source with bottom_plate_order applied."""
    folder = tmp_path_factory.mktemp("bottom_plate_order")
    patched_source(FAULT, folder)
    result = subprocess.run([sys.executable, "-m", "pawsizer", "netlist", str(SPEC), "--out",
                             str(folder / "netlist"), "--fingers", str(folder / "fingers")],
                            cwd=ROOT, capture_output=True, text=True, timeout=600,
                            env={"PYTHONPATH": str(folder / "src"), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0, result.stdout + result.stderr
    return Design(SPEC, SIZING, folder / "netlist" / "frontend12.spice")


@pytest.fixture(scope="module")
def faulted_pedestal(faulted, tmp_path_factory):
    """The short pedestal at tt on the faulted copy's schematic."""
    folder = tmp_path_factory.mktemp("pedestal")
    (result,) = run([faulted.deck("pedestal", "short", "tt", folder, label="bottom_plate_order")])
    return result.stdout


def pedestal(text):
    levels = pedestal_figures.levels_of(text)
    values = printed.read(text, pedestal_figures.names(levels))
    return pedestal_figures.figures(values, levels)


def thd(text, bin_):
    values = printed.read(text, [f"sample_{index}" for index in range(32)])
    return thd_figures.thd([values[f"sample_{index}"] for index in range(32)], bin_)


# Pedestal

def hand_step(models, sizing, design):
    """Top-plate step of one side as M1 opens at tt, from eq. 5.6 and 5.7 of the thesis."""
    spec = design.spec
    farads = sizing["top_farads"]["tt"] - sizing["top_parasitic_farads"]["tt"]
    swing = spec.vdd
    total = 0.0
    for role, sign in (("M1N", 1), ("M1P", -1)):
        fingers, width, length = finger_data(design, role)
        model = models[role.lower().replace("m1", "m1_")]
        cox = EPSILON_OX / model["toxe_m"]
        overlap = fingers * width * (model["cgdo_f_per_m"] + model["cgdl_f_per_m"])

        # Channel charge: the NMOS sees vdd less vcm, the PMOS vcm less ground
        overdrive = (swing - spec.vcm) if sign > 0 else spec.vcm
        channel = 0.0
        if overdrive > model["vth_v"]:
            channel = sign * injection_step(overdrive, 0.0, model["vth_v"], fingers * width,
                                            length, cox, farads)
        feedthrough = sign * feedthrough_step(swing, 0.0, overlap, farads)
        print(f"  {role}: {fingers} x {width * 1e6:g}/{length * 1e6:g} um, channel "
              f"{channel * 1e3:.4f} mV, feedthrough {feedthrough * 1e3:.4f} mV")
        total += channel + feedthrough
    return total


def finger_data(design, role):
    """Fingers, finger width and length in m of one half of M1."""
    (switch,) = [item for item in design.top.bank.switches if item.name == role]
    mos = switch.mos
    return mos.fingers, mos.finger_nm * 1e-9, mos.length_nm * 1e-9


@pytest.mark.signoff
def test_pedestal_against_hand_value(design):
    models = tomllib.loads(MODELS.read_text())
    sizing = load_sizing(SIZING)
    print("hand value of M1's step at tt (thesis eq. 5.5 to 5.7):")
    hand = hand_step(models, sizing, design)
    found = pedestal(signoff_run.log("pedestal", "tt"))
    bench = found["offset_mv"] * 1e-3
    print(f"bench: common-mode step {bench * 1e3:.4f} mV, span {found['span_mv']:.4f} mV, "
          f"phi_top to phi_bottom {found['phase_delay_ns']:.3f} ns")
    print(f"hand: {hand * 1e3:.4f} mV, bench/hand {bench / hand:.3f}")
    assert bench * hand > 0
    assert abs(bench / hand - 1) <= HAND_AGREEMENT
    assert found["span_mv"] <= PEDESTAL_LIMIT_MV
    assert found["phase_delay_ns"] > 0


@pytest.mark.signoff
def test_bottom_plate_order_fails_the_pedestal(faulted_pedestal):
    clean = pedestal(signoff_run.log("pedestal", "tt"))
    faulty = pedestal(faulted_pedestal)
    print(f"span at tt: clean {clean['span_mv']:.4f} mV, bottom_plate_order "
          f"{faulty['span_mv']:.4f} mV against {PEDESTAL_LIMIT_MV} mV")
    print(f"phi_top to phi_bottom: clean {clean['phase_delay_ns']:.3f} ns, faulted "
          f"{faulty['phase_delay_ns']:.3f} ns")
    assert clean["span_mv"] <= PEDESTAL_LIMIT_MV
    assert faulty["span_mv"] > PEDESTAL_LIMIT_MV
    assert faulty["phase_delay_ns"] < 0


# THD

@pytest.mark.signoff
@pytest.mark.parametrize("bench, bin_", [("thd", 3), ("thd490", 15)])
def test_thd_against_engine(bench, bin_):
    sizing = load_sizing(SIZING)
    predicted = sizing["predicted"]["ss_cold"][f"{bench}.thd_dbc"]
    found = thd(signoff_run.log(bench, "ss_cold"), bin_)
    row = "thd" if bench == "thd" else "thd_490k"
    assert found.thd_dbc == pytest.approx(signoff_run.figure(row, "ss_cold"), abs=1e-4)
    ratio = 10 ** ((found.thd_dbc - predicted) / 20)
    print(f"{bench} at ss_cold: bench {found.thd_dbc:.2f} dBc (short form), engine "
          f"{predicted:.2f} dBc, harmonic ratio bench/engine {ratio:.3f}")
    for harmonic, value in found.harmonics_dbc.items():
        print(f"  h{harmonic}: {value:.2f} dBc")
    assert math.isfinite(found.thd_dbc)
    assert abs(ratio - 1) <= AGREEMENT

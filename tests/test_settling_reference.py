"""Settling reference read in one transient against the long track it replaced"""

from pathlib import Path

import pytest

from pawsizer.measure import printed
from pawsizer.measure import settling as settling_figures
from pawsizer.schematic import Design, run

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "frontend12.toml"
SIZING = ROOT / "build" / "sizing" / "frontend12.json"
NETLIST = ROOT / "build" / "netlist" / "frontend12.spice"
CORNERS = ("ss_cold", "tt")

# Share of the row's margin within which the two references must agree
SHARE = 0.1


def figure(result, spec, reference):
    cases = settling_figures.discover(result.log)
    values = printed.read_file(result.log, settling_figures.names(cases, reference))
    return settling_figures.figures(values, cases, spec.lsb, spec.full_scale / 2, reference)


@pytest.mark.accuracy
def test_one_transient_against_two_runs(tmp_path):
    design = Design(SPEC, SIZING, NETLIST)
    spec = design.spec
    limit = spec.row("settling.error_lsb").high

    # Run the short form both ways at each corner, side by side
    decks = []
    for corner in CORNERS:
        decks.append(design.deck("settling", "short", corner, tmp_path, "reclose"))
        decks.append(design.deck("settling", "short", corner, tmp_path, "long",
                                 reference="long"))
    print(f"running {len(decks)} settling decks")
    results = {result.deck.name: result for result in run(decks)}

    failed = []
    for corner in CORNERS:
        one = figure(results[f"settling_short_{corner}_reclose"], spec, "reclose")
        two = figure(results[f"settling_short_{corner}_long"], spec, "long")
        allowed = SHARE * (limit - two["error_lsb"])
        difference = abs(one["error_lsb"] - two["error_lsb"])
        print(f"{corner}: one transient {one['error_lsb']:.4g} LSB "
              f"(fsp {one['error_lsb_fsp']:.4g}, peak {one['error_lsb_peak']:.4g}), two runs "
              f"{two['error_lsb']:.4g} LSB (fsp {two['error_lsb_fsp']:.4g}, peak "
              f"{two['error_lsb_peak']:.4g}), difference {difference:.4g} against "
              f"{allowed:.4g} LSB")
        if difference > allowed:
            failed.append(corner)
    assert not failed

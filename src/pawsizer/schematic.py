"""Bench runs on the schematic"""

from pathlib import Path

from . import ngspice
from .benches import render
from .devices.kit import corner_cards
from .frontend import build
from .measure.printed import read
from .sizing.saved import load_sizing
from .spec import load_spec


class Design:
    """A specification with its sizing and top cell, and the schematic the benches run on."""

    def __init__(self, spec_path, sizing_path, netlist_path):
        self.spec = load_spec(spec_path)
        self.source = Path(spec_path).as_posix()
        self.sizing = load_sizing(sizing_path)
        self.top = build(self.spec, sizing_path)
        self.netlist = Path(netlist_path).resolve()
        if not self.netlist.is_file():
            raise ngspice.SimulationError(f"no schematic at {self.netlist}; run `make netlists`")

    def deck(self, bench, form, corner, folder, label="", **options):
        """One bench at one corner, with the kit's models of that corner."""
        corner = self.spec.corner(corner)
        text = render(bench, form, self.spec, self.top, self.sizing, self.source,
                      str(self.netlist), corner_cards(corner), corner, **options)
        name = f"{bench}_{form}_{corner.name}{'_' + label if label else ''}"
        return ngspice.Deck(name, text, Path(folder) / name)


def values(results, names):
    """The wanted figures of every run, by deck name."""
    return {result.deck.name: read(result.stdout, names) for result in results}


def run(decks, jobs=None, progress=print, timeout=ngspice.TIMEOUT_S):
    """Run decks side by side, one thread each."""
    return ngspice.run_all(decks, jobs, progress, timeout)

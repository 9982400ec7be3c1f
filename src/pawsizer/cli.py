"""Command line"""

import argparse
import sys
from pathlib import Path

from . import ngspice
from .cells import ParameterError
from .layout.magic import LayoutError
from .layout.merge import MergeError
from .ngspice import SimulationError
from .spec import SpecError
from .devices import DeviceDataError, KitError
from .frontend import FrontendError
from .benches import BenchError
from .convergence import ConvergenceError
from .reduced import ReducedError
from .mismatch import MultError, check_mult

from .sizing.array import SizingError
from .sizing.bridge import BridgeError
from .sizing.drivers import DriverError
from .sizing.network import NetworkError
from .layout.floorplan import FloorplanError
from .sizing.damping import DampingError
from .sizing.distortion import DistortionError
from .sizing.leak import LeakError
from .sizing.pedestal import PedestalError
from .sizing.transient import TransientError

DeviceError = (DeviceDataError, KitError)
SizingErrors = (SizingError, BridgeError, DriverError, NetworkError, FloorplanError,
                TransientError, DistortionError, LeakError, PedestalError, DampingError)


def _cells(args):
    from .sizing.saved import sized_cells
    from .spec import load_spec

    spec = load_spec(args.spec)
    sizing = args.sizing or args.build / "sizing" / f"{spec.name}.json"
    print(f"{args.command}: {spec.name}: cells of the sizing {sizing}")
    return sized_cells(spec, sizing)


def checked(path):
    """Check the mult of every kit device in a file just written."""
    check_mult(Path(path).read_text(), path)


def netlist(args):
    from .frontend import build
    from .netlist import render_top, write_cells
    from .spec import load_spec

    for path in write_cells(_cells(args), args.spec.as_posix(), args.out):
        checked(path)
        print(f"netlist: wrote {path}")

    # Render the top cell, and with --fingers the view with one device a finger
    spec = load_spec(args.spec)
    top = build(spec, args.sizing or args.build / "sizing" / f"{spec.name}.json")
    path = args.out / f"{spec.name}.spice"
    path.write_text(render_top(top, args.spec.as_posix()))
    checked(path)
    print(f"netlist: wrote {path} ({top.devices()} instances)")
    if args.fingers:
        args.fingers.mkdir(parents=True, exist_ok=True)
        path = args.fingers / f"{spec.name}.spice"
        path.write_text(render_top(top, args.spec.as_posix(), expand=True))
        checked(path)
        print(f"netlist: wrote {path}, one device a finger")


def benches(args):
    from .benches import write_all
    from .frontend import build
    from .sizing.saved import load_sizing
    from .spec import load_spec

    spec = load_spec(args.spec)
    sizing = args.sizing or args.build / "sizing" / f"{spec.name}.json"
    top = build(spec, sizing)
    for path in write_all(spec, top, load_sizing(sizing), args.spec.as_posix(), args.out):
        checked(path)
        print(f"benches: wrote {path}")


def simulate(args):
    import time

    from .benches import BENCHES, FORMS
    from .schematic import Design, run

    spec_name = args.spec.stem
    sizing = args.sizing or args.build / "sizing" / f"{spec_name}.json"
    netlist = args.netlist or args.build / "netlist" / f"{spec_name}.spice"
    design = Design(args.spec, sizing, netlist)

    # Render every asked bench and form at the corner, one folder a run
    names = args.bench or list(BENCHES)
    forms = [args.form] if args.form else list(FORMS)
    decks = [design.deck(name, form, args.corner, args.out) for form in forms for name in names]
    print(f"bench: {len(decks)} runs on {netlist} at {args.corner}, {args.jobs} side by side")

    start = time.monotonic()
    results = run(decks, jobs=args.jobs, timeout=args.minutes * 60)
    wall = time.monotonic() - start

    # Report each run's time and the set's
    for result in results:
        print(f"bench: {result.deck.name}: {result.seconds:.1f} s")
    print(f"bench: all runs in {wall:.1f} s of wall time")


def convergence(args):
    from .benches import BENCHES, FORMS
    from .convergence import run_pairs, table
    from .reduced import Reduced
    from .schematic import Design

    spec_name = args.spec.stem
    sizing = args.sizing or args.build / "sizing" / f"{spec_name}.json"
    netlist = args.netlist or args.build / "netlist" / f"{spec_name}.spice"

    # Run the pairs of the block, or of the reduced instance of the THD form comparison
    if args.reduced:
        design = Reduced(args.spec, sizing, args.out / "reduced" / f"{spec_name}_reduced.spice")
        pairs = run_pairs(design, ["thd"], args.form or list(FORMS), args.out, args.config,
                          Path.cwd(), jobs=args.jobs, corners=args.corner or ["tt", "ss_cold"],
                          timeout=args.minutes * 60, settings=design.accuracy,
                          instance="reduced")
        path = args.out / "reduced.md"
    else:
        design = Design(args.spec, sizing, netlist)
        pairs = run_pairs(design, args.bench or list(BENCHES), args.form or list(FORMS),
                          args.out, args.config, Path.cwd(), jobs=args.jobs,
                          corners=args.corner, timeout=args.minutes * 60)
        path = args.out / "table.md"

    # Print the table and keep it
    text = table(pairs)
    args.out.mkdir(parents=True, exist_ok=True)
    path.write_text(text + "\n")
    print(text)
    failed = [pair for pair in pairs if not pair.passed]
    print(f"convergence: {len(pairs) - len(failed)} of {len(pairs)} pairs within a tenth of "
          f"the margin; the table is in {path}")
    if failed:
        raise SimulationError(f"{len(failed)} pairs differ by more than a tenth of the margin")


def layout(args):
    from .layout.build import build_all

    cells = _cells(args)
    for name, count in build_all(cells, args.build, args.cell):
        print(f"layout: {name}: Magic DRC errors {count}, GDS in {args.build}/gds/{name}.gds")


def extract(args):
    from concurrent.futures import ThreadPoolExecutor

    from .layout.extract import LIBRARY, extract_cell
    from .layout.merge import merge_file

    def one(cell):
        unmerged = extract_cell(cell, args.build, args.schematics / f"{cell}.spice")
        merged = args.build / "merged" / f"{cell}.spice"
        before, after = merge_file(args.build / "extract" / unmerged.name, merged, cell)
        checked(merged)
        return f"extract: {cell}: {before} instances from Magic, {after} merged, in {merged}"

    # Extract the cells side by side, one Magic run folder each
    cells = args.cell or list(LIBRARY)
    with ThreadPoolExecutor(max_workers=args.jobs or ngspice.workers()) as pool:
        for line in pool.map(one, cells):
            print(line)


def positive(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not a positive count")
    return value


def devices(args):
    from .devices import characterise
    from .spec import load_spec

    spec = load_spec(args.spec)
    data = characterise(spec, args.build, args.jobs)
    if args.plots:
        from .devices.plots import plot_all

        for path in plot_all(data, args.plots, " ".join(["pawsizer", *args.argv])):
            print(f"devices: plotted {path}")


def size(args):
    from .devices import characterise
    from .devices.mim import characterise_mim
    from .sizing import report
    from .sizing.engine import size as run
    from .sizing.key import short, sizing_key
    from .sizing.reuse import kept
    from .spec import load_spec

    spec = load_spec(args.spec)
    data = characterise(spec, args.build, args.jobs)
    mim = characterise_mim(spec, args.build, args.jobs)
    json_path = args.build / "sizing" / f"{spec.name}.json"
    doc_path = args.doc / f"{spec.name}.md"

    # Keep a sizing whose key is current, and write its report from the JSON
    key = sizing_key(spec, data, args.unmet)
    saved, reason = kept(spec, json_path, key)
    if saved is not None:
        report.write_doc(saved, doc_path)
        print(f"sizing: kept {json_path}, its key {short(key)} is current; wrote {doc_path} "
              f"from it")
        return
    print(f"sizing: {spec.name}: sizing, because {reason}")

    sizing = run(spec, data, mim, jobs=args.jobs or ngspice.workers(), unmet=args.unmet)
    report.write(sizing, " ".join(["pawsizer", *args.argv]), json_path, doc_path, key)
    print(f"sizing: wrote {json_path} with the key {short(key)} and {doc_path}")


def area_check(args):
    from .sizing.compare import compare, signed_areas
    from .sizing.saved import load_sizing

    predicted = load_sizing(args.sizing).get("cells_area_um2")
    if not isinstance(predicted, dict):
        raise SizingError(f"{args.sizing}: lacks cells_area_um2")
    signed = signed_areas(args.report)
    for cell, error in compare(predicted, signed).items():
        print(f"area: {cell}: predicted {predicted[cell]:.2f} um2, signoff {signed[cell]:.2f} "
              f"um2, {error:+.2%}")
    print(f"area: {len(predicted)} cells within 5 percent of signoff")


def schematic_arguments(sub):
    """The specification, the benches and the schematic that they run on."""
    sub.add_argument("spec", type=Path)
    sub.add_argument("bench", nargs="*", help="benches to run (default: every bench)")
    sub.add_argument("--build", type=Path, default=Path("build"))
    sub.add_argument("--sizing", type=Path, help="sizing JSON (default: build/sizing/NAME.json)")
    sub.add_argument("--netlist", type=Path,
                     help="schematic of the top cell (default: build/netlist/NAME.spice)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pawsizer")
    commands = parser.add_subparsers(dest="command", required=True)

    sub = commands.add_parser("size", help="size the capacitor array and the drivers")
    sub.add_argument("spec", type=Path)
    sub.add_argument("--build", type=Path, default=Path("build"))
    sub.add_argument("--doc", type=Path, default=Path("doc/sizing"),
                     help="folder of the sizing report (default: doc/sizing)")
    sub.add_argument("--jobs", type=positive, help="ngspice runs at a time (default: the cores)")
    sub.add_argument("--unmet", action="store_true",
                     help="write the sizing even where a row is unmet, and print those rows")
    sub.set_defaults(run=size)

    sub = commands.add_parser("netlist", help="render the cell schematics")
    sub.add_argument("spec", type=Path)
    sub.add_argument("--build", type=Path, default=Path("build"))
    sub.add_argument("--sizing", type=Path, help="sizing JSON (default: build/sizing/NAME.json)")
    sub.add_argument("--out", type=Path, default=Path("build/netlist"))
    sub.add_argument("--fingers", type=Path,
                     help="also write the top cell with one device a finger into this folder")
    sub.set_defaults(run=netlist)

    sub = commands.add_parser("benches", help="render the testbench decks of the top cell")
    sub.add_argument("spec", type=Path)
    sub.add_argument("--build", type=Path, default=Path("build"))
    sub.add_argument("--sizing", type=Path, help="sizing JSON (default: build/sizing/NAME.json)")
    sub.add_argument("--out", type=Path, default=Path("build/benches"))
    sub.set_defaults(run=benches)

    sub = commands.add_parser("bench", help="run bench decks on a schematic at one corner")
    schematic_arguments(sub)
    sub.add_argument("--corner", default="tt")
    sub.add_argument("--form", choices=["full", "short"], help="one form (default: both)")
    sub.add_argument("--jobs", type=positive, default=1, help="runs side by side, one thread each")
    sub.add_argument("--minutes", type=float, default=180, help="time-out of one run")
    sub.add_argument("--out", type=Path, default=Path("build/bench"))
    sub.set_defaults(run=simulate)

    sub = commands.add_parser("convergence",
                              help="run each bench at its own setting and at the reference")
    schematic_arguments(sub)
    sub.add_argument("--config", type=Path, default=Path("signoff/frontend12.toml"),
                     help="signoff configuration whose post scripts measure the runs")
    sub.add_argument("--corner", action="append",
                     help="corners to run (default: every corner of the limits file)")
    sub.add_argument("--form", action="append", choices=["full", "short"],
                     help="forms to run (default: both)")
    sub.add_argument("--jobs", type=positive, help="runs side by side (default: the cores)")
    sub.add_argument("--minutes", type=float, default=300, help="time-out of one run")
    sub.add_argument("--out", type=Path, default=Path("build/convergence"))
    sub.add_argument("--reduced", action="store_true",
                     help="pair the thd forms of the reduced instance at tt and ss_cold")
    sub.set_defaults(run=convergence)

    sub = commands.add_parser("layout", help="draw the cell layouts in batch Magic")
    sub.add_argument("spec", type=Path)
    sub.add_argument("--build", type=Path, default=Path("build"))
    sub.add_argument("--sizing", type=Path, help="sizing JSON (default: build/sizing/NAME.json)")
    sub.add_argument("--cell", action="append", help="draw only this cell")
    sub.set_defaults(run=layout)

    sub = commands.add_parser("extract", help="extract the drawn cells and merge their fingers")
    sub.add_argument("--build", type=Path, default=Path("build"))
    sub.add_argument("--schematics", type=Path, default=Path("netlist"),
                     help="folder of the schematics that give the port order (default: netlist)")
    sub.add_argument("--cell", action="append", help="extract only this cell")
    sub.add_argument("--jobs", type=positive, help="Magic runs at a time (default: the cores)")
    sub.set_defaults(run=extract)

    sub = commands.add_parser("devices", help="characterise the switches at every corner")
    sub.add_argument("spec", type=Path)
    sub.add_argument("--build", type=Path, default=Path("build"))
    sub.add_argument("--jobs", type=positive, help="ngspice runs at a time (default: the cores)")
    sub.add_argument("--plots", type=Path, help="draw the device plots into this folder")
    sub.set_defaults(run=devices)

    sub = commands.add_parser("area", help="compare the predicted cell areas with signoff's")
    sub.add_argument("sizing", type=Path)
    sub.add_argument("report", type=Path)
    sub.set_defaults(run=area_check)

    argv = sys.argv[1:] if argv is None else list(argv)
    args = parser.parse_args(argv)
    args.argv = argv
    try:
        args.run(args)
    except (ParameterError, LayoutError, MergeError, SpecError, SimulationError, FrontendError,
            BenchError, ConvergenceError, ReducedError, MultError, *DeviceError,
            *SizingErrors) as error:
        print(f"pawsizer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Command line"""

import argparse
import sys
from pathlib import Path

from .cells import ParameterError, load_cells
from .layout.magic import LayoutError
from .ngspice import SimulationError
from .spec import SpecError
from .devices import DeviceDataError, KitError

DeviceError = (DeviceDataError, KitError)


def netlist(args):
    from .netlist import write_all

    for path in write_all(args.spec, args.out):
        print(f"netlist: wrote {path}")


def layout(args):
    from .layout.build import build_all

    cells = load_cells(args.spec)
    for name, count in build_all(cells, args.build, args.cell):
        print(f"layout: {name}: Magic DRC errors {count}, GDS in {args.build}/gds/{name}.gds")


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pawsizer")
    commands = parser.add_subparsers(dest="command", required=True)

    sub = commands.add_parser("netlist", help="render the cell schematics")
    sub.add_argument("spec", type=Path)
    sub.add_argument("--out", type=Path, default=Path("build/netlist"))
    sub.set_defaults(run=netlist)

    sub = commands.add_parser("layout", help="draw the cell layouts in batch Magic")
    sub.add_argument("spec", type=Path)
    sub.add_argument("--build", type=Path, default=Path("build"))
    sub.add_argument("--cell", action="append", help="draw only this cell")
    sub.set_defaults(run=layout)

    sub = commands.add_parser("devices", help="characterise the switches at every corner")
    sub.add_argument("spec", type=Path)
    sub.add_argument("--build", type=Path, default=Path("build"))
    sub.add_argument("--jobs", type=positive, help="ngspice runs at a time (default: the cores)")
    sub.add_argument("--plots", type=Path, help="draw the device plots into this folder")
    sub.set_defaults(run=devices)

    argv = sys.argv[1:] if argv is None else list(argv)
    args = parser.parse_args(argv)
    args.argv = argv
    try:
        args.run(args)
    except (ParameterError, LayoutError, SpecError, SimulationError, *DeviceError) as error:
        print(f"pawsizer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Extraction of a drawn cell"""

import re
import shutil
from pathlib import Path

from .magic import LayoutError, run_magic

LIBRARY = ("unitcap", "tgate", "m1gate", "nswitch", "pswitch", "inverter", "group_slice")

# Port numbers that the renumbering passes through, clear of the drawn ones
SPARE_INDEX = 1000


def schematic_ports(path, cell):
    """The ports of a cell in the order of its schematic's .subckt line."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{cell}: the schematic {path} is missing")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            if len(words) < 3:
                raise LayoutError(f"{path}: the subcircuit {cell} has no ports")
            return words[2:]
    raise LayoutError(f"{path}: no .subckt {cell}")


def extract_script(cell, gds, ports, netlist):
    """Batch Magic commands that extract a cell flat from its GDS, capacitance only and
    one device a finger."""
    lines = [
        f"# extraction of {cell}",
        "crashbackups stop",
        "drc off",
        f"gds read {gds}",
        f"if {{[cellname list exists {cell}] eq 0}} {{ error \"the GDS holds no cell {cell}\" }}",
        f"load {cell}",
        "select top cell",
        "expand",
    ]

    # Number the ports as the schematic does
    for index, name in enumerate(ports, 1):
        lines.append(f"port {name} index {SPARE_INDEX + index}")
    for index, name in enumerate(ports, 1):
        lines.append(f"port {name} index {index}")

    # Extract every finger as a device of its own, with no capacitance left out
    lines += [
        "extract do local",
        "extract do capacitance",
        "extract no resistance",
        "extract all",
        "ext2spice lvs",
        "ext2spice format ngspice",
        "ext2spice hierarchy off",
        "ext2spice subcircuit top on",
        "ext2spice merge none",
        "ext2spice cthresh 0",
        f"ext2spice -o {netlist}",
        "",
    ]
    return "\n".join(lines)


def subckt_ports(text, cell):
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\b(.*)$", text, re.M | re.I)
    if not match:
        raise LayoutError(f"{cell}: the extracted netlist has no .subckt {cell}")
    return match[1].split()


def extract_cell(cell, build_root, schematic, timeout=300):
    """Extract build/gds/CELL.gds in its own run folder into build/extract/CELL.spice."""
    root = Path(build_root).resolve()
    gds = root / "gds" / f"{cell}.gds"
    if not gds.is_file():
        raise LayoutError(f"{cell}: the GDS {gds} is missing; run make layouts first")
    ports = schematic_ports(schematic, cell)

    # Start from an empty run folder and no published netlist
    folder = root / "extract" / "run" / cell
    if folder.exists():
        shutil.rmtree(folder)
    target = root / "extract" / f"{cell}.spice"
    if target.exists():
        target.unlink()

    # Extract, then check what Magic wrote before publishing it
    written = folder / f"{cell}.spice"
    log = run_magic(extract_script(cell, gds, ports, written.name), folder, timeout)
    if not written.is_file():
        raise LayoutError(f"{cell}: Magic wrote no netlist; see {log}")
    text = written.read_text()
    found = subckt_ports(text, cell)
    if found != ports:
        raise LayoutError(f"{cell}: extracted ports {' '.join(found)} differ from the "
                          f"schematic's {' '.join(ports)}; see {log}")
    if not re.search(r"^X", text, re.M):
        raise LayoutError(f"{cell}: the extracted netlist holds no device; see {log}")
    shutil.copyfile(written, target)
    return target

"""Magic Tcl writer and batch runner."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from ..cells import GRID_NM


class LayoutError(RuntimeError):
    """A layout that could not be written or run."""


def um(nm):
    return f"{nm / 1000:.3f}um"


class Tcl:
    """Collects the Magic commands that draw one cell, in nm."""

    def __init__(self, cell):
        self.cell = cell
        self.lines = [f"# {cell}", "drc off", "snap internal",
                      f"cellname rename (UNNAMED) {cell}", f"load {cell}"]
        self.ports = []

    def _check(self, *values):
        for value in values:
            if int(value) != value or int(value) % GRID_NM:
                raise LayoutError(f"{self.cell}: coordinate {value} nm is off the grid")

    def box(self, x0, y0, x1, y1):
        self._check(x0, y0, x1, y1)
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"{self.cell}: empty box {x0} {y0} {x1} {y1}")
        self.lines.append(f"box {um(x0)} {um(y0)} {um(x1)} {um(y1)}")

    def paint(self, layer, x0, y0, x1, y1):
        self.box(x0, y0, x1, y1)
        self.lines.append(f"paint {layer}")

    def comment(self, text):
        self.lines.append(f"# {text}")

    def use(self, child, name, x, y):
        """Place a child cell with its lower left corner at x, y."""
        self._check(x, y)
        self.lines.append(f"box {um(x)} {um(y)} {um(x)} {um(y)}")
        self.lines.append(f"getcell {child} child ll")
        self.lines.append(f"identify {name}")

    def label(self, text, layer, x0, y0, x1, y1, port=True, use=None):
        """Label a net on metal, and make it a port when asked."""
        self.box(x0, y0, x1, y1)
        self.lines.append(f"label {text} FreeSans 0.1um 0 0 0 c {layer}")
        if port:
            self.ports.append(text)
            index = len(self.ports)
            self.lines.append(f"port make {index}")
            if use:
                self.lines.append(f"port use {use}")

    def text(self):
        return "\n".join(self.lines) + "\n"


def magic_rc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set, so the kit's Magic rc file cannot be found")
    rc = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise LayoutError(f"the kit's Magic rc file is missing: {rc}")
    return rc


def magic_binary():
    found = shutil.which(os.environ.get("MAGIC", "magic"))
    if not found:
        raise LayoutError("Magic is not on PATH (set MAGIC to its path)")
    return found


def run_magic(script, folder, timeout=300):
    """Run one Tcl script in batch Magic inside its own folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rc = magic_rc()
    binary = magic_binary()
    path = folder / "run.tcl"
    path.write_text(script + "quit -noprompt\n")
    log = folder / "magic.log"
    try:
        result = subprocess.run(
            [binary, "-dnull", "-noconsole", "-rcfile", str(rc), "run.tcl"],
            cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
            text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise LayoutError(f"Magic timed out after {timeout} s; see {log}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LayoutError(f"Magic exited {result.returncode}; see {log}")
    failed = [line for line in (result.stdout + result.stderr).splitlines()
              if re.match(r"^(Error|.*error while executing|invalid command)", line)]
    if failed:
        raise LayoutError(f"Magic reported {failed[0]!r}; see {log}")
    return log


def drc_count(log_text):
    """Read the DRC error count that a script printed as 'DRCCOUNT n'."""
    match = re.findall(r"^DRCCOUNT (\d+)$", log_text, re.M)
    if not match:
        raise LayoutError("no DRC count in the Magic log")
    return int(match[-1])


def finish_script(tcl, gds_path, mag_folder):
    """Append the save, GDS write and Magic DRC report to a cell script."""
    return tcl.text() + "\n".join([
        "select top cell",
        "expand",
        "drc style drc(full)",
        "drc on",
        "drc check",
        "drc catchup",
        'puts "DRCCOUNT [drc list count total]"',
        "select top cell",
        'puts "DRCWHY [drc listall why]"',
        f"writeall force",
        f"gds write {gds_path}",
        f"file mkdir {mag_folder}",
        f"save {mag_folder}/{tcl.cell}.mag",
        "",
    ])


def build_cell(tcl, build_root, timeout=300):
    """Draw one cell in its own run folder and return its Magic DRC count."""
    root = Path(build_root).resolve()
    folder = root / "layout" / tcl.cell
    if folder.exists():
        shutil.rmtree(folder)
    gds = root / "gds" / f"{tcl.cell}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    if gds.exists():
        gds.unlink()
    log = run_magic(finish_script(tcl, gds, root / "mag"), folder, timeout)
    if not gds.is_file():
        raise LayoutError(f"{tcl.cell}: Magic wrote no GDS; see {log}")
    return drc_count(log.read_text()), log

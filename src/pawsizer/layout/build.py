"""Draw every cell"""

from . import cells as drawings
from .magic import build_cell
from .mim import unitcap_tcl


def scripts(cells):
    """Return the Magic script of every cell, by name."""
    return {
        "unitcap": unitcap_tcl(cells.unitcap),
        "tgate": drawings.tgate(cells.tgate),
        "m1gate": drawings.tgate(cells.m1gate, name="m1gate"),
        "nswitch": drawings.nswitch(cells.nswitch),
        "pswitch": drawings.pswitch(cells.pswitch),
        "inverter": drawings.inverter(cells.inverter),
        "group_slice": drawings.group_slice(cells.group_slice),
    }


def build_all(cells, build_root, only=None):
    """Draw the cells one Magic run each and yield each name with its DRC count."""
    for name, tcl in scripts(cells).items():
        if only and name not in only:
            continue
        count, _ = build_cell(tcl, build_root)
        yield name, count

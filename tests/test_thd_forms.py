"""Short and full THD forms on the schematic at ss_cold"""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
import tempfile

import pytest

from pawsizer import ngspice
from pawsizer.measure import printed
from pawsizer.measure import thd as thd_figures
from pawsizer.schematic import Design

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "frontend12.toml"
SIZING = ROOT / "build" / "sizing" / "frontend12.json"
NETLIST = ROOT / "build" / "netlist" / "frontend12.spice"
LIMIT_DBC = -70.0
CORNER = "ss_cold"

# The full form takes about 20 minutes alone on one core, more beside the rest of CI
TIMEOUT_S = 5400

_started = {}


def start():
    """Start both forms in the background, once, so that the full form's run overlaps the
    rest of the test session; conftest.py calls this when the session holds this module."""
    if "future" not in _started:
        folder = Path(tempfile.mkdtemp(prefix="thd_forms_"))
        design = Design(SPEC, SIZING, NETLIST)
        decks = [design.deck("thd", form, CORNER, folder) for form in ("full", "short")]
        print(f"starting the short and full thd forms at {CORNER} in {folder}")
        pool = ThreadPoolExecutor(max_workers=2)
        _started["future"] = [pool.submit(ngspice.run, deck, TIMEOUT_S) for deck in decks]
        pool.shutdown(wait=False)
    return _started["future"]


def thd(result):
    values = printed.read(result.stdout, [f"sample_{index}" for index in range(32)])
    return thd_figures.thd([values[f"sample_{index}"] for index in range(32)], 3)


@pytest.mark.xfail(reason="listed miss: the full form's figure moves with the solver by more than "
                   "a tenth of the margin (-73.03 dBc with Sparse, -72.56 dBc with KLU and "
                   "-72.77 dBc with KLU and gear at ss_cold), so the comparison cannot decide")
def test_short_form_stands_in_for_the_full_one():
    full, short = (future.result() for future in start())
    found = {"full": thd(full), "short": thd(short)}
    margin = LIMIT_DBC - found["full"].thd_dbc
    difference = abs(found["full"].thd_dbc - found["short"].thd_dbc)
    print(f"thd at {CORNER}: full form {found['full'].thd_dbc:.3f} dBc in {full.seconds:.0f} s, "
          f"short form {found['short'].thd_dbc:.3f} dBc in {short.seconds:.0f} s")
    print(f"difference {difference:.3f} dB against a tenth of the margin, {margin / 10:.3f} dB")
    assert margin > 0
    assert difference <= margin / 10

"""Batch ngspice runner"""

import pytest

from pawsizer import ngspice
from pawsizer.ngspice import Deck, SimulationError

DIVIDER = """* divider
* Sources
v1 in 0 1
* DUT
r1 in out 1k
r2 out 0 3k
.control
op
{measures}
quit
.endc
.end
"""


def deck(tmp_path, name, measures, outputs=()):
    return Deck(name, DIVIDER.format(measures=measures), tmp_path / name, outputs)


def test_values_of_a_good_run(tmp_path):
    print("a divider of 1k over 3k from 1 V must read 0.75 V")
    result = ngspice.run(deck(tmp_path, "good", "let vout = v(out)\nprint vout"))
    assert result.values["vout"] == pytest.approx(0.75, rel=1e-9)
    init = (tmp_path / "good" / ".spiceinit").read_text()
    print(init)
    assert "set num_threads=1" in init
    assert "set rndseed=1" in init
    assert result.log.is_file()


@pytest.mark.parametrize("name, measures, words", [
    ("failed_measure", "tran 1n 10n\nmeas tran late find v(out) at=20n\nprint v(out)", "late"),
    ("wrong_analysis", "meas dc late find v(out) at=2\nprint v(out)", "failed"),
    ("missing_vector", "let late = v(nothere)\nprint late", "vector"),
    ("missing_print", "print v(nothere)", "not available"),
    ("bad_command", "wrdata out.dat v(gone)", "vector"),
])
def test_a_broken_run_fails_with_its_log(tmp_path, name, measures, words):
    print(f"{name} must fail although ngspice exits 0")
    with pytest.raises(SimulationError, match=words) as caught:
        ngspice.run(deck(tmp_path, name, measures))
    print(caught.value)
    assert str(tmp_path / name / f"{name}.log") in str(caught.value)


def test_a_non_zero_exit_fails(tmp_path):
    print("a deck that ngspice cannot read must fail on its exit code or its error")
    broken = Deck("broken", "* broken\nX1 a b nosuch\n.end\n", tmp_path / "broken")
    with pytest.raises(SimulationError, match="broken"):
        ngspice.run(broken)


def test_a_missing_output_fails(tmp_path):
    print("a deck that writes no file it owes must fail")
    with pytest.raises(SimulationError, match="wrote no out.dat"):
        ngspice.run(deck(tmp_path, "quiet", "print v(out)", outputs=("out.dat",)))


def test_a_name_printed_twice_fails(tmp_path):
    print("a value printed twice under one name is ambiguous")
    with pytest.raises(SimulationError, match="printed twice"):
        ngspice.run(deck(tmp_path, "twice", "let a = v(out)\nprint a\nprint a"))


def test_pool_runs_every_deck_in_its_own_folder(tmp_path):
    print("six decks on three workers, each in a folder of its own")
    decks = [deck(tmp_path, f"run{k}", f"let vout = v(out) * {k}\nprint vout") for k in range(6)]
    lines = []
    results = ngspice.run_all(decks, jobs=3, progress=lines.append)
    assert [result.values["vout"] for result in results] == pytest.approx(
        [0.75 * k for k in range(6)])
    assert len({result.deck.folder for result in results}) == 6
    assert len(lines) == 6


def test_pool_raises_after_every_deck_has_run(tmp_path):
    print("one failed deck among three fails the pool, and the others still run")
    decks = [deck(tmp_path, "first", "print v(out)"),
             deck(tmp_path, "bad", "tran 1n 10n\nmeas tran late find v(out) at=20n"),
             deck(tmp_path, "last", "print v(out)")]
    with pytest.raises(SimulationError, match="bad"):
        ngspice.run_all(decks, jobs=1)
    assert (tmp_path / "last" / "last.log").is_file()


@pytest.mark.parametrize("text", ["0", "-2", "two", "1.5"])
def test_garbled_worker_count_fails(monkeypatch, text):
    print(f"PAWSIZER_JOBS={text} must be refused")
    monkeypatch.setenv("PAWSIZER_JOBS", text)
    with pytest.raises(SimulationError, match="PAWSIZER_JOBS"):
        ngspice.workers()


def test_read_values():
    print("measure lines with a trailing point are read, other lines are not")
    text = "vout = 7.5e-01\ntrack               =  1.19e+00 at=  9.5e-08\nStack = 0 bytes.\n"
    assert ngspice.read_values(text) == {"vout": 0.75, "track": 1.19}


def test_version():
    print("ngspice reports its version")
    assert ngspice.version().startswith("ngspice-")

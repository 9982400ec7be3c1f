"""Batch ngspice runs"""

import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

SEED = 1
TIMEOUT_S = 1800

# Settings of every run, written to the .spiceinit of its folder. The first two
# are the kit's own advice for its models (BSIM nf and W handling, faster loading).
SPICEINIT = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1", "set numdgt=10"]

FAILED_MEASURE = re.compile(r"^\s*(\.?meas(ure)?\b.*\bfailed!|Error: measure\b)", re.I)
MISSING_VECTOR = re.compile(r"no such vector|is not available or has zero length", re.I)
ERROR = re.compile(r"^\s*(Error\b|Fatal\b)|simulation\(s\) aborted|Simulation interrupted"
                   r"|Timestep too small|no simulations run|Unable to open", re.I)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)"
                   r"(\s+(at|from|to|targ|trig)\s*=.*)?\s*$", re.I)


class SimulationError(RuntimeError):
    """An ngspice run whose results cannot be used."""


@dataclass
class Deck:
    """One deck to run in a folder of its own, with the files it must write."""

    name: str
    text: str
    folder: Path
    outputs: tuple = ()
    seed: int = SEED


@dataclass
class Result:
    deck: Deck
    log: Path
    stdout: str
    seconds: float
    values: dict = field(default_factory=dict)
    cpu_seconds: float = 0.0

    def output(self, name):
        return self.deck.folder / name


def binary():
    found = shutil.which(os.environ.get("NGSPICE", "ngspice"))
    if not found:
        raise SimulationError("ngspice is not on PATH (set NGSPICE to its path)")
    return found


def version():
    """The version line of ngspice, such as 'ngspice-45'."""
    result = subprocess.run([binary(), "-v"], capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=60)
    match = re.search(r"ngspice-\S+", result.stdout + result.stderr)
    if result.returncode != 0 or not match:
        raise SimulationError(f"'ngspice -v' printed no version (exit {result.returncode})")
    return match[0]


def workers():
    """Worker count: PAWSIZER_JOBS, or the cores this process may use."""
    text = os.environ.get("PAWSIZER_JOBS")
    if text:
        if not text.isdigit() or int(text) < 1:
            raise SimulationError(f"PAWSIZER_JOBS={text!r} is not a positive count")
        return int(text)
    return len(os.sched_getaffinity(0))


def problems(stdout, stderr):
    """Lines that make a run's results worthless: errors, failed measures, missing vectors."""
    found = []
    for line in (stdout + "\n" + stderr).splitlines():
        if FAILED_MEASURE.search(line) or MISSING_VECTOR.search(line) or ERROR.search(line):
            found.append(line.strip())
    return found


def read_values(stdout):
    """Every 'name = number' line, by lower-case name. A name printed twice is an error."""
    values = {}
    for line in stdout.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        name = match[1].lower()
        if name in values:
            raise SimulationError(f"{name} is printed twice")
        values[name] = float(match[2])
    return values


def run(deck, timeout=TIMEOUT_S):
    """Run one deck in its own folder and check its log."""
    folder = Path(deck.folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT + [f"set rndseed={deck.seed}"]) + "\n")
    path = folder / f"{deck.name}.sp"
    path.write_text(deck.text)
    log = folder / f"{deck.name}.log"

    start = time.monotonic()
    returncode, cpu, stdout, stderr = _spawn([binary(), "-b", path.name], folder, timeout)
    seconds = time.monotonic() - start
    log.write_text(stdout + "\n--- stderr ---\n" + stderr)
    if returncode is None:
        raise SimulationError(f"{deck.name}: ngspice ran past {timeout} s; see {log}")

    if returncode != 0:
        raise SimulationError(f"{deck.name}: ngspice exited {returncode}; see {log}")
    found = problems(stdout, stderr)
    if found:
        raise SimulationError(f"{deck.name}: {found[0]!r}; see {log}")
    missing = [name for name in deck.outputs if not (folder / name).is_file()]
    if missing:
        raise SimulationError(f"{deck.name}: ngspice wrote no {', '.join(missing)}; see {log}")
    try:
        values = read_values(stdout)
    except SimulationError as error:
        raise SimulationError(f"{deck.name}: {error}; see {log}") from None
    return Result(deck, log, stdout, seconds, values, cpu)


def _spawn(command, folder, timeout):
    """Run a command in a folder with its output in files there, and return its exit
    code (None after a time-out), its CPU seconds, its output and its error output.

    The child is reaped with wait4, which gives its own CPU time even where other runs
    share the process.
    """
    out_path, err_path = Path(folder) / ".stdout", Path(folder) / ".stderr"
    with open(out_path, "w") as out, open(err_path, "w") as err:
        process = subprocess.Popen(command, cwd=folder, stdout=out, stderr=err,
                                   stdin=subprocess.DEVNULL,
                                   env={**os.environ, "HOME": str(folder)})
        deadline = time.monotonic() + timeout
        timed_out = False
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() > deadline:
                process.kill()
                _, status, usage = os.wait4(process.pid, 0)
                timed_out = True
                break
            time.sleep(0.05)

    # Mark the child reaped, so that Popen does not wait for it again
    process.returncode = os.waitstatus_to_exitcode(status)
    stdout = out_path.read_text(errors="replace")
    stderr = err_path.read_text(errors="replace")
    out_path.unlink()
    err_path.unlink()
    cpu = usage.ru_utime + usage.ru_stime
    return (None if timed_out else process.returncode), cpu, stdout, stderr


def run_all(decks, jobs=None, progress=None, timeout=TIMEOUT_S):
    """Run decks on a pool of workers and return their results in order.

    Every deck runs to its end, and then the first failure is raised with the
    count of the others.
    """
    decks = list(decks)
    jobs = max(1, min(jobs or workers(), len(decks) or 1))

    def one(deck):
        try:
            result = run(deck, timeout)
        except SimulationError as error:
            if progress:
                progress(f"{deck.name}: failed")
            return error
        if progress:
            progress(f"{deck.name}: done in {result.seconds:.1f} s")
        return result

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        outcomes = list(pool.map(one, decks))
    failures = [outcome for outcome in outcomes if isinstance(outcome, SimulationError)]
    if failures:
        more = f" ({len(failures) - 1} more failed)" if len(failures) > 1 else ""
        raise SimulationError(f"{failures[0]}{more}")
    return outcomes

"""Convergence pairs of the bench figures"""

import re
import shlex
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import ngspice
from .benches import ACCURACY, BENCHES, FORMS, Accuracy
from .measure import MeasureError
from .measure.printed import read as read_printed

# Figures of each bench that a row judges, as printed by the bench's post script. The top
# plate's peak prints both extremes under one name, so the post script's own names of the
# two are taken, each against its own bound of the row.
FIGURES = {
    "settling": [("error_lsb", "settling.error_lsb", "max"),
                 ("top_peak_high_v", "settling.top_peak_v", "max"),
                 ("top_peak_low_v", "settling.top_peak_v", "min")],
    "hold": [("lost_lsb", "hold.lost_lsb", "max")],
    "pedestal": [("span_mv", "pedestal.span_mv", "max")],
    "thd": [("thd_dbc", "thd.thd_dbc", "max")],
    "thd490": [("thd_dbc", "thd490.thd_dbc", "max")],
}

# Share of a row's margin within which a deck's figure must match its reference
SHARE = 0.1


class ConvergenceError(RuntimeError):
    """A pair that cannot be run or judged."""


@dataclass(frozen=True)
class Bound:
    """The limit of one figure: the row, its limit and which side it bounds."""

    row: str
    limit: float
    side: str
    stretch: bool

    def margin(self, value):
        """Distance from the value to the limit, negative where the value misses it."""
        return self.limit - value if self.side == "max" else value - self.limit


@dataclass
class Pair:
    """One figure at one corner, at the deck's setting and at its reference."""

    instance: str
    bench: str
    form: str
    corner: str
    figure: str
    bound: Bound
    deck: float
    reference: float
    deck_cpu: float
    reference_cpu: float
    setting: object

    @property
    def difference(self):
        return abs(self.deck - self.reference)

    @property
    def allowed(self):
        """A tenth of the distance from the reference figure to the limit. A stretch row that
        the figure misses gives its distance all the same."""
        return SHARE * abs(self.bound.margin(self.reference))

    @property
    def passed(self):
        return self.difference <= self.allowed


def bound(spec, figure, side):
    """The binding row of a figure, else its stretch row, with the limit of one side."""
    rows = [row for row in spec.rows if row.figure == figure and not row.samples]
    binding = [row for row in rows if not row.stretch]
    row = (binding or rows or [None])[0]
    if row is None:
        raise ConvergenceError(f"no row judges {figure}")
    limit = row.high if side == "max" else row.low
    if limit is None:
        raise ConvergenceError(f"row {row.name} has no {side} bound for {figure}")
    return Bound(row.name, limit, side, row.stretch)


def post_commands(config):
    """The post script of each bench in a signoff configuration, by bench name."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ConvergenceError(f"{config}: {error}") from None
    found = {entry.get("name"): entry.get("post") for entry in data.get("bench", [])}
    missing = [name for name in BENCHES if not found.get(name)]
    if missing:
        raise ConvergenceError(f"{config}: no post script for {', '.join(missing)}")
    return found


def measure(post, log, root, bench):
    """The judged figures of a bench (FIGURES) that its post script prints for one run's
    log."""
    command = post.replace("$SIGNOFF_DIR/run.log", str(log))
    if "$" in command:
        raise ConvergenceError(f"post script {post!r} names more than the run's log")
    done = subprocess.run(shlex.split(command), cwd=root, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=600)
    if done.returncode != 0:
        raise ConvergenceError(f"{command}: exit {done.returncode}: {done.stderr.strip()}")
    try:
        return read_printed(done.stdout, [name for name, _, _ in FIGURES[bench]])
    except MeasureError as error:
        raise ConvergenceError(f"{command}: {error}") from None


def decks(design, bench, form, corner, folder, accuracy):
    """The deck of a bench at one corner and its reference, as ngspice decks."""
    run = design.deck(bench, form, corner, folder, "deck", accuracy=accuracy)
    reference = design.deck(bench, form, corner, folder, "reference",
                            accuracy=accuracy.reference())
    return run, reference


def judge(spec, instance, bench, form, corner, figures, reference, deck_cpu, reference_cpu,
          accuracy):
    """The pairs of every judged figure of one bench run and its reference."""
    pairs = []
    for name, figure, side in FIGURES[bench]:
        for found in (figures, reference):
            if name not in found:
                raise ConvergenceError(f"{bench} {form} at {corner}: no {name} printed")
        pairs.append(Pair(instance, bench, form, corner, name, bound(spec, figure, side),
                          figures[name], reference[name], deck_cpu, reference_cpu, accuracy))
    return pairs


def worst_corner(spec, bench, name, figures_by_corner):
    """The corner where one figure of a bench comes closest to its limit."""
    if not figures_by_corner:
        raise ConvergenceError(f"{bench}: no corner to pick the worst of")
    sides = {entry[0]: entry[1:] for entry in FIGURES[bench]}
    if name not in sides:
        raise ConvergenceError(f"{bench} has no judged figure {name}")
    figure, side = sides[name]
    least = None
    for corner, figures in figures_by_corner.items():
        if name not in figures:
            raise ConvergenceError(f"{bench} at {corner}: no {name} printed")
        margin = bound(spec, figure, side).margin(figures[name])
        if least is None or margin < least[1]:
            least = (corner, margin)
    return least[0]


def run_pairs(design, benches, forms, folder, config, root, jobs=None, progress=print,
              corners=None, timeout=ngspice.TIMEOUT_S, settings=None, instance="frontend12"):
    """Run every bench of every form at every corner at its own setting, then the reference
    at tt and at the worst corner, and return the pairs.

    settings holds the setting of each (bench, form), the decks' own by default.
    """
    spec = design.spec
    settings = settings or ACCURACY
    posts = post_commands(config)
    corners = list(corners or [corner.name for corner in spec.corners])
    folder = Path(folder) / instance

    # Run each deck at every corner at its own setting
    plain = {(bench, form, corner): design.deck(bench, form, corner, folder / "deck",
                                                accuracy=settings[(bench, form)])
             for bench in benches for form in forms for corner in corners}
    progress(f"convergence: {instance}: {len(plain)} runs at the decks' settings")
    results = dict(zip(plain, ngspice.run_all(plain.values(), jobs, progress, timeout)))
    figures = {key: measure(posts[key[0]], result.log, root, key[0])
               for key, result in results.items()}

    # Pick tt and the worst corner of each judged figure for the references
    wanted = {}
    for bench in benches:
        for form in forms:
            by_corner = {corner: figures[(bench, form, corner)] for corner in corners}
            picked = {"tt"} | {worst_corner(spec, bench, name, by_corner)
                               for name, _, _ in FIGURES[bench]}
            picked &= set(corners)
            for corner in sorted(picked):
                wanted[(bench, form, corner)] = design.deck(
                    bench, form, corner, folder / "reference",
                    accuracy=settings[(bench, form)].reference())
    progress(f"convergence: {instance}: {len(wanted)} reference runs")
    references = dict(zip(wanted, ngspice.run_all(wanted.values(), jobs, progress, timeout)))

    pairs = []
    for key, result in references.items():
        bench, form, corner = key
        pairs += judge(spec, instance, bench, form, corner, figures[key],
                       measure(posts[bench], result.log, root, bench), results[key].cpu_seconds,
                       result.cpu_seconds, settings[(bench, form)])
    return pairs


def table(pairs):
    """The pairs as a Markdown table, in the order given."""
    lines = ["| instance | bench | form | corner | figure | row | reltol | step | method | deck | "
             "reference | difference | a tenth of the margin | CPU s, deck | "
             "CPU s, reference | |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for pair in pairs:
        lines.append(
            f"| {pair.instance} | `{pair.bench}` | {pair.form} | {pair.corner} | "
            f"`{pair.figure}` | {pair.bound.row}{' (stretch)' if pair.bound.stretch else ''} | "
            f"{pair.setting.reltol:g} | {pair.setting.step * 1e9:g} ns | {pair.setting.method} | "
            f"{pair.deck:.6g} | "
            f"{pair.reference:.6g} | {pair.difference:.3g} | {pair.allowed:.3g} | "
            f"{pair.deck_cpu:.0f} | {pair.reference_cpu:.0f} | "
            f"{'passes' if pair.passed else 'fails'} |")
    return "\n".join(lines)


ROW = re.compile(r"^\| (\w+) \| `(\w+)` \| (\w+) \| (\w+) \| `(\w+)` \| [^|]+\| "
                 r"([0-9.e+-]+) \| ([0-9.e+-]+) ns \| (trap|gear) \| ([0-9.e+-]+) \| "
                 r"([0-9.e+-]+) \|")


def recorded(text):
    """Every row of the convergence tables in a text (tables whose header starts with
    "| instance | bench |") as {(instance, bench, form, corner, figure): (setting, deck
    figure, reference figure)}."""
    found, inside = {}, False
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("| instance | bench |"):
            inside = True
            continue
        if not line.startswith("|"):
            inside = False
        if not inside or line.startswith("|---"):
            continue
        match = ROW.match(line)
        if not match:
            raise ConvergenceError(f"line {number}: not a row of a convergence table: {line}")
        key = match.group(1, 2, 3, 4, 5)
        if key[1] not in BENCHES or key[2] not in FORMS:
            raise ConvergenceError(f"line {number}: no bench {key[1]} in form {key[2]}")
        if key in found:
            raise ConvergenceError(f"line {number}: {' '.join(key)} is recorded twice")
        found[key] = (Accuracy(float(match[6]), float(match[7]) * 1e-9, match[8]),
                      float(match[9]), float(match[10]))
    if not found:
        raise ConvergenceError("no row of a convergence table")
    return found


def recorded_settings(text, instance="frontend12"):
    """The setting {(bench, form): Accuracy} of one instance's rows. A bench and form whose
    rows name two settings is an error."""
    found = {}
    for key, (setting, _, _) in recorded(text).items():
        if key[0] != instance:
            continue
        if found.setdefault(key[1:3], setting) != setting:
            raise ConvergenceError(f"{key[1]} {key[2]} has two settings")
    return found

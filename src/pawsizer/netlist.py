"""Schematic netlists from Jinja2 templates"""

from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)),
        undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def render_all(cells, source):
    """Return every cell's schematic as text, by cell name."""
    env = environment()
    context = {
        "unitcap": {"unit": cells.unitcap},
        "tgate": {"gate": cells.tgate},
        "m1gate": {"gate": cells.m1gate},
        "nswitch": {"dev": cells.nswitch},
        "pswitch": {"dev": cells.pswitch},
        "inverter": {"inv": cells.inverter},
        "group_slice": {"group": cells.group_slice},
    }
    return {name: env.get_template(f"{name}.spice.j2").render(source=source, **values)
            for name, values in context.items()}


def render_top(top, source, expand=False):
    """The top cell's schematic, with every finger a device of its own when expand is set."""
    template = environment().get_template("frontend12.spice.j2")
    return template.render(top=top, source=source, bank=top.bank, phases=top.phases,
                           inverter=top.inverter, unit=top.unit, bridge=top.bridge,
                           expand=expand)


def write_cells(cells, source, folder):
    """Render every schematic of a cell set into folder and return the paths written."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in render_all(cells, source).items():
        path = folder / f"{name}.spice"
        path.write_text(text)
        written.append(path)
    return written

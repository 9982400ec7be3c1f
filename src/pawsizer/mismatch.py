"""Mismatch multiplier of kit devices"""

import re
from dataclasses import dataclass

KIT_PREFIX = "sky130_fd_pr__"
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
INLINE_COMMENT = re.compile(r"(;|(^|\s)\$).*$")
AROUND_EQUALS = re.compile(r"\s*=\s*")


class MultError(ValueError):
    """A netlist whose kit devices would draw their mismatch at the wrong scale."""


@dataclass(frozen=True)
class Instance:
    """One X instance, numbered by its first line in the file."""

    line: int
    name: str
    model: str
    m: float
    mult: float | None

    @property
    def kit(self):
        return self.model.lower().startswith(KIT_PREFIX)


def statements(text, where):
    """Element lines outside .control, continuations joined, with their first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if not stripped.startswith("."):
            stripped = INLINE_COMMENT.sub("", stripped).strip()
        if stripped.startswith("+"):
            if not lines:
                raise MultError(f"{where}:{number}: a continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
        elif stripped:
            lines.append((number, stripped))

    # Drop the directives and the commands of the control section
    found = []
    control = False
    for number, line in lines:
        head = line.split()[0].lower()
        if head == ".control":
            control = True
        elif head == ".endc":
            control = False
        elif not control and not head.startswith("."):
            found.append((number, line))
    if control:
        raise MultError(f"{where}: a .control section without .endc")
    return found


def _count(parameters, key, where):
    text = parameters.get(key)
    if text is None:
        return None
    if not NUMBER.match(text):
        raise MultError(f"{where}: cannot read {key}={text!r} as a number")
    value = float(text)
    if value <= 0:
        raise MultError(f"{where}: {key}={text} is not a positive count")
    return value


def instance(number, line, where):
    """An X line as nets, model and parameters, or None for any other element."""
    words = AROUND_EQUALS.sub("=", line).split()
    here = f"{where}:{number}"
    kit_words = [word for word in words if word.lower().startswith(KIT_PREFIX)]
    if words[0][0].lower() != "x":
        if kit_words:
            raise MultError(f"{here}: {words[0]} names the kit device {kit_words[0]} but is "
                            f"no X instance")
        return None

    # Split the nets and model from the parameters
    plain = [word for word in words[1:] if "=" not in word]
    if words[1:len(plain) + 1] != plain:
        raise MultError(f"{here}: {words[0]}: a net or model follows the parameters")
    if len(plain) < 2:
        raise MultError(f"{here}: {words[0]}: an instance without nets and model")
    model = plain[-1]
    if any(word.lower().startswith(KIT_PREFIX) for word in plain[:-1]):
        raise MultError(f"{here}: {words[0]}: a kit device name stands among the nets")

    # Read the parameters, each once
    parameters = {}
    for word in words[len(plain) + 1:]:
        key, _, value = word.partition("=")
        key = key.lower()
        if not key or not value or "=" in value or key in parameters:
            raise MultError(f"{here}: {words[0]}: cannot read the parameter {word!r}")
        parameters[key] = value
    m = _count(parameters, "m", f"{here}: {words[0]}")
    mult = _count(parameters, "mult", f"{here}: {words[0]}")
    return Instance(number, words[0], model, 1.0 if m is None else m, mult)


def instances(text, where="netlist"):
    """Every X instance of a netlist or deck. A line that cannot be read raises MultError."""
    lines = statements(text, where)
    if not lines:
        raise MultError(f"{where}: holds no element line")
    found = []
    for number, line in lines:
        item = instance(number, line, where)
        if item is not None:
            found.append(item)
    return found


def check_mult(text, where="netlist"):
    """Return the X instances of a netlist after checking that every kit device carries
    mult equal to m.

    The kit scales each instance's mismatch by its mult parameter and draws one sample an
    instance, whatever m is. A kit device with m above one and no mult, a mult that
    differs from m, m above one on a subcircuit of the project (whose kit devices m cannot
    reach with mult) and any line that cannot be read raise MultError, naming the lines.
    """
    found = instances(text, where)
    problems = []
    for item in found:
        here = f"{where}:{item.line}: {item.name} {item.model}"
        if not item.kit:
            if item.m > 1:
                problems.append(f"{here}: m={item.m:g} on a subcircuit, so each kit device in "
                                f"it draws the mismatch of one instance")
        elif item.mult is None and item.m > 1:
            problems.append(f"{here}: m={item.m:g} without mult")
        elif item.mult is not None and item.mult != item.m:
            problems.append(f"{here}: m={item.m:g} but mult={item.mult:g}")
    if problems:
        shown = problems[:10]
        if len(problems) > len(shown):
            shown.append(f"and {len(problems) - len(shown)} more")
        raise MultError("\n".join(shown))
    return found

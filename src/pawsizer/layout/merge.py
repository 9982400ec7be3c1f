"""Merge of parallel fingers"""

import re
from dataclasses import dataclass, field
from decimal import Context, Decimal
from pathlib import Path

MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
UNIT_MODELS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")
JUNCTIONS = ("ad", "pd", "as", "ps")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
SCALED = re.compile(r"^([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)(meg|[afpnumkgt])?$", re.I)
DIRECTIVES = (".subckt", ".ends", ".end")
INLINE_COMMENT = re.compile(r"\s\$.*$")

# Means carry 17 significant digits, so that m times the mean gives back the sum
MEAN = Context(prec=17)


class MergeError(ValueError):
    """A netlist that cannot be merged."""


@dataclass
class Device:
    """One kit device of an extracted netlist."""

    name: str
    nets: tuple
    model: str
    texts: dict
    values: dict
    line: str


@dataclass
class Group:
    """Parallel MOS fingers, oriented to the first finger's drain and source."""

    first: Device
    drain: str
    source: str
    count: int = 0
    sums: dict = field(default_factory=lambda: {key: Decimal(0) for key in JUNCTIONS})

    def add(self, device):
        drain, _, source, _ = device.nets
        values = {key: device.values[key] for key in JUNCTIONS}
        if (drain, source) != (self.drain, self.source):
            values = {"ad": values["as"], "pd": values["ps"],
                      "as": values["ad"], "ps": values["pd"]}
        for key in JUNCTIONS:
            self.sums[key] += values[key]
        self.count += 1

    def text(self):
        if self.count == 1:
            return self.first.line
        means = {key: MEAN.divide(self.sums[key], Decimal(self.count)) for key in JUNCTIONS}
        _, gate, _, bulk = self.first.nets
        words = [self.first.name, self.drain, gate, self.source, bulk, self.first.model]
        words += [f"{key}={number(means[key])}" for key in JUNCTIONS]
        words += [f"{key}={text}" for key, text in self.first.texts.items()
                  if key not in JUNCTIONS]
        words += [f"m={self.count}", f"mult={self.count}"]
        return " ".join(words)


def number(value):
    return format(value.normalize(), "f")


def decimal(text, where):
    if not NUMBER.match(text):
        raise MergeError(f"{where}: {text!r} is not a number")
    return Decimal(text)


def logical_lines(text, path):
    """Lines with their continuations joined, numbered as in the file."""
    lines = []
    for index, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not lines or lines[-1][1].startswith("*") or not lines[-1][1]:
                raise MergeError(f"{path}:{index}: a continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
        else:
            lines.append((index, stripped))
    return lines


def parse_device(words, where):
    """An X line: name, nets, model, then key=value parameters."""
    name = words[0]
    plain = [word for word in words[1:] if "=" not in word]
    assigned = [word for word in words[1:] if "=" in word]
    if words[1:len(plain) + 1] != plain:
        raise MergeError(f"{where}: a net or model follows the parameters")
    if len(plain) < 2:
        raise MergeError(f"{where}: an instance without nets and model")
    model = plain[-1]
    nets = tuple(plain[:-1])

    texts = {}
    for word in assigned:
        parameter, _, text = word.partition("=")
        parameter = parameter.lower()
        if not parameter or not text or parameter in texts:
            raise MergeError(f"{where}: cannot read the parameter {word!r}")
        texts[parameter] = text

    # Check the kind, its nets and its size
    if MOS_MODEL.match(model):
        if len(nets) != 4:
            raise MergeError(f"{where}: a MOS with {len(nets)} nets instead of 4")
        required = ("w", "l") + JUNCTIONS
    elif model in UNIT_MODELS:
        if len(nets) != 2:
            raise MergeError(f"{where}: a MiM unit with {len(nets)} nets instead of 2")
        required = ("w", "l")
    else:
        raise MergeError(f"{where}: an instance of the unknown kind {model!r}")
    missing = [item for item in required if item not in texts]
    if missing:
        raise MergeError(f"{where}: {model} without {', '.join(missing)}")
    if "m" in texts or "mult" in texts:
        raise MergeError(f"{where}: the device is merged already (m or mult)")

    values = {item: decimal(text, f"{where}: {item}") for item, text in texts.items()}
    return Device(name, nets, model, texts, values, " ".join(words))


def check_capacitor(words, where):
    if len(words) != 4 or not SCALED.match(words[3]):
        raise MergeError(f"{where}: cannot read the capacitor {' '.join(words)!r}")


def read(path):
    """Every line of an extracted netlist, kit devices parsed and the rest kept as text."""
    path = Path(path)
    if not path.is_file():
        raise MergeError(f"{path}: the extracted netlist is missing")
    text = path.read_text()
    if not text.strip():
        raise MergeError(f"{path}: the extracted netlist is empty")

    items = []
    depth = 0
    subcircuits = 0
    for line_number, line in logical_lines(text, path):
        where = f"{path}:{line_number}"
        words = INLINE_COMMENT.sub("", line).split()
        if not words or words[0].startswith("*"):
            items.append(line)
            continue
        head = words[0].lower()

        # Keep the directives, and check that the devices sit in one subcircuit
        if head.startswith("."):
            if head not in DIRECTIVES:
                raise MergeError(f"{where}: cannot read the directive {words[0]!r}")
            if head == ".subckt":
                if depth or len(words) < 2:
                    raise MergeError(f"{where}: cannot read {line!r}")
                depth, subcircuits = 1, subcircuits + 1
            elif head == ".ends":
                if not depth:
                    raise MergeError(f"{where}: .ends without .subckt")
                depth = 0
            items.append(line)
            continue
        if not depth:
            raise MergeError(f"{where}: {words[0]!r} stands outside a subcircuit")

        if head.startswith("c"):
            check_capacitor(words, where)
            items.append(line)
        elif head.startswith("x"):
            items.append(parse_device(words, where))
        else:
            raise MergeError(f"{where}: an instance of the unknown kind {words[0]!r}")

    if depth or subcircuits != 1:
        raise MergeError(f"{path}: holds {subcircuits} subcircuits, or one without .ends")
    if not any(isinstance(item, Device) for item in items):
        raise MergeError(f"{path}: holds no device")
    return items


def parallel_key(device):
    """Fingers merge when model, size, other parameters, gate, bulk and the unordered
    drain and source agree."""
    drain, gate, source, bulk = device.nets
    others = tuple(sorted((name, value) for name, value in device.values.items()
                          if name not in JUNCTIONS))
    return device.model, gate, bulk, frozenset((drain, source)), others


def merge(items):
    """Merge the parallel MOS fingers; everything else keeps its place and text."""
    groups = {}
    merged = []
    for item in items:
        if isinstance(item, Device) and MOS_MODEL.match(item.model):
            key = parallel_key(item)
            found = groups.get(key)
            if found is None:
                drain, _, source, _ = item.nets
                found = groups[key] = Group(item, drain, source)
                merged.append(found)
            found.add(item)
        elif isinstance(item, Device):
            merged.append(item.line)
        else:
            merged.append(item)
    return [item.text() if isinstance(item, Group) else item for item in merged]


def count_devices(items):
    return sum(1 for item in items if isinstance(item, Device))


def merge_file(source, target, cell):
    """Write the merged netlist of an extraction and return the instance counts before
    and after."""
    target = Path(target)
    if target.exists():
        target.unlink()
    items = read(source)
    lines = merge(items)
    after = sum(1 for line in lines if line[:1].lower() == "x")
    header = f"* {cell}: generated by pawsizer.layout.merge from {source}, do not edit"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join([header, *lines]) + "\n")
    return count_devices(items), after

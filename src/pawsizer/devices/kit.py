"""Model cards and model files of the kit"""

import hashlib
import os
import re
from pathlib import Path

LIBRARY = Path("sky130A", "libs.tech", "combined", "sky130.lib.spice")


class KitError(RuntimeError):
    """A kit library that cannot be read."""


def library_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit's model library cannot be found")
    path = Path(root) / LIBRARY
    if not path.is_file():
        raise KitError(f"the kit's model library is missing: {path}")
    return path


def _read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise KitError(f"cannot read model file {path}: {error.strerror}") from None


def _words(line):
    return [word.strip("\"'") for word in line.split()]


def section(library, name):
    """Cards of one section of a library, with whole paths and called sections written out."""
    text = _read(library)
    match = re.search(rf"^\.lib\s+{re.escape(name)}[ \t]*$(.*?)^\.endl", text, re.S | re.M | re.I)
    if not match:
        raise KitError(f"{library}: no section {name!r}")
    cards = []
    for line in match[1].splitlines():
        words = _words(line)
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 3:
            cards += section(library.parent / words[1], words[2])
        elif keyword == ".include" and len(words) == 2:
            cards.append(f'.include "{(library.parent / words[1]).resolve()}"')
        elif keyword.startswith(".") or keyword.startswith("+"):
            cards.append(line.strip())
    return cards


def corner_cards(corner, library=None):
    """Model cards of a corner: the process section with the corner's passive models.

    The kit pairs its passive corners with typical transistors only, so the
    resistor and capacitor files of the process section are swapped here.
    """
    library = Path(library) if library else library_path()
    cards = section(library, corner.process)
    if corner.res == "typ" and corner.cap == "typ":
        return cards
    text = "\n".join(cards)
    if "parameters_res_nom" not in text or "parameters_cap_nom" not in text:
        raise KitError(f"{library}: section {corner.process} names no passive corner to swap")
    res = {"low": "low", "high": "high"}[corner.res]
    cap = {"low": "low", "high": "high"}[corner.cap]
    text = (text.replace("parameters_res_nom", f"parameters_res_{res}")
                .replace("parameters_cap_nom", f"parameters_cap_{cap}")
                .replace("res_typical__cap_typical", f"res_{res}__cap_{cap}"))
    return text.split("\n")


def included_files(cards):
    """Every file that the cards include, followed through nested includes."""
    pending = [Path(_words(card)[1]) for card in cards if card.lower().startswith(".include")]
    seen = {}
    while pending:
        path = pending.pop(0).resolve()
        if path in seen:
            continue
        if not path.is_file():
            raise KitError(f"included model file is missing: {path}")
        seen[path] = None
        for line in _read(path).splitlines():
            words = _words(line)
            if len(words) >= 2 and words[0].lower() in (".include", ".inc", ".lib"):
                pending.append(path.parent / words[1])
    return sorted(seen)


def models_digest(cards):
    """SHA-256 over the path and content of every included model file."""
    digest = hashlib.sha256()
    for path in included_files(cards):
        digest.update(str(path).encode() + b"\0")
        digest.update(hashlib.sha256(path.read_bytes()).digest())
    return digest.hexdigest()

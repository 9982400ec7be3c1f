"""Key of a sizing"""

import ast
import fnmatch
import hashlib
import json
import platform
import re
import tomllib
from pathlib import Path

import jinja2
import numpy
import scipy

from ..devices import cache
from ..devices.mim import mim_path
from .array import SizingError

FORMAT = 1
PACKAGE = Path(__file__).resolve().parent.parent

# Modules that `pawsizer size` runs: the specification, the device data, the engine, its
# report and this key. Their imports inside the package are followed from here.
ROOTS = ("pawsizer.spec", "pawsizer.devices.characterise", "pawsizer.devices.mim",
         "pawsizer.sizing.engine", "pawsizer.sizing.report", "pawsizer.sizing.key")

TEMPLATE_USE = re.compile(r"{%-?\s*(?:from|import|include|extends)\s+[\"']([^\"']+)[\"']")


def _sha(data):
    return hashlib.sha256(data).hexdigest()


def _module_file(name, package):
    """Source file of a module of the package, or None when the name is no module."""
    base = Path(package).joinpath(*name.split(".")[1:])
    if (base / "__init__.py").is_file():
        return base / "__init__.py"
    if base.with_suffix(".py").is_file():
        return base.with_suffix(".py")
    return None


def _imported(tree, name, is_package):
    """Names of the package's modules that a parsed module imports, wherever in its code."""
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found += [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            module = node.module
            if node.level:
                parts = name.split(".") if is_package else name.split(".")[:-1]
                parts = parts[:len(parts) - node.level + 1]
                module = ".".join(parts + ([node.module] if node.module else []))
            found.append(module)

            # A name imported from a package may be a module of its own
            found += [f"{module}.{alias.name}" for alias in node.names]
    return [item for item in found if item == "pawsizer" or item.startswith("pawsizer.")]


def _template_names(tree):
    """Glob patterns of the template names that a module's strings hold."""
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Constant) and isinstance(node.value, str):
            found.append(node.value)
        elif isinstance(node, ast.JoinedStr):
            found.append("".join(part.value if isinstance(part, ast.Constant) else "*"
                                 for part in node.values))
    return [text for text in found if text.endswith(".j2") and "\n" not in text]


def code_files(package=PACKAGE):
    """Every source file and template that the sizing runs, by path in the package."""
    package = Path(package)
    modules, files, patterns = {}, {}, set()
    waiting = list(ROOTS)
    while waiting:
        name = waiting.pop()
        if name in modules:
            continue
        path = _module_file(name, package)
        modules[name] = path
        if path is None:
            continue
        try:
            tree = ast.parse(path.read_bytes(), str(path))
        except SyntaxError as error:
            raise SizingError(f"{path}: does not parse ({error.msg}), so the sizing has no "
                              f"key") from None
        files[path.relative_to(package).as_posix()] = path
        parents = [".".join(name.split(".")[:end]) for end in range(1, name.count(".") + 1)]
        waiting += parents + _imported(tree, name, path.name == "__init__.py")
        patterns.update(_template_names(tree))

    # Follow the templates named in the code through their own imports
    missing = [name for name in ROOTS if modules.get(name) is None]
    if missing:
        raise SizingError(f"{package}: no module {missing[0]}, so the sizing has no key")
    templates = package / "templates"
    names = sorted(path.name for path in templates.iterdir() if path.suffix == ".j2")
    waiting = sorted({name for pattern in patterns for name in fnmatch.filter(names, pattern)})
    while waiting:
        name = waiting.pop()
        key = f"templates/{name}"
        if key in files:
            continue
        path = templates / name
        if not path.is_file():
            raise SizingError(f"{path}: a template that the sizing renders is missing")
        files[key] = path
        waiting += TEMPLATE_USE.findall(path.read_text(errors="replace"))
    return dict(sorted(files.items()))


def _spec_files(spec):
    """The specification, its limits file and the file of the project's own rows."""
    path = Path(spec.path)
    found = {"spec": path, "limits": Path(spec.limits)}
    try:
        own = tomllib.loads(path.read_text()).get("own")
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: cannot be read again for the key ({error})") from None
    if own is not None:
        found["own"] = path.parent / own
    return found


def _read(path, name):
    try:
        return Path(path).read_bytes()
    except OSError:
        raise SizingError(f"{path}: the {name} file is missing, so the sizing has no "
                          f"key") from None


def _tables_digest(paths, what):
    found = hashlib.sha256()
    for path in map(Path, paths):
        try:
            data = path.read_bytes()
        except OSError:
            raise SizingError(f"{path}: {what} is missing, so the sizing has no key") from None
        found.update(f"{path.parent.name}/{path.name}".encode() + b"\0" + _sha(data).encode())
    return found.hexdigest()


def sizing_key(spec, devices, unmet=False, package=PACKAGE):
    """Key of the sizing of a specification from the device data of a build folder.

    It holds a digest of every source file and template of the sizing, of the
    specification's files, of the device and MiM tables as stored (each with its own
    cache key), the flags and the versions of Python, NumPy, SciPy and Jinja2.
    """
    if devices.build is None:
        raise SizingError("the device data name no build folder, so the sizing has no key")
    root = Path(devices.build) / "devices"
    tables = [cache.table_path(root, corner, item)
              for corner in spec.corners for item in devices.classes]
    parts = {
        "format": FORMAT,
        "code": {name: _sha(path.read_bytes()) for name, path in code_files(package).items()},
        "inputs": {name: _sha(_read(path, name)) for name, path in _spec_files(spec).items()},
        "devices": _tables_digest(tables, "a device table"),
        "mim": _tables_digest([mim_path(root, corner) for corner in spec.corners],
                              "a MiM table"),
        "flags": {"unmet": bool(unmet)},
        "versions": {"python": platform.python_version(), "numpy": numpy.__version__,
                     "scipy": scipy.__version__, "jinja2": jinja2.__version__},
    }
    return {"digest": digest(parts), **parts}


def digest(parts):
    """Digest of the parts of a key, every one but the digest and the content."""
    return _sha(json.dumps({name: value for name, value in parts.items()
                            if name not in ("digest", "content")}, sort_keys=True).encode())


def content(data):
    """Digest of a sizing's JSON, every field but its key."""
    rest = {name: value for name, value in data.items() if name != "key"}
    return _sha(json.dumps(json.loads(json.dumps(rest)), sort_keys=True).encode())


def sealed(key, data):
    """The key to store with a sizing, which also holds the digest of its figures."""
    return {**key, "content": content(data)}


def changes(stored, key):
    """Why a stored key is not the key, or an empty string when the two are equal."""
    if not isinstance(stored, dict):
        return "its key is garbled"
    if stored.get("digest") != digest(stored):
        return "its key is garbled"
    parts = {name: value for name, value in stored.items() if name not in ("digest", "content")}
    changed = []
    for name in key:
        if name in ("digest", "content") or stored.get(name) == key[name]:
            continue
        if isinstance(key[name], dict) and isinstance(stored.get(name), dict):
            inner = sorted(item for item in set(key[name]) | set(stored[name])
                           if key[name].get(item) != stored[name].get(item))
            more = ", ..." if len(inner) > 3 else ""
            changed.append(f"{name} ({', '.join(inner[:3])}{more})")
        else:
            changed.append(name)
    changed += sorted(set(parts) - set(key))
    return f"its key differs in {', '.join(changed)}" if changed else ""


def short(key):
    return key["digest"][:12]

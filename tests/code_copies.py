"""Copies of source files for the cache-key and fault tests"""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def copy_files(paths, package, folder):
    """Copies of the files under folder, at their paths below package, in the given order."""
    copies = []
    for path in paths:
        copy = folder / path.relative_to(package)
        copy.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(path, copy)
        copies.append(copy)
    return copies


def patched_source(patch, folder):
    """A copy of src under folder with a planted fault applied."""
    shutil.copytree(ROOT / "src", folder / "src")
    print(f"applying {patch.name} to {folder}")
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "src"

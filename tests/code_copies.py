"""Copies of source files for the cache-key tests"""

import shutil


def copy_files(paths, package, folder):
    """Copies of the files under folder, at their paths below package, in the given order."""
    copies = []
    for path in paths:
        copy = folder / path.relative_to(package)
        copy.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(path, copy)
        copies.append(copy)
    return copies

"""The samsize project that a command works on, found from the current directory or given with --root."""

import os
from pathlib import Path

# folders that every samsize project holds
PARTS = ("design", "signoff", "templates", "tests/cases")

_chosen = None


class ProjectError(RuntimeError):
    pass


def missing(folder):
    return [part for part in PARTS if not (Path(folder) / part).is_dir()]


def check(folder):
    """The folder, resolved, when it is a samsize project; an error naming it and what it lacks otherwise."""
    folder = Path(folder).expanduser()
    if not folder.is_dir():
        raise ProjectError(f"{folder}: no such directory")
    lacking = missing(folder)
    if lacking:
        raise ProjectError(f"{folder.resolve()}: not a samsize project (it has no {', '.join(lacking)})")
    return folder.resolve()


def find(start=None):
    """The nearest samsize project at or above start (default: the current directory)."""
    start = Path(start or os.getcwd()).resolve()
    for folder in (start, *start.parents):
        if not missing(folder):
            return folder
    raise ProjectError(f"{start}: not a samsize project, nor inside one (none of its folders holds "
                       f"{', '.join(PARTS)}); run samsize from a project or pass --root DIR")


def use(folder=None):
    """Choose the project for this process: the given folder, or the one found from the current directory."""
    global _chosen
    _chosen = check(folder) if folder is not None else find()
    return _chosen


def root():
    return _chosen if _chosen is not None else find()


def path(*parts):
    return root().joinpath(*parts)


def shown(target):
    """A path as the reports print it: relative to the project where it lies inside."""
    target = Path(target).resolve()
    base = root()
    return str(target.relative_to(base)) if target.is_relative_to(base) else str(target)


def folder(given, *default):
    """A folder given by the caller, or the default one inside the project."""
    return Path(given) if given is not None else path(*default)

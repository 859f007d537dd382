import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def git(folder, *words):
    return subprocess.run(["git", *words], cwd=folder, check=True, capture_output=True, text=True).stdout


@pytest.fixture
def status():
    """The git status of a folder, untracked files one by one."""
    return lambda folder: git(folder, "status", "--porcelain", "--untracked-files=all")


@pytest.fixture
def clone(tmp_path):
    """A clone of this checkout with its working files staged on top, so that the clone's git status shows only
    what a run changes."""
    folder = tmp_path / "clone"
    git(tmp_path, "clone", "--quiet", str(ROOT), str(folder))
    for name in git(ROOT, "ls-files", "-z", "--cached", "--others", "--exclude-standard").split("\0"):
        if not name:
            continue
        source, target = ROOT / name, folder / name
        if source.is_file():
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
        else:
            target.unlink(missing_ok=True)
    git(folder, "add", "--all")
    return folder

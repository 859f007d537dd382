import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def run(command, cwd, **extra):
    # a PYTHONPATH of the caller would put its checkout ahead of the installed package
    environment = {name: value for name, value in os.environ.items() if name != "PYTHONPATH"}
    environment.update(OMP_NUM_THREADS="1", **extra)
    return subprocess.run(command, cwd=cwd, env=environment, capture_output=True, text=True)


@pytest.fixture(scope="module")
def installed(tmp_path_factory):
    """A clean clone of the checkout's HEAD and the package installed from it into its own virtual environment."""
    base = tmp_path_factory.mktemp("install")
    clone = base / "clone"
    done = run(["git", "clone", "--quiet", str(ROOT), str(clone)], base)
    assert done.returncode == 0, done.stderr
    done = run([sys.executable, "-m", "venv", "--system-site-packages", str(base / "venv")], base)
    assert done.returncode == 0, done.stderr
    python = base / "venv" / "bin" / "python"
    done = run([str(python), "-m", "pip", "install", "--quiet", "--no-deps", str(clone)], base)
    assert done.returncode == 0, done.stderr
    return base, clone, base / "venv" / "bin" / "samsize"


def test_package_runs_from_its_installed_place(installed):
    base, clone, _ = installed
    python = base / "venv" / "bin" / "python"
    done = run([str(python), "-c", "import samsize, layout; print(samsize.__file__); print(layout.__file__)"],
               base)
    assert done.returncode == 0, done.stderr
    for line in done.stdout.split():
        assert "site-packages" in line and not line.startswith(str(clone))


def test_model_and_render_from_the_clone(installed):
    _, clone, samsize = installed
    done = run([str(samsize), "model"], clone)
    assert done.returncode == 0, done.stderr
    assert (clone / "build" / "model" / "start.toml").is_file()
    assert str(clone / "build" / "model" / "start.toml") in done.stdout
    done = run([str(samsize), "render"], clone)
    assert done.returncode == 0, done.stderr
    assert (clone / "build" / "benches" / "pattern.sp").is_file()
    assert (clone / "build" / "cells" / "slice.spice").is_file()


def test_model_and_render_from_elsewhere_with_root(installed):
    base, clone, samsize = installed
    elsewhere = base / "elsewhere"
    elsewhere.mkdir()
    done = run([str(samsize), "model", "--root", str(clone)], elsewhere)
    assert done.returncode == 0, done.stderr
    assert str(clone / "build" / "model" / "start.toml") in done.stdout
    done = run([str(samsize), "--root", str(clone), "render", "--build", str(elsewhere / "build")], elsewhere)
    assert done.returncode == 0, done.stderr
    assert (elsewhere / "build" / "benches" / "read.sp").is_file()
    assert not list(elsewhere.glob("*.toml"))


def test_directory_that_is_no_project_is_named(installed):
    base, _, samsize = installed
    stranger = base / "stranger"
    stranger.mkdir()
    done = run([str(samsize), "render"], stranger)
    assert done.returncode == 2
    assert done.stderr.startswith("samsize: ") and f"{stranger}: not a samsize project" in done.stderr
    done = run([str(samsize), "model", "--root", str(stranger)], base)
    assert done.returncode == 2
    assert f"{stranger}: not a samsize project (it has no design, signoff, templates, tests/cases)" in done.stderr

"""Batch ngspice runs, one folder and one thread per run."""

import os
import re
import shutil
import subprocess
from pathlib import Path

CORNERS = ("tt", "ss", "ff", "sf", "fs")

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|could not find a valid modelname|undefined parameter", re.I | re.M)


class SimError(RuntimeError):
    pass


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimError("PDK_ROOT is not set")
    folder = Path(root, "ihp-sg13g2/libs.tech/ngspice")
    if not folder.is_dir():
        raise SimError(f"{folder}: no ngspice set-up of the kit")
    return folder


def model_line(corner, mismatch=False):
    if corner not in CORNERS:
        raise SimError(f"unknown process corner {corner!r}")
    return f".lib cornerMOSlv.lib mos_{corner}{'_mismatch' if mismatch else ''}"


def prepare(deck, folder, corner, mismatch=False, temp=None):
    """Copy a deck into its run folder with the corner's model section and the kit's .spiceinit."""
    deck, folder = Path(deck), Path(folder)
    if not deck.is_file():
        raise SimError(f"{deck}: no such deck")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_models() / ".spiceinit", folder / ".spiceinit")
    text = deck.read_text()
    text, count = re.subn(r"(?im)^\.lib\s+\S*cornerMOSlv\.lib\s+\S+\s*$", model_line(corner, mismatch), text)
    if count != 1:
        raise SimError(f"{deck}: expected one .lib line of cornerMOSlv.lib, found {count}")
    text = re.sub(r"(?im)^\.include\s+(\S+)", lambda match: f".include {(deck.parent / match[1]).resolve()}", text)
    if temp is not None:
        text = text.replace("\n.control", f"\n.temp {temp}\n.control", 1)
    run_deck = folder / deck.name
    run_deck.write_text(text)
    return run_deck


def run(deck, folder, corner="tt", mismatch=False, temp=None):
    """Run one deck in batch in its folder. Returns the log text; any ngspice error raises SimError naming the folder."""
    run_deck = prepare(deck, folder, corner, mismatch, temp)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    if shutil.which("ngspice") is None:
        raise SimError("ngspice is not on PATH")
    done = subprocess.run(["ngspice", "-b", run_deck.name], cwd=run_deck.parent, env=env, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (run_deck.parent / "ngspice.out").write_text(log)
    found = ERROR.search(log)
    if done.returncode != 0 or found:
        reason = found[0].strip() if found else f"exit code {done.returncode}"
        raise SimError(f"ngspice failed in {run_deck.parent}: {reason}")
    return log

"""Batch ngspice runs: one folder and one thread per run, one model load per corner."""

import math
import os
import re
import shutil
import statistics
import subprocess
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from samsize import netlist, project

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
LIMITS = Path("signoff") / "slice.limits.toml"

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|could not find a valid modelname|undefined parameter|no such vector|"
                   r"^\s*meas\w*\s.*failed|out of interval|not available or has zero length", re.I | re.M)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
BEGIN = netlist.BEGIN
END = netlist.END


# ngspice processes running now; after an interrupt no new one is started
_running = set()
_lock = threading.Lock()
_stopped = False


class SimError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Outcome:
    """One candidate's figures, or the reason it has none."""
    parameters: dict
    figures: dict
    error: str | None = None
    lines: list = field(default_factory=list)


def load_corners(path=None):
    """The named corners of a limits file, in its order."""
    path = Path(path) if path is not None else project.path(LIMITS)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SimError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise SimError(f"{path}: not readable as TOML: {error}") from None
    table = data.get("corner")
    if not isinstance(table, list) or not table:
        raise SimError(f"{path}: no [[corner]] entries")
    corners = {}
    for entry in table:
        name = entry.get("name")
        try:
            corner = Corner(str(name), entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise SimError(f"{path}: corner {name!r} is incomplete or garbled: {error}") from None
        if corner.process not in PROCESSES:
            raise SimError(f"{path}: corner {name!r} has unknown process {corner.process!r}")
        if not (0.5 < corner.vdd < 2.0 and -60 <= corner.temp <= 200):
            raise SimError(f"{path}: corner {name!r} has a supply or temperature out of range")
        corners[corner.name] = corner
    return corners


def corner(name, path=None):
    found = load_corners(path)
    if name not in found:
        raise SimError(f"unknown corner {name!r}; {path or LIMITS} has {', '.join(found)}")
    return found[name]


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimError("PDK_ROOT is not set")
    folder = Path(root, "ihp-sg13g2/libs.tech/ngspice")
    if not folder.is_dir():
        raise SimError(f"{folder}: no ngspice set-up of the kit")
    return folder


def model_line(process, mismatch=False):
    if process not in PROCESSES:
        raise SimError(f"unknown process corner {process!r}")
    return netlist.Run(process, mismatch).models


def as_corner(value):
    if isinstance(value, Corner):
        return value
    if value in PROCESSES:
        return Corner(value, value, 1.2, 27.0)
    return corner(value)


def as_deck(deck, folder):
    """A Deck, or a deck template given by its path."""
    if isinstance(deck, netlist.Deck):
        return deck
    try:
        return netlist.Deck.of_file(deck)
    except netlist.RenderError as error:
        raise SimError(f"{error} (run folder {folder})") from None


def prepare(deck, folder, at="tt", mismatch=False, seed=None, candidates=None):
    """Render a deck into its run folder for the corner's model section, supply, temperature and seed, beside the
    kit's .spiceinit. With candidates, the .control block runs once for each of them."""
    folder = Path(folder)
    deck = as_deck(deck, folder)
    at = as_corner(at)
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice's own num_threads (2 by default) overrides OMP_NUM_THREADS
    init = (kit_models() / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init.rstrip("\n") + "\nset num_threads=1\n")
    try:
        run = deck.run(process=at.process, mismatch=mismatch, vdd=at.vdd, temp=at.temp, seed=seed,
                       candidates=None if candidates is None else tuple(candidates))
        return deck.write(folder, run)
    except netlist.RenderError as error:
        raise SimError(f"{error} (run folder {folder})") from None


def launch(run_deck):
    """Start one batch ngspice in the deck's folder and wait for it. Returns its output."""
    if shutil.which("ngspice") is None:
        raise SimError("ngspice is not on PATH")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    # line buffering keeps ngspice's errors between the markers of the candidate that caused them
    command = ["ngspice", "-b", run_deck.name]
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL", "-eL", *command]
    with _lock:
        if _stopped:
            raise SimError(f"ngspice not started in {run_deck.parent}, because the run was interrupted")
        process = subprocess.Popen(command, cwd=run_deck.parent, env=env, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        _running.add(process)
    try:
        log, _ = process.communicate()
    except BaseException:
        process.kill()
        process.communicate()
        raise
    finally:
        with _lock:
            _running.discard(process)
    (run_deck.parent / "ngspice.out").write_text(log)
    return process.returncode, log


def stop():
    """Kill every ngspice of this process and start no other one, for the rest of the process. An interrupted
    command calls it, so that its queued benches fail at once instead of running."""
    global _stopped
    with _lock:
        _stopped = True
        running = list(_running)
    for process in running:
        process.kill()


def gather(pool, jobs):
    """Results of the jobs run on a pool, in order. On an interrupt the queue is dropped and the running ngspice
    processes are killed before the interrupt goes on, so that the pool's threads end within moments."""
    try:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]
    except KeyboardInterrupt:
        pool.shutdown(wait=False, cancel_futures=True)
        stop()
        raise
    finally:
        pool.shutdown()


def parse_figures(lines, figures, where):
    """Pick each named figure from 'name = value' lines. Returns (figures, error)."""
    found = {}
    for line in lines:
        if ERROR.search(line):
            return found, f"ngspice error in {where}: {line.strip()}"
        match = FIGURE.match(line)
        if not match or match[1] not in figures:
            continue
        try:
            value = float(match[2])
        except ValueError:
            return found, f"unparsed line in {where}: {line.strip()!r}"
        if not math.isfinite(value):
            return found, f"unparsed line in {where}: {line.strip()!r} is not finite"
        if match[1] in found:
            return found, f"figure {match[1]} printed twice in {where}"
        found[match[1]] = value
    missing = [name for name in figures if name not in found]
    if missing:
        return found, f"figure {', '.join(missing)} not printed in {where}"
    return found, None


def run(deck, folder, at="tt", mismatch=False, seed=None, figures=()):
    """Run one deck in one process. Returns the figures named; any ngspice error or missing figure raises
    SimError naming the run folder."""
    run_deck = prepare(deck, folder, at, mismatch, seed)
    code, log = launch(run_deck)
    found = ERROR.search(log)
    if code != 0 or found:
        reason = found[0].strip() if found else f"exit code {code}"
        raise SimError(f"ngspice failed in {run_deck.parent}: {reason}")
    values, error = parse_figures(log.splitlines(), list(figures), f"run folder {run_deck.parent}")
    if error:
        raise SimError(error)
    return values


def batch(deck, folder, at, candidates, figures, strict=True):
    """Run every candidate in one ngspice process with one model load.

    The deck's .control block is rendered once for each candidate after alterparam and reset. Each candidate's
    output is bracketed by printed markers, so an error or a missing figure is charged to it alone."""
    folder = Path(folder)
    candidates = [dict(parameters) for parameters in candidates]
    run_deck = prepare(deck, folder, at, candidates=candidates)
    code, log = launch(run_deck)

    blocks = split_blocks(log, len(candidates))
    outcomes = []
    for index, parameters in enumerate(candidates):
        where = f"candidate {index} in run folder {folder}"
        if index not in blocks:
            outcomes.append(Outcome(parameters, {}, f"no output for {where} (ngspice exit code {code})"))
            continue
        values, error = parse_figures(blocks[index], list(figures), where)
        outcomes.append(Outcome(parameters, values, error, blocks[index]))

    outside = [line for line in blocks.get(None, []) if ERROR.search(line)]
    if outside:
        for outcome in outcomes:
            outcome.error = outcome.error or f"ngspice error in run folder {folder}: {outside[0].strip()}"
    if strict:
        require(outcomes)
    return outcomes


def split_blocks(log, count):
    """Lines of each candidate's block by index; lines outside every block under None."""
    blocks = {None: []}
    current = None
    for line in log.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == BEGIN and words[1].isdigit():
            current = int(words[1])
            blocks[current] = []
        elif len(words) == 2 and words[0] == END and words[1].isdigit():
            current = None
        else:
            blocks[current].append(line)
    return blocks


def require(outcomes):
    for outcome in outcomes:
        if outcome.error:
            raise SimError(outcome.error)


def parallel(jobs, workers=None):
    """Run callables on a pool of threads, each of which starts its own ngspice. Returns results in order.
    The pool defaults to the cores that this process may use, which taskset or a batch system can limit."""
    workers = max(1, workers or len(os.sched_getaffinity(0)))
    return gather(ThreadPoolExecutor(max_workers=workers), jobs)


def sweep(deck, folder, corners, candidates, figures, workers=None, strict=True):
    """Every candidate at every corner, one process per corner. Returns {corner name: [Outcome]}."""
    corners = [as_corner(item) for item in corners]
    jobs = [lambda at=at: batch(deck, Path(folder) / at.name, at, candidates, figures, strict) for at in corners]
    return dict(zip([at.name for at in corners], parallel(jobs, workers)))


def samples(deck, folder, at, seeds, figures, workers=None):
    """Mismatch samples, each a fresh process with its own seed, so the models are parsed again.

    Returns one dict of figures per seed; a set whose figure has zero spread raises."""
    seeds = list(seeds)
    if len(seeds) < 2:
        raise SimError(f"a Monte Carlo set needs two samples or more (run folder {folder})")
    if len(set(seeds)) != len(seeds):
        raise SimError(f"repeated seeds in a Monte Carlo set (run folder {folder})")
    jobs = [lambda seed=seed: run(deck, Path(folder) / f"sample_{seed}", at, True, seed, figures) for seed in seeds]
    results = parallel(jobs, workers)
    for name in figures:
        check_spread([result[name] for result in results], f"{name} in run folder {folder}")
    return results


def check_spread(values, where):
    """A Monte Carlo set must vary; identical values mean that no mismatch was loaded."""
    values = list(values)
    if len(values) < 2:
        raise SimError(f"{where}: a Monte Carlo set needs two values or more")
    if statistics.pstdev(values) <= 1e-9 * max(abs(value) for value in values) or max(values) == min(values):
        raise SimError(f"{where}: Monte Carlo set of {len(values)} values has zero spread")
    return statistics.stdev(values)

"""Optuna search of the slice's device sizes and t_sae for the least worst-corner read access."""

import copy
import json
import math
import os
import re
import shlex
import shutil
import statistics
import sys
import time
import tomllib
import warnings
from dataclasses import dataclass, field
from pathlib import Path

from samsize import measure, netlist, options, parametric, project, sim, sizes
from samsize.model import devices, offset

CONFIG = Path("design") / "optimise.toml"
DESIGN = Path("design") / "sizes.toml"
START = Path("build") / "model" / "start.toml"
STUDIES = Path("build") / "optimise"
REPORTS = Path("build") / "reports"
SEARCHED = ("bitcell", "precharge", "column_mux", "write_driver", "sense_amp")
GRID_UM = 0.01
LOW_SUPPLY = sim.Corner("fs_hot_1v08", "fs", 1.08, 125.0)

# figure: (bench, printed name, sense); the valid range is set per run from the cycle
FIGURES = {
    "access_ps": ("read", "access_ps", "max"),
    "bl_diff_mv": ("read", "bl_diff_mv", "min"),
    "write_ps": ("write", "write_ps", "max"),
    "sense_delay_ps": ("sa_delay", "sense_delay_ps", "max"),
    "offset_estimate_mv": ("offset", None, "max"),
    "read_snm_signed_mv": ("snm", None, "min"),
}

# constraint: (figure, target key, sense of the limit)
CONSTRAINTS = [
    ("offset", "offset_estimate_mv", "offset_estimate_mv", "max"),
    ("read_snm", "read_snm_signed_mv", "read_snm_mv", "min"),
    ("bl_diff", "bl_diff_mv", "bl_diff_mv", "min"),
    ("sense_delay", "sense_delay_ps", "sense_delay_ps", "max"),
    ("write", "write_ps", "write_ps", "max"),
]
KINDS = ["works", *(name for name, *_ in CONSTRAINTS), "area"]

# violation of a candidate that did not read, write or decide, or was not drawn: past any relative violation of a
# working one (at most the cycle over the least target, 15), so that every sampler ranks it last
BROKEN = 100.0

# the specification's row behind each optimiser figure, for the re-run's table
ROWS = {
    "sa_offset_sigma": "offset_estimate_mv",
    "sense_delay": "sense_delay_ps",
    "read_access": "access_ps",
    "write_time": "write_ps",
    "bl_diff_at_sae": "bl_diff_mv",
}


class OptimiseError(RuntimeError):
    pass


# configuration

def load_config(path=None):
    path = project.folder(path, CONFIG)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise OptimiseError(f"{path}: no such configuration") from None
    except tomllib.TOMLDecodeError as error:
        raise OptimiseError(f"{path}: not readable as TOML: {error}") from None
    wanted = {
        "study": ("trials", "batch", "seed", "startup_trials", "refit_every"),
        "targets": ("offset_estimate_mv", "read_snm_mv", "bl_diff_mv", "sense_delay_ps", "write_ps"),
        "offset": ("estimate_ratio",),
        "confirm": ("candidates", "samples", "first_seed", "max_sigma_mv"),
        "snm": ("samples", "first_seed"),
        "area": ("budget_um2", "reason"),
        "simulation": ("step_limit_ps",),
    }
    for section, keys in wanted.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise OptimiseError(f"{path}: missing section [{section}]")
        for key in keys:
            value = table.get(key)
            if key == "reason":
                if not isinstance(value, str) or not value.strip():
                    raise OptimiseError(f"{path}: {section}.{key} must give the reason for the budget")
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise OptimiseError(f"{path}: {section}.{key} = {value!r} must be a positive number")
    for section, key in (("study", "trials"), ("study", "batch"), ("study", "seed"), ("study", "startup_trials"),
                         ("study", "refit_every"), ("confirm", "candidates"), ("confirm", "samples"),
                         ("confirm", "first_seed"), ("snm", "samples"), ("snm", "first_seed")):
        if not isinstance(data[section][key], int):
            raise OptimiseError(f"{path}: {section}.{key} must be a count")
    if data["snm"]["samples"] < 2 or data["confirm"]["samples"] < 2:
        raise OptimiseError(f"{path}: a Monte Carlo set needs two samples or more")
    grid = data.get("grid", {})
    for key, value in grid.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise OptimiseError(f"{path}: grid.{key} = {value!r} must be a positive number")
    data["grid"] = grid
    return data


# search space

@dataclass(frozen=True)
class Knob:
    """One searched value, on its grid: value = step * index for index in [low, high]."""
    section: str
    key: str
    step: float
    low: int
    high: int

    @property
    def name(self):
        return f"{self.section}.{self.key}"

    def value(self, index):
        return round(self.step * index, 6)

    def index(self, value):
        return round(value / self.step)


def on_step(value, step):
    return abs(value / step - round(value / step)) < 1e-6


def knob(section, key, bounds, step, drawable=None, where="bounds"):
    name = f"{section}.{key}"
    if not isinstance(bounds, (list, tuple)) or len(bounds) != 2:
        raise OptimiseError(f"{where}: {name} has no [least, greatest] bound")
    low, high = bounds
    for value in (low, high):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise OptimiseError(f"{where}: {name} bound {value!r} is not a number")
        if not on_step(value, step):
            raise OptimiseError(f"{where}: {name} bound {value:g} is off its grid of {step:g}")
    if drawable is not None:
        low, high = max(low, drawable[0]), min(high, drawable[1])
    first, last = math.ceil(low / step - 1e-6), math.floor(high / step + 1e-6)
    if first > last:
        raise OptimiseError(f"{where}: {name} has an empty search space ({low:g} to {high:g} on {step:g})")
    return Knob(section, key, step, first, last)


def space(start, config, drawable=None, where=START):
    """The searched knobs, from the hand model's bounds clipped to what the layout generators draw."""
    bounds = start.get("bounds")
    if not isinstance(bounds, dict):
        raise OptimiseError(f"{where}: no [bounds] tables")
    drawable = drawable or {}
    grid = config["grid"]
    knobs = []
    for device in devices.DEVICES:
        table = bounds.get(device.section)
        if not isinstance(table, dict):
            raise OptimiseError(f"{where}: no [bounds.{device.section}] table")
        for key in device.keys:
            name = f"{device.section}.{key}"
            step = grid.get(name, GRID_UM * (device.pieces if key.endswith("_w") else 1))
            if name not in table and key not in table:
                raise OptimiseError(f"{where}: missing bound {name}")
            knobs.append(knob(device.section, key, table.get(key), step, drawable.get((device.section, key)),
                              where))
    timing = bounds.get("timing")
    if not isinstance(timing, dict) or "t_sae_ps" not in timing:
        raise OptimiseError(f"{where}: missing bound timing.t_sae_ps")
    knobs.append(knob("timing", "t_sae_ps", timing["t_sae_ps"], grid.get("t_sae_ps", 5), None, where))
    return knobs


def searched(knobs):
    return [item for item in knobs if item.high > item.low]


def suggest(trial, knobs, base):
    """A full set of sizes: the base design with every knob taken from the trial."""
    sized = copy.deepcopy(base)
    for item in knobs:
        if item.high > item.low:
            index = trial.suggest_int(item.name, item.low, item.high)
        else:
            index = item.low
        sized[item.section][item.key] = item.value(index)
    return sized


def start_params(knobs, start):
    """The hand model's start point as trial parameters, each moved onto its knob's grid and range."""
    params = {}
    for item in searched(knobs):
        value = start.get(item.section, {}).get(item.key)
        if value is None:
            raise OptimiseError(f"the sizes to enqueue have no {item.name}")
        params[item.name] = min(max(item.index(value), item.low), item.high)
    return params


def base_sizes(design, start):
    """Fixed parts of every candidate: the design's cycle and data-line load, the start point's sizes."""
    base = {section: dict(start[section]) for section in SEARCHED}
    base["timing"] = {"t_sae_ps": start["timing"]["t_sae_ps"], "cycle_ps": design["timing"]["cycle_ps"]}
    base["load"] = dict(design["load"])
    return base


# simulation of one batch

@dataclass
class Result:
    sized: dict
    figures: dict = field(default_factory=dict)      # figure: {corner: value}
    snm: dict = field(default_factory=dict)          # condition: nominal read SNM
    physical: list = field(default_factory=list)
    error: str | None = None
    refused: str | None = None
    area: dict | None = None


def conditions(corners, low_supply=True):
    found = [sim.as_corner(item) for item in corners]
    if low_supply and any(item.name == "fs_hot" for item in found):
        found.append(LOW_SUPPLY)
    return found


# each bench's report of a read or write that did not complete: the line's start and a phrase it holds
FAILURE_MARKS = {
    "read": (("read: DOUT is at", "after the"), ("read: the mux leg", "is on when SAE")),
    "write": (("write: Q and QB", "after the"), ("write: cell", "after WL")),
    "sa_delay": (("sa_delay: DOUT is at", ""),),
}


def physical_failure(bench, lines):
    """The bench's own report of a read or write that did not complete, or None."""
    for line in lines:
        text = line.strip()
        if any(text.startswith(start) and phrase in text for start, phrase in FAILURE_MARKS[bench]):
            return text
    return None


def read_outcome(outcome, where, bench="read", names=("access_ps", "bl_diff_mv")):
    """(figures, physical failure, error) of one candidate of a bench that prints dout_ok."""
    values, error = sim.parse_figures(outcome.lines, ["dout_ok"], where)
    if error:
        return {}, None, outcome.error or error
    if values["dout_ok"] < 0.5:
        return {}, physical_failure(bench, outcome.lines) or f"DOUT did not end at the data read in {where}", None
    values, error = sim.parse_figures(outcome.lines, list(names), where)

    # a read that decided with its mux leg still on prints dout_ok and nothing else
    failure = physical_failure(bench, outcome.lines)
    if error and "not printed" in error and failure and not any(sim.ERROR.search(line) for line in outcome.lines):
        return {}, f"{failure} in {where}", None
    return values, None, outcome.error if outcome.error and "not printed" not in outcome.error else error


def bench_outcome(bench, outcome, name, where):
    values, error = sim.parse_figures(outcome.lines, [name], where)
    if error and "not printed" in error:
        failure = physical_failure(bench, outcome.lines)
        if failure and not any(sim.ERROR.search(line) for line in outcome.lines):
            return {}, f"{failure} in {where}", None
    return values, None, error


# the offset search ran but the amplifier did not hold, decide or flip: a physical failure, not a harness fault
AMPLIFIER_FAILURE = re.compile(r"DOUT is at .* before the trial|undecided, DOUT|DOUT flips already|DOUT never flips")


class Pool:
    """Jobs of one batch on a shared pool; each job's exception is kept with its key."""

    def __init__(self, workers):
        self.workers = max(1, workers)
        self.jobs = {}

    def add(self, key, job):
        self.jobs[key] = job

    def results(self):
        def kept(job):
            try:
                return job(), None
            except (sim.SimError, measure.MeasureError, offset.OffsetError, OSError) as error:
                return None, error

        found = sim.parallel([lambda job=job: kept(job) for job in self.jobs.values()], self.workers)
        return dict(zip(self.jobs, found))


def evaluate(candidates, corners, folder, config, coefficients, workers):
    """Simulate every candidate at every corner, one process per bench and corner, with the hand model's offset
    runs for each candidate. The amplifier's delay bench runs first, and a candidate whose amplifier does not
    decide skips the slice benches, because its trial is infeasible whatever they give."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    results = [Result(sized) for sized in candidates]
    for sized in candidates:
        parametric.check_fixed(candidates[0], sized)
    decks = parametric.render(candidates[0], folder / "decks")
    # the search runs the slice benches with a coarser step limit than signoff
    for bench in ("read", "write"):
        decks[bench] = decks[bench].with_step(config["simulation"]["step_limit_ps"])
    parameters = [parametric.parameter_names(sized) for sized in candidates]
    at = [sim.as_corner(item) for item in corners]

    pool = Pool(workers)
    for corner in at:
        pool.add(("sa_delay", corner.name), lambda corner=corner: sim.batch(
            decks["sa_delay"], folder / "sa_delay" / corner.name, corner, parameters, [], strict=False))
    found = pool.results()
    for index, result in enumerate(results):
        collect(result, index, found, at, [], folder, coefficients, benches=("sa_delay",), offsets=False)
    live = [index for index, result in enumerate(results) if not result.physical and not result.error]
    if not live:
        return results

    pool = Pool(workers)
    chosen = [parameters[index] for index in live]
    for bench in ("read", "write"):
        for corner in at:
            pool.add((bench, corner.name), lambda bench=bench, corner=corner: sim.batch(
                decks[bench], folder / bench / corner.name, corner, chosen, [], strict=False))
    for condition in conditions(corners):
        pool.add(("snm", condition.name), lambda condition=condition: sim.batch(
            decks["snm"], folder / "snm" / condition.name, condition, chosen, [], strict=False))
    for index in live:
        for corner in at:
            for pair in (None, *offset.PAIRS):
                run = folder / "offset" / f"{index}" / corner.name / (pair or "nominal")
                pool.add(("offset", corner.name, index, pair), lambda index=index, corner=corner, pair=pair, run=run:
                         offset.offset_mv(candidates[index], corner, run, pair, offset.SHIFT_V if pair else 0.0))
    second = pool.results()

    # the batch's outcomes by candidate index, and each candidate's place in the batch for its snm files
    for key, (outcomes, error) in list(second.items()):
        if key[0] != "offset" and outcomes is not None:
            second[key] = (dict(zip(live, outcomes)), error)
    places = {index: place for place, index in enumerate(live)}
    for index in live:
        collect(results[index], index, second, at, conditions(corners), folder, coefficients,
                benches=("read", "write"), place=places[index])
    return results


def collect(result, index, found, corners, snm_conditions, folder, coefficients,
            benches=("read", "write", "sa_delay"), offsets=True, place=None):
    """Charge one candidate with its figures, physical failures and errors from a batch's outcomes."""
    def fail(reason):
        result.error = result.error or reason

    names = {"read": None, "write": "write_ps", "sa_delay": "sense_delay_ps"}
    for bench in benches:
        name = names[bench]
        for corner in corners:
            outcomes, error = found[(bench, corner.name)]
            if error:
                fail(str(error))
                continue
            outcome = outcomes[index]
            where = f"candidate {index} of {bench} at {corner.name}"
            if bench == "read":
                values, physical, error = read_outcome(outcome, where)
            elif bench == "sa_delay":
                values, physical, error = read_outcome(outcome, where, bench, [name])
            else:
                values, physical, error = bench_outcome(bench, outcome, name, where)
            if physical:
                result.physical.append(physical)
            elif error:
                fail(error)
            for figure, value in values.items():
                result.figures.setdefault(figure, {})[corner.name] = value

    for condition in snm_conditions:
        outcomes, error = found[("snm", condition.name)]
        if error or outcomes[index].error:
            fail(str(error or outcomes[index].error))
            continue
        try:
            margins = parametric.snm_figures(folder / "snm" / condition.name, index if place is None else place)
        except measure.MeasureError as problem:
            fail(f"candidate {index} snm at {condition.name}: {problem}")
            continue
        if margins["read_snm_mv"] <= 0:
            result.physical.append(f"the cell has no read margin at {condition.name} (candidate {index})")
        result.snm[condition.name] = margins["read_snm_mv"]

    for corner in corners if offsets else ():
        runs = {pair: found.get(("offset", corner.name, index, pair)) for pair in (None, *offset.PAIRS)}
        missing = [pair or "nominal" for pair, done in runs.items() if done is None]
        if missing:
            fail(f"candidate {index} has no offset run of {', '.join(missing)} at {corner.name}")
            continue
        problems = [error for value, error in runs.values() if error]
        behaviour = [error for error in problems if isinstance(error, offset.OffsetError)
                     and AMPLIFIER_FAILURE.search(str(error))]
        if behaviour:
            result.physical.append(f"candidate {index} at {corner.name}: {behaviour[0]}")
            continue
        if problems:
            fail(str(problems[0]))
            continue
        nominal = runs[None][0]
        shares = {pair: offset.Share(abs(runs[pair][0] - nominal) / (offset.SHIFT_V * 1e3),
                                     offset.pair_sigma_mv(result.sized, pair, coefficients)) for pair in offset.PAIRS}
        estimate = offset.Estimate(corner.name, nominal, shares)
        result.figures.setdefault("offset_estimate_mv", {})[corner.name] = estimate.sigma_mv


# read SNM mismatch fit (design review O2)

def fit_snm(sized, corners, folder, config, workers):
    """{condition: {"nominal", "shift", "sigma"}} from a mismatch set on one candidate: shift is the nominal less
    the samples' mean, so a candidate's signed statistic is its own nominal less shift less 3 sigma."""
    folder = Path(folder)
    netlist_folder = folder / "netlist"
    sizes_path = sizes.dump(sized, folder / "sizes.toml", "candidate of samsize optimise, for the read SNM fit")
    deck = netlist.decks(sizes_path, netlist_folder)["snm"]
    count, first = config["snm"]["samples"], config["snm"]["first_seed"]
    fitted = {}
    for condition in conditions(corners):
        nominal_run = folder / condition.name / "nominal"
        sim.run(deck, nominal_run, condition)
        nominal = measure.snm_folder(nominal_run)["read_snm_mv"]
        seeds = range(first, first + count)
        jobs = [lambda seed=seed: sample_snm(deck, folder / condition.name / f"sample_{seed}", condition, seed)
                for seed in seeds]
        values = sim.parallel(jobs, workers)
        sigma = sim.check_spread(values, f"read SNM samples at {condition.name} in {folder}")
        fitted[condition.name] = {"nominal": nominal, "shift": nominal - statistics.fmean(values), "sigma": sigma}
    return fitted


def sample_snm(deck, run, condition, seed):
    sim.run(deck, run, condition, mismatch=True, seed=seed)
    return measure.snm_folder(run)["read_snm_mv"]


def signed_snm(nominal, fit):
    return nominal - fit["shift"] - 3 * fit["sigma"]


# reduction to the worst corner

def valid_range(figure, cycle_ps):
    if figure.endswith("_ps"):
        return (0, cycle_ps)
    return (0, None)


def reduce(result, config, snm_fit, cycle_ps):
    """(objective, constraints, worst) of one simulated candidate. Constraints are relative violations, at most 0
    when met; the first is 1 when a read or write did not complete, which also sets the penalty objective."""
    targets = effective_targets(config)
    worst = {}
    if result.physical:
        constraints = {kind: 0.0 for kind in KINDS}
        constraints["works"] = BROKEN
        constraints["area"] = area_violation(result, config)
        return float(cycle_ps), constraints, worst

    if result.snm:
        signed = {name: signed_snm(value, snm_fit[name]) for name, value in result.snm.items()}
        result.figures["read_snm_signed_mv"] = signed
    for figure, (bench, printed, sense) in FIGURES.items():
        values = result.figures.get(figure)
        if not values:
            raise measure.MeasureError(f"{figure}: no corners simulated")
        worst[figure] = measure.worst(figure, values, sense, valid_range(figure, cycle_ps))
    constraints = {"works": 0.0}
    for name, figure, target_key, sense in CONSTRAINTS:
        value, target = worst[figure][0], targets[target_key]
        constraints[name] = (value - target) / target if sense == "max" else (target - value) / target
    constraints["area"] = area_violation(result, config)
    return worst["access_ps"][0], constraints, worst


def area_violation(result, config):
    budget = config["area"]["budget_um2"]
    return (result.area["total"] - budget) / budget


def limiting(constraints):
    return max(constraints, key=lambda kind: constraints[kind])


# study

def quiet_optuna():
    import optuna
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    warnings.filterwarnings("ignore", category=optuna.exceptions.ExperimentalWarning)
    return optuna


def make_sampler(kind, seed, startup):
    optuna = quiet_optuna()
    if kind == "tpe":
        return optuna.samplers.TPESampler(seed=seed, n_startup_trials=startup)
    if kind == "random":
        return optuna.samplers.RandomSampler(seed=seed)
    raise OptimiseError(f"unknown sampler {kind!r}; samplers are tpe and random")


def open_study(name, folder, sampler, resume):
    optuna = quiet_optuna()
    folder = Path(folder)
    path = folder / "study.db"
    if path.exists() and not resume:
        raise OptimiseError(f"{path} already holds a study; pass --resume to continue it or remove the folder")
    if resume and not path.exists():
        raise OptimiseError(f"{path}: no study to resume")
    folder.mkdir(parents=True, exist_ok=True)
    storage = optuna.storages.RDBStorage(f"sqlite:///{path}")
    study = optuna.create_study(study_name=name, storage=storage, sampler=sampler, direction="minimize",
                                load_if_exists=resume)
    # a trial left running by an interrupted run is closed as failed, with its reason
    for trial in study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.RUNNING,)):
        study._storage.set_trial_user_attr(trial._trial_id, "failure", "interrupted before it was told")
        study.tell(trial.number, state=optuna.trial.TrialState.FAIL)
    return study


def finished(study):
    optuna = quiet_optuna()
    done = (optuna.trial.TrialState.COMPLETE, optuna.trial.TrialState.FAIL)
    return [trial for trial in study.get_trials(deepcopy=False) if trial.state in done]


def feasible(study):
    optuna = quiet_optuna()
    return [trial for trial in study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,))
            if all(value <= 0 for value in trial.user_attrs.get("constraints", [1.0]))]


def best_feasible(study):
    found = feasible(study)
    return min(found, key=lambda trial: (trial.value, trial.number)) if found else None


def least_violation(study):
    optuna = quiet_optuna()
    done = study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,))
    if not done:
        return None
    return min(done, key=lambda trial: (sum(max(0.0, value) for value in trial.user_attrs["constraints"]),
                                        trial.value, trial.number))


def progress(study, trials):
    done = len(finished(study))
    best = best_feasible(study)
    if best is not None:
        kinds = dict(zip(KINDS, best.user_attrs["constraints"]))
        return (f"{done} of {trials} trials, best feasible access {best.value:.1f} ps (trial {best.number}), "
                f"limited by {limiting(kinds)}")
    least = least_violation(study)
    if least is None:
        return f"{done} of {trials} trials, none completed"
    kinds = dict(zip(KINDS, least.user_attrs["constraints"]))
    return (f"{done} of {trials} trials, no feasible trial yet; least violation trial {least.number}, "
            f"limited by {limiting(kinds)} ({max(kinds.values()):+.3f})")


@dataclass
class Setup:
    config: dict
    knobs: list
    base: dict
    start: dict
    corners: list
    coefficients: dict
    workers: int
    folder: Path
    area: object = None
    design: dict = None


def prepare(config_path, start_path, design_path, corners, workers, folder):
    config = load_config(config_path)
    start_path = project.folder(start_path, START)
    design_path = project.folder(design_path, DESIGN)
    try:
        start = tomllib.loads(Path(start_path).read_text())
    except FileNotFoundError:
        raise OptimiseError(f"{start_path}: no start point; run samsize model first") from None
    slice_area = layout_area()
    knobs = space(start, config, slice_area.drawable_bounds(), start_path)
    design = sizes.load(design_path, slice_area.drawable_bounds())
    base = base_sizes(design, start)
    return Setup(config, knobs, base, start, list(corners), offset.coefficients(), workers, Path(folder),
                 slice_area, design)


def record(trial, study, result, setup, snm_id):
    """Tell the study one candidate's outcome."""
    optuna = quiet_optuna()
    cycle = setup.base["timing"]["cycle_ps"]
    trial.set_user_attr("sizes", {section: dict(result.sized[section]) for section in (*SEARCHED, "timing")})
    trial.set_user_attr("snm_fit", snm_id)
    if result.refused:
        trial.set_user_attr("refused", result.refused)
        constraints = {kind: 0.0 for kind in KINDS}
        constraints["works"] = BROKEN
        constrain(trial, constraints)
        trial.set_user_attr("note", "refused by a layout generator, so not simulated")
        study.tell(trial, float(2 * cycle))
        return
    trial.set_user_attr("area_um2", result.area["total"])
    if result.error:
        trial.set_user_attr("failure", result.error)
        study.tell(trial, state=optuna.trial.TrialState.FAIL)
        return
    try:
        objective, constraints, worst = reduce(result, setup.config, study_snm_fit(study, snm_id), cycle)
    except measure.MeasureError as error:
        trial.set_user_attr("failure", str(error))
        study.tell(trial, state=optuna.trial.TrialState.FAIL)
        return
    trial.set_user_attr("figures", result.figures)
    trial.set_user_attr("snm_nominal", result.snm)
    trial.set_user_attr("worst", {name: list(value) for name, value in worst.items()})
    trial.set_user_attr("physical", result.physical)
    constrain(trial, constraints)
    study.tell(trial, objective)


def constrain(trial, constraints):
    """Optuna's own constraints, which TPE reads, and the same list in order for the report."""
    for kind in KINDS:
        trial.set_constraint(kind, constraints[kind])
    trial.set_user_attr("constraints", [constraints[kind] for kind in KINDS])


def study_snm_fit(study, snm_id):
    return json.loads(study.user_attrs[f"snm_fit_{snm_id}"])


def refit(study, setup, best_sizes, batch):
    fitted = fit_snm(best_sizes, setup.corners, setup.folder / "snm_fit" / f"batch_{batch}", setup.config,
                     setup.workers)
    study.set_user_attr(f"snm_fit_{batch}", json.dumps(fitted))
    study.set_user_attr("snm_fit_latest", batch)
    return batch


def optimise(name, trials, seed, sampler="tpe", resume=False, corners=None, workers=None, config_path=None,
             start_path=None, design_path=None, folder=None, batch=None, out=print):
    """Run or resume one study up to its trial count. Returns the study and the setup it ran with."""
    if not isinstance(trials, int) or trials < 1:
        raise OptimiseError(f"trials must be a count of at least 1, not {trials!r}")
    corners = corners or list(sim.load_corners())
    workers = workers or cores()
    folder = project.folder(folder, STUDIES, name)
    setup = prepare(config_path, start_path, design_path, corners, workers, folder)
    config = setup.config
    size = batch or config["study"]["batch"]
    study = open_study(name, folder, make_sampler(sampler, seed, config["study"]["startup_trials"]), resume)
    if not study.trials:
        study.set_user_attr("seed", seed)
        study.set_user_attr("sampler", sampler)
        study.set_user_attr("corners", corners)
        study.enqueue_trial(start_params(setup.knobs, setup.start))
        # the signed-off sizes follow the hand model's point, so that the search starts from a working amplifier
        study.enqueue_trial(start_params(setup.knobs, setup.design))
    elif study.user_attrs.get("sampler") != sampler or study.user_attrs.get("seed") != seed:
        raise OptimiseError(f"{folder}: the study was started with sampler {study.user_attrs.get('sampler')} and "
                            f"seed {study.user_attrs.get('seed')}")

    number = len(finished(study)) // size
    began = time.monotonic()
    while len(finished(study)) < trials:
        if "snm_fit_latest" not in study.user_attrs or number % config["study"]["refit_every"] == 0:
            best = best_feasible(study) or least_violation(study)
            chosen = best.user_attrs["sizes"] if best is not None else suggest_start(setup)
            snm_id = refit(study, setup, merged(setup.base, chosen), number)
        else:
            snm_id = study.user_attrs["snm_fit_latest"]
        count = min(size, trials - len(finished(study)))
        asked = [study.ask() for _ in range(count)]
        results = []
        for trial in asked:
            sized = suggest(trial, setup.knobs, setup.base)
            result = Result(sized)
            try:
                result.area = setup.area.slice_area_um2(sized)
            except setup.area.GeometryError as error:
                result.refused = str(error)
            results.append(result)
        live = [result for result in results if result.refused is None]
        if live:
            simulated = evaluate([result.sized for result in live], corners, folder / "batch" / f"{number}",
                                 config, setup.coefficients, workers)
            for result, done in zip(live, simulated):
                result.figures, result.snm, result.physical, result.error = (done.figures, done.snm,
                                                                             done.physical, done.error)
        for trial, result in zip(asked, results):
            record(trial, study, result, setup, snm_id)
        number += 1
        study.set_user_attr("wall_s", study.user_attrs.get("wall_s", 0.0) + time.monotonic() - began)
        began = time.monotonic()
        out(f"optimise {name}: batch {number}, {progress(study, trials)}")
    return study, setup


def merged(base, chosen):
    sized = copy.deepcopy(base)
    for section, table in chosen.items():
        sized.setdefault(section, {}).update(table)
    return sized


def suggest_start(setup):
    """The hand model's start point as a full set of sizes, as the study's first trial takes it."""
    optuna = quiet_optuna()
    return suggest(optuna.trial.FixedTrial(start_params(setup.knobs, setup.start)), setup.knobs, setup.base)


def cores():
    """The cores that this process may use, which taskset or a batch system can limit."""
    return len(os.sched_getaffinity(0))


def layout_area():
    from layout import area
    return area


# confirmation of the offset estimate (design review O3), adoption and the report

def candidates_to_confirm(study, count):
    found = sorted(feasible(study), key=lambda trial: (trial.value, trial.number))
    return found[:count]


def confirm(study, setup, out=print):
    """Whole-amplifier Monte Carlo of the best feasible trials at their worst estimated corner.
    Returns [{trial, corner, estimate, measured, ratio, adopted}] in order of access."""
    config = setup.config["confirm"]
    seeds = range(config["first_seed"], config["first_seed"] + config["samples"])
    rows = []
    for trial in candidates_to_confirm(study, config["candidates"]):
        estimate, corner = trial.user_attrs["worst"]["offset_estimate_mv"]
        sized = merged(setup.base, trial.user_attrs["sizes"])
        values = offset.monte_carlo(sized, corner, seeds, setup.folder / "confirm" / f"trial_{trial.number}",
                                    setup.workers)
        measured = statistics.stdev(values)
        rows.append({"trial": trial.number, "corner": corner, "estimate": estimate, "measured": measured,
                     "ratio": measured / estimate, "adopted": measured <= config["max_sigma_mv"]})
        out(f"optimise: trial {trial.number} offset sigma {measured:.2f} mV measured against {estimate:.2f} mV "
            f"estimated at {corner}, {config['samples']} samples")
    return rows


def adopted(rows):
    for row in rows:
        if row["adopted"]:
            return row["trial"]
    return None


def optimiser_figures(trial):
    """The optimiser's worst value and corner of each specification row it constrains, for the re-run."""
    worst = trial.user_attrs.get("worst")
    if not worst:
        return {}
    figures = {row: {"value": worst[figure][0], "corner": worst[figure][1]} for row, figure in ROWS.items()}
    signed = trial.user_attrs["figures"]["read_snm_signed_mv"]
    spec = {name: value for name, value in signed.items() if name != LOW_SUPPLY.name}
    if spec:
        value, corner = measure.worst("read_snm_signed_mv", spec, "min")
        figures["read_snm"] = {"value": value, "corner": corner}
    if LOW_SUPPLY.name in signed:
        figures["read_snm_low_supply"] = {"value": signed[LOW_SUPPLY.name], "corner": "fs_hot"}
    return figures


def write_choice(study, setup, trial, name, folder, stem="chosen", report=None):
    """STEM.toml and STEM.json of one trial in the study's folder. Returns the sizes path."""
    sized = merged(setup.base, trial.user_attrs["sizes"])
    where = project.shown(report) if report is not None else f"optimise-{name}.md"
    source = (f"samsize optimise, study {name}, trial {trial.number} ({where}); load: the data-line "
              f"load of the sizes file it started from")
    path = sizes.dump(sized, Path(folder) / f"{stem}.toml", source,
                      note="written by samsize optimise from the study's trial; not edited")
    (Path(folder) / f"{stem}.json").write_text(json.dumps(
        {"name": name, "trial": trial.number, "figures": optimiser_figures(trial)}, indent=1) + "\n")
    return path


def broken(trial):
    """A trial that failed, did not complete a read or a write, or was refused by a layout generator, so that its
    access means nothing."""
    optuna = quiet_optuna()
    if trial.state == optuna.trial.TrialState.FAIL:
        return True
    return bool(trial.user_attrs.get("physical") or trial.user_attrs.get("refused"))


def broken_reason(study):
    """Why no trial of the study can be re-run, or None when one trial works."""
    trials = finished(study)
    if any(not broken(trial) for trial in trials):
        return None
    facts = summary(study)
    return (f"every one of the {len(trials)} trials of study {study.study_name} is broken: "
            f"{len(facts['physical'])} did not complete a read or a write, the layout generators refused "
            f"{len(facts['refused'])} and {len(facts['failed'])} failed")


def write_broken(name, folder, reason, stem="best"):
    """STEM.json of a study without a working trial, which the re-run refuses. An earlier STEM.toml is removed."""
    (Path(folder) / f"{stem}.toml").unlink(missing_ok=True)
    path = Path(folder) / f"{stem}.json"
    path.write_text(json.dumps({"name": name, "trial": None, "broken": reason, "figures": {}}, indent=1) + "\n")
    return path


def summary(study):
    optuna = quiet_optuna()
    states = optuna.trial.TrialState
    trials = study.get_trials(deepcopy=False)
    complete = [trial for trial in trials if trial.state == states.COMPLETE]
    return {
        "trials": len([trial for trial in trials if trial.state in (states.COMPLETE, states.FAIL)]),
        "complete": len(complete),
        "failed": [(trial.number, trial.user_attrs.get("failure", "")) for trial in trials if trial.state == states.FAIL],
        "feasible": len(feasible(study)),
        "physical": [trial.number for trial in complete if trial.user_attrs.get("physical")],
        "refused": [trial.number for trial in complete if trial.user_attrs.get("refused")],
    }


def plot(studies, path, title):
    """Access against area of every working trial. A broken trial has no access, so it is marked in a band above
    the working ones at its area, and one refused by a layout generator has no area either and is only counted in
    the legend."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    figure, axes = pyplot.subplots(figsize=(6.4, 4.8), dpi=100, layout="constrained")

    # working trials first, so that the band for the broken ones lies above them
    wrecked = []
    for index, (label, study, marker) in enumerate(studies):
        trials = finished(study)
        working = [trial for trial in trials if not broken(trial)]
        good = [trial for trial in working if all(value <= 0 for value in trial.user_attrs["constraints"])]
        bad = [trial for trial in working if trial not in good]
        if good:
            axes.scatter([t.user_attrs["area_um2"] for t in good], [t.value for t in good], marker=marker,
                         color=f"C{index}", label=f"{label}, feasible ({len(good)})")
        if bad:
            axes.scatter([t.user_attrs["area_um2"] for t in bad], [t.value for t in bad], marker=marker,
                         facecolors="none", edgecolors="grey", label=f"{label}, infeasible ({len(bad)})")
        wrecked.append((index, label, [trial for trial in trials if broken(trial)]))

    if any(trials for _, _, trials in wrecked):
        low, high = axes.get_ylim() if axes.collections else (0.0, 1.0)
        band = high + 0.1 * (high - low)
        axes.set_ylim(low, high + 0.16 * (high - low))
        axes.axhline(high + 0.04 * (high - low), color="grey", linewidth=0.5, linestyle=":")
        axes.set_yticks([tick for tick in axes.get_yticks() if low <= tick <= high] if axes.collections else [])
        if not axes.collections:
            axes.text(0.5, 0.45, "no trial has a read access", transform=axes.transAxes, ha="center")
        for index, label, trials in wrecked:
            if not trials:
                continue
            placed = [trial for trial in trials if "area_um2" in trial.user_attrs]
            unplaced = len(trials) - len(placed)
            axes.scatter([t.user_attrs["area_um2"] for t in placed], [band] * len(placed), marker="x",
                         color=f"C{index}", label=f"{label}, broken ({len(trials)}), in the top band"
                         + (f", {unplaced} without area" if unplaced else ""))
    axes.set_xlabel("slice area (um2)")
    axes.set_ylabel("worst-corner read access (ps)")
    axes.set_title(title, fontsize=10)
    figure.legend(loc="outside lower center", ncols=2, fontsize=7)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    pyplot.close(figure)
    return path


def corner_table(trial, targets, corners):
    names = [*corners, LOW_SUPPLY.name] if LOW_SUPPLY.name in trial.user_attrs["figures"].get(
        "read_snm_signed_mv", {}) else list(corners)
    lines = ["| figure | " + " | ".join(names) + " | worst | target |",
             "|---|" + "---|" * (len(names) + 2)]
    limits = {"access_ps": "objective", "offset_estimate_mv": f"at most {targets['offset_estimate_mv']:g}",
              "read_snm_signed_mv": f"at least {targets['read_snm_mv']:g}",
              "bl_diff_mv": f"at least {targets['bl_diff_mv']:g}",
              "sense_delay_ps": f"at most {targets['sense_delay_ps']:g}", "write_ps": f"at most {targets['write_ps']:g}"}
    for figure in FIGURES:
        values = trial.user_attrs["figures"].get(figure, {})
        cells = [f"{values[name]:.1f}" if name in values else "" for name in names]
        value, corner = trial.user_attrs["worst"][figure]
        lines.append(f"| {figure} | " + " | ".join(cells) + f" | {value:.1f} ({corner}) | {limits[figure]} |")
    return "\n".join(lines)


def report(name, command, seed, trials, wall_s, cores, study, setup, rows=(), other=None, chosen=None, batch=None):
    """The markdown report of a study, with the random sampler's study beside it when given."""
    config = setup.config
    facts = summary(study)
    best = best_feasible(study)
    shown = study.trials[chosen] if chosen is not None else best or least_violation(study)
    lines = [f"# Optimiser run {name}", ""]
    searched_s = study.user_attrs.get("wall_s", 0.0) + (other.user_attrs.get("wall_s", 0.0) if other else 0.0)
    lines.append(f"`{command}` ran {facts['trials']} trials with seed {seed} in batches of "
                 f"{batch or config['study']['batch']} on {cores} cores. The search took {searched_s / 60:.1f} min"
                 f"{' for both samplers' if other else ''}, and the whole command {wall_s / 60:.1f} min (this run). "
                 f"Each trial was "
                 f"simulated on the schematic at {', '.join(setup.corners)}, with the read SNM also at fs_hot and "
                 f"1.08 V, and reduced to its worst corner. The slice benches ran with a "
                 f"{config['simulation']['step_limit_ps']:g} ps step limit.")
    lines.append("")
    lines.append(f"{facts['complete']} trials completed and {len(facts['failed'])} failed; {facts['feasible']} "
                 f"met every target, {len(facts['physical'])} did not complete a read or a write and "
                 f"{len(facts['refused'])} were refused by a layout generator.")
    for number, reason in facts["failed"]:
        lines.append(f"- trial {number} failed: {reason}")
    kinds = broken_kinds(study)
    if kinds:
        lines.append("")
        lines.append("The first failure of each broken trial: " + ", ".join(
            f"{label} in {count}" for label, count in kinds.items()) + ".")
    lines.append("")
    lines.append("## Chosen candidate")
    lines.append("")
    if chosen is not None:
        lines.append(f"Trial {chosen} is adopted: it meets every target and its offset passed the confirmation "
                     f"below.")
    elif best is not None:
        lines.append(f"No trial is adopted. Trial {best.number} is the best feasible one, but no feasible trial "
                     f"passed the offset confirmation.")
    elif broken_reason(study) is not None:
        lines.append(f"No trial is adopted, because {broken_reason(study)}. The study's best.json says so, and "
                     f"samsize rerun refuses it.")
    elif shown is not None:
        kinds = dict(zip(KINDS, shown.user_attrs["constraints"]))
        lines.append(f"No trial met every target, so none is adopted. Trial {shown.number} has the least total "
                     f"violation and is limited by {limiting(kinds)}.")
    else:
        lines.append("No trial completed.")
    if shown is not None and not broken(shown) and shown.user_attrs.get("worst"):
        lines += ["", corner_table(shown, effective_targets(config), setup.corners), ""]
        kinds = dict(zip(KINDS, shown.user_attrs["constraints"]))
        lines.append("Constraint violations (relative to each target; at most 0 is met): " + ", ".join(
            f"{kind} {value:+.3f}" for kind, value in kinds.items()) + f"; slice area "
            f"{shown.user_attrs['area_um2']:.1f} um2 against a budget of {config['area']['budget_um2']:g} um2.")
        lines += ["", "| size | start | trial |", "|---|---|---|"]
        for item in searched(setup.knobs):
            start = setup.start[item.section][item.key]
            value = shown.user_attrs["sizes"][item.section][item.key]
            lines.append(f"| {item.name} | {start:g} | {value:g} |")
    lines += ["", "## Offset confirmation", ""]
    if rows:
        lines += ["| trial | corner | estimate (mV) | measured (mV) | ratio | adopted |", "|---|---|---|---|---|---|"]
        for row in rows:
            lines.append(f"| {row['trial']} | {row['corner']} | {row['estimate']:.2f} | {row['measured']:.2f} | "
                         f"{row['ratio']:.3f} | {'yes' if row['adopted'] else 'no'} |")
        lines.append("")
        lines.append(f"Each row is a whole-amplifier Monte Carlo of {config['confirm']['samples']} samples on seeds "
                     f"from {config['confirm']['first_seed']}. The greatest ratio is the one to carry into "
                     f"offset.estimate_ratio of the next run.")
    else:
        lines.append("No feasible trial, so no confirmation Monte Carlo was run.")
    lines += ["", "## Samplers", ""]
    if other is not None:
        mine, theirs = best_feasible(study), best_feasible(other)
        text = [f"TPE: {describe(mine)}", f"random: {describe(theirs)}"]
        lines += [f"Both samplers ran {facts['trials']} trials from seed {seed}.", "", *[f"- {item}" for item in text]]
        if mine is not None and theirs is not None:
            lines.append(f"- random over TPE: {theirs.value / mine.value:.3f}")
        else:
            lines.append("- no ratio, because a sampler found no feasible trial")
            for label, found in (("TPE", study), ("random", other)):
                least = least_violation(found)
                if least is not None:
                    total = sum(max(0.0, value) for value in least.user_attrs["constraints"])
                    lines.append(f"- {label}: least total violation {total:.3f} in trial {least.number}, access "
                                 f"{least.value:.1f} ps")
    else:
        lines.append("The random sampler was not run with this study.")
    lines += ["", f"![access against area](optimise-{name}.png)", ""]
    return "\n".join(lines)


FAILURE_KINDS = [
    ("the amplifier did not decide in its delay bench", "sa_delay:"),
    ("DOUT did not end at the data read", "DOUT did not end"),
    ("the read bench's DOUT stayed", "read: DOUT"),
    ("the cell did not flip", "write: Q and QB"),
    ("the amplifier did not hold, decide or flip in its offset search", "sa_offset_trials"),
    ("the cell had no read margin", "no read margin"),
]


def broken_kinds(study):
    """How many broken trials failed first in each way, in the order of FAILURE_KINDS."""
    optuna = quiet_optuna()
    counts = {}
    for trial in study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,)):
        physical = trial.user_attrs.get("physical")
        if not physical:
            continue
        label = next((label for label, mark in FAILURE_KINDS if mark in physical[0]), "another failure")
        counts[label] = counts.get(label, 0) + 1
    return counts


def describe(trial):
    if trial is None:
        return "no feasible trial"
    return f"best feasible worst-corner access {trial.value:.1f} ps (trial {trial.number})"


def effective_targets(config):
    targets = dict(config["targets"])
    targets["offset_estimate_mv"] /= max(1.0, config["offset"]["estimate_ratio"])
    return targets


# command line

NAME = re.compile(r"[A-Za-z0-9_-]+")
SUMMARY = "Optuna search of the slice's sizes for the least worst-corner read access"


def arguments(parser):
    parser.add_argument("--trials", type=options.count, required=True,
                        help="trials of the study, counting resumed ones")
    parser.add_argument("--seed", type=int, required=True, help="seed of the sampler")
    parser.add_argument("--name", required=True, help="name of the study: letters, digits, - and _")
    parser.add_argument("--random", action="store_true",
                        help="also run Optuna's random sampler for the same trials and seed, for the report")
    parser.add_argument("--resume", action="store_true", help="continue the study of this name")
    parser.add_argument("--corners", help="corners with commas between them (default: every corner of the "
                        "specification)")
    parser.add_argument("--workers", type=options.count,
                        help="ngspice processes at once (default: the cores this process may use)")
    parser.add_argument("--batch", type=options.count, help="trials simulated together (default: study.batch of the "
                        "configuration)")
    parser.add_argument("--config", help="the optimiser's counts and targets (default: design/optimise.toml)")
    parser.add_argument("--start", help="the hand model's start point and bounds (default: build/model/start.toml)")
    parser.add_argument("--sizes", help="the sizes file whose cycle and load every candidate keeps "
                        "(default: design/sizes.toml)")
    parser.add_argument("--studies", help="folder of the study folders (default: build/optimise)")
    parser.add_argument("--runs", help="folder of the report and plot (default: build/reports; pass runs to keep "
                        "them)")
    parser.set_defaults(run=command)


def main(argv=None):
    parser = options.alone("optimise", SUMMARY, arguments)
    return options.run(parser, sys.argv[1:] if argv is None else list(argv), (OptimiseError,), ["optimise"])


def command(args, words):
    """samsize optimise. Returns the exit code."""
    if not NAME.fullmatch(args.name):
        raise OptimiseError(f"name {args.name!r} must be letters, digits, - and _")
    args.config = project.folder(args.config, CONFIG)
    args.start = project.folder(args.start, START)
    args.sizes = project.folder(args.sizes, DESIGN)
    args.studies = project.folder(args.studies, STUDIES)
    args.runs = project.folder(args.runs, REPORTS)
    corners = args.corners.split(",") if args.corners else None
    for corner in corners or ():
        sim.as_corner(corner)
    began = time.monotonic()
    run(args, corners, "samsize " + shlex.join(words), began)
    return 0


def run(args, corners, command, began):
    runs, studies = Path(args.runs), Path(args.studies)
    folder = studies / args.name
    out = runs / f"optimise-{args.name}.md"
    study, setup = optimise(args.name, args.trials, args.seed, "tpe", args.resume, corners, args.workers,
                            args.config, args.start, args.sizes, folder=folder, batch=args.batch)
    other = None
    if args.random:
        other, _ = optimise(f"{args.name}-random", args.trials, args.seed, "random", args.resume, corners,
                            args.workers, args.config, args.start, args.sizes, folder=studies / f"{args.name}-random",
                            batch=args.batch)
    rows = confirm(study, setup)
    chosen = adopted(rows)
    shown = study.trials[chosen] if chosen is not None else best_feasible(study) or least_violation(study)

    # best: the adopted trial, else the best feasible one, else the one of least violation
    reason = broken_reason(study)
    if reason is not None:
        path = write_broken(args.name, folder, reason)
        print(f"optimise {args.name}: {reason}; {path} says so")
    elif shown is not None:
        path = write_choice(study, setup, shown, args.name, folder, "best", out)
        if chosen is not None:
            path = write_choice(study, setup, shown, args.name, folder, "chosen", out)
        print(f"optimise {args.name}: sizes of trial {shown.number} in {path}")

    wall = time.monotonic() - began
    text = report(args.name, command, args.seed, args.trials, wall, min(setup.workers, cores()), study, setup, rows,
                  other, chosen, args.batch)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    plot([("TPE", study, "o"), *([("random", other, "^")] if other is not None else [])],
         runs / f"optimise-{args.name}.png", f"optimise {args.name}: access against area")
    print(f"optimise {args.name}: {progress(study, args.trials)}; {wall:.0f} s")
    print(out)
    return study


if __name__ == "__main__":
    sys.exit(main())

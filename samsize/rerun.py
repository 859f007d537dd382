"""Independent re-run of a sizes file: fresh netlists and fresh ngspice processes for every binding row."""

import ast
import dataclasses
import json
import math
import operator
import os
import re
import shlex
import shutil
import statistics
import sys
import threading
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from samsize import measure, netlist, options, pattern, project, sim, sizes
from samsize.model import offset

CONFIG = Path("signoff") / "slice.toml"
RUNS = Path("build") / "rerun"
REPORTS = Path("build") / "reports"

# signoff draws from seed 1, the offset model from 101 and the optimiser from 8001 and 9001, so this set stays apart
FIRST_SEED = 7001
STATISTICS = ("worst", "sigma", "3sigma")
CONDITIONS = ("vdd", "temp")
HALF_WIDTH = "sa_offset_half_width"
MARKER = ".samsize-rerun"
NOT_CLAIMED = "not a constraint of the optimiser"
PATTERN = "pattern.words_correct"
NAME = re.compile(r"^[A-Za-z0-9][A-Za-z0-9_.-]*$")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


class RerunError(RuntimeError):
    pass


@dataclass(frozen=True)
class Spec:
    name: str
    figure: str
    unit: str = ""
    minimum: float | None = None
    maximum: float | None = None
    corners: tuple = ()
    samples: int = 0
    statistic: str = "worst"
    at: tuple = ()

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def quantity(self):
        return self.figure.split(".", 1)[1]

    @property
    def sense(self):
        """Which end is worst: "max" for a lone upper limit, "min" for a lone lower one, and "both" for a band,
        where the value farthest past or nearest to either limit is worst."""
        if self.minimum is not None and self.maximum is not None:
            return "both"
        return "max" if self.maximum is not None else "min"


@dataclass(frozen=True)
class Goal:
    name: str
    formula: str
    minimum: float | None = None
    maximum: float | None = None


@dataclass
class Plan:
    corners: dict
    benches: dict
    specs: list
    goals: list


@dataclass
class Claim:
    path: Path
    name: str
    trial: int
    figures: dict


@dataclass(frozen=True)
class Point:
    bench: str
    condition: sim.Corner
    seed: int | None = None
    variant: str = ""


@dataclass
class Row:
    name: str
    figure: str
    unit: str
    minimum: float | None
    maximum: float | None
    values: dict = field(default_factory=dict)
    worst: float | None = None
    corner: str | None = None
    met: bool = False
    optimiser: dict | None = None
    note: str = ""
    binding: bool = True
    error: str | None = None
    at: dict = field(default_factory=dict)
    samples: int = 0
    statistic: str = "worst"
    seeds: tuple = ()
    spread: dict = field(default_factory=dict)

    @property
    def limit(self):
        parts = []
        if self.minimum is not None:
            parts.append(f"at least {self.minimum:g}")
        if self.maximum is not None:
            parts.append(f"at most {self.maximum:g}")
        return " and ".join(parts) + (f" {self.unit}" if self.unit and parts else "")

    def add_note(self, text):
        self.note = f"{self.note}; {text}" if self.note else text


# configuration

def read_toml(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise RerunError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise RerunError(f"{path}: not readable as TOML: {error}") from None


def number_or_none(entry, key, where):
    if key not in entry:
        return None
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RerunError(f"{where}: {key} = {value!r} is not a number")
    return float(value)


def to_spec(entry, benches, corners, where):
    name, figure = entry.get("name"), entry.get("figure")
    if not isinstance(name, str) or not name:
        raise RerunError(f"{where}: a [[spec]] row has no name")
    where = f"{where}, row {name}"
    if not isinstance(figure, str) or not re.fullmatch(r"\w+\.\w+", figure):
        raise RerunError(f"{where}: figure {figure!r} is not BENCH.NAME")
    if figure.split(".")[0] not in benches:
        raise RerunError(f"{where}: no [[bench]] named {figure.split('.')[0]!r}")
    minimum, maximum = number_or_none(entry, "min", where), number_or_none(entry, "max", where)
    if minimum is None and maximum is None:
        raise RerunError(f"{where}: a binding row needs a min, a max or both")
    if minimum is not None and maximum is not None and minimum > maximum:
        raise RerunError(f"{where}: min {minimum:g} is above max {maximum:g}")

    samples = entry.get("samples", 0)
    if isinstance(samples, bool) or not isinstance(samples, int) or samples == 1 or samples < 0:
        raise RerunError(f"{where}: samples = {samples!r} is not a count of 2 or more")
    statistic = entry.get("statistic", "worst")
    if statistic not in STATISTICS:
        raise RerunError(f"{where}: statistic {statistic!r} is not one of {', '.join(STATISTICS)}")
    if statistic != "worst" and not samples:
        raise RerunError(f"{where}: statistic {statistic} needs samples")
    if samples and minimum is not None and maximum is not None:
        raise RerunError(f"{where}: a row with both a min and a max is judged on nominal runs and takes no samples")

    names = entry.get("corners", list(corners))
    if not isinstance(names, list) or not names or not all(isinstance(item, str) for item in names):
        raise RerunError(f"{where}: corners = {names!r} is not a list of corner names")
    unknown = [item for item in names if item not in corners]
    if unknown:
        raise RerunError(f"{where}: unknown corner {', '.join(unknown)}; the limits file has {', '.join(corners)}")

    at = entry.get("at", {})
    if not isinstance(at, dict):
        raise RerunError(f"{where}: at = {at!r} is not a table")
    for key, value in at.items():
        if key not in CONDITIONS:
            raise RerunError(f"{where}: at.{key} is not understood; only {' and '.join(CONDITIONS)} are")
        number_or_none(at, key, f"{where}: at")
    unit = entry.get("unit", "")
    return Spec(name, figure, str(unit), minimum, maximum, tuple(names), samples, statistic,
                tuple((key, float(value)) for key, value in at.items()))


def to_goal(entry, where):
    name, formula = entry.get("figure"), entry.get("value")
    if not isinstance(name, str) or not isinstance(formula, str):
        raise RerunError(f"{where}: a [[goal]] needs a figure and a formula as its value")
    where = f"{where}, goal {name}"
    try:
        ast.parse(formula, mode="eval")
    except SyntaxError:
        raise RerunError(f"{where}: {formula!r} is not a formula") from None
    minimum, maximum = number_or_none(entry, "min", where), number_or_none(entry, "max", where)
    if minimum is None and maximum is None:
        raise RerunError(f"{where}: no bound")
    return Goal(name, formula, minimum, maximum)


def load_config(config=None):
    """Corners, benches, binding rows and goals of a sign-off configuration and the limits file it includes."""
    config = project.folder(config, CONFIG)
    data = read_toml(config)
    include = data.get("include")
    limits = project.path(include) if include else config
    parts = [(limits, read_toml(limits)), (config, data)] if include else [(config, data)]
    try:
        corners = sim.load_corners(limits)
    except sim.SimError as error:
        raise RerunError(str(error)) from None

    benches = {}
    for entry in data.get("bench", []):
        if not isinstance(entry.get("name"), str) or not isinstance(entry.get("deck"), str):
            raise RerunError(f"{config}: a [[bench]] needs a name and a deck")
        benches[entry["name"]] = entry
    specs, goals = [], []
    for path, part in parts:
        specs += [to_spec(entry, benches, corners, str(path)) for entry in part.get("spec", [])
                  if not entry.get("stretch")]
        goals += [to_goal(entry, str(path)) for entry in part.get("goal", [])]
    names = [spec.name for spec in specs]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise RerunError(f"{config}: row {', '.join(repeated)} is given twice")
    if not specs:
        raise RerunError(f"{config}: no binding row")
    return Plan(corners, benches, specs, goals)


def post_step(bench, entry):
    """The measure function that a bench's post command runs, or None."""
    command = entry.get("post")
    if not command:
        return None
    words = command.split()
    if words[:3] != ["python3", "-m", "samsize.measure"] or len(words) != 4 or words[3] not in measure.MEASURES:
        raise RerunError(f"bench {bench}: post command {command!r} is not one of samsize.measure's")
    return measure.MEASURES[words[3]]


def load_optimiser(path):
    """The optimiser's figures of one trial: {row name: {"value": number, "corner": name}}."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise RerunError(f"{path}: no such optimiser file") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise RerunError(f"{path}: not readable as JSON: {error}") from None
    if not isinstance(data, dict):
        raise RerunError(f"{path}: not a JSON object")
    if "broken" in data:
        if not isinstance(data["broken"], str) or not data["broken"]:
            raise RerunError(f"{path}: broken = {data['broken']!r} gives no reason")
        raise RerunError(f"{path}: {data['broken']}, so there is no trial to re-run")
    name, trial, figures = data.get("name"), data.get("trial"), data.get("figures")
    if not isinstance(name, str) or not name:
        raise RerunError(f"{path}: no study name")
    if isinstance(trial, bool) or not isinstance(trial, int) or trial < 0:
        raise RerunError(f"{path}: trial {trial!r} is not a trial number")
    if not isinstance(figures, dict) or not figures:
        raise RerunError(f"{path}: no figures")
    found = {}
    for row, entry in figures.items():
        value = entry.get("value") if isinstance(entry, dict) else None
        corner = entry.get("corner") if isinstance(entry, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RerunError(f"{path}: figure {row}: value {value!r} is not a finite number")
        if not isinstance(corner, str) or not corner:
            raise RerunError(f"{path}: figure {row}: corner {corner!r} is not a corner name")
        found[row] = {"value": float(value), "corner": corner}
    return Claim(path, name, trial, found)


# statistics and judgement

def statistic(numbers, kind, sense):
    """A sample set's figure: the worst sample, the sigma, or the mean less 3 sigma (plus, where the greatest value
    is worst)."""
    numbers = list(numbers)
    if len(numbers) < 2:
        raise RerunError(f"a statistic needs two samples or more, not {len(numbers)}")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in numbers):
        raise RerunError("a sample is not a finite number")
    if sense not in measure.SENSES:
        raise RerunError(f"sense {sense!r} is neither max nor min")
    if kind == "worst":
        return max(numbers) if sense == "max" else min(numbers)
    sigma = statistics.stdev(numbers)
    if kind == "sigma":
        return sigma
    if kind == "3sigma":
        mean = statistics.fmean(numbers)
        return mean + 3 * sigma if sense == "max" else mean - 3 * sigma
    raise RerunError(f"statistic {kind!r} is not one of {', '.join(STATISTICS)}")


def within(value, minimum, maximum):
    return (minimum is None or value >= minimum) and (maximum is None or value <= maximum)


def farthest(figure, values, minimum, maximum):
    """The value of a two-sided row that lies farthest past either limit, or nearest to one when all are inside,
    and its corner. A tie goes to the corner named first."""
    # the values are checked as numbers first, so that a garbled one fails before any arithmetic
    measure.worst(figure, values, "max")
    excess = {corner: max(minimum - value, value - maximum) for corner, value in values.items()}
    _, corner = measure.worst(figure, excess, "max")
    return values[corner], corner


def judge(row, sense, reasons=()):
    """Worst value and corner of a row over its corners, and whether it meets its limit."""
    # a figure with a lone upper limit must be positive, so that a sign error cannot meet it
    valid = (0, None) if row.minimum is None else None
    try:
        if sense == "both":
            row.worst, row.corner = farthest(row.figure, row.values, row.minimum, row.maximum)
        else:
            row.worst, row.corner = measure.worst(row.figure, row.values, sense, valid)
    except measure.MeasureError as error:
        row.worst, row.corner, row.met = None, None, False
        row.error = "; ".join([str(error), *reasons])
        return row
    row.met = within(row.worst, row.minimum, row.maximum)
    return row


def evaluate(formula, values):
    """A goal's formula over the rows' worst values: spec.ROW, numbers and + - * /."""
    def value(node):
        match node:
            case ast.Attribute(value=ast.Name(id="spec"), attr=name):
                if name not in values:
                    raise RerunError(f"goal {formula!r}: row {name} has no value")
                return values[name]
            case ast.Constant(value=number) if isinstance(number, (int, float)) and not isinstance(number, bool):
                return number
            case ast.UnaryOp(op=ast.USub(), operand=operand):
                return -value(operand)
            case ast.BinOp(op=op, left=left, right=right) if type(op) in OPERATORS:
                return OPERATORS[type(op)](value(left), value(right))
        raise RerunError(f"goal {formula!r}: only spec.ROW, numbers and + - * / are understood")

    try:
        tree = ast.parse(formula, mode="eval")
    except SyntaxError:
        raise RerunError(f"goal {formula!r} is not a formula") from None
    try:
        return float(value(tree.body))
    except ZeroDivisionError:
        raise RerunError(f"goal {formula!r}: division by zero") from None


# simulation

def simulate(deck, folder, at, seed, post, names):
    """One fresh ngspice process and the bench's post step. Returns ({name: value}, {name: reason it has none})."""
    try:
        sim.run(deck, folder, at, mismatch=seed is not None, seed=seed)
    except sim.SimError as error:
        return {}, dict.fromkeys(names, str(error))
    values, failed = {}, None
    if post is not None:
        try:
            values.update(post(folder))
        except measure.MeasureError as error:
            failed = f"post step: {error} (run folder {folder})"
    lines = (Path(folder) / "ngspice.out").read_text().splitlines()
    errors = {}
    for name in names:
        if name in values:
            continue
        found, error = sim.parse_figures(lines, [name], f"run folder {folder}")
        if error:
            errors[name] = f"{error}; {failed}" if failed else error
        else:
            values[name] = found[name]
    return {name: values[name] for name in names if name in values}, errors


def condition(corner, at):
    return dataclasses.replace(corner, **dict(at))


def condition_name(point, plan):
    corner = plan.corners[point.condition.name]
    changed = "".join(f"_{key}{getattr(point.condition, key):g}" for key in CONDITIONS
                      if getattr(point.condition, key) != getattr(corner, key))
    return f"{point.condition.name}{changed}"


def folder_of(base, point, plan):
    run = f"sample_{point.seed}" if point.seed is not None else "nominal"
    return Path(base) / "runs" / (point.variant or point.bench) / condition_name(point, plan) / run


def group_name(point, plan):
    return f"{point.variant or point.bench} {condition_name(point, plan)}"


def say(line):
    print(line, flush=True)


class Progress:
    """A line as the last run of each bench and condition finishes, counted against every such group."""

    def __init__(self, total, plan, out=say):
        self.total, self.plan, self.out = total, plan, out
        self.done = 0
        self.left = {}
        self.lock = threading.Lock()

    def expect(self, points):
        for point in points:
            key = group_name(point, self.plan)
            self.left[key] = self.left.get(key, 0) + 1

    def skip(self, key):
        with self.lock:
            self.done += 1
            self.out(f"rerun: {key} not run, {self.done} of {self.total}")

    def finish(self, point):
        with self.lock:
            key = group_name(point, self.plan)
            self.left[key] -= 1
            if self.left[key] == 0:
                self.done += 1
                self.out(f"rerun: {key}, {self.done} of {self.total}")


def points_of(spec, corners, plan, variant=""):
    """{corner name: [Point]} of a row, one point per seed where it has samples."""
    seeds = range(FIRST_SEED, FIRST_SEED + spec.samples) if spec.samples else [None]
    return {name: [Point(spec.bench, condition(plan.corners[name], spec.at), seed, variant) for seed in seeds]
            for name in corners}


def execute(points, decks, posts, names, base, plan, workers, progress=None):
    """Every point once, each in its own process, on one pool. Returns {point: (values, errors)}."""
    unique = list(dict.fromkeys(points))
    # nominal slice benches take a minute or more each, so they start first
    unique.sort(key=lambda point: point.seed is not None)
    if progress is not None:
        progress.expect(unique)

    def job(point):
        found = simulate(decks[point.variant or point.bench], folder_of(base, point, plan), point.condition,
                         point.seed, posts[point.bench], names[point.bench])
        if progress is not None:
            progress.finish(point)
        return found

    return dict(zip(unique, sim.parallel([lambda point=point: job(point) for point in unique], workers)))


def corner_figure(spec, points, results):
    """(value, (mean, sigma, count) or None, reason it has none) of a row at one corner."""
    numbers = []
    for point in points:
        values, errors = results[point]
        if spec.quantity not in values:
            return None, None, errors.get(spec.quantity, f"{spec.quantity} not found")
        numbers.append(values[spec.quantity])
    if not spec.samples:
        return numbers[0], None, None
    try:
        value = statistic(numbers, spec.statistic, spec.sense)
        sim.check_spread(numbers, f"{spec.figure} at {points[0].condition.name}")
    except (RerunError, sim.SimError) as error:
        return None, None, str(error)
    return value, (statistics.fmean(numbers), statistics.stdev(numbers), len(numbers)), None


def build_row(spec, by_corner, results, **extra):
    row = Row(spec.name, spec.figure, spec.unit, spec.minimum, spec.maximum, at=dict(spec.at),
              samples=spec.samples, statistic=spec.statistic, **extra)
    if spec.samples:
        row.seeds = (FIRST_SEED, FIRST_SEED + spec.samples - 1)
    reasons = []
    for name, points in by_corner.items():
        value, spread, reason = corner_figure(spec, points, results)
        row.values[name] = value
        if spread:
            row.spread[name] = spread
        if reason:
            reasons.append(f"{name}: {reason}")
    return judge(row, spec.sense, reasons)


def goal_row(goal, rows):
    row = Row(goal.name, goal.formula, "", goal.minimum, goal.maximum,
              note="computed from the worst value of each row that it names")
    values = {item.name: item.worst for item in rows if item.binding and item.worst is not None}
    try:
        row.worst = evaluate(goal.formula, values)
    except RerunError as error:
        row.error = str(error)
        return row
    row.met = math.isfinite(row.worst) and within(row.worst, goal.minimum, goal.maximum)
    return row


def empty(folder):
    """An empty run folder. A folder that holds anything but an earlier re-run is refused, so that a wrong path can
    never wipe other work."""
    folder = Path(folder)
    if folder.exists():
        if not folder.is_dir() or (any(folder.iterdir()) and not (folder / MARKER).is_file()):
            raise RerunError(f"{folder}: not an earlier re-run's folder; it is not emptied")
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / MARKER).write_text("written by samsize rerun, emptied by every run\n")
    return folder


def attach(rows, claim):
    for row in rows:
        found = claim.figures.get(row.name) if claim else None
        row.optimiser = found
        if claim is not None and found is None:
            row.add_note(NOT_CLAIMED)
    return rows


def run(sizes_path, name, optimiser=None, folder=None, workers=None, corners=None, config=None, vectors=None,
        out=say):
    """Render the sizes file's cells and benches into the run folder and run every binding row there. With a
    vector file of its own, the pattern row counts every read of that file."""
    if not isinstance(name, str) or not NAME.match(name):
        raise RerunError(f"name {name!r} must be a word of letters, digits, '_', '-' or '.'")
    claim = load_optimiser(optimiser) if optimiser is not None else None
    plan = load_config(config)
    if vectors is not None:
        reads = len(pattern.load(vectors).reads)
        plan.specs = [dataclasses.replace(spec, minimum=float(reads)) if spec.figure == PATTERN else spec
                      for spec in plan.specs]
    if corners is not None:
        corners = list(corners)
        unknown = [item for item in corners if item not in plan.corners]
        if not corners or unknown:
            raise RerunError(f"unknown corner {', '.join(unknown) or '(none given)'}; "
                             f"the limits file has {', '.join(plan.corners)}")
    sized = {section: dict(table) for section, table in sizes.load(sizes_path).items()}
    if claim is not None:
        known = {spec.name for spec in plan.specs} | {goal.name for goal in plan.goals} | {HALF_WIDTH}
        unknown = sorted(set(claim.figures) - known)
        if unknown:
            raise RerunError(f"{claim.path}: figure {', '.join(unknown)} is no row of the re-run")

    base = empty(project.folder(folder, RUNS, name))
    netlist.render(sizes_path, base, vectors)
    rendered = netlist.decks(sizes_path, base, vectors)
    used = sorted({spec.bench for spec in plan.specs})
    decks, posts, names = {}, {}, {}
    for bench in used:
        template = Path(plan.benches[bench]["deck"]).stem
        if template not in rendered:
            raise RerunError(f"bench {bench}: its deck {plan.benches[bench]['deck']} has no template in templates/benches")
        decks[bench] = rendered[template]
        posts[bench] = post_step(bench, plan.benches[bench])
        names[bench] = sorted({spec.quantity for spec in plan.specs if spec.bench == bench})

    plans = {spec.name: points_of(spec, corners or spec.corners, plan) for spec in plan.specs}
    points = [point for found in plans.values() for points in found.values() for point in points]
    workers = workers or len(os.sched_getaffinity(0))
    groups = {group_name(point, plan) for point in points}
    progress = Progress(len(groups) + bool(half_width_specs(plan)), plan, out)
    results = execute(points, decks, posts, names, base, plan, workers, progress)
    rows = [build_row(spec, plans[spec.name], results) for spec in plan.specs]
    rows += half_width(plan, rows, sized, base, decks, posts, names, workers, progress)
    rows += [goal_row(goal, rows) for goal in plan.goals]
    if vectors is not None:
        for row in rows:
            if row.figure == PATTERN:
                row.add_note(f"the vectors of {shown(vectors)}, so the limit is every one of their reads")
    return attach(rows, claim)


def half_width_specs(plan):
    return [spec for spec in plan.specs if spec.figure == "sa_offset.offset_mv" and spec.statistic == "sigma"]


def half_width(plan, rows, sized, base, decks, posts, names, workers, progress=None):
    """The clean offset row again with the input pair at half width, at the clean row's worst corner. It is
    informational (design review R9)."""
    specs = half_width_specs(plan)
    if not specs:
        return []
    spec = dataclasses.replace(specs[0], name=HALF_WIDTH)
    clean = next(row for row in rows if row.name == specs[0].name)
    note = (f"the input pair is at half width, at the worst corner of {clean.name}, and the row is informational "
            "(design review R9)")
    if clean.corner is None:
        if progress is not None:
            progress.skip("half_width")
        return [Row(spec.name, spec.figure, spec.unit, spec.minimum, spec.maximum, binding=False, note=note,
                    error=f"not run, because {clean.name} has no worst corner")]
    decks = dict(decks, half_width=offset.render(offset.half_pair(sized), base / "half_width"))
    by_corner = points_of(spec, [clean.corner], plan, "half_width")
    results = execute(by_corner[clean.corner], decks, posts, names, base, plan, workers, progress)
    return [build_row(spec, by_corner, results, binding=False, note=note)]


# report

def number(value):
    return "none" if value is None else f"{value:.4g}"


def corner_text(row):
    names = list(row.values) or ([row.corner] if row.corner else [])
    conditions = "".join(f" at {value:g} V" if key == "vdd" else f" at {value:g} C" for key, value in row.at.items())
    return ", ".join(names) + conditions if names else "worst of each row"


def verdict(row):
    if row.error:
        return "failed" if row.binding else "failed (informational)"
    if not row.binding:
        return "yes (informational)" if row.met else "no (informational)"
    return "yes" if row.met else "**no**"


def optimiser_text(row):
    if row.optimiser is None:
        return NOT_CLAIMED if NOT_CLAIMED in row.note.split("; ") else ""
    return f"{number(row.optimiser['value'])} ({row.optimiser['corner']})"


def rerun_text(row):
    if row.error:
        return "no value"
    unit = f" {row.unit}" if row.unit else ""
    return f"{number(row.worst)}{unit} ({row.corner})" if row.corner else f"{number(row.worst)}{unit}"


def table(rows):
    lines = ["| row | figure | corners | optimiser | re-run (worst, corner) | limit | met |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.name} | {row.figure} | {corner_text(row)} | {optimiser_text(row)} | {rerun_text(row)} "
                     f"| {row.limit} | {verdict(row)} |")
    return "\n".join(lines)


def corner_table(rows):
    corners = list(dict.fromkeys(name for row in rows for name in row.values))
    lines = ["| row | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for row in rows:
        if not row.values:
            continue
        cells = []
        for name in corners:
            if name not in row.values:
                cells.append("")
            elif row.values[name] is None:
                cells.append("failed")
            elif name in row.spread:
                mean, sigma, _ = row.spread[name]
                spread = f"mean {number(mean)}" + ("" if row.statistic == "sigma" else f", sigma {number(sigma)}")
                cells.append(f"{number(row.values[name])} ({spread})")
            else:
                cells.append(number(row.values[name]))
        lines.append(f"| {row.name} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def shown(path):
    return project.shown(path)


def report(rows, name, command, sizes_path, wall_s, cores, optimiser=None, folder=None):
    """The re-run's report in Markdown."""
    folder = project.folder(folder, RUNS, name)
    seeds = sorted({row.seeds for row in rows if row.seeds})
    drawn = " and ".join(f"{last - first + 1} samples on seeds {first} to {last}" for first, last in seeds)
    text = [f"# Re-run {name}", "",
            f"`{command}` rendered the cells and benches of {shown(sizes_path)} afresh into {shown(folder)} and ran "
            "every binding row of the specification and the project's own rows on the schematic. Each bench ran in a "
            "fresh ngspice process at each corner of its row"
            + (f", and each mismatch row took {drawn}, the same at every corner" if drawn else "")
            + ". No netlist, figure or cache of the optimiser was read. "
            f"The run took {wall_s:.0f} s of wall time on {cores} cores."]
    if optimiser is not None:
        text[-1] += (f" The optimiser column holds trial {optimiser.trial} of study {optimiser.name} "
                     f"({shown(optimiser.path)}).")
    else:
        text[-1] += " No optimiser file was given."

    unmet = [row for row in rows if row.binding and not row.met and not row.error]
    failed = [row for row in rows if row.error]
    if unmet or failed:
        text += ["", "The following rows fail:", ""]
        text += [f"- {row.name} is not met: {rerun_text(row)} against {row.limit}." for row in unmet]
        text += [f"- {row.name} has no value: {row.error}." for row in failed]
    else:
        text += ["", "Every binding row is met."]
    text += ["", table(rows), ""]
    notes = [(row.name, [part for part in row.note.split("; ") if part and part != NOT_CLAIMED]) for row in rows]
    text += [f"- {name}: {'; '.join(parts)}." for name, parts in notes if parts]
    text += ["", "## Per corner", "",
             "A row with samples gives its statistic, then the mean of the samples and, unless the statistic is "
             "the sigma, their sigma.", "", corner_table(rows), ""]
    return "\n".join(text)


def summary(rows, name, path):
    """One line of the binding rows that the re-run met and missed, and the report that lists the missed ones."""
    binding = [row for row in rows if row.binding]
    met = [row.name for row in binding if row.met and not row.error]
    missed = [row.name for row in binding if row.error or not row.met]
    line = f"rerun {name}: met {len(met)} of {len(binding)} binding rows ({', '.join(met) or 'none'})"
    if not missed:
        return line + ", missed none"
    return line + f", missed {len(missed)} ({', '.join(missed)}), listed in {shown(path)}"


# command line

SUMMARY = "every binding row of a sizes file, from fresh netlists in fresh ngspice processes"


def arguments(parser):
    parser.add_argument("sizes", help="sizes file")
    parser.add_argument("--name", required=True, help="names build/rerun/NAME and the report rerun-NAME.md")
    parser.add_argument("--optimiser", metavar="JSON", help="the optimiser's figures, shown beside the re-run's")
    parser.add_argument("--workers", type=options.count,
                        help="ngspice processes at once (default: the cores this process may use)")
    parser.add_argument("--corners", help="corners with commas between them, in place of each row's")
    parser.add_argument("--vectors", metavar="FILE", help="vector file of the pattern bench, whose every read the "
                        "pattern row then counts (default: tests/cases/pattern.vec)")
    parser.add_argument("--folder", help="run folder (default: build/rerun/NAME)")
    parser.add_argument("--runs", help="folder of the report (default: build/reports; pass runs to keep it)")
    parser.set_defaults(run=command)


def main(argv=None):
    parser = options.alone("rerun", SUMMARY, arguments)
    return options.run(parser, sys.argv[1:] if argv is None else list(argv), (RerunError,), ["rerun"])


def command(args, words):
    """samsize rerun. Returns 1 when a row is unmet or has no value."""
    args.runs = project.folder(args.runs, REPORTS)
    corners = [item.strip() for item in args.corners.split(",")] if args.corners is not None else None
    workers = args.workers or len(os.sched_getaffinity(0))
    start = time.monotonic()
    claim = load_optimiser(args.optimiser) if args.optimiser else None
    rows = run(args.sizes, args.name, args.optimiser, folder=args.folder, workers=workers, corners=corners,
               vectors=args.vectors)
    wall = time.monotonic() - start
    cores = min(workers, len(os.sched_getaffinity(0)))
    text = report(rows, args.name, "samsize " + shlex.join(words), args.sizes, wall, cores, claim, args.folder)
    path = Path(args.runs) / f"rerun-{args.name}.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(table(rows))
    print(path)
    print(summary(rows, args.name, path))
    return 1 if any(row.error or (row.binding and not row.met) for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())

"""Topology study of the sense amplifier: delay with and without the drawn cell's wiring, offset and area of each
candidate cell."""

import argparse
import math
import statistics
import sys
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

from samsize import measure, netlist, options, project, sim, sizes
from samsize.model import budget, capacitance, hand, offset, pelgrom

RUNS = Path("build") / "model" / "amplifier"
CANDIDATE_FOLDER = Path("design") / "candidates"
FIRST_SEED = 12001
SAMPLES = 40
DELAY_FIGURES = ["sense_delay_ps", "kickback_mv", "dout_ok"]

# targets of the study
DELAY_TARGET_PS = 200.0
SIGMA_TARGET_MV = 8.5
SHARE_TARGET = 2 / 3
MOST_GATES = 2

# wiring of the drawn double-tail latch per net in fF, every piece summed (signoff extract signoff/slice.toml
# sense_amp of the cell at c15a88b, then capacitance.net_capacitance_ff)
DRAWN_WIRING_FF = {
    "OUTN": 13.8, "OUTP": 13.5, "DIN": 9.5, "DIP": 11.7, "TAIL": 9.4, "LTAIL": 5.4, "SAEB": 6.8,
    "SETN": 9.2, "CLRN": 9.6, "HOLD": 11.7, "HOLDB": 12.8, "SET_MID": 1.7, "CLR_MID": 2.9,
    "DOUT": 6.2, "DL": 4.2, "DLB": 3.6,
}

# wiring allowance of a cell not yet drawn, in fF on each inner net: more on the latch and first-stage outputs,
# whose wiring crosses the cell
ALLOWANCE_STAGE_FF = 6.0
ALLOWANCE_OTHER_FF = 4.0
STAGE_ROLES = ("OUTN", "OUTP", "DIN", "DIP")
PORT_ROLES = ("DL", "DLB", "DOUT")

# area rule of layout.area.estimate_um2
FINGER_EXTRA = 0.38
ENDS = 0.30
ACTIV_SPACE = 0.21
BITCELLS = 4

SUPPLIES = {"VDD", "VSS"}


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Part:
    """A sized device of a candidate: its kind, the pieces its width is split into and how many pieces the cell
    has in all."""
    name: str
    kind: str
    pieces: int = 1
    instances: int = 2


@dataclass(frozen=True)
class Candidate:
    name: str
    title: str
    parts: tuple
    pairs: dict
    roles: dict         # own net: net of the drawn double-tail latch whose wiring it takes
    latch: tuple        # nets of the regenerating latch

    @property
    def amplifier(self):
        return offset.Amplifier(f"sense_amp_{self.name}", self.name, self.pairs)

    @property
    def keys(self):
        return [key for part in self.parts for key in (f"{part.name}_w", f"{part.name}_l")]

    def part(self, key):
        for part in self.parts:
            if key in (f"{part.name}_w", f"{part.name}_l"):
                return part
        raise KeyError(key)


OUTPUT_PARTS = (
    Part("inverter_nmos", "nmos"), Part("inverter_pmos", "pmos"),
    Part("driver_nmos", "nmos"), Part("driver_pmos", "pmos"),
    Part("keeper_nmos", "nmos"), Part("keeper_pmos", "pmos"),
)

CANDIDATES = {
    "strongarm": Candidate(
        "strongarm", "StrongARM latch",
        (Part("input", "nmos", pieces=2, instances=4), Part("tail", "nmos", instances=1),
         Part("latch_nmos", "nmos"), Part("latch_pmos", "pmos"), Part("reset", "pmos", instances=4),
         *OUTPUT_PARTS, Part("neutral_pmos", "pmos")),
        {
            "input": (("nmos",), ("input",)),
            "latch_nmos": (("nmos",), ("latch_nmos",)),
            "latch_pmos": (("pmos",), ("latch_pmos",)),
            "reset": (("pmos",), ("reset",)),
            "stage_reset": (("pmos",), ("reset",)),
            "inverter": (("nmos", "pmos"), ("inverter_nmos", "inverter_pmos")),
            "driver_pmos": (("pmos",), ("driver_pmos",)),
            "driver_nmos": (("nmos",), ("driver_nmos",)),
            "neutral": (("pmos",), ("neutral_pmos",)),
            "keeper": (("nmos", "pmos"), ("keeper_nmos", "keeper_pmos")),
        },
        {"DL": "DL", "DLB": "DLB", "SN": "DIN", "SP": "DIP", "TAIL": "TAIL", "OUTN": "OUTN", "OUTP": "OUTP",
         "NN": "SETN", "NP": "CLRN", "DOUT": "DOUT", "DOUTB": "HOLDB"},
        ("OUTN", "OUTP"),
    ),
    "double_tail": Candidate(
        "double_tail", "double-tail latch",
        (Part("input", "nmos", pieces=2, instances=4), Part("tail", "nmos", instances=1),
         Part("reset", "pmos"), Part("intermediate", "nmos"), Part("latch_nmos", "nmos"),
         Part("latch_pmos", "pmos"), Part("latch_tail", "pmos", instances=1),
         Part("enable_nmos", "nmos", instances=1), Part("enable_pmos", "pmos", instances=1), *OUTPUT_PARTS),
        {
            "input": (("nmos",), ("input",)),
            "intermediate": (("nmos",), ("intermediate",)),
            "latch_nmos": (("nmos",), ("latch_nmos",)),
            "latch_pmos": (("pmos",), ("latch_pmos",)),
            "reset": (("pmos",), ("reset",)),
            "inverter": (("nmos", "pmos"), ("inverter_nmos", "inverter_pmos")),
            "driver_pmos": (("pmos",), ("driver_pmos",)),
            "driver_nmos": (("nmos",), ("driver_nmos",)),
            "keeper": (("nmos", "pmos"), ("keeper_nmos", "keeper_pmos")),
        },
        {"DL": "DL", "DLB": "DLB", "DIN": "DIN", "DIP": "DIP", "TAIL": "TAIL", "LTAIL": "LTAIL", "SAEB": "SAEB",
         "OUTN": "OUTN", "OUTP": "OUTP", "NN": "SETN", "NP": "CLRN", "DOUT": "DOUT", "DOUTB": "HOLDB"},
        ("OUTN", "OUTP"),
    ),
}


def candidate(name):
    if name not in CANDIDATES:
        raise StudyError(f"unknown candidate {name!r}; candidates are {', '.join(CANDIDATES)}")
    return CANDIDATES[name]


# sizes file of a candidate

def load(path, name=None):
    """Read and check a candidate's sizes file: one section named after the candidate, every size of its parts on
    the grid of its pieces and inside the kit's range for one piece. Returns (candidate, sizes)."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise sizes.SizesError(f"{path}: no such sizes file") from None
    except IsADirectoryError:
        raise sizes.SizesError(f"{path}: a folder, not a sizes file") from None
    except UnicodeDecodeError:
        raise sizes.SizesError(f"{path}: not a text file, so not a sizes file") from None
    except tomllib.TOMLDecodeError as error:
        raise sizes.SizesError(f"{path}: not readable as TOML: {error}") from None

    sections = [key for key, value in data.items() if isinstance(value, dict)]
    for key, value in data.items():
        if key == "source":
            if not isinstance(value, str):
                raise sizes.SizesError(f"{path}: source = {value!r} is not a string")
        elif key not in CANDIDATES:
            raise sizes.SizesError(f"{path}: unknown section [{key}]" if isinstance(value, dict)
                                   else f"{path}: unknown key {key}")
    if len(sections) != 1:
        raise sizes.SizesError(f"{path}: {len(sections)} candidate sections, expected one of {', '.join(CANDIDATES)}")
    found = candidate(sections[0])
    if name is not None and found.name != name:
        raise sizes.SizesError(f"{path}: holds candidate {found.name}, not {name}")

    table = data[found.name]
    kit, source = sizes.kit_limits()
    for key, value in table.items():
        if key not in found.keys:
            raise sizes.SizesError(f"{path}: unknown key {found.name}.{key}")
    for key in found.keys:
        if key not in table:
            raise sizes.SizesError(f"{path}: missing key {found.name}.{key}")
        check_size(path, found, key, table[key], kit, source)
    return found, sizes.Section(table)


def check_size(path, found, key, value, kit, source):
    name = f"{found.name}.{key}"
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise sizes.SizesError(f"{path}: {name} = {value!r} is not a positive number")
    part = found.part(key)
    dimension = key[-1]
    count = part.pieces if dimension == "w" else 1
    steps = value / (sizes.GRID_UM * count)
    if abs(steps - round(steps)) > 1e-6:
        raise sizes.SizesError(f"{path}: {name} = {value!r} um is off the {count * sizes.GRID_UM * 1000:g} nm grid "
                               f"of its {count} piece{'s' if count > 1 else ''}")
    least, greatest = kit[part.kind][dimension]
    piece = value / count
    if not least - 1e-9 <= piece <= greatest + 1e-9:
        letter = dimension.upper()
        raise sizes.SizesError(f"{path}: {name} = {value!r} um gives {piece:g} um per piece, outside the kit's "
                               f"{least:g} to {greatest:g} um for {sizes.MODELS[part.kind]} ({part.kind}_min{letter} "
                               f"and {part.kind}_max{letter} of {source})")


def candidate_path(name):
    return project.path(CANDIDATE_FOLDER, f"{name}.toml")


def design(found, table, base=None):
    """The design's sizes, for the benches' load and timing, with the candidate's section beside them."""
    loaded = netlist.load_sizes(base or project.path("design", "sizes.toml"))
    sized = {key: dict(value) for key, value in loaded.items()}
    sized[found.name] = dict(table)
    return sized


# netlist checks

def devices(text):
    """(name, drain, gate, source) of every transistor of a cell's netlist."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        if len(words) < 6 or words[5] not in sizes.MODELS.values():
            raise StudyError(f"not a transistor line: {line.strip()[:60]}")
        found.append((words[0], words[1], words[2], words[3]))
    if not found:
        raise StudyError("no transistors in the netlist")
    return found


def gates_to_output(text, latch, output="DOUT", keeper="XKP"):
    """Most gates on a path from a latch net to the output, counting each device whose gate a signal passes.
    The keeper's devices are left out, because they hold the output and do not drive it."""
    edges = {}
    for name, drain, gate, source in devices(text):
        if name.upper().startswith(keeper):
            continue
        for node in (drain, source):
            if node not in SUPPLIES and node != gate:
                edges.setdefault(gate, set()).add(node)
    missing = [net for net in latch if net not in edges]
    if missing:
        raise StudyError(f"latch net {missing[0]} drives no device")

    def longest(net, seen):
        if net == output:
            return 0
        best = None
        for node in edges.get(net, ()):
            if node in seen or node in latch:
                continue
            found = longest(node, seen | {node})
            if found is not None:
                best = found + 1 if best is None else max(best, found + 1)
        return best

    counts = [longest(net, {net}) for net in latch]
    if all(count is None for count in counts):
        raise StudyError(f"no path from the latch to {output}")
    return max(count for count in counts if count is not None)


# reduction

def number(figure, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{figure}: {value!r} is not a finite number")
    return value


def input_share(referred_mv):
    """The input pair's part of the offset variance, from each pair's referred sigma in mV."""
    if "input" not in referred_mv:
        raise StudyError("no referred sigma of the input pair")
    values = {pair: number(f"referred sigma of {pair}", value) for pair, value in referred_mv.items()}
    if any(value < 0 for value in values.values()):
        raise StudyError("a referred sigma is negative")
    total = sum(value ** 2 for value in values.values())
    if total <= 0:
        raise StudyError("every referred sigma is zero")
    return values["input"] ** 2 / total


def least_share(shares):
    """The corner with the least input share and its share."""
    value, corner = measure_worst("input share", shares, "min", (0, None))
    return corner, value


def worst_corner(estimates):
    """The corner with the greatest estimated sigma and its sigma."""
    value, corner = measure_worst("offset estimate", estimates, "max", (0, None))
    return corner, value


def measure_worst(figure, values, sense, valid):
    try:
        return measure.worst(figure, values, sense, valid)
    except measure.MeasureError as error:
        raise StudyError(str(error)) from None


def ratios(plain, loaded):
    """Loaded over plain delay at each corner."""
    if set(plain) != set(loaded):
        raise StudyError(f"plain delays at {', '.join(plain)} but loaded ones at {', '.join(loaded)}")
    return {corner: number(f"loaded delay at {corner}", loaded[corner])
            / number(f"plain delay at {corner}", plain[corner]) for corner in plain}


# area

def pitch_um(sized):
    """Four bitcell widths, as the bitcell generator draws the design's cell."""
    from layout import bitcell
    from layout.common import new_layout
    _, geometry = bitcell.draw(new_layout(), sized["bitcell"])
    return BITCELLS * geometry["width"] / 1000


def area(found, table, pitch):
    """(area estimate in um2, its height in um, gate area in um2) of a candidate on the pitch. Every piece is folded
    into fingers no wider than the pitch less one active space and stacked down the cell with one active space
    between, as layout.area.estimate_um2 places an undrawn cell."""
    finger = pitch - ACTIV_SPACE
    height = gates = 0.0
    for part in found.parts:
        width, length = table[f"{part.name}_w"] / part.pieces, table[f"{part.name}_l"]
        fingers = math.ceil(width / finger - 1e-9)
        height += part.instances * (fingers * (length + FINGER_EXTRA) + ENDS + ACTIV_SPACE)
        gates += part.instances * width * length
    return pitch * height, height, gates


def fits(found, table, pitch):
    """Every piece is one finger of a row of the pitch."""
    return all(table[f"{part.name}_w"] / part.pieces <= pitch - ACTIV_SPACE + 1e-9 for part in found.parts)


# verdicts of the study

def delay_met(loaded_ps):
    return number("loaded delay", loaded_ps) <= DELAY_TARGET_PS


def sigma_met(sigma_mv):
    return number("offset sigma", sigma_mv) <= SIGMA_TARGET_MV


def share_met(share):
    return number("input share", share) >= SHARE_TARGET


def gates_met(gates):
    return number("gates from the latch to DOUT", gates) <= MOST_GATES


# simulation

def coefficients(workers=None):
    # offset.coefficients fits on every core, so the fit is asked for here to keep it to the study's workers
    return {kind: pelgrom.fit(kind, workers) for kind in pelgrom.DEVICES}


def wiring(found):
    return {net: DRAWN_WIRING_FF[role] for net, role in found.roles.items()}


def allowance(found):
    """The wiring allowance on every inner net of a candidate; the ports carry the benches' own loads."""
    return {net: ALLOWANCE_STAGE_FF if role in STAGE_ROLES else ALLOWANCE_OTHER_FF
            for net, role in found.roles.items() if role not in PORT_ROLES}


def delay_deck(found, sized, folder, loaded=False, allowed=False):
    if loaded and allowed:
        raise StudyError("a delay run takes the drawn cell's wiring or the allowance, not both")
    load = wiring(found) if loaded else allowance(found) if allowed else None
    cells = offset.write_cell(sized, folder, found.amplifier, wiring=load)
    return netlist.Deck("benches/sa_delay.sp.j2", netlist.context(sized), cells)


def delay(found, sized, corner, folder, loaded=False, allowed=False):
    """Sense delay and kickback of one corner, plain, with the drawn cell's wiring (loaded) or with the wiring
    allowance (allowed); a run without a decision raises."""
    at = sim.as_corner(corner)
    base = Path(folder) / ("loaded" if loaded else "allowance" if allowed else "plain") / at.name
    deck = delay_deck(found, sized, base / "deck", loaded, allowed)
    values = sim.run(deck, base / "run", at, figures=DELAY_FIGURES)
    if values["dout_ok"] != 1:
        raise StudyError(f"DOUT did not decide both ways at {at.name} (run folder {base / 'run'})")
    return values


@dataclass
class Result:
    candidate: Candidate
    table: dict
    corners: list
    plain: dict
    loaded: dict
    estimates: dict
    worst: str
    samples: list
    seeds: range
    area: tuple
    gates: int
    pitch: float

    @property
    def sigma_mv(self):
        return statistics.stdev(self.samples)

    @property
    def shares(self):
        return {corner: input_share({pair: share.referred_mv for pair, share in estimate.shares.items()})
                for corner, estimate in self.estimates.items()}


def study(name, samples=SAMPLES, corners=None, folder=None, workers=None, sizes_path=None, design_path=None):
    """Every figure of one candidate."""
    found, table = load(sizes_path or candidate_path(name), name)
    sized = design(found, table, design_path)
    corners = [sim.as_corner(corner) for corner in (corners or sim.load_corners().values())]
    base = project.folder(folder, RUNS) / name
    fitted = coefficients(workers)

    cell = offset.write_cell(sized, base / "clean", found.amplifier)
    gates = gates_to_output((cell / "sense_amp.spice").read_text(), found.latch)

    runs = [(at, loaded) for loaded in (False, True) for at in corners]
    jobs = [lambda at=at, loaded=loaded: delay(found, sized, at, base / "delay", loaded) for at, loaded in runs]
    found_delays = sim.parallel(jobs, workers)
    plain = {at.name: values for (at, loaded), values in zip(runs, found_delays) if not loaded}
    loaded = {at.name: values for (at, loaded), values in zip(runs, found_delays) if loaded}
    estimates = {estimate.corner: estimate
                 for estimate in offset.estimates(sized, corners, fitted, base / "estimate", workers, found.amplifier)}

    worst, _ = worst_corner({corner: estimate.sigma_mv for corner, estimate in estimates.items()})
    seeds = range(FIRST_SEED, FIRST_SEED + samples)
    values = offset.monte_carlo(sized, worst, seeds, base / "monte_carlo", workers, found.amplifier)

    pitch = pitch_um(sized)
    return Result(found, table, [at.name for at in corners], plain, loaded, estimates, worst, values, seeds,
                  area(found, table, pitch), gates, pitch)


# offset at every corner

NOMINAL_TARGET_MV = 2.0
HELD_GAP_TARGET_MV = 1.0
ESTIMATE_TOLERANCE = 0.15
ESTIMATE_CORNERS = ("tt", "fs_hot")


@dataclass
class CornerOffset:
    """One corner of the every-corner run: the nominal figures, the samples that decided, the samples that did not
    ((seed, reason) each) and the estimate in mV."""
    corner: str
    nominal: dict
    samples: list
    estimate: float
    failures: list = field(default_factory=list)

    def figure(self, name):
        if len(self.samples) < 2:
            raise StudyError(f"{self.corner}: {len(self.samples)} samples decided, too few for a sigma")
        return [number(name, sample.get(name)) for sample in self.samples]

    @property
    def sigma_mv(self):
        return statistics.stdev(self.figure("offset_mv"))

    @property
    def mean_mv(self):
        return statistics.mean(self.figure("offset_mv"))

    @property
    def gap_mv(self):
        return statistics.mean(self.figure("offset_gap_mv"))

    @property
    def ratio(self):
        return self.estimate / self.sigma_mv

    @property
    def met(self):
        """Every sample decided and the sigma is within the target."""
        return not self.failures and sigma_met(self.sigma_mv)


def sample_figures(sized, at, folder, seed, amplifier):
    """The offset figures of one mismatch sample, or the reason it has none."""
    try:
        return offset.offset_figures(sized, at, folder, seed=seed, amplifier=amplifier)
    except (offset.OffsetError, sim.SimError) as error:
        return str(error)


def every_corner(name, samples=200, corners=None, folder=None, workers=None, sizes_path=None, design_path=None):
    """Whole-amplifier Monte Carlo at every corner on the study's seeds, with the nominal thresholds for both held
    values and the offset estimate beside each sigma. A sample that does not decide is kept as a failure of its
    corner, so one such sample does not hide the other corners."""
    found, table = load(sizes_path or candidate_path(name), name)
    sized = design(found, table, design_path)
    corners = [sim.as_corner(corner) for corner in (corners or sim.load_corners().values())]
    base = project.folder(folder, RUNS) / name / "every_corner"
    seeds = range(FIRST_SEED, FIRST_SEED + samples)

    # the estimate's own nominal run gives both thresholds
    estimates = {estimate.corner: estimate
                 for estimate in offset.estimates(sized, corners, coefficients(workers), base / "estimate", workers,
                                                  found.amplifier)}
    nominal = {corner: {"offset_mv": estimate.nominal_mv, "offset_low_mv": estimate.held_mv[0],
                        "offset_high_mv": estimate.held_mv[1]} for corner, estimate in estimates.items()}

    runs = [(at, seed) for at in corners for seed in seeds]
    results = sim.parallel([lambda at=at, seed=seed: sample_figures(
        sized, at, base / "monte_carlo" / at.name / f"sample_{seed}", seed, found.amplifier) for at, seed in runs],
        workers)
    found_corners = []
    for at in corners:
        mine = [(seed, values) for (where, seed), values in zip(runs, results) if where.name == at.name]
        decided = [values for _, values in mine if not isinstance(values, str)]
        failures = [(seed, values) for seed, values in mine if isinstance(values, str)]
        if len(decided) >= 2:
            sim.check_spread([values["offset_mv"] for values in decided], f"offset samples at {at.name}")
        found_corners.append(CornerOffset(at.name, nominal[at.name], decided, estimates[at.name].sigma_mv, failures))
    return found, seeds, found_corners


def nominal_met(nominal):
    """Both nominal thresholds within the held-offset rows' 2 mV, and within 1 mV of each other."""
    low = number("offset held low", nominal.get("offset_low_mv"))
    high = number("offset held high", nominal.get("offset_high_mv"))
    return (abs(low) <= NOMINAL_TARGET_MV and abs(high) <= NOMINAL_TARGET_MV
            and abs(high - low) <= HELD_GAP_TARGET_MV)


def estimate_met(ratio):
    """The estimate within 15 % of the samples' sigma."""
    return abs(number("estimate over samples", ratio) - 1) <= ESTIMATE_TOLERANCE


def every_corner_report(found, seeds, corners):
    verdict = lambda met: "met" if met else "missed"
    lines = [f"### {found.title} ({found.name}) at every corner, {len(seeds)} samples, seeds {seeds.start} to "
             f"{seeds.stop - 1}", "",
             "| corner | sigma (mV) | mean (mV) | mean half gap (mV) | estimate (mV) | estimate over sigma | "
             "samples not decided | every sample decided, sigma at most 8.5 mV |", "|---|---|---|---|---|---|---|---|"]
    for item in corners:
        lines.append(f"| {item.corner} | {item.sigma_mv:.2f} | {item.mean_mv:.2f} | {item.gap_mv:.2f} | "
                     f"{item.estimate:.2f} | {item.ratio:.3f} | {len(item.failures)} | {verdict(item.met)} |")
    lines += ["", "| corner | held low (mV) | held high (mV) | high less low (mV) | within 2 mV, 1 mV apart |",
              "|---|---|---|---|---|"]
    for item in corners:
        low, high = item.nominal["offset_low_mv"], item.nominal["offset_high_mv"]
        lines.append(f"| {item.corner} | {low:.2f} | {high:.2f} | {high - low:.2f} | "
                     f"{verdict(nominal_met(item.nominal))} |")
    failed = [f"{item.corner}, seed {seed}: {reason}" for item in corners for seed, reason in item.failures]
    if failed:
        lines += ["", "Samples that did not decide, left out of the sigma:", ""] + [f"- {line}" for line in failed]
    compared = [item for item in corners if item.corner in ESTIMATE_CORNERS]
    if compared:
        lines += ["", "| corner | estimate over sigma | within 15 % |", "|---|---|---|"]
        for item in compared:
            lines.append(f"| {item.corner} | {item.ratio:.3f} | {verdict(estimate_met(item.ratio))} |")
    return "\n".join(lines + [""])


# variants of the offset bench

def line_load(sized, dataline_ff):
    """The sizes with another load in fF on each data line."""
    if not number("data-line load", dataline_ff) > 0:
        raise StudyError(f"data-line load {dataline_ff:g} fF: a load must be positive")
    changed = {name: dict(table) for name, table in sized.items()}
    changed["load"]["dataline_ff"] = dataline_ff
    return changed


def halved(sized, found):
    """The sizes with the candidate's input pair at half width, as the half-width fault draws it."""
    changed = {name: dict(table) for name, table in sized.items()}
    changed[found.name]["input_w"] = round(sized[found.name]["input_w"] / 2, 4)
    return changed


def offset_with(sized, corner, folder, found, extra_ff=None, seed=None):
    """Offset figures of one sa_offset run of the candidate, with extra capacitance in fF from named nets of the
    cell to VSS."""
    for net, farads in (extra_ff or {}).items():
        if not number(f"extra load on {net}", farads) >= 0:
            raise StudyError(f"extra load on {net}: {farads:g} fF is negative")
    try:
        return offset.offset_figures(sized, sim.as_corner(corner), folder, seed=seed, amplifier=found.amplifier,
                                     wiring=extra_ff or None)
    except offset.OffsetError as error:
        raise StudyError(str(error)) from None


def slope(points):
    """Least-squares slope of {x: y}, in y per unit of x."""
    if len(points) < 2:
        raise StudyError(f"{len(points)} points, a slope needs two or more")
    xs = [number("load", x) for x in points]
    ys = [number("threshold", y) for y in points.values()]
    mean_x, mean_y = statistics.mean(xs), statistics.mean(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread <= 0:
        raise StudyError("every point has the same load, so there is no slope")
    return sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread


def variant_samples(sized, corners, seeds, folder, workers, found):
    """Whole-amplifier samples of a variant at each corner: {corner: (decided figures, [(seed, reason)])}."""
    corners = [sim.as_corner(corner) for corner in corners]
    runs = [(at, seed) for at in corners for seed in seeds]
    results = sim.parallel([lambda at=at, seed=seed: sample_figures(
        sized, at, Path(folder) / at.name / f"sample_{seed}", seed, found.amplifier) for at, seed in runs], workers)
    found_corners = {}
    for at in corners:
        mine = [(seed, values) for (where, seed), values in zip(runs, results) if where.name == at.name]
        decided = [values for _, values in mine if not isinstance(values, str)]
        if len(decided) >= 2:
            sim.check_spread([values["offset_mv"] for values in decided], f"offset samples at {at.name}")
        found_corners[at.name] = (decided, [(seed, values) for seed, values in mine if isinstance(values, str)])
    return found_corners


# slice with a candidate

SLICE_FIGURES = {
    "read": ["access_ps", "bl_diff_mv", "dout_ok", "wl_to_sae_ps", "leg_off_ps", "dl_kickback_mv", "kickback_mv",
             "energy_fj"],
    "write": ["write_ps"],
    "pattern": ["words_correct"],
    "leakage": ["leakage_nw"],
}

# every candidate holds DOUT with a keeper, whose other side is DOUTB
KEEPER_LATCH = {"high": ["dout"], "low": ["xslice.xsense.doutb"]}


def slice_decks(sized, folder, found):
    """The slice's benches on its cells rendered from the sizes, with the candidate's cell written over
    cells/sense_amp.spice."""
    values = netlist.context(sized, output_latch=KEEPER_LATCH)
    netlist.write_cells(values, Path(folder) / "cells")
    offset.write_cell(sized, folder, found.amplifier)
    return {bench: netlist.bench(bench, values, folder) for bench in SLICE_FIGURES}


def slice_runs(sized, folder, found, corners=None, workers=None):
    """Figures of each bench at each corner, {corner: {bench: figures}}. A run that fails keeps its error as
    the bench's entry, so one failing corner does not hide the others."""
    corners = [sim.as_corner(corner) for corner in (corners or sim.load_corners().values())]
    decks = slice_decks(sized, Path(folder) / "deck", found)

    def one(bench, at):
        try:
            return sim.run(decks[bench], Path(folder) / bench / at.name, at, figures=SLICE_FIGURES[bench])
        except sim.SimError as error:
            return str(error)

    runs = [(bench, at) for at in corners for bench in SLICE_FIGURES]
    found_runs = sim.parallel([lambda bench=bench, at=at: one(bench, at) for bench, at in runs], workers)
    results = {at.name: {} for at in corners}
    for (bench, at), values in zip(runs, found_runs):
        results[at.name][bench] = values
    return results


def with_cycle(sized, cycle_ps):
    changed = {name: dict(table) for name, table in sized.items()}
    if cycle_ps is not None:
        if not cycle_ps > 0:
            raise StudyError(f"cycle {cycle_ps:g} ps: a cycle must be positive")
        changed["timing"]["cycle_ps"] = cycle_ps
    return changed


def slice_study(name, corners=None, folder=None, workers=None, cycle_ps=None, sizes_path=None, design_path=None):
    """The slice's benches at every corner with the candidate in place of the signed-off amplifier, at the
    design's cycle or another. Returns (cycle in ps, results)."""
    found, table = load(sizes_path or candidate_path(name), name)
    sized = with_cycle(design(found, table, design_path), cycle_ps)
    cycle = sized["timing"]["cycle_ps"]
    base = project.folder(folder, RUNS) / "slice" / f"{name}_{cycle:g}"
    return cycle, slice_runs(sized, base, found, corners, workers)


def slice_failures(results):
    """Runs that failed, as 'corner bench: error' lines."""
    return [f"{corner} {bench}: {values}" for corner, figures in results.items()
            for bench, values in figures.items() if isinstance(values, str)]


SLICE_COLUMNS = (
    ("access (ps)", "read", "access_ps", "{:.1f}"),
    ("differential at SAE (mV)", "read", "bl_diff_mv", "{:.1f}"),
    ("WL to SAE (ps)", "read", "wl_to_sae_ps", "{:.1f}"),
    ("DOUT right", "read", "dout_ok", "{:.0f}"),
    ("mux leg off before SAE (ps)", "read", "leg_off_ps", "{:.1f}"),
    ("kickback on DL (mV)", "read", "dl_kickback_mv", "{:.1f}"),
    ("kickback on the bitline (mV)", "read", "kickback_mv", "{:.1f}"),
    ("read energy (fJ)", "read", "energy_fj", "{:.1f}"),
    ("write (ps)", "write", "write_ps", "{:.1f}"),
    ("words correct", "pattern", "words_correct", "{:.0f}"),
    ("leakage (nW)", "leakage", "leakage_nw", "{:.2f}"),
)


def slice_report(results, cycle_ps, title):
    lines = [f"#### {title}, cycle {cycle_ps:g} ps", "",
             "| corner | " + " | ".join(heading for heading, *_ in SLICE_COLUMNS) + " |",
             "|---" * (len(SLICE_COLUMNS) + 1) + "|"]

    def cell(figures, bench, name, form):
        values = figures.get(bench)
        if values is None:
            return "not run"
        if isinstance(values, str):
            return "failed"
        return form.format(values[name])

    for corner, figures in results.items():
        lines.append(f"| {corner} | "
                     + " | ".join(cell(figures, bench, name, form) for _, bench, name, form in SLICE_COLUMNS) + " |")
    failures = slice_failures(results)
    return "\n".join(lines + [""] + failures + ([""] if failures else []))


# hand checks

HAND_CORNERS = ("tt", "fs_hot")
BUDGET_CORNERS = ("tt", "ss_hot")
HAND_TOLERANCE = 0.30
BUDGET_TOLERANCE = 0.20


def hand_check(name, corners=HAND_CORNERS, folder=None, workers=None, sizes_path=None, design_path=None):
    """The intermediate pair's referral factor by hand and as the estimate finds it, at each corner:
    [(corner, simulated, offset.HandFactor)]."""
    found, table = load(sizes_path or candidate_path(name), name)
    missing = lacking(found, "--hand-check", corners)
    if missing:
        raise StudyError(f"--hand-check: candidate {name} has {missing}")
    sized = design(found, table, design_path)
    base = project.folder(folder, RUNS) / name / "hand"

    # the factor needs only the nominal run and the intermediate pair's own shift
    referred = replace(found.amplifier, pairs={"intermediate": found.pairs["intermediate"]})
    simulated = offset.estimates(sized, corners, coefficients(workers), base / "estimate", workers, referred)
    return [(item.corner, item.shares["intermediate"].factor,
             offset.hand_factor(sized, item.corner, base / "release", found.amplifier)) for item in simulated]


def hand_met(simulated, least, greatest):
    """The simulated factor lies within the hand bracket widened by the tolerance."""
    return least * (1 - HAND_TOLERANCE) <= number("simulated factor", simulated) <= greatest * (1 + HAND_TOLERANCE)


def hand_report(rows):
    lines = ["| corner | gm/Id, outputs at VDD and at release (1/V) | fall to release (V) | Cgd over line (fF) | "
             "factor by hand | factor simulated | simulated over hand | within 30 % |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, simulated, hand in rows:
        middle = (hand.least + hand.greatest) / 2
        lines.append(f"| {corner} | {hand.early:.2f} and {hand.late:.2f} | {hand.fall:.3f} | "
                     f"{hand.input_cgd_ff:.2f} / {hand.line_ff:.2f} = {hand.kick:.3f} | "
                     f"{hand.least:.3f} to {hand.greatest:.3f} | {simulated:.3f} | {simulated / middle:.2f} | "
                     f"{'met' if hand_met(simulated, hand.least, hand.greatest) else 'missed'} |")
    return "\n".join(lines + [""])


def budget_due(corners):
    """The slice's corners hold both corners of the read budget."""
    names = {sim.as_corner(corner).name for corner in corners}
    return all(corner in names for corner in BUDGET_CORNERS)


def budget_rows(name, results, sizes_path=None, design_path=None):
    """The hand model's access with the candidate's sense and output parts, taken from the bench's own time from
    WL to SAE as samsize.model.checks does, against the read bench: [(corner, sense, output, model, bench)]."""
    found, table = load(sizes_path or candidate_path(name), name)
    sized = design(found, table, design_path)
    rows = []
    for corner in BUDGET_CORNERS:
        read = results.get(corner, {}).get("read")
        if read is None or isinstance(read, str):
            raise StudyError(f"no read figures of the slice at {corner} for the budget")
        at = sim.as_corner(corner)
        sense, output = hand.amplifier_parts(sized, hand.device_figures(at), at.vdd, found.amplifier.section)
        rows.append((corner, sense, output, read["wl_to_sae_ps"] + sense + output, read["access_ps"]))
    return rows


def budget_met(model, bench):
    """The model's access within 20 % of the read bench's."""
    return abs(number("model access", model) / number("bench access", bench) - 1) <= BUDGET_TOLERANCE


def budget_report(rows):
    lines = ["| corner | sense (ps) | output (ps) | WL to SAE, bench (ps) | model access (ps) | bench access (ps) | "
             "model over bench | within 20 % |", "|---|---|---|---|---|---|---|---|"]
    for corner, sense, output, model, bench in rows:
        ratio = model / bench
        lines.append(f"| {corner} | {sense:.1f} | {output:.1f} | {model - sense - output:.1f} | {model:.1f} | "
                     f"{bench:.1f} | {ratio:.3f} | {'met' if budget_met(model, bench) else 'missed'} |")
    return "\n".join(lines + [""])


# report

def size_rows(result):
    rows = ["| device | W (um) | L (um) | pieces of each device |", "|---|---|---|---|"]
    for part in result.candidate.parts:
        rows.append(f"| {part.name.replace('_', ' ')} | {result.table[f'{part.name}_w']:.2f} | "
                    f"{result.table[f'{part.name}_l']:.2f} | {part.pieces} |")
    return rows


def held_cell(held):
    """The nominal thresholds held low and held high, or 'not run' where the estimate has none."""
    if held is None:
        return "not run"
    low, high = held
    return f"{number('offset held low', low):.2f}, {number('offset held high', high):.2f}"


def corner_rows(result):
    rows = ["| corner | plain delay (ps) | loaded delay (ps) | ratio | kickback (mV) | nominal offset (mV) | "
            "held low, held high (mV) | estimate (mV) | input share |", "|---|---|---|---|---|---|---|---|---|"]
    ratio = ratios({corner: values["sense_delay_ps"] for corner, values in result.plain.items()},
                   {corner: values["sense_delay_ps"] for corner, values in result.loaded.items()})
    for corner in result.corners:
        estimate = result.estimates[corner]
        rows.append(f"| {corner} | {result.plain[corner]['sense_delay_ps']:.1f} | "
                    f"{result.loaded[corner]['sense_delay_ps']:.1f} | {ratio[corner]:.2f} | "
                    f"{result.plain[corner]['kickback_mv']:.1f} | {estimate.nominal_mv:.2f} | "
                    f"{held_cell(estimate.held_mv)} | {estimate.sigma_mv:.2f} | {result.shares[corner]:.2f} |")
    return rows


def factor_rows(result):
    pairs = list(result.candidate.pairs)
    rows = ["| corner | " + " | ".join(f"{pair.replace('_', ' ')}" for pair in pairs) + " |",
            "|---|" + "---|" * len(pairs)]
    for corner in result.corners:
        shares = result.estimates[corner].shares
        rows.append(f"| {corner} | " + " | ".join(f"{shares[pair].factor:.3f} x {shares[pair].pair_sigma_mv:.2f}"
                                                   for pair in pairs) + " |")
    return rows


def summary_rows(result):
    corners = result.corners
    loaded, corner = measure_worst("loaded delay", {at: result.loaded[at]["sense_delay_ps"] for at in corners},
                                   "max", (0, None))
    kick, kick_corner = measure_worst("kickback", {at: result.plain[at]["kickback_mv"] for at in corners},
                                      "max", (0, None))
    share_corner, share = least_share(result.shares)
    area_um2, height, gates = result.area
    seeds = f"{result.seeds.start} to {result.seeds.stop - 1}"
    verdict = lambda met: "met" if met else "missed"
    return [
        "| figure | value | target | status |", "|---|---|---|---|",
        f"| loaded sense delay, worst corner | {loaded:.1f} ps ({corner}) | at most {DELAY_TARGET_PS:g} ps | "
        f"{verdict(delay_met(loaded))} |",
        f"| offset sigma at {result.worst}, {len(result.samples)} samples, seeds {seeds} | {result.sigma_mv:.2f} mV "
        f"(mean {statistics.mean(result.samples):.2f} mV) | at most {SIGMA_TARGET_MV:g} mV | "
        f"{verdict(sigma_met(result.sigma_mv))} |",
        f"| input share of the offset variance, least | {share:.2f} ({share_corner}) | at least 2/3 | "
        f"{verdict(share_met(share))} |",
        f"| kickback, worst corner | {kick:.1f} mV ({kick_corner}) | printed | |",
        f"| gates from the latch to DOUT | {result.gates} | at most {MOST_GATES} | "
        f"{verdict(gates_met(result.gates))} |",
        f"| area estimate on the {result.pitch:.2f} um pitch | {area_um2:.1f} um2 ({height:.2f} um high) | "
        f"{result.pitch:.2f} um wide | {verdict(fits(result.candidate, result.table, result.pitch))} |",
        f"| gate area | {gates:.2f} um2 | | |",
    ]


def report(result):
    lines = [f"### {result.candidate.title} ({result.candidate.name})", "", *size_rows(result), "",
             *corner_rows(result), "", *factor_rows(result), "", *summary_rows(result), ""]
    return "\n".join(lines)


def role_rows():
    lines = ["| net | " + " | ".join(CANDIDATES) + " | fF |", "|---|" + "---|" * (len(CANDIDATES) + 1)]
    for role, value in DRAWN_WIRING_FF.items():
        nets = [", ".join(net for net, taken in found.roles.items() if taken == role) or "none"
                for found in CANDIDATES.values()]
        lines.append(f"| {role} | " + " | ".join(nets) + f" | {value:g} |")
    return "\n".join(lines)


# command line

ERRORS = (StudyError, offset.OffsetError, sim.SimError, sizes.SizesError, project.ProjectError, budget.BudgetError,
          hand.ModelError, capacitance.CapacitanceError, measure.MeasureError, netlist.RenderError, OSError)


class Parser(argparse.ArgumentParser):
    """An argument parser whose usage errors carry the prefix of the samsize command's errors."""

    def error(self, message):
        self.print_usage(sys.stderr)
        self.exit(2, f"samsize: amplifier: {message}\n")


def sample_count(text):
    value = options.count(text)
    if value < 2:
        raise argparse.ArgumentTypeError(f"{value} is too few, a Monte Carlo set needs two samples or more")
    return value


def positive_cycle(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a cycle in ps") from None
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"cycle {text} ps: a cycle must be positive")
    return value


def lacking(found, mode, corners):
    """What a candidate lacks that the mode needs, or None when the mode can run it."""
    if mode == "--hand-check" and "intermediate" not in found.pairs:
        return "no intermediate pair, whose referral factor the hand check compares with its hand value"
    if mode == "--slice" and budget_due(corners) and found.name not in hand.AMPLIFIERS:
        return (f"no read budget in the hand model, which the slice compares with its read bench at "
                f"{' and '.join(BUDGET_CORNERS)}")
    return None


def slice_command(names, corners, folder, workers, cycle_ps):
    failed = False
    for name in names:
        cycle, results = slice_study(name, corners, folder, workers, cycle_ps)
        print(slice_report(results, cycle, f"slice with the {candidate(name).title}"), flush=True)
        failed = failed or bool(slice_failures(results))
        broken = [corner for corner in BUDGET_CORNERS if not isinstance(results.get(corner, {}).get("read"), dict)]
        if not budget_due(corners):
            print(f"Read budget not compared: it needs the slice at {' and '.join(BUDGET_CORNERS)}.\n", flush=True)
        elif broken:
            print(f"Read budget not compared: the read bench failed at {', '.join(broken)}.\n", flush=True)
        else:
            print(budget_report(budget_rows(name, results)), flush=True)
    return 1 if failed else 0


def main(argv=None):
    parser = Parser(prog="python3 -m samsize.model.amplifier",
                    description="Topology study of the sense amplifier's candidates.")
    parser.add_argument("--root", help=options.ROOT)
    parser.add_argument("--candidates", nargs="+", default=list(CANDIDATES),
                        help=f"candidates to run (default: {' '.join(CANDIDATES)})")
    parser.add_argument("--samples", type=sample_count,
                        help=f"whole-amplifier mismatch samples at the worst corner, or at every corner with "
                        f"--every-corner, seeds {FIRST_SEED} on (default: {SAMPLES})")
    parser.add_argument("--corners", nargs="+",
                        help=f"corners (default: every corner of the specification, {' and '.join(HAND_CORNERS)} "
                        f"with --hand-check)")
    parser.add_argument("--workers", type=options.count,
                        help="ngspice processes at once (default: the cores this process may use)")
    parser.add_argument("--folder", help=f"run folder (default: {RUNS} of the project)")
    modes = parser.add_mutually_exclusive_group()
    modes.add_argument("--every-corner", action="store_true",
                       help="whole-amplifier Monte Carlo and nominal thresholds at every corner")
    modes.add_argument("--slice", action="store_true",
                       help="read, write, pattern and leakage benches of the slice with the candidate as its amplifier")
    modes.add_argument("--hand-check", action="store_true",
                       help="the intermediate pair's referral factor by hand against the estimate's")
    parser.add_argument("--cycle", type=positive_cycle, help="with --slice, the cycle in ps instead of the design's")
    args = parser.parse_args(argv)

    mode = "--slice" if args.slice else "--hand-check" if args.hand_check else None
    if args.cycle is not None and not args.slice:
        parser.error("--cycle is used only with --slice")
    if args.samples is not None and mode is not None:
        parser.error(f"--samples is not used with {mode}")
    samples = args.samples or SAMPLES

    try:
        project.use(args.root)
        corners = args.corners or (list(HAND_CORNERS) if args.hand_check else list(sim.load_corners()))
        for corner in corners:
            sim.as_corner(corner)

        # every input is checked before the first run, so that a refusal leaves no partial output
        needs = {name: lacking(candidate(name), mode, corners) for name in args.candidates}
        refused = {name: missing for name, missing in needs.items() if missing}
        names = [name for name, missing in needs.items() if not missing]
        for name in names:
            design(*load(candidate_path(name), name))
        for name, missing in refused.items():
            print(f"samsize: {mode}: candidate {name} has {missing}", file=sys.stderr, flush=True)

        code = 0
        if args.slice:
            code = slice_command(names, corners, args.folder, args.workers, args.cycle)
        elif args.hand_check:
            for name in names:
                print(hand_report(hand_check(name, corners, args.folder, args.workers)), flush=True)
        elif args.every_corner:
            for name in names:
                print(every_corner_report(*every_corner(name, samples, corners, args.folder, args.workers)),
                      flush=True)
        else:
            print(role_rows())
            print()
            for name in names:
                print(report(study(name, samples, corners, args.folder, args.workers)), flush=True)
    except ERRORS as error:
        print(f"samsize: {error}", file=sys.stderr)
        return 2
    return 2 if refused else code


if __name__ == "__main__":
    sys.exit(main())

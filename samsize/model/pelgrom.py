"""Pelgrom coefficients of sg13_lv_nmos and sg13_lv_pmos, fitted to Monte Carlo pairs of the kit's mismatch models.

Every sigma here is that of the difference between the two devices of a pair: delta Vt in mV and delta beta / beta
in percent, with W and L in um. The threshold is read at a constant current of THRESHOLD_CURRENT_A times W/L with
|Vds| at the supply. The current factor is the peak transconductance at |Vds| = 50 mV, which a threshold shift
moves along the gate axis but does not change, so it needs no threshold correction."""

import argparse
import hashlib
import json
import math
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

from samsize import netlist, project, sim

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
TEMPLATE = "benches/pairs.sp.j2"
RUNS = Path("build") / "pelgrom"
CACHE = Path("build") / "model" / "pelgrom.json"

PAIRS = 200
CORNER = "tt"
STEP_V = 0.002

# threshold criterion per square of W/L, close to the extrapolated threshold of a nominal device in saturation
THRESHOLD_CURRENT_A = {"nmos": 300e-9, "pmos": 100e-9}

# fit points (w um, l um, seed), spanning the bitcell, latch and sense-amplifier input sizes
FIT_POINTS = {
    "nmos": ((0.15, 0.13, 1101), (0.60, 0.13, 1102), (8.00, 0.13, 1103), (1.00, 0.50, 1104), (0.30, 0.50, 1105)),
    "pmos": ((0.15, 0.13, 2101), (0.60, 0.13, 2102), (8.00, 0.13, 2103), (1.00, 0.50, 2104), (0.30, 0.50, 2105)),
}
CHECK_POINT = {"nmos": (2.00, 0.26, 1106), "pmos": (2.00, 0.26, 2106)}

# single-device threshold mismatch of the kit's mismatch section (mV um)
KIT_A_VT_MV_UM = {"nmos": 3.9, "pmos": 2.2}
KIT_FILES = ("cornerMOSlv.lib", "sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib")

TERMS = ("area", "width", "length")
PEAK = re.compile(r"^\s*gm_peak(\d+)\s*=\s*\S+\s+at=\s*(\S+)", re.M)


@dataclass(frozen=True)
class Point:
    """Per-pair differences at one size: delta Vt in mV, delta beta / beta in percent."""
    kind: str
    w_um: float
    l_um: float
    seed: int
    delta_vt_mv: tuple
    delta_beta_pct: tuple

    @property
    def sigma_vt_mv(self):
        return statistics.stdev(self.delta_vt_mv)

    @property
    def sigma_beta_pct(self):
        return statistics.stdev(self.delta_beta_pct)


@dataclass(frozen=True)
class Coefficients:
    """Pair coefficients: sigma^2 = a^2 / (W L) + (s_w / W)^2 + (s_l / L)^2, W and L in um."""
    kind: str
    a_vt_mv_um: float
    s_vt_w_mv_um: float
    s_vt_l_mv_um: float
    a_beta_pct_um: float
    s_beta_w_pct_um: float
    s_beta_l_pct_um: float

    @property
    def single_a_vt_mv_um(self):
        return self.a_vt_mv_um / math.sqrt(2)


def device(kind):
    if kind not in DEVICES:
        raise ValueError(f"unknown device kind {kind!r}; known: {', '.join(DEVICES)}")
    return DEVICES[kind]


def check_size(w_um, l_um):
    if not (isinstance(w_um, (int, float)) and isinstance(l_um, (int, float))):
        raise ValueError(f"size {w_um!r} x {l_um!r} is not a pair of numbers")
    if not (math.isfinite(w_um) and math.isfinite(l_um)) or w_um < 0.15 - 1e-9 or l_um < 0.13 - 1e-9:
        raise ValueError(f"size {w_um} x {l_um} um is below the kit's 0.15 x 0.13 um")
    if w_um < 0.3 and abs(w_um * 100 - round(w_um * 100)) > 1e-6:
        raise ValueError(f"width {w_um} um under 0.3 um is not on the 10 nm grid")


def render(kind, w_um, l_um, pairs=PAIRS):
    """The pairs bench for one size."""
    check_size(w_um, l_um)
    if not isinstance(pairs, int) or pairs < 2:
        raise ValueError(f"a pairs bench needs two pairs or more, not {pairs!r}")
    return netlist.Deck(TEMPLATE, netlist.context(device=device(kind), pairs=pairs, width=w_um, length=l_um,
                                                  step=f"{STEP_V * 1e3:g}m",
                                                  threshold_current=THRESHOLD_CURRENT_A[kind] * w_um / l_um))


def folder_name(kind, w_um, l_um, seed):
    return f"{kind}_w{w_um:g}_l{l_um:g}_seed{seed}"


def check_peaks(log, count, sweep_end, where):
    """Every transconductance peak must lie inside the gate sweep, else beta is read off the sweep's end."""
    found = {int(index): float(at) for index, at in PEAK.findall(log)}
    missing = [index for index in range(count) if index not in found]
    if missing:
        raise sim.SimError(f"{where}: no peak position for gm_peak{missing[0]}")
    late = [index for index, at in found.items() if at > sweep_end - 5 * STEP_V]
    if late:
        raise sim.SimError(f"{where}: gm_peak{late[0]} lies at the end of the gate sweep ({found[late[0]]:g} V)")


def measure(kind, w_um, l_um, seed, folder=None, pairs=PAIRS, at=CORNER, mismatch=True):
    """One process of pairs at one size and seed. A set without spread raises SimError naming the run folder."""
    folder = project.folder(folder, RUNS, folder_name(kind, w_um, l_um, seed))
    deck = render(kind, w_um, l_um, pairs)
    run = folder / "run"
    count = 2 * pairs
    names = [f"vt{index}" for index in range(count)] + [f"gm_peak{index}" for index in range(count)]
    figures = sim.run(deck, run, at, mismatch=mismatch, seed=seed, figures=names)

    where = f"{kind} {w_um:g} x {l_um:g} um in run folder {run}"
    check_peaks((run / "ngspice.out").read_text(), count, sim.as_corner(at).vdd, where)

    delta_vt = []
    delta_beta = []
    for pair in range(pairs):
        first, second = 2 * pair, 2 * pair + 1
        delta_vt.append((figures[f"vt{first}"] - figures[f"vt{second}"]) * 1e3)
        peak_first, peak_second = figures[f"gm_peak{first}"], figures[f"gm_peak{second}"]
        if peak_first <= 0 or peak_second <= 0:
            raise sim.SimError(f"{where}: transconductance peak of pair {pair} is not positive")
        delta_beta.append(200 * (peak_first - peak_second) / (peak_first + peak_second))
    sim.check_spread(delta_vt, f"delta vt of {where}")
    sim.check_spread(delta_beta, f"delta beta of {where}")
    return Point(kind, w_um, l_um, seed, tuple(delta_vt), tuple(delta_beta))


def bench_key(pairs=PAIRS, at=CORNER):
    """What a cached point depends on besides its size and seed."""
    template = project.path("templates", TEMPLATE).read_text()
    models = [(sim.kit_models() / "models" / name).read_text() for name in KIT_FILES]
    text = json.dumps([template, models, THRESHOLD_CURRENT_A, STEP_V, pairs, str(sim.as_corner(at))], sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()


def point_key(kind, w_um, l_um, seed):
    return f"{kind} {w_um:g}x{l_um:g} seed {seed}"


def read_cache(path, key):
    """Cached points by point key, or none if the cache was made by another bench, corner or sample count."""
    path = Path(path)
    if not path.exists():
        return {}
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise sim.SimError(f"{path}: cache is not readable as JSON ({error}); remove it to simulate again") from None
    if not isinstance(data, dict) or not isinstance(data.get("points"), dict):
        raise sim.SimError(f"{path}: cache has no points table; remove it to simulate again")
    if data.get("bench") != key:
        return {}
    return data["points"]


def from_record(record, kind, w_um, l_um, seed, pairs, where):
    try:
        point = Point(record["kind"], float(record["w_um"]), float(record["l_um"]), int(record["seed"]),
                      tuple(float(value) for value in record["delta_vt_mv"]),
                      tuple(float(value) for value in record["delta_beta_pct"]))
    except (KeyError, TypeError, ValueError) as error:
        raise sim.SimError(f"{where}: garbled cache entry ({error}); remove it to simulate again") from None
    if (point.kind, point.w_um, point.l_um, point.seed) != (kind, w_um, l_um, seed):
        raise sim.SimError(f"{where}: cache entry describes another point")
    values = point.delta_vt_mv + point.delta_beta_pct
    if len(point.delta_vt_mv) != pairs or len(point.delta_beta_pct) != pairs or not all(map(math.isfinite, values)):
        raise sim.SimError(f"{where}: cache entry does not hold {pairs} finite pairs")
    return point


def to_record(point):
    return {"kind": point.kind, "w_um": point.w_um, "l_um": point.l_um, "seed": point.seed,
            "delta_vt_mv": list(point.delta_vt_mv), "delta_beta_pct": list(point.delta_beta_pct)}


def points(kind, grid, cache=None, runs=None, pairs=PAIRS, at=CORNER, workers=None):
    """Points of one kind at each (w um, l um, seed) of grid, from the cache where it holds them."""
    cache, runs = project.folder(cache, CACHE), project.folder(runs, RUNS)
    device(kind)
    key = bench_key(pairs, at)
    cached = read_cache(cache, key)
    found = {}
    todo = []
    for w_um, l_um, seed in grid:
        name = point_key(kind, w_um, l_um, seed)
        if name in cached:
            found[name] = from_record(cached[name], kind, w_um, l_um, seed, pairs, f"{cache} [{name}]")
        else:
            todo.append((name, w_um, l_um, seed))

    if todo:
        jobs = [lambda w_um=w_um, l_um=l_um, seed=seed:
                measure(kind, w_um, l_um, seed, Path(runs) / folder_name(kind, w_um, l_um, seed), pairs, at)
                for _, w_um, l_um, seed in todo]
        for (name, *_), point in zip(todo, sim.parallel(jobs, workers)):
            found[name] = point
        stored = read_cache(cache, key)
        stored.update({name: to_record(found[name]) for name, *_ in todo})
        cache = Path(cache)
        cache.parent.mkdir(parents=True, exist_ok=True)
        cache.write_text(json.dumps({"bench": key, "corner": str(at), "pairs": pairs, "points": stored}, indent=1))
    return [found[point_key(kind, w_um, l_um, seed)] for w_um, l_um, seed in grid]


def columns(w_um, l_um):
    """Columns of the squared-sigma model: area, width and length terms."""
    return [1 / (w_um * l_um), 1 / w_um ** 2, 1 / l_um ** 2]


def fit_sigmas(sizes, sigmas, terms=TERMS):
    """Non-negative fit of sigma^2 = a^2/(W L) + (s_w/W)^2 + (s_l/L)^2, each point weighted by its own sigma^2
    because a sample variance has a relative error that does not depend on its size. Returns (a, s_w, s_l); a
    term left out of terms is zero."""
    sizes, sigmas = list(sizes), list(sigmas)
    chosen = [TERMS.index(term) for term in terms]
    if not chosen or len(set(chosen)) != len(chosen):
        raise ValueError(f"terms {terms!r} must name distinct terms of {TERMS}")
    if len(sizes) != len(sigmas):
        raise ValueError(f"{len(sizes)} sizes but {len(sigmas)} sigmas")
    if len(set(sizes)) < len(chosen) + 1:
        raise ValueError(f"{len(set(sizes))} distinct sizes cannot fit {len(chosen)} terms with a residual")
    for (w_um, l_um), sigma in zip(sizes, sigmas):
        check_size(w_um, l_um)
        if not isinstance(sigma, (int, float)) or not math.isfinite(sigma) or sigma <= 0:
            raise ValueError(f"sigma {sigma!r} at {w_um} x {l_um} um is not a positive number")

    variance = np.array(sigmas, dtype=float) ** 2
    matrix = np.array([[columns(w_um, l_um)[column] for column in chosen] for w_um, l_um in sizes])
    solution, _ = nnls(matrix / variance[:, None], np.ones(len(sizes)))
    squares = [0.0] * len(TERMS)
    for column, value in zip(chosen, solution):
        squares[column] = float(value)
    return tuple(math.sqrt(value) for value in squares)


def fit_points(kind, found):
    """Coefficients of one kind from its measured points."""
    device(kind)
    found = list(found)
    if any(point.kind != kind for point in found):
        raise ValueError(f"points of another kind among the {kind} points")
    sizes = [(point.w_um, point.l_um) for point in found]
    vt = fit_sigmas(sizes, [point.sigma_vt_mv for point in found])
    beta = fit_sigmas(sizes, [point.sigma_beta_pct for point in found])
    return Coefficients(kind, *vt, *beta)


def fit(kind, workers=None):
    """Coefficients of sg13_lv_nmos (kind nmos) or sg13_lv_pmos (kind pmos) at the fit points, simulated once
    and then read from the cache."""
    device(kind)
    return fit_points(kind, points(kind, FIT_POINTS[kind], workers=workers))


def pair_sigma_vt_mv(coefficients, w_um, l_um):
    """Sigma of delta Vt of a pair (mV) at W x L (um)."""
    check_size(w_um, l_um)
    area, width, length = columns(w_um, l_um)
    c = coefficients
    return math.sqrt(c.a_vt_mv_um ** 2 * area + c.s_vt_w_mv_um ** 2 * width + c.s_vt_l_mv_um ** 2 * length)


def pair_sigma_beta_pct(coefficients, w_um, l_um):
    """Sigma of delta beta / beta of a pair (%) at W x L (um)."""
    check_size(w_um, l_um)
    area, width, length = columns(w_um, l_um)
    c = coefficients
    return math.sqrt(c.a_beta_pct_um ** 2 * area + c.s_beta_w_pct_um ** 2 * width
                     + c.s_beta_l_pct_um ** 2 * length)


CHECK_GOAL = 0.15
KIT_GOAL = 0.20


@dataclass(frozen=True)
class Comparison:
    name: str
    value: float
    reference: float
    goal: float

    @property
    def error(self):
        return self.value / self.reference - 1

    @property
    def met(self):
        return abs(self.error) <= self.goal


def compare(coefficients, w_um, l_um, sigma_vt_mv, sigma_beta_pct):
    """The fit against the Monte Carlo sigmas at a point outside the fit, and the single-device threshold
    coefficient against the kit's own."""
    kind = coefficients.kind
    where = f"{kind} {w_um:g} x {l_um:g} um"
    return [
        Comparison(f"sigma delta vt (mV), {where}", pair_sigma_vt_mv(coefficients, w_um, l_um), sigma_vt_mv,
                   CHECK_GOAL),
        Comparison(f"sigma delta beta (%), {where}", pair_sigma_beta_pct(coefficients, w_um, l_um), sigma_beta_pct,
                   CHECK_GOAL),
        Comparison(f"single-device a_vt (mV um), {kind}", coefficients.single_a_vt_mv_um, KIT_A_VT_MV_UM[kind],
                   KIT_GOAL),
    ]


def summary(found):
    """Sizes, seeds and sigmas of measured points, the input of the comparison tests."""
    return [{"kind": point.kind, "w_um": point.w_um, "l_um": point.l_um, "seed": point.seed,
             "pairs": len(point.delta_vt_mv), "sigma_vt_mv": round(point.sigma_vt_mv, 4),
             "sigma_beta_pct": round(point.sigma_beta_pct, 4)} for point in found]


SUMMARY_KEYS = ("kind", "w_um", "l_um", "seed", "pairs", "sigma_vt_mv", "sigma_beta_pct")


def read_summary(path):
    """Rows of a summary file; a missing or garbled row raises ValueError."""
    path = Path(path)
    try:
        rows = json.loads(path.read_text())
    except FileNotFoundError:
        raise ValueError(f"{path}: no such file") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not readable as JSON ({error})") from None
    if not isinstance(rows, list) or not rows:
        raise ValueError(f"{path}: no rows")
    for number, row in enumerate(rows):
        if not isinstance(row, dict) or any(key not in row for key in SUMMARY_KEYS):
            raise ValueError(f"{path}: row {number} lacks one of {', '.join(SUMMARY_KEYS)}")
        numbers = [row[key] for key in SUMMARY_KEYS[1:]]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in numbers):
            raise ValueError(f"{path}: row {number} has a value that is not a finite number")
    return rows


def row_at(rows, kind, w_um, l_um, seed):
    found = [row for row in rows if (row["kind"], row["w_um"], row["l_um"], row["seed"]) == (kind, w_um, l_um, seed)]
    if len(found) != 1:
        raise ValueError(f"summary holds {len(found)} rows for {kind} {w_um:g} x {l_um:g} um seed {seed}, not one")
    return found[0]


def fit_summary(rows, kind):
    """Coefficients from the sigmas of a summary at the fit points of kind, and the row of its check point."""
    device(kind)
    fitted = [row_at(rows, kind, *point) for point in FIT_POINTS[kind]]
    sizes = [(row["w_um"], row["l_um"]) for row in fitted]
    vt = fit_sigmas(sizes, [row["sigma_vt_mv"] for row in fitted])
    beta = fit_sigmas(sizes, [row["sigma_beta_pct"] for row in fitted])
    return Coefficients(kind, *vt, *beta), row_at(rows, kind, *CHECK_POINT[kind])


def report(kind, workers=None):
    """Fit, fit points and comparisons of one kind, as text, and the summary of its six points."""
    device(kind)
    fitted = points(kind, FIT_POINTS[kind], workers=workers)
    check = points(kind, [CHECK_POINT[kind]], workers=workers)[0]
    c = fit_points(kind, fitted)
    lines = [f"{DEVICES[kind]} at {CORNER}, {PAIRS} pairs a point, pair sigmas",
             f"  a_vt {c.a_vt_mv_um:.3f} mV um, s_vt_w {c.s_vt_w_mv_um:.3f} mV um, s_vt_l {c.s_vt_l_mv_um:.3f} mV um",
             f"  a_beta {c.a_beta_pct_um:.3f} % um, s_beta_w {c.s_beta_w_pct_um:.3f} % um, "
             f"s_beta_l {c.s_beta_l_pct_um:.3f} % um",
             "  w um   l um   seed   vt mV measured  fitted   beta % measured  fitted"]
    for point in fitted + [check]:
        label = "  (check)" if point is check else ""
        lines.append(f"  {point.w_um:5.2f}  {point.l_um:5.2f}  {point.seed:5d}  {point.sigma_vt_mv:14.3f}  "
                     f"{pair_sigma_vt_mv(c, point.w_um, point.l_um):6.3f}  {point.sigma_beta_pct:15.3f}  "
                     f"{pair_sigma_beta_pct(c, point.w_um, point.l_um):6.3f}{label}")
    for item in compare(c, check.w_um, check.l_um, check.sigma_vt_mv, check.sigma_beta_pct):
        verdict = "met" if item.met else "missed"
        lines.append(f"  {item.name}: {item.value:.3f} against {item.reference:.3f}, {100 * item.error:+.1f} % "
                     f"(goal {100 * item.goal:.0f} %, {verdict})")
    return "\n".join(lines), summary(fitted + [check])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pelgrom coefficients of the kit's low-voltage devices")
    parser.add_argument("--kind", choices=list(DEVICES), action="append")
    parser.add_argument("--workers", type=int, help="ngspice processes at once (default: the usable cores)")
    parser.add_argument("--summary", type=Path, help="write the sizes, seeds and sigmas of every point as JSON")
    arguments = parser.parse_args(argv)
    table = []
    for kind in arguments.kind or list(DEVICES):
        text, rows = report(kind, arguments.workers)
        print(text)
        table += rows
    if arguments.summary:
        arguments.summary.write_text(json.dumps(table, indent=1) + "\n")


if __name__ == "__main__":
    main()

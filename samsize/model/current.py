"""Read current of the bitcell, fitted to DC runs at each corner with BL and WL at VDD, and the drive figures of
single devices that the start-point rules use.

The read current in uA is a generalised series combination of the two devices of the read stack:

    I = (G_pg^-n + G_pd^-n)^(-1/n)
    G_pg = a_pg (W_pg - dw + k / W_pg) (1 + s_pg (L_pg - 0.13) + x (L_pg - 0.13) / W_pg)
    G_pd = a_pd (W_pd - dw + k / W_pd) (1 + s_pd (L_pd - 0.13))

with widths and lengths in um. The k / W term carries the kit's inverse narrow-width effect, which makes a 0.15 um
pass gate carry as much current as a 0.18 um one."""

import argparse
import functools
import hashlib
import inspect
import json
import math
import os
import sys
import tomllib
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from samsize import netlist, project, sim
from samsize.model.devices import device
from samsize.sim import SimError

CACHE = Path("build") / "model" / "current.json"
RUNS = Path("build") / "current_caps"
BENCH = "benches/read_current.sp.j2"
DESIGN_SIZES = Path("design") / "sizes.toml"

KEYS = ("pass_gate_w", "pass_gate_l", "pull_down_w", "pull_down_l")
REFERENCE_L_UM = 0.13

# fit grid inside the bounds of devices.py: points per width and per length
WIDTH_POINTS = 6
LENGTH_POINTS = 3

# wordline and source-level sweeps, 0 to VDD
SWEEP_POINTS = 25
STEP_MV = 10

# a pass device above this on-resistance no longer passes the level
PASSING_LIMIT_OHM_UM = 1e6

# start and bounds of the coefficients, in the order of Coefficients
START = (300.0, 300.0, 0.1, 0.02, 1.0, -2.0, -0.7, 1.5)
LEAST = (1.0, 1.0, -1.0, -0.2, -20.0, -20.0, -5.0, 0.3)
GREATEST = (1e5, 1e5, 0.14, 0.2, 20.0, 20.0, 5.0, 5.0)
FIT_EVALUATIONS = 2000


class CurrentError(ValueError):
    pass


@dataclass(frozen=True)
class Coefficients:
    pass_gate_ua_per_um: float
    pull_down_ua_per_um: float
    width_offset_um: float
    narrow_width_um2: float
    pass_gate_length_per_um: float
    pull_down_length_per_um: float
    pass_gate_length_width: float
    exponent: float


@dataclass(frozen=True)
class Fit:
    coefficients: Coefficients
    points: int
    rms_pct: float
    worst_pct: float


def conductances_ua(coefficients, pass_gate_w, pass_gate_l, pull_down_w, pull_down_l):
    c = coefficients
    pass_gate = (c.pass_gate_ua_per_um * (pass_gate_w - c.width_offset_um + c.narrow_width_um2 / pass_gate_w)
                 * (1 + c.pass_gate_length_per_um * (pass_gate_l - REFERENCE_L_UM)
                    + c.pass_gate_length_width * (pass_gate_l - REFERENCE_L_UM) / pass_gate_w))
    pull_down = (c.pull_down_ua_per_um * (pull_down_w - c.width_offset_um + c.narrow_width_um2 / pull_down_w)
                 * (1 + c.pull_down_length_per_um * (pull_down_l - REFERENCE_L_UM)))
    return pass_gate, pull_down


def expression_ua(coefficients, pass_gate_w, pass_gate_l, pull_down_w, pull_down_l):
    """The fitted read current in uA; works on scalars and NumPy arrays alike."""
    pass_gate, pull_down = conductances_ua(coefficients, pass_gate_w, pass_gate_l, pull_down_w, pull_down_l)
    exponent = coefficients.exponent
    return (pass_gate ** -exponent + pull_down ** -exponent) ** (-1 / exponent)


# fit

def fit_points(points):
    """Fit the expression to [(sizes in um, read current in uA)]. Each point must carry every size and a positive
    current."""
    points = list(points)
    if len(points) < 2 * len(START):
        raise CurrentError(f"{len(points)} points are too few to fit {len(START)} coefficients")
    rows, currents = [], []
    for index, (sizes, current) in enumerate(points):
        missing = [key for key in KEYS if key not in sizes]
        if missing:
            raise CurrentError(f"fit point {index} has no {', '.join(missing)}")
        values = [sizes[key] for key in KEYS]
        for value in [*values, current]:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise CurrentError(f"fit point {index} holds {value!r}, not a positive number")
        rows.append(values)
        currents.append(current)
    sizes = np.array(rows).T
    measured = np.array(currents)

    def residual(vector):
        with np.errstate(all="ignore"):
            relative = expression_ua(Coefficients(*vector), *sizes) / measured - 1
        return np.where(np.isfinite(relative), relative, 1e3)

    solved = least_squares(residual, START, bounds=(LEAST, GREATEST), max_nfev=FIT_EVALUATIONS)
    if not solved.success:
        raise CurrentError(f"read-current fit did not converge: {solved.message}")
    coefficients = Coefficients(*(float(value) for value in solved.x))
    error = residual(solved.x)
    return Fit(coefficients, len(points), float(100 * np.sqrt(np.mean(error ** 2))), float(100 * np.max(np.abs(error))))


def grid():
    """Candidates spanning the bounds of devices.py on the 10 nm grid."""
    axes = []
    for name in ("pass_gate", "pull_down"):
        entry = device("bitcell", name)
        axes.append(np.round(np.linspace(*entry.width_um, WIDTH_POINTS), 2))
        axes.append(np.round(np.linspace(*entry.length_um, LENGTH_POINTS), 2))
    mesh = np.meshgrid(*axes, indexing="ij")
    return [dict(zip(KEYS, map(float, values))) for values in zip(*(axis.ravel() for axis in mesh))]


def check_sizes(bitcell_sizes):
    """The four sizes of the read stack in um, each inside the bounds over which the expression was fitted."""
    checked = {}
    for key in KEYS:
        try:
            value = bitcell_sizes[key]
        except (KeyError, TypeError):
            raise CurrentError(f"bitcell sizes have no {key}") from None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CurrentError(f"bitcell {key} = {value!r} is not a number")
        entry = device("bitcell", key[:-2])
        least, greatest = entry.width_um if key.endswith("_w") else entry.length_um
        if not least - 1e-9 <= value <= greatest + 1e-9:
            raise CurrentError(f"bitcell {key} = {value} um is outside the fitted range {least} to {greatest} um")
        checked[key] = float(value)
    return checked


# benches

def render(bitcell_sizes, characterise):
    return netlist.Deck(BENCH, netlist.context(c=bitcell_sizes, characterise=characterise, points=SWEEP_POINTS,
                                               step_mv=STEP_MV))


def design_bitcell():
    return check_sizes(tomllib.loads(project.path(DESIGN_SIZES).read_text())["bitcell"])


def sweep_names(prefix):
    return [f"{prefix}_{index}" for index in range(SWEEP_POINTS)]


CHARACTERISE_FIGURES = ["iread", "drive_nmos", "drive_pmos", *sweep_names("wordline"), *sweep_names("ron_nmos"),
                        *sweep_names("ron_pmos")]


def characterise(deck, folder, at):
    """Wordline curve, drive and on-resistance per um at one corner, one process."""
    figures = sim.run(deck, Path(folder) / at.name, at, figures=CHARACTERISE_FIGURES)
    volts = [at.vdd * index / (SWEEP_POINTS - 1) for index in range(SWEEP_POINTS)]
    wordline = [figures[name] for name in sweep_names("wordline")]
    if wordline[-1] <= 0:
        raise CurrentError(f"no read current at WL = VDD at corner {at.name} (run folder {folder})")
    return {
        "read_ua": figures["iread"],
        "wordline_v": volts,
        "wordline_fraction": [value / wordline[-1] for value in wordline],
        "drive_ua_per_um": {"nmos": figures["drive_nmos"], "pmos": figures["drive_pmos"]},
        "on_resistance_ohm_um": {kind: [figures[name] for name in sweep_names(f"ron_{kind}")]
                                 for kind in ("nmos", "pmos")},
        "source_v": volts,
    }


def simulate_read_ua(bitcell_sizes, corner, folder=None):
    """A fresh DC run of the read stack, in uA."""
    at = sim.as_corner(corner)
    folder = project.folder(folder, RUNS, "read_current", "fresh")
    deck = render(check_sizes(bitcell_sizes), False)
    return sim.run(deck, Path(folder) / at.name, at, figures=["iread"])["iread"]


# cache

def kit_files():
    models = sim.kit_models()
    return [models / "models" / name for name in ("cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib",
                                                   "sg13g2_moslv_stat.lib")] + [models / "osdi" / "psp103.osdi"]


@functools.cache
def cache_key(corners):
    digest = hashlib.sha256()
    digest.update(project.path("templates", BENCH).read_bytes())
    digest.update(json.dumps({
        "corners": [asdict(at) for at in corners],
        "grid": grid(),
        "start": [START, LEAST, GREATEST],
        "sweep": [SWEEP_POINTS, STEP_MV],
        "design": design_bitcell(),
        "form": [inspect.getsource(conductances_ua), inspect.getsource(expression_ua)],
    }, sort_keys=True).encode())
    for path in kit_files():
        try:
            digest.update(path.read_bytes())
        except FileNotFoundError:
            raise SimError(f"{path}: kit model file missing") from None
    return digest.hexdigest()


def points_from(outcomes, where):
    """Fit points from the outcomes of a batch; a candidate with an error or without its current raises."""
    points = []
    for outcome in outcomes:
        if outcome.error:
            raise CurrentError(f"{where}: {outcome.error}")
        if "iread" not in outcome.figures:
            raise CurrentError(f"{where}: candidate {outcome.parameters} has no read current")
        points.append((outcome.parameters, outcome.figures["iread"]))
    return points


def build(cache=None, folder=None, workers=None):
    """Fit every corner of the limits file and characterise the devices; writes and returns the cache."""
    corners = list(sim.load_corners().values())
    folder = project.folder(folder, RUNS, "read_current")
    candidates = grid()
    deck = render(candidates[0], False)
    outcomes = sim.sweep(deck, Path(folder) / "grid", corners, candidates, ["iread"], workers=workers)
    characterising = render(design_bitcell(), True)
    characterised = sim.parallel([lambda at=at: characterise(characterising, Path(folder) / "characterise", at)
                                  for at in corners], workers)
    table = {}
    for at, found in zip(corners, characterised):
        fitted = fit_points(points_from(outcomes[at.name], at.name))
        table[at.name] = {"coefficients": asdict(fitted.coefficients), "points": fitted.points,
                          "rms_pct": fitted.rms_pct, "worst_pct": fitted.worst_pct, **found}
    data = {"key": cache_key(tuple(corners)), "corners": table}
    cache = project.folder(cache, CACHE)
    cache.parent.mkdir(parents=True, exist_ok=True)
    partial = cache.with_suffix(f".{os.getpid()}.tmp")
    partial.write_text(json.dumps(data, indent=1))
    partial.replace(cache)
    return data


_loaded = {}


def model(corner, cache=None):
    """The cached fit and device figures of one corner; a cache made from other benches, corners, grid or kit
    models is rebuilt."""
    at = sim.as_corner(corner)
    cache = project.folder(cache, CACHE)
    corners = tuple(sim.load_corners().values())
    key = cache_key(corners)
    data = _loaded.get(cache)
    if data is None or data.get("key") != key:
        try:
            data = json.loads(cache.read_text())
        except (FileNotFoundError, json.JSONDecodeError):
            data = None
        if not isinstance(data, dict) or data.get("key") != key:
            data = build(cache)
        _loaded[cache] = data
    table = data["corners"]
    if at.name not in table or asdict(at) not in [asdict(item) for item in corners]:
        raise CurrentError(f"corner {at.name!r} is not fitted; the fit covers {', '.join(table)}")
    return table[at.name]


# figures

def read_current_ua(bitcell_sizes, corner):
    """Read current in uA of a bitcell with BL and WL at VDD, from the fit at the corner."""
    sizes = check_sizes(bitcell_sizes)
    coefficients = Coefficients(**model(corner)["coefficients"])
    return float(expression_ua(coefficients, *(sizes[key] for key in KEYS)))


def current_against_wordline(corner):
    """(wordline voltages in V, read current as a fraction of its value at WL = VDD), 0 to VDD, taken at the
    bitcell sizes of design/sizes.toml."""
    entry = model(corner)
    return tuple(entry["wordline_v"]), tuple(entry["wordline_fraction"])


def check_kind(kind):
    if kind not in ("nmos", "pmos"):
        raise CurrentError(f"device kind {kind!r} is neither nmos nor pmos")


def drive_ua_per_um(kind, corner):
    """Saturated drain current per um of width in uA/um, |Vgs| = |Vds| = VDD, L = 0.13 um."""
    check_kind(kind)
    return model(corner)["drive_ua_per_um"][kind]


def on_resistance_ohm_um(kind, corner, v_source):
    """On-resistance times width in ohm um of a pass device at L = 0.13 um with its gate fully on: an nmos
    passing a low level or a pmos passing a high level, its source at v_source volts."""
    check_kind(kind)
    entry = model(corner)
    volts = np.array(entry["source_v"])
    if isinstance(v_source, bool) or not isinstance(v_source, (int, float)) or not math.isfinite(v_source):
        raise CurrentError(f"source level {v_source!r} is not a number")
    if not volts[0] <= v_source <= volts[-1]:
        raise CurrentError(f"source level {v_source} V is outside 0 to {volts[-1]:g} V")
    resistance = np.array(entry["on_resistance_ohm_um"][kind])
    passing = (resistance > 0) & (resistance < PASSING_LIMIT_OHM_UM)
    nearest = int(np.argmin(np.abs(volts - v_source)))
    if math.isclose(volts[nearest], v_source, abs_tol=1e-9):
        neighbours = [nearest]
    else:
        index = int(np.searchsorted(volts, v_source))
        neighbours = [index - 1, index]
    if not all(passing[neighbours]):
        raise CurrentError(f"{kind} device with its gate on does not pass {v_source} V at corner "
                           f"{sim.as_corner(corner).name}")
    return float(np.exp(np.interp(v_source, volts[neighbours], np.log(resistance[neighbours]))))


# comparison

def compare(bitcell_sizes, corners=None):
    """Fitted against a fresh DC run at every corner: [(corner, fitted uA, simulated uA)]."""
    corners = corners or list(sim.load_corners())
    rows = []
    for name in corners:
        rows.append((name, read_current_ua(bitcell_sizes, name), simulate_read_ua(bitcell_sizes, name)))
    return rows


def validate(count=40, seed=7, folder=None, workers=None):
    """The fit against fresh DC runs at `count` random sizes off the fit grid, one process per corner:
    {corner: (worst error %, rms error %)}."""
    generator = np.random.default_rng(seed)
    candidates = []
    for _ in range(count):
        sizes = {}
        for key in KEYS:
            entry = device("bitcell", key[:-2])
            least, greatest = entry.width_um if key.endswith("_w") else entry.length_um
            sizes[key] = round(float(generator.uniform(least, greatest)), 2)
        candidates.append(sizes)
    folder = project.folder(folder, RUNS, "read_current", "validate")
    deck = render(candidates[0], False)
    outcomes = sim.sweep(deck, folder, list(sim.load_corners()), candidates, ["iread"], workers=workers)
    table = {}
    for name, found in outcomes.items():
        errors = np.array([read_current_ua(sizes, name) / value - 1 for sizes, value in points_from(found, name)])
        table[name] = (float(100 * np.max(np.abs(errors))), float(100 * np.sqrt(np.mean(errors ** 2))))
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m samsize.model.current")
    parser.add_argument("command", choices=["fit", "compare", "validate"])
    parser.add_argument("--sizes", help="sizes file (default: design/sizes.toml of the project)")
    args = parser.parse_args(argv)
    try:
        if args.command == "fit":
            for name in sim.load_corners():
                entry = model(name)
                coefficients = ", ".join(f"{key} {value:.5g}" for key, value in entry["coefficients"].items())
                print(f"{name}: {coefficients}; rms {entry['rms_pct']:.2f} %, worst {entry['worst_pct']:.2f} % "
                      f"over {entry['points']} points")
                print(f"{name}: drive nmos {entry['drive_ua_per_um']['nmos']:.1f} uA/um, "
                      f"pmos {entry['drive_ua_per_um']['pmos']:.1f} uA/um; on-resistance nmos at 0 V "
                      f"{on_resistance_ohm_um('nmos', name, 0.0):.0f} ohm um, pmos at VDD "
                      f"{on_resistance_ohm_um('pmos', name, sim.as_corner(name).vdd):.0f} ohm um")
        elif args.command == "validate":
            for name, (worst, rms) in validate().items():
                print(f"{name}: worst {worst:.2f} %, rms {rms:.2f} % over random sizes")
        else:
            bitcell = tomllib.loads(project.folder(args.sizes, DESIGN_SIZES).read_text())["bitcell"]
            print("corner    fitted (uA)  simulated (uA)  difference (%)")
            for name, fitted, simulated in compare(bitcell):
                print(f"{name:8s}  {fitted:11.2f}  {simulated:14.2f}  {100 * (fitted / simulated - 1):+14.2f}")
    except (CurrentError, SimError) as error:
        print(f"current: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

import json
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from samsize import netlist, sim
from samsize.model import current
from samsize.model.current import Coefficients, CurrentError
from samsize.sim import Outcome, SimError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
START_SIZES = tomllib.loads((CASES / "slice_sizes.toml").read_text())["bitcell"]

KNOWN = Coefficients(pass_gate_ua_per_um=380.0, pull_down_ua_per_um=340.0, width_offset_um=0.1,
                     narrow_width_um2=0.025, pass_gate_length_per_um=2.0, pull_down_length_per_um=-1.5,
                     pass_gate_length_width=-0.7, exponent=1.5)


def synthetic(coefficients=KNOWN):
    return [(sizes, float(current.expression_ua(coefficients, *(sizes[key] for key in current.KEYS))))
            for sizes in current.grid()]


# fit

def test_fit_recovers_known_coefficients():
    fitted = current.fit_points(synthetic())
    for name in Coefficients.__dataclass_fields__:
        assert getattr(fitted.coefficients, name) == pytest.approx(getattr(KNOWN, name), rel=1e-4, abs=1e-6), name
    assert fitted.worst_pct < 1e-4
    assert fitted.points == len(current.grid())


def test_expression_by_hand():
    pass_gate = 380.0 * (0.30 - 0.1 + 0.025 / 0.30) * (1 + 2.0 * 0.05 - 0.7 * 0.05 / 0.30)
    pull_down = 340.0 * (0.60 - 0.1 + 0.025 / 0.60) * (1 - 1.5 * 0.05)
    expected = (pass_gate ** -1.5 + pull_down ** -1.5) ** (-1 / 1.5)
    assert current.expression_ua(KNOWN, 0.30, 0.18, 0.60, 0.18) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("index", [0, -1])
def test_worst_error_is_found_wherever_it_lies(index):
    points = synthetic()
    sizes, value = points[index]
    points[index] = (sizes, value * 1.10)
    fitted = current.fit_points(points)
    errors = [current.expression_ua(fitted.coefficients, *(s[key] for key in current.KEYS)) / v - 1 for s, v in points]
    assert fitted.worst_pct == pytest.approx(100 * max(abs(error) for error in errors), rel=1e-9)
    assert fitted.worst_pct > 3


def test_fit_point_without_a_size_raises():
    points = synthetic()
    sizes, value = points[5]
    points[5] = ({key: item for key, item in sizes.items() if key != "pull_down_l"}, value)
    with pytest.raises(CurrentError, match="fit point 5 has no pull_down_l"):
        current.fit_points(points)


@pytest.mark.parametrize("value", [float("nan"), 0.0, -80.0, None, "82.6", True])
def test_fit_point_with_a_garbled_current_raises(value):
    points = synthetic()
    points[3] = (points[3][0], value)
    with pytest.raises(CurrentError, match="fit point 3 holds"):
        current.fit_points(points)


def test_too_few_points_raise():
    with pytest.raises(CurrentError, match="too few"):
        current.fit_points(synthetic()[:15])


def test_outcome_without_its_current_raises():
    outcomes = [Outcome(sizes, {"iread": value}) for sizes, value in synthetic()]
    outcomes[7] = Outcome(outcomes[7].parameters, {})
    with pytest.raises(CurrentError, match="has no read current"):
        current.points_from(outcomes, "corner tt")


def test_outcome_with_an_error_raises():
    outcomes = [Outcome(sizes, {"iread": value}) for sizes, value in synthetic()]
    outcomes[2] = Outcome(outcomes[2].parameters, {}, "ngspice error in candidate 2")
    with pytest.raises(CurrentError, match="ngspice error in candidate 2"):
        current.points_from(outcomes, "corner tt")


def test_grid_spans_the_bounds_on_the_10_nm_grid():
    candidates = current.grid()
    assert len(candidates) == 6 * 3 * 6 * 3
    for key, (least, greatest) in {"pass_gate_w": (0.15, 0.50), "pass_gate_l": (0.13, 0.20),
                                   "pull_down_w": (0.30, 0.80), "pull_down_l": (0.13, 0.20)}.items():
        values = {candidate[key] for candidate in candidates}
        assert min(values) == least and max(values) == greatest
        assert all(abs(value * 100 - round(value * 100)) < 1e-9 for value in values)


# sizes and corners

LIMITS = [("pass_gate_w", 0.14, 0.15), ("pass_gate_w", 0.51, 0.50), ("pass_gate_l", 0.12, 0.13),
          ("pass_gate_l", 0.21, 0.20), ("pull_down_w", 0.29, 0.30), ("pull_down_w", 0.81, 0.80),
          ("pull_down_l", 0.12, 0.13), ("pull_down_l", 0.21, 0.20)]


@pytest.mark.parametrize("key, past, inside", LIMITS)
def test_size_just_past_each_bound_raises(key, past, inside):
    assert current.check_sizes({**START_SIZES, key: inside})[key] == inside
    with pytest.raises(CurrentError, match=f"{key} = {past} um is outside the fitted range"):
        current.check_sizes({**START_SIZES, key: past})


@pytest.mark.parametrize("value", [float("nan"), "0.3", None])
def test_garbled_size_raises(value):
    with pytest.raises(CurrentError, match="pass_gate_w"):
        current.check_sizes({**START_SIZES, "pass_gate_w": value})


def test_missing_size_raises():
    with pytest.raises(CurrentError, match="no pull_down_w"):
        current.read_current_ua({key: value for key, value in START_SIZES.items() if key != "pull_down_w"}, "tt")


@pytest.mark.parametrize("corner", ["nokit", None, 7])
def test_garbled_or_missing_corner_raises(corner):
    with pytest.raises(SimError, match="unknown corner"):
        current.read_current_ua(START_SIZES, corner)
    with pytest.raises(SimError, match="unknown corner"):
        current.drive_ua_per_um("nmos", corner)


def test_corner_outside_the_limits_raises(monkeypatch):
    monkeypatch.setattr(current, "_loaded", {})
    with pytest.raises(CurrentError, match="corner 'ss' is not fitted"):
        current.read_current_ua(START_SIZES, "ss")


# device figures, from a hand-made table

VOLTS = [index * 0.1 for index in range(13)]
TABLE = {
    "coefficients": {name: getattr(KNOWN, name) for name in Coefficients.__dataclass_fields__},
    "drive_ua_per_um": {"nmos": 400.0, "pmos": 210.0},
    "source_v": VOLTS,
    "on_resistance_ohm_um": {
        "nmos": [700 * math.exp(5 * volts) if volts < 0.95 else -1e11 for volts in VOLTS],
        "pmos": [1900 * math.exp(5 * (1.2 - volts)) if volts > 0.25 else 1e10 for volts in VOLTS],
    },
    "wordline_v": VOLTS,
    "wordline_fraction": [(volts / 1.2) ** 2 for volts in VOLTS],
}


@pytest.fixture
def table(monkeypatch):
    monkeypatch.setattr(current, "model", lambda corner: TABLE)


def test_on_resistance_at_a_sweep_point_and_between(table):
    assert current.on_resistance_ohm_um("nmos", "tt", 0.3) == pytest.approx(700 * math.exp(1.5), rel=1e-12)
    assert current.on_resistance_ohm_um("nmos", "tt", 0.35) == pytest.approx(700 * math.exp(1.75), rel=1e-9)
    assert current.on_resistance_ohm_um("pmos", "tt", 1.2) == pytest.approx(1900, rel=1e-12)


@pytest.mark.parametrize("kind, level, match", [
    ("nmos", 1.21, "outside 0 to 1.2 V"), ("nmos", -0.01, "outside 0 to 1.2 V"),
    ("nmos", 0.95, "does not pass 0.95 V"), ("pmos", 0.25, "does not pass 0.25 V"),
    ("nokind", 0.0, "neither nmos nor pmos"), ("nmos", float("nan"), "not a number"), ("nmos", "0", "not a number"),
])
def test_on_resistance_past_its_range_raises(table, kind, level, match):
    with pytest.raises(CurrentError, match=match):
        current.on_resistance_ohm_um(kind, "tt", level)


def test_on_resistance_inside_its_range(table):
    assert current.on_resistance_ohm_um("nmos", "tt", 0.9) > 0
    assert current.on_resistance_ohm_um("pmos", "tt", 0.3) > 0


def test_drive_of_a_garbled_kind_raises(table):
    assert current.drive_ua_per_um("pmos", "tt") == 210.0
    with pytest.raises(CurrentError, match="neither nmos nor pmos"):
        current.drive_ua_per_um("NMOS", "tt")


# cache

def test_stale_or_garbled_cache_is_rebuilt(tmp_path, monkeypatch):
    built = []
    corners = tuple(sim.load_corners().values())
    fresh = {"key": current.cache_key(corners), "corners": {"tt": TABLE}}

    def build(cache):
        built.append(cache)
        return fresh

    monkeypatch.setattr(current, "build", build)
    monkeypatch.setattr(current, "_loaded", {})
    cache = tmp_path / "current.json"
    for text in ['{"key": "stale", "corners": {}}', "{garbled", json.dumps(fresh)]:
        cache.write_text(text)
        current._loaded.clear()
        assert current.model("tt", cache) == TABLE
    assert built == [cache, cache]


def test_cache_key_follows_the_corners():
    corners = tuple(sim.load_corners().values())
    warmer = tuple(sim.Corner(at.name, at.process, at.vdd, at.temp + 1) for at in corners)
    assert current.cache_key(corners) != current.cache_key(warmer)


# against fresh DC runs

def test_fit_matches_fresh_dc_runs_at_the_start_sizes():
    for name, fitted, simulated in current.compare(START_SIZES):
        assert fitted == pytest.approx(simulated, rel=0.03), name


def test_fit_holds_off_its_grid(tmp_path):
    for name, (worst, rms) in current.validate(count=4, seed=11, folder=tmp_path).items():
        assert worst < 3, name


def test_swapped_stack_is_caught(tmp_path):
    # the bench drawn with the pass-gate and pull-down widths exchanged
    swapped = {**START_SIZES, "pass_gate_w": START_SIZES["pull_down_w"], "pull_down_w": START_SIZES["pass_gate_w"]}
    deck = netlist.Deck(current.BENCH, netlist.context(c=swapped, characterise=False))
    simulated = sim.run(deck, tmp_path / "tt", "tt", figures=["iread"])["iread"]
    assert current.read_current_ua(START_SIZES, "tt") / simulated - 1 > 0.03


def test_wordline_curve_rises_to_one():
    for name in sim.load_corners():
        volts, fraction = current.current_against_wordline(name)
        assert volts[0] == 0 and volts[-1] == pytest.approx(1.2)
        assert fraction[-1] == pytest.approx(1.0)
        assert fraction[0] < 1e-3
        assert all(later > earlier for earlier, later in zip(fraction, fraction[1:]))


def test_device_figures_at_every_corner():
    for name in sim.load_corners():
        nmos, pmos = current.drive_ua_per_um("nmos", name), current.drive_ua_per_um("pmos", name)
        assert 100 < pmos < nmos < 1000
        assert current.on_resistance_ohm_um("nmos", name, 0.0) < current.on_resistance_ohm_um("nmos", name, 0.6)
        assert current.on_resistance_ohm_um("pmos", name, 1.2) < current.on_resistance_ohm_um("pmos", name, 0.6)

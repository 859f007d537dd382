import json
import math
from pathlib import Path

import pytest

from samsize import sim
from samsize.model import pelgrom
from samsize.model.pelgrom import Coefficients, Point

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# made by: python3 -m samsize.model.pelgrom --summary tests/cases/pelgrom_points.json
POINTS = CASES / "pelgrom_points.json"

SIZES = [(0.5, 0.5), (0.15, 0.13), (8.0, 0.13), (1.0, 0.5), (0.3, 0.5)]


# fit against hand-computed sigmas

def test_fit_recovers_an_area_term():
    sizes = [(1.0, 0.25), (0.25, 1.0), (1.0, 1.0), (4.0, 1.0), (4.0, 4.0)]
    sigmas = [10.0, 10.0, 5.0, 2.5, 1.25]
    assert pelgrom.fit_sigmas(sizes, sigmas) == pytest.approx((5.0, 0.0, 0.0), abs=1e-6)


def test_fit_recovers_all_three_terms():
    # a = 4, s_w = 0.3, s_l = 0.2: at 0.15 x 0.13, 16 / 0.0195 + 2^2 + (0.2 / 0.13)^2 = 826.880
    sigmas = [8.032434, 28.755516, 4.213417, 5.678908, 10.383962]
    assert pelgrom.fit_sigmas(SIZES, sigmas) == pytest.approx((4.0, 0.3, 0.2), rel=1e-4)


def test_fit_drops_a_term_it_is_not_given():
    sigmas = [8.032434, 28.755516, 4.213417, 5.678908, 10.383962]
    a, width, length = pelgrom.fit_sigmas(SIZES, sigmas, ("area", "length"))
    assert width == 0 and a > 0 and length > 0


@pytest.mark.parametrize("sigmas", [
    [8.0, 28.8, 4.2, 5.7, float("nan")],
    [8.0, 28.8, 4.2, 5.7, -10.4],
    [8.0, 28.8, 4.2, 5.7, 0.0],
    [8.0, 28.8, 4.2, 5.7, None],
    [8.0, 28.8, 4.2, 5.7, "10.4"],
    [8.0, 28.8, 4.2, 5.7],
])
def test_fit_with_a_missing_or_garbled_point_fails(sigmas):
    with pytest.raises(ValueError):
        pelgrom.fit_sigmas(SIZES, sigmas)


def test_fit_needs_a_residual():
    with pytest.raises(ValueError, match="distinct sizes"):
        pelgrom.fit_sigmas([(0.5, 0.5), (1.0, 0.5), (1.0, 0.5), (2.0, 0.5)], [8.0, 5.7, 5.7, 4.0])


def test_fit_of_mixed_kinds_fails():
    points = [Point("nmos", w, l, 1, (1.0, -1.0), (0.5, -0.5)) for w, l in SIZES]
    points[2] = Point("pmos", 8.0, 0.13, 1, (1.0, -1.0), (0.5, -0.5))
    with pytest.raises(ValueError, match="another kind"):
        pelgrom.fit_points("nmos", points)


def test_unknown_kind_fails():
    with pytest.raises(ValueError, match="nokit"):
        pelgrom.render("nokit", 1.0, 0.13)


# sigma functions at a hand-computed point

def test_sigmas_at_a_hand_computed_point():
    coefficients = Coefficients("nmos", 5.0, 0.0, 0.4, 0.7, 0.6, 0.2)
    # 25 / 0.2 + (0.4 / 0.2)^2 = 129 and 0.49 / 0.2 + 0.6^2 + (0.2 / 0.2)^2 = 3.81
    assert pelgrom.pair_sigma_vt_mv(coefficients, 1.0, 0.2) == pytest.approx(11.357817, rel=1e-6)
    assert pelgrom.pair_sigma_beta_pct(coefficients, 1.0, 0.2) == pytest.approx(1.951922, rel=1e-6)
    assert coefficients.single_a_vt_mv_um == pytest.approx(3.535534, rel=1e-6)


@pytest.mark.parametrize("w_um, l_um", [(0.149, 0.13), (0.15, 0.129), (0.155, 0.13), (float("nan"), 0.13)])
def test_size_outside_the_kit_fails(w_um, l_um):
    with pytest.raises(ValueError):
        pelgrom.pair_sigma_vt_mv(Coefficients("nmos", 5.0, 0.0, 0.4, 0.7, 0.6, 0.2), w_um, l_um)


@pytest.mark.parametrize("w_um, l_um", [(0.15, 0.13), (0.16, 0.13), (0.305, 0.13)])
def test_size_at_the_kit_limits_passes(w_um, l_um):
    assert pelgrom.pair_sigma_vt_mv(Coefficients("nmos", 5.0, 0.0, 0.0, 0.7, 0.0, 0.0), w_um, l_um) > 0


# transconductance peaks

def peak_log(positions):
    return "".join(f"gm_peak{index}            =  2.7e-05 at=  {at:e}\n" for index, at in enumerate(positions))


def test_peaks_inside_the_sweep_pass():
    pelgrom.check_peaks(peak_log([0.83, 1.188]), 2, 1.2, "here")


@pytest.mark.parametrize("positions", [[0.83, 1.192], [1.192, 0.83]])
def test_peak_at_the_end_of_the_sweep_fails(positions):
    with pytest.raises(sim.SimError, match="end of the gate sweep"):
        pelgrom.check_peaks(peak_log(positions), 2, 1.2, "here")


def test_missing_peak_fails():
    with pytest.raises(sim.SimError, match="gm_peak1"):
        pelgrom.check_peaks(peak_log([0.83]), 2, 1.2, "here")


# simulation with a few pairs

def test_pairs_without_mismatch_have_zero_spread(tmp_path):
    folder = tmp_path / "plain"
    with pytest.raises(sim.SimError, match="zero spread") as failure:
        pelgrom.measure("nmos", 0.15, 0.13, 7, folder, pairs=3, mismatch=False)
    assert str(folder / "run") in str(failure.value)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_pairs_with_mismatch_differ(tmp_path, kind):
    point = pelgrom.measure(kind, 0.15, 0.13, 7, tmp_path / kind, pairs=3)
    assert len(point.delta_vt_mv) == 3 and len(point.delta_beta_pct) == 3
    assert 1 < point.sigma_vt_mv < 200 and 0.1 < point.sigma_beta_pct < 50


# cache

def fake_measure(calls):
    def measure(kind, w_um, l_um, seed, folder, pairs, at):
        calls.append((kind, w_um, l_um, seed))
        return Point(kind, w_um, l_um, seed, tuple(float(i - seed % 3) for i in range(pairs)),
                     tuple(0.1 * i for i in range(pairs)))
    return measure


def test_cache_is_reused_only_for_the_same_points(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(pelgrom, "measure", fake_measure(calls))
    cache = tmp_path / "pelgrom.json"
    first = pelgrom.points("nmos", [(0.6, 0.13, 11)], cache, tmp_path, pairs=4)
    again = pelgrom.points("nmos", [(0.6, 0.13, 11)], cache, tmp_path, pairs=4)
    assert first == again and len(calls) == 1

    pelgrom.points("nmos", [(0.6, 0.13, 12)], cache, tmp_path, pairs=4)
    pelgrom.points("nmos", [(0.6, 0.13, 11)], cache, tmp_path, pairs=5)
    assert [call[3] for call in calls] == [11, 12, 11]
    stored = json.loads(cache.read_text())
    assert stored["pairs"] == 5 and list(stored["points"]) == ["nmos 0.6x0.13 seed 11"]


def test_garbled_cache_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(pelgrom, "measure", fake_measure([]))
    with pytest.raises(sim.SimError, match="not readable as JSON"):
        pelgrom.points("nmos", [(0.15, 0.13, 1101)], CASES / "pelgrom_cache_garbled.json", tmp_path)


def test_cache_entry_with_too_few_pairs_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(pelgrom, "measure", fake_measure([]))
    cache = tmp_path / "pelgrom.json"
    pelgrom.points("nmos", [(0.6, 0.13, 11)], cache, tmp_path, pairs=4)
    stored = json.loads(cache.read_text())
    stored["points"]["nmos 0.6x0.13 seed 11"]["delta_vt_mv"].pop()
    cache.write_text(json.dumps(stored))
    with pytest.raises(sim.SimError, match="4 finite pairs"):
        pelgrom.points("nmos", [(0.6, 0.13, 11)], cache, tmp_path, pairs=4)


# summary files

@pytest.mark.parametrize("name", ["pelgrom_points_missing_key.json", "pelgrom_points_not_number.json",
                                  "pelgrom_absent.json", "pelgrom_cache_garbled.json"])
def test_garbled_summary_fails(name):
    with pytest.raises(ValueError):
        pelgrom.read_summary(CASES / name)


def test_summary_without_a_fit_point_fails():
    rows = [row for row in pelgrom.read_summary(POINTS) if (row["w_um"], row["l_um"]) != (8.0, 0.13)]
    with pytest.raises(ValueError, match="8 x 0.13"):
        pelgrom.fit_summary(rows, "pmos")


# comparisons on the 200-pair sigmas of the summary

def comparison(kind, index):
    coefficients, check = pelgrom.fit_summary(pelgrom.read_summary(POINTS), kind)
    items = pelgrom.compare(coefficients, check["w_um"], check["l_um"], check["sigma_vt_mv"],
                            check["sigma_beta_pct"])
    return items[index]


BETA_MISS = ("the kit's beta of sg13_lv_pmos moves 1.4 to 1.8 times dL/L at L = 0.13 um against 0.9 times at "
             "0.26 um, so the one length term fitted at 0.13 um overestimates the check point by 18 %")


@pytest.mark.parametrize("kind, index", [
    ("nmos", 0), ("nmos", 1), ("pmos", 0),
    pytest.param("pmos", 1, marks=pytest.mark.xfail(strict=True, reason=BETA_MISS)),
])
def test_fit_predicts_the_check_point(kind, index):
    item = comparison(kind, index)
    assert item.met, f"{item.name}: {item.value:.3f} against {item.reference:.3f}"


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_threshold_coefficient_matches_the_kit(kind):
    item = comparison(kind, 2)
    assert item.met, f"{item.name}: {item.value:.3f} against {item.reference:.3f}"


@pytest.mark.parametrize("value, met", [(1.149, True), (1.151, False), (0.851, True), (0.849, False)])
def test_goal_is_checked_on_both_sides(value, met):
    assert pelgrom.Comparison("sigma", value, 1.0, 0.15).met is met

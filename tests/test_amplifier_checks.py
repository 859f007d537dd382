import math
from pathlib import Path

import pytest

from samsize import sim
from samsize.model import amplifier, offset
from samsize.model.amplifier import StudyError

ROOT = Path(__file__).resolve().parent.parent


def loaded(name="double_tail"):
    found, table = amplifier.load(ROOT / "design" / "candidates" / f"{name}.toml", name)
    return found, amplifier.design(found, table, ROOT / "design" / "sizes.toml")


def held(low, high):
    return {"offset_low_mv": low, "offset_high_mv": high}


# nominal thresholds: each within 2 mV, and within 1 mV of each other

@pytest.mark.parametrize("low, high, met", [
    (1.99, 1.5, True), (2.01, 1.5, False), (-2.01, -1.5, False), (-1.99, -1.5, True),
    (1.5, 1.99, True), (1.5, 2.01, False), (-1.5, -2.01, False),
    (0.0, 0.99, True), (0.0, 1.01, False), (0.99, 0.0, True), (1.01, 0.0, False),
])
def test_nominal_thresholds_at_their_limits(low, high, met):
    assert amplifier.nominal_met(held(low, high)) is met


@pytest.mark.parametrize("nominal", [held(None, 0.1), held(0.1, "0.1"), held(math.nan, 0.1),
                                     {"offset_low_mv": 0.1}, {}])
def test_missing_or_garbled_thresholds_fail(nominal):
    with pytest.raises(StudyError, match="offset held"):
        amplifier.nominal_met(nominal)


@pytest.mark.parametrize("ratio, met", [(1.149, True), (1.151, False), (0.851, True), (0.849, False)])
def test_estimate_within_15_percent(ratio, met):
    assert amplifier.estimate_met(ratio) is met


@pytest.mark.parametrize("ratio", [None, "1.0", math.inf])
def test_garbled_estimate_ratio_fails(ratio):
    with pytest.raises(StudyError, match="estimate over samples"):
        amplifier.estimate_met(ratio)


def corner_offset(corner, offsets, estimate, low=0.1, high=0.2):
    samples = [{"offset_mv": value, "offset_gap_mv": 0.5} for value in offsets]
    return amplifier.CornerOffset(corner, held(low, high), samples, estimate)


def test_every_corner_report_gives_each_corner():
    found, _ = loaded()
    # samples 1, -1, 3: sigma 2.0, mean 1.0
    corners = [corner_offset("tt", [1.0, -1.0, 3.0], 2.2), corner_offset("ss_hot", [0.0, 9.0, 18.0], 9.0, 2.5, 0.0)]
    text = amplifier.every_corner_report(found, range(12001, 12004), corners)
    assert "3 samples, seeds 12001 to 12003" in text
    assert "| tt | 2.00 | 1.00 | 0.50 | 2.20 | 1.100 | 0 | met |" in text
    assert "| ss_hot | 9.00 | 9.00 | 0.50 | 9.00 | 1.000 | 0 | missed |" in text
    assert "| tt | 0.10 | 0.20 | 0.10 | met |" in text
    assert "| ss_hot | 2.50 | 0.00 | -2.50 | missed |" in text
    assert "| tt | 1.100 | met |" in text
    assert "| ss_hot |" not in text.split("within 15 %")[1]


def test_a_sample_that_did_not_decide_misses_its_corner():
    found, _ = loaded()
    item = corner_offset("ff_cold", [1.0, -1.0, 3.0], 2.2)
    item.failures.append((12200, "DOUT held high: undecided"))
    assert not item.met and item.sigma_mv == pytest.approx(2.0)
    text = amplifier.every_corner_report(found, range(12001, 12004), [item])
    assert "| ff_cold | 2.00 | 1.00 | 0.50 | 2.20 | 1.100 | 1 | missed |" in text
    assert "- ff_cold, seed 12200: DOUT held high: undecided" in text


def test_a_corner_with_fewer_than_two_decided_samples_fails():
    item = corner_offset("tt", [1.0], 2.2)
    with pytest.raises(StudyError, match="1 samples decided"):
        item.sigma_mv


def test_a_garbled_sample_figure_fails():
    item = corner_offset("tt", [1.0, 2.0], 2.2)
    item.samples[1]["offset_mv"] = None
    with pytest.raises(StudyError, match="offset_mv"):
        item.mean_mv


def test_a_sample_run_that_fails_gives_its_reason(monkeypatch, tmp_path):
    found, sized = loaded()

    def undecided(*args, **kwargs):
        raise offset.OffsetError("DOUT held high: undecided")
    monkeypatch.setattr(offset, "offset_figures", undecided)
    assert amplifier.sample_figures(sized, sim.as_corner("tt"), tmp_path, 12001, found.amplifier) == \
        "DOUT held high: undecided"


# slice with a candidate

def test_slice_report_names_a_failed_run():
    results = {"tt": {"read": {"access_ps": 340.0, "bl_diff_mv": 177.0, "dout_ok": 1.0, "wl_to_sae_ps": 108.0},
                      "pattern": {"words_correct": 32.0}},
               "ss_hot": {"read": "ngspice stopped", "pattern": {"words_correct": 31.0}}}
    text = amplifier.slice_report(results, 3000, "slice")
    assert "| tt | 340.0 | 177.0 | 108.0 | 1 | 32 |" in text
    assert "| ss_hot | failed | failed | failed | failed | 31 |" in text
    assert amplifier.slice_failures(results) == ["ss_hot read: ngspice stopped"]


def test_slice_failures_of_clean_runs_are_none():
    assert amplifier.slice_failures({"tt": {"read": {"access_ps": 1.0}, "pattern": {"words_correct": 32.0}}}) == []


@pytest.mark.parametrize("cycle", [0.0, -1500.0])
def test_a_cycle_that_is_not_positive_is_refused(cycle):
    _, sized = loaded()
    with pytest.raises(StudyError, match="must be positive"):
        amplifier.with_cycle(sized, cycle)


def test_another_cycle_leaves_the_design_alone():
    _, sized = loaded()
    before = sized["timing"]["cycle_ps"]
    changed = amplifier.with_cycle(sized, 2000.0)
    assert changed["timing"]["cycle_ps"] == 2000.0 and sized["timing"]["cycle_ps"] == before


# hand factor

@pytest.mark.parametrize("simulated, met", [(0.699, False), (0.701, True), (2.599, True), (2.601, False)])
def test_hand_factor_within_30_percent_of_its_bracket(simulated, met):
    assert amplifier.hand_met(simulated, 1.0, 2.0) is met


def test_hand_report_puts_the_simulated_factor_over_the_middle():
    hand = offset.HandFactor(0.4, 0.5, 11.0, 10.0, 0.45, 0.25, 5.0, 20.0)
    text = amplifier.hand_report([("tt", 0.9, hand), ("fs_hot", 0.45, hand)])
    assert "| tt | 11.00 and 10.00 | 0.450 | 5.00 / 20.00 = 0.250 | 0.400 to 0.500 | 0.900 | 2.00 | missed |" in text
    assert "| fs_hot | 11.00 and 10.00 | 0.450 | 5.00 / 20.00 = 0.250 | 0.400 to 0.500 | 0.450 | 1.00 | met |" in text


@pytest.mark.parametrize("figures, message", [
    ({"gm_over_id": 11.0, "late_gm_over_id": 11.0, "release_v": 0.7, "input_cgd_ff": 0.0}, "Cgd 0 fF"),
    ({"gm_over_id": 0.0, "late_gm_over_id": 11.0, "release_v": 0.7, "input_cgd_ff": 5.0}, "not all positive"),
    ({"gm_over_id": 11.0, "late_gm_over_id": 11.0, "release_v": 1.3, "input_cgd_ff": 5.0}, "not all positive"),
])
def test_hand_factor_refuses_figures_that_are_not_positive(monkeypatch, tmp_path, figures, message):
    found, sized = loaded()
    monkeypatch.setattr(sim, "run", lambda *args, **kwargs: dict(figures))
    monkeypatch.setattr(offset, "amplifier_input_ff", lambda *args: 9.0)
    with pytest.raises(offset.OffsetError, match=message):
        offset.hand_factor(sized, "tt", tmp_path, found.amplifier)


def test_hand_factor_by_hand_with_kickback(monkeypatch, tmp_path):
    found, sized = loaded()
    figures = {"gm_over_id": 10.0, "late_gm_over_id": 8.0, "release_v": 0.7, "input_cgd_ff": 5.0}
    monkeypatch.setattr(sim, "run", lambda *args, **kwargs: dict(figures))
    monkeypatch.setattr(offset, "amplifier_input_ff", lambda *args: 10.2)
    hand = offset.hand_factor(sized, "tt", tmp_path, found.amplifier)
    # fall 1.2 - 0.7 = 0.5 V; the line is the bench's 9.8 fF and the cell's 10.2 fF, so Cgd / C = 0.25
    assert sized["load"]["dataline_ff"] == pytest.approx(9.8)
    assert hand.kick == pytest.approx(0.25)
    assert hand.least == pytest.approx(1 / 5 + 0.25) and hand.greatest == pytest.approx(1 / 4 + 0.25)


def test_hand_factor_of_an_amplifier_without_one_fails(tmp_path):
    found, sized = loaded("strongarm")
    with pytest.raises(offset.OffsetError, match="no hand factor"):
        offset.hand_factor(sized, "tt", tmp_path, found.amplifier)


def test_input_capacitance_needs_the_candidates_output_latch(tmp_path):
    _, sized = loaded()
    with pytest.raises(offset.OffsetError, match="no node doutb"):
        offset.amplifier_input_ff(sized, sim.as_corner("tt"), tmp_path, offset.SIGNED_OFF)


def test_hand_factor_of_the_double_tail_latch_at_tt(tmp_path):
    found, sized = loaded()
    hand = offset.hand_factor(sized, "tt", tmp_path, found.amplifier)
    # the simulated factor of the study's hand check at tt is 0.410 (runs/sense_amp.md)
    assert amplifier.hand_met(0.410, hand.least, hand.greatest)
    assert 0.15 < hand.kick < 0.4 and 0.3 < hand.fall < 0.7


# budget

@pytest.mark.parametrize("model, bench, met", [(119.9, 100.0, True), (120.1, 100.0, False), (80.1, 100.0, True),
                                               (79.9, 100.0, False)])
def test_budget_within_20_percent(model, bench, met):
    assert amplifier.budget_met(model, bench) is met


@pytest.mark.parametrize("model, bench", [(None, 100.0), (100.0, math.nan), ("100", 100.0)])
def test_garbled_budget_figures_fail(model, bench):
    with pytest.raises(StudyError, match="access"):
        amplifier.budget_met(model, bench)


@pytest.mark.parametrize("results", [{}, {"tt": {"read": "ngspice stopped"}}, {"tt": {"pattern": {}}}])
def test_budget_needs_the_read_figures(results):
    with pytest.raises(StudyError, match="no read figures of the slice at tt"):
        amplifier.budget_rows("double_tail", results)


def test_budget_of_an_amplifier_without_one_fails():
    from samsize.model import hand
    _, sized = loaded("strongarm")
    with pytest.raises(hand.ModelError, match="no read budget for amplifier 'strongarm'"):
        hand.amplifier_parts(sized, {"gate": {}, "junction": {}, "drive": {}}, 1.2, "strongarm")


def test_held_cell_gives_both_thresholds_or_says_not_run():
    assert amplifier.held_cell((0.05, -1.25)) == "0.05, -1.25"
    assert amplifier.held_cell(None) == "not run"
    with pytest.raises(StudyError, match="offset held high"):
        amplifier.held_cell((0.05, None))

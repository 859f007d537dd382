import math
import os
import shutil
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from samsize import measure, rerun, sim
from samsize.rerun import RerunError, Row

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONFIG = CASES / "rerun" / "slice.toml"
SIZES = ROOT / "design" / "sizes.toml"
STAND_IN = CASES / "interrupt" / "ngspice"

# offset samples spread by each corner's sigma, and read SNM samples about 200 mV
SIGMA_MV = {"tt": 6.0, "ss_hot": 7.0, "fs_hot": 8.0}
DELAY_PS = {"tt": 180.0, "ss_hot": 240.0, "fs_hot": 200.0}
STEPS = {7001: -1.0, 7002: 0.0, 7003: 1.0}


def fake_simulate(calls, delay=DELAY_PS, missing=None, half_sigma_mv=12.0):
    """Stands in for one ngspice process and its post step. missing is a (figure, corner) left unprinted."""
    def simulate(deck, folder, at, seed, post, names):
        calls.append((deck, at, seed))
        values = {}
        for name in names:
            if (name, at.name) == missing:
                continue
            if name == "offset_mv":
                sigma = half_sigma_mv if deck.cells.parent.name == "half_width" else SIGMA_MV[at.name]
                values[name] = STEPS[seed] * sigma
            elif name == "read_snm_mv":
                values[name] = 200.0 + 10.0 * STEPS[seed] - (1.2 - at.vdd) * 100
            else:
                values[name] = delay[at.name] if name == "sense_delay_ps" else 50.0
        errors = {name: f"figure {name} not printed in run folder {folder}" for name in names if name not in values}
        return values, errors
    return simulate


@pytest.fixture
def calls(monkeypatch):
    found = []
    monkeypatch.setattr(rerun, "simulate", fake_simulate(found))
    return found


def by_name(rows):
    return {row.name: row for row in rows}


# limits

@pytest.mark.parametrize("values, corner", [({"tt": 240.0, "ss_hot": 250.01}, "ss_hot"),
                                            ({"tt": 250.01, "ss_hot": 240.0}, "tt")])
def test_max_row_just_past_its_limit_is_unmet(values, corner):
    row = rerun.judge(Row("sense_delay", "sa_delay.sense_delay_ps", "ps", None, 250.0, dict(values)), "max")
    assert (row.met, row.worst, row.corner) == (False, 250.01, corner)


@pytest.mark.parametrize("values, corner", [({"tt": 130.0, "fs_hot": 119.99}, "fs_hot"),
                                            ({"tt": 119.99, "fs_hot": 130.0}, "tt")])
def test_min_row_just_past_its_limit_is_unmet(values, corner):
    row = rerun.judge(Row("read_snm", "snm.read_snm_mv", "mV", 120.0, None, dict(values)), "min")
    assert (row.met, row.worst, row.corner) == (False, 119.99, corner)


@pytest.mark.parametrize("minimum, maximum, value, sense", [(None, 250.0, 250.0, "max"), (120.0, None, 120.0, "min")])
def test_row_at_its_limit_is_met(minimum, maximum, value, sense):
    row = rerun.judge(Row("row", "bench.figure", "", minimum, maximum, {"tt": value}), sense)
    assert row.met and row.error is None


@pytest.mark.parametrize("values, worst, corner", [
    ({"tt": 1.0, "ss_hot": -2.01}, -2.01, "ss_hot"), ({"tt": -2.01, "ss_hot": 1.0}, -2.01, "tt"),
    ({"tt": 2.01, "ss_hot": -1.0}, 2.01, "tt"), ({"tt": -1.0, "ss_hot": 2.01}, 2.01, "ss_hot"),
])
def test_band_row_just_past_either_limit_is_unmet(values, worst, corner):
    row = rerun.judge(Row("held", "sa_offset.offset_low_mv", "mV", -2.0, 2.0, dict(values)), "both")
    assert (row.met, row.worst, row.corner) == (False, worst, corner)


@pytest.mark.parametrize("values, worst, corner", [
    ({"tt": 0.5, "ss_hot": -1.99}, -1.99, "ss_hot"), ({"tt": 1.99, "ss_hot": -0.5}, 1.99, "tt"),
    ({"tt": -2.0, "ss_hot": 2.0}, -2.0, "tt"),
])
def test_band_row_inside_takes_the_value_nearest_a_limit(values, worst, corner):
    row = rerun.judge(Row("held", "sa_offset.offset_low_mv", "mV", -2.0, 2.0, dict(values)), "both")
    assert (row.met, row.worst, row.corner) == (True, worst, corner)


def test_band_row_of_an_uneven_band_measures_from_each_limit():
    # 9.5 lies 0.5 under its max, 1.0 lies 1.0 over its min, so 9.5 is the worst
    row = rerun.judge(Row("band", "bench.figure", "", 0.0, 10.0, {"tt": 1.0, "ss_hot": 9.5}), "both")
    assert (row.worst, row.corner) == (9.5, "ss_hot")


@pytest.mark.parametrize("value", [None, "1.0", math.nan])
def test_band_row_with_a_garbled_value_fails(value):
    row = rerun.judge(Row("held", "sa_offset.offset_low_mv", "mV", -2.0, 2.0, {"tt": 0.1, "ss_hot": value}), "both")
    assert not row.met and row.worst is None and "ss_hot" in row.error


def test_negative_value_under_a_lone_max_fails():
    row = rerun.judge(Row("sense_delay", "sa_delay.sense_delay_ps", "ps", None, 250.0, {"tt": 100.0, "ss_hot": -5.0}),
                      "max")
    assert not row.met and "ss_hot" in row.error and row.worst is None


# statistics of a known set: mean 14, sample sigma sqrt(10)

KNOWN = [10.0, 12.0, 14.0, 16.0, 18.0]


@pytest.mark.parametrize("kind, sense, expected", [
    ("sigma", "max", math.sqrt(10)),
    ("3sigma", "min", 14 - 3 * math.sqrt(10)),
    ("3sigma", "max", 14 + 3 * math.sqrt(10)),
    ("worst", "min", 10.0),
    ("worst", "max", 18.0),
])
def test_statistic_of_a_known_set(kind, sense, expected):
    assert rerun.statistic(KNOWN, kind, sense) == pytest.approx(expected)
    assert rerun.statistic(reversed(KNOWN), kind, sense) == pytest.approx(expected)


@pytest.mark.parametrize("numbers, kind", [([5.0], "sigma"), ([1.0, float("nan")], "3sigma"), ([1.0, 2.0], "mean"),
                                           ([1.0, None], "sigma")])
def test_bad_sample_set_fails(numbers, kind):
    with pytest.raises(RerunError):
        rerun.statistic(numbers, kind, "min")


# configuration

def test_signoff_configuration_gives_the_binding_rows():
    plan = rerun.load_config()
    names = [spec.name for spec in plan.specs]
    assert names == ["sa_offset_sigma", "sense_delay", "read_access", "write_time", "read_snm", "bl_diff_at_sae",
                     "pattern", "read_snm_low_supply", "sa_offset_held_low", "sa_offset_held_high"]
    low = {spec.name: spec for spec in plan.specs}["read_snm_low_supply"]
    assert low.corners == ("fs_hot",) and dict(low.at) == {"vdd": 1.08} and low.statistic == "3sigma"
    assert [goal.name for goal in plan.goals] == ["bl_diff_over_offset"]


@pytest.mark.parametrize("old, new, message", [
    ('figure = "snm.read_snm_mv"', 'figure = "nobench.read_snm_mv"', "no \\[\\[bench\\]\\] named 'nobench'"),
    ('statistic = "3sigma"', 'statistic = "median"', "statistic 'median'"),
    ('corners = ["fs_hot"]', 'corners = ["nokit_hot"]', "unknown corner nokit_hot"),
    ("at = {vdd = 1.08}", "at = {cload = 1.0}", "at.cload"),
    ("samples = 3", "samples = 1", "samples = 1"),
    ("min = 120\n", "", "needs a min, a max or both"),
    ("min = 120\n", "min = 120\nmax = 119\n", "min 120 is above max 119"),
    ("min = 120\n", "min = 120\nmax = 900\n", "takes no samples"),
    ("min = 120", 'min = "120"', "min = '120' is not a number"),
])
def test_garbled_row_fails(tmp_path, old, new, message):
    text = CONFIG.read_text()
    assert text.count(old) == 1
    path = tmp_path / "slice.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(RerunError, match=message):
        rerun.load_config(path)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(RerunError, match="no such file"):
        rerun.load_config(tmp_path / "absent.toml")


def test_unknown_post_command_fails():
    with pytest.raises(RerunError, match="post command"):
        rerun.post_step("snm", {"post": "python3 -m samsize.measure noise"})


# runs, with the simulation replaced

def test_rows_of_a_run(tmp_path, calls):
    rows = by_name(rerun.run(SIZES, "case", folder=tmp_path / "run", config=CONFIG))
    assert list(rows) == ["sa_offset_sigma", "sense_delay", "read_snm", "read_snm_low_supply", "sa_offset_half_width",
                          "delay_over_limit"]
    offset = rows["sa_offset_sigma"]
    assert offset.values == pytest.approx(SIGMA_MV) and (offset.worst, offset.corner) == (pytest.approx(8.0), "fs_hot")
    assert offset.met and offset.spread["fs_hot"][2] == 3
    delay = rows["sense_delay"]
    assert (delay.worst, delay.corner, delay.met) == (240.0, "ss_hot", True)
    assert rows["read_snm"].worst == pytest.approx(200.0 - 30.0)
    assert rows["read_snm_low_supply"].worst == pytest.approx(188.0 - 30.0)
    assert rows["delay_over_limit"].worst == pytest.approx(240.0 / 250.0) and rows["delay_over_limit"].met

    samples = [(at, seed) for deck, at, seed in calls if deck.name == "snm.sp"]
    assert sorted({seed for _, seed in samples}) == [7001, 7002, 7003]
    assert {at.vdd for at, _ in samples if at.name == "fs_hot"} == {1.2, 1.08}
    assert all(at.vdd == 1.2 for at, _ in samples if at.name != "fs_hot")


def test_half_width_row_runs_at_the_worst_corner_of_the_clean_row(tmp_path, calls):
    rows = by_name(rerun.run(SIZES, "case", folder=tmp_path / "run", config=CONFIG))
    half = rows["sa_offset_half_width"]
    assert not half.binding and list(half.values) == ["fs_hot"] and half.worst == pytest.approx(12.0)
    assert not half.met and half.error is None
    decks = {deck.cells for deck, at, seed in calls if deck.cells.parent.name == "half_width"}
    assert decks == {tmp_path / "run" / "half_width" / "cells"}
    cell = (tmp_path / "run" / "half_width" / "cells" / "sense_amp.spice").read_text()
    clean = (tmp_path / "run" / "cells" / "sense_amp.spice").read_text()
    assert cell != clean


def test_missing_figure_at_one_corner_fails_naming_the_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(rerun, "simulate", fake_simulate([], missing=("sense_delay_ps", "ss_hot")))
    rows = by_name(rerun.run(SIZES, "case", folder=tmp_path / "run", config=CONFIG))
    delay = rows["sense_delay"]
    assert not delay.met and delay.worst is None and delay.values["ss_hot"] is None
    assert "sa_delay.sense_delay_ps at ss_hot" in delay.error and "not printed" in delay.error
    assert "row sense_delay has no value" in rows["delay_over_limit"].error


def test_one_missing_sample_fails_the_corner(tmp_path, monkeypatch):
    simulate = fake_simulate([])

    def losing(deck, folder, at, seed, post, names):
        values, errors = simulate(deck, folder, at, seed, post, names)
        if seed == 7002 and at.name == "tt" and "offset_mv" in values:
            del values["offset_mv"]
            errors["offset_mv"] = f"no such file in {folder}"
        return values, errors

    monkeypatch.setattr(rerun, "simulate", losing)
    offset = by_name(rerun.run(SIZES, "case", folder=tmp_path / "run", config=CONFIG))["sa_offset_sigma"]
    assert offset.error.startswith("sa_offset.offset_mv at tt") and "sample_7002" in offset.error


def test_corners_replace_each_rows_own(tmp_path, calls):
    rows = by_name(rerun.run(SIZES, "case", folder=tmp_path / "run", config=CONFIG, corners=["tt"]))
    assert list(rows["sense_delay"].values) == ["tt"] and list(rows["read_snm_low_supply"].values) == ["tt"]
    with pytest.raises(RerunError, match="unknown corner nokit"):
        rerun.run(SIZES, "case", folder=tmp_path / "run", config=CONFIG, corners=["nokit"])


def test_folder_of_other_work_is_not_emptied(tmp_path, calls):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "notes.txt").write_text("kept")
    with pytest.raises(RerunError, match="not an earlier re-run"):
        rerun.run(SIZES, "case", folder=tmp_path / "run", config=CONFIG)
    assert (tmp_path / "run" / "notes.txt").read_text() == "kept" and not calls


def test_earlier_rerun_folder_is_emptied(tmp_path, calls):
    rerun.run(SIZES, "case", folder=tmp_path / "run", config=CONFIG)
    stale = tmp_path / "run" / "stale.txt"
    stale.write_text("old")
    rerun.run(SIZES, "case", folder=tmp_path / "run", config=CONFIG)
    assert not stale.exists()


# goals

def test_goal_formula():
    assert rerun.evaluate("spec.a / spec.b - 1", {"a": 82.8, "b": 7.8}) == pytest.approx(82.8 / 7.8 - 1)


@pytest.mark.parametrize("formula, message", [("spec.a / ", "not a formula"), ("__import__('os')", "only spec"),
                                              ("spec.a / spec.c", "row c has no value"), ("spec.a / 0", "division")])
def test_garbled_goal_fails(formula, message):
    with pytest.raises(RerunError, match=message):
        rerun.evaluate(formula, {"a": 1.0})


# optimiser file

def test_optimiser_values_beside_the_rerun(tmp_path, calls):
    rows = by_name(rerun.run(SIZES, "case", CASES / "rerun" / "optimiser_trial_12.json", folder=tmp_path / "run",
                             config=CONFIG))
    assert rows["sense_delay"].optimiser == {"value": 240.5, "corner": "ss_hot"}
    assert rows["sa_offset_sigma"].optimiser is None
    assert "not a constraint of the optimiser" in rows["sa_offset_sigma"].note
    text = rerun.table(rows.values())
    assert "| sense_delay | sa_delay.sense_delay_ps | tt, ss_hot, fs_hot | 240.5 (ss_hot) | 240 ps (ss_hot) |" in text
    assert "| sa_offset_sigma | sa_offset.offset_mv | tt, ss_hot, fs_hot | not a constraint of the optimiser |" in text
    claim = rerun.load_optimiser(CASES / "rerun" / "optimiser_trial_12.json")
    text = rerun.report(list(rows.values()), "case", "samsize rerun", SIZES, 1.0, 2, claim)
    assert "trial 12 of study case (tests/cases/rerun/optimiser_trial_12.json)" in text


@pytest.mark.parametrize("case, message", [
    ("absent.json", "no such optimiser file"),
    ("optimiser_truncated.json", "not readable as JSON"),
    ("optimiser_no_corner.json", "corner None"),
    ("optimiser_value_text.json", "value '240.5'"),
    ("optimiser_value_nan.json", "value nan"),
    ("optimiser_no_trial.json", "trial None"),
    ("optimiser_broken.json", "optimiser_broken.json: every one of the 3 trials of study case is broken: 2 did not "
                              "complete a read or a write, the layout generators refused 1 and 0 failed, so there "
                              "is no trial to re-run"),
    ("optimiser_broken_empty.json", "broken = '' gives no reason"),
])
def test_missing_or_garbled_optimiser_file_fails(case, message):
    with pytest.raises(RerunError, match=message):
        rerun.load_optimiser(CASES / "rerun" / case)


def test_optimiser_row_unknown_to_the_rerun_fails_before_any_run(tmp_path, calls):
    with pytest.raises(RerunError, match="figure sense_dealy is no row"):
        rerun.run(SIZES, "case", CASES / "rerun" / "optimiser_unknown_row.json", folder=tmp_path / "run",
                  config=CONFIG)
    assert not calls and not (tmp_path / "run").exists()


# report

def known_rows():
    offset = Row("sa_offset_sigma", "sa_offset.offset_mv", "mV", None, 10.0, {"tt": 6.0, "fs_hot": 8.0}, 8.0,
                 "fs_hot", True, {"value": 7.5, "corner": "fs_hot"}, samples=40, statistic="sigma",
                 seeds=(7001, 7040), spread={"tt": (0.1, 6.0, 40), "fs_hot": (-0.2, 8.0, 40)})
    delay = Row("sense_delay", "sa_delay.sense_delay_ps", "ps", None, 250.0, {"tt": 373.0, "fs_hot": 484.0}, 484.0,
                "fs_hot", False, note="not a constraint of the optimiser")
    low = Row("read_snm_low_supply", "snm.read_snm_mv", "mV", 120.0, None, {"fs_hot": None}, met=False,
              error="snm.read_snm_mv at fs_hot: None is not a number", at={"vdd": 1.08})
    return [offset, delay, low]


def test_report_table_of_a_known_set():
    assert rerun.table(known_rows()) == "\n".join([
        "| row | figure | corners | optimiser | re-run (worst, corner) | limit | met |",
        "|---|---|---|---|---|---|---|",
        "| sa_offset_sigma | sa_offset.offset_mv | tt, fs_hot | 7.5 (fs_hot) | 8 mV (fs_hot) | at most 10 mV | yes |",
        "| sense_delay | sa_delay.sense_delay_ps | tt, fs_hot | not a constraint of the optimiser | 484 ps (fs_hot) "
        "| at most 250 ps | **no** |",
        "| read_snm_low_supply | snm.read_snm_mv | fs_hot at 1.08 V |  | no value | at least 120 mV | failed |",
    ])
    assert rerun.corner_table(known_rows()) == "\n".join([
        "| row | tt | fs_hot |",
        "|---|---|---|",
        "| sa_offset_sigma | 6 (mean 0.1) | 8 (mean -0.2) |",
        "| sense_delay | 373 | 484 |",
        "| read_snm_low_supply |  | failed |",
    ])


def test_report_says_what_fails():
    half = Row("sa_offset_half_width", "sa_offset.offset_mv", "mV", None, 10.0, {"fs_hot": 12.4}, 12.4, "fs_hot",
               False, binding=False, note="the input pair is at half width")
    text = rerun.report(known_rows() + [half], "case", "samsize rerun sizes.toml --name case", SIZES, 61.4, 2)
    assert "| 12.4 mV (fs_hot) | at most 10 mV | no (informational) |" in text
    assert "- sa_offset_half_width: the input pair is at half width." in text
    assert "- sense_delay:" not in text and "sa_offset_half_width is not met" not in text
    assert text.startswith("# Re-run case\n")
    assert "40 samples on seeds 7001 to 7040" in text and "61 s of wall time on 2 cores" in text
    assert "design/sizes.toml" in text
    assert "- sense_delay is not met: 484 ps (fs_hot) against at most 250 ps." in text
    assert "- read_snm_low_supply has no value: snm.read_snm_mv at fs_hot: None is not a number." in text


def test_summary_names_the_rows_met_and_missed(tmp_path):
    half = Row("sa_offset_half_width", "sa_offset.offset_mv", "mV", None, 10.0, {"fs_hot": 12.4}, 12.4, "fs_hot",
               False, binding=False)
    path = tmp_path / "rerun-case.md"
    assert rerun.summary(known_rows() + [half], "case", path) == (
        "rerun case: met 1 of 3 binding rows (sa_offset_sigma), missed 2 (sense_delay, read_snm_low_supply), "
        f"listed in {path}")
    met = [row for row in known_rows() if row.met]
    assert rerun.summary(met + [half], "case", path) == ("rerun case: met 1 of 1 binding rows (sa_offset_sigma), "
                                                         "missed none")
    assert rerun.summary(known_rows()[1:], "case", path).startswith("rerun case: met 0 of 2 binding rows (none), "
                                                                     "missed 2")


# command line

@pytest.fixture
def reports(tmp_path, monkeypatch):
    monkeypatch.setattr(rerun, "REPORTS", tmp_path)
    monkeypatch.setattr(rerun, "RUNS", tmp_path / "build")
    monkeypatch.setattr(rerun, "CONFIG", CONFIG)
    return tmp_path


def test_command_line_met(reports, calls, capsys, monkeypatch):
    monkeypatch.setattr(rerun, "simulate", fake_simulate([], half_sigma_mv=9.0))
    assert rerun.main([str(SIZES), "--name", "case"]) == 0
    printed = capsys.readouterr().out
    assert "| sense_delay |" in printed
    assert printed.splitlines()[-1].startswith("rerun case: met 5 of 5 binding rows (") and printed.endswith(
        ", missed none\n")
    assert "Every binding row is met." in (reports / "rerun-case.md").read_text()


def test_command_line_unmet_half_width_alone_passes(reports, calls):
    assert rerun.main([str(SIZES), "--name", "case"]) == 0
    assert "no (informational)" in (reports / "rerun-case.md").read_text()


def test_command_line_unmet_row_exits_non_zero(reports, monkeypatch, capsys):
    monkeypatch.setattr(rerun, "simulate", fake_simulate([], delay=dict(DELAY_PS, fs_hot=250.5)))
    assert rerun.main([str(SIZES), "--name", "case"]) == 1
    last = capsys.readouterr().out.splitlines()[-1]
    assert last.endswith(f", missed 2 (sense_delay, delay_over_limit), listed in {reports / 'rerun-case.md'}")
    assert "- sense_delay is not met: 250.5 ps (fs_hot)" in (reports / "rerun-case.md").read_text()


def test_command_line_failed_run_exits_non_zero(reports, monkeypatch):
    monkeypatch.setattr(rerun, "simulate", fake_simulate([], missing=("read_snm_mv", "fs_hot")))
    assert rerun.main([str(SIZES), "--name", "case"]) == 1


def test_command_line_garbled_optimiser_exits_with_error(reports, calls, capsys):
    code = rerun.main([str(SIZES), "--name", "case", "--optimiser", str(CASES / "rerun" / "optimiser_truncated.json")])
    assert code == 2 and "not readable as JSON" in capsys.readouterr().err and not calls


def test_name_with_a_path_fails(reports, calls, capsys):
    assert rerun.main([str(SIZES), "--name", "../elsewhere"]) == 2
    assert capsys.readouterr().err.startswith("samsize: name '../elsewhere' must be a word")


def test_study_without_a_working_trial_is_refused(reports, calls, capsys):
    code = rerun.main([str(SIZES), "--name", "case", "--optimiser", str(CASES / "rerun" / "optimiser_broken.json")])
    error = capsys.readouterr().err
    assert code == 2 and error.startswith("samsize: ") and "so there is no trial to re-run" in error
    assert not calls and not (reports / "rerun-case.md").exists()


def test_default_workers_are_the_cores_it_may_use(reports, monkeypatch, capsys):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {6, 7})
    used = []
    monkeypatch.setattr(rerun.sim, "parallel", lambda jobs, workers: used.append(workers) or [job() for job in jobs])
    monkeypatch.setattr(rerun, "simulate", fake_simulate([], half_sigma_mv=9.0))
    assert rerun.main([str(SIZES), "--name", "case"]) == 0
    assert set(used) == {2} and "on 2 cores" in (reports / "rerun-case.md").read_text()
    assert rerun.main([str(SIZES), "--name", "case", "--workers", "3"]) == 0
    assert set(used[2:]) == {3} and "on 2 cores" in (reports / "rerun-case.md").read_text()


def test_default_folders_leave_the_tracked_tree_alone(clone, status, monkeypatch, calls, capsys):
    monkeypatch.setattr(rerun, "CONFIG", CONFIG)
    before = status(clone)
    assert rerun.main([str(clone / "design" / "sizes.toml"), "--name", "case", "--root", str(clone)]) == 0
    assert status(clone) == before
    assert (clone / "build" / "reports" / "rerun-case.md").is_file()
    assert (clone / "build" / "rerun" / "case" / "benches" / "sa_delay.sp").is_file()


# progress

def test_progress_line_as_each_bench_and_condition_finishes(tmp_path, calls):
    lines = []
    rerun.run(SIZES, "case", folder=tmp_path / "run", config=CONFIG, out=lines.append)
    groups = ["sa_offset tt", "sa_offset ss_hot", "sa_offset fs_hot", "sa_delay tt", "sa_delay ss_hot",
              "sa_delay fs_hot", "snm tt", "snm ss_hot", "snm fs_hot", "snm fs_hot_vdd1.08", "half_width fs_hot"]
    assert [line.rsplit(",", 1)[1] for line in lines] == [f" {count} of 11" for count in range(1, 12)]
    assert sorted(line.split(",")[0] for line in lines) == sorted(f"rerun: {group}" for group in groups)
    assert lines[-1] == "rerun: half_width fs_hot, 11 of 11"
    assert len(calls) == 3 * 3 + 3 + 3 * 3 + 3 + 3


def test_progress_counts_a_half_width_row_that_is_not_run(tmp_path, monkeypatch):
    monkeypatch.setattr(rerun, "simulate", fake_simulate([], missing=("offset_mv", "ss_hot")))
    lines = []
    rows = by_name(rerun.run(SIZES, "case", folder=tmp_path / "run", config=CONFIG, out=lines.append))
    assert rows["sa_offset_half_width"].error and lines[-1] == "rerun: half_width not run, 11 of 11"


# own vectors of the pattern bench

def test_own_vectors_set_the_pattern_row(tmp_path, calls):
    config = tmp_path / "slice.toml"
    config.write_text(CONFIG.read_text() + '\n[[bench]]\nname = "pattern"\ndeck = "build/benches/pattern.sp"\n\n'
                      '[[spec]]\nname = "pattern"\nfigure = "pattern.words_correct"\nmin = 32\n')
    assert by_name(rerun.run(SIZES, "case", folder=tmp_path / "run", config=config,
                             out=lambda line: None))["pattern"].minimum == 32
    vectors = tmp_path / "mine.vec"
    vectors.write_text("0 write 7 3 1\n1 write 0 0 0\n2 read 7 3 1\n3 read 0 0 0\n4 read 7 3 1\n")
    rows = by_name(rerun.run(SIZES, "case", folder=tmp_path / "run", config=config, vectors=vectors,
                             out=lambda line: None))
    row = rows["pattern"]
    assert row.minimum == 3 and str(vectors) in row.note
    assert "compose steps values 2 3 4\n" in (tmp_path / "run" / "benches" / "pattern.sp").read_text()


def test_bad_vector_file_fails_before_any_run(tmp_path, calls):
    with pytest.raises(rerun.pattern.PatternError, match="pattern_short_line.vec, line 3: 4 fields"):
        rerun.run(SIZES, "case", folder=tmp_path / "run", config=CONFIG, vectors=CASES / "pattern_short_line.vec")
    assert not calls and not (tmp_path / "run").exists()


# one run's figures, from recorded logs

def recorded(log, curves=None):
    def run(deck, folder, at, mismatch=False, seed=None, figures=()):
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / "rerun" / log, folder / "ngspice.out")
        if curves:
            shutil.copytree(CASES / curves, folder, dirs_exist_ok=True)
        return {}
    return run


def test_figures_from_a_recorded_log(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "run", recorded("sa_delay_ss_hot.out"))
    values, errors = rerun.simulate(tmp_path / "sa_delay.sp", tmp_path / "run", sim.as_corner("ss_hot"), None, None,
                                    ["kickback_mv", "sense_delay_ps"])
    assert values == {"kickback_mv": 180.752, "sense_delay_ps": 501.6547} and not errors


def test_figure_missing_from_a_recorded_log(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "run", recorded("sa_delay_no_decision.out"))
    values, errors = rerun.simulate(tmp_path / "sa_delay.sp", tmp_path / "run", sim.as_corner("ss_hot"), None, None,
                                    ["sense_delay_ps"])
    assert not values and "sense_delay_ps not printed" in errors["sense_delay_ps"]


def test_post_step_on_recorded_curves(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "run", recorded("sa_delay_no_decision.out", "snm_tt"))
    values, errors = rerun.simulate(tmp_path / "snm.sp", tmp_path / "run", sim.as_corner("tt"), 7001,
                                    measure.snm_folder, ["read_snm_mv"])
    assert values["read_snm_mv"] == pytest.approx(256.003, abs=0.01) and not errors


def test_failing_post_step_is_named(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "run", recorded("sa_delay_no_decision.out"))
    values, errors = rerun.simulate(tmp_path / "snm.sp", tmp_path / "run", sim.as_corner("tt"), 7001,
                                    measure.snm_folder, ["read_snm_mv"])
    assert not values and "post step" in errors["read_snm_mv"] and "snm_read_q.txt" in errors["read_snm_mv"]


def test_failed_process_fails_every_figure(tmp_path, monkeypatch):
    def broken(deck, folder, *args, **kwargs):
        raise sim.SimError(f"ngspice failed in {folder}: timestep too small")
    monkeypatch.setattr(sim, "run", broken)
    values, errors = rerun.simulate(tmp_path / "read.sp", tmp_path / "run", sim.as_corner("tt"), None, None,
                                    ["access_ps", "bl_diff_mv"])
    assert not values and set(errors) == {"access_ps", "bl_diff_mv"}
    assert all("timestep too small" in error for error in errors.values())


# interrupt

def listed(path):
    return [int(word) for word in path.read_text().split()] if path.exists() else []


def alive(pid):
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
    except FileNotFoundError:
        return False
    return stat.rsplit(")", 1)[1].split()[0] != "Z"


def wait_for(condition):
    for _ in range(2400):
        if condition():
            return True
        time.sleep(0.025)
    return False


def stand_in(tmp_path, monkeypatch=None):
    """The environment that puts the stand-in ngspice first on PATH, and the file of its process ids."""
    pids = tmp_path / "stand_in.pids"
    environment = {"PATH": f"{STAND_IN.parent}{os.pathsep}{os.environ['PATH']}", "STAND_IN_PIDS": str(pids)}
    for key, value in (environment.items() if monkeypatch else ()):
        monkeypatch.setenv(key, value)
    return dict(os.environ, **environment), pids


def interrupt(command, cwd, tmp_path, running, cores=None, number=signal.SIGINT):
    """Run a command with the stand-in ngspice, send it SIGINT (or the signal given) once that many stand-ins wait,
    and return its exit code, its error output, every stand-in it started and those still alive when it ended."""
    environment, pids = stand_in(tmp_path)

    def begin():
        # a shell's background job ignores SIGINT, and the command would inherit that
        signal.signal(signal.SIGINT, signal.SIG_DFL)
        if cores:
            os.sched_setaffinity(0, cores)

    child = subprocess.Popen(command, cwd=cwd, env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                             text=True, preexec_fn=begin)
    try:
        waiting = wait_for(lambda: child.poll() is not None or len(listed(pids)) >= running)
        assert waiting and child.poll() is None, f"no {running} stand-ins started: {child.stderr.read()}"
        child.send_signal(number)
        # the time-out only guards the test against a hang; the counts below decide it
        _, error = child.communicate(timeout=120)
        return child.returncode, error, listed(pids), [pid for pid in listed(pids) if alive(pid)]
    finally:
        if child.poll() is None:
            child.kill()
            child.wait()
        for pid in listed(pids):
            if alive(pid):
                os.kill(pid, signal.SIGKILL)


def test_interrupted_rerun_kills_its_ngspice_and_writes_no_report(tmp_path):
    command = [sys.executable, "-m", "samsize.rerun", str(SIZES), "--name", "stopped", "--workers", "2",
               "--folder", str(tmp_path / "run"), "--runs", str(tmp_path / "reports"), "--root", str(ROOT)]
    code, error, started, left = interrupt(command, ROOT, tmp_path, 2)
    assert code == 130 and error == "samsize: interrupted\n"
    assert len(started) == 2 and not left
    assert not (tmp_path / "reports").exists()


def test_terminated_rerun_kills_its_ngspice_and_writes_no_report(tmp_path):
    command = [sys.executable, "-m", "samsize.rerun", str(SIZES), "--name", "stopped", "--workers", "2",
               "--folder", str(tmp_path / "run"), "--runs", str(tmp_path / "reports"), "--root", str(ROOT)]
    code, error, started, left = interrupt(command, ROOT, tmp_path, 2, number=signal.SIGTERM)
    assert code == 143 and error == "samsize: terminated\n"
    assert len(started) == 2 and not left
    assert not (tmp_path / "reports").exists()


@pytest.fixture
def sigint(monkeypatch):
    """SIGINT raises KeyboardInterrupt in this process, and the stop of an interrupt is undone afterwards."""
    monkeypatch.setattr(sim, "_stopped", False)
    previous = signal.signal(signal.SIGINT, signal.default_int_handler)
    yield
    signal.signal(signal.SIGINT, previous)


def test_interrupt_drops_the_queued_jobs_of_a_pool(sigint, tmp_path, monkeypatch):
    ran, pools = [], []

    class Pool(sim.ThreadPoolExecutor):
        def __init__(self, max_workers):
            pools.append(self)
            super().__init__(max_workers=max_workers)

    # the signal waits until both other jobs are queued, so that it meets the pool waiting for the first
    def first():
        wait_for(lambda: pools[0]._work_queue.qsize() == 2)
        os.kill(os.getpid(), signal.SIGINT)
        wait_for(lambda: sim._stopped)
        ran.append("first")

    monkeypatch.setattr(sim, "ThreadPoolExecutor", Pool)
    with pytest.raises(KeyboardInterrupt):
        sim.parallel([first, lambda: ran.append("second"), lambda: ran.append("third")], 1)
    assert ran == ["first"]
    (tmp_path / "run.sp").write_text("* never run\n")
    with pytest.raises(sim.SimError, match="ngspice not started in .*, because the run was interrupted"):
        sim.launch(tmp_path / "run.sp")


def test_interrupt_kills_the_ngspice_that_the_main_thread_waits_for(sigint, tmp_path, monkeypatch):
    _, pids = stand_in(tmp_path, monkeypatch)
    (tmp_path / "run.sp").write_text("* held by the stand-in\n")

    def signal_once_started():
        if wait_for(lambda: listed(pids)):
            os.kill(os.getpid(), signal.SIGINT)

    threading.Thread(target=signal_once_started, daemon=True).start()
    try:
        with pytest.raises(KeyboardInterrupt):
            sim.launch(tmp_path / "run.sp")
        assert len(listed(pids)) == 1 and not alive(listed(pids)[0]) and not sim._running
    finally:
        for pid in listed(pids):
            if alive(pid):
                os.kill(pid, signal.SIGKILL)

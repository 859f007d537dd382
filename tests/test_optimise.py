import copy
import json
import os
import shutil
import signal
import sqlite3
import subprocess
import sys
import time
import tomllib
import types
from pathlib import Path

import pytest

from samsize import measure, netlist, optimise, rerun, sim, sizes
from samsize.optimise import OptimiseError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "optimise"


def config(**changes):
    found = optimise.load_config(CASES / "optimise.toml")
    for dotted, value in changes.items():
        section, key = dotted.split("__")
        found[section][key] = value
    return found


def start():
    return tomllib.loads((CASES / "start.toml").read_text())


def test_space_has_every_device_on_its_grid():
    knobs = {item.name: item for item in optimise.space(start(), config())}
    assert knobs["bitcell.pass_gate_w"].step == pytest.approx(0.01)
    assert knobs["sense_amp.input_w"].step == pytest.approx(0.04)
    assert knobs["timing.t_sae_ps"].value(knobs["timing.t_sae_ps"].low) == 50
    assert knobs["precharge.pull_up_l"].low == knobs["precharge.pull_up_l"].high


def test_missing_bound_names_its_key():
    data = start()
    del data["bounds"]["column_mux"]["pmos_w"]
    with pytest.raises(OptimiseError, match="column_mux.pmos_w"):
        optimise.space(data, config())


def test_bound_off_the_grid_names_its_key():
    data = start()
    data["bounds"]["bitcell"]["pass_gate_w"] = [0.155, 0.5]
    with pytest.raises(OptimiseError, match="bitcell.pass_gate_w bound 0.155 is off its grid"):
        optimise.space(data, config())


def test_input_pair_bound_off_its_coarser_grid_fails():
    data = start()
    data["bounds"]["sense_amp"]["input_w"] = [1.02, 12]
    with pytest.raises(OptimiseError, match="sense_amp.input_w"):
        optimise.space(data, config())


def test_empty_search_space_names_its_key():
    with pytest.raises(OptimiseError, match="bitcell.pull_up_w has an empty search space"):
        optimise.space(start(), config(), drawable={("bitcell", "pull_up_w"): (0.31, 0.40)})


def test_drawable_bounds_clip_the_search():
    knobs = {item.name: item for item in optimise.space(start(), config(),
                                                          drawable={("bitcell", "pass_gate_w"): (0.2, 0.45)})}
    item = knobs["bitcell.pass_gate_w"]
    assert (item.value(item.low), item.value(item.high)) == (0.2, 0.45)


def test_configuration_without_an_area_reason_fails(tmp_path):
    text = (CASES / "optimise.toml").read_text().replace('reason = "the', 'unused = "the')
    path = tmp_path / "optimise.toml"
    path.write_text(text)
    with pytest.raises(OptimiseError, match="area.reason"):
        optimise.load_config(path)


def test_configuration_with_seconds_for_a_count_fails(tmp_path):
    text = (CASES / "optimise.toml").read_text().replace("trials = 3", "trials = 2.5")
    path = tmp_path / "optimise.toml"
    path.write_text(text)
    with pytest.raises(OptimiseError, match="study.trials"):
        optimise.load_config(path)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(OptimiseError, match="no such configuration"):
        optimise.load_config(tmp_path / "none.toml")


def simulated(access=None, **changes):
    figures = {
        "access_ps": {"tt": 412.0, "ss_hot": 554.0},
        "bl_diff_mv": {"tt": 120.0, "ss_hot": 82.8},
        "write_ps": {"tt": 153.0, "ss_hot": 217.0},
        "sense_delay_ps": {"tt": 150.0, "ss_hot": 190.0},
        "offset_estimate_mv": {"tt": 6.0, "ss_hot": 7.0},
    }
    if access is not None:
        figures["access_ps"] = access
    figures.update(changes)
    result = optimise.Result({}, figures, {"tt": 190.0, "ss_hot": 185.0})
    result.area = {"total": 100.0}
    return result


FIT = {"tt": {"nominal": 190.0, "shift": 8.0, "sigma": 10.0}, "ss_hot": {"nominal": 185.0, "shift": 7.0, "sigma": 9.0}}


def test_reduction_takes_the_worst_corner_of_each_figure():
    objective, constraints, worst = optimise.reduce(simulated(), config(), FIT, 3000)
    assert objective == 554.0
    assert worst["bl_diff_mv"] == (82.8, "ss_hot")
    assert worst["read_snm_signed_mv"] == (pytest.approx(151.0), "ss_hot")
    assert constraints["sense_delay"] == pytest.approx(-0.05)
    assert constraints["bl_diff"] == pytest.approx((65 - 82.8) / 65)
    assert constraints["area"] == pytest.approx(100.0 / 120.0 - 1)


@pytest.mark.parametrize("value", [0.0, -1.0])
def test_reduction_refuses_a_delay_at_or_below_zero(value):
    with pytest.raises(measure.MeasureError, match="access_ps at tt"):
        optimise.reduce(simulated(access={"tt": value, "ss_hot": 554.0}), config(), FIT, 3000)


def test_reduction_refuses_a_wrong_sign_differential():
    with pytest.raises(measure.MeasureError, match="bl_diff_mv at ss_hot"):
        optimise.reduce(simulated(bl_diff_mv={"tt": 120.0, "ss_hot": -4.0}), config(), FIT, 3000)


def test_reduction_refuses_a_delay_past_the_cycle():
    with pytest.raises(measure.MeasureError, match="write_ps at ss_hot"):
        optimise.reduce(simulated(write_ps={"tt": 150.0, "ss_hot": 3000.0}), config(), FIT, 3000)


def test_physical_failure_is_infeasible_with_the_penalty():
    result = simulated()
    result.physical.append("DOUT did not end at the data read")
    objective, constraints, _ = optimise.reduce(result, config(), FIT, 3000)
    assert objective == 3000.0
    assert constraints["works"] == optimise.BROKEN


def test_broken_candidate_ranks_below_every_working_one(fake, monkeypatch):
    def mixed(candidates, *args):
        results = fake_evaluate(candidates, *args)
        results[0].physical.append("DOUT did not end at the data read")
        # the working ones decide 100 ps inside the design's cycle, as slowly as a working candidate can
        cycle = sizes.load(ROOT / "design" / "sizes.toml")["timing"]["cycle_ps"]
        for result in results[1:]:
            result.figures["sense_delay_ps"] = {corner: cycle - 100.0 for corner in result.figures["sense_delay_ps"]}
        return results
    monkeypatch.setattr(optimise, "evaluate", mixed)
    study = run_fake(fake / "study", 2)
    assert optimise.least_violation(study).number == 1


def test_offset_target_tightens_with_the_confirmed_ratio():
    loose = optimise.reduce(simulated(), config(), FIT, 3000)[1]["offset"]
    tight = optimise.reduce(simulated(), config(offset__estimate_ratio=1.2), FIT, 3000)[1]["offset"]
    assert tight > loose
    assert optimise.reduce(simulated(), config(offset__estimate_ratio=0.8), FIT, 3000)[1]["offset"] == loose


def outcome(lines):
    return sim.Outcome({}, {}, None, lines)


def test_failing_candidate_keeps_the_others_figures(monkeypatch):
    monkeypatch.setattr(optimise.offset, "pair_sigma_mv", lambda sized, pair, coefficients: 1.0)
    good = ["dout_ok = 1", "access_ps = 410", "bl_diff_mv = 90"]
    bad = ["Error: no such vector split", "dout_ok = 1"]
    found = {("read", "tt"): ([outcome(good), outcome(bad)], None),
             ("write", "tt"): ([outcome(["write_ps = 150"]), outcome(["write_ps = 160"])], None),
             ("sa_delay", "tt"): ([outcome(["dout_ok = 1", "sense_delay_ps = 180"]),
                                   outcome(["dout_ok = 1", "sense_delay_ps = 181"])], None)}
    for index in range(2):
        found.update({("offset", "tt", index, pair): (1.0, None) for pair in (None, *optimise.offset.PAIRS)})
    results = [optimise.Result({}), optimise.Result({})]
    for index, result in enumerate(results):
        optimise.collect(result, index, found, [sim.as_corner("tt")], [], Path("unused"), {})
    assert results[0].error is None and results[0].figures["access_ps"] == {"tt": 410.0}
    assert "ngspice error" in results[1].error and "no such vector" in results[1].error
    assert results[1].figures["write_ps"] == {"tt": 160.0}


def test_missing_offset_run_is_an_error(monkeypatch):
    monkeypatch.setattr(optimise.offset, "pair_sigma_mv", lambda sized, pair, coefficients: 1.0)
    result = optimise.Result({})
    optimise.collect(result, 0, {}, [], [], Path("unused"), {})
    assert result.error is None
    optimise.collect(result, 0, {("read", "tt"): ([outcome(["dout_ok = 1", "access_ps = 1", "bl_diff_mv = 1"])],
                                                  None)}, [], [], Path("unused"), {})
    found = {("offset", "tt", 0, None): (1.0, None)}
    for bench in ("read", "write", "sa_delay"):
        found[(bench, "tt")] = ([outcome(["dout_ok = 1", "access_ps = 1", "bl_diff_mv = 1", "write_ps = 1",
                                          "sense_delay_ps = 1"])], None)
    optimise.collect(result, 0, found, [sim.as_corner("tt")], [], Path("unused"), {})
    assert "no offset run of input" in result.error


@pytest.mark.parametrize("problem, physical", [
    (optimise.offset.OffsetError("trials.txt: DOUT never flips in its range, up to 100.0 mV"), True),
    (optimise.offset.OffsetError("trials.txt: DOUT is at 1.200 V before the trial at -100.000 mV, not held low"), True),
    (optimise.offset.OffsetError("trials.txt:3: not a row of numbers: 0.1 x"), False),
    (sim.SimError("ngspice failed in run: timestep too small"), False),
])
def test_offset_search_failures_are_sorted(monkeypatch, problem, physical):
    monkeypatch.setattr(optimise.offset, "pair_sigma_mv", lambda sized, pair, coefficients: 1.0)
    found = {("offset", "tt", 0, pair): (1.0, None) for pair in (None, *optimise.offset.PAIRS)}
    found[("offset", "tt", 0, "latch_pmos")] = (None, problem)
    result = optimise.Result({})
    corner = sim.as_corner("tt")
    for bench in ("read", "write", "sa_delay"):
        found[(bench, "tt")] = ([outcome(["dout_ok = 1", "access_ps = 1", "bl_diff_mv = 1", "write_ps = 1",
                                          "sense_delay_ps = 1"])], None)
    optimise.collect(result, 0, found, [corner], [], Path("unused"), {})
    assert bool(result.physical) == physical and (result.error is None) == physical


def test_dout_that_never_moves_is_a_physical_failure():
    lines = ["read: DOUT is at 1.19 V after the read of 0", "dout_ok = 0", "bl_diff_mv = 30"]
    values, physical, error = optimise.read_outcome(outcome(lines), "candidate 0")
    assert physical.startswith("read: DOUT is at 1.19 V") and error is None and values == {}


def test_cell_that_never_flips_is_a_physical_failure():
    lines = ["write: Q and QB of cell 5,2 are at 0.01 V and 1.2 V after the write of 1"]
    values, physical, error = optimise.bench_outcome("write", outcome(lines), "write_ps", "candidate 0")
    assert "after the write of 1" in physical and error is None


def test_read_with_its_mux_leg_on_is_a_physical_failure():
    lines = ["read: the mux leg of column 2 is on when SAE reaches half in the read of 1, COL2 at 0.45 V and its "
             "inverse at -0.1 V", "dout_ok = 1"]
    values, physical, error = optimise.read_outcome(outcome(lines), "candidate 0")
    assert physical.startswith("read: the mux leg of column 2 is on") and error is None and values == {}


def test_read_without_figures_or_a_report_is_an_error():
    values, physical, error = optimise.read_outcome(outcome(["dout_ok = 1", "bl_diff_mv = 60"]), "candidate 0")
    assert physical is None and "access_ps" in error


def test_flip_after_the_wordline_falls_is_a_physical_failure():
    lines = ["write: cell 5,2 flips at 5.712 ns, after WL5 falls through half at 5.71 ns, in the write of 0"]
    values, physical, error = optimise.bench_outcome("write", outcome(lines), "write_ps", "candidate 0")
    assert "after WL5 falls" in physical and error is None


def test_amplifier_that_never_decides_is_a_physical_failure():
    lines = ["sa_delay: DOUT is at 1.2 V and 1.19 V after the rising and falling reads", "dout_ok = 0"]
    values, physical, error = optimise.read_outcome(outcome(lines), "candidate 0", "sa_delay", ["sense_delay_ps"])
    assert "after the rising and falling reads" in physical and error is None


def test_missing_figure_without_a_failure_report_is_an_error():
    values, physical, error = optimise.bench_outcome("write", outcome(["nothing"]), "write_ps", "candidate 0")
    assert physical is None and "not printed" in error


def test_coarse_step_is_rendered_into_the_transient(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n{{ run.header() }}\n{% call run.control() %}\ntran 2p 9000p 0 {{ run.step('1.97p') }}\n"
                    "{% endcall %}\n")
    assert "tran 2p 9000p 0 1.97p" in netlist.Deck.of_file(deck).text()
    coarse = netlist.Deck.of_file(deck).with_step(4.97)
    assert "tran 2p 9000p 0 4.97p" in coarse.text(coarse.run())
    deck.write_text("* deck\n{{ run.header() }}\n{% call run.control() %}\nop\n{% endcall %}\n")
    with pytest.raises(netlist.RenderError, match="no transient takes the step limit"):
        netlist.Deck.of_file(deck).text(netlist.Run(step_ps=4.97))


# studies with the simulation replaced, so that the bookkeeping runs in a moment

class FakeArea:
    class GeometryError(ValueError):
        pass

    @staticmethod
    def drawable_bounds():
        return {}

    @classmethod
    def slice_area_um2(cls, sized):
        if sized["bitcell"]["pass_gate_w"] > 0.48:
            raise cls.GeometryError("bitcell.pass_gate_w is past what the generator draws")
        return {"total": 90.0 + 10 * sized["bitcell"]["pull_down_w"], "parts": {}, "estimated": []}


def fake_evaluate(candidates, corners, folder, config, coefficients, workers):
    results = []
    for sized in candidates:
        result = simulated(access={corner: 300 + 100 * sized["sense_amp"]["tail_w"] for corner in corners})
        for figure in result.figures:
            result.figures[figure] = {corner: list(result.figures[figure].values())[0] for corner in corners}
        result.sized, result.snm = sized, {corner: 190.0 for corner in corners}
        if sized["bitcell"]["pull_up_w"] > 0.28:
            result.error = "ngspice error in candidate 0 of read at tt: timestep too small"
        results.append(result)
    return results


@pytest.fixture
def fake(monkeypatch, tmp_path):
    monkeypatch.setattr(optimise, "layout_area", lambda: FakeArea)
    monkeypatch.setattr(optimise, "evaluate", fake_evaluate)
    monkeypatch.setattr(optimise, "fit_snm", lambda sized, corners, folder, config, workers: {
        corner: {"nominal": 190.0, "shift": 8.0, "sigma": 10.0} for corner in corners})
    monkeypatch.setattr(optimise.offset, "coefficients", lambda: {})
    return tmp_path


def run_fake(folder, trials, resume=False, seed=5):
    study, setup = optimise.optimise("fake", trials, seed, resume=resume, corners=["tt"], workers=1,
                                     config_path=CASES / "optimise.toml", start_path=CASES / "start.toml",
                                     folder=folder, batch=2, out=lambda line: None)
    assert setup.folder == folder and setup.workers == 1
    return study


def test_first_trial_is_the_start_point(fake):
    study = run_fake(fake / "study", 2)
    first = study.trials[0]
    assert first.user_attrs["sizes"]["sense_amp"]["tail_w"] == start()["sense_amp"]["tail_w"]
    assert first.user_attrs["sizes"]["timing"]["t_sae_ps"] == start()["timing"]["t_sae_ps"]
    design = tomllib.loads((ROOT / "design" / "sizes.toml").read_text())
    second = study.trials[1].user_attrs["sizes"]
    assert second["sense_amp"]["latch_tail_w"] == design["sense_amp"]["latch_tail_w"]
    assert second["timing"]["t_sae_ps"] == design["timing"]["t_sae_ps"]


def test_resumed_study_continues_from_its_last_trial(fake):
    folder = fake / "study"
    first = run_fake(folder, 3)
    before = [(trial.number, trial.params) for trial in first.trials]
    with pytest.raises(OptimiseError, match="--resume"):
        run_fake(folder, 5)
    again = run_fake(folder, 5, resume=True)
    assert [(trial.number, trial.params) for trial in again.trials][:3] == before
    assert len(optimise.finished(again)) == 5
    assert (folder / "study.db").is_file()


def test_resume_with_another_seed_fails(fake):
    run_fake(fake / "study", 2)
    with pytest.raises(OptimiseError, match="seed"):
        run_fake(fake / "study", 4, resume=True, seed=6)


def test_failed_simulation_is_recorded_as_failed(fake, monkeypatch):
    def failing(candidates, *args):
        results = fake_evaluate(candidates, *args)
        results[-1].error = "ngspice error in candidate 1 of write at tt: timestep too small"
        return results
    monkeypatch.setattr(optimise, "evaluate", failing)
    study = run_fake(fake / "study", 2)
    failed = [trial for trial in study.trials if trial.state.name == "FAIL"]
    assert len(failed) == 1 and "timestep too small" in failed[0].user_attrs["failure"]
    assert study.trials[0].state.name == "COMPLETE"


def test_interrupted_trial_is_closed_as_failed_on_resume(fake):
    folder = fake / "study"
    study = run_fake(folder, 2)
    study.ask()
    again = run_fake(folder, 4, resume=True)
    closed = again.trials[2]
    assert closed.state.name == "FAIL" and closed.user_attrs["failure"].startswith("interrupted")


def test_refused_geometry_is_an_infeasible_trial(fake, monkeypatch):
    monkeypatch.setattr(FakeArea, "slice_area_um2", classmethod(
        lambda cls, sized: (_ for _ in ()).throw(cls.GeometryError("sense_amp.input_w refused"))))
    study = run_fake(fake / "study", 2)
    assert all(trial.user_attrs["refused"] == "sense_amp.input_w refused" for trial in study.trials)
    assert optimise.best_feasible(study) is None


def test_confirmation_adopts_only_a_measured_sigma_within_its_bound(fake, monkeypatch):
    study = run_fake(fake / "study", 2)
    draws = {0: [-8.4, 0.0, 8.4], 1: [-9.0, 0.0, 9.0]}
    calls = []

    def monte_carlo(sized, corner, seeds, folder, workers):
        calls.append((corner, list(seeds)))
        return draws[len(calls) - 1]
    monkeypatch.setattr(optimise.offset, "monte_carlo", monte_carlo)
    setup = optimise.prepare(CASES / "optimise.toml", CASES / "start.toml", optimise.DESIGN, ["tt"], 1,
                             fake / "study")
    setup.config["confirm"]["candidates"] = 2
    rows = optimise.confirm(study, setup, out=lambda line: None)
    assert [row["adopted"] for row in rows] == [True, False]
    assert rows[0]["ratio"] == pytest.approx(8.4 / 6.0)
    assert calls[0] == ("tt", [9001, 9002, 9003, 9004])
    assert optimise.adopted(rows) == rows[0]["trial"]
    assert optimise.adopted(list(reversed(rows))) == rows[0]["trial"]
    assert optimise.adopted([{**rows[0], "adopted": False}]) is None


def test_report_of_an_adopted_trial_beside_the_random_sampler(fake):
    study = run_fake(fake / "study", 2)
    other, _ = optimise.optimise("fake-random", 2, 5, "random", corners=["tt"], workers=1,
                                 config_path=CASES / "optimise.toml", start_path=CASES / "start.toml",
                                 folder=fake / "random", batch=2, out=lambda line: None)
    setup = optimise.prepare(CASES / "optimise.toml", CASES / "start.toml", optimise.DESIGN, ["tt"], 1,
                             fake / "study")
    best = optimise.best_feasible(study)
    rows = [{"trial": best.number, "corner": "tt", "estimate": 6.0, "measured": 7.2, "ratio": 1.2,
             "adopted": True}]
    text = optimise.report("fake", "samsize optimise", 5, 2, 60.0, 1, study, setup, rows, other, best.number)
    assert f"Trial {best.number} is adopted" in text
    assert "| 1.200 | yes |" in text
    assert "random over TPE: 1.000" in text
    path = optimise.write_choice(study, setup, best, "fake", fake / "study")
    assert "trial" in path.read_text() and (fake / "study" / "chosen.json").is_file()


def test_start_sizes_are_those_of_the_first_trial(fake):
    study = run_fake(fake / "study", 2)
    setup = optimise.prepare(CASES / "optimise.toml", CASES / "start.toml", optimise.DESIGN, ["tt"], 1,
                             fake / "study")
    assert optimise.suggest_start(setup) == optimise.merged(setup.base, study.trials[0].user_attrs["sizes"])
    del setup.start["sense_amp"]["tail_w"]
    with pytest.raises(OptimiseError, match="no sense_amp.tail_w"):
        optimise.suggest_start(setup)


# the command, with the simulation replaced

def command(fake, *words):
    return optimise.main(["--trials", "2", "--batch", "2", "--seed", "5", "--name", "fake", "--corners", "tt",
                          "--config", str(CASES / "optimise.toml"), "--start", str(CASES / "start.toml"),
                          "--studies", str(fake / "studies"), "--runs", str(fake / "reports"), "--root", str(ROOT),
                          *words])


@pytest.fixture
def two_cores(fake, monkeypatch):
    """The process may use two of the machine's cores, as under taskset -c 6,7."""
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {6, 7})
    monkeypatch.setattr(optimise.offset, "monte_carlo", lambda sized, corner, seeds, folder, workers: [-8.0, 0, 8.0])
    return fake


def test_command_runs_on_the_cores_it_may_use_and_prepares_once(two_cores, monkeypatch, capsys):
    workers, prepared = [], []
    monkeypatch.setattr(optimise, "evaluate", lambda candidates, corners, folder, config, coefficients, count: (
        workers.append(count) or fake_evaluate(candidates, corners, folder, config, coefficients, count)))
    prepare = optimise.prepare
    monkeypatch.setattr(optimise, "prepare", lambda *args: prepared.append(args) or prepare(*args))
    assert command(two_cores) == 0
    assert workers == [2] and len(prepared) == 1
    text = (two_cores / "reports" / "optimise-fake.md").read_text()
    assert "in batches of 2 on 2 cores" in text
    best = (two_cores / "studies" / "fake" / "best.toml").read_text()
    assert f"({two_cores / 'reports' / 'optimise-fake.md'})" in best
    assert (two_cores / "reports" / "optimise-fake.png").stat().st_size > 1000


def test_more_workers_than_cores_report_the_cores(two_cores):
    assert command(two_cores, "--workers", "3") == 0
    assert "on 2 cores" in (two_cores / "reports" / "optimise-fake.md").read_text()


def test_parallel_pool_defaults_to_the_cores_it_may_use(monkeypatch):
    pools = []

    class Pool(sim.ThreadPoolExecutor):
        def __init__(self, max_workers):
            pools.append(max_workers)
            super().__init__(max_workers=max_workers)

    monkeypatch.setattr(sim, "ThreadPoolExecutor", Pool)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {6, 7})
    assert sim.parallel([lambda: 1, lambda: 2, lambda: 3]) == [1, 2, 3]
    assert sim.parallel([lambda: 1], 5) == [1]
    assert pools == [2, 5]


@pytest.mark.parametrize("attributes, state, expected", [
    ({"physical": ["read: DOUT is at 1.19 V after the read of 0"]}, "COMPLETE", True),
    ({"refused": "sense_amp.input_w refused"}, "COMPLETE", True),
    ({"failure": "timestep too small"}, "FAIL", True),
    ({"physical": [], "constraints": [0.0, 0.2]}, "COMPLETE", False),
])
def test_broken_trials(attributes, state, expected):
    optuna = optimise.quiet_optuna()
    trial = types.SimpleNamespace(user_attrs=attributes, state=getattr(optuna.trial.TrialState, state))
    assert optimise.broken(trial) is expected


def test_study_of_broken_trials_is_refused_by_the_rerun(two_cores, monkeypatch, capsys):
    def wrecked(candidates, *args):
        results = fake_evaluate(candidates, *args)
        results[0].physical.append("read: DOUT is at 1.19 V after the read of 0")
        results[1].error = "ngspice error in candidate 1 of write at tt: timestep too small"
        return results
    monkeypatch.setattr(optimise, "evaluate", wrecked)
    study = two_cores / "studies" / "fake"
    study.mkdir(parents=True)
    (study / "best.toml").write_text("stale")
    assert command(two_cores) == 0
    reason = ("every one of the 2 trials of study fake is broken: 1 did not complete a read or a write, the layout "
              "generators refused 0 and 1 failed")
    assert json.loads((study / "best.json").read_text())["broken"] == reason
    assert not (study / "best.toml").exists()
    assert f"No trial is adopted, because {reason}." in (two_cores / "reports" / "optimise-fake.md").read_text()
    assert (two_cores / "reports" / "optimise-fake.png").stat().st_size > 1000
    capsys.readouterr()

    code = rerun.main([str(study / "best.toml"), "--name", "fake", "--optimiser", str(study / "best.json"),
                       "--folder", str(two_cores / "rerun"), "--runs", str(two_cores / "reports"), "--root",
                       str(ROOT)])
    error = capsys.readouterr().err
    assert code == 2 and error.startswith(f"samsize: {study / 'best.json'}: {reason}, so there is no trial")
    assert not (two_cores / "rerun").exists()


# a real run of three trials in a clone of the checkout, with its default folders

def test_default_run_of_three_trials_leaves_the_tracked_tree_alone(clone, status):
    assert shutil.which("taskset"), "taskset is needed to limit the cores"
    cores = sorted(os.sched_getaffinity(0))[-2:]
    before = status(clone)
    began = time.monotonic()
    done = subprocess.run(["taskset", "-c", ",".join(map(str, cores)), sys.executable, "-m", "samsize.cli",
                           "optimise", "--trials", "3", "--seed", "11", "--name", "three", "--corners", "tt",
                           "--batch", "3", "--config", "tests/cases/optimise/optimise.toml",
                           "--start", "tests/cases/optimise/start.toml"],
                          cwd=clone, capture_output=True, text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    print(f"three trials in {time.monotonic() - began:.0f} s")
    assert done.returncode == 0, done.stderr
    assert status(clone) == before

    folder = clone / "build" / "optimise" / "three"
    with sqlite3.connect(folder / "study.db") as connection:
        states = [row[0] for row in connection.execute("select state from trials order by number")]
    assert len(states) == 3 and "COMPLETE" in states
    text = (clone / "build" / "reports" / "optimise-three.md").read_text()
    assert f"ran 3 trials with seed 11 in batches of 3 on {len(cores)} cores" in text and "| access_ps |" in text
    assert (clone / "build" / "reports" / "optimise-three.png").stat().st_size > 1000
    assert (folder / "best.toml").is_file() and (folder / "best.json").is_file()


# interrupt

def test_interrupted_search_kills_its_ngspice_and_writes_no_report(clone, tmp_path):
    from test_rerun import interrupt

    cores = sorted(os.sched_getaffinity(0))[-2:]
    command = [sys.executable, "-m", "samsize.cli", "optimise", "--trials", "2", "--seed", "3", "--name", "stopped",
               "--corners", "tt", "--config", "tests/cases/optimise/optimise.toml",
               "--start", "tests/cases/optimise/start.toml", "--runs", str(tmp_path / "reports")]
    code, error, started, left = interrupt(command, clone, tmp_path, len(cores), set(cores))
    assert code == 130 and error == "samsize: interrupted\n"
    assert len(started) == len(cores) and not left
    assert not (tmp_path / "reports").exists()
    assert not list((clone / "build" / "optimise").glob("stopped/best.*"))


def test_interrupt_drops_the_queued_jobs_of_a_batch(monkeypatch):
    from test_rerun import wait_for

    monkeypatch.setattr(sim, "_stopped", False)
    previous = signal.signal(signal.SIGINT, signal.default_int_handler)
    pool, ran, pools = optimise.Pool(1), [], []

    class Executor(sim.ThreadPoolExecutor):
        def __init__(self, max_workers):
            pools.append(self)
            super().__init__(max_workers=max_workers)

    def first():
        wait_for(lambda: pools[0]._work_queue.qsize() == 2)
        os.kill(os.getpid(), signal.SIGINT)
        wait_for(lambda: sim._stopped)
        ran.append("first")

    monkeypatch.setattr(sim, "ThreadPoolExecutor", Executor)
    pool.add(("read", "tt"), first)
    pool.add(("write", "tt"), lambda: ran.append("second"))
    pool.add(("snm", "tt"), lambda: ran.append("third"))
    try:
        with pytest.raises(KeyboardInterrupt):
            pool.results()
    finally:
        signal.signal(signal.SIGINT, previous)
    assert ran == ["first"]

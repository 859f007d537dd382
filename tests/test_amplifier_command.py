import shutil
from pathlib import Path

import pytest

from samsize import project, sim
from samsize.model import amplifier, hand, offset

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

SLICE_FIGURES = {"access_ps": 300.0, "bl_diff_mv": 150.0, "dout_ok": 1.0, "wl_to_sae_ps": 100.0,
                 "leg_off_ps": 50.0, "dl_kickback_mv": 500.0, "kickback_mv": 10.0, "energy_fj": 150.0,
                 "write_ps": 200.0, "words_correct": 32.0, "leakage_nw": 3.0}
UNIT_FIGURES = {"gate": {"nmos": 1.0, "pmos": 1.0}, "junction": {"nmos": 0.8, "pmos": 0.8},
                "drive": {"nmos": 500.0, "pmos": 200.0}}
HAND = offset.HandFactor(0.461, 0.466, 11.03, 11.36, 0.454, 0.267, 4.98, 18.67)


@pytest.fixture(autouse=True)
def chosen_project(monkeypatch):
    # the command chooses the project for the whole process, so each test hands the previous choice back
    monkeypatch.setattr(project, "_chosen", project._chosen)


@pytest.fixture
def no_runs(monkeypatch):
    def forbidden(*args, **kwargs):
        raise AssertionError("a refused input started a run")
    monkeypatch.setattr(sim, "run", forbidden)
    monkeypatch.setattr(sim, "parallel", forbidden)


@pytest.fixture
def slice_runs(monkeypatch):
    """Every slice run answers with the same figures, and the folders of the runs are kept in order."""
    folders = []

    def run(deck, folder, at="tt", mismatch=False, seed=None, figures=()):
        folders.append(Path(folder))
        return {name: SLICE_FIGURES[name] for name in figures}
    monkeypatch.setattr(sim, "run", run)
    monkeypatch.setattr(hand, "device_figures", lambda at: UNIT_FIGURES)
    return folders


def command(capsys, *words):
    """Exit code, output and error lines of one run of the module's command."""
    try:
        code = amplifier.main([str(word) for word in words])
    except SystemExit as stop:
        code = stop.code
    out, err = capsys.readouterr()
    return code, out, err.splitlines()


# refused inputs

@pytest.mark.parametrize("words, message", [
    (["--cycle", "2000"], "samsize: amplifier: --cycle is used only with --slice"),
    (["--every-corner", "--cycle", "2000"], "samsize: amplifier: --cycle is used only with --slice"),
    (["--hand-check", "--samples", "40"], "samsize: amplifier: --samples is not used with --hand-check"),
    (["--slice", "--samples", "40"], "samsize: amplifier: --samples is not used with --slice"),
    (["--slice", "--hand-check"], "argument --hand-check: not allowed with argument --slice"),
    (["--workers", "0"], "argument --workers: 0 is not a count of 1 or more"),
    (["--workers", "two"], "argument --workers: 'two' is not a count"),
    (["--samples", "1"], "argument --samples: 1 is too few, a Monte Carlo set needs two samples or more"),
    (["--slice", "--cycle", "0"], "a cycle must be positive"),
    (["--slice", "--cycle", "-1500"], "a cycle must be positive"),
    (["--slice", "--cycle", "fast"], "'fast' is not a cycle in ps"),
    (["--candidates"], "argument --candidates: expected at least one argument"),
    (["--corners"], "argument --corners: expected at least one argument"),
    (["--candidates", "double_tail", "nokit"], "samsize: unknown candidate 'nokit'"),
    (["--corners", "tt", "nokit"], "samsize: unknown corner 'nokit'"),
    (["--hand-check", "--candidates", "strongarm"],
     "samsize: --hand-check: candidate strongarm has no intermediate pair"),
    (["--slice", "--corners", "tt", "ss_hot", "--candidates", "strongarm"],
     "samsize: --slice: candidate strongarm has no read budget in the hand model"),
])
def test_bad_input_exits_2_and_runs_nothing(capsys, tmp_path, no_runs, words, message):
    folder = tmp_path / "runs"
    code, out, err = command(capsys, *words, "--folder", folder)
    assert code == 2 and out == ""
    assert err[-1].startswith("samsize: ") and message in err[-1]
    assert not folder.exists()


def test_garbled_candidate_is_refused_before_the_first_candidate_runs(capsys, tmp_path, no_runs):
    root = tmp_path / "project"
    for part in ("design", "signoff"):
        shutil.copytree(ROOT / part, root / part)
    for part in ("templates", "tests/cases"):
        (root / part).mkdir(parents=True)
    shutil.copy(CASES / "amplifier_garbled.toml", root / "design" / "candidates" / "double_tail.toml")
    folder = tmp_path / "runs"
    code, out, err = command(capsys, "--root", root, "--every-corner", "--corners", "tt", "--folder", folder)
    assert code == 2 and out == ""
    assert err[-1].startswith("samsize: ") and "double_tail.toml: not readable as TOML" in err[-1]
    assert not folder.exists()


# project

def test_root_that_is_no_project_is_refused(capsys, tmp_path, no_runs, monkeypatch):
    code, _, err = command(capsys, "--root", tmp_path / "nokit", "--slice", "--folder", tmp_path / "runs")
    assert code == 2 and err[-1] == f"samsize: {tmp_path / 'nokit'}: no such directory"
    monkeypatch.chdir(tmp_path)
    code, _, err = command(capsys, "--slice", "--folder", tmp_path / "runs")
    assert code == 2 and "not a samsize project, nor inside one" in err[-1]
    assert not (tmp_path / "runs").exists()


def test_root_names_the_project_from_elsewhere(capsys, tmp_path, slice_runs, monkeypatch):
    monkeypatch.chdir(tmp_path)
    code, out, err = command(capsys, "--root", ROOT, "--slice", "--corners", "tt", "--candidates", "double_tail",
                             "--folder", tmp_path / "runs")
    assert (code, err) == (0, [])
    assert "| tt | 300.0 | 150.0 | 100.0 | 1 | 50.0 | 500.0 | 10.0 | 150.0 | 200.0 | 32 | 3.00 |" in out


# modes with the default candidates

def test_hand_check_runs_the_candidates_it_can_and_refuses_the_strongarm(capsys, tmp_path, monkeypatch):
    estimated = []

    def estimates(sized, corners, coefficients, folder, workers, found):
        estimated.append(found.template)
        return [offset.Estimate(corner, 0.0, {pair: offset.Share(0.41, 6.0) for pair in found.pairs})
                for corner in corners]
    monkeypatch.setattr(offset, "estimates", estimates)
    monkeypatch.setattr(amplifier, "coefficients", lambda workers: {})
    monkeypatch.setattr(offset, "hand_factor", lambda sized, corner, folder, found: HAND)
    code, out, err = command(capsys, "--hand-check", "--corners", "tt", "--workers", "2", "--folder", tmp_path)
    assert code == 2
    assert len(err) == 1 and err[0].startswith("samsize: --hand-check: candidate strongarm has no intermediate pair")
    assert estimated == ["sense_amp_double_tail"]
    assert "| tt | 11.03 and 11.36 | 0.454 | 4.98 / 18.67 = 0.267 | 0.461 to 0.466 | 0.410 |" in out


def test_slice_runs_the_candidates_it_can_and_refuses_the_strongarm(capsys, tmp_path, slice_runs):
    code, out, err = command(capsys, "--slice", "--corners", "tt", "ss_hot", "--workers", "2", "--folder", tmp_path)
    assert code == 2
    assert len(err) == 1 and err[0].startswith("samsize: --slice: candidate strongarm has no read budget")
    assert "#### slice with the double-tail latch" in out and "StrongARM" not in out
    assert "| ss_hot | 300.0 | 150.0 | 100.0 | 1 | 50.0 | 500.0 | 10.0 | 150.0 | 200.0 | 32 | 3.00 |" in out
    assert "| model access (ps) | bench access (ps) |" in out
    assert len(slice_runs) == 8
    assert all(folder.parent.parent.name.startswith("double_tail_") for folder in slice_runs)


def test_slice_without_both_budget_corners_runs_the_strongarm_and_says_so(capsys, tmp_path, slice_runs):
    code, out, err = command(capsys, "--slice", "--corners", "tt", "--candidates", "strongarm", "--folder", tmp_path)
    assert (code, err) == (0, [])
    assert "#### slice with the StrongARM latch" in out
    assert "Read budget not compared: it needs the slice at tt and ss_hot." in out


def test_slice_with_a_failed_read_exits_1_without_a_budget(capsys, tmp_path, slice_runs, monkeypatch):
    def run(deck, folder, at="tt", mismatch=False, seed=None, figures=()):
        if "access_ps" in figures and sim.as_corner(at).name == "ss_hot":
            raise sim.SimError(f"ngspice failed in {folder}: timestep too small")
        return {name: SLICE_FIGURES[name] for name in figures}
    monkeypatch.setattr(sim, "run", run)
    code, out, err = command(capsys, "--slice", "--corners", "tt", "ss_hot", "--candidates", "double_tail",
                             "--folder", tmp_path)
    assert (code, err) == (1, [])
    assert "| ss_hot |" + " failed |" * 8 + " 200.0 | 32 | 3.00 |" in out
    assert "Read budget not compared: the read bench failed at ss_hot." in out

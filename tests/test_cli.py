import argparse
import ast
import importlib
from pathlib import Path

import pytest

from samsize import cli, options, sim

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
GARBLED = "[bitcell\npull_down_w = 0.3\n"


def test_render_takes_its_options_after_the_command(tmp_path, capsys):
    assert cli.main(["render", "--build", str(tmp_path)]) == 0
    assert (tmp_path / "cells" / "bitcell.spice").is_file()


@pytest.mark.parametrize("words", [["--root", str(ROOT), "render"], ["render", "--root", str(ROOT)],
                                   [f"--root={ROOT}", "render"], ["--root", "/nokit", "render", "--root", str(ROOT)]])
def test_root_before_or_after_the_command(tmp_path, capsys, words):
    assert cli.main([*words, "--build", str(tmp_path)]) == 0
    assert (tmp_path / "benches" / "pattern.sp").is_file()


def test_every_option_of_every_command_has_help():
    main = cli.parser()
    commands = next(action for action in main._actions if isinstance(action, argparse._SubParsersAction))
    assert set(commands.choices) == {"render", "demo", "model", "optimise", "rerun"}
    for parser in (main, *commands.choices.values()):
        for action in parser._actions:
            assert action.help, f"{parser.prog}: {action.dest} has no help"
    for choice in commands._choices_actions:
        assert choice.help, f"samsize {choice.dest} has no help"


def imported(path):
    """Every module named by an import anywhere in a file, functions included."""
    names = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            names.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.module:
            names.update([node.module, *(f"{node.module}.{alias.name}" for alias in node.names)])
    return names


def test_command_line_sits_on_top():
    files = sorted([*(ROOT / "samsize").rglob("*.py"), *(ROOT / "layout").rglob("*.py")])
    assert ROOT / "samsize" / "rerun.py" in files and ROOT / "samsize" / "optimise.py" in files
    below = [path.relative_to(ROOT) for path in files if path.name != "cli.py" and "samsize.cli" in imported(path)]
    assert not below


@pytest.mark.parametrize("name", ["rerun", "optimise"])
def test_module_run_alone_reads_the_options_of_its_command(capsys, name):
    with pytest.raises(SystemExit) as stop:
        importlib.import_module(f"samsize.{name}").main(["-h"])
    assert stop.value.code == 0
    alone = capsys.readouterr().out
    with pytest.raises(SystemExit):
        cli.main([name, "-h"])
    assert alone == capsys.readouterr().out


def test_top_help_lists_every_command(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["-h"])
    assert stop.value.code == 0
    printed = capsys.readouterr().out
    assert "Optuna search of the slice's sizes" in printed and "every binding row of a sizes file" in printed


def failing(capsys, words, message):
    assert cli.main(words) == 2
    error = capsys.readouterr().err
    assert error.startswith("samsize: ") and message in error, error


@pytest.fixture
def garbled(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text(GARBLED)
    return path


def optimiser_words(tmp_path, *words):
    return ["optimise", "--trials", "1", "--seed", "1", "--name", "bad", "--config",
            str(CASES / "optimise" / "optimise.toml"), "--start", str(CASES / "optimise" / "start.toml"),
            "--studies", str(tmp_path / "studies"), "--runs", str(tmp_path / "runs"), *words]


def rerun_words(tmp_path, *words):
    return ["rerun", str(ROOT / "design" / "sizes.toml"), "--name", "bad", "--folder", str(tmp_path / "run"),
            "--runs", str(tmp_path / "runs"), *words]


@pytest.mark.parametrize("case", ["render missing sizes", "render garbled sizes", "demo unknown corner",
                                  "model garbled sizes", "optimise missing start", "optimise garbled sizes",
                                  "optimise unknown corner", "optimise bad name", "rerun missing sizes",
                                  "rerun garbled sizes", "rerun unknown corner", "rerun bad name"])
def test_bad_input_exits_2(tmp_path, capsys, garbled, case):
    absent = str(tmp_path / "absent.toml")
    words, message = {
        "render missing sizes": (["render", "--sizes", absent, "--build", str(tmp_path)], "no such sizes file"),
        "render garbled sizes": (["render", "--sizes", str(garbled), "--build", str(tmp_path)],
                                 "not readable as TOML"),
        "demo unknown corner": (["demo", "--corner", "nokit", "--build", str(tmp_path)], "unknown corner 'nokit'"),
        "model garbled sizes": (["model", "--sizes", str(garbled), "--build", str(tmp_path)], "not readable as TOML"),
        "optimise missing start": (optimiser_words(tmp_path, "--start", absent), "no start point"),
        "optimise garbled sizes": (optimiser_words(tmp_path, "--sizes", str(garbled)), "not readable as TOML"),
        "optimise unknown corner": (optimiser_words(tmp_path, "--corners", "tt,nokit"), "unknown corner 'nokit'"),
        "optimise bad name": (optimiser_words(tmp_path, "--name", "../elsewhere"), "name '../elsewhere'"),
        "rerun missing sizes": (rerun_words(tmp_path)[:1] + [absent] + rerun_words(tmp_path)[2:],
                                "no such sizes file"),
        "rerun garbled sizes": (rerun_words(tmp_path)[:1] + [str(garbled)] + rerun_words(tmp_path)[2:],
                                "not readable as TOML"),
        "rerun unknown corner": (rerun_words(tmp_path, "--corners", "nokit"), "unknown corner nokit"),
        "rerun bad name": (rerun_words(tmp_path, "--name", "../elsewhere"), "must be a word"),
    }[case]
    failing(capsys, words, message)
    assert not (tmp_path / "studies" / "bad" / "study.db").exists() and not (tmp_path / "run").exists()


@pytest.mark.parametrize("command", ["render", "demo", "model", "optimise", "rerun"])
def test_no_project_exits_2(tmp_path, capsys, monkeypatch, command):
    words = {"optimise": optimiser_words(tmp_path), "rerun": rerun_words(tmp_path)}.get(command, [command])
    monkeypatch.chdir(tmp_path)
    failing(capsys, words, "not a samsize project, nor inside one")
    failing(capsys, ["--root", str(tmp_path), *words], "not a samsize project (it has no design")


@pytest.mark.parametrize("words, message", [
    (["optimise", "--seed", "1", "--name", "bad"], "samsize: optimise: the following arguments are required: "
                                                   "--trials"),
    (["optimise", "--trials", "2.5", "--seed", "1", "--name", "bad"], "'2.5' is not a count"),
    (["rerun", "sizes.toml", "--name", "bad", "--workers", "0"], "0 is not a count of 1 or more"),
    (["nokit"], "samsize: argument COMMAND: invalid choice: 'nokit'"),
])
def test_usage_error_exits_2(capsys, words, message):
    with pytest.raises(SystemExit) as stop:
        cli.main(words)
    assert stop.value.code == 2
    assert message in capsys.readouterr().err.splitlines()[-1]


def test_interrupt_exits_130_and_starts_no_more_ngspice(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(sim, "_stopped", False)

    def interrupted(args, words):
        raise KeyboardInterrupt

    parser = options.alone("stand-in", "a command that is interrupted", lambda found: found.set_defaults(
        run=interrupted))
    assert options.run(parser, ["--root", str(ROOT)]) == 130
    assert capsys.readouterr().err == "samsize: interrupted\n"
    (tmp_path / "run.sp").write_text("* never run\n")
    with pytest.raises(sim.SimError, match="because the run was interrupted"):
        sim.launch(tmp_path / "run.sp")


# the pattern bench's own vectors

def test_render_reads_its_own_vectors(tmp_path, capsys):
    vectors = tmp_path / "mine.vec"
    vectors.write_text("0 write 7 3 1\n1 write 0 0 0\n2 read 7 3 1\n3 read 0 0 0\n")
    assert cli.main(["render", "--vectors", str(vectors), "--build", str(tmp_path)]) == 0
    deck = (tmp_path / "benches" / "pattern.sp").read_text()
    assert "compose steps values 2 3\n" in deck and "compose words values 31 0\n" in deck


@pytest.mark.parametrize("name, message", [("pattern_short_line.vec", "pattern_short_line.vec, line 3: 4 fields"),
                                           ("absent.vec", "absent.vec: no such vector file")])
def test_bad_vector_file_exits_2_naming_the_file(tmp_path, capsys, name, message):
    failing(capsys, ["render", "--vectors", str(CASES / name), "--build", str(tmp_path)], message)
    assert not (tmp_path / "benches").exists()


def test_demo_writes_the_butterfly_plot(tmp_path, capsys):
    assert cli.main(["demo", "--build", str(tmp_path)]) == 0
    path = tmp_path / "demo" / "butterfly_tt.png"
    printed = capsys.readouterr().out
    assert str(path) in printed
    assert "read SNM " in printed and "hold SNM " in printed
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"

import argparse
import ast
import importlib
import re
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


# a render that fails leaves the build folder as it was

DESIGN = (ROOT / "design" / "sizes.toml").read_text()


def snapshot(folder):
    return {path.relative_to(folder): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


@pytest.fixture
def built(tmp_path, capsys):
    """A build folder after one good render, with a layout beside the cells."""
    build = tmp_path / "build"
    assert cli.main(["render", "--build", str(build)]) == 0
    (build / "gds").mkdir()
    (build / "gds" / "bitcell.gds").write_bytes(b"\0")
    capsys.readouterr()
    return build


def sizes_file(tmp_path, text):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("removed, message", [
    (r"(?m)^tail_w = .*\n", "missing key sense_amp.tail_w"),
    (r"(?ms)^\[sense_amp\]\n.*?(?=^\[)", "no section [sense_amp]"),
    (r"(?ms)^\[load\]\n.*?(?=^\[|\Z)", "no section [load]"),
    (r"(?ms)^\[timing\]\n.*?(?=^\[|\Z)", "no section [timing]"),
])
def test_render_without_a_required_value_writes_nothing(tmp_path, capsys, built, removed, message):
    text, count = re.subn(removed, "", DESIGN, count=1)
    assert count == 1
    path = sizes_file(tmp_path, text)
    before = snapshot(built)
    failing(capsys, ["render", "--sizes", str(path), "--build", str(built)], f"{path}: {message}\n")
    assert snapshot(built) == before
    failing(capsys, ["render", "--sizes", str(path), "--build", str(tmp_path / "fresh")], f"{path}: {message}\n")
    assert not (tmp_path / "fresh").exists()


@pytest.mark.parametrize("value", ["4.01", "4.805"])
def test_render_refuses_an_off_grid_piece(tmp_path, capsys, value):
    path = sizes_file(tmp_path, re.sub(r"(?m)^input_w = .*$", f"input_w = {value}", DESIGN))
    message = f"{path}: sense_amp.input_w = {value} um cannot be drawn as 2 pieces on the 10 nm grid (steps of 20 nm)"
    failing(capsys, ["render", "--sizes", str(path), "--build", str(tmp_path / "build")], message)
    assert not (tmp_path / "build").exists()


def test_render_takes_a_width_whose_pieces_are_on_grid(tmp_path, capsys):
    path = sizes_file(tmp_path, re.sub(r"(?m)^input_w = .*$", "input_w = 4.02", DESIGN))
    assert cli.main(["render", "--sizes", str(path), "--build", str(tmp_path / "build")]) == 0
    text = (tmp_path / "build" / "cells" / "sense_amp.spice").read_text()
    assert "w=2.01u" in text and "w=2.005u" not in text


def test_render_refuses_a_binary_sizes_file(tmp_path, capsys):
    path = tmp_path / "sizes.toml"
    path.write_bytes(b"\x89PNG\r\n\x1a\n\x00\x00\x00\rIHDR")
    failing(capsys, ["render", "--sizes", str(path), "--build", str(tmp_path / "build")],
            f"samsize: {path}: not a text file, so not a sizes file\n")
    assert not (tmp_path / "build").exists()


def test_render_refuses_a_folder_as_sizes(tmp_path, capsys):
    failing(capsys, ["render", "--sizes", str(tmp_path), "--build", str(tmp_path / "build")],
            f"samsize: {tmp_path}: a folder, not a sizes file\n")
    assert not (tmp_path / "build").exists()


def test_render_refuses_a_file_as_build(tmp_path, capsys):
    build = tmp_path / "build"
    build.write_text("a file\n")
    failing(capsys, ["render", "--build", str(build)], f"samsize: {build}: a file, not a build folder\n")
    assert build.read_text() == "a file\n"


@pytest.mark.parametrize("blocked", ["above", "cells", "benches"])
def test_render_refuses_a_file_in_the_way(tmp_path, capsys, blocked):
    build = tmp_path / "above" / "build"
    if blocked == "above":
        (tmp_path / "above").write_text("a file\n")
        in_the_way = tmp_path / "above"
    else:
        build.mkdir(parents=True)
        in_the_way = build / blocked
        in_the_way.write_text("a file\n")
    before = snapshot(tmp_path)
    failing(capsys, ["render", "--build", str(build)],
            f"samsize: {in_the_way}: a file, so the build folder {build} cannot hold the cells and benches\n")
    assert snapshot(tmp_path) == before and not list(tmp_path.rglob(".render-*"))


def test_render_replaces_cells_and_benches_only(tmp_path, capsys, built):
    (built / "cells" / "stale.spice").write_text("* left from an older render\n")
    path = sizes_file(tmp_path, re.sub(r"(?m)^pull_down_w = .*$", "pull_down_w = 0.41", DESIGN))
    assert cli.main(["render", "--sizes", str(path), "--build", str(built)]) == 0
    assert "w=0.41u" in (built / "cells" / "bitcell.spice").read_text()
    assert not (built / "cells" / "stale.spice").exists()
    assert (built / "gds" / "bitcell.gds").read_bytes() == b"\0"
    assert sorted(path.name for path in built.iterdir()) == ["benches", "cells", "gds"]


@pytest.mark.parametrize("fresh", [False, True])
def test_failed_write_leaves_the_build_as_it_was(tmp_path, capsys, monkeypatch, built, fresh):
    build = tmp_path / "fresh" / "build" if fresh else built
    before = snapshot(built)
    writes, real = [], Path.write_text

    # the fifth file finds the disk full
    def write_text(self, text, *args, **kwargs):
        writes.append(self)
        if len(writes) == 5:
            raise OSError(28, "No space left on device", str(self))
        return real(self, text, *args, **kwargs)

    monkeypatch.setattr(Path, "write_text", write_text)
    failing(capsys, ["render", "--build", str(build)], f"samsize: {build}: the cells and benches cannot be written")
    monkeypatch.undo()
    assert len(writes) == 5 and ".render-" in str(writes[-1])
    assert snapshot(built) == before and not list(tmp_path.rglob(".render-*"))
    assert not (tmp_path / "fresh").exists()


def test_failed_move_puts_the_old_folders_back(tmp_path, capsys, monkeypatch, built):
    (built / "cells" / "stale.spice").write_text("* left from an older render\n")
    before = snapshot(built)
    refused, real = [], Path.rename

    # the benches are the second folder moved in, so the new cells are in place by then
    def rename(self, target):
        if not refused and ".render-" in str(self) and Path(target) == built / "benches":
            refused.append(self)
            raise OSError(5, "Input/output error", str(target))
        return real(self, target)

    monkeypatch.setattr(Path, "rename", rename)
    failing(capsys, ["render", "--build", str(built)], f"samsize: {built}: the cells and benches cannot be written")
    monkeypatch.undo()
    assert [path.name for path in refused] == ["benches"]
    assert snapshot(built) == before and not list(tmp_path.rglob(".render-*"))

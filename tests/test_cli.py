from samsize import cli


def test_render_takes_its_options_after_the_command(tmp_path, capsys):
    assert cli.main(["render", "--build", str(tmp_path)]) == 0
    assert (tmp_path / "cells" / "bitcell.spice").is_file()


def test_bad_sizes_file_exits_with_error(tmp_path, capsys):
    assert cli.main(["render", "--sizes", str(tmp_path / "absent.toml"), "--build", str(tmp_path)]) == 1
    assert "no such sizes file" in capsys.readouterr().err


def test_demo_writes_the_butterfly_plot(tmp_path, capsys):
    assert cli.main(["demo", "--build", str(tmp_path)]) == 0
    path = tmp_path / "demo" / "butterfly_tt.png"
    printed = capsys.readouterr().out
    assert str(path) in printed
    assert "read SNM " in printed and "hold SNM " in printed
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"

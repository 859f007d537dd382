import pytest

from samsize import ROOT, netlist, sim
from samsize.sim import SimError

def test_missing_deck_fails(tmp_path):
    with pytest.raises(SimError, match="no such deck"):
        sim.run(tmp_path / "absent.sp", tmp_path / "run")


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(SimError, match="unknown process corner 'nokit'"):
        sim.model_line("nokit")


def test_deck_gets_the_corner_section(tmp_path):
    netlist.render(ROOT / "design" / "sizes.toml", tmp_path / "build")
    deck = sim.prepare(tmp_path / "build" / "benches" / "snm.sp", tmp_path / "run", "fs", mismatch=True)
    text = deck.read_text()
    assert ".lib cornerMOSlv.lib mos_fs_mismatch" in text and "mos_tt" not in text
    assert (tmp_path / "run" / ".spiceinit").is_file()


def test_deck_without_model_line_fails(tmp_path):
    deck = tmp_path / "plain.sp"
    deck.write_text("* plain\nr1 a 0 1k\n.end\n")
    with pytest.raises(SimError, match="expected one .lib line"):
        sim.prepare(deck, tmp_path / "run", "tt")


def test_ngspice_error_names_the_folder(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\n.lib cornerMOSlv.lib mos_tt\nx1 a b nothing_here\n.op\n.end\n")
    with pytest.raises(SimError, match=str(tmp_path / "run")):
        sim.run(deck, tmp_path / "run", "tt")

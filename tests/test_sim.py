import os
import stat
from pathlib import Path

import pytest

from samsize import netlist, sim
from samsize.sim import SimError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
STACK = CASES / "harness_stack.sp"
CORNERS = ["tt", "ss_hot", "ff_cold", "sf_cold", "fs_hot"]


def edited(tmp_path, old, new):
    deck = tmp_path / "edited.sp"
    text = STACK.read_text()
    assert old in text
    deck.write_text(text.replace(old, new))
    return deck


def test_missing_deck_fails(tmp_path):
    with pytest.raises(SimError, match="no such deck"):
        sim.run(tmp_path / "absent.sp", tmp_path / "run")
    with pytest.raises(SimError, match=f"no such deck.*{tmp_path / 'run'}"):
        sim.batch(tmp_path / "absent.sp", tmp_path / "run", "tt", [{}], ["read_ua"])


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(SimError, match="unknown process corner 'nokit'"):
        sim.model_line("nokit")
    with pytest.raises(SimError, match="unknown corner 'nokit'"):
        sim.corner("nokit")


def test_corners_come_from_the_limits_file():
    corners = sim.load_corners()
    assert list(corners) == CORNERS
    assert corners["ss_hot"] == sim.Corner("ss_hot", "ss", 1.2, 125.0)
    assert corners["ff_cold"].temp == -40


@pytest.mark.parametrize("text, message", [
    ("", "no \\[\\[corner\\]\\] entries"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 1.2\n", "incomplete or garbled"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 'high'\ntemp = 27\n", "incomplete or garbled"),
    ("[[corner]]\nname = 'x'\nprocess = 'nokit'\nvdd = 1.2\ntemp = 27\n", "unknown process"),
    ("[[corner\nname = 'tt'\n", "not readable"),
])
def test_garbled_corner_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(SimError, match=message):
        sim.load_corners(path)


def test_deck_gets_the_corner_section(tmp_path):
    deck = netlist.decks(ROOT / "design" / "sizes.toml", tmp_path / "build")["snm"]
    text = sim.prepare(deck, tmp_path / "run", "fs_hot", mismatch=True, seed=7).read_text()
    assert ".lib cornerMOSlv.lib mos_fs_mismatch" in text and "mos_tt" not in text
    assert ".temp 125" in text and ".option seed=7" in text and ".param vdd=1.2" in text
    assert f".include {(tmp_path / 'build' / 'cells').resolve()}/bitcell.spice" in text
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()


def test_signoff_deck_keeps_the_typical_section(tmp_path):
    netlist.render(ROOT / "design" / "sizes.toml", tmp_path / "build")
    text = (tmp_path / "build" / "benches" / "snm.sp").read_text()
    assert ".lib cornerMOSlv.lib mos_tt\n.include ../cells/bitcell.spice\n.param vdd=1.2\n" in text
    assert ".temp" not in text and ".option seed" not in text


def test_rendered_deck_is_not_rewritten_for_a_corner(tmp_path):
    netlist.render(ROOT / "design" / "sizes.toml", tmp_path / "build")
    with pytest.raises(SimError, match="lacks .lib cornerMOSlv.lib mos_fs_mismatch"):
        sim.prepare(tmp_path / "build" / "benches" / "snm.sp", tmp_path / "run", "fs_hot", mismatch=True, seed=7)


def test_deck_without_model_line_fails(tmp_path):
    deck = tmp_path / "plain.sp"
    deck.write_text("* plain\nr1 a 0 1k\n{% call run.control() %}\nop\n{% endcall %}\n.end\n")
    with pytest.raises(SimError, match="must take its model section.*loads no models"):
        sim.prepare(deck, tmp_path / "run", "tt")


def test_deck_with_two_model_lines_fails(tmp_path):
    deck = edited(tmp_path, "{{ run.header() }}", "{{ run.header() }}\n.lib cornerMOSlv.lib mos_ss")
    with pytest.raises(SimError, match="once; it loads .lib cornerMOSlv.lib mos_tt, .lib cornerMOSlv.lib mos_ss"):
        sim.prepare(deck, tmp_path / "run", "tt")


def test_batch_needs_the_control_block_of_the_run(tmp_path):
    deck = edited(tmp_path, "{% call run.control() %}", ".control").replace(tmp_path / "edited.sp")
    deck.write_text(deck.read_text().replace("{% endcall %}", ".endc"))
    with pytest.raises(SimError, match="no .control block through run.control"):
        sim.batch(deck, tmp_path / "run", "tt", [{}], ["half_v"])


def test_ngspice_error_names_the_folder(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\n{{ run.header() }}\nx1 a b nothing_here\n{% call run.control() %}\nop\n{% endcall %}\n"
                    ".end\n")
    with pytest.raises(SimError, match=str(tmp_path / "run")):
        sim.run(deck, tmp_path / "run", "tt")


def test_one_run_prints_its_figures(tmp_path):
    values = sim.run(STACK, tmp_path / "run", "tt", figures=["read_ua", "half_v"])
    assert values["half_v"] == pytest.approx(0.6, rel=1e-4)
    assert 40 < values["read_ua"] < 160


def test_batch_changes_each_candidate(tmp_path):
    outcomes = sim.batch(STACK, tmp_path / "run", "tt", [{"load_r": 1000}, {"load_r": 3000}, {"load_r": 1000}],
                         ["half_v"])
    assert [round(outcome.figures["half_v"], 4) for outcome in outcomes] == [0.6, 0.3, 0.6]


def test_batch_figure_not_printed_names_the_folder(tmp_path):
    with pytest.raises(SimError, match=f"figure absent not printed in candidate 0 in run folder {tmp_path / 'run'}"):
        sim.batch(STACK, tmp_path / "run", "tt", [{}], ["read_ua", "absent"])


def test_unparsed_line_fails(tmp_path):
    deck = edited(tmp_path, "print half_v", "echo half_v = garbled")
    with pytest.raises(SimError, match=f"unparsed line in candidate 0 in run folder {tmp_path / 'run'}"):
        sim.batch(deck, tmp_path / "run", "tt", [{}], ["half_v"])
    with pytest.raises(SimError, match=f"unparsed line in run folder {tmp_path / 'one'}"):
        sim.run(deck, tmp_path / "one", "tt", figures=["half_v"])


def test_ngspice_error_in_batch_names_the_folder(tmp_path):
    deck = edited(tmp_path, "print half_v", "print half_v\nprint v(nowhere)")
    with pytest.raises(SimError, match=f"ngspice error in candidate 0 in run folder {tmp_path / 'run'}"):
        sim.batch(deck, tmp_path / "run", "tt", [{}], ["half_v"])


def test_failing_candidate_keeps_the_others(tmp_path):
    # only the candidate with the high divider output asks for a missing vector
    deck = edited(tmp_path, "print half_v", "print half_v\nif half_v > 0.5\n  print v(nowhere)\nend")
    outcomes = sim.batch(deck, tmp_path / "run", "tt", [{"load_r": 3000}, {"load_r": 500}, {"load_r": 3000}],
                         ["half_v"], strict=False)
    assert outcomes[0].error is None and outcomes[2].error is None
    assert "candidate 1" in outcomes[1].error
    assert outcomes[0].figures["half_v"] == pytest.approx(0.3, rel=1e-4)


def test_zero_spread_fails(tmp_path):
    # the divider carries no mismatch, so its samples are identical
    with pytest.raises(SimError, match=f"half_v in run folder {tmp_path / 'mc'}.*zero spread"):
        sim.samples(STACK, tmp_path / "mc", "tt", [1, 2, 3], ["half_v"], workers=2)


def test_samples_vary_with_their_seeds(tmp_path):
    results = sim.samples(STACK, tmp_path / "mc", "tt", [1, 2, 3], ["read_ua"], workers=2)
    assert len({round(result["read_ua"], 4) for result in results}) == 3


def test_spread_check():
    with pytest.raises(SimError, match="zero spread"):
        sim.check_spread([1.0, 1.0, 1.0], "set")
    with pytest.raises(SimError, match="two values"):
        sim.check_spread([1.0], "set")
    assert sim.check_spread([1.0, 2.0, 3.0], "set") == pytest.approx(1.0)


def test_five_corners_start_five_processes(tmp_path):
    real = sim.shutil.which("ngspice")
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    counter = tmp_path / "started"
    wrapper = bin_folder / "ngspice"
    wrapper.write_text(f"#!/bin/sh\necho started >> {counter}\nexec {real} \"$@\"\n")
    wrapper.chmod(wrapper.stat().st_mode | stat.S_IEXEC)
    path = os.environ["PATH"]
    os.environ["PATH"] = f"{bin_folder}:{path}"
    try:
        candidates = [{"pass_w": width} for width in (0.2, 0.3, 0.4, 0.5)]
        results = sim.sweep(STACK, tmp_path / "run", CORNERS, candidates, ["read_ua"], workers=2)
    finally:
        os.environ["PATH"] = path
    assert counter.read_text().count("started") == 5
    assert list(results) == CORNERS
    for outcomes in results.values():
        currents = [outcome.figures["read_ua"] for outcome in outcomes]
        assert currents == sorted(currents) and len(set(currents)) == 4

import importlib.util
import math
from pathlib import Path

import pytest

from samsize.model import amplifier, offset
from samsize.model.amplifier import StudyError

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "sizes.toml"
NAMES = list(amplifier.CANDIDATES)
PORTS = {"DL", "DLB", "SAE", "DOUT", "VDD", "VSS"}


def loaded(name="strongarm"):
    found, table = amplifier.load(ROOT / "design" / "candidates" / f"{name}.toml", name)
    return found, amplifier.design(found, table, DESIGN)


def figures_script():
    spec = importlib.util.spec_from_file_location("strongarm_figures", ROOT / "runs" / "strongarm_figures.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# wiring allowance

@pytest.mark.parametrize("name", NAMES)
def test_allowance_sits_on_every_inner_net_and_no_port(tmp_path, name):
    found, sized = loaded(name)
    text = (offset.write_cell(sized, tmp_path, found.amplifier) / "sense_amp.spice").read_text()
    inner = {word for line in text.splitlines() if line.startswith("X") for word in line.split()[1:5]} - PORTS
    allowed = amplifier.allowance(found)
    assert set(allowed) == inner
    stage = {net for net, role in found.roles.items() if role in amplifier.STAGE_ROLES}
    assert len(stage) == 4
    for net, farads in allowed.items():
        assert farads == (6.0 if net in stage else 4.0), net


def test_delay_deck_takes_one_wiring_only(tmp_path):
    found, sized = loaded()
    with pytest.raises(StudyError, match="not both"):
        amplifier.delay_deck(found, sized, tmp_path, loaded=True, allowed=True)
    deck = amplifier.delay_deck(found, sized, tmp_path / "allowed", allowed=True)
    text = (Path(deck.cells) / "sense_amp.spice").read_text()
    assert "CWIRE_OUTN OUTN VSS 6.0f" in text and "CWIRE_TAIL TAIL VSS 4.0f" in text
    assert "CWIRE_DL " not in text and "CWIRE_DOUT " not in text


# variants of the offset bench

@pytest.mark.parametrize("value", [14.0, 0.01])
def test_line_load_sets_both_lines_and_leaves_the_design(value):
    _, sized = loaded()
    changed = amplifier.line_load(sized, value)
    assert changed["load"]["dataline_ff"] == value
    assert sized["load"]["dataline_ff"] == 9.8


@pytest.mark.parametrize("value, match", [(0.0, "must be positive"), (-0.01, "must be positive"),
                                          (None, "not a finite number"), ("14", "not a finite number"),
                                          (math.nan, "not a finite number")])
def test_line_load_refuses_a_bad_load(value, match):
    _, sized = loaded()
    with pytest.raises(StudyError, match=match):
        amplifier.line_load(sized, value)


def test_halved_pair_leaves_the_rest():
    found, sized = loaded()
    changed = amplifier.halved(sized, found)
    assert changed["strongarm"]["input_w"] == pytest.approx(sized["strongarm"]["input_w"] / 2)
    assert {key: value for key, value in changed["strongarm"].items() if key != "input_w"} == \
        {key: value for key, value in sized["strongarm"].items() if key != "input_w"}
    assert changed["strongarm"] is not sized["strongarm"]


@pytest.mark.parametrize("extra, match", [({"DLB": -0.01}, "is negative"), ({"DLB": None}, "not a finite number"),
                                          ({"DLB": "0.2"}, "not a finite number")])
def test_offset_with_refuses_a_bad_extra_load(tmp_path, extra, match):
    found, sized = loaded()
    with pytest.raises(StudyError, match=match):
        amplifier.offset_with(sized, "tt", tmp_path, found, extra)


def test_offset_with_puts_the_extra_load_on_dlb_alone(monkeypatch, tmp_path):
    found, sized = loaded()
    monkeypatch.setattr(amplifier.sim, "run", lambda *args, **keywords: {})
    with pytest.raises(StudyError, match="run folder"):
        amplifier.offset_with(sized, "tt", tmp_path, found, {"DLB": 0.2})
    text = (tmp_path / "deck" / "cells" / "sense_amp.spice").read_text()
    assert [line for line in text.splitlines() if line.startswith("CWIRE")] == ["CWIRE_DLB DLB VSS 0.2f"]


# threshold against load

@pytest.mark.parametrize("points, expected", [
    ({0.0: 1.0, 1.0: 3.0}, 2.0), ({1.0: 3.0, 0.0: 1.0}, 2.0),
    ({0.0: 3.0, 1.0: 1.0}, -2.0), ({0.0: 0.0, 0.2: 0.5, 0.5: 1.0, 1.0: 2.0}, 1.9604),
])
def test_slope_in_either_order(points, expected):
    assert amplifier.slope(points) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("points, match", [({0.0: 1.0}, "a slope needs two"), ({}, "a slope needs two"),
                                           ({0.5: 1.0, 0.5000: 2.0, "0.5": 3.0}, "not a finite number"),
                                           ({0.0: None, 1.0: 2.0}, "not a finite number"),
                                           ({0.0: math.inf, 1.0: 2.0}, "not a finite number")])
def test_slope_refuses_too_few_or_garbled_points(points, match):
    with pytest.raises(StudyError, match=match):
        amplifier.slope(points)


def test_slope_refuses_points_at_one_load():
    with pytest.raises(StudyError, match="same load"):
        amplifier.slope({1e-200: 1.0, 2e-200: 2.0})


# samples of a variant

def fake_samples(monkeypatch, outcomes):
    monkeypatch.setattr(amplifier, "sample_figures",
                        lambda sized, at, folder, seed, amp: outcomes[(at.name, seed)])


def sample(offset_mv, low=0.0, high=0.0):
    return {"offset_mv": offset_mv, "offset_gap_mv": 0.0, "offset_low_mv": low, "offset_high_mv": high}


def test_variant_samples_keep_each_failure_with_its_corner(monkeypatch, tmp_path):
    found, sized = loaded()
    fake_samples(monkeypatch, {("tt", 1): sample(1.0), ("tt", 2): sample(-1.0), ("tt", 3): "undecided",
                               ("fs_hot", 1): sample(2.0), ("fs_hot", 2): sample(4.0), ("fs_hot", 3): sample(0.0)})
    found_corners = amplifier.variant_samples(sized, ["tt", "fs_hot"], [1, 2, 3], tmp_path, 1, found)
    assert [len(found_corners["tt"][0]), found_corners["tt"][1]] == [2, [(3, "undecided")]]
    assert len(found_corners["fs_hot"][0]) == 3 and found_corners["fs_hot"][1] == []


def test_variant_samples_without_spread_fail(monkeypatch, tmp_path):
    found, sized = loaded()
    fake_samples(monkeypatch, {("tt", 1): sample(1.0), ("tt", 2): sample(1.0)})
    with pytest.raises(amplifier.sim.SimError):
        amplifier.variant_samples(sized, ["tt"], [1, 2], tmp_path, 1, found)


def test_sample_rows_give_sigma_and_lean(monkeypatch, tmp_path):
    found, sized = loaded()
    # held low above held high leans towards the held value
    fake_samples(monkeypatch, {("tt", 1): sample(1.0, 2.0, 0.0), ("tt", 2): sample(-1.0, 0.0, -2.0),
                               ("tt", 3): sample(3.0, 3.0, 3.0), ("ss_hot", 1): sample(0.0, -1.0, 1.0),
                               ("ss_hot", 2): sample(2.0, 1.0, 3.0), ("ss_hot", 3): "undecided"})
    lines = figures_script().sample_rows(found, sized, ["tt", "ss_hot"], range(1, 4), tmp_path, 1)
    assert "| tt | 3 of 3 | 2.00 | 1.00 | 0.67 |" in lines
    assert "| ss_hot | 2 of 3 | 1.41 | 1.00 | -1.00 |" in lines
    assert "- ss_hot, seed 3: undecided" in lines


def test_sample_rows_fail_with_one_decided_sample(monkeypatch, tmp_path):
    found, sized = loaded()
    fake_samples(monkeypatch, {("tt", 1): sample(1.0), ("tt", 2): "undecided"})
    with pytest.raises(StudyError, match="1 samples decided"):
        figures_script().sample_rows(found, sized, ["tt"], range(1, 3), tmp_path, 1)


def test_figures_script_refuses_a_load_without_line(capsys):
    with pytest.raises(SystemExit):
        figures_script().main(["half", "14"])
    with pytest.raises(SystemExit):
        figures_script().main(["line"])


@pytest.mark.parametrize("argv", [["sweep", "neutral_pmos_w"], ["sweep", "neutral_pmos_w", "wide"], ["line", "14", "20"],
                                  ["delay", "1.0"]])
def test_figures_script_refuses_bad_values(argv):
    with pytest.raises(SystemExit):
        figures_script().main(argv)


def test_sweep_refuses_an_unknown_key_or_a_size_outside_the_kit(tmp_path):
    found, sized = loaded()
    script = figures_script()
    with pytest.raises(StudyError, match="tail is not a size"):
        script.sweep_rows(found, sized, "tail", [1.0], ["tt"], tmp_path, 1)
    with pytest.raises(amplifier.sizes.SizesError, match="outside the kit"):
        script.sweep_rows(found, sized, "neutral_pmos_w", [1.0, 0.14], ["tt"], tmp_path, 1)


def test_estimate_rows_give_each_factor_and_the_share(monkeypatch, tmp_path):
    found, sized = loaded()
    factors = {"input": 1.0, "latch_nmos": 0.5}
    shares = {pair: offset.Share(factors.get(pair, 0.0), 4.0) for pair in found.pairs}
    monkeypatch.setattr(amplifier, "coefficients", lambda workers=None: {})
    monkeypatch.setattr(offset, "estimates",
                        lambda *args: [offset.Estimate("tt", 0.1, shares, (0.0, 0.2))])
    lines = figures_script().estimate_rows(found, sized, ["tt"], tmp_path, 1)
    assert lines[-1].startswith("| tt | 1.000 x 4.00 | 0.500 x 4.00 | 0.000 x 4.00 |")
    assert lines[-1].endswith("| 4.47 | 0.80 |")


def test_figures_script_refuses_an_unknown_candidate(capsys):
    assert figures_script().main(["delay", "--candidate", "folded"]) == 2
    assert "unknown candidate 'folded'" in capsys.readouterr().err

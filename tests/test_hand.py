import tomllib
from pathlib import Path

import pytest

from samsize import cli, sizes
from samsize.model import checks, hand, start
from samsize.model.devices import DEVICES
from samsize.sim import SimError

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design" / "sizes.toml"
CORNERS = ["tt", "ss_hot", "ff_cold", "sf_cold", "fs_hot"]


@pytest.fixture(scope="module")
def model_run():
    return hand.run(SIZES)


def test_model_command_prints_every_corner(tmp_path, capsys):
    assert cli.main(["model", "--build", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    rows = [line for line in printed.splitlines() if line.startswith("| ") and not line.startswith("| corner")]
    assert [row.split("|")[1].strip() for row in rows] == CORNERS
    assert str(tmp_path / "model" / "start.toml") in printed


def test_start_file_holds_every_device_on_its_grid_and_inside_its_bounds(tmp_path, model_run):
    sized, _, limited = model_run
    path = hand.write_start(tmp_path / "start.toml", sized, SIZES, limited)
    loaded = sizes.load(path)
    table = tomllib.loads(path.read_text())
    for device in DEVICES:
        width_key, length_key = device.keys
        width, length = loaded[device.section][width_key], loaded[device.section][length_key]
        assert device.width_um[0] <= width <= device.width_um[1]
        assert device.length_um[0] <= length <= device.length_um[1]
        assert abs(width / start.grid_um(device) - round(width / start.grid_um(device))) < 1e-6
        assert table["bounds"][device.section][width_key] == list(device.width_um)
    assert loaded["bitcell"] == sizes.load(SIZES)["bitcell"]
    assert 0 < loaded["timing"]["t_sae_ps"] < loaded["timing"]["cycle_ps"]


def test_every_corner_has_positive_figures(model_run):
    _, results, _ = model_run
    assert list(results) == CORNERS
    for result in results.values():
        assert result.read_ua > 0 and result.development_ps > 0
        assert result.read["total"] == pytest.approx(sum(result.read[name] for name in
                                                         ("wordline", "development", "sense", "output")))
    # the slow corner is slower than the fast one in every budget
    assert results["ss_hot"].read["total"] > results["ff_cold"].read["total"]
    assert results["ss_hot"].write["total"] > results["ff_cold"].write["total"]


def test_unknown_corner_fails():
    with pytest.raises(SimError, match="unknown corner 'nokit'"):
        hand.run(SIZES, corners=["nokit"])


def test_start_point_that_never_settles_fails(monkeypatch):
    monkeypatch.setattr(hand, "PASSES", 1)
    with pytest.raises(hand.ModelError, match="not settled after 1 passes"):
        hand.run(SIZES, corners=["tt"])


def test_model_against_the_transient_at_tt_and_ss_hot(tmp_path):
    rows = checks.compare(SIZES, tmp_path)
    assert {row[0] for row in rows} == {"tt", "ss_hot"}
    for corner, name, model, found in rows:
        assert abs(model / found - 1) <= checks.GOAL, f"{corner} {name}: model {model:.1f}, transient {found:.1f}"

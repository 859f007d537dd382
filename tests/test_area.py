import copy
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import area
from samsize import sizes
from samsize.model import devices

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "layout"
CASES = ROOT / "tests" / "cases"
DESIGN = {section: dict(table) for section, table in sizes.load(ROOT / "design" / "sizes.toml").items()}
UPPER = {section: dict(table) for section, table in sizes.load(CASES / "bitcell_upper.toml").items()}


def design_with(section, key, value):
    sized = copy.deepcopy(DESIGN)
    sized[section][key] = value
    return sized


def generate(tmp_path, cell, sizes_path):
    out = tmp_path / f"{cell}.gds"
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout",
                       KLAYOUT_PYTHONPATH=str(ROOT))
    result = subprocess.run(["klayout", "-zz", "-rd", f"sizes={sizes_path}", "-rd", f"out={out}", "-r",
                             str(LAYOUT / f"{cell}.py")], capture_output=True, text=True, cwd=ROOT, env=environment)
    return result, out


def extent_um(path):
    layout = db.Layout()
    layout.read(str(path))
    box = layout.top_cell().dbbox()
    return box.width(), box.height()


# design sizes

def test_design_area_equals_the_drawn_cells(tmp_path):
    drawn = {}
    for cell in ("bitcell", "bitcell_2x2", "sense_amp"):
        result, out = generate(tmp_path, cell, ROOT / "design" / "sizes.toml")
        assert result.returncode == 0, result.stderr
        drawn[cell] = extent_um(out)
    found = area.slice_area_um2(DESIGN)

    width, height = found["outlines"]["bitcell"]
    assert (width, height) == pytest.approx(drawn["bitcell"], abs=1e-6)
    assert (2 * width, 2 * height) == pytest.approx(drawn["bitcell_2x2"], abs=1e-6)
    assert found["outlines"]["sense_amp"] == pytest.approx(drawn["sense_amp"], abs=1e-6)
    assert found["parts"]["bitcell_array"] == pytest.approx(32 * math.prod(drawn["bitcell"]))
    assert found["parts"]["sense_amp"] == pytest.approx(math.prod(drawn["sense_amp"]))
    assert found["total"] == pytest.approx(sum(found["parts"].values()))
    assert found["estimated"] == ["precharge", "column_mux", "write_driver"]


def test_design_outlines_are_the_signed_off_ones():
    found = area.slice_area_um2(DESIGN)
    assert found["outlines"]["bitcell"] == pytest.approx((2.680, 3.670), abs=1e-9)
    assert found["outlines"]["sense_amp"] == pytest.approx((23.530, 16.020), abs=1e-9)


# the outline follows the devices

def test_wider_pass_gate_widens_the_bitcell():
    narrow = area.slice_area_um2(design_with("bitcell", "pass_gate_w", 0.50))
    wide = area.slice_area_um2(design_with("bitcell", "pass_gate_w", 0.60))
    assert wide["outlines"]["bitcell"][0] == pytest.approx(narrow["outlines"]["bitcell"][0] + 0.20)
    assert wide["outlines"]["bitcell"][1] == narrow["outlines"]["bitcell"][1]
    assert wide["total"] > narrow["total"]


def test_wider_pull_down_heightens_the_bitcell():
    design = area.slice_area_um2(DESIGN)
    wide = area.slice_area_um2(design_with("bitcell", "pull_down_w", 0.80))
    assert wide["outlines"]["bitcell"][1] > design["outlines"]["bitcell"][1]
    assert wide["total"] > design["total"]


def test_upper_bounds_draw_the_recorded_outline():
    found = area.slice_area_um2(UPPER)
    assert found["outlines"]["bitcell"] == pytest.approx((2.820, 4.030), abs=1e-9)
    assert found["parts"]["bitcell_array"] == pytest.approx(32 * 2.820 * 4.030)


# the estimate of the undrawn cells

def test_estimate_folds_a_device_wider_than_the_pitch():
    table = {"pull_up_w": 2.47, "pull_up_l": 0.13, "equaliser_w": 0.34, "equaliser_l": 0.13}
    one = area.estimate_um2(table, "precharge", 2.68)
    assert one == pytest.approx(2.68 * 3 * (0.13 + 0.38 + 0.30 + 0.21))
    table["pull_up_w"] = 2.48
    two = area.estimate_um2(table, "precharge", 2.68)
    assert two == pytest.approx(one + 2.68 * 2 * (0.13 + 0.38))


def test_estimated_cells_take_their_instances():
    found = area.slice_area_um2(DESIGN)
    pitch = found["outlines"]["bitcell"][0]
    for section, instances in (("precharge", 5), ("column_mux", 4), ("write_driver", 1)):
        assert found["parts"][section] == pytest.approx(instances * area.estimate_um2(DESIGN[section], section, pitch))


# refused sizes

def test_bounds_cover_every_drawn_device():
    found = area.drawable_bounds()
    wanted = {(entry.section, key) for entry in devices.DEVICES if entry.section in ("bitcell", "sense_amp")
              for key in entry.keys}
    assert set(found) == wanted
    for least, greatest in found.values():
        assert 0 < least < greatest


def steps():
    for (section, key), (least, greatest) in sorted(area.drawable_bounds().items()):
        step = 0.02 if (section, key) == ("sense_amp", "input_w") else 0.01
        yield section, key, least, greatest, step


@pytest.mark.parametrize("section, key, value", [
    *((section, key, round(least - step, 3)) for section, key, least, _, step in steps()),
    *((section, key, round(greatest + step, 3)) for section, key, _, greatest, step in steps()),
])
def test_size_past_a_drawable_bound_is_refused(section, key, value):
    with pytest.raises(area.GeometryError, match=re.escape(f"{section}.{key} = {value} um is outside the drawable")):
        area.slice_area_um2(design_with(section, key, value))


@pytest.mark.parametrize("section, key, value", [
    *((section, key, round(least + step / 2, 3)) for section, key, least, _, step in steps()),
])
def test_size_off_its_grid_is_refused(section, key, value):
    grid = "cannot be drawn as 2 pieces on" if key == "input_w" else "is off"
    with pytest.raises(area.GeometryError, match=re.escape(f"{section}.{key} = {value} um {grid} the 10 nm grid")):
        area.slice_area_um2(design_with(section, key, value))


def test_off_grid_messages_name_the_grid():
    with pytest.raises(area.GeometryError, match=r"sense_amp\.input_w = 4\.01 um cannot be drawn as 2 pieces"):
        area.slice_area_um2(design_with("sense_amp", "input_w", 4.01))
    with pytest.raises(area.GeometryError, match=r"bitcell\.pass_gate_w = 0\.305 um is off the 10 nm grid"):
        area.slice_area_um2(design_with("bitcell", "pass_gate_w", 0.305))


@pytest.mark.parametrize("section, key", [("bitcell", "pass_gate_l"), ("sense_amp", "latch_tail_l"),
                                          ("precharge", "equaliser_w"), ("column_mux", "pmos_l"),
                                          ("write_driver", "data_w")])
def test_missing_key_is_refused(section, key):
    sized = copy.deepcopy(DESIGN)
    del sized[section][key]
    with pytest.raises(area.GeometryError, match=re.escape(f"missing key {section}.{key}")):
        area.slice_area_um2(sized)


@pytest.mark.parametrize("section", ["bitcell", "sense_amp", "column_mux"])
def test_missing_section_is_refused(section):
    sized = copy.deepcopy(DESIGN)
    del sized[section]
    with pytest.raises(area.GeometryError, match=re.escape(f"missing section [{section}]")):
        area.slice_area_um2(sized)


@pytest.mark.parametrize("section, key, value", [("bitcell", "pull_up_w", "wide"), ("sense_amp", "tail_l", math.nan),
                                                 ("write_driver", "enable_w", True), ("precharge", "pull_up_l", None)])
def test_garbled_size_is_refused(section, key, value):
    with pytest.raises(area.GeometryError, match=re.escape(f"{section}.{key} = {value!r} is not a number")):
        area.slice_area_um2(design_with(section, key, value))


def test_estimated_device_under_the_kit_least_is_refused():
    with pytest.raises(area.GeometryError, match=r"column_mux\.nmos_w = 0\.14 um is under the kit's least 0\.15 um"):
        area.slice_area_um2(design_with("column_mux", "nmos_w", 0.14))


@pytest.mark.parametrize("value", ["0.305", "past"])
def test_generator_exits_with_the_key_named(tmp_path, value):
    if value == "past":
        value = f"{area.bitcell.drawable()['pass_gate_w'][1] + 0.01:.2f}"
    text = re.sub(r"(?m)^pass_gate_w = .*$", f"pass_gate_w = {value}", (ROOT / "design" / "sizes.toml").read_text())
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    for cell in ("bitcell", "bitcell_2x2"):
        result, out = generate(tmp_path, cell, path)
        assert result.returncode != 0
        assert f"bitcell.pass_gate_w = {value} um" in result.stderr
        assert not out.exists()


def test_missing_kit_is_an_error(tmp_path):
    environment = dict(os.environ, KLAYOUT_PATH="", PDK_ROOT=str(tmp_path / "nokit"))
    script = "from layout import common; common.load_kit()"
    result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert "no ihp-sg13g2 PCell library in KLAYOUT_PATH or under PDK_ROOT" in result.stderr

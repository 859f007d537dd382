import re
from pathlib import Path

import pytest

from samsize import netlist, sizes
from samsize.sizes import SizesError

ROOT = Path(__file__).resolve().parent.parent
GOOD = (ROOT / "design" / "sizes.toml").read_text()


def write(tmp_path, text):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return path


def with_value(key, value):
    return re.sub(rf"(?m)^{key} = .*$", f"{key} = {value}", GOOD)


def test_design_sizes_load():
    cell = sizes.load(ROOT / "design" / "sizes.toml")["bitcell"]
    assert cell.pull_down_w > cell.pass_gate_w


def test_missing_key_is_named(tmp_path):
    path = write(tmp_path, re.sub(r"(?m)^pass_gate_l = .*\n", "", GOOD))
    with pytest.raises(SizesError, match=rf"{re.escape(str(path))}: missing key bitcell.pass_gate_l"):
        sizes.load(path)


def test_missing_section_is_named(tmp_path):
    path = write(tmp_path, "source = 'none'\n")
    with pytest.raises(SizesError, match=r"missing section \[bitcell\]"):
        sizes.load(path)


@pytest.mark.parametrize("value, message", [('"0.6u"', "not a number"), ("true", "not a number"),
                                            ("0", "must be positive"), ("-0.6", "must be positive"),
                                            ("nan", "must be positive"), ("inf", "must be positive")])
def test_bad_value_is_named(tmp_path, value, message):
    path = write(tmp_path, with_value("pull_down_w", value))
    with pytest.raises(SizesError, match=rf"{re.escape(str(path))}: bitcell.pull_down_w = .* {message}"):
        sizes.load(path)


def test_five_nm_off_grid_fails(tmp_path):
    path = write(tmp_path, with_value("pull_up_w", "0.155"))
    with pytest.raises(SizesError, match=r"bitcell.pull_up_w = 0.155 um is off the 10 nm grid"):
        sizes.load(path)


def test_on_grid_value_passes(tmp_path):
    assert sizes.load(write(tmp_path, with_value("pull_up_w", "0.16")))["bitcell"].pull_up_w == 0.16


def test_garbled_file_fails(tmp_path):
    path = write(tmp_path, GOOD + "\npull_up_w == 3\n")
    with pytest.raises(SizesError, match="not readable as TOML"):
        sizes.load(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SizesError, match="no such sizes file"):
        sizes.load(tmp_path / "absent.toml")


def test_rendered_bitcell_carries_the_sizes(tmp_path):
    netlist.render(write(tmp_path, with_value("pull_down_w", "0.41")), tmp_path / "build")
    text = (tmp_path / "build" / "cells" / "bitcell.spice").read_text()
    assert ".subckt bitcell BL BLB WL Q QB VDD VSS" in text
    assert re.search(r"(?m)^XPD_Q Q QB VSS VSS sg13_lv_nmos w=0.41u l=0.13u", text)
    assert len(re.findall(r"(?m)^X", text)) == 6


def test_rendered_array_has_four_cells(tmp_path):
    netlist.render(ROOT / "design" / "sizes.toml", tmp_path)
    text = (tmp_path / "cells" / "bitcell_2x2.spice").read_text()
    assert ".subckt bitcell_2x2 BL0 BLB0 BL1 BLB1 WL0 WL1 VDD VSS" in text
    assert re.findall(r"(?m)^Xcell_1_0 BL0 BLB0 WL1 .* bitcell$", text)
    assert len(re.findall(r"(?m)^Xcell_\d_\d ", text)) == 4


def test_every_section_is_checked(tmp_path):
    path = write(tmp_path, with_value("input_w", "4.805"))
    with pytest.raises(SizesError, match="sense_amp.input_w = 4.805 um is off the 10 nm grid"):
        sizes.load(path)


def test_slice_sizes_load():
    sized = sizes.load(ROOT / "tests" / "cases" / "slice_sizes.toml")
    assert sized["sense_amp"].input_w == 4.8 and sized["timing"].t_sae_ps == 150

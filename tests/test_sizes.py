import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from samsize import cli, netlist, sizes
from samsize.model import devices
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
    with pytest.raises(SizesError, match=r"no section \[bitcell\]"):
        sizes.load(path)


def without_key(section, key):
    """The design's sizes with one key of one section left out."""
    text = with_size(section, key, "0.5")
    return text.replace(f"\n{key} = 0.5\n", "\n", 1)


def without_section(section):
    return re.sub(rf"(?ms)^\[{section}\]\n.*?(?=^\[|\Z)", "", GOOD)


REQUIRED = [(section, key) for section, keys in sizes.REQUIRED.items() for key in keys]


@pytest.mark.parametrize("section, key", REQUIRED)
def test_every_key_the_benches_read_is_required(tmp_path, section, key):
    path = write(tmp_path, without_key(section, key))
    with pytest.raises(SizesError, match=f"^{re.escape(f'{path}: missing key {section}.{key}')}$"):
        sizes.load(path)


@pytest.mark.parametrize("section", list(sizes.REQUIRED))
def test_every_section_the_benches_read_is_required(tmp_path, section):
    path = write(tmp_path, without_section(section))
    assert f"[{section}]" not in path.read_text()
    with pytest.raises(SizesError, match=f"^{re.escape(f'{path}: no section [{section}]')}$"):
        sizes.load(path)


def test_required_keys_alone_render(tmp_path):
    # the templates are strict, so a value they read beyond the required ones would fail here
    text = GOOD
    for section, keys in sizes.KEYS.items():
        for key in set(keys) - set(sizes.REQUIRED[section]):
            text = re.sub(rf"(?m)^{key} = .*\n", "", text)
    path = write(tmp_path, text)
    loaded = {section: sorted(table) for section, table in sizes.load(path).items()}
    assert loaded == {section: sorted(keys) for section, keys in sizes.REQUIRED.items()}
    written = netlist.render(path, tmp_path / "build")
    assert len(written) == len(netlist.CELLS) + len(netlist.BENCHES)


def test_bitline_load_may_be_given(tmp_path):
    path = write(tmp_path, GOOD.replace("[load]\n", "[load]\nbitline_ff = 10.6\n"))
    assert sizes.load(path)["load"].bitline_ff == 10.6


def test_binary_file_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_bytes(b"\x89PNG\r\n\x1a\n\x00\x00\x00\rIHDR")
    with pytest.raises(SizesError, match=f"^{re.escape(f'{path}: not a text file, so not a sizes file')}$"):
        sizes.load(path)


def test_control_characters_fail(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_bytes(b"\x00\x01\x02" + GOOD.encode())
    with pytest.raises(SizesError, match=f"^{re.escape(str(path))}: not readable as TOML"):
        sizes.load(path)


def test_folder_fails(tmp_path):
    with pytest.raises(SizesError, match=f"^{re.escape(f'{tmp_path}: a folder, not a sizes file')}$"):
        sizes.load(tmp_path)


def test_sizes_sit_below_the_layout():
    # a fresh process, so that no other test has imported the generators already
    script = ("import sys; from samsize import sizes; sizes.load(sys.argv[1]); "
              "print(sorted(name for name in sys.modules if name.split('.')[0] == 'layout' "
              "or name in ('samsize.netlist', 'samsize.cli')))")
    result = subprocess.run([sys.executable, "-c", script, str(ROOT / "design" / "sizes.toml")], cwd=ROOT,
                            capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "[]"


@pytest.mark.parametrize("first", ["layout.area", "layout.common", "samsize.netlist"])
def test_layout_and_netlist_import_first(first):
    result = subprocess.run([sys.executable, "-c", f"import {first}, samsize.sizes"], cwd=ROOT,
                            capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert result.returncode == 0, result.stderr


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
    path = write(tmp_path, with_value("tail_w", "4.805"))
    with pytest.raises(SizesError, match="sense_amp.tail_w = 4.805 um is off the 10 nm grid"):
        sizes.load(path)


# the input pair's width is drawn as 2 pieces, so the total steps by 20 nm

@pytest.mark.parametrize("value", ["4.01", "4.03", "4.005"])
def test_width_whose_pieces_are_off_grid_fails(tmp_path, value):
    path = write(tmp_path, with_value("input_w", value))
    message = (f"{path}: sense_amp.input_w = {float(value)!r} um cannot be drawn as 2 pieces on the 10 nm grid "
               "(steps of 20 nm)")
    with pytest.raises(SizesError, match=f"^{re.escape(message)}$"):
        sizes.load(path)


@pytest.mark.parametrize("value", ["4.00", "4.02"])
def test_width_whose_pieces_are_on_grid_loads(tmp_path, value):
    assert sizes.load(write(tmp_path, with_value("input_w", value)))["sense_amp"].input_w == float(value)


def test_length_of_a_split_device_keeps_the_plain_grid(tmp_path):
    assert sizes.load(write(tmp_path, with_value("input_l", "0.15")))["sense_amp"].input_l == 0.15
    path = write(tmp_path, with_value("input_l", "0.155"))
    with pytest.raises(SizesError, match=r"sense_amp\.input_l = 0\.155 um is off the 10 nm grid$"):
        sizes.load(path)


def test_slice_sizes_load():
    sized = sizes.load(ROOT / "tests" / "cases" / "slice_sizes.toml")
    assert sized["sense_amp"].input_w == 4.8 and sized["timing"].t_sae_ps == 150


# kit and generator limits

KIT_FILE = "sg13g2_tech.json"


def with_size(section, key, value):
    """The design's sizes with one key of one section set."""
    lines, current, count = [], None, 0
    for line in GOOD.splitlines():
        heading = re.fullmatch(r"\[(\w+)\]", line)
        if heading:
            current = heading[1]
        elif current == section and line.startswith(f"{key} = "):
            line, count = f"{key} = {value}", count + 1
        lines.append(line)
    assert count == 1, f"{section}.{key}"
    return "\n".join(lines) + "\n"


def test_kit_limits_come_from_the_technology_file():
    limits, source = sizes.kit_limits()
    assert source.name == KIT_FILE and source.is_file()
    for kind in ("nmos", "pmos"):
        assert limits[kind] == {"w": (0.15, 10.0), "l": (0.13, 10.0)}


KIT_PAST = [
    ("write_driver", "data_w", "0.14", "0.15 to 10 um for sg13_lv_nmos (nmos_minW and nmos_maxW"),
    ("write_driver", "data_l", "0.12", "0.13 to 10 um for sg13_lv_nmos (nmos_minL and nmos_maxL"),
    ("write_driver", "data_w", "10.01", "0.15 to 10 um for sg13_lv_nmos (nmos_minW and nmos_maxW"),
    ("write_driver", "data_l", "10.01", "0.13 to 10 um for sg13_lv_nmos (nmos_minL and nmos_maxL"),
    ("precharge", "pull_up_w", "0.14", "0.15 to 10 um for sg13_lv_pmos (pmos_minW and pmos_maxW"),
    ("precharge", "pull_up_l", "0.12", "0.13 to 10 um for sg13_lv_pmos (pmos_minL and pmos_maxL"),
    ("precharge", "pull_up_w", "10.01", "0.15 to 10 um for sg13_lv_pmos (pmos_minW and pmos_maxW"),
    ("precharge", "pull_up_l", "10.01", "0.13 to 10 um for sg13_lv_pmos (pmos_minL and pmos_maxL"),
    ("bitcell", "pull_down_w", "0.14", "0.15 to 10 um for sg13_lv_nmos"),
    ("bitcell", "pull_down_l", "0.12", "0.13 to 10 um for sg13_lv_nmos"),
    ("bitcell", "pull_up_w", "0.14", "0.15 to 10 um for sg13_lv_pmos"),
    ("bitcell", "pull_up_l", "0.12", "0.13 to 10 um for sg13_lv_pmos"),
    ("sense_amp", "tail_w", "10.01", "0.15 to 10 um for sg13_lv_nmos"),
    ("sense_amp", "latch_pmos_w", "10.01", "0.15 to 10 um for sg13_lv_pmos"),
    ("sense_amp", "tail_w", "16.01", "0.15 to 10 um for sg13_lv_nmos"),
    ("sense_amp", "input_w", "0.28", "0.3 to 20 um for sg13_lv_nmos in 2 pieces"),
    ("sense_amp", "input_w", "20.02", "0.3 to 20 um for sg13_lv_nmos in 2 pieces"),
]


@pytest.mark.parametrize("section, key, value, limits", KIT_PAST)
def test_size_past_the_kit_fails(tmp_path, section, key, value, limits):
    path = write(tmp_path, with_size(section, key, value))
    message = f"{path}: {section}.{key} = {float(value)!r} um is outside the kit's {limits}"
    with pytest.raises(SizesError, match=re.escape(message) + rf".* of .*{re.escape(KIT_FILE)}\)$"):
        sizes.load(path)


@pytest.mark.parametrize("section, key, value", [
    ("write_driver", "data_w", "0.15"), ("write_driver", "data_l", "0.13"),
    ("write_driver", "data_w", "10.00"), ("write_driver", "data_l", "10.00"),
    ("precharge", "pull_up_w", "0.15"), ("precharge", "pull_up_l", "0.13"),
    ("precharge", "pull_up_w", "10.00"), ("precharge", "pull_up_l", "10.00"),
    ("bitcell", "pull_down_w", "0.15"), ("bitcell", "pull_down_l", "0.13"),
    ("bitcell", "pull_up_w", "0.15"), ("bitcell", "pull_up_l", "0.13"),
    ("sense_amp", "tail_w", "10.00"), ("sense_amp", "latch_pmos_w", "10.00"),
    ("sense_amp", "input_w", "0.30"), ("sense_amp", "input_w", "20.00"),
])
def test_size_inside_the_kit_loads(tmp_path, section, key, value):
    assert sizes.load(write(tmp_path, with_size(section, key, value)))[section][key] == float(value)


# upper bounds of the generators that lie inside the kit's
DRAWN = [("bitcell", "pass_gate_w"), ("bitcell", "pull_up_w"), ("bitcell", "pull_up_l"),
         ("sense_amp", "input_l"), ("sense_amp", "reset_l")]


@pytest.mark.parametrize("section, key", DRAWN)
def test_size_past_a_generator_fails(tmp_path, section, key):
    from layout import area
    least, greatest = area.drawable_bounds()[(section, key)]
    assert greatest < 10
    value = f"{greatest + 0.01:.2f}"
    path = write(tmp_path, with_size(section, key, value))
    message = (f"{path}: {section}.{key} = {float(value)!r} um is outside the drawable {least:.2f} to "
               f"{greatest:.2f} um of the {section} layout generator")
    with pytest.raises(SizesError, match=re.escape(message)):
        netlist.load_sizes(path)
    assert sizes.load(path)[section][key] == float(value)


@pytest.mark.parametrize("section, key", DRAWN)
def test_size_at_a_generator_bound_loads(tmp_path, section, key):
    from layout import area
    greatest = area.drawable_bounds()[(section, key)][1]
    path = write(tmp_path, with_size(section, key, f"{greatest:.2f}"))
    assert netlist.load_sizes(path)[section][key] == pytest.approx(greatest)


def test_lower_generator_bound_is_held(tmp_path):
    # every generator starts at the kit's least today, so a raised least stands in for one that does not
    drawable = {("bitcell", "pull_up_w"): (0.20, 1.00)}
    loaded = sizes.load(write(tmp_path, with_size("bitcell", "pull_up_w", "0.20")), drawable)
    assert loaded["bitcell"].pull_up_w == 0.20
    path = write(tmp_path, with_size("bitcell", "pull_up_w", "0.19"))
    with pytest.raises(SizesError, match=r"bitcell\.pull_up_w = 0\.19 um is outside the drawable 0\.20 to 1\.00"):
        sizes.load(path, drawable)


def test_render_refuses_a_size_past_a_generator(tmp_path, capsys):
    path = write(tmp_path, with_size("bitcell", "pull_up_w", "1.01"))
    assert cli.main(["render", "--sizes", str(path), "--build", str(tmp_path / "build")]) == 2
    assert f"{path}: bitcell.pull_up_w = 1.01 um is outside the drawable" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("key, value, shown", [("pull_down_w", "0.10", "0.1"), ("pull_down_l", "0.10", "0.1"),
                                             ("pass_gate_w", "60", "60")])
def test_render_refuses_a_size_past_the_kit(tmp_path, capsys, key, value, shown):
    path = write(tmp_path, with_size("bitcell", key, value))
    assert cli.main(["render", "--sizes", str(path), "--build", str(tmp_path / "build")]) == 2
    assert f"{path}: bitcell.{key} = {shown} um is outside the kit's" in capsys.readouterr().err
    assert not (tmp_path / "build" / "cells").exists()


# unknown keys

@pytest.mark.parametrize("section, line, name", [
    ("bitcell", "pull_down_width = 0.60", "bitcell.pull_down_width"),
    ("precharge", "pull_up_m = 2", "precharge.pull_up_m"),
    ("write_driver", "data_nf = 2", "write_driver.data_nf"),
    ("sense_amp", "input_w_total = 4.00", "sense_amp.input_w_total"),
    ("timing", "t_sae_ns = 0.18", "timing.t_sae_ns"),
    ("timing", "t_wl_ps = 100", "timing.t_wl_ps"),
    ("load", "wordline_ff = 5.0", "load.wordline_ff"),
])
def test_unknown_key_fails(tmp_path, section, line, name):
    path = write(tmp_path, GOOD.replace(f"[{section}]\n", f"[{section}]\n{line}\n"))
    with pytest.raises(SizesError, match=rf"^{re.escape(str(path))}: unknown key {re.escape(name)}$"):
        sizes.load(path)


@pytest.mark.parametrize("before, after, message", [
    ("", "[sense_amplifier]\ninput_w = 4.00\n", "unknown section [sense_amplifier]"),
    ("", "[sense_amp.extra]\ninput_w = 4.00\n", "unknown key sense_amp.extra"),
    ('sources = "hand"\n', "", "unknown key sources"),
])
def test_unknown_section_fails(tmp_path, before, after, message):
    path = write(tmp_path, before + GOOD + "\n" + after)
    with pytest.raises(SizesError, match=re.escape(f"{path}: {message}")):
        sizes.load(path)


def test_section_must_be_a_table(tmp_path):
    path = write(tmp_path, "load = 14.6\n" + GOOD.split("[load]")[0])
    with pytest.raises(SizesError, match=re.escape(f"{path}: load = 14.6 is not a section")):
        sizes.load(path)


def test_source_must_be_text(tmp_path):
    path = write(tmp_path, re.sub(r"(?m)^source = .*$", "source = 3", GOOD))
    with pytest.raises(SizesError, match="source = 3 is not a string"):
        sizes.load(path)


def test_every_key_of_the_inventory_is_known():
    for entry in devices.DEVICES:
        assert set(entry.keys) <= set(sizes.KEYS[entry.section])
    assert sizes.KEYS["timing"] == list(devices.TIMING)


# the model's start file and its bounds

START = ROOT / "tests" / "cases" / "optimise" / "start.toml"


def test_start_file_loads_without_its_bounds():
    loaded = sizes.load(START)
    assert "bounds" not in loaded and loaded["load"].bitline_ff == 10.6


@pytest.mark.parametrize("old, new, message", [
    ("[bounds.timing]", "[bounds.load]", "unknown section [bounds.load]"),
    ("pull_down_w = [0.3, 0.8]", "pull_down_width = [0.3, 0.8]", "unknown key bounds.bitcell.pull_down_width"),
    ("t_sae_ps = [50, 600]", "t_sae_ps = [50, 600]\nt_wl_ps = [50, 600]", "unknown key bounds.timing.t_wl_ps"),
    ("pull_down_w = [0.3, 0.8]", "pull_down_w = [0.3]", "bounds.bitcell.pull_down_w = [0.3] is not a"),
    ("pull_down_w = [0.3, 0.8]", "pull_down_w = [0.8, 0.3]", "bounds.bitcell.pull_down_w = [0.8, 0.3] is not a"),
    ("pull_down_w = [0.3, 0.8]", 'pull_down_w = ["0.3", 0.8]', "bounds.bitcell.pull_down_w = ['0.3', 0.8] is not"),
])
def test_garbled_bounds_fail(tmp_path, old, new, message):
    text = START.read_text()
    assert text.count(old) == 1
    path = write(tmp_path, text.replace(old, new))
    with pytest.raises(SizesError, match=re.escape(f"{path}: {message}")):
        sizes.load(path)


@pytest.mark.parametrize("name", ["design/sizes.toml", "tests/cases/bitcell_between.toml",
                                  "tests/cases/bitcell_upper.toml", "tests/cases/parametric_sizes.toml",
                                  "tests/cases/slice_sizes.toml", "tests/cases/optimise/start.toml"])
def test_sizes_files_of_the_project_load(name):
    assert sizes.load(ROOT / name)["bitcell"]


@pytest.mark.parametrize("before, after, message", [
    ("bounds = 3\n", "", "bounds = 3 is not a table"),
    ("", "[bounds]\nbitcell = 3\n", "bounds.bitcell = 3 is not a table"),
])
def test_bounds_must_be_tables(tmp_path, before, after, message):
    path = write(tmp_path, before + GOOD + "\n" + after)
    with pytest.raises(SizesError, match=re.escape(f"{path}: {message}")):
        sizes.load(path)


def test_planted_faults_still_load(tmp_path):
    patched = 0
    for fault in sorted((ROOT / "tests" / "faults").glob("*.patch")):
        if "+++ b/design/sizes.toml" not in fault.read_text():
            continue
        copy = tmp_path / fault.stem
        (copy / "design").mkdir(parents=True)
        (copy / "design" / "sizes.toml").write_text(GOOD)
        result = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(fault)], capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
        assert sizes.load(copy / "design" / "sizes.toml")
        patched += 1
    assert patched == 3


# a missing or garbled limits source

def fake_kit(tmp_path, monkeypatch, params=None, text=None):
    real = sizes.kit_file()
    path = tmp_path / "kit" / sizes.KIT_TECHNOLOGY
    path.parent.mkdir(parents=True)
    if text is None:
        data = json.loads(real.read_text())
        data["techParams"].update(params or {})
        data["techParams"] = {key: value for key, value in data["techParams"].items() if value is not None}
        text = json.dumps(data)
    path.write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    return path


def test_copied_kit_gives_the_same_limits(tmp_path, monkeypatch):
    real = sizes.kit_limits()[0]
    path = fake_kit(tmp_path, monkeypatch)
    assert sizes.kit_limits() == (real, path)


@pytest.mark.parametrize("params, message", [
    ({"nmos_maxW": None}, "no techParams.nmos_maxW"),
    ({"pmos_minL": None}, "no techParams.pmos_minL"),
    ({"nmos_minW": "0.15q"}, "techParams.nmos_minW = '0.15q' is not a length"),
    ({"pmos_maxW": "wide"}, "techParams.pmos_maxW = 'wide' is not a length"),
    ({"pmos_minW": True}, "techParams.pmos_minW = True is not a length"),
    ({"nmos_minL": "12u"}, "nmos_minL = 12 um and nmos_maxL = 10 um are not a range"),
    ({"pmos_minW": "0u"}, "pmos_minW = 0 um and pmos_maxW = 10 um are not a range"),
])
def test_garbled_kit_limits_fail(tmp_path, monkeypatch, params, message):
    path = fake_kit(tmp_path, monkeypatch, params)
    with pytest.raises(SizesError, match=re.escape(f"{path}: {message}")):
        sizes.load(ROOT / "design" / "sizes.toml")


@pytest.mark.parametrize("text, message", [("{\"techParams\": {", "not readable as JSON"),
                                           ("[]", "no techParams table"),
                                           ("{\"techParams\": 3}", "no techParams table")])
def test_unreadable_kit_file_fails(tmp_path, monkeypatch, text, message):
    path = fake_kit(tmp_path, monkeypatch, text=text)
    with pytest.raises(SizesError, match=re.escape(f"{path}: ") + f".*{message}"):
        sizes.load(ROOT / "design" / "sizes.toml")


def test_missing_kit_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    path = tmp_path / "nokit" / sizes.KIT_TECHNOLOGY
    with pytest.raises(SizesError, match=re.escape(f"{path}: the kit's technology file cannot be read")):
        sizes.load(ROOT / "design" / "sizes.toml")


def test_unset_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SizesError, match="PDK_ROOT is not set"):
        sizes.load(ROOT / "design" / "sizes.toml")


@pytest.mark.parametrize("value, expected", [("0.15u", 0.15), ("150n", 0.15), (1.5e-7, 0.15), ("10u", 10.0),
                                             ("1e-05", 10.0)])
def test_kit_lengths_take_their_unit(value, expected):
    assert sizes.kit_length({"nmos_minW": value}, "nmos_minW", "kit") == expected

import math
import re
from pathlib import Path

import pytest

from samsize import netlist, sizes
from samsize.model import amplifier, offset
from samsize.model.amplifier import StudyError

ROOT = Path(__file__).resolve().parent.parent
NAMES = list(amplifier.CANDIDATES)
DESIGN = {name: dict(table) for name, table in sizes.load(ROOT / "design" / "sizes.toml").items()}


def loaded(name):
    found, table = amplifier.load(ROOT / "design" / "candidates" / f"{name}.toml", name)
    return found, amplifier.design(found, table, ROOT / "design" / "sizes.toml")


def cell(tmp_path, name, **extra):
    found, sized = loaded(name)
    folder = offset.write_cell(sized, tmp_path, found.amplifier, **extra)
    return (folder / "sense_amp.spice").read_text()


def edited(tmp_path, name, key, value):
    """The candidate's sizes file with one line set to value, or removed when value is None."""
    text = (ROOT / "design" / "candidates" / f"{name}.toml").read_text()
    pattern = re.compile(rf"^{key} = .*$\n", re.M)
    assert pattern.search(text), key
    text = pattern.sub("" if value is None else f"{key} = {value}\n", text)
    path = tmp_path / f"{name}.toml"
    path.write_text(text)
    return path


# rendering

@pytest.mark.parametrize("name", NAMES)
def test_candidate_renders_as_the_benches_expect(tmp_path, name):
    text = cell(tmp_path, name)
    assert ".subckt sense_amp DL DLB SAE DOUT VDD VSS" in text.splitlines()
    assert text.count(".subckt") == 1 and ".ends sense_amp" in text
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert devices
    for words in devices:
        assert words[5] in ("sg13_lv_nmos", "sg13_lv_pmos") and "ng=1" in words
        assert not any(word.startswith("m=") for word in words)
    assert "SHIFTED" not in text and "VSHIFT" not in text and "CWIRE" not in text


@pytest.mark.parametrize("name", NAMES)
def test_every_width_is_on_the_grid_and_inside_the_kit(tmp_path, name):
    text = cell(tmp_path, name)
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        width = float(re.search(r"\bw=([\d.]+)u", line)[1])
        length = float(re.search(r"\bl=([\d.]+)u", line)[1])
        assert 0.15 <= width <= 10.0 and 0.13 <= length <= 10.0, line
        assert abs(width * 100 - round(width * 100)) < 1e-6, line


@pytest.mark.parametrize("name", NAMES)
def test_candidate_decides_both_ways_at_tt(tmp_path, name):
    found, sized = loaded(name)
    values = amplifier.delay(found, sized, "tt", tmp_path)
    assert values["dout_ok"] == 1
    assert 0 < values["sense_delay_ps"] < 1000


@pytest.mark.parametrize("name", NAMES)
def test_at_most_two_gates_between_latch_and_dout(tmp_path, name):
    found, _ = loaded(name)
    assert amplifier.gates_to_output(cell(tmp_path, name), found.latch) <= amplifier.MOST_GATES


def test_gate_count_of_the_signed_off_cell_is_past_the_limit(tmp_path):
    # latch, buffer, two NAND gates and the output inverter
    folder = offset.write_cell(DESIGN, tmp_path)
    assert amplifier.gates_to_output((folder / "sense_amp.spice").read_text(), ("OUTN", "OUTP")) == 4


def test_gate_count_ignores_the_keeper_and_needs_a_path():
    text = "\n".join([
        "XIV NN OUTN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1",
        "XDN DOUT NN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1",
        "XKP_A DOUT DOUTB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1",
        "XKP_B DOUTB DOUT VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1",
        "XUP DOUTB OUTP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1",
    ])
    assert amplifier.gates_to_output(text, ("OUTN", "OUTP")) == 2
    with pytest.raises(StudyError, match="no path from the latch to DOUT"):
        amplifier.gates_to_output(text.replace("XDN DOUT", "XDN OTHER"), ("OUTN", "OUTP"))
    with pytest.raises(StudyError, match="latch net OUTX drives no device"):
        amplifier.gates_to_output(text, ("OUTN", "OUTX"))
    with pytest.raises(StudyError, match="not a transistor line"):
        amplifier.gates_to_output(text + "\nXR A B resistor", ("OUTN", "OUTP"))


# shifts and wiring

@pytest.mark.parametrize("name", NAMES)
def test_each_shift_sits_on_the_a_side_of_its_pair(tmp_path, name):
    found, _ = loaded(name)
    for pair in found.pairs:
        text = cell(tmp_path / pair, name, shifted=pair, shift_v=0.01)
        source = [line for line in text.splitlines() if line.startswith("VSHIFT")]
        assert len(source) == 1 and source[0].endswith("DC 0.01")
        net = source[0].split()[1]
        shifted = [line.split()[0] for line in text.splitlines()
                   if line.startswith("X") and net in line.split()[1:4]]
        assert shifted, pair
        assert all(re.search(r"_A[0-9PN]?$", device) for device in shifted), (pair, shifted)


@pytest.mark.parametrize("name", NAMES)
def test_unknown_pair_fails(tmp_path, name):
    found, sized = loaded(name)
    with pytest.raises(offset.OffsetError, match="unknown pair 'tail'"):
        offset.write_cell(sized, tmp_path, found.amplifier, "tail", 0.01)


@pytest.mark.parametrize("name", NAMES)
def test_wiring_load_sits_on_every_role_net(tmp_path, name):
    found, _ = loaded(name)
    clean = cell(tmp_path / "clean", name)
    text = cell(tmp_path / "loaded", name, wiring=amplifier.wiring(found))
    nets = {word for line in clean.splitlines() if line.startswith("X") for word in line.split()[1:5]}
    capacitors = {line.split()[1]: line.split()[3] for line in text.splitlines() if line.startswith("CWIRE")}
    assert set(capacitors) == set(found.roles)
    for net, role in found.roles.items():
        assert net in nets, net
        assert capacitors[net] == f"{amplifier.DRAWN_WIRING_FF[role]}f"


@pytest.mark.parametrize("name", NAMES)
def test_input_shift_moves_the_offset_by_itself(tmp_path, name):
    found, sized = loaded(name)
    nominal = offset.offset_mv(sized, "tt", tmp_path / "nominal", amplifier=found.amplifier)
    shifted = offset.offset_mv(sized, "tt", tmp_path / "shifted", "input", 0.02, amplifier=found.amplifier)
    assert abs(shifted - nominal) == pytest.approx(20.0, abs=0.5)


def test_pair_sigma_of_a_candidate_reads_its_own_section():
    found, sized = loaded("double_tail")
    coefficients = {"nmos": offset.pelgrom.Coefficients("nmos", 5.0, 0.0, 0.0, 0.5, 0.0, 0.0),
                    "pmos": offset.pelgrom.Coefficients("pmos", 3.0, 0.0, 0.0, 0.5, 0.0, 0.0)}
    table = sized["double_tail"]
    expected = 3.0 / math.sqrt(table["latch_pmos_w"] * table["latch_pmos_l"])
    assert offset.pair_sigma_mv(sized, "latch_pmos", coefficients, found.amplifier) == pytest.approx(expected)


# sizes files

@pytest.mark.parametrize("name", NAMES)
def test_candidate_sizes_file_loads(name):
    found, table = amplifier.load(ROOT / "design" / "candidates" / f"{name}.toml", name)
    assert found.name == name and set(table) == set(found.keys)


@pytest.mark.parametrize("key, value, message", [
    ("tail_w", "10.01", "outside the kit's 0.15 to 10 um"),
    ("tail_w", "0.14", "outside the kit's 0.15 to 10 um"),
    ("input_w", "20.02", "10.01 um per piece"),
    ("input_w", "0.28", "0.14 um per piece"),
    ("latch_nmos_l", "10.01", "outside the kit's 0.13 to 10 um"),
    ("latch_nmos_l", "0.12", "outside the kit's 0.13 to 10 um"),
    ("input_w", "8.01", "off the 20 nm grid of its 2 pieces"),
    ("tail_w", "1.005", "off the 10 nm grid"),
    ("tail_w", "0", "not a positive number"),
    ("tail_w", '"wide"', "not a positive number"),
    ("tail_w", None, "missing key"),
])
@pytest.mark.parametrize("name", NAMES)
def test_sizes_file_past_a_limit_is_refused(tmp_path, name, key, value, message):
    with pytest.raises(sizes.SizesError, match=re.escape(message)):
        amplifier.load(edited(tmp_path, name, key, value), name)


@pytest.mark.parametrize("key, value", [("tail_w", "10.00"), ("tail_w", "0.15"), ("input_w", "20.00"),
                                        ("input_w", "0.30"), ("latch_nmos_l", "10.00"), ("latch_nmos_l", "0.13")])
def test_sizes_file_at_a_limit_loads(tmp_path, key, value):
    _, table = amplifier.load(edited(tmp_path, "strongarm", key, value), "strongarm")
    assert table[key] == float(value)


@pytest.mark.parametrize("name", NAMES)
def test_sizes_file_with_an_unknown_key_is_refused(tmp_path, name):
    path = edited(tmp_path, name, "tail_l", "0.13\ntail_m = 2")
    with pytest.raises(sizes.SizesError, match=f"unknown key {name}.tail_m"):
        amplifier.load(path, name)


def test_sizes_file_with_an_unknown_section_or_two_candidates_is_refused(tmp_path):
    text = (ROOT / "design" / "candidates" / "strongarm.toml").read_text()
    path = tmp_path / "strongarm.toml"
    path.write_text(text + "\n[strongarm_fast]\ntail_w = 1.0\n")
    with pytest.raises(sizes.SizesError, match=r"unknown section \[strongarm_fast\]"):
        amplifier.load(path)
    path.write_text(text + "\n" + (ROOT / "design" / "candidates" / "double_tail.toml").read_text()
                    .replace("source = ", "# "))
    with pytest.raises(sizes.SizesError, match="2 candidate sections"):
        amplifier.load(path)
    with pytest.raises(sizes.SizesError, match="holds candidate strongarm, not double_tail"):
        amplifier.load(ROOT / "design" / "candidates" / "strongarm.toml", "double_tail")


def test_garbled_or_missing_sizes_file_is_refused(tmp_path):
    with pytest.raises(sizes.SizesError, match="not readable as TOML"):
        amplifier.load(ROOT / "tests" / "cases" / "amplifier_garbled.toml")
    with pytest.raises(sizes.SizesError, match="no such sizes file"):
        amplifier.load(tmp_path / "nokit.toml")


def test_folder_or_binary_sizes_file_is_refused(tmp_path):
    with pytest.raises(sizes.SizesError, match="a folder, not a sizes file"):
        amplifier.load(tmp_path)
    binary = tmp_path / "strongarm.toml"
    binary.write_bytes(bytes(range(128, 256)))
    with pytest.raises(sizes.SizesError, match="not a text file"):
        amplifier.load(binary)


def test_unknown_candidate_is_refused():
    with pytest.raises(StudyError, match="unknown candidate 'nokit'"):
        amplifier.candidate("nokit")


# reduction

@pytest.mark.parametrize("values, corner", [
    ({"tt": 6.0, "fs_hot": 8.0}, "fs_hot"),
    ({"fs_hot": 8.0, "tt": 6.0}, "fs_hot"),
    ({"tt": 8.0, "fs_hot": 6.0}, "tt"),
])
def test_worst_corner_takes_the_greatest_sigma(values, corner):
    assert amplifier.worst_corner(values) == (corner, 8.0)


@pytest.mark.parametrize("values, corner", [
    ({"tt": 0.7, "ss_hot": 0.5}, "ss_hot"),
    ({"ss_hot": 0.5, "tt": 0.7}, "ss_hot"),
    ({"tt": 0.5, "ss_hot": 0.7}, "tt"),
])
def test_least_share_takes_the_least(values, corner):
    assert amplifier.least_share(values) == (corner, 0.5)


def test_input_share_by_hand():
    assert amplifier.input_share({"input": 4.0, "latch_nmos": 2.0, "latch_pmos": 2.0}) == pytest.approx(16 / 24)
    assert amplifier.input_share({"latch_nmos": 3.0, "input": 3.0}) == pytest.approx(0.5)


@pytest.mark.parametrize("values, message", [
    ({"latch_nmos": 3.0}, "no referred sigma of the input pair"),
    ({"input": "3.0", "latch_nmos": 3.0}, "not a finite number"),
    ({"input": math.nan, "latch_nmos": 3.0}, "not a finite number"),
    ({"input": 3.0, "latch_nmos": -1.0}, "negative"),
    ({"input": 0.0, "latch_nmos": 0.0}, "every referred sigma is zero"),
])
def test_input_share_refuses_missing_or_garbled_values(values, message):
    with pytest.raises(StudyError, match=message):
        amplifier.input_share(values)


@pytest.mark.parametrize("values, message", [
    ({}, "no corners"),
    ({"tt": 6.0, "fs_hot": "8.0"}, "not a number"),
    ({"tt": 6.0, "fs_hot": math.inf}, "not finite"),
    ({"tt": 6.0, "fs_hot": 0.0}, "outside its valid range"),
])
def test_worst_corner_refuses_missing_or_garbled_values(values, message):
    with pytest.raises(StudyError, match=message):
        amplifier.worst_corner(values)


def test_ratios_need_the_same_corners():
    assert amplifier.ratios({"tt": 100.0, "ss_hot": 200.0}, {"ss_hot": 300.0, "tt": 150.0}) == {"tt": 1.5,
                                                                                               "ss_hot": 1.5}
    with pytest.raises(StudyError, match="plain delays at tt"):
        amplifier.ratios({"tt": 100.0}, {"tt": 150.0, "ss_hot": 300.0})
    with pytest.raises(StudyError, match="not a finite number"):
        amplifier.ratios({"tt": None}, {"tt": 150.0})


def test_area_by_hand():
    found = amplifier.Candidate("hand", "hand", (amplifier.Part("input", "nmos", pieces=2, instances=4),
                                                  amplifier.Part("tail", "nmos", instances=1)), {}, {}, ())
    total, height, gates = amplifier.area(found, {"input_w": 8.0, "input_l": 0.26, "tail_w": 12.0,
                                                  "tail_l": 0.13}, 10.72)
    # four rows of one finger, then a tail folded into two fingers of the 10.51 um row
    expected = 4 * (0.26 + 0.38 + 0.30 + 0.21) + (2 * (0.13 + 0.38) + 0.30 + 0.21)
    assert height == pytest.approx(expected)
    assert total == pytest.approx(10.72 * expected)
    assert gates == pytest.approx(4 * 4.0 * 0.26 + 12.0 * 0.13)


def test_pitch_is_four_bitcells():
    assert amplifier.pitch_um(DESIGN) == pytest.approx(10.72, abs=0.005)


# report

def result(delays=None):
    found, sized = loaded("double_tail")
    corners = ["tt", "ss_hot"]
    figures = lambda delay, kick: {"sense_delay_ps": delay, "kickback_mv": kick, "dout_ok": 1.0}
    plain = {"tt": figures(100.0, 50.0), "ss_hot": figures(150.0, 40.0)}
    wired = delays or {"tt": figures(150.0, 45.0), "ss_hot": figures(240.0, 35.0)}
    factors = {"input": 1.0, "latch_pmos": 0.5}
    shares = {pair: offset.Share(factors.get(pair, 0.0), 4.0) for pair in found.pairs}
    held = {"tt": (0.05, 0.15), "ss_hot": (0.3, -0.1)}
    estimates = {corner: offset.Estimate(corner, 0.1, shares, held[corner]) for corner in corners}
    return amplifier.Result(found, sized["double_tail"], corners, plain, wired, estimates, "ss_hot", [1.0, -1.0, 2.0],
                            range(12001, 12004), (300.0, 28.0, 20.0), 2, 10.72)


def test_report_gives_every_figure():
    text = amplifier.report(result())
    assert "| tt | 100.0 | 150.0 | 1.50 | 50.0 | 0.10 | 0.05, 0.15 | 4.47 | 0.80 |" in text
    assert "| ss_hot | 150.0 | 240.0 | 1.60 | 40.0 | 0.10 | 0.30, -0.10 | 4.47 | 0.80 |" in text
    assert "| loaded sense delay, worst corner | 240.0 ps (ss_hot) | at most 200 ps | missed |" in text
    assert "| offset sigma at ss_hot, 3 samples, seeds 12001 to 12003 | 1.53 mV (mean 0.67 mV) |" in text
    assert "| input share of the offset variance, least | 0.80 (tt) | at least 2/3 | met |" in text
    assert "| kickback, worst corner | 50.0 mV (tt) |" in text


def test_report_refuses_a_missing_corner():
    with pytest.raises(StudyError, match="plain delays at tt, ss_hot but loaded ones at tt"):
        amplifier.report(result({"tt": {"sense_delay_ps": 150.0, "kickback_mv": 45.0, "dout_ok": 1.0}}))

import math
from pathlib import Path

import pytest

from samsize import measure, netlist, sim, sizes
from samsize.model import offset, pelgrom
from samsize.model.offset import OffsetError

ROOT = Path(__file__).resolve().parent.parent
SIZED = {name: dict(table) for name, table in sizes.load(ROOT / "design" / "sizes.toml").items()}
COEFFICIENTS = {
    "nmos": pelgrom.Coefficients("nmos", 5.0, 0.0, 0.0, 0.5, 0.0, 0.0),
    "pmos": pelgrom.Coefficients("pmos", 3.0, 0.0, 0.0, 0.5, 0.0, 0.0),
}


def rendered(tmp_path, shifted):
    offset.render(SIZED, tmp_path, shifted, 0.01)
    return (tmp_path / "cells" / "sense_amp.spice").read_text()


def test_clean_cell_has_no_shift(tmp_path):
    assert "SHIFTED" not in rendered(tmp_path, None) and "VSHIFT" not in rendered(tmp_path, None)


@pytest.mark.parametrize("pair, device, net", [
    ("input", "XIN_A1", "DL"), ("intermediate", "XMI_A", "DIN"), ("latch_nmos", "XLN_A", "OUTP"),
    ("latch_pmos", "XLP_A", "OUTP"), ("buffer", "XBF_AN", "OUTN"),
])
def test_shift_sits_on_one_side_of_its_pair_only(tmp_path, pair, device, net):
    text = rendered(tmp_path, pair)
    assert f"VSHIFT {net}_SHIFTED {net} DC 0.01" in text
    shifted = [line.split()[0] for line in text.splitlines() if f"{net}_SHIFTED" in line.split()[1:3]]
    assert device in shifted
    assert not any(name.endswith("_B") or name.endswith("_B1") or name.endswith("_B2") for name in shifted)


def test_unknown_pair_fails(tmp_path):
    with pytest.raises(OffsetError, match="unknown pair 'tail'"):
        offset.render(SIZED, tmp_path, "tail", 0.01)


def test_pair_sigma_by_hand():
    amplifier = SIZED["sense_amp"]
    area = amplifier["input_w"] * amplifier["input_l"]
    assert offset.pair_sigma_mv(SIZED, "input", COEFFICIENTS) == pytest.approx(5.0 / math.sqrt(area))
    # a buffer inverter moves by half of each device's shift
    nmos = 5.0 / math.sqrt(amplifier["buffer_nmos_w"] * amplifier["buffer_nmos_l"])
    pmos = 3.0 / math.sqrt(amplifier["buffer_pmos_w"] * amplifier["buffer_pmos_l"])
    assert offset.pair_sigma_mv(SIZED, "buffer", COEFFICIENTS) == pytest.approx(math.hypot(nmos, pmos) / 2)


def test_estimate_adds_in_quadrature():
    shares = {"input": offset.Share(1.0, 3.0), "latch_pmos": offset.Share(0.5, 8.0)}
    assert offset.Estimate("tt", 0.0, shares).sigma_mv == pytest.approx(5.0)


def test_half_pair_halves_the_width_only():
    halved = offset.half_pair(SIZED)
    assert halved["sense_amp"]["input_w"] == SIZED["sense_amp"]["input_w"] / 2
    assert halved["sense_amp"]["input_l"] == SIZED["sense_amp"]["input_l"]
    assert SIZED["sense_amp"]["input_w"] == sizes.load(ROOT / "design" / "sizes.toml")["sense_amp"]["input_w"]


def test_input_shift_moves_the_offset_by_itself(tmp_path):
    # a threshold shift on the input pair is an input offset of the same size, so its factor is 1
    nominal = offset.offset_mv(SIZED, "tt", tmp_path / "nominal")
    shifted = offset.offset_mv(SIZED, "tt", tmp_path / "shifted", "input", 0.02)
    assert abs(shifted - nominal) == pytest.approx(20.0, abs=0.2)


# design review A1: the schematic cell's thresholds with DOUT held low and held high

CORNERS = ["tt", "ss_hot", "ff_cold", "sf_cold", "fs_hot"]


@pytest.fixture(scope="module")
def held_thresholds(tmp_path_factory):
    base = tmp_path_factory.mktemp("held")
    jobs = [lambda corner=corner: offset.offset_mv(SIZED, corner, base / corner, thresholds=True) for corner in CORNERS]
    return dict(zip(CORNERS, sim.parallel(jobs)))


@pytest.mark.parametrize("corner", CORNERS)
def test_thresholds_held_low_and_high_agree_within_1_mv(held_thresholds, corner):
    mean, (low, high) = held_thresholds[corner]
    assert mean == pytest.approx((low + high) / 2, abs=1e-9)
    assert abs(low - high) <= 1.0


# the offset search on a behavioural stand-in comparator with exact thresholds

STANDIN = ROOT / "tests" / "cases" / "comparator_standin.spice"


def standin_search(folder, low_uv, high_uv):
    cells = Path(folder) / "cells"
    cells.mkdir(parents=True)
    text = STANDIN.read_text().replace("LOW_UV", f"({low_uv:g})").replace("HIGH_UV", f"({high_uv:g})")
    (cells / "sense_amp.spice").write_text(text)
    deck = netlist.Deck("benches/sa_offset.sp.j2", netlist.context(sizes=SIZED), cells)
    sim.run(deck, Path(folder) / "run", "tt")
    lines = (Path(folder) / "run" / measure.OFFSET_TRIALS).read_text().splitlines()
    return lines, measure.offset_folder(Path(folder) / "run")


def widened(lines, held):
    return sum(1 for line in lines if line.split()[:2] == ["widened", held])


# the held-low window is -51.2 to 51.2 mV; the held-high window is 12.8 mV either side of the low end of the
# held-low bracket (51.1 mV for a held-low threshold of 51.15 mV, 51.2 mV for 51.25 mV, and so on)
@pytest.mark.parametrize("low_uv, high_uv, widened_low, widened_high", [
    (51150, 51100 + 12850, 0, 1),
    (51250, 51200 - 12750, 1, 0),
    (-51150, -51200 - 12850, 0, 1),
    (-51250, -51300 + 12750, 1, 0),
])
def test_search_just_inside_and_just_past_each_window(tmp_path, low_uv, high_uv, widened_low, widened_high):
    lines, found = standin_search(tmp_path, low_uv, high_uv)
    assert found["offset_low_mv"] == pytest.approx(low_uv / 1000, abs=1e-6)
    assert found["offset_high_mv"] == pytest.approx(high_uv / 1000, abs=1e-6)
    assert (widened(lines, "low"), widened(lines, "high")) == (widened_low, widened_high)
    assert found["widened"] == widened_low + widened_high
    counts = {line.split()[1]: int(line.split()[2]) for line in lines if line.startswith("trials ")}
    assert found["trials"] == counts["low"] + counts["high"]
    assert counts == {held: sum(1 for line in lines if line.split()[0] == held) for held in measure.HELD}


@pytest.mark.parametrize("low_uv, high_uv", [(4050, -1150), (-1150, 4050)])
def test_search_held_low_and_high_in_both_orders(tmp_path, low_uv, high_uv):
    lines, found = standin_search(tmp_path, low_uv, high_uv)
    assert (found["offset_low_mv"], found["offset_high_mv"]) == pytest.approx((low_uv / 1000, high_uv / 1000),
                                                                              abs=1e-6)
    assert found["offset_gap_mv"] == pytest.approx(2.6, abs=1e-6)
    assert found["trials"] == 18 and found["widened"] == 0


def test_search_that_never_flips_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="held low never flips inside 147.2 mV of zero"):
        standin_search(tmp_path, 150050, 150050)
    lines = (tmp_path / "run" / measure.OFFSET_TRIALS).read_text().splitlines()
    assert lines[-1] == "unbracketed low 147200"
    assert not any(line.startswith("window high") for line in lines)

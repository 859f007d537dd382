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


@pytest.mark.parametrize("lean, probes", [(0.009, 0), (0.011, 2)])
def test_thresholds_far_apart_fall_back_to_the_full_search(tmp_path, lean, probes):
    """A stand-in cell whose DL gate sees a share of DOUT leans that share of the supply towards the held value:
    10.8 mV stays inside the search held high's near range, and 13.2 mV misses it, so the full range is searched."""
    cells = offset.write_cell(SIZED, tmp_path / "deck")
    text = (cells / "sense_amp.spice").read_text().replace(".subckt sense_amp ", ".subckt sense_amp_inner ")
    (cells / "sense_amp.spice").write_text(
        text + f".subckt sense_amp DL DLB SAE DOUT VDD VSS\nblean DL_LEANED DL v = {lean} * v(DOUT)\n"
        "xinner DL_LEANED DLB SAE DOUT VDD VSS sense_amp_inner\n.ends sense_amp\n")
    deck = netlist.Deck("benches/sa_offset.sp.j2", netlist.context(sizes=SIZED), cells)
    sim.run(deck, tmp_path / "run", "tt")
    trials = (tmp_path / "run" / measure.OFFSET_TRIALS).read_text()
    assert [line.split()[0] for line in trials.splitlines()].count("probe") == probes
    found = measure.offset_folder(tmp_path / "run")
    assert found["offset_high_mv"] - found["offset_low_mv"] == pytest.approx(-lean * 1200, abs=0.5)

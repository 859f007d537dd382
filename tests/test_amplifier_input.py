import math
from pathlib import Path

import pytest

from samsize import netlist, sizes
from samsize.model import capacitance, hand
from samsize.model.capacitance import CapacitanceError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "design" / "sizes.toml"


@pytest.fixture(scope="module")
def amplifier(tmp_path_factory):
    return capacitance.amplifier_cell(DESIGN, tmp_path_factory.mktemp("amplifier"))


def test_input_against_the_kits_gate_capacitance(amplifier, tmp_path):
    # With SAE low the tail is off and the pair's sources float up to VDD less a few tens of mV, so each input
    # gate is off and mostly overlap: the off-state gate figure per um of width, with no scaling by length.
    measured = capacitance.amplifier_input_ff(amplifier, "tt", tmp_path)
    by_hand = hand.unit_figures("tt", tmp_path / "unit")["gate_off_nmos_ff_um"] * sizes.load(DESIGN)["sense_amp"]["input_w"]
    assert measured == pytest.approx(by_hand, rel=0.25)


def test_load_is_the_budget_less_the_input_at_ss_hot(amplifier, tmp_path):
    budget = capacitance.dataline_budget_ff(DESIGN, "ss_hot").total_ff
    measured = capacitance.amplifier_input_ff(amplifier, "ss_hot", tmp_path)
    assert sizes.load(DESIGN)["load"]["dataline_ff"] == math.ceil((budget - measured) * 10) / 10


@pytest.mark.parametrize("bench", ["sa_offset", "sa_delay"])
def test_both_benches_carry_the_sizes_load(tmp_path, bench):
    sized = sizes.load(DESIGN)
    sized["load"]["dataline_ff"] = 7.3
    text = netlist.Deck(f"benches/{bench}.sp.j2", netlist.context(sized)).text()
    assert ".param dataline=7.3f" in text.splitlines()
    assert "cdl dl 0 {dataline}" in text and "cdlb dlb 0 {dataline}" in text


def test_netlist_without_dl_fails():
    with pytest.raises(CapacitanceError, match="has no port DL"):
        capacitance.amplifier_input_ff(CASES / "caps_tile.spice", "tt")


def test_port_without_a_level_fails():
    with pytest.raises(CapacitanceError, match="port VSS has no known level"):
        capacitance.tile_node_ff(CASES / "caps_tile.spice", "BL0", "tt", levels={"BL0": "{vdd}", "WL0": "0",
                                                                                 "VDD": "{vdd}"})


def test_nodeset_on_an_absent_node_fails():
    with pytest.raises(CapacitanceError, match="has no node hold"):
        capacitance.tile_node_ff(CASES / "caps_tile.spice", "BL0", "tt", nodesets={"hold": 0})

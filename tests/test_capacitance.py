import re
import tomllib
from pathlib import Path

import pytest

from samsize import sim
from samsize.model import capacitance
from samsize.model.capacitance import LAYERS, CapacitanceError
from samsize.sim import SimError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SIZES = CASES / "slice_sizes.toml"
DEVICES = tomllib.loads((CASES / "caps_devices.toml").read_text())
NOMINAL = LAYERS["nominal"]


# wire by hand, nominal layers, aF

def test_bitline_cell_wire_by_hand():
    area = 0.20 * (2.70 * 67.225 + 0.97 * 18.180)
    fringe = 2 * (0.54 * 49.543 + 3.13 * 34.798)
    straps = 2 * (0.20 * 0.30 * 67.225 + 2 * 0.20 * 49.537 + 2 * 0.30 * 36.907)
    complement = 3.67 * 40.981 / (1.56 - 0.033)
    neighbour = 3.67 * 40.981 / (0.72 - 0.033)
    assert capacitance.bitline_cell_wire_af(NOMINAL, neighbour=False) == pytest.approx(
        area + fringe + straps + complement, rel=1e-12)
    assert capacitance.bitline_cell_wire_af(NOMINAL) == pytest.approx(
        area + fringe + straps + complement + neighbour, rel=1e-12)
    assert capacitance.bitline_cell_wire_af(NOMINAL) == pytest.approx(720.57, abs=0.01)


def test_dataline_wire_by_hand():
    per_um = 0.20 * 11.994 + 2 * 31.352 + 37.679 / (0.50 - 0.045)
    assert capacitance.dataline_wire_af_per_um(NOMINAL) == pytest.approx(per_um, rel=1e-12)
    assert capacitance.DATALINE_LENGTH_UM == pytest.approx(4 * 2.680 + 10.0)


def test_sidewall_closer_than_its_offset_raises():
    with pytest.raises(CapacitanceError, match="too small"):
        capacitance.sidewall_af_per_um((40.981, -0.033), 0.033)
    assert capacitance.sidewall_af_per_um((40.981, -0.033), 0.034) == pytest.approx(40981)


# budgets by hand from hand-written device figures

def test_bitline_parts_by_hand():
    parts = capacitance.bitline_parts(DEVICES, NOMINAL)
    wire = 8 * capacitance.bitline_cell_wire_af(NOMINAL) / 1000
    assert parts == pytest.approx({
        "pass-gate drains": 7 * 0.25 + 0.30,
        "wire": wire,
        "precharge pull-up": 0.50,
        "precharge equaliser": 0.25,
        "column mux leg": 0.55 + 1.00,
    }, rel=1e-12)
    assert sum(parts.values()) == pytest.approx(2.05 + 5.764580 + 0.50 + 0.25 + 1.55, abs=1e-5)


def test_bitline_with_every_wordline_low():
    parts = capacitance.bitline_parts(DEVICES, NOMINAL, neighbour=False, selected=False)
    assert parts["pass-gate drains"] == pytest.approx(8 * 0.25)
    assert parts["wire"] == pytest.approx(8 * capacitance.bitline_cell_wire_af(NOMINAL, neighbour=False) / 1000)


def test_dataline_parts_by_hand():
    parts = capacitance.dataline_parts(DEVICES, NOMINAL)
    wire = 20.72 * (0.20 * 11.994 + 2 * 31.352 + 37.679 / 0.455) / 1000
    assert parts == pytest.approx({
        "column mux legs": 0.60 + 1.05 + 3 * (0.50 + 0.75),
        "precharge pull-up": 0.50,
        "precharge equaliser": 0.25,
        "write driver": 1.00,
        "sense-amplifier input": 6.00,
        "wire": wire,
    }, rel=1e-12)
    assert sum(parts.values()) == pytest.approx(5.40 + 0.50 + 0.25 + 1.00 + 6.00 + 3.064774, abs=1e-5)


@pytest.mark.parametrize("budget", [capacitance.bitline_budget_ff, capacitance.dataline_budget_ff])
def test_budget_total_is_the_sum_of_its_parts(budget):
    found = budget(SIZES, "tt")
    assert found.total_ff == sum(found.parts.values())
    assert all(value > 0 for value in found.parts.values())
    assert found.corner == "tt"


def test_missing_device_figure_raises():
    figures = {name: value for name, value in DEVICES.items() if name != "pass_on"}
    with pytest.raises(KeyError):
        capacitance.bitline_parts(figures, NOMINAL)


# corners

@pytest.mark.parametrize("corner", ["nokit", None, 3, ""])
@pytest.mark.parametrize("budget", [capacitance.bitline_budget_ff, capacitance.dataline_budget_ff])
def test_garbled_or_missing_corner_raises(budget, corner):
    with pytest.raises(SimError, match="unknown corner"):
        budget(SIZES, corner)


def limits_with(tmp_path, cap):
    line = f'cap = "{cap}"\n' if cap else ""
    path = tmp_path / "limits.toml"
    path.write_text(f'[[corner]]\nname = "ss_hot"\nprocess = "ss"\nvdd = 1.2\ntemp = 125\n{line}')
    return path


@pytest.mark.parametrize("cap, variant", [("wcs", "maximum"), ("bcs", "minimum"), (None, "nominal")])
def test_cap_corner_of_the_limits(tmp_path, cap, variant):
    assert capacitance.layers(sim.Corner("ss_hot", "ss", 1.2, 125), limits_with(tmp_path, cap)) == LAYERS[variant]


def test_unknown_cap_corner_raises(tmp_path):
    with pytest.raises(CapacitanceError, match="unknown cap corner 'typical'"):
        capacitance.layers(sim.Corner("ss_hot", "ss", 1.2, 125), limits_with(tmp_path, "typical"))


def test_nominal_layers_lie_between_minimum_and_maximum():
    def leading(value):
        return value[0] if isinstance(value, tuple) else value

    for name in NOMINAL.__dataclass_fields__:
        low, middle, high = (leading(getattr(LAYERS[variant], name)) for variant in ("minimum", "nominal", "maximum"))
        assert low < middle < high, name


# sizes

def test_missing_size_section_raises(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(re.sub(r"(?ms)^\[sense_amp\]\n.*?(?=^\[)", "", SIZES.read_text()))
    with pytest.raises(CapacitanceError, match=r"no section \[sense_amp\]"):
        capacitance.slice_sizes(path)


@pytest.mark.parametrize("value", ['"0.3"', "-0.3", "nan", "0", "true"])
def test_garbled_size_raises(tmp_path, value):
    path = tmp_path / "sizes.toml"
    path.write_text(SIZES.read_text().replace("enable_w = 1.20", f"enable_w = {value}"))
    with pytest.raises(CapacitanceError, match="write_driver.enable_w"):
        capacitance.slice_sizes(path)


def test_missing_sizes_file_raises(tmp_path):
    with pytest.raises(CapacitanceError, match="no such sizes file"):
        capacitance.bitline_budget_ff(tmp_path / "absent.toml", "tt")


# extracted netlists

def test_three_pieces_sum_to_the_hand_addition():
    path = CASES / "caps_three_piece.spice"
    assert capacitance.net_capacitance_ff(path, "BL") == pytest.approx(1.25 + 0.5 + 0.25 + 0.125 + 0.0625, rel=1e-12)
    assert capacitance.net_couplings_ff(path, "BL") == pytest.approx(
        {"vss": 1.25, "vdd": 0.5, "wl": 0.25, "blb": 0.1875}, rel=1e-12)


def test_coupling_counts_once_from_either_side():
    path = CASES / "caps_three_piece.spice"
    assert capacitance.net_couplings_ff(path, "BLB") == pytest.approx({"bl": 0.1875, "vss": 4.0}, rel=1e-12)
    assert capacitance.net_couplings_ff(path, "bl")["blb"] == capacitance.net_couplings_ff(path, "blb")["bl"]


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(CapacitanceError, match="no such netlist"):
        capacitance.net_capacitance_ff(tmp_path / "absent.spice", "BL0")


def test_garbled_capacitor_raises():
    with pytest.raises(CapacitanceError, match="'onefemto' is not a number"):
        capacitance.net_capacitance_ff(CASES / "caps_garbled.spice", "BL")


@pytest.mark.parametrize("text, match", [
    (".subckt column BL VSS\nC0 BL VSS\n.ends\n", "capacitor with no value"),
    (".subckt column BL VSS\nC0 BL VSS -1f\n.ends\n", "negative or not finite"),
    ("C0 BL VSS 1f\n", "no .subckt"),
    ("+ C0 BL VSS 1f\n.subckt column BL VSS\n.ends\n", "continuation with no line before it"),
    (".subckt column BLB VSS\nC0 BLB VSS 1f\n.ends\n", "no net BL"),
])
def test_broken_netlist_raises(tmp_path, text, match):
    path = tmp_path / "broken.spice"
    path.write_text(text)
    with pytest.raises(CapacitanceError, match=match):
        capacitance.net_capacitance_ff(path, "BL")


@pytest.mark.parametrize("text, value", [("1.5f", 1.5e-15), ("2p", 2e-12), ("3e-16", 3e-16), ("1meg", 1e6),
                                         ("0.5fF", 0.5e-15), (".25u", 0.25e-6)])
def test_spice_numbers(text, value):
    assert capacitance.spice_number(text) == pytest.approx(value, rel=1e-12)


def test_garbled_spice_number_raises():
    with pytest.raises(ValueError):
        capacitance.spice_number("1.5.2f")


# against AC measurements

def test_operating_point_terms_match_an_ac_measurement():
    compared = capacitance.node_caps_ff(SIZES, "tt")
    assert set(compared) == set(capacitance.DEVICE_FIGURES)
    for name, (found, measured) in compared.items():
        # the selected pass gate is in saturation, where the AC current sees 5 % more than cdd + cgdol + cjd
        tolerance = 0.06 if name == "pass_on" else 0.005
        assert found == pytest.approx(measured, rel=tolerance), name


def test_tile_node_is_its_device_and_its_wiring():
    path = CASES / "caps_tile.spice"
    wiring = capacitance.net_capacitance_ff(path, "BL0")
    assert wiring == pytest.approx(1.5)
    total = capacitance.tile_node_ff(path, "BL0", "tt")
    assert total - wiring == pytest.approx(capacitance.device_caps_ff(SIZES, "tt")["pass_off"], rel=0.01)


def test_tile_without_the_port_raises():
    with pytest.raises(CapacitanceError, match="has no port BLB0"):
        capacitance.tile_node_ff(CASES / "caps_tile.spice", "BLB0", "tt")

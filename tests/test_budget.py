import math
from pathlib import Path

import pytest

from samsize import sizes
from samsize.model import budget
from samsize.model.budget import BudgetError

ROOT = Path(__file__).resolve().parent.parent
SIZES = sizes.load(ROOT / "tests" / "cases" / "slice_sizes.toml")
GATE = {"nmos": 1.0, "pmos": 1.2}
JUNCTION = {"nmos": 0.5, "pmos": 0.6}
DRIVE = {"nmos": 500.0, "pmos": 200.0}
RESISTANCE = {"nmos": 2000.0, "pmos": 4000.0}


def test_charge_time_by_hand():
    # 20 fF through 0.6 V at 100 uA is 120 ps
    assert budget.charge_time_ps(20, 0.6, 100) == pytest.approx(120)


def test_sense_by_hand():
    # input stage: intermediate gate 1.0 um at 0.26 (2 x 1.0 x 1.0 fF), input drains 4.8 x 0.5, reset drain
    # 0.3 x 0.6, pulled by half of 500 x 2.0 uA
    first_ff = 2.0 + 2.4 + 0.18
    first = first_ff * 0.6 / 500 * 1e3
    # latch: nmos 2.0 at 0.26 (4.0 fF), pmos 1.0 at 0.26 (2.4 fF), nmos drains (2.0 + 1.0) x 0.5, pmos drain
    # 1.0 x 0.6, buffer gates 1.0 x 1.0 + 1.0 x 1.2, lifted by half of 200 x 2.0 uA
    latch_ff = 4.0 + 2.4 + 1.5 + 0.6 + 1.0 + 1.2
    latch = latch_ff * 0.6 / 200 * 1e3
    assert budget.sense_ps(SIZES, GATE, JUNCTION, DRIVE, 1.2) == pytest.approx(first + latch)


def test_output_by_hand():
    nand_in = 0.3 * 1.0 + 0.6 * 1.2
    nand_out = 0.3 * 0.5 + 2 * 0.6 * 0.6
    inverter_in = 0.6 * 1.0 + 1.2 * 1.2
    buffer = (1.0 * 0.5 + 1.0 * 0.6 + nand_in) * 0.6 / (500 * 1.0) * 1e3
    first_nand = (nand_out + nand_in) * 0.6 / (200 * 0.6) * 1e3
    second_nand = (nand_out + nand_in + inverter_in) * 0.6 / (500 * 0.3 / 2) * 1e3
    inverter = (10 + 0.6 * 0.5 + 1.2 * 0.6) * 0.6 / (200 * 1.2) * 1e3
    assert budget.output_ps(SIZES, GATE, JUNCTION, DRIVE, 1.2) == pytest.approx(buffer + first_nand + second_nand
                                                                               + inverter)


def test_read_budget_adds_its_parts():
    parts = budget.read_budget(150, 120, 80, 60)
    assert parts["access"] == 260 and parts["total"] == 410


def test_write_budget_by_hand():
    parts = budget.write_budget(SIZES, 10, 20, GATE, JUNCTION, DRIVE, RESISTANCE, 1.2)
    assert parts["discharge"] == pytest.approx(30 * 0.6 / (500 * 1.2 / 2) * 1e3)
    assert parts["mux"] == pytest.approx(2000 / 0.6 * 10e-15 * math.log(2) * 1e12)
    storage_ff = 0.6 * 1.0 + 0.15 * 1.2 + (0.6 + 0.3) * 0.5 + 0.15 * 0.6
    assert parts["flip"] == pytest.approx(storage_ff * 0.6 / (500 * 0.3 - 200 * 0.15) * 1e3)
    assert parts["total"] == pytest.approx(parts["discharge"] + parts["mux"] + parts["flip"])


def test_a_pull_up_that_wins_never_flips():
    with pytest.raises(BudgetError, match="never flips"):
        budget.write_budget(SIZES, 10, 20, GATE, JUNCTION, {"nmos": 100.0, "pmos": 300.0}, RESISTANCE, 1.2)


@pytest.mark.parametrize("value", [0, -5.0, math.nan, None])
def test_garbled_figure_fails(value):
    with pytest.raises(BudgetError, match="must be a positive number"):
        budget.read_budget(150, value, 80, 60)
    with pytest.raises(BudgetError, match="must be a positive number"):
        budget.write_budget(SIZES, value, 20, GATE, JUNCTION, DRIVE, RESISTANCE, 1.2)


DOUBLE_TAIL = {"double_tail": {
    "input_w": 8.0, "reset_w": 0.5, "tail_w": 1.0, "intermediate_w": 4.0, "intermediate_l": 0.26,
    "latch_nmos_w": 2.0, "latch_nmos_l": 0.26, "latch_pmos_w": 6.0, "latch_pmos_l": 0.26, "latch_tail_w": 8.0,
    "inverter_nmos_w": 1.5, "inverter_nmos_l": 0.13, "inverter_pmos_w": 1.0, "inverter_pmos_l": 0.13,
    "driver_nmos_w": 1.0, "driver_nmos_l": 0.13, "driver_pmos_w": 4.0, "driver_pmos_l": 0.13,
    "keeper_nmos_w": 0.2, "keeper_nmos_l": 0.26, "keeper_pmos_w": 0.2, "keeper_pmos_l": 0.26,
}}


def test_double_tail_sense_by_hand():
    # input stage: intermediate gate 4.0 um at 0.26 (8.0 fF), input drains 8.0 x 0.5, reset drain 0.5 x 0.6,
    # pulled by half of 500 x 1.0 uA
    first = (8.0 + 4.0 + 0.3) * 0.6 / 250 * 1e3
    # latch output: nmos gate 2.0 at 0.26 (4.0 fF), pmos gate 6.0 at 0.26 (14.4 fF), nmos drains (2.0 + 4.0) x 0.5,
    # pmos drain 6.0 x 0.6, inverter gates 1.5 x 1.0 + 1.0 x 1.2, driver nmos gate 1.0 x 1.0, lifted by half of
    # 200 x 8.0 uA
    latch = (4.0 + 14.4 + 3.0 + 3.6 + 1.5 + 1.2 + 1.0) * 0.6 / 800 * 1e3
    assert budget.double_tail_sense_ps(DOUBLE_TAIL, GATE, JUNCTION, DRIVE, 1.2) == pytest.approx(first + latch)


def test_driver_output_by_hand():
    # DOUT: 10 fF, driver and keeper junctions (1.0 + 0.2) x 0.5 and (4.0 + 0.2) x 0.6, keeper gates at 0.26
    # (0.4 + 0.48 fF)
    dout_ff = 10 + 0.6 + 2.52 + 0.4 + 0.48
    # inverter: junctions 1.5 x 0.5 + 1.0 x 0.6, driver pmos gate 4.0 x 1.2, pulled by 500 x 1.5 uA
    inverter = (0.75 + 0.6 + 4.8) * 0.6 / 750 * 1e3
    # rising: 200 x 4.0 uA less the keeper nmos, 500 x 0.2 x 0.13 / 0.26; falling: 500 x 1.0 less the keeper
    # pmos, 200 x 0.2 / 2
    rising = inverter + dout_ff * 0.6 / (800 - 50) * 1e3
    falling = dout_ff * 0.6 / (500 - 20) * 1e3
    assert falling > rising
    assert budget.driver_output_ps(DOUBLE_TAIL, GATE, JUNCTION, DRIVE, 1.2) == pytest.approx(falling)
    # a pmos driver of 1.0 um leaves the rising read as the slower one: DOUT's pmos junction is 1.2 x 0.6, the
    # inverter carries 1.0 x 1.2 of driver gate, and 200 x 1.0 uA less the keeper's 50 lifts DOUT
    weak = {"double_tail": dict(DOUBLE_TAIL["double_tail"], driver_pmos_w=1.0)}
    dout_ff = 10 + 0.6 + 0.72 + 0.4 + 0.48
    rising = (0.75 + 0.6 + 1.2) * 0.6 / 750 * 1e3 + dout_ff * 0.6 / (200 - 50) * 1e3
    falling = dout_ff * 0.6 / (500 - 20) * 1e3
    assert rising > falling
    assert budget.driver_output_ps(weak, GATE, JUNCTION, DRIVE, 1.2) == pytest.approx(rising)


def test_a_keeper_that_outdrives_a_driver_fails():
    strong = {"double_tail": dict(DOUBLE_TAIL["double_tail"], keeper_pmos_w=6.0, keeper_pmos_l=0.13)}
    with pytest.raises(BudgetError, match="outdrives"):
        budget.driver_output_ps(strong, GATE, JUNCTION, DRIVE, 1.2)


STRONGARM = {"strongarm": {
    "input_w": 8.0, "input_l": 0.13, "tail_w": 4.0, "tail_l": 0.26, "latch_nmos_w": 2.0, "latch_nmos_l": 0.26,
    "latch_pmos_w": 1.0, "latch_pmos_l": 0.13, "reset_w": 0.5, "reset_l": 0.13,
    "inverter_nmos_w": 0.5, "inverter_nmos_l": 0.13, "inverter_pmos_w": 2.0, "inverter_pmos_l": 0.13,
    "driver_nmos_w": 2.0, "driver_nmos_l": 0.13, "driver_pmos_w": 3.0, "driver_pmos_l": 0.13,
    "keeper_nmos_w": 0.2, "keeper_nmos_l": 0.26, "keeper_pmos_w": 0.2, "keeper_pmos_l": 0.26,
    "neutral_pmos_w": 1.5, "neutral_pmos_l": 0.13,
}}


def test_strongarm_sense_by_hand():
    # input drain node: input and latch nmos junctions (8.0 + 2.0) x 0.5, reset drain 0.5 x 0.6
    drain = 5.0 + 0.3
    # latch output: nmos gate 2.0 at 0.26 (4.0 fF), pmos gate 1.0 x 1.2, junctions 2.0 x 0.5 and (1.0 + 0.5) x 0.6,
    # inverter gates 0.5 x 1.0 + 2.0 x 1.2, pmos driver gate 3.0 x 1.2, neutraliser gate 1.5 x 1.2
    output = 4.0 + 1.2 + 1.0 + 0.9 + 0.5 + 2.4 + 3.6 + 1.8
    # tail 4.0 um at 0.26 gives 500 x 4.0 / 2 uA, half of it per side
    assert budget.strongarm_sense_ps(STRONGARM, GATE, JUNCTION, DRIVE, 1.2) == pytest.approx(
        (drain + output) * 0.6 / 500 * 1e3)


def test_strongarm_output_by_hand():
    # DOUT: 10 fF, driver and keeper junctions (2.0 + 0.2) x 0.5 and (3.0 + 0.2) x 0.6, keeper gates at 0.26
    # (0.4 + 0.48 fF), neutraliser gate 1.5 x 1.2
    dout_ff = 10 + 1.1 + 1.92 + 0.4 + 0.48 + 1.8
    # rising: 200 x 3.0 uA less the keeper nmos, 500 x 0.2 x 0.13 / 0.26
    rising = dout_ff * 0.6 / (600 - 50) * 1e3
    # falling: the inverter's pmos, 200 x 2.0 uA, lifts its junctions 0.5 x 0.5 + 2.0 x 0.6 and the nmos driver's
    # gate 2.0 x 1.0, then 500 x 2.0 less the keeper pmos, 200 x 0.2 / 2, pulls DOUT down
    falling = (0.25 + 1.2 + 2.0) * 0.6 / 400 * 1e3 + dout_ff * 0.6 / (1000 - 20) * 1e3
    assert rising > falling
    assert budget.strongarm_output_ps(STRONGARM, GATE, JUNCTION, DRIVE, 1.2) == pytest.approx(rising)
    # a wide pmos driver leaves the falling read, through the inverter, as the slower one
    wide = {"strongarm": dict(STRONGARM["strongarm"], driver_pmos_w=12.0)}
    dout_ff = 10 + 1.1 + (12.0 + 0.2) * 0.6 + 0.4 + 0.48 + 1.8
    rising = dout_ff * 0.6 / (2400 - 50) * 1e3
    falling = (0.25 + 1.2 + 2.0) * 0.6 / 400 * 1e3 + dout_ff * 0.6 / (1000 - 20) * 1e3
    assert falling > rising
    assert budget.strongarm_output_ps(wide, GATE, JUNCTION, DRIVE, 1.2) == pytest.approx(falling)


def test_a_keeper_that_outdrives_a_strongarm_driver_fails():
    strong = {"strongarm": dict(STRONGARM["strongarm"], keeper_nmos_w=7.0, keeper_nmos_l=0.13)}
    with pytest.raises(BudgetError, match="outdrives"):
        budget.strongarm_output_ps(strong, GATE, JUNCTION, DRIVE, 1.2)

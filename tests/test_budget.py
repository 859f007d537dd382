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

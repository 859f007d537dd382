import math

import numpy as np
import pytest

from samsize import measure
from samsize.measure import MeasureError

CASES = measure.Path(__file__).parent / "cases"


def step(trip, low=0.0, high=1.0, points=1001):
    """An inverter with infinite gain: output high below trip, low above."""
    inputs = np.linspace(0, 1, points)
    return inputs, np.where(inputs < trip, high, low)


def linear(gain, points=201):
    inputs = np.linspace(0, 1, points)
    return inputs, 0.5 + gain * (0.5 - inputs)


# squares known by hand

def test_symmetric_steps_give_half_supply():
    lobes = measure.butterfly(step(0.5), step(0.5))
    assert lobes.low_q == pytest.approx(0.5, abs=2e-3)
    assert lobes.low_qb == pytest.approx(0.5, abs=2e-3)


@pytest.mark.parametrize("trips, small_lobe", [((0.6, 0.5), "low_qb"), ((0.5, 0.6), "low_q")])
def test_smaller_lobe_is_picked_in_either_order(trips, small_lobe):
    lobes = measure.butterfly(step(trips[0]), step(trips[1]))
    assert getattr(lobes, small_lobe) == pytest.approx(0.4, abs=2e-3)
    other = "low_q" if small_lobe == "low_qb" else "low_qb"
    assert getattr(lobes, other) == pytest.approx(0.5, abs=2e-3)
    assert lobes.snm == pytest.approx(0.4, abs=2e-3)


def test_degraded_low_level_shrinks_the_square():
    # read-like curves: the low output sits at 0.2, so each lobe spans 0.5 - 0.2 in one side
    lobes = measure.butterfly(step(0.5, low=0.2), step(0.5, low=0.2))
    assert lobes.snm == pytest.approx(0.3, abs=2e-3)


def test_monostable_pair_never_passes():
    lobes = measure.butterfly(linear(0.5), linear(0.5))
    assert lobes.snm <= 0


def test_one_missing_lobe_is_negative():
    # both trip points low: the state with Q low is lost
    lobes = measure.butterfly(step(0.1, low=0.3), step(0.9, low=0.3))
    assert lobes.snm <= 0


# second method

@pytest.mark.parametrize("case", ["snm_tt", "snm_fs_hot_1v08_sample1"])
@pytest.mark.parametrize("mode", ["read", "hold"])
def test_direct_search_agrees_with_rotated_axis(case, mode):
    q_to_qb = measure.read_curve(CASES / case / f"snm_{mode}_q.txt")
    qb_to_q = measure.read_curve(CASES / case / f"snm_{mode}_qb.txt")
    rotated = measure.butterfly(q_to_qb, qb_to_q)
    direct = measure.butterfly_direct(q_to_qb, qb_to_q, rotated.split_u)
    assert abs(rotated.low_q - direct.low_q) < 0.005
    assert abs(rotated.low_qb - direct.low_qb) < 0.005


def test_mismatch_sample_has_unequal_lobes():
    figures = measure.snm_folder(CASES / "snm_fs_hot_1v08_sample1")
    q_to_qb = measure.read_curve(CASES / "snm_fs_hot_1v08_sample1" / "snm_read_q.txt")
    qb_to_q = measure.read_curve(CASES / "snm_fs_hot_1v08_sample1" / "snm_read_qb.txt")
    lobes = measure.butterfly(q_to_qb, qb_to_q)
    assert abs(lobes.low_q - lobes.low_qb) > 0.02
    assert figures["read_snm_mv"] == pytest.approx(min(lobes.low_q, lobes.low_qb) * 1000)


def test_direct_search_on_hand_case():
    a, b = step(0.6), step(0.5)
    rotated = measure.butterfly(a, b)
    direct = measure.butterfly_direct(a, b, rotated.split_u)
    assert direct.low_qb == pytest.approx(0.4, abs=2e-3)
    assert direct.low_q == pytest.approx(0.5, abs=2e-3)


def test_bench_folder_figures():
    figures = measure.snm_folder(CASES / "snm_tt")
    assert 150 < figures["read_snm_mv"] < figures["hold_snm_mv"] < 600


# bad input

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such data file"):
        measure.snm_folder(tmp_path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "curve.txt"
    path.write_text("")
    with pytest.raises(MeasureError, match="too few"):
        measure.read_curve(path)


@pytest.mark.parametrize("line", ["0.1 0.2 oops", "0.1 0.2", "0.1 nan 0.3", "0.1 0.2 0.3 0.4"])
def test_garbled_row_fails(tmp_path, line):
    rows = [f"{x:.3f} {x:.3f} {1 - x:.3f}" for x in np.linspace(0, 1, 20)]
    rows.insert(7, line)
    path = tmp_path / "curve.txt"
    path.write_text(" v-sweep v(q) v(qb)\n" + "\n".join(rows) + "\n")
    with pytest.raises(MeasureError, match=":9:"):
        measure.read_curve(path)


def test_rising_curve_fails():
    inputs = np.linspace(0, 1, 50)
    with pytest.raises(MeasureError, match="rises"):
        measure.butterfly((inputs, 2 * inputs), step(0.5))


def test_command_line_reports_error(tmp_path, capsys):
    assert measure.main(["snm", str(tmp_path)]) == 1
    assert "no such data file" in capsys.readouterr().err


def test_command_line_prints_figures(capsys):
    assert measure.main(["snm", str(CASES / "snm_tt")]) == 0
    out = capsys.readouterr().out
    assert "read_snm_mv = " in out and "hold_snm_mv = " in out


def test_swapped_curves_give_the_same_smaller_lobe():
    q_to_qb = measure.read_curve(CASES / "snm_fs_hot_1v08_sample1" / "snm_read_q.txt")
    qb_to_q = measure.read_curve(CASES / "snm_fs_hot_1v08_sample1" / "snm_read_qb.txt")
    forward, backward = measure.butterfly(q_to_qb, qb_to_q), measure.butterfly(qb_to_q, q_to_qb)
    assert forward.low_q == pytest.approx(backward.low_qb, abs=1e-3)
    assert forward.low_qb == pytest.approx(backward.low_q, abs=1e-3)
    assert forward.snm == pytest.approx(backward.snm, abs=1e-3)

import math
from pathlib import Path

import numpy as np
import pytest

from samsize import measure
from samsize.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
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


# offset search

def search_rows(offset_v, halvings=11, low=-0.1, high=0.1, supply=1.2):
    """Trials of a comparator that flips above offset_v, as the sa_offset bench writes them (six digits in uV)."""
    def decide(vdiff):
        return supply if vdiff > offset_v else 0.0

    rows = [(low, 0.0, decide(low)), (high, 0.0, decide(high))]
    for _ in range(halvings):
        trial = float(f"{(low + high) / 2 * 1e6:.6g}") * 1e-6
        rows.append((trial, 0.0, decide(trial)))
        if decide(trial) > supply / 2:
            high = trial
        else:
            low = trial
    return rows


@pytest.mark.parametrize("offset_v", [0.0123456, -0.0431, 0.0, 0.0999])
def test_offset_search_finds_the_flip(offset_v):
    found = measure.offset_from_trials(1.2, search_rows(offset_v))
    assert abs(found - offset_v) <= measure.OFFSET_RESOLUTION_V / 2 + 1e-9


def test_offset_search_just_past_its_resolution_fails():
    # ten halvings of 200 mV leave 0.195 mV, eleven leave 0.098 mV
    with pytest.raises(MeasureError, match="wider than 0.1 mV"):
        measure.offset_from_trials(1.2, search_rows(0.01, halvings=10))
    # a range of 204.8 mV halved eleven times ends exactly on 0.1 mV
    rows = search_rows(0.01, low=-0.1024, high=0.1024, halvings=11)
    assert measure.offset_from_trials(1.2, rows) == pytest.approx(0.01, abs=0.05e-3)
    with pytest.raises(MeasureError, match="wider than 0.0999 mV"):
        measure.offset_from_trials(1.2, rows, resolution_v=0.0999e-3)


def test_offset_search_that_never_flips_fails():
    with pytest.raises(MeasureError, match="never flips in its range"):
        measure.offset_from_trials(1.2, search_rows(0.15))
    with pytest.raises(MeasureError, match="flips already at -100.0 mV"):
        measure.offset_from_trials(1.2, search_rows(-0.15))


def test_offset_search_needs_a_held_and_decided_dout():
    rows = search_rows(0.01)
    vdiff, _, dout = rows[4]
    with pytest.raises(MeasureError, match="not held low"):
        measure.offset_from_trials(1.2, rows[:4] + [(vdiff, 0.7, dout)] + rows[5:])
    with pytest.raises(MeasureError, match="undecided"):
        measure.offset_from_trials(1.2, [(rows[0][0], 0.0, 0.2)] + rows[1:])
    with pytest.raises(MeasureError, match="undecided"):
        measure.offset_from_trials(1.2, rows[:1] + [(rows[1][0], 0.0, 1.0)] + rows[2:])
    # a trial near the flip that is still resolving is taken at half supply, in both directions
    resolving_high = rows[:4] + [(vdiff, 0.0, 0.61 if dout > 0.6 else 0.59)] + rows[5:]
    assert measure.offset_from_trials(1.2, resolving_high) == measure.offset_from_trials(1.2, rows)


def test_offset_search_off_the_middle_fails():
    rows = search_rows(0.01)
    vdiff, preset, dout = rows[5]
    with pytest.raises(MeasureError, match="not at the middle"):
        measure.offset_from_trials(1.2, rows[:5] + [(vdiff + 1e-6, preset, dout)] + rows[6:])


def write_trials(path, rows, supply="1.2", header="vdiff_uv preset_dout_v dout_v"):
    lines = [f"supply_v {supply}", header] + [f"{vdiff * 1e6:.6g} {preset} {dout}" for vdiff, preset, dout in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_offset_folder_prints_the_offset(tmp_path, capsys):
    write_trials(tmp_path / measure.OFFSET_TRIALS, search_rows(-0.0217))
    assert measure.main(["offset", str(tmp_path)]) == 0
    printed = capsys.readouterr().out.strip()
    assert printed.startswith("offset_mv = ") and abs(float(printed.split()[-1]) + 21.7) <= 0.05


@pytest.mark.parametrize("text", [
    "",
    "supply_v 1.2\nvdiff_v preset_dout_v dout_v\n-100000 0 0\n",
    "supply_v 1.2\nvdiff_uv preset_dout_v dout_v\n-100000 0\n",
    "supply_v 1.2\nvdiff_uv preset_dout_v dout_v\n-100000 0 low\n",
    "supply_v nan\nvdiff_uv preset_dout_v dout_v\n-100000 0 0\n",
    "supply_v 1.2\nvdiff_uv preset_dout_v dout_v\n-100000 0 inf\n",
])
def test_garbled_offset_file_fails(tmp_path, text):
    path = tmp_path / measure.OFFSET_TRIALS
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.offset_folder(tmp_path)


def test_missing_offset_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.offset_folder(tmp_path)
    assert measure.main(["offset", str(tmp_path)]) == 1


# squares drawn on the butterfly

@pytest.mark.parametrize("mode", ["read", "hold"])
def test_drawn_squares_are_the_figures_and_touch_both_curves(mode):
    folder = ROOT / "tests" / "cases" / "snm_tt"
    q_to_qb = measure.read_curve(folder / f"snm_{mode}_q.txt")
    qb_to_q = measure.read_curve(folder / f"snm_{mode}_qb.txt")
    lobes = measure.butterfly(q_to_qb, qb_to_q)
    step = float(np.min(np.diff(np.sort(q_to_qb[0]))))
    order = np.argsort(qb_to_q[0])
    for figure, square in ((lobes.low_q, lobes.square_q), (lobes.low_qb, lobes.square_qb)):
        (left, bottom), (right, top) = square
        assert right - left == pytest.approx(figure, abs=1e-9)
        assert top - bottom == pytest.approx(figure, abs=1e-9)
        # one corner on each curve: Q forced gives QB, QB forced gives Q
        corners = [(left, bottom), (right, top)]
        on_q_forced = [abs(np.interp(x, q_to_qb[0], q_to_qb[1]) - y) for x, y in corners]
        on_qb_forced = [abs(np.interp(y, qb_to_q[0][order], qb_to_q[1][order]) - x) for x, y in corners]
        assert min(on_q_forced) <= step and min(on_qb_forced) <= step
        assert np.argmin(on_q_forced) != np.argmin(on_qb_forced)

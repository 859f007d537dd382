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

def search_rows(offset_v, halvings=11, low=-0.1, high=0.1, supply=1.2, held="low"):
    """Trials of a comparator that flips above offset_v, as the sa_offset bench writes them (six digits in uV),
    with DOUT at the held value before each trial."""
    def decide(vdiff):
        return supply if vdiff > offset_v else 0.0

    preset = 0.0 if held == "low" else supply
    rows = [(low, preset, decide(low)), (high, preset, decide(high))]
    for _ in range(halvings):
        trial = float(f"{(low + high) / 2 * 1e6:.6g}") * 1e-6
        rows.append((trial, preset, decide(trial)))
        if decide(trial) > supply / 2:
            high = trial
        else:
            low = trial
    return rows


@pytest.mark.parametrize("held", ["low", "high"])
@pytest.mark.parametrize("offset_v", [0.0123456, -0.0431, 0.0, 0.0999])
def test_offset_search_finds_the_flip(offset_v, held):
    found = measure.offset_from_trials(1.2, search_rows(offset_v, held=held), held=held)
    assert abs(found - offset_v) <= measure.OFFSET_RESOLUTION_V / 2 + 1e-9


@pytest.mark.parametrize("held", ["low", "high"])
def test_offset_search_just_past_its_resolution_fails(held):
    # ten halvings of 200 mV leave 0.195 mV, eleven leave 0.098 mV
    with pytest.raises(MeasureError, match="wider than 0.1 mV"):
        measure.offset_from_trials(1.2, search_rows(0.01, halvings=10, held=held), held=held)
    # a range of 204.8 mV halved eleven times ends exactly on 0.1 mV
    rows = search_rows(0.01, low=-0.1024, high=0.1024, halvings=11, held=held)
    assert measure.offset_from_trials(1.2, rows, held=held) == pytest.approx(0.01, abs=0.05e-3)
    with pytest.raises(MeasureError, match="wider than 0.0999 mV"):
        measure.offset_from_trials(1.2, rows, resolution_v=0.0999e-3, held=held)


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
    for index in (-1, -2):
        vdiff, _, dout = rows[index]
        resolving = rows[:index] + [(vdiff, 0.0, 0.61 if dout > 0.6 else 0.59)] + rows[index:][1:]
        assert measure.offset_from_trials(1.2, resolving) == measure.offset_from_trials(1.2, rows)


@pytest.mark.parametrize("held", ["low", "high"])
def test_resolving_trial_far_from_the_flip_fails(monkeypatch, held):
    rows = search_rows(0.01, held=held)
    flip = measure.offset_from_trials(1.2, rows, held=held)
    index = 7
    vdiff, preset, dout = rows[index]
    distance = abs(vdiff - flip)
    assert 0.5e-3 < distance < 2e-3
    resolving = rows[:index] + [(vdiff, preset, 0.59 if dout < 0.6 else 0.61)] + rows[index + 1:]
    monkeypatch.setattr(measure, "OFFSET_RESOLVING_V", distance * (1 + 1e-6))
    assert measure.offset_from_trials(1.2, resolving, held=held) == flip
    monkeypatch.setattr(measure, "OFFSET_RESOLVING_V", distance * (1 - 1e-6))
    with pytest.raises(MeasureError, match="undecided, DOUT at 0.(590|610) V after the trial"):
        measure.offset_from_trials(1.2, resolving, held=held)


def test_resolving_trial_limit_is_1_mv():
    rows = search_rows(0.01)
    flip = measure.offset_from_trials(1.2, rows)
    for index, expected in ((7, True), (6, False)):
        vdiff, preset, dout = rows[index]
        resolving = rows[:index] + [(vdiff, preset, 0.59 if dout < 0.6 else 0.61)] + rows[index + 1:]
        assert (abs(vdiff - flip) <= 1e-3) is expected
        if expected:
            assert measure.offset_from_trials(1.2, resolving) == flip
        else:
            with pytest.raises(MeasureError, match="mV from the flip"):
                measure.offset_from_trials(1.2, resolving)


def test_offset_search_held_high_needs_dout_high_before_each_trial():
    rows = search_rows(0.01, held="high")
    vdiff, _, dout = rows[4]
    with pytest.raises(MeasureError, match="not held high"):
        measure.offset_from_trials(1.2, rows[:4] + [(vdiff, 1.07, dout)] + rows[5:], held="high")
    assert measure.offset_from_trials(1.2, rows[:4] + [(vdiff, 1.09, dout)] + rows[5:], held="high") == pytest.approx(
        measure.offset_from_trials(1.2, rows, held="high"))
    with pytest.raises(MeasureError, match="not held high"):
        measure.offset_from_trials(1.2, search_rows(0.01), held="high")
    with pytest.raises(MeasureError, match="not held low"):
        measure.offset_from_trials(1.2, rows)
    with pytest.raises(MeasureError, match="neither low nor high"):
        measure.offset_from_trials(1.2, rows, held="middle")


def test_offset_search_off_the_middle_fails():
    rows = search_rows(0.01)
    vdiff, preset, dout = rows[5]
    with pytest.raises(MeasureError, match="not at the middle"):
        measure.offset_from_trials(1.2, rows[:5] + [(vdiff + 1e-6, preset, dout)] + rows[6:])


def trial_lines(searches, supply="1.2", header="held vdiff_uv preset_dout_v dout_v"):
    return [f"supply_v {supply}", header] + [f"{held} {vdiff * 1e6:.6g} {preset} {dout}"
                                             for held, rows in searches.items() for vdiff, preset, dout in rows]


def write_trials(folder, low_v, high_v, supply="1.2"):
    searches = {"low": search_rows(low_v), "high": search_rows(high_v, held="high")}
    path = folder / measure.OFFSET_TRIALS
    path.write_text("\n".join(trial_lines(searches, supply)) + "\n")
    return path


@pytest.mark.parametrize("low_v, high_v", [(0.0123, 0.0081), (0.0081, 0.0123), (-0.0217, 0.0033), (0.0033, -0.0217)])
def test_offset_is_the_mean_and_the_gap_is_half_the_difference(tmp_path, low_v, high_v):
    write_trials(tmp_path, low_v, high_v)
    found = measure.offset_folder(tmp_path)
    assert set(found) == {"offset_mv", "offset_gap_mv", "offset_low_mv", "offset_high_mv"}
    assert found["offset_low_mv"] == pytest.approx(low_v * 1e3, abs=0.05)
    assert found["offset_high_mv"] == pytest.approx(high_v * 1e3, abs=0.05)
    assert found["offset_mv"] == pytest.approx((low_v + high_v) / 2 * 1e3, abs=0.05)
    assert found["offset_gap_mv"] == pytest.approx(abs(high_v - low_v) / 2 * 1e3, abs=0.05)
    assert found["offset_gap_mv"] > 0


def test_offset_thresholds_by_hand():
    assert measure.offset_thresholds(0.012, 0.008) == pytest.approx(
        {"offset_mv": 10.0, "offset_gap_mv": 2.0, "offset_low_mv": 12.0, "offset_high_mv": 8.0})
    assert measure.offset_thresholds(0.008, 0.012) == pytest.approx(
        {"offset_mv": 10.0, "offset_gap_mv": 2.0, "offset_low_mv": 8.0, "offset_high_mv": 12.0})


def test_offset_folder_prints_every_figure(tmp_path, capsys):
    write_trials(tmp_path, -0.0217, -0.0193)
    assert measure.main(["offset", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert list(printed) == ["offset_mv", "offset_gap_mv", "offset_low_mv", "offset_high_mv"]
    assert abs(float(printed["offset_mv"]) + 20.5) <= 0.05
    assert abs(float(printed["offset_gap_mv"]) - 1.2) <= 0.05


def test_offset_folder_reads_signoff_dir(tmp_path, capsys, monkeypatch):
    write_trials(tmp_path, 0.002, 0.001)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["offset"]) == 0
    assert capsys.readouterr().out.startswith("offset_mv = 1.5")


ROW = "low -100000 0 0"


@pytest.mark.parametrize("text", [
    "",
    "supply_v 1.2\n",
    "supply_v 1.2\nvdiff_uv preset_dout_v dout_v\n-100000 0 0\n",
    "supply_v 1.2\nheld vdiff_v preset_dout_v dout_v\nlow -100000 0 0\n",
    "supply_v 1.2\nheld vdiff_uv preset_dout_v dout_v\nlow -100000 0\n",
    "supply_v 1.2\nheld vdiff_uv preset_dout_v dout_v\nlow -100000 0 low\n",
    "supply_v 1.2\nheld vdiff_uv preset_dout_v dout_v\nmiddle -100000 0 0\n",
    "supply_v nan\nheld vdiff_uv preset_dout_v dout_v\nlow -100000 0 0\n",
    "supply_v 1.2v\nheld vdiff_uv preset_dout_v dout_v\nlow -100000 0 0\n",
    "supply_v 1.2\nheld vdiff_uv preset_dout_v dout_v\nlow -100000 0 inf\n",
])
def test_garbled_offset_file_fails(tmp_path, text, capsys):
    (tmp_path / measure.OFFSET_TRIALS).write_text(text)
    with pytest.raises(MeasureError):
        measure.offset_folder(tmp_path)
    assert measure.main(["offset", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_truncated_or_reordered_offset_file_fails(tmp_path, capsys):
    lines = write_trials(tmp_path, 0.004, 0.003).read_text().splitlines()
    path = tmp_path / measure.OFFSET_TRIALS
    cases = {
        "no trials with DOUT held high": lines[:15],
        "wider than 0.1 mV": lines[:-1],
        "found 3 words": lines[:-1] + [" ".join(lines[-1].split()[:3])],
        "held low are split": lines[:20] + lines[2:3] + lines[20:],
    }
    for message, kept in cases.items():
        path.write_text("\n".join(kept) + "\n")
        with pytest.raises(MeasureError, match=message):
            measure.offset_folder(tmp_path)
    assert measure.main(["offset", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_undecided_offset_file_fails(tmp_path, capsys):
    searches = {"low": search_rows(0.004), "high": search_rows(0.003, held="high")}
    vdiff, preset, _ = searches["high"][1]
    searches["high"][1] = (vdiff, preset, 0.6)
    (tmp_path / measure.OFFSET_TRIALS).write_text("\n".join(trial_lines(searches)) + "\n")
    with pytest.raises(MeasureError, match="DOUT held high: undecided, DOUT at 0.600 V"):
        measure.offset_folder(tmp_path)
    assert measure.main(["offset", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_missing_offset_file_fails(tmp_path, capsys):
    with pytest.raises(MeasureError, match="no such file"):
        measure.offset_folder(tmp_path)
    assert measure.main(["offset", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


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


# the search held high starts from 24 mV around the threshold held low

def near_rows(offset_v, around_v, held="high"):
    return search_rows(offset_v, halvings=8, low=around_v - 0.012, high=around_v + 0.012, held=held)


@pytest.mark.parametrize("low_v, high_v", [(0.0123, 0.0128), (0.0128, 0.0123), (-0.0217, -0.0231), (0.0350, 0.0461),
                                            (0.0461, 0.0350)])
def test_near_search_held_high_finds_its_threshold(tmp_path, low_v, high_v):
    searches = {"low": search_rows(low_v), "high": near_rows(high_v, around_v=low_v)}
    (tmp_path / measure.OFFSET_TRIALS).write_text("\n".join(trial_lines(searches)) + "\n")
    found = measure.offset_folder(tmp_path)
    assert found["offset_high_mv"] == pytest.approx(high_v * 1e3, abs=0.05)
    assert found["offset_low_mv"] == pytest.approx(low_v * 1e3, abs=0.05)


def test_probe_outside_the_near_range_is_left_out(tmp_path):
    # thresholds 12.1 mV apart: the near range misses, and the full search finds the flip
    low_v, high_v = 0.0050, 0.0171
    probe = near_rows(high_v, around_v=low_v)[:2]
    assert probe[0][2] < 0.6 and probe[1][2] < 0.6
    searches = {"low": search_rows(low_v), "probe": probe, "high": search_rows(high_v, held="high")}
    (tmp_path / measure.OFFSET_TRIALS).write_text("\n".join(trial_lines(searches)) + "\n")
    assert measure.offset_folder(tmp_path)["offset_high_mv"] == pytest.approx(high_v * 1e3, abs=0.05)


def test_near_search_that_misses_without_a_probe_fails(tmp_path):
    searches = {"low": search_rows(0.0050), "high": near_rows(0.0171, around_v=0.0050)}
    (tmp_path / measure.OFFSET_TRIALS).write_text("\n".join(trial_lines(searches)) + "\n")
    with pytest.raises(MeasureError, match="DOUT held high: DOUT never flips in its range"):
        measure.offset_folder(tmp_path)


@pytest.mark.parametrize("order, message", [
    (("probe", "low", "high"), "a probe trial stands outside the two searches"),
    (("low", "high", "probe"), "a probe trial stands outside the two searches"),
])
def test_probe_out_of_place_fails(tmp_path, order, message):
    rows = {"low": search_rows(0.0050), "probe": near_rows(0.0171, around_v=0.0050)[:2],
            "high": search_rows(0.0171, held="high")}
    (tmp_path / measure.OFFSET_TRIALS).write_text("\n".join(trial_lines({held: rows[held] for held in order})) + "\n")
    with pytest.raises(MeasureError, match=message):
        measure.offset_folder(tmp_path)


@pytest.mark.parametrize("count", [1, 3])
def test_probe_of_other_than_two_trials_fails(tmp_path, count):
    probe = (near_rows(0.0171, around_v=0.0050)[:2] * 2)[:count]
    searches = {"low": search_rows(0.0050), "probe": probe, "high": search_rows(0.0171, held="high")}
    (tmp_path / measure.OFFSET_TRIALS).write_text("\n".join(trial_lines(searches)) + "\n")
    with pytest.raises(MeasureError, match=f"{count} probe trials, where a probe has two"):
        measure.offset_folder(tmp_path)

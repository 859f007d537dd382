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

def search_lines(threshold_v, held="low", window=(-0.0512, 0.0512), supply=1.2, limit=0.1024, step_uv=100):
    """One held value's search as the sa_offset bench writes it, for a comparator that flips above threshold_v:
    bisection of the window on a 0.1 mV grid, an end tried only once the halvings close in on it, and a missed
    end widening the window on its side by 6.4 mV and then twice the last growth."""
    def decide(vdiff):
        return supply if vdiff > threshold_v else 0.0

    preset = 0.0 if held == "low" else supply
    low, high = (round(end * 1e6) for end in window)
    low_tried = high_tried = False
    growth = 6400
    lines = [f"window {held} {low} {high}"]
    count = 0
    while True:
        side = None
        if high - low > step_uv:
            trial = float(f"{(low + high) / 2:.6g}")
        elif not low_tried:
            trial, side = low, "low"
        elif not high_tried:
            trial, side = high, "high"
        else:
            break
        dout = decide(trial * 1e-6)
        lines.append(f"{held} {trial:.6g} {preset} {dout}")
        count += 1
        above = dout > supply / 2
        if side is None:
            if above:
                high, high_tried = trial, True
            else:
                low, low_tried = trial, True
        elif (side == "low") == above:
            end = trial
            if abs(end) > limit * 1e6:
                lines.append(f"unbracketed {held} {end}")
                return lines, None
            if side == "low":
                low, high, low_tried, high_tried = end - growth, end, False, True
            else:
                low, high, low_tried, high_tried = end, end + growth, True, False
            growth *= 2
            lines.append(f"widened {held} {low} {high}")
        elif side == "low":
            low_tried = True
        else:
            high_tried = True
    lines.append(f"trials {held} {count}")
    return lines, low * 1e-6


def trial_file(low_v, high_v, supply="1.2", reach_high=0.0128):
    low_lines, centre = search_lines(low_v)
    high_lines, _ = search_lines(high_v, "high", (centre - reach_high, centre + reach_high))
    return [f"supply_v {supply}", "held vdiff_uv preset_dout_v dout_v"] + low_lines + high_lines


def write_trials(folder, low_v, high_v, supply="1.2"):
    path = folder / measure.OFFSET_TRIALS
    path.write_text("\n".join(trial_file(low_v, high_v, supply)) + "\n")
    return path


def one_search(lines, supply=1.2, **keywords):
    path_lines = ["supply_v 1.2", "held vdiff_uv preset_dout_v dout_v"] + lines
    held = lines[0].split()[1]
    search = measure.Search(held, tuple(float(word) * 1e-6 for word in lines[0].split()[2:]))
    for line in lines[1:]:
        words = line.split()
        if words[0] == held:
            search.trials.append((float(words[1]) * 1e-6, float(words[2]), float(words[3])))
        elif words[0] == "widened":
            search.widened.append((len(search.trials), float(words[2]) * 1e-6, float(words[3]) * 1e-6))
        elif words[0] == "trials":
            search.count = int(words[2])
    return measure.offset_from_search(supply, search, **keywords)


@pytest.mark.parametrize("held", ["low", "high"])
@pytest.mark.parametrize("threshold_v", [0.01234, -0.04315, 0.0, 0.05115, -0.05115, 0.03405])
def test_offset_search_finds_the_flip(threshold_v, held):
    lines, _ = search_lines(threshold_v, held)
    assert not any(line.startswith("widened") for line in lines)
    assert abs(one_search(lines) - threshold_v) <= measure.OFFSET_RESOLUTION_V / 2 + 1e-9


@pytest.mark.parametrize("held", ["low", "high"])
@pytest.mark.parametrize("threshold_v, widenings", [(0.05125, 1), (-0.05125, 1), (0.0577, 2), (-0.0999, 4),
                                                     (0.1471, 4)])
def test_offset_search_past_its_window_widens(threshold_v, widenings, held):
    lines, _ = search_lines(threshold_v, held)
    assert sum(line.startswith("widened") for line in lines) == widenings
    assert abs(one_search(lines) - threshold_v) <= measure.OFFSET_RESOLUTION_V / 2 + 1e-9


def test_offset_search_cost_of_a_centred_and_a_leaning_cell():
    # ten halvings of the held-low window and eight of the held-high one, plus an end trial when the flip sits
    # beside an end
    assert len(trial_file(0.00015, -0.00025)) - 2 - 4 == 18
    assert len(trial_file(0.04365, 0.03205)) - 2 - 4 == 18


@pytest.mark.parametrize("held", ["low", "high"])
def test_offset_search_just_past_its_resolution_fails(held):
    # a window of 51.2 mV on either side halves to exactly 0.1 mV, one of 51.3 mV to 0.1002 mV
    lines, _ = search_lines(0.01005, held)
    assert one_search(lines) == pytest.approx(0.01005, abs=1e-9)
    with pytest.raises(MeasureError, match="wider than 0.0999 mV"):
        one_search(lines, resolution_v=0.0999e-3)
    wide, _ = search_lines(0.01005, held, window=(-0.0513, 0.0513), step_uv=100.3)
    with pytest.raises(MeasureError, match="wider than 0.1 mV"):
        one_search(wide)


def test_offset_search_that_never_flips_fails(tmp_path):
    for threshold_v in (0.15, -0.15):
        lines, _ = search_lines(threshold_v)
        assert lines[-1].startswith("unbracketed low")
        path = tmp_path / measure.OFFSET_TRIALS
        path.write_text("\n".join(["supply_v 1.2", "held vdiff_uv preset_dout_v dout_v"] + lines) + "\n")
        with pytest.raises(MeasureError, match="held low never flips inside 14[67].[0-9] mV of zero"):
            measure.offset_folder(tmp_path)


def test_offset_search_spends_no_proved_trial():
    lines, _ = search_lines(0.01)
    # a repeat of the fourth trial, and a trial beyond the bracket, are both already proved
    for extra in (lines[4], lines[4].replace(lines[4].split()[1], str(int(lines[4].split()[1]) + 3200))):
        spent = lines[:5] + [extra] + lines[5:]
        spent[-1] = f"trials low {int(lines[-1].split()[2]) + 1}"
        with pytest.raises(MeasureError, match="already proved"):
            one_search(spent)


def test_offset_search_count_and_widening_must_match():
    lines, _ = search_lines(0.0577)
    with pytest.raises(MeasureError, match="where the search counts"):
        one_search(lines[:-1] + ["trials low 99"])
    without = [line for line in lines if not line.startswith("widened")]
    with pytest.raises(MeasureError, match="misses the flip and the window does not widen"):
        one_search(without)
    plain, _ = search_lines(0.01)
    spurious = plain[:4] + ["widened low -60000 -51200"] + plain[4:]
    with pytest.raises(MeasureError, match="yet the window widens"):
        one_search(spurious)
    # the window end beside the flip is never tried
    beside, _ = search_lines(0.05115)
    untried = [line for line in beside if not line.startswith("low 51200 ")]
    untried[-1] = f"trials low {int(beside[-1].split()[2]) - 1}"
    with pytest.raises(MeasureError, match="never tried"):
        one_search(untried)


def test_offset_search_needs_a_held_and_decided_dout():
    lines, _ = search_lines(0.01)
    words = lines[4].split()
    with pytest.raises(MeasureError, match="not held low"):
        one_search(lines[:4] + [f"low {words[1]} 0.7 {words[3]}"] + lines[5:])
    # a trial near the flip that is still resolving is taken at half supply, in both directions
    flip = one_search(lines)
    for index in (-2, -3):
        words = lines[index].split()
        dout = 0.61 if float(words[3]) > 0.6 else 0.59
        resolving = lines[:index] + [f"low {words[1]} 0 {dout}"] + lines[index:][1:]
        assert one_search(resolving) == flip


def test_resolving_trial_limit_is_1_mv():
    lines, _ = search_lines(0.01005)
    flip = one_search(lines)
    trials = [(index, line.split()) for index, line in enumerate(lines) if line.startswith("low ")]
    near = [(index, words) for index, words in trials if abs(float(words[1]) * 1e-6 - flip) <= 1e-3]
    far = [(index, words) for index, words in trials if abs(float(words[1]) * 1e-6 - flip) > 1e-3]
    index, words = min(far, key=lambda item: abs(float(item[1][1]) * 1e-6 - flip))
    assert abs(float(words[1]) * 1e-6 - flip) < 2e-3
    resolving = lines[:index] + [f"low {words[1]} 0 {0.59 if float(words[3]) < 0.6 else 0.61}"] + lines[index + 1:]
    with pytest.raises(MeasureError, match="mV from the flip"):
        one_search(resolving)
    index, words = max(near, key=lambda item: abs(float(item[1][1]) * 1e-6 - flip))
    assert abs(float(words[1]) * 1e-6 - flip) > 0.4e-3
    resolving = lines[:index] + [f"low {words[1]} 0 {0.59 if float(words[3]) < 0.6 else 0.61}"] + lines[index + 1:]
    assert one_search(resolving) == flip


def test_offset_search_held_high_needs_dout_high_before_each_trial():
    lines, _ = search_lines(0.01, "high")
    words = lines[4].split()
    with pytest.raises(MeasureError, match="not held high"):
        one_search(lines[:4] + [f"high {words[1]} 1.07 {words[3]}"] + lines[5:])
    assert one_search(lines[:4] + [f"high {words[1]} 1.09 {words[3]}"] + lines[5:]) == one_search(lines)
    held_low, _ = search_lines(0.01, "low")
    with pytest.raises(MeasureError, match="not held low"):
        one_search(held_low[:4] + [f"low {words[1]} 1.2 {words[3]}"] + held_low[5:])


@pytest.mark.parametrize("low_v, high_v", [(0.01235, 0.00815), (0.00815, 0.01235), (-0.02175, 0.00335),
                                           (0.00335, -0.02175), (0.04365, 0.03205), (0.03205, 0.04365)])
def test_offset_is_the_mean_and_the_gap_is_half_the_difference(tmp_path, low_v, high_v):
    write_trials(tmp_path, low_v, high_v)
    found = measure.offset_folder(tmp_path)
    assert set(found) == {"offset_mv", "offset_gap_mv", "offset_low_mv", "offset_high_mv", "trials", "widened"}
    assert found["offset_low_mv"] == pytest.approx(low_v * 1e3, abs=1e-6)
    assert found["offset_high_mv"] == pytest.approx(high_v * 1e3, abs=1e-6)
    assert found["offset_mv"] == pytest.approx((low_v + high_v) / 2 * 1e3, abs=1e-6)
    assert found["offset_gap_mv"] == pytest.approx(abs(high_v - low_v) / 2 * 1e3, abs=1e-6)


# the held-low search of 10.05 mV ends on the bracket 10.0 to 10.1 mV, so the search held high starts from
# -2.8 to 22.8 mV
@pytest.mark.parametrize("low_v, high_v, widened", [(0.01005, 0.02275, 0), (0.01005, 0.02285, 1),
                                                    (0.01005, -0.00275, 0), (0.01005, -0.00285, 1)])
def test_held_high_window_widens_on_the_side_that_misses(tmp_path, low_v, high_v, widened):
    lines = write_trials(tmp_path, low_v, high_v).read_text().splitlines()
    found = measure.offset_folder(tmp_path)
    assert found["widened"] == widened
    assert [line.split()[1] for line in lines if line.startswith("widened")] == ["high"] * widened
    assert found["offset_high_mv"] == pytest.approx(high_v * 1e3, abs=1e-6)
    assert found["trials"] == sum(1 for line in lines if line.split()[0] in ("low", "high"))


def test_offset_thresholds_by_hand():
    assert measure.offset_thresholds(0.012, 0.008) == pytest.approx(
        {"offset_mv": 10.0, "offset_gap_mv": 2.0, "offset_low_mv": 12.0, "offset_high_mv": 8.0})
    assert measure.offset_thresholds(0.008, 0.012) == pytest.approx(
        {"offset_mv": 10.0, "offset_gap_mv": 2.0, "offset_low_mv": 8.0, "offset_high_mv": 12.0})


def test_offset_folder_prints_every_figure(tmp_path, capsys):
    write_trials(tmp_path, -0.02175, -0.01935)
    assert measure.main(["offset", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert list(printed) == ["offset_mv", "offset_gap_mv", "offset_low_mv", "offset_high_mv", "trials", "widened"]
    assert float(printed["offset_mv"]) == pytest.approx(-20.55, abs=1e-4)
    assert float(printed["offset_gap_mv"]) == pytest.approx(1.2, abs=1e-4)
    assert float(printed["trials"]) == 18


def test_offset_folder_reads_signoff_dir(tmp_path, capsys, monkeypatch):
    write_trials(tmp_path, 0.00205, 0.00105)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["offset"]) == 0
    assert capsys.readouterr().out.startswith("offset_mv = 1.55")


@pytest.mark.parametrize("text", [
    "",
    "supply_v 1.2\n",
    "supply_v 1.2\nvdiff_uv preset_dout_v dout_v\n-100000 0 0\n",
    "supply_v 1.2\nheld vdiff_v preset_dout_v dout_v\nwindow low -51200 51200\n",
    "supply_v 1.2\nheld vdiff_uv preset_dout_v dout_v\nwindow low -51200 51200\nlow 0 0\n",
    "supply_v 1.2\nheld vdiff_uv preset_dout_v dout_v\nwindow low -51200 51200\nlow 0 0 low\n",
    "supply_v 1.2\nheld vdiff_uv preset_dout_v dout_v\nwindow middle -51200 51200\n",
    "supply_v 1.2\nheld vdiff_uv preset_dout_v dout_v\nwindow low 51200 -51200\n",
    "supply_v 1.2\nheld vdiff_uv preset_dout_v dout_v\nwindow high -51200 51200\n",
    "supply_v 1.2\nheld vdiff_uv preset_dout_v dout_v\nlow 0 0 0\n",
    "supply_v 1.2\nheld vdiff_uv preset_dout_v dout_v\nwindow low -51200 51200\nprobe 0 0 0\n",
    "supply_v 1.2\nheld vdiff_uv preset_dout_v dout_v\nwindow low -51200 51200\ntrials low 1.5\n",
    "supply_v nan\nheld vdiff_uv preset_dout_v dout_v\nwindow low -51200 51200\n",
    "supply_v 1.2v\nheld vdiff_uv preset_dout_v dout_v\nwindow low -51200 51200\n",
    "supply_v 1.2\nheld vdiff_uv preset_dout_v dout_v\nwindow low -51200 51200\nlow 0 0 inf\n",
    "\x00\x81binary\n",
])
def test_garbled_offset_file_fails(tmp_path, text, capsys):
    (tmp_path / measure.OFFSET_TRIALS).write_text(text)
    with pytest.raises(MeasureError):
        measure.offset_folder(tmp_path)
    assert measure.main(["offset", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_truncated_or_reordered_offset_file_fails(tmp_path, capsys):
    lines = write_trials(tmp_path, 0.00405, 0.00305).read_text().splitlines()
    path = tmp_path / measure.OFFSET_TRIALS
    high = lines.index(next(line for line in lines if line.startswith("window high")))
    cases = {
        "no search with DOUT held high": lines[:high],
        "held high has no trial count": lines[:-1],
        "found 2": lines[:-1] + [" ".join(lines[-2].split()[:3])],
        "held low outside its search": lines[:high + 3] + lines[3:4] + lines[high + 3:],
        "window held high where the search held low comes next": lines[:2] + lines[high:] + lines[2:high],
        "after the search held low closed": lines[:high] + lines[3:4] + lines[high:],
    }
    for message, kept in cases.items():
        path.write_text("\n".join(kept) + "\n")
        with pytest.raises(MeasureError, match=message):
            measure.offset_folder(tmp_path)
    assert measure.main(["offset", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_undecided_offset_file_fails(tmp_path, capsys):
    lines = write_trials(tmp_path, 0.00405, 0.00305).read_text().splitlines()
    index = lines.index(next(line for line in lines if line.startswith("window high"))) + 2
    words = lines[index].split()
    assert abs(float(words[1]) * 1e-3 - 3.05) > 1
    lines[index] = f"high {words[1]} {words[2]} {0.61 if float(words[3]) > 0.6 else 0.59}"
    (tmp_path / measure.OFFSET_TRIALS).write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="DOUT held high: undecided, DOUT at 0.(590|610) V"):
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

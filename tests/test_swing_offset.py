import re
from pathlib import Path

import pytest

from samsize import measure, netlist, sim, sizes
from samsize.model import amplifier, offset, swing_offset

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SUPPLY = 1.2
FLOOR, REACH, LIMIT = 30.0, 120.0, 400.0


# trial files written as the bench's search writes them

def trial(read, time, diff, right=True, held=True, isolated=1):
    before = (0.0 if read else SUPPLY) if held else SUPPLY / 2
    after = (SUPPLY if read else 0.0) if right else (0.0 if read else SUPPLY)
    return f"{read} {time:.6g} {before:g} {after:g} {diff:.6g} {isolated}"


def search(read, needed, slope=0.5, start=-0.5, resolution=0.1, reach=REACH):
    """Lines of one read's search, with the differential rising by slope mV per ps from start at the floor and the
    read passing above needed."""
    diff = lambda time: start + slope * (time - FLOOR)
    lines = [f"window {read} {FLOOR:g} {reach:g}"]
    low, high, high_tried, growth, count = FLOOR, reach, False, reach - FLOOR, 1
    lines.append(trial(read, low, diff(low), diff(low) > needed))
    if diff(low) > needed:
        return lines + [f"floor {read} {diff(low):.6g}", f"trials {read} 1"]
    while True:
        if not high_tried:
            end = high - low <= 1
            time = high if end else (low + high) / 2
        elif diff(high) - diff(low) > resolution and high - low > 0.01:
            end, time = False, (low + high) / 2
        else:
            break
        passed = diff(time) > needed
        lines.append(trial(read, time, diff(time), passed))
        count += 1
        if end and not passed:
            low, high, growth = high, min(high + growth, LIMIT), growth * 2
            lines.append(f"widened {read} {low:.6g} {high:.6g}")
        elif passed:
            high, high_tried = time, True
        else:
            low = time
    return lines + [f"trials {read} {count}"]


def write(tmp_path, *lines, header=True):
    head = [f"supply_v {SUPPLY}", " ".join(measure.SWING_HEADER)] if header else []
    (tmp_path / measure.SWING_TRIALS).write_text("\n".join(head + list(lines)) + "\n")
    return tmp_path


def figures(tmp_path, *lines):
    return measure.swing_folder(write(tmp_path, *lines))


# the search's figures

@pytest.mark.parametrize("zero, one, expected", [(-1.0, 6.3, 6.3), (6.3, -1.0, -6.3), (2.0, 4.0, 4.0),
                                                 (4.0, 2.0, -4.0)])
def test_the_read_that_needs_more_binds_in_both_orders(tmp_path, zero, one, expected):
    found = figures(tmp_path, *search(0, zero), *search(1, one))
    assert found["insitu_offset_mv"] == pytest.approx(expected, abs=0.1)
    assert found["floor_0"] == float(zero < -0.5) and found["floor_1"] == float(one < -0.5)


def test_a_read_that_needs_more_than_the_first_window_widens_it(tmp_path):
    lines = search(1, 60.0)
    assert any(line.startswith("widened") for line in lines)
    assert figures(tmp_path, *search(0, -2.0), *lines)["insitu_offset_mv"] == pytest.approx(60.0, abs=0.1)


@pytest.mark.parametrize("gap, fails", [(0.1, False), (0.1002, True)])
def test_a_bracket_just_inside_and_just_past_the_resolution(tmp_path, gap, fails):
    lines = search(0, -2.0) + ["window 1 30 120", trial(1, 30, -0.5, False), trial(1, 75, 3.0, False),
                               trial(1, 76, 3.0 + gap), "trials 1 3"]
    if fails:
        with pytest.raises(measure.MeasureError, match="wider than 0.1 mV"):
            figures(tmp_path, *lines)
    else:
        assert figures(tmp_path, *lines)["insitu_offset_mv"] == pytest.approx(3.0 + gap / 2)


def test_both_reads_passing_at_the_floor_leave_the_threshold_unresolved(tmp_path):
    lines = []
    for read, value in ((0, -0.3), (1, -0.2)):
        lines += [f"window {read} 30 120", trial(read, 30, value), f"floor {read} {value}", f"trials {read} 1"]
    found = figures(tmp_path, *lines)
    assert found["resolved"] == 0 and "insitu_offset_mv" not in found and found["least_mv"] == -0.2


@pytest.mark.parametrize("bound, resolved", [(0.55, 0), (0.5499, 1)])
def test_a_bound_just_past_and_just_inside_the_other_reads_need(tmp_path, bound, resolved):
    lines = ["window 0 30 120", trial(0, 30, bound), f"floor 0 {bound}", "trials 0 1",
             "window 1 30 120", trial(1, 30, 0.5, False), trial(1, 75, 0.6), trial(1, 52.5, 0.5, False),
             "trials 1 3"]
    found = figures(tmp_path, *lines)
    assert found["resolved"] == resolved and found["least_mv"] == pytest.approx(max(bound, 0.55))


@pytest.mark.parametrize("change, says", [
    (lambda lines: lines[:-1], "no trial count"),
    (lambda lines: [line.replace("1 75 ", "1 x ") for line in lines], "not a row of numbers"),
    (lambda lines: lines + ["read 1 2"], "unknown line"),
    (lambda lines: [line.replace("trials 1 3", "trials 1 4") for line in lines], "counts 4"),
    (lambda lines: [lines[0], trial(1, 30, -0.5, False, held=False), *lines[2:]], "not at 0"),
    (lambda lines: [lines[0], trial(1, 30, -0.5, False, isolated=0), *lines[2:]], "mux leg is on"),
    (lambda lines: [lines[0], trial(1, 30, -0.5, False), trial(1, 75, 3.0), trial(1, 52.5, 3.05, False),
                    "trials 1 3"], "does not decide it"),
    (lambda lines: [lines[0], trial(1, 30, -0.5, False), trial(1, 130, 50.0), "trials 1 2"], "already proved"),
    (lambda lines: [lines[0], trial(1, 30, -0.5, False), trial(1, 120, 4.0, False), "unbracketed 1 120"],
     "fails even with t_sae at 120 ps"),
])
def test_a_garbled_or_broken_search_fails(tmp_path, change, says):
    good = ["window 1 30 120", trial(1, 30, -0.5, False), trial(1, 75, 3.1), trial(1, 74.9, 3.05, False), "trials 1 3"]
    with pytest.raises(measure.MeasureError, match=says):
        figures(tmp_path, *search(0, -2.0), *change(good))


def test_a_trial_with_the_mux_leg_on_is_counted_only_when_asked(tmp_path):
    lines = search(0, -2.0) + ["window 1 30 120", trial(1, 30, -0.5, False), trial(1, 75, 3.1, isolated=0),
                               trial(1, 74.9, 3.05, False, isolated=0), "trials 1 3"]
    write(tmp_path, *lines)
    with pytest.raises(measure.MeasureError, match="75 ps, so the amplifier decides with a bitline attached"):
        measure.swing_folder(tmp_path)
    assert measure.swing_folder(tmp_path, attached_ok=True)["attached"] == 2


def test_a_missing_or_headless_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.swing_folder(tmp_path)
    with pytest.raises(measure.MeasureError, match="not a swing_offset trial file"):
        measure.swing_folder(write(tmp_path, *search(0, 1.0), *search(1, 1.0), header=False))


def test_a_search_without_one_read_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no trials of the read of 1"):
        figures(tmp_path, *search(0, 1.0))


def test_the_command_prints_the_figures_and_fails_on_a_broken_file(tmp_path, capsys):
    write(tmp_path, *search(0, -2.0), *search(1, 5.0))
    assert measure.main(["swing", str(tmp_path)]) == 0
    printed = re.search(r"(?m)^insitu_offset_mv = (\S+)$", capsys.readouterr().out)
    assert float(printed[1]) == pytest.approx(5.0, abs=0.1)
    write(tmp_path, *search(0, -2.0))
    assert measure.main(["swing", str(tmp_path)]) == 1


# the sweep

def test_a_sweep_gives_each_reads_differential(tmp_path):
    lines = [trial(read, time, time / 10) for read in (0, 1) for time in (30, 60, 90)]
    _, found = measure.swing_sweep(write(tmp_path, *lines))
    assert [item.diff_mv for item in found[1]] == [3.0, 6.0, 9.0]


def test_a_sweep_that_does_not_rise_in_t_sae_fails(tmp_path):
    lines = [trial(read, time, 1.0) for read in (0, 1) for time in (30, 90, 60)]
    with pytest.raises(measure.MeasureError, match="does not rise"):
        measure.swing_sweep(write(tmp_path, *lines))


# comparison with the offset bench

@pytest.mark.parametrize("insitu, met", [(8.05, True), (8.0501, False), (5.95, True), (5.9499, False)])
def test_sigmas_just_inside_and_just_past_15_percent(insitu, met):
    assert swing_offset.sigma_agrees(insitu, 7.0) is met


@pytest.mark.parametrize("mean, met", [(2.0, True), (-2.0, True), (2.001, False), (-2.001, False)])
def test_mean_just_inside_and_just_past_2_mv(mean, met):
    assert swing_offset.mean_met(mean) is met


@pytest.mark.parametrize("low, high, expected", [(5.0, 3.0, 5.0), (-3.0, -5.0, -5.0), (1.0, -0.5, 1.0),
                                                 (0.5, -1.0, -1.0)])
def test_the_offset_bench_binds_as_the_slice_does_in_both_orders(low, high, expected):
    assert swing_offset.bench_both_ways({"offset_low_mv": low, "offset_high_mv": high}) == expected


def test_an_offset_bench_figure_that_is_missing_fails():
    with pytest.raises(amplifier.StudyError):
        swing_offset.bench_both_ways({"offset_low_mv": 1.0})


def test_a_sigma_of_nothing_fails():
    with pytest.raises(swing_offset.SwingOffsetError):
        swing_offset.sigma([3.0], "in-situ threshold")
    with pytest.raises(amplifier.StudyError):
        swing_offset.sigma_agrees(float("nan"), 7.0)


@pytest.mark.parametrize("order", [1, -1])
def test_least_differential_at_t_sae_in_both_orders(order):
    curves = dict(list({"tt": [(180, 80.0, True)], "ss_hot": [(180, 60.0, True)]}.items())[::order])
    assert swing_offset.least_at(curves, 180) == ("ss_hot", 60.0)
    with pytest.raises(swing_offset.SwingOffsetError, match="no point at 200"):
        swing_offset.least_at(curves, 200)


# the deck

def test_only_kit_devices_lose_their_mismatch():
    text = "XPD Q QB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1\nXCELL BL BLB WL Q QB VDD VSS bitcell\n"
    assert swing_offset.fixed(text).splitlines() == ["XPD Q QB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 mm_ok=0",
                                                     "XCELL BL BLB WL Q QB VDD VSS bitcell"]


def design():
    found, table = amplifier.load(amplifier.candidate_path("strongarm"), "strongarm")
    return found, amplifier.design(found, table)


def test_only_sae_drivers_and_the_amplifier_keep_mismatch(tmp_path):
    found, sized = design()
    deck = swing_offset.render(sized, tmp_path, found, reach_ps=REACH)
    text = deck.text(deck.run())
    devices = [line for line in text.splitlines() if re.match(r"x\S+ .* sg13_lv_[np]mos ", line)]
    assert {line.split()[0] for line in devices if "mm_ok=0" not in line} == {
        "xsae_p1", "xsae_n1", "xsae_p2", "xsae_n2"}
    for name in swing_offset.CELLS:
        lines = [line for line in (tmp_path / "cells" / f"{name}.spice").read_text().splitlines()
                 if line.startswith("X")]
        assert lines and all(line.endswith("mm_ok=0") for line in lines)
    assert "mm_ok" not in (tmp_path / "cells" / "sense_amp.spice").read_text()


@pytest.mark.parametrize("reach", [FLOOR, LIMIT + 1, None])
def test_a_window_outside_floor_and_limit_fails(tmp_path, reach):
    found, sized = design()
    with pytest.raises(swing_offset.SwingOffsetError, match="does not fit"):
        swing_offset.render(sized, tmp_path, found, reach_ps=reach)


def amplifier_devices():
    """(instance, kind) of every transistor of the StrongARM cell."""
    cell = (ROOT / "templates" / "cells" / "sense_amp_strongarm.spice.j2").read_text()
    return re.findall(r"(?m)^(X\w+) .* sg13_lv_(nmos|pmos) ", cell)


def draws(text, prefix):
    """The deck with its control block replaced by an operating point that prints the amplifier's draws."""
    prints = "\n".join(f"print @n.{prefix}.{name.lower()}.nsg13_lv_{kind}[{what}]"
                       for name, kind in amplifier_devices() for what in ("delvto", "factuo"))
    return text.split("\n.control", 1)[0] + f"\n.control\nop\n{prints}\n.endc\n.end\n"


def test_the_amplifier_draws_the_same_mismatch_in_both_benches(tmp_path):
    found, sized = design()
    values = {}
    for name, deck, prefix in [
            ("slice", swing_offset.render(sized, tmp_path / "slice", found, reach_ps=REACH), "xslice.xsense"),
            ("offset", offset.render(sized, tmp_path / "offset", amplifier=found.amplifier), "xsa")]:
        run = deck.run(process="fs", mismatch=True, seed=swing_offset.FIRST_SEED)
        folder = tmp_path / name / "run"
        folder.mkdir()
        (folder / ".spiceinit").write_text((sim.kit_models() / ".spiceinit").read_text())
        path = folder / deck.name
        path.write_text(draws(deck.text(run), prefix))
        _, log = sim.launch(path)
        values[name] = [(device.removeprefix(prefix + "."), what, value) for device, what, value
                        in re.findall(r"(?m)^@n\.(\S+)\[(\w+)\] = (\S+)$", log)]
    assert len(values["slice"]) == 2 * len(amplifier_devices()) > 40
    assert values["slice"] == values["offset"]
    assert len({value for _, what, value in values["slice"] if what == "delvto"}) == len(amplifier_devices())


# the deck's own search, on ideal sources that read right above a set differential

STAND_IN = """.param slope=0.5 start=-0.5 need0={need0} need1={need1}
.param diffv={{start+slope*(timing_t_sae_ps-30)}}
.param passes={{read_one > 0.5 ? diffv > need1 : diffv > need0}}
.param held={{vdd*(1-read_one)}}
.param final={{passes > 0.5 ? vdd*read_one : held}}
vsupply vdd 0 dc {{vdd}}
vsae sae 0 pwl(0 0 {{(2550+timing_t_sae_ps)*1p}} 0 {{(2570+timing_t_sae_ps)*1p}} {{vdd}})
vcol col2 0 dc 0
xslice dout vdd 0 slice
.subckt mux VDD VSS
vinverse COL_N VSS dc {{vdd}}
.ends mux
.subckt slice DOUT VDD VSS
vdl DL VSS dc {{vdd-(read_one > 0.5 ? 0 : diffv*1e-3)}}
vdlb DLB VSS dc {{vdd-(read_one > 0.5 ? diffv*1e-3 : 0)}}
xmux2 VDD VSS mux
vdout DOUT VSS pwl(0 {{held}} 3000p {{held}} 3020p {{final}})
.ends slice"""


def stand_in(tmp_path, need0, need1):
    found, sized = design()
    deck = swing_offset.render(sized, tmp_path / "deck", found, reach_ps=140)
    text = deck.text(deck.run())
    title, rest = text.split("\n", 1)
    body = "\n.control" + rest.split("\n.control", 1)[1]
    folder = tmp_path / "run"
    folder.mkdir()
    netlist_text = STAND_IN.format(need0=need0, need1=need1)
    path = folder / "stand_in.sp"
    path.write_text(f"{title}\n.param vdd=1.2\n.param timing_t_sae_ps=180\n.param read_one=0\n{netlist_text}{body}")
    code, log = sim.launch(path)
    assert code == 0 and not sim.ERROR.search(log), log[-2000:]
    return folder


@pytest.mark.parametrize("need0, need1, expected", [(-1.0, 6.3, 6.3), (6.3, -1.0, -6.3), (-1.0, 80.0, 80.0)])
def test_the_decks_search_finds_the_binding_read(tmp_path, need0, need1, expected):
    found = measure.swing_folder(stand_in(tmp_path, need0, need1))
    assert found["insitu_offset_mv"] == pytest.approx(expected, abs=measure.SWING_RESOLUTION_MV / 2)
    assert found["trials"] <= 20 and found["attached"] == 0


def test_the_decks_search_past_its_limit_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="fails even with t_sae at 400 ps"):
        measure.swing_folder(stand_in(tmp_path, -1.0, 300.0))


# the study's verdict

def sample(seed, insitu, low, high, attached=0):
    figures = {"least_mv": abs(insitu), "resolved": 1.0, "insitu_offset_mv": insitu, "needed_0_mv": -insitu,
               "needed_1_mv": insitu, "floor_0": 0.0, "floor_1": 0.0, "trials": 12.0, "attached": float(attached)}
    return swing_offset.Sample(seed, figures, {"offset_low_mv": low, "offset_high_mv": high,
                                               "offset_mv": (low + high) / 2})


def result(samples):
    curves = {"fs_hot": [(100, 3.5, True), (180, 150.0, True)]}
    return swing_offset.Result("strongarm", ["fs_hot"], curves, 140.0, samples, range(1, len(samples) + 1), 180.0)


def test_the_study_meets_only_with_40_samples_resolved_isolated_and_decided(tmp_path):
    values = [(-6.0, -6.2), (3.0, 2.8), (8.0, 8.1), (-1.0, -1.1), (0.5, 0.4)] * 8
    good = [sample(seed, insitu, bench, bench) for seed, (insitu, bench) in enumerate(values, 1)]
    assert swing_offset.met(result(good))
    text = swing_offset.report(result(good), tmp_path / "plot.png")
    assert "| in-situ over offset bench |" in text and (tmp_path / "plot.png").stat().st_size > 1000
    unresolved = sample(40, 0.5, 0.4, 0.4)
    unresolved.insitu = dict(unresolved.insitu, resolved=0.0)
    del unresolved.insitu["insitu_offset_mv"]
    assert not swing_offset.met(result(good[:-1] + [unresolved]))
    assert swing_offset.met(result(good + [unresolved]))
    assert "| 40 | not resolved |" in swing_offset.report(result(good[:-1] + [unresolved]))
    assert not swing_offset.met(result(good[:-1] + [sample(40, 0.5, 0.4, 0.4, attached=1)]))
    assert not swing_offset.met(result(good + [swing_offset.Sample(41, "ngspice failed", good[-1].bench)]))


def test_the_sweep_reach_and_its_failures():
    swept = {read: [measure.Trial(time, 0.0 if read else SUPPLY, SUPPLY if read else 0.0, diff, 1)
                    for time, diff in ((100, 3.5), (120, 21.4), (140, 56.0))] for read in (0, 1)}
    assert swing_offset.reach_ps(swept) == 140
    with pytest.raises(swing_offset.SwingOffsetError, match="no swept t_sae gives 60 mV"):
        swing_offset.reach_ps(swept, 60.0)
    swept[1] = swept[1][:2]
    with pytest.raises(swing_offset.SwingOffsetError, match="different t_sae"):
        swing_offset.least_diff(swept)

import re
from pathlib import Path

import pytest

from samsize import netlist, sim, sizes, stimulus

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design" / "sizes.toml"
BENCHES = ["read", "write", "write_trip", "leakage"]
TIMED_BENCHES = ["read", "write"]
VDD = 1.2


def render(bench, sized):
    return netlist.Deck(f"benches/{bench}.sp.j2", netlist.context(sized)).text()


def sizes_copy(tmp_path, **timing):
    text = SIZES.read_text()
    for key, value in timing.items():
        text, count = re.subn(rf"(?m)^{key} = \S+$", f"{key} = {value}", text)
        assert count == 1
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return sizes.load(path)


def control(text):
    return text.split("\n.control", 1)[1]


def times(text, keyword):
    return [int(value) for value in re.findall(rf"\b{keyword}=(\d+)p", control(text))]


def edges(text, source):
    """Times at which a PWL source of the deck starts to rise."""
    line = re.search(rf"(?m)^{source} \S+ 0 pwl\((.*)\)$", text)[1].split()
    corners = [(int(time[:-1]), level) for time, level in zip(line[::2], line[1::2])]
    return [time for (time, level), (_, after) in zip(corners, corners[1:]) if level == "0" and after != "0"]


# rendered decks

@pytest.mark.parametrize("bench", BENCHES)
def test_every_bench_is_a_plain_deck(bench):
    text = render(bench, sizes.load(SIZES))
    assert text.startswith(f"* {bench}: ")
    assert len(re.findall(r"(?m)^\.lib cornerMOSlv\.lib mos_tt$", text)) == 1
    assert len(re.findall(r"(?m)^\.param vdd=1\.2$", text)) == 1
    assert text.count("\n.control\n") == 1 and text.rstrip().endswith(".endc\n.end")
    assert "uic" not in text.lower()


@pytest.mark.parametrize("bench, timed", [("read", (4, 7)), ("write", (2, 4))])
def test_timed_edges_follow_the_cycle(tmp_path, bench, timed):
    for cycle in (3000, 4000):
        sized = sizes_copy(tmp_path, cycle_ps=cycle)
        timing = stimulus.Timing.from_sizes(sized)
        text = render(bench, sized)
        assert set(times(text, "td")) == {index * cycle for index in timed}
        assert set(times(text, "at")) == {index * cycle + timing.precharge_end for index in timed} | {
            (index + 1) * cycle for index in timed}
        assert re.search(rf"(?m)^tran 2p {(max(timed) + 2) * cycle}p 0 1.97p$", text)


def test_read_windows_follow_the_cycle(tmp_path):
    for cycle in (3000, 4000):
        sized = sizes_copy(tmp_path, cycle_ps=cycle)
        edge = stimulus.Timing.from_sizes(sized).precharge_end
        text = render("read", sized)
        assert re.search(rf"(?m)^tran 2p {9 * cycle}p 0 1.97p$", text)
        assert times(text, "from") == [4 * cycle] * 3 + [4 * cycle + edge] + [7 * cycle] * 3 + [
            7 * cycle + edge, 8 * cycle + cycle * 3 // 4]
        assert times(text, "to") == [5 * cycle + edge, 8 * cycle + edge, 9 * cycle]


def test_leakage_is_an_operating_point_whatever_the_cycle(tmp_path):
    first = render("leakage", sizes_copy(tmp_path, cycle_ps=3000, t_sae_ps=150))
    second = render("leakage", sizes_copy(tmp_path, cycle_ps=4000, t_sae_ps=200))
    assert first == second
    assert re.search(r"(?m)^op$", control(first)) and not re.search(r"(?m)^tran\b", control(first))


def test_leakage_needs_no_timing():
    sized = sizes.load(SIZES)
    del sized["timing"]
    assert "\nop\n" in render("leakage", sized)


@pytest.mark.parametrize("bench", ["read", "write"])
def test_sae_passes_six_inverters_and_every_other_input_two(bench):
    text = render(bench, sizes.load(SIZES))
    drivers = {}
    for net, gate in re.findall(r"(?m)^x\w+ (\w+) (\w+) (?:vdrive vdrive|0 0) sg13_lv_[np]mos ", text):
        drivers.setdefault(net, set()).add(gate)
    sources = dict(re.findall(r"(?m)^v(\w+)_src (\w+) 0 pwl", text))

    def stages(net, stop):
        count = 0
        while net != stop:
            (net,) = drivers[net]
            count += 1
        return count
    assert stages("sae", sources["sae"]) == 6
    assert all(stages(signal, sources[signal]) == 2 for signal in ("pre_n", "col2", "we", "din"))


def test_sae_moves_with_t_sae_and_the_wordline_does_not(tmp_path):
    early = render("read", sizes_copy(tmp_path, t_sae_ps=100))
    late = render("read", sizes_copy(tmp_path, t_sae_ps=150))
    assert [time + 50 for time in edges(early, "vsae_src")] == edges(late, "vsae_src")
    assert edges(early, "vwl5_src") == edges(late, "vwl5_src")
    assert len(edges(early, "vsae_src")) == 3


@pytest.mark.parametrize("bench, card", [("read", ".ic"), ("write", ".ic"), ("leakage", ".nodeset")])
def test_every_cell_has_one_start_value(bench, card):
    text = render(bench, sizes.load(SIZES))
    for row in range(8):
        for column in range(4):
            found = re.findall(rf"(?m)^{re.escape(card)} v\(xslice\.q_{row}_{column}\)=(\S+) "
                               rf"v\(xslice\.qb_{row}_{column}\)=(\S+)$", text)
            assert len(found) == 1 and sorted(found[0]) == ["0", "{vdd}"]


def test_leakage_state_is_a_mix_with_the_latch_set():
    state = set_state()
    cells = [level for net, level in state.items() if net.startswith("xslice.q_")]
    assert len(cells) == 32 and cells.count(VDD) == 16 and cells.count(0.0) == 16
    assert state["xslice.xsense.hold"] == VDD and state["xslice.xsense.holdb"] == 0.0 and state["dout"] == VDD


def test_read_column_holds_the_opposite_of_the_last_read():
    text = render("read", sizes.load(SIZES))
    assert len(re.findall(r"v\(xslice\.q_\d_2\)=0 ", text)) == 8


@pytest.mark.parametrize("bench", TIMED_BENCHES)
def test_sizes_without_timing_fail(bench):
    sized = sizes.load(SIZES)
    del sized["timing"]
    with pytest.raises(stimulus.StimulusError, match="timing"):
        render(bench, sized)


@pytest.mark.parametrize("bench", TIMED_BENCHES)
def test_t_sae_past_the_wordline_fall_fails(tmp_path, bench):
    with pytest.raises(stimulus.StimulusError, match="does not fit"):
        render(bench, sizes_copy(tmp_path, t_sae_ps=1800))


# the decks' own measurements, run on stand-ins of ideal sources in place of the slice and its drivers

def wave(level, *changes):
    """PWL list: each level held until its change, which ramps over 20 ps."""
    corners = [(0, level)]
    for time, new in changes:
        corners += [(time, level), (time + 20, new)]
        level = new
    return points(*corners)


def points(*corners):
    return " ".join(f"{time}p {value:.6g}" for time, value in corners)


def stand_in(bench, netlist_text, folder):
    """The bench's title and control block around a netlist of ideal sources."""
    title, rest = render(bench, sizes.load(SIZES)).split("\n", 1)
    body = control(rest).rsplit("\n.endc", 1)[0]
    deck = folder / f"{bench}.sp"
    deck.write_text(f"{title}\n{{{{ run.header() }}}}\n{netlist_text}\n{{% call run.control() %}}{{% raw %}}{body}\n"
                    "{% endraw %}{% endcall %}\n.end\n")
    return deck


def outcome(deck, figures=()):
    """Figures named, and every name printed by the run."""
    folder = (deck.cells.parent if isinstance(deck, netlist.Deck) else deck.parent) / "run"
    values = sim.run(deck, folder, "tt", figures=figures)
    log = (folder / "ngspice.out").read_text()
    return values, set(re.findall(r"(?m)^(\w+) = \S+$", log)), log


TIMING = stimulus.Timing.from_sizes(sizes.load(SIZES))


def read_netlist(access=(300, 400), diff=(0.08, 0.06), kick=(0.02, 0.03), dl_kick=(0.5, 0.55),
                 current=(50e-6, 70e-6), sae_shift=(0, 0), dout=(VDD, 0.0, VDD), wordline_low=0.0, sae_low=0.0,
                 sae=True, select_low=0.0, select_n_high=VDD, select_lead=(60, 60), wordline_high=VDD,
                 select_high=VDD, select_n_low=0.0):
    """Reads of 0 and 1 in cycles 4 and 7, each value given per read in that order. dout holds DOUT before,
    between and after the reads. COL2 falls select_lead ps before SAE's edge to select_low and its inverse rises
    to select_n_high, each reaching its rail only 100 ps after that edge."""
    t = TIMING
    wordline, strobe, select, select_n, dout_changes, supply = [], [], [], [], [], [(0, 1e-9)]
    lines = {"dl": [(0, VDD)], "dlb": [(0, VDD)], "bl2": [(0, VDD)], "blb2": [(0, VDD)]}
    for data, index in ((0, 4), (1, 7)):
        start = index * t.cycle
        wordline += [(start + t.access, wordline_high), (start + t.sae, wordline_low)]
        sae_edge = start + t.sae + sae_shift[data]
        if sae:
            strobe += [(sae_edge, VDD), (start + t.sae_end, sae_low)]
        select += [(start + t.access, select_high), (sae_edge - select_lead[data], select_low), (sae_edge + 100, 0.0)]
        select_n += [(start + t.access, select_n_low), (sae_edge - select_lead[data], select_n_high),
                     (sae_edge + 100, VDD)]
        if dout[data] != dout[data + 1]:
            dout_changes.append((start + t.access + access[data], dout[data + 1]))
        wordline_half, sae_half = start + t.access + 10, sae_edge + 10
        low, high = ("dl", "blb2") if data == 0 else ("dlb", "bl2")
        lines[low] += [(wordline_half, VDD), (sae_half, VDD - diff[data]), (start + t.cycle, VDD - diff[data]),
                       (start + t.cycle + 20, VDD)]
        lines[high] += [(sae_half, VDD), (sae_half + 100, VDD - kick[data]), (sae_half + 190, VDD)]
        lines["dlb" if data == 0 else "dl"] += [(sae_half, VDD), (sae_half + 100, VDD - dl_kick[data]),
                                                (sae_half + 190, VDD)]
        edge = start + t.precharge_end
        supply += [(edge + 100, 1e-9), (edge + 110, 1e-9 + current[data]), (edge + 1100, 1e-9 + current[data]),
                   (edge + 1110, 1e-9)]
    inner = "\n".join(f"v{name} {name.upper()} VSS pwl({points(*corners)})" for name, corners in lines.items())
    return f"""vsupply vdd 0 dc {{vdd}}
vwl5 wl5 0 pwl({wave(wordline_low, *wordline)})
vsae sae 0 pwl({wave(sae_low, *strobe)})
vcol2 col2 0 pwl({wave(0.0, *select)})
xslice dout vdd 0 slice
.subckt slice DOUT VDD VSS
vdout DOUT VSS pwl({wave(dout[0], *dout_changes)})
{inner}
isupply VDD VSS pwl({points(*supply)})
xmux2 VSS mux
.ends slice
.subckt mux VSS
vcol_n COL_N VSS pwl({wave(VDD, *select_n)})
.ends mux"""


READ_FIGURES = ["dout_ok", "access_ps", "bl_diff_mv", "wl_to_sae_ps", "kickback_mv", "dl_kickback_mv", "leg_off_ps",
                "energy_fj"]


@pytest.mark.parametrize("order", [1, -1])
def test_read_takes_the_worst_of_both_reads(tmp_path, order):
    def pair(first, second):
        return (first, second)[::order]
    deck = stand_in("read", read_netlist(access=pair(300, 420), diff=pair(0.055, 0.08), kick=pair(0.03, 0.02),
                                         dl_kick=pair(0.55, 0.5), current=pair(70e-6, 50e-6),
                                         sae_shift=pair(-20, 0), select_lead=pair(40, 60)), tmp_path)
    values, _, _ = outcome(deck, READ_FIGURES)
    assert values["dout_ok"] == 1
    assert values["access_ps"] == pytest.approx(420, abs=1)
    assert values["bl_diff_mv"] == pytest.approx(55, abs=0.5)
    assert values["wl_to_sae_ps"] == pytest.approx(TIMING.sae - TIMING.access - 20, abs=1)
    assert values["kickback_mv"] == pytest.approx(30, abs=0.5)
    assert values["dl_kickback_mv"] == pytest.approx(550, abs=0.5)
    # each line crosses its tenth 18 ps into its 20 ps ramp, and SAE reaches half 10 ps into its own
    assert values["leg_off_ps"] == pytest.approx(40 - 18 + 10, abs=1)
    assert values["energy_fj"] == pytest.approx(70e-6 * 1e-9 * VDD * 1e15, rel=1e-3)


@pytest.mark.parametrize("dout, net", [((VDD, 0.125, VDD), "not low, before the read of 1"),
                                       ((1.075, 0.0, VDD), "not high, before the read of 0")])
def test_read_dout_just_past_its_start_level_has_no_access(tmp_path, dout, net):
    deck = stand_in("read", read_netlist(dout=dout), tmp_path)
    values, printed, log = outcome(deck, ["dout_ok", "bl_diff_mv"])
    assert values["dout_ok"] == 0 and "access_ps" not in printed
    assert re.search(rf"read: DOUT is at \S+ V, {net}", log)


@pytest.mark.parametrize("dout", [(VDD, 0.115, VDD), (1.085, 0.0, VDD)])
def test_read_dout_just_inside_its_start_level_is_read(tmp_path, dout):
    deck = stand_in("read", read_netlist(dout=dout), tmp_path)
    values, _, _ = outcome(deck, ["dout_ok", "access_ps"])
    assert values["dout_ok"] == 1 and values["access_ps"] == pytest.approx(400, abs=2)


def test_read_without_decision_still_gives_the_differential(tmp_path):
    deck = stand_in("read", read_netlist(dout=(VDD, VDD, VDD)), tmp_path)
    values, printed, log = outcome(deck, ["dout_ok", "bl_diff_mv"])
    assert values["dout_ok"] == 0 and values["bl_diff_mv"] == pytest.approx(60, abs=0.5)
    assert "access_ps" not in printed and "read: DOUT is at 1.2 V after the read of 0" in log


@pytest.mark.parametrize("level, says", [({"wordline_low": 0.125}, "WL5 is at 0.125 V"),
                                         ({"sae_low": 0.125}, "SAE is at 0.125 V")])
def test_read_strobe_just_past_low_has_no_figures(tmp_path, level, says):
    deck = stand_in("read", read_netlist(**level), tmp_path)
    values, printed, log = outcome(deck, ["dout_ok"])
    assert values["dout_ok"] == 0 and not printed & {"access_ps", "bl_diff_mv", "wl_to_sae_ps", "kickback_mv"}
    assert f"read: {says}, not low, before the read of 0" in log


def test_read_strobes_just_inside_low_are_read(tmp_path):
    deck = stand_in("read", read_netlist(wordline_low=0.115, sae_low=0.115), tmp_path)
    values, _, _ = outcome(deck, READ_FIGURES)
    assert values["dout_ok"] == 1 and values["bl_diff_mv"] == pytest.approx(60, abs=1)


@pytest.mark.parametrize("level, says", [({"select_low": 0.125}, "COL2 at 0.125 V and its inverse at 1.2 V"),
                                         ({"select_n_high": 1.075}, "COL2 at 0 V and its inverse at 1.075 V")])
def test_read_with_the_mux_leg_just_past_off_has_no_figures(tmp_path, level, says):
    values, printed, log = outcome(stand_in("read", read_netlist(**level), tmp_path), ["dout_ok"])
    assert values["dout_ok"] == 1
    assert not printed & {"access_ps", "bl_diff_mv", "wl_to_sae_ps", "kickback_mv", "dl_kickback_mv", "leg_off_ps",
                          "energy_fj"}
    for data in (0, 1):
        assert f"read: the mux leg of column 2 is on when SAE reaches half in the read of {data}, {says}" in log


def test_read_with_the_mux_leg_just_inside_off_is_read(tmp_path):
    deck = stand_in("read", read_netlist(select_low=0.115, select_n_high=1.085), tmp_path)
    values, _, log = outcome(deck, READ_FIGURES)
    assert values["access_ps"] == pytest.approx(400, abs=2) and values["bl_diff_mv"] == pytest.approx(60, abs=1)
    assert "mux leg" not in log


def test_read_without_the_mux_inverse_fails(tmp_path):
    netlist_text = read_netlist().replace("vcol_n COL_N", "vcol_n OTHER")
    with pytest.raises(sim.SimError):
        outcome(stand_in("read", netlist_text, tmp_path), ["dout_ok"])


def test_read_whose_wordline_stays_just_under_half_is_judged_without_times(tmp_path):
    values, printed, log = outcome(stand_in("read", read_netlist(wordline_high=0.595), tmp_path), ["bl_diff_mv"])
    assert values["bl_diff_mv"] == pytest.approx(60, abs=1)
    assert not printed & {"access_ps", "wl_to_sae_ps"} and "leg_off_ps" in printed


def test_read_whose_wordline_just_reaches_half_is_timed(tmp_path):
    values, _, _ = outcome(stand_in("read", read_netlist(wordline_high=0.605), tmp_path), READ_FIGURES)
    assert values["wl_to_sae_ps"] > 0 and values["access_ps"] > 0


@pytest.mark.parametrize("level", [{"select_high": 1.075}, {"select_n_low": 0.125}])
def test_read_whose_mux_leg_was_never_quite_on_has_no_turn_off_time(tmp_path, level):
    values, printed, _ = outcome(stand_in("read", read_netlist(**level), tmp_path), ["bl_diff_mv", "access_ps"])
    assert "leg_off_ps" not in printed and values["access_ps"] == pytest.approx(400, abs=2)


def test_read_whose_mux_leg_was_just_on_has_its_turn_off_time(tmp_path):
    deck = stand_in("read", read_netlist(select_high=1.085, select_n_low=0.115), tmp_path)
    values, _, _ = outcome(deck, ["leg_off_ps"])
    assert values["leg_off_ps"] == pytest.approx(60 - 18 + 10, abs=1)


def test_read_without_sae_fails(tmp_path):
    deck = stand_in("read", read_netlist(sae=False), tmp_path)
    with pytest.raises(sim.SimError):
        outcome(deck, ["dout_ok"])


def write_netlist(delay=(150, 180), start=VDD, flips=(True, True), wordline_low=0.0):
    """Writes of 0 and 1 in cycles 2 and 4; start is Q before the write of 0."""
    t = TIMING
    wordline, q_changes, level = [], [], start
    for data, index in ((0, 2), (1, 4)):
        begin = index * t.cycle
        wordline += [(begin + t.access, VDD), (begin + t.wordline_end, wordline_low)]
        if flips[data]:
            level = VDD * data
            q_changes.append((begin + t.access + delay[data], level))
    qb_changes = [(time, VDD - value) for time, value in q_changes]
    return f"""vsupply vdd 0 dc {{vdd}}
vwl5 wl5 0 pwl({wave(wordline_low, *wordline)})
xslice vdd 0 slice
.subckt slice VDD VSS
vq Q_5_2 VSS pwl({wave(start, *q_changes)})
vqb QB_5_2 VSS pwl({wave(VDD - start, *qb_changes)})
.ends slice"""


@pytest.mark.parametrize("delay", [(150, 180), (180, 150)])
def test_write_takes_the_slower_write(tmp_path, delay):
    values, _, _ = outcome(stand_in("write", write_netlist(delay), tmp_path), ["write_ps"])
    assert values["write_ps"] == pytest.approx(180, abs=1)


def test_write_from_q_just_under_high_has_no_figure(tmp_path):
    values, printed, log = outcome(stand_in("write", write_netlist(start=1.075), tmp_path))
    assert "write_ps" not in printed
    assert "write: Q and QB of cell 5,2 are at 1.075 V and 0.125 V before the write of 0" in log


def test_write_from_q_just_over_high_is_timed(tmp_path):
    values, _, _ = outcome(stand_in("write", write_netlist(start=1.085), tmp_path), ["write_ps"])
    assert values["write_ps"] == pytest.approx(180, abs=2)


def test_write_with_wordline_just_past_low_has_no_figure(tmp_path):
    values, printed, log = outcome(stand_in("write", write_netlist(wordline_low=0.125), tmp_path))
    assert "write_ps" not in printed and "write: WL5 is at 0.125 V, not low, before the write of 0" in log


def test_write_with_wordline_just_inside_low_is_timed(tmp_path):
    values, _, _ = outcome(stand_in("write", write_netlist(wordline_low=0.115), tmp_path), ["write_ps"])
    assert values["write_ps"] == pytest.approx(180, abs=2)


# the stand-in's flip and its wordline's fall each cross their level 10 ps into a 20 ps ramp
LATEST_FLIP = TIMING.wordline_end - TIMING.access


@pytest.mark.parametrize("late", [(LATEST_FLIP + 2, 150), (150, LATEST_FLIP + 2)])
def test_write_that_flips_just_after_the_wordline_falls_has_no_figure(tmp_path, late):
    values, printed, log = outcome(stand_in("write", write_netlist(delay=late), tmp_path))
    data = late.index(LATEST_FLIP + 2)
    assert "write_ps" not in printed
    assert re.search(rf"write: cell 5,2 flips at \S+ ns, after WL5 falls through half at \S+ ns, in the write of "
                     rf"{data}\n", log)


def test_write_that_flips_just_before_the_wordline_falls_is_timed(tmp_path):
    deck = stand_in("write", write_netlist(delay=(150, LATEST_FLIP - 2)), tmp_path)
    values, _, log = outcome(deck, ["write_ps"])
    assert values["write_ps"] == pytest.approx(LATEST_FLIP - 2, abs=2) and "flips at" not in log


def test_write_that_never_flips_has_no_figure(tmp_path):
    values, printed, log = outcome(stand_in("write", write_netlist(flips=(True, False)), tmp_path))
    assert "write_ps" not in printed and "after the write of 1" in log


def set_state():
    """{net: level} of every latch node as the leakage deck sets it."""
    state = {}
    for line in re.findall(r"(?m)^\.nodeset (.*)$", render("leakage", sizes.load(SIZES))):
        for net, value in re.findall(r"v\((\S+?)\)=(\S+)", line):
            state[net] = VDD if value == "{vdd}" else float(value)
    return state


def leakage_netlist(current=2e-9, levels=None, state=None):
    """Idle inputs and every latch node at its set level, each overridden by levels or state; a node given as None
    is left out."""
    levels = {"pre_n": VDD, **{f"wl{row}": 0.0 for row in range(8)}, "sae": 0.0, "we": 0.0, **(levels or {})}
    nodes = {**set_state(), **(state or {})}
    top, inner, latch = [], [], []
    for net, value in nodes.items():
        if value is None:
            continue
        path = net.split(".")
        place = {1: top, 2: inner, 3: latch}[len(path)]
        place.append(f"v{path[-1]} {path[-1]} {'0' if place is top else 'VSS'} dc {value}")
    sources = "\n".join(f"v{net} {net} 0 dc {value}" for net, value in levels.items())
    return "\n".join([f"vsupply vdd 0 dc {{vdd}}\nidrain vdd 0 dc {current}", sources, *top,
                      "xslice vdd 0 slice\n.subckt slice VDD VSS", *inner, "xsense VSS sense\n.ends slice",
                      ".subckt sense VSS", *latch, ".ends sense"])


def test_leakage_is_supply_current_times_vdd(tmp_path):
    values, _, _ = outcome(stand_in("leakage", leakage_netlist(), tmp_path), ["leakage_nw"])
    assert values["leakage_nw"] == pytest.approx(2e-9 * VDD * 1e9, rel=1e-6)


@pytest.mark.parametrize("net, level, says", [("wl3", 0.125, "wl3 is at 0.125 V, not low"),
                                              ("sae", 0.125, "sae is at 0.125 V, not low"),
                                              ("pre_n", 1.075, "PRE_N is at 1.075 V, not high")])
def test_leakage_with_an_input_just_past_idle_has_no_figure(tmp_path, net, level, says):
    _, printed, log = outcome(stand_in("leakage", leakage_netlist(levels={net: level}), tmp_path))
    assert "leakage_nw" not in printed and f"leakage: {says}" in log


def test_leakage_just_inside_idle_is_measured(tmp_path):
    netlist_text = leakage_netlist(levels={"wl3": 0.115, "pre_n": 1.085})
    values, _, _ = outcome(stand_in("leakage", netlist_text, tmp_path), ["leakage_nw"])
    assert values["leakage_nw"] == pytest.approx(2.4, rel=1e-6)


def test_leakage_without_pre_n_fails(tmp_path):
    netlist_text = leakage_netlist().replace("vpre_n pre_n", "vpre_n other")
    with pytest.raises(sim.SimError):
        outcome(stand_in("leakage", netlist_text, tmp_path), ["leakage_nw"])


@pytest.mark.parametrize("net, level, side", [("xslice.q_0_0", 0.125, "low"), ("xslice.qb_0_1", 0.125, "low"),
                                              ("xslice.qb_0_0", 1.075, "high"), ("xslice.q_0_1", 1.075, "high"),
                                              ("xslice.xsense.holdb", 0.125, "low"),
                                              ("xslice.xsense.hold", 1.075, "high"), ("dout", 1.075, "high")])
def test_leakage_with_a_latch_node_just_past_its_set_level_has_no_figure(tmp_path, net, level, side):
    _, printed, log = outcome(stand_in("leakage", leakage_netlist(state={net: level}), tmp_path))
    assert "leakage_nw" not in printed and f"leakage: {net} is at {level} V, not {side} as it was set" in log


def test_leakage_with_latch_nodes_just_inside_their_set_levels_is_measured(tmp_path):
    state = {net: 0.115 if level == 0 else 1.085 for net, level in set_state().items()}
    values, _, _ = outcome(stand_in("leakage", leakage_netlist(state=state), tmp_path), ["leakage_nw"])
    assert values["leakage_nw"] == pytest.approx(2.4, rel=1e-6)


@pytest.mark.parametrize("q, qb", [(0.6, 0.6), (VDD, 0.0)])
def test_leakage_with_a_cell_balanced_or_flipped_has_no_figure(tmp_path, q, qb):
    """Cell 0,0 is set to hold 0: at its balanced point, or holding 1."""
    state = {"xslice.q_0_0": q, "xslice.qb_0_0": qb}
    _, printed, log = outcome(stand_in("leakage", leakage_netlist(state=state), tmp_path))
    assert "leakage_nw" not in printed
    assert f"leakage: xslice.q_0_0 is at {q:g} V, not low as it was set" in log
    assert f"leakage: xslice.qb_0_0 is at {qb:g} V, not high as it was set" in log


def test_leakage_without_a_latch_node_fails(tmp_path):
    netlist_text = leakage_netlist(state={"xslice.xsense.holdb": None})
    with pytest.raises(sim.SimError):
        outcome(stand_in("leakage", netlist_text, tmp_path), ["leakage_nw"])


def trip_deck(tmp_path, high=VDD, low=0.0, trip=0.3):
    """The write_trip deck with a bitcell whose Q steps from high to low as BL falls through trip."""
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "bitcell.spice").write_text(
        ".subckt bitcell BL BLB WL Q QB VDD VSS\n"
        f"bq Q VSS v = {low} + {high - low} * (0.5 + 0.5 * tanh((v(BL) - {trip}) / 1m))\n"
        "rqb QB VSS 1k\n.ends bitcell\n")
    return netlist.Deck("benches/write_trip.sp.j2", netlist.context(sizes.load(SIZES)), tmp_path / "cells")


@pytest.mark.parametrize("trip", [0.3, 0.45])
def test_write_margin_is_the_bitline_at_the_flip(tmp_path, trip):
    values, _, _ = outcome(trip_deck(tmp_path, trip=trip), ["write_margin_mv"])
    assert values["write_margin_mv"] == pytest.approx(trip * 1e3, abs=1)


def test_cell_that_stays_just_over_half_has_no_margin(tmp_path):
    _, printed, log = outcome(trip_deck(tmp_path, low=0.605))
    assert "write_margin_mv" not in printed and "write_trip: Q is still at 0.60" in log


def test_cell_that_falls_just_under_half_has_a_margin(tmp_path):
    values, _, _ = outcome(trip_deck(tmp_path, low=0.595), ["write_margin_mv"])
    assert values["write_margin_mv"] == pytest.approx(300, abs=3)


def test_cell_starting_just_under_high_has_no_margin(tmp_path):
    _, printed, log = outcome(trip_deck(tmp_path, high=1.075))
    assert "write_margin_mv" not in printed and "write_trip: Q is at 1.075 V, not high" in log


def test_write_trip_without_the_bitcell_fails(tmp_path):
    deck = trip_deck(tmp_path)
    (tmp_path / "cells" / "bitcell.spice").write_text("* no subcircuit\n")
    with pytest.raises(sim.SimError):
        outcome(deck, ["write_margin_mv"])

import copy
from pathlib import Path

import pytest

from samsize import sizes, stimulus
from samsize.stimulus import Cycle, StimulusError

SIZES = Path(__file__).resolve().parent.parent / "design" / "sizes.toml"
EDGE = stimulus.EDGE_PS


def sized(cycle_ps=None, t_sae_ps=None):
    found = copy.deepcopy(sizes.load(SIZES))
    if cycle_ps is not None:
        found["timing"]["cycle_ps"] = cycle_ps
    if t_sae_ps is not None:
        found["timing"]["t_sae_ps"] = t_sae_ps
    return found


def corners(text):
    words = text.split()
    return [(int(time[:-1]), level != "0") for time, level in zip(words[::2], words[1::2])]


def rises(text):
    found = corners(text)
    return [time for (time, level), (_, after) in zip(found, found[1:]) if not level and after]


def falls(text):
    found = corners(text)
    return [time for (time, level), (_, after) in zip(found, found[1:]) if level and not after]


def test_read_lowers_wordline_and_column_at_the_sense_edge():
    found = sized()
    timing = stimulus.Timing.from_sizes(found)
    waves = stimulus.waveforms([Cycle("read", 5, 2, 0)], found)
    for signal in ("wl5", "col2"):
        assert rises(waves[signal]) == [timing.access]
        assert falls(waves[signal]) == [timing.sae]
    assert rises(waves["sae"]) == [timing.sae]
    assert falls(waves["sae"]) == [timing.sae_end]
    assert rises(waves["we"]) == []


def test_write_keeps_wordline_and_column_to_85_percent():
    found = sized()
    timing = stimulus.Timing.from_sizes(found)
    waves = stimulus.waveforms([Cycle("write", 5, 2, 1)], found)
    for signal in ("wl5", "col2"):
        assert rises(waves[signal]) == [timing.access]
        assert falls(waves[signal]) == [round(0.85 * timing.cycle)]
    assert rises(waves["sae"]) == []
    assert rises(waves["we"]) == [timing.precharge_end] and rises(waves["din"]) == [timing.precharge_end]


def test_read_after_a_write_ends_each_access_by_its_own_rule():
    found = sized()
    timing = stimulus.Timing.from_sizes(found)
    cycle = timing.cycle
    waves = stimulus.waveforms([Cycle("write", 5, 2, 1), Cycle("read", 5, 2, 1)], found)
    for signal in ("wl5", "col2"):
        assert rises(waves[signal]) == [timing.access, cycle + timing.access]
        assert falls(waves[signal]) == [timing.wordline_end, cycle + timing.sae]
    assert rises(waves["sae"]) == [cycle + timing.sae]
    assert falls(waves["we"]) == [timing.enable_end]


@pytest.mark.parametrize("cycle_ps, t_sae_ps", [(3000, 150), (4000, 200)])
def test_edges_follow_the_sizes(cycle_ps, t_sae_ps):
    waves = stimulus.waveforms([Cycle("write", 1, 3, 0), Cycle("read", 1, 3, 0)], sized(cycle_ps, t_sae_ps))
    access = round(cycle_ps / 4) + 50
    assert falls(waves["wl1"]) == [round(0.85 * cycle_ps), cycle_ps + access + t_sae_ps]
    assert rises(waves["sae"]) == [cycle_ps + access + t_sae_ps]


def test_held_column_of_a_write_lasts_to_the_next_access():
    found = sized()
    timing = stimulus.Timing.from_sizes(found)
    cycle = timing.cycle
    waves = stimulus.waveforms([Cycle("write", 0, 1, 1), Cycle("write", 0, 2, 0)], found, hold_column=True)
    assert rises(waves["col1"]) == [timing.access] and falls(waves["col1"]) == [cycle + timing.access]
    assert falls(waves["wl0"]) == [timing.wordline_end, cycle + timing.wordline_end]


def test_held_column_of_a_read_is_low_while_sae_is_high():
    found = sized()
    timing = stimulus.Timing.from_sizes(found)
    cycle = timing.cycle
    waves = stimulus.waveforms([Cycle("write", 0, 1, 1), Cycle("read", 0, 1, 1), Cycle("write", 4, 3, 0)],
                               found, hold_column=True)
    assert rises(waves["col1"]) == [timing.access, cycle + timing.sae_end]
    assert falls(waves["col1"]) == [cycle + timing.sae, 2 * cycle + timing.access]
    assert rises(waves["sae"]) == [cycle + timing.sae] and falls(waves["sae"]) == [cycle + timing.sae_end]


def test_idle_cycle_raises_no_wordline_or_column():
    waves = stimulus.waveforms([Cycle("idle")], sized())
    assert all(rises(waves[signal]) == [] for signal in stimulus.INPUTS if signal != "pre_n")


@pytest.mark.parametrize("t_sae_ps, fits", [(EDGE, False), (EDGE + 1, True)])
def test_read_wordline_needs_more_than_an_edge(t_sae_ps, fits):
    found = sized(t_sae_ps=t_sae_ps)
    if fits:
        waves = stimulus.waveforms([Cycle("read", 2, 0, 1)], found)
        assert falls(waves["wl2"]) == [stimulus.Timing.from_sizes(found).sae]
    else:
        with pytest.raises(StimulusError, match="no time to rise"):
            stimulus.waveforms([Cycle("read", 2, 0, 1)], found)


def test_sizes_without_timing_or_garbled_fail():
    found = sized()
    del found["timing"]["t_sae_ps"]
    with pytest.raises(StimulusError, match="timing"):
        stimulus.waveforms([Cycle("read")], found)
    found = sized()
    found["timing"]["cycle_ps"] = "fast"
    with pytest.raises(StimulusError, match="not a number"):
        stimulus.waveforms([Cycle("read")], found)
    with pytest.raises(StimulusError, match="no cycles"):
        stimulus.waveforms([], sized())
    with pytest.raises(StimulusError, match="unknown operation"):
        Cycle("erase")

import dataclasses
import re
from pathlib import Path

import pytest

from samsize import netlist, pattern, sim, sizes, stimulus
from samsize.pattern import PatternError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SIZES = ROOT / "design" / "sizes.toml"
WRITES = "0 write 0 0 1\n1 write 0 1 0\n"


def render(vectors, build):
    """The pattern bench for the given vectors, with the cells it includes."""
    netlist.decks(SIZES, build)
    return netlist.Deck("benches/pattern.sp.j2", netlist.context(sizes.load(SIZES), vectors=vectors), build / "cells")


# bad vector files

@pytest.mark.parametrize("name, message", [
    ("pattern_short_line.vec", "line 3: 4 fields, where 5"),
    ("pattern_unknown_row.vec", "line 3: row '8' is not one of 0 to 7"),
    ("pattern_missing_step.vec", "line 5: step 3 where step 2 comes next"),
])
def test_bad_file_names_the_line(name, message):
    with pytest.raises(PatternError, match=re.escape(f"{name}, {message}")):
        pattern.load(CASES / name)


@pytest.mark.parametrize("line, message", [
    ("2 wrte 0 0 1", "unknown operation 'wrte'"),
    ("2 write 0 4 1", "column '4' is not one of 0 to 3"),
    ("2 write 0 -1 1", "column '-1' is not one of 0 to 3"),
    ("2 write 0 0 2", "data '2' is not one of 0 to 1"),
    ("2 write 0 0 x", "data 'x' is not one of 0 to 1"),
    ("2 write 0 0 1 1", "6 fields"),
    ("1 write 0 0 1", "step 1 where step 2 comes next"),
    ("3 write 0 0 1", "step 3 where step 2 comes next"),
    ("two write 0 0 1", "step 'two' is not a number"),
    ("2 read 1 0 1", "reads word 4, which no earlier step writes"),
    ("2 read 0 1 1", "expects 1 from word 1, which was last written with 0"),
])
def test_bad_line_stops_the_file(line, message):
    with pytest.raises(PatternError, match=re.escape(f"made-up.vec, line 3: {message}")):
        pattern.parse(WRITES + line + "\n", "made-up.vec")


def test_values_at_their_limits_are_read():
    vectors = pattern.parse("0 write 7 3 1  # last word\n\n1 read 7 3 1\n2 idle 0 0 0\n", "limits.vec")
    assert vectors.cycles == (stimulus.Cycle("write", 7, 3, 1), stimulus.Cycle("read", 7, 3, 1),
                              stimulus.Cycle("idle", 0, 0, 0))
    assert vectors.reads == [(1, 31, 1)]


def test_missing_empty_and_garbled_files_fail(tmp_path):
    with pytest.raises(PatternError, match="no such vector file"):
        pattern.load(tmp_path / "absent.vec")
    empty = tmp_path / "empty.vec"
    empty.write_text("# nothing but a comment\n\n")
    with pytest.raises(PatternError, match=f"{empty}: no steps"):
        pattern.load(empty)
    with pytest.raises(PatternError, match="writes.vec: no read steps"):
        pattern.parse(WRITES, "writes.vec")
    garbled = tmp_path / "garbled.vec"
    garbled.write_bytes(b"\xff\xfe\x00write")
    with pytest.raises(PatternError, match="not a text file"):
        pattern.load(garbled)


# the committed pattern

def test_committed_pattern_covers_every_word():
    cycles = pattern.load().cycles
    assert len(cycles) == 64
    writes, reads = cycles[:32], cycles[32:]
    assert all(cycle.operation == "write" for cycle in writes)
    assert all(cycle.operation == "read" for cycle in reads)

    for row in range(stimulus.ROWS):
        assert {cycle.data for cycle in writes if cycle.row == row} == {0, 1}
    for column in range(stimulus.COLUMNS):
        assert {cycle.data for cycle in writes if cycle.column == column} == {0, 1}

    assert sorted(pattern.word(cycle) for cycle in writes) == list(range(32))
    assert sorted(pattern.word(cycle) for cycle in reads) == list(range(32))
    assert [pattern.word(cycle) for cycle in reads] != [pattern.word(cycle) for cycle in writes]


def test_every_read_expects_the_opposite_of_the_one_before():
    expected = [data for step, word, data in pattern.load().reads]
    assert all(first != second for first, second in zip(expected, expected[1:]))


def test_bench_holds_the_column_select(tmp_path):
    vectors = pattern.load()
    text = render(vectors, tmp_path / "build").text()
    sized = sizes.load(SIZES)
    held = stimulus.waveforms(vectors.cycles, sized, hold_column=True)
    gated = stimulus.waveforms(vectors.cycles, sized)
    for column in range(stimulus.COLUMNS):
        assert f"vcol{column}_src col{column}_src 0 pwl({held[f'col{column}']})" in text
        assert held[f"col{column}"] != gated[f"col{column}"]


def test_bench_lowers_every_read_column_at_the_sense_edge():
    vectors = pattern.load()
    timing = stimulus.cycle_times(sizes.load(SIZES))
    held = stimulus.waveforms(vectors.cycles, sizes.load(SIZES), hold_column=True)
    for step, word, data in vectors.reads:
        column = vectors.cycles[step].column
        sae = step * timing.cycle + timing.sae
        assert f"{sae}p {{vdd}} {sae + stimulus.EDGE_PS}p 0" in held[f"col{column}"]
        assert f"{sae}p 0 {sae + stimulus.EDGE_PS}p {{vdd}}" in held["sae"]


# the comparison in the deck

def test_comparison_on_a_made_up_dout(tmp_path):
    """The deck's control block run on a DOUT source with levels just inside and just past 10 % of each rail."""
    vectors = pattern.load()
    deck = render(vectors, tmp_path / "build")
    timing = stimulus.cycle_times(sizes.load(SIZES))
    supply = 1.2
    lows = [step for step, word, data in vectors.reads if data == 0][:3]
    highs = [step for step, word, data in vectors.reads if data == 1][:3]
    levels = dict(zip(lows, [0.09, 0.11, 1.0])) | dict(zip(highs, [0.91, 0.89, 0.0]))
    corners = []
    for step, word, data in vectors.reads:
        sample = (step + 1) * timing.cycle + timing.precharge_end
        level = supply * levels.get(step, data)
        corners += [f"{sample - 1000}p {level:.4f}", f"{sample + 1000}p {level:.4f}"]

    made_up = tmp_path / "made_up.sp"
    body = deck.text().split("\n.control\n", 1)[1].split("\n.endc\n", 1)[0]
    made_up.write_text("\n".join([
        "* pattern comparison on a made-up dout", "{{ run.header() }}", "vsupply vdd 0 dc {vdd}",
        f"vdout dout 0 pwl({' '.join(corners)})", "{% call run.control() %}{% raw %}", body,
        "{% endraw %}{% endcall %}", ".end", ""]))
    values = sim.run(made_up, tmp_path / "run", "tt", figures=["words_correct"])
    assert values["words_correct"] == 28

    log = (tmp_path / "run" / "ngspice.out").read_text()
    wrong = [int(step) for step in re.findall(r"wrong read at step (\d+)", log)]
    assert wrong == sorted(lows[1:] + highs[1:])


def test_one_flipped_bit_costs_one_word(tmp_path):
    """The whole pattern on the schematic at tt, with the expected data of step 40 flipped."""
    vectors = pattern.load()
    cycles = list(vectors.cycles)
    cycles[40] = dataclasses.replace(cycles[40], data=1 - cycles[40].data)
    deck = render(pattern.Pattern(tuple(cycles)), tmp_path / "build")
    values = sim.run(deck, tmp_path / "tt", "tt", figures=["words_correct"])
    assert values["words_correct"] == 31
    assert f"wrong read at step 40 of word {pattern.word(cycles[40])}:" in (tmp_path / "tt" / "ngspice.out").read_text()

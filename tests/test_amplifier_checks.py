import math
import re
from pathlib import Path

import pytest

from samsize import sim
from samsize.model import amplifier, offset, pelgrom
from samsize.model.amplifier import StudyError

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "sizes.toml"
NAMES = list(amplifier.CANDIDATES)


def candidate_path(name):
    return ROOT / "design" / "candidates" / f"{name}.toml"


def loaded(name="double_tail"):
    found, table = amplifier.load(candidate_path(name), name)
    return found, amplifier.design(found, table, DESIGN)


def held(low, high):
    return {"offset_low_mv": low, "offset_high_mv": high}


# nominal thresholds: each within 2 mV, and within 1 mV of each other

@pytest.mark.parametrize("low, high, met", [
    (1.99, 1.5, True), (2.01, 1.5, False), (-2.01, -1.5, False), (-1.99, -1.5, True),
    (1.5, 1.99, True), (1.5, 2.01, False), (-1.5, -2.01, False),
    (0.0, 0.99, True), (0.0, 1.01, False), (0.99, 0.0, True), (1.01, 0.0, False),
])
def test_nominal_thresholds_at_their_limits(low, high, met):
    assert amplifier.nominal_met(held(low, high)) is met


@pytest.mark.parametrize("nominal", [held(None, 0.1), held(0.1, "0.1"), held(math.nan, 0.1),
                                     {"offset_low_mv": 0.1}, {}])
def test_missing_or_garbled_thresholds_fail(nominal):
    with pytest.raises(StudyError, match="offset held"):
        amplifier.nominal_met(nominal)


@pytest.mark.parametrize("ratio, met", [(1.149, True), (1.151, False), (0.851, True), (0.849, False)])
def test_estimate_within_15_percent(ratio, met):
    assert amplifier.estimate_met(ratio) is met


@pytest.mark.parametrize("ratio", [None, "1.0", math.inf])
def test_garbled_estimate_ratio_fails(ratio):
    with pytest.raises(StudyError, match="estimate over samples"):
        amplifier.estimate_met(ratio)


# verdicts of the study at their limits

def summary(delays=(150.0, 150.0), sigma_mv=1.0, shares=(0.8, 0.8), gates=2, pitch=10.72):
    """The summary rows of a double-tail result at tt and ss_hot, the figures of each corner in that order."""
    found, sized = loaded()
    corners = ["tt", "ss_hot"]
    figures = lambda delay: {"sense_delay_ps": delay, "kickback_mv": 40.0, "dout_ok": 1.0}
    plain = {corner: figures(100.0) for corner in corners}
    wired = {corner: figures(delay) for corner, delay in zip(corners, delays)}
    estimates = {corner: offset.Estimate(corner, 0.0, {"input": offset.Share(1.0, math.sqrt(share)),
                                                       "latch_pmos": offset.Share(1.0, math.sqrt(1 - share))})
                 for corner, share in zip(corners, shares)}
    result = amplifier.Result(found, sized["double_tail"], corners, plain, wired, estimates, "ss_hot",
                              [-sigma_mv, 0.0, sigma_mv], range(12001, 12004), (300.0, 28.0, 12.0), gates, pitch)
    return amplifier.summary_rows(result)


def row(rows, figure):
    """Value and status of the summary row whose figure begins with the words given."""
    found = [[cell.strip() for cell in line.strip("|").split("|")] for line in rows if line.startswith(f"| {figure}")]
    assert len(found) == 1, figure
    return found[0][1], found[0][-1]


@pytest.mark.parametrize("delays, value, status", [
    ((199.9, 150.0), "199.9 ps (tt)", "met"), ((150.0, 199.9), "199.9 ps (ss_hot)", "met"),
    ((200.1, 150.0), "200.1 ps (tt)", "missed"), ((150.0, 200.1), "200.1 ps (ss_hot)", "missed"),
])
def test_loaded_delay_verdict_at_200_ps(delays, value, status):
    assert row(summary(delays=delays), "loaded sense delay") == (value, status)


@pytest.mark.parametrize("sigma_mv, status", [(8.49, "met"), (8.51, "missed")])
def test_sigma_verdict_at_8_5_mv(sigma_mv, status):
    value, found = row(summary(sigma_mv=sigma_mv), "offset sigma")
    assert value.startswith(f"{sigma_mv:.2f} mV") and found == status


@pytest.mark.parametrize("shares, corner, status", [
    ((0.667, 0.70), "tt", "met"), ((0.70, 0.667), "ss_hot", "met"),
    ((0.666, 0.70), "tt", "missed"), ((0.70, 0.666), "ss_hot", "missed"),
])
def test_input_share_verdict_at_two_thirds(shares, corner, status):
    value, found = row(summary(shares=shares), "input share")
    assert value == f"0.67 ({corner})" and found == status


@pytest.mark.parametrize("gates, status", [(2, "met"), (3, "missed")])
def test_gate_count_verdict_at_two_gates(gates, status):
    assert row(summary(gates=gates), "gates from the latch to DOUT") == (str(gates), status)


def sides(short, long):
    """A netlist whose latch net short reaches DOUT through two gates and long through three."""
    return "\n".join([
        f"XS1 S {short} VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1",
        "XS2 DOUT S VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1",
        f"XL1 L1 {long} VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1",
        "XL2 L2 L1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1",
        "XL3 DOUT L2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1",
    ])


@pytest.mark.parametrize("short, long", [("OUTN", "OUTP"), ("OUTP", "OUTN")])
@pytest.mark.parametrize("latch", [("OUTN", "OUTP"), ("OUTP", "OUTN")])
def test_gate_count_takes_the_longer_side_of_the_latch(short, long, latch):
    gates = amplifier.gates_to_output(sides(short, long), latch)
    assert gates == 3 and not amplifier.gates_met(gates)
    shortened = sides(short, long).replace("XL3 DOUT L2", "XL3 L3 L2").replace("XL2 L2 L1", "XL2 DOUT L1")
    gates = amplifier.gates_to_output(shortened, latch)
    assert gates == 2 and amplifier.gates_met(gates)


@pytest.mark.parametrize("pitch, status", [(8.82, "met"), (8.81, "missed")])
def test_pitch_verdict_at_the_widest_piece(pitch, status):
    # the widest piece of the double-tail candidate is its 8.61 um latch tail, one active space under the pitch
    assert row(summary(pitch=pitch), "area estimate")[1] == status


@pytest.mark.parametrize("input_w, tail_w, met", [
    (21.02, 1.0, True), (21.04, 1.0, False), (2.0, 10.51, True), (2.0, 10.52, False),
])
def test_fits_takes_the_widest_piece_wherever_it_lies(input_w, tail_w, met):
    found = amplifier.Candidate("hand", "hand", (amplifier.Part("input", "nmos", pieces=2, instances=4),
                                                  amplifier.Part("tail", "nmos", instances=1)), {}, {}, ())
    table = {"input_w": input_w, "input_l": 0.13, "tail_w": tail_w, "tail_l": 0.13}
    assert amplifier.fits(found, table, 10.72) is met


@pytest.mark.parametrize("verdict", [amplifier.delay_met, amplifier.sigma_met, amplifier.share_met,
                                     amplifier.gates_met])
@pytest.mark.parametrize("value", [None, "1.0", math.nan])
def test_garbled_figure_has_no_verdict(verdict, value):
    with pytest.raises(StudyError, match="is not a finite number"):
        verdict(value)


def corner_offset(corner, offsets, estimate, low=0.1, high=0.2):
    samples = [{"offset_mv": value, "offset_gap_mv": 0.5} for value in offsets]
    return amplifier.CornerOffset(corner, held(low, high), samples, estimate)


def test_every_corner_report_gives_each_corner():
    found, _ = loaded()
    # samples 1, -1, 3: sigma 2.0, mean 1.0
    corners = [corner_offset("tt", [1.0, -1.0, 3.0], 2.2), corner_offset("ss_hot", [0.0, 9.0, 18.0], 9.0, 2.5, 0.0)]
    text = amplifier.every_corner_report(found, range(12001, 12004), corners)
    assert "3 samples, seeds 12001 to 12003" in text
    assert "| tt | 2.00 | 1.00 | 0.50 | 2.20 | 1.100 | 0 | met |" in text
    assert "| ss_hot | 9.00 | 9.00 | 0.50 | 9.00 | 1.000 | 0 | missed |" in text
    assert "| tt | 0.10 | 0.20 | 0.10 | met |" in text
    assert "| ss_hot | 2.50 | 0.00 | -2.50 | missed |" in text
    assert "| tt | 1.100 | met |" in text
    assert "| ss_hot |" not in text.split("within 15 %")[1]


@pytest.mark.parametrize("sigma_mv, met", [(8.49, True), (8.51, False)])
def test_every_corner_sigma_verdict_at_8_5_mv(sigma_mv, met):
    item = corner_offset("fs_hot", [-sigma_mv, 0.0, sigma_mv], 8.0)
    assert item.met is met
    text = amplifier.every_corner_report(loaded()[0], range(12001, 12004), [item])
    assert f"| fs_hot | {sigma_mv:.2f} | 0.00 | 0.50 | 8.00 |" in text
    assert text.splitlines()[4].endswith(f"| 0 | {'met' if met else 'missed'} |")


def test_every_corner_header_counts_the_seeds_run():
    found, _ = loaded()
    first = corner_offset("tt", [1.0, -1.0], 2.2)
    first.failures.append((12003, "DOUT held high: undecided"))
    second = corner_offset("ss_hot", [1.0, 2.0, 4.0], 2.2)
    text = amplifier.every_corner_report(found, range(12001, 12004), [first, second])
    assert text.splitlines()[0].endswith("at every corner, 3 samples, seeds 12001 to 12003")


def test_a_sample_that_did_not_decide_misses_its_corner():
    found, _ = loaded()
    item = corner_offset("ff_cold", [1.0, -1.0, 3.0], 2.2)
    item.failures.append((12200, "DOUT held high: undecided"))
    assert not item.met and item.sigma_mv == pytest.approx(2.0)
    text = amplifier.every_corner_report(found, range(12001, 12004), [item])
    assert "| ff_cold | 2.00 | 1.00 | 0.50 | 2.20 | 1.100 | 1 | missed |" in text
    assert "- ff_cold, seed 12200: DOUT held high: undecided" in text


def test_a_corner_with_fewer_than_two_decided_samples_fails():
    item = corner_offset("tt", [1.0], 2.2)
    with pytest.raises(StudyError, match="1 samples decided"):
        item.sigma_mv


def test_a_garbled_sample_figure_fails():
    item = corner_offset("tt", [1.0, 2.0], 2.2)
    item.samples[1]["offset_mv"] = None
    with pytest.raises(StudyError, match="offset_mv"):
        item.mean_mv


def test_a_sample_run_that_fails_gives_its_reason(monkeypatch, tmp_path):
    found, sized = loaded()

    def undecided(*args, **kwargs):
        raise offset.OffsetError("DOUT held high: undecided")
    monkeypatch.setattr(offset, "offset_figures", undecided)
    assert amplifier.sample_figures(sized, sim.as_corner("tt"), tmp_path, 12001, found.amplifier) == \
        "DOUT held high: undecided"


# slice with a candidate

def test_slice_report_names_a_failed_run():
    read = {"access_ps": 340.0, "bl_diff_mv": 177.0, "dout_ok": 1.0, "wl_to_sae_ps": 108.0, "leg_off_ps": 45.0,
            "dl_kickback_mv": 540.0, "kickback_mv": 12.0, "energy_fj": 150.0}
    results = {"tt": {"read": read, "write": {"write_ps": 180.0}, "pattern": {"words_correct": 32.0},
                      "leakage": {"leakage_nw": 3.1}},
               "ss_hot": {"read": "ngspice stopped", "write": {"write_ps": 220.0}, "pattern": {"words_correct": 31.0}}}
    text = amplifier.slice_report(results, 3000, "slice")
    assert "| tt | 340.0 | 177.0 | 108.0 | 1 | 45.0 | 540.0 | 12.0 | 150.0 | 180.0 | 32 | 3.10 |" in text
    assert "| ss_hot |" + " failed |" * 8 + " 220.0 | 31 | not run |" in text
    assert amplifier.slice_failures(results) == ["ss_hot read: ngspice stopped"]


def expanded(path):
    """The lines of a netlist with each .include replaced by the lines of the file it names."""
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] == [".include"]:
            lines += expanded(Path(path).parent / words[1])
        else:
            lines.append(line)
    return lines


def subcircuit(lines, name):
    """The lines of each definition of a subcircuit."""
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    return [lines[start:lines.index(f".ends {name}", start) + 1] for start in starts]


@pytest.mark.parametrize("name", NAMES)
def test_slice_decks_simulate_the_candidate(tmp_path, name):
    found, sized = loaded(name)
    alone = offset.write_cell(sized, tmp_path / "alone", found.amplifier) / "sense_amp.spice"
    signed_off = offset.write_cell(sized, tmp_path / "signed_off") / "sense_amp.spice"
    wanted = subcircuit(alone.read_text().splitlines(), "sense_amp")
    unwanted = subcircuit(signed_off.read_text().splitlines(), "sense_amp")
    assert wanted != unwanted
    decks = amplifier.slice_decks(sized, tmp_path / "deck", found)
    assert set(decks) == {"read", "write", "pattern", "leakage"}
    paths = {}
    for bench, deck in decks.items():
        paths[bench] = deck.write(tmp_path / "benches" / bench, deck.run())
        assert subcircuit(expanded(paths[bench]), "sense_amp") == wanted, bench

    # the leakage deck sets and checks the candidate's keeper, whose nodes the signed-off cell does not have
    leakage = paths["leakage"].read_text()
    assert "v(xslice.xsense.doutb)=0" in leakage and "xsense.hold" not in leakage
    assert re.search(r"(?m)^foreach net .* xslice\.xsense\.doutb$", leakage)
    assert any(line.split()[1:2] == ["DOUTB"] for line in wanted[0])


def test_slice_failures_of_clean_runs_are_none():
    assert amplifier.slice_failures({"tt": {"read": {"access_ps": 1.0}, "pattern": {"words_correct": 32.0}}}) == []


@pytest.mark.parametrize("cycle", [0.0, -1500.0])
def test_a_cycle_that_is_not_positive_is_refused(cycle):
    _, sized = loaded()
    with pytest.raises(StudyError, match="must be positive"):
        amplifier.with_cycle(sized, cycle)


def test_another_cycle_leaves_the_design_alone():
    _, sized = loaded()
    before = sized["timing"]["cycle_ps"]
    changed = amplifier.with_cycle(sized, 2000.0)
    assert changed["timing"]["cycle_ps"] == 2000.0 and sized["timing"]["cycle_ps"] == before


# hand factor

@pytest.mark.parametrize("simulated, met", [(0.699, False), (0.701, True), (2.599, True), (2.601, False)])
def test_hand_factor_within_30_percent_of_its_bracket(simulated, met):
    assert amplifier.hand_met(simulated, 1.0, 2.0) is met


def test_hand_report_puts_the_simulated_factor_over_the_middle():
    hand = offset.HandFactor(0.4, 0.5, 11.0, 10.0, 0.45, 0.25, 5.0, 20.0)
    text = amplifier.hand_report([("tt", 0.9, hand), ("fs_hot", 0.45, hand)])
    assert "| tt | 11.00 and 10.00 | 0.450 | 5.00 / 20.00 = 0.250 | 0.400 to 0.500 | 0.900 | 2.00 | missed |" in text
    assert "| fs_hot | 11.00 and 10.00 | 0.450 | 5.00 / 20.00 = 0.250 | 0.400 to 0.500 | 0.450 | 1.00 | met |" in text


@pytest.mark.parametrize("figures, message", [
    ({"gm_over_id": 11.0, "late_gm_over_id": 11.0, "release_v": 0.7, "input_cgd_ff": 0.0}, "Cgd 0 fF"),
    ({"gm_over_id": 0.0, "late_gm_over_id": 11.0, "release_v": 0.7, "input_cgd_ff": 5.0}, "not all positive"),
    ({"gm_over_id": 11.0, "late_gm_over_id": 11.0, "release_v": 1.3, "input_cgd_ff": 5.0}, "not all positive"),
])
def test_hand_factor_refuses_figures_that_are_not_positive(monkeypatch, tmp_path, figures, message):
    found, sized = loaded()
    monkeypatch.setattr(sim, "run", lambda *args, **kwargs: dict(figures))
    monkeypatch.setattr(offset, "amplifier_input_ff", lambda *args: 9.0)
    with pytest.raises(offset.OffsetError, match=message):
        offset.hand_factor(sized, "tt", tmp_path, found.amplifier)


def test_hand_factor_by_hand_with_kickback(monkeypatch, tmp_path):
    found, sized = loaded()
    figures = {"gm_over_id": 10.0, "late_gm_over_id": 8.0, "release_v": 0.7, "input_cgd_ff": 5.0}
    monkeypatch.setattr(sim, "run", lambda *args, **kwargs: dict(figures))
    monkeypatch.setattr(offset, "amplifier_input_ff", lambda *args: 10.2)
    hand = offset.hand_factor(sized, "tt", tmp_path, found.amplifier)
    # fall 1.2 - 0.7 = 0.5 V; the line is the bench's 9.8 fF and the cell's 10.2 fF, so Cgd / C = 0.25
    assert sized["load"]["dataline_ff"] == pytest.approx(9.8)
    assert hand.kick == pytest.approx(0.25)
    assert hand.least == pytest.approx(1 / 5 + 0.25) and hand.greatest == pytest.approx(1 / 4 + 0.25)


def test_hand_factor_of_an_amplifier_without_one_fails(tmp_path):
    found, sized = loaded("strongarm")
    with pytest.raises(offset.OffsetError, match="no hand factor"):
        offset.hand_factor(sized, "tt", tmp_path, found.amplifier)


def test_input_capacitance_needs_the_candidates_output_latch(tmp_path):
    _, sized = loaded()
    with pytest.raises(offset.OffsetError, match="no node doutb"):
        offset.amplifier_input_ff(sized, sim.as_corner("tt"), tmp_path, offset.SIGNED_OFF)


def test_simulated_factor_of_the_double_tail_latch_lies_in_its_hand_bracket_at_tt(monkeypatch, tmp_path):
    # the referral factor does not depend on the Pelgrom coefficients, which only scale each pair's sigma
    made_up = {"nmos": pelgrom.Coefficients("nmos", 5.0, 0.0, 0.0, 0.5, 0.0, 0.0),
               "pmos": pelgrom.Coefficients("pmos", 3.0, 0.0, 0.0, 0.5, 0.0, 0.0)}
    monkeypatch.setattr(amplifier, "coefficients", lambda workers: made_up)
    [(corner, simulated, hand)] = amplifier.hand_check("double_tail", ["tt"], tmp_path, 2,
                                                       candidate_path("double_tail"), DESIGN)
    assert corner == "tt"
    assert amplifier.hand_met(simulated, hand.least, hand.greatest)
    assert 0.15 < hand.kick < 0.4 and 0.3 < hand.fall < 0.7


def test_hand_check_of_a_candidate_without_an_intermediate_pair_fails(tmp_path):
    with pytest.raises(StudyError, match="candidate strongarm has no intermediate pair"):
        amplifier.hand_check("strongarm", ["tt"], tmp_path, 1, candidate_path("strongarm"), DESIGN)
    assert not any(tmp_path.iterdir())


def test_pelgrom_fit_keeps_to_the_studys_workers(monkeypatch):
    asked = []
    monkeypatch.setattr(pelgrom, "fit", lambda kind, workers=None: asked.append((kind, workers)) or kind)
    assert amplifier.coefficients(2) == {"nmos": "nmos", "pmos": "pmos"}
    assert asked == [("nmos", 2), ("pmos", 2)]


# budget

@pytest.mark.parametrize("model, bench, met", [(119.9, 100.0, True), (120.1, 100.0, False), (80.1, 100.0, True),
                                               (79.9, 100.0, False)])
def test_budget_within_20_percent(model, bench, met):
    assert amplifier.budget_met(model, bench) is met


@pytest.mark.parametrize("model, bench", [(None, 100.0), (100.0, math.nan), ("100", 100.0)])
def test_garbled_budget_figures_fail(model, bench):
    with pytest.raises(StudyError, match="access"):
        amplifier.budget_met(model, bench)


@pytest.mark.parametrize("results", [{}, {"tt": {"read": "ngspice stopped"}}, {"tt": {"pattern": {}}}])
def test_budget_needs_the_read_figures(results):
    with pytest.raises(StudyError, match="no read figures of the slice at tt"):
        amplifier.budget_rows("double_tail", results)


def test_budget_of_an_amplifier_without_one_fails():
    from samsize.model import hand
    _, sized = loaded("strongarm")
    with pytest.raises(hand.ModelError, match="no read budget for amplifier 'strongarm'"):
        hand.amplifier_parts(sized, {"gate": {}, "junction": {}, "drive": {}}, 1.2, "strongarm")


def test_held_cell_gives_both_thresholds_or_says_not_run():
    assert amplifier.held_cell((0.05, -1.25)) == "0.05, -1.25"
    assert amplifier.held_cell(None) == "not run"
    with pytest.raises(StudyError, match="offset held high"):
        amplifier.held_cell((0.05, None))

import copy
import math
import re
import shutil
from pathlib import Path

import pytest

from samsize import measure, netlist, parametric, sim, sizes, stimulus
from samsize.model import devices
from samsize.parametric import ParametricError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "design" / "sizes.toml"
SECOND = CASES / "parametric_sizes.toml"
SNM_CASE = CASES / "snm_tt"
CURVES = ("read_q", "read_qb", "hold_q", "hold_qb")

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", re.I)
TOKEN = re.compile(r"\s*(?:((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(?:meg|[fpnumkg])?)|([A-Za-z_]\w*)|(\S))", re.I)
WORD = re.compile(r"[^\s()=]+|[()=]")


def spice_number(word):
    match = NUMBER.fullmatch(word)
    if not match:
        return None
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def evaluate(text, names):
    """Value of a brace expression of + - * /, parentheses, numbers and names; None if it names anything else."""
    tokens = []
    for number, name, other in TOKEN.findall(text):
        tokens.append(("number", spice_number(number)) if number else ("name", name) if name else ("op", other))
    if any(kind == "name" and value not in names for kind, value in tokens):
        return None
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else (None, None)

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def atom():
        kind, value = take()
        if kind == "number":
            return value
        if kind == "name":
            return names[value]
        if value == "-":
            return -atom()
        if value == "(":
            result = total()
            assert take() == ("op", ")"), text
            return result
        raise AssertionError(f"cannot evaluate {text!r}")

    def product():
        result = atom()
        while peek()[1] in ("*", "/"):
            result = result * atom() if take()[1] == "*" else result / atom()
        return result

    def total():
        result = product()
        while peek()[1] in ("+", "-"):
            result = result + product() if take()[1] == "+" else result - product()
        return result

    result = total()
    assert position == len(tokens), text
    return result


def substituted(text, names):
    def replace(match):
        value = evaluate(match[1], names)
        return match[0] if value is None else repr(value)
    return re.sub(r"\{([^{}]*)\}", replace, text)


def without_parameter_block(text, names):
    lines = text.split("\n")
    block = ["* searched sizes (um) and t_sae (ps), altered for each candidate",
             *(f".param {name}={value:.10g}" for name, value in names.items())]
    at = lines.index(".param vdd=1.2") + 1
    assert lines[at:at + len(block)] == block
    return "\n".join(lines[:at] + lines[at + len(block):])


def assert_same_netlist(expected, found, where):
    """Line by line, every word equal, and every number equal within 1e-6 relative."""
    expected, found = expected.split("\n"), found.split("\n")
    assert len(expected) == len(found), where
    compared = 0
    for number, (left, right) in enumerate(zip(expected, found), 1):
        left_words, right_words = WORD.findall(left), WORD.findall(right)
        assert len(left_words) == len(right_words), f"{where}:{number}: {left!r} against {right!r}"
        for a, b in zip(left_words, right_words):
            if a == b:
                continue
            x, y = spice_number(a), spice_number(b)
            assert x is not None and y is not None, f"{where}:{number}: {a!r} against {b!r}"
            assert math.isclose(x, y, rel_tol=1e-6, abs_tol=1e-30), f"{where}:{number}: {a!r} against {b!r}"
            compared += 1
    return compared


def distinct_sizes(path):
    """The design's sizes with every searched value moved to a value that no other one has, on the grid."""
    text = DESIGN.read_text()
    names = parametric.parameter_names(sizes.load(DESIGN))
    section = None
    lines = []
    index = 0
    for line in text.splitlines():
        header = re.fullmatch(r"\[(\w+)\]", line)
        section = header[1] if header else section
        entry = re.fullmatch(r"(\w+) = \S+", line)
        if entry and f"{section}_{entry[1]}" in names:
            value = 173 if entry[1] == "t_sae_ps" else round(0.20 + 0.01 * index, 2)
            line = f"{entry[1]} = {value}"
            index += 1
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    return path


def text_of(deck, **settings):
    """A parametric deck as the harness renders it at tt, its cells included from ../cells."""
    return deck.text(netlist.Run(parameters=deck.parameters, step_ps=deck.step_ps, **settings))


@pytest.fixture(scope="module")
def rendered(tmp_path_factory):
    root = tmp_path_factory.mktemp("parametric")
    sets = {"design": DESIGN, "second": SECOND, "distinct": distinct_sizes(root / "distinct.toml")}
    for name, path in sets.items():
        netlist.render(path, root / f"literal_{name}")
    decks = parametric.render(sizes.load(DESIGN), root / "parametric", parametric.SUPPORTED)
    return root, sets, decks


# parameters

def test_every_searched_size_has_a_parameter():
    sized = sizes.load(DESIGN)
    names = parametric.parameter_names(sized)
    expected = {f"{device.section}_{key}" for device in devices.DEVICES for key in device.keys}
    assert set(names) == expected | {"timing_t_sae_ps"}
    assert names["bitcell_pull_down_w"] == 0.60 and names["sense_amp_input_l"] == 0.26
    assert names["timing_t_sae_ps"] == 200
    assert not any("cycle" in name or "dataline" in name for name in names)


@pytest.mark.parametrize("section, key", [("bitcell", "pull_down_w"), ("sense_amp", "tail_l"),
                                          ("timing", "t_sae_ps")])
def test_missing_size_is_named(tmp_path, section, key):
    sized = copy.deepcopy(sizes.load(DESIGN))
    del sized[section][key]
    with pytest.raises(ParametricError, match=f"{section}\\.{key}"):
        parametric.parameter_names(sized)
    with pytest.raises(ParametricError, match=f"{section}\\.{key}"):
        parametric.render(sized, tmp_path)


def test_missing_section_is_named():
    sized = copy.deepcopy(sizes.load(DESIGN))
    del sized["write_driver"]
    with pytest.raises(ParametricError, match=r"\[write_driver\]"):
        parametric.parameter_names(sized)


@pytest.mark.parametrize("value", ["0.6", True, None, -0.6, 0.0, math.nan, math.inf])
def test_garbled_size_is_named(value):
    sized = copy.deepcopy(sizes.load(DESIGN))
    sized["precharge"]["equaliser_w"] = value
    with pytest.raises(ParametricError, match=r"precharge\.equaliser_w"):
        parametric.parameter_names(sized)


def test_bench_without_a_parametric_form_fails(tmp_path):
    with pytest.raises(ParametricError, match="sa_offset"):
        parametric.render(sizes.load(DESIGN), tmp_path, ("snm", "sa_offset"))


# rendered decks

@pytest.mark.parametrize("bench", parametric.SUPPORTED)
def test_deck_suits_the_harness(rendered, bench):
    _, _, decks = rendered
    text = text_of(decks[bench])
    names = parametric.parameter_names(sizes.load(DESIGN))
    assert text.startswith(f"* {bench}: ")
    assert len(re.findall(r"(?m)^\.lib cornerMOSlv\.lib mos_tt$", text)) == 1
    assert len(re.findall(r"(?m)^\.param vdd=1\.2$", text)) == 1
    assert text.count("\n.control\n") == 1 and text.rstrip().endswith(".endc\n.end")
    for name, value in names.items():
        found = re.findall(rf"(?m)^\.param {name}=(\S+)$", text)
        assert len(found) == 1 and float(found[0]) == value, name
    for include in re.findall(r"(?m)^\.include\s+(\S+)", text):
        assert include.startswith("../cells/") and (decks[bench].cells / include.split("/")[-1]).is_file()


def test_parameters_take_the_values_rendered_with(tmp_path):
    second = sizes.load(SECOND)
    text = text_of(parametric.render(second, tmp_path, ("read",))["read"])
    assert re.search(r"(?m)^\.param timing_t_sae_ps=210$", text)
    assert re.search(r"(?m)^\.param sense_amp_input_w=4\.8$", text)
    assert re.search(r"(?m)^\.param bitcell_pull_down_l=0\.14$", text)


def test_no_cell_keeps_a_literal_size(rendered):
    root, _, _ = rendered
    cells = sorted((root / "parametric" / "cells").glob("*.spice"))
    assert [cell.stem for cell in cells] == sorted(netlist.CELLS)
    for cell in cells:
        for line in cell.read_text().splitlines():
            if "sg13_lv_" in line:
                assert re.search(r"\bw=\{[^}]+\*1u\}", line) and re.search(r"\bl=\{[^}]+\*1u\}", line), line


@pytest.mark.parametrize("name", ["design", "second", "distinct"])
@pytest.mark.parametrize("bench", parametric.SUPPORTED)
def test_deck_equals_the_literal_rendering(rendered, bench, name):
    """The deck rendered at the design's sizes, with the parameters of another set substituted, is the literal
    rendering of that set."""
    root, sets, decks = rendered
    names = parametric.parameter_names(sizes.load(sets[name]))
    text = without_parameter_block(text_of(decks[bench]), parametric.parameter_names(sizes.load(DESIGN)))
    literal = (root / f"literal_{name}" / "benches" / f"{bench}.sp").read_text()
    assert_same_netlist(literal, substituted(text, names), f"{bench} at {name}")
    for cell in netlist.CELLS:
        literal = (root / f"literal_{name}" / "cells" / f"{cell}.spice").read_text()
        parametric_text = (root / "parametric" / "cells" / f"{cell}.spice").read_text()
        assert_same_netlist(literal, substituted(parametric_text, names), f"{cell} at {name}")


def test_sense_enable_edges_follow_t_sae(rendered):
    _, _, decks = rendered
    line = re.search(r"(?m)^vsae_src \S+ 0 pwl\((.*)\)$", text_of(decks["read"]))[1]
    moving = re.findall(r"\{\((\d+)\+timing_t_sae_ps\)\*1p\}", line)
    assert [int(offset) for offset in moving] == [2550, 2570, 8550, 8570, 14550, 14570]

    # a read's wordline and column fall with SAE's source edge
    for signal in ("vwl5_src", "vcol2_src"):
        wave = re.search(rf"(?m)^{signal} \S+ 0 pwl\((.*)\)$", text_of(decks["read"]))[1]
        assert re.findall(r"\{\((\d+)\+timing_t_sae_ps\)\*1p\}", wave) == moving, signal
    for signal in ("vpre_n_src", "vwe_src", "vdin_src"):
        wave = re.search(rf"(?m)^{signal} \S+ 0 pwl\((.*)\)$", text_of(decks["read"]))[1]
        assert "timing_t_sae_ps" not in wave, signal


def test_latest_t_sae_of_the_cycle(tmp_path):
    """At the last t_sae that the cycle admits, the edge is still an expression; 1 ps later the cycle fails."""
    sized = copy.deepcopy(sizes.load(DESIGN))
    cycles = [("read", 5, 2, 0)]
    sized["timing"]["t_sae_ps"] = 1149
    plain = stimulus.waveforms(cycles, sized)["sae"]
    found = parametric.waveforms(cycles, parametric.symbolic(sized))["sae"]
    assert "timing_t_sae_ps" in found
    assert_same_netlist(plain, substituted(found, {"timing_t_sae_ps": 1149}), "sae")
    sized["timing"]["t_sae_ps"] = 1150
    with pytest.raises(stimulus.StimulusError, match="does not fit"):
        parametric.waveforms(cycles, parametric.symbolic(sized))


@pytest.mark.parametrize("text", ["0p 0 10p", "0p 0 10.5p {vdd}", "0 0 10p {vdd}", "0p 0 tenp {vdd}"])
def test_garbled_stimulus_fails(text):
    with pytest.raises(ParametricError):
        parametric.pwl_corners(text, "sae")


# sizes inside templates

def template(text):
    return netlist.environment().from_string(text).render(**parametric.context(sizes.load(DESIGN)))


@pytest.mark.parametrize("text", [
    "{{ sizes.bitcell.pull_down_w }}",
    "{{ '%.2f' | format(sizes.sense_amp.input_w) }}",
    "{% if sizes.bitcell.pass_gate_w > 0.2 %}wide{% endif %}",
    "{{ um(sizes.timing.t_sae_ps | round) }}",
    "{{ timing(sizes).sae }}",
])
def test_size_outside_um_fails(text):
    with pytest.raises(ParametricError, match="literal"):
        template(text)


@pytest.mark.parametrize("text, value", [
    ("{{ um(sizes.sense_amp.input_w / 2) }}", 2e-6),
    ("{{ um(10 / sizes.sense_amp.input_w) }}", 2.5e-6),
    ("{{ um(sizes.bitcell.pull_down_w - 0.2) }}", 0.4e-6),
    ("{{ um(1 - sizes.bitcell.pull_down_w) }}", 0.4e-6),
    ("{{ um(2 * sizes.bitcell.pass_gate_w + sizes.bitcell.pull_up_w) }}", 0.75e-6),
    ("{{ um(-sizes.bitcell.pull_up_w + 1) }}", 0.85e-6),
    ("{{ um(sizes.load.dataline_ff) }}", 9.8e-6),
])
def test_arithmetic_on_a_size_stays_an_expression(text, value):
    found = template(text)
    names = parametric.parameter_names(sizes.load(DESIGN))
    assert math.isclose(spice_number(substituted(found, names)), value, rel_tol=1e-12)
    if "dataline" not in text:
        assert found.startswith("{") and re.search(r"[a-z]_[wl]\b", found)


def test_cycle_edges_stay_literal():
    found = template("{{ timing(sizes).cycle }} {{ timing(sizes).precharge_end }} {{ timing(sizes).access }}")
    assert found == "2000 500 550"


# snm files of each candidate

def test_each_candidate_writes_its_own_curves(rendered):
    _, _, decks = rendered
    alone = text_of(decks["snm"])
    batched = text_of(decks["snm"], candidates=({}, {}))
    for curve in CURVES:
        assert f"wrdata snm_{curve}.txt " in alone
        assert batched.count(f"wrdata snm_{curve}_{{$samsize_candidate}}.txt ") == 2


def copy_case(folder, index):
    for curve in CURVES:
        shutil.copy(SNM_CASE / f"snm_{curve}.txt", folder / f"snm_{curve}_{index}.txt")


def test_candidate_snm_matches_the_folder_reading(tmp_path):
    copy_case(tmp_path, 3)
    assert parametric.snm_figures(tmp_path, 3) == pytest.approx(measure.snm_folder(SNM_CASE), rel=1e-12)


def test_missing_candidate_files_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such data file"):
        parametric.snm_figures(tmp_path, 0)
    copy_case(tmp_path, 0)
    with pytest.raises(measure.MeasureError, match="snm_read_q_1.txt"):
        parametric.snm_figures(tmp_path, 1)


@pytest.mark.parametrize("curve", CURVES)
def test_one_missing_curve_fails(tmp_path, curve):
    copy_case(tmp_path, 2)
    (tmp_path / f"snm_{curve}_2.txt").unlink()
    with pytest.raises(measure.MeasureError, match=f"snm_{curve}_2.txt"):
        parametric.snm_figures(tmp_path, 2)


@pytest.mark.parametrize("damage", ["truncated", "word", "short row"])
def test_garbled_candidate_file_fails(tmp_path, damage):
    copy_case(tmp_path, 0)
    path = tmp_path / "snm_hold_qb_0.txt"
    lines = path.read_text().splitlines()
    if damage == "truncated":
        lines = lines[:4]
    elif damage == "word":
        lines[20] = lines[20].rsplit(" ", 1)[0] + " oops"
    else:
        lines[20] = " ".join(lines[20].split()[:2])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        parametric.snm_figures(tmp_path, 0)


@pytest.mark.parametrize("index", [-1, "0", True, 1.0, None])
def test_bad_candidate_index_fails(tmp_path, index):
    copy_case(tmp_path, 0)
    with pytest.raises(measure.MeasureError, match="candidate index"):
        parametric.snm_figures(tmp_path, index)


# one process against one process per set

def test_snm_deck_runs_alone(tmp_path):
    deck = parametric.render(sizes.load(DESIGN), tmp_path / "decks", ("snm",))["snm"]
    sim.run(deck, tmp_path / "run", "tt")
    assert measure.snm_folder(tmp_path / "run")["read_snm_mv"] > 0


def test_batch_equals_literal_runs(tmp_path):
    """sa_delay and snm at tt: two candidates in one process each give the figures of the literal decks."""
    sets = {"design": sizes.load(DESIGN), "second": sizes.load(SECOND)}
    decks = parametric.render(sets["design"], tmp_path / "parametric", ("sa_delay", "snm"))
    literals = {name: netlist.decks(DESIGN if name == "design" else SECOND, tmp_path / f"literal_{name}")
                for name in sets}
    candidates = [parametric.parameter_names(sized) for sized in sets.values()]
    delay = ["sense_delay_ps", "kickback_mv"]

    def literal(bench, figures):
        return lambda: [sim.run(literals[name][bench],
                                tmp_path / f"run_{bench}_{name}", "tt", figures=figures) for name in sets]

    batch_delay, batch_snm, runs_delay, _ = sim.parallel([
        lambda: sim.batch(decks["sa_delay"], tmp_path / "batch_sa_delay", "tt", candidates, delay),
        lambda: sim.batch(decks["snm"], tmp_path / "batch_snm", "tt", candidates, []),
        literal("sa_delay", delay), literal("snm", [])], workers=2)
    runs_snm = [measure.snm_folder(tmp_path / f"run_snm_{name}") for name in sets]
    batch_snm = [parametric.snm_figures(tmp_path / "batch_snm", index) for index in range(len(candidates))]

    for found, expected in zip([outcome.figures for outcome in batch_delay] + batch_snm, runs_delay + runs_snm):
        assert set(found) == set(expected)
        for figure, value in expected.items():
            assert found[figure] == pytest.approx(value, rel=1e-3), figure
    # the two sets must differ, or the comparison would not show that the parameters were altered
    for first, second in (runs_delay, runs_snm):
        assert all(abs(first[figure] - second[figure]) > 5e-3 * abs(first[figure]) for figure in first)


# values that stay literal

def test_fixed_values_are_the_cycle_and_the_load():
    assert parametric.fixed_values(sizes.load(DESIGN)) == {"timing.cycle_ps": 2000, "load.dataline_ff": 9.8}


def test_candidate_with_the_same_fixed_values_passes():
    parametric.check_fixed(sizes.load(DESIGN), sizes.load(SECOND))


@pytest.mark.parametrize("section, key, value", [("timing", "cycle_ps", 2001), ("load", "dataline_ff", 9.79),
                                                 ("load", "dataline_ff", None)])
@pytest.mark.parametrize("changed_in", ["candidate", "decks"])
def test_candidate_with_other_fixed_values_fails(section, key, value, changed_in):
    design = sizes.load(DESIGN)
    changed = copy.deepcopy(design)
    if value is None:
        del changed[section][key]
    else:
        changed[section][key] = value
    rendered, candidate = (design, changed) if changed_in == "candidate" else (changed, design)
    with pytest.raises(ParametricError, match=f"{section}\\.{key}"):
        parametric.check_fixed(rendered, candidate)

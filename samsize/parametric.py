"""Cells and benches with every searched size as an ngspice parameter, so that one process and one model load can
simulate many candidate size sets (sim.batch alters the parameters between candidates)."""

import math
import re
from pathlib import Path

from samsize import measure, netlist, sizes, stimulus
from samsize.model import devices

SECTIONS = ("bitcell", "precharge", "column_mux", "write_driver", "sense_amp")
T_SAE = "timing_t_sae_ps"
BENCHES = ("read", "write", "sa_delay", "snm")

# sa_offset is left out because it alters its own parameter and resets inside its search, and it writes a trial
# file of fixed name
SUPPORTED = ("read", "write", "sa_delay", "snm", "write_trip", "leakage", "pattern")


class ParametricError(ValueError):
    pass


def parameter_names(sized):
    """{parameter: value} of every searched size (um) and of t_sae (ps)."""
    required = {section: set() for section in SECTIONS}
    for device in devices.DEVICES:
        required[device.section].update(device.keys)
    found = {}
    for section in SECTIONS:
        table = sized.get(section)
        if not isinstance(table, dict):
            raise ParametricError(f"the sizes have no section [{section}]")
        missing = sorted(required[section] - set(table))
        if missing:
            raise ParametricError(f"the sizes have no {section}.{missing[0]}")
        for key, value in table.items():
            if key.endswith(("_w", "_l")):
                found[f"{section}_{key}"] = number(value, f"{section}.{key}")
    timing = sized.get("timing")
    if not isinstance(timing, dict) or "t_sae_ps" not in timing:
        raise ParametricError("the sizes have no timing.t_sae_ps")
    found[T_SAE] = number(timing["t_sae_ps"], "timing.t_sae_ps")
    return found


def fixed_values(sized):
    """{section.key: value} of everything in the sizes that is not a parameter, such as the cycle and the load."""
    names = parameter_names(sized)
    return {f"{section}.{key}": value for section, table in sized.items() if isinstance(table, dict)
            and section != "bounds" for key, value in table.items() if f"{section}_{key}" not in names}


def check_fixed(rendered, sized):
    """A candidate can run on decks rendered from other sizes only if every value that is not a parameter agrees,
    because the decks hold those values as literals."""
    expected, found = fixed_values(rendered), fixed_values(sized)
    for name in sorted(set(expected) | set(found)):
        if expected.get(name) != found.get(name):
            raise ParametricError(f"{name} is {found.get(name)!r} in the candidate and {expected.get(name)!r} in the "
                                  "rendered decks; it is not a parameter, so the decks must be rendered again")


def number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ParametricError(f"{name} = {value!r} is not a positive number")
    return float(value)


class Size:
    """A searched size inside a template: renders only through um(), as an expression of its parameter.

    Arithmetic on it gives another expression; any other use (printing, rounding, comparing) raises, because it
    would freeze the value of this candidate into the deck."""

    def __init__(self, text, value):
        self.text = text
        self.value = value

    def combine(self, other, operator, swapped=False):
        if isinstance(other, Size):
            text, value = other.text, other.value
        elif isinstance(other, (int, float)) and not isinstance(other, bool):
            text, value = f"{other!r}", other
        else:
            return NotImplemented
        left, right = ((text, value), (self.text, self.value)) if swapped else ((self.text, self.value), (text, value))
        result = {"+": left[1] + right[1], "-": left[1] - right[1], "*": left[1] * right[1],
                  "/": left[1] / right[1]}[operator]
        return Size(f"({left[0]}{operator}{right[0]})", result)

    def __add__(self, other):
        return self.combine(other, "+")

    def __radd__(self, other):
        return self.combine(other, "+", True)

    def __sub__(self, other):
        return self.combine(other, "-")

    def __rsub__(self, other):
        return self.combine(other, "-", True)

    def __mul__(self, other):
        return self.combine(other, "*")

    def __rmul__(self, other):
        return self.combine(other, "*", True)

    def __truediv__(self, other):
        return self.combine(other, "/")

    def __rtruediv__(self, other):
        return self.combine(other, "/", True)

    def __neg__(self):
        return Size(f"(-{self.text})", -self.value)

    def frozen(self, *_):
        raise ParametricError(f"a template uses {self.text} other than through um(), which would render it as a "
                              "literal")

    __str__ = __format__ = __float__ = __int__ = __round__ = __bool__ = frozen
    __eq__ = __ne__ = __lt__ = __le__ = __gt__ = __ge__ = frozen
    __hash__ = object.__hash__


class TimingView:
    """The cycle's edges for a template, without the SAE edge, which only the waveforms may place."""

    def __init__(self, timing):
        self.timing = timing

    def __getattr__(self, name):
        if name == "sae":
            raise ParametricError("a template uses the SAE edge of the cycle, which would render t_sae as a literal")
        return getattr(self.timing, name)


def um(value):
    if isinstance(value, Size):
        return f"{{{value.text}*1u}}"
    return netlist.um(value)


def symbolic(sized):
    """The sizes with every searched value replaced by a Size of its parameter."""
    names = parameter_names(sized)
    result = {}
    for section, table in sized.items():
        if not isinstance(table, dict):
            result[section] = table
            continue
        entries = sizes.Section(table)
        for key in table:
            name = f"{section}_{key}"
            if name in names and (section in SECTIONS or name == T_SAE):
                entries[key] = Size(name, names[name])
        result[section] = entries
    return result


def numeric(sized):
    result = {}
    for section, table in sized.items():
        if isinstance(table, dict):
            table = sizes.Section({key: getattr(value, "value", value) for key, value in table.items()})
        result[section] = table
    return result


def pwl_corners(text, where):
    words = text.split()
    if len(words) % 2:
        raise ParametricError(f"{where}: odd PWL list {text!r}")
    corners = []
    for time, level in zip(words[::2], words[1::2]):
        if not re.fullmatch(r"\d+p", time):
            raise ParametricError(f"{where}: PWL time {time!r} is not a whole number of ps")
        corners.append((int(time[:-1]), level))
    return corners


def waveforms(cycles, sized, hold_column=False):
    """The slice inputs as stimulus.waveforms gives them, with every corner that moves with t_sae written as an
    expression of its parameter.

    Which corners move is found by rendering again with t_sae 1 ps later (earlier at the end of its range), so the
    rule stays the stimulus module's own. Note that a t_sae between whole ps is rounded in the literal rendering
    and not in these expressions."""
    plain = numeric(sized)
    t_sae = int(round(plain["timing"]["t_sae_ps"]))
    base = stimulus.waveforms(cycles, plain, hold_column)
    later = dict(plain, timing=dict(plain["timing"], t_sae_ps=t_sae + 1))
    try:
        moved = stimulus.waveforms(cycles, later, hold_column)
    except stimulus.StimulusError:
        later["timing"]["t_sae_ps"] = t_sae - 1
        moved = stimulus.waveforms(cycles, later, hold_column)
    step = later["timing"]["t_sae_ps"] - t_sae

    result = {}
    for signal, text in base.items():
        corners, shifted = pwl_corners(text, signal), pwl_corners(moved[signal], signal)
        if [level for _, level in corners] != [level for _, level in shifted]:
            raise ParametricError(f"{signal}: the PWL corners change in number or level with t_sae")
        words = []
        for (time, level), (other, _) in zip(corners, shifted):
            if other == time:
                words.append(f"{time}p")
            elif other - time == step:
                words.append(f"{{({time - t_sae}+{T_SAE})*1p}}")
            else:
                raise ParametricError(f"{signal}: a PWL corner at {time} ps moves by {other - time} ps for "
                                      f"{step} ps of t_sae")
            words.append(level)
        result[signal] = " ".join(words)
    return result


def timing(sized):
    return TimingView(stimulus.cycle_times(numeric(sized)))


def context(sized):
    """Jinja2 context of the templates, with the searched sizes as parameters."""
    return netlist.context(symbolic(sized), um=um, waveforms=waveforms, timing=timing)


def render(sized, folder, benches=BENCHES):
    """Write folder/cells/*.spice with the searched sizes as parameters. Returns {bench: Deck}, each of which
    declares the parameters at this candidate's values."""
    unknown = [bench for bench in benches if bench not in SUPPORTED]
    if unknown:
        raise ParametricError(f"no parametric form of bench {unknown[0]!r}; there is one of {', '.join(SUPPORTED)}")
    names = tuple(parameter_names(sized).items())
    values = context(sized)
    folder = Path(folder)
    try:
        netlist.write_cells(values, folder / "cells")
        decks = {bench: netlist.Deck(f"benches/{bench}.sp.j2", values, folder / "cells", names) for bench in benches}
        for deck in decks.values():
            deck.text(deck.run())
    except netlist.RenderError as error:
        raise ParametricError(str(error)) from None
    return decks


def snm_figures(folder, index):
    """Read and hold SNM in mV of candidate index of a batch of the parametric snm bench."""
    if isinstance(index, bool) or not isinstance(index, int) or index < 0:
        raise measure.MeasureError(f"candidate index {index!r} is not a whole number")
    folder = Path(folder)
    figures = {}
    for mode in ("read", "hold"):
        q_to_qb = measure.read_curve(folder / f"snm_{mode}_q_{index}.txt")
        qb_to_q = measure.read_curve(folder / f"snm_{mode}_qb_{index}.txt")
        figures[f"{mode}_snm_mv"] = float(measure.butterfly(q_to_qb, qb_to_q).snm * 1000)
    return figures

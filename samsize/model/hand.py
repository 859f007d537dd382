"""The hand model at every corner: read current, capacitances, swing, budgets, and the start point it yields."""

import math
from dataclasses import dataclass
from pathlib import Path

from samsize import netlist, project, sim
from samsize.model import budget, capacitance, current, pelgrom, start, swing
from samsize.model.devices import DEVICES

RUNS = Path("build") / "model"
UNIT_BENCH = "benches/unit_caps.sp.j2"
UNIT_FIGURES = ["gate_nmos_ff_um", "gate_pmos_ff_um", "gate_off_nmos_ff_um", "junction_nmos_ff_um", "junction_pmos_ff_um",
                "half_drive_pmos_ua_um"]

TARGET_MV = 65.0

# the cell current falls by this share of itself per volt of bitline drop (0.163 to 0.190 /V over the
# corners in the swing bench)
BITLINE_LOSS_PER_V = 0.17

# counted passes of sizes and capacitances before the start point must have settled
PASSES = 12


class ModelError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    read_ua: float
    bitline: capacitance.Budget
    dataline: capacitance.Budget
    wordline_ps: float
    wordline_rise_ps: float
    development_ps: float
    read: dict
    write: dict


def unit_figures(corner, folder=None):
    folder = project.folder(folder, RUNS, "unit")
    deck = netlist.Deck(UNIT_BENCH, netlist.context())
    return sim.run(deck, Path(folder) / sim.as_corner(corner).name, corner, figures=UNIT_FIGURES)


def device_figures(corner):
    """Per-um figures of both kinds at one corner."""
    at = sim.as_corner(corner)
    unit = unit_figures(at)
    return {
        "gate": {"nmos": unit["gate_nmos_ff_um"], "pmos": unit["gate_pmos_ff_um"]},
        "junction": {"nmos": unit["junction_nmos_ff_um"], "pmos": unit["junction_pmos_ff_um"]},
        "drive": {kind: current.drive_ua_per_um(kind, at) for kind in ("nmos", "pmos")},
        "resistance": {"nmos": current.on_resistance_ohm_um("nmos", at, 0.0),
                       "pmos": current.on_resistance_ohm_um("pmos", at, at.vdd)},
        "half_drive_pmos": unit["half_drive_pmos_ua_um"],
        "gate_off_nmos": unit["gate_off_nmos_ff_um"],
    }


def wordline(corner, figures, bitcell):
    """Wordline of the reference macro's row: its driver's pull-up into 128 pass gates and the wire.

    In the upper half of the swing, where the cell conducts, the pass gate on the side that holds 0 is on and
    the one on the side that holds VDD is off, so each cell loads the wordline with one of each."""
    at = sim.as_corner(corner)
    on = budget.gate_ff(figures["gate"], "nmos", bitcell["pass_gate_w"], bitcell["pass_gate_l"])
    off = budget.gate_ff({"nmos": figures["gate_off_nmos"]}, "nmos", bitcell["pass_gate_w"], bitcell["pass_gate_l"])
    pass_gate_ff = (on + off) / 2
    load_ff = swing.wordline_capacitance_ff(pass_gate_ff)
    return swing.Wordline.from_driver(figures["half_drive_pmos"], figures["resistance"]["pmos"], load_ff, at.vdd)


# sense and output parts of the read budget for each amplifier's sizes section
AMPLIFIERS = {
    "sense_amp": (budget.sense_ps, budget.output_ps),
    "double_tail": (budget.double_tail_sense_ps, budget.driver_output_ps),
    "strongarm": (budget.strongarm_sense_ps, budget.strongarm_output_ps),
}


def amplifier_parts(sized, figures, vdd, section="sense_amp"):
    """(sense, output) in ps of the amplifier whose sizes section is named."""
    if section not in AMPLIFIERS:
        raise ModelError(f"no read budget for amplifier {section!r}; amplifiers are {', '.join(AMPLIFIERS)}")
    sense, output = AMPLIFIERS[section]
    extra = {} if section == "sense_amp" else {"section": section}
    return (sense(sized, figures["gate"], figures["junction"], figures["drive"], vdd, **extra),
            output(sized, figures["gate"], figures["junction"], figures["drive"], vdd, **extra))


def evaluate(corner, sized, figures, amplifier="sense_amp"):
    """Every model figure of one corner at the given sizes, with the read budget of the named amplifier."""
    at = sim.as_corner(corner)
    bitcell = sized["bitcell"]
    bitline = capacitance.bitline_budget_ff(sized, at)
    dataline = capacitance.dataline_budget_ff(sized, at)

    line = wordline(at, figures, bitcell)
    read_ua = current.read_current_ua(bitcell, at)
    volts, fraction = current.current_against_wordline(at)
    cell = swing.CellCurrent(volts, fraction, read_ua, BITLINE_LOSS_PER_V)
    # with both sides near VDD only the mux pmos conducts during a read
    mux_ohm = figures["resistance"]["pmos"] / sized["column_mux"]["pmos_w"]
    development = swing.time_to_differential_ps(TARGET_MV, line, cell, bitline.total_ff, dataline.total_ff, mux_ohm)

    read = budget.read_budget(line.time_ps(at.vdd / 2), development, *amplifier_parts(sized, figures, at.vdd, amplifier))
    write = budget.write_budget(sized, bitline.total_ff, dataline.total_ff, figures["gate"], figures["junction"],
                                figures["drive"], figures["resistance"], at.vdd)
    return Corner(at.name, read_ua, bitline, dataline, line.time_ps(at.vdd / 2), line.rise_ps(), development,
                  read, write)


def worst_figures(per_corner, coefficients, bitline_ff, dataline_ff):
    """Start-point figures at their worst over the corners: least drive, greatest resistance and capacitance."""
    return {
        "pair_nmos_mv_um": coefficients["nmos"],
        "pair_pmos_mv_um": coefficients["pmos"],
        "drive_nmos_ua_um": min(item["drive"]["nmos"] for item in per_corner.values()),
        "drive_pmos_ua_um": min(item["drive"]["pmos"] for item in per_corner.values()),
        "ron_nmos_ohm_um": max(item["resistance"]["nmos"] for item in per_corner.values()),
        "ron_pmos_ohm_um": max(item["resistance"]["pmos"] for item in per_corner.values()),
        "bitline_ff": bitline_ff,
        "dataline_ff": dataline_ff,
    }


def threshold_coefficients(kind):
    fitted = pelgrom.fit(kind)
    return (fitted.a_vt_mv_um, fitted.s_vt_w_mv_um, fitted.s_vt_l_mv_um)


def run(sizes_path, corners=None):
    """Start point and the figures of every corner. Returns (sizes, {corner: Corner}, notes)."""
    bitcell = dict(netlist.load_sizes(sizes_path)["bitcell"])
    corners = list(corners or sim.load_corners())
    if not corners:
        raise ModelError("no corners to model")
    per_corner = {name: device_figures(name) for name in corners}
    coefficients = {kind: threshold_coefficients(kind) for kind in ("nmos", "pmos")}

    # sizes and line capacitances depend on each other, so they are iterated to a fixed point
    bitline_ff, dataline_ff = 10.0, 20.0
    previous = None
    for _ in range(PASSES):
        sized, limited = start.start_point(worst_figures(per_corner, coefficients, bitline_ff, dataline_ff), bitcell)
        if sized == previous:
            break
        previous = sized
        bitline_ff = max(capacitance.bitline_budget_ff(sized, name).total_ff for name in corners)
        dataline_ff = max(capacitance.dataline_budget_ff(sized, name).total_ff for name in corners)
    else:
        raise ModelError(f"the start point has not settled after {PASSES} passes")

    results = {name: evaluate(name, sized, per_corner[name]) for name in corners}
    development = max(item.development_ps for item in results.values())
    read_total = max(item.read["total"] for item in results.values())
    sized["timing"] = {"t_sae_ps": start.t_sae_ps(development), "cycle_ps": start.cycle_ps(read_total)}
    sized["load"] = {"dataline_ff": math.ceil(max(item.dataline.total_ff for item in results.values()) * 10) / 10,
                     "bitline_ff": math.ceil(max(item.bitline.total_ff for item in results.values()) * 10) / 10}
    return sized, results, limited


def table(results):
    lines = ["| corner | read current (uA) | bitline (fF) | data line (fF) | WL 10-90 % (ps) | "
             f"WL 50 % to {TARGET_MV:.0f} mV (ps) | read budget (ps) | access (ps) | write budget (ps) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for item in results.values():
        lines.append(f"| {item.name} | {item.read_ua:.1f} | {item.bitline.total_ff:.2f} | {item.dataline.total_ff:.2f} "
                     f"| {item.wordline_rise_ps:.0f} | {item.development_ps:.1f} | {item.read['total']:.0f} "
                     f"| {item.read['access']:.0f} | {item.write['total']:.0f} |")
    return "\n".join(lines)


def budgets(results):
    lines = []
    for item in results.values():
        read = ", ".join(f"{name} {value:.0f}" for name, value in item.read.items())
        write = ", ".join(f"{name} {value:.0f}" for name, value in item.write.items())
        lines.append(f"{item.name}: read {read} ps; write {write} ps")
    return "\n".join(lines)


def write_start(path, sized, sizes_path, limited):
    """start.toml: sizes and their search bounds, on the 10 nm grid."""
    bounds = start.bounds()
    lines = [f"# written by samsize model from {sizes_path}; the bitcell is taken from there, every other size "
             "from the start-point rules",
             'source = "samsize model"', ""]
    for note in limited:
        lines.insert(1, f"# {note}")
    order = [device.section for device in DEVICES] + ["timing", "load"]
    for section in dict.fromkeys(order):
        lines.append(f"[{section}]")
        for key, value in sized[section].items():
            lines.append(f"{key} = {value:g}")
        lines.append("")
    for section in dict.fromkeys(order):
        if section not in bounds:
            continue
        lines.append(f"[bounds.{section}]")
        for key, (least, greatest) in bounds[section].items():
            lines.append(f"{key} = [{least:g}, {greatest:g}]")
        lines.append("")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    netlist.load_sizes(path)
    return path

"""The hand model against simulation: its data-line differential against the transient swing bench at the model's
own start point, and its differential and budgets against the slice's read and write benches."""

import argparse
import sys
from pathlib import Path

from samsize import netlist, project, sim, sizes
from samsize.model import hand, swing

RUNS = Path("build") / "model" / "checks"
CORNERS = ("tt", "ss_hot")
GOAL = 0.20


def model_trace(result, sized, corner):
    at = sim.as_corner(corner)
    figures = hand.device_figures(at)
    line = hand.wordline(at, figures, sized["bitcell"])
    volts, fraction = hand.current.current_against_wordline(at)
    cell = swing.CellCurrent(volts, fraction, result.read_ua, hand.BITLINE_LOSS_PER_V)
    mux_ohm = figures["resistance"]["pmos"] / sized["column_mux"]["pmos_w"]
    return swing.trace(line, cell, result.bitline.total_ff, result.dataline.total_ff, mux_ohm)


def bench(deck, folder, corner, bitline_ff, dataline_ff):
    """The transient with each line's capacitor set so that the bench's own AC measurement of the line
    equals the model's budget; a second run corrects for the devices that the bench places."""
    parameters = {"bitline_budget": bitline_ff, "dataline_budget": dataline_ff}
    first = sim.batch(deck, Path(folder) / f"{corner}_first", corner, [parameters], swing.FIGURES)[0].figures
    parameters["bitline_devices"] = first["bitline_ff"] - (bitline_ff - 3.64)
    parameters["dataline_devices"] = first["dataline_ff"] - (dataline_ff - 1.57)
    return sim.batch(deck, Path(folder) / corner, corner, [parameters], swing.FIGURES)[0].figures


def compare(sizes_path, folder=None):
    folder = project.folder(folder, RUNS)
    sized, results, limited = hand.run(sizes_path)
    start_path = hand.write_start(Path(folder) / "start.toml", sized, sizes_path, limited)
    deck = swing.render_bench(start_path, folder)
    rows = []
    for corner in CORNERS:
        result = results[corner]
        trace = model_trace(result, sized, corner)
        found = bench(deck, folder, corner, result.bitline.total_ff, result.dataline.total_ff)
        rows.append((corner, "bitline (fF)", result.bitline.total_ff, found["bitline_ff"]))
        rows.append((corner, "data line (fF)", result.dataline.total_ff, found["dataline_ff"]))
        rows.append((corner, "wordline 10-90 % (ps)", result.wordline_rise_ps, found["wordline_rise_ps"]))
        for time in swing.BENCH_TIMES_PS:
            rows.append((corner, f"differential {time} ps after WL (mV)", trace.at(time), found[f"diff_{time}ps_mv"]))
        rows.append((corner, "WL 50 % to 65 mV (ps)", result.development_ps, found["time_65mv_ps"]))
    return rows


SLICE_FIGURES = {"read": ["access_ps", "bl_diff_mv", "wl_to_sae_ps"], "write": ["write_ps"]}


def compare_slice(sizes_path, build=None, corners=CORNERS):
    """The model's differential at the bench's own SAE time, its access and its write budget, against the read and
    write benches of the slice at the sizes of the design file."""
    sized = {name: dict(table) for name, table in netlist.load_sizes(sizes_path).items()}
    build = project.folder(build, "build", "model", "slice_checks")
    decks = netlist.decks(sizes_path, build)
    rows = []
    for corner in corners:
        at = sim.as_corner(corner)
        found = {}
        for bench, figures in SLICE_FIGURES.items():
            found.update(sim.run(decks[bench], Path(build) / bench / at.name, at,
                                 figures=figures))
        result = hand.evaluate(at, sized, hand.device_figures(at))
        trace = model_trace(result, sized, at)
        sense = result.read["sense"] + result.read["output"]
        rows.append((corner, f"differential {found['wl_to_sae_ps']:.0f} ps after WL at 50 % (mV)",
                     trace.at(found["wl_to_sae_ps"]), found["bl_diff_mv"]))
        rows.append((corner, "access, WL at 50 % to DOUT (ps)", found["wl_to_sae_ps"] + sense, found["access_ps"]))
        rows.append((corner, "write, WL at 50 % to the cell's crossing (ps)", result.write["total"], found["write_ps"]))
    return rows


DECISION_GOAL = 0.10
READ_DECISION = ["access_0", "access_1", "wl_to_sae_0", "wl_to_sae_1", "bl_diff_mv"]


def inside_read_ps(found):
    """The amplifier's decision inside the read bench, SAE at 50 % to DOUT at 50 %, the slower of the two reads:
    each read's access less its own time from WL to SAE, both measured from WL at 50 %."""
    times = []
    for data in (0, 1):
        access, sae = found.get(f"access_{data}"), found.get(f"wl_to_sae_{data}")
        if not all(isinstance(value, float) and 0 < value < 1e-6 for value in (access, sae)) or access <= sae:
            raise sim.SimError(f"read of {data}: access {access!r} s and WL to SAE {sae!r} s give no decision time")
        times.append((access - sae) * 1e12)
    return max(times)


def decision_met(inside, alone):
    """The sense-delay bench's decision within 10 % of the decision inside the read bench."""
    if not all(isinstance(value, float) and value > 0 for value in (inside, alone)):
        raise sim.SimError(f"decision times {inside!r} and {alone!r} ps are not both positive")
    return abs(alone / inside - 1) <= DECISION_GOAL


def compare_decision(sizes_path, folder=None, corners=CORNERS):
    """The sense-delay bench's decision at the read bench's own differential at SAE, against the decision inside
    the read bench, at the sizes of the design file (design review A5): [(corner, input mV, inside, alone)]."""
    sized = netlist.load_sizes(sizes_path)
    folder = Path(project.folder(folder, RUNS, "decision"))
    values = netlist.context(sized)
    netlist.write_cells(values, folder / "cells")
    read = netlist.bench("read", values, folder)
    rows = []
    for corner in corners:
        at = sim.as_corner(corner)
        found = sim.run(read, folder / "read" / at.name, at, figures=READ_DECISION)
        inside = inside_read_ps(found)
        swing_mv = found["bl_diff_mv"]
        if not swing_mv > 0:
            raise sim.SimError(f"read bench at {at.name}: differential at SAE {swing_mv} mV")
        deck = netlist.Deck("benches/sa_delay.sp.j2", netlist.context(sized, swing_v=swing_mv / 1000),
                            folder / "cells")
        alone = sim.run(deck, folder / "sa_delay" / at.name, at, figures=["sense_delay_ps"])["sense_delay_ps"]
        rows.append((at.name, swing_mv, inside, alone))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m samsize.model.checks",
                                     description="Hand model against the transient swing bench at tt and ss_hot.")
    parser.add_argument("--sizes", help="sizes file (default: design/sizes.toml of the project)")
    parser.add_argument("--slice", action="store_true",
                        help="compare with the read and write benches of the slice instead of the swing bench")
    parser.add_argument("--decision", action="store_true",
                        help="the sense-delay bench's decision against the one inside the read bench at its input")
    args = parser.parse_args(argv)
    args.sizes = args.sizes or project.path("design", "sizes.toml")
    try:
        if args.decision:
            print("| corner | differential at SAE in the read bench (mV) | decision inside the read bench (ps) | "
                  "sense-delay bench at that input (ps) | bench over read | within 10 % |")
            print("|---|---|---|---|---|---|")
            for corner, swing_mv, inside, alone in compare_decision(args.sizes):
                print(f"| {corner} | {swing_mv:.1f} | {inside:.1f} | {alone:.1f} | {alone / inside:.3f} | "
                      f"{'met' if decision_met(inside, alone) else 'missed'} |")
            return 0
        rows = compare_slice(args.sizes) if args.slice else compare(args.sizes)
    except (sim.SimError, sizes.SizesError, swing.SwingError, hand.ModelError) as error:
        print(f"checks: {error}", file=sys.stderr)
        return 1
    print("| corner | figure | model | transient | model / transient |")
    print("|---|---|---|---|---|")
    for corner, name, model, found in rows:
        print(f"| {corner} | {name} | {model:.1f} | {found:.1f} | {model / found:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())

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
    sized = {name: dict(table) for name, table in sizes.load(sizes_path).items()}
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m samsize.model.checks",
                                     description="Hand model against the transient swing bench at tt and ss_hot.")
    parser.add_argument("--sizes", help="sizes file (default: design/sizes.toml of the project)")
    parser.add_argument("--slice", action="store_true",
                        help="compare with the read and write benches of the slice instead of the swing bench")
    args = parser.parse_args(argv)
    args.sizes = args.sizes or project.path("design", "sizes.toml")
    try:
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

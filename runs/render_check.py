"""Every bench of the project once at tt, nominal, with every figure it gives, for comparing two versions of the
render path. Run from the project's root: python3 runs/render_check.py OUT.json"""

import json
import sys
import tomllib
from pathlib import Path

from samsize import measure, netlist, parametric, sim, sizes
from samsize.model import capacitance, current, hand, offset, pelgrom, swing

SIZES = Path("design/sizes.toml")
SLICE_SIZES = Path("tests/cases/slice_sizes.toml")
TILE = Path("tests/cases/caps_tile.spice")
BUILD = Path("build/render_check")
STEP_PS = 5


def printed(folder):
    """Every 'name = number' line of a run's output, as printed."""
    found = {}
    for line in (Path(folder) / "ngspice.out").read_text().splitlines():
        match = sim.FIGURE.match(line)
        if match:
            found.setdefault(match[1], match[2])
    return found


def signed(base):
    decks = netlist.decks(SIZES, base / "netlist")
    figures = {}
    for bench in netlist.BENCHES:
        folder = base / "signed" / bench
        sim.run(decks[bench], folder, "tt")
        found = printed(folder)
        post = {"snm": measure.snm_folder, "sa_offset": measure.offset_folder}.get(bench)
        if post:
            found.update({name: repr(value) for name, value in post(folder).items()})
        figures[bench] = found
    return figures


def batches(base):
    sized = {section: dict(table) for section, table in sizes.load(SIZES).items()}
    figures = {}
    decks = parametric.render(sized, base / "parametric")
    for bench in ("read", "write"):
        decks[bench] = decks[bench].with_step(STEP_PS)
    names = parametric.parameter_names(sized)
    for bench in ("read", "write", "sa_delay", "snm"):
        folder = base / "batch" / bench
        outcome = sim.batch(decks[bench], folder, "tt", [names], [], strict=False)[0]
        found = {}
        for line in outcome.lines:
            match = sim.FIGURE.match(line)
            if match:
                found.setdefault(match[1], match[2])
        if bench == "snm":
            found.update({name: repr(value) for name, value in parametric.snm_figures(folder, 0).items()})
        figures[f"batch_{bench}"] = found
    return figures


def model(base):
    sized = {section: dict(table) for section, table in sizes.load(SIZES).items()}
    slice_sized = tomllib.loads(SLICE_SIZES.read_text())
    figures = {}
    figures["unit_caps"] = {name: repr(value) for name, value in hand.unit_figures("tt", base / "unit").items()}
    found = capacitance.node_caps_ff(slice_sized, "tt", base / "node_cap")
    figures["device_caps"] = {name: repr(value[0]) for name, value in found.items()}
    figures["node_cap"] = {name: repr(value[1]) for name, value in found.items()}
    figures["node_cap_tile"] = {"bl0": repr(capacitance.tile_node_ff(TILE, "BL0", "tt", base / "tile"))}
    figures["read_current"] = {"iread": repr(current.simulate_read_ua(sized["bitcell"], "tt", base / "read_current"))}
    figures["sa_offset_model"] = {"offset_mv": repr(offset.offset_mv(sized, "tt", base / "offset"))}
    figures["input_stage"] = {"factors": repr(offset.hand_factor(sized, "tt", base / "input_stage"))}
    point = pelgrom.measure("nmos", 1.0, 0.13, 1, base / "pairs", pairs=20)
    figures["pairs"] = {"delta_vt_mv": repr(list(point.delta_vt_mv)[:5])}
    table = swing.compare(["tt"], SLICE_SIZES, base / "swing")
    figures["swing"] = {name: repr(value[1]) for name, value in table["tt"].items()}
    return figures


def main(out):
    BUILD.mkdir(parents=True, exist_ok=True)
    figures = {**signed(BUILD), **batches(BUILD), **model(BUILD)}
    Path(out).write_text(json.dumps(figures, indent=1, sort_keys=True) + "\n")
    print(f"{sum(len(found) for found in figures.values())} figures of {len(figures)} benches in {out}")


if __name__ == "__main__":
    main(sys.argv[1])

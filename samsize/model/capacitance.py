"""Bitline and data-line capacitance during a read, in fF, part by part.

Device parts come from the kit's operating-point capacitances of each device at its bias in a read. Wire parts
are hand estimates from the drawn geometry and the layer capacitances of the kit's Magic technology file (extract
section, nominal, maximum and minimum corner capacitances), so that they can be compared with the extracted
layout."""

import argparse
import hashlib
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from samsize import netlist, project, sim
from samsize import sizes as sizes_file
from samsize.sim import SimError

RUNS = Path("build") / "current_caps"

ROWS = 8
COLUMNS = 4


@dataclass(frozen=True)
class Layers:
    """Layer capacitances of one extraction corner, aF/um2 for areas and aF/um for edges. A sidewall rule is
    (capacitance, offset): capacitance / (spacing + offset) per um of facing edges."""
    metal2_area: float
    metal2_fringe: float
    metal2_over_metal1: float
    metal2_edge_over_metal1: float
    metal2_under_metal3: float
    metal3_edge_over_metal2: float
    metal2_edge_under_metal3: float
    metal2_sidewall: tuple
    metal3_area: float
    metal3_fringe: float
    metal3_sidewall: tuple


# nominal, maximum and minimum corner capacitances of the kit's Magic technology file
LAYERS = {
    "nominal": Layers(18.180, 34.798, 67.225, 49.543, 67.225, 49.537, 36.907, (40.981, -0.033),
                      11.994, 31.352, (37.679, -0.045)),
    "maximum": Layers(19.561, 38.041, 73.947, 54.490, 73.947, 54.480, 40.756, (45.307, -0.032),
                      13.001, 34.328, (41.742, -0.044)),
    "minimum": Layers(16.737, 31.517, 60.502, 44.595, 60.502, 44.590, 33.084, (36.643, -0.034),
                      10.956, 28.351, (32.701, -0.051)),
}

# the cap entry of a corner in the limits file
CAP_CORNERS = {None: "nominal", "wcs": "maximum", "bcs": "minimum"}

# bitline of the drawn bitcell (2.680 x 3.670 um), lengths along the line in um
CELL_HEIGHT_UM = 3.670
CELL_WIDTH_UM = 2.680
BITLINE_WIDTH_UM = 0.20
# The line crosses the storage-node strip (2.16 um) and the supply rail (0.54 um) on Metal1. Only the rail is
# wide enough to take the fringe of both edges, because the strip is 50 nm wider than the line on each side.
OVER_METAL1_UM = 2.70
OVER_SUPPLY_RAIL_UM = 0.54
METAL3_STRAPS = 2
METAL3_STRAP_UM = 0.30
COMPLEMENT_SPACING_UM = 1.56
NEIGHBOUR_SPACING_UM = 0.72

# The data line runs on Metal3 across the four mux columns and 10 um on to the sense amplifier and write driver,
# with DLB beside it. The slice is not drawn yet, so the run beyond the columns and the spacing are estimates.
DATALINE_WIDTH_UM = 0.20
DATALINE_LENGTH_UM = COLUMNS * CELL_WIDTH_UM + 10.0
DATALINE_SPACING_UM = 0.50

DEVICE_BENCH = "benches/device_caps.sp.j2"
NODE_BENCH = "benches/node_cap.sp.j2"
FREQUENCY_HZ = 1e6

DEVICE_FIGURES = ["pass_off", "pass_on", "precharge_pull_up", "precharge_equaliser", "mux_nmos_on_bl",
                  "mux_pmos_on_bl", "mux_nmos_on_dl", "mux_pmos_on_dl", "mux_nmos_off_dl", "mux_pmos_off_dl",
                  "write_enable", "sense_input"]
LEVELS = ["cell_low_v", "write_middle_v", "sense_tail_v"]

SIZE_KEYS = {
    "bitcell": ["pass_gate_w", "pass_gate_l", "pull_down_w", "pull_down_l"],
    "precharge": ["pull_up_w", "pull_up_l", "equaliser_w", "equaliser_l"],
    "column_mux": ["nmos_w", "nmos_l", "pmos_w", "pmos_l"],
    "write_driver": ["enable_w", "enable_l", "data_w", "data_l"],
    "sense_amp": ["input_w", "input_l", "tail_w", "tail_l"],
}


class CapacitanceError(ValueError):
    pass


@dataclass
class Budget:
    """Capacitance of one line in fF, part by part; the total is the sum of the parts."""
    line: str
    corner: str
    parts: dict

    @property
    def total_ff(self):
        return sum(self.parts.values())


# sizes

def slice_sizes(source):
    """Sizes in um of every device that loads BL or DL, from a sizes file or a {section: {key: um}} table."""
    if isinstance(source, (str, Path)):
        try:
            source = netlist.load_sizes(source)
        except sizes_file.SizesError as error:
            raise CapacitanceError(str(error)) from None
    checked = {}
    for section, keys in SIZE_KEYS.items():
        table = source.get(section) if isinstance(source, dict) else None
        if not isinstance(table, dict):
            raise CapacitanceError(f"sizes have no section [{section}]")
        for key in keys:
            value = table.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise CapacitanceError(f"size {section}.{key} = {value!r} is not a positive number of um")
        checked[section] = {key: float(table[key]) for key in keys}
    return checked


def sizes_tag(sizes):
    return hashlib.sha256(json.dumps(sizes, sort_keys=True).encode()).hexdigest()[:12]


# devices

def render(template, **context):
    return netlist.Deck(template, netlist.context(**context))


_devices = {}


def device_caps_ff(sizes, corner, folder=None):
    """Each device's capacitance on its line in fF, and the levels in V of the inner nodes, at one corner.

    A drain on a line counts cdd + cgdol + cjd, a source css + cgsol + cjs, and a gate cgg + cgdol + cgsol: the
    kit's cgg leaves out the overlap capacitances, which are most of an input pair's gate load."""
    sizes = slice_sizes(sizes)
    at = sim.as_corner(corner)
    key = (sizes_tag(sizes), at)
    if key not in _devices:
        run = project.folder(folder, RUNS, "device_caps") / key[0]
        deck = render(DEVICE_BENCH, sizes=sizes)
        _devices[key] = sim.run(deck, run / at.name, at, figures=DEVICE_FIGURES + LEVELS)
    return dict(_devices[key])


def node_caps_ff(sizes, corner, folder=None):
    """The same devices measured by an AC current into each line at FREQUENCY_HZ, inner nodes held at their
    operating-point levels; {figure: (operating point fF, AC fF)}."""
    sizes = slice_sizes(sizes)
    at = sim.as_corner(corner)
    found = device_caps_ff(sizes, at)
    run = project.folder(folder, RUNS, "node_cap") / sizes_tag(sizes)
    deck = render(NODE_BENCH, sizes=sizes, frequency=FREQUENCY_HZ,
                  pinned={name: found[name] for name in LEVELS})
    measured = sim.run(deck, run / at.name, at, figures=DEVICE_FIGURES)
    return {name: (found[name], measured[name]) for name in DEVICE_FIGURES}


# wire

def layers(corner, limits=None):
    """Layer capacitances at the corner's extraction corner; a corner with no cap entry is nominal."""
    at = sim.as_corner(corner)
    limits = project.folder(limits, sim.LIMITS)
    try:
        entries = tomllib.loads(Path(limits).read_text()).get("corner", [])
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise CapacitanceError(f"{limits}: {error}") from None
    cap = next((entry.get("cap") for entry in entries if entry.get("name") == at.name), None)
    if cap not in CAP_CORNERS:
        raise CapacitanceError(f"{limits}: corner {at.name} has an unknown cap corner {cap!r}")
    return LAYERS[CAP_CORNERS[cap]]


def sidewall_af_per_um(rule, spacing_um):
    capacitance, offset = rule
    if not spacing_um + offset > 0:
        raise CapacitanceError(f"spacing {spacing_um} um is too small for the sidewall rule")
    return capacitance / (spacing_um + offset)


def bitline_cell_wire_af(rules, neighbour=True):
    """Metal2 bitline over one bitcell in aF: area and fringe to the layers below, the two Metal3 straps that
    cross it, and the sidewalls to the complement and, inside the array, to the mirrored column's bitline."""
    width, height = BITLINE_WIDTH_UM, CELL_HEIGHT_UM
    area = width * (OVER_METAL1_UM * rules.metal2_over_metal1 + (height - OVER_METAL1_UM) * rules.metal2_area)
    fringe = 2 * (OVER_SUPPLY_RAIL_UM * rules.metal2_edge_over_metal1
                  + (height - OVER_SUPPLY_RAIL_UM) * rules.metal2_fringe)
    straps = METAL3_STRAPS * (width * METAL3_STRAP_UM * rules.metal2_under_metal3
                              + 2 * width * rules.metal3_edge_over_metal2
                              + 2 * METAL3_STRAP_UM * rules.metal2_edge_under_metal3)
    spacings = [COMPLEMENT_SPACING_UM] + ([NEIGHBOUR_SPACING_UM] if neighbour else [])
    sidewalls = height * sum(sidewall_af_per_um(rules.metal2_sidewall, spacing) for spacing in spacings)
    return area + fringe + straps + sidewalls


def dataline_wire_af_per_um(rules):
    """Metal3 data line over the field: area, two fringes and the sidewall to DLB, in aF/um."""
    return (DATALINE_WIDTH_UM * rules.metal3_area + 2 * rules.metal3_fringe
            + sidewall_af_per_um(rules.metal3_sidewall, DATALINE_SPACING_UM))


# budgets

def bitline_parts(caps, rules, neighbour=True, selected=True):
    """Parts of the bitline in fF from the device figures of device_caps_ff and the layer capacitances. The
    selected row's pass gate is on unless selected is False, which matches an array with every wordline low."""
    pass_gates = (ROWS - 1) * caps["pass_off"] + (caps["pass_on"] if selected else caps["pass_off"])
    return {
        "pass-gate drains": pass_gates,
        "wire": ROWS * bitline_cell_wire_af(rules, neighbour) / 1000,
        "precharge pull-up": caps["precharge_pull_up"],
        "precharge equaliser": caps["precharge_equaliser"],
        "column mux leg": caps["mux_nmos_on_bl"] + caps["mux_pmos_on_bl"],
    }


def dataline_parts(caps, rules):
    """Parts of the data line in fF: the selected leg and three others of the mux, its own precharge, the write
    driver's enable device, one gate of the sense-amplifier input pair, and the wire."""
    selected = caps["mux_nmos_on_dl"] + caps["mux_pmos_on_dl"]
    others = (COLUMNS - 1) * (caps["mux_nmos_off_dl"] + caps["mux_pmos_off_dl"])
    return {
        "column mux legs": selected + others,
        "precharge pull-up": caps["precharge_pull_up"],
        "precharge equaliser": caps["precharge_equaliser"],
        "write driver": caps["write_enable"],
        "sense-amplifier input": caps["sense_input"],
        "wire": DATALINE_LENGTH_UM * dataline_wire_af_per_um(rules) / 1000,
    }


def bitline_budget_ff(sizes, corner):
    """Bitline of the read column at the corner, in fF: eight pass-gate drains (one on), eight cells of Metal2
    with a neighbouring bitline, the precharge pull-up and equaliser, and one mux leg."""
    at = sim.as_corner(corner)
    return Budget("bitline", at.name, bitline_parts(device_caps_ff(sizes, at), layers(at)))


def dataline_budget_ff(sizes, corner):
    """Data line at the corner, in fF."""
    at = sim.as_corner(corner)
    return Budget("data line", at.name, dataline_parts(device_caps_ff(sizes, at), layers(at)))


# extracted netlists

NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.I)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
         "t": 1e12}


def spice_number(text):
    found = NUMBER.match(text)
    if not found:
        raise ValueError(text)
    return float(found[1]) * SCALE[found[2].lower() if found[2] else None]


def netlist_lines(path):
    """Logical lines of a SPICE netlist: continuations joined, comments and blank lines dropped."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CapacitanceError(f"{path}: no such netlist") from None
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise CapacitanceError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    if not any(line.lower().startswith(".subckt") for _, line in lines):
        raise CapacitanceError(f"{path}: no .subckt, not an extracted netlist")
    return lines


def net_couplings_ff(path, net):
    """Capacitance in fF between a net and each other net of an extracted netlist. The net is NET with every
    NET__* piece, and so is each other net; a capacitor between two pieces of the same net is left out, and each
    capacitor counts once."""
    def owner(node):
        node = node.lower()
        return node.split("__", 1)[0] if "__" in node else node

    target = net.lower()
    couplings = {}
    seen = False
    for number, line in netlist_lines(path):
        words = line.split()
        head = words[0].lower()
        if head.startswith("."):
            if head == ".subckt":
                seen = seen or any(owner(word) == target for word in words[2:])
            continue
        seen = seen or any(owner(word) == target for word in words[1:] if "=" not in word)
        if not head.startswith("c"):
            continue
        if len(words) < 4:
            raise CapacitanceError(f"{path}:{number}: capacitor with no value: {line[:60]}")
        value_word = words[3].split("=", 1)[1] if words[3].lower().startswith("c=") else words[3]
        try:
            value = spice_number(value_word)
        except ValueError:
            raise CapacitanceError(f"{path}:{number}: capacitor value {words[3]!r} is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise CapacitanceError(f"{path}:{number}: capacitor value {words[3]!r} is negative or not finite")
        ends = [owner(words[1]), owner(words[2])]
        if ends.count(target) != 1:
            continue
        other = ends[1] if ends[0] == target else ends[0]
        couplings[other] = couplings.get(other, 0.0) + value * 1e15
    if not seen:
        raise CapacitanceError(f"{path}: no net {net}")
    return couplings


def net_capacitance_ff(path, net):
    """Total wiring capacitance of a net of an extracted netlist in fF, every piece and coupling counted once."""
    return sum(net_couplings_ff(path, net).values())


def subckt_ports(path):
    for _, line in netlist_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt":
            return words[1], words[2:]
    raise CapacitanceError(f"{path}: no .subckt line")


def tile_node_ff(path, probe, corner, folder=None, levels=None, nodesets=None):
    """Total small-signal capacitance in fF of one port of a cell netlist, devices and wiring, every port held at
    its DC level. By default the cell is a bitcell tile: every wordline low, every bitline and VDD at VDD, and each
    cell holding VDD on its BL side. levels maps each port to a SPICE level ("{vdd}", "0"), and nodesets maps inner
    nodes to their starting volts."""
    path = Path(path).resolve()
    at = sim.as_corner(corner)
    cell, ports = subckt_ports(path)
    if probe not in ports:
        raise CapacitanceError(f"{path}: {cell} has no port {probe}")
    if levels is None:
        levels = {}
        for port in ports:
            name = port.upper()
            if name.startswith(("BL", "VDD")):
                levels[port] = "{vdd}"
            elif name.startswith(("WL", "VSS")):
                levels[port] = "0"
            else:
                raise CapacitanceError(f"{path}: port {port} has no known level")
    missing = [port for port in ports if port not in levels]
    if missing:
        raise CapacitanceError(f"{path}: port {missing[0]} has no known level")
    nodes = {word.lower() for _, line in netlist_lines(path) for word in line.split()[1:] if "=" not in word}
    if nodesets is None:
        nodesets = {node: (at.vdd if node.startswith("q_") else 0) for node in sorted(nodes)
                    if re.fullmatch(r"qb?_\d+_\d+", node)}
    else:
        absent = [node for node in nodesets if node.lower() not in nodes]
        if absent:
            raise CapacitanceError(f"{path}: {cell} has no node {absent[0]}")
        nodesets = {node.lower(): level for node, level in nodesets.items()}
    tile = {"netlist": str(path), "cell": cell, "ports": ports, "levels": levels, "probe": probe,
            "nodesets": nodesets}
    run = project.folder(folder, RUNS, "node_cap", "tile") / f"{cell}_{probe}"
    deck = render(NODE_BENCH, tile=tile, frequency=FREQUENCY_HZ)
    return sim.run(deck, run / at.name, at, figures=[probe.lower()])[probe.lower()]


def amplifier_input_ff(path, corner, folder=None, high_node="holdb", low_node="hold"):
    """Total small-signal capacitance in fF of DL of a sense_amp netlist, devices and wiring, at its operating
    point between reads: SAE low, DL and DLB at VDD, the output latch holding DOUT low. The output latch's inner
    nodes are named for its start (a candidate has only DOUTB, given as high_node with low_node None)."""
    at = sim.as_corner(corner)
    levels = {"DL": "{vdd}", "DLB": "{vdd}", "SAE": "0", "DOUT": "0", "VDD": "{vdd}", "VSS": "0"}
    nodesets = {high_node: at.vdd, **({low_node: 0} if low_node else {})}
    return tile_node_ff(path, "DL", at, folder, levels, nodesets)


def amplifier_cell(sizes, folder=None):
    """The schematic sense_amp cell of a sizes file, rendered into its own folder. Returns its path."""
    try:
        values = netlist.context(netlist.load_sizes(sizes))
    except sizes_file.SizesError as error:
        raise CapacitanceError(str(error)) from None
    folder = project.folder(folder, RUNS, "amplifier", "cells")
    return netlist.write_cells(values, folder, ["sense_amp"])[0]


def compare_with_extraction(sizes, path, corner="tt", rows=2):
    """The bitline's cell part (pass-gate drains and wire, every wordline low) against an extracted tile of
    `rows` rows, scaled to ROWS rows. BL0 sits at the tile's edge with no neighbouring bitline, BLB0 beside
    BLB1. Returns {port: {figure: fF}}."""
    caps = device_caps_ff(sizes, corner)
    scale = ROWS / rows
    table = {}
    for probe, neighbour in (("BL0", False), ("BLB0", True)):
        parts = bitline_parts(caps, layers(corner), neighbour=neighbour, selected=False)
        wiring = net_capacitance_ff(path, probe) * scale
        total = tile_node_ff(path, probe, corner) * scale
        table[probe] = {
            "model devices": parts["pass-gate drains"],
            "model wire": parts["wire"],
            "model cell part": parts["pass-gate drains"] + parts["wire"],
            "extracted devices": total - wiring,
            "extracted wire": wiring,
            "extracted total": total,
        }
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m samsize.model.capacitance")
    commands = parser.add_subparsers(dest="command", required=True)
    budgets = commands.add_parser("budgets", help="both budgets at every corner")
    budgets.add_argument("sizes")
    check = commands.add_parser("check", help="operating-point terms against an AC measurement")
    check.add_argument("sizes")
    check.add_argument("--corner", default="tt")
    compare = commands.add_parser("compare", help="the bitline's cell part against an extracted tile")
    compare.add_argument("sizes")
    compare.add_argument("netlist")
    compare.add_argument("--corner", default="tt")
    amplifier = commands.add_parser("amplifier", help="the sense amplifier's input against the data-line budget")
    amplifier.add_argument("sizes")
    amplifier.add_argument("--netlist", help="an extracted sense_amp netlist, measured beside the schematic cell")
    args = parser.parse_args(argv)
    try:
        if args.command == "budgets":
            for name in sim.load_corners():
                for budget in (bitline_budget_ff(args.sizes, name), dataline_budget_ff(args.sizes, name)):
                    parts = ", ".join(f"{part} {value:.3f}" for part, value in budget.parts.items())
                    print(f"{name} {budget.line}: {parts}; total {budget.total_ff:.3f} fF")
        elif args.command == "check":
            for name, (found, measured) in node_caps_ff(args.sizes, args.corner).items():
                print(f"{name:20s} operating point {found:8.4f} fF  AC {measured:8.4f} fF  "
                      f"{100 * (found / measured - 1):+6.2f} %")
        elif args.command == "amplifier":
            cell = amplifier_cell(args.sizes)
            for name in sim.load_corners():
                budget = dataline_budget_ff(args.sizes, name).total_ff
                schematic = amplifier_input_ff(cell, name, project.path(RUNS, "amplifier", "schematic"))
                line = (f"{name}: data-line budget {budget:.3f} fF, amplifier input {schematic:.3f} fF on the "
                        f"schematic")
                if args.netlist:
                    extracted = amplifier_input_ff(args.netlist, name, project.path(RUNS, "amplifier", "netlist"))
                    line += f", {extracted:.3f} fF on {args.netlist}"
                print(f"{line}; budget less input {budget - schematic:.3f} fF")
        else:
            for probe, figures in compare_with_extraction(args.sizes, args.netlist, args.corner).items():
                print(f"{probe}: " + ", ".join(f"{key} {value:.3f}" for key, value in figures.items()) + " fF; "
                      f"model over extraction {100 * (figures['model cell part'] / figures['extracted total'] - 1):+.1f} %")
    except (CapacitanceError, SimError) as error:
        print(f"capacitance: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

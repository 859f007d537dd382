"""Start-point rules: a first size for every device of the slice, snapped to the grid and held inside its bounds."""

import math
from dataclasses import dataclass

from samsize.model.devices import DEVICES, TIMING, Device
from samsize.sizes import GRID_UM

VDD = 1.2

# offset allocation of the sense amplifier, in mV: the input pair takes 8.5 / sqrt 2 and the intermediate and
# latch pairs share the rest in quadrature
OFFSET_TARGET_MV = 8.5
INPUT_SHARE_MV = OFFSET_TARGET_MV / math.sqrt(2)
LATCH_SHARE_MV = OFFSET_TARGET_MV / math.sqrt(6)

# gain of the input pair ahead of the latch with its inputs at VDD; the latch pairs are referred through it
INPUT_GAIN = 1.5

# windows of the cycle that the rules size for, in ps
PRECHARGE_PS = 250
WRITE_DISCHARGE_PS = 200
OUTPUT_PS = 30

# lag of the data line behind the bitline through one mux leg; a faster mux loads the data line with
# four larger legs and gains nothing
MUX_TIME_CONSTANT_PS = 40

DOUT_LOAD_FF = 10


class StartError(ValueError):
    pass


@dataclass
class Placed:
    value_um: float
    rule_um: float
    limited: str | None  # "least" or "greatest" where the bound holds the rule back


def grid_um(device):
    return GRID_UM * device.pieces


def place(device: Device, width_um, length_um):
    """Snap a width and length up to the device's grid and hold them inside its bounds."""
    placed = []
    for value, (least, greatest), step in ((width_um, device.width_um, grid_um(device)),
                                           (length_um, device.length_um, GRID_UM)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise StartError(f"{device.section}.{device.name}: rule gave {value!r}, not a positive size")
        snapped = math.ceil(round(value / step, 6)) * step
        limited = None
        if value < least - 1e-9:
            snapped, limited = least, "least"
        elif value > greatest + 1e-9:
            snapped, limited = greatest, "greatest"
        placed.append(Placed(round(snapped, 4), value, limited))
    return placed


def positive(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise StartError(f"{name} = {value!r} must be a positive number")
    return value


# sense amplifier

def pair_sigma_mv(coefficients, width_um, length_um):
    """Sigma of a pair's threshold difference in mV from (area mV um, width mV um, length mV um) coefficients."""
    area, width, length = coefficients
    return math.sqrt(area ** 2 / (width_um * length_um) + (width / width_um) ** 2 + (length / length_um) ** 2)


def pair_size_um(coefficients, sigma_mv, device):
    """Width and length of the least gate area at which a pair's threshold sigma is sigma_mv, over the device's
    lengths on the grid. Where no length reaches it, the greatest width at the best length is returned, so
    that place() holds it at the bound."""
    positive("sigma", sigma_mv)
    for name, value in zip(("area", "width", "length"), coefficients):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise StartError(f"pair coefficient {name} = {value!r} must be a number of 0 or more")
    positive("area coefficient", coefficients[0])
    least_l, greatest_l = device.length_um
    lengths = [round(least_l + GRID_UM * step, 4) for step in range(int(round((greatest_l - least_l) / GRID_UM)) + 1)]
    greatest_w = device.width_um[1]

    best = None
    for length in lengths:
        if pair_sigma_mv(coefficients, greatest_w, length) > sigma_mv:
            continue
        low, high = 1e-3, greatest_w
        for _ in range(60):
            middle = (low + high) / 2
            if pair_sigma_mv(coefficients, middle, length) > sigma_mv:
                low = middle
            else:
                high = middle
        if best is None or high * length < best[0] * best[1] - 1e-9:
            best = (high, length)
    if best is None:
        length = min(lengths, key=lambda item: pair_sigma_mv(coefficients, greatest_w, item))
        return greatest_w * 1.5, length
    return best


def input_pair_um(coefficients, device):
    return pair_size_um(coefficients, INPUT_SHARE_MV, device)


def latch_pair_um(coefficients, device):
    """A pair behind the input stage, referred through its gain, may take LATCH_SHARE_MV at the input."""
    return pair_size_um(coefficients, LATCH_SHARE_MV * INPUT_GAIN, device)


def tail_width_um(input_w_um):
    # a tail well under the pair keeps the pair's overdrive low, where its gain ahead of the latch is highest
    return positive("input width", input_w_um) / 3


def output_inverter_nmos_um(drive_ua_per_um):
    """Width that moves DOUT's load by half the supply in OUTPUT_PS."""
    charge_fc = DOUT_LOAD_FF * VDD / 2
    return charge_fc / (positive("drive", drive_ua_per_um) * 1e-3 * OUTPUT_PS)


# bitline and data-line periphery

def precharge_width_um(capacitance_ff, drive_ua_per_um):
    """Pull-up width that restores a line from VSS to VDD in PRECHARGE_PS, at half the saturated current."""
    charge_fc = positive("capacitance", capacitance_ff) * VDD
    return charge_fc / (0.5 * positive("drive", drive_ua_per_um) * 1e-3 * PRECHARGE_PS)


def mux_width_um(resistance_ohm_um, dataline_ff):
    """Transmission-gate device whose on-resistance sets a time constant of MUX_TIME_CONSTANT_PS on the data line."""
    resistance_ohm = MUX_TIME_CONSTANT_PS * 1e-12 / (positive("data-line capacitance", dataline_ff) * 1e-15)
    return positive("on-resistance", resistance_ohm_um) / resistance_ohm


def write_width_um(bitline_ff, dataline_ff, drive_ua_per_um):
    """Each of the two stacked pull-downs, at twice the width that pulls both lines to half supply, where the
    cell flips, in WRITE_DISCHARGE_PS at half the saturated current."""
    charge_fc = (positive("bitline", bitline_ff) + positive("data line", dataline_ff)) * VDD / 2
    current_ua = charge_fc / (WRITE_DISCHARGE_PS * 1e-3)
    return 2 * current_ua / (0.5 * positive("drive", drive_ua_per_um))


# timing

def rounded_ps(value_ps, step_ps, name):
    least, greatest = TIMING[name]
    value = math.ceil(positive(name, value_ps) / step_ps) * step_ps
    if value > greatest:
        raise StartError(f"{name} = {value_ps:.0f} ps is past its greatest bound of {greatest} ps")
    return max(value, least)


def t_sae_ps(development_ps):
    return rounded_ps(development_ps, 10, "t_sae_ps")


def cycle_ps(read_budget_ps):
    return rounded_ps(read_budget_ps + PRECHARGE_PS, 100, "cycle_ps")


def rules(figures, bitcell):
    """Raw widths and lengths of every device, in um, from the figures of the worst corner.

    figures holds: pair threshold coefficients of nmos and pmos as (area, width, length) in mV um,
    drive of nmos and pmos (uA/um), on-resistance of nmos and pmos (ohm um), bitline and data-line
    capacitance (fF)."""
    needed = ["drive_nmos_ua_um", "drive_pmos_ua_um", "ron_nmos_ohm_um", "ron_pmos_ohm_um", "bitline_ff",
              "dataline_ff"]
    for name in ["pair_nmos_mv_um", "pair_pmos_mv_um", *needed]:
        if name not in figures:
            raise StartError(f"start-point figure {name} is missing")
    for name in needed:
        positive(name, figures[name])
    for name in ("pair_nmos_mv_um", "pair_pmos_mv_um"):
        if not (isinstance(figures[name], (tuple, list)) and len(figures[name]) == 3):
            raise StartError(f"start-point figure {name} = {figures[name]!r} is not three coefficients")

    device = {(item.section, item.name): item for item in DEVICES}
    input_w, input_l = input_pair_um(figures["pair_nmos_mv_um"], device[("sense_amp", "input")])
    latch_n = latch_pair_um(figures["pair_nmos_mv_um"], device[("sense_amp", "latch_nmos")])
    latch_p = latch_pair_um(figures["pair_pmos_mv_um"], device[("sense_amp", "latch_pmos")])
    intermediate = latch_pair_um(figures["pair_nmos_mv_um"], device[("sense_amp", "intermediate")])
    precharge_w = precharge_width_um(max(figures["bitline_ff"], figures["dataline_ff"]), figures["drive_pmos_ua_um"])
    write_w = write_width_um(figures["bitline_ff"], figures["dataline_ff"], figures["drive_nmos_ua_um"])
    inverter_n = output_inverter_nmos_um(figures["drive_nmos_ua_um"])
    raw = {
        ("bitcell", "pull_down"): (bitcell["pull_down_w"], bitcell["pull_down_l"]),
        ("bitcell", "pass_gate"): (bitcell["pass_gate_w"], bitcell["pass_gate_l"]),
        ("bitcell", "pull_up"): (bitcell["pull_up_w"], bitcell["pull_up_l"]),
        ("precharge", "pull_up"): (precharge_w, 0.13),
        ("precharge", "equaliser"): (precharge_w / 2, 0.13),
        ("column_mux", "nmos"): (mux_width_um(figures["ron_nmos_ohm_um"], figures["dataline_ff"]), 0.13),
        ("column_mux", "pmos"): (mux_width_um(figures["ron_pmos_ohm_um"], figures["dataline_ff"]), 0.13),
        ("column_mux", "inverter_nmos"): (0.30, 0.13),
        ("column_mux", "inverter_pmos"): (0.60, 0.13),
        ("write_driver", "data"): (write_w, 0.13),
        ("write_driver", "enable"): (write_w, 0.13),
        ("write_driver", "inverter_nmos"): (0.30, 0.13),
        ("write_driver", "inverter_pmos"): (0.60, 0.13),
        ("sense_amp", "input"): (input_w, input_l),
        ("sense_amp", "tail"): (tail_width_um(input_w), 0.13),
        ("sense_amp", "reset"): (0.30, 0.13),
        ("sense_amp", "intermediate"): intermediate,
        ("sense_amp", "latch_nmos"): latch_n,
        ("sense_amp", "latch_pmos"): latch_p,
        ("sense_amp", "latch_tail"): (latch_p[0], 0.13),
        ("sense_amp", "enable_nmos"): (0.60, 0.13),
        ("sense_amp", "enable_pmos"): (1.20, 0.13),
        ("sense_amp", "buffer_nmos"): (1.00, 0.13),
        ("sense_amp", "buffer_pmos"): (1.00, 0.13),
        ("sense_amp", "nand_nmos"): (1.20, 0.13),
        ("sense_amp", "nand_pmos"): (1.20, 0.13),
        ("sense_amp", "inverter_nmos"): (inverter_n, 0.13),
        ("sense_amp", "inverter_pmos"): (2 * inverter_n, 0.13),
    }
    return raw


def start_point(figures, bitcell):
    """Placed sizes {section: {key: um}} and a list of the devices whose bounds held the rule back."""
    raw = rules(figures, bitcell)
    sized, limited = {}, []
    for device in DEVICES:
        width, length = place(device, *raw[(device.section, device.name)])
        width_key, length_key = device.keys
        sized.setdefault(device.section, {})[width_key] = width.value_um
        sized[device.section][length_key] = length.value_um
        for key, placed in ((width_key, width), (length_key, length)):
            if placed.limited:
                limited.append(f"{device.section}.{key}: rule {placed.rule_um:.3f} um, held at its "
                               f"{placed.limited} bound {placed.value_um:g} um")
    return sized, limited


def bounds():
    table = {}
    for device in DEVICES:
        width_key, length_key = device.keys
        table.setdefault(device.section, {})[width_key] = list(device.width_um)
        table[device.section][length_key] = list(device.length_um)
    table["timing"] = {name: list(value) for name, value in TIMING.items()}
    return table

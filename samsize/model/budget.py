"""Read and write timing budgets, in ps, from drive currents and capacitances at one corner."""

import math

DOUT_LOAD_FF = 10


class BudgetError(ValueError):
    pass


def positive(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise BudgetError(f"{name} = {value!r} must be a positive number")
    return value


def charge_time_ps(capacitance_ff, swing_v, current_ua):
    """Time for a constant current to move a capacitance through a swing: C V / I, with fF, V and uA giving ns."""
    return positive("capacitance", capacitance_ff) * positive("swing", swing_v) / positive("current", current_ua) * 1e3


def gate_ff(gate, kind, width_um, length_um=0.13):
    """Gate capacitance from a figure per um of width at the shortest length, scaled with the length."""
    return gate[kind] * width_um * length_um / 0.13


def decision_ps(amplifier, gate, junction, drive, vdd, output_ff):
    """Double-tail decision at a large input: the input stage's tail current, split over both sides, pulls the
    first-stage outputs from VDD to half supply, and the latch tail then lifts one latch output from VSS to half
    supply. output_ff is what the latch output drives besides the latch itself.

    gate and junction are fF per um of width by kind; drive is saturated uA per um by kind."""
    first_ff = (gate_ff(gate, "nmos", amplifier["intermediate_w"], amplifier["intermediate_l"])
                + junction["nmos"] * amplifier["input_w"] + junction["pmos"] * amplifier["reset_w"])
    first = charge_time_ps(first_ff, vdd / 2, drive["nmos"] * amplifier["tail_w"] / 2)
    latch_ff = (gate_ff(gate, "nmos", amplifier["latch_nmos_w"], amplifier["latch_nmos_l"])
                + gate_ff(gate, "pmos", amplifier["latch_pmos_w"], amplifier["latch_pmos_l"])
                + junction["nmos"] * (amplifier["latch_nmos_w"] + amplifier["intermediate_w"])
                + junction["pmos"] * amplifier["latch_pmos_w"] + output_ff)
    latch = charge_time_ps(latch_ff, vdd / 2, drive["pmos"] * amplifier["latch_tail_w"] / 2)
    return first + latch


def sense_ps(sizes, gate, junction, drive, vdd):
    """Decision of the signed-off cell, whose latch output drives one buffer inverter."""
    amplifier = sizes["sense_amp"]
    buffer_ff = gate["nmos"] * amplifier["buffer_nmos_w"] + gate["pmos"] * amplifier["buffer_pmos_w"]
    return decision_ps(amplifier, gate, junction, drive, vdd, buffer_ff)


def stage_ps(load_ff, drive_ua, vdd):
    return charge_time_ps(load_ff, vdd / 2, drive_ua)


def output_ps(sizes, gate, junction, drive, vdd):
    """Buffer, the two NAND gates of the set-reset latch in turn, and the output inverter into DOUT's load, each
    moving its load by half the supply at its saturated current."""
    amplifier = sizes["sense_amp"]
    nand_in_ff = gate["nmos"] * amplifier["nand_nmos_w"] + gate["pmos"] * amplifier["nand_pmos_w"]
    nand_out_ff = junction["nmos"] * amplifier["nand_nmos_w"] + 2 * junction["pmos"] * amplifier["nand_pmos_w"]
    inverter_in_ff = gate["nmos"] * amplifier["inverter_nmos_w"] + gate["pmos"] * amplifier["inverter_pmos_w"]
    buffer_out_ff = junction["nmos"] * amplifier["buffer_nmos_w"] + junction["pmos"] * amplifier["buffer_pmos_w"]
    # two nmos in series pull a nand output down
    nand_down_ua = drive["nmos"] * amplifier["nand_nmos_w"] / 2
    nand_up_ua = drive["pmos"] * amplifier["nand_pmos_w"]
    buffer = stage_ps(buffer_out_ff + nand_in_ff, drive["nmos"] * amplifier["buffer_nmos_w"], vdd)
    first_nand = stage_ps(nand_out_ff + nand_in_ff, nand_up_ua, vdd)
    second_nand = stage_ps(nand_out_ff + nand_in_ff + inverter_in_ff, nand_down_ua, vdd)
    inverter_load_ff = (DOUT_LOAD_FF + junction["nmos"] * amplifier["inverter_nmos_w"]
                        + junction["pmos"] * amplifier["inverter_pmos_w"])
    inverter = stage_ps(inverter_load_ff, drive["pmos"] * amplifier["inverter_pmos_w"], vdd)
    return buffer + first_nand + second_nand + inverter


def gate_pair_ff(gate, table, name):
    return gate_ff(gate, "nmos", table[f"{name}_nmos_w"], table[f"{name}_nmos_l"]) + gate_ff(
        gate, "pmos", table[f"{name}_pmos_w"], table[f"{name}_pmos_l"])


def short_drive_ua(drive, kind, width_um, length_um):
    """Saturated current of a device, scaled from the shortest length by 0.13 / L."""
    return drive[kind] * width_um * 0.13 / length_um


def dout_driver_ff(gate, junction, amplifier):
    """DOUT's load with a push-pull driver and a keeper on it: the bench's load, the drivers' and the keeper's
    junctions and the keeper's gates."""
    return (DOUT_LOAD_FF + junction["nmos"] * (amplifier["driver_nmos_w"] + amplifier["keeper_nmos_w"])
            + junction["pmos"] * (amplifier["driver_pmos_w"] + amplifier["keeper_pmos_w"])
            + gate_pair_ff(gate, amplifier, "keeper"))


def driver_currents_ua(drive, amplifier):
    """(up, down) in uA: each driver of DOUT less the keeper device that holds the old value against it."""
    up_ua = (short_drive_ua(drive, "pmos", amplifier["driver_pmos_w"], amplifier["driver_pmos_l"])
             - short_drive_ua(drive, "nmos", amplifier["keeper_nmos_w"], amplifier["keeper_nmos_l"]))
    down_ua = (short_drive_ua(drive, "nmos", amplifier["driver_nmos_w"], amplifier["driver_nmos_l"])
               - short_drive_ua(drive, "pmos", amplifier["keeper_pmos_w"], amplifier["keeper_pmos_l"]))
    if up_ua <= 0 or down_ua <= 0:
        raise BudgetError("the keeper outdrives a driver of DOUT, so DOUT never moves")
    return up_ua, down_ua


def double_tail_sense_ps(sizes, gate, junction, drive, vdd, section="double_tail"):
    """Decision of a double-tail candidate, whose latch output drives its inverter and the pull-down driver of the
    opposite output."""
    amplifier = sizes[section]
    output_ff = (gate_pair_ff(gate, amplifier, "inverter")
                 + gate_ff(gate, "nmos", amplifier["driver_nmos_w"], amplifier["driver_nmos_l"]))
    return decision_ps(amplifier, gate, junction, drive, vdd, output_ff)


def driver_output_ps(sizes, gate, junction, drive, vdd, section="double_tail"):
    """The slower of the two reads from a latch output to DOUT at half supply. DOUT rises through the inverter
    and the pmos driver, and falls through the nmos driver alone, each against the keeper device that holds the
    old value."""
    amplifier = sizes[section]
    dout_ff = dout_driver_ff(gate, junction, amplifier)
    inverter_ff = (junction["nmos"] * amplifier["inverter_nmos_w"] + junction["pmos"] * amplifier["inverter_pmos_w"]
                   + gate_ff(gate, "pmos", amplifier["driver_pmos_w"], amplifier["driver_pmos_l"]))
    inverter = stage_ps(inverter_ff, short_drive_ua(drive, "nmos", amplifier["inverter_nmos_w"],
                                                    amplifier["inverter_nmos_l"]), vdd)
    up_ua, down_ua = driver_currents_ua(drive, amplifier)
    rising = inverter + stage_ps(dout_ff, up_ua, vdd)
    falling = stage_ps(dout_ff, down_ua, vdd)
    return max(rising, falling)


def strongarm_sense_ps(sizes, gate, junction, drive, vdd, section="strongarm"):
    """Decision of a StrongARM candidate at a large input: half the tail current pulls one side's input drain node
    and latch output together from VDD, where the resets left them, to half supply. The latch output drives the
    opposite latch pair, its inverter, its pmos driver and its neutraliser's gate."""
    amplifier = sizes[section]
    drain_ff = (junction["nmos"] * (amplifier["input_w"] + amplifier["latch_nmos_w"])
                + junction["pmos"] * amplifier["reset_w"])
    output_ff = (gate_ff(gate, "nmos", amplifier["latch_nmos_w"], amplifier["latch_nmos_l"])
                 + gate_ff(gate, "pmos", amplifier["latch_pmos_w"], amplifier["latch_pmos_l"])
                 + junction["nmos"] * amplifier["latch_nmos_w"]
                 + junction["pmos"] * (amplifier["latch_pmos_w"] + amplifier["reset_w"])
                 + gate_pair_ff(gate, amplifier, "inverter")
                 + gate_ff(gate, "pmos", amplifier["driver_pmos_w"], amplifier["driver_pmos_l"])
                 + gate_ff(gate, "pmos", amplifier["neutral_pmos_w"], amplifier["neutral_pmos_l"]))
    tail_ua = short_drive_ua(drive, "nmos", amplifier["tail_w"], amplifier["tail_l"])
    return charge_time_ps(drain_ff + output_ff, vdd / 2, tail_ua / 2)


def strongarm_output_ps(sizes, gate, junction, drive, vdd, section="strongarm"):
    """The slower of the two reads from a falling latch output to DOUT at half supply. DOUT rises through the pmos
    driver alone, whose gate is the latch output, and falls through the inverter and the nmos driver, each against
    the keeper device that holds the old value. The neutraliser on DOUT adds its gate capacitance."""
    amplifier = sizes[section]
    dout_ff = (dout_driver_ff(gate, junction, amplifier)
               + gate_ff(gate, "pmos", amplifier["neutral_pmos_w"], amplifier["neutral_pmos_l"]))
    inverter_ff = (junction["nmos"] * amplifier["inverter_nmos_w"] + junction["pmos"] * amplifier["inverter_pmos_w"]
                   + gate_ff(gate, "nmos", amplifier["driver_nmos_w"], amplifier["driver_nmos_l"]))
    inverter = stage_ps(inverter_ff, short_drive_ua(drive, "pmos", amplifier["inverter_pmos_w"],
                                                    amplifier["inverter_pmos_l"]), vdd)
    up_ua, down_ua = driver_currents_ua(drive, amplifier)
    rising = stage_ps(dout_ff, up_ua, vdd)
    falling = inverter + stage_ps(dout_ff, down_ua, vdd)
    return max(rising, falling)


def read_budget(wordline_ps, development_ps, sense, output):
    """Parts of a read in ps. Access (WL at 50 % to DOUT) is everything after the wordline rise."""
    parts = {"wordline": positive("wordline rise", wordline_ps), "development": positive("development", development_ps),
             "sense": positive("sense", sense), "output": positive("output", output)}
    parts["access"] = parts["development"] + parts["sense"] + parts["output"]
    parts["total"] = parts["wordline"] + parts["access"]
    return parts


def write_budget(sizes, bitline_ff, dataline_ff, gate, junction, drive, resistance, vdd):
    """Parts of a write in ps: both lines pulled to half supply through the write driver's two stacked devices,
    the bitline's lag behind the mux, then the cell's storage node pulled down by the pass gate against its
    pull-up.

    resistance is the on-resistance in ohm um by kind."""
    driver = sizes["write_driver"]
    mux = sizes["column_mux"]
    cell = sizes["bitcell"]
    stack_ua = drive["nmos"] * min(driver["data_w"], driver["enable_w"]) / 2
    discharge = charge_time_ps(positive("bitline", bitline_ff) + positive("data line", dataline_ff), vdd / 2, stack_ua)
    mux_ohm = resistance["nmos"] / mux["nmos_w"]
    lag = mux_ohm * bitline_ff * 1e-3 * math.log(2)

    storage_ff = (gate["nmos"] * cell["pull_down_w"] + gate["pmos"] * cell["pull_up_w"]
                  + junction["nmos"] * (cell["pull_down_w"] + cell["pass_gate_w"]) + junction["pmos"] * cell["pull_up_w"])
    flip_ua = drive["nmos"] * cell["pass_gate_w"] - drive["pmos"] * cell["pull_up_w"]
    if flip_ua <= 0:
        raise BudgetError("the pull-up outdrives the pass gate, so the cell never flips")
    flip = charge_time_ps(storage_ff, vdd / 2, flip_ua)
    parts = {"discharge": discharge, "mux": lag, "flip": flip}
    parts["total"] = discharge + lag + flip
    return parts

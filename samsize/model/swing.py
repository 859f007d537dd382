"""Data-line differential of a read against time: the cell current over the wordline ramp, through the column
mux into the data line."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from samsize import measure, netlist, project, sim, sizes

# wordline driver pull-up of the reference macro, over a 2.0 um pull-down (l = 0.13 um), and the row it drives
DRIVER_PMOS_W_UM = 4.0
COLUMNS = 64
WORDLINE_WIRE_FF = 30.0

STEPS = 2000
SPAN_PS = 1000.0

# the bitline loss is linear in the drop, which holds to about half the supply
LARGEST_DROP = 0.5

TARGET_MV = 65.0
BENCH_TIMES_PS = (60, 100, 150)
FIGURES = ["mux_ohm", "bitline_loss_per_v", "bitline_ff", "dataline_ff", "wordline_ff", "wordline_rise_ps",
           "diff_60ps_mv", "diff_100ps_mv", "diff_150ps_mv", "time_65mv_ps"]


class SwingError(ValueError):
    pass


def positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SwingError(f"{name} = {value!r} must be a positive finite number")
    return float(value)


@dataclass(frozen=True)
class Wordline:
    """The driver's pull-up charging the wordline capacitance from 0 V at time 0.

    The pull-up gives drive_ua while its drain-source voltage is above the knee 2 * drive * on_ohm, and
    below it follows the square-law triode curve I = drive * u * (2 - u), u = Vds / knee, whose slope at
    Vds = 0 is 1 / on_ohm. The ramp is linear up to vdd - knee and then
    V = vdd - 2 knee s / (1 + s), s = exp(-(t - t_knee) / (on_ohm * C)).

    drive_ua is the pull-up's current with the wordline at vdd / 2 and capacitance_ff the wordline's charge
    from vdd / 2 to vdd over vdd / 2, because the cell conducts in the upper half of the swing only. The
    lower half is then a little slow, which moves the 50 % point but not the ramp after it."""

    drive_ua: float
    on_ohm: float
    capacitance_ff: float
    vdd: float = 1.2

    def __post_init__(self):
        for name in ("drive_ua", "on_ohm", "capacitance_ff", "vdd"):
            positive(name, getattr(self, name))

    @classmethod
    def from_driver(cls, drive_ua_per_um, on_ohm_um, capacitance_ff, vdd=1.2, width_um=DRIVER_PMOS_W_UM):
        """A pull-up of width_um from its current per um at |Vgs| = vdd, |Vds| = vdd / 2 and its on-resistance
        times width at |Vds| = 0."""
        width_um = positive("driver width", width_um)
        return cls(positive("drive", drive_ua_per_um) * width_um, positive("on-resistance", on_ohm_um) / width_um,
                   capacitance_ff, vdd)

    @property
    def knee_v(self):
        return 2 * self.drive_ua * 1e-6 * self.on_ohm

    @property
    def tau_ps(self):
        return self.on_ohm * self.capacitance_ff * 1e-3

    @property
    def entry_v(self):
        """Drain-source voltage at which the ramp enters the triode region."""
        return min(self.knee_v, self.vdd)

    @property
    def entry_ps(self):
        return (self.vdd - self.entry_v) * self.capacitance_ff / self.drive_ua * 1e3

    def volts(self, time_ps):
        time_ps = np.asarray(time_ps, dtype=float)
        knee, entry = self.knee_v, self.entry_v
        ramp = np.clip(time_ps, 0, None) * self.drive_ua / self.capacitance_ff * 1e-3
        start = entry / (2 * knee - entry)
        share = start * np.exp(-np.clip(time_ps - self.entry_ps, 0, None) / self.tau_ps)
        tail = self.vdd - 2 * knee * share / (1 + share)
        return np.where(time_ps < self.entry_ps, ramp, tail)

    def time_ps(self, volts):
        """Time at which the wordline reaches a level between 0 V and vdd."""
        if not 0 <= volts < self.vdd:
            raise SwingError(f"wordline level {volts!r} V is outside 0 to {self.vdd} V")
        headroom = self.vdd - volts
        if headroom >= self.entry_v:
            return volts * self.capacitance_ff / self.drive_ua * 1e3
        knee, entry = self.knee_v, self.entry_v
        start = entry / (2 * knee - entry)
        share = headroom / (2 * knee - headroom)
        return self.entry_ps + self.tau_ps * math.log(start / share)

    def rise_ps(self):
        """10-90 % rise time."""
        return self.time_ps(0.9 * self.vdd) - self.time_ps(0.1 * self.vdd)


def wordline_capacitance_ff(pass_gate_ff, wire_ff=WORDLINE_WIRE_FF, columns=COLUMNS):
    """Two pass-gate gates per column plus the wire."""
    if isinstance(columns, bool) or not isinstance(columns, int) or columns < 1:
        raise SwingError(f"columns = {columns!r} must be a positive whole number")
    return 2 * columns * positive("pass-gate capacitance", pass_gate_ff) + positive("wire capacitance", wire_ff)


@dataclass(frozen=True)
class CellCurrent:
    """Read current of the accessed cell against wordline voltage: full_ua times a fraction, taken at each
    listed wordline voltage with BL at vdd and interpolated linearly between them. The current falls by
    bitline_loss_per_v of itself for every volt that BL has dropped."""

    wordline_v: tuple
    fraction: tuple
    full_ua: float
    bitline_loss_per_v: float = 0.0

    def __post_init__(self):
        positive("full read current", self.full_ua)
        loss = self.bitline_loss_per_v
        if isinstance(loss, bool) or not isinstance(loss, (int, float)) or not 0 <= loss < 1:
            raise SwingError(f"bitline_loss_per_v = {loss!r} must be a number from 0 to under 1 per V")
        volts = np.asarray(self.wordline_v, dtype=float)
        share = np.asarray(self.fraction, dtype=float)
        if volts.ndim != 1 or volts.shape != share.shape or len(volts) < 2:
            raise SwingError("current curve needs two points or more, with one fraction per wordline voltage")
        if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(share))):
            raise SwingError("current curve holds a value that is not finite")
        if np.any(np.diff(volts) <= 0):
            raise SwingError("current curve wordline voltages must rise strictly")
        if np.any(share < -0.01) or np.any(share > 1.5):
            raise SwingError("current curve fraction outside -0.01 to 1.5 of the full current")

    @classmethod
    def from_amps(cls, wordline_v, amps, bitline_loss_per_v=0.0):
        """A curve measured in A, normalised to its value at the highest wordline voltage."""
        amps = np.asarray(amps, dtype=float)
        if amps.ndim != 1 or len(amps) < 2 or not np.all(np.isfinite(amps)):
            raise SwingError("measured current curve is empty or not finite")
        full = amps[-1]
        if not full > 0:
            raise SwingError(f"measured read current {full!r} A at the top of the curve must be positive")
        return cls(tuple(map(float, wordline_v)), tuple(map(float, amps / full)), float(full * 1e6),
                   bitline_loss_per_v)

    def ua(self, volts, bitline_drop_v=0.0):
        return self.full_ua * np.interp(volts, self.wordline_v, self.fraction) * (1 - self.bitline_loss_per_v
                                                                                 * bitline_drop_v)


@dataclass
class Trace:
    """Differential v(DLB) - v(DL) and bitline drop in mV against time in ps after the wordline's 50 % point.

    A figure taken where the bitline has dropped by more than LARGEST_DROP of vdd is an error."""

    time_ps: np.ndarray
    differential_mv: np.ndarray
    bitline_mv: np.ndarray
    vdd: float = 1.2

    def inside(self, time_ps):
        drop_mv = float(np.interp(time_ps, self.time_ps, self.bitline_mv))
        if drop_mv > LARGEST_DROP * self.vdd * 1e3:
            raise SwingError(f"the bitline has dropped {drop_mv:.0f} mV at {time_ps:.1f} ps, past the model's "
                             f"{LARGEST_DROP * self.vdd * 1e3:.0f} mV")
        return time_ps

    def at(self, time_ps):
        if not self.time_ps[0] <= time_ps <= self.time_ps[-1]:
            raise SwingError(f"{time_ps!r} ps is outside the trace, {self.time_ps[0]:.1f} to {self.time_ps[-1]:.1f} ps")
        return float(np.interp(self.inside(time_ps), self.time_ps, self.differential_mv))

    def time_to(self, target_mv):
        positive("target differential", target_mv)
        reached = np.nonzero(self.differential_mv >= target_mv)[0]
        if len(reached) == 0:
            raise SwingError(f"the differential reaches {self.differential_mv.max():.2f} mV, never {target_mv} mV, "
                             f"within {self.time_ps[-1]:.0f} ps after the wordline's 50 % point")
        index = reached[0]
        if index == 0:
            raise SwingError(f"the differential is already {self.differential_mv[0]:.2f} mV when the trace starts")
        before, after = self.differential_mv[index - 1], self.differential_mv[index]
        crossing = self.time_ps[index - 1] + (target_mv - before) / (after - before) * (self.time_ps[index]
                                                                                         - self.time_ps[index - 1])
        return float(self.inside(crossing))


def trace(wordline, current, bitline_ff, dataline_ff, mux_ohm, span_ps=SPAN_PS, steps=STEPS):
    """Bitline and data-line drops from the cell current, solved by the trapezoidal rule in a fixed count of steps
    from the start of the wordline ramp to span_ps after its 50 % point.

    The cell sinks current(v_wl, bitline drop) from BL (bitline_ff), which reaches DL (dataline_ff) through
    mux_ohm. BLB and DLB stay at VDD, so the differential is the data-line drop. The current is linear in the
    bitline drop, so every step is a 2 x 2 linear solve."""
    if not isinstance(wordline, Wordline) or not isinstance(current, CellCurrent):
        raise SwingError("trace needs a Wordline and a CellCurrent")
    bitline = positive("bitline capacitance", bitline_ff) * 1e-15
    dataline = positive("data-line capacitance", dataline_ff) * 1e-15
    conductance = 1 / positive("mux resistance", mux_ohm)
    span_ps = positive("span", span_ps)
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 10:
        raise SwingError(f"steps = {steps!r} must be a whole number of 10 or more")

    half_ps = wordline.time_ps(wordline.vdd / 2)
    time_ps = np.linspace(0, half_ps + span_ps, steps + 1)
    source = current.ua(wordline.volts(time_ps)) * 1e-6
    loss = source * current.bitline_loss_per_v
    step = (time_ps[1] - time_ps[0]) * 1e-12

    capacitance = np.diag([bitline, dataline]) / step
    network = conductance * np.array([[1.0, -1.0], [-1.0, 1.0]])
    drops = np.zeros((steps + 1, 2))
    for index in range(steps):
        ahead = network + np.diag([loss[index + 1], 0.0])
        behind = network + np.diag([loss[index], 0.0])
        push = np.array([(source[index] + source[index + 1]) / 2, 0.0])
        drops[index + 1] = np.linalg.solve(capacitance + ahead / 2, (capacitance - behind / 2) @ drops[index] + push)

    return Trace(time_ps - half_ps, drops[:, 1] * 1e3, drops[:, 0] * 1e3, wordline.vdd)


def differential_mv(at_ps, wordline, current, bitline_ff, dataline_ff, mux_ohm, span_ps=SPAN_PS, steps=STEPS):
    """v(DLB) - v(DL) in mV at_ps after the wordline's 50 % point."""
    return trace(wordline, current, bitline_ff, dataline_ff, mux_ohm, span_ps, steps).at(at_ps)


def time_to_differential_ps(target_mv, wordline, current, bitline_ff, dataline_ff, mux_ohm, span_ps=SPAN_PS,
                            steps=STEPS):
    """Time in ps from the wordline's 50 % point until v(DLB) - v(DL) first reaches target_mv."""
    return trace(wordline, current, bitline_ff, dataline_ff, mux_ohm, span_ps, steps).time_to(target_mv)


# inputs measured by the swing bench

def read_table(path):
    """The two columns of a wrdata file: swept wordline voltage and a current in A."""
    try:
        data = measure.read_columns(path, 2)
    except measure.MeasureError as error:
        raise SwingError(str(error)) from None
    if np.any(np.diff(data[:, 0]) <= 0):
        raise SwingError(f"{path}: the swept voltage does not rise strictly")
    return data[:, 0], data[:, 1]


def current_from_file(path, bitline_loss_per_v=0.0):
    volts, amps = read_table(path)
    try:
        return CellCurrent.from_amps(volts, amps, bitline_loss_per_v)
    except SwingError as error:
        raise SwingError(f"{path}: {error}") from None


def wordline_from_file(path, capacitance_ff, vdd):
    """Drive with the wordline at vdd / 2 and on-resistance over the last step below vdd."""
    volts, amps = read_table(path)
    if abs(volts[-1] - vdd) > 1e-6 or volts[0] > 1e-6:
        raise SwingError(f"{path}: the sweep runs from {volts[0]} to {volts[-1]} V, not from 0 to {vdd} V")
    drive = np.interp(vdd / 2, volts, amps)
    drop = amps[-2] - amps[-1]
    if not (drive > 0 and drop > 0):
        raise SwingError(f"{path}: the driver current does not fall towards vdd")
    return Wordline(float(drive * 1e6), float((volts[-1] - volts[-2]) / drop), capacitance_ff, vdd)


# comparison with the transient bench

def render_bench(sizes_path, folder):
    """Write the bitcell into folder/cells. Returns the swing bench on it."""
    sized = netlist.load_sizes(sizes_path)
    if "column_mux" not in sized:
        raise SwingError(f"{sizes_path}: the swing bench needs a [column_mux] section")
    values = netlist.context(sized)
    netlist.write_cells(values, Path(folder) / "cells", ["bitcell"])
    return netlist.Deck("benches/swing.sp.j2", values, Path(folder) / "cells")


def model_from_run(folder, figures, vdd):
    """Wordline, cell current and network of the model, from the inputs measured in one bench run."""
    folder = Path(folder)
    wordline = wordline_from_file(folder / "swing_driver.txt", figures["wordline_ff"], vdd)
    current = current_from_file(folder / "swing_current.txt", figures["bitline_loss_per_v"])
    return wordline, current, figures["bitline_ff"], figures["dataline_ff"], figures["mux_ohm"]


def compare(corners, sizes_path, folder, workers=None):
    """Model against the transient bench at each corner. Returns {corner: {figure: (model, bench)}}."""
    deck = render_bench(sizes_path, folder)
    found = sim.parallel([lambda at=at: sim.run(deck, Path(folder) / at, at, figures=FIGURES) for at in corners],
                         workers)
    table = {}
    for at, bench in zip(corners, found):
        wordline, current, *network = model_from_run(Path(folder) / at, bench, sim.as_corner(at).vdd)
        model = trace(wordline, current, *network)
        row = {"wordline_rise_ps": (wordline.rise_ps(), bench["wordline_rise_ps"])}
        for time in BENCH_TIMES_PS:
            row[f"diff_{time}ps_mv"] = (model.at(time), bench[f"diff_{time}ps_mv"])
        row["time_65mv_ps"] = (model.time_to(TARGET_MV), bench["time_65mv_ps"])
        table[at] = row
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m samsize.model.swing",
                                     description="Swing model against the transient swing bench.")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--sizes", help="sizes file (default: tests/cases/slice_sizes.toml of the project)")
    parser.add_argument("--build", help="run folder (default: build/swing)")
    args = parser.parse_args(argv)
    args.sizes = project.folder(args.sizes, "tests", "cases", "slice_sizes.toml")
    args.build = project.folder(args.build, "build", "swing")
    try:
        table = compare(args.corners, args.sizes, args.build)
    except (SwingError, sim.SimError, sizes.SizesError) as error:
        print(f"swing: {error}", file=sys.stderr)
        return 1
    print("| corner | figure | model | bench | model / bench |")
    print("|---|---|---|---|---|")
    for at, row in table.items():
        for name, (model, bench) in row.items():
            print(f"| {at} | {name} | {model:.1f} | {bench:.1f} | {model / bench:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())

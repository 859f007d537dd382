"""Offset estimate of the sense amplifier: each device pair's Pelgrom sigma times its referral factor, in quadrature.

A referral factor is the change of the input offset per volt of threshold shift placed on one side of that pair
alone, found with the sa_offset bench on a copy of the amplifier whose named gate carries a series source."""

import argparse
import copy
import math
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

from samsize import measure, netlist, project, sim, sizes
from samsize.model import capacitance, pelgrom

RUNS = Path("build") / "model" / "offset"
SHIFT_V = 0.01

# pair: (kind of each device, size keys); the buffer's shift moves the threshold of one whole inverter
PAIRS = {
    "input": (("nmos",), ("input",)),
    "intermediate": (("nmos",), ("intermediate",)),
    "latch_nmos": (("nmos",), ("latch_nmos",)),
    "latch_pmos": (("pmos",), ("latch_pmos",)),
    "buffer": (("nmos", "pmos"), ("buffer_nmos", "buffer_pmos")),
}

TARGET_MV = 8.5


@dataclass(frozen=True)
class Amplifier:
    """A sense-amplifier cell template, the sizes section it reads and its device pairs as PAIRS gives them. Its
    template renders subcircuit sense_amp, so the benches take it as cells/sense_amp.spice."""
    template: str = "sense_amp"
    section: str = "sense_amp"
    pairs: dict = field(default_factory=lambda: dict(PAIRS))


SIGNED_OFF = Amplifier()


class OffsetError(RuntimeError):
    pass


@dataclass
class Share:
    factor: float
    pair_sigma_mv: float

    @property
    def referred_mv(self):
        return self.factor * self.pair_sigma_mv


@dataclass
class Estimate:
    """An offset estimate at one corner: the nominal offset (mean of the two held thresholds), each pair's share,
    and the nominal thresholds (held low, held high) in mV."""
    corner: str
    nominal_mv: float
    shares: dict
    held_mv: tuple = None

    @property
    def sigma_mv(self):
        return math.sqrt(sum(share.referred_mv ** 2 for share in self.shares.values()))


def write_cell(sized, folder, amplifier=SIGNED_OFF, shifted=None, shift_v=0.0, **extra):
    """The amplifier as cells/sense_amp.spice in folder, with a shift on one pair if named. Returns the cells
    folder."""
    if shifted is not None and shifted not in amplifier.pairs:
        raise OffsetError(f"unknown pair {shifted!r}; pairs are {', '.join(amplifier.pairs)}")
    cells = Path(folder) / "cells"
    cells.mkdir(parents=True, exist_ok=True)
    values = netlist.context(sizes=sized, shifted=shifted, shift_v=shift_v, **extra)
    (cells / "sense_amp.spice").write_text(netlist.cell_text(amplifier.template, values))
    return cells


def render(sized, folder, shifted=None, shift_v=0.0, amplifier=SIGNED_OFF, wiring=None):
    """The amplifier, with a shift on one pair if named and wiring load in fF on named nets if given, and the offset
    bench beside it. Returns the bench."""
    cells = write_cell(sized, folder, amplifier, shifted, shift_v, **({"wiring": wiring} if wiring else {}))
    return netlist.Deck("benches/sa_offset.sp.j2", netlist.context(sizes=sized), cells)


def offset_figures(sized, corner, folder, shifted=None, shift_v=0.0, seed=None, amplifier=SIGNED_OFF, wiring=None):
    """The offset figures in mV of one run (samsize.measure.offset_folder): nominal devices, or one mismatch
    sample when a seed is given."""
    deck = render(sized, Path(folder) / "deck", shifted, shift_v, amplifier, wiring)
    run = Path(folder) / "run"
    sim.run(deck, run, corner, mismatch=seed is not None, seed=seed)
    try:
        return measure.offset_folder(run)
    except measure.MeasureError as error:
        raise OffsetError(f"{error} (run folder {run})") from None


def offset_mv(sized, corner, folder, shifted=None, shift_v=0.0, seed=None, thresholds=False, amplifier=SIGNED_OFF):
    """Input offset in mV of one run, the mean of the thresholds found with DOUT held low and held high. With
    thresholds, the pair (held low, held high) is returned as well: (offset, (low, high))."""
    found = offset_figures(sized, corner, folder, shifted, shift_v, seed, amplifier)
    if thresholds:
        return found["offset_mv"], (found["offset_low_mv"], found["offset_high_mv"])
    return found["offset_mv"]


def pair_sigma_mv(sized, pair, coefficients, amplifier=SIGNED_OFF):
    """Sigma of the threshold difference of a pair in mV, from the fitted Pelgrom coefficients."""
    kinds, keys = amplifier.pairs[pair]
    table = sized[amplifier.section]
    sigmas = [pelgrom.pair_sigma_vt_mv(coefficients[kind], table[f"{key}_w"], table[f"{key}_l"])
              for kind, key in zip(kinds, keys)]
    # one inverter's threshold moves by about half of each of its two devices' shifts
    return sigmas[0] if len(sigmas) == 1 else math.sqrt(sum(sigma ** 2 for sigma in sigmas)) / 2


def estimate(sized, corner, coefficients, folder=None, workers=None, amplifier=SIGNED_OFF):
    """Offset estimate at one corner: a nominal run and one run per pair with SHIFT_V on its A side."""
    return estimates(sized, [corner], coefficients, folder, workers, amplifier)[0]


def estimates(sized, corners, coefficients, folder=None, workers=None, amplifier=SIGNED_OFF):
    """Offset estimates at several corners, every run of every corner on one pool."""
    corners = [sim.as_corner(corner) for corner in corners]
    base = project.folder(folder, RUNS)
    names = [None, *amplifier.pairs]
    runs = [(at, name) for at in corners for name in names]
    jobs = [lambda at=at, name=name: offset_mv(sized, at, base / at.name / (name or "nominal"), name,
                                               SHIFT_V if name else 0.0, thresholds=name is None,
                                               amplifier=amplifier)
            for at, name in runs]
    found = dict(zip(((at.name, name) for at, name in runs), sim.parallel(jobs, workers)))
    found_estimates = []
    for at in corners:
        nominal, held = found[(at.name, None)]
        shares = {name: Share(abs(found[(at.name, name)] - nominal) / (SHIFT_V * 1e3),
                              pair_sigma_mv(sized, name, coefficients, amplifier))
                  for name in amplifier.pairs}
        found_estimates.append(Estimate(at.name, nominal, shares, held))
    return found_estimates


def half_pair(sized):
    """The same sizes with the input pair at half its width, as the sa_pair_half_width fault draws it."""
    halved = copy.deepcopy(sized)
    halved["sense_amp"]["input_w"] = round(sized["sense_amp"]["input_w"] / 2, 4)
    return halved


def coefficients(workers=None):
    return {kind: pelgrom.fit(kind, workers=workers) for kind in ("nmos", "pmos")}


def monte_carlo(sized, corner, seeds, folder=None, workers=None, amplifier=SIGNED_OFF):
    """Offsets in mV of whole-amplifier mismatch samples, one process and seed each."""
    at = sim.as_corner(corner)
    base = project.folder(folder, RUNS, "monte_carlo") / at.name
    jobs = [lambda seed=seed: offset_mv(sized, at, base / f"sample_{seed}", seed=seed, amplifier=amplifier)
            for seed in seeds]
    values = sim.parallel(jobs, workers)
    sim.check_spread(values, f"offset samples in {base}")
    return values


@dataclass
class HandFactor:
    """A referral factor by hand: its bracket, the input stage's gm/Id at the bracket's two ends, the fall of the
    stage's outputs before the latch is released, and the kickback term (0 for the signed-off cell)."""
    least: float
    greatest: float
    early: float
    late: float
    fall: float
    kick: float = 0.0
    input_cgd_ff: float = 0.0
    line_ff: float = 0.0


def amplifier_input_ff(sized, at, folder, amplifier):
    """Small-signal capacitance in fF of DL of a candidate cell between reads (SAE low, DL and DLB at VDD, DOUT
    held low), by AC on its schematic."""
    cells = write_cell(sized, Path(folder) / "input", amplifier)
    try:
        return capacitance.amplifier_input_ff(cells / "sense_amp.spice", at, Path(folder) / "input" / "run",
                                              "doutb", None)
    except capacitance.CapacitanceError as error:
        raise OffsetError(str(error)) from None


def hand_factor(sized, corner, folder=None, amplifier=SIGNED_OFF):
    """Referral factor of the intermediate pair by hand: the input stage turns an input difference into a
    difference of its output currents of gm/Id times it, and both outputs fall together until the intermediate
    devices release the latch, so the stage's gain to the release is gm/Id times that fall and the factor is its
    inverse.

    For the signed-off cell the fall is taken as VDD less the intermediate devices' threshold, and gm/Id falls
    while the tail pulls the pair's source down, so the factor is bracketed by gm/Id as evaluation starts and
    once the tail node has reached VSS.

    For a double-tail candidate, whose tail limits the stage's current, the fall ends where an intermediate device
    sinks less than its side's share of the latch tail's current, and gm/Id is taken with the stage's outputs at
    VDD and at that level. Its data lines float once their switches open, so the falling output of each side
    pulls its own data line down through the input device's gate-drain capacitance Cgd: the difference that
    reaches the gates is the input less Cgd / C times the outputs' difference, C being the line's load and the
    cell's input, and the factor becomes 1 / (gm/Id fall) + Cgd / C."""
    at = sim.as_corner(corner)
    folder = Path(project.folder(folder, RUNS, "hand"))
    kick = cgd = line = 0.0
    if amplifier.section == "sense_amp":
        deck = netlist.Deck("benches/input_stage.sp.j2", netlist.context(sizes=sized))
        found = sim.run(deck, folder / at.name, at, figures=["gm_over_id", "late_gm_over_id", "intermediate_vth"])
        fall = at.vdd - found["intermediate_vth"]
    elif amplifier.section == "double_tail":
        deck = netlist.Deck("benches/release.sp.j2", netlist.context(sizes=sized, section=amplifier.section))
        found = sim.run(deck, folder / at.name, at,
                        figures=["gm_over_id", "late_gm_over_id", "release_v", "input_cgd_ff"])
        fall = at.vdd - found["release_v"]
        cgd = found["input_cgd_ff"]
        line = sized["load"]["dataline_ff"] + amplifier_input_ff(sized, at, folder / at.name, amplifier)
        if not (cgd > 0 and line > 0):
            raise OffsetError(f"hand factor at {at.name}: Cgd {cgd:g} fF, line {line:g} fF, not both positive "
                              f"(run folder {folder / at.name})")
        kick = cgd / line
    else:
        raise OffsetError(f"no hand factor for amplifier {amplifier.section!r}")
    early, late = found["gm_over_id"], found["late_gm_over_id"]
    if not (early > 0 and late > 0 and fall > 0):
        raise OffsetError(f"hand factor at {at.name}: gm/Id {early:g} and {late:g} /V, fall {fall:g} V, "
                          f"not all positive (run folder {folder / at.name})")
    least, greatest = sorted((1 / (early * fall) + kick, 1 / (late * fall) + kick))
    return HandFactor(least, greatest, early, late, fall, kick, cgd, line)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m samsize.model.offset",
                                     description="Offset estimate of the sense amplifier at each corner.")
    parser.add_argument("--sizes", help="sizes file (default: design/sizes.toml of the project)")
    parser.add_argument("--corners", nargs="*")
    parser.add_argument("--workers", type=int)
    parser.add_argument("--monte-carlo", type=int, metavar="SAMPLES",
                        help="compare the estimate with this many whole-amplifier samples (seeds 101 on)")
    args = parser.parse_args(argv)
    try:
        loaded = netlist.load_sizes(project.folder(args.sizes, "design", "sizes.toml"))
        sized = {name: dict(table) for name, table in loaded.items()}
        fitted = coefficients(args.workers)
        if args.monte_carlo:
            for corner in args.corners or ["tt"]:
                clean = estimate(sized, corner, fitted, workers=args.workers)
                values = monte_carlo(sized, corner, range(101, 101 + args.monte_carlo), workers=args.workers)
                sigma = statistics.stdev(values)
                hand = hand_factor(sized, corner)
                print(f"{corner}: estimate {clean.sigma_mv:.2f} mV, {len(values)} samples {sigma:.2f} mV "
                      f"(mean {statistics.mean(values):.2f} mV), estimate over samples {clean.sigma_mv / sigma:.3f}")
                print(f"{corner}: intermediate factor {clean.shares['intermediate'].factor:.3f} simulated, "
                      f"{hand.least:.3f} to {hand.greatest:.3f} by hand (gm/Id {hand.early:.2f} falling to "
                      f"{hand.late:.2f} /V, fall {hand.fall:.3f} V)")
            return 0
        corners = args.corners or list(sim.load_corners())
        print("| corner | nominal (mV) | " + " | ".join(f"{name} factor x sigma (mV)" for name in PAIRS)
              + " | estimate (mV) | half-width pair (mV) |")
        print("|---|---|" + "---|" * len(PAIRS) + "---|---|")
        for corner in corners:
            clean = estimate(sized, corner, fitted, workers=args.workers)
            half = estimate(half_pair(sized), corner, fitted, folder=project.path(RUNS, "half_width"), workers=args.workers)
            cells = " | ".join(f"{share.factor:.3f} x {share.pair_sigma_mv:.2f}" for share in clean.shares.values())
            print(f"| {corner} | {clean.nominal_mv:.2f} | {cells} | {clean.sigma_mv:.2f} | {half.sigma_mv:.2f} |")
    except (OffsetError, sim.SimError, sizes.SizesError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

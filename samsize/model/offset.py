"""Offset estimate of the sense amplifier: each device pair's Pelgrom sigma times its referral factor, in quadrature.

A referral factor is the change of the input offset per volt of threshold shift placed on one side of that pair
alone, found with the sa_offset bench on a copy of the amplifier whose named gate carries a series source."""

import argparse
import copy
import math
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from samsize import measure, netlist, project, sim, sizes
from samsize.model import pelgrom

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
    corner: str
    nominal_mv: float
    shares: dict

    @property
    def sigma_mv(self):
        return math.sqrt(sum(share.referred_mv ** 2 for share in self.shares.values()))


def render(sized, folder, shifted=None, shift_v=0.0):
    """The amplifier, with a shift on one pair if named, and the offset bench beside it. Returns the bench."""
    if shifted is not None and shifted not in PAIRS:
        raise OffsetError(f"unknown pair {shifted!r}; pairs are {', '.join(PAIRS)}")
    folder = Path(folder)
    netlist.write_cells(netlist.context(sizes=sized, shifted=shifted, shift_v=shift_v), folder / "cells",
                        ["sense_amp"])
    return netlist.Deck("benches/sa_offset.sp.j2", netlist.context(sizes=sized), folder / "cells")


def offset_figures(sized, corner, folder, shifted=None, shift_v=0.0, seed=None):
    """The offset figures in mV of one run (samsize.measure.offset_folder): nominal devices, or one mismatch
    sample when a seed is given."""
    deck = render(sized, Path(folder) / "deck", shifted, shift_v)
    run = Path(folder) / "run"
    sim.run(deck, run, corner, mismatch=seed is not None, seed=seed)
    try:
        return measure.offset_folder(run)
    except measure.MeasureError as error:
        raise OffsetError(f"{error} (run folder {run})") from None


def offset_mv(sized, corner, folder, shifted=None, shift_v=0.0, seed=None, thresholds=False):
    """Input offset in mV of one run, the mean of the thresholds found with DOUT held low and held high. With
    thresholds, the pair (held low, held high) is returned as well: (offset, (low, high))."""
    found = offset_figures(sized, corner, folder, shifted, shift_v, seed)
    if thresholds:
        return found["offset_mv"], (found["offset_low_mv"], found["offset_high_mv"])
    return found["offset_mv"]


def pair_sigma_mv(sized, pair, coefficients):
    """Sigma of the threshold difference of a pair in mV, from the fitted Pelgrom coefficients."""
    kinds, keys = PAIRS[pair]
    amplifier = sized["sense_amp"]
    sigmas = [pelgrom.pair_sigma_vt_mv(coefficients[kind], amplifier[f"{key}_w"], amplifier[f"{key}_l"])
              for kind, key in zip(kinds, keys)]
    # one inverter's threshold moves by about half of each of its two devices' shifts
    return sigmas[0] if len(sigmas) == 1 else math.sqrt(sum(sigma ** 2 for sigma in sigmas)) / 2


def estimate(sized, corner, coefficients, folder=None, workers=None):
    """Offset estimate at one corner: a nominal run and one run per pair with SHIFT_V on its A side."""
    at = sim.as_corner(corner)
    base = project.folder(folder, RUNS) / at.name
    names = [None, *PAIRS]
    jobs = [lambda name=name: offset_mv(sized, at, base / (name or "nominal"), name, SHIFT_V if name else 0.0)
            for name in names]
    found = dict(zip(names, sim.parallel(jobs, workers)))
    nominal = found[None]
    shares = {name: Share(abs(found[name] - nominal) / (SHIFT_V * 1e3), pair_sigma_mv(sized, name, coefficients))
              for name in PAIRS}
    return Estimate(at.name, nominal, shares)


def half_pair(sized):
    """The same sizes with the input pair at half its width, as the sa_pair_half_width fault draws it."""
    halved = copy.deepcopy(sized)
    halved["sense_amp"]["input_w"] = round(sized["sense_amp"]["input_w"] / 2, 4)
    return halved


def coefficients():
    return {kind: pelgrom.fit(kind) for kind in ("nmos", "pmos")}


def monte_carlo(sized, corner, seeds, folder=None, workers=None):
    """Offsets in mV of whole-amplifier mismatch samples, one process and seed each."""
    at = sim.as_corner(corner)
    base = project.folder(folder, RUNS, "monte_carlo") / at.name
    jobs = [lambda seed=seed: offset_mv(sized, at, base / f"sample_{seed}", seed=seed) for seed in seeds]
    values = sim.parallel(jobs, workers)
    sim.check_spread(values, f"offset samples in {base}")
    return values


def hand_factor(sized, corner, folder=None):
    """Referral factor of the intermediate pair by hand: the input stage turns an input difference into a
    difference of its output currents of gm/Id times it, and both outputs fall together until the intermediate
    devices release the latch, about VDD less their threshold, so the factor is 1 / (gm/Id (VDD - Vth)). The input
    pair's gm/Id falls while the tail pulls its source down, so the factor is bracketed by gm/Id as evaluation
    starts and once the tail node has reached VSS.

    Returns (least factor, greatest factor, gm/Id at the start and at the end in 1/V, the fall in V)."""
    at = sim.as_corner(corner)
    folder = project.folder(folder, RUNS, "hand")
    deck = netlist.Deck("benches/input_stage.sp.j2", netlist.context(sizes=sized))
    found = sim.run(deck, Path(folder) / at.name, at, figures=["gm_over_id", "late_gm_over_id", "intermediate_vth"])
    fall = at.vdd - found["intermediate_vth"]
    early, late = found["gm_over_id"], found["late_gm_over_id"]
    return 1 / (early * fall), 1 / (late * fall), early, late, fall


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
        sized = {name: dict(table) for name, table in sizes.load(project.folder(args.sizes, "design", "sizes.toml")).items()}
        fitted = coefficients()
        if args.monte_carlo:
            for corner in args.corners or ["tt"]:
                clean = estimate(sized, corner, fitted, workers=args.workers)
                values = monte_carlo(sized, corner, range(101, 101 + args.monte_carlo), workers=args.workers)
                sigma = statistics.stdev(values)
                least, greatest, early, late, fall = hand_factor(sized, corner)
                print(f"{corner}: estimate {clean.sigma_mv:.2f} mV, {len(values)} samples {sigma:.2f} mV "
                      f"(mean {statistics.mean(values):.2f} mV), estimate over samples {clean.sigma_mv / sigma:.3f}")
                print(f"{corner}: intermediate factor {clean.shares['intermediate'].factor:.3f} simulated, "
                      f"{least:.3f} to {greatest:.3f} by hand (gm/Id {early:.2f} falling to {late:.2f} /V, "
                      f"fall {fall:.3f} V)")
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

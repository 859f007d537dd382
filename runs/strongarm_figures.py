"""Figures of the StrongARM candidate that the amplifier study does not make: the sense delay with the wiring
allowance, the offset estimate of any sizes file, the offset with the pair at half width and at another data-line
load, the threshold's shift with extra load on DLB alone, the nominal thresholds against one size, and DL's
capacitance by AC.

Usage: PYTHONPATH=. python3 runs/strongarm_figures.py MODE [--samples N] [--corners C ...] [--workers N]
       [--sizes FILE] [--candidate NAME]

MODE is delay, estimate, half, line FF, imbalance, capacitance or sweep KEY VALUE... Mismatch samples take the
study's seeds, 12001 on, and the runs go to build/strongarm_figures. --candidate runs another candidate of the
study the same way.
"""

import argparse
import statistics
import sys

from samsize import options, project, sim
from samsize.model import amplifier, offset

NAME = "strongarm"
EXTRA_FF = (0.0, 0.2, 0.5, 1.0)


def sized_candidate(path, name=NAME):
    amplifier.candidate(name)
    found, table = amplifier.load(path or amplifier.candidate_path(name), name)
    return found, amplifier.design(found, table)


def delay_rows(found, sized, corners, folder, workers):
    modes = [("plain", {}), ("allowance", {"allowed": True}), ("drawn", {"loaded": True})]
    runs = [(mode, at) for mode, _ in modes for at in corners]
    keywords = dict(modes)
    found_runs = sim.parallel([lambda mode=mode, at=at: amplifier.delay(found, sized, at, folder, **keywords[mode])
                               for mode, at in runs], workers)
    delays = {(mode, at): values for (mode, at), values in zip(runs, found_runs)}
    lines = ["| corner | plain (ps) | with the allowance (ps) | allowance over plain | with the drawn cell's wiring "
             "(ps) | kickback, plain (mV) |", "|---|---|---|---|---|---|"]
    for at in corners:
        plain, allowed, drawn = (delays[(mode, at)]["sense_delay_ps"] for mode, _ in modes)
        lines.append(f"| {at} | {plain:.1f} | {allowed:.1f} | {allowed / plain:.2f} | {drawn:.1f} | "
                     f"{delays[('plain', at)]['kickback_mv']:.1f} |")
    return lines


def estimate_rows(found, sized, corners, folder, workers):
    found_estimates = offset.estimates(sized, corners, amplifier.coefficients(workers), folder, workers,
                                       found.amplifier)
    pairs = list(found.pairs)
    lines = ["| corner | " + " | ".join(pair.replace("_", " ") for pair in pairs) + " | estimate (mV) | input share |",
             "|---|" + "---|" * (len(pairs) + 2)]
    for item in found_estimates:
        share = amplifier.input_share({pair: value.referred_mv for pair, value in item.shares.items()})
        lines.append(f"| {item.corner} | " + " | ".join(f"{item.shares[pair].factor:.3f} x "
                                                         f"{item.shares[pair].pair_sigma_mv:.2f}" for pair in pairs)
                     + f" | {item.sigma_mv:.2f} | {share:.2f} |")
    return lines


def sample_rows(found, sized, corners, seeds, folder, workers):
    results = amplifier.variant_samples(sized, corners, seeds, folder, workers, found)
    lines = ["| corner | samples decided | sigma (mV) | mean (mV) | mean lean towards the held value (mV) |",
             "|---|---|---|---|---|"]
    failed = []
    for corner, (decided, failures) in results.items():
        values = [item["offset_mv"] for item in decided]
        if len(values) < 2:
            raise amplifier.StudyError(f"{corner}: {len(values)} samples decided, too few for a sigma")
        lean = statistics.mean((item["offset_low_mv"] - item["offset_high_mv"]) / 2 for item in decided)
        lines.append(f"| {corner} | {len(values)} of {len(seeds)} | {statistics.stdev(values):.2f} | "
                     f"{statistics.mean(values):.2f} | {lean:.2f} |")
        failed += [f"- {corner}, seed {seed}: {reason}" for seed, reason in failures]
    return lines + ([""] + failed if failed else [])


def imbalance_rows(found, sized, corners, folder, workers):
    runs = [(at, extra) for at in corners for extra in EXTRA_FF]
    found_runs = sim.parallel([lambda at=at, extra=extra: amplifier.offset_with(
        sized, at, folder / at / f"dlb_{extra:g}", found, {"DLB": extra} if extra else None) for at, extra in runs],
        workers)
    figures = dict(zip(runs, found_runs))
    lines = ["| corner | " + " | ".join(f"{extra:g} fF on DLB, held low and high (mV)" for extra in EXTRA_FF)
             + " | shift held low (mV/fF) | shift held high (mV/fF) |", "|---|" + "---|" * (len(EXTRA_FF) + 2)]
    for at in corners:
        held = {key: {extra: figures[(at, extra)][f"offset_{key}_mv"] for extra in EXTRA_FF}
                for key in ("low", "high")}
        cells = [f"{held['low'][extra]:.2f}, {held['high'][extra]:.2f}" for extra in EXTRA_FF]
        lines.append(f"| {at} | " + " | ".join(cells) + f" | {amplifier.slope(held['low']):.2f} | "
                     f"{amplifier.slope(held['high']):.2f} |")
    return lines


def sweep_rows(found, sized, key, values, corners, folder, workers):
    if key not in found.keys:
        raise amplifier.StudyError(f"{key} is not a size of the {found.title}")
    variants = {}
    for value in values:
        table = dict(sized[found.name], **{key: value})
        amplifier.check_size("sweep", found, key, value, *amplifier.sizes.kit_limits())
        variants[value] = dict(sized, **{found.name: table})
    runs = [(at, value) for at in corners for value in values]
    found_runs = sim.parallel([lambda at=at, value=value: amplifier.offset_with(
        variants[value], at, folder / key / at / f"{value:g}", found) for at, value in runs], workers)
    figures = dict(zip(runs, found_runs))
    lines = [f"| corner | " + " | ".join(f"{key} {value:g} um, held low and high (mV)" for value in values) + " |",
             "|---|" + "---|" * len(values)]
    for at in corners:
        lines.append(f"| {at} | " + " | ".join(f"{figures[(at, value)]['offset_low_mv']:.2f}, "
                                               f"{figures[(at, value)]['offset_high_mv']:.2f}" for value in values)
                     + " |")
    return lines


def capacitance_rows(found, sized, corners, folder, workers):
    found_runs = sim.parallel([lambda at=at: offset.amplifier_input_ff(sized, at, folder / at, found.amplifier)
                               for at in corners], workers)
    lines = ["| corner | DL of the cell (fF) | with the bench's line (fF) |", "|---|---|---|"]
    for at, value in zip(corners, found_runs):
        lines.append(f"| {at} | {value:.2f} | {value + sized['load']['dataline_ff']:.2f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="runs/strongarm_figures.py", description=__doc__.splitlines()[0])
    parser.add_argument("mode", choices=["delay", "estimate", "half", "line", "imbalance", "capacitance", "sweep"])
    parser.add_argument("values", nargs="*", help="with line, the load on each data line in fF; with sweep, the "
                        "size's key and its values in um")
    parser.add_argument("--samples", type=options.count, default=40)
    parser.add_argument("--corners", nargs="+")
    parser.add_argument("--workers", type=options.count)
    parser.add_argument("--sizes", help="candidate sizes file (default: the candidate's in design/candidates)")
    parser.add_argument("--candidate", default=NAME, help=f"candidate of the study (default: {NAME})")
    args = parser.parse_args(argv)
    if args.mode == "line" and len(args.values) != 1:
        parser.error("line takes one load in fF")
    if args.mode == "sweep" and len(args.values) < 2:
        parser.error("sweep takes a size's key and one value or more")
    if args.mode not in ("line", "sweep") and args.values:
        parser.error(f"{args.mode} takes no values")
    try:
        numbers = [float(value) for value in args.values[1 if args.mode == "sweep" else 0:]]
    except ValueError:
        parser.error(f"{' '.join(args.values)}: not numbers")

    try:
        found, sized = sized_candidate(args.sizes, args.candidate)
        corners = [sim.as_corner(corner).name for corner in (args.corners or sim.load_corners())]
        folder = project.path("build", "strongarm_figures", *([] if args.candidate == NAME else [args.candidate]),
                              args.mode)
        seeds = range(amplifier.FIRST_SEED, amplifier.FIRST_SEED + args.samples)
        if args.mode == "delay":
            lines = delay_rows(found, sized, corners, folder, args.workers)
        elif args.mode == "estimate":
            lines = estimate_rows(found, sized, corners, folder, args.workers)
        elif args.mode == "half":
            lines = sample_rows(found, amplifier.halved(sized, found), corners, seeds, folder, args.workers)
        elif args.mode == "line":
            lines = sample_rows(found, amplifier.line_load(sized, numbers[0]), corners, seeds,
                                folder / f"{numbers[0]:g}", args.workers)
        elif args.mode == "sweep":
            lines = sweep_rows(found, sized, args.values[0], numbers, corners, folder, args.workers)
        elif args.mode == "imbalance":
            lines = imbalance_rows(found, sized, corners, folder, args.workers)
        else:
            lines = capacitance_rows(found, sized, corners, folder, args.workers)
    except amplifier.ERRORS as error:
        print(f"strongarm_figures: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

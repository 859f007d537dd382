"""Swing against offset on the slice: the data-line differential at SAE against t_sae at each corner, and the
amplifier's in-situ threshold for mismatch samples beside the offset bench's threshold of the same samples."""

import argparse
import math
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from samsize import measure, netlist, options, parametric, project, sim, sizes
from samsize.model import amplifier, offset

RUNS = Path("build") / "model" / "swing_offset"
FIRST_SEED = 22001
# a sample that reads both ways at the floor has no resolved threshold, so more seeds are run than the comparison
# needs
SAMPLES = 48
LEAST_RESOLVED = 40
SAMPLE_CORNER = "fs_hot"

# t_sae in ps: the sweep, the search's floor and its limit
SWEEP_PS = (30, 40, 50, 60, 70, 80, 100, 120, 140, 160, 180, 200, 240)
FLOOR_PS = 30
LIMIT_PS = 400
# the search's first window reaches the t_sae at which the nominal slice gives this differential both ways
REACH_MV = 25.0
# transient step limit, kept off the 1 ps grid of the input edges as in the read bench
STEP = "4.97p"

SIGMA_TOLERANCE = 0.15
MEAN_LIMIT_MV = 2.0
SIGMA_TIMES = 5
OFFSET_LIMIT_MV = 10.0

FIXED = " mm_ok=0"
CELLS = ("bitcell", "precharge", "column_mux", "write_driver")


class SwingOffsetError(RuntimeError):
    pass


def fixed(text):
    """A cell's netlist with the kit's mismatch switched off on every transistor."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X") and len(words) > 5 and words[5] in sizes.MODELS.values():
            line += FIXED
        lines.append(line)
    return "\n".join(lines) + "\n"


def waveforms(cycles, sized, hold_column=False):
    """The slice inputs with t_sae as the deck's parameter, and DIN at the opposite of the read's data for the whole
    run, which the write before the read takes up, so that one deck serves both reads."""
    waves = parametric.waveforms(cycles, sized, hold_column)
    waves["din"] = "0p {vdd*(1-read_one)} 1p {vdd*(1-read_one)}"
    return waves


def render(sized, folder, found, sweep=None, floor_ps=FLOOR_PS, reach_ps=None, limit_ps=LIMIT_PS, step=STEP):
    """The slice's cells with the candidate as its amplifier and every other cell without mismatch, and the bench on
    them: a sweep over the given t_sae, or a search in the window from floor_ps to reach_ps."""
    if sweep is None and not (reach_ps is not None and floor_ps < reach_ps <= limit_ps):
        raise SwingOffsetError(f"the search window {floor_ps} to {reach_ps} ps does not fit below {limit_ps} ps")
    folder = Path(folder)
    cells = folder / "cells"
    values = netlist.context(sized)
    netlist.write_cells(values, cells, ["slice", *CELLS])
    for name in CELLS:
        path = cells / f"{name}.spice"
        path.write_text(fixed(path.read_text()))
    offset.write_cell(sized, folder, found.amplifier)
    context = netlist.context(sized, waveforms=waveforms, t_sae=parametric.T_SAE, step=step,
                              sweep=list(sweep) if sweep is not None else None, floor_ps=floor_ps,
                              reach_ps=reach_ps, limit_ps=limit_ps, resolution_mv=measure.SWING_RESOLUTION_MV)
    t_sae = float(sized["timing"]["t_sae_ps"])
    deck = netlist.Deck("benches/swing_offset.sp.j2", context, cells, ((parametric.T_SAE, t_sae),))
    try:
        deck.text(deck.run())
    except netlist.RenderError as error:
        raise SwingOffsetError(str(error)) from None
    return deck


# the differential against t_sae

def sweep_run(sized, found, corner, folder, times=SWEEP_PS):
    """{read: [Trial]} of the nominal slice over the t_sae of the sweep."""
    at = sim.as_corner(corner)
    base = Path(folder) / at.name
    deck = render(sized, base / "deck", found, sweep=times)
    run = base / "run"
    sim.run(deck, run, at)
    try:
        return measure.swing_sweep(run, attached_ok=True)[1]
    except measure.MeasureError as error:
        raise SwingOffsetError(f"{error} (run folder {run})") from None


def least_diff(trials):
    """[(t_sae, the lesser of both reads' differentials, both reads isolated)] of a sweep."""
    zero, one = trials[0], trials[1]
    if [trial.t_sae_ps for trial in zero] != [trial.t_sae_ps for trial in one]:
        raise SwingOffsetError("the reads of 0 and 1 were swept over different t_sae")
    return [(first.t_sae_ps, min(first.diff_mv, second.diff_mv), bool(first.isolated and second.isolated))
            for first, second in zip(zero, one)]


def reach_ps(trials, target_mv=REACH_MV):
    """The least swept t_sae at which both reads get target_mv at SAE and read correctly."""
    zero, one = trials[0], trials[1]
    for (time, least, _), first, second in zip(least_diff(trials), zero, one):
        if least >= target_mv and first.after_v < 0.5 and second.after_v > 0.5:
            return time
    raise SwingOffsetError(f"no swept t_sae gives {target_mv:g} mV both ways with both reads right")


# mismatch samples

def search_run(sized, found, corner, folder, seed, reach, step=STEP):
    """The in-situ figures of one mismatch sample, or the reason it has none."""
    at = sim.as_corner(corner)
    base = Path(folder) / f"sample_{seed}"
    try:
        deck = render(sized, base / "deck", found, reach_ps=reach, step=step)
        run = base / "run"
        sim.run(deck, run, at, mismatch=True, seed=seed)
        return measure.swing_folder(run, attached_ok=True)
    except (sim.SimError, measure.MeasureError) as error:
        return str(error)


def bench_run(sized, found, corner, folder, seed):
    """The offset bench's figures of the same sample, or the reason it has none."""
    try:
        return offset.offset_figures(sized, sim.as_corner(corner), Path(folder) / f"sample_{seed}", seed=seed,
                                     amplifier=found.amplifier)
    except (offset.OffsetError, sim.SimError) as error:
        return str(error)


def bench_both_ways(figures):
    """The offset bench's threshold in the form of the in-situ one: the held-low threshold when the read of 1 binds
    (it needs more than the read of 0), the held-high one otherwise."""
    low = amplifier.number("offset held low", figures.get("offset_low_mv"))
    high = amplifier.number("offset held high", figures.get("offset_high_mv"))
    return low if low >= -high else high


@dataclass
class Sample:
    seed: int
    insitu: dict | str
    bench: dict | str

    @property
    def decided(self):
        return isinstance(self.insitu, dict) and isinstance(self.bench, dict)

    @property
    def resolved(self):
        return self.decided and self.insitu["resolved"] == 1


def sigma(values, name):
    values = [amplifier.number(name, value) for value in values]
    if len(values) < 2:
        raise SwingOffsetError(f"{name}: {len(values)} samples, too few for a sigma")
    return statistics.stdev(values)


def sigma_agrees(insitu_mv, bench_mv):
    """The in-situ sigma within 15 % of the offset bench's."""
    insitu = amplifier.number("in-situ sigma", insitu_mv)
    bench = amplifier.number("offset bench sigma", bench_mv)
    if bench <= 0 or insitu < 0:
        raise SwingOffsetError(f"sigmas of {insitu:g} and {bench:g} mV cannot be compared")
    return abs(insitu / bench - 1) <= SIGMA_TOLERANCE + 1e-9


def mean_met(mean_mv):
    """The in-situ nominal offset within 2 mV."""
    return abs(amplifier.number("in-situ mean", mean_mv)) <= MEAN_LIMIT_MV


def least_at(curves, t_sae):
    """The corner with the least differential at t_sae, and that differential, from {corner: [(t_sae, mV)]}."""
    found = {}
    for corner, points in curves.items():
        match = [least for time, least, _ in points if abs(time - t_sae) < 1e-6]
        if not match:
            raise SwingOffsetError(f"the sweep at {corner} has no point at {t_sae:g} ps")
        found[corner] = match[0]
    try:
        value, corner = measure.worst("differential at SAE", found, "min")
    except measure.MeasureError as error:
        raise SwingOffsetError(str(error)) from None
    return corner, value


@dataclass
class Result:
    candidate: str
    corners: list
    curves: dict
    reach: float
    samples: list
    seeds: range
    t_sae: float

    @property
    def decided(self):
        return [sample for sample in self.samples if sample.decided]

    @property
    def resolved(self):
        return [sample for sample in self.samples if sample.resolved]

    @property
    def insitu(self):
        return [sample.insitu["insitu_offset_mv"] for sample in self.resolved]

    @property
    def bench(self):
        return [bench_both_ways(sample.bench) for sample in self.resolved]

    @property
    def bench_mean(self):
        return [sample.bench["offset_mv"] for sample in self.resolved]


def study(name, samples=SAMPLES, corners=None, folder=None, workers=None, sizes_path=None, design_path=None,
          sample_corner=SAMPLE_CORNER):
    """The sweep at every corner, then the samples at the sample corner on both benches."""
    found, table = amplifier.load(sizes_path or amplifier.candidate_path(name), name)
    sized = amplifier.design(found, table, design_path)
    corners = [sim.as_corner(corner) for corner in (corners or sim.load_corners().values())]
    if sample_corner not in [at.name for at in corners]:
        corners.append(sim.as_corner(sample_corner))
    base = project.folder(folder, RUNS) / name

    swept = sim.parallel([lambda at=at: sweep_run(sized, found, at, base / "sweep") for at in corners], workers)
    trials = dict(zip([at.name for at in corners], swept))
    curves = {corner: least_diff(found_trials) for corner, found_trials in trials.items()}
    reach = reach_ps(trials[sample_corner])

    seeds = range(FIRST_SEED, FIRST_SEED + samples)
    jobs = [lambda seed=seed: search_run(sized, found, sample_corner, base / "search" / sample_corner, seed, reach)
            for seed in seeds]
    jobs += [lambda seed=seed: bench_run(sized, found, sample_corner, base / "offset" / sample_corner, seed)
             for seed in seeds]
    results = sim.parallel(jobs, workers)
    found_samples = [Sample(seed, insitu, bench)
                     for seed, insitu, bench in zip(seeds, results[:samples], results[samples:])]
    return Result(name, [at.name for at in corners], curves, reach, found_samples, seeds,
                  float(sized["timing"]["t_sae_ps"]))


# report

def plot(result, path, sigma_mv):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    ringed = False
    for corner, points in result.curves.items():
        line, = axes.plot([time for time, _, _ in points], [least for _, least, _ in points], marker="o",
                          markersize=3, linewidth=1, label=corner)
        attached = [(time, least) for time, least, isolated in points if not isolated]
        if attached:
            ringed = True
            axes.plot(*zip(*attached), linestyle="none", marker="o", markersize=6, markerfacecolor="none",
                      color=line.get_color())
    axes.axhline(SIGMA_TIMES * sigma_mv, color="black", linestyle="--",
                 label=f"{SIGMA_TIMES} x offset sigma at {SAMPLE_CORNER} ({SIGMA_TIMES * sigma_mv:.1f} mV)")
    axes.axhline(SIGMA_TIMES * OFFSET_LIMIT_MV, color="grey", linestyle=":",
                 label=f"{SIGMA_TIMES} x the {OFFSET_LIMIT_MV:g} mV sigma limit")
    axes.axvline(result.t_sae, color="grey", linewidth=0.8)
    axes.set_xlabel("t_sae (ps)")
    axes.set_ylabel("differential at SAE, lesser of both reads (mV)")
    if ringed:
        axes.set_title("ringed: mux leg still on when SAE reaches half", fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def attached(result):
    """Trials of the samples whose mux leg was still on when SAE reached half, and all trials."""
    decided = [sample.insitu for sample in result.samples if isinstance(sample.insitu, dict)]
    return sum(int(figures["attached"]) for figures in decided), sum(int(figures["trials"]) for figures in decided)


def report(result, plot_path=None):
    verdict = lambda met: "met" if met else "missed"
    decided = result.decided
    insitu_sigma, bench_sigma = sigma(result.insitu, "in-situ threshold"), sigma(result.bench, "offset bench")
    mean_sigma = sigma(result.bench_mean, "offset bench mean")
    insitu_mean = statistics.mean(result.insitu)
    if plot_path is not None:
        plot(result, plot_path, mean_sigma)

    lines = ["| t_sae (ps) | " + " | ".join(result.curves) + " |", "|---|" + "---|" * len(result.curves)]
    times = [time for time, _, _ in next(iter(result.curves.values()))]
    for index, time in enumerate(times):
        cells = [f"{points[index][1]:.1f}" + ("" if points[index][2] else " (leg on)")
                 for points in result.curves.values()]
        lines.append(f"| {time:g} | " + " | ".join(cells) + " |")
    if result.t_sae in times:
        corner, least = least_at(result.curves, result.t_sae)
        lines += ["", f"Least differential at the design's t_sae of {result.t_sae:g} ps: {least:.1f} mV ({corner})."]

    on, trials = attached(result)
    differences = [insitu - bench for insitu, bench in zip(result.insitu, result.bench)]
    lines += ["", "| figure | value | limit | status |", "|---|---|---|---|",
              f"| samples decided on both benches | {len(decided)} of {len(result.samples)} | all | "
              f"{verdict(len(decided) == len(result.samples))} |",
              f"| samples with an in-situ threshold, compared below | {len(result.resolved)} | at least "
              f"{LEAST_RESOLVED} | {verdict(len(result.resolved) >= LEAST_RESOLVED)} |",
              f"| search trials with the mux leg on when SAE reaches half | {on} of {trials} | none | "
              f"{verdict(on == 0)} |",
              f"| in-situ sigma | {insitu_sigma:.2f} mV | | |",
              f"| offset bench sigma, threshold of the binding read | {bench_sigma:.2f} mV | | |",
              f"| in-situ over offset bench | {insitu_sigma / bench_sigma:.3f} | within 15 % | "
              f"{verdict(sigma_agrees(insitu_sigma, bench_sigma))} |",
              f"| in-situ mean (in-situ nominal offset) | {insitu_mean:.2f} mV | within 2 mV | "
              f"{verdict(mean_met(insitu_mean))} |",
              f"| offset bench mean and sigma of the mean of both thresholds | "
              f"{statistics.mean(result.bench_mean):.2f} and {mean_sigma:.2f} mV | | |",
              f"| in-situ less offset bench, mean and sigma | {statistics.mean(differences):.2f} and "
              f"{statistics.stdev(differences):.2f} mV | | |",
              f"| search window at {SAMPLE_CORNER} | {FLOOR_PS} to {result.reach:g} ps | | |"]
    lines += ["", "| seed | in-situ (mV) | read of 0 needs (mV) | read of 1 needs (mV) | trials, leg on | offset "
              "bench, held low and high (mV) | offset bench, binding read (mV) |", "|---|---|---|---|---|---|---|"]
    for sample in result.samples:
        if not sample.decided:
            continue
        insitu, bench = sample.insitu, sample.bench
        needs = [f"{insitu[f'needed_{read}_mv']:.2f}" + (" or less" if insitu[f"floor_{read}"] else "")
                 for read in measure.READS]
        threshold = f"{insitu['insitu_offset_mv']:.2f}" if sample.resolved else "not resolved"
        lines.append(f"| {sample.seed} | {threshold} | {needs[0]} | {needs[1]} | "
                     f"{insitu['trials']:.0f}, {insitu['attached']:.0f} | {bench['offset_low_mv']:.2f}, "
                     f"{bench['offset_high_mv']:.2f} | {bench_both_ways(bench):.2f} |")
    failed = [f"seed {sample.seed}: " + "; ".join(reason for reason in (sample.insitu, sample.bench)
                                                 if isinstance(reason, str))
              for sample in result.samples if not sample.decided]
    if failed:
        lines += ["", "Samples without a figure:", ""] + [f"- {line}" for line in failed]
    return "\n".join(lines + [""])


def met(result):
    insitu_sigma, bench_sigma = sigma(result.insitu, "in-situ threshold"), sigma(result.bench, "offset bench")
    return (len(result.decided) == len(result.samples) and len(result.resolved) >= LEAST_RESOLVED
            and attached(result)[0] == 0 and sigma_agrees(insitu_sigma, bench_sigma)
            and mean_met(statistics.mean(result.insitu)))


ERRORS = (SwingOffsetError, amplifier.StudyError, offset.OffsetError, sim.SimError, sizes.SizesError,
          project.ProjectError, measure.MeasureError, netlist.RenderError, parametric.ParametricError, OSError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m samsize.model.swing_offset",
                                     description="Swing against offset on the slice with a candidate amplifier.")
    parser.add_argument("--root", help=options.ROOT)
    parser.add_argument("--candidate", default="strongarm", help="candidate of design/candidates (default: strongarm)")
    parser.add_argument("--sizes", help="the candidate's sizes file (default: design/candidates/CANDIDATE.toml)")
    parser.add_argument("--samples", type=amplifier.sample_count, default=SAMPLES,
                        help=f"mismatch samples at {SAMPLE_CORNER}, seeds {FIRST_SEED} on (default: {SAMPLES})")
    parser.add_argument("--corners", nargs="+", help="corners of the sweep (default: every corner)")
    parser.add_argument("--workers", type=options.count, help="ngspice processes at once (default: the cores this "
                        "process may use)")
    parser.add_argument("--folder", help=f"run folder (default: {RUNS} of the project)")
    parser.add_argument("--plot", help="PNG of the differential against t_sae")
    args = parser.parse_args(argv)
    try:
        project.use(args.root)
        result = study(args.candidate, args.samples, args.corners, args.folder, args.workers, args.sizes)
        print(report(result, args.plot), flush=True)
        return 0 if met(result) else 1
    except ERRORS as error:
        print(f"samsize: swing_offset: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())

"""Search of one sense-amplifier candidate's sizes against the study's targets at its slowest and its worst offset
corner, with Optuna's TPE sampler on a fixed seed.

Usage: PYTHONPATH=. python3 runs/amplifier_search.py CANDIDATE [TRIALS] [SEED] [SIGMA_TARGET_MV]
       PYTHONPATH=. python3 runs/amplifier_search.py --confirm CANDIDATE SEED TRIAL...

Each trial runs the sense-delay bench plain and with the drawn cell's wiring at ss_hot, and the offset estimate at
fs_hot. The cost adds the natural logarithm of each figure's excess over its target (loaded delay, estimated sigma,
input share, nominal offset), so a trial that meets every target costs 0. The sigma target defaults to the study's,
and a lower one leaves room for the estimate, which reads about 10 % under a whole-amplifier Monte Carlo. The first
trial is the candidate's sizes file. The trials go to
build/amplifier_search/CANDIDATE/seed_SEED/trials.jsonl and the best one is printed as a sizes section.

With --confirm, the named trials of a search get a whole-amplifier Monte Carlo of 40 samples at fs_hot on seeds
12501 to 12540, which the study's own samples (12001 on) never reach below 500 samples.
"""

import json
import math
import statistics
import sys

import optuna

from samsize import project, sim
from samsize.model import amplifier, offset

DELAY_CORNER = "ss_hot"
OFFSET_CORNER = "fs_hot"
WORKERS = 5
NOMINAL_TARGET_MV = 2.0
LENGTHS = [0.13, 0.18, 0.26]
LONG = [0.13, 0.18, 0.26, 0.35, 0.50]

# searched sizes: (least, greatest, grid in um) or a list of lengths
SPACE = {
    "strongarm": {
        "input_w": (4.0, 20.0, 0.02), "input_l": LENGTHS, "tail_w": (0.5, 8.0, 0.01),
        "latch_nmos_w": (1.0, 10.0, 0.01), "latch_nmos_l": LONG, "latch_pmos_w": (0.5, 6.0, 0.01),
        "latch_pmos_l": LENGTHS, "reset_w": (0.3, 1.0, 0.01), "inverter_nmos_w": (0.3, 2.0, 0.01),
        "inverter_pmos_w": (0.6, 4.0, 0.01), "driver_nmos_w": (0.5, 4.0, 0.01), "driver_pmos_w": (1.0, 6.0, 0.01),
        "neutral_pmos_w": (0.15, 4.0, 0.01),
    },
    "double_tail": {
        "input_w": (4.0, 20.0, 0.02), "input_l": LENGTHS, "tail_w": (0.4, 4.0, 0.01),
        "reset_w": (0.3, 1.0, 0.01), "intermediate_w": (0.5, 4.0, 0.01), "intermediate_l": LENGTHS,
        "latch_nmos_w": (0.5, 6.0, 0.01), "latch_nmos_l": LENGTHS, "latch_pmos_w": (1.0, 8.0, 0.01),
        "latch_pmos_l": LENGTHS, "latch_tail_w": (2.0, 10.0, 0.01), "enable_nmos_w": (0.3, 2.0, 0.01),
        "enable_pmos_w": (0.6, 4.0, 0.01), "inverter_nmos_w": (0.3, 2.0, 0.01),
        "inverter_pmos_w": (0.6, 4.0, 0.01), "driver_nmos_w": (0.5, 4.0, 0.01), "driver_pmos_w": (1.0, 6.0, 0.01),
    },
}


def excess(value, target):
    return max(0.0, math.log(value / target))


def figures(found, sized, folder):
    """Loaded and plain delay at the delay corner, and the offset estimate at the offset corner; None for a run
    without a result."""
    fitted = offset.coefficients()
    pairs = [None, *found.pairs]

    def delay(loaded):
        try:
            return amplifier.delay(found, sized, DELAY_CORNER, folder / "delay", loaded)["sense_delay_ps"]
        except (amplifier.StudyError, sim.SimError):
            return None

    def shifted(pair):
        try:
            return offset.offset_mv(sized, OFFSET_CORNER, folder / "offset" / (pair or "nominal"), pair,
                                    offset.SHIFT_V if pair else 0.0, amplifier=found.amplifier)
        except (offset.OffsetError, sim.SimError):
            return None

    jobs = [lambda: delay(False), lambda: delay(True), *(lambda pair=pair: shifted(pair) for pair in pairs)]
    plain, loaded, *found_offsets = sim.parallel(jobs, WORKERS)
    result = {"plain_ps": plain, "loaded_ps": loaded}
    if None in found_offsets:
        return result
    nominal, *moved = found_offsets
    referred = {pair: abs(value - nominal) / (offset.SHIFT_V * 1e3) * offset.pair_sigma_mv(sized, pair, fitted,
                                                                                          found.amplifier)
                for pair, value in zip(found.pairs, moved)}
    result.update(nominal_mv=nominal, sigma_mv=math.sqrt(sum(value ** 2 for value in referred.values())),
                  share=amplifier.input_share(referred))
    return result


def cost(result, sigma_target_mv):
    if result.get("loaded_ps") is None or result.get("sigma_mv") is None:
        return 10.0
    return (excess(result["loaded_ps"], amplifier.DELAY_TARGET_PS) + excess(result["sigma_mv"], sigma_target_mv)
            + excess(amplifier.SHARE_TARGET, max(result["share"], 1e-3))
            + excess(max(abs(result["nominal_mv"]), NOMINAL_TARGET_MV), NOMINAL_TARGET_MV))


CONFIRM_SEEDS = range(12501, 12541)


def confirm(name, seed, trials):
    found = amplifier.candidate(name)
    folder = project.path("build", "amplifier_search", name, f"seed_{seed}")
    rows = {row["trial"]: row for row in map(json.loads, (folder / "trials.jsonl").read_text().splitlines())}
    for number in trials:
        row = rows[number]
        sized = amplifier.design(found, row["sizes"])
        values = offset.monte_carlo(sized, OFFSET_CORNER, CONFIRM_SEEDS, folder / "confirm" / f"trial_{number}",
                                    WORKERS, found.amplifier)
        print(f"trial {number}: {len(values)} samples at {OFFSET_CORNER}, sigma {statistics.stdev(values):.2f} mV, "
              f"mean {statistics.mean(values):.2f} mV; estimate {row['sigma_mv']:.2f} mV, input share "
              f"{row['share']:.2f}, loaded delay at {DELAY_CORNER} {row['loaded_ps']:.1f} ps", flush=True)


def main(argv):
    if argv[0] == "--confirm":
        confirm(argv[1], int(argv[2]), [int(word) for word in argv[3:]])
        return
    name = argv[0]
    trials = int(argv[1]) if len(argv) > 1 else 60
    seed = int(argv[2]) if len(argv) > 2 else 15
    sigma_target_mv = float(argv[3]) if len(argv) > 3 else amplifier.SIGMA_TARGET_MV
    found, table = amplifier.load(amplifier.candidate_path(name), name)
    folder = project.path("build", "amplifier_search", name, f"seed_{seed}")
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "trials.jsonl"
    log.write_text("")

    def objective(trial):
        sizes = dict(table)
        for key, choice in SPACE[name].items():
            if isinstance(choice, tuple):
                least, greatest, grid = choice
                steps = trial.suggest_int(key, round(least / grid), round(greatest / grid))
                sizes[key] = round(steps * grid, 4)
            else:
                sizes[key] = trial.suggest_categorical(key, choice)
        sized = amplifier.design(found, sizes)
        result = figures(found, sized, folder / f"trial_{trial.number}")
        value = cost(result, sigma_target_mv)
        with log.open("a") as stream:
            stream.write(json.dumps({"trial": trial.number, "cost": value, **result, "sizes": sizes}) + "\n")
        print(f"trial {trial.number}: cost {value:.3f} {json.dumps(result)}", flush=True)
        return value

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(sampler=optuna.samplers.TPESampler(seed=seed))
    study.enqueue_trial({key: (round(table[key] / choice[2]) if isinstance(choice, tuple) else table[key])
                         for key, choice in SPACE[name].items()})
    study.optimize(objective, n_trials=trials)
    best = json.loads(log.read_text().splitlines()[study.best_trial.number])
    print(f"best trial {best['trial']}, cost {best['cost']:.3f}")
    print(f"[{name}]")
    for key, value in best["sizes"].items():
        print(f"{key} = {value:.2f}")


if __name__ == "__main__":
    main(sys.argv[1:])

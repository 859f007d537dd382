"""Search of the StrongARM candidate's sizes on the project's offset and sense-delay benches, with Optuna's TPE
sampler on a fixed seed.

Usage: PYTHONPATH=. python3 runs/strongarm_search.py TRIALS SEED START.toml [START.toml ...]
           [--goals PLAIN_PS ALLOWANCE_PS SIGMA_14_MV SHARE]

Each trial runs the sense delay at ss_hot plain and with the wiring allowance, and at fs_hot the nominal offset
and the latch pairs' shifts, once at the bench's data-line load and once at 14 fF per line. The input pair is
referred with a factor of 1, which every estimate so far has given. The cost adds the natural logarithm of each
figure's excess over its goal: 172 ps plain, 192 ps with the allowance, an estimated sigma of 7.9 mV at 14 fF, an
input share of 0.70 at the bench's load (counted twice) and both nominal thresholds within 0.8 mV (counted half).
The goals lie inside the study's targets, because the estimate leaves out the smaller pairs. --goals sets the
first four, and a share of 0 leaves the share out. The start files are tried first, and the trials go to
build/strongarm_search/seed_SEED/trials.jsonl (seed_SEED_goals with other goals).
"""

import argparse
import json
import math
import sys

import optuna

from samsize import project, sim
from samsize.model import amplifier, offset

NAME = "strongarm"
DELAY_CORNER = "ss_hot"
OFFSET_CORNER = "fs_hot"
HEAVY_LINE_FF = 14.0
WORKERS = 3
PAIRS = ["latch_nmos", "latch_pmos"]

# searched sizes: (least, greatest, grid in um) or a list of lengths
SPACE = {
    "input_w": (8.0, 14.0, 0.02), "tail_w": (3.0, 10.0, 0.01), "latch_nmos_w": (2.0, 8.0, 0.01),
    "latch_nmos_l": [0.13, 0.15, 0.18, 0.20], "latch_pmos_w": (0.5, 3.0, 0.01), "latch_pmos_l": [0.13, 0.18, 0.26],
    "reset_w": (0.3, 1.5, 0.01), "inverter_nmos_w": (0.3, 2.5, 0.01), "inverter_pmos_w": (0.6, 5.0, 0.01),
    "driver_nmos_w": (0.5, 6.0, 0.01), "driver_pmos_w": (1.0, 6.0, 0.01), "neutral_pmos_w": (0.15, 5.0, 0.01),
}


def excess(value, goal):
    return max(0.0, math.log(value / goal))


def estimate(found, sized, fitted, nominal, moved):
    """(sigma in mV, input share) from the nominal run and the latch pairs' shifted runs."""
    referred = {"input": offset.pair_sigma_mv(sized, "input", fitted, found.amplifier)}
    referred.update({pair: abs(figures["offset_mv"] - nominal["offset_mv"]) / (offset.SHIFT_V * 1e3)
                     * offset.pair_sigma_mv(sized, pair, fitted, found.amplifier)
                     for pair, figures in zip(PAIRS, moved)})
    sigma = math.sqrt(sum(value ** 2 for value in referred.values()))
    return sigma, referred["input"] ** 2 / sigma ** 2


def figures(found, sized, fitted, folder):
    heavy = amplifier.line_load(sized, HEAVY_LINE_FF)

    def delay(allowed):
        try:
            return amplifier.delay(found, sized, DELAY_CORNER, folder, allowed=allowed)["sense_delay_ps"]
        except (amplifier.StudyError, sim.SimError):
            return None

    def shifted(table, pair, where):
        try:
            return offset.offset_figures(table, OFFSET_CORNER, folder / where, pair, offset.SHIFT_V if pair else 0.0,
                                         amplifier=found.amplifier)
        except (offset.OffsetError, sim.SimError):
            return None

    jobs = [lambda: delay(False), lambda: delay(True)]
    jobs += [lambda pair=pair: shifted(sized, pair, f"fs_{pair}") for pair in [None, *PAIRS]]
    jobs += [lambda pair=pair: shifted(heavy, pair, f"fs14_{pair}") for pair in [None, *PAIRS]]
    plain, allowed, nominal, *rest = sim.parallel(jobs, WORKERS)
    moved, heavy_nominal, heavy_moved = rest[:2], rest[2], rest[3:]
    result = {"plain": plain, "allow": allowed}
    if None in (plain, allowed, nominal, heavy_nominal) or None in moved or None in heavy_moved:
        return result
    sigma, share = estimate(found, sized, fitted, nominal, moved)
    heavy_sigma, heavy_share = estimate(found, sized, fitted, heavy_nominal, heavy_moved)
    result.update(sigma=sigma, share=share, sigma14=heavy_sigma, share14=heavy_share,
                  fs=[nominal["offset_low_mv"], nominal["offset_high_mv"]],
                  fs14=[heavy_nominal["offset_low_mv"], heavy_nominal["offset_high_mv"]])
    return result


GOALS = (172.0, 192.0, 7.9, 0.70)


def cost(result, goals=GOALS):
    if "sigma" not in result:
        return 10.0
    plain, allowed, sigma, share = goals
    lean = max(abs(value) for value in result["fs"] + result["fs14"])
    value = (excess(result["plain"], plain) + excess(result["allow"], allowed) + excess(result["sigma14"], sigma)
             + 0.5 * excess(max(lean, 0.8), 0.8))
    return value + (2 * excess(share, result["share"]) if share > 0 else 0.0)


def main(argv):
    parser = argparse.ArgumentParser(prog="runs/strongarm_search.py")
    parser.add_argument("trials", type=int)
    parser.add_argument("seed", type=int)
    parser.add_argument("starts", nargs="+")
    parser.add_argument("--goals", type=float, nargs=4, default=GOALS)
    args = parser.parse_args(argv)
    trials, seed, starts, goals = args.trials, args.seed, args.starts, tuple(args.goals)
    found, table = amplifier.load(starts[0], NAME)
    fitted = amplifier.coefficients(WORKERS)
    folder = project.path("build", "strongarm_search", f"seed_{seed}" + ("_goals" if goals != GOALS else ""))
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "trials.jsonl"
    log.write_text("")

    def objective(trial):
        sizes = dict(table)
        for key, choice in SPACE.items():
            if isinstance(choice, tuple):
                least, greatest, grid = choice
                sizes[key] = round(trial.suggest_int(key, round(least / grid), round(greatest / grid)) * grid, 4)
            else:
                sizes[key] = trial.suggest_categorical(key, choice)
        result = figures(found, amplifier.design(found, sizes), fitted, folder / f"t{trial.number}")
        value = cost(result, goals)
        with log.open("a") as stream:
            stream.write(json.dumps({"trial": trial.number, **result, "cost": value, "sizes": sizes}) + "\n")
        print(f"trial {trial.number}: cost {value:.3f} {json.dumps(result)}", flush=True)
        return value

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(sampler=optuna.samplers.TPESampler(seed=seed))
    for path in starts:
        _, start = amplifier.load(path, NAME)
        study.enqueue_trial({key: (round(start[key] / choice[2]) if isinstance(choice, tuple) else start[key])
                             for key, choice in SPACE.items()})
    study.optimize(objective, n_trials=trials)


if __name__ == "__main__":
    main(sys.argv[1:])

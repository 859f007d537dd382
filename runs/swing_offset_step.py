"""In-situ thresholds of some samples of the swing-against-offset study with another transient step limit, beside
the study's own step, at fs_hot in the study's window.

    PYTHONPATH=. python3 runs/swing_offset_step.py 1.97p 22002 22006 22009 22038
"""

import sys
from pathlib import Path

from samsize import project, sim
from samsize.model import amplifier, swing_offset

FOLDER = Path("build") / "model" / "swing_offset_step"
REACH_PS = 140


def main(step, seeds):
    project.use()
    found, table = amplifier.load(amplifier.candidate_path("strongarm"), "strongarm")
    sized = amplifier.design(found, table)
    runs = [(seed, own) for seed in seeds for own in (step, swing_offset.STEP)]
    results = sim.parallel([lambda seed=seed, own=own: swing_offset.search_run(
        sized, found, swing_offset.SAMPLE_CORNER, project.path(FOLDER, own), seed, REACH_PS, own)
        for seed, own in runs], 1)
    print(f"| seed | in-situ with {step} (mV) | in-situ with {swing_offset.STEP} (mV) | difference (mV) |")
    print("|---|---|---|---|")
    found_results = dict(zip(runs, results))
    for seed in seeds:
        other, own = found_results[(seed, step)], found_results[(seed, swing_offset.STEP)]
        if isinstance(other, str) or isinstance(own, str) or not (other["resolved"] and own["resolved"]):
            print(f"| {seed} | {other} | {own} | |")
            continue
        first, second = other["insitu_offset_mv"], own["insitu_offset_mv"]
        print(f"| {seed} | {first:.3f} | {second:.3f} | {first - second:.3f} |")


if __name__ == "__main__":
    main(sys.argv[1], [int(seed) for seed in sys.argv[2:]])

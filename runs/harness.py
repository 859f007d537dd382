"""Time 50 candidates of one bench at one corner: one ngspice process each, against one model load for all.

Usage: python3 runs/harness.py BENCH PARAMETER LEAST GREATEST FIGURE [CORNER], BENCH being read_current or swing
"""

import os
import sys
import time
from pathlib import Path

from samsize import project, sim
from samsize.model import current, swing

CANDIDATES = 50


def deck_of(bench):
    if bench == "read_current":
        return current.render(current.design_bitcell(), False)
    if bench == "swing":
        return swing.render_bench(project.path("build", "model", "start.toml"),
                                  project.path("build", "harness_benchmark", "swing"))
    raise SystemExit(f"no bench {bench!r}; benches are read_current and swing")


def main(argv):
    bench, name, least, greatest, figure = argv[:5]
    corner = argv[5] if len(argv) > 5 else "tt"
    deck = deck_of(bench)
    least, greatest = float(least), float(greatest)
    values = [least + (greatest - least) * index / (CANDIDATES - 1) for index in range(CANDIDATES)]
    root = project.path("build", "harness_benchmark", bench)

    # one candidate per process loads the models each time
    start = time.perf_counter()
    single = []
    for index, value in enumerate(values):
        outcome = sim.batch(deck, root / f"single_{index}", corner, [{name: value}], [figure])[0]
        single.append(outcome.figures[figure])
    one_each = time.perf_counter() - start

    start = time.perf_counter()
    outcomes = sim.batch(deck, root / "batch", corner, [{name: value} for value in values], [figure])
    one_load = time.perf_counter() - start

    largest = max(abs(outcome.figures[figure] - value) / max(abs(value), 1e-30)
                  for outcome, value in zip(outcomes, single))
    print("| bench | corner | candidates | one process each (s) | one model load (s) | ratio | cores |")
    print("|---|---|---|---|---|---|---|")
    print(f"| {bench} | {corner} | {CANDIDATES} | {one_each:.2f} | {one_load:.2f} | "
          f"{one_each / one_load:.1f} | {len(os.sched_getaffinity(0))} |")
    print(f"largest relative difference of {figure} between the two ways: {largest:.2e}")


if __name__ == "__main__":
    main(sys.argv[1:])

"""Time 50 candidates of one bench at one corner: one ngspice process each, against one model load for all.

Usage: python3 runs/harness.py DECK PARAMETER LEAST GREATEST FIGURE [CORNER]
"""

import os
import re
import sys
import time
from pathlib import Path

from samsize import sim

CANDIDATES = 50


def with_parameter(deck, index, name, value):
    text = Path(deck).read_text()
    text, count = re.subn(rf"(?m)^(\.param\s.*\b{name}\s*=\s*)\S+", rf"\g<1>{value:.6g}", text)
    if count != 1:
        raise SystemExit(f"{deck}: no single .param line sets {name}")
    copy = Path(deck).with_name(f"{Path(deck).stem}_benchmark_{index}.sp")
    copy.write_text(text)
    return copy


def main(argv):
    deck, name, least, greatest, figure = argv[:5]
    corner = argv[5] if len(argv) > 5 else "tt"
    deck = Path(deck).resolve()
    least, greatest = float(least), float(greatest)
    values = [least + (greatest - least) * index / (CANDIDATES - 1) for index in range(CANDIDATES)]
    root = Path("build/harness_benchmark") / deck.stem

    # the edited copies sit beside the original so that relative includes still resolve
    start = time.perf_counter()
    single = []
    for index, value in enumerate(values):
        copy = with_parameter(deck, index, name, value)
        try:
            single.append(sim.run(copy, root / f"single_{index}", corner, figures=[figure])[figure])
        finally:
            copy.unlink()
    one_each = time.perf_counter() - start

    start = time.perf_counter()
    outcomes = sim.batch(deck, root / "batch", corner, [{name: value} for value in values], [figure])
    one_load = time.perf_counter() - start

    largest = max(abs(outcome.figures[figure] - value) / max(abs(value), 1e-30)
                  for outcome, value in zip(outcomes, single))
    print(f"| bench | corner | candidates | one process each (s) | one model load (s) | ratio | cores |")
    print(f"|---|---|---|---|---|---|---|")
    print(f"| {deck.stem} | {corner} | {CANDIDATES} | {one_each:.2f} | {one_load:.2f} | "
          f"{one_each / one_load:.1f} | {os.cpu_count()} |")
    print(f"largest relative difference of {figure} between the two ways: {largest:.2e}")


if __name__ == "__main__":
    main(sys.argv[1:])

"""Offset sigma of the signed-off amplifier on the schematic from three sets of 40 seeds at one corner.

Usage: python3 runs/offset_seeds.py [CORNER]
"""

import statistics
import sys

from samsize import project, sizes
from samsize.model import offset

# signoff's seeds, the sense-amplifier study's and the re-run's
FIRST_SEEDS = (1, 101, 7001)
SAMPLES = 40


def main(argv):
    corner = argv[0] if argv else "fs_hot"
    sized = sizes.load(project.path("design", "sizes.toml"))
    print("| seeds | sigma (mV) | mean (mV) |")
    print("|---|---|---|")
    for first in FIRST_SEEDS:
        values = offset.monte_carlo(sized, corner, range(first, first + SAMPLES),
                                    project.path("build", "offset_seeds", str(first)), workers=2)
        print(f"| {first} to {first + SAMPLES - 1} | {statistics.stdev(values):.2f} | {statistics.fmean(values):.2f} |")


if __name__ == "__main__":
    main(sys.argv[1:])

"""Time every offset run of a `signoff sim ... sa_offset` output folder again, one run after the other, and keep
the least of three times of each, because the machine is shared.

Usage: python3 runs/offset_timing.py OUT [OUT ...], OUT being the folder given to signoff sim as --out
"""

import os
import subprocess
import sys
import time
from pathlib import Path

from samsize import measure

REPEATS = 3


def trials(folder):
    """Trials of each search, and the thresholds held low and held high in mV, as the bench's post step reads
    them."""
    counts = {}
    for held, rows in measure.read_trials(folder / measure.OFFSET_TRIALS)[1].items():
        counts[held] = len(rows)
    figures = measure.offset_folder(folder)
    return counts, {"low": figures["offset_low_mv"], "high": figures["offset_high_mv"]}


def main(outputs):
    print("| run | trials | ngspice, least of three (s) | held low (mV) | held high (mV) |")
    print("|---|---|---|---|---|")
    for output in outputs:
        runs = sorted(Path(output, "spec", "sa_offset").iterdir())
        if not runs:
            raise SystemExit(f"{output}: no sa_offset runs")

        # signoff keeps the start-up file that loads the kit's device models beside the runs
        start_up = Path(output, "spice")
        if not (start_up / ".spiceinit").is_file():
            raise SystemExit(f"{output}: no spice/.spiceinit")
        environment = {**os.environ, "SPICE_USERINIT_DIR": str(start_up), "PDK": "ihp-sg13g2"}
        for folder in runs:
            deck = folder / "run.sp"
            times = []
            for _ in range(REPEATS):
                start = time.perf_counter()
                result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
                times.append(time.perf_counter() - start)
                if result.returncode != 0:
                    raise SystemExit(f"{deck}: ngspice exited with {result.returncode}")
            seconds = min(times)
            counts, thresholds = trials(folder)
            shares = ", ".join(f"{count} {held}" for held, count in counts.items())
            print(f"| {folder} | {sum(counts.values())} ({shares}) | {seconds:.1f} | {thresholds['low']:.2f} | "
                  f"{thresholds['high']:.2f} |")


if __name__ == "__main__":
    main(sys.argv[1:])

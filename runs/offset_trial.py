"""Decision of the offset bench's trial 0.2 mV past each held threshold, in a run folder of the bench.

Usage: python3 runs/offset_trial.py RUN_FOLDER

RUN_FOLDER is one corner's folder of `signoff sim signoff/slice.toml sa_offset --corner ss_hot --samples 0
--out OUT` (OUT/spec/sa_offset/ss_hot). Its deck is run again with the thresholds that its search found, 0.2 mV
past each towards the flip and 0.2 mV short of it, and the DOUT edges are printed against SAE and the bench's
read of DOUT.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from samsize import measure

PAST_UV = 200
# the bench's timeline: the trial's SAE rises after the second release, DOUT is read at 3200 ps
SECOND_S = 1.7e-9
READ_S = 3.2e-9
STOP_S = 3.3e-9


def probe_deck(deck, held_high, vdiff_uv, data):
    control = (".control\n"
               f"alterparam held_high = {held_high}\n"
               f"alterparam vdiff_uv = {vdiff_uv:.1f}\n"
               "reset\n"
               f"tran 5p {STOP_S * 1e12:.0f}p\n"
               f"wrdata {data} v(sae) v(dout)\n"
               ".endc\n")
    return re.sub(r"(?ms)^\.control\n.*?^\.endc\n", lambda _: control, deck)


def crossing(time, wave, level, after, rising):
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        before, now = wave[index - 1], wave[index]
        if (before < level <= now) if rising else (before > level >= now):
            return time[index - 1] + (level - before) / (now - before) * (time[index] - time[index - 1])
    return None


def main(argv):
    if len(argv) != 1:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder = Path(argv[0])
    deck = (folder / "run.sp").read_text()
    supply, searches = measure.read_trials(folder / measure.OFFSET_TRIALS)
    thresholds = {held: measure.offset_from_search(supply, searches[held]) for held in measure.HELD}
    work = folder / "trial_probe"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir()
    shutil.copy(folder / "cells.spice", work / "cells.spice")
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", work)

    print(f"| held | input (mV) | threshold (mV) | DOUT after (V) | DOUT 50 % after SAE rise (ps) "
          f"| SAE 50 % fall (ps) | DOUT 90 % before the read (ps) |")
    print("|---|---|---|---|---|---|---|")
    for held_high, held in enumerate(measure.HELD):
        threshold_uv = thresholds[held] * 1e6
        # held low flips DOUT high above the threshold, held high flips it low below
        towards = 1 if held == "low" else -1
        for side in (1, -1):
            vdiff_uv = threshold_uv + towards * side * PAST_UV
            data = f"probe_{held}_{'past' if side == 1 else 'short'}.txt"
            (work / "probe.sp").write_text(probe_deck(deck, held_high, vdiff_uv, data))
            result = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=work, capture_output=True, text=True,
                                    env={**os.environ, "PDK": "ihp-sg13g2"}, timeout=900)
            if result.returncode != 0 or not (work / data).is_file():
                print(result.stdout[-2000:], result.stderr[-2000:], file=sys.stderr)
                return 1
            table = np.loadtxt(work / data)
            time, sae, dout = table[:, 0], table[:, 1], table[:, 3]
            rise = crossing(time, sae, supply / 2, SECOND_S - 100e-12, True)
            fall = crossing(time, sae, supply / 2, rise, False)
            flips = side == 1
            edge = crossing(time, dout, supply / 2, rise, held == "low") if flips else None
            settled = crossing(time, dout, supply * (0.9 if held == "low" else 0.1), rise,
                               held == "low") if flips else None
            after = float(np.interp(READ_S, time, dout))
            decided = after > supply / 2 if held == "low" else after < supply / 2
            if decided != flips or (flips and (edge is None or settled is None or settled > READ_S)):
                print(f"error: held {held}, {vdiff_uv / 1000:.2f} mV: DOUT at {after:.3f} V at the read",
                      file=sys.stderr)
                return 1
            timing = f"{(edge - rise) * 1e12:.0f}" if flips else "held"
            margin = f"{(READ_S - settled) * 1e12:.0f}" if flips else "held"
            print(f"| {held} | {vdiff_uv / 1000:.2f} | {threshold_uv / 1000:.2f} | {after:.3f} | {timing} "
                  f"| {(fall - rise) * 1e12:.0f} | {margin} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

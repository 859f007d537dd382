"""Run the transient leakage deck of one corner on past its measured stretch, to see where the floating lines and
the supply current go. The deck is the one that `signoff sim signoff/slice.toml leakage --schematic --out OUT`
wrote on a commit whose leakage bench was still a transient (989d1d7 or earlier).

Usage: python3 runs/leakage_settling.py OUT CORNER
"""

import os
import subprocess
import sys
from pathlib import Path

# averaging windows of the supply current and times at which the lines are read, in us
WINDOWS = [(0.192, 0.212), (0.9, 1.0), (1.9, 2.0)]
TIMES = [0.2, 1.0, 2.0]
LINES = ["xslice.bl0", "xslice.blb0", "xslice.dl", "xslice.dlb", "xslice.xsense.tail"]


def control():
    lines = [".control", f"tran 20p {WINDOWS[-1][1]}u 0"]
    for index, (start, stop) in enumerate(WINDOWS):
        lines += [f"meas tran supply{index} avg i(vsupply) from={start}u to={stop}u",
                  f"let nw{index} = -supply{index} * @vsupply[dc] * 1e9",
                  f'echo "window {start} to {stop} us: $&nw{index} nW"']
    for time in TIMES:
        reads = []
        for index, net in enumerate(LINES):
            lines.append(f"meas tran line{index} find v({net}) at={time}u")
            reads.append(f"{net}=$&line{index}")
        lines.append(f'echo "at {time} us: {" ".join(reads)} V"')
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: runs/leakage_settling.py OUT CORNER")
    output, corner = Path(argv[0]), argv[1]
    folder = output / "spec" / "leakage" / corner
    deck = (folder / "run.sp").read_text()
    if "\ntran " not in deck:
        raise SystemExit(f"{folder}: the deck has no transient")
    long_deck = folder / "settling.sp"
    long_deck.write_text(deck[:deck.index("\n.control") + 1] + control())

    # signoff keeps the start-up file that loads the kit's device models beside the runs
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(output / "spice"), "PDK": "ihp-sg13g2"}
    result = subprocess.run(["ngspice", "-b", long_deck.name], cwd=folder, env=environment, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    (folder / "settling.log").write_text(result.stdout)
    found = [line for line in result.stdout.splitlines() if line.startswith(("window ", "at "))]
    if result.returncode != 0 or len(found) != len(WINDOWS) + len(TIMES) or "failed" in result.stdout:
        raise SystemExit(f"{folder}: the run failed, see settling.log")
    print("\n".join(found))


if __name__ == "__main__":
    main(sys.argv[1:])

"""CPU time of benches at every corner, on the extracted netlists and on the schematic, from the project's root.

Usage: python3 runs/bench_cpu.py BENCH[:schematic] ...

Each bench runs once at each corner of signoff/slice.toml with `signoff sim`, two runs at a time, and its CPU
time is that of every process the command waited for. A bench with :schematic runs on the schematic only.
"""

import resource
import subprocess
import sys
import tempfile

CONFIG = "signoff/slice.toml"


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv):
    if not argv:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    print("| bench | netlist | CPU time at five corners (s) |")
    print("|---|---|---|")
    for item in argv:
        bench, _, kind = item.partition(":")
        if kind not in ("", "schematic"):
            print(f"error: {item}: the netlist is extracted by default or :schematic", file=sys.stderr)
            return 2
        with tempfile.TemporaryDirectory() as out:
            command = ["signoff", "sim", CONFIG, bench, "-j", "2", "--out", out] + (["--schematic"] if kind else [])
            before = children_cpu()
            done = subprocess.run(command, capture_output=True, text=True)
            spent = children_cpu() - before
        # a missed row exits 1 with every figure printed, which is still a measure of the bench's time
        if done.returncode not in (0, 1) or "Not a sign-off" not in done.stdout:
            print(done.stdout[-3000:], done.stderr[-3000:], file=sys.stderr)
            print(f"error: {' '.join(command)} failed", file=sys.stderr)
            return 1
        print(f"| {bench} | {'schematic' if kind else 'extracted'} | {spent:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

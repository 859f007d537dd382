"""CPU time of signoff's groups, and each group's ngspice runs summed by bench, from the project's root.

Usage: python3 runs/cpu_budget.py [GROUP ...]      (default: spec faults)

Each group runs alone with `signoff run signoff/slice.toml --only GROUP`, and its CPU time is that of every
process it waited for. A run folder's time is from its run.log.cmd to its run.log, which is one ngspice process
on one thread, so the split by bench holds its CPU time only where no core was shared; the table gives each
bench's share of the group's CPU time on that reading.
"""

import resource
import subprocess
import sys
import time
from collections import defaultdict
from pathlib import Path

CONFIG = "signoff/slice.toml"
RESULTS = Path("build/signoff/slice")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_seconds(folder):
    """Seconds of each ngspice run under folder, by the path of its bench below folder."""
    found = defaultdict(float)
    for command in folder.rglob("run.log.cmd"):
        log = command.with_name("run.log")
        if not log.is_file():
            raise SystemExit(f"error: {command.parent} has no run.log")
        parts = command.parent.relative_to(folder).parts
        bench = "/".join(parts[:-1]) or parts[0]
        found[bench] += log.stat().st_mtime - command.stat().st_mtime
    return found


def main(argv):
    groups = argv or ["spec", "faults"]
    rows = []
    for group in groups:
        cpu, wall = children_cpu(), time.monotonic()
        done = subprocess.run(["signoff", "run", CONFIG, "--only", group], capture_output=True, text=True)
        cpu, wall = children_cpu() - cpu, time.monotonic() - wall
        verdict = done.stdout.strip().splitlines()[-1] if done.stdout.strip() else "(no output)"
        print(f"{group}: {wall / 60:.1f} min wall, {cpu / 60:.1f} CPU min; {verdict}")
        if "SIGNOFF" not in verdict:
            print(done.stdout[-3000:], done.stderr[-3000:], file=sys.stderr)
            return 1
        benches = run_seconds(RESULTS)
        total = sum(benches.values())
        for bench, seconds in sorted(benches.items(), key=lambda item: -item[1]):
            share = seconds / total if total else 0.0
            rows.append((group, bench, seconds / 60, share * cpu / 60))
    print()
    print("| group | runs under | run time (min) | share of the group's CPU (min) |")
    print("|---|---|---|---|")
    for group, bench, minutes, share in rows:
        print(f"| {group} | {bench} | {minutes:.1f} | {share:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

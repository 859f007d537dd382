"""Draw the bitcell or the sense amplifier at points of the generators' drawable box and judge each point with
signoff's DRC and LVS (signoff/bounds.toml), or draw a 4 by 4 bitcell array at points and judge it with signoff's
DRC. Every other size stays the design's.

Usage: PYTHONPATH=. python3 runs/bounds_points.py bitcell|sense_amp|array

The bitcell is drawn at the 64 corners of its box and at 40 points drawn with random.Random(1); the sense
amplifier at 30 points drawn with random.Random(2). A point lies on the 10 nm grid, a width drawn in pieces on
the grid of its pieces. The array is drawn at the design's sizes, at the two bitcell points of tests/cases, at
the 64 corners and at the first 10 of the bitcell's random points. Each point is built in build/area/NAME from
its own sizes file there.
"""

import itertools
import os
import random
import re
import subprocess
import sys
from pathlib import Path

from layout import area
from samsize.model.devices import DEVICES

DESIGN = Path("design", "sizes.toml")
GRID_UM = 0.01
RANDOM_POINTS = {"bitcell": (1, 40), "sense_amp": (2, 30)}
NAMED = {"design": DESIGN, "between": Path("tests", "cases", "bitcell_between.toml"),
         "upper": Path("tests", "cases", "bitcell_upper.toml")}
ARRAY_RANDOM = 10
ARRAY_CONFIG = Path("build", "area", "array.toml")

# the array has no schematic, so it is judged by DRC alone
ARRAY_SIGNOFF = """kind = "analog"
kit = "ihp-sg13g2"
name = "array-$point"

[vars]
point = "design"

[library]
layout = "build/area/$point/gds/{cell}.gds"
schematic = "build/area/$point/cells/{cell}.spice"

[[cell]]
name = "bitcell_4x4"
"""
DRAWN = re.compile(r"(?m)^(bitcell|bitcell_2x2|sense_amp) (\d+\.\d+) x (\d+\.\d+) um$")
PASSED = re.compile(r"(?m)^PASS\s+(drc|lvs)\s")


def step(section, key):
    if key.endswith("_w"):
        pieces = next(device.pieces for device in DEVICES if device.section == section and f"{device.name}_w" == key)
        return GRID_UM * pieces
    return GRID_UM


def points(block):
    bounds = {key: span for key, span in area.drawable_bounds().items() if key[0] == block}
    keys = sorted(bounds)
    drawn = []
    if block == "bitcell":
        for index, ends in enumerate(itertools.product((0, 1), repeat=len(keys))):
            drawn.append((f"bitcell_corner_{index:02d}", {key: bounds[key][end] for key, end in zip(keys, ends)}))
    seed, count = RANDOM_POINTS[block]
    generator = random.Random(seed)
    for index in range(count):
        point = {}
        for key in keys:
            least, greatest = bounds[key]
            unit = step(*key)
            point[key] = round(least + unit * generator.randint(0, int(round((greatest - least) / unit))), 2)
        drawn.append((f"{block}_random_{index:02d}", point))
    return drawn


def sizes_text(point):
    lines, section = [], None
    for line in DESIGN.read_text().splitlines():
        header = re.fullmatch(r"\[(\w+)\]", line.strip())
        if header:
            section = header[1]
        match = re.fullmatch(r"(\w+) = \S+", line)
        if match and (section, match[1]) in point:
            line = f"{match[1]} = {point[section, match[1]]:.2f}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def judge(name, point):
    """Drawn outlines {cell: (width, height)} and the checks that passed."""
    build = Path("build", "area", name)
    build.mkdir(parents=True, exist_ok=True)
    sizes = build / "sizes.toml"
    sizes.write_text(sizes_text(point))
    made = subprocess.run(["make", "layouts", "netlists", f"BUILD={build}", f"SIZES={sizes}"],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if made.returncode != 0:
        raise SystemExit(f"{name}: make failed\n{made.stdout[-2000:]}")
    outlines = {cell: (float(width), float(height)) for cell, width, height in DRAWN.findall(made.stdout)}
    if len(outlines) != 3:
        raise SystemExit(f"{name}: make printed {len(outlines)} of the three outlines")
    judged = subprocess.run(["signoff", "run", "signoff/bounds.toml", "-D", f"point={name}", "-j", "1",
                             "--only", "drc,lvs"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return outlines, set(PASSED.findall(judged.stdout)), judged.stdout.strip().splitlines()[-1:]


def judge_array(name, sizes):
    """The array's outline and whether it passed DRC."""
    gds = Path("build", "area", name, "gds", "bitcell_4x4.gds")
    environment = {**os.environ, "KLAYOUT_PATH": f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout",
                   "KLAYOUT_PYTHONPATH": os.getcwd()}
    drawn = subprocess.run(["klayout", "-zz", "-rd", f"sizes={sizes}", "-rd", f"out={gds}", "-r",
                            "runs/bitcell_4x4.py"], env=environment, stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, text=True)
    outline = re.search(r"(?m)^bitcell_4x4 (\d+\.\d+) x (\d+\.\d+) um$", drawn.stdout)
    if drawn.returncode != 0 or not outline:
        raise SystemExit(f"{name}: the array was not drawn\n{drawn.stdout[-2000:]}")
    judged = subprocess.run(["signoff", "run", str(ARRAY_CONFIG), "-D", f"point={name}", "-j", "1", "--only", "drc"],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return (float(outline[1]), float(outline[2])), "drc" in PASSED.findall(judged.stdout), \
        judged.stdout.strip().splitlines()[-1:]


def arrays():
    ARRAY_CONFIG.parent.mkdir(parents=True, exist_ok=True)
    ARRAY_CONFIG.write_text(ARRAY_SIGNOFF)
    drawn = [(f"array_{name}", sizes) for name, sizes in NAMED.items()]
    box = points("bitcell")
    for name, point in box[:64] + box[64:64 + ARRAY_RANDOM]:
        sizes = Path("build", "area", f"array_{name}", "sizes.toml")
        sizes.parent.mkdir(parents=True, exist_ok=True)
        sizes.write_text(sizes_text(point))
        drawn.append((f"array_{name}", sizes))

    print("| point | sizes | bitcell_4x4 (um) | DRC |")
    print("|---|---|---|---|")
    clean = 0
    for name, sizes in drawn:
        (width, height), passed, verdict = judge_array(name, sizes)
        clean += passed
        print(f"| {name} | {sizes} | {width:.3f} x {height:.3f} | "
              f"{'clean' if passed else 'failed (' + ' '.join(verdict) + ')'} |", flush=True)
    print(f"\n{clean} of {len(drawn)} arrays clean")
    if clean != len(drawn):
        raise SystemExit(1)


def main(argv):
    if len(argv) != 1 or argv[0] not in (*RANDOM_POINTS, "array"):
        raise SystemExit("usage: runs/bounds_points.py bitcell|sense_amp|array")
    if argv[0] == "array":
        arrays()
        return
    block = argv[0]
    shown = ["bitcell", "bitcell_2x2"] if block == "bitcell" else ["sense_amp"]
    drawn = points(block)
    keys = sorted(drawn[0][1])
    print(f"| point | {' | '.join(key for _, key in keys)} | {' | '.join(f'{cell} (um)' for cell in shown)} | "
          "DRC and LVS |")
    print(f"|---|{'---|' * (len(keys) + len(shown))}---|")

    clean, widths, heights = 0, [], []
    for name, point in drawn:
        outlines, passed, verdict = judge(name, point)
        width, height = outlines[block]
        widths.append(width)
        heights.append(height)
        result = "clean" if passed == {"drc", "lvs"} else f"failed ({' '.join(verdict)})"
        clean += passed == {"drc", "lvs"}
        values = " | ".join(f"{point[key]:.2f}" for key in keys)
        cells = " | ".join(f"{outlines[cell][0]:.3f} x {outlines[cell][1]:.3f}" for cell in shown)
        print(f"| {name} | {values} | {cells} | {result} |", flush=True)

    print(f"\n{clean} of {len(drawn)} points clean; {block} {min(widths):.3f} to {max(widths):.3f} um wide and "
          f"{min(heights):.3f} to {max(heights):.3f} um high")
    if clean != len(drawn):
        raise SystemExit(1)


if __name__ == "__main__":
    main(sys.argv[1:])

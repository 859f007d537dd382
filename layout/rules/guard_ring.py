"""Guard-ring rule: the input pair's gates lie in a hole of one closed, contacted substrate-tie ring."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from layout.common import LAYERS

PAIR_CELL = "sense_amp_input_pair"
SIDES = ("bottom", "top", "left", "right")

# the ring's sides are looked for this far outside the hole
BAND_UM = 1.0


class RuleError(Exception):
    pass


@dataclass
class Verdict:
    gates: int
    outside: int
    gap_um: float
    problems: list

    @property
    def passed(self):
        return self.outside == 0 and not self.problems

    def line(self):
        word = "PASS" if self.passed else "FAIL"
        text = f"guard_ring: {word} largest gap {self.gap_um:.3f} um: "
        if self.outside:
            text += (f"{self.outside} of {self.gates} gates of {PAIR_CELL} are not enclosed by a closed "
                     "substrate-tie ring")
        else:
            text += f"{self.gates} gates of {PAIR_CELL} inside one closed substrate-tie ring"
        if self.problems:
            text += "; " + "; ".join(self.problems)
        elif not self.outside:
            text += ", Cont on all four sides, Metal1 over the ring"
        return text


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: not readable as GDS: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def flat(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def placements(layout, cell, target, trans=db.ICplxTrans()):
    """Every transformation that places the target cell in cell."""
    if cell.cell_index() == target:
        yield trans
        return
    for instance in cell.each_inst():
        child = layout.cell(instance.cell_index)
        for element in instance.cell_inst.each_cplx_trans():
            yield from placements(layout, child, target, trans * element)


def pair_gates(layout, top):
    pair = layout.cell(PAIR_CELL)
    if pair is None:
        raise RuleError(f"no cell {PAIR_CELL} in the layout")
    local = (flat(layout, pair, "GatPoly") & flat(layout, pair, "Activ")).merged()
    if local.is_empty():
        raise RuleError(f"{PAIR_CELL} has no gates (GatPoly over Activ)")
    gates = db.Region()
    for trans in placements(layout, top, pair.cell_index()):
        gates += local.transformed(trans)
    if gates.is_empty():
        raise RuleError(f"{PAIR_CELL} is not placed under the top cell {top.name}")
    return [db.Region(polygon) for polygon in gates.merged().each()]


def substrate_ties(layout, top):
    ties = ((flat(layout, top, "Activ") & flat(layout, top, "pSD")) - flat(layout, top, "NWell")).merged()
    if ties.is_empty():
        raise RuleError("no substrate tie (Activ and pSD outside NWell) in the layout, so no ring")
    return ties


def best_ring(ties, gates):
    """The tie polygon whose holes hold the most gates, its holes and that count."""
    best = (None, db.Region(), 0)
    for polygon in ties.each():
        holes = db.Region(polygon).holes()
        if holes.is_empty():
            continue
        inside = sum(1 for gate in gates if (gate - holes).is_empty())
        if inside > best[2]:
            best = (polygon, holes, inside)
    return best


def largest_gap(ties, gates):
    """Twice the least closing of the ties (grown, then shrunk back by as much), in database units, at which the
    holes of one of them hold as many gates as they ever will. The gates are kept out of the closed ties so that
    they cannot be swallowed. This is a slit's width, or the width of the opening where a whole side is missing.
    The layout is doubled first, so that a gap of an odd number of database units is found exactly."""
    double = db.ICplxTrans(2.0)
    ties = ties.transformed(double)
    gates = [gate.transformed(double) for gate in gates]
    carved = db.Region()
    for gate in gates:
        carved += gate

    def enclosed(step):
        closed = ties.sized(step).sized(-step)
        return best_ring((closed - carved).merged(), gates)[2]

    extent = ties.bbox() + carved.bbox()
    high = max(extent.width(), extent.height())
    most = enclosed(high)
    if most == 0:
        raise RuleError("the ties form no ring around any gate of the pair, even with every gap closed")
    if enclosed(0) == most:
        return 0
    low = 0
    while high - low > 1:
        middle = (low + high) // 2
        if enclosed(middle) == most:
            high = middle
        else:
            low = middle
    return high


def contact_problems(layout, top, ring, holes, gates):
    """Every side of the ring beside a hole that holds gates carries Cont, and Metal1 covers the ring there.
    A side is the ring within BAND_UM outside one edge of the hole's bounding box, corners excluded."""
    contacts = flat(layout, top, "Cont")
    metal = flat(layout, top, "Metal1")
    ring = db.Region(ring)
    band = round(BAND_UM / layout.dbu)
    problems = []
    for hole in holes.each():
        hole_region = db.Region(hole)
        if not any((gate & hole_region).count() for gate in gates):
            continue
        frame = hole.bbox()
        bands = {
            "bottom": db.Box(frame.left, frame.bottom - band, frame.right, frame.bottom),
            "top": db.Box(frame.left, frame.top, frame.right, frame.top + band),
            "left": db.Box(frame.left - band, frame.bottom, frame.left, frame.top),
            "right": db.Box(frame.right, frame.bottom, frame.right + band, frame.top),
        }
        for side in SIDES:
            if (contacts & (ring & db.Region(bands[side]))).is_empty():
                problems.append(f"no Cont on the ring's {side} side")
        around = ring & (db.Region(frame.enlarged(band, band)) - db.Region(frame))
        bare = around - metal
        if not bare.is_empty():
            where = bare.bbox().center().to_dtype(layout.dbu)
            problems.append(f"Metal1 leaves {bare.area() * layout.dbu ** 2:.3f} um2 of the ring uncovered near "
                            f"{where.x:.3f}, {where.y:.3f} um")
    return problems


def check(path):
    layout, top = read(path)
    gates = pair_gates(layout, top)
    ties = substrate_ties(layout, top)
    ring, holes, inside = best_ring(ties, gates)
    problems = contact_problems(layout, top, ring, holes, gates) if inside else []
    gap = 0 if inside == len(gates) else largest_gap(ties, gates)
    return Verdict(len(gates), len(gates) - inside, gap * layout.dbu, problems)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m layout.rules.guard_ring",
                                     description="Check that the gates of the sense amplifier's input pair lie "
                                     "inside one closed, contacted substrate-tie ring.")
    parser.add_argument("layout", metavar="LAYOUT.gds", help="GDS file whose top cell holds the input pair's cell")
    args = parser.parse_args(argv)
    try:
        verdict = check(args.layout)
    except RuleError as error:
        print(f"guard_ring: FAIL error: {error}")
        return 2
    print(verdict.line())
    return 0 if verdict.passed else 1


if __name__ == "__main__":
    sys.exit(main())

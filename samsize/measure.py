"""Figures taken from simulation output: the butterfly noise margins, the sense-amplifier offset and the slice's
in-situ threshold."""

import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# separations smaller than this (V, rotated frame) count as touching, so that
# solver noise where both halves of a hold butterfly meet is not a crossing
TOUCH_V = 1e-4

# an inverter's output may wander up by solver noise, never more
RISE_V = 1e-3

GRID_POINTS = 4001


class MeasureError(ValueError):
    pass


@dataclass
class Butterfly:
    """Largest squares of the two lobes, in V. A lobe that does not exist has a figure at or below 0.

    square_q and square_qb are the lower-left and upper-right corners (Q, QB) of each lobe's square, where the
    rotated-axis method found it."""

    low_q: float
    low_qb: float
    split_u: float
    square_q: tuple = None
    square_qb: tuple = None

    @property
    def snm(self):
        return min(self.low_q, self.low_qb)


def read_columns(path, count, what="curve"):
    """The rows of a wrdata file with count numbers each; the header line that set wr_vecnames writes is skipped."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such data file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            if number == 1 and not rows:
                continue
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(values) != count or not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: expected {count} finite numbers: {line.strip()[:60]}")
        rows.append(values)
    if len(rows) < 10:
        raise MeasureError(f"{path}: {len(rows)} data rows, too few for a {what}")
    return np.array(rows)


def read_curve(path):
    """A transfer curve written by wrdata: forced node in column 2, driven node in column 3."""
    data = read_columns(path, 3, "transfer curve")
    return data[:, 1], data[:, 2]


def _rotated(x, y):
    """Rotate by 45 degrees: u along the anti-diagonal, v along the diagonal."""
    return (x - y) / math.sqrt(2), (x + y) / math.sqrt(2)


def _falling(curve, name):
    forced, driven = (np.asarray(values, float) for values in curve)
    order = np.argsort(forced, kind="stable")
    if np.any(np.diff(driven[order]) > RISE_V):
        raise MeasureError(f"curve {name} rises; a transfer curve must fall")
    return forced, driven


def _along_u(x, y, name):
    u, v = _rotated(x, y)
    order = np.argsort(u)
    u, v = u[order], v[order]
    if np.any(np.diff(u) <= 0):
        raise MeasureError(f"curve {name} turns back on itself in the rotated frame; a transfer curve must fall")
    return u, v


def butterfly(q_to_qb, qb_to_q):
    """Seevinck's rotated-axis method.

    q_to_qb is (Q forced, QB), qb_to_q is (QB forced, Q). Both are drawn in the
    plane x = Q, y = QB. The lobe with Q low lies where the first curve is above
    the second along the diagonal, and the two lobes meet at the metastable
    crossing, where that order reverses.
    """
    q_to_qb, qb_to_q = _falling(q_to_qb, "Q to QB"), _falling(qb_to_q, "QB to Q")
    u_a, v_a = _along_u(*q_to_qb, "Q to QB")
    u_b, v_b = _along_u(qb_to_q[1], qb_to_q[0], "QB to Q")
    low, high = max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1])
    if not high > low:
        raise MeasureError("the two transfer curves do not overlap")
    u = np.linspace(low, high, GRID_POINTS)
    gap = np.interp(u, u_a, v_a) - np.interp(u, u_b, v_b)

    split = _metastable(u, gap)
    left, right = u < split, u > split
    if not left.any() or not right.any():
        raise MeasureError("the curves do not reach both sides of the metastable point")
    upper = np.interp(u, u_a, v_a)
    lower = np.interp(u, u_b, v_b)
    at_q = np.flatnonzero(left)[np.argmax(gap[left])]
    at_qb = np.flatnonzero(right)[np.argmax(-gap[right])]
    return Butterfly(low_q=gap[left].max() / math.sqrt(2), low_qb=(-gap[right]).max() / math.sqrt(2), split_u=split,
                     square_q=_square(u[at_q], lower[at_q], upper[at_q]),
                     square_qb=_square(u[at_qb], upper[at_qb], lower[at_qb]))


def _square(u, v_low, v_high):
    """Lower-left and upper-right corners in the (Q, QB) plane of the square whose diagonal runs from v_low to
    v_high at one u of the rotated frame."""
    corners = [((v + u) / math.sqrt(2), (v - u) / math.sqrt(2)) for v in (v_low, v_high)]
    return tuple(sorted(corners))


def _metastable(u, gap):
    """The u of the crossing where the gap falls from positive to negative, nearest the middle; 0 if none."""
    state = np.where(gap > TOUCH_V, 1, np.where(gap < -TOUCH_V, -1, 0))
    marked = np.flatnonzero(state)
    found = []
    for before, after in zip(marked[:-1], marked[1:]):
        if state[before] == 1 and state[after] == -1:
            inside = np.arange(before, after + 1)
            zero = inside[np.argmin(np.abs(gap[inside]))]
            found.append(u[zero])
    return min(found, key=abs) if found else 0.0


def butterfly_direct(q_to_qb, qb_to_q, split_u):
    """The same squares found in the plane itself: a lower-left corner on one curve, and the
    side s at which the upper-right corner meets the other curve, solved by root finding."""
    # imported here because scipy takes longer to load than a sample's post step takes to run
    from scipy.optimize import brentq

    q_a, qb_a = map(np.asarray, q_to_qb)
    qb_b, q_b = map(np.asarray, qb_to_q)
    order_a, order_b = np.argsort(q_a), np.argsort(qb_b)
    curve_a = lambda q: np.interp(q, q_a[order_a], qb_a[order_a])
    curve_b = lambda qb: np.interp(qb, qb_b[order_b], q_b[order_b])

    def largest(corners, reach, span):
        best = -math.inf
        for x0, y0 in corners:
            side = lambda s: reach(x0, y0, s)
            top = span - max(x0, y0)
            bottom = -min(x0, y0)
            if side(bottom) * side(top) > 0:
                continue
            best = max(best, brentq(side, bottom, top, xtol=1e-7))
        return best

    span = max(q_a.max(), qb_b.max())
    on_b = [(x, y) for x, y in zip(q_b, qb_b) if (x - y) / math.sqrt(2) < split_u]
    on_a = [(x, y) for x, y in zip(q_a, qb_a) if (x - y) / math.sqrt(2) > split_u]
    low_q = largest(on_b, lambda x0, y0, s: curve_a(x0 + s) - (y0 + s), span)
    low_qb = largest(on_a, lambda x0, y0, s: curve_b(y0 + s) - (x0 + s), span)
    if not (math.isfinite(low_q) and math.isfinite(low_qb)):
        raise MeasureError("the direct search found no square in one lobe")
    return Butterfly(low_q=low_q, low_qb=low_qb, split_u=split_u)


def snm_folder(folder):
    """Read and hold SNM in mV from the four curves that the snm bench writes."""
    folder = Path(folder)
    figures = {}
    for mode in ("read", "hold"):
        q_to_qb = read_curve(folder / f"snm_{mode}_q.txt")
        qb_to_q = read_curve(folder / f"snm_{mode}_qb.txt")
        figures[f"{mode}_snm_mv"] = butterfly(q_to_qb, qb_to_q).snm * 1000
    return figures


# offset search of the sa_offset bench
OFFSET_RESOLUTION_V = 1e-4
# a trial may still be resolving only this close to the flip it finds
OFFSET_RESOLVING_V = 1e-3
OFFSET_TRIALS = "sa_offset_trials.txt"
HELD = ("low", "high")
TRIAL_HEADER = ["held", "vdiff_uv", "preset_dout_v", "dout_v"]


@dataclass
class Search:
    """One held value's search as the bench wrote it: its start window in V, its trials as (input difference in
    V, DOUT before the trial, DOUT after it), the windows it widened to, the trial count it wrote and the end
    that it gave up on, if any."""
    held: str
    window: tuple
    trials: list = field(default_factory=list)
    widened: list = field(default_factory=list)
    count: int | None = None
    unbracketed: float | None = None


def _numbers(path, number, words, count):
    if len(words) != count:
        raise MeasureError(f"{path}:{number}: expected {count} numbers after {words[0]!r}, found {len(words) - 1}")
    try:
        values = [float(word) for word in words[1:]]
    except ValueError:
        raise MeasureError(f"{path}:{number}: not a row of numbers: {' '.join(words)[:60]}") from None
    if not all(map(math.isfinite, values)):
        raise MeasureError(f"{path}:{number}: a value is not finite")
    return values


def _trial_file(path, header, what):
    """Supply in V and the split lines of a trial file that opens with a supply line and its header line."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2 or len(lines[0]) != 2 or lines[0][0] != "supply_v" or lines[1] != header:
        raise MeasureError(f"{path}: not {what} (no supply and header lines)")
    try:
        supply = float(lines[0][1])
    except ValueError:
        raise MeasureError(f"{path}: supply {lines[0][1]!r} is not a number") from None
    if not (math.isfinite(supply) and supply > 0):
        raise MeasureError(f"{path}: supply {supply!r} V is not positive")
    return supply, lines


def read_trials(path):
    """Supply and the searches of an offset search file, DOUT held low and then held high. The file gives
    input differences in uV: a window line opens each search, trial lines follow with widened lines among
    them, and a trials line with the search's count closes it, or an unbracketed line ends the file."""
    path = Path(path)
    supply, lines = _trial_file(path, TRIAL_HEADER, "an offset search")

    searches = {}
    search = None
    for number, words in enumerate(lines[2:], 3):
        kind = words[0]
        held = words[1] if len(words) > 1 else None
        if kind in ("window", "widened", "trials", "unbracketed"):
            if held not in HELD:
                raise MeasureError(f"{path}:{number}: held value {held!r} is neither low nor high")
            values = _numbers(path, number, words[1:], {"window": 3, "widened": 3, "trials": 2,
                                                         "unbracketed": 2}[kind])
        elif kind in HELD:
            held = kind
            values = _numbers(path, number, words, 4)
        else:
            raise MeasureError(f"{path}:{number}: unknown line {' '.join(words)[:60]!r}")

        if kind == "window":
            expected = HELD[len(searches)] if len(searches) < len(HELD) else None
            if search is not None and search.count is None:
                raise MeasureError(f"{path}:{number}: a window opens before the search held {search.held} closed")
            if held != expected:
                raise MeasureError(f"{path}:{number}: a window held {held} where the search held "
                                   f"{expected or 'nothing'} comes next")
            low, high = (value * 1e-6 for value in values)
            if not low < high:
                raise MeasureError(f"{path}:{number}: the window runs from {values[0]:g} to {values[1]:g} uV")
            search = searches[held] = Search(held, (low, high))
            continue
        if search is None or search.held != held:
            raise MeasureError(f"{path}:{number}: a line held {held} outside its search")
        if search.count is not None or search.unbracketed is not None:
            raise MeasureError(f"{path}:{number}: a line after the search held {held} closed")
        if kind in HELD:
            vdiff, preset, dout = values
            search.trials.append((vdiff * 1e-6, preset, dout))
        elif kind == "widened":
            search.widened.append((len(search.trials), values[0] * 1e-6, values[1] * 1e-6))
        elif kind == "trials":
            if values[0] != int(values[0]) or values[0] < 0:
                raise MeasureError(f"{path}:{number}: trial count {values[0]:g} is not a count")
            search.count = int(values[0])
        else:
            search.unbracketed = values[0] * 1e-6
    for held in HELD:
        if held in searches and searches[held].unbracketed is not None:
            raise MeasureError(f"{path}: the search held {held} never flips inside "
                               f"{abs(searches[held].unbracketed) * 1e3:.1f} mV of zero")
        if held not in searches:
            raise MeasureError(f"{path}: no search with DOUT held {held}")
        if searches[held].count is None:
            raise MeasureError(f"{path}: the search held {held} has no trial count")
    return supply, searches


def offset_from_search(supply, search, resolution_v=OFFSET_RESOLUTION_V, where="offset search"):
    """Input offset in V from one held value's search, replayed from its trials: each trial lies strictly inside
    the bracket that the earlier trials prove, or is an end of the window not tried yet, an end that misses
    widens the window on its side, and the last bracket is no wider than the resolution with both ends tried.
    DOUT must be at the held value before each trial."""
    held = search.held
    if held not in HELD:
        raise MeasureError(f"{where}: held value {held!r} is neither low nor high")
    where = f"{where}, DOUT held {held}"
    if search.count != len(search.trials):
        raise MeasureError(f"{where}: {len(search.trials)} trials written, where the search counts {search.count}")
    for vdiff, preset, _ in search.trials:
        if (preset > supply / 10) if held == "low" else (preset < supply * 9 / 10):
            raise MeasureError(f"{where}: DOUT is at {preset:.3f} V before the trial at {vdiff * 1e3:.3f} mV, "
                               f"not held {held}")

    # the bench prints six digits of a trial in uV
    def same(a, b):
        return abs(a - b) <= 1e-5 * max(abs(a), abs(b)) + 1e-10

    low, high = search.window
    low_tried = high_tried = False
    widened = list(search.widened)
    for index, (vdiff, _, dout) in enumerate(search.trials):
        above = dout > supply / 2
        if same(vdiff, low) and not low_tried:
            side = "low"
        elif same(vdiff, high) and not high_tried:
            side = "high"
        elif low < vdiff < high and not same(vdiff, low) and not same(vdiff, high):
            side = None
        else:
            raise MeasureError(f"{where}: the trial at {vdiff * 1e3:.4f} mV is already proved by the bracket "
                               f"{low * 1e3:.4f} to {high * 1e3:.4f} mV")
        grows = widened and widened[0][0] == index + 1
        missed = (side == "low" and above) or (side == "high" and not above)
        if missed != bool(grows):
            raise MeasureError(f"{where}: the window end at {vdiff * 1e3:.4f} mV "
                               + ("misses the flip and the window does not widen" if missed
                                  else "is not an end that missed, yet the window widens"))
        if missed:
            _, new_low, new_high = widened.pop(0)
            if side == "low" and not (same(new_high, vdiff) and new_low < vdiff):
                raise MeasureError(f"{where}: the window widens to {new_low * 1e3:.4f} to {new_high * 1e3:.4f} mV "
                                   f"below a missed end at {vdiff * 1e3:.4f} mV")
            if side == "high" and not (same(new_low, vdiff) and new_high > vdiff):
                raise MeasureError(f"{where}: the window widens to {new_low * 1e3:.4f} to {new_high * 1e3:.4f} mV "
                                   f"above a missed end at {vdiff * 1e3:.4f} mV")
            low, high = new_low, new_high
            low_tried, high_tried = side == "high", side == "low"
        elif above:
            high, high_tried = vdiff, True
        else:
            low, low_tried = vdiff, True
    if widened:
        raise MeasureError(f"{where}: the window widens without an end trial that missed")
    if not (low_tried and high_tried):
        raise MeasureError(f"{where}: the search stops with the window end at "
                           f"{(high if not high_tried else low) * 1e3:.4f} mV never tried")
    if high - low > resolution_v * (1 + 1e-6):
        raise MeasureError(f"{where}: the search stops at {(high - low) * 1e3:.4f} mV, wider than "
                           f"{resolution_v * 1e3:g} mV")

    # a trial close to the flip may still be resolving and is taken at half supply
    flip = (low + high) / 2
    for vdiff, _, dout in search.trials:
        if supply / 10 < dout < supply * 9 / 10 and abs(vdiff - flip) > OFFSET_RESOLVING_V * (1 + 1e-9):
            raise MeasureError(f"{where}: undecided, DOUT at {dout:.3f} V after the trial at {vdiff * 1e3:.3f} mV, "
                               f"{abs(vdiff - flip) * 1e3:.3f} mV from the flip at {flip * 1e3:.3f} mV")
    return flip


def offset_thresholds(low_v, high_v):
    """The offset figures in mV from the thresholds found with DOUT held low and held high: their mean, half
    their gap, and each of them."""
    return {"offset_mv": (low_v + high_v) / 2 * 1000, "offset_gap_mv": abs(high_v - low_v) / 2 * 1000,
            "offset_low_mv": low_v * 1000, "offset_high_mv": high_v * 1000}


def offset_folder(folder):
    """The offset figures of a run, with the sample's trial count over both searches and the number of times its
    windows widened."""
    path = Path(folder) / OFFSET_TRIALS
    supply, searches = read_trials(path)
    found = {held: offset_from_search(supply, searches[held], where=str(path)) for held in HELD}
    figures = offset_thresholds(found["low"], found["high"])
    figures["trials"] = sum(searches[held].count for held in HELD)
    figures["widened"] = sum(len(searches[held].widened) for held in HELD)
    return figures


# in-situ threshold search of the swing_offset bench
SWING_TRIALS = "swing_offset_trials.txt"
SWING_HEADER = ["read", "t_sae_ps", "dout_before_v", "dout_after_v", "diff_mv", "isolated"]
SWING_RESOLUTION_MV = 0.1
READS = (0, 1)


@dataclass
class Trial:
    """One timed read: t_sae in ps, DOUT before and after it in V, the differential at SAE in mV, positive when it
    favours the data read, and 1 when the selected mux leg was off as SAE reached half supply."""
    t_sae_ps: float
    before_v: float
    after_v: float
    diff_mv: float
    isolated: float

    def right(self, read, supply):
        return self.after_v > supply * 9 / 10 if read else self.after_v < supply / 10

    def held(self, read, supply):
        return self.before_v < supply / 10 if read else self.before_v > supply * 9 / 10


@dataclass
class SwingSearch:
    """One read's search as the bench wrote it: its start window in ps, its trials, the windows it widened to, the
    differential at which the read passed at the floor, the trial count and the end that it gave up on."""
    read: int
    window: tuple | None = None
    trials: list = field(default_factory=list)
    widened: list = field(default_factory=list)
    floor_mv: float | None = None
    count: int | None = None
    unbracketed: float | None = None


@dataclass
class Needed:
    """The least differential at SAE in mV that one read needs: found to the resolution, or only known to lie below
    the differential at which the read passed at the floor."""
    read: int
    value_mv: float
    below: bool = False


def read_swing(path, attached_ok=False):
    """Supply and the trials of each read of a swing_offset trial file: {read: SwingSearch}. A sweep writes trial
    lines only; a search opens each read with a window line and closes it with a trials line, or ends the file with
    an unbracketed line. A trial whose mux leg was still on when SAE reached half fails the file unless attached_ok,
    which a study of the read cycle itself may set."""
    path = Path(path)
    supply, lines = _trial_file(path, SWING_HEADER, "a swing_offset trial file")

    counts = {"window": 3, "widened": 3, "floor": 2, "trials": 2, "unbracketed": 2}
    searches = {}
    for number, words in enumerate(lines[2:], 3):
        kind = words[0]
        if kind in counts:
            values = _numbers(path, number, words[1:], counts[kind])
            read = _read(path, number, words[1])
        elif kind in ("0", "1"):
            values = _numbers(path, number, words, 6)
            read = int(kind)
            kind = "trial"
            if values[-1] not in (0, 1):
                raise MeasureError(f"{path}:{number}: isolated is {values[-1]:g}, neither 0 nor 1")
            if not (values[-1] or attached_ok):
                raise MeasureError(f"{path}:{number}: the mux leg is on when SAE reaches half in the read of {read} at "
                                   f"{values[0]:g} ps, so the amplifier decides with a bitline attached")
        else:
            raise MeasureError(f"{path}:{number}: unknown line {' '.join(words)[:60]!r}")
        search = searches.get(read)
        if kind == "window":
            if search is not None:
                raise MeasureError(f"{path}:{number}: a second window for the read of {read}")
            if any(other.count is None and other.unbracketed is None for other in searches.values()):
                raise MeasureError(f"{path}:{number}: a window opens before the last search closed")
            if not 0 < values[0] < values[1]:
                raise MeasureError(f"{path}:{number}: the window runs from {values[0]:g} to {values[1]:g} ps")
            searches[read] = SwingSearch(read, (values[0], values[1]))
            continue
        if search is None:
            if kind != "trial" or any(other.window is not None for other in searches.values()):
                raise MeasureError(f"{path}:{number}: a line of the read of {read} outside its search")
            search = searches[read] = SwingSearch(read)
        if search.count is not None or search.unbracketed is not None:
            raise MeasureError(f"{path}:{number}: a line after the search of the read of {read} closed")
        if kind == "trial":
            search.trials.append(Trial(*values))
        elif kind == "widened":
            search.widened.append((len(search.trials), values[0], values[1]))
        elif kind == "floor":
            search.floor_mv = values[0]
        elif kind == "trials":
            if values[0] != int(values[0]) or values[0] < 0:
                raise MeasureError(f"{path}:{number}: trial count {values[0]:g} is not a count")
            search.count = int(values[0])
        else:
            search.unbracketed = values[0]
    if not searches:
        raise MeasureError(f"{path}: no trials")
    for read in READS:
        search = searches.get(read)
        if search is None:
            raise MeasureError(f"{path}: no trials of the read of {read}")
        if search.unbracketed is not None:
            raise MeasureError(f"{path}: the read of {read} fails even with t_sae at {search.unbracketed:g} ps")
        if search.window is not None and search.count is None:
            raise MeasureError(f"{path}: the search of the read of {read} has no trial count")
    return supply, searches


def _read(path, number, word):
    if word not in ("0", "1"):
        raise MeasureError(f"{path}:{number}: read {word!r} is neither 0 nor 1")
    return int(word)


def needed_from_search(supply, search, resolution_mv=SWING_RESOLUTION_MV, where="swing search"):
    """The least differential at SAE that one read needs, replayed from its trials: the first trial is the floor of
    the window, and a read that passes there needs less than the floor gives; otherwise every later trial lies
    strictly inside the bracket that the earlier trials prove or is the window's upper end not tried yet, an end
    that fails widens the window, and the search ends with both ends tried and their differentials no further
    apart than the resolution. Every failed trial must have a smaller differential than every passed one, and DOUT
    must hold the other value before each trial."""
    read = search.read
    where = f"{where}, read of {read}"
    if search.window is None:
        raise MeasureError(f"{where}: a sweep, not a search")
    if search.count != len(search.trials):
        raise MeasureError(f"{where}: {len(search.trials)} trials written, where the search counts {search.count}")
    if not search.trials:
        raise MeasureError(f"{where}: no trials")
    for trial in search.trials:
        if not trial.held(read, supply):
            raise MeasureError(f"{where}: DOUT is at {trial.before_v:.3f} V before the trial at {trial.t_sae_ps:g} ps, "
                               f"not at {1 - read}")

    def same(a, b):
        return abs(a - b) <= 1e-5 * max(abs(a), abs(b)) + 1e-9

    low, high = search.window
    first = search.trials[0]
    if not same(first.t_sae_ps, low):
        raise MeasureError(f"{where}: the first trial at {first.t_sae_ps:g} ps is not the floor {low:g} ps")
    if first.right(read, supply):
        if len(search.trials) != 1 or search.widened or search.floor_mv is None:
            raise MeasureError(f"{where}: the read passes at the floor and the search goes on")
        if not same(search.floor_mv, first.diff_mv):
            raise MeasureError(f"{where}: the floor line gives {search.floor_mv:g} mV, the trial {first.diff_mv:g} mV")
        return Needed(read, first.diff_mv, below=True)
    if search.floor_mv is not None:
        raise MeasureError(f"{where}: a floor line, but the read fails at the floor")

    low_diff, high_diff, high_tried = first.diff_mv, None, False
    widened = list(search.widened)
    for index, trial in enumerate(search.trials[1:], 2):
        time = trial.t_sae_ps
        if same(time, high) and not high_tried:
            end = True
        elif low < time < high and not same(time, low) and not same(time, high):
            end = False
        else:
            raise MeasureError(f"{where}: the trial at {time:g} ps is already proved by the bracket {low:g} to "
                               f"{high:g} ps")
        passed = trial.right(read, supply)
        grows = bool(widened) and widened[0][0] == index
        if (end and not passed) != grows:
            raise MeasureError(f"{where}: the window end at {time:g} ps "
                               + ("fails and the window does not widen" if end and not passed
                                  else "is not an end that failed, yet the window widens"))
        if grows:
            _, new_low, new_high = widened.pop(0)
            if not (same(new_low, time) and new_high > time):
                raise MeasureError(f"{where}: the window widens to {new_low:g} to {new_high:g} ps above a failed "
                                   f"end at {time:g} ps")
            low, low_diff, high = new_low, trial.diff_mv, new_high
        elif passed:
            high, high_diff, high_tried = time, trial.diff_mv, True
        else:
            low, low_diff = time, trial.diff_mv
    if widened:
        raise MeasureError(f"{where}: the window widens without an end trial that failed")
    if not high_tried:
        raise MeasureError(f"{where}: the search stops with the window end at {high:g} ps never tried")

    failed = [trial.diff_mv for trial in search.trials if not trial.right(read, supply)]
    passed = [trial.diff_mv for trial in search.trials if trial.right(read, supply)]
    if max(failed) >= min(passed):
        raise MeasureError(f"{where}: a read fails at {max(failed):.4f} mV and passes at {min(passed):.4f} mV, so the "
                           "differential at SAE does not decide it")
    if high_diff - low_diff > resolution_mv * (1 + 1e-6):
        raise MeasureError(f"{where}: the search stops at {high_diff - low_diff:.4f} mV, wider than "
                           f"{resolution_mv:g} mV")
    return Needed(read, (low_diff + high_diff) / 2)


def least_both_ways(zero, one):
    """The least differential at SAE that reads both ways, and the same as a threshold on v(DL) - v(DLB) or None.

    The read of 1 needs DL above DLB by its own figure and the read of 0 needs DLB above DL by its own, so the
    greater of the two binds. As a threshold it is the held-low one (the read of 1's need) when the read of 1
    binds and the held-high one (minus the read of 0's need) otherwise. A need that passed at the floor is only
    known to lie below it, so when it may be the greater one, the threshold is not resolved and the least
    differential is the bound."""
    binding, other = (one, zero) if one.value_mv >= zero.value_mv else (zero, one)
    if binding.below or (other.below and other.value_mv >= binding.value_mv):
        return max(zero.value_mv, one.value_mv), None
    return binding.value_mv, binding.value_mv if binding.read else -binding.value_mv


def swing_folder(folder, attached_ok=False):
    """The figures of a swing_offset search run: the least differential at SAE that reads both ways, the in-situ
    threshold when it is resolved, each read's need, the trial count and the trials whose mux leg was still on
    when SAE reached half (none unless attached_ok)."""
    path = Path(folder) / SWING_TRIALS
    supply, searches = read_swing(path, attached_ok)
    needed = {read: needed_from_search(supply, searches[read], where=str(path)) for read in READS}
    least, threshold = least_both_ways(needed[0], needed[1])
    figures = {"least_mv": least, "resolved": float(threshold is not None)}
    if threshold is not None:
        figures["insitu_offset_mv"] = threshold
    figures.update({"needed_0_mv": needed[0].value_mv, "needed_1_mv": needed[1].value_mv,
                    "floor_0": float(needed[0].below), "floor_1": float(needed[1].below),
                    "trials": sum(searches[read].count for read in READS),
                    "attached": sum(not trial.isolated for read in READS for trial in searches[read].trials)})
    return figures


def swing_sweep(folder, attached_ok=False):
    """{read: [Trial]} of a swing_offset sweep run, each read's trials in rising t_sae."""
    path = Path(folder) / SWING_TRIALS
    supply, searches = read_swing(path, attached_ok)
    found = {}
    for read in READS:
        search = searches[read]
        if search.window is not None:
            raise MeasureError(f"{path}: a search, not a sweep")
        times = [trial.t_sae_ps for trial in search.trials]
        if len(times) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise MeasureError(f"{path}: the sweep of the read of {read} does not rise in t_sae over two trials or more")
        for trial in search.trials:
            if not trial.held(read, supply):
                raise MeasureError(f"{path}: DOUT is at {trial.before_v:.3f} V before the read of {read} at "
                                   f"{trial.t_sae_ps:g} ps, not at {1 - read}")
        found[read] = search.trials
    return supply, found


SENSES = ("max", "min")


def worst(figure, values, sense, valid=None):
    """The worst of a figure's values over the corners, and its corner.

    values maps corner to value. With sense "max" the greatest value is worst (a delay, a sigma), with "min" the
    least (a margin, a differential). valid is an open range (low, high), either end None. A tie goes to the
    corner named first."""
    if sense not in SENSES:
        raise MeasureError(f"{figure}: sense {sense!r} is neither max nor min")
    if not values:
        raise MeasureError(f"{figure}: no corners to reduce")
    low, high = valid if valid is not None else (None, None)
    found = None
    for corner, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise MeasureError(f"{figure} at {corner}: {value!r} is not a number")
        if not math.isfinite(value):
            raise MeasureError(f"{figure} at {corner}: {value!r} is not finite")
        if (low is not None and value <= low) or (high is not None and value >= high):
            raise MeasureError(f"{figure} at {corner}: {value:g} is outside its valid range ({low}, {high})")
        if found is None or (value > found[0] if sense == "max" else value < found[0]):
            found = (value, corner)
    return found


MEASURES = {"snm": snm_folder, "offset": offset_folder, "swing": swing_folder}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or len(argv) > 2 or argv[0] not in MEASURES:
        print("usage: python3 -m samsize.measure snm|offset|swing [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = MEASURES[argv[0]](folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

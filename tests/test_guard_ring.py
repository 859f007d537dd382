import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import sense_amp
from layout.rules import guard_ring

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "layout" / "sense_amp.py"
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0)}

# ring of the small cases, nm
WIDTH, HEIGHT, RING = 6000, 4000, 300


def shape(cell, name, box):
    """A box given in nm, written in the layout's own database unit."""
    step = round(cell.layout().dbu * 1000)
    scaled = db.Box(box.left // step, box.bottom // step, box.right // step, box.top // step)
    cell.shapes(cell.layout().layer(*LAYERS[name])).insert(scaled)


def split(box, gap_at, gap):
    """The side in two pieces with a gap of the given width starting at gap_at along it."""
    if box.width() > box.height():
        return [db.Box(box.left, box.bottom, gap_at, box.top), db.Box(gap_at + gap, box.bottom, box.right, box.top)]
    return [db.Box(box.left, box.bottom, box.right, gap_at), db.Box(box.left, gap_at + gap, box.right, box.top)]


def draw_ring(cell, left, right, remove=(), gaps=None, bare=(), contacts=None, uncovered=False):
    """A contacted ring of ties from left to right, HEIGHT tall."""
    sides = {
        "bottom": db.Box(left, 0, right, RING),
        "top": db.Box(left, HEIGHT - RING, right, HEIGHT),
        "left": db.Box(left, RING, left + RING, HEIGHT - RING),
        "right": db.Box(right - RING, RING, right, HEIGHT - RING),
    }
    for side, box in sides.items():
        if side in remove:
            continue
        pieces = split(box, *gaps[side]) if gaps and side in gaps else [box]
        for piece in pieces:
            shape(cell, "Activ", piece)
            shape(cell, "pSD", piece.enlarged(30, 30))
            if not (uncovered and side == "top"):
                shape(cell, "Metal1", piece)
        if uncovered and side == "top":
            shape(cell, "Metal1", db.Box(box.left, box.bottom, box.right - 10, box.top))
        if side in bare:
            continue
        count = (contacts or {}).get(side, 8)
        for index in range(count):
            fraction = (index + 1) / (count + 1)
            along = box.width() > box.height()
            x = round(box.left + fraction * box.width()) if along else box.center().x
            y = box.center().y if along else round(box.bottom + fraction * box.height())
            if any(piece.contains(db.Point(x, y)) for piece in pieces):
                shape(cell, "Cont", db.Box(x - 80, y - 80, x + 80, y + 80))


def build(tmp_path, outside=False, ring=True, pair=True, gates=True, well=False, pitch=800, rings=None, dbu=0.001,
          **sides):
    """A top cell with rings of ties and a mirrored instance of a pair cell with six gates."""
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell("sense_amp")

    if pair:
        cell = layout.create_cell(guard_ring.PAIR_CELL)
        for index in range(6):
            left = index * pitch + (4000 if outside and index == 5 else 0)
            shape(cell, "Activ", db.Box(left, 0, left + 500, 1500))
            if gates:
                shape(cell, "GatPoly", db.Box(left + 185, -180, left + 315, 1680))
        step = round(dbu * 1000)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.M0, 800 // step, 2800 // step)))

    if ring:
        for left, right in rings or [(0, WIDTH)]:
            draw_ring(top, left, right, **sides)
    if well:
        shape(top, "NWell", db.Box(-500, -500, WIDTH + 500, HEIGHT + 500))

    path = tmp_path / "case.gds"
    layout.write(str(path))
    return path


def run(path):
    return subprocess.run([sys.executable, "-m", "layout.rules.guard_ring", str(path)], capture_output=True, text=True,
                          cwd=ROOT)


def gap_of(line):
    return float(re.search(r"largest gap ([0-9.]+) um", line).group(1))


def test_complete_ring_passes(tmp_path):
    result = run(build(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.startswith("guard_ring: PASS largest gap 0.000 um: 6 gates")


@pytest.mark.parametrize("side, opening", [("top", WIDTH - 2 * RING), ("left", HEIGHT - 2 * RING)])
def test_ring_without_a_side_fails(tmp_path, side, opening):
    result = run(build(tmp_path, remove=(side,)))
    assert result.returncode == 1
    assert result.stdout.startswith("guard_ring: FAIL")
    assert "6 of 6 gates" in result.stdout
    assert gap_of(result.stdout) == opening / 1000


def test_gap_of_one_grid_step_fails(tmp_path):
    verdict = guard_ring.check(build(tmp_path, gaps={"left": (2000, 5)}))
    assert not verdict.passed
    assert verdict.gap_um == pytest.approx(0.005)


@pytest.mark.parametrize("gaps", [{"left": (2000, 10), "right": (2000, 30)}, {"left": (2000, 30), "right": (2000, 10)}])
def test_largest_of_two_gaps_is_reported(tmp_path, gaps):
    verdict = guard_ring.check(build(tmp_path, gaps=gaps))
    assert not verdict.passed
    assert verdict.gap_um == pytest.approx(0.030)


def test_gap_in_a_long_side_is_measured(tmp_path):
    verdict = guard_ring.check(build(tmp_path, gaps={"top": (3000, 120)}))
    assert verdict.gap_um == pytest.approx(0.120)


def test_gap_of_one_database_unit_fails(tmp_path):
    verdict = guard_ring.check(build(tmp_path, dbu=0.005, gaps={"right": (2000, 5)}))
    assert verdict.outside == 6
    assert verdict.gap_um == pytest.approx(0.005)


@pytest.mark.parametrize("rings", [[(0, 6300), (6700, 9700)], [(0, 3100), (3500, 9700)]])
def test_gates_split_over_two_rings_fail(tmp_path, rings):
    verdict = guard_ring.check(build(tmp_path, pitch=1600, rings=rings))
    assert verdict.outside == 2
    assert verdict.gap_um == pytest.approx(0.400)


def test_pair_device_outside_the_ring_fails(tmp_path):
    result = run(build(tmp_path, outside=True))
    assert result.returncode == 1
    assert result.stdout.startswith("guard_ring: FAIL largest gap 0.000 um: 1 of 6 gates")


def test_side_without_contacts_fails(tmp_path):
    result = run(build(tmp_path, bare=("left",)))
    assert result.returncode == 1
    assert result.stdout.startswith("guard_ring: FAIL largest gap 0.000 um")
    assert "no Cont on the ring's left side" in result.stdout


def test_one_contact_on_a_side_is_enough(tmp_path):
    assert guard_ring.check(build(tmp_path, contacts={"right": 1})).passed


def test_metal1_short_of_the_ring_fails(tmp_path):
    verdict = guard_ring.check(build(tmp_path, uncovered=True))
    assert not verdict.passed
    assert any("Metal1 leaves" in problem for problem in verdict.problems)


def test_ring_in_a_well_is_no_tie(tmp_path):
    result = run(build(tmp_path, well=True))
    assert result.returncode == 2
    assert result.stdout.startswith("guard_ring: FAIL error: no substrate tie")


def test_missing_gds_is_an_error(tmp_path):
    result = run(tmp_path / "none.gds")
    assert result.returncode == 2
    assert result.stdout.startswith("guard_ring: FAIL error:")
    assert "no such GDS file" in result.stdout


def test_garbled_gds_is_an_error(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    result = run(path)
    assert result.returncode == 2
    assert "not readable as GDS" in result.stdout


def test_cell_without_ring_is_an_error(tmp_path):
    result = run(build(tmp_path, ring=False))
    assert result.returncode == 2
    assert "no substrate tie" in result.stdout


def test_single_strip_is_no_ring(tmp_path):
    result = run(build(tmp_path, remove=("top", "left", "right")))
    assert result.returncode == 2
    assert "form no ring" in result.stdout


def test_missing_pair_cell_is_an_error(tmp_path):
    result = run(build(tmp_path, pair=False))
    assert result.returncode == 2
    assert f"no cell {guard_ring.PAIR_CELL}" in result.stdout


def test_pair_cell_without_gates_is_an_error(tmp_path):
    result = run(build(tmp_path, gates=False))
    assert result.returncode == 2
    assert "has no gates" in result.stdout


def rule(*words):
    return subprocess.run([sys.executable, "-m", "layout.rules.guard_ring", *words], capture_output=True, text=True,
                          cwd=ROOT)


@pytest.mark.parametrize("words", [[], ["one.gds", "two.gds"], ["--gap", "case.gds"]])
def test_wrong_arguments_are_an_error(words):
    result = rule(*words)
    assert result.returncode == 2
    assert result.stderr.startswith("usage: python3 -m layout.rules.guard_ring") and not result.stdout


@pytest.mark.parametrize("word", ["-h", "--help"])
def test_help_prints_the_usage(word):
    result = rule(word)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("usage: python3 -m layout.rules.guard_ring [-h] LAYOUT.gds")
    assert "no such GDS file" not in result.stdout + result.stderr


def test_file_named_like_an_option_follows_a_double_dash():
    result = rule("--", "-h")
    assert result.returncode == 2
    assert result.stdout.startswith("guard_ring: FAIL error: -h: no such GDS file")


def generate(tmp_path, sizes):
    out = tmp_path / "sense_amp.gds"
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout",
                       KLAYOUT_PYTHONPATH=str(ROOT))
    result = subprocess.run(["klayout", "-zz", "-rd", f"sizes={sizes}", "-rd", f"out={out}", "-r", str(GENERATOR)],
                            capture_output=True, text=True, cwd=ROOT, env=environment)
    return result, out


def test_generated_cell_passes(tmp_path):
    result, out = generate(tmp_path, ROOT / "design" / "sizes.toml")
    assert result.returncode == 0, result.stderr
    verdict = run(out)
    assert verdict.returncode == 0, verdict.stdout
    assert verdict.stdout.startswith("guard_ring: PASS largest gap 0.000 um: 6 gates")


def sizes_with(tmp_path, key, value):
    text = (ROOT / "design" / "sizes.toml").read_text()
    text, count = re.subn(rf"(?m)^{key} = .*$", f"{key} = {value}", text)
    assert count == 1
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("key, value", [("tail_w", 10.00), ("tail_w", 0.15), ("input_l", 1.00), ("input_w", 0.30)])
def test_generator_takes_sizes_at_the_bounds(tmp_path, key, value):
    _, width, length = sense_amp.load_sizes(sizes_with(tmp_path, key, value))[key[:-2]]
    drawn = length if key.endswith("_l") else width * (2 if key == "input_w" else 1)
    assert drawn == pytest.approx(value)


@pytest.mark.parametrize("key, value, message", [
    ("tail_w", 16.01, "sense_amp.tail_w = 16.01 um is outside"),
    ("tail_w", 0.14, "sense_amp.tail_w = 0.14 um is outside"),
    ("input_l", 1.01, "sense_amp.input_l = 1.01 um is outside"),
    ("input_w", 1.01, "sense_amp.input_w = 1.01 um cannot be drawn as 2 pieces"),
    ("reset_w", 0.155, "sense_amp.reset_w = 0.155 um is off the 10 nm grid"),
    ("reset_w", '"wide"', "sense_amp.reset_w = 'wide' is not a number"),
])
def test_generator_refuses_sizes_it_cannot_draw(tmp_path, key, value, message):
    with pytest.raises(sense_amp.LayoutError, match=re.escape(message)):
        sense_amp.load_sizes(sizes_with(tmp_path, key, value))


def test_generator_refuses_a_missing_key(tmp_path):
    text = re.sub(r"(?m)^latch_tail_l = .*\n", "", (ROOT / "design" / "sizes.toml").read_text())
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    with pytest.raises(sense_amp.LayoutError, match="missing key sense_amp.latch_tail_l"):
        sense_amp.load_sizes(path)


def test_generator_exits_with_the_key_named(tmp_path):
    result, out = generate(tmp_path, sizes_with(tmp_path, "latch_pmos_w", 16.5))
    assert result.returncode != 0
    assert "sense_amp.latch_pmos_w = 16.5 um is outside" in result.stderr
    assert not out.exists()

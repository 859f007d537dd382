import math
import os
import sys
from pathlib import Path

import klayout.db as db

from samsize import sizes as sizes_file

KIT = "ihp-sg13g2"
LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
}
PIN, LABEL = 2, 25

# cut sizes, nm
CONTACT = 160
CONTACT_SPACE = 180
VIA = 190


class GeometryError(ValueError):
    """A size that a generator cannot draw clean."""


def check_sizes(section, sizes, ranges, pieces=None, where=None):
    """Refuse a missing key, a size outside its drawable range, or one off the grid of its pieces."""
    pieces = pieces or {}
    prefix = f"{where}: " if where else ""
    for key, (least, greatest) in ranges.items():
        name = f"{section}.{key}"
        if key not in sizes:
            raise GeometryError(f"{prefix}missing key {name}")
        value = sizes[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise GeometryError(f"{prefix}{name} = {value!r} is not a number")
        count = pieces.get(key, 1)
        allowed = f"drawable {least:.2f} to {greatest:.2f} um"
        if not least - 1e-9 <= value <= greatest + 1e-9:
            raise GeometryError(f"{prefix}{name} = {value} um is outside the {allowed}")
        if not sizes_file.on_grid(value / count):
            grid = f"{sizes_file.GRID_UM * 1000:g} nm grid"
            if count == 1:
                raise GeometryError(f"{prefix}{name} = {value} um is off the {grid} ({allowed})")
            raise GeometryError(f"{prefix}{name} = {value} um cannot be drawn as {count} pieces on the {grid} "
                                f"({allowed} in steps of {count * sizes_file.GRID_UM * 1000:g} nm)")


def load_kit():
    """The kit's PCell library in a plain Python process; klayout -zz has it from KLAYOUT_PATH already."""
    if db.Library.library_by_name(LIBRARY) is not None:
        return
    # the shell's KLAYOUT_PATH and PDK may name another kit, so each place is tried for the IHP library
    folders = [folder for folder in os.environ.get("KLAYOUT_PATH", "").split(os.pathsep) if folder]
    if os.environ.get("PDK_ROOT"):
        folders.append(os.path.join(os.environ["PDK_ROOT"], KIT, "libs.tech", "klayout"))
    for folder in folders:
        python = os.path.join(folder, "python")
        if os.path.isdir(os.path.join(python, "sg13g2_pycell_lib")):
            break
    else:
        raise RuntimeError(f"no {KIT} PCell library in KLAYOUT_PATH or under PDK_ROOT")
    for path in (python, os.path.join(python, "pycell4klayout-api", "source", "python")):
        if path not in sys.path:
            sys.path.append(path)
    import sg13g2_pycell_lib  # noqa: F401  registers the library
    if db.Library.library_by_name(LIBRARY) is None:
        raise RuntimeError(f"the {KIT} Python library under {python} did not register {LIBRARY}")


def nm(value_um):
    return int(round(value_um * 1000))


def load_sizes(path):
    return sizes_file.load(path)["bitcell"]


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = TECHNOLOGY
    return layout


def layer(layout, name, purpose=0):
    number, datatype = LAYERS[name]
    return layout.layer(number, purpose or datatype)


def box(cell, name, left, bottom, right, top):
    layout = cell.layout()
    cell.shapes(layer(layout, name)).insert(db.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))


def device(layout, name, width_um, length_um):
    load_kit()
    params = {"w": f"{width_um:.3f}u", "l": f"{length_um:.3f}u", "ng": "1"}
    cell = layout.create_cell(name, LIBRARY, params)
    if cell is None:
        raise RuntimeError(f"no PCell {name} in {LIBRARY}; is KLAYOUT_PATH set to the kit's klayout folder?")
    return cell


def place(cell, child, trans):
    return cell.insert(db.CellInstArray(child.cell_index(), trans))


def cut(cell, name, x, y, size):
    half = size // 2
    box(cell, name, x - half, y - half, x + half, y + half)


def contacts(cell, x, y):
    cut(cell, "Cont", x, y, CONTACT)


def contact_row(cell, left, right, y):
    """Contacts centred on y, spread evenly between left and right."""
    pitch = CONTACT + CONTACT_SPACE
    count = max(1, (right - left - CONTACT) // pitch + 1)
    start = (left + right) // 2 - (count - 1) * pitch // 2
    for index in range(count):
        contacts(cell, start + index * pitch, y)


def via(cell, level, x, y):
    cut(cell, f"Via{level}", x, y, VIA)


def pin_label(cell, metal, text, left, bottom, right, top):
    layout = cell.layout()
    cell.shapes(layer(layout, metal, PIN)).insert(db.Box(left, bottom, right, top))
    cell.shapes(layer(layout, metal, LABEL)).insert(db.Text(text, db.Trans((left + right) // 2, (bottom + top) // 2)))


def write(layout, cell, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    for other in list(layout.top_cells()):
        if other.cell_index() != cell.cell_index():
            layout.delete_cell_rec(other.cell_index())
    layout.write(str(path))

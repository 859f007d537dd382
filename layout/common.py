import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from samsize import sizes as sizes_file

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

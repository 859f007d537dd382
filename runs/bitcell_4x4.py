"""A 4 by 4 bitcell array of two by two tiles, so that every row and column is mirrored and two cells also abut at
their lower edges, which the tile alone never shows. Run by runs/bounds_points.py through KLayout:

klayout -zz -rd sizes=SIZES -rd out=GDS -r runs/bitcell_4x4.py
"""

import sys

import klayout.db as db

from layout.bitcell_2x2 import tile
from layout.common import GeometryError, load_sizes, new_layout, place, write

from samsize.sizes import SizesError


def array(layout, sizes):
    quarter, geometry = tile(layout, sizes)
    width, height = 2 * geometry["width"], 2 * geometry["height"]
    top = layout.create_cell("bitcell_4x4")
    for row in (0, 1):
        for column in (0, 1):
            place(top, quarter, db.Trans(column * width, row * height))
    return top, geometry


def main(sizes_path, out_path):
    layout = new_layout()
    try:
        top, geometry = array(layout, load_sizes(sizes_path))
    except (GeometryError, SizesError) as error:
        sys.stderr.write(f"bitcell_4x4: {error}\n")
        sys.exit(1)
    write(layout, top, out_path)
    print(f"bitcell_4x4 {4 * geometry['width'] / 1000:.3f} x {4 * geometry['height'] / 1000:.3f} um")


main(globals().get("sizes", "design/sizes.toml"), globals().get("out", "build/gds/bitcell_4x4.gds"))

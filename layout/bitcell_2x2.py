import sys

import klayout.db as db

from layout.bitcell import BITLINE_WIDTH, draw
from layout.common import GeometryError, box, load_sizes, new_layout, pin_label, place, via, write

from samsize.sizes import SizesError

METAL4_WIDTH = 200


def tile(layout, sizes):
    bitcell, geometry = draw(layout, sizes)
    width, height = geometry["width"], geometry["height"]
    array = layout.create_cell("bitcell_2x2")

    # rows mirror about the shared supply rail, columns about their common edge
    placements = {
        (0, 0): db.Trans(),
        (0, 1): db.Trans(db.Trans.M90, 2 * width, 0),
        (1, 0): db.Trans(db.Trans.M0, 0, 2 * height),
        (1, 1): db.Trans(db.Trans.R180, 2 * width, 2 * height),
    }
    for trans in placements.values():
        place(array, bitcell, trans)

    # the two ground rails joined on metal4 in the middle of each column
    rail = db.Box(*geometry["ground"])
    lower, upper = rail.center().y, 2 * height - rail.center().y
    for column in (0, 1):
        x = (placements[(0, column)] * db.Point(geometry["middle"], 0)).x
        for y in (lower, upper):
            via(array, 3, x, y)
        box(array, "Metal4", x - METAL4_WIDTH // 2, lower - rail.height() // 2,
            x + METAL4_WIDTH // 2, upper + rail.height() // 2)

    # ports on the cells' metal
    for column in (0, 1):
        trans = placements[(0, column)]
        for port, x in zip(("BL", "BLB"), geometry["bitlines"]):
            line = trans * db.Box(x - BITLINE_WIDTH // 2, 0, x + BITLINE_WIDTH // 2, height)
            pin_label(array, "Metal2", f"{port}{column}", line.left, 0, line.right, 2 * height)
    for row in (0, 1):
        strap = placements[(row, 0)] * db.Box(*geometry["word"])
        pin_label(array, "Metal3", f"WL{row}", strap.left, strap.bottom, 2 * width, strap.top)
    supply = placements[(0, 0)] * db.Box(*geometry["supply"])
    pin_label(array, "Metal1", "VDD", supply.left, supply.bottom, 2 * width, 2 * height - supply.bottom)
    pin_label(array, "Metal3", "VSS", rail.left, rail.bottom, 2 * width, rail.top)
    return array, geometry


def main(sizes_path, out_path):
    layout = new_layout()
    try:
        array, geometry = tile(layout, load_sizes(sizes_path))
    except (GeometryError, SizesError) as error:
        sys.stderr.write(f"bitcell_2x2: {error}\n")
        sys.exit(1)
    write(layout, array, out_path)
    print(f"bitcell_2x2 {2 * geometry['width'] / 1000:.3f} x {2 * geometry['height'] / 1000:.3f} um")


if __name__ == "__main__":
    main(globals().get("sizes", "design/sizes.toml"), globals().get("out", "build/gds/bitcell_2x2.gds"))

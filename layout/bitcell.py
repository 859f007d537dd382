import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

from common import (box, contact_row, contacts, device, layer, load_sizes, new_layout, nm, pin_label, place,
                    via1, write)

# spacings used below, nm
ACTIV_SPACE = 210
POLY_SPACE = 180
POLY_TO_ACTIV = 70
METAL1_SPACE = 180
CONTACT_PAD = 300
NWELL_OVER_PACTIV = 310
NWELL_OVER_NTAP = 240
PSD_TO_GATE = 300
PSD_TO_NACTIV = 180
TIE = 300
TIE_MARGIN = 105
PSD_OVER_TIE = 30


def outline(cell):
    """Bounding boxes of a device PCell by layer name, and its source/drain contacts sorted by x."""
    layout = cell.layout()
    found = {name: cell.bbox_per_layer(layer(layout, name)) for name in ("Activ", "GatPoly", "Metal1", "pSD", "NWell")}
    cuts = sorted((shape.box for shape in cell.shapes(layer(layout, "Cont")).each()), key=lambda cut: cut.left)
    found["contacts"] = (cuts[0], cuts[-1])
    return found


def draw(layout, sizes, name="bitcell"):
    """The bitcell, its origin at the lower left; returns (cell, geometry in nm)."""
    cell = layout.create_cell(name)

    pull_down = device(layout, "nmos", sizes["pull_down_w"], sizes["pull_down_l"])
    pass_gate = device(layout, "nmos", sizes["pass_gate_w"], sizes["pass_gate_l"])
    pull_up = device(layout, "pmos", sizes["pull_up_w"], sizes["pull_up_l"])
    down, passing, up = outline(pull_down), outline(pass_gate), outline(pull_up)
    pass_width = nm(sizes["pass_gate_w"])

    # columns, left half
    down_x = NWELL_OVER_PACTIV + up["GatPoly"].left - down["GatPoly"].left - up["Activ"].left
    up_x = down_x + down["GatPoly"].left - up["GatPoly"].left
    gate_left, gate_right = down_x + down["GatPoly"].left, down_x + down["GatPoly"].right
    q_left_contact = down["contacts"][0]
    pass_x = min(down_x + q_left_contact.center().x, gate_left - POLY_TO_ACTIV - pass_width // 2)
    pass_x -= pass_x % 10
    ground_contact = down["contacts"][1]
    ground_left, ground_right = down_x + ground_contact.left, down_x + ground_contact.right
    supply_contact = up["contacts"][1]
    supply_left, supply_right = up_x + supply_contact.left, up_x + supply_contact.right
    strip_left = min(pass_x - 80, down_x + q_left_contact.left)
    strip_right = down_x + q_left_contact.right

    middle = max(down_x + down["Activ"].right + ACTIV_SPACE // 2,
                 up_x + up["Activ"].right + ACTIV_SPACE // 2,
                 ground_right + METAL1_SPACE + 80)
    middle += -middle % 10
    width = 2 * middle

    # rows
    substrate_top = TIE_MARGIN + TIE
    implant_top = substrate_top + PSD_OVER_TIE
    pass_bottom = max(substrate_top + ACTIV_SPACE, implant_top + PSD_TO_NACTIV)
    pass_bottom += -pass_bottom % 10
    pass_top = pass_bottom + passing["Activ"].right
    line_bottom, line_top = pass_bottom + passing["GatPoly"].left, pass_bottom + passing["GatPoly"].right
    bit_y = pass_bottom + passing["contacts"][0].center().x
    node_y = pass_bottom + passing["contacts"][1].center().x
    down_y = max(pass_top + ACTIV_SPACE, line_top + POLY_SPACE - down["GatPoly"].bottom,
                 implant_top + PSD_TO_GATE)
    down_top = down_y + down["Activ"].top
    lower_row = down_top + METAL1_SPACE
    upper_row = lower_row + 160 + METAL1_SPACE
    up_y = upper_row + 160 + METAL1_SPACE - up["Metal1"].bottom
    up_y = max(up_y, upper_row + 230 + POLY_TO_ACTIV - up["Activ"].bottom)
    tap_bottom = up_y + max(up["Activ"].top + ACTIV_SPACE, up["pSD"].top + 40, up["GatPoly"].top + POLY_TO_ACTIV)
    tap_bottom += -tap_bottom % 10
    tap_top = tap_bottom + TIE
    height = tap_top + NWELL_OVER_NTAP
    well_bottom = up_y + up["Activ"].bottom - NWELL_OVER_PACTIV

    mirror = db.Trans(db.Trans.M90, width, 0)
    halves = (db.Trans(), mirror)

    # transistors
    for half in halves:
        place(cell, pull_down, half * db.Trans(down_x, down_y))
        place(cell, pull_up, half * db.Trans(up_x, up_y))
        place(cell, pass_gate, half * db.Trans(db.Trans.R90, pass_x + pass_width // 2, pass_bottom))

    # substrate tie and ground rail
    box(cell, "Activ", TIE_MARGIN, TIE_MARGIN, width - TIE_MARGIN, substrate_top)
    box(cell, "pSD", 0, 0, width, implant_top)
    contact_row(cell, 300, width - 300, substrate_top - TIE // 2)
    box(cell, "Metal1", 0, 0, width, substrate_top)

    # well tie and supply rail
    box(cell, "NWell", 0, well_bottom, width, height)
    box(cell, "Activ", NWELL_OVER_NTAP, tap_bottom, width - NWELL_OVER_NTAP, tap_top)
    contact_row(cell, 300, width - 300, (tap_bottom + tap_top) // 2)
    box(cell, "Metal1", 0, tap_bottom, width, height)

    # wordline poly across the cell
    word_y = (line_bottom + line_top) // 2
    box(cell, "GatPoly", 0, line_bottom, width, line_top)
    box(cell, "GatPoly", middle - CONTACT_PAD // 2, word_y - CONTACT_PAD // 2, middle + CONTACT_PAD // 2, word_y + CONTACT_PAD // 2)
    contacts(cell, middle, word_y)
    word_pad = (middle - 80, word_y - 300, middle + 80, word_y + 300)
    box(cell, "Metal1", *word_pad)

    # inverter gates through the gap
    for half in halves:
        gate = half * db.Box(gate_left, down_top + 100, gate_right, up_y + up["GatPoly"].bottom + 50)
        box(cell, "GatPoly", gate.left, gate.bottom, gate.right, gate.top)

    # cross coupling: the right gate taps Q on the lower row, the left gate taps QB on the upper row
    right_tap = middle + 250
    left_tap = width - right_tap
    for tap_x, row, gate_edge in ((right_tap, lower_row, width - gate_left), (left_tap, upper_row, gate_left)):
        pad_bottom = row - 70
        box(cell, "GatPoly", min(tap_x - 150, gate_edge), pad_bottom, max(tap_x + 150, gate_edge), pad_bottom + CONTACT_PAD)
        contacts(cell, tap_x, row + 80)
    box(cell, "Metal1", strip_left, lower_row, right_tap + 130, lower_row + 160)
    box(cell, "Metal1", left_tap - 130, upper_row, width - strip_left, upper_row + 160)

    # storage nodes, supply and ground straps, bitline pads
    for half in halves:
        shapes = [
            db.Box(strip_left, node_y - 80, strip_right, up_y + up["Metal1"].top),
            db.Box(ground_left, 0, ground_right, down_y + down["Metal1"].top),
            db.Box(supply_left, up_y + up["Metal1"].bottom, supply_right, height),
            db.Box(pass_x - 150, bit_y - 150, pass_x + 150, bit_y + 150),
        ]
        for shape in shapes:
            shape = half * shape
            box(cell, "Metal1", shape.left, shape.bottom, shape.right, shape.top)

        # implant out to the edge, so that mirrored neighbours merge rather than leave a narrow gap
        implant = half * db.Box(0, up_y + up["pSD"].bottom, up_x + up["pSD"].right, up_y + up["pSD"].top)
        box(cell, "pSD", implant.left, implant.bottom, implant.right, implant.top)
        via = half * db.Point(pass_x, bit_y)
        via1(cell, via.x, via.y)
        line = half * db.Box(pass_x - 100, 0, pass_x + 100, height)
        box(cell, "Metal2", line.left, line.bottom, line.right, line.top)

    geometry = {
        "width": width,
        "height": height,
        "middle": middle,
        "bitlines": (pass_x, width - pass_x),
        "word": word_pad,
        "nodes": ((strip_left, lower_row, strip_right, up_y), (width - strip_right, lower_row, width - strip_left, up_y)),
        "ground": (0, 0, width, substrate_top),
        "supply": (0, tap_bottom, width, height),
    }
    return cell, geometry


def label_ports(cell, geometry, names):
    """Pin shapes and labels; names maps BL BLB WL Q QB VDD VSS to the net names wanted (None to leave one out)."""
    height = geometry["height"]
    for port, x in zip(("BL", "BLB"), geometry["bitlines"]):
        if names.get(port):
            pin_label(cell, "Metal2", names[port], x - 100, 0, x + 100, height)
    places = {"WL": geometry["word"], "VSS": geometry["ground"], "VDD": geometry["supply"],
              "Q": geometry["nodes"][0], "QB": geometry["nodes"][1]}
    for port, place in places.items():
        if names.get(port):
            pin_label(cell, "Metal1", names[port], *place)


def main(sizes_path, out_path):
    layout = new_layout()
    cell, geometry = draw(layout, load_sizes(sizes_path))
    label_ports(cell, geometry, {port: port for port in ("BL", "BLB", "WL", "Q", "QB", "VDD", "VSS")})
    write(layout, cell, out_path)
    print(f"bitcell {geometry['width'] / 1000:.3f} x {geometry['height'] / 1000:.3f} um")


if __name__ == "__main__":
    main(globals().get("sizes", "design/sizes.toml"), globals().get("out", "build/gds/bitcell.gds"))

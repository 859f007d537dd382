import sys

import klayout.db as db

from layout.common import (CONTACT, VIA, GeometryError, box, check_sizes, contact_row, contacts, device, layer,
                           load_sizes, new_layout, nm, pin_label, place, via, write)

from samsize.sizes import SizesError

SECTION = "bitcell"

# sizes at which signoff's DRC and LVS find the 2x2 tile clean, um
DRAWABLE = {
    "pull_down_w": (0.15, 2.00),
    "pull_down_l": (0.13, 0.50),
    "pass_gate_w": (0.15, 2.00),
    "pass_gate_l": (0.13, 0.50),
    "pull_up_w": (0.15, 1.00),
    "pull_up_l": (0.13, 0.50),
}

# spacings used below, nm
ACTIV_SPACE = 210
POLY_SPACE = 180
POLY_TO_ACTIV = 70
METAL1_SPACE = 180
CONTACT_PAD = 300
NWELL_OVER_PACTIV = 310
NWELL_OVER_NTAP = 240
PSD_TO_NTAP = 30
CONTACT_TO_PSD = 90
ACTIV_OVER_CONTACT = 70
TIE = 300

# pads and straps, nm
VIA_PAD = (440, VIA + 20)
METAL2_LANDING = (480, 300)
METAL3_STRAP = 300
BITLINE_WIDTH = 200

# smallest implant, nm2
PSD_AREA = 250000


def drawable():
    """{key: (least, greatest)} in um of the sizes that the bitcell is drawn clean at."""
    return dict(DRAWABLE)


def outline(cell):
    """Bounding boxes of a device PCell by layer name, and its source/drain contacts sorted by x."""
    layout = cell.layout()
    found = {name: cell.bbox_per_layer(layer(layout, name)) for name in ("Activ", "GatPoly", "Metal1", "pSD", "NWell")}
    cuts = sorted((shape.box for shape in cell.shapes(layer(layout, "Cont")).each()), key=lambda cut: cut.left)
    found["contacts"] = (cuts[0], cuts[-1])
    return found


def via_stack(cell, x, y):
    """Metal1 pad, via1, metal2 landing and via2, centred on one point."""
    pad_width, pad_height = VIA_PAD
    box(cell, "Metal1", x - pad_width // 2, y - pad_height // 2, x + pad_width // 2, y + pad_height // 2)
    via(cell, 1, x, y)
    landing_width, landing_height = METAL2_LANDING
    box(cell, "Metal2", x - landing_width // 2, y - landing_height // 2, x + landing_width // 2, y + landing_height // 2)
    via(cell, 2, x, y)


def draw(layout, sizes, name="bitcell"):
    """The bitcell, its origin at the lower left; returns (cell, geometry in nm)."""
    check_sizes(SECTION, sizes, drawable())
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

    # a wide pass gate moves the whole half inwards, so that it keeps half an active space from the cell edge
    shift = max(0, ACTIV_SPACE // 2 - (pass_x + pass_width // 2 - passing["Activ"].top))
    shift += -shift % 10
    down_x, up_x, pass_x = down_x + shift, up_x + shift, pass_x + shift
    gate_left, gate_right = gate_left + shift, gate_right + shift

    ground_contact = down["contacts"][1]
    ground_left, ground_right = down_x + ground_contact.left, down_x + ground_contact.right
    supply_contact = up["contacts"][1]
    supply_left, supply_right = up_x + supply_contact.left, up_x + supply_contact.right
    strip_left = min(pass_x - 80, down_x + q_left_contact.left)
    strip_right = down_x + q_left_contact.right

    middle = max(down_x + down["Activ"].right + ACTIV_SPACE // 2,
                 up_x + up["Activ"].right + ACTIV_SPACE // 2,
                 ground_right + 2 * CONTACT_TO_PSD + CONTACT // 2)
    middle += -middle % 10
    width = 2 * middle

    # the bitline pad sits mostly above its contact, which lets the pass gates come down to the cell edge
    bit_pad = (-150, -105, 150, 195)

    # rows
    pass_bottom = max(ACTIV_SPACE // 2, METAL1_SPACE // 2 - bit_pad[1] - passing["contacts"][0].center().x)
    pass_bottom += -pass_bottom % 10
    pass_top = pass_bottom + passing["Activ"].right
    line_bottom, line_top = pass_bottom + passing["GatPoly"].left, pass_bottom + passing["GatPoly"].right
    bit_y = pass_bottom + passing["contacts"][0].center().x
    node_y = pass_bottom + passing["contacts"][1].center().x
    down_y = max(pass_top + ACTIV_SPACE, line_top + POLY_SPACE - down["GatPoly"].bottom)
    down_top = down_y + down["Activ"].top
    lower_row = down_top + METAL1_SPACE
    upper_row = lower_row + 160 + METAL1_SPACE
    up_y = upper_row + 160 + METAL1_SPACE - up["Metal1"].bottom
    up_y = max(up_y, upper_row + 230 + POLY_TO_ACTIV - up["Activ"].bottom)
    tap_bottom = up_y + max(up["Activ"].top + ACTIV_SPACE, up["pSD"].top + PSD_TO_NTAP, up["GatPoly"].top + POLY_TO_ACTIV)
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

    # substrate tie abutted to both pull-down sources, ground rail on metal3
    tie_left = down_x + down["Activ"].right
    tie_y = down_y + ground_contact.center().y
    box(cell, "Activ", tie_left, down_y, width - tie_left, down_top)
    # the tie implant runs past the pull-downs until it reaches the implant's minimum area
    implant_left = ground_right + CONTACT_TO_PSD
    implant_height = max(down["Activ"].height() + 200, -(-PSD_AREA // (width - 2 * implant_left)))
    implant_height += -implant_height % 20
    implant_y = (down_y + down_top) // 2
    box(cell, "pSD", implant_left, implant_y - implant_height // 2, width - implant_left, implant_y + implant_height // 2)
    contacts(cell, middle, tie_y)
    box(cell, "Metal1", ground_left, tie_y - VIA_PAD[1] // 2, width - ground_left, tie_y + VIA_PAD[1] // 2)
    via_stack(cell, middle, tie_y)
    ground_rail = (0, tie_y - METAL3_STRAP // 2, width, tie_y + METAL3_STRAP // 2)
    box(cell, "Metal3", *ground_rail)

    # well tie and supply rail
    box(cell, "NWell", 0, well_bottom, width, height)
    box(cell, "Activ", NWELL_OVER_NTAP, tap_bottom, width - NWELL_OVER_NTAP, tap_top)
    contact_row(cell, NWELL_OVER_NTAP + ACTIV_OVER_CONTACT, width - NWELL_OVER_NTAP - ACTIV_OVER_CONTACT,
                (tap_bottom + tap_top) // 2)
    box(cell, "Metal1", 0, tap_bottom, width, height)

    # wordline poly across the cell
    word_y = (line_bottom + line_top) // 2
    box(cell, "GatPoly", 0, line_bottom, width, line_top)
    box(cell, "GatPoly", middle - CONTACT_PAD // 2, word_y - CONTACT_PAD // 2, middle + CONTACT_PAD // 2, word_y + CONTACT_PAD // 2)
    contacts(cell, middle, word_y)
    via_stack(cell, middle, word_y)
    word_strap = (0, word_y - METAL3_STRAP // 2, width, word_y + METAL3_STRAP // 2)
    box(cell, "Metal3", *word_strap)

    # inverter gates through the gap; above the upper tap a longer pull-down gate narrows to the pull-up's,
    # because its overhang would end too close to the pull-up's active
    joint = up_y + up["GatPoly"].bottom + 50
    up_gate_right = up_x + up["GatPoly"].right
    step = joint if up_gate_right == gate_right else min(joint, upper_row - 70 + CONTACT_PAD)
    for half in halves:
        for right, bottom, top in ((gate_right, down_top + 100, step), (up_gate_right, step, joint)):
            if top > bottom:
                gate = half * db.Box(gate_left, bottom, right, top)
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

    # storage nodes, supply strap, bitline pads
    for half in halves:
        shapes = [
            db.Box(strip_left, node_y - 80, strip_right, up_y + up["Metal1"].top),
            db.Box(supply_left, up_y + up["Metal1"].bottom, supply_right, height),
            db.Box(*bit_pad).moved(db.Vector(pass_x, bit_y)),
        ]
        for shape in shapes:
            shape = half * shape
            box(cell, "Metal1", shape.left, shape.bottom, shape.right, shape.top)

        # implant out to the edge and in to the middle, so that mirrored neighbours and the two halves merge
        # rather than leave a narrow gap
        implant = half * db.Box(0, up_y + up["pSD"].bottom, max(up_x + up["pSD"].right, middle), up_y + up["pSD"].top)
        box(cell, "pSD", implant.left, implant.bottom, implant.right, implant.top)
        point = half * db.Point(pass_x, bit_y)
        via(cell, 1, point.x, point.y)
        line = half * db.Box(pass_x - BITLINE_WIDTH // 2, 0, pass_x + BITLINE_WIDTH // 2, height)
        box(cell, "Metal2", line.left, line.bottom, line.right, line.top)

    geometry = {
        "width": width,
        "height": height,
        "middle": middle,
        "bitlines": (pass_x, width - pass_x),
        "word": word_strap,
        "nodes": ((strip_left, lower_row, strip_right, up_y), (width - strip_right, lower_row, width - strip_left, up_y)),
        "ground": ground_rail,
        "supply": (0, tap_bottom, width, height),
    }
    return cell, geometry


def label_ports(cell, geometry):
    height, half = geometry["height"], BITLINE_WIDTH // 2
    for port, x in zip(("BL", "BLB"), geometry["bitlines"]):
        pin_label(cell, "Metal2", port, x - half, 0, x + half, height)
    for port, place in (("WL", geometry["word"]), ("VSS", geometry["ground"])):
        pin_label(cell, "Metal3", port, *place)
    for port, place in (("VDD", geometry["supply"]), ("Q", geometry["nodes"][0]), ("QB", geometry["nodes"][1])):
        pin_label(cell, "Metal1", port, *place)


def main(sizes_path, out_path):
    layout = new_layout()
    try:
        cell, geometry = draw(layout, load_sizes(sizes_path))
    except (GeometryError, SizesError) as error:
        sys.stderr.write(f"bitcell: {error}\n")
        sys.exit(1)
    label_ports(cell, geometry)
    write(layout, cell, out_path)
    print(f"bitcell {geometry['width'] / 1000:.3f} x {geometry['height'] / 1000:.3f} um")


if __name__ == "__main__":
    main(globals().get("sizes", "design/sizes.toml"), globals().get("out", "build/gds/bitcell.gds"))

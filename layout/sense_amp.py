import sys
from dataclasses import dataclass, field

import klayout.db as db

from layout.common import (CONTACT, CONTACT_SPACE, GeometryError, box, check_sizes, cut, device, layer, new_layout,
                           pin_label, place, via, write)

from samsize import sizes as sizes_file
from samsize.model import devices as inventory

SECTION = "sense_amp"
PAIR_CELL = "sense_amp_input_pair"
GRID = 10

# spacings, nm
ACTIV_SPACE = 210
METAL1_SPACE = 180
WIDE_METAL1_SPACE = 220
POLY_TO_ACTIV = 70
CONTACT_ENCLOSURE = 70
CONTACT_END = 50
POLY_CONTACT_TO_ACTIV = 140
PSD_OVER_ACTIV = 30
PSD_TO_NACTIV = 180
PSD_TO_NGATE = 300
PSD_TO_NTAP = 30
NWELL_OVER_PACTIV = 310
NWELL_OVER_NTAP = 240

# ties, rails and the guard ring, nm
TIE = 300
TIE_BOTTOM = NWELL_OVER_NTAP
RAIL_TOP = TIE_BOTTOM + TIE + 90
RING = 300
POLY_PAD = 300

# routing: metal2 columns from the nmos, metal4 columns from the pmos, metal3 tracks between the rows, nm
PITCH = 440
WIRE = 210
VIA_END = 145
TRACK_SPACE = 210
GATE_LEVEL = 2 * VIA_END + METAL1_SPACE

# least areas, nm2
METAL1_AREA = 90000
METAL_AREA = 144000

RAILS = {"nmos": "VSS", "pmos": "VDD"}


class LayoutError(GeometryError):
    pass


@dataclass(frozen=True)
class Part:
    name: str
    size: str
    source: str
    gate: str
    drain: str


# input stage dummies tie every terminal to the ring
DUMMY = Part("dummy", "input", "VSS", "VSS", "VSS")
PAIR = [
    Part("XIN_A1", "input", "TAIL", "DL", "DIN"),
    Part("XIN_B1", "input", "TAIL", "DLB", "DIP"),
    Part("XIN_B2", "input", "TAIL", "DLB", "DIP"),
    Part("XIN_A2", "input", "TAIL", "DL", "DIN"),
]
NMOS_ROW = [
    Part("XTAIL", "tail", "VSS", "SAE", "TAIL"),
    Part("XEN_N", "enable_nmos", "VSS", "SAE", "SAEB"),
    Part("XMI_A", "intermediate", "VSS", "DIN", "OUTN"),
    Part("XLN_A", "latch_nmos", "VSS", "OUTP", "OUTN"),
    Part("XLN_B", "latch_nmos", "VSS", "OUTN", "OUTP"),
    Part("XMI_B", "intermediate", "VSS", "DIP", "OUTP"),
    Part("XBF_AN", "buffer_nmos", "VSS", "OUTN", "SETN"),
    Part("XBF_BN", "buffer_nmos", "VSS", "OUTP", "CLRN"),
    Part("XSET_N", "nand_nmos", "VSS", "SETN", "SET_MID"),
    Part("XSET_NB", "nand_nmos", "SET_MID", "HOLDB", "HOLD"),
    Part("XCLR_NB", "nand_nmos", "CLR_MID", "HOLD", "HOLDB"),
    Part("XCLR_N", "nand_nmos", "VSS", "CLRN", "CLR_MID"),
    Part("XOUT_N", "inverter_nmos", "VSS", "HOLDB", "DOUT"),
]
PMOS_ROW = [
    Part("XRS_N", "reset", "VDD", "SAE", "DIN"),
    Part("XRS_P", "reset", "VDD", "SAE", "DIP"),
    Part("XEN_P", "enable_pmos", "VDD", "SAE", "SAEB"),
    Part("XLT", "latch_tail", "VDD", "SAEB", "LTAIL"),
    Part("XLP_A", "latch_pmos", "LTAIL", "OUTP", "OUTN"),
    Part("XLP_B", "latch_pmos", "LTAIL", "OUTN", "OUTP"),
    Part("XBF_AP", "buffer_pmos", "VDD", "OUTN", "SETN"),
    Part("XBF_BP", "buffer_pmos", "VDD", "OUTP", "CLRN"),
    Part("XSET_P", "nand_pmos", "VDD", "SETN", "HOLD"),
    Part("XSET_PB", "nand_pmos", "VDD", "HOLDB", "HOLD"),
    Part("XCLR_PB", "nand_pmos", "VDD", "HOLD", "HOLDB"),
    Part("XCLR_P", "nand_pmos", "VDD", "CLRN", "HOLDB"),
    Part("XOUT_P", "inverter_pmos", "VDD", "HOLDB", "DOUT"),
]
SIGNAL_PORTS = ["DL", "DLB", "SAE", "DOUT"]


def up(value):
    return value + -value % GRID


def least_length(area, width):
    return up(-(-area // width))


# the pmos via stacks carry metal2 and metal3 pads of the least area
STACK_PAD = least_length(METAL_AREA, WIRE) // 2


# sizes at which signoff's DRC and LVS find the cell clean, clipped to the kit's 10 um for one piece, um
DRAWABLE = {
    "input_w": (0.30, 20.00),
    "input_l": (0.13, 1.00),
    "tail_w": (0.15, 10.00),
    "tail_l": (0.13, 1.00),
    "reset_w": (0.15, 4.00),
    "reset_l": (0.13, 1.00),
    "intermediate_w": (0.15, 8.00),
    "intermediate_l": (0.13, 1.00),
    "latch_nmos_w": (0.15, 10.00),
    "latch_nmos_l": (0.13, 1.00),
    "latch_pmos_w": (0.15, 10.00),
    "latch_pmos_l": (0.13, 1.00),
    "latch_tail_w": (0.15, 10.00),
    "latch_tail_l": (0.13, 1.00),
    "enable_nmos_w": (0.15, 4.00),
    "enable_nmos_l": (0.13, 1.00),
    "enable_pmos_w": (0.15, 8.00),
    "enable_pmos_l": (0.13, 1.00),
    "buffer_nmos_w": (0.15, 4.00),
    "buffer_nmos_l": (0.13, 1.00),
    "buffer_pmos_w": (0.15, 8.00),
    "buffer_pmos_l": (0.13, 1.00),
    "nand_nmos_w": (0.15, 4.00),
    "nand_nmos_l": (0.13, 1.00),
    "nand_pmos_w": (0.15, 4.00),
    "nand_pmos_l": (0.13, 1.00),
    "inverter_nmos_w": (0.15, 4.00),
    "inverter_nmos_l": (0.13, 1.00),
    "inverter_pmos_w": (0.15, 8.00),
    "inverter_pmos_l": (0.13, 1.00),
}


def drawable():
    """{key: (least, greatest)} in um of the sizes that the sense amplifier is drawn clean at."""
    return dict(DRAWABLE)


def pieces():
    return {entry.keys[0]: entry.pieces for entry in inventory.DEVICES if entry.section == SECTION}


def devices(section, where=None):
    """Sizes of the sense amplifier in um as {device: (kind, width, length)}, a width split into its pieces."""
    try:
        check_sizes(SECTION, section, drawable(), pieces(), where)
    except GeometryError as error:
        raise LayoutError(str(error)) from None
    found = {}
    for entry in inventory.DEVICES:
        if entry.section == SECTION:
            width, length = (section[key] for key in entry.keys)
            found[entry.name] = (entry.kind, round(width / entry.pieces, 3), length)
    return found


def read_section(path):
    try:
        section = sizes_file.load(path).get(SECTION)
    except sizes_file.SizesError as error:
        raise LayoutError(str(error)) from None
    if section is None:
        raise LayoutError(f"{path}: missing section [{SECTION}]")
    return section


def load_sizes(path):
    """Sizes of the sense amplifier from a sizes file, each checked against what the generator draws."""
    return devices(read_section(path), path)


class Canvas:
    """Draws into a cell through a transformation, so that the pmos row is drawn as the nmos row."""

    def __init__(self, cell, trans=None):
        self.cell = cell
        self.trans = trans or db.Trans()

    def box(self, name, left, bottom, right, top):
        shape = self.trans * db.Box(left, bottom, right, top)
        box(self.cell, name, shape.left, shape.bottom, shape.right, shape.top)

    def cut(self, name, x, y, size):
        point = self.trans * db.Point(x, y)
        cut(self.cell, name, point.x, point.y, size)

    def place(self, child, x, y):
        place(self.cell, child, self.trans * db.Trans(x, y))

    def contact_row(self, left, right, y):
        pitch = CONTACT + CONTACT_SPACE
        count = max(1, (right - left - CONTACT) // pitch + 1)
        start = (left + right) // 2 - (count - 1) * pitch // 2
        for index in range(count):
            self.cut("Cont", start + index * pitch, y, CONTACT)

    def contact_column(self, x, bottom, top):
        pitch = CONTACT + CONTACT_SPACE
        count = max(1, (top - bottom - CONTACT) // pitch + 1)
        start = (bottom + top) // 2 - (count - 1) * pitch // 2
        for index in range(count):
            self.cut("Cont", x, start + index * pitch, CONTACT)


@dataclass
class Outline:
    """Boxes of a device PCell at its own origin."""
    activ: db.Box
    poly: db.Box
    gate: db.Box
    left: db.Box
    right: db.Box
    implant: db.Box
    well: db.Box


def outline(cell):
    layout = cell.layout()

    def shapes(name):
        return db.Region(cell.begin_shapes_rec(layer(layout, name)))

    activ, poly = shapes("Activ"), shapes("GatPoly")
    strips = sorted((polygon.bbox() for polygon in shapes("Metal1").merged().each()), key=lambda strip: strip.left)
    if len(strips) != 2:
        raise LayoutError(f"PCell {cell.name} has {len(strips)} metal1 strips, not 2")
    return Outline(activ.bbox(), poly.bbox(), (activ & poly).bbox(), strips[0], strips[-1],
                   shapes("pSD").bbox(), shapes("NWell").bbox())


@dataclass
class Slot:
    part: Part
    kind: str
    cell: db.Cell
    shape: Outline
    x: int = 0
    columns: dict = field(default_factory=dict)

    def terminals(self):
        return {"source": self.part.source, "gate": self.part.gate, "drain": self.part.drain}


def rising(slot, terminal):
    return slot.terminals()[terminal] != RAILS[slot.kind]


def place_columns(slots, x, last_column):
    """Origins and routing columns, left to right. Every column is one pitch from the last, so that the
    metal2 and metal4 columns of one row never meet; returns the last column."""
    activ_right = None
    for slot in slots:
        shape = slot.shape
        if activ_right is not None:
            x = max(x, activ_right + ACTIV_SPACE - shape.activ.left,
                    last_column + WIRE // 2 + METAL1_SPACE - shape.left.left)
        if rising(slot, "source"):
            x = max(x, last_column + PITCH - shape.left.center().x)
        slot.x = x = up(x)
        if rising(slot, "source"):
            last_column = slot.columns["source"] = x + shape.left.center().x
        last_column = slot.columns["gate"] = max(x + shape.gate.center().x, last_column + PITCH)
        last_column = slot.columns["drain"] = max(x + shape.right.center().x, last_column + PITCH)
        activ_right = x + shape.activ.right
    return last_column


@dataclass
class Levels:
    devices: int
    jog: int
    gate: int


def levels(slots, bottom):
    top = max(max(slot.shape.activ.top, slot.shape.left.top, slot.shape.right.top) for slot in slots)
    jog = bottom + top + WIRE // 2
    return Levels(bottom, jog, jog + GATE_LEVEL)


def draw_device(canvas, slot, level, rail_top=None):
    """The PCell and its own wiring up to the via points of its columns; a rail source runs down to rail_top."""
    shape, x, y = slot.shape, slot.x, level.devices
    canvas.place(slot.cell, x, y)

    # source and drain up to their columns
    for terminal, strip in (("source", shape.left), ("drain", shape.right)):
        strip = strip.moved(db.Vector(x, y))
        if not rising(slot, terminal):
            if rail_top is not None:
                canvas.box("Metal1", strip.left, rail_top - WIRE, strip.right, strip.top)
            continue
        column = slot.columns[terminal]
        canvas.box("Metal1", strip.left, strip.bottom, strip.right, level.jog)
        canvas.box("Metal1", min(strip.left, column - WIRE // 2), level.jog - VIA_END,
                   max(strip.right, column + WIRE // 2), level.jog + VIA_END)

    # gate contact above the device
    gate = shape.gate.moved(db.Vector(x, y))
    gate_x, column = gate.center().x, slot.columns["gate"]
    half = max(POLY_PAD, gate.width()) // 2
    canvas.box("GatPoly", gate.left, y + shape.poly.top - GRID, gate.right, level.gate)
    canvas.box("GatPoly", gate_x - half, level.gate - POLY_PAD // 2, gate_x + half, level.gate + POLY_PAD // 2)
    canvas.cut("Cont", gate_x, level.gate, CONTACT)
    end = max(CONTACT // 2 + CONTACT_END, least_length(METAL1_AREA, 2 * VIA_END) // 2)
    canvas.box("Metal1", gate_x - end, level.gate - VIA_END, max(gate_x + end, column + WIRE // 2),
               level.gate + VIA_END)


def via_points(slot, level, trans):
    points = []
    for terminal, net in slot.terminals().items():
        if terminal in slot.columns:
            y = level.gate if terminal == "gate" else level.jog
            points.append((net, trans * db.Point(slot.columns[terminal], y)))
    return points


@dataclass
class Pair:
    cell: db.Cell
    width: int
    height: int
    slots: list
    level: Levels
    last_column: int


def draw_pair(layout, sizes):
    """The common-centroid quad A B B A between two dummies, inside its own substrate-tie ring."""
    cell = layout.create_cell(PAIR_CELL)
    canvas = Canvas(cell)
    _, width, length = sizes["input"]
    pcell = device(layout, "nmos", width, length)
    shape = outline(pcell)
    slots = [Slot(part, "nmos", pcell, shape) for part in [DUMMY, *PAIR, DUMMY]]

    # one pitch for all six, taken from two pair devices placed as in a row
    probe = [Slot(part, "nmos", pcell, shape) for part in PAIR[:2]]
    place_columns(probe, 0, -PITCH)
    pitch = probe[1].x - probe[0].x
    origin = max(RING + max(ACTIV_SPACE, PSD_OVER_ACTIV + PSD_TO_NACTIV) - shape.activ.left,
                 RING + PSD_OVER_ACTIV + PSD_TO_NGATE - shape.gate.left)
    last_column = -PITCH
    for index, slot in enumerate(slots):
        slot.x = up(origin) + index * pitch
        if slot.part is DUMMY:
            continue
        source = slot.x + shape.left.center().x
        gate = max(slot.x + shape.gate.center().x, source + PITCH)
        drain = max(slot.x + shape.right.center().x, gate + PITCH)
        slot.columns = {"source": source, "gate": gate, "drain": drain}
        last_column = drain

    # the dummies' gate contacts sit below them, between the device row and the ring
    contact_y = RING + max(POLY_TO_ACTIV + POLY_PAD // 2, POLY_CONTACT_TO_ACTIV + CONTACT // 2)
    bottom = max(contact_y + CONTACT // 2 + POLY_CONTACT_TO_ACTIV - shape.activ.bottom,
                 RING + PSD_OVER_ACTIV + PSD_TO_NGATE - shape.gate.bottom,
                 RING + ACTIV_SPACE - shape.activ.bottom)
    level = levels(slots, up(bottom))
    for slot in slots:
        if slot.part is DUMMY:
            draw_dummy(canvas, slot, level, contact_y)
        else:
            draw_device(canvas, slot, level)

    # ring
    inner_top = max(level.gate + VIA_END + WIDE_METAL1_SPACE, level.gate + POLY_PAD // 2 + POLY_TO_ACTIV)
    right_edge = max(slots[-1].x + shape.activ.right + max(ACTIV_SPACE, PSD_OVER_ACTIV + PSD_TO_NACTIV),
                     last_column + WIRE // 2 + WIDE_METAL1_SPACE)
    width, height = up(right_edge) + RING, up(inner_top) + RING
    draw_ring(canvas, width, height)
    return Pair(cell, width, height, slots, level, last_column)


def draw_dummy(canvas, slot, level, contact_y):
    shape, x, y = slot.shape, slot.x, level.devices
    canvas.place(slot.cell, x, y)
    gate = shape.gate.moved(db.Vector(x, y))
    half = max(POLY_PAD, gate.width()) // 2
    canvas.box("GatPoly", gate.left, contact_y, gate.right, y + shape.poly.bottom + GRID)
    canvas.box("GatPoly", gate.center().x - half, contact_y - POLY_PAD // 2, gate.center().x + half,
               contact_y + POLY_PAD // 2)
    canvas.cut("Cont", gate.center().x, contact_y, CONTACT)
    # one metal1 plate joins gate, source and drain to the ring
    canvas.box("Metal1", x + shape.left.left, RING - WIRE, x + shape.right.right, y + shape.left.bottom + WIRE)


def draw_ring(canvas, width, height):
    """Four contacted tie sides; the upright sides stand between the others."""
    draw_tie(canvas, 0, 0, width, RING)
    draw_tie(canvas, 0, height - RING, width, height)
    draw_tie(canvas, 0, RING, RING, height - RING)
    draw_tie(canvas, width - RING, RING, width, height - RING)


def draw_tie(canvas, left, bottom, right, top):
    canvas.box("Activ", left, bottom, right, top)
    canvas.box("Metal1", left, bottom, right, top)
    canvas.box("pSD", left - PSD_OVER_ACTIV, bottom - PSD_OVER_ACTIV, right + PSD_OVER_ACTIV, top + PSD_OVER_ACTIV)
    if right - left >= top - bottom:
        canvas.contact_row(left + CONTACT_ENCLOSURE, right - CONTACT_ENCLOSURE, (bottom + top) // 2)
    else:
        canvas.contact_column((left + right) // 2, bottom + CONTACT_SPACE, top - CONTACT_SPACE)


@dataclass
class Row:
    slots: list
    level: Levels
    right: int


def plan_row(layout, sizes, parts, kind, x, first_column):
    slots = []
    for part in parts:
        size_kind, width, length = sizes[part.size]
        if size_kind != kind:
            raise LayoutError(f"{SECTION}.{part.size} is a {size_kind} in the device inventory, drawn here as {kind}")
        slots.append(Slot(part, kind, device(layout, kind, width, length), None))
        slots[-1].shape = outline(slots[-1].cell)
    place_columns(slots, x, first_column - PITCH)

    # devices clear the tie under the rail
    tie_top = TIE_BOTTOM + TIE
    row_y = 0
    for slot in slots:
        shape = slot.shape
        needs = [tie_top + ACTIV_SPACE - shape.activ.bottom, tie_top + POLY_TO_ACTIV - shape.poly.bottom]
        if kind == "nmos":
            implant_top = tie_top + PSD_OVER_ACTIV
            needs += [implant_top + PSD_TO_NACTIV - shape.activ.bottom, implant_top + PSD_TO_NGATE - shape.gate.bottom]
        else:
            needs.append(tie_top + PSD_TO_NTAP - shape.implant.bottom)
        row_y = max(row_y, *needs)
    right = max(slot.x + slot.shape.activ.right for slot in slots)
    return Row(slots, levels(slots, up(row_y)), right)


def draw_rail(canvas, kind, left, right):
    """Metal1 rail over a tie strip; the pmos tie sits in the row's well."""
    canvas.box("Metal1", left, 0, right, RAIL_TOP)
    tie_left = left + NWELL_OVER_NTAP if kind == "pmos" else left
    canvas.box("Activ", tie_left, TIE_BOTTOM, right - NWELL_OVER_NTAP, TIE_BOTTOM + TIE)
    if kind == "nmos":
        canvas.box("pSD", tie_left, TIE_BOTTOM - PSD_OVER_ACTIV, right - NWELL_OVER_NTAP + PSD_OVER_ACTIV,
                   TIE_BOTTOM + TIE + PSD_OVER_ACTIV)
    return tie_left


def draw_pmos_implants(canvas, row, width):
    shapes = [slot.shape for slot in row.slots]
    left = min(slot.x + slot.shape.implant.left for slot in row.slots)
    right = max(slot.x + slot.shape.implant.right for slot in row.slots)
    bottom = row.level.devices + min(shape.implant.bottom for shape in shapes)
    top = row.level.devices + max(shape.implant.top for shape in shapes)
    # one implant over the whole row, to avoid narrow gaps between the PCells' own
    canvas.box("pSD", left, bottom, right, top)
    well_top = row.level.devices + max(max(shape.well.top, shape.activ.top + NWELL_OVER_PACTIV) for shape in shapes)
    canvas.box("NWell", 0, 0, width, well_top)


def assign_tracks(nets):
    """Left-edge packing of the nets' spans onto metal3 tracks; returns {net: track}."""
    spans = {}
    for net, xs in nets.items():
        left, right = min(xs) - VIA_END, max(xs) + VIA_END
        short = least_length(METAL_AREA, WIRE) - (right - left)
        if short > 0:
            left, right = left - short // 2 - GRID, right + short // 2 + GRID
        spans[net] = (left - left % GRID, up(right))
    ends, tracks = [], {}
    for net in sorted(spans, key=lambda name: (spans[name][0], name)):
        left, right = spans[net]
        for index, end in enumerate(ends):
            if end + TRACK_SPACE <= left:
                ends[index] = right
                tracks[net] = index
                break
        else:
            tracks[net] = len(ends)
            ends.append(right)
    return tracks, spans


def draw(layout, section):
    """The sense amplifier from its section of the sizes; returns (cell, bounding box)."""
    sizes = devices(section)
    top = layout.create_cell("sense_amp")

    # nmos row with the input pair at its left end, pmos row above, flipped
    pair = draw_pair(layout, sizes)
    pair_at = db.Trans(PSD_OVER_ACTIV, TIE_BOTTOM)
    pair_right = PSD_OVER_ACTIV + pair.width
    nmos = plan_row(layout, sizes, NMOS_ROW, "nmos", pair_right + max(ACTIV_SPACE, PSD_OVER_ACTIV + PSD_TO_NACTIV),
                    PSD_OVER_ACTIV + pair.last_column + PITCH)
    pmos = plan_row(layout, sizes, PMOS_ROW, "pmos", NWELL_OVER_PACTIV, 0)
    width = up(max(nmos.right, pmos.right) + NWELL_OVER_PACTIV)

    # tracks between the rows
    lower = [point for slot in pair.slots if slot.part is not DUMMY for point in via_points(slot, pair.level, pair_at)]
    lower += [point for slot in nmos.slots for point in via_points(slot, nmos.level, db.Trans())]
    upper = [(net, slot.columns[terminal]) for slot in pmos.slots for terminal, net in slot.terminals().items()
             if terminal in slot.columns]
    nets = {}
    for net, x in [(net, point.x) for net, point in lower] + upper:
        nets.setdefault(net, []).append(x)
    tracks, spans = assign_tracks(nets)
    nmos_top = max(TIE_BOTTOM + pair.height + PSD_OVER_ACTIV, nmos.level.gate + POLY_PAD // 2)
    track_y = {net: nmos_top + WIRE // 2 + index * PITCH for net, index in tracks.items()}
    column_tops = {(net, point.x): max(track_y[net] + VIA_END, point.y - VIA_END + least_length(METAL_AREA, WIRE))
                   for net, point in lower}
    channel_top = max(max(track_y.values()) + WIRE // 2, max(column_tops.values())) + TRACK_SPACE
    height = up(channel_top + pmos.level.gate + STACK_PAD)
    flip = db.Trans(db.Trans.M0, 0, height)

    # rows and rails
    below = Canvas(top)
    for slot in nmos.slots:
        draw_device(below, slot, nmos.level, RAIL_TOP)
    below.box("Metal1", 0, 0, pair_right, RAIL_TOP)
    tie_left = draw_rail(below, "nmos", pair_right, width)
    below.contact_row(tie_left + RING // 2 + CONTACT_SPACE, width - NWELL_OVER_NTAP - CONTACT_ENCLOSURE,
                      TIE_BOTTOM + TIE // 2)
    place(top, pair.cell, pair_at)
    above = Canvas(top, flip)
    for slot in pmos.slots:
        draw_device(above, slot, pmos.level, RAIL_TOP)
    tie_left = draw_rail(above, "pmos", 0, width)
    above.contact_row(tie_left + CONTACT_ENCLOSURE, width - NWELL_OVER_NTAP - CONTACT_ENCLOSURE, TIE_BOTTOM + TIE // 2)
    draw_pmos_implants(above, pmos, width)

    # nmos columns on metal2 up to their tracks
    for net, point in lower:
        via(top, 1, point.x, point.y)
        box(top, "Metal2", point.x - WIRE // 2, point.y - VIA_END, point.x + WIRE // 2, column_tops[(net, point.x)])
        via(top, 2, point.x, track_y[net])

    # pmos columns: a via stack at the device, then metal4 down to the track
    for slot in pmos.slots:
        for net, point in via_points(slot, pmos.level, flip):
            y = track_y[net]
            via(top, 1, point.x, point.y)
            for metal, number in (("Metal2", 2), ("Metal3", 3)):
                box(top, metal, point.x - WIRE // 2, point.y - STACK_PAD, point.x + WIRE // 2, point.y + STACK_PAD)
                via(top, number, point.x, point.y)
            bottom = min(y - VIA_END, point.y + VIA_END - least_length(METAL_AREA, WIRE))
            box(top, "Metal4", point.x - WIRE // 2, bottom, point.x + WIRE // 2, point.y + VIA_END)
            via(top, 3, point.x, y)

    for net, y in track_y.items():
        left, right = spans[net]
        box(top, "Metal3", left, y - WIRE // 2, right, y + WIRE // 2)

    # ports
    for net in SIGNAL_PORTS:
        left, right = spans[net]
        pin_label(top, "Metal3", net, left, track_y[net] - WIRE // 2, right, track_y[net] + WIRE // 2)
    pin_label(top, "Metal1", "VSS", 0, 0, width, RAIL_TOP)
    pin_label(top, "Metal1", "VDD", 0, height - RAIL_TOP, width, height)
    return top, top.bbox()


def main(sizes_path, out_path):
    try:
        section = read_section(sizes_path)
        devices(section, sizes_path)
    except LayoutError as error:
        sys.stderr.write(f"sense_amp: {error}\n")
        sys.exit(1)
    layout = new_layout()
    cell, extent = draw(layout, section)
    write(layout, cell, out_path)
    print(f"sense_amp {extent.width() / 1000:.3f} x {extent.height() / 1000:.3f} um")


if __name__ == "__main__":
    main(globals().get("sizes", "design/sizes.toml"), globals().get("out", "build/gds/sense_amp.gds"))

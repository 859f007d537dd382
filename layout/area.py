import math

from layout import bitcell, sense_amp
from layout.common import GeometryError, new_layout
from samsize import sizes as sizes_file
from samsize.model import devices as inventory

ROWS, COLUMNS = 8, 4

# cells without a generator: instances in the slice, and their devices as (size key, count)
ESTIMATED = {
    "precharge": (COLUMNS + 1, [("pull_up", 2), ("equaliser", 1)]),
    "column_mux": (COLUMNS, [("nmos", 2), ("pmos", 2), ("inverter_nmos", 1), ("inverter_pmos", 1)]),
    "write_driver": (1, [("data", 2), ("enable", 2), ("inverter_nmos", 1), ("inverter_pmos", 1)]),
}

# active length of the kit's PCell with n fingers, n (l + 0.38) + 0.30 um, and Act.b between actives
FINGER_EXTRA = 0.38
ENDS = 0.30
ACTIV_SPACE = 0.21


def drawable_bounds():
    """{(section, key): (least, greatest)} in um, from every layout generator."""
    found = {}
    for section, ranges in ((bitcell.SECTION, bitcell.drawable()), (sense_amp.SECTION, sense_amp.drawable())):
        for key, bounds in ranges.items():
            found[(section, key)] = bounds
    return found


def section_of(sized, name):
    table = sized.get(name) if hasattr(sized, "get") else None
    if not hasattr(table, "keys"):
        raise GeometryError(f"missing section [{name}]")
    return table


def size(table, section, key):
    if key not in table:
        raise GeometryError(f"missing key {section}.{key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise GeometryError(f"{section}.{key} = {value!r} is not a number")
    kind = inventory.device(section, key[:-2]).kind
    least = sizes_file.kit_limits()[0][kind][key[-1]][0]
    if value < least - 1e-9:
        raise GeometryError(f"{section}.{key} = {value} um is under the kit's least {least:g} um")
    return value


def estimate_um2(table, section, pitch_um):
    """One instance of an undrawn cell. The cell is one column pitch wide. Every device is folded into fingers
    no wider than the pitch less one active space, and stacked down the column with one active space between."""
    finger = pitch_um - ACTIV_SPACE
    height = 0.0
    for name, count in ESTIMATED[section][1]:
        width, length = size(table, section, f"{name}_w"), size(table, section, f"{name}_l")
        fingers = math.ceil(width / finger - 1e-9)
        height += count * (fingers * (length + FINGER_EXTRA) + ENDS + ACTIV_SPACE)
    return pitch_um * height


def slice_area_um2(sized):
    """Area of the 8 by 4 slice at one candidate's sizes, in um2, as the generators would draw it. Raises
    GeometryError for a size that a generator refuses."""
    layout = new_layout()
    _, geometry = bitcell.draw(layout, section_of(sized, "bitcell"))
    cell_width, cell_height = geometry["width"] / 1000, geometry["height"] / 1000
    _, extent = sense_amp.draw(layout, section_of(sized, "sense_amp"))
    amplifier = (extent.width() / 1000, extent.height() / 1000)

    parts = {
        "bitcell_array": ROWS * COLUMNS * cell_width * cell_height,
        "sense_amp": amplifier[0] * amplifier[1],
    }
    for section, (instances, _) in ESTIMATED.items():
        parts[section] = instances * estimate_um2(section_of(sized, section), section, cell_width)
    return {
        "total": sum(parts.values()),
        "parts": parts,
        "estimated": list(ESTIMATED),
        "outlines": {"bitcell": (cell_width, cell_height), "sense_amp": amplifier},
    }

"""The sizes file: every device size and sized timing parameter of the design."""

import json
import math
import os
import re
import tomllib
from pathlib import Path

from samsize.model.devices import DEVICES, TIMING

# widths and lengths are drawn on this grid, in um
GRID_UM = 0.01

# line loads in fF, of which the benches read only the data line's
LOAD = ["dataline_ff", "bitline_ff"]
BENCH_LOAD = ["dataline_ff"]

# Device limits are read from the kit's technology file (nmos_minW, nmos_maxW, nmos_minL, nmos_maxL and the same
# for pmos). Its pmos_model entry reads "pmos", but the SG13_dev pmos PCell draws sg13_lv_pmos, so the model names
# are set here.
KIT_TECHNOLOGY = Path("ihp-sg13g2", "libs.tech", "klayout", "python", "sg13g2_pycell_lib", "sg13g2_tech.json")
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
LENGTH_UNITS = {"": 1e6, "u": 1.0, "n": 1e-3}


class SizesError(ValueError):
    pass


class Section(dict):
    def __getattr__(self, name):
        try:
            return self[name]
        except KeyError:
            raise AttributeError(name) from None


def section_keys(load):
    keys = {}
    for device in DEVICES:
        keys.setdefault(device.section, []).extend(device.keys)
    return {**keys, "timing": list(TIMING), "load": load}


KEYS = section_keys(LOAD)
REQUIRED = section_keys(BENCH_LOAD)
SIZED = {(device.section, key): (device, key[-1]) for device in DEVICES for key in device.keys}


def on_grid(value_um):
    steps = value_um / GRID_UM
    return abs(steps - round(steps)) < 1e-6


def is_number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def kit_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizesError(f"PDK_ROOT is not set, so the kit's device limits in $PDK_ROOT/{KIT_TECHNOLOGY} "
                         "cannot be read")
    return Path(root) / KIT_TECHNOLOGY


def kit_length(params, key, source):
    """One length of the technology file in um; a bare number is in metres."""
    value = params.get(key)
    if value is None:
        raise SizesError(f"{source}: no techParams.{key}")
    match = re.fullmatch(r"\s*(\d+\.?\d*(?:[eE][-+]?\d+)?)\s*([un]?)\s*", value) if isinstance(value, str) else None
    if match:
        value = float(match[1]) * LENGTH_UNITS[match[2]]
    elif is_number(value):
        value = value * LENGTH_UNITS[""]
    else:
        raise SizesError(f"{source}: techParams.{key} = {value!r} is not a length")
    return round(value, 6)


def kit_limits():
    """{kind: {"w": (least, greatest), "l": (least, greatest)}} of one drawn transistor in um, and the file read."""
    source = kit_file()
    try:
        data = json.loads(source.read_text())
    except OSError as error:
        raise SizesError(f"{source}: the kit's technology file cannot be read ({error.strerror})") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SizesError(f"{source}: the kit's technology file is not readable as JSON ({error})") from None
    params = data.get("techParams") if isinstance(data, dict) else None
    if not isinstance(params, dict):
        raise SizesError(f"{source}: no techParams table")

    limits = {}
    for kind in MODELS:
        limits[kind] = {}
        for dimension in ("W", "L"):
            least = kit_length(params, f"{kind}_min{dimension}", source)
            greatest = kit_length(params, f"{kind}_max{dimension}", source)
            if not 0 < least <= greatest:
                raise SizesError(f"{source}: {kind}_min{dimension} = {least:g} um and {kind}_max{dimension} = "
                                 f"{greatest:g} um are not a range")
            limits[kind][dimension.lower()] = (least, greatest)
    return limits, source


def check_grid(path, name, value, pieces):
    """Each piece of a width is drawn on the grid, so the total is on a grid of that many steps."""
    if on_grid(value / pieces):
        return
    if pieces == 1:
        raise SizesError(f"{path}: {name} = {value!r} um is off the {GRID_UM * 1000:g} nm grid")
    raise SizesError(f"{path}: {name} = {value!r} um cannot be drawn as {pieces} pieces on the "
                     f"{GRID_UM * 1000:g} nm grid (steps of {pieces * GRID_UM * 1000:g} nm)")


def check_size(path, name, value, device, dimension, kit, source, drawable):
    """Hold one width or length inside the kit's range and its generator's drawable range.

    Every piece of a width is its own single-finger transistor, in the netlist and in the layout, so the kit's
    width range holds for each piece and the total may run from pieces times its least to pieces times its
    greatest."""
    least, greatest = kit
    count = device.pieces if dimension == "w" else 1
    least, greatest = round(least * count, 6), round(greatest * count, 6)
    if not least - 1e-9 <= value <= greatest + 1e-9:
        model = MODELS[device.kind] + (f" in {count} pieces" if count > 1 else "")
        letter = dimension.upper()
        raise SizesError(f"{path}: {name} = {value!r} um is outside the kit's {least:g} to {greatest:g} um for "
                         f"{model} ({device.kind}_min{letter} and {device.kind}_max{letter} of {source})")
    if drawable is not None:
        least, greatest = drawable
        if not least - 1e-9 <= value <= greatest + 1e-9:
            raise SizesError(f"{path}: {name} = {value!r} um is outside the drawable {least:.2f} to "
                             f"{greatest:.2f} um of the {device.section} layout generator")


def check_bounds(path, bounds):
    """The hand model's search bounds: a [least, greatest] pair for each known key."""
    if not isinstance(bounds, dict):
        raise SizesError(f"{path}: bounds = {bounds!r} is not a table")
    for section, table in bounds.items():
        if section not in KEYS or section == "load":
            raise SizesError(f"{path}: unknown section [bounds.{section}]")
        if not isinstance(table, dict):
            raise SizesError(f"{path}: bounds.{section} = {table!r} is not a table")
        for key, pair in table.items():
            name = f"bounds.{section}.{key}"
            if key not in KEYS[section]:
                raise SizesError(f"{path}: unknown key {name}")
            if not (isinstance(pair, list) and len(pair) == 2 and all(map(is_number, pair)) and pair[0] <= pair[1]):
                raise SizesError(f"{path}: {name} = {pair!r} is not a [least, greatest] pair")


def read(path):
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizesError(f"{path}: no such sizes file") from None
    except IsADirectoryError:
        raise SizesError(f"{path}: a folder, not a sizes file") from None
    except UnicodeDecodeError:
        raise SizesError(f"{path}: not a text file, so not a sizes file") from None
    except OSError as error:
        raise SizesError(f"{path}: the sizes file cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: not readable as TOML: {error}") from None


def load(path, drawable=None):
    """Read and check a sizes file. Sizes are in um, and a key ending in _w or _l is a device width or length.

    drawable gives the layout generators' ranges as {(section, key): (least, greatest)}. The caller looks them up
    (netlist.load_sizes does) because the generators read sizes files through this module. Without them the sizes
    are held to the kit's limits only."""
    path = Path(path)
    data = read(path)

    # everything a cell, bench or generator reads
    for block, keys in REQUIRED.items():
        if block not in data:
            raise SizesError(f"{path}: no section [{block}]")
        table = data[block]
        if not isinstance(table, dict):
            raise SizesError(f"{path}: {block} = {table!r} is not a section")
        for key in keys:
            if key not in table:
                raise SizesError(f"{path}: missing key {block}.{key}")

    # known keys and their values
    kit, source = kit_limits()
    drawable = drawable or {}
    sections = {}
    for block, table in data.items():
        if block == "source":
            if not isinstance(table, str):
                raise SizesError(f"{path}: source = {table!r} is not a string")
            continue
        # the model's start file carries its search bounds beside the sizes
        if block == "bounds":
            check_bounds(path, table)
            continue
        if block not in KEYS:
            raise SizesError(f"{path}: unknown section [{block}]" if isinstance(table, dict)
                             else f"{path}: unknown key {block}")
        if not isinstance(table, dict):
            raise SizesError(f"{path}: {block} = {table!r} is not a section")
        for key, value in table.items():
            name = f"{block}.{key}"
            if key not in KEYS[block]:
                raise SizesError(f"{path}: unknown key {name}")
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise SizesError(f"{path}: {name} = {value!r} is not a number")
            if not math.isfinite(value) or value <= 0:
                raise SizesError(f"{path}: {name} = {value!r} must be positive")
            if (block, key) in SIZED:
                device, dimension = SIZED[(block, key)]
                check_grid(path, name, value, device.pieces if dimension == "w" else 1)
                check_size(path, name, value, device, dimension, kit[device.kind][dimension], source,
                           drawable.get((block, key)))
        sections[block] = Section(table)
    return sections


def dump(sized, path, source, note=None):
    """Write sizes as a sizes file, its source first. Returns the path."""
    lines = []
    if note:
        lines += [f"# {line}" for line in note.splitlines()]
    lines.append(f"source = {json_string(source)}")
    for section, table in sized.items():
        if not isinstance(table, dict) or section == "bounds":
            continue
        lines += ["", f"[{section}]"]
        lines += [f"{key} = {value:g}" for key, value in table.items()]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    load(path)
    return path


def json_string(text):
    return '"' + str(text).replace("\\", "\\\\").replace('"', '\\"') + '"'

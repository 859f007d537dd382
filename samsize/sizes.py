"""The sizes file: every device size and sized timing parameter of the design."""

import math
import tomllib
from pathlib import Path

# widths and lengths are drawn on this grid, in um
GRID_UM = 0.01

REQUIRED = {
    "bitcell": ["pull_down_w", "pull_down_l", "pass_gate_w", "pass_gate_l", "pull_up_w", "pull_up_l"],
}


class SizesError(ValueError):
    pass


class Section(dict):
    def __getattr__(self, name):
        try:
            return self[name]
        except KeyError:
            raise AttributeError(name) from None


def on_grid(value_um):
    steps = value_um / GRID_UM
    return abs(steps - round(steps)) < 1e-6


def load(path):
    """Read and check a sizes file. Sizes are in um; a key ending in _w or _l is a device width or length."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizesError(f"{path}: no such sizes file") from None
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: not readable as TOML: {error}") from None

    sections = {}
    for block, keys in REQUIRED.items():
        table = data.get(block)
        if not isinstance(table, dict):
            raise SizesError(f"{path}: missing section [{block}]")
        for key in keys:
            if key not in table:
                raise SizesError(f"{path}: missing key {block}.{key}")
    for block, table in data.items():
        # the model's start file carries its search bounds beside the sizes
        if not isinstance(table, dict) or block == "bounds":
            continue
        for key, value in table.items():
            name = f"{block}.{key}"
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise SizesError(f"{path}: {name} = {value!r} is not a number")
            if not math.isfinite(value) or value <= 0:
                raise SizesError(f"{path}: {name} = {value!r} must be positive")
            if key.endswith(("_w", "_l")) and not on_grid(value):
                raise SizesError(f"{path}: {name} = {value!r} um is off the {GRID_UM * 1000:g} nm grid")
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

"""Cells and benches rendered from the Jinja2 templates with a sizes file."""

from pathlib import Path

import jinja2

from samsize import pattern, project, sizes, stimulus

CELLS = ["bitcell", "bitcell_2x2", "sense_amp", "precharge", "column_mux", "write_driver", "slice"]
BENCHES = ["snm", "sa_offset", "sa_delay", "pattern", "read", "write", "write_trip", "leakage"]


def um(value):
    return f"{value:.4g}u"


def environment():
    loader = jinja2.FileSystemLoader(project.path("templates"))
    return jinja2.Environment(loader=loader, undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def render(sizes_path, build, vectors=None):
    """Write every cell to build/cells and every bench to build/benches. Returns the written paths."""
    sized = sizes.load(sizes_path)
    build = Path(build)
    env = environment()
    vectors = pattern.context(vectors)
    written = []
    for kind, names, suffix in (("cells", CELLS, ".spice"), ("benches", BENCHES, ".sp")):
        folder = build / kind
        folder.mkdir(parents=True, exist_ok=True)
        for name in names:
            text = env.get_template(f"{kind}/{name}{suffix}.j2").render(
                c=sized["bitcell"], sizes=sized, um=um, waveforms=stimulus.waveforms, timing=stimulus.cycle_times,
                **vectors)
            path = folder / f"{name}{suffix}"
            path.write_text(text)
            written.append(path)
    return written

"""Cells and benches rendered from the Jinja2 templates with a sizes file."""

import shutil
import tempfile
from dataclasses import dataclass, field, replace
from pathlib import Path

import jinja2

from layout import area
from samsize import pattern, project, sizes, stimulus

CELLS = ["bitcell", "bitcell_2x2", "sense_amp", "precharge", "column_mux", "write_driver", "slice"]
BENCHES = ["snm", "sa_offset", "sa_delay", "pattern", "read", "write", "write_trip", "leakage"]
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
MODELS = "cornerMOSlv.lib"

# printed by every candidate of a batch around its own output
BEGIN = "samsize-candidate"
END = "samsize-candidate-end"


class RenderError(ValueError):
    pass


def um(value):
    return f"{value:.4g}u"


def environment(folder=None):
    loader = jinja2.FileSystemLoader(folder if folder is not None else project.path("templates"))
    return jinja2.Environment(loader=loader, undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


@dataclass(frozen=True)
class Run:
    """Everything of one ngspice run that is not the design: the kit's model section, the supply, temperature and
    seed, the transient step limit, the searched sizes as parameters and the candidates of a batch. The defaults
    give the deck that signoff reads, which supplies its own models, corner and seed."""
    process: str = "tt"
    mismatch: bool = False
    vdd: float = 1.2
    temp: float | None = None
    seed: int | None = None
    step_ps: float | None = None
    cells: str = "../cells"
    parameters: tuple = ()
    candidates: tuple | None = None

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise RenderError(f"unknown process corner {self.process!r}")

    @property
    def models(self):
        return f".lib {MODELS} mos_{self.process}{'_mismatch' if self.mismatch else ''}"

    def header(self, *cells):
        """Model section, cells, supply and the run's own settings, one line each."""
        lines = [self.models, *(f".include {self.cells}/{cell}.spice" for cell in cells), f".param vdd={self.vdd:g}"]
        if self.parameters:
            lines.append("* searched sizes (um) and t_sae (ps), altered for each candidate")
            lines += [f".param {name}={value:.10g}" for name, value in self.parameters]
        if self.temp is not None:
            lines.append(f".temp {self.temp:g}")
        if self.seed is not None:
            lines.append(f".option seed={int(self.seed)}")
        return "\n".join(lines)

    def step(self, default):
        """The transient step limit: the deck's own, or the run's coarser one."""
        return f"{self.step_ps:g}p" if self.step_ps is not None else default

    def file(self, stem):
        """A data file of the run; each candidate of a batch writes its own."""
        return f"{stem}_{{$samsize_candidate}}.txt" if self.candidates is not None else f"{stem}.txt"

    def control(self, caller):
        """The deck's .control block, once, or once for each candidate after alterparam and reset, bracketed by
        printed markers so that an error or a missing figure is charged to its own candidate."""
        body = caller()
        if self.candidates is None:
            return f".control{body}.endc"
        lines = [".control"]
        for index, parameters in enumerate(self.candidates):
            # destroy frees the candidate's plots, which would otherwise slow every later analysis
            lines += [f"echo {BEGIN} {index}", f"set samsize_candidate = {index}",
                      *(f"alterparam {name} = {value:.6g}" for name, value in parameters.items()), "reset"]
            lines.append(body.strip("\n"))
            lines += ["destroy all", f"echo {END} {index}"]
        lines += ["quit", ".endc"]
        return "\n".join(lines)


@dataclass(frozen=True)
class Deck:
    """A bench template with its design context, rendered for each run. A deck of a template file outside the
    project's templates (a test's own deck) names that file as template."""
    template: str
    context: dict = field(default_factory=dict, compare=False)
    cells: Path | None = None
    parameters: tuple = ()
    step_ps: float | None = None
    folder: Path | None = None

    @classmethod
    def of_file(cls, path, **context):
        path = Path(path)
        if not path.is_file():
            raise RenderError(f"{path}: no such deck")
        return cls(path.name, context, folder=path.resolve().parent)

    @property
    def name(self):
        return Path(self.template).name.removesuffix(".j2")

    def run(self, **settings):
        """The Run of this deck with the given corner settings."""
        cells = str(Path(self.cells).resolve()) if self.cells is not None else Run.cells
        return Run(cells=cells, parameters=self.parameters, step_ps=self.step_ps, **settings)

    def text(self, run=None):
        run = run or Run()
        try:
            text = environment(self.folder).get_template(self.template).render(**self.context, run=run)
        except jinja2.TemplateNotFound:
            raise RenderError(f"{self.template}: no such template") from None
        except jinja2.UndefinedError as error:
            raise RenderError(f"{self.template}: {error}") from None
        # a deck that ignores the run would simulate another corner than the one asked for
        lines = text.splitlines()
        found = [line for line in lines if line.lstrip().lower().startswith(".lib") and MODELS.lower() in line.lower()]
        missing = [line for line in run.header().splitlines() if line not in lines]
        if found != [run.models] or missing:
            raise RenderError(f"{self.template}: the deck must take its model section, supply and settings from "
                              f"run.header, once; it loads {', '.join(found) or 'no models'}"
                              + (f" and lacks {missing[0]}" if missing else ""))
        if run.step_ps is not None and not any(line.split()[:1] == ["tran"] and line.split()[-1] == run.step(None)
                                               for line in lines):
            raise RenderError(f"{self.template}: no transient takes the step limit of the run ({run.step(None)})")
        if run.candidates is not None and "samsize-candidate" not in text:
            raise RenderError(f"{self.template}: the deck has no .control block through run.control, so it cannot "
                              "run candidates")
        return text

    def write(self, folder, run=None):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / self.name
        path.write_text(self.text(run))
        return path

    def with_step(self, step_ps):
        return replace(self, step_ps=step_ps)


def context(sized=None, vector_file=None, **extra):
    """The templates' variables: the sizes and the helpers that turn them into SPICE, then the caller's own."""
    found = {"um": um}
    if sized is not None:
        found.update(c=sized["bitcell"], sizes=sized, waveforms=stimulus.waveforms, timing=stimulus.cycle_times,
                     **pattern.context(vector_file))
    found.update(extra)
    return found


def load_sizes(path):
    """A sizes file held to the kit's limits and to what every layout generator draws."""
    return sizes.load(path, area.drawable_bounds())


def cell_text(name, values):
    try:
        return environment().get_template(f"cells/{name}.spice.j2").render(**values)
    except jinja2.UndefinedError as error:
        raise RenderError(f"cells/{name}.spice.j2: {error}") from None


def write_cells(values, folder, names=CELLS):
    texts = {f"{name}.spice": cell_text(name, values) for name in names}
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in texts.items():
        path = folder / name
        path.write_text(text)
        written.append(path)
    return written


def bench(name, values, build):
    """The Deck of one bench whose cells lie in build/cells."""
    return Deck(f"benches/{name}.sp.j2", values, Path(build) / "cells")


def decks(sizes_path, build, vectors=None):
    """Write the cells into build/cells and return {bench: Deck} of every bench on them."""
    values = context(load_sizes(sizes_path), vectors)
    write_cells(values, Path(build) / "cells")
    return {name: bench(name, values, build) for name in BENCHES}


def render(sizes_path, build, vectors=None):
    """Write every cell to build/cells and every bench to build/benches, as signoff reads them. Returns the written
    paths.

    Both folders are written into a staging folder inside build and take the place of the old ones only once every
    file is written, so a failed render leaves build as it was. The rest of build (layouts, signoff runs) is not
    touched."""
    values = context(load_sizes(sizes_path), vectors)
    benches = [Deck(f"benches/{name}.sp.j2", values) for name in BENCHES]
    texts = {"cells": {f"{name}.spice": cell_text(name, values) for name in CELLS},
             "benches": {deck.name: deck.text() for deck in benches}}

    # a file in the way
    build = Path(build)
    for folder in (*reversed(build.parents), build, *(build / part for part in texts)):
        if folder.exists() and not folder.is_dir():
            if folder == build:
                raise RenderError(f"{build}: a file, not a build folder")
            raise RenderError(f"{folder}: a file, so the build folder {build} cannot hold the cells and benches")

    made = next((folder for folder in (*reversed(build.parents), build) if not folder.exists()), None)
    staging = None
    try:
        build.mkdir(parents=True, exist_ok=True)
        staging = Path(tempfile.mkdtemp(prefix=".render-", dir=build))
        for part, files in texts.items():
            (staging / part).mkdir()
            for name, text in files.items():
                (staging / part / name).write_text(text)
        swap(staging, build, list(texts))
    except BaseException as error:
        if staging is not None:
            shutil.rmtree(staging, ignore_errors=True)
        if made is not None:
            shutil.rmtree(made, ignore_errors=True)
        if isinstance(error, OSError):
            raise RenderError(f"{build}: the cells and benches cannot be written ({error})") from None
        raise
    shutil.rmtree(staging, ignore_errors=True)
    return [build / part / name for part, files in texts.items() for name in files]


def swap(staging, build, parts):
    """Move each staged folder into build. The old folders wait in staging until every move is done and are put
    back if one fails."""
    kept = staging / "previous"
    kept.mkdir()
    try:
        for part in parts:
            if (build / part).exists():
                (build / part).rename(kept / part)
        for part in parts:
            (staging / part).rename(build / part)
    except OSError:
        for part in parts:
            if not (staging / part).exists() and (build / part).exists():
                shutil.rmtree(build / part)
            if (kept / part).exists():
                (kept / part).rename(build / part)
        raise

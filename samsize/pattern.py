"""Vector files of the slice pattern test: one cycle per line, each read holding the DOUT it expects."""

import re
from dataclasses import dataclass
from pathlib import Path

from samsize import project, stimulus

VECTORS = Path("tests") / "cases" / "pattern.vec"
FIELDS = ("step", "operation", "row", "column", "data")
NUMBER = re.compile(r"[0-9]+")


class PatternError(ValueError):
    pass


@dataclass(frozen=True)
class Pattern:
    cycles: tuple

    @property
    def reads(self):
        """(step, word, expected DOUT) of every read, in step order."""
        return [(step, word(cycle), cycle.data) for step, cycle in enumerate(self.cycles) if cycle.operation == "read"]


def word(cycle):
    return stimulus.COLUMNS * cycle.row + cycle.column


def load(path=None):
    path = Path(path) if path is not None else project.path(VECTORS)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PatternError(f"{path}: no such vector file") from None
    except UnicodeDecodeError:
        raise PatternError(f"{path}: not a text file") from None
    return parse(text, path)


def parse(text, name):
    """The cycles of a vector file's text. name is used in the error messages."""
    cycles = []
    written = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{name}, line {number}"
        if len(fields) != len(FIELDS):
            raise PatternError(f"{where}: {len(fields)} fields, where {len(FIELDS)} ({' '.join(FIELDS)}) are needed")
        step, operation, row, column, data = fields

        if not NUMBER.fullmatch(step):
            raise PatternError(f"{where}: step {step!r} is not a number")
        if int(step) != len(cycles):
            raise PatternError(f"{where}: step {step} where step {len(cycles)} comes next")
        if operation not in stimulus.OPERATIONS:
            raise PatternError(f"{where}: unknown operation {operation!r}")
        cycle = stimulus.Cycle(operation, value(row, stimulus.ROWS, "row", where),
                               value(column, stimulus.COLUMNS, "column", where), value(data, 2, "data", where))

        # a read must expect what its word was last written with
        if operation == "write":
            written[word(cycle)] = cycle.data
        elif operation == "read" and word(cycle) not in written:
            raise PatternError(f"{where}: reads word {word(cycle)}, which no earlier step writes")
        elif operation == "read" and written[word(cycle)] != cycle.data:
            raise PatternError(f"{where}: expects {cycle.data} from word {word(cycle)}, "
                               f"which was last written with {written[word(cycle)]}")
        cycles.append(cycle)

    if not cycles:
        raise PatternError(f"{name}: no steps")
    vectors = Pattern(tuple(cycles))
    if not vectors.reads:
        raise PatternError(f"{name}: no read steps, so nothing is checked")
    return vectors


def value(text, count, what, where):
    if not NUMBER.fullmatch(text) or int(text) >= count:
        raise PatternError(f"{where}: {what} {text!r} is not one of 0 to {count - 1}")
    return int(text)


def context(path=None):
    """Template variables of the pattern bench."""
    return {"vectors": load(path)}

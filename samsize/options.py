"""Argument parsing and error handling shared by the samsize command and the modules that run on their own."""

import argparse
import signal
import sys

from samsize import measure, netlist, parametric, pattern, project, sim, sizes, stimulus
from samsize.model import budget, capacitance, current, hand, offset, start, swing

# errors that stop a command, printed with their reason before it exits 2
ERRORS = (project.ProjectError, sizes.SizesError, netlist.RenderError, pattern.PatternError, stimulus.StimulusError, sim.SimError,
          measure.MeasureError, parametric.ParametricError, offset.OffsetError, hand.ModelError,
          budget.BudgetError, capacitance.CapacitanceError, current.CurrentError, start.StartError,
          swing.SwingError, OSError)

# the exit codes of a shell whose command ended on SIGINT and on SIGTERM
INTERRUPTED = 130
TERMINATED = 143


class Terminated(KeyboardInterrupt):
    """SIGTERM, stopped as an interrupt is, so that the run's ngspice processes are ended with it."""


def terminate(number, frame):
    raise Terminated

ROOT = "the samsize project (default: the one that holds the current directory)"


class Parser(argparse.ArgumentParser):
    """An argument parser whose usage errors carry the same prefix as every other error."""

    def error(self, message):
        self.print_usage(sys.stderr)
        command = " ".join(self.prog.split()[1:])
        self.exit(2, f"samsize: {command + ': ' if command else ''}{message}\n")


def count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a count") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} is not a count of 1 or more")
    return value


def alone(name, text, arguments):
    """The parser of one command run as its own module, which reads the same options as samsize NAME."""
    parser = Parser(prog=f"samsize {name}", description=text)
    parser.add_argument("--root", help=ROOT)
    arguments(parser)
    return parser


def run(parser, words, errors=(), command=()):
    """Parse the words and run the chosen command on its project. Returns the exit code: the command's own, 2 with a
    line starting samsize: on an error, 130 on an interrupt and 143 on SIGTERM, after every ngspice of the run is killed."""
    args = parser.parse_args(words)
    previous = signal.signal(signal.SIGTERM, terminate)
    try:
        project.use(args.root)
        return args.run(args, [*command, *words])
    except (*ERRORS, *errors) as error:
        print(f"samsize: {error}", file=sys.stderr)
        return 2
    except Terminated:
        sim.stop()
        print("samsize: terminated", file=sys.stderr)
        return TERMINATED
    except KeyboardInterrupt:
        sim.stop()
        print("samsize: interrupted", file=sys.stderr)
        return INTERRUPTED
    finally:
        signal.signal(signal.SIGTERM, previous)

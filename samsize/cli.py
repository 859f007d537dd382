"""The samsize command."""

import argparse
import sys

from samsize import measure, netlist, optimise, parametric, pattern, project, rerun, sim, sizes, stimulus
from samsize.model import budget, capacitance, current, hand, offset, start, swing

# errors that stop a command, printed with their reason before it exits 2
ERRORS = (project.ProjectError, sizes.SizesError, pattern.PatternError, stimulus.StimulusError, sim.SimError,
          measure.MeasureError, parametric.ParametricError, optimise.OptimiseError, rerun.RerunError,
          offset.OffsetError, hand.ModelError, budget.BudgetError, capacitance.CapacitanceError,
          current.CurrentError, start.StartError, swing.SwingError, OSError)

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


def parser():
    main = Parser(prog="samsize", description="Size and prove a 6T SRAM column slice on IHP SG13G2.")
    main.add_argument("--root", help=ROOT)
    commands = main.add_subparsers(dest="command", required=True, metavar="COMMAND", parser_class=Parser,
                                   help="one of the commands below (samsize COMMAND -h for its options)")

    # --root may also follow the command, where it takes over from one given before it
    def command(name, text):
        found = commands.add_parser(name, help=text, description=text)
        found.add_argument("--root", default=argparse.SUPPRESS, help=ROOT)
        return found

    def design(found):
        found.add_argument("--sizes", help="sizes file (default: design/sizes.toml of the project)")
        found.add_argument("--build", help="build folder (default: build of the project)")

    render = command("render", "write the cells and benches into the build folder")
    design(render)
    render.add_argument("--vectors", metavar="FILE",
                        help="vector file of the pattern bench (default: tests/cases/pattern.vec)")
    render.set_defaults(run=render_command)

    demo = command("demo", "butterfly of the bitcell at one corner, plotted to build/demo")
    design(demo)
    demo.add_argument("--corner", default="tt", help="corner of the limits file or process corner (default: tt)")
    demo.set_defaults(run=demo_command)

    model = command("model", "hand model at every corner; writes build/model/start.toml")
    design(model)
    model.set_defaults(run=model_command)

    search = command("optimise", "Optuna search of the slice's sizes for the least worst-corner read access")
    search.add_argument("--trials", type=count, required=True, help="trials of the study, counting resumed ones")
    search.add_argument("--seed", type=int, required=True, help="seed of the sampler")
    search.add_argument("--name", required=True, help="name of the study: letters, digits, - and _")
    search.add_argument("--random", action="store_true",
                        help="also run Optuna's random sampler for the same trials and seed, for the report")
    search.add_argument("--resume", action="store_true", help="continue the study of this name")
    search.add_argument("--corners", help="corners with commas between them (default: every corner of the "
                        "specification)")
    search.add_argument("--workers", type=count,
                        help="ngspice processes at once (default: the cores this process may use)")
    search.add_argument("--batch", type=count, help="trials simulated together (default: study.batch of the "
                        "configuration)")
    search.add_argument("--config", help="the optimiser's counts and targets (default: design/optimise.toml)")
    search.add_argument("--start", help="the hand model's start point and bounds (default: build/model/start.toml)")
    search.add_argument("--sizes", help="the sizes file whose cycle and load every candidate keeps "
                        "(default: design/sizes.toml)")
    search.add_argument("--studies", help="folder of the study folders (default: build/optimise)")
    search.add_argument("--runs", help="folder of the report and plot (default: build/reports; pass runs to keep "
                        "them)")
    search.set_defaults(run=optimise.command)

    again = command("rerun", "every binding row of a sizes file, from fresh netlists in fresh ngspice processes")
    again.add_argument("sizes", help="sizes file")
    again.add_argument("--name", required=True, help="names build/rerun/NAME and the report rerun-NAME.md")
    again.add_argument("--optimiser", metavar="JSON", help="the optimiser's figures, shown beside the re-run's")
    again.add_argument("--workers", type=count,
                       help="ngspice processes at once (default: the cores this process may use)")
    again.add_argument("--corners", help="corners with commas between them, in place of each row's")
    again.add_argument("--vectors", metavar="FILE", help="vector file of the pattern bench, whose every read the "
                       "pattern row then counts (default: tests/cases/pattern.vec)")
    again.add_argument("--folder", help="run folder (default: build/rerun/NAME)")
    again.add_argument("--runs", help="folder of the report (default: build/reports; pass runs to keep it)")
    again.set_defaults(run=rerun.command)
    return main


def render_command(args, words):
    sizes_path = project.folder(args.sizes, "design", "sizes.toml")
    try:
        written = netlist.render(sizes_path, project.folder(args.build, "build"), vectors=args.vectors)
    except netlist.RenderError as error:
        print(f"samsize: {error}", file=sys.stderr)
        return 2
    for path in written:
        print(path)
    return 0


def demo_command(args, words):
    from samsize import demo
    path, margins = demo.run(project.folder(args.sizes, "design", "sizes.toml"), project.folder(args.build, "build"),
                             args.corner)
    print(f"read SNM {margins['read']:.1f} mV, hold SNM {margins['hold']:.1f} mV at {args.corner}")
    print(path)
    return 0


def model_command(args, words):
    sizes_path = project.folder(args.sizes, "design", "sizes.toml")
    sized, results, limited = hand.run(sizes_path)
    print(hand.table(results))
    print()
    print(hand.budgets(results))
    for note in limited:
        print(f"bound: {note}")
    print(f"t_sae {sized['timing']['t_sae_ps']} ps, cycle {sized['timing']['cycle_ps']} ps, "
          f"data-line load {sized['load']['dataline_ff']} fF")
    print(hand.write_start(project.folder(args.build, "build") / "model" / "start.toml", sized, sizes_path,
                           limited))
    return 0


def main(argv=None):
    words = sys.argv[1:] if argv is None else list(argv)
    args = parser().parse_args(words)
    try:
        project.use(args.root)
        return args.run(args, words)
    except ERRORS as error:
        print(f"samsize: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())

"""The samsize command."""

import argparse
import sys

from samsize import netlist, optimise, options, project, rerun
from samsize.model import hand
from samsize.options import ROOT, Parser

ERRORS = (*options.ERRORS, optimise.OptimiseError, rerun.RerunError)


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

    search = command("optimise", optimise.SUMMARY)
    optimise.arguments(search)

    again = command("rerun", rerun.SUMMARY)
    rerun.arguments(again)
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
    return options.run(parser(), sys.argv[1:] if argv is None else list(argv), ERRORS)


if __name__ == "__main__":
    sys.exit(main())

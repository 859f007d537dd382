"""The samsize command."""

import argparse
import sys
from pathlib import Path

from samsize import netlist, project, sizes
from samsize.measure import MeasureError
from samsize.sim import SimError


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    # --root may also come before the command
    if argv[:1] == ["--root"] and len(argv) > 2:
        argv = [argv[2], "--root", argv[1], *argv[3:]]
    elif argv and argv[0].startswith("--root=") and len(argv) > 1:
        argv = [argv[1], argv[0], *argv[2:]]
    # the optimiser and the re-run parse their own options
    if argv and argv[0] == "optimise":
        from samsize import optimise
        return optimise.main(argv[1:])
    if argv and argv[0] == "rerun":
        from samsize import rerun
        return rerun.main(argv[1:])

    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--sizes", help="sizes file (default: design/sizes.toml of the project)")
    common.add_argument("--build", help="build folder (default: build of the project)")
    common.add_argument("--root", help="the samsize project (default: the one that holds the current directory)")
    parser = argparse.ArgumentParser(prog="samsize", description="Size and prove a 6T SRAM column slice on IHP SG13G2.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("render", parents=[common], help="write the cells and benches into the build folder")
    demo = commands.add_parser("demo", parents=[common], help="butterfly of the bitcell at tt, plotted to build/demo")
    demo.add_argument("--corner", default="tt")
    commands.add_parser("model", parents=[common], help="hand model at every corner; writes build/model/start.toml")
    commands.add_parser("optimise", help="Optuna search of the sizes (samsize optimise -h)")
    commands.add_parser("rerun", help="independent re-run of a sizes file (samsize rerun -h)")
    args = parser.parse_args(argv)

    try:
        project.use(args.root)
        args.sizes = project.folder(args.sizes, "design", "sizes.toml")
        args.build = project.folder(args.build, "build")
        if args.command == "render":
            for path in netlist.render(args.sizes, args.build):
                print(path)
        elif args.command == "demo":
            from samsize import demo as run_demo
            path, margins = run_demo.run(args.sizes, args.build, args.corner)
            print(f"read SNM {margins['read']:.1f} mV, hold SNM {margins['hold']:.1f} mV at {args.corner}")
            print(path)
        elif args.command == "model":
            from samsize.model import hand
            sized, results, limited = hand.run(args.sizes)
            print(hand.table(results))
            print()
            print(hand.budgets(results))
            for note in limited:
                print(f"bound: {note}")
            print(f"t_sae {sized['timing']['t_sae_ps']} ps, cycle {sized['timing']['cycle_ps']} ps, "
                  f"data-line load {sized['load']['dataline_ff']} fF")
            print(hand.write_start(Path(args.build) / "model" / "start.toml", sized, args.sizes, limited))
    except (project.ProjectError, sizes.SizesError, MeasureError, SimError) as error:
        print(f"samsize: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

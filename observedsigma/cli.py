# Command line
import argparse
import sys

NOT_BUILT = {
    "doe": "the DoE stage (global length and width shifts) is not built yet",
    "mc": "the Monte Carlo stage (mismatch samples at a node) is not built yet",
    "fit": "the fit stage (response surface and node statistics) is not built yet",
    "predict": "the predict stage (Liberty with LVF at a point) is not built yet",
    "check": "the check stage (direct Monte Carlo at an unseen point) is not built yet",
}


def parser():
    top = argparse.ArgumentParser(prog="observedsigma", description=__doc__)
    commands = top.add_subparsers(dest="command", required=True)

    nominal = commands.add_parser("nominal", help="characterise the nominal library")
    nominal.add_argument("--cells", required=True, help="cell list, one name a line")
    nominal.add_argument("--lib", required=True, help="kit corner, e.g. tt_025C_1v80")
    nominal.add_argument("--build", default="build", help="build folder")
    nominal.add_argument("--workers", type=int, default=None, help="parallel ngspice runs (default: one a core)")
    nominal.add_argument("--keep-raw", action="store_true", help="keep each run's raw file in build/nominal/runs")

    doe = commands.add_parser("doe", help="characterise a grid of global length and width shifts")
    doe.add_argument("--dl", default="10%")
    doe.add_argument("--dw", default="10%")
    doe.add_argument("--grid", default="3x3")
    doe.add_argument("--dl-levels", default=None)

    mc = commands.add_parser("mc", help="sample mismatch at one grid node")
    mc.add_argument("--node", required=True)
    mc.add_argument("--samples", type=int, default=200)
    mc.add_argument("--seed", type=int, default=11)

    commands.add_parser("fit", help="fit the response surface and node statistics")

    predict = commands.add_parser("predict", help="write Liberty with LVF at a point")
    predict.add_argument("--at", required=True)
    predict.add_argument("--out", default="build/lvf/")

    check = commands.add_parser("check", help="compare a prediction with direct Monte Carlo")
    check.add_argument("--at", required=True)
    check.add_argument("--samples", type=int, default=200)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    if arguments.command in NOT_BUILT:
        print(f"observedsigma {arguments.command}: {NOT_BUILT[arguments.command]}", file=sys.stderr)
        return 2

    from .cells import CellError
    from .kit import KitError
    from .liberty import LibertyError
    from .nominal import StageError, run_stage
    from .runner import RunError

    try:
        run_stage(arguments.cells, arguments.lib, arguments.build, arguments.workers, keep_raw=arguments.keep_raw)
    except (CellError, KitError, LibertyError, RunError, StageError) as error:
        print(f"observedsigma nominal: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

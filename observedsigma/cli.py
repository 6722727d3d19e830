# Command line
import argparse
import sys
from dataclasses import dataclass
from typing import Callable

DESCRIPTION = ("Characterise sky130_fd_sc_hd cells with ngspice and write Liberty for OpenSTA and Yosys: "
               "a nominal library, then LVF sigma that follows a wafer's place in process space.")


@dataclass
class Stage:
    help: str
    arguments: Callable
    run: Callable | None = None
    not_built: str = ""


def arcs_argument(command, role):
    command.add_argument("--arcs", default=None, metavar="FILE",
                         help=f"statistical arc list, one arc name a line (default: every arc of the cells); {role}")


def nominal_arguments(command):
    command.add_argument("--cells", required=True, help="cell list, one name a line")
    command.add_argument("--lib", required=True, help="kit corner, e.g. tt_025C_1v80")
    command.add_argument("--build", default="build", help="build folder")
    command.add_argument("--workers", type=int, default=None, help="parallel ngspice runs (default: one a core)")
    command.add_argument("--keep-raw", action="store_true", help="keep each run's raw file in build/nominal/runs")


def run_nominal(arguments):
    from .nominal import run_stage
    run_stage(arguments.cells, arguments.lib, arguments.build, arguments.workers, keep_raw=arguments.keep_raw)


def doe_arguments(command):
    command.add_argument("--dl", default="10%", help="length step, a percentage of the drawn length")
    command.add_argument("--dw", default="10%", help="width step, a percentage of the drawn width")
    command.add_argument("--grid", default="3x3", help="levels on each axis, odd counts centred on the drawn size")
    command.add_argument("--dl-levels", default=None, help="length levels in steps instead, e.g. 0,1,2")
    command.add_argument("--cells", default=None, help="a subset of the nominal build's cells, one name a line")
    command.add_argument("--build", default="build", help="build folder that holds the nominal run")
    command.add_argument("--workers", type=int, default=None, help="parallel ngspice runs (default: one a core)")
    command.add_argument("--keep-raw", action="store_true", help="keep each run's raw file in build/doe/runs")
    arcs_argument(command, "fixed for the build")
    command.add_argument("--dask", default=None, metavar="ADDRESS",
                         help="hand the decks to the Dask distributed scheduler at ADDRESS (e.g. tcp://host:8786) "
                              "instead of the local pool; start its workers with --nthreads 1")


def run_doe(arguments):
    from .doe import run_stage
    run_stage(arguments.dl, arguments.dw, arguments.grid, arguments.dl_levels, arguments.cells, arguments.build,
              arguments.workers, keep_raw=arguments.keep_raw, arcs_path=arguments.arcs, dask=arguments.dask)


def mc_arguments(command):
    command.add_argument("--node", required=True, help="DoE node in steps, e.g. dl=+1,dw=-1")
    command.add_argument("--samples", type=int, default=200, help="mismatch samples")
    command.add_argument("--seed", type=int, default=11, help="seed of sample 0; sample k takes seed + k")
    command.add_argument("--stat-grid", default="3x3", help="3x3 (first, middle, last index) or 2x2 (first, last)")
    command.add_argument("--cells", default=None, help="a subset of the DoE's cells, one name a line")
    command.add_argument("--build", default="build", help="build folder that holds the nominal and DoE runs")
    command.add_argument("--out", default=None, help="folder for the Monte Carlo runs (default: BUILD/mc)")
    command.add_argument("--workers", type=int, default=None, help="parallel ngspice runs (default: one a core)")
    command.add_argument("--keep-raw", action="store_true", help="keep each run's raw file")
    arcs_argument(command, "must equal the build's")
    command.add_argument("--dask", default=None, metavar="ADDRESS",
                         help="hand the decks to the Dask distributed scheduler at ADDRESS (e.g. tcp://host:8786) "
                              "instead of the local pool; start its workers with --nthreads 1")


def run_mc(arguments):
    from .mc import run_stage
    run_stage(arguments.node, arguments.samples, arguments.seed, arguments.stat_grid, arguments.cells,
              arguments.build, arguments.out, arguments.workers, keep_raw=arguments.keep_raw, arcs_path=arguments.arcs,
              dask=arguments.dask)


def fit_arguments(command):
    command.add_argument("--build", default="build", help="build folder that holds the DoE and Monte Carlo runs")


def run_fit(arguments):
    from .fit import run_stage
    run_stage(arguments.build)


def predict_arguments(command):
    command.add_argument("--at", required=True, help="point in steps of the DoE, e.g. dl=0.4,dw=-0.7")
    command.add_argument("--out", default="build/lvf/", help="folder for the library")
    command.add_argument("--tables", choices=("lvf", "nldm"), default="lvf",
                         help="lvf (default) adds ocv_sigma tables; nldm writes delay, transition and "
                              "capacitance alone, where no Monte Carlo nodes enclose the point")
    command.add_argument("--build", default="build", help="build folder that holds the fit")
    command.add_argument("--leave-out", default=None, metavar="LIST",
                         help="a pending list whose rows left-out:<arc>:<gate> name arcs whose sigma missed a gate "
                              "of the check; they are left out of an LVF library, with the default arc of their pin "
                              "and sense")
    command.add_argument("--left-out-key", default="left-out", metavar="KEY",
                         help="with --leave-out, read the rows KEY:<arc>:<gate> (default left-out), so that "
                              "a build of other cells keeps its own rows on the same list")
    arcs_argument(command, "must equal the build's, and LVF is written on it")


def run_predict(arguments):
    from .predict import run_stage
    run_stage(arguments.at, arguments.out, arguments.build, arguments.tables, left_out_path=arguments.leave_out,
              arcs_path=arguments.arcs, left_out_key=arguments.left_out_key)


def check_arguments(command):
    from .check import CHECK_SEED
    command.add_argument("--at", required=True, help="point in steps of the DoE, between nodes, e.g. dl=0.4,dw=-0.7")
    command.add_argument("--samples", type=int, default=200, help="samples of the independent Monte Carlo run")
    command.add_argument("--seed", type=int, default=CHECK_SEED,
                         help=f"seed of the independent run's sample 0 (default {CHECK_SEED}, far from any node's)")
    command.add_argument("--lib", default=None, help="predicted library (default: the one `predict` wrote in "
                                                     "BUILD/lvf for the point)")
    command.add_argument("--build", default="build", help="build folder that holds the fit and the nodes")
    command.add_argument("--report", default="reports", help="folder for check_<point>.md and its plot")
    command.add_argument("--workers", type=int, default=None, help="parallel ngspice runs (default: one a core)")
    command.add_argument("--keep-raw", action="store_true", help="keep each run's raw file")
    command.add_argument("--direct", action="store_true",
                         help="run and compare the direct runs without mismatch alone, without Monte Carlo")
    command.add_argument("--leave-out", default=None, metavar="LIST",
                         help="a pending list whose rows left-out:<arc>:<gate> name arcs that the gate named does "
                              "not judge; each is still measured, and one that meets that gate fails the run")
    command.add_argument("--left-out-key", default="left-out", metavar="KEY",
                         help="with --leave-out, read the rows KEY:<arc>:<gate> (default left-out), so that "
                              "a build of other cells keeps its own rows on the same list")
    arcs_argument(command, "must equal the build's, and the Monte Carlo runs take it")
    command.add_argument("--dask", default=None, metavar="ADDRESS",
                         help="hand the decks to the Dask distributed scheduler at ADDRESS (e.g. tcp://host:8786) "
                              "instead of the local pool; start its workers with --nthreads 1")


def run_check(arguments):
    from .check import run_stage
    run_stage(arguments.at, arguments.samples, arguments.seed, arguments.lib, arguments.build, arguments.report,
              arguments.workers, keep_raw=arguments.keep_raw, direct_only=arguments.direct,
              left_out_path=arguments.leave_out, arcs_path=arguments.arcs, dask=arguments.dask,
              left_out_key=arguments.left_out_key)


STAGES = {
    "nominal": Stage("characterise the nominal library", nominal_arguments, run_nominal),
    "doe": Stage("characterise a grid of global length and width shifts", doe_arguments, run_doe),
    "mc": Stage("sample mismatch at one grid node", mc_arguments, run_mc),
    "fit": Stage("fit the response surface and node statistics", fit_arguments, run_fit),
    "predict": Stage("write Liberty with LVF at a point", predict_arguments, run_predict),
    "check": Stage("compare a prediction with direct Monte Carlo", check_arguments, run_check),
}


def parser():
    top = argparse.ArgumentParser(prog="observedsigma", description=DESCRIPTION)
    commands = top.add_subparsers(dest="command", required=True)
    for name, entry in STAGES.items():
        entry.arguments(commands.add_parser(name, help=entry.help))
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    entry = STAGES[arguments.command]
    if entry.run is None:
        print(f"observedsigma {arguments.command}: {entry.not_built}", file=sys.stderr)
        return 2

    from .cells import CellError
    from .kit import KitError
    from .liberty import LibertyError
    from .runner import RunError
    from .stage import StageError

    try:
        entry.run(arguments)
    except (CellError, KitError, LibertyError, RunError, StageError) as error:
        print(f"observedsigma {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Shared test fixtures
import os
import shutil

import pytest

from observedsigma import nominal
from observedsigma.kit import Kit

LIB = "tt_025C_1v80"

# abc refuses a library with fewer than three cell functions, so buf_1 joins inv_1 and
# nand2_1. The mapper leaves it unused on the adder.
SMALL_CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__buf_1")


@pytest.fixture(scope="session")
def kit():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the folder that holds sky130A"
    assert shutil.which("ngspice"), "ngspice must be on PATH"
    return Kit.find()


@pytest.fixture(scope="session")
def small_library(tmp_path_factory):
    build = tmp_path_factory.mktemp("small_library")
    cells_file = build / "cells.txt"
    cells_file.write_text("\n".join(SMALL_CELLS) + "\n")
    print(f"\nsmall library: characterising {', '.join(SMALL_CELLS)}")
    path = nominal.run_stage(cells_file, LIB, build_dir=build, workers=4)
    print(f"small library: {path}")
    return path

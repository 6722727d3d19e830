# Nodes refused per cell
import json

import pandas as pd
import pytest

import test_fit as made
from observedsigma import doe, fit, liberty, predict
from observedsigma.doe import Node
from observedsigma.kit import Kit, KitLiberty

NFET = ("sky130_fd_pr__nfet_01v8", 1.0, 0.15)
NARROW = ("sky130_fd_pr__pfet_01v8_hvt", 0.42, 0.15)


def sweep(nodes, bad=None):
    """Currents that move the right way at every node, but for one size at the nodes that bad names,
    where the length shift moves that size's current a little the wrong way."""
    rows = []
    for dl, dw in nodes:
        for model, width, length in (NFET, NARROW):
            for bias in ("saturation", "linear"):
                current = 100e-6 * (1 - 0.05 * dl + 0.07 * dw)
                if bad and (model, width, length) == bad[0] and (dl, dw) in bad[1]:
                    inward = dl - (dl > 0) + (dl < 0)
                    current = 100e-6 * (1 - 0.05 * inward + 0.07 * dw) * (1.001 if dl > 0 else 0.999)
                rows.append({"node": Node(dl, dw).name, "dl_level": dl, "dw_level": dw, "model": model,
                             "width_um": width, "length_um": length, "bias": bias, "current": current,
                             "failure": ""})
    return pd.DataFrame(rows)


GRID = [(dl, dw) for dl in (-1, 0, 1) for dw in (-1, 0, 1)]
SIZES = {"wide_only": [NFET], "with_narrow": [NFET, NARROW]}


def test_a_node_is_refused_for_the_cell_whose_device_fails_there_and_kept_for_the_other():
    frame = sweep(GRID, (NARROW, {(1, -1)}))
    by_cell = doe.refused_by_cell(frame, SIZES)
    print({cell: sorted(refused) for cell, refused in by_cell.items()})
    assert by_cell["wide_only"] == {}
    assert list(by_cell["with_narrow"]) == ["node_+1_-1"]
    assert "pfet_01v8_hvt W/L 0.42/0.15 um" in by_cell["with_narrow"]["node_+1_-1"][0]


def test_a_level_refused_for_every_cell_gives_way_to_the_next_on_the_other_side():
    every = {(-1, dw) for dw in (-1, 0, 1)}
    frame = sweep(GRID, (NFET, every))
    levels, messages = doe.swapped_levels([[-1, 0, 1], [-1, 0, 1]], doe.refused_by_cell(frame, SIZES))
    print(messages)
    assert levels == [[0, 1, 2], [-1, 0, 1]]
    assert messages == ["the kit refuses dl = -1 for every cell, so the dl levels are 0, 1, 2"]


@pytest.mark.parametrize("bad", [None, (NARROW, {(-1, -1), (-1, 0), (-1, 1)})])
def test_levels_stay_where_no_level_is_refused_for_every_cell(bad):
    frame = sweep(GRID, bad)
    by_cell = doe.refused_by_cell(frame, SIZES)
    assert doe.swapped_levels([[-1, 0, 1], [-1, 0, 1]], by_cell) == ([[-1, 0, 1], [-1, 0, 1]], [])


# fit and predict with a cell that a node does not serve

def build_without(tmp_path, lost):
    """The made-up build of the fit tests, whose DoE refused the nodes lost for nand2_1."""
    build = made.write_build(tmp_path / "build", KitLiberty(Kit.find(), made.LIB, [made.INV]).header)
    summary_path = build / "doe" / "doe.json"
    summary = json.loads(summary_path.read_text())
    summary["node_cells"] = {node: [made.INV] + ([] if node in lost else [made.NAND]) for node in summary["nodes"]}
    summary["refused_cells"] = {node: {made.NAND: ["a made-up reason"]} for node in lost}
    summary_path.write_text(json.dumps(summary))
    for node in lost:
        folder = build / "doe" / node
        for name in ("points.csv", "capacitance.csv"):
            frame = pd.read_csv(folder / name, keep_default_na=False)
            frame[frame["cell"] != made.NAND].to_csv(folder / name, index=False)
        manifest = json.loads((folder / "manifest.json").read_text())
        (folder / "manifest.json").write_text(json.dumps({**manifest, "cells": [made.INV]}))
    lines = []
    result = fit.run_stage(build, log=lines.append)
    print("\n".join(lines))
    return build, result


def test_each_cell_takes_the_surface_of_its_own_nodes(tmp_path):
    build, result = build_without(tmp_path, ["node_+2_+1"])
    assert len(result["cell_nodes"][made.NAND]) == 8 and len(result["cell_nodes"][made.INV]) == 9
    assert result["no_freedom"] == {}
    residuals = pd.read_csv(build / "fit" / "residuals.csv", keep_default_na=False)
    assert (residuals["residual"].abs() / residuals["value"].abs()).max() < 1e-9
    assert set(residuals[residuals["cell"] == made.NAND]["node"]) == set(result["cell_nodes"][made.NAND])

    # at a point that node_+2_+1 encloses, nand2_1 is left out by name and inv_1 is written
    path = predict.run_stage("dl=1.5,dw=0.5", tmp_path / "nldm", build, mode="nldm")
    comment = path.read_text().splitlines()[0]
    print(comment)
    assert list(liberty.read_library(path).cells) == [made.INV]
    assert (f"left out whole, because the DoE refused the node node_+2_+1 of the point's grid square for it: "
            f"{made.NAND}") in comment

    # elsewhere both cells are written, and nand2_1's surface is the quadratic itself
    path = predict.run_stage("dl=0.5,dw=0.5", tmp_path / "both", build, mode="nldm")
    library = liberty.read_library(path)
    assert list(library.cells) == [made.INV, made.NAND]
    arc = next(arc for arc in library.cells[made.NAND].pin("Y").arcs if arc.when == "B")
    base = made.entry_value(1, "delay", "rise", made.SLEWS[1], made.LOADS[2], 0, 0)
    hand = base * (1 + 0.08 * 0.5 - 0.05 * 0.5 + 0.01 * 0.25 + 0.006 * 0.25 + 0.004 * 0.25)
    assert arc.tables["cell_rise"][1, 2] == pytest.approx(hand, rel=1e-9)


def test_a_cell_with_as_many_nodes_as_terms_is_named_and_left_out(tmp_path):
    build, result = build_without(tmp_path, ["node_+1_+1", "node_+2_0", "node_+2_+1"])
    assert len(result["cell_nodes"][made.NAND]) == 6
    assert "its 6 nodes leave no residual degree of freedom for the 6 terms" in result["no_freedom"][made.NAND]
    path = predict.run_stage("dl=0.5,dw=0.5", tmp_path / "nldm", build, mode="nldm")
    comment = path.read_text().splitlines()[0]
    print(comment)
    assert list(liberty.read_library(path).cells) == [made.INV]
    assert "no residual degree of freedom" in comment and made.NAND in comment

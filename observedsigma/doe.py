# DoE: global length and width shifts
import dataclasses
import json
import math
import os
import re
import shutil
import time
from pathlib import Path

import pandas as pd

from . import arcs, decks, models, rawfile, runner, sensitivity, stage, tables
from .cells import characterise_logic
from .kit import Corner, Kit, KitLiberty
from .stage import StageError

# DoE decks keep the nominal stage's largest step. A 200th and a 100th of the run both
# put a transition of the fixed arc list more than a quarter of the arc bound from the
# nominal step (reports/doe_step.md), and tests/test_doe.py holds the step chosen here.
STEPS = decks.ARC_STEPS
SWEEP_BIASES = (("saturation", 1.0, 1.0), ("linear", 1.0, 0.05))
NUMBER_MODULES = ("arcs", "cells", "decks", "doe", "kit", "measure", "models", "rawfile")
NODE_OUTPUTS = ("points.csv", "capacitance.csv")
# the linear sums on every entry at the middle node shape sigma between the statistical indices
SHAPE_FOLDER = "linear"
WRAPPER_NAMES = {"sky130_fd_pr__nfet_01v8": ("n", "observedsigma__nfet_01v8"),
                 "sky130_fd_pr__pfet_01v8_hvt": ("p", "observedsigma__pfet_01v8_hvt")}


@dataclasses.dataclass(frozen=True, order=True)
class Node:
    """A grid node in steps of the length and width shifts."""
    dl: int
    dw: int

    @property
    def name(self):
        return f"node_{_level(self.dl)}_{_level(self.dw)}"

    def shift(self, dl_step, dw_step):
        return self.dl * dl_step, self.dw * dw_step


def _level(value):
    return "0" if value == 0 else f"{value:+d}"


def parse_step(text, axis):
    """A shift step such as "10%" as a fraction."""
    match = re.fullmatch(r"\s*([0-9]*\.?[0-9]+)\s*%\s*", str(text))
    if not match or not 0 < float(match.group(1)) < 50:
        raise StageError(f"--{axis} must be a percentage above 0 and below 50, such as 10%, not {text!r}")
    return float(match.group(1)) / 100


def parse_levels(grid, dl_levels=None):
    """Length and width levels in steps, from --grid NxM and an optional --dl-levels list."""
    match = re.fullmatch(r"\s*(\d+)\s*x\s*(\d+)\s*", str(grid))
    if not match:
        raise StageError(f"--grid must read as NxM, such as 3x3, not {grid!r}")
    counts = [int(match.group(1)), int(match.group(2))]
    levels = []
    for axis, count in zip(("dl", "dw"), counts):
        if count % 2 == 0:
            raise StageError(f"--grid needs an odd count of levels on {axis}, centred on the drawn size, "
                             f"not {count}")
        levels.append(list(range(-(count // 2), count // 2 + 1)))
    if dl_levels is not None:
        try:
            chosen = [int(level) for level in str(dl_levels).split(",")]
        except ValueError:
            raise StageError(f"--dl-levels must be whole steps such as 0,1,2, not {dl_levels!r}") from None
        if len(chosen) != counts[0] or len(set(chosen)) != len(chosen) or 0 not in chosen:
            raise StageError(f"--dl-levels must give {counts[0]} different levels, 0 among them, "
                             f"not {dl_levels!r}")
        levels[0] = sorted(chosen)
    return levels


def grid_nodes(levels):
    return [Node(dl, dw) for dl in levels[0] for dw in levels[1]]


# Validity sweep

def device_sizes(infos):
    """(model, width, length) of every drawn device of the cells, in um."""
    return sorted({(device.model, device.width_um, device.length_um)
                   for info in infos.values() for device in info.devices})


def sweep_deck(node, sizes, dl_step, dw_step, parameters, wrappers, corner):
    """One operating point of every drawn size at the node, at each sweep bias."""
    vdd = corner.voltage
    dl, dw = node.shift(dl_step, dw_step)
    lines, saves = [], []
    for number, ((model, width, length), (bias, gate, drain)) in enumerate(
            ((size, bias) for size in sizes for bias in SWEEP_BIASES), start=1):
        kind, wrapper = WRAPPER_NAMES[model]
        vgs, vds = gate * vdd, drain * vdd
        rail = "0" if kind == "n" else "vdd"
        drain_volts, gate_volts = (vds, vgs) if kind == "n" else (vdd - vds, vdd - vgs)
        lines += [f"X{number} d{number} g{number} {rail} {rail} {wrapper} wd={width:.10g} ld={length:.10g} "
                  f"dl={dl:.10g} dw={dw:.10g}",
                  f"Vd{number} d{number} 0 {drain_volts:.10g}",
                  f"Vg{number} g{number} 0 {gate_volts:.10g}"]
        saves.append(f"i(vd{number})")
    text = decks.render("sweep.sp", title=f"validity sweep at {node.name}", parameters=parameters,
                        wrappers=wrappers, temperature=f"{corner.temperature:g}", vdd=f"{vdd:g}",
                        devices="\n".join(lines), saves=" ".join(saves))
    deck = decks.Deck(f"sweep_{node.name}", text)
    deck.meta = {"saves": saves}
    return deck


def parse_sweep(raw_path, deck):
    """Drain current magnitude of every device and bias of a sweep deck."""
    plot, = rawfile.read_raw(raw_path, expect_plots=1)
    return [abs(float(plot.vector(save)[0])) for save in deck.meta["saves"]]


def sweep_frame(nodes, sizes, results, failures, dl_step, dw_step):
    """One row a node, device size and bias; a node whose deck failed has no finite current."""
    rows = []
    for node in nodes:
        deck_name = f"sweep_{node.name}"
        currents = results.get(deck_name)
        keys = [(*size, bias) for size in sizes for bias, _, _ in SWEEP_BIASES]
        for index, (model, width, length, bias) in enumerate(keys):
            rows.append({"node": node.name, "dl_level": node.dl, "dw_level": node.dw,
                         "dl": node.dl * dl_step, "dw": node.dw * dw_step, "model": model,
                         "width_um": width, "length_um": length, "bias": bias,
                         "current": currents[index] if currents is not None else math.nan,
                         "failure": failures.get(deck_name, "")})
    return pd.DataFrame(rows)


def refused_nodes(frame, sizes=None):
    """{node: reasons} of nodes where a current is not finite or does not move the right way.

    Each node is compared with its neighbour one step towards the drawn size on each
    axis that it is shifted on: a longer channel must carry less current and a wider
    one more. A node beyond a refused node on either axis is refused too. With sizes,
    (model, width, length) of one cell's devices, only those devices are judged.
    """
    nodes = sorted({(row.dl_level, row.dw_level) for row in frame.itertuples()},
                   key=lambda levels: (abs(levels[0]) + abs(levels[1]), levels))
    current = {(row.dl_level, row.dw_level, row.model, row.width_um, row.length_um, row.bias): row.current
               for row in frame.itertuples()}
    failures = {(row.dl_level, row.dw_level): row.failure for row in frame.itertuples() if row.failure}
    wanted = None if sizes is None else set(sizes)
    devices = sorted({(row.model, row.width_um, row.length_um, row.bias) for row in frame.itertuples()
                      if wanted is None or (row.model, row.width_um, row.length_um) in wanted})
    refused = {}
    for dl, dw in nodes:
        reasons = []
        if (dl, dw) in failures:
            reasons.append(f"ngspice failed: {failures[(dl, dw)].splitlines()[0][:300]}")
        for axis, inward in (("length", (dl - _sign(dl), dw)), ("width", (dl, dw - _sign(dw)))):
            if inward == (dl, dw) or inward not in nodes:
                continue
            neighbour = Node(*inward).name
            if neighbour in refused:
                reasons.append(f"its neighbour {neighbour} is refused")
                continue
            if axis == "length":
                change = "shorter" if dl < 0 else "longer"
            else:
                change = "wider" if dw > 0 else "narrower"
            more = change in ("shorter", "wider")
            for model, width, length, bias in devices:
                here = current[(dl, dw, model, width, length, bias)]
                there = current[(*inward, model, width, length, bias)]
                where = f"{model} W/L {width:g}/{length:g} um, {bias} bias"
                if not (math.isfinite(here) and math.isfinite(there)):
                    if (dl, dw) not in failures:
                        reasons.append(f"{where}: the current is not finite ({here!r} A)")
                    continue
                if not (here > there if more else here < there):
                    reasons.append(f"{where}: {here * 1e6:.4f} uA against {there * 1e6:.4f} uA at {neighbour}, "
                                   f"so the {change} channel does not carry {'more' if more else 'less'} current")
        if reasons:
            refused[Node(dl, dw).name] = reasons
    return refused


def cell_sizes(infos):
    """{cell: [(model, width, length)]} of every drawn device of each cell, in um."""
    return {info.name: sorted({(device.model, device.width_um, device.length_um) for device in info.devices})
            for info in infos.values()}


def refused_by_cell(frame, sizes_of):
    """{cell: {node: reasons}}: each cell's nodes refused for its own devices."""
    return {cell: refused_nodes(frame, sizes) for cell, sizes in sizes_of.items()}


def swapped_levels(levels, by_cell):
    """Levels where the kit refuses a level of a three-level axis for every cell: that level gives way
    to the next level on the other side (-1 to +2, +1 to -2), so that three levels remain. Returns
    the levels and a message for each swap."""
    levels = [list(axis) for axis in levels]
    messages = []
    for axis, name in ((0, "dl"), (1, "dw")):
        if levels[axis] != [-1, 0, 1]:
            continue
        for level, other in ((-1, 2), (1, -2)):
            nodes = [Node(level, dw) for dw in levels[1]] if axis == 0 else [Node(dl, level) for dl in levels[0]]
            if all(all(node.name in refused for node in nodes) for refused in by_cell.values()):
                levels[axis] = sorted([value for value in levels[axis] if value != level] + [other])
                messages.append(f"the kit refuses {name} = {level:+d} for every cell, so the {name} levels are "
                                f"{', '.join(str(value) for value in levels[axis])}")
                break
    return levels, messages


def _sign(value):
    return (value > 0) - (value < 0)


# Node runs

def node_fields(node, dl_step, dw_step, cells, lib_name, deck_list, files, thresholds, nominal_indices):
    fields = stage.run_fields("doe", cells, lib_name, deck_list, files, NUMBER_MODULES, thresholds)
    fields.update({
        "node": [node.dl, node.dw],
        "shift": list(node.shift(dl_step, dw_step)),
        "steps": {"dl": dl_step, "dw": dw_step, **STEPS.fields(), "edge_start_s": decks.EDGE_START_S,
                  "edge_per_rc": arcs.EDGE_PER_RC, "points_per_deck": arcs.POINTS_PER_DECK},
        "indices": stage.digest(json.dumps(nominal_indices, sort_keys=True)),
    })
    return fields


def node_decks(node, infos, indices, parameters, netlists, corner, thresholds):
    deck_list = []
    for info in infos.values():
        for arc in info.arcs:
            slews, loads = indices[arc.name]
            wanted = [(slew, load) for slew in slews for load in loads]
            for edge in ("rise", "fall"):
                points = [decks.Point(slew, load, edge) for slew, load in wanted]
                for part, start in enumerate(range(0, len(points), arcs.POINTS_PER_DECK)):
                    deck = arcs.arc_deck(info, arc, points[start:start + arcs.POINTS_PER_DECK], parameters,
                                         netlists[info.name], corner, thresholds, arcs.drive_ohms(slews, loads),
                                         steps=STEPS)
                    deck.name = f"{node.name}__{arc.name}__{edge}_{part}"
                    deck_list.append(deck)
    return deck_list


def capacitance_frame(frame, infos, vdd):
    rows = []
    for info in infos.values():
        cell_rows = frame[frame["cell"] == info.name]
        for pin in info.inputs:
            rise, fall = tables.input_capacitance(cell_rows[cell_rows["input"] == pin], vdd, f"{info.name}/{pin}")
            rows.append({"cell": info.name, "pin": pin, "rise_capacitance": rise, "fall_capacitance": fall})
    return pd.DataFrame(rows)


def middle_node(levels):
    """The node at the middle level of each axis, whose linear sums shape sigma at every point."""
    return Node(levels[0][len(levels[0]) // 2], levels[1][len(levels[1]) // 2])


def run_stage(dl="10%", dw="10%", grid="3x3", dl_levels=None, cells_path=None, build_dir="build", workers=None,
              log=print, keep_raw=False, arcs_path=None, dask=None):
    started = time.time()
    build_dir = Path(build_dir)
    out_dir = build_dir / "doe"
    dl_step, dw_step = parse_step(dl, "dl"), parse_step(dw, "dw")
    levels = parse_levels(grid, dl_levels)
    nodes = grid_nodes(levels)
    nominal_manifest, nominal_indices, nominal_points = stage.read_nominal(build_dir)
    lib_name = nominal_manifest["lib"]
    kit = Kit.find()
    corner = Corner.from_lib_name(lib_name)

    cells = stage.subset_cells(nominal_manifest["cells"], cells_path, kit,
                               f"the nominal build ({build_dir / 'nominal'})")
    kit_lib = KitLiberty(kit, lib_name, cells)
    thresholds = kit_lib.header.thresholds
    infos = characterise_logic(kit, cells, lib_name, build_dir / "doe" / "logic", workers, kit_lib)
    indices = {}
    for info in infos.values():
        for arc in info.arcs:
            if arc.name not in nominal_indices:
                raise StageError(f"the nominal build has no indices for {arc.name}")
            indices[arc.name] = nominal_indices[arc.name]

    # the build's statistical arc list, every arc unless a list names them
    every_arc = [arc.name for info in infos.values() for arc in info.arcs]
    arc_list = stage.read_arc_list(arcs_path, every_arc) if arcs_path is not None else None
    log("doe: the statistical arcs are " + (f"the {len(arc_list)} of {arcs_path}" if arc_list is not None
                                              else f"every arc of the cells, {len(every_arc)}"))

    # generated models
    parameters, _ = models.write_parameters(kit, build_dir / "models", corner.process)
    parameters = parameters.resolve()
    fets = models.read_fet_models(kit)

    # validity sweep of every drawn size over the grid, judged for each cell's own devices; where
    # a level is refused for every cell, the axis takes the next level on the other side
    sizes = device_sizes(infos)
    sizes_of = cell_sizes(infos)
    sweep_dir = out_dir / "sweep"
    wrappers, _ = models.write_text(sweep_dir / "wrappers.sp", models.shifted_wrappers(fets))
    swaps = []
    for _ in range(3):
        sweep_decks = [sweep_deck(node, sizes, dl_step, dw_step, parameters, wrappers.resolve(), corner)
                       for node in nodes]
        log(f"doe: validity sweep of {len(sizes)} drawn sizes at {len(nodes)} nodes")
        results, failures = runner.run_decks_allowing_failures(sweep_decks, sweep_dir / "runs", parse_sweep,
                                                               workers=workers)
        sweep = sweep_frame(nodes, sizes, results, failures, dl_step, dw_step)
        by_cell = refused_by_cell(sweep, sizes_of)
        new_levels, messages = swapped_levels(levels, by_cell) if dl_levels is None else (levels, [])
        if not messages:
            break
        for message in messages:
            log(f"doe: {message}")
        swaps += messages
        levels, nodes = new_levels, grid_nodes(new_levels)
    sweep.to_csv(sweep_dir / "currents.csv", index=False)
    refused, refused_cells, node_cells = {}, {}, {}
    for node in nodes:
        kept = [cell for cell in cells if node.name not in by_cell[cell]]
        lost = {cell: by_cell[cell][node.name] for cell in cells if node.name in by_cell[cell]}
        if not kept:
            refused[node.name] = sorted({reason for reasons in lost.values() for reason in reasons})
        else:
            node_cells[node.name] = kept
            if lost:
                refused_cells[node.name] = {cell: reasons[:3] for cell, reasons in lost.items()}
    for name, reasons in refused.items():
        log(f"doe: {name} refused for every cell: " + "; ".join(reasons[:3])
            + (f" (and {len(reasons) - 3} more)" if len(reasons) > 3 else ""))
    for name, lost in refused_cells.items():
        for cell, reasons in lost.items():
            log(f"doe: {name} refused for {cell}: " + "; ".join(reasons))
    valid = [node for node in nodes if node.name not in refused]
    if Node(0, 0) not in valid or Node(0, 0).name in refused_cells:
        raise StageError("the centre node is refused, so the grid has no drawn size to build on")

    # drop node folders that this grid does not hold, so that runs are never mixed
    names = {node.name for node in valid}
    for folder in out_dir.glob("node_*"):
        if folder.is_dir() and folder.name not in names:
            log(f"doe: removing {folder}, which this grid does not hold")
            shutil.rmtree(folder)

    # queue every node that has no finished run with these settings
    pending, node_files = {}, {}
    for node in valid:
        folder = out_dir / node.name
        if node == Node(0, 0):
            continue
        node_dl, node_dw = node.shift(dl_step, dw_step)
        node_wrappers = models.shifted_wrappers(fets, node_dl, node_dw)
        served = {name: info for name, info in infos.items() if name in node_cells[node.name]}
        netlists = models.write_shifted_netlists(served, node_wrappers, folder / "netlists")
        deck_list = node_decks(node, served, indices, parameters, netlists, corner, thresholds)
        files = stage.file_digests([parameters, *netlists.values()])
        fields = node_fields(node, dl_step, dw_step, list(served), lib_name, deck_list, files, thresholds,
                             {arc.name: indices[arc.name] for info in served.values() for arc in info.arcs})
        node_files[node.name] = fields
        if stage.reusable(folder, fields, NODE_OUTPUTS):
            log(f"doe: reusing the finished run in {folder}")
            continue
        stage.start_run(folder, NODE_OUTPUTS)
        pending[node] = deck_list

    # run every queued node in one pool
    transients = sum(len(deck.points) for deck_list in pending.values() for deck in deck_list)
    before = os.times()
    if pending:
        every_deck = [deck for deck_list in pending.values() for deck in deck_list]
        log(f"doe: {len(pending)} nodes, {len(every_deck)} decks, {transients} transients")
        with runner.dask_pool(dask) as executor:
            results = runner.run_decks(every_deck, out_dir / "runs", arcs.parse_arc, workers=workers,
                                       executor=executor, keep_raw=keep_raw, log=log,
                                       done=runner.done_folder(out_dir / "runs", {node.name: node_files[node.name]
                                                                                  for node in pending}))
        for node, deck_list in pending.items():
            folder = out_dir / node.name
            frame = arcs.rows_frame(deck_list, results)
            frame.to_csv(folder / "points.csv", index=False)
            served = {name: info for name, info in infos.items() if name in node_cells[node.name]}
            capacitance_frame(frame, served, corner.voltage).to_csv(folder / "capacitance.csv", index=False)
            stage.write_manifest(folder / "manifest.json", node_files[node.name])
    after = os.times()
    core_seconds = (after.children_user + after.children_system) - (before.children_user + before.children_system)

    # the linear sums on every entry at the middle node, for the cells that it serves
    middle = middle_node(levels)
    shape = {"node": middle.name, "levels": [middle.dl, middle.dw], "cells": [], "skipped": {},
             "folder": None, "core_seconds": None}
    listed = set(arc_list) if arc_list is not None else None
    for cell in cells:
        if middle.name in refused or cell not in node_cells.get(middle.name, []):
            shape["skipped"][cell] = f"the DoE refused the middle node {middle.name} for it"
        elif listed is not None and not any(arc.name in listed for arc in infos[cell].arcs):
            shape["skipped"][cell] = "it has no arc on the build's arc list"
        else:
            shape["cells"].append(cell)
    for cell, reason in shape["skipped"].items():
        log(f"doe: no linear sums of {cell} at {middle.name}, because {reason}")
    if shape["cells"]:
        before_sums = os.times()
        places = [(middle.dl, middle.dw)]
        sensitivity.sums_at(build_dir, out_dir / SHAPE_FOLDER, "doe", lib_name, shape["cells"], "3x3",
                            (dl_step, dw_step), places, places, workers, log, arc_list)
        after_sums = os.times()
        shape["folder"] = f"{SHAPE_FOLDER}/{sensitivity.place_folder(places[0], True)}"
        shape["core_seconds"] = round(after_sums.children_user + after_sums.children_system
                                      - before_sums.children_user - before_sums.children_system, 1)

    # the centre node is the nominal run
    centre = out_dir / Node(0, 0).name
    centre.mkdir(parents=True, exist_ok=True)
    frame = nominal_points[nominal_points["cell"].isin(cells)]
    frame = frame[[(row.slew in indices[row.arc][0] and row.load in indices[row.arc][1])
                   for row in frame.itertuples()]]
    frame.to_csv(centre / "points.csv", index=False)
    capacitance_frame(frame, infos, corner.voltage).to_csv(centre / "capacitance.csv", index=False)
    stage.write_manifest(centre / "manifest.json", {"stage": "doe", "node": [0, 0], "from": "nominal",
                                                    "nominal": nominal_manifest})

    command = f"observedsigma doe --dl {dl} --dw {dw} --grid {grid}"
    command += f" --dl-levels {dl_levels}" if dl_levels is not None else ""
    command += f" --cells {cells_path}" if cells_path is not None else ""
    command += f" --arcs {arcs_path}" if arcs_path is not None else ""
    summary = {
        "command": command, "dl_step": dl_step, "dw_step": dw_step, "levels": {"dl": levels[0], "dw": levels[1]},
        "cells": cells, "lib": lib_name, "steps": STEPS.fields(),
        "arc_list": arc_list, "arc_list_file": str(arcs_path) if arcs_path is not None else None,
        "every_arc": every_arc, "shape": shape,
        "nodes": [node.name for node in valid], "refused": refused, "refused_cells": refused_cells,
        "node_cells": node_cells, "level_swaps": swaps,
        "transients": transients, "core_seconds": None if dask else round(core_seconds, 1), "dask": dask,
        "seconds": round(time.time() - started, 1),
    }
    (out_dir / "doe.json").write_text(json.dumps(summary, indent=1) + "\n")
    log(f"doe: {len(valid)} nodes, {len(refused)} refused, {transients} transients, "
        f"{summary['core_seconds'] if summary['core_seconds'] is not None else 'Dask, not counted'} core-s, "
        f"{summary['seconds']} s")
    return summary

# Mission acceptance report
import argparse
import csv
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np
import pandas as pd
from scipy.stats import norm

from observedsigma import check, report
from observedsigma.cells import LIBRARY
from observedsigma.interpolate import point_tag
from observedsigma.stage import StageError

CENTRE = "node_0_0"
TAIL = 0.025
Z_TOLERANCE = 1e-6
NOMINAL_LIMIT_PCT = 25.0
STATISTICAL_GATES = ("sigma", "mean", "change")
GATES = ("direct",) + STATISTICAL_GATES
STEP_COLUMNS = ["command", "seconds", "core_s", "transients", "note"]
NUMBER = (int, float)
CORE = (int, float, type(None))
CHECK_KEYS = {"point": list, "cells": list, "unserved_cells": dict, "arc_list": (list, type(None)), "seed": int,
              "samples": int, "node_seed": int, "node_samples": int, "weights": dict, "entries": int, "z": NUMBER,
              "transients": dict, "core_seconds": CORE, "misses": dict, "left_out": list,
              "left_out_list": (str, type(None))}
DOE_KEYS = {"refused_cells": dict, "level_swaps": list, "transients": int, "core_seconds": CORE}
NODE_KEYS = {"seed": int, "samples": int, "transients": int, "core_seconds": CORE}

# text, number and flag columns of each table of the build
DIRECT = (("cell", "arc", "table"), ("slew", "load", "predicted", "direct", "error", "bound", "share"), ("miss",))
SIGMA = (("cell", "arc", "table", "input_edge"),
         ("slew", "load", "n", "sigma", "relative_error", "predicted_sigma", "sigma_error", "sigma_figure", "mean",
          "predicted_mean", "mean_error", "mean_bound"),
         ("sigma_miss", "mean_miss", "sigma_gated", "mean_gated"))
CHANGE = (("cell", "arc", "table", "input_edge"),
          ("slew", "load", "sigma", "centre_sigma", "predicted_sigma", "predicted_change", "measured_change",
           "paired_error", "change_bound"),
          ("change_miss", "change_gated"))
CLASSES = (("cell", "kind", "edge"), ("m", "z", "s", "figure_share", "sigma_misses", "mean_misses"), ())
FIXED = (("node", "largest_entry"), ("entries", "median_pct", "largest_pct"), ())
NODE_STATS = (("node", "cell", "arc", "table"), ("slew", "load", "sigma"), ())


class MissionError(Exception):
    pass


def short(name):
    return name.removeprefix(f"{LIBRARY}__")


def table(rows, header):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(value) for value in row) + " |" for row in rows]
    return "\n".join(lines)


def sentence_list(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


# Inputs

def read_json(path, keys):
    if not path.is_file():
        raise MissionError(f"{path} is missing")
    try:
        found = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise MissionError(f"cannot read {path}: {error}") from error
    if not isinstance(found, dict):
        raise MissionError(f"{path} does not hold a JSON object")
    missing = [key for key in keys if key not in found]
    if missing:
        raise MissionError(f"{path} has no {', '.join(missing)}")
    for key, kind in keys.items():
        if not isinstance(found[key], kind) or isinstance(found[key], bool):
            raise MissionError(f"{path}: {key} holds {found[key]!r}, which is not of the expected kind")
    return found


def read_table(path, columns):
    """A CSV of the build with its text, number and flag columns checked row by row."""
    texts, numbers, flags = columns
    if not path.is_file():
        raise MissionError(f"{path} is missing")

    # count the fields of every line first, because pandas takes surplus fields on the first row as an index
    try:
        with path.open(newline="") as handle:
            lines = list(csv.reader(handle))
    except (csv.Error, UnicodeDecodeError) as error:
        raise MissionError(f"cannot read {path}: {error}") from error
    if not lines:
        raise MissionError(f"cannot read {path}: it is empty")
    for number, fields in enumerate(lines[1:], 2):
        if fields and len(fields) != len(lines[0]):
            raise MissionError(f"cannot read {path}: line {number} has {len(fields)} fields, where the header "
                               f"has {len(lines[0])}")
    try:
        frame = pd.read_csv(path, keep_default_na=False, dtype=str, index_col=False)
    except (pd.errors.ParserError, pd.errors.EmptyDataError) as error:
        raise MissionError(f"cannot read {path}: {error}") from error
    missing = [column for column in texts + numbers + flags if column not in frame.columns]
    if missing:
        raise MissionError(f"{path} lacks the columns {', '.join(missing)}")
    if frame.empty:
        raise MissionError(f"{path} has no rows")
    for column in texts:
        empty = frame[column].fillna("").str.strip() == ""
        if empty.any():
            raise MissionError(f"{path}: {column} of line {frame.index[empty][0] + 2} is empty")
    for column in numbers:
        values = pd.to_numeric(frame[column], errors="coerce").astype(float)
        bad = ~np.isfinite(values)
        if bad.any():
            raise MissionError(f"{path}: {column} of line {frame.index[bad][0] + 2} is not a number "
                               f"({frame[column][bad].iloc[0]!r})")
        frame[column] = values
    for column in flags:
        bad = ~frame[column].isin(["True", "False"])
        if bad.any():
            raise MissionError(f"{path}: {column} of line {frame.index[bad][0] + 2} is neither True nor False "
                               f"({frame[column][bad].iloc[0]!r})")
        frame[column] = frame[column] == "True"
    return frame


def read_steps(path):
    """The operator's rows of commands run, with their wall time, core time and transients."""
    if not path.is_file():
        raise MissionError(f"the steps file {path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split("\t") != STEP_COLUMNS:
        raise MissionError(f"{path}: the first line must be the tab-separated header {' '.join(STEP_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split("\t")
        if not 3 <= len(fields) <= len(STEP_COLUMNS):
            raise MissionError(f"{path} line {number}: {len(fields)} tab-separated fields, where "
                               f"{len(STEP_COLUMNS)} are expected")
        command, seconds, core, transients, note = (fields + ["", ""])[:len(STEP_COLUMNS)]
        if not command.strip():
            raise MissionError(f"{path} line {number}: the command is empty")
        try:
            seconds, core = float(seconds), float(core)
        except ValueError as error:
            raise MissionError(f"{path} line {number}: seconds and core_s must be numbers") from error
        if not (math.isfinite(seconds) and math.isfinite(core) and seconds >= 0 and core >= 0):
            raise MissionError(f"{path} line {number}: seconds and core_s must be finite and not negative")
        if transients.strip() and not transients.strip().isdigit():
            raise MissionError(f"{path} line {number}: transients must be a whole number or empty, "
                               f"not {transients!r}")
        rows.append({"command": command.strip(), "seconds": seconds, "core_s": core,
                     "transients": int(transients) if transients.strip() else None, "note": note.strip()})
    if not rows:
        raise MissionError(f"{path} lists no command")
    return rows


def read_check_report(folder, tag):
    """The check's own report at the point and its figure, with the commit it names."""
    path, picture = folder / f"check_{tag}.md", folder / f"check_{tag}_sigma.png"
    for wanted in (path, picture):
        if not wanted.is_file():
            raise MissionError(f"the check's {wanted.name} is missing from {folder}")
    text = path.read_text()
    if text.splitlines()[:1] != [f"# Check at {tag}"]:
        raise MissionError(f"{path} does not begin with the title of the check at {tag}")
    made = re.search(r"^Made at commit (\S+) by ", text, re.MULTILINE)
    if not made:
        raise MissionError(f"{path} has no line naming the commit it was made at")
    return path, made.group(1)


def read_build(build):
    """Every file of the build that the report draws on, checked against each other."""
    summary = read_json(build / "check" / "check.json", CHECK_KEYS)
    point = summary["point"]
    if len(point) != 2 or not all(isinstance(value, NUMBER) for value in point):
        raise MissionError(f"check.json gives the point {point!r}, which is not dl and dw")
    if not all(isinstance(count, int) for count in summary["transients"].values()):
        raise MissionError("check.json counts its transients in other than whole numbers")
    doe = read_json(build / "doe" / "doe.json", DOE_KEYS)
    frames = {
        "direct": read_table(build / "check" / "direct_comparison.csv", DIRECT),
        "sigma": read_table(build / "check" / "sigma_comparison.csv", SIGMA),
        "change": read_table(build / "check" / "change_comparison.csv", CHANGE),
        "classes": read_table(build / "check" / "classes.csv", CLASSES),
        "fixed": read_table(build / "check" / "fixed_sigma.csv", FIXED),
        "node_stats": read_table(build / "fit" / "node_stats.csv", NODE_STATS),
    }
    nodes = {}
    for node in sorted(frames["node_stats"]["node"].unique()):
        found = read_json(build / "mc" / node / "summary.json", NODE_KEYS)
        if (found["seed"], found["samples"]) != (summary["node_seed"], summary["node_samples"]):
            raise MissionError(f"{node} ran {found['samples']} samples from seed {found['seed']}, but the check "
                               f"paired {summary['node_samples']} from seed {summary['node_seed']}")
        nodes[node] = found
    for node in list(summary["weights"]) + [CENTRE]:
        if node not in nodes:
            raise MissionError(f"the check's node {node} has no statistics in {build / 'fit' / 'node_stats.csv'}")
    return summary, doe, frames, nodes


# Consistency of the check's outputs

def check_cells(summary, frames):
    cells, unserved = list(summary["cells"]), dict(summary["unserved_cells"])
    if not cells:
        raise MissionError("check.json names no checked cell")
    for cell, reason in unserved.items():
        if not str(reason or "").strip():
            raise MissionError(f"check.json gives no reason why {cell} is unserved")
    for name in ("direct", "sigma", "change", "classes"):
        found = set(frames[name]["cell"])
        stray = sorted(found - set(cells))
        if stray:
            raise MissionError(f"the {name} table holds {short(stray[0])}, which check.json does not name as checked")
    absent = [cell for cell in cells if cell not in set(frames["direct"]["cell"])]
    if absent:
        raise MissionError(f"the direct comparison holds no entry of {short(absent[0])}")
    timed = set(frames["direct"]["arc"])
    for name in ("sigma", "change"):
        untimed = sorted(set(frames[name]["arc"]) - timed)
        if untimed:
            raise MissionError(f"the {name} comparison holds {untimed[0]}, which the direct comparison lacks")
    listed = summary["arc_list"]
    if listed is not None:
        sampled = set(frames["sigma"]["arc"])
        for arc in listed:
            if f"{LIBRARY}__{arc.split('__')[0]}" in cells and arc not in sampled:
                raise MissionError(f"the listed arc {arc} has no entry in the sigma comparison")


def shares(frames):
    """Each gate's rows, miss flags and shares of bound."""
    direct, sigma, change = frames["direct"], frames["sigma"], frames["change"]
    return {
        "direct": (direct, direct["miss"], direct["share"], None),
        "sigma": (sigma, sigma["sigma_miss"], check.sigma_share(sigma), sigma["sigma_gated"]),
        "mean": (sigma, sigma["mean_miss"], check.mean_share(sigma), sigma["mean_gated"]),
        "change": (change, change["change_miss"], check.change_share(change), change["change_gated"]),
    }


def check_flags(gates):
    """Refuse miss flags that disagree with their shares, beyond the rounding of a share of exactly one."""
    for gate, (_, miss, share, _) in gates.items():
        wrong = (miss != (share > 1)) & ((share - 1).abs() > 1e-9)
        if wrong.any():
            raise MissionError(f"the {gate} gate flags line {wrong.idxmax() + 2} of its table as "
                               f"{'a miss' if miss[wrong.idxmax()] else 'within bound'} at "
                               f"{share[wrong.idxmax()]:.3f} of its bound")


def check_misses(summary, gates):
    for gate, (_, miss, _, gated) in gates.items():
        counted = int((miss if gated is None else miss & gated).sum())
        recorded = summary["misses"].get(gate)
        if recorded != counted:
            raise MissionError(f"check.json counts {recorded} {gate} misses, but its table holds {counted}")


def check_z(summary, frames):
    """M and z of check.json against the tables and against Phi^-1(1 - 0.025/M)."""
    entries, z = summary["entries"], summary["z"]
    if entries < 1:
        raise MissionError(f"check.json gives M = {entries}, which is no count of entries")
    counted = 2 * len(frames["sigma"]) + len(frames["change"])
    if counted != entries:
        raise MissionError(f"check.json gives M = {entries}, but the sigma and mean gates and the change gate hold "
                           f"{counted} entries")
    expected = float(norm.ppf(1 - TAIL / entries))
    if abs(z - expected) > Z_TOLERANCE:
        raise MissionError(f"check.json gives z = {z} for M = {entries}, but Phi^-1(1 - {TAIL}/M) = {expected:.9f}")
    classes = frames["classes"]
    if ((classes["z"] - z).abs() > Z_TOLERANCE).any():
        raise MissionError("classes.csv holds another z than check.json")
    figure = z * math.sqrt(2) * classes["s"]
    if not np.allclose(classes["figure_share"], figure, rtol=1e-9, atol=0):
        raise MissionError("a figure of classes.csv is not z x sqrt(2) x s")
    return entries, z


def left_out_rows(summary, gates):
    """{(arc, gate): row} of check.json's left-out arcs, checked against the tables."""
    found = {}
    for row in summary["left_out"]:
        if not isinstance(row, dict) or any(key not in row for key in ("arc", "gate", "entries", "misses",
                                                                        "worst_share")):
            raise MissionError("a left-out row of check.json lacks its arc, gate, entries, misses or worst share")
        if row["gate"] not in STATISTICAL_GATES:
            raise MissionError(f"check.json leaves {row['arc']} out of an unknown gate, {row['gate']}")
        frame, miss, share, gated = gates[row["gate"]]
        own = frame["arc"] == row["arc"]
        if not own.any():
            raise MissionError(f"the left-out arc {row['arc']} has no entry in the {row['gate']} comparison")
        if gated[own].any():
            raise MissionError(f"the left-out arc {row['arc']} is still judged by its {row['gate']} gate")
        measured = (int(own.sum()), int(miss[own].sum()), float(share[own].max()))
        if measured[:2] != (row["entries"], row["misses"]) or not math.isclose(measured[2], row["worst_share"],
                                                                                  rel_tol=1e-9):
            raise MissionError(f"check.json's left-out row of {row['arc']} ({row['gate']}) does not match the "
                               f"{row['gate']} comparison")
        found[(row["arc"], row["gate"])] = row
    for gate in STATISTICAL_GATES:
        frame, _, _, gated = gates[gate]
        for arc in sorted(set(frame.loc[~gated, "arc"])):
            if (arc, gate) not in found:
                raise MissionError(f"{arc} is not judged by the {gate} gate, but check.json does not leave it out")
    return found


# Picking and grouping

def worst(frame, share):
    """The row with the largest share of its bound, and that share."""
    position = int(np.argmax(share.to_numpy()))
    return frame.iloc[position], float(share.iloc[position])


def where(row, named=True):
    if row["table"].endswith("_capacitance"):
        return f"pin {row['arc']}"
    return (f"{row['arc']}{' ' + row['table'] if named else ''} at {row['slew'] * 1e12:g} ps, "
            f"{row['load'] * 1e15:.3g} fF")


def direct_rows(direct):
    rows = []
    for (cell, name), group in direct.groupby(["cell", "table"]):
        row, share = worst(group, group["share"])
        error = row["error"] / max(abs(row["direct"]), 1e-30) * 100
        rows.append([short(cell), name, len(group), int(group["miss"].sum()), f"{error:+.2f} %", f"{share:.2f}",
                     where(row, named=False)])
    return rows


def statistical_rows(cells, gates):
    """The worst gated sigma and mean entry of each cell, in ps."""
    columns = {"sigma": ("predicted_sigma", "sigma", "sigma_figure"), "mean": ("predicted_mean", "mean", "mean_bound")}
    rows = []
    for cell in cells:
        for gate, (predicted, measured, bound) in columns.items():
            frame, miss, share, gated = gates[gate]
            chosen = (frame["cell"] == cell) & gated
            if not chosen.any():
                rows.append([short(cell), gate, 0, 0, "every arc left out", "", "", "", ""])
                continue
            row, worst_share = worst(frame[chosen], share[chosen])
            rows.append([short(cell), gate, int(chosen.sum()), int(miss[chosen].sum()), where(row),
                         f"{row[predicted] * 1e12:.3f}", f"{row[measured] * 1e12:.3f}", f"{row[bound] * 1e12:.3f}",
                         f"{worst_share:.2f}"])
    return rows


def change_rows(cells, gates):
    frame, miss, share, gated = gates["change"]
    rows = []
    for cell in cells:
        own = frame["cell"] == cell
        chosen = own & gated
        if not chosen.any():
            rows.append([short(cell), 0, int((own & ~gated).sum()), 0, "", "every arc left out"])
            continue
        row, worst_share = worst(frame[chosen], share[chosen])
        rows.append([short(cell), int(chosen.sum()), int((own & ~gated).sum()), int(miss[chosen].sum()),
                     f"{worst_share:.2f}",
                     f"{where(row)}: {row['predicted_change'] * 1e12:+.3f} ps predicted, "
                     f"{row['measured_change'] * 1e12:+.3f} ps measured"])
    return rows


def gate_figure(frame, miss, share, left_out):
    """misses/entries and worst share of one arc at one gate, or '-' where the gate does not judge it."""
    if frame.empty:
        return "-", False
    if left_out is not None:
        return f"{left_out['misses']}/{left_out['entries']}, {left_out['worst_share']:.2f}, left out", True
    misses = int(miss.sum())
    return f"{misses}/{len(frame)}, {float(share.max()):.2f}", misses > 0


def arc_rows(cell, gates, left_out):
    """One row an arc and input pin of a checked cell, with its result and its figures at each gate."""
    direct = gates["direct"][0]
    own = direct["cell"] == cell
    pins = own & direct["table"].str.endswith("_capacitance")
    arcs = set(direct.loc[own & ~pins, "arc"])
    for gate in STATISTICAL_GATES:
        frame = gates[gate][0]
        arcs |= set(frame.loc[frame["cell"] == cell, "arc"])
    rows, holding = [], 0
    for arc in sorted(arcs):
        figures, missed = [], []
        for gate in GATES:
            frame, miss, share, gated = gates[gate]
            chosen = (frame["cell"] == cell) & (frame["arc"] == arc)
            if gate == "direct":
                chosen &= ~pins
            text, failed = gate_figure(frame[chosen], miss[chosen], share[chosen], left_out.get((arc, gate)))
            figures.append(text)
            if failed:
                missed.append(gate + (" (left out)" if (arc, gate) in left_out else ""))
        holding += not missed
        rows.append([arc, "holds" if not missed else "misses " + ", ".join(missed)] + figures)
    for pin in sorted(set(direct.loc[pins, "arc"])):
        chosen = pins & (direct["arc"] == pin)
        text, failed = gate_figure(direct[chosen], direct["miss"][chosen], direct["share"][chosen], None)
        holding += not failed
        rows.append([f"input capacitance of {pin}", "misses direct" if failed else "holds", text, "-", "-", "-"])
    return rows, holding


# Fixed sigma

def fixed_sigma_shares(node_stats):
    """{node: per-entry error in % of the node's sigma} of the centre node's sigma used at that node.

    This is the definition of check.fixed_sigma_errors, kept entry by entry.
    """
    keys = check.ENTRY_KEYS
    centre = node_stats[node_stats["node"] == CENTRE].set_index(keys)["sigma"]
    if centre.empty:
        raise MissionError(f"the node statistics have no centre node, {CENTRE}")
    found = {}
    for node, group in node_stats.groupby("node"):
        sigma = group.set_index(keys)["sigma"]
        if sigma.index.duplicated().any():
            raise MissionError(f"{node} holds an entry twice in the node statistics")
        share = (centre.reindex(sigma.index) / sigma - 1) * 100
        if share.isna().any():
            raise MissionError(f"{node} holds entries that the centre node lacks")
        found[node] = share
    return found


def fixed_sigma_summary(per_entry):
    rows = []
    for node, share in per_entry.items():
        size = share.abs()
        rows.append({"node": node, "entries": len(share), "median_pct": float(size.median()),
                     "largest_pct": float(size.max()),
                     "largest_entry": " ".join(str(part) for part in size.idxmax()[1:3])})
    return pd.DataFrame(rows)


def check_fixed(table_frame, per_entry):
    """Refuse a fixed_sigma.csv that does not summarise the per-entry errors of node_stats.csv."""
    summary = fixed_sigma_summary(per_entry).set_index("node")
    written = table_frame.set_index("node")
    if sorted(summary.index) != sorted(written.index):
        raise MissionError(f"fixed_sigma.csv lists the nodes {', '.join(sorted(written.index))}, but the node "
                           f"statistics hold {', '.join(sorted(summary.index))}")
    for node, row in summary.iterrows():
        other = written.loc[node]
        agree = (int(other["entries"]) == row["entries"] and other["largest_entry"] == row["largest_entry"]
                 and abs(other["median_pct"] - row["median_pct"]) < 1e-6
                 and abs(other["largest_pct"] - row["largest_pct"]) < 1e-6)
        if not agree:
            raise MissionError(f"fixed_sigma.csv at {node} does not agree with the node statistics")


# Figures

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def nominal_plot(frame, path):
    plt = pyplot()
    cells = sorted(frame["cell"].unique())
    columns = min(4, len(cells))
    lines = math.ceil(len(cells) / columns)
    figure, axes = plt.subplots(lines, columns, figsize=(3.2 * columns, 2.6 * lines), squeeze=False, sharex=True)
    bins = np.linspace(-60, 60, 49)
    for axis, cell in zip(axes.flat, cells):
        chosen = frame[frame["cell"] == cell]
        for name in report.TABLES:
            values = chosen.loc[chosen["table"] == name, "error_pct"].clip(-60, 60)
            axis.hist(values, bins=bins, histtype="step", linewidth=1.2, label=name)
        axis.axvline(0, color="black", linewidth=0.5)
        axis.set_title(short(cell), fontsize=9)
        axis.tick_params(labelsize=7)
    for axis in axes.flat[len(cells):]:
        axis.set_visible(False)
    for axis in axes[-1]:
        axis.set_xlabel("own - kit, % of kit", fontsize=8)
    for axis in axes[:, 0]:
        axis.set_ylabel("entries", fontsize=8)
    axes.flat[0].legend(fontsize=6)
    figure.suptitle("Nominal against the kit's tables, clipped at +/-60 %", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def fixed_plot(per_entry, path):
    plt = pyplot()
    nodes = sorted(per_entry)
    figure, axis = plt.subplots(figsize=(1.6 * len(nodes) + 2, 4))
    spread = np.random.default_rng(1)
    for index, node in enumerate(nodes):
        share = per_entry[node]
        delay = share.index.get_level_values("table").str.startswith("cell_")
        for chosen, colour, label in ((delay, "C0", "delay"), (~delay, "C1", "transition")):
            values = share.to_numpy()[chosen]
            axis.scatter(index + spread.uniform(-0.25, 0.25, len(values)), values, s=6, color=colour, alpha=0.6,
                         label=label if index == 0 else None)
    axis.axhline(0, color="black", linewidth=0.5)
    axis.set_xticks(range(len(nodes)), nodes, fontsize=8)
    axis.set_ylabel("centre sigma - own sigma, % of own")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# Report text

def run_section(steps, summary, doe, nodes):
    rows = [[f"`{row['command'].replace('|', chr(92) + '|')}`",
             f"{row['transients']:,}" if row["transients"] is not None else "",
             f"{row['seconds']:,.0f}", f"{row['core_s']:,.0f}", row["note"]] for row in steps]
    transients = sum(row["transients"] or 0 for row in steps)
    seconds, core = sum(row["seconds"] for row in steps), sum(row["core_s"] for row in steps)
    rows.append(["total", f"{transients:,}", f"{seconds:,.0f}", f"{core:,.0f}", f"{core / 3600:.2f} core-hours"])

    def core_text(value):
        return f"{value:,.1f}" if value is not None else "not counted (Dask)"

    stage_rows = [["doe", f"{doe['transients']:,}", core_text(doe["core_seconds"])]]
    stage_rows += [[f"mc at {node}", f"{found['transients']:,}", core_text(found["core_seconds"])]
                   for node, found in nodes.items()]
    stage_rows.append(["check", f"{sum(summary['transients'].values()):,} ("
                       + ", ".join(f"{count:,} {name}" for name, count in summary["transients"].items()) + ")",
                       core_text(summary["core_seconds"])])
    refused = [f"- {short(cell)} at {node}: {'; '.join(reasons)}"
               for node, lost in doe["refused_cells"].items() for cell, reasons in lost.items()]
    swaps = [f"- {message}" for message in doe["level_swaps"]]
    doe_text = ("The DoE refused no cell at any node and swapped no level." if not refused and not swaps else
                "\n".join((["The DoE refused these cells at these nodes:", ""] + refused + [""] if refused else [])
                          + (["The DoE swapped these levels:", ""] + swaps if swaps else [])).strip())
    return f"""## Run

Each command of the run is listed with its wall time and its core time, as the run's log gave them. Rows without a transient count ran no transients of their own or did not count them.

{table(rows, ['command', 'transients', 's', 'core-s', 'note'])}

Each stage also records what it ran itself. A stage that found finished runs in the build reused them and counts them as zero, so these counts can fall short of the table above.

{table(stage_rows, ['stage', 'transients', 'core-s'])}

{doe_text}
"""


def nominal_section(frame, picture):
    overall, by_cell, by_table = report.medians(frame)
    size = frame.assign(abs_pct=frame["error_pct"].abs())
    kinds = size.groupby("table")["abs_pct"].median()

    def kind(values, name):
        return f"{values[name]:.1f}" if name in values.index and not pd.isna(values[name]) else "none"

    rows = [[short(cell), int(row["count"]), f"{row['median']:.1f}"] + [kind(by_table.loc[cell], name)
                                                                         for name in report.TABLES]
            for cell, row in by_cell.iterrows()]
    rows.append(["all cells", len(frame), f"{overall:.1f}"] + [kind(kinds, name) for name in report.TABLES])
    verdict = "within" if overall <= NOMINAL_LIMIT_PCT else "above"
    return f"""## Nominal against the kit's tables

Each entry is one delay or transition of the nominal library against the kit's table at the same index, as signoff pairs them, and its error is (own - kit) / kit. The specification allows a median absolute error of {NOMINAL_LIMIT_PCT:g} % for plain netlists, which carry no wiring capacitance.

The median absolute error over all {len(frame):,} entries is {overall:.1f} %, {verdict} the limit. The table gives the median absolute error in % for each cell and table kind.

{table(rows, ['cell', 'entries', 'median'] + list(report.TABLES))}

Each panel of the figure shows one cell's errors for each table kind. Errors beyond 60 % are drawn at 60 %.

![Errors of the nominal library against the kit]({picture.name})
"""


def statistical_section(summary, frames, gates, entries, z):
    cells = summary["cells"]
    samples = summary["samples"]
    class_rows = [[short(row.cell), row.kind, row.edge, int(row.m), f"{row.z:.3f}", f"{row.s:.4f}",
                   f"{row.figure_share * 100:.1f} %", int(row.sigma_misses), int(row.mean_misses)]
                  for row in frames["classes"].itertuples()]
    judged = {gate: int(gates[gate][3].sum()) for gate in ("sigma", "mean")}
    misses = summary["misses"]
    verdict = ("Every gated entry lies within its bound." if not misses["sigma"] and not misses["mean"] else
               f"{misses['sigma']} sigma and {misses['mean']} mean entries miss their bounds.")
    return f"""## Mean and sigma at the point

The predicted library at the point is compared with an independent Monte Carlo run of {samples} samples from seed {summary['seed']}, at every entry of the statistical grid and at one entry between its indices. The sigma gate judged {judged['sigma']} entries and the mean gate {judged['mean']}, leaving out the arcs named under Arcs by cell. {verdict}

The sigma of an entry must lie within its figure of the measured sigma. The figure is z x sqrt(2) x s x sigma, where sigma is the measured sigma and s = sqrt(2/(n - 1) + k/n) / 2 is the relative standard error of an n-sample sigma with excess kurtosis k. Both sigmas are {samples}-sample estimates, which gives the factor sqrt(2). The mean of an entry must lie within 5 % or 2 ps, whichever is larger, of the predicted table, plus z x sigma / sqrt(n) for the noise of the mean.

The same z serves every statistical entry of the check. With M entries, z = Phi^-1(1 - 0.025/M) holds the whole family to a two-sided confidence of 95 %. Here M = {entries} (twice the {len(frames['sigma'])} entries of the independent run, for sigma and mean, and the {len(frames['change'])} entries of the paired run), so z = {z:.4f}.

The table gives the worst gated entry of each cell for each gate. Values are in ps, and the share is the error as a share of the bound.

{table(statistical_rows(cells, gates), ['cell', 'gate', 'entries', 'misses', 'worst entry', 'predicted', 'measured', 'bound', 'share'])}

If you need one figure for a whole class (cell, table kind and output edge), the table below gives m entries, z, s at the class's widest entry, and that entry's figure z x sqrt(2) x s as a share of sigma.

{table(class_rows, ['cell', 'kind', 'edge', 'm', 'z', 's', 'figure', 'sigma misses', 'mean misses'])}
"""


def direct_section(frames, misses):
    verdict = ("Every entry lies within its bound." if not misses else f"{misses} entries miss their bounds.")
    return f"""## Delay, transition and capacitance against direct runs

Every entry of every arc was simulated at the point without mismatch, on netlists shifted to the point. The bound is 5 % or 2 ps, whichever is larger, and 2 % for input capacitance. {verdict} The table gives the worst entry of each cell and table.

{table(direct_rows(frames['direct']), ['cell', 'table', 'entries', 'misses', 'worst error', 'share of bound', 'entry'])}
"""


def change_section(summary, gates):
    gated = int(gates["change"][3].sum())
    misses = summary["misses"]["change"]
    verdict = "Every gated entry lies within its bound." if not misses else f"{misses} gated entries miss their bounds."
    return f"""## Change of sigma from the centre node

A second run at the point used the nodes' own seeds, so each sample draws the same standard normals at the point and at every node. The predicted change of sigma from the centre node must match the measured change within z times the standard error of the paired difference sigma(point) - sigma(centre). The gate judged {gated} entries. {verdict}

{table(change_rows(summary['cells'], gates), ['cell', 'gated entries', 'left out', 'misses', 'worst share', 'worst entry'])}
"""


def fixed_section(frames, picture):
    rows = [[row.node, int(row.entries), f"{row.median_pct:.2f}", f"{row.largest_pct:.2f}", row.largest_entry]
            for row in frames["fixed"].itertuples()]
    return f"""## Fixed-sigma error at every node

A library that kept the centre node's sigma everywhere would make the error below at each node, as a share of that node's own sigma. This figure is reported and not gated. The centre node's error is zero by construction.

{table(rows, ['node', 'entries', 'median (%)', 'largest (%)', 'largest at'])}

The figure shows the error of every entry at each node. Its points are the entries that the table summarises.

![Error of the centre node's sigma at every node]({picture.name})
"""


def arcs_section(summary, gates, left_out):
    parts = []
    for cell in summary["cells"]:
        rows, holding = arc_rows(cell, gates, left_out)
        parts.append(f"### {short(cell)}\n\n{holding} of {len(rows)} arcs and pins hold every gate.\n\n"
                     + table(rows, ["arc", "result"] + list(GATES)))
    for cell, reason in summary["unserved_cells"].items():
        parts.append(f"### {short(cell)}\n\n{short(cell)} was not checked at this point, because {reason}. "
                     f"It has no arcs in this report.")
    listed = f" (`{summary['left_out_list']}`)" if summary["left_out_list"] else ""
    arc_list = summary.get("arc_list_file")
    dash = (f"A dash marks a statistical gate that does not judge the arc, because the arc is not on the build's "
            f"arc list{' (`' + arc_list + '`)' if arc_list else ''}.")
    return f"""## Arcs by cell

An arc holds when no entry misses any gate that judges it. An arc left out of a gate by the list of pending arcs{listed} counts as missing that gate, with the figures that the check measured. Each gate gives misses/entries and the worst share of the bound. {dash} Input capacitance is judged by the direct gate alone.

""" + "\n\n".join(parts) + "\n"


def intro(summary, commit, check_report, check_commit, out_dir, nominal_overall):
    dl, dw = summary["point"]
    cells = sentence_list([short(cell) for cell in summary["cells"]])
    unserved = summary["unserved_cells"]
    unserved_text = "".join(f" {short(cell)} was not checked, because {reason}." for cell, reason in unserved.items())
    nodes = sentence_list(f"{node} (weight {weight:.2f})" for node, weight in summary["weights"].items())
    seeds = f"{summary['node_seed']} to {summary['node_seed'] + summary['node_samples'] - 1}"
    misses = summary["misses"]
    return f"""# Mission acceptance at dl={dl:g}, dw={dw:g}

This report gives the acceptance figures of the run made at commit {commit}, which checked {cells} at the point dl={dl:g}, dw={dw:g}.{unserved_text} The point lies between the nodes {nodes}, whose Monte Carlo runs drew {summary['node_samples']} samples each from seeds {seeds}. The check's independent run drew {summary['samples']} samples from seed {summary['seed']}, and its paired run reused the nodes' seeds. The nominal median error against the kit is {nominal_overall:.1f} %, and the check counts {misses['direct']} direct, {misses['sigma']} sigma, {misses['mean']} mean and {misses['change']} change misses among the entries it gates. The check wrote its own report (`{check_report.name}`, in the run's report folder) at commit {check_commit}; its figures are repeated below.
"""


# Main

def build_report(arguments):
    build, out = Path(arguments.build), Path(arguments.out)
    if not re.fullmatch(r"[0-9a-f]{7,40}", arguments.commit):
        raise MissionError(f"--commit must be a commit hash of 7 to 40 hex digits, not {arguments.commit!r}")
    if out.suffix != ".md":
        raise MissionError(f"--out must name a .md file, not {out}")
    if not build.is_dir():
        raise MissionError(f"the build folder {build} is missing")

    # inputs
    steps = read_steps(Path(arguments.steps))
    reference = report.read_reference(arguments.reference)
    unknown = sorted(set(reference["table"]) - set(report.TABLES))
    if unknown:
        raise MissionError(f"{arguments.reference} holds the table {unknown[0]}, which is no delay or transition")
    summary, doe, frames, nodes = read_build(build)
    dl, dw = summary["point"]
    tag = point_tag(dl, dw)
    check_report, check_commit = read_check_report(Path(arguments.check_report), tag)
    print(f"mission: check at {tag}, {len(frames['direct'])} direct, {len(frames['sigma'])} sigma and "
          f"{len(frames['change'])} change entries; nominal, {len(reference)} entries")

    # consistency
    check_cells(summary, frames)
    gates = shares(frames)
    check_flags(gates)
    check_misses(summary, gates)
    entries, z = check_z(summary, frames)
    try:
        check.gate_arc_counts(frames["sigma"], frames["change"])
    except StageError as error:
        raise MissionError(str(error)) from error
    left_out = left_out_rows(summary, gates)
    per_entry = fixed_sigma_shares(frames["node_stats"])
    check_fixed(frames["fixed"], per_entry)
    print(f"mission: M = {entries}, z = {z:.4f}, {len(left_out)} left-out arcs and gates, "
          f"{len(per_entry)} nodes of fixed sigma")

    # text
    nominal_picture = out.with_name(f"{out.stem}_nominal.png")
    fixed_picture = out.with_name(f"{out.stem}_fixed_sigma.png")
    overall = report.medians(reference)[0]
    text = "\n".join([
        intro(summary, arguments.commit, check_report.resolve(), check_commit, out.parent.resolve(), overall),
        run_section(steps, summary, doe, nodes),
        nominal_section(reference, nominal_picture),
        statistical_section(summary, frames, gates, entries, z),
        direct_section(frames, summary["misses"]["direct"]),
        change_section(summary, gates),
        fixed_section(frames, fixed_picture),
        arcs_section(summary, gates, left_out),
    ])
    return out, text, reference, per_entry, nominal_picture, fixed_picture


def write_outputs(out, text, reference, per_entry, nominal_picture, fixed_picture):
    """Write both figures and then the report, and remove what was written if any step fails."""
    out.parent.mkdir(parents=True, exist_ok=True)
    written = []
    staged = out.with_name(out.name + ".part")
    try:
        nominal_plot(reference, nominal_picture)
        written.append(nominal_picture)
        fixed_plot(per_entry, fixed_picture)
        written.append(fixed_picture)
        staged.write_text(text)
        os.replace(staged, out)
    except BaseException:
        for path in written + [staged]:
            path.unlink(missing_ok=True)
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the mission acceptance report of a checked build.")
    parser.add_argument("--build", required=True, help="the build folder")
    parser.add_argument("--check-report", required=True, help="the folder of the check's own report")
    parser.add_argument("--reference", required=True, help="signoff's models/reference.tt.csv")
    parser.add_argument("--steps", required=True, help="tab-separated commands of the run")
    parser.add_argument("--commit", required=True, help="the commit the run was made at")
    parser.add_argument("--out", required=True, help="the report, check_<point>_mission.md")
    arguments = parser.parse_args(argv)
    print(f"mission: reading {arguments.build} for {arguments.out}")
    try:
        written = build_report(arguments)
        write_outputs(*written)
    except (MissionError, report.ReportError) as error:
        print(f"mission: {error}", file=sys.stderr)
        return 1
    out, _, _, _, nominal_picture, fixed_picture = written
    print(f"mission: wrote {out}, {nominal_picture.name} and {fixed_picture.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

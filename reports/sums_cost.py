# Cost of the linear threshold sums
import json
import os
import re
import resource
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

import pandas as pd

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sigma_spread  # noqa: E402

from observedsigma import arcs, models, rawfile, runner, sampling, sensitivity, stage  # noqa: E402
from observedsigma.cells import characterise_logic, read_cell_list  # noqa: E402
from observedsigma.interpolate import point_tag  # noqa: E402
from observedsigma.kit import Corner, Kit, KitLiberty  # noqa: E402

BUILD = Path(os.environ.get("BUILD", "build"))
# other runs share the machine's cores
WORKERS = min(2, int(os.environ.get("WORKERS", 2)))
ROOT = Path(__file__).resolve().parent.parent
REPORT = Path(__file__).resolve().with_suffix(".md")
OUT = BUILD / "sums_cost"
RESULTS = OUT / "results"
CELL_LIST = ROOT / "cells" / "core.txt"
STUDIED = ("sky130_fd_sc_hd__o22ai_4", "sky130_fd_sc_hd__xnor3_1")
LEVELS, DOE_STEPS = (1, 0), (0.1, 0.1)
MISSION_DECK_S = 450
MISSION_POINT_TRANSIENTS = 315_864
MISSION_OTHER_S = 2_000
STATISTICS = "rusage accept rejected trantime equations"
WRITE_LINE = re.compile(r"^(write out\.raw .*)$", re.MULTILINE)
COMMAND_LINE = re.compile(r"^(alter|tran|write) ", re.MULTILINE)
FIELDS = {"accepted": re.compile(r"Accepted timepoints = (\d+)"),
          "rejected": re.compile(r"Rejected timepoints = (\d+)"),
          "analysis_s": re.compile(r"Transient analysis time = (\S+)"),
          "equations": re.compile(r"Circuit Equations = (\d+)")}


@dataclass(frozen=True)
class Study:
    name: str
    setting: str
    steps: object
    freed: bool
    cells: tuple
    picks: tuple
    entries: str


PFET_UP, NFET_DOWN = ("pfet", 1), ("nfet", -1)
OTHERS = tuple(cell for cell in read_cell_list(CELL_LIST) if cell not in STUDIED)
CALIBRATION = Study("calibration", "1e-17 C, plots freed, first arc", sensitivity.STEPS, True, STUDIED, (PFET_UP,),
                    "first arc")
STUDIES = (
    Study("kept", "1e-17 C, plots kept", sensitivity.STEPS, False, STUDIED, (PFET_UP,), "every"),
    Study("kept_mc", "1e-16 C, plots kept", sampling.STEPS, False, STUDIED[1:], (PFET_UP,), "every"),
    Study("freed", "1e-17 C, plots freed", sensitivity.STEPS, True, STUDIED, (PFET_UP, NFET_DOWN), "every"),
    Study("freed_mc", "1e-16 C, plots freed", sampling.STEPS, True, STUDIED, (PFET_UP,), "every"),
    Study("others", "1e-17 C, plots freed, 3x3 grid", sensitivity.STEPS, True, OTHERS, (PFET_UP,), "3x3"),
)


# Deck statistics

_children = [0.0]


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def parse_deck(raw_path, deck):
    """Delay, transition and time points of every run, with the deck's own ngspice statistics.

    The core-s of a deck is the growth of this worker's child time since its last deck,
    because the worker runs its decks one at a time and ngspice is its only child.
    """
    now = children_seconds()
    core_seconds, _children[0] = now - _children[0], now
    plots = rawfile.read_raw(raw_path, expect_plots=len(deck.runs))
    rows = sampling.parse_sample(raw_path, deck)
    log = (Path(raw_path).parent / "deck.log").read_text(errors="replace")
    found = {key: [float(value) for value in pattern.findall(log)] for key, pattern in FIELDS.items()}
    expected = len(deck.runs) if deck.meta["freed"] else 1
    for key in ("accepted", "rejected", "analysis_s"):
        if len(found[key]) != expected:
            raise ValueError(f"the log holds {len(found[key])} '{key}' statistics, not {expected}")

    # the statistics are totals since the deck began, so each run's own is a difference
    for number, (row, plot) in enumerate(zip(rows, plots)):
        row["points"] = len(plot.vector("time"))
        if deck.meta["freed"]:
            for key in ("accepted", "rejected", "analysis_s"):
                row[key] = found[key][number] - (found[key][number - 1] if number else 0.0)
    totals = {key: found[key][-1] for key in ("accepted", "rejected", "analysis_s")}
    return {"rows": rows, "core_s": core_seconds, "equations": int(found["equations"][0]), **totals}


def instrumented(deck, freed):
    """The package's deck with ngspice's statistics added, and each plot freed after its write where asked.

    A freed deck reads the statistics after every run and a kept deck once at its end, so that
    the kept deck runs no command that the sums' own deck does not.
    """
    commands = len(COMMAND_LINE.findall(deck.text))
    if freed:
        text = WRITE_LINE.sub(lambda match: f"{match.group(1)}\n{STATISTICS}\ndestroy all", deck.text)
    else:
        text = deck.text.replace("\n.endc", f"\n{STATISTICS}\n.endc")
    return replace(deck, text=text, meta={**deck.meta, "freed": freed, "commands": commands})


# Decks

def setup():
    manifest, indices, nominal_points = stage.read_nominal(BUILD)
    lib_name = manifest["lib"]
    cells = read_cell_list(CELL_LIST)
    missing = [cell for cell in cells if cell not in manifest["cells"]]
    if missing:
        raise SystemExit(f"the nominal run in {BUILD} has no {', '.join(missing)}")
    kit = Kit.find()
    corner = Corner.from_lib_name(lib_name)
    kit_lib = KitLiberty(kit, lib_name, cells)
    infos = characterise_logic(kit, cells, lib_name, OUT / "logic", WORKERS, kit_lib)
    parameters, _ = models.write_parameters(kit, BUILD / "models", corner.process)
    shift = (LEVELS[0] * DOE_STEPS[0], LEVELS[1] * DOE_STEPS[1])
    wrappers = models.shifted_wrappers(models.read_fet_models(kit), *shift)
    edges = {(row.arc, row.slew, row.load, row.edge): (row.delay, row.transition)
             for row in nominal_points.itertuples()}
    return {"indices": indices, "infos": infos, "corner": corner, "thresholds": kit_lib.header.thresholds,
            "parameters": parameters.resolve(), "wrappers": wrappers, "edges": edges, "shift": shift}


def entries(kind, info, indices):
    if kind == "every":
        return sampling.full_runs(info, indices)
    if kind == "3x3":
        return sampling.statistical_runs(info, indices, "3x3")
    return [run for run in sampling.full_runs(info, indices) if run[0] == info.arcs[0]]


def study_decks(study, context):
    deck_list = []
    for cell in study.cells:
        info = context["infos"][cell]
        chosen = {}
        for kind, sign in study.picks:
            device = next(device for device in info.devices if f"__{kind}_" in device.model)
            chosen[device.name] = (device, sign)
        drives = {arc.name: arcs.drive_ohms(*context["indices"][arc.name]) for arc in info.arcs}
        moved = sensitivity.moved_decks({cell: replace(info, devices=[device for device, _ in chosen.values()])},
                                        {cell: entries(study.entries, info, context["indices"])},
                                        context["parameters"], context["wrappers"], context["corner"],
                                        context["thresholds"], drives, context["edges"],
                                        OUT / "netlists" / study.name, steps=study.steps)
        for deck in moved:
            if chosen[deck.meta["device"]][1] != deck.meta["sign"]:
                continue
            deck = instrumented(deck, study.freed)
            deck.name = f"{study.name}__{deck.name}"
            deck.meta["study"] = study.name
            deck_list.append(deck)
    return deck_list


# Runs

def run_set(deck_list, label):
    started = time.time()

    def progress(count, total, name):
        print(f"sums cost: {label}: {count} of {total} decks, {name} done, {time.time() - started:.0f} s",
              flush=True)
    return runner.run_decks(deck_list, OUT / "runs", parse_deck, workers=WORKERS, progress=progress,
                            done=OUT / "runs" / "done", log=lambda line: print("sums cost: " + line, flush=True))


def frames(deck_list, results):
    """One row a deck and one row a run."""
    deck_rows, run_rows = [], []
    for deck in deck_list:
        result = results[deck.name]
        keys = {"study": deck.meta["study"], "cell": deck.runs[0][0].cell, "device": deck.meta["device"],
                "model": deck.meta["model"], "sign": deck.meta["sign"]}
        deck_rows.append({**keys, "transients": len(deck.runs), "commands": deck.meta["commands"],
                          "points": sum(row["points"] for row in result["rows"]),
                          **{key: result[key] for key in ("accepted", "rejected", "analysis_s", "equations",
                                                          "core_s")}})
        run_rows += [{**keys, **row} for row in result["rows"]]
    return pd.DataFrame(deck_rows), pd.DataFrame(run_rows)


def counts(context):
    """Arcs, entries, devices and moved runs of every cell of the list on every entry."""
    rows = []
    for info in context["infos"].values():
        every = sampling.full_runs(info, context["indices"])
        rows.append({"cell": info.name, "arcs": len(info.arcs), "entries": len(every) // 2,
                     "devices": len(info.devices), "decks": 2 * len(info.devices),
                     "transients_a_deck": len(every), "transients": 2 * len(info.devices) * len(every),
                     "largest_load": max(max(context["indices"][arc.name][1]) for arc in info.arcs)})
    return pd.DataFrame(rows)


def run():
    started, before = time.time(), os.times()
    load_before = os.getloadavg()
    RESULTS.mkdir(parents=True, exist_ok=True)
    context = setup()
    print(f"sums cost: node {point_tag(*LEVELS)}, shift ({context['shift'][0]:g}, {context['shift'][1]:g}), "
          f"{WORKERS} workers, results in {OUT}", flush=True)
    counts(context).to_csv(RESULTS / "counts.csv", index=False)

    # measure a first cost of one transient on each studied cell's first arc
    calibration = study_decks(CALIBRATION, context)
    results = run_set(calibration, "first cost")
    calibration_decks, calibration_runs = frames(calibration, results)
    cost = {row.cell: row.core_s / row.transients for row in calibration_decks.itertuples()}
    for cell, value in cost.items():
        print(f"sums cost: first cost of one transient of {cell}: {value:.4f} core-s", flush=True)

    # count and cost every study before it runs
    deck_list = [deck for study in STUDIES for deck in study_decks(study, context)]
    mean_cost = sum(cost.values()) / len(cost)
    total = 0.0
    for study in STUDIES:
        own = [deck for deck in deck_list if deck.meta["study"] == study.name]
        transients = sum(len(deck.runs) for deck in own)
        estimate = sum(len(deck.runs) * cost.get(deck.runs[0][0].cell, mean_cost) for deck in own)
        total += estimate
        print(f"sums cost: {study.name} ({study.setting}): {len(own)} deck{'s' if len(own) > 1 else ''}, "
              f"{transients:,} transients, about "
              f"{estimate:,.0f} core-s at the first cost", flush=True)
    print(f"sums cost: about {total:,.0f} core-s at the first cost, plus whatever the kept plots add to the kept "
          f"decks (the mission's whole o22ai_4 deck took about {MISSION_DECK_S} core-s)", flush=True)

    # run every study in one pool, so that the long decks overlap
    results = run_set(deck_list, "studies")
    deck_frame, run_frame = frames(deck_list, results)
    pd.concat([calibration_decks, deck_frame]).to_csv(RESULTS / "decks.csv", index=False)
    pd.concat([calibration_runs, run_frame]).to_csv(RESULTS / "runs.csv", index=False)
    after = os.times()
    # keep every invocation, so that a run that reuses finished decks adds to the first
    invocation = {"core_s": round(after.children_user + after.children_system - before.children_user
                                  - before.children_system, 1),
                  "seconds": round(time.time() - started, 1), "workers": WORKERS, "cores": os.cpu_count(),
                  "load_before": round(load_before[0], 1), "load_after": round(os.getloadavg()[0], 1)}
    path = RESULTS / "summary.json"
    summary = json.loads(path.read_text()) if path.is_file() else {"invocations": []}
    summary.update(shift=list(context["shift"]), node=point_tag(*LEVELS))
    summary["invocations"].append(invocation)
    path.write_text(json.dumps(summary, indent=1) + "\n")
    print(f"sums cost: done, {invocation['core_s']:,.0f} core-s, {invocation['seconds']:,.0f} s", flush=True)


# Report

SHORT = {cell: cell.removeprefix("sky130_fd_sc_hd__") for cell in read_cell_list(CELL_LIST)}


def _count(value):
    return f"{value:,.0f}"


def study_rows(decks):
    """Table rows of each study and cell: decks, transients, points and core-s."""
    rows = []
    for study in (CALIBRATION, *STUDIES):
        own = decks[decks["study"] == study.name]
        for cell in study.cells:
            group = own[own["cell"] == cell]
            if group.empty:
                continue
            transients = group["transients"].sum()
            moves = ", ".join(f"{row.device} {'+' if row.sign > 0 else '-'}20 mV" for row in group.itertuples())
            rows.append([SHORT[cell], study.setting, moves, len(group), _count(transients / len(group)),
                         f"{group['accepted'].sum() / transients:.0f}", f"{group['rejected'].sum() / transients:.0f}",
                         f"{group['analysis_s'].sum() / transients:.4f}", f"{group['core_s'].sum() / transients:.4f}",
                         f"{group['core_s'].sum() / len(group):.1f}"])
    return rows


def deck_of(decks, study, cell, device=None):
    group = decks[(decks["study"] == study) & (decks["cell"] == cell)]
    if device is not None:
        group = group[group["device"] == device]
    return group.iloc[0]


def grid_share(runs, indices):
    """Mean analysis time a transient on the 3x3 statistical grid against every entry, freed decks at 1e-17 C."""
    shares = {}
    for cell in STUDIED:
        group = runs[(runs["study"] == "freed") & (runs["cell"] == cell)]
        on_grid = pd.Series(False, index=group.index)
        for arc, own in group.groupby("arc"):
            slews, loads = indices[arc]
            kept_slews = sampling.statistical_indices([float(value) for value in slews], "3x3")
            kept_loads = sampling.statistical_indices([float(value) for value in loads], "3x3")
            on_grid[own.index] = own["slew"].isin(kept_slews) & own["load"].isin(kept_loads)
        shares[cell] = group.loc[on_grid, "analysis_s"].mean() / group["analysis_s"].mean()
    return shares


def visits(deck, count=None):
    """Vectors that a deck's commands walk over its plots held, at count transients or the deck's own."""
    count = deck["transients"] if count is None else count
    return deck["commands"] / deck["transients"] * deck["equations"] * count * (count - 1) / 2


def report():
    decks = pd.read_csv(RESULTS / "decks.csv", keep_default_na=False)
    runs = pd.read_csv(RESULTS / "runs.csv")
    counted = pd.read_csv(RESULTS / "counts.csv", keep_default_na=False).set_index("cell")
    summary = json.loads((RESULTS / "summary.json").read_text())
    invocations = summary["invocations"]
    core_s = sum(item["core_s"] for item in invocations)
    seconds = sum(item["seconds"] for item in invocations)
    loads = [item[key] for item in invocations for key in ("load_before", "load_after")]
    _, indices, _ = stage.read_nominal(BUILD)
    o22, xnor = STUDIED

    # kept against freed: the same deck, the same device and tolerance
    overhead, visit_ns = {}, {}
    for cell in STUDIED:
        kept = deck_of(decks, "kept", cell)
        freed = deck_of(decks, "freed", cell, kept["device"])
        overhead[cell] = kept["core_s"] - freed["core_s"]
        visit_ns[cell] = overhead[cell] / visits(kept) * 1e9
    kept_xnor_mc = deck_of(decks, "kept_mc", xnor)
    freed_xnor_mc = deck_of(decks, "freed_mc", xnor, kept_xnor_mc["device"])
    overhead_mc = kept_xnor_mc["core_s"] - freed_xnor_mc["core_s"]
    visit_mc_ns = overhead_mc / visits(kept_xnor_mc) * 1e9

    # the same delays and transitions with plots kept or freed
    keys = ["cell", "device", "sign", "arc", "slew", "load", "edge"]
    paired = runs[runs["study"] == "kept"].merge(runs[runs["study"] == "freed"], on=keys, suffixes=("", "_freed"))
    largest_change = max((paired[column] - paired[f"{column}_freed"]).abs().max()
                         for column in ("delay", "transition"))
    agree = "agree" if (decks["points"] == decks["accepted"]).all() else "do not always agree"

    # tolerance: freed decks of the same device at 1e-17 C and 1e-16 C
    tolerance = {}
    for cell in STUDIED:
        fine = deck_of(decks, "freed_mc", cell)
        sums = deck_of(decks, "freed", cell, fine["device"])
        tolerance[cell] = (sums["accepted"] / fine["accepted"], sums["core_s"] / fine["core_s"])

    kept_o22, kept_xnor = deck_of(decks, "kept", o22), deck_of(decks, "kept", xnor)
    freed_o22 = decks[(decks["study"] == "freed") & (decks["cell"] == o22)]
    freed_xnor = decks[(decks["study"] == "freed") & (decks["cell"] == xnor)]
    transient_cost = {cell: group["core_s"].sum() / group["transients"].sum()
                      for cell, group in decks[decks["study"].isin(["freed", "others"])].groupby("cell")}
    grid = grid_share(runs, indices)
    mean_visit = sum(visit_ns.values()) / len(visit_ns)

    lines = [f"Generated by `reports/sums_cost.py` at commit {sigma_spread._commit()}, with "
             f"`BUILD=<build folder> .venv/bin/python reports/sums_cost.py run` and then `report`.", "",
             "# Cost of the linear threshold sums", "",
             "The linear sums of a cell run one deck a device and direction of its threshold move, without "
             "mismatch. Each deck holds every entry of every arc of the cell, both input edges, as transients "
             "that one ngspice session runs in turn, each set up by `alter`, run by `tran` and appended to the raw "
             "file by `write`. These decks were made by `sensitivity.moved_decks` from the nominal build at node "
             f"{summary['node']} (shift ({summary['shift'][0]:g}, {summary['shift'][1]:g})), with the step "
             "settings of the sums (`sensitivity.STEPS`, chgtol 1e-17 C) and of the Monte Carlo decks "
             "(`sampling.STEPS`, chgtol 1e-16 C).", "",
             "Each deck reads ngspice's own statistics (`rusage`): accepted and rejected time points, transient "
             "analysis time and circuit equations. A plots-kept deck is the package's deck with one `rusage` "
             "before its end, so it runs exactly the commands of the sums. A plots-freed deck reads the statistics "
             "after every `write` and then frees the plot with `destroy all`, which changes no result (the "
             f"largest delay or transition difference between the two forms is {largest_change * 1e12:.3g} ps). "
             f"The time points of a transient are counted from its raw file and {agree} with ngspice's accepted "
             "points. The core-s of a deck is the user and system time of its ngspice process.", "",
             "## Measured cost", ""]
    lines += sigma_spread._table(["cell", "setting", "moves", "decks", "transients a deck", "time points a transient",
                                  "rejected steps a transient", "analysis core-s a transient",
                                  "core-s a transient", "core-s a deck"], study_rows(decks))
    lines += ["", "The analysis core-s is ngspice's own transient analysis time. The rest of a deck's core-s is "
                  "reading the netlist and running the control commands. The first-arc decks gave the first cost "
                  "of one transient from which the study was sized before it ran. The 3x3 rows hold the other "
                  "cells of `cells/core.txt` on the first, middle and last slew and load of every arc. On the "
                  "freed decks of every entry, the 3x3 entries' mean analysis time is "
                  + " and ".join(f"{grid[cell]:.2f} times the mean over every entry for {SHORT[cell]}"
                                 for cell in STUDIED) + ".", "",
              "## Why the o22ai_4 decks cost what they did", ""]
    count_rows = []
    for cell in STUDIED:
        row = counted.loc[cell]
        kept = deck_of(decks, "kept", cell)
        count_rows.append([SHORT[cell], int(row["arcs"]), _count(row["entries"]), _count(row["transients_a_deck"]),
                           int(row["devices"]), int(row["decks"]), _count(row["transients"]),
                           f"{row['largest_load'] * 1e15:.0f}", int(kept["equations"]),
                           int(kept["commands"] // kept["transients"])])
    lines += sigma_spread._table(["cell", "arcs", "entries", "transients a deck", "devices", "decks",
                                  "transients", "largest load (fF)", "circuit equations", "commands a transient"],
                                 count_rows)
    ratio_transients = kept_o22["transients"] / kept_xnor["transients"]
    o22_freed_cost = freed_o22["core_s"].sum() / freed_o22["transients"].sum()
    xnor_freed_cost = freed_xnor["core_s"].sum() / freed_xnor["transients"].sum()
    lines += ["", f"A transient of o22ai_4 costs about as much as one of xnor3_1 ({o22_freed_cost:.4f} against "
                  f"{xnor_freed_cost:.4f} core-s with its plot freed). o22ai_4 has {ratio_transients:.1f} times the "
                  f"transients a deck, because its tables were refined to more entries, and "
                  f"{counted.loc[o22, 'devices'] / counted.loc[xnor, 'devices']:.2f} times the decks. It drives "
                  f"the larger loads, yet its transients take fewer time points "
                  f"({freed_o22['accepted'].sum() / freed_o22['transients'].sum():.0f} against "
                  f"{freed_xnor['accepted'].sum() / freed_xnor['transients'].sum():.0f}). The cost a transient is "
                  f"not what sets it apart.", "",
              f"The cause is the deck's length. ngspice keeps the plot of every transient of a deck, with a vector "
                  f"for every circuit equation, until the deck ends. The whole o22ai_4 deck took "
                  f"{kept_o22['core_s']:.0f} core-s with its plots kept and "
                  f"{deck_of(decks, 'freed', o22, kept_o22['device'])['core_s']:.0f} core-s with each plot freed "
                  f"after its write, so {overhead[o22]:.0f} core-s "
                  f"({overhead[o22] / kept_o22['core_s'] * 100:.0f} %) went to the plots held. For xnor3_1 the "
                  f"kept plots added {overhead[xnor]:.0f} of {kept_xnor['core_s']:.0f} core-s. This time grows with "
                  f"the commands a transient, the vectors a plot and the square of the transients a deck, because "
                  f"the time a command takes grows with the plots already held. Divided by commands x equations x "
                  f"n (n - 1) / 2, it comes to {visit_ns[o22]:.0f} ns for o22ai_4 and {visit_ns[xnor]:.0f} ns for "
                  f"xnor3_1, so one rule describes both cells. A profile of ngspice on a long deck, taken outside "
                  f"this script, places the time in the loop of ngspice's `vec_gc`, which runs after every control "
                  f"command and walks every vector of every plot held.", "",
              f"The tolerance is not the cause. At 1e-17 C a transient takes "
                  + " and ".join(f"{tolerance[cell][0]:.2f} times the time points and {tolerance[cell][1]:.2f} "
                                 f"times the core-s of 1e-16 C for {SHORT[cell]}" for cell in STUDIED)
                  + " (freed decks, same device). The time of the plots held does not shrink with the time points: "
                  f"the plots-kept xnor3_1 deck at 1e-16 C spent {overhead_mc:.0f} core-s on them against "
                  f"{overhead[xnor]:.0f} core-s at 1e-17 C ({visit_mc_ns:.0f} ns by the rule above). The kept "
                  f"o22ai_4 deck was not run at 1e-16 C.", "",
              f"A whole o22ai_4 deck of the sums therefore splits into {kept_o22['transients']:,} transients at "
                  f"{o22_freed_cost:.3f} core-s ({kept_o22['transients'] * o22_freed_cost:.0f} core-s) and "
                  f"{overhead[o22]:.0f} core-s for the plots held. The mission estimated about {MISSION_DECK_S} "
                  f"core-s for each of its 64 decks, and this study's deck took {kept_o22['core_s']:.0f} core-s on a "
                  f"machine shared with other runs.", "",
              "## The middle node's sums on every entry", "",
              f"At node {summary['node']} the sums on every entry of the cells of `cells/core.txt` are the "
                  f"counts below (`sampling.full_runs` of each cell times 2 x devices). Each cell's cost a transient "
                  f"is its own measured cost with plots freed: every entry for o22ai_4 and xnor3_1, the 3x3 grid "
                  f"for the others. With plots kept, as the sums run now, each deck adds the plots' time. That was "
                  f"measured on o22ai_4 and xnor3_1, and for the other cells it is the rule above at the mean of "
                  f"their {mean_visit:.0f} ns, an estimate that was not run.", ""]
    rows, totals = [], {"transients": 0, "freed": 0.0, "kept": 0.0}
    for cell, row in counted.iterrows():
        freed_s = row["transients"] * transient_cost[cell]
        if cell in STUDIED:
            kept_s, source = row["decks"] * deck_of(decks, "kept", cell)["core_s"], "measured"
        else:
            sample = deck_of(decks, "others", cell)
            count = row["transients_a_deck"]
            held = mean_visit * 1e-9 * visits(sample, count)
            kept_s, source = freed_s + row["decks"] * held, "estimate"
        totals["transients"] += row["transients"]
        totals["freed"] += freed_s
        totals["kept"] += kept_s
        rows.append([SHORT[cell], int(row["devices"]), int(row["decks"]), _count(row["transients_a_deck"]),
                     _count(row["transients"]), f"{transient_cost[cell]:.4f}", _count(freed_s), _count(kept_s),
                     source])
    rows.append(["all", "", "", "", _count(totals["transients"]), "", _count(totals["freed"]),
                 _count(totals["kept"]), ""])
    lines += sigma_spread._table(["cell", "devices", "decks", "transients a deck", "transients",
                                  "core-s a transient, plots freed", "core-s, plots freed", "core-s, plots kept",
                                  "plots kept"], rows)
    without_fa = int(totals["transients"] - counted.loc["sky130_fd_sc_hd__fa_1", "transients"])
    lines += ["", f"Without fa_1, which the mission's check point left out, the count is {without_fa:,} transients"
                  + (", the mission's own count of the point's sums on every entry."
                     if without_fa == MISSION_POINT_TRANSIENTS else
                     f", against the mission's {MISSION_POINT_TRANSIENTS:,} at its check point."), "",
              f"The mission put its 152 decks other than o22ai_4 at about {MISSION_OTHER_S:,} core-s. The 44 "
                  f"xnor3_1 decks alone come to {counted.loc[xnor, 'decks'] * kept_xnor['core_s']:,.0f} core-s at "
                  f"this study's measured cost, more than twice that estimate, which was taken from finishing "
                  f"times.", "",
              "## Runs", "",
              f"The study ran {len(decks)} decks and {decks['transients'].sum():,} transients on "
                  f"{invocations[0]['workers']} ngspice workers, one thread each, in {core_s:,.0f} core-s and "
                  f"{seconds:,.0f} s, of which its decks' ngspice processes took {decks['core_s'].sum():,.0f} "
                  f"core-s. Other runs shared the machine, with a load average between {min(loads):g} and "
                  f"{max(loads):g} on its {invocations[0].get('cores', os.cpu_count())} cores. The mission's "
                  f"figures quoted above are its own and were not run again here.", "",
              "You run the study with `BUILD=<build folder> .venv/bin/python reports/sums_cost.py run` on a build "
                  "folder that holds a nominal run of `cells/core.txt`. It keeps every deck's result under "
                  "`sums_cost` in that folder and reuses finished decks when it runs again, and `report` writes "
                  "this file from them without running ngspice."]
    REPORT.write_text("\n".join(lines) + "\n")
    print(f"sums cost: wrote {REPORT}", flush=True)


if __name__ == "__main__":
    what = sys.argv[1] if len(sys.argv) > 1 else ""
    if what == "run":
        run()
    elif what == "report":
        report()
    else:
        raise SystemExit("usage: BUILD=<build folder> python reports/sums_cost.py run|report")

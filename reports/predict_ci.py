# Fit and prediction report of the CI sample
import argparse
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pandas as pd

from observedsigma import liberty

ROOT = Path(__file__).resolve().parent.parent
LIB = "tt_025C_1v80"
SAMPLE_CELL = "sky130_fd_sc_hd__inv_1"


def table_rows(rows, header):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(value) for value in row) + " |" for row in rows]
    return "\n".join(lines)


def sigma_against_centre(library, statistics):
    """Predicted sigma at each statistical entry against the centre node's, by cell and table."""
    centre = statistics[statistics["node"] == "node_0_0"]
    rows = []
    for (cell, table), group in centre.groupby(["cell", "table"]):
        ratios = []
        for row in group.itertuples():
            arc = next(arc for pin in library.cells[cell].pins for arc in pin.arcs
                       if arc.when == _when(row.arc) and arc.related_pin == row.arc.split("__")[1])
            i = int(np.argmin(np.abs(arc.index_1 - row.slew)))
            j = int(np.argmin(np.abs(arc.index_2 - row.load)))
            ratios.append(arc.tables[f"ocv_sigma_{table}"][i, j] / row.sigma)
        ratios = np.array(ratios)
        rows.append([cell.removeprefix("sky130_fd_sc_hd__"), table, len(ratios),
                     f"{(ratios.min() - 1) * 100:+.2f}", f"{(np.median(ratios) - 1) * 100:+.2f}",
                     f"{(ratios.max() - 1) * 100:+.2f}"])
    return rows


def _when(arc_name):
    parts = arc_name.split("__")
    if len(parts) < 4:
        return ""
    levels = parts[3].split("_")
    return "&".join(("" if level == "1" else "!") + pin for pin, level in zip(levels[::2], levels[1::2]))


def capacitance_rows(nominal, shifted):
    rows = []
    for name, cell in shifted.cells.items():
        for pin in cell.pins:
            if pin.direction != "input":
                continue
            base = nominal.cells[name].pin(pin.name)
            rows.append([name.removeprefix("sky130_fd_sc_hd__"), pin.name,
                         f"{base.rise_capacitance * 1e15:.4f}", f"{pin.rise_capacitance * 1e15:.4f}",
                         f"{pin.rise_capacitance / base.rise_capacitance:.4f}",
                         f"{base.fall_capacitance * 1e15:.4f}", f"{pin.fall_capacitance * 1e15:.4f}",
                         f"{pin.fall_capacitance / base.fall_capacitance:.4f}"])
    return rows


def write_cut(build, path):
    """The nominal library with only the fit's cells, the cell groups copied as written."""
    from liberty.parser import parse_liberty
    fit = json.loads((build / "fit" / "fit.json").read_text())
    library = parse_liberty(Path(fit["nominal_library"]).read_text())
    library.groups = [group for group in library.groups
                      if group.group_name != "cell" or str(group.args[0]).strip('"') in fit["cells"]]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(str(library) + "\n")
    print(f"wrote {path} with {', '.join(fit['cells'])}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the fit and prediction report of a CI build.")
    parser.add_argument("--build", default="build")
    parser.add_argument("--write-cut", metavar="LIB", help="only write the nominal library cut to the fit's cells")
    parser.add_argument("--paths", help="output of the timed paths at dl=+1, dw=+1")
    parser.add_argument("--sigma", help="output of `paths --sigma` on the check-point library")
    parser.add_argument("--nominal-paths",
                        help="output of the same timed paths on the nominal library cut to the same cells")
    parser.add_argument("--out", default=str(ROOT / "reports"))
    arguments = parser.parse_args(argv if argv is not None else sys.argv[1:])
    build, out = Path(arguments.build), Path(arguments.out)
    if arguments.write_cut:
        write_cut(build, arguments.write_cut)
        return 0
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()

    fit = json.loads((build / "fit" / "fit.json").read_text())
    residuals = pd.read_csv(build / "fit" / "residuals.csv", keep_default_na=False)
    statistics = pd.read_csv(build / "fit" / "node_stats.csv", keep_default_na=False)
    lvf_path = build / "lvf" / "every_arc" / f"observedsigma__{LIB}__dl+0.4_dw-0.7.lib"
    nldm_path = build / "lvf" / f"observedsigma__{LIB}__dl+1_dw+1.lib"
    lvf, nldm = liberty.read_library(lvf_path), liberty.read_library(nldm_path)
    nominal = liberty.read_library(fit["nominal_library"])

    # residuals by cell and table kind
    residuals["share"] = residuals["residual"].abs() / residuals["bound"]
    residual_rows = []
    for (cell, table), group in residuals.groupby(["cell", "table"]):
        worst = group.loc[group["share"].idxmax()]
        residual_rows.append([cell.removeprefix("sky130_fd_sc_hd__"), table, len(group), int(group["over"].sum()),
                              f"{worst['share']:.2f}", worst["node"],
                              f"{worst['slew'] * 1e12:g} ps, {worst['load'] * 1e15:.3g} fF" if worst["arc"] else "",
                              ])

    text = f"""# Fit and prediction of the CI sample

Written at commit {commit} from a build made by CI's own commands: `observedsigma fit`, then `observedsigma predict --at dl=0.4,dw=-0.7 --out build/lvf/every_arc` (every arc, as the check judges it; the library for use leaves out the arcs that `signoff/pending` lists) and `observedsigma predict --at dl=1,dw=1 --tables nldm --out build/lvf`, after the DoE (`doe --dl 10% --dw 10% --grid 3x3 --dl-levels 0,1,2 --cells cells/ci.txt --arcs cells/ci_arcs.txt`) and Monte Carlo at {len((fit.get('statistics') or {{}}).get('nodes', []))} nodes ({', '.join((fit.get('statistics') or {{}}).get('nodes', []))}; `mc --samples 200 --seed 11 --stat-grid 3x3 --arcs cells/ci_arcs.txt`). Written by `python reports/predict_ci.py`.

## Response surface

The surface is fitted with the terms {', '.join(fit['terms'])} to the nodes {', '.join(fit['nodes'])}{' (dropped: ' + ', '.join(fit['dropped']) + ')' if fit['dropped'] else ''}. {fit['residuals_over']} of {len(residuals)} residuals lie over a quarter of their bound (5 % or 2 ps for tables, 2 % for capacitance). The table gives the residual count of each cell and table, the count over a quarter of the bound, and the worst residual as a share of that quarter.

{table_rows(residual_rows, ['cell', 'table', 'residuals', 'over', 'worst share', 'node', 'entry'])}

## Sigma at the check point against the centre node

The predicted sigma at dl = 0.4, dw = -0.7 against the centre node's sigma at the same statistical entries, in percent, by cell and table. A library with one sigma everywhere would show zero.

{table_rows(sigma_against_centre(lvf, statistics), ['cell', 'table', 'entries', 'least %', 'median %', 'largest %'])}

## Input capacitance at dl = +1, dw = +1

The gate area there is 1.21 times nominal. The table gives the nominal and predicted capacitance in fF and their ratio.

{table_rows(capacitance_rows(nominal, nldm), ['cell', 'pin', 'rise nominal', 'rise at +1, +1', 'ratio', 'fall nominal', 'fall at +1, +1', 'ratio'])}

## Timed paths at dl = +1, dw = +1

OpenSTA on the NLDM library predicted at dl = +1, dw = +1 against ngspice on the shifted netlists of node_+1_+1 (`python -m observedsigma.paths {nldm_path} --netlist 'build/doe/node_+1_+1/netlists/{{cell}}.sp'`), limit 10 %:

```
{Path(arguments.paths).read_text().strip()}
```

The nominal library cut to the same cells (`python reports/predict_ci.py --write-cut build/lvf/nominal_ci.lib`, which copies the cell groups as written), timed on the same shifted netlists, shows what a library that keeps the nominal tables and capacitances would give there:

```
{Path(arguments.nominal_paths).read_text().strip()}
```

## Path sigma at the check point

`python -m observedsigma.paths {lvf_path} --sigma`:

```
{Path(arguments.sigma).read_text().strip()}
```

## Sample of the predicted library

The cell group of {SAMPLE_CELL} in `{lvf_path.name}`, as written: `reports/lvf_sample_inv_1.lib`.
"""
    (out / "predict_ci.md").write_text(text)
    sample = (f"/* The {SAMPLE_CELL} cell group of {lvf_path.name}, written by observedsigma predict "
              f"--at dl=0.4,dw=-0.7 in a build of CI's sample made by CI's commands, and cut out by reports/predict_ci.py at commit {commit}. It is the prediction with every arc, which the check judges */\n"
              + liberty.cell_group_text(lvf_path, SAMPLE_CELL) + "\n")
    (out / "lvf_sample_inv_1.lib").write_text(sample)
    print(f"wrote {out / 'predict_ci.md'} and {out / 'lvf_sample_inv_1.lib'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

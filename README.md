# observedsigma

observedsigma characterises sky130_fd_sc_hd cells with ngspice and writes Liberty for OpenSTA and Yosys. Its aim is Liberty whose LVF sigma follows the position of a wafer in process space, by the hierarchical method of *FinFET Centric Variability-Aware Compact Model Extraction and Generation Technology Supporting DTCO* (Sections III and IV): a nominal library, a response surface over a grid of global length and width shifts, mismatch statistics at every grid node, interpolation to any point, and a direct Monte Carlo run at an unseen point to validate it.

Every stage is built. `nominal` writes the library at the kit's typical corner (tt, 1.8 V, 25 C) for the cells of `cells/core.txt`. `doe` characterises the same cells, or a subset of them, without mismatch at every node of a grid of global length and width shifts. `doe` also runs the linear threshold sensitivity sums on every table entry at the grid's middle node. `mc` samples the kit's own mismatch at every node of the DoE, and `fit` fits a response surface to every table entry across the nodes and gathers the node statistics. `predict` writes Liberty with LVF sigma at any point inside the grid from the fit and the nodes' samples, without simulation, and `check` compares that library with direct runs at a point that the fit never saw.

| cell | arcs |
|---|---|
| sky130_fd_sc_hd__clkbuf_8 | 1 |
| sky130_fd_sc_hd__a2111oi_1 | 11 |
| sky130_fd_sc_hd__o22ai_4 | 12 |
| sky130_fd_sc_hd__mux2i_2 | 6 |
| sky130_fd_sc_hd__fa_1 | 18 |
| sky130_fd_sc_hd__xnor3_1 | 12 |
| sky130_fd_sc_hd__inv_1 | 1 |
| sky130_fd_sc_hd__nand2_1 | 2 |

Each arc is one `timing` group with `when` and `sdf_cond` and both output edges. Each pin pair and sense also has a default `timing` group without `when`, whose every entry is the slowest of its side states, for tools that ignore `when`.

CI runs the nominal stage on these eight cells and the later stages on three of them (`cells/ci.txt`), with the statistical chain on a list of seven of their arcs (`cells/ci_arcs.txt`, see Arc lists). An arc whose sigma misses a statistical gate at the check point is left out of the library written for use there and stands on `signoff/pending` by name with its measured error (see The check stage).

## Quick start

On a fresh machine with the tools below, you need two commands for all the set-up.

| command | what it does |
|---|---|
| `make nominal` | creates `.venv`, installs the package, and writes `build/lib/nominal/observedsigma__tt_025C_1v80.lib` from the cells in `cells/core.txt` |
| `make test` | creates `.venv` if needed, installs the package with its test extra, and runs the tests (`pytest`, on every core with `pytest-xdist`) |

`make signoff` runs the nominal stage and then `signoff run signoff/observedsigma.toml`.

CI runs `.ci/run`. After the tests and the nominal library it runs the statistical chain on CI's sample at the check point dl = 0.4, dw = -0.7. Every step of that chain but the NLDM prediction takes the arc list `cells/ci_arcs.txt`.

| step | command |
|---|---|
| DoE | `doe --dl 10% --dw 10% --grid 3x3 --dl-levels 0,1,2 --cells cells/ci.txt --arcs cells/ci_arcs.txt` |
| Monte Carlo | `mc --node N --samples 200 --seed 11 --stat-grid 3x3 --arcs cells/ci_arcs.txt` at each of the nine nodes (dl 0, +1 and +2 by dw -1, 0 and +1) |
| fit | `fit` |
| prediction | `predict --at dl=0.4,dw=-0.7 --out build/lvf/every_arc --arcs cells/ci_arcs.txt`, which keeps every arc and writes sigma on the listed ones, and `predict --at dl=1,dw=1 --tables nldm --out build/lvf` |
| check | `check --at dl=0.4,dw=-0.7 --samples 200 --leave-out signoff/pending --arcs cells/ci_arcs.txt`, which judges a left-out arc by every gate but the one that its row names |
| library for use | `predict --at dl=0.4,dw=-0.7 --out build/lvf/for_use --leave-out signoff/pending --arcs cells/ci_arcs.txt` |

CI then runs `signoff run` on `signoff/observedsigma.toml` and on `signoff/predicted.toml`, which judges the library with every arc, and writes the kit comparison and DoE reports to `build/reports/`. It times the paths of the nominal library and of the NLDM library (on the netlists of node_+1_+1), maps the adder onto the nominal library and both predicted libraries, and compares OpenSTA's path sigma on the library with every arc, and on the library for use where one is written, with a Monte Carlo of the same chain. The mapping onto the library for use is a listed miss (`mission:for-use-library`): xnor3_1 is left out of it whole, because its input A lost every arc, and abc refuses a library of two cell classes, inv_1 and nand2_1. CI fails when that mapping passes, or fails for another cause, while the row stands. Last, CI prints the time of each step and `signoff/pending`.

## Tools you need

| tool | used for |
|---|---|
| ngspice (45 was used) | every simulation |
| OpenSTA (`sta`) | reading back each written Liberty file |
| Yosys | reading the Liberty in the tests, and mapping a 4-bit adder onto the written libraries |
| the sky130A kit under `$PDK_ROOT` | sky130_fd_sc_hd netlists, Liberty header and indices, LEF areas, and sky130_fd_pr models from `libs.tech/combined` |
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off |
| Python 3.11 or newer | the package; `make` installs numpy, scipy, pandas, matplotlib and liberty-parser into `.venv` |

The kit is found through `$PDK_ROOT` (with `$PDK`, default `sky130A`). A missing kit, Liberty file, netlist or cell stops the run with a message that names it.

## The nominal stage

```
observedsigma nominal --cells cells/core.txt --lib tt_025C_1v80 [--build build] [--workers N] [--keep-raw]
```

`--workers` defaults to one ngspice run a core, and each run uses one thread. `--keep-raw` keeps every run's raw file in `build/nominal/runs/`, which takes about 17 MB for inv_1 alone.

`cells/core.txt` lists one cell a line, and a line starting with `#` is a comment. For each cell the stage

1. reads the cell's subcircuit from the kit's SPICE netlist and finds its inputs and outputs from the transistors,
2. simulates a DC operating point at every input vector, writes each output's function as a sum of products, and refuses the cell if it disagrees with the kit Liberty's function,
3. forms one arc per input, output and sensitising side state, with `when` and `sdf_cond`,
4. runs one ngspice transient per table point and input edge, with the slew and load indices of the kit's own tables for that cell,
5. adds index points where the table would miss between points, and stops if a pin pair still misses after the last round,
6. adds a default arc for each pin pair and sense, and
7. writes the library and reads it back with OpenSTA before the stage ends.

Every number in the written library comes from these runs. The kit Liberty is read for its header (units, thresholds, slew derate, operating conditions and voltage maps) and for each cell's indices, and its tables are read only by comparisons. Areas come from the kit's LEF.

### Simulation set-up

The device models come from a header that is generated in `build/models/` from the kit's `libs.tech/combined` files. It includes the kit's parameter and global files and holds only the two device wrappers that the cells use (`sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8_hvt`), so a deck loads in a fraction of a second instead of the 8 s of the kit's `.lib tt`. The tests hold the header to the kit's own `.lib tt` (drain currents at several biases, and one delay). `reports/deck_setup_time.md` gives the measured set-up times.

A deck holds one arc and one input edge, and its `.control` block runs one transient per table point, changing the ramp and the load with `alter`. The input is a straight ramp whose 20 % to 80 % time equals the slew index (the kit's `slew_derate_from_library` is 1.0), written as a piecewise-linear source with vertices at its two ends only. Each transient stops ten drive time constants after the ramp, plus 0.5 ns for the cell's own delay. The drive is estimated from the kit's grid for the cell, because the kit sizes the largest load index to give about the largest slew index. ngspice's own truncation control places the steps, with `chgtol=1e-16` and `trtol=0.05` in place of its defaults (1e-14 C and 7), and the largest step is a 50th of the run. At the default charge tolerance the charge of an inner node of a few femtofarads is never held, so a step that the output allows can skip an inner edge, and inner vertices on the ramp only cut the step at each breakpoint. A tolerance of 1e-17 C also holds, at about a third more time points a transient and no gain against a four times finer step. The DoE decks take the same settings. `reports/doe_step.md` compares them with the earlier deck (a 500th of the run at the default tolerances, with a vertex every tenth of the swing), each against four times finer. The tests hold these settings to 0.5 % (or 0.1 ps) of a run with a four times finer step, on a fixed list of arcs. A step four times finer divides the largest step by 4 and the truncation tolerances by 16, because the trapezoidal rule takes a step in proportion to the square root of its tolerance.

| measurement | definition |
|---|---|
| delay | input threshold crossing to output threshold crossing (50 % and 50 % in the kit's header) |
| transition | output time between the slew thresholds (20 % and 80 %), divided by `slew_derate_from_library` |
| input capacitance | charge delivered by the input source during its own edge, divided by VDD, for each input edge |

The thresholds and the slew derate are read once from the kit's Liberty header and passed to every measurement and ramp.

The window of the input charge runs from the start of the ramp until the input reaches its final rail. The charge over the whole run is not used, because it is only the difference between two steady states and makes the rise and fall values equal. The charge is taken at the slew index nearest the geometric middle of the arc's slew range and at its lightest load, where the cell switches within the input edge as it does inside a path. At the fastest slew index the output has not moved by the end of the edge, so most of the Miller charge falls outside the window (inv_1 A gives 1.79 fF there against 2.05 fF at the middle slew). The largest value over the side states and outputs of a pin is written as `rise_capacitance` or `fall_capacitance`, and the larger of the two as `capacitance`.

Crossings are roots of a local cubic through the samples around each crossing, read from the binary raw file by the package's own reader. The raw file holds only the cell's input, output and input current, and is deleted once it is parsed. A missing vector, a garbled or short file, or a signal that never crosses fails that run, and the stage exits non-zero with the deck and log of each failed run under `build/nominal/runs/failed/`.

The tests hold the reader's figures to ngspice's own `.measure` on a fixed list of arcs (clkbuf_8 A, a2111oi_1 D1, o22ai_4 A1 and inv_1 A, at three slews and three loads). Delays and transitions must agree within 0.2 % or 0.1 ps at a four times finer step. At the chosen step `.measure`, which interpolates linearly between samples, lies up to 0.4 ps from the cubic crossings on slow output edges, where the truncation control leaves few samples, and wherever the two differ by more than the allowance the cubic crossing must be the closer of the two to the finer step's figure. The input charge must agree with `.measure tran integ` over the same window within 1 % on inv_1 and clkbuf_8.

### Index refinement

OpenSTA interpolates bilinearly between index points, and signoff checks one point between them. After the kit's grid has run, the midpoint of every slew interval (at every load) and of every load interval (at every slew) is simulated for the first arc of each input and output pair. Where a midpoint misses linear interpolation between its neighbours by more than half the arc bound (5 % or 2 ps, the specification's limits), it becomes an index point for every arc of the pair, and the check repeats for up to three rounds. Half the bound goes to each axis, so that the error at a point between in both axes stays within the whole bound.

A pair that still misses after the third round stops the stage with a non-zero status, and no library is written. The message names each miss by arc, input edge, table, interval and point, with the simulated and interpolated values and the error against half the bound. A grid point or midpoint without a run is an error too.

### Reuse of finished runs

`build/nominal/manifest.json` holds everything that sets the simulated points, and the stage reuses `build/nominal/points.csv` only when every field matches. Otherwise it clears the manifest and runs everything again.

| field | content |
|---|---|
| `decks` | digest of the text of every deck of the kit grid |
| `files` | digest of the contents of every file that a deck includes, at any depth: the model header, the kit's parameter and global model files, and each cell's netlist |
| `modules` | digest of the source of each module that makes the points (`arcs`, `cells`, `decks`, `kit`, `measure`, `models`, `nominal`, `rawfile`) |
| `ngspice` | the text that `ngspice -v` prints |
| `bounds`, `steps`, `refine_rounds`, `thresholds` | the arc bound, the step and stop settings, the number of refinement rounds and the kit header's thresholds |
| `cells`, `lib` | the cell list and the corner |

Modules that only read the points, such as the Liberty writer, are not digested, so the library is written again from the reused points.

## The DoE stage

```
observedsigma doe --dl 10% --dw 10% --grid 3x3 [--dl-levels 0,1,2] [--cells FILE] [--arcs FILE] [--build build] [--workers N | --dask ADDRESS] [--keep-raw]
```

The DoE reads the finished nominal run in `build/nominal/` and characterises its cells, or the subset that `--cells` lists, without mismatch at every node of the grid. A node is named by its levels in steps, so with `--dl 10%` the node `node_+1_-1` has every channel 10 % longer and 10 % narrower than drawn. The n and p devices always move together. `--grid 3x3` gives the levels -1, 0 and +1 on each axis, and `--dl-levels 0,1,2` puts the length levels on the long side instead. Each node runs every arc on the nominal run's refined indices with the nominal stage's arc decks, step and measurements, input capacitance included (second review case 1 of the design review), and the centre node is the nominal run itself. After the nodes, the DoE runs the linear threshold sensitivity sums at the grid's middle node, which shape sigma between the statistical indices (see Linear sums at the middle node). `--arcs` fixes the build's arc list for the statistical stages, and the middle node's sums run on the listed arcs alone. It does not change what the nodes simulate (see Arc lists).

| file | content |
|---|---|
| `build/doe/sweep/currents.csv` | the validity sweep: drain current of every drawn size at every node |
| `build/doe/node_<l>_<w>/netlists/<cell>.sp` | the cell on shifted device wrappers, self-contained but for the kit's parameter files |
| `build/doe/node_<l>_<w>/points.csv` | delay, transition and input charge of every arc, table point and input edge |
| `build/doe/node_<l>_<w>/capacitance.csv` | `rise_capacitance` and `fall_capacitance` of every input |
| `build/doe/node_<l>_<w>/manifest.json` | what sets the node's numbers, as for the nominal run, with the node's shift and the nominal indices |
| `build/doe/linear/dl+1_dw+0_full/linear.csv` | the linear sum of every entry of the listed arcs' tables at the middle node (node_+1_0 on dl levels 0, 1 and 2), with each moved run in `moved.csv` and the run's manifest beside it |
| `build/doe/doe.json` | the command, steps, levels, nodes, refused nodes, transients, core-seconds, the build's arc list and the record of the middle node's sums (`shape`) |

### Shifted devices

The kit's `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8_hvt` wrappers are copied as `observedsigma__nfet_01v8` and `observedsigma__pfet_01v8_hvt`, which take the drawn size as `ld` and `wd` and the shift as instance parameters `dl` and `dw` (fractions of the drawn size, defaulting to the node's). Inside a wrapper `l` and `w` are the size of the model card, because ngspice in HSPICE mode (`set ngbehavior=hsa`, the kit's own setting and signoff's) picks the card by the wrapper's `l` and `w`. With the drawn size in `l` and `w`, every shifted pfet_01v8_hvt narrower than drawn stopped there with "could not find a valid modelname", while the project's own runs, without that mode, were unaffected. The tests compare shifted and drawn devices in both modes (design review finding 3). Every size-dependent expression of a wrapper (drain and source squares, sheet resistance, threshold offsets with their mismatch term and area) takes the shifted size. The device takes the model card that the kit gives a device drawn at the shifted size, and where the shifted size lies below every card (shorter than 0.15 um or narrower than 0.42 um) it takes the smallest card, and the rest of the shift reaches the card through the BSIM4 offsets `XL` and `XW` in metres. Each transform must find the expected number of places in the kit's text, or the generator stops and names it.

The card follows the shifted size because the kit's bins are continuous at their edges but kink there. With the drawn card kept and the whole shift in `XW`, a 1.0 um nfet at +10 % width missed a drawn 1.1 um device by 0.15 % in saturation current, 1.0 % in the linear region and 9.6 % at a 0.6 V gate, and the o22ai_4 delay moved by 0.53 % (probe of the DoE work). The tests hold a shifted device to a device drawn at the shifted size within 1e-6 in drain current, for both kinds and both axes, within one bin and across the width bin edge at 1 um and the length bin edge at 0.18 um, and o22ai_4 at +10 % width to the kit netlist drawn 10 % wider within 0.1 % in delay and transition. At zero shift the wrappers equal the kit's `.lib tt`.

### Validity sweep

The kit's models do not hold below the drawn length. Before any cell runs, every drawn size of the cells is simulated at every node, at full bias and in the linear region (|VDS| = VDD/20). A node is refused where a current is not finite, where ngspice fails, or where a current does not move the right way against the node one step nearer the drawn size on each shifted axis (more current for a shorter or wider channel, less for a longer or narrower one). A node beyond a refused node is refused too (design review finding 1). In the DoE of the eight cells at commit 8952d89 (`--dl 10% --dw 10% --grid 3x3`, `reports/doe_10pct.md`) every dl = -1 node is refused, because a 1.0 um pfet_01v8_hvt carries 110.5 uA at -10 % length against 133.7 uA drawn, and so is dl = +1, dw = -1, where a 0.42 um pfet_01v8_hvt made narrower than the kit's smallest card carries 49.65 uA at the longer length against 49.41 uA. The refused nodes are logged, written in `doe.json` and in the DoE report, and the other nodes run. The stage stops only if the centre node is refused.

A node is judged for each cell on that cell's own devices, so it is refused only for the cells whose devices fail there (design review finding 27). The other cells keep it and run there, and `doe.json` names the cells that each node serves (`node_cells`) and the cells it was refused for (`refused_cells`). Where the kit refuses a level of a three-level axis for every cell, the DoE takes the next level on the other side, so that three levels remain and the surface keeps its square term (finding 37). With the commands as typed on `cells/core.txt` (`doe --dl 10% --dw 10% --grid 3x3`) the kit refuses dl = -1 for every cell, so the DoE says so and takes dl levels 0, 1 and 2, and node_+1_-1 and node_+2_-1 are refused for fa_1 alone, whose 0.42 um pfet_01v8_hvt is the only device that fails there (`reports/mission_short.md`, commit 0cff8ca). `--dl-levels` sets the length levels explicitly, and then no level is swapped.

### Reuse and mixing

Each node keeps a manifest like the nominal run's, with the node's levels and shift, the steps, the cell list, the corner and a digest of the nominal indices. A node is reused only when every field matches and is run again otherwise, so `--dl 20%` after `--dl 10%` runs every shifted node again (design review finding 7). Node folders that the new grid does not hold are removed, so the runs of two grids are never mixed.

### Linear sums at the middle node

After the nodes have run, `doe` runs the linear sums at the node on the middle level of each axis, node_+1_0 on dl levels 0, 1 and 2, on every entry of the tables of the listed arcs. They run for every cell that the middle node serves. Every device of such a cell runs once without mismatch with its threshold moved 20 mV either way through its wrapper's `dvth`. The linear sum of an entry is the root of the summed squares of each device's central-difference sensitivity times its threshold sigma, which is the wrapper's own mismatch expression at the shifted size. The moved runs take a charge tolerance of 1e-17 C where the Monte Carlo decks take 1e-16 C, because at 1e-16 C the sum of inv_1's fall transition at 10 ps and 0.5 fF (about 0.13 ps) lies 2 % off a step four times finer. Moves of 5 mV were tried first and left step noise in the sums of transitions of a few tenths of a picosecond (`reports/sigma_spread.md`). `tests/test_sensitivity.py` holds the sum to a hand calculation, to a step four times finer within 0.5 % on inv_1, and to 200 Monte Carlo samples within the specification's 20 % at one entry.

A cell that the DoE refused at the middle node, or that has no arc on the build's list, gets no sums, and the log names it with the reason. `doe.json` records the sums under `shape`: the node and its levels, the cells summed, the cells skipped with their reasons, the folder of the sums and their core-seconds. The sums keep a manifest of their own and are reused when it matches, as a node is. A run with another arc list runs them again.

### Time step

The DoE decks take the nominal stage's steps. Against four times finer they lie within 0.21 of the 0.5 % or 0.1 ps bound on the fixed arcs at zero shift and at dl = +10 %, dw = -10 %, at 0.50 to 0.54 times the earlier deck's core-seconds a transient, while the earlier deck (a 500th of the run at ngspice's default tolerances) missed by 2.23 times on the xnor3_1 transition at 1.5 ns and 0.5 fF (`reports/doe_step.md`, commit 3141d37). `tests/test_doe.py::test_doe_step_within_a_quarter_of_the_arc_bound` holds the DoE step to a quarter of the arc bound of four times finer at dl = +10 %, dw = -10 %.

## The Monte Carlo stage

```
observedsigma mc --node dl=+1,dw=-1 [--samples 200] [--seed 11] [--stat-grid 3x3|2x2] [--cells FILE] [--arcs FILE] [--build build] [--out DIR] [--workers N | --dask ADDRESS] [--keep-raw]
```

The Monte Carlo stage samples the kit's mismatch at one node that the DoE characterised, and you run it at every node of the DoE (CI runs all nine). It runs the cells that the node serves, and names each cell that the DoE refused there. At a node that the DoE refused for every cell, or that serves none of the cells asked for, the stage logs that the node serves no cell and skips it with status 0, so a loop over the whole grid needs no list of refused nodes. A node that the DoE never ran is refused. It switches mismatch on as the kit's `tt_mm` section does (`.param MC_MM_SWITCH=1`), and the shifted wrappers carry the kit's mismatch terms bound to the shifted size. Sample k of a run with `--seed S` is one deck with `.option seed=S+k` for each cell. The deck carries every listed arc of the cell, both input edges and every point of the statistical grid, and its `.control` block sets the inputs and the load of each run with `alter`, so every arc of a sample sees the same devices. `--stat-grid 3x3` takes the first, middle and last slew and load index of the nominal run, and `2x2` the first and last. CI takes the 3 x 3 grid, because the 2 x 2 spread misses the middle entries (`reports/mc_grid.md`, design review finding 23).

| file | content |
|---|---|
| `build/mc/mc.json` | the seed and sample count that the build's first run fixed |
| `build/mc/node_<l>_<w>/samples.csv` | delay and transition of every sample, arc, statistical point and input edge |
| `build/mc/node_<l>_<w>/reference.csv` | the same decks without mismatch |
| `build/mc/node_<l>_<w>/stats.csv` | for each cell, arc, table and entry: mean, sigma (n - 1), its standard error from the kurtosis, the bias-corrected skewness and its standard error, and the correlation of the rise and fall input runs |
| `build/mc/node_<l>_<w>/manifest.json`, `summary.json` | what sets the run's numbers, the arc list among them, and its transients and core-seconds |
| `build/mc/node_<l>_<w>/failed.json` | each cell with a failed run at the node, and why |

Each run also runs every deck with mismatch off. A sample whose every delay and transition equals that reference within one part in a million did not get its mismatch, so the run fails and names each such sample (design review finding 6). The first run of a build fixes the seed and the sample count, and a later run at any node with another seed or count is refused, because the nodes' paired comparison of sigma, and the prediction that follows each sample across the nodes, need the same standard normals at every node (design review finding 21). A run with another arc list than the build's is refused in the same way (see Arc lists). A run ends once the latest output edge that mismatch could give is over, judged from the run without mismatch, and a sample far in the tail can switch later still. A deck with a run whose output has not crossed when it ends is therefore run again once, every run out to its stop time without that window and at the same largest step, and the log names it (fa_1 sample 80 at node_0_-1, B to COUT with A = 1, CIN = 0, 1.5 ns, 0.5 fF: 653 ps against a mean of 239 ps, design review finding 40). A sample run that still fails is never given a value. Its cell keeps no sample at that node: `mc` names the cell, the failed decks stay in `build/mc/runs/failed/`, and `fit` refuses the node for that cell alone with the failure as its reason. The other cells keep the node. A node where every cell has a failed run fails. The check's own runs take no such leave, and any failed run stops `check`. Under one seed two nodes draw the same normals: a device's threshold offset over its wrapper's sigma expression is equal at both, sample by sample.

The decks take the truncation tolerances of the nominal decks (`chgtol=1e-16`, `trtol=0.05`) and a straight ramp, with a largest step of a 25th of the run and never more than the output transition without mismatch. Each run ends once the latest output edge that mismatch could give is over (one and a half times the delay without mismatch, plus four transitions and 0.1 ns). A step is accepted only where, under the same seeds, the mean of every entry lies within 0.5 % or 0.1 ps and sigma within 0.5 % of sigma of a run four times finer, on every arc of xnor3_1 at the statistical grid and the check's point between its indices, at node_0_0 and node_+1_-1, with 20 samples (design review finding 25). `reports/mc_step.md` holds that comparison, the cost of each candidate and the split of a transient's cost into a fixed part and a part per time point, and `tests/test_mc.py::test_chosen_step_holds_against_four_times_finer` holds the rule on three entries of one arc, the slowest slew with the heaviest load among them.

## The fit stage

```
observedsigma fit [--build build]
```

The fit reads the DoE in `build/doe/` and the Monte Carlo nodes in `build/mc/`. For every cell, arc, table and entry of the nominal grid, and for the `rise_capacitance` and `fall_capacitance` of every input, it fits a polynomial in (dl, dw), in steps, by least squares to the characterised nodes. The polynomial is the full quadratic (1, dl, dw, dl², dl·dw, dw²) where each axis has three levels. A square is dropped where its axis has fewer than three levels, a linear term where it has fewer than two, and the cross term where the nodes do not separate it, and `fit.json` names each dropped term with its reason. Refused nodes are left out and named in the log and in `fit.json`.

| file | content |
|---|---|
| `build/fit/surface.csv` | the coefficients of every entry; capacitance rows have no arc and zero slew and load |
| `build/fit/residuals.csv` | the residual of every entry at every node, with a quarter of its bound (the arc bound, or 2 % for capacitance) |
| `build/fit/residuals_over.csv` | the residuals over that quarter, which the log also names, largest first |
| `build/fit/node_stats.csv` | the statistics of every Monte Carlo node, with its levels, seed and sample count |
| `build/fit/fit.json` | the nodes, terms, refused nodes, residual count, statistics nodes with the cells that each serves or is refused for and the digest of each node's `samples.csv` (`statistics.samples_digests`), each cell's sigma form (`sigma.forms`), the DoE's record of the middle node's sums (`sigma.shape`), the serving rule (`sigma.serving`), and the digest of the nominal library |

A DoE node whose run is unfinished or whose entries differ from the centre node's is refused, and the stage stops naming it. So is a Monte Carlo node whose run is unfinished or lacks its `samples.csv`, whose sigma at some entry is not a finite positive number, whose entries hold fewer samples than the build's count, whose seed or sample count differs from the build's record in `build/mc/mc.json` (design review finding 21), or whose runs were made on other table indices than the nominal run's. A Monte Carlo node whose samples lack a listed arc of a cell is refused for that cell alone and still serves the other cells (see Arc lists). Without any Monte Carlo node the fit still writes the surface, and `predict` can then write NLDM tables alone. Each cell takes the surface of its own nodes, the nodes that the DoE ran it at, with the terms that those nodes support, and `fit.json` gives each cell's nodes and terms (`cell_nodes`, `cell_terms`). A cell whose nodes leave its surface no residual degree of freedom (as many nodes as terms) is named in the log and in `fit.json` (`no_freedom`), and `predict` and `check` leave it out by name.

`fit` refuses a `doe.json` made by the earlier design, which has a `sums` field or lacks `shape`. The message asks you to run the same `doe` command again, which reuses the finished nodes and runs the middle node's sums, and then `fit`.

### Sigma forms

`fit.json` gives every cell a sigma form under `sigma.forms`, which states how `predict` takes the cell's sigma to a point. A cell with complete Monte Carlo samples at every node of the grid and with the middle node's linear sums takes the form "sample quadratic", with its nodes (see The predict stage). Any other cell has the form null and a reason, which is either fewer sampled nodes than the grid's nine or no sums at the middle node. The middle node's sums must hold every statistical entry of each cell with a form, or the stage stops naming the first that is missing. `sigma.shape` repeats the DoE's `shape` record.

### Serving rule

One rule decides which cells a point serves (`stage.served_cells`), and `predict`, `check` and so the cells of the predicted library all take it. `sigma.serving` in `fit.json` states it. A point serves a cell where the four nodes of its grid square were accepted for the cell by the DoE and the cell's surface keeps a residual degree of freedom. For LVF, the cell must also have a sigma form and complete samples at those four nodes. On each axis the square is the interval whose upper level is the first at or above the value, so a point on an inner grid line belongs to the square below it, and a point on the first level belongs to the first square.

A cell with fewer than nine sampled nodes has no sigma form, so it is left out of every LVF library by name. In the mission's DoE this is fa_1, which has seven, because node_+1_-1 and node_+2_-1 are refused for it. The study of the forms did not accept the least-squares quadratic over seven nodes (see The predict stage), so no other form stands in for it. With `--tables nldm` such a cell is still written wherever the DoE accepted the four nodes of the point's square for it.

## The predict stage

```
observedsigma predict --at dl=0.4,dw=-0.7 [--out build/lvf/] [--tables lvf|nldm] [--build build] [--leave-out signoff/pending [--left-out-key KEY]] [--arcs FILE]
```

The point is given in steps of the DoE. `predict` reads the fit, the nodes' Monte Carlo samples and the middle node's linear sums, and runs no simulation. The library takes the nominal library's structure (cells, pins, functions, arcs with `when` and `sdf_cond`, indices, area and header) and replaces every number. The stage

1. reads the fit, and refuses a fit made by the earlier design with a message to run `doe` and `fit` again,
2. finds the cells that the point serves (see Serving rule), and names each cell that it leaves out with its arcs and the reason,
3. evaluates the response surface at the point for every delay, transition and input capacitance,
4. computes sigma at the point, and
5. writes the library and reads it back with OpenSTA before the stage ends (design review finding 12).

Sigma follows the generation step of the paper (Section IV), which carries the statistics of the nodes to the point. Every Monte Carlo sample of a statistical entry is taken at the point as the tensor-product quadratic through that sample's values at the nine nodes, and sigma is the sample standard deviation (n - 1) over the samples at the point. The weight of a node is the Lagrange weight of its dl level times that of its dw level, so a point on a node takes that node's own samples. At dl = 0.4 on the levels 0, 1 and 2 the dl weights are 0.48, 0.64 and -0.12. The nodes share seeds, so sample k draws the same standard normals at every node, and the quadratic follows one sample's devices across process space. `predict` reads `build/mc/node_*/samples.csv` and refuses a file whose digest differs from the one that `fit` recorded, so you must run `fit` again after any new Monte Carlo run.

Between the statistical indices, sigma takes the shape of the middle node's linear sums (see Linear sums at the middle node). At every entry of the tables, sigma is the middle node's sum there times the ratio of sigma to that sum on the statistical grid, interpolated bilinearly in slew and load, which are the coordinates that every reader interpolates the written table in. Sigma itself is carried, and never its ratio to the delay (second review case 2 of the design review), because the delay passes through zero at slow slew and light load on some arcs (a2111oi_1 D1 to Y falling at 0.5 fF is -36.8 ps at 1.5 ns and +23.2 ps at 0.65 ns), where the ratio changes sign. The default arcs are built again from the predicted arcs, and each sigma entry of a default arc is that of the side state with the largest delay or transition at that entry, the larger sigma on a tie.

The form was chosen by the study in `reports/node_forms.md` (`BUILD=build/study python reports/node_forms.py run`, then `report`), on a build of CI's sample with Monte Carlo at all nine nodes. Six points were fixed in the generator before any run, away from the check point, from dl = +1, dw = +1 and from the nodes: dl = 0.2, dw = -0.2, dl = 0.8, dw = -0.4, dl = 0.6, dw = -0.9, dl = 0.7, dw = 0.8, dl = 1.3, dw = -0.6 and dl = 1.6, dw = 0.3. At each of them 200 samples ran with the nodes' seeds, and every candidate is scored by the probability that the change gate of `check` passes it there. The candidates are:

- the tensor-product quadratic of sigma through the nine nodes,
- the same quadratic applied to every sample, which is built,
- the least-squares quadratic in log sigma over the nine nodes,
- the least-squares quadratic over seven nodes, without node_+1_-1 and node_+2_-1,
- bilinear sigma over the four nodes of the point's square, and
- the point's own simulated sums times the bilinear ratio of sigma to them at those four nodes, as a reference.

The study also scores the shape between the indices, carried from node_+1_0 and from node_0_0, against the shape of the point's own sums. For the scores and the decision, see `reports/node_forms.md`.

The spread between indices was chosen by the study in `reports/sigma_spread.md` (`python reports/sigma_spread.py`), on one Monte Carlo run of xnor3_1 at node_0_0 on every index of the kit's 7 x 7 tables (200 samples from seed 11, 236,376 transients, `python reports/sigma_truth.py spread`) and its linear sums on the same indices (`spread-sensitivity`, 51,744 transients). Every candidate and grid was written down before that truth had finished. From CI's 3 x 3 grid, the bilinear spread of sigma misses the check's sigma gate on 127 of 1,920 entries between the indices, and the sensitivity-shaped spread on 6, all output transitions at slow slews and light loads, where a transition does not move linearly with the thresholds. No candidate reaches the 95 % that the study asks for (`reports/sigma_spread.md` at commit f0f8bf9, on the Monte Carlo nodes of CI's build of 59823bd). The highest probability, 0.948, takes bilinear spread on a grown 7 x 6 grid, 4.67 times CI's Monte Carlo at the nodes and in the check, which would take the two-core CI from its measured 2,033 s to about 5,600 s (computed from that run's core-seconds by step), past the specification's 60 minutes, so the grid gains no index and `mission:stat-grid-points` stays on the list.

The library is written to `--out` as `observedsigma__tt_025C_1v80__dl+0.4_dw-0.7.lib`. Its first comment gives the point and says how sigma was taken: over the Monte Carlo samples, each taken through the grid's nodes as the tensor-product quadratic, and between the statistical indices from the middle node's linear sums times the ratio of sigma to them, bilinear in slew and load. Each timing group of a listed arc carries `ocv_sigma_cell_rise`, `ocv_sigma_cell_fall`, `ocv_sigma_rise_transition` and `ocv_sigma_fall_transition` with `sigma_type : early_and_late` on the grid of its delay tables, and so does each default group whose side states are all listed (see Arc lists). Skewness, mean shift and the rise/fall correlation stay in `build/fit/node_stats.csv`, because at 200 samples they are smaller than their own noise (design review finding 8).

A point outside the DoE's levels is refused, and so is a point in a grid square with a node that the DoE refused for every cell. A cell that the point does not serve is left out by name, and where the point serves no cell, no library is written and the message names every arc left unwritten. Without a sigma form no cell is served for LVF, so a build without Monte Carlo statistics can write only `--tables nldm`, which writes the delay, transition and capacitance tables alone and says so in the library's first comment. `predict` also refuses to run when the nominal library has changed since the fit.

With `--leave-out LIST` an LVF library leaves out each arc named by a row `left-out:<arc>:<gate>` of the list, which is `signoff/pending`, where each arc whose sigma missed a statistical gate (`sigma`, `mean` or `change`) at the check point, or whose chain missed the path sigma gate on the library for use (`path`), stands with its measured error. `check` does not judge a `path` row, so no run tells when such a row has gone stale. The default arc of that arc's pin and sense goes too, because it is the slowest of all side states, and a cell with an input or output pin that has lost every arc is left out whole, because a tool would time such an input as no path at all. The library's first comment and `build/lvf/*.json` name both. A row without an arc name, a known gate or a reason, an arc and gate named twice, or a name that is no arc of the fit's cells stops the stage, and so does a list that leaves out every cell, after removing the library of any earlier run. `--tables nldm` keeps every arc, because the check's direct runs judge delay, transition and capacitance on their own.

`python -m observedsigma.paths LIB --sigma` times the first default chain of a library, which enters each cell at the first arc that carries sigma tables, in OpenSTA with `sta_pocv_mode` set to normal (`sta/pocv_path.tcl`) and prints each stage's sigma and the path's. OpenSTA 3.1.0 prints stage sigmas under `report_checks -fields {variation}` but no path sigma, so the path sigma is their root sum of squares, and the arrival it reports is the mean plus three sigma (`sta::pocv_quantile`). `python -m observedsigma.paths LIB --netlist 'build/doe/node_+1_+1/netlists/{cell}.sp'` runs the timed paths on a node's shifted netlists instead of the kit's.

`python -m observedsigma.paths LIB --sigma --monte-carlo --netlist 'build/check/netlists/{cell}.sp' [--samples 200] [--seed 2000001] [--leave-out signoff/pending] [--report FILE]` also runs the same chain at transistor level on the point's shifted netlists: a reference without mismatch and one deck a sample, both input edges in each, at the same input slew and load, with the Monte Carlo decks' truncation tolerances and a 1 ps step cap. Its seeds lie far from the nodes' and the check's, so the two sigmas are independent estimates. For each input edge OpenSTA's path sigma must lie within z x sqrt(2) x s x sigma of the Monte Carlo sigma, with s from the Monte Carlo delays' own kurtosis and z for the two edges compared. This is a timed-path accuracy gate on the library for use, so it gates only while every arc of the chain is in that library. When the pending list leaves out an arc that the chain uses, the comparison still runs and is printed and reported, with those arcs named, and it does not fail. In the build of CI's run of a fresh clone of a265f54 the gate passed on the library for use at the check point (predicted at ffa8198), on a chain of inv_1, nand2_1 and inv_1 at 500 ps and 5 fF. OpenSTA gave 15.33 ps for the input rise against 14.29 ps from 200 Monte Carlo samples (bound 2.45 ps), and 6.48 ps for the fall against 6.14 ps (bound 0.84 ps). On the library with every arc, whose chain of xnor3_1 A to X with B = 1, C = 0, inv_1 and nand2_1 uses a left-out arc and so does not gate, OpenSTA gave 16.40 ps against 15.70 ps (bound 2.15 ps) and 10.23 ps against 8.93 ps (bound 1.47 ps).

## The check stage

```
observedsigma check --at dl=0.4,dw=-0.7 [--samples 200] [--seed 1000001] [--lib LIB] [--build build] [--report reports] [--workers N | --dask ADDRESS] [--keep-raw] [--direct] [--leave-out signoff/pending [--left-out-key KEY]] [--arcs FILE]
```

The check validates the library that `predict` wrote for the point against runs that the fit never saw, as the off-grid validation of the paper (Section IV) does. The point must lie between nodes. The check judges the cells that the point serves by the fit's serving rule (see Serving rule) and names the others, and it refuses a fit made by the earlier design as `predict` does. Every node that the prediction takes sigma from must hold Monte Carlo samples with the build's seed, count and arc list. It makes three runs on netlists shifted to the point (`build/check/netlists/<cell>.sp`), each reused only when its manifest matches.

| run | what it simulates | compared with |
|---|---|---|
| direct | every arc at every entry of its nominal grid, both input edges, and input capacitance, without mismatch | the predicted delay and transition within 5 % or 2 ps, capacitance within 2 % |
| independent | `--samples` samples from `--seed`, far from the nodes' seeds, at the statistical grid and at one entry between its indices at slow slew and light load on each listed arc | each entry's predicted sigma within its own figure, and the predicted table within 5 % or 2 ps plus z x sigma/sqrt(n) of the sample mean |
| paired | the nodes' seed and count at the statistical grid of each listed arc | the predicted change of sigma from the centre node against the measured paired change, within z paired standard errors |

The figure of an entry is z x sqrt(2) x s x sigma, with sigma and s (the relative standard error of the sample sigma, from the entry's own excess kurtosis) from the independent run, and z = Φ⁻¹(1 − 0.025/M) over all M entries that the run compares in its statistical gates (second review case 3 and design review finding 22). The mean's bound adds z x sigma/sqrt(n) for the noise of the mean (design review finding 18). The paired run is what fails a library with the centre node's sigma everywhere (second review case 4). The paired standard error comes from each sample's share in every sigma involved, because sample k draws the same standard normals at every node and at the point. For that reason each paired read first makes sure that every node that the prediction takes sigma from holds the same samples as the paired run. A missed entry of any gate stops the stage with a non-zero status after the report is written, naming arc, table, entry, values and bound. `--direct` makes and compares the direct runs alone, which also write the netlists that `signoff/predicted.toml` simulates.

With `--leave-out LIST` an arc named by a row `left-out:<arc>:<gate>` of the list is still compared, but the gate named does not judge it; its other gates do. The log and the report's section "Left out" give each left-out arc and gate its misses and worst share of the bound as measured by this run, and z still counts their entries. A named arc that this run does not compare stops the stage, and a named arc that meets the gate it is left out for fails it, so that its row goes. Rows belong to one build's cell set and arc list. `--left-out-key KEY` (default `left-out`) reads the rows `KEY:<arc>:<gate>` alone, so that the mission's build of `cells/core.txt` keeps its rows as `mission-left-out:` beside CI's `left-out:` rows on the same list, and each build judges only its own. `predict` and `python -m observedsigma.paths` take the same option. The direct gate judges every arc. Each run's manifest writes the project's own path as `<root>`, so a copy of the project and its build elsewhere, as signoff makes for a planted fault, reuses the finished runs and reports zero transients run.

On CI's seven arcs the check compares M = 812 entries in its statistical gates, so z = 4.007 (CI's run of a fresh clone of a265f54, `build/reports/check_dl+0.4_dw-0.7.md` there). Delay, transition, capacitance, sigma and the mean miss nothing there. The worst direct entry lies at 0.22 of its bound, the worst mean at 0.53, and the sigma gate's worst entry at 0.92 of its figure (xnor3_1 A to X with B = 1, C = 0, fall transition at 282 ps, 3.38 fF, the entry between the indices). The change gate misses one entry, the fall transition of xnor3_1 A to X with B = 1, C = 0 at 1.5 ns and 0.5 fF (-0.076 ps predicted against +0.006 ps measured, 1.07 of the bound), and every other arc lies within 0.61 of its bound. That arc stands on `signoff/pending` as a `left-out:` row. inv_1 A to Y and xnor3_1 B to X with A = 0, C = 1 and with A = 1, C = 0, which missed the change gate with the earlier form (1.79, 1.10 and 4.49 of the bound in CI's run of 85710fb, from Monte Carlo at the four enclosing nodes and the point's linear sums), now pass it at 0.61, 0.47 and 0.56. With xnor3_1 A to X with B = 1, C = 0 left out and the other A to X arcs off the list, xnor3_1's input A has no arc, so the library for use leaves xnor3_1 out whole and holds inv_1 and nand2_1.

The stage writes `build/check/check.json` and one CSV a comparison, and the report `check_<point>.md` with a plot of predicted against direct sigma in `--report`. The `weights` of `check.json` are the quadratic weights of the nine nodes at the point, and the report says that the prediction takes sigma at the point from those nodes. The report gives for every class (cell, table kind and edge) m, z, s and the class's figure as a share of sigma, the worst mean and sigma errors, the paired change, and the fixed-sigma error at every node (the error made where the centre node's sigma is used across the grid), which is reported and not gated.

The mission's own acceptance ran the specification's commands as typed on `cells/core.txt` at 200 samples (`reports/check_dl+0.4_dw-0.7_mission.md`, Monte Carlo and check at 0718363). It was made with the earlier form, which took sigma from Monte Carlo at the four enclosing nodes and the point's linear sums and is removed, so its sigma and change figures do not describe the current prediction. At M = 5,220 entries, so z = 4.426, the direct, sigma and mean gates miss nothing on the seven served cells, and the change gate misses 11 entries on 10 arcs (up to 4.06 of the bound, xnor3_1 B to X with A = 1, C = 0). Those arcs stand on `signoff/pending` as `mission-left-out:` rows. fa_1 is not served at the point, because the DoE refuses node_+1_-1 for it. The nominal median error against the kit's tables is 18.8 %. The library for use holds six cells and 35 arcs with sigma, and its path sigma passes on a chain of five mission cells (19.69 ps from OpenSTA against 22.47 ps from 200 Monte Carlo samples for the input rise, bound 3.91 ps), but abc cannot map the adder onto it without inv_1.

## Arc lists

The statistical stages can run on a list of arcs instead of every arc of their cells. `doe`, `mc`, `predict` and `check` accept `--arcs FILE`, which holds one arc name a line. An arc name is the cell without its library prefix, the input, the output, and the side pins with their levels (`xnor3_1__C__X__A_0_B_0`). A `#` starts a comment, and blank lines are ignored. Without `--arcs` the list is every arc of the cells, so the specification's commands run as typed. A missing file, a name that is no arc of the build's cells (a misspelt name) and a name given twice are each refused with the name.

`doe` fixes the build's list and keeps it in `build/doe/doe.json`. If you run `doe` again with another list, the record is replaced and every finished node run is reused, because the DoE tables are whole. The middle node's linear sums run on the listed arcs alone, so they run again for the new list. `mc`, `predict` and `check` compare their own list (every arc when `--arcs` is not given) with the build's and refuse a difference, naming the arcs that one holds and the other lacks, just as `mc` refuses another seed or sample count. `predict --tables nldm` writes no sigma, so it takes no list.

`mc` runs the listed arcs of its cells and keeps the list in its manifest. `fit` judges the completeness of each Monte Carlo node per cell against the list. A node whose samples lack a listed arc of a cell is refused for that cell alone and named in the log and in `build/fit/fit.json`, and the node still serves the other cells.

`predict` writes LVF sigma on the listed arcs. A default timing group (without `when`) gets sigma only where every side state that it takes the slowest of is listed. The library's first comment names the arcs and default groups written without sigma. The delay, transition and capacitance tables stay whole. A cell that the point does not serve (see Serving rule) is left out of an LVF library by name. With `--leave-out` (the library for use), the arcs that are not on the list are left out as well, with their default groups, because no gate has judged their sigma, and the first comment names them apart from the arcs left out for a missed gate.

`check` runs its independent and paired Monte Carlo on the listed arcs only, so the list sets its entry count M (and so z), its class figures and its paired reads. Its direct runs without mismatch still cover every arc. The default chain of `python -m observedsigma.paths LIB --sigma` enters each cell at the first arc that carries sigma tables (see The predict stage), so on a library with a list it uses listed arcs.

CI's list is `cells/ci_arcs.txt`, which holds seven arcs: inv_1 A to Y, both arcs of nand2_1, and four arcs of xnor3_1 (C to X with A = 0, B = 0, A to X with B = 1, C = 0, B to X with A = 0, C = 1, and B to X with A = 1, C = 0). Every step of CI's statistical chain (`doe`, `mc` at the nine nodes, `predict` and `check`) takes it. The list is there for CI's time, which must stay within the specification's 60 minutes and is sized to 50 minutes on eight cores (*observedsigma architecture*, section "CI and budgets"). With it and Monte Carlo at all nine nodes, `.ci/run` took 1,505 s and about 10,200 core-s on eight cores (fresh clone of aa4f2e8, empty HOME), and it prints the time and core-seconds of every step. The DoE took 1,457 core-s, 1,026 of them the middle node's sums on every entry (23,776 transients), each Monte Carlo node 575 to 746 core-s (25,326 transients, 5,742 core-s for the nine), `predict` 6 core-s and the check 1,495 core-s. On two cores (`taskset -c 0,1`, fresh clone of 2d0f900) it passed in 4,693 s, past the specification's 60 minutes, so that time stands on `signoff/pending` (`ci:two-core-time`). The other eight arcs of xnor3_1 passed every statistical gate in the last CI that ran them (4aea0a5 with 57df119, with the earlier form), and the mission's run of its six cells judges them again.

## Long runs

A stage that stops part way, for a crash, a time-out or a machine that was shut down, loses nothing that it finished. `doe` (its linear sums at the middle node included), `mc` and `check` keep the parsed result of each deck as it finishes, under `runs/done/<key>/` of their run folder, where the key is a digest of everything that sets the run's numbers (the stage's manifest fields). When you run the same command again, every deck whose result is kept under the same key and whose text is the same is reused, and only the rest runs. The numbers are those of an unbroken run (`tests/test_scale.py`). A kept result of other settings is never reused, because its key differs. `--build` may name a folder outside the work tree, so that a long run can go on later on the same machine.

A build fixes its Monte Carlo seed and sample count with its first `mc` run (`build/mc/mc.json`). To go from a short run to the full count in the same build, remove `build/mc` first. The DoE with its linear sums and the nominal run do not depend on the sample count, so they are reused. A build outside the project is named in its decks by its absolute path, and a kept result needs the same deck text, so such a build must stay where it was made, or be reached through a link to it. Stop a long run by its process group (`setsid` at the start, `pkill -s SID` to stop), because a worker process of the pool can otherwise outlive its parent and write into a worker folder that a new run uses.

`doe`, `mc` and `check` can hand their decks to a Dask distributed cluster instead of the local pool, with `--dask ADDRESS`. The DoE's linear sums at the middle node still run in the local pool. Install the extra first (`pip install ".[dask]"`, which `make test` also installs), then start a scheduler and its workers. Give each worker one thread, because each deck runs one ngspice process with one thread:

```
dask scheduler --port 8786
dask worker tcp://SCHEDULER:8786 --nworkers 8 --nthreads 1     # on each machine
observedsigma mc --node dl=+1,dw=-1 --samples 200 --seed 11 --dask tcp://SCHEDULER:8786
```

Every worker must reach the project, its build folder and the kit at the same paths as the machine that runs the command, and have ngspice on its PATH. Each worker runs its decks in a folder of its own (`runs/worker_<host>_<pid>`). The numbers do not depend on where a deck ran: a local cluster of two workers gives a 20-sample node of inv_1 exactly as the local pool does (`tests/test_scale.py`). A scheduler that does not answer stops the stage with its address.

## Sign-off

`signoff/observedsigma.toml` judges the nominal library. It includes the locked `signoff/observedsigma.limits.toml`, which is an exact copy of the project's locked specification and must not be edited. signoff simulates the cells again and checks that OpenSTA and Yosys read the library, that the logic and senses are right, that each delay and slew table lies within 5 % or 2 ps of ngspice on and between grid points, and that the median error against the kit's tables is at most 25 % for these plain netlists. Only a last line of `SIGNOFF PASS` means signed off, and it speaks for the nominal library alone. No release is cut while `signoff/pending` holds a row.

The configuration also lists the project's planted faults. Each is a patch under `tests/faults/` that signoff applies to a copy of the project, and each must turn a passing command into a failing one. `dw_nfet_only.patch` leaves the pfets of o22ai_4 at their drawn width in the shifted netlists, and the o22ai_4 comparison with drawn devices in `tests/test_shift.py` must fail on it. `dropped_mismatch_switch.patch` runs every odd Monte Carlo sample without mismatch, and a 20-sample run of inv_1 in `build/mc_fault` must refuse all ten of them (design review finding 6). `flipped_dl_axis.patch` flips dl about the middle of the length levels inside `interpolate.quadratic_weights`, the node weights that `predict` takes sigma across the nodes with, and `tests/test_interpolate.py` must fail on it (design review finding 10). The test that fails is `test_quadratic_weights_at_the_check_point`, whose hand weights at dl = 0.4 are 0.48, 0.64 and -0.12 over the dl levels 0, 1 and 2, and flip to -0.12, 0.64 and 0.48. `signoff/predicted.toml` includes the locked `signoff/predicted.limits.toml` and judges the library predicted with every arc at the check point (`build/lvf/every_arc/`) on the netlists shifted to that point (`build/check/netlists/{cell}.sp`), with the kit comparison set aside by its `unlike_kit` reason. Its fault `swapped_rise_fall_sigma.patch` swaps the rise and fall delay sigma of xnor3_1 C to X with A = 0, B = 0 in `predict`, whose rise and fall sigma differ by up to 2.73 times the larger figure (4.67 ps against 14.01 ps at 282 ps, 3.38 fF, in CI's run of a fresh clone of a265f54). That arc is on CI's arc list and on no `left-out:` row, so every gate of `check` judges it, and `check` on the copied runs must fail on it. Its fault `flipped_dl_axis_change` applies `flipped_dl_axis.patch`, predicts at the check point again, and the change gate of `check` on the copied runs must fail, printing `change: `. The commands of both faults run `python -m observedsigma.cli`, so that the package is imported from the copy.

`signoff/pending` lists every figure not met and every part of the specification not built yet, a row each with its reason.

## Timed paths and mapping

Two checks use the written library as a timing engineer would. `python -m observedsigma.paths LIB` times chains of three to five library cells in OpenSTA, with the side inputs held by case analysis and the default arcs turned off (`sta_cond_default_arcs_enabled`), and runs the same chains at transistor level in ngspice. The OpenSTA path delay must lie within 10 % of ngspice for both input edges, at 0.05 ns and 0.5 ns input slew and a 5 fF load. `python -m observedsigma.mapping LIB` maps a 4-bit adder (`tests/cases/mapping/adder4.v`) onto the library with Yosys and ABC's classic mapper, proves the mapped netlist equal to the adder with a SAT miter in which each cell is its Liberty function, and fails if the proof fails or any cell of the mapped netlist is not a library cell. The classic mapper is used because ABC's newer `&nf`, Yosys's default, stops on a library without a buffer, such as CI's sample of xnor3_1, inv_1 and nand2_1. CI runs both on the nominal library, maps the adder onto both predicted libraries (at the check point, the one with every arc), and times the paths of the library predicted at dl = +1, dw = +1 on the shifted netlists of node_+1_+1 (second review case 1), and fails when any of them misses. The mapping onto the library for use must miss, with abc refusing its two cell classes, while `mission:for-use-library` stands (see Quick start).

## Reports

| report | content |
|---|---|
| `reports/nominal_tt_025C_1v80.md` | kit median error by cell and table kind, with a histogram, from signoff's `models/reference.tt.csv` |
| `reports/deck_setup_time.md` | set-up time of one deck with the kit's library and with the generated header |
| `reports/doe_10pct.md` | the DoE of `cells/core.txt` at 10 % steps: validity sweep, refused nodes, and delay and input capacitance across the nodes, with a plot |
| `reports/doe_10pct_ci.md` | the DoE of CI's sample (`--dl-levels 0,1,2 --cells cells/ci.txt`), with its transients and core-seconds |
| `reports/doe_step.md` | the time step study of the nominal and DoE decks (`python reports/doe_step.py`) |
| `reports/mc_step.md` | the Monte Carlo time step study (`python reports/mc_step.py`) |
| `reports/mc_grid.md`, `reports/mc_sensitivity.md`, `reports/mc_2000.md` | the statistical grid, the sensitivity sum and the 2,000-sample study of xnor3_1 at the centre node (`python reports/mc_studies.py`) |
| `reports/predict_ci.md`, `reports/lvf_sample_inv_1.lib` | the fit and prediction of CI's sample: residuals, sigma at the check point against the centre node, input capacitance and timed paths at dl = +1, dw = +1, OpenSTA's path sigma, and the inv_1 cell group of the predicted library (`python reports/predict_ci.py`) |
| `reports/mission_short.md` | the specification's commands as typed on `cells/core.txt` at 20 samples: each step's transients and core-seconds, the refusals of the DoE and the size of the 200-sample run |
| `reports/check_dl+0.4_dw-0.7_mission.md`, its two plots and `reports/lvf_sample_clkbuf_8.lib` | the mission's acceptance at 200 samples on `cells/core.txt`: the run's commands and costs, the nominal error against the kit, the mean, sigma, direct and change gates with each class's m, z and s, the fixed-sigma error at every node, the arcs that hold and miss by cell, and the library for use with its path sigma and mapping (`python reports/mission.py` on the run's build, with `reports/mission_steps.tsv` and `reports/mission_note.md`) |
| `reports/sigma_spread.md` | the candidates of sigma between the statistical indices, scored on xnor3_1 at node_0_0 on the kit's 7 x 7 tables, and the earlier candidates across four nodes (`python reports/sigma_spread.py` on the runs of `python reports/sigma_truth.py`) |
| `reports/node_forms.md` | the candidates of sigma across the nine DoE nodes scored at six fixed points by the pass probability of the change gate, the shape between indices carried from node_+1_0 and node_0_0 against the point's own sums, and the decision (`BUILD=build/study python reports/node_forms.py run`, then `report`) |
| `reports/sums_cost.md` | what the linear sums on every entry cost for o22ai_4 against xnor3_1, and why: ngspice keeps the plot of every transient of a deck until the deck ends, so a deck's time grows with the square of its transients (`python reports/sums_cost.py run`, then `report`) |
| `reports/check_dl+0.4_dw-0.7.md` and its plot | the check of CI's sample at the check point, from CI's own run: the direct comparison by cell and table, the class figures, the paired change, the left-out arcs with their measured misses and the fixed-sigma error at every node |

## Layout

| path | content |
|---|---|
| `observedsigma/` | the package: `cli.py` dispatches from a table of stages, `stage.py` holds manifests and build folders, `arcs.py` arc decks and their parsing, `tables.py` tables and default arcs, `liberty.py` the one Liberty reader and writer, `nominal.py` refinement and the nominal library, `doe.py` the DoE, `mc.py` the Monte Carlo stage and `stats.py` its sample statistics, `fit.py` the response surface, node statistics and sigma forms, `interpolate.py` the surface polynomial, the node weights and the bilinear interpolation, `sensitivity.py` the linear threshold sensitivity sums, `predict.py` the library at a point, `check.py` the check at a point |
| `templates/` | SPICE deck templates: `arc.sp` (one arc and input edge), `truth.sp` (logic), `sweep.sp` (the DoE's validity sweep), `sample.sp` (one Monte Carlo sample) |
| `sta/` | Tcl for OpenSTA: `readback.tcl`, `chain.tcl` (a timed chain, shared by the next two), `path.tcl` (timed paths), `pocv_path.tcl` (path sigma), `map.tcl` (Yosys) |
| `cells/core.txt` | the cell list |
| `cells/ci.txt` | the CI sample of the DoE and later stages (xnor3_1, inv_1, nand2_1) |
| `cells/ci_arcs.txt` | CI's arc list of the statistical stages, seven arcs of that sample (see Arc lists) |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | tests; `tests/cases/` holds inputs that the project wrote, `tests/faults/` the planted faults |
| `doc/design_review.rst` | the design review findings and the test or run that covers each |
| `reports/` | short committed reports |

# Mission acceptance at dl=0.4, dw=-0.7

This report gives the acceptance figures of the run made at commit 0718363, which checked clkbuf_8, a2111oi_1, o22ai_4, mux2i_2, xnor3_1, inv_1 and nand2_1 at the point dl=0.4, dw=-0.7. fa_1 was not checked, because the DoE refused its enclosing node node_+1_-1 for it. The point lies between the nodes node_0_-1 (weight 0.42), node_0_0 (weight 0.18), node_+1_-1 (weight 0.28) and node_+1_0 (weight 0.12), whose Monte Carlo runs drew 200 samples each from seeds 11 to 210. The check's independent run drew 200 samples from seed 1000001, and its paired run reused the nodes' seeds. The nominal median error against the kit is 18.8 %, and the check counts 0 direct, 0 sigma, 0 mean and 0 change misses among the entries it gates. The check wrote its own report (`check_dl+0.4_dw-0.7.md`, in the run's report folder) at commit e51faa2; its figures are repeated below.

## Run

Each command of the run is listed with its wall time and its core time, as the run's log gave them. Rows without a transient count ran no transients of their own or did not count them.

| command | transients | s | core-s | note |
|---|---|---|---|---|
| `observedsigma nominal --cells cells/core.txt --lib tt_025C_1v80` |  | 2 | 3 | reused the short run's nominal run (45 s, 335 core-s at 0cff8ca) |
| `observedsigma doe --dl 10% --dw 10% --grid 3x3` |  | 3 | 5 | reused the DoE that this build ran at 2f2c148 (77,008 transients, 166 s, 1,270 core-s) |
| `observedsigma mc --node dl=0,dw=-1 --samples 200 --seed 11` | 227,934 | 471 | 3,642 | fa_1's sample 80 ended its run before its output crossed, so the node holds no fa_1 samples |
| `observedsigma mc --node dl=0,dw=0 --samples 200 --seed 11` | 227,934 | 465 | 3,662 |  |
| `observedsigma mc --node dl=+1,dw=-1 --samples 200 --seed 11` | 162,810 | 274 | 2,139 | runs no fa_1 sample, because the DoE refused the node for fa_1 |
| `observedsigma mc --node dl=+1,dw=0 --samples 200 --seed 11` | 227,934 | 489 | 3,868 |  |
| `observedsigma fit` |  | 2 | 4 |  |
| `observedsigma predict --at dl=0.4,dw=-0.7 --out build/lvf/` |  | 9 | 11 | reused the short run's linear sums: 129,024 transients at the nodes (3,143 core-s) and 315,864 on every entry at the point (about 31,000 core-s) |
| `observedsigma check --at dl=0.4,dw=-0.7 --samples 200` | 351,656 | 611 | 4,756 | exit 1: 11 change entries on 10 arcs miss |
| `observedsigma check --at dl=0.4,dw=-0.7 --samples 200 --leave-out signoff/pending --left-out-key mission-left-out --report build/reports` |  | 7 | 9 | the same check with the 10 mission-left-out rows, which reuses every run |
| `observedsigma predict --at dl=0.4,dw=-0.7 --out build/lvf/for_use --leave-out signoff/pending --left-out-key mission-left-out` |  | 9 | 10 | the library for use |
| `signoff run signoff/observedsigma.toml --only reference` |  | 1 | 2 | signoff's kit comparison of the nominal library alone |
| `python -m observedsigma.paths build/lvf/for_use/observedsigma__tt_025C_1v80__dl+0.4_dw-0.7.lib --sigma --monte-carlo --netlist build/check/netlists/{cell}.sp --leave-out signoff/pending --left-out-key mission-left-out --work build/paths_mc_for_use --report build/reports/path_sigma_for_use.md` | 402 | 126 | 494 | path sigma on the library for use against 200 Monte Carlo samples of the chain |
| total | 1,198,670 | 2,469 | 18,605 | 5.17 core-hours |

Each stage also records what it ran itself. A stage that found finished runs in the build reused them and counts them as zero, so these counts can fall short of the table above.

| stage | transients | core-s |
|---|---|---|
| doe | 0 | 0.0 |
| mc at node_+1_-1 | 162,810 | 2,132.8 |
| mc at node_+1_0 | 227,934 | 3,859.9 |
| mc at node_0_-1 | 227,934 | 3,635.0 |
| mc at node_0_0 | 227,934 | 3,654.4 |
| check | 0 (0 direct, 0 independent, 0 paired) | 0.0 |

The DoE refused these cells at these nodes:

- fa_1 at node_+1_-1: sky130_fd_pr__pfet_01v8_hvt W/L 0.42/0.15 um, saturation bias: 49.6527 uA against 49.4079 uA at node_0_-1, so the longer channel does not carry less current
- fa_1 at node_+2_-1: its neighbour node_+1_-1 is refused

The DoE swapped these levels:

- the kit refuses dl = -1 for every cell, so the dl levels are 0, 1, 2

The run went on in the build of the short run at 20 samples (`reports/mission_short.md`), which the mission's work tree reaches through its link `build`, so the stages that do not depend on the sample count were reused under their own manifests. Those are the nominal run (about 18,000 transients and 335 core-s at 0cff8ca), the DoE, which this build ran again at 2f2c148 because the DoE's own code had changed (77,008 transients and 1,270 core-s), the nodes' linear sums (129,024 transients and 3,143 core-s) and the point's linear sums on every entry (315,864 transients and about 31,000 core-s, estimated from the finishing times of the kept decks). With them the whole run is about 1.74 million transients and 54,000 core-s (15 core-hours), against the 1.75 million transients and 58,000 core-s that the short run sized it at. The Monte Carlo, the check, the library for use and the path sigma ran at 0718363 and e51faa2, whose number-making modules are the same.

The short run's `build/mc` was removed first, because a build fixes its sample count with its first Monte Carlo run. Earlier attempts at the Monte Carlo were stopped and their runs discarded, at about 8,000 core-s in all. One of them ran node_0_-1 at 2f2c148 and lost it for every cell to one failed run of fa_1, which is why `mc` now refuses a node for the cell of a failed run alone. That run had ended before its output crossed, and since 070ddaf `mc` runs such a deck again out to its whole window (design review finding 40). The others were stopped part way, and two of them ran at once in the same build for a few minutes, so none of their runs was kept.

## Nominal against the kit's tables

Each entry is one delay or transition of the nominal library against the kit's table at the same index, as signoff pairs them, and its error is (own - kit) / kit. The specification allows a median absolute error of 25 % for plain netlists, which carry no wiring capacitance.

The median absolute error over all 29,764 entries is 18.8 %, within the limit. The table gives the median absolute error in % for each cell and table kind.

| cell | entries | median | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|
| a2111oi_1 | 5368 | 18.3 | 21.4 | 12.9 | 23.4 | 14.5 |
| clkbuf_8 | 280 | 18.5 | 18.9 | 9.5 | 21.5 | 17.0 |
| fa_1 | 6720 | 19.1 | 17.8 | 25.0 | 10.0 | 20.0 |
| inv_1 | 660 | 11.5 | 20.9 | 12.7 | 10.0 | 5.9 |
| mux2i_2 | 3496 | 20.0 | 22.2 | 16.1 | 22.1 | 16.1 |
| nand2_1 | 2296 | 6.7 | 10.2 | 5.4 | 8.8 | 4.5 |
| o22ai_4 | 7248 | 19.9 | 19.1 | 18.3 | 22.6 | 20.2 |
| xnor3_1 | 3696 | 24.1 | 24.1 | 30.3 | 9.0 | 25.6 |
| all cells | 29764 | 18.8 | 19.2 | 19.6 | 18.8 | 17.4 |

Each panel of the figure shows one cell's errors for each table kind. Errors beyond 60 % are drawn at 60 %.

![Errors of the nominal library against the kit](check_dl+0.4_dw-0.7_mission_nominal.png)

## Mean and sigma at the point

The predicted library at the point is compared with an independent Monte Carlo run of 200 samples from seed 1000001, at every entry of the statistical grid and at one entry between its indices. The sigma gate judged 1800 entries and the mean gate 1800, leaving out the arcs named under Arcs by cell. Every gated entry lies within its bound.

The sigma of an entry must lie within its figure of the measured sigma. The figure is z x sqrt(2) x s x sigma, where sigma is the measured sigma and s = sqrt(2/(n - 1) + k/n) / 2 is the relative standard error of an n-sample sigma with excess kurtosis k. Both sigmas are 200-sample estimates, which gives the factor sqrt(2). The mean of an entry must lie within 5 % or 2 ps, whichever is larger, of the predicted table, plus z x sigma / sqrt(n) for the noise of the mean.

The same z serves every statistical entry of the check. With M entries, z = Phi^-1(1 - 0.025/M) holds the whole family to a two-sided confidence of 95 %. Here M = 5220 (twice the 1800 entries of the independent run, for sigma and mean, and the 1620 entries of the paired run), so z = 4.4265.

The table gives the worst gated entry of each cell for each gate. Values are in ps, and the share is the error as a share of the bound.

| cell | gate | entries | misses | worst entry | predicted | measured | bound | share |
|---|---|---|---|---|---|---|---|---|
| clkbuf_8 | sigma | 40 | 0 | clkbuf_8__A__X fall_transition at 1500 ps, 21.3 fF | 0.872 | 0.982 | 0.334 | 0.33 |
| clkbuf_8 | mean | 40 | 0 | clkbuf_8__A__X cell_rise at 1500 ps, 0.5 fF | 249.885 | 242.615 | 28.169 | 0.26 |
| a2111oi_1 | sigma | 440 | 0 | a2111oi_1__A1__Y__A2_1_B1_0_C1_0_D1_0 fall_transition at 10 ps, 3.95 fF | 2.380 | 2.101 | 0.750 | 0.37 |
| a2111oi_1 | mean | 440 | 0 | a2111oi_1__D1__Y__A1_0_A2_1_B1_0_C1_0 cell_fall at 1500 ps, 0.5 fF | -38.472 | -41.161 | 14.880 | 0.18 |
| o22ai_4 | sigma | 480 | 0 | o22ai_4__A1__Y__A2_0_B1_1_B2_0 fall_transition at 650.743 ps, 3.79 fF | 0.469 | 0.600 | 0.182 | 0.72 |
| o22ai_4 | mean | 480 | 0 | o22ai_4__B2__Y__A1_0_A2_1_B1_0 cell_fall at 1500 ps, 0.5 fF | -42.819 | -49.206 | 7.371 | 0.87 |
| mux2i_2 | sigma | 240 | 0 | mux2i_2__S__Y__A0_0_A1_1 fall_transition at 650.743 ps, 3 fF | 0.599 | 0.845 | 0.422 | 0.58 |
| mux2i_2 | mean | 240 | 0 | mux2i_2__A0__Y__A1_0_S_0 cell_fall at 1500 ps, 0.5 fF | 39.557 | 36.549 | 11.147 | 0.27 |
| xnor3_1 | sigma | 480 | 0 | xnor3_1__C__X__A_0_B_1 fall_transition at 202.392 ps, 0.5 fF | 0.428 | 0.332 | 0.108 | 0.88 |
| xnor3_1 | mean | 480 | 0 | xnor3_1__A__X__B_0_C_1 fall_transition at 1500 ps, 0.5 fF | 75.943 | 72.398 | 6.445 | 0.55 |
| inv_1 | sigma | 40 | 0 | inv_1__A__Y fall_transition at 10 ps, 0.5 fF | 0.202 | 0.179 | 0.054 | 0.41 |
| inv_1 | mean | 40 | 0 | inv_1__A__Y cell_fall at 863.057 ps, 2.45 fF | 50.221 | 51.786 | 9.903 | 0.16 |
| nand2_1 | sigma | 80 | 0 | nand2_1__B__Y__A_1 fall_transition at 282.311 ps, 9.13 fF | 1.413 | 1.657 | 0.508 | 0.48 |
| nand2_1 | mean | 80 | 0 | nand2_1__B__Y__A_1 cell_fall at 1500 ps, 0.5 fF | -11.505 | -8.974 | 14.249 | 0.18 |

If you need one figure for a whole class (cell, table kind and output edge), the table below gives m entries, z, s at the class's widest entry, and that entry's figure z x sqrt(2) x s as a share of sigma.

| cell | kind | edge | m | z | s | figure | sigma misses | mean misses |
|---|---|---|---|---|---|---|---|---|
| a2111oi_1 | delay | fall | 110 | 4.426 | 0.0614 | 38.5 % | 0 | 0 |
| a2111oi_1 | delay | rise | 110 | 4.426 | 0.0639 | 40.0 % | 0 | 0 |
| a2111oi_1 | transition | fall | 110 | 4.426 | 0.0742 | 46.5 % | 0 | 0 |
| a2111oi_1 | transition | rise | 110 | 4.426 | 0.0673 | 42.1 % | 0 | 0 |
| clkbuf_8 | delay | fall | 10 | 4.426 | 0.0559 | 35.0 % | 0 | 0 |
| clkbuf_8 | delay | rise | 10 | 4.426 | 0.0559 | 35.0 % | 0 | 0 |
| clkbuf_8 | transition | fall | 10 | 4.426 | 0.0574 | 35.9 % | 0 | 0 |
| clkbuf_8 | transition | rise | 10 | 4.426 | 0.0553 | 34.6 % | 0 | 0 |
| inv_1 | delay | fall | 10 | 4.426 | 0.0492 | 30.8 % | 0 | 0 |
| inv_1 | delay | rise | 10 | 4.426 | 0.0487 | 30.5 % | 0 | 0 |
| inv_1 | transition | fall | 10 | 4.426 | 0.0569 | 35.6 % | 0 | 0 |
| inv_1 | transition | rise | 10 | 4.426 | 0.0493 | 30.9 % | 0 | 0 |
| mux2i_2 | delay | fall | 60 | 4.426 | 0.0566 | 35.4 % | 0 | 0 |
| mux2i_2 | delay | rise | 60 | 4.426 | 0.0589 | 36.9 % | 0 | 0 |
| mux2i_2 | transition | fall | 60 | 4.426 | 0.0798 | 50.0 % | 0 | 0 |
| mux2i_2 | transition | rise | 60 | 4.426 | 0.0605 | 37.9 % | 0 | 0 |
| nand2_1 | delay | fall | 20 | 4.426 | 0.0523 | 32.8 % | 0 | 0 |
| nand2_1 | delay | rise | 20 | 4.426 | 0.0542 | 33.9 % | 0 | 0 |
| nand2_1 | transition | fall | 20 | 4.426 | 0.0546 | 34.2 % | 0 | 0 |
| nand2_1 | transition | rise | 20 | 4.426 | 0.0537 | 33.6 % | 0 | 0 |
| o22ai_4 | delay | fall | 120 | 4.426 | 0.0627 | 39.2 % | 0 | 0 |
| o22ai_4 | delay | rise | 120 | 4.426 | 0.0656 | 41.1 % | 0 | 0 |
| o22ai_4 | transition | fall | 120 | 4.426 | 0.0957 | 59.9 % | 0 | 0 |
| o22ai_4 | transition | rise | 120 | 4.426 | 0.0755 | 47.2 % | 0 | 0 |
| xnor3_1 | delay | fall | 120 | 4.426 | 0.0600 | 37.5 % | 0 | 0 |
| xnor3_1 | delay | rise | 120 | 4.426 | 0.0702 | 44.0 % | 0 | 0 |
| xnor3_1 | transition | fall | 120 | 4.426 | 0.0678 | 42.5 % | 0 | 0 |
| xnor3_1 | transition | rise | 120 | 4.426 | 0.0564 | 35.3 % | 0 | 0 |

## Delay, transition and capacitance against direct runs

Every entry of every arc was simulated at the point without mismatch, on netlists shifted to the point. The bound is 5 % or 2 ps, whichever is larger, and 2 % for input capacitance. Every entry lies within its bound. The table gives the worst entry of each cell and table.

| cell | table | entries | misses | worst error | share of bound | entry |
|---|---|---|---|---|---|---|
| a2111oi_1 | cell_fall | 940 | 0 | +1.09 % | 0.21 | a2111oi_1__D1__Y__A1_0_A2_1_B1_0_C1_0 at 1500 ps, 0.5 fF |
| a2111oi_1 | cell_rise | 940 | 0 | +0.14 % | 0.03 | a2111oi_1__D1__Y__A1_0_A2_1_B1_0_C1_0 at 10 ps, 0.995 fF |
| a2111oi_1 | fall_capacitance | 5 | 0 | +0.02 % | 0.01 | pin A1 |
| a2111oi_1 | fall_transition | 940 | 0 | +0.14 % | 0.03 | a2111oi_1__A1__Y__A2_1_B1_0_C1_0_D1_0 at 202.392 ps, 31.1 fF |
| a2111oi_1 | rise_capacitance | 5 | 0 | +0.01 % | 0.00 | pin A1 |
| a2111oi_1 | rise_transition | 940 | 0 | -0.68 % | 0.14 | a2111oi_1__D1__Y__A1_0_A2_1_B1_0_C1_0 at 282.311 ps, 0.5 fF |
| clkbuf_8 | cell_fall | 70 | 0 | +0.31 % | 0.06 | clkbuf_8__A__X at 10 ps, 0.5 fF |
| clkbuf_8 | cell_rise | 70 | 0 | +0.65 % | 0.13 | clkbuf_8__A__X at 1500 ps, 0.5 fF |
| clkbuf_8 | fall_capacitance | 1 | 0 | +0.01 % | 0.01 | pin A |
| clkbuf_8 | fall_transition | 70 | 0 | -0.15 % | 0.03 | clkbuf_8__A__X at 1500 ps, 0.5 fF |
| clkbuf_8 | rise_capacitance | 1 | 0 | -0.03 % | 0.01 | pin A |
| clkbuf_8 | rise_transition | 70 | 0 | +0.26 % | 0.05 | clkbuf_8__A__X at 202.392 ps, 909 fF |
| inv_1 | cell_fall | 165 | 0 | +1.68 % | 0.19 | inv_1__A__Y at 1500 ps, 1.34 fF |
| inv_1 | cell_rise | 165 | 0 | +0.34 % | 0.07 | inv_1__A__Y at 10 ps, 181 fF |
| inv_1 | fall_capacitance | 1 | 0 | -0.00 % | 0.00 | pin A |
| inv_1 | fall_transition | 165 | 0 | +0.13 % | 0.03 | inv_1__A__Y at 466.527 ps, 125 fF |
| inv_1 | rise_capacitance | 1 | 0 | -0.00 % | 0.00 | pin A |
| inv_1 | rise_transition | 165 | 0 | +0.30 % | 0.06 | inv_1__A__Y at 53.1329 ps, 3.57 fF |
| mux2i_2 | cell_fall | 536 | 0 | +1.52 % | 0.21 | mux2i_2__A1__Y__A0_1_S_1 at 1500 ps, 0.5 fF |
| mux2i_2 | cell_rise | 536 | 0 | +0.23 % | 0.05 | mux2i_2__S__Y__A0_1_A1_0 at 1500 ps, 3 fF |
| mux2i_2 | fall_capacitance | 3 | 0 | -0.02 % | 0.01 | pin A0 |
| mux2i_2 | fall_transition | 536 | 0 | +0.17 % | 0.03 | mux2i_2__S__Y__A0_1_A1_0 at 1075.37 ps, 3 fF |
| mux2i_2 | rise_capacitance | 3 | 0 | +0.00 % | 0.00 | pin A1 |
| mux2i_2 | rise_transition | 536 | 0 | +0.39 % | 0.08 | mux2i_2__A0__Y__A1_1_S_0 at 202.392 ps, 0.5 fF |
| nand2_1 | cell_fall | 287 | 0 | +1.55 % | 0.22 | nand2_1__A__Y__B_1 at 1500 ps, 0.5 fF |
| nand2_1 | cell_rise | 287 | 0 | +0.34 % | 0.07 | nand2_1__A__Y__B_1 at 10 ps, 167 fF |
| nand2_1 | fall_capacitance | 2 | 0 | -0.03 % | 0.02 | pin B |
| nand2_1 | fall_transition | 287 | 0 | +0.16 % | 0.03 | nand2_1__A__Y__B_1 at 53.1329 ps, 6.3 fF |
| nand2_1 | rise_capacitance | 2 | 0 | -0.00 % | 0.00 | pin B |
| nand2_1 | rise_transition | 287 | 0 | +0.35 % | 0.07 | nand2_1__B__Y__A_1 at 53.1329 ps, 2.39 fF |
| o22ai_4 | cell_fall | 1359 | 0 | +1.51 % | 0.22 | o22ai_4__B2__Y__A1_0_A2_1_B1_0 at 1500 ps, 1.38 fF |
| o22ai_4 | cell_rise | 1359 | 0 | -0.18 % | 0.04 | o22ai_4__B2__Y__A1_0_A2_1_B1_0 at 1500 ps, 0.5 fF |
| o22ai_4 | fall_capacitance | 4 | 0 | -0.03 % | 0.02 | pin B2 |
| o22ai_4 | fall_transition | 1359 | 0 | +0.15 % | 0.03 | o22ai_4__A2__Y__A1_0_B1_1_B2_1 at 122.474 ps, 217 fF |
| o22ai_4 | rise_capacitance | 4 | 0 | -0.00 % | 0.00 | pin A1 |
| o22ai_4 | rise_transition | 1359 | 0 | +0.39 % | 0.08 | o22ai_4__A2__Y__A1_0_B1_1_B2_1 at 87.8034 ps, 0.5 fF |
| xnor3_1 | cell_fall | 616 | 0 | +0.73 % | 0.15 | xnor3_1__C__X__A_0_B_0 at 1500 ps, 0.5 fF |
| xnor3_1 | cell_rise | 616 | 0 | +0.36 % | 0.07 | xnor3_1__C__X__A_0_B_1 at 1500 ps, 0.5 fF |
| xnor3_1 | fall_capacitance | 3 | 0 | -0.04 % | 0.02 | pin B |
| xnor3_1 | fall_transition | 616 | 0 | -0.41 % | 0.08 | xnor3_1__A__X__B_1_C_0 at 1500 ps, 0.5 fF |
| xnor3_1 | rise_capacitance | 3 | 0 | +0.01 % | 0.00 | pin A |
| xnor3_1 | rise_transition | 616 | 0 | +0.26 % | 0.05 | xnor3_1__B__X__A_0_C_0 at 1500 ps, 59.5 fF |

## Change of sigma from the centre node

A second run at the point used the nodes' own seeds, so each sample draws the same standard normals at the point and at every node. The predicted change of sigma from the centre node must match the measured change within z times the standard error of the paired difference sigma(point) - sigma(centre). The gate judged 1260 entries. Every gated entry lies within its bound.

| cell | gated entries | left out | misses | worst share | worst entry |
|---|---|---|---|---|---|
| clkbuf_8 | 36 | 0 | 0 | 0.86 | clkbuf_8__A__X rise_transition at 1500 ps, 21.3 fF: -0.003 ps predicted, +0.018 ps measured |
| a2111oi_1 | 360 | 36 | 0 | 0.81 | a2111oi_1__D1__Y__A1_0_A2_0_B1_0_C1_0 fall_transition at 282.311 ps, 3.95 fF: +0.026 ps predicted, +0.031 ps measured |
| o22ai_4 | 288 | 144 | 0 | 0.98 | o22ai_4__A2__Y__A1_0_B1_1_B2_1 fall_transition at 1500 ps, 19.5 fF: +0.122 ps predicted, +0.092 ps measured |
| mux2i_2 | 144 | 72 | 0 | 0.55 | mux2i_2__A0__Y__A1_0_S_0 fall_transition at 1500 ps, 0.5 fF: +0.264 ps predicted, +0.227 ps measured |
| xnor3_1 | 360 | 72 | 0 | 1.00 | xnor3_1__B__X__A_0_C_1 fall_transition at 1500 ps, 0.5 fF: +0.030 ps predicted, +0.152 ps measured |
| inv_1 | 0 | 36 | 0 |  | every arc left out |
| nand2_1 | 72 | 0 | 0 | 0.40 | nand2_1__A__Y__B_1 rise_transition at 1500 ps, 6.3 fF: -0.269 ps predicted, -0.303 ps measured |

## Fixed-sigma error at every node

A library that kept the centre node's sigma everywhere would make the error below at each node, as a share of that node's own sigma. This figure is reported and not gated. The centre node's error is zero by construction.

| node | entries | median (%) | largest (%) | largest at |
|---|---|---|---|---|
| node_+1_-1 | 1620 | 13.69 | 47.04 | xnor3_1__C__X__A_1_B_1 fall_transition |
| node_+1_0 | 2268 | 7.25 | 67.62 | fa_1__CIN__SUM__A_0_B_1 rise_transition |
| node_0_-1 | 1620 | 12.82 | 36.52 | a2111oi_1__D1__Y__A1_0_A2_0_B1_0_C1_0 fall_transition |
| node_0_0 | 2268 | 0.00 | 0.00 | clkbuf_8__A__X cell_fall |

The figure shows the error of every entry at each node. Its points are the entries that the table summarises.

![Error of the centre node's sigma at every node](check_dl+0.4_dw-0.7_mission_fixed_sigma.png)

## Arcs by cell

An arc holds when no entry misses any gate that judges it. An arc left out of a gate by the list of pending arcs (`signoff/pending`) counts as missing that gate, with the figures that the check measured. Each gate gives misses/entries and the worst share of the bound. A dash marks a statistical gate that does not judge the arc, because the arc is not on the build's arc list. Input capacitance is judged by the direct gate alone.

### clkbuf_8

2 of 2 arcs and pins hold every gate.

| arc | result | direct | sigma | mean | change |
|---|---|---|---|---|---|
| clkbuf_8__A__X | holds | 0/280, 0.13 | 0/40, 0.33 | 0/40, 0.26 | 0/36, 0.86 |
| input capacitance of A | holds | 0/2, 0.01 | - | - | - |

### a2111oi_1

15 of 16 arcs and pins hold every gate.

| arc | result | direct | sigma | mean | change |
|---|---|---|---|---|---|
| a2111oi_1__A1__Y__A2_1_B1_0_C1_0_D1_0 | holds | 0/280, 0.05 | 0/40, 0.37 | 0/40, 0.12 | 0/36, 0.10 |
| a2111oi_1__A2__Y__A1_1_B1_0_C1_0_D1_0 | holds | 0/252, 0.04 | 0/40, 0.36 | 0/40, 0.04 | 0/36, 0.13 |
| a2111oi_1__B1__Y__A1_0_A2_0_C1_0_D1_0 | holds | 0/308, 0.11 | 0/40, 0.22 | 0/40, 0.08 | 0/36, 0.41 |
| a2111oi_1__B1__Y__A1_0_A2_1_C1_0_D1_0 | holds | 0/308, 0.12 | 0/40, 0.24 | 0/40, 0.08 | 0/36, 0.26 |
| a2111oi_1__B1__Y__A1_1_A2_0_C1_0_D1_0 | holds | 0/308, 0.11 | 0/40, 0.25 | 0/40, 0.06 | 0/36, 0.34 |
| a2111oi_1__C1__Y__A1_0_A2_0_B1_0_D1_0 | holds | 0/336, 0.18 | 0/40, 0.28 | 0/40, 0.15 | 0/36, 0.36 |
| a2111oi_1__C1__Y__A1_0_A2_1_B1_0_D1_0 | holds | 0/336, 0.18 | 0/40, 0.28 | 0/40, 0.15 | 0/36, 0.19 |
| a2111oi_1__C1__Y__A1_1_A2_0_B1_0_D1_0 | holds | 0/336, 0.17 | 0/40, 0.28 | 0/40, 0.17 | 0/36, 0.26 |
| a2111oi_1__D1__Y__A1_0_A2_0_B1_0_C1_0 | holds | 0/432, 0.21 | 0/40, 0.23 | 0/40, 0.18 | 0/36, 0.81 |
| a2111oi_1__D1__Y__A1_0_A2_1_B1_0_C1_0 | holds | 0/432, 0.21 | 0/40, 0.25 | 0/40, 0.18 | 0/36, 0.64 |
| a2111oi_1__D1__Y__A1_1_A2_0_B1_0_C1_0 | misses change (left out) | 0/432, 0.20 | 0/40, 0.23 | 0/40, 0.15 | 1/36, 1.16, left out |
| input capacitance of A1 | holds | 0/2, 0.01 | - | - | - |
| input capacitance of A2 | holds | 0/2, 0.01 | - | - | - |
| input capacitance of B1 | holds | 0/2, 0.01 | - | - | - |
| input capacitance of C1 | holds | 0/2, 0.00 | - | - | - |
| input capacitance of D1 | holds | 0/2, 0.01 | - | - | - |

### o22ai_4

12 of 16 arcs and pins hold every gate.

| arc | result | direct | sigma | mean | change |
|---|---|---|---|---|---|
| o22ai_4__A1__Y__A2_0_B1_0_B2_1 | holds | 0/360, 0.10 | 0/40, 0.45 | 0/40, 0.34 | 0/36, 0.95 |
| o22ai_4__A1__Y__A2_0_B1_1_B2_0 | holds | 0/360, 0.05 | 0/40, 0.72 | 0/40, 0.24 | 0/36, 0.89 |
| o22ai_4__A1__Y__A2_0_B1_1_B2_1 | holds | 0/360, 0.10 | 0/40, 0.43 | 0/40, 0.33 | 0/36, 0.72 |
| o22ai_4__A2__Y__A1_0_B1_0_B2_1 | holds | 0/528, 0.16 | 0/40, 0.30 | 0/40, 0.47 | 0/36, 0.95 |
| o22ai_4__A2__Y__A1_0_B1_1_B2_0 | misses change (left out) | 0/528, 0.10 | 0/40, 0.50 | 0/40, 0.35 | 1/36, 1.13, left out |
| o22ai_4__A2__Y__A1_0_B1_1_B2_1 | holds | 0/528, 0.16 | 0/40, 0.42 | 0/40, 0.44 | 0/36, 0.98 |
| o22ai_4__B1__Y__A1_0_A2_1_B2_0 | holds | 0/440, 0.20 | 0/40, 0.58 | 0/40, 0.34 | 0/36, 0.82 |
| o22ai_4__B1__Y__A1_1_A2_0_B2_0 | holds | 0/440, 0.08 | 0/40, 0.38 | 0/40, 0.24 | 0/36, 0.63 |
| o22ai_4__B1__Y__A1_1_A2_1_B2_0 | holds | 0/440, 0.19 | 0/40, 0.59 | 0/40, 0.33 | 0/36, 0.85 |
| o22ai_4__B2__Y__A1_0_A2_1_B1_0 | misses change (left out) | 0/484, 0.22 | 0/40, 0.53 | 0/40, 0.87 | 1/36, 1.90, left out |
| o22ai_4__B2__Y__A1_1_A2_0_B1_0 | misses change (left out) | 0/484, 0.21 | 0/40, 0.37 | 0/40, 0.84 | 1/36, 1.19, left out |
| o22ai_4__B2__Y__A1_1_A2_1_B1_0 | misses change (left out) | 0/484, 0.21 | 0/40, 0.52 | 0/40, 0.81 | 2/36, 2.04, left out |
| input capacitance of A1 | holds | 0/2, 0.00 | - | - | - |
| input capacitance of A2 | holds | 0/2, 0.01 | - | - | - |
| input capacitance of B1 | holds | 0/2, 0.00 | - | - | - |
| input capacitance of B2 | holds | 0/2, 0.02 | - | - | - |

### mux2i_2

7 of 9 arcs and pins hold every gate.

| arc | result | direct | sigma | mean | change |
|---|---|---|---|---|---|
| mux2i_2__A0__Y__A1_0_S_0 | holds | 0/396, 0.21 | 0/40, 0.38 | 0/40, 0.27 | 0/36, 0.55 |
| mux2i_2__A0__Y__A1_1_S_0 | misses change (left out) | 0/396, 0.21 | 0/40, 0.37 | 0/40, 0.23 | 1/36, 1.64, left out |
| mux2i_2__A1__Y__A0_0_S_1 | holds | 0/396, 0.21 | 0/40, 0.20 | 0/40, 0.24 | 0/36, 0.50 |
| mux2i_2__A1__Y__A0_1_S_1 | misses change (left out) | 0/396, 0.21 | 0/40, 0.30 | 0/40, 0.18 | 1/36, 1.61, left out |
| mux2i_2__S__Y__A0_0_A1_1 | holds | 0/280, 0.10 | 0/40, 0.58 | 0/40, 0.21 | 0/36, 0.49 |
| mux2i_2__S__Y__A0_1_A1_0 | holds | 0/280, 0.05 | 0/40, 0.36 | 0/40, 0.11 | 0/36, 0.19 |
| input capacitance of A0 | holds | 0/2, 0.01 | - | - | - |
| input capacitance of A1 | holds | 0/2, 0.01 | - | - | - |
| input capacitance of S | holds | 0/2, 0.00 | - | - | - |

### xnor3_1

13 of 15 arcs and pins hold every gate.

| arc | result | direct | sigma | mean | change |
|---|---|---|---|---|---|
| xnor3_1__A__X__B_0_C_0 | holds | 0/196, 0.06 | 0/40, 0.47 | 0/40, 0.15 | 0/36, 0.42 |
| xnor3_1__A__X__B_0_C_1 | holds | 0/196, 0.06 | 0/40, 0.68 | 0/40, 0.55 | 0/36, 0.76 |
| xnor3_1__A__X__B_1_C_0 | misses change (left out) | 0/196, 0.08 | 0/40, 0.46 | 0/40, 0.51 | 1/36, 1.18, left out |
| xnor3_1__A__X__B_1_C_1 | holds | 0/196, 0.06 | 0/40, 0.46 | 0/40, 0.16 | 0/36, 0.28 |
| xnor3_1__B__X__A_0_C_0 | holds | 0/196, 0.06 | 0/40, 0.46 | 0/40, 0.30 | 0/36, 0.32 |
| xnor3_1__B__X__A_0_C_1 | holds | 0/196, 0.07 | 0/40, 0.53 | 0/40, 0.45 | 0/36, 1.00 |
| xnor3_1__B__X__A_1_C_0 | misses change (left out) | 0/196, 0.07 | 0/40, 0.46 | 0/40, 0.42 | 1/36, 4.06, left out |
| xnor3_1__B__X__A_1_C_1 | holds | 0/196, 0.06 | 0/40, 0.46 | 0/40, 0.25 | 0/36, 0.20 |
| xnor3_1__C__X__A_0_B_0 | holds | 0/224, 0.15 | 0/40, 0.51 | 0/40, 0.08 | 0/36, 0.18 |
| xnor3_1__C__X__A_0_B_1 | holds | 0/224, 0.07 | 0/40, 0.88 | 0/40, 0.24 | 0/36, 0.57 |
| xnor3_1__C__X__A_1_B_0 | holds | 0/224, 0.06 | 0/40, 0.62 | 0/40, 0.26 | 0/36, 0.55 |
| xnor3_1__C__X__A_1_B_1 | holds | 0/224, 0.14 | 0/40, 0.46 | 0/40, 0.09 | 0/36, 0.81 |
| input capacitance of A | holds | 0/2, 0.01 | - | - | - |
| input capacitance of B | holds | 0/2, 0.02 | - | - | - |
| input capacitance of C | holds | 0/2, 0.01 | - | - | - |

### inv_1

1 of 2 arcs and pins hold every gate.

| arc | result | direct | sigma | mean | change |
|---|---|---|---|---|---|
| inv_1__A__Y | misses change (left out) | 0/660, 0.19 | 0/40, 0.41 | 0/40, 0.16 | 1/36, 1.62, left out |
| input capacitance of A | holds | 0/2, 0.00 | - | - | - |

### nand2_1

4 of 4 arcs and pins hold every gate.

| arc | result | direct | sigma | mean | change |
|---|---|---|---|---|---|
| nand2_1__A__Y__B_1 | holds | 0/572, 0.22 | 0/40, 0.48 | 0/40, 0.15 | 0/36, 0.40 |
| nand2_1__B__Y__A_1 | holds | 0/576, 0.15 | 0/40, 0.48 | 0/40, 0.18 | 0/36, 0.10 |
| input capacitance of A | holds | 0/2, 0.00 | - | - | - |
| input capacitance of B | holds | 0/2, 0.02 | - | - | - |

### fa_1

fa_1 was not checked at this point, because the DoE refused its enclosing node node_+1_-1 for it. It has no arcs in this report.

## Library for use

The library for use (`observedsigma__tt_025C_1v80__dl+0.4_dw-0.7.lib`) is the prediction at the point without the arcs that the list of pending arcs leaves out, as `observedsigma predict --leave-out` writes it. It holds clkbuf_8, a2111oi_1, o22ai_4, mux2i_2, xnor3_1 and nand2_1. inv_1 is not in it. The table gives the timing arcs of each checked cell in the check and how many of them the library keeps with and without sigma tables. An arc is left out when the list of pending arcs names it, or when it is off the build's arc list, because then no gate judged its sigma. Default arcs, which the library builds again from the kept arcs of a pin, are counted apart.

| cell | arcs in the check | kept with sigma | kept without sigma | default arcs | left out as pending | left out off the list |
|---|---|---|---|---|---|---|
| clkbuf_8 | 1 | 1 | 0 | 0 | 0 | 0 |
| a2111oi_1 | 11 | 10 | 0 | 4 | 1 | 0 |
| o22ai_4 | 12 | 8 | 0 | 2 | 4 | 0 |
| mux2i_2 | 6 | 4 | 0 | 2 | 2 | 0 |
| xnor3_1 | 12 | 10 | 0 | 4 | 2 | 0 |
| inv_1 | 1 | 0 | 0 | 0 | 1 | 0 |
| nand2_1 | 2 | 2 | 0 | 2 | 0 | 0 |

The cell group of clkbuf_8 in the prediction with every arc (`observedsigma__tt_025C_1v80__dl+0.4_dw-0.7.lib`) is given as written in `lvf_sample_clkbuf_8.lib`, beside this report.

### Path sigma

`python -m observedsigma.paths build/lvf/for_use/observedsigma__tt_025C_1v80__dl+0.4_dw-0.7.lib --sigma --monte-carlo --netlist 'build/check/netlists/{cell}.sp' --leave-out signoff/pending --left-out-key mission-left-out --work build/paths_mc_for_use --report build/reports/path_sigma_for_use.md` compared OpenSTA's path sigma on the library for use with a Monte Carlo of the same chain in ngspice. The chain forward runs clkbuf_8 A->X, a2111oi_1 A1->Y (A2=1, B1=0, C1=0, D1=0), o22ai_4 A1->Y (A2=0, B1=0, B2=1), mux2i_2 A0->Y (A1=0, S=0), xnor3_1 A->X (B=0, C=0) at 500 ps input slew and 5 fF load, through clkbuf_8__A__X, a2111oi_1__A1__Y__A2_1_B1_0_C1_0_D1_0, o22ai_4__A1__Y__A2_0_B1_0_B2_1, mux2i_2__A0__Y__A1_0_S_0 and xnor3_1__A__X__B_0_C_0. Both input edges lie within their bounds. The table is the path report's own, and its bound is z x sqrt(2) x s x sigma_MC.

| input edge | OpenSTA mean ps | MC mean ps | OpenSTA sigma ps | MC sigma ps | s | z | bound ps | difference ps | verdict |
|---|---|---|---|---|---|---|---|---|---|
| rise | 666.39 | 672.86 | 19.687 | 22.473 | 0.0549 | 2.241 | 3.912 | -2.786 | pass |
| fall | 1126.31 | 1142.00 | 12.604 | 12.268 | 0.0554 | 2.241 | 2.156 | +0.335 | pass |

### Mapping

`python -m observedsigma.mapping` cannot map the design onto the library for use and exits with 1, giving this reason:

> Yosys: ERROR: ABC failed with status 6 (yosys-abc: /.in/yosys/abc/src/map/scl/sclLibUtil.c:979: abc::Vec_Str_t* abc::Abc_SclProduceGenlibStr(SC_Lib*, float, float, int, int, int*): Assertion `Delay > 0' failed.); observedsigma__tt_025C_1v80__dl+0.4_dw-0.7.lib has no inverter, which abc needs (log build/mapping_for_use/yosys.log)

The mapping fails for want of an inverter, which abc needs and the library for use lacks.

# Fit and prediction of the CI sample

Written at commit 1080b90 from a build made by CI's own commands: `observedsigma fit`, then `observedsigma predict --at dl=0.4,dw=-0.7 --out build/lvf/every_arc` (every arc, as the check judges it; the library for use leaves out the arcs that `signoff/pending` lists) and `observedsigma predict --at dl=1,dw=1 --tables nldm --out build/lvf`, after the DoE (`doe --dl 10% --dw 10% --grid 3x3 --dl-levels 0,1,2 --cells cells/ci.txt --arcs cells/ci_arcs.txt`) and Monte Carlo at 9 nodes (node_+1_+1, node_+1_-1, node_+1_0, node_+2_+1, node_+2_-1, node_+2_0, node_0_+1, node_0_-1, node_0_0; `mc --samples 200 --seed 11 --stat-grid 3x3 --arcs cells/ci_arcs.txt`). Written by `python reports/predict_ci.py`.

## Response surface

The surface is fitted with the terms 1, dl, dw, dl2, dl_dw, dw2 to the nodes node_0_-1, node_0_0, node_0_+1, node_+1_-1, node_+1_0, node_+1_+1, node_+2_-1, node_+2_0, node_+2_+1. 66 of 38556 residuals lie over a quarter of their bound (5 % or 2 ps for tables, 2 % for capacitance). The table gives the residual count of each cell and table, the count over a quarter of the bound, and the worst residual as a share of that quarter.

| cell | table | residuals | over | worst share | node | entry |
|---|---|---|---|---|---|---|
| inv_1 | cell_fall | 1485 | 27 | 1.84 | node_+2_0 | 1500 ps, 1.34 fF |
| inv_1 | cell_rise | 1485 | 0 | 0.57 | node_+2_0 | 1500 ps, 0.5 fF |
| inv_1 | fall_capacitance | 9 | 0 | 0.09 | node_0_0 |  |
| inv_1 | fall_transition | 1485 | 0 | 0.14 | node_0_0 | 202.392 ps, 67.9 fF |
| inv_1 | rise_capacitance | 9 | 0 | 0.08 | node_0_0 |  |
| inv_1 | rise_transition | 1485 | 0 | 0.23 | node_+2_0 | 282.311 ps, 25.4 fF |
| nand2_1 | cell_fall | 2583 | 39 | 1.91 | node_+2_0 | 1500 ps, 0.908 fF |
| nand2_1 | cell_rise | 2583 | 0 | 0.57 | node_+2_0 | 1500 ps, 0.5 fF |
| nand2_1 | fall_capacitance | 18 | 0 | 0.20 | node_+2_0 |  |
| nand2_1 | fall_transition | 2583 | 0 | 0.15 | node_+1_+1 | 53.1329 ps, 1.32 fF |
| nand2_1 | rise_capacitance | 18 | 0 | 0.08 | node_0_0 |  |
| nand2_1 | rise_transition | 2583 | 0 | 0.23 | node_+2_0 | 87.8034 ps, 167 fF |
| xnor3_1 | cell_fall | 5544 | 0 | 0.82 | node_0_0 | 1500 ps, 0.5 fF |
| xnor3_1 | cell_rise | 5544 | 0 | 0.39 | node_0_0 | 1500 ps, 0.5 fF |
| xnor3_1 | fall_capacitance | 27 | 0 | 0.12 | node_+2_0 |  |
| xnor3_1 | fall_transition | 5544 | 0 | 0.57 | node_+1_-1 | 1500 ps, 0.5 fF |
| xnor3_1 | rise_capacitance | 27 | 0 | 0.07 | node_0_0 |  |
| xnor3_1 | rise_transition | 5544 | 0 | 0.23 | node_+2_0 | 1500 ps, 155 fF |

## Sigma at the check point against the centre node

The predicted sigma at dl = 0.4, dw = -0.7 against the centre node's sigma at the same statistical entries, in percent, by cell and table. A library with one sigma everywhere would show zero.

| cell | table | entries | least % | median % | largest % |
|---|---|---|---|---|---|
| inv_1 | cell_fall | 9 | +4.51 | +6.41 | +16.27 |
| inv_1 | cell_rise | 9 | +0.70 | +12.31 | +16.41 |
| inv_1 | fall_transition | 9 | +10.76 | +15.61 | +49.08 |
| inv_1 | rise_transition | 9 | -6.82 | +12.89 | +15.08 |
| nand2_1 | cell_fall | 18 | +4.38 | +10.02 | +16.86 |
| nand2_1 | cell_rise | 18 | +1.08 | +11.65 | +16.38 |
| nand2_1 | fall_transition | 18 | +6.12 | +15.85 | +35.35 |
| nand2_1 | rise_transition | 18 | -12.57 | +12.63 | +31.26 |
| xnor3_1 | cell_fall | 36 | +2.41 | +10.11 | +15.25 |
| xnor3_1 | cell_rise | 36 | -0.05 | +8.57 | +16.32 |
| xnor3_1 | fall_transition | 36 | -9.24 | +15.08 | +16.49 |
| xnor3_1 | rise_transition | 36 | -7.62 | +13.08 | +15.79 |

## Input capacitance at dl = +1, dw = +1

The gate area there is 1.21 times nominal. The table gives the nominal and predicted capacitance in fF and their ratio.

| cell | pin | rise nominal | rise at +1, +1 | ratio | fall nominal | fall at +1, +1 | ratio |
|---|---|---|---|---|---|---|---|
| xnor3_1 | A | 2.0255 | 2.3752 | 1.1726 | 1.8101 | 2.1074 | 1.1642 |
| xnor3_1 | B | 4.6579 | 5.4947 | 1.1796 | 4.5119 | 5.2879 | 1.1720 |
| xnor3_1 | C | 3.1186 | 3.6425 | 1.1680 | 2.8100 | 3.2620 | 1.1608 |
| inv_1 | A | 2.0539 | 2.4151 | 1.1759 | 2.0376 | 2.3915 | 1.1737 |
| nand2_1 | A | 2.0467 | 2.4057 | 1.1754 | 2.0314 | 2.3806 | 1.1719 |
| nand2_1 | B | 2.0190 | 2.3757 | 1.1767 | 1.9368 | 2.2549 | 1.1642 |

## Timed paths at dl = +1, dw = +1

OpenSTA on the NLDM library predicted at dl = +1, dw = +1 against ngspice on the shifted netlists of node_+1_+1 (`python -m observedsigma.paths build/lvf/observedsigma__tt_025C_1v80__dl+1_dw+1.lib --netlist 'build/doe/node_+1_+1/netlists/{cell}.sp'`), limit 10 %:

```
paths: forward: sky130_fd_sc_hd__xnor3_1 A->X (B=0, C=0), sky130_fd_sc_hd__inv_1 A->Y, sky130_fd_sc_hd__nand2_1 A->Y (B=1)
paths: backward: sky130_fd_sc_hd__nand2_1 B->Y (A=1), sky130_fd_sc_hd__inv_1 A->Y, sky130_fd_sc_hd__xnor3_1 C->X (A=1, B=1)
paths: OpenSTA on forward__50ps
paths: OpenSTA on forward__500ps
paths: OpenSTA on backward__50ps
paths: OpenSTA on backward__500ps
paths: ngspice on 4 runs
path          slew ps edge     sta ps  spice ps  error %
forward            50 rise     321.64    317.96    +1.16
forward            50 fall     303.69    303.07    +0.21
forward           500 rise     401.32    401.46    -0.04
forward           500 fall     487.45    491.32    -0.79
backward           50 rise     257.29    253.88    +1.34
backward           50 fall     239.45    237.18    +0.96
backward          500 rise     320.77    309.82    +3.53
backward          500 fall     421.87    410.99    +2.65
paths: every delay lies within 10 % of ngspice
```

The nominal library cut to the same cells (`python reports/predict_ci.py --write-cut build/lvf/nominal_ci.lib`, which copies the cell groups as written), timed on the same shifted netlists, shows what a library that keeps the nominal tables and capacitances would give there:

```
paths: forward: sky130_fd_sc_hd__xnor3_1 A->X (B=0, C=0), sky130_fd_sc_hd__inv_1 A->Y, sky130_fd_sc_hd__nand2_1 A->Y (B=1)
paths: backward: sky130_fd_sc_hd__nand2_1 B->Y (A=1), sky130_fd_sc_hd__inv_1 A->Y, sky130_fd_sc_hd__xnor3_1 C->X (A=1, B=1)
paths: OpenSTA on forward__50ps
paths: OpenSTA on forward__500ps
paths: OpenSTA on backward__50ps
paths: OpenSTA on backward__500ps
paths: ngspice on 4 runs
path          slew ps edge     sta ps  spice ps  error %
forward            50 rise     297.62    317.96    -6.40
forward            50 fall     282.43    303.07    -6.81
forward           500 rise     374.16    401.46    -6.80
forward           500 fall     448.34    491.32    -8.75
backward           50 rise     237.83    253.88    -6.32
backward           50 fall     221.84    237.18    -6.47
backward          500 rise     299.69    309.82    -3.27
backward          500 fall     382.90    410.99    -6.84
paths: every delay lies within 10 % of ngspice
```

## Path sigma at the check point

`python -m observedsigma.paths build/lvf/every_arc/observedsigma__tt_025C_1v80__dl+0.4_dw-0.7.lib --sigma`:

```
paths: forward: sky130_fd_sc_hd__xnor3_1 A->X (B=1, C=0), sky130_fd_sc_hd__inv_1 A->Y, sky130_fd_sc_hd__nand2_1 A->Y (B=1), 500 ps input slew, 5 fF load, sta_pocv_mode normal
paths: input rise: mean delay 320.98 ps, sigma 16.396 ps (stages 16.265, 1.476, 1.447 ps), arrival 370.17 ps at 3 sigma
paths: input fall: mean delay 495.13 ps, sigma 10.225 ps (stages 9.999, 0.741, 2.004 ps), arrival 525.81 ps at 3 sigma
```

## Sample of the predicted library

The cell group of sky130_fd_sc_hd__inv_1 in `observedsigma__tt_025C_1v80__dl+0.4_dw-0.7.lib`, as written: `reports/lvf_sample_inv_1.lib`.

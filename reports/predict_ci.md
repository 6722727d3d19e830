# Fit and prediction of the CI sample

Made at commit 22d0829 from a build made by CI's own commands: `observedsigma fit`, then `observedsigma predict --at dl=0.4,dw=-0.7 --out build/lvf/every_arc` (every arc, as the check judges it; the library for use leaves out the arcs that `signoff/pending` lists) and `observedsigma predict --at dl=1,dw=1 --tables nldm --out build/lvf`, after the DoE (`doe --dl 10% --dw 10% --grid 3x3 --dl-levels 0,1,2 --cells cells/ci.txt`) and Monte Carlo at the four nodes around the check point (`mc --samples 200 --seed 11 --stat-grid 3x3`). Written by `python reports/predict_ci.py`.

## Response surface

The surface is fitted with the terms 1, dl, dw, dl2, dl_dw, dw2 to the nodes node_0_-1, node_0_0, node_0_+1, node_+1_-1, node_+1_0, node_+1_+1, node_+2_-1, node_+2_0, node_+2_+1. 66 of 38556 residuals lie over a quarter of their bound (5 % or 2 ps for tables, 2 % for capacitance). The table gives the residual count of each cell and table, the count over a quarter of the bound, and the worst residual as a share of that quarter.

| cell | table | residuals | over | worst share | node | entry |
|---|---|---|---|---|---|---|
| inv_1 | cell_fall | 1485 | 27 | 1.84 | node_+2_0 | 1500 ps, 1.34 fF |
| inv_1 | cell_rise | 1485 | 0 | 0.57 | node_+2_0 | 1500 ps, 0.5 fF |
| inv_1 | fall_capacitance | 9 | 0 | 0.09 | node_0_0 |  |
| inv_1 | fall_transition | 1485 | 0 | 0.14 | node_0_0 | 202.392 ps, 67.9 fF |
| inv_1 | rise_capacitance | 9 | 0 | 0.08 | node_0_0 |  |
| inv_1 | rise_transition | 1485 | 0 | 0.23 | node_+2_0 | 466.527 ps, 181 fF |
| nand2_1 | cell_fall | 2583 | 39 | 1.91 | node_+2_0 | 1500 ps, 0.908 fF |
| nand2_1 | cell_rise | 2583 | 0 | 0.57 | node_+2_0 | 1500 ps, 0.5 fF |
| nand2_1 | fall_capacitance | 18 | 0 | 0.20 | node_+2_0 |  |
| nand2_1 | fall_transition | 2583 | 0 | 0.15 | node_+1_+1 | 53.1329 ps, 1.32 fF |
| nand2_1 | rise_capacitance | 18 | 0 | 0.08 | node_0_0 |  |
| nand2_1 | rise_transition | 2583 | 0 | 0.23 | node_+2_0 | 87.8034 ps, 6.3 fF |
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
| inv_1 | cell_fall | 9 | +4.32 | +6.03 | +16.05 |
| inv_1 | cell_rise | 9 | +0.41 | +12.16 | +16.23 |
| inv_1 | fall_transition | 9 | +11.55 | +15.42 | +58.95 |
| inv_1 | rise_transition | 9 | -7.78 | +12.67 | +14.98 |
| nand2_1 | cell_fall | 18 | +4.23 | +9.85 | +16.56 |
| nand2_1 | cell_rise | 18 | +0.85 | +11.47 | +16.22 |
| nand2_1 | fall_transition | 18 | +6.38 | +15.48 | +40.55 |
| nand2_1 | rise_transition | 18 | -14.19 | +12.44 | +30.25 |
| xnor3_1 | cell_fall | 108 | +2.11 | +9.76 | +15.16 |
| xnor3_1 | cell_rise | 108 | -0.17 | +9.85 | +16.21 |
| xnor3_1 | fall_transition | 108 | -9.64 | +14.74 | +42.57 |
| xnor3_1 | rise_transition | 108 | -9.12 | +12.88 | +15.52 |

## Input capacitance at dl = +1, dw = +1

The gate area there is 1.21 times nominal. The table gives the nominal and predicted capacitance in fF and their ratio.

| cell | pin | rise nominal | rise at +1, +1 | ratio | fall nominal | fall at +1, +1 | ratio |
|---|---|---|---|---|---|---|---|
| xnor3_1 | A | 2.0255 | 2.3751 | 1.1726 | 1.8102 | 2.1075 | 1.1642 |
| xnor3_1 | B | 4.6580 | 5.4948 | 1.1796 | 4.5122 | 5.2883 | 1.1720 |
| xnor3_1 | C | 3.1186 | 3.6426 | 1.1680 | 2.8102 | 3.2622 | 1.1608 |
| inv_1 | A | 2.0539 | 2.4151 | 1.1759 | 2.0377 | 2.3916 | 1.1737 |
| nand2_1 | A | 2.0467 | 2.4057 | 1.1754 | 2.0314 | 2.3807 | 1.1719 |
| nand2_1 | B | 2.0190 | 2.3757 | 1.1767 | 1.9369 | 2.2550 | 1.1642 |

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
forward            50 rise     321.65    317.96    +1.16
forward            50 fall     303.69    303.07    +0.21
forward           500 rise     401.33    401.46    -0.03
forward           500 fall     487.46    491.32    -0.79
backward           50 rise     257.30    253.88    +1.35
backward           50 fall     239.43    237.18    +0.95
backward          500 rise     320.77    309.82    +3.54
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
forward            50 rise     297.63    317.96    -6.39
forward            50 fall     282.43    303.07    -6.81
forward           500 rise     374.18    401.46    -6.80
forward           500 fall     448.35    491.32    -8.75
backward           50 rise     237.83    253.88    -6.32
backward           50 fall     221.83    237.18    -6.47
backward          500 rise     299.69    309.82    -3.27
backward          500 fall     382.89    410.99    -6.84
paths: every delay lies within 10 % of ngspice
```

## Path sigma at the check point

`python -m observedsigma.paths build/lvf/every_arc/observedsigma__tt_025C_1v80__dl+0.4_dw-0.7.lib --sigma`:

```
paths: forward: sky130_fd_sc_hd__xnor3_1 A->X (B=0, C=0), sky130_fd_sc_hd__inv_1 A->Y, sky130_fd_sc_hd__nand2_1 A->Y (B=1), 500 ps input slew, 5 fF load, sta_pocv_mode normal
paths: input rise: mean delay 391.71 ps, sigma 18.261 ps (stages 18.103, 0.923, 2.212 ps), arrival 446.49 ps at 3 sigma
paths: input fall: mean delay 471.05 ps, sigma 9.005 ps (stages 8.755, 1.523, 1.458 ps), arrival 498.06 ps at 3 sigma
```

## Sample of the predicted library

The cell group of sky130_fd_sc_hd__inv_1 in `observedsigma__tt_025C_1v80__dl+0.4_dw-0.7.lib`, as written: `reports/lvf_sample_inv_1.lib`.

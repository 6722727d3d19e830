# Check at dl+0.4_dw-0.7

Made at commit aa4f2e8 by `observedsigma check --at dl=0.4,dw=-0.7 --samples 200 --seed 1000001 --leave-out signoff/pending` on the library `observedsigma__tt_025C_1v80__dl+0.4_dw-0.7.lib`, for xnor3_1, inv_1, nand2_1, with 55602 transients run by this command (1482.6 core-s; runs found finished in `build/check` are reused and count zero). The prediction takes sigma at the point from the nodes node_0_-1 (weight 0.286), node_0_0 (weight 0.245), node_0_+1 (weight -0.050), node_+1_-1 (weight 0.381), node_+1_0 (weight 0.326), node_+1_+1 (weight -0.067), node_+2_-1 (weight -0.071), node_+2_0 (weight -0.061), node_+2_+1 (weight 0.013), which the fit used, and the check's own runs are new.

The sigma gate judged 7 arcs and left out 0; the mean gate judged 7 arcs and left out 0; the change gate judged 6 arcs and left out 1. Among the judged arcs, every entry lies within its bound.

## Delay, transition and capacitance against direct runs

Every entry of every arc was simulated at the point without mismatch, on netlists shifted to the point (`build/check/netlists/`). The bound is 5 % or 2 ps, and 2 % for input capacitance. The table gives the worst entry of each cell and table, as an error and as a share of its bound.

| cell | table | entries | misses | worst error | share of bound | entry |
|---|---|---|---|---|---|---|
| inv_1 | cell_fall | 165 | 0 | +1.68 % | 0.19 | inv_1__A__Y at 1500 ps, 1.34 fF |
| inv_1 | cell_rise | 165 | 0 | +0.34 % | 0.07 | inv_1__A__Y at 10 ps, 181 fF |
| inv_1 | fall_capacitance | 1 | 0 | -0.00 % | 0.00 | A |
| inv_1 | fall_transition | 165 | 0 | +0.13 % | 0.03 | inv_1__A__Y at 466.527 ps, 125 fF |
| inv_1 | rise_capacitance | 1 | 0 | -0.00 % | 0.00 | A |
| inv_1 | rise_transition | 165 | 0 | +0.30 % | 0.06 | inv_1__A__Y at 53.1329 ps, 3.57 fF |
| nand2_1 | cell_fall | 287 | 0 | +1.55 % | 0.22 | nand2_1__A__Y__B_1 at 1500 ps, 0.5 fF |
| nand2_1 | cell_rise | 287 | 0 | +0.34 % | 0.07 | nand2_1__A__Y__B_1 at 10 ps, 167 fF |
| nand2_1 | fall_capacitance | 2 | 0 | -0.03 % | 0.02 | B |
| nand2_1 | fall_transition | 287 | 0 | +0.16 % | 0.03 | nand2_1__A__Y__B_1 at 53.1329 ps, 6.3 fF |
| nand2_1 | rise_capacitance | 2 | 0 | -0.00 % | 0.00 | B |
| nand2_1 | rise_transition | 287 | 0 | +0.35 % | 0.07 | nand2_1__B__Y__A_1 at 53.1329 ps, 2.39 fF |
| xnor3_1 | cell_fall | 616 | 0 | +0.73 % | 0.15 | xnor3_1__C__X__A_0_B_0 at 1500 ps, 0.5 fF |
| xnor3_1 | cell_rise | 616 | 0 | +0.36 % | 0.07 | xnor3_1__C__X__A_0_B_1 at 1500 ps, 0.5 fF |
| xnor3_1 | fall_capacitance | 3 | 0 | -0.04 % | 0.02 | B |
| xnor3_1 | fall_transition | 616 | 0 | -0.41 % | 0.08 | xnor3_1__A__X__B_1_C_0 at 1500 ps, 0.5 fF |
| xnor3_1 | rise_capacitance | 3 | 0 | +0.01 % | 0.00 | A |
| xnor3_1 | rise_transition | 616 | 0 | +0.26 % | 0.05 | xnor3_1__B__X__A_0_C_0 at 1500 ps, 59.5 fF |

## Sigma and mean against independent Monte Carlo

200 samples from seed 1000001, far from the nodes' seeds (11 to 210), at every entry of the statistical grid and at one entry between its indices at slow slew and light load on each arc.

The figure of an entry is z x sqrt(2) x s x sigma. Sigma is the entry's sigma from this run, and s is the relative standard error of a 200-sample sigma from the entry's own excess kurtosis k, s = sqrt(2/(n - 1) + k/n) / 2, which is 1/sqrt(2(n - 1)) = 0.0501 for a normal delay. The predicted and the direct sigma are both 200-sample estimates, so their difference has a standard error of sqrt(2) x s x sigma, and the two-sided confidence interval at family-wise level 95 % over all M = 812 entries of this run's statistical gates (sigma, mean and sigma change) takes z = Phi^-1(1 - 0.025/M) = 4.007. The mean of an entry must lie within 5 % or 2 ps of the predicted table plus z x sigma/sqrt(n), the noise of the mean.

For each class (cell, table kind and output edge) the table gives m, z, s at the class's widest entry and the class's one absolute figure z x sqrt(2) x s as a share of sigma.

| cell | kind | edge | m | z | s | figure | sigma misses | mean misses |
|---|---|---|---|---|---|---|---|---|
| inv_1 | delay | fall | 10 | 4.007 | 0.0492 | 27.9 % | 0 | 0 |
| inv_1 | delay | rise | 10 | 4.007 | 0.0487 | 27.6 % | 0 | 0 |
| inv_1 | transition | fall | 10 | 4.007 | 0.0569 | 32.2 % | 0 | 0 |
| inv_1 | transition | rise | 10 | 4.007 | 0.0493 | 27.9 % | 0 | 0 |
| nand2_1 | delay | fall | 20 | 4.007 | 0.0523 | 29.7 % | 0 | 0 |
| nand2_1 | delay | rise | 20 | 4.007 | 0.0542 | 30.7 % | 0 | 0 |
| nand2_1 | transition | fall | 20 | 4.007 | 0.0546 | 31.0 % | 0 | 0 |
| nand2_1 | transition | rise | 20 | 4.007 | 0.0537 | 30.4 % | 0 | 0 |
| xnor3_1 | delay | fall | 40 | 4.007 | 0.0600 | 34.0 % | 0 | 0 |
| xnor3_1 | delay | rise | 40 | 4.007 | 0.0702 | 39.8 % | 0 | 0 |
| xnor3_1 | transition | fall | 40 | 4.007 | 0.0678 | 38.4 % | 0 | 0 |
| xnor3_1 | transition | rise | 40 | 4.007 | 0.0559 | 31.7 % | 0 | 0 |

The worst sigma entry is xnor3_1__A__X__B_1_C_0 fall_transition at 282.311 ps, 3.38 fF: predicted 1.763 ps against 1.367 ps, 0.92 of its figure. The worst mean entry is xnor3_1__A__X__B_1_C_0 fall_transition at 1500 ps, 0.5 fF: 72.72 ps against 75.76 ps, 0.53 of its bound.

![predicted against direct sigma](check_dl+0.4_dw-0.7_sigma.png)

## Change of sigma from the centre node

A second run at the point uses the nodes' seeds, so sample k draws the same standard normals at every node and at the point. The predicted change from the centre node must match the measured paired change within z times the standard error of the paired difference sigma(point) - sigma(centre), which comes from each sample's share in both sigmas. The worst entry is inv_1__A__Y fall_transition at 282.311 ps, 0.5 fF: predicted +0.051 ps against +0.058 ps measured, 0.61 of its bound of 0.012 ps. Across the 216 gated entries the median paired standard error is 0.54 % of sigma and the median measured change is 11.98 % of the centre node's sigma.

## Left out

These arcs are left out of the written library with the default arc of their pin and sense, because their sigma model missed a gate at this point; each stands on `signoff/pending` by name and gate with its measured error. The gate named does not judge the arc, the other gates do, and this run measured:

| arc | gate | entries | misses | worst share of bound |
|---|---|---|---|---|
| xnor3_1__A__X__B_1_C_0 | change | 36 | 1 | 1.07 |

## Fixed-sigma error

The error made where the centre node's sigma is used at every node, as a share of that node's sigma, reported and not gated.

| node | entries | median % | largest % | largest at |
|---|---|---|---|---|
| node_+1_+1 | 252 | 14.87 | 82.40 | xnor3_1__B__X__A_0_C_1 rise_transition |
| node_+1_-1 | 252 | 14.92 | 46.82 | inv_1__A__Y fall_transition |
| node_+1_0 | 252 | 6.84 | 57.58 | nand2_1__A__Y__B_1 rise_transition |
| node_+2_+1 | 252 | 18.85 | 175.80 | xnor3_1__B__X__A_0_C_1 rise_transition |
| node_+2_-1 | 252 | 10.87 | 90.91 | xnor3_1__B__X__A_0_C_1 rise_transition |
| node_+2_0 | 252 | 11.00 | 125.51 | xnor3_1__B__X__A_0_C_1 rise_transition |
| node_0_+1 | 252 | 14.55 | 54.09 | inv_1__A__Y fall_transition |
| node_0_-1 | 252 | 13.30 | 35.90 | inv_1__A__Y fall_transition |
| node_0_0 | 252 | 0.00 | 0.00 | xnor3_1__A__X__B_1_C_0 cell_fall |

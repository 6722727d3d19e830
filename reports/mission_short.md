# The specification's commands as typed, short

This is the short run of the specification's commands on `cells/core.txt` at 20 samples. They ran on every core of an eight-core machine, in a build folder outside the work tree. Nominal, the DoE, the four nodes, the fit and the first part of `predict` ran at commit 0cff8ca. `predict` was stopped by the end of a working session, went on from its kept decks at commit 57e7b4b with the same command, and `check` ran at 57e7b4b. The figures below come from the run's logs and its stage summaries. Each time is wall time, and each core-s figure is the user and system time of the step.

| command | transients | s | core-s |
|---|---:|---:|---:|
| `observedsigma nominal --cells cells/core.txt --lib tt_025C_1v80` | about 18,000 | 45 | 335 |
| `observedsigma doe --dl 10% --dw 10% --grid 3x3` | 77,008 at 8 nodes | 200 | 1,548 |
| `observedsigma mc --node dl=0,dw=-1 --samples 20 --seed 11` | 23,814 | 67 | 501 |
| `observedsigma mc --node dl=0,dw=0 --samples 20 --seed 11` | 23,814 | 63 | 488 |
| `observedsigma mc --node dl=+1,dw=-1 --samples 20 --seed 11` | 17,010 | 37 | 277 |
| `observedsigma mc --node dl=+1,dw=0 --samples 20 --seed 11` | 23,814 | 62 | 475 |
| `observedsigma fit` | | 3 | 5 |
| `observedsigma predict --at dl=0.4,dw=-0.7 --out build/lvf/`, the linear sums at the four nodes | 4 x 32,256 | about 400 | 3,143 |
| the same `predict`, the point's linear sums on every entry | 315,864 | about 4,800 | about 31,000 |
| `observedsigma check --at dl=0.4,dw=-0.7 --samples 20` | 43,856 | 81 | 601 |

The DoE logged "the kit refuses dl = -1 for every cell, so the dl levels are 0, 1, 2". It then refused node_+1_-1 for fa_1 alone, because its 0.42/0.15 um pfet_01v8_hvt carries 49.6527 uA there against 49.4079 uA at node_0_-1, and it refused node_+2_-1 for fa_1 as that node's outward neighbour. The other seven cells ran at all nine nodes. `mc` at node_+1_-1 named fa_1 and ran no sample of it, which is why that node took fewer transients. `fit` fitted fa_1 on its seven nodes and the other cells on nine. `predict` and `check` both named fa_1 and left it out at the check point, because node_+1_-1 does not serve it. `mc` still runs fa_1 at node_0_-1, which serves it at points on the line dl = 0.

## The point's linear sums

The point's sums on every entry are 216 decks. The 64 decks of o22ai_4 hold 2,718 moved runs each and took about 450 core-s each on one core, about 0.17 core-s a moved run, so they alone cost about 29,000 core-s. The other 152 decks took about 2,000 core-s, near 0.014 core-s a moved run. The core-s of this row is estimated from the finishing times of the kept decks, because the step ran in two sessions and shared the cores with CI runs in the first. The second session's part, 163 decks, measured 961 s and 7,124 core-s. That form of `predict` is the default (`--sums point`), and on the mission's cells it is the costliest step of the run. The sums keep a charge tolerance of 1e-17 C, ten times tighter than the Monte Carlo decks, and o22ai_4 drives the largest loads of the set, which is the likely cause of its cost. This was not measured.

## The check

The direct runs at the point miss nothing: every delay, transition and capacitance of the seven served cells lies within 5 % or 2 ps (2 % for capacitance) of the predicted table, and the worst entry lies at 0.22 of its bound (nand2_1 cell_fall at 1.5 ns, 0.5 fF). The mean gate misses nothing either.

The statistical gates compare M = 5,220 entries, so z = 4.426. The sigma gate misses 6 entries and the change gate 2, so `check` exits with status 1 and names them.

| gate | arc | table | slew, load | predicted | measured | bound |
|---|---|---|---|---:|---:|---:|
| sigma | a2111oi_1 A1 to Y, A2 = 1 | rise_transition | 651 ps, 1.98 fF | 1.653 ps | 0.889 ps | 0.757 ps |
| sigma | a2111oi_1 A1 to Y, A2 = 1 | rise_transition | 1.5 ns, 3.95 fF | 2.391 ps | 1.267 ps | 1.12 ps |
| sigma | a2111oi_1 B1 to Y, A1 = A2 = 0 | rise_transition | 10 ps, 0.5 fF | 1.101 ps | 0.573 ps | 0.485 ps |
| sigma | a2111oi_1 C1 to Y, A1 = A2 = 0 | rise_transition | 10 ps, 0.5 fF | 1.102 ps | 0.570 ps | 0.484 ps |
| sigma | a2111oi_1 C1 to Y, A1 = A2 = 0 | rise_transition | 651 ps, 1.98 fF | 0.882 ps | 0.478 ps | 0.387 ps |
| sigma | a2111oi_1 D1 to Y, A1 = A2 = 0 | rise_transition | 10 ps, 0.5 fF | 1.127 ps | 0.581 ps | 0.496 ps |
| change | mux2i_2 A0 to Y, A1 = 0, S = 0 | rise_transition | 202 ps, 0.5 fF | +0.059 ps | +0.003 ps | 0.042 ps |
| change | mux2i_2 A1 to Y, A0 = 1, S = 1 | rise_transition | 202 ps, 0.5 fF | +0.001 ps | +0.040 ps | 0.028 ps |

The six sigma misses are one event. All are rise transitions of a2111oi_1, whose output rises through its series pfet stack, so the six entries share the same devices. Against the paired run, which draws the nodes' samples at the point, the prediction holds to 0.1 % (C1 to Y at 10 ps, 0.5 fF: 1.102 ps predicted against 1.103 ps paired). The independent run's 20 samples came out narrow, 0.570 ps, with no outlier in either draw. Two 20-sample sigmas of one normal delay differ by this ratio (1.93) with probability 0.006. The gate's figure takes the entry's sigma and excess kurtosis from the independent run alone (k = -0.63 here, so s = 0.136 against 0.162 for a normal delay), and both come out small in a narrow draw. At 20 samples the figure is therefore narrower than the noise it stands for. At the specification's 200 samples s is 0.05, and the acceptance run judges these entries there.

## Size of the 200-sample run

The size below is counts times the costs above.

| part | transients | core-s |
|---|---:|---:|
| Monte Carlo at the four nodes, 200 samples and a reference, so the 20-sample count times 201/21 | 846,612 | about 17,400 at 0.0205 core-s a transient |
| the check: direct runs as above, the independent run times 200/20 and the paired run times 201/21 | about 360,000 | about 4,900 at this check's 0.0135 core-s a transient |
| nominal, the DoE and the fit, which do not depend on the sample count | about 95,000 | 1,890 |
| the nodes' linear sums | 129,024 | 3,143 |
| the point's linear sums on every entry | 315,864 | about 31,000 |

The 200-sample run is therefore about 1.75 million transients and 58,000 core-s, 16 core-hours, or about 2 hours on eight cores. The linear sums and the DoE do not depend on the sample count, and a build keeps every finished deck under its manifest, so the 200-sample run in this build reruns only the Monte Carlo at the nodes and the check, about 22,300 core-s (47 minutes on eight cores).

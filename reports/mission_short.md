# The specification's commands as typed, short

This is the short run of the specification's commands on `cells/core.txt` at 20 samples. They ran at commit 0cff8ca, on every core of an eight-core machine, in a build folder outside the work tree. The figures below come from that run's log and its stage summaries. Each time is wall time, and each core-s figure is the user and system time of the step.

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
| the same `predict`, the point's linear sums on every entry | 315,864 | not finished | |
| `observedsigma check --at dl=0.4,dw=-0.7 --samples 20` | | not run | |

The DoE logged "the kit refuses dl = -1 for every cell, so the dl levels are 0, 1, 2". It then refused node_+1_-1 for fa_1 alone, because its 0.42/0.15 um pfet_01v8_hvt carries 49.6527 uA there against 49.4079 uA at node_0_-1, and it refused node_+2_-1 for fa_1 as that node's outward neighbour. The other seven cells ran at all nine nodes. `mc` at node_+1_-1 named fa_1 and ran no sample of it, which is why that node took fewer transients. `fit` fitted fa_1 on its seven nodes and the other cells on nine. `predict` left fa_1 out at the check point, because node_+1_-1 does not serve it, and ran the linear sums of the other seven cells.

The point's linear sums on every entry had not finished when this report was written. 24 of their 216 decks had finished in about 25 minutes, all of them o22ai_4's, at about 0.18 core-s a moved run of 2,718 transients a deck. That form of `predict` is the default (`--sums point`), and on the mission's cells it is the costliest step of the run. Each finished deck's result is kept under the run's manifest digest, so the same command goes on from where it stopped.

## Size of the 200-sample run

The size below is counts times the costs above.

- **Monte Carlo at the four nodes.** 200 samples and a reference scale a node's 20-sample count by 201/21: 227,934 transients at each of three nodes and 162,810 at node_+1_-1, so 846,612 in all. At this run's 0.0205 core-s a transient, that is about 17,400 core-s.
- **The check's two Monte Carlo runs,** on the seven cells served at the point: 162,810 paired and about 180,900 independent transients (nine statistical entries and one between them, each arc). That is about 7,000 core-s at the same cost.
- **Fixed parts,** which do not depend on the sample count: the DoE (1,548 core-s), the nodes' linear sums (3,143 core-s) and the point's linear sums on every entry. The last is not measured. At CI's 0.0265 core-s a moved run it would take 8,400 core-s, but the finished o22ai_4 decks ran at about 0.18 core-s a moved run, so it will take more.

The 200-sample run is therefore about 1.7 million transients and at least 29,000 core-s (8 core-hours) before the point's sums on every entry, which will set its length.

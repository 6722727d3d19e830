# Path sigma against a transistor-level Monte Carlo

Made by `python -m observedsigma.paths build/lvf/for_use/observedsigma__tt_025C_1v80__dl+0.5_dw+0.lib --sigma --monte-carlo --netlist 'build/check/netlists/{cell}.sp' --leave-out signoff/pending --work build/paths_mc_for_use --report build/reports/path_sigma_for_use.md` on the library `observedsigma__tt_025C_1v80__dl+0.5_dw+0.lib`.

The chain forward runs inv_1 A->Y, inv_1 A->Y, inv_1 A->Y at 500 ps input slew and 5 fF load. OpenSTA gives its sigma in sta_pocv_mode normal, the root sum of squares of the stage sigmas. ngspice runs the same chain on the shifted netlists `build/check/netlists/{cell}.sp`, 200 samples with seeds 2000001 to 2000200 and a reference run without mismatch, which every sample differs from; 402 transients, 12.5 s, 48.1 core-s.

| input edge | OpenSTA mean ps | MC mean ps | OpenSTA sigma ps | MC sigma ps | s | z | bound ps | difference ps | verdict |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|
| rise | 60.12 | 59.80 | 1.850 | 1.910 | 0.0500 | 2.241 | 0.303 | -0.060 | pass |
| fall | 55.41 | 55.62 | 1.620 | 1.700 | 0.0520 | 2.241 | 0.280 | -0.080 | pass |

The bound is z x sqrt(2) x s x sigma_MC, with s the relative standard error of the Monte Carlo sigma from its kurtosis and z for the 2 input edges compared.

Every input edge lies within its bound. It gated: a miss at either input edge fails the command.

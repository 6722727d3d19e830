The run went on in the build of the short run at 20 samples (`reports/mission_short.md`), which the mission's work tree reaches through its link `build`, so the stages that do not depend on the sample count were reused under their own manifests. Those are the nominal run (about 18,000 transients and 335 core-s at 0cff8ca), the DoE, which this build ran again at 2f2c148 because the DoE's own code had changed (77,008 transients and 1,270 core-s), the nodes' linear sums (129,024 transients and 3,143 core-s) and the point's linear sums on every entry (315,864 transients and about 31,000 core-s, estimated from the finishing times of the kept decks). With them the whole run is about 1.74 million transients and 54,000 core-s (15 core-hours), against the 1.75 million transients and 58,000 core-s that the short run sized it at. The Monte Carlo, the check, the library for use and the path sigma ran at 0718363 and e51faa2, whose number-making modules are the same.

The short run's `build/mc` was removed first, because a build fixes its sample count with its first Monte Carlo run. Earlier attempts at the Monte Carlo were stopped and their runs discarded, at about 8,000 core-s in all. One of them ran node_0_-1 at 2f2c148 and lost it for every cell to one failed run of fa_1, which is why `mc` now refuses a node for the cell of a failed run alone. That run had ended before its output crossed, and since 070ddaf `mc` runs such a deck again out to its whole window (design review finding 40). The others were stopped part way, and two of them ran at once in the same build for a few minutes, so none of their runs was kept.

Planned stages
==============

After the nominal library, observedsigma moves the cells through process
space in five more stages. A grid of global length and width shifts is
characterised without mismatch, the kit's mismatch is sampled at the grid
nodes, a response surface and node statistics are fitted, a library with
LVF sigma is written at any point inside the grid, and a direct Monte Carlo
run at a point that the fit never saw checks it. This follows the
hierarchical method of *FinFET Centric Variability-Aware Compact Model
Extraction and Generation Technology Supporting DTCO* (Sections III and
IV).

``doe``, ``mc``, ``fit``, ``predict`` and ``check`` are built, and the
README describes them. CI runs ``check`` on its sample, where every arc
misses some statistical gate, and each such arc stands on
``signoff/pending`` by name and gate with its measured misses. The command lines below are those that the
stages will take. Each stage reads what the one before it left in
``build/`` and refuses to start when an input is missing or was made for
other cells, another grid or another corner, naming the file. The CI time
of each stage is measured when it is built, and until then it stands on
``signoff/pending`` as ``mission:budget``.

The cases and findings named below are those of the *Design review* page.

.. list-table::
   :header-rows: 1
   :widths: 42 22 36

   * - Command
     - Reads
     - Writes
   * - ``observedsigma doe --dl 10% --dw 10% --grid 3x3``
     - nominal arcs and grids
     - ``build/doe/node_<l>_<w>/``
   * - ``observedsigma mc --node dl=+1,dw=-1 --samples 200 --seed 11``
     - arcs, statistical grid
     - ``build/mc/node_<l>_<w>/``
   * - ``observedsigma fit``
     - DoE tables, node samples
     - ``build/fit/surface.csv``, ``build/fit/node_stats.csv``
   * - ``observedsigma predict --at dl=0.4,dw=-0.7 --out build/lvf/``
     - fit
     - Liberty with LVF groups
   * - ``observedsigma check --at dl=0.4,dw=-0.7 --samples 200``
     - prediction, direct runs
     - ``build/check/``, ``reports/check_<point>.md``

doe
---

``doe`` is built. It keeps these rules, each held by a test named in the
*Design review* page:

- Before any cell runs, every drawn size that the cells use is swept over
  the grid, and a node where a current is not finite or moves the wrong
  way is refused and listed with its figures (finding 1).
- Every size-dependent expression of a device wrapper follows the shifted
  size, and a shifted device matches a device drawn at the shifted size
  for both kinds and both axes, within one bin and across bin edges
  (finding 3).
- Each node keeps a manifest and is reused only when every field matches,
  so ``doe --dl 20%`` after ``--dl 10%`` runs again (finding 7).
- Input capacitance is measured at every node, in the same way as in the
  nominal stage (case 1). Its fit, prediction and comparison come with
  ``fit``, ``predict`` and ``check`` and stand on ``signoff/pending`` as
  ``review2:pin-capacitance``.

mc
--

``mc`` is built. It keeps these rules, each held by a test or report
named in the *Design review* page:

- Each run also runs every deck without mismatch, and a sample equal to
  that reference is refused, naming it (finding 6).
- The first run of a build fixes the seed and the sample count, and two
  nodes under one seed draw the same standard normals (finding 21).
- The node statistics hold the mean, sigma and its standard error, the
  skewness and its standard error and the rise/fall correlation, and a
  2,000-sample study gives skewness and correlation at one entry
  (finding 8).
- A 3 x 3 run at the centre node reports the miss of the 2 x 2 spread
  (finding 23), and a step study holds the coarser Monte Carlo step to
  sigma within 2 % (finding 24).

fit
---

``fit`` is built. It fits a polynomial in (dl, dw) by least squares to
every table entry and input capacitance across the DoE nodes, the full
quadratic where each axis has three levels, and gathers the statistics of
every Monte Carlo node. It keeps these rules:

- A term that fewer levels cannot support is dropped and named
  (``tests/test_interpolate.py``).
- A residual over a quarter of the arc bound is written out by name, in
  ``build/fit/residuals_over.csv`` and the log.
- A DoE node that is missing or lacks an entry stops the stage naming it,
  and a refused node is named and left out.
- A Monte Carlo node whose samples are incomplete, or whose seed, count,
  entries or indices differ, is refused, naming it (finding 21).
- Skewness, mean shift and rise/fall correlation stay in
  ``build/fit/node_stats.csv`` with their standard errors and do not go
  into Liberty (finding 8).

predict
-------

``predict`` is built. It evaluates the response surface at the point for
every entry of the nominal grid, carries the node statistics to the
point, as in the generation step of the paper (Section IV), by the
point's own linear threshold sensitivity sum times the bilinear ratio of
sigma to that sum at the nodes that enclose it, and spreads sigma
bilinearly in slew and load to the full table. It keeps these rules:

- Sigma itself is interpolated, and its ratio to the delay is not
  (case 2).
- Each interpolation is tested against hand values off the grid in both
  axes and in the last interval, with all corners different, and the
  planted fault that flips the ΔL axis fails that test (finding 10).
- Input capacitance is predicted at the point. CI times a path on the
  library predicted at dl = +1, dw = +1 against ngspice on that node's
  shifted netlists (case 1).
- Every library written is read back by OpenSTA, and CI maps the adder
  onto both predicted libraries (finding 12).

check
-----

``check`` is built. It runs direct simulations at a point that the fit
never saw and compares them with the predicted library, and writes
``reports/check_<point>.md``. It uses its own default seed, far from any
node seed, for its independent run, and the nodes' seed for its paired
run.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Comparison
     - Bound
   * - delay, slew and input capacitance at every entry of every arc,
       against runs without mismatch
     - 5 % or 2 ps, capacitance 2 %
   * - Monte Carlo mean against the predicted table
     - 5 % or 2 ps plus z x sigma/sqrt(n)
   * - sigma at the statistical grid and one point between it, against
       independent Monte Carlo
     - z x sqrt(2) x s x sigma for each entry
   * - change of sigma from the centre node, against a run with the
       nodes' seeds
     - z times the standard error of the paired difference

z is Φ\ :sup:`-1`\ (1 - 0.025/M) over all M entries that one run
compares in its statistical gates, and s comes from each entry's own
kurtosis. On CI's sample the direct runs and the mean meet their bounds,
while sigma between the statistical indices and the sigma change at slow
slew miss (see *Design review*), so CI runs the direct part alone
(``check --direct``) and the rest stands on ``signoff/pending``.

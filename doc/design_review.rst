Design review
=============

observedsigma applies the hierarchical method of *FinFET Centric
Variability-Aware Compact Model Extraction and Generation Technology
Supporting DTCO* (Sections III and IV) to the timing of sky130_fd_sc_hd
cells. The architecture was put through a design review before the first
stage was built. The design review gave twelve findings, each with a case
that fails, and the architecture was changed for every one of them.

The table lists each finding with the change in the architecture and the
test or run that holds the build to it. Every stage is built. A finding
whose test or run is not met yet stands on ``signoff/pending`` under the
key given in the last column, and CI prints that list on every run. The
review of the first landing, further down, added findings 13 to 24, and
the later reviews findings 25 to 46.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 3 14 26 6 24 27

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
   * - 1
     - Negative length shifts break pfet_01v8_hvt.
     - A 1.0 um pfet_01v8_hvt at full bias carries 134.1 uA unshifted,
       134.7 uA at -2 % length, 110.5 uA at -10 % and 84.5 uA at -12 %,
       and ngspice fails at -15 %. Every dl = -1 node of ``doe --dl 10%``
       is wrong or stops.
     - High
     - ``doe`` first sweeps every drawn size over the requested shifts and
       refuses a node where a current is not finite or moves the wrong
       way. Refused nodes are listed with their figures. ``--dl-levels
       0,1,2`` places the length levels on the long side.
     - Built with ``doe``. ``tests/test_doe.py::test_direction_just_inside_and_past``
       puts a node's current one part in 10\ :sup:`9` on either side of its
       inward neighbour's on each axis and both ways,
       ``::test_failed_or_not_finite_nodes_are_refused_and_so_are_those_beyond``
       covers failed runs, and ``::test_kit_sweep_refuses_the_short_pfet``
       runs the kit's pfet_01v8_hvt and refuses dl = -1 at 110.5 uA against
       133.7 uA. ``reports/doe_10pct.md`` gives the sweep of ``doe --dl 10%
       --dw 10% --grid 3x3`` on the eight cells. That run also refused
       dl = +1, dw = -1, where a 0.42 um pfet below the kit's smallest
       width carries more current at the longer length. Stands on
       ``signoff/pending`` as ``doe:refused-nodes``.
   * - 2
     - The nfet mismatch is not plain Pelgrom.
     - The nfet_01v8 wrapper scales its mismatch by a size factor of 3.0 at
       0.65/0.15 um and 4.15 at 0.42/0.15 um, which gives a sigma(Vt) of
       32 and 55 mV where the matching constant over root area gives 10.8
       and 13.4 mV. A hand sum built from the constants is 3 to 4 times
       low on fall arcs. Binding only the area to the shifted size
       understates how sigma moves across the grid.
     - High
     - Every size-dependent expression of the wrapper follows the shifted
       size. The hand sum evaluates each wrapper's own expression.
     - Built with ``mc``. ``reports/mc_sensitivity.md`` compares the
       200-sample sigma of xnor3_1 at one entry with a linear sum over its
       22 devices, each threshold sigma from its wrapper's own expression
       and each sensitivity from the shifted wrapper's ``dvth``; the four
       tables agree within 1.2 % against a bound of 20 %.
       ``tests/test_mc.py::test_two_nodes_draw_the_same_standard_normals``
       divides each device's threshold offset by that expression at two
       nodes and requires the same normal within 10\ :sup:`-6`, which
       holds the expression's size dependence, and
       ``::test_threshold_sigma_of_the_finding`` gives 32 and 55 mV.
   * - 3
     - Shifted and drawn devices differ on a correct build.
     - With drain squares and sheet resistance left at the drawn width, a
       +10 % XW shift of a 0.42 um nfet is 2.3 % low in the linear
       region. With the pfet threshold terms left at the drawn length, a
       +10 % XL shift differs from a drawn 0.165 um device by 3.5 % near
       threshold. A slip from um to metres in XL does not show at zero
       shift.
     - Medium
     - As for finding 2. The probe that matched drawn devices to seven
       digits "across a width bin edge" shifted a 1.0 um device to 0.9 um,
       and ngspice gives a drawn 1.0 um device the card below 1 um, so it
       never crossed an edge. A true crossing (1.0 um at +10 % width, or
       0.15 um at +30 % length) missed the drawn device by up to 9.6 %
       near threshold when the drawn card was kept, because the kit's bins
       kink at their edges. The device therefore takes the card of the
       shifted size, and the smallest card only below the kit's smallest
       size.
     - Built with ``doe``. ``tests/test_shift.py::test_shift_matches_drawn``
       holds drain currents at three biases within 10\ :sup:`-6` for both
       kinds and both axes, within one bin and across the width edge at
       1 um and the length edge at 0.18 um, and
       ``::test_o22ai_4_shifted_netlist_against_wider_drawn`` holds the
       o22ai_4 delay and transition at dw = +10 % within 0.1 % of the kit
       netlist drawn 10 % wider. ``::test_zero_shift_matches_kit_lib_tt``
       holds the zero shift, and the planted fault
       ``tests/faults/dw_nfet_only.patch`` must fail the o22ai_4 test.
   * - 4
     - The sigma gate fails correct builds.
     - A per-entry 95 % interval of 0.139 sigma_class over four classes
       fails at least one class on about 19 % of correct CI builds, and
       under fixed seeds it fails them on every run. A doubled sigma on a
       small entry passes.
     - High
     - A family-wise z over the m entries of a class, with the class
       narrowed to cell, table kind and edge and the standard error taken
       from the measured kurtosis. The report gives m, z and the figure.
       Case 3 below makes the figure per entry, and finding 22 takes z
       over every entry that one ``check`` run compares.
     - Built with ``check``, and CI runs it. ``tests/test_check.py`` holds
       the figure to a hand value, puts a sigma just inside and just past
       it both ways, fails a small-sigma entry set to zero, and takes the
       class's widest entry in either order. ``check`` on CI's sample with
       the 3 x 3 statistical grid (``observedsigma check --at dl=0.4,dw=-0.7 --samples 200`` on CI's sample, 2026-12-20, ``reports/check_dl+0.4_dw-0.7.md``) misses 20 of 600 entries, 19 of them between statistical
       indices, so the arcs concerned are left out and stand on
       ``signoff/pending`` as ``left-out:`` rows.
   * - 5
     - The CI budget does not close.
     - At measured costs the first CI sample needs about 91 core-minutes
       (46 minutes on two cores) before refinement. A deck that saves
       every node writes 0.4 GB of raw data for xnor3_1.
     - High
     - Raw files hold only the pins, a deck includes only its own cell,
       and the step is set for 0.5 % against a four times finer step. The
       CI sample and the budget table follow the measured costs.
     - Built for the nominal stage. Each arc deck writes only v(input),
       v(output) and the input source current to its raw file, and
       includes only its own cell's subcircuit and the generated model
       header.
       ``tests/test_nominal.py::test_step_within_half_percent_of_four_times_finer``
       holds the step to 0.5 % (or 0.1 ps) of a run with a four times
       finer step. CI's own time on two cores is given in each closing
       note, and ``.ci/run`` prints the time and core-seconds of each
       step. With the later stages on CI's seven arcs, ``.ci/run`` took
       561 s on eight cores and 2,033 s on two (row 26).
   * - 6
     - The dropped-switch fault is caught by chance.
     - A 20-sample sensitivity comparison puts a clean sigma outside
       ±20 % in 22 % of seeds, and a faulted sigma inside it in 24 %.
     - High
     - Each Monte Carlo run also runs a reference deck without mismatch,
       and a sample equal to it is refused.
     - Built with ``mc``.
       ``tests/test_mc.py::test_sample_equal_to_the_reference_is_refused``
       puts a sample 0.9 and 1.1 parts in a million from the reference,
       and the planted fault ``tests/faults/dropped_mismatch_switch.patch``
       must make a 20-sample run refuse all ten dropped samples.
   * - 7
     - Resuming reuses runs made by other code or settings.
     - The fault copy holds CI's finished samples, so a patched ``mc``
       runs nothing. ``doe --dl 20%`` after ``--dl 10%`` finds node
       folders named in steps and fits the 10 % runs as 20 %.
     - High
     - A manifest with digests of the deck text and model header, the
       step, the seed and the sample count. A run is reused only on an
       exact match. Fault builds run in their own folder.
     - ``tests/test_doe.py::test_nodes_run_then_reuse_and_never_mix`` runs
       ``doe`` on inv_1, expects every node reused on a second run, every
       shifted node run again at ``--dl 20%``, and the folder of a level
       that a later grid drops removed.
       ``tests/test_runner.py::test_manifest_field_changed`` changes the
       deck digest, model digest, step, seed and sample count in turn and
       expects no reuse, and
       ``tests/test_runner.py::test_manifest_fields_added_or_dropped``,
       ``::test_garbled_manifest`` and ``::test_missing_manifest`` expect
       the same. The nominal stage keeps its manifest in
       ``build/nominal/manifest.json`` with the fields of finding 13, and
       ``tests/test_stage.py`` runs the stage on inv_1 again after each
       change. Fault builds in their own folder, which reuse what their
       patch does not touch (finding 19), come with the planted faults and
       stand on ``signoff/pending`` as ``mission:faults-own-folder``.
   * - 8
     - Skewness and mean shift are below their own noise.
     - At 200 samples the skewness has a standard error of 0.17 against
       typical values near 0.2, and the mean shift is about 0.03 sigma
       against a noise of 0.07 sigma.
     - Medium
     - Liberty carries the sigma groups only. Skewness, mean shift and
       rise/fall correlation stay in the node statistics with their
       standard errors.
     - Built with ``mc``. ``build/mc/node_*/stats.csv`` keeps skewness,
       its standard error and the rise/fall correlation, and
       ``reports/mc_2000.md`` gives both at one entry of xnor3_1 from
       2,000 samples, with the first 200 beside them. Two of the six
       200-sample figures fall just outside the narrow 2,000-sample
       interval, as a 200-sample skewness error near 0.17 predicts, and
       this stands on ``signoff/pending`` as ``mission:study-2000``.
       ``tests/test_stats.py`` holds the figures to hand values.
   * - 9
     - A written mean shift or skewness is never compared.
     - Swapping rise and fall in a mean-shift table passes every planned
       check.
     - Low
     - Resolved by finding 8. ``check`` also compares the Monte Carlo mean
       at the point with the predicted table.
     - Built with ``check``, and CI runs it.
       ``tests/test_check.py::test_swapped_rise_and_fall_mean_fails``, and
       ``check`` on CI's sample with the 3 x 3 statistical grid (``observedsigma check --at dl=0.4,dw=-0.7 --samples 200`` on CI's sample, 2026-12-20, ``reports/check_dl+0.4_dw-0.7.md``) meets the bound at all
       600 entries.
   * - 10
     - The flipped ΔL fault is caught by a few entries only.
     - At dl = 0.4 the flip moves o22ai_4 delays by 1 to 7 % against a
       5 % bound, and moves sigma by about 4 % against its figure.
     - Medium
     - The fault also fails the interpolation test against hand values,
       at a point off the grid in both axes with all four corners
       different.
     - Built with ``predict``. ``tests/test_interpolate.py`` holds the
       node weights and the sigma interpolated between nodes to hand
       values at (1.4, 0.6), in the last interval of both axes, and at the
       check point (0.4, -0.7), over corners that all differ, and the
       surface and the table spread likewise.
       ``tests/faults/flipped_dl_axis.patch`` reads dl with its sign
       flipped about the middle of the length levels, and its
       ``[[fault]]`` entry runs that file, which fails on five tests.
       ``check``'s mean comparison, which CI runs, is not part of the
       fault's entry, which runs the interpolation test alone.
   * - 11
     - Sigma interpolated over a 3 x 3 subset of the table is coarse.
     - Bilinear interpolation of the kit's a2111oi_1 fall delay over the
       first, middle and last indices misses by up to 40 % at 0.65 ns and
       0.5 fF.
     - Medium
     - Sigma over mean delay is interpolated in the logarithms of slew and
       load and multiplied by the entry's delay. ``check`` adds one point
       between statistical grid points. Case 2 below replaces the ratio,
       and finding 23 replaces the fixed grid by a 3 x 3 grid where the
       2 x 2 spread misses.
     - Built with ``check``, and CI runs it. ``check`` compares one point
       between statistical indices on every arc. With the 2 x 2 grid it
       missed 35 of 60 entries there; with the 3 x 3 statistical grid (``observedsigma check --at dl=0.4,dw=-0.7 --samples 200`` on CI's sample, 2026-12-20, ``reports/check_dl+0.4_dw-0.7.md``) it misses 19 of 60,
       up to 2.86 times the figure, so the arcs concerned are left out
       (``left-out:`` rows), and the indices that the bound between them
       needs are not added yet (``mission:stat-grid-points``). The spread
       study of ``reports/sigma_spread.md`` decides them from its own truth
       (xnor3_1 at node_0_0 on the kit's 7 x 7 tables, 200 samples), never
       from a check miss. That truth run had not finished when the study
       report was written, so no spread candidate is scored yet.
   * - 12
     - A library without an inverter may not map.
     - Yosys's ABC needs an inverter to map a design.
     - Low
     - The library also carries inv_1 and nand2_1.
     - ``cells/core.txt`` carries inv_1 and nand2_1.
       ``tests/test_mapping.py`` maps a 4-bit adder onto a small library
       and requires a library without an inverter to fail, and CI maps
       the same adder onto the nominal library with
       ``python -m observedsigma.mapping``, failing on any cell that is
       not a library cell. ABC's ``&nf`` mapper, Yosys's default for
       ``abc -liberty``, also stops ("ABC failed with status B") on a
       library of xnor3_1, inv_1 and nand2_1, which has no buffer. A
       buffer in CI's sample (clkbuf_8) raised the Monte Carlo cost of a
       node by about 70 % (1,612 core-s against some 940), so
       ``sta/map.tcl`` runs Yosys's own script with ABC's classic
       ``map`` in place of ``&nf``. The classic mapper writes a netlist
       without the inversions that a library with no inverter cannot
       give, so the script then proves the mapped netlist equal to the
       design with a SAT miter, each cell taken as its Liberty function,
       and the mapping fails without that proof.
       ``tests/test_mapping.py::test_library_without_a_buffer_maps`` maps
       a library without a buffer, the inverter case still fails, and
       ``::test_unproved_mapping_fails`` fails a log without the proof.

Review of the first landing
---------------------------

The nominal stage, as it first landed, was searched for faults by a reader
of its code who also ran small probes, and the revised architecture was
read again across the statistical stages. Findings 13 to 17 are repairs of
the nominal stage and are built. Findings 18 to 24 change the plan of the
later stages, and each stands on ``signoff/pending`` under the key given.

.. list-table::
   :header-rows: 1
   :widths: 3 14 26 6 24 27

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 13
     - A finished run is reused after what sets its numbers changed.
     - An inv_1 stage, run again with the arc bound tightened to 1 % or
       0.4 ps, reported that it reused the finished run and ran no
       transient. The manifest held the deck text and file paths, so a kit
       file changed at the same path was reused as well.
     - High
     - The manifest digests the contents of every file that a deck
       includes at any depth, the bounds and the step and refinement
       settings, the source of the modules that make the points and the
       output of ``ngspice -v``.
     - ``tests/test_stage.py``: ``test_tightened_bound_runs_again``,
       ``test_changed_byte_of_a_kit_model_file_runs_again`` (one byte of a
       copy of the kit's ``parameters_fet_tt.spice``) and
       ``test_changed_ngspice_version_runs_again`` each expect a full run,
       and ``test_same_settings_reuse_the_finished_run`` expects reuse.
       ``test_included_files_follow_every_include`` and
       ``test_file_digests_change_with_one_byte`` hold the digest itself.
   * - 14
     - A refinement that fails does not fail the stage.
     - A pair that still missed after the last round was only logged, the
       library was written and the exit status was 0. A midpoint that did
       not run counted as a pass.
     - High
     - The stage stops with a non-zero status and writes no library,
       naming the arc, input edge, table, interval, value and error of
       every miss. A grid point or midpoint without a run is an error.
     - ``tests/test_nominal.py``: ``test_step_just_inside_half_bound_passes``
       and ``test_step_just_past_half_bound_stops_the_stage`` run the
       refinement rounds on a made-up arc with a step of 0.9 and 1.1 times
       half the bound, and ``test_midpoint_without_a_run_stops_the_stage``
       drops one midpoint. ``test_midpoint_just_inside_and_past_half_bound``
       holds the check of one interval on each axis.
   * - 15
     - ``rise_capacitance`` and ``fall_capacitance`` cannot differ.
     - The charge over the whole run is the difference of two steady
       states. inv_1 A gave 2.056 fF for both edges at every slew and
       load, against the kit's 2.390 and 2.214 fF.
     - High
     - The charge is taken during the input's own edge, from the start of
       the ramp until the input reaches its final rail, for each edge and
       side state, at the slew nearest the middle of the range and the
       lightest load.
     - ``tests/test_nominal.py::test_input_charge_agrees_with_measure_integ``
       holds the charge to ``.measure tran integ`` over the same window
       within 1 % at nine points of inv_1 and nine of clkbuf_8, both
       edges. ``tests/test_tables.py`` holds the choice of point and of
       the largest side state.
   * - 16
     - The capacitance test cannot fail.
     - The test of a factor of 2 compared constants, and the ±30 % band
       around a hand value that was itself 24 % off passed a 70 % error.
     - Medium
     - The hand value is a band for a full output swing: each device's
       gate charge lies between its channel charge above threshold and
       its whole oxide charge, with the drain overlap counted twice. The
       band is narrower than a factor of 2.
     - ``tests/test_nominal.py::test_input_capacitance_against_hand_value``
       requires both edges of inv_1 A inside the band (1.763 to
       2.692 fF) and half and twice each measured value outside it. The
       test of constants is removed.
   * - 17
     - Transition has no independent check.
     - The ``.measure`` cross-check covered delay only.
     - Medium
     - The cross-check covers the transition between the slew thresholds.
     - ``tests/test_nominal.py::test_crossings_agree_with_measure``
       compares delays at the chosen step and at a four times finer one,
       and transitions at the finer step, within 0.2 % or 0.1 ps. At the
       chosen step ``.measure`` interpolates linearly and lies up to
       0.44 ps from the cubic crossings, which are the closer of the two
       to the finer step's figure.
   * - 18
     - The Monte Carlo mean gate fails a correct a2111oi_1.
     - At 1.5 ns and 0.5 fF, D1 to Y falling is -36.8 ps, so the bound is
       2 ps, while the noise of a 200-sample mean is 1.7 to 2.7 ps.
     - High
     - The bound of the mean is 5 % or 2 ps plus z times sigma over the
       root of the sample count.
     - Built with ``check``, and CI runs it.
       ``tests/test_check.py::test_mean_just_inside_and_past_the_combined_bound``
       at the a2111oi_1 case's -36.8 ps.
   * - 19
     - Fault builds run everything again.
     - Digesting the whole package means that a patch to ``predict``
       invalidates the direct runs of ``check`` in the fault's copy.
     - High
     - A run digests only the modules that make its numbers. The nominal
       stage already lists them (``NUMBER_MODULES``).
     - ``check`` digests only the modules that make its numbers, and
       every manifest writes the project's own path as ``<root>``, so a
       copy of the project and its build elsewhere reuses the finished
       runs (``tests/test_stage.py::test_a_copy_elsewhere_has_the_same_digests``).
       The flipped-ΔL fault runs a test alone. The swapped-sigma fault
       (``signoff/predicted.toml``) predicts again with the patch and runs
       ``check`` on the copied runs, which reports the transients that it
       ran.
   * - 20
     - CI's predicted library cannot be mapped or timed.
     - A predicted library of xnor3_1 alone has no inverter, and a timed
       path at dl = +1, dw = +1 needs statistics at a node that CI does
       not run.
     - High
     - The CI sample adds inv_1 and nand2_1, and ``predict --tables nldm``
       writes a library without LVF where no statistics enclose the
       point.
     - Built with ``predict``. The CI sample is xnor3_1, inv_1 and
       nand2_1 (see finding 12). CI predicts the library with LVF at
       the check point and with ``--tables nldm`` at dl = +1, dw = +1,
       maps the adder onto both, prints OpenSTA's path sigma on the first
       and times the default paths of the second against ngspice on the
       shifted netlists of node_+1_+1. ``tests/test_fit.py`` refuses LVF
       where no statistics enclose the point and writes NLDM there.
   * - 21
     - Shared seeds are assumed, not enforced.
     - One node run at another seed adds about 2.2 % of sigma of
       independent noise against a paired bound near 2.2 %.
     - High
     - The first ``mc`` run fixes the seed and the count for the build,
       and later runs, ``fit`` and ``check`` refuse others, naming the
       node.
     - Built with ``mc`` and ``fit``. ``tests/test_mc.py::test_other_seed_or_count_is_refused``
       runs a node with another seed and another count, and each is
       refused naming the node and both values.
       ``tests/test_fit.py::test_mc_node_with_other_seed_or_count_is_refused``
       does the same for ``fit``, which also refuses a node with short
       samples, without a manifest, without an entry or made on other
       indices. The refusal in ``check`` comes with that stage.
   * - 22
     - The family-wise z is per class, not per build.
     - CI's four classes in two gates fail up to 34 % of correct builds,
       and a six-cell run up to 91 %.
     - High
     - z is taken over all entries that one ``check`` run compares. This
       replaces the class z of finding 4.
     - Built with ``check``, and CI runs it. z is taken over all 1,740
       entries of one run on CI's sample with the 3 x 3 statistical grid (``observedsigma check --at dl=0.4,dw=-0.7 --samples 200`` on CI's sample, 2026-12-20, ``reports/check_dl+0.4_dw-0.7.md``) (z = 4.183),
       the entries of left-out arcs among them, and the swapped arc
       (xnor3_1 C to X with A = 0, B = 0, whose rise and fall delay sigma
       differ by up to 2.47 times the larger figure, 3.45 ps against
       9.63 ps at 202 ps and 0.5 fF) was chosen against that figure. It is
       left out for its sigma change gate alone, so its sigma gate still
       judges it, and the fault fails that gate on 16 entries (signoff's
       fault run in CI of 7afb091 and of ebf3ca0, faults 1 of 1).
   * - 23
     - A 2 x 2 statistical grid may miss mid-table.
     - A model of sigma as a drive term and an input term puts the miss
       of bilinear spread from the corners at 15 to 19 % on xnor3_1,
       near the figure.
     - Medium
     - ``mc`` first runs a 3 x 3 grid at the centre node and reports the
       miss of the 2 x 2 spread, and CI takes the 3 x 3 grid where it
       misses. This replaces the fix of finding 11.
     - Built with ``mc``. ``reports/mc_grid.md``: the 2 x 2 spread misses
       75 of 240 middle entries of xnor3_1 by more than their figure, up
       to 216 % of sigma, so CI takes the 3 x 3 grid. The 3 x 3 spread
       still misses between its indices (finding 11). On CI's seven
       arcs a two-core CI run took 161 to 170 s a Monte Carlo node on the
       3 x 3 grid (fresh clone of 8add1f8).
   * - 24
     - The Monte Carlo budget closes only at a coarser step.
     - At 0.1 core-s a transient, CI with the statistical chain needs
       about 115 minutes on two cores.
     - High
     - Monte Carlo decks take a coarser step, held to sigma within 2 % of
       the nominal step under the same seeds. The DoE may take it where
       its tables stay within a quarter of the arc bound.
     - Measured. ``reports/doe_step.md``: neither a 200th nor a 100th of
       the run holds for the DoE, which keeps the 500th.
       ``reports/mc_step.md``: a step tied to the run alone misses sigma
       at slow slew and light load, and the Monte Carlo decks hold the
       step to a tenth of the output transition as well, which holds
       sigma within 2 % but costs about 0.04 to 0.06 core-seconds a
       transient against the planned 0.025.
       Replaced by the step rule of finding 25: the Monte Carlo decks
       now hold against a step four times finer, and
       ``tests/test_mc.py::test_chosen_step_holds_against_four_times_finer``
       holds the rule on three entries of xnor3_1. With a charge
       tolerance of 1e-16 C the rule holds at every figure at both nodes
       (``reports/mc_step.md``, run at commit 5106964), so
       ``review3:mc-step`` has left ``signoff/pending``.

Review of the statistical stages as landed
------------------------------------------

The Monte Carlo, fit, predict and check stages were measured at the check
point on CI's sample, and the revised plan was read against its budgets
and limits. Row 25 is covered by the Monte Carlo transient work, row 26 by
CI's measured times on the seven-arc list, row 27 in part by the arc list
and in part by the six-cell issue, row 28 by the spread study, and row 29
by the six-cell run.

.. list-table::
   :header-rows: 1
   :widths: 3 14 26 6 24 27

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 25
     - The step rule and the cost target conflict.
     - A straight line through the earlier step study's costs gave
       0.024 core-s a transient fixed and 0.18 ms a time point, and a
       probe of one sample deck 0.010 core-s and 0.15 ms, so a deck held
       to 0.5 % of a finer step could not reach 0.025 core-s a transient.
     - High
     - Split the cost from ngspice's own statistics, cut the fixed part
       and place the steps where the cell's nodes move.
     - ``reports/mc_step.md`` (commit abe4798, 20 samples of every arc of
       xnor3_1 at node_0_0 and node_+1_-1): the fixed part, measured
       with every transient stopped after its operating point, is
       0.0055 core-s a transient, and a time point costs 0.23 ms, so the
       points set the cost (the same measurement at commit 5106964, on a
       machine shared with CI's run, gives 0.0079 core-s and 0.26 ms). The earlier deck misses the step rule at 49
       and 32 of 480 figures, a delay and a transition at each of 240
       entries (sigma 6.4 % and delay 8.0 ps off at
       1.5 ns, 155 fF). ngspice's truncation control with
       ``chgtol=1e-17`` and ``trtol=0.05`` missed at 1 and 2 figures, by
       up to 0.59 % against 0.5 % of sigma, and took 1.41 times the
       earlier deck's iterations. With ``chgtol=1e-16`` it holds at
       every figure at both nodes (worst sigma change 0.44 % and 0.42 %,
       worst mean 0.22 and 0.23 of its bound) with 236 points and 690
       iterations a transient against 346 and 994 at 1e-17 C: that
       tolerance held the charge of the smallest device capacitances,
       which sets steps and gains nothing against four times finer, while
       3e-16 C misses at 3 figures and ``trtol=0.1`` at 10
       (``reports/mc_step.md`` at commit 5106964). The nominal and DoE
       decks take the same tolerance, which holds their rule at 211
       points a transient against 282 (``reports/doe_step.md``). The
       moved runs of the linear sums keep 1e-17 C, because at 1e-16 C
       the sum of inv_1's fall transition at 10 ps, 0.5 fF lies 2 % off
       four times finer (``tests/test_sensitivity.py``). A straight ramp
       at the default tolerances saves 13 % of the points and misses at
       75 figures (same report). Two probes of this work, at ``trtol``
       0.1 on 20 samples of node_0_0 and not committed, found no saving
       in the other candidates: one transient for both input edges of an
       entry took 220 points an edge against 223 and moved delays by up
       to 0.65 ps against separate transients, because the first edge had
       not settled, and a stop at 1.25 times the delay plus 1.5
       transitions and 20 ps left two samples of 20 without an output
       crossing. ``tests/test_mc.py::test_chosen_step_holds_against_four_times_finer``
       holds the rule on three entries of xnor3_1 B to X.
   * - 26
     - CI's budget table still counts the 2 x 2 grid.
     - CI runs 331,650 Monte Carlo transients on the 3 x 3 grid,
       138 core-minutes at 0.025 core-s, about 121 minutes on two cores
       with the other steps.
     - High
     - The budget is counts times measured costs. CI keeps every arc of
       its sample, and the measured time stands on the list where it
       misses.
     - Measured, on the seven arcs of ``cells/ci_arcs.txt``, with an
       empty HOME on fresh clones. On eight cores ``.ci/run`` took 561 s
       and about 3,700 core-s (99d886a). Each of the four Monte Carlo
       nodes ran 25,326 transients in 38 to 41 s and 290 to 305 core-s,
       0.011 to 0.012 core-s a transient, raw files' parse included;
       ``predict`` took 117 s and 793 core-s, ``check`` 84 s and 624
       core-s. On two cores (``taskset -c 0,1``, 8add1f8, with short test
       runs on the other six cores at the same time) it took 2,033 s,
       measured, not computed. Both lie inside the specification's
       60 minutes and the 50 that CI is sized to, so ``mission:budget``
       has left ``signoff/pending``. With Monte Carlo at all nine nodes
       and no simulation in ``predict`` (finding 43), ``.ci/run`` took
       1,505 s and about 10,200 core-s on eight cores (fresh clone of
       aa4f2e8): the DoE 1,457 core-s with the middle node's sums, the
       nine nodes 575 to 746 core-s each, the check 1,495 core-s. The
       same steps cost about 1.8 times their core-s of 99d886a on this
       machine (the nominal stage 510 against 291 core-s). On two cores
       (fresh clone of 2d0f900) it passed in 4,693 s, past the
       specification's 60 minutes, and stands on ``signoff/pending``
       (``ci:two-core-time``).
   * - 27
     - Refusing a node for one cell stops every cell.
     - ``fit`` requires every node to hold the same cells, so
       node_+1_-1 without fa_1 refuses all six mission cells at the
       check point, and fa_1 has five nodes for five terms.
     - High
     - Completeness, nodes and terms per cell, used by ``predict``,
       ``check`` and the signoff cell list.
     - Built. ``doe`` judges every node for each cell on that cell's
       own devices and refuses it for those cells alone
       (``tests/test_refusal.py::test_a_node_is_refused_for_the_cell_whose_device_fails_there_and_kept_for_the_other``),
       and ``mc`` runs the cells that a node serves and names the
       others. ``fit`` fits each cell on its own nodes with the terms
       they support (``::test_each_cell_takes_the_surface_of_its_own_nodes``)
       and names a cell with as many nodes as terms
       (``::test_a_cell_with_as_many_nodes_as_terms_is_named_and_left_out``).
       It also refuses a Monte Carlo node for a cell whose listed arcs
       it lacks, and only for that cell
       (``tests/test_arc_list.py::test_node_lacking_a_listed_arc_is_refused_for_that_cell_alone``).
       ``predict`` and ``check`` leave such a cell out by name at a point
       that the node encloses (the same test for ``predict``, and
       ``tests/test_stage.py::test_a_cell_is_served_only_where_every_enclosing_node_holds_it``
       for the judgement that both share).
       The commands as typed on ``cells/core.txt`` refuse node_+1_-1 and
       node_+2_-1 for fa_1 alone, run the other seven cells there, and
       ``predict`` and ``check`` name fa_1 at the check point
       (``reports/mission_short.md``, nominal to fit at commit 0cff8ca,
       ``predict`` and ``check`` at 57e7b4b).
   * - 28
     - The study can tune to the check point.
     - A candidate biased by 15 % holds every study entry against a
       29.7 % figure, yet fails a check entry with probability 1.9 %,
       69 % of builds over 60 between entries.
     - High
     - Score candidates by their pass probability under the check's own
       noise, with study points fixed away from the check point before
       any run.
     - Run and built across nodes. ``reports/sigma_spread.md`` scores
       seven node candidates at three study points inside CI's four
       nodes (dl = 0.2, dw = -0.2, dl = 0.8, dw = -0.4 and dl = 0.6,
       dw = -0.9), fixed in ``reports/sigma_truth.py`` before any run, by
       the probability that the check's change and sigma gates pass each
       entry under their own noise. No candidate reaches 95 %. The
       sensitivity ratio with a 20 mV threshold move scores highest
       (9 change misses of 1,620 entries, against 358 for bilinear sigma)
       and is built in ``predict``. The spread candidates are scored in
       the same report on xnor3_1 at node_0_0 on the kit's 7 x 7 tables
       (200 samples, 236,376 transients, and its linear sums): none
       reaches 95 %; the sensitivity-shaped spread from CI's 3 x 3 grid
       misses 6 of 1,920 entries against 127 for the bilinear spread and
       is built (``tests/test_interpolate.py::test_sensitivity_spread_by_hand``).
       At the check point the sigma gate then misses 0 of 600 entries and
       the change gate 4 of 540 (the second CI pass of this work, at
       57df119). The remaining misses stand as ``mission:stat-grid-points``
       and ``mission:change-gate``.
   * - 29
     - The mission run is undersized.
     - 1.3 million transients at 0.056 to 0.065 core-s is 20 to 23
       core-hours, plus 2.8 for the DoE.
     - Medium
     - Size the run from counts times measured costs, and run no Monte
       Carlo for cells that no enclosing node set serves.
     - Sized and run short. The short run of the commands as typed at
       20 samples (``reports/mission_short.md``, nominal to fit at commit
       0cff8ca, ``predict`` and ``check`` at 57e7b4b) ran every step. It
       measured 0.0205 core-s a Monte Carlo transient at the nodes and
       0.0135 in the check, runs no fa_1 sample at node_+1_-1, which does
       not serve it, and found the point's linear sums on every entry the
       costliest step (315,864 moved runs, about 31,000 core-s, 29,000 of
       them o22ai_4's). From its counts the 200-sample run is about 1.75
       million transients and 58,000 core-s, of which only the Monte
       Carlo at the nodes and the check, about 22,300 core-s, depend on
       the sample count. The 200-sample run then ran at 0718363 in the
       same build (``reports/check_dl+0.4_dw-0.7_mission.md``): 846,612
       Monte Carlo transients at the nodes (13,311 core-s) and 351,656 in
       the check (4,756 core-s), with the nominal run, the DoE and every
       linear sum reused, about 1.74 million transients and 54,000 core-s
       in all. ``mission:six-cell-run`` has left ``signoff/pending``.

Review of the prediction without simulation and of CI's seven-arc sample
------------------------------------------------------------------------

At the fourth review ``predict`` was found to simulate the linear sums at
the point, and CI took 6,010 s on eight cores for a fresh clone of
f209299. The plan gave CI's statistical chain a fixed list of seven arcs
and added a prediction from the fits alone. Rows 30 and 33 are covered by
the arc list and CI's measured times, rows 31, 32, 34 to 36, 38 and 39
by the two forms of the linear sums and their study, and row 37 by the
refusal of nodes per cell.

.. list-table::
   :header-rows: 1
   :widths: 3 14 26 6 24 27

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 30
     - The budget still counts five places of linear sums.
     - With the sums at every accepted DoE node, about 3,500 transients
       and 350 to 530 core-s a place for seven arcs, the budget table
       becomes 18,700 to 19,700 core-s, 46 to 49 minutes on eight
       cores.
     - High
     - Count six places and measure. The sums on every entry run once,
       at the centre node. A two-core time stands on the list while it
       exceeds the specification's 60 minutes.
     - Measured for the default form, the point's own sums. On CI's
       seven arcs a place of linear sums runs 3,528 transients in 104 to
       112 core-s, and the point's sums on every entry 23,776 transients
       in 629 core-s (CI's run of 85710fb). ``.ci/run`` took 561 s on
       eight cores and 2,033 s on two (see row 26). CI runs the default
       form alone, so the sums at the DoE nodes of ``--sums fit`` are
       not in its budget.
   * - 31
     - A fallback to simulated sums puts simulation back into
       ``predict``.
     - One entry where the surface or the carried shape misses would
       make ``predict`` run the point's sums on every entry again,
       22,000 transients for seven arcs, with no budget row.
     - High
     - ``predict`` never changes form by itself. ``--sums fit`` runs no
       simulation and ``--sums point`` runs the point's sums.
     - Built, then replaced with finding 43's design, in which
       ``predict`` has one form and runs no simulation at all: it
       imports neither the sums nor the runner, and
       ``tests/test_fit.py::test_predict_writes_lvf_at_the_check_point``
       writes the library with every simulation refused. ``--sums`` and
       its tests are removed.
   * - 32
     - Fixed tolerances on the replaced sums are not scored against the
       change gate.
     - With M = 840, z is about 4.0 and the change bound about 2.65 %
       of sigma, so a carried shape 2 % off fails about 16 % of correct
       builds, and every study point lies at dw < 0.
     - High
     - Score the surface and the carried shape by the study's pass
       probability, at the three study points and at dl = 0.7,
       dw = 0.8.
     - Run. ``reports/sums_forms.md`` (at commit 114ac2d, removed with
       the form and summed up in ``reports/node_forms.md``) scores the
       fits-alone form against the point form at the three study points
       and at dl = 0.7,
       dw = 0.8, by the change gate's bound and noise with z for CI's
       M = 812, and gives each form's own misses against 200 paired
       samples at every scored point. The fits-alone form passes the
       point form's gate with probability 10^-421, 0.003, 8e-23 and 0.618
       at the four points, so ``--sums point`` stayed the default and
       ``mission:sums-fit`` stood on ``signoff/pending`` until both forms
       were replaced (finding 43). Against the
       truth it misses the change gate at 20, 0, 1 and 0 of 252 entries,
       and the point form at 5, 1, 1 and 0. Near the centre node
       (dl = 0.2, dw = -0.2) the paired standard error is a few
       hundredths of a percent of sigma, and both forms miss there.
   * - 33
     - Seven arcs leave xnor3_1 incomplete.
     - Nodes with four of xnor3_1's twelve arcs are refused for it, the
       sigma fault has no arc, and two default groups take a state that
       is not sampled.
     - High
     - The build's arc list is fixed with the seed and count and sets
       completeness, M and the signoff cell list. LVF goes on listed
       arcs and on default groups whose states are all listed, and the
       library's first comment names the rest.
     - Built. ``doe --arcs`` fixes the list in ``build/doe/doe.json``,
       and ``mc``, ``predict`` and ``check`` refuse another
       (``tests/test_arc_list.py``: a missing, a misspelt and a
       duplicated name, another list both ways, and ``mc`` refusing
       before it fixes its seed). A node is complete when it holds the
       listed arcs of a cell
       (``::test_node_lacking_a_listed_arc_is_refused_for_that_cell_alone``,
       ``::test_node_lacking_an_arc_off_the_list_serves_every_cell``).
       ``::test_lvf_goes_on_listed_arcs_and_the_comment_names_the_rest``
       and ``::test_default_group_with_one_unlisted_state_takes_no_sigma``
       hold the LVF groups and the first comment, and
       ``::test_library_for_use_leaves_out_arcs_off_the_list`` the
       library for use. In CI's run of 85710fb, M is 812 and z 4.007,
       and the swapped-sigma fault on the listed arc xnor3_1 C to X
       with A = 0, B = 0 fails the sigma gate at 16 entries and the
       change gate at 18. The signoff cell list of
       ``signoff/predicted.toml`` is written by hand and names the three
       cells, which CI's build serves. No code takes a cell left out at
       the point off that list, so such a cell would fail signoff's
       liberty check rather than pass unseen.
   * - 34
     - fa_1's linear sums are paid though fa_1 is never predicted.
     - With five nodes for five terms fa_1 is left out at every point,
       yet its sums at the DoE nodes and on every entry cost about
       160,000 transients.
     - Medium
     - ``doe`` runs no sums for a cell without a residual degree of
       freedom, and names it.
     - Built in ``doe --sums fit``, then removed with that form. The
       sums now run at the middle node alone, for the cells that it
       serves, and a cell with fewer sampled nodes than the grid's nine
       has no sigma form (finding 43), so fa_1 costs its middle-node
       sums but no sums at the other nodes. The six-cell run's counts
       are owed to the mission run.
   * - 35
     - ``doe`` pays for the sums of both forms.
     - With the sums at every accepted node and on every entry at the
       centre run before ``mc`` picks its nodes, CI with the point form
       as its default pays both sets, 55 to 63 minutes on eight cores.
     - High
     - The form is fixed by ``doe`` and kept in ``doe.json``, and
       ``doe`` runs the sums only for ``--sums fit``.
     - Built, then replaced: ``doe`` now always runs the sums on every
       entry at the middle node and nowhere else, and ``predict`` runs
       none, so a build pays one set of sums.
   * - 36
     - The score at dw > 0 rewards a wrong sum.
     - With R taken as 1 at dl = 0.7, dw = 0.8, a surface that
       overshoots L scores above the exact sums.
     - High
     - Score the fits-alone form against the point form by the
       difference of their sigmas at every entry of the four scored
       points, with the change gate's bound and noise.
     - Run in ``reports/sums_forms.md`` (at commit 114ac2d), with Monte
       Carlo at the six
       nodes of dl levels 0 and 1 so that dl = 0.7, dw = 0.8 has its own
       enclosing nodes and R, and 200 paired samples there.
   * - 37
     - The mission's surface drops dl squared.
     - ``doe --grid 3x3`` as typed refuses every dl = -1 node, leaving dl
       levels 0 and 1, so the sums' surface is a straight line in
       length.
     - High
     - Where the kit refuses a level of a three-level axis for every
       cell, ``doe`` takes the next level on the other side and names
       the swap. ``predict --sums fit`` refuses a cell whose surface
       dropped a term.
     - Built. ``tests/test_refusal.py::test_a_level_refused_for_every_cell_gives_way_to_the_next_on_the_other_side``
       swaps dl = -1 for +2, and ``::test_levels_stay_where_no_level_is_refused_for_every_cell``
       keeps the levels where no level or only one cell's is refused.
       The commands as typed on ``cells/core.txt`` log "the kit refuses
       dl = -1 for every cell, so the dl levels are 0, 1, 2". The
       surface of the sums and its refusal of a dropped term are
       removed with the fits-alone form.
   * - 38
     - The flipped dL fault cannot reach ``check``.
     - With every node at dl >= 0, the flipped reading of dl = 0.4 has
       no Monte Carlo nodes, so ``predict`` refuses and ``check`` never
       sees it.
     - Medium
     - The fault is caught by the interpolation tests against hand
       values and by ``predict``'s refusal, which names every arc that
       it leaves unwritten.
     - Built, then replaced by finding 45: with levels 0, 1 and 2 the
       flipped reading of dl = 0.4 is 1.6, inside the nodes, so the fault
       is planted again in the weights that ``predict`` calls.
   * - 39
     - The fits-alone form misses a node's own sigma.
     - Sigma written as R times the surface's L, with R formed from the
       simulated L, misses a node's sigma by the surface's residual.
     - Medium
     - R is formed from the surface's own L at each node, and L's
       residual is reported against the change gate's bound.
     - Built, then removed with the fits-alone form. The polynomial
       through the nine nodes returns a node's own sigma there
       (``tests/test_interpolate.py::test_quadratic_weights_return_a_node_own_value``
       and ``tests/test_fit.py::test_predicted_sigma_off_the_grid_and_at_a_node``
       at node_+1_0).

Review of the mission's own runs
--------------------------------

The short and the 200-sample runs of the specification's commands on
``cells/core.txt`` found three more faults.

.. list-table::
   :header-rows: 1
   :widths: 3 14 26 6 24 27

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 40
     - One failed sample run stops a node for every cell.
     - At node_0_-1 one of fa_1's 201 decks (sample 80) ends a run
       before its output crosses 0.9 V (B to COUT with A = 1, CIN = 0,
       1.5 ns, 0.5 fF: the run stops at 1.907 ns and the output crosses
       at 1.956 ns in the same run made 4 ns long), so ``mc`` wrote
       nothing and the node was lost for all eight cells. The window
       (1.5 times the delay without mismatch, four transitions and
       0.1 ns after the input's midpoint) is too short for this sample,
       whose delay is 0.66 ns against 0.235 ns without mismatch.
     - High
     - A deck with a run that ends before its output crosses runs again
       once, every run out to its stop time without the late-edge window
       and at the same largest step, in ``mc`` and in the check. A run
       that still fails makes ``mc`` drop its cell whole at that node
       and name it and the failed decks, and ``fit`` refuses the node for
       that cell alone. No failed run is given a value, a node where
       every cell failed still fails, and any failed run still stops the
       check.
     - Built. ``tests/test_mc.py::test_a_failed_run_drops_its_cell_and_keeps_the_other``
       (a failed sample, a failed reference and two failed samples),
       ``::test_a_failed_run_in_every_cell_stops_the_node``,
       ``::test_the_fit_refuses_a_node_for_the_cell_whose_run_failed_there``,
       ``::test_the_whole_window_lengthens_each_run_at_the_same_step``,
       ``::test_a_late_edge_runs_again_and_the_node_keeps_its_cell``,
       ``::test_a_late_edge_that_stays_late_drops_its_cell`` and
       ``::test_the_check_s_sample_set_runs_a_late_edge_again_and_fails_on_any_other``.
       Run: at 070ddaf, ``mc --node dl=0,dw=-1 --samples 200 --seed 11``
       on fa_1 alone in the mission's build ran sample 80 again and kept
       it (B to COUT at 1.5 ns, 0.5 fF: 653 ps against a mean of 239 ps
       and a sigma of 89 ps over the 200 samples, 220 s, 1,574 core-s).
       The mission's run at 0718363 predates it and refused node_0_-1
       for fa_1.
   * - 41
     - Two builds cannot share the pending list.
     - CI's ``check`` stops on a ``left-out:`` row of an arc that it does
       not compare, and the mission's check judges CI's rows at another
       z, so one list cannot hold the rows of both.
     - High
     - ``--left-out-key KEY`` reads the rows ``KEY:<arc>:<gate>`` alone.
       CI keeps ``left-out:``, and the mission's build takes
       ``mission-left-out:``.
     - Built. ``tests/test_stage.py::test_each_build_reads_the_left_out_rows_of_its_own_key``,
       ``::test_a_garbled_left_out_key_is_refused`` and
       ``tests/test_check.py::test_left_out_arc_that_passes_fails_the_run``
       (the stale-row message names its key).
   * - 42
     - At 20 samples the sigma figure narrows with the draw.
     - The figure takes sigma and kurtosis from the independent draw
       alone. In the short run a2111oi_1's C1 to Y rise transition drew
       0.570 ps with k = -0.63 (s = 0.136) against 1.103 ps in the
       paired draw, and six entries of the pfet stack missed.
     - Low
     - None at 20 samples, where the check is a smoke run. The
       specification's check takes 200 samples, where s is near 0.05.
     - Reported in ``reports/mission_short.md``. Not changed.

Review of sigma from every node and of extracted netlists
----------------------------------------------------------

At the fifth review the mission's acceptance stood with 11 change-gate
misses on 10 arcs, and ``predict`` cost 31,000 core-s a point for the
point's own sums. The plan took Monte Carlo to every DoE node, sigma across
the nodes from a polynomial through them, the shape between indices from
one node's sums, and extracted netlists as a build's netlist kind. One
reviewer read the revision and found four faults.

.. list-table::
   :header-rows: 1
   :widths: 3 14 26 6 24 27

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 43
     - Two rules decide which cells a point serves, and the hull rule
       serves fa_1 where its device failed.
     - fa_1 keeps seven nodes. The mission point dl = 0.4, dw = -0.7
       lies inside fa_1's hull, in the square of node_+1_-1, which was
       refused for fa_1's 0.42 um pfet_01v8_hvt, while ``check`` served
       by the four enclosing nodes.
     - High
     - One serving rule per cell, written by ``fit`` and read by
       ``predict``, ``check`` and the predicted library's cells: a point
       serves a cell only where all four nodes of its grid square are
       accepted for it. The least-squares form for a cell with fewer than
       nine nodes only once the study has scored it.
     - Built. ``stage.served_cells`` is the one rule
       (``tests/test_stage.py::test_a_cell_is_served_only_where_its_square_and_form_hold_it``,
       ``::test_a_point_on_a_grid_line_takes_one_square``). On a build
       with fa_1's seven nodes,
       ``tests/test_fit.py::test_serving_rule_just_inside_and_outside_a_square_with_a_refused_node``
       holds the rule just inside and outside the squares of
       node_+1_-1, and
       ``::test_predict_and_check_leave_the_seven_node_cell_out_with_the_same_reason``
       has ``predict`` and ``check`` leave the cell out at dl = 0.4,
       dw = -0.7 with the same reason. ``reports/node_forms.md`` scores
       the least-squares quadratic over seven nodes at the two study
       points that it serves (P 0.113 and 0.301), short of 95 %, so a
       cell with fewer than nine sampled nodes has no sigma form and is
       left out of every LVF library by name. fa_1 stands on
       ``signoff/pending`` for it (``fit:seven-node-form``).
   * - 44
     - Extracted netlists cannot reach the stages, and their area shift
       is compared with itself.
     - ``signoff extract`` writes device lines with ``ad``, ``pd``,
       ``as`` and ``ps`` and adds wiring lines, which the cell reader
       takes for devices. Scaling a whole perimeter with width and
       comparing with a drawn device scaled by the same rule cannot fail.
     - High
     - Read device parameters by name and carry every other line through
       the shift, the sums and the decks. Areas follow the width ratio and
       only the width-running part of a perimeter, held against hand
       geometry of one extracted device.
     - Not built. It belongs to the extracted netlist kind, which stands
       on ``signoff/pending`` (``mission:extracted-netlists``) with its
       planted fault (``mission:extracted-fault``).
   * - 45
     - The planted faults no longer fail as the table says.
     - The flipped dL patch turns dl = 0.4 into 1.6 on levels 0, 1 and 2,
       inside the nodes, so ``predict`` does not refuse, and the fault's
       command runs the sums tests whose forms go. A plain-netlist fault
       on inv_1 or nand2_1 would pass signoff's 5 %.
     - Medium
     - Plant the flip in the weights that ``predict`` calls, caught by
       hand weights and by ``check``'s change gate. Plant the netlist
       fault on xnor3_1.
     - Built for the flip. ``tests/faults/flipped_dl_axis.patch`` flips
       dl inside ``interpolate.quadratic_weights``. In
       ``signoff/observedsigma.toml`` it must fail
       ``tests/test_interpolate.py::test_quadratic_weights_at_the_check_point``
       (0.48, 0.64 and -0.12 over dl = 0, 1, 2, flipped to -0.12, 0.64 and
       0.48), and in ``signoff/predicted.toml``
       (``flipped_dl_axis_change``) ``check``'s change gate on the copied
       runs. In signoff's fault runs of CI's fresh clone of aa4f2e8 the
       first printed the failing test and the second 202 change misses
       (and 6 sigma misses) with no transient run again. The netlist
       fault waits for the extracted kind (``mission:extracted-fault``).
   * - 46
     - Half of the served area was never scored, and the shape is carried
       from an edge node.
     - With dl levels 0, 1 and 2, points up to dl = 2 are served, but
       every study point lay at dl < 1, and node_0_0 now sits at the edge
       of dl.
     - Medium
     - Take the shape sums at the middle node and score the forms at two
       more fixed points with 1 < dl < 2.
     - Built and run. ``doe`` runs the sums on every entry at node_+1_0
       alone (``tests/test_doe.py::test_nodes_run_then_reuse_and_never_mix``).
       ``reports/node_forms.md`` adds dl = 1.3, dw = -0.6 and dl = 1.6,
       dw = 0.3 to the four earlier points. Against the paired truth at
       the check's between entry, node_+1_0's shape misses 1 of 168
       entries over the six points and node_0_0's 2. Against the point's
       own sums on every other entry, node_+1_0's shape misses 65 of
       14,208, every one an output transition, where the point's own sums
       are themselves unsteady between nearby points.

Findings of the fit, predict and check work
-------------------------------------------

Building the later stages turned up four more faults of the design as it
was written. Each was measured and is held by a test or a report.

HSPICE mode and the shifted wrappers
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

signoff, like the kit's own ngspice set-up, runs ngspice with
``set ngbehavior=hsa``. In that mode ngspice picks a model card by the
wrapper's ``l`` and ``w``, while the shifted wrappers carried the drawn size
there and gave the card's size to the device line only. Every
pfet_01v8_hvt made narrower than drawn (dw < 0) then stopped with "could
not find a valid modelname", so ``signoff run signoff/predicted.toml`` on
the netlists of the check point failed in its logic and arcs checks. The
project's own runs, which do not set that mode, were not affected, and a
shifted device there matches a drawn one within 10\ :sup:`-6`.

The wrappers now take the drawn size as ``ld`` and ``wd``, and ``l`` and
``w`` are the card's size. ``tests/test_shift.py::test_shift_matches_drawn_in_hspice_mode``
runs every shifted-against-drawn case in both modes, the 1 um
pfet_01v8_hvt at the check point (dl = +4 %, dw = -7 %) among them.

Sigma between statistical indices
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``check`` on CI's sample compares sigma at one entry between the
statistical indices of every arc, three quarters along the slews and a
quarter along the loads. Spread from the 2 x 2 grid (run outside CI at
c0e113e), sigma missed there at 35 of 60 entries, up to 6.2 times the
entry's figure (xnor3_1 A to X with B = 0, C = 1, fall transition at
282 ps and 3.38 fF: 4.13 ps predicted against 1.43 ps). With the 3 x 3
grid, which CI now runs, the 3 x 3 statistical grid (``observedsigma check --at dl=0.4,dw=-0.7 --samples 200`` on CI's sample, 2026-12-20, ``reports/check_dl+0.4_dw-0.7.md``), it misses at 19 of 60 entries, up
to 2.86 times the figure (the same entry: 2.73 ps against 1.43 ps), and
at 1 of 540 entries of the statistical grid itself (1.04 times). Sigma of
an output transition at light load rises faster than linearly in slew
between the middle and the last slew index, so a straight line between
them overshoots. The arcs concerned are left out and stand on
``signoff/pending`` as ``left-out:`` rows, and the remedy of the house
rule, statistical indices added where the bound between them needs them,
is not built (``mission:stat-grid-points``). A row names the gate that
the arc missed, and the arc's other gates still judge it
(``tests/test_check.py::test_left_out_arc_is_still_judged_by_its_other_gates``,
``::test_left_out_arc_that_passes_fails_the_run``). ``predict --leave-out``
drops the arc and the default arc of its pin and sense
(``tests/test_fit.py::test_leave_out_takes_a_listed_arc_and_its_default_arc``).

An input without arcs in the library for use
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Once inv_1 passed every gate with sigma from all nine nodes, the library
for use at the check point reached abc with inv_1, nand2_1 and an
xnor3_1 whose input A had no timing arc: A to X with B = 1, C = 0 was
left out by its change row, and the other three A to X arcs are off CI's
arc list. abc stopped on an assertion (``Delay > 0`` in
``Abc_SclProduceGenlibStr``), and a timer would see A as no path at all.
A cell is now left out of a library whole when an input pin, like an
output pin, has lost every arc
(``tests/test_fit.py::test_predict_leaves_out_a_cell_whose_input_lost_every_arc``),
so the library for use holds inv_1 and nand2_1, which abc refuses as two
cell classes (``mission:for-use-library``).

The change of sigma between nodes
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The 2 x 2 run at c0e113e measured the paired standard error of
sigma(point) - sigma(centre) at 0.2 to 2 % of sigma, near the
architecture's 0.66 %, so the sigma-change gate allowed 0.9 to 7.4 % of
sigma, and the bilinear interpolation between the four nodes missed at 14
of 240 entries, all at 1.5 ns slew. With the 3 x 3 grid, the 3 x 3 statistical grid (``observedsigma check --at dl=0.4,dw=-0.7 --samples 200`` on CI's sample, 2026-12-20, ``reports/check_dl+0.4_dw-0.7.md``), the
paired standard error is 0.19 to 2.6 % of sigma (median 0.51 %), the
gate allows 0.8 to 10.9 % of sigma, and the interpolation misses at 22 of
540 entries, 17 of them at 1.5 ns slew, by up to 8.3 % of sigma, where
the measured change from the centre node has a median of 11 % and reaches
55 %. A library with the centre node's sigma everywhere misses by about
10 % and fails it. A
standard error taken from the prediction's own sample terms as well, which
share the draws of the paired run, is 0.07 % of sigma at the median and
would fail nearly every entry on interpolation error alone, so the gate
keeps the paired difference that the architecture names. The arcs that
miss are left out (``left-out:`` rows).

The study of ``reports/sigma_spread.md`` then chose how sigma crosses the
nodes. At three study points fixed before its runs, bilinear sigma
missed the change gate on 358 of 1,620 entries, and the point's own
linear threshold sensitivity sum times the nodes' bilinear ratio of
sigma to it (20 mV moves) missed on 9. No candidate reached the 95 %
pass probability that the study asks for, and the ratio, which scored
highest, is built in ``predict``. At the check point, which took no part
in the choice, the change gate now misses 4 of 540 entries, all
transitions, where bilinear sigma missed 21 (``mission:change-gate``).

With Monte Carlo at all nine nodes, the study of ``reports/node_forms.md``
scored six forms at six points fixed before its runs and chose the
tensor-product quadratic through the nine nodes applied to every sample,
which runs no simulation at the point. It replaces the ratio. No form
reaches the 95 % pass probability at any of the six points, and at the
check point the built form misses 1 of 252 change entries
(``mission:change-gate``, finding 43).

Zero shift
----------

The first row of the process-space table in the architecture asks that the
generated model header, with no shift applied, give the same currents and
delays as the kit's own ``.lib tt``. This is held today by
``tests/test_models.py``. ``test_currents_match_kit`` compares the drain
currents of nfet_01v8 and pfet_01v8_hvt at two widths (0.42 and 1.0 um)
and four biases each, and they agree within one part in 10\ :sup:`9`.
``test_delay_matches_kit`` compares the o22ai_4 delay from A1 rising to Y
falling, which agrees within one part in 10\ :sup:`6`. The same decks run
with the ``ss`` header must differ (``test_ss_currents_differ`` and
``test_ss_delay_differs``), so the comparison can fail.

Note that a zero shift does not show a slip in the units of XL, so
finding 3 still needs the comparison with drawn devices.

Cases from the second review
----------------------------

A second review of the architecture, as changed above, found four cases
that the design still fails. Each holds for the design as it is written.
They were found by reading, because the parts concerned are not built, and
nothing was simulated for them except the nominal entry named in case 2.
Each gives a rule that the later stage must keep.

1. Input capacitance at a shifted point
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A predicted library keeps the nominal input capacitance at every shifted
point. At dl = +1, dw = +1 with 10 % steps the gate area is 1.21 times
nominal and the overlap width 1.10 times, so the real input capacitance is
10 to 21 % above the written value and OpenSTA times every stage that
drives a gate too fast. The usual check point (dl = 0.4, dw = -0.7) hides
this, because its area factor is 1.04 x 0.93 = 0.97.

This holds for the design. The rule is that input capacitance is measured
at every DoE node, fitted and predicted like a table entry, and compared
with a direct run at the point. A timed path must use the predicted
library at dl = +1, dw = +1.

``fit`` fits ``rise_capacitance`` and ``fall_capacitance`` of every input
like a table entry, and ``predict`` writes them at the point
(``tests/test_fit.py::test_predict_nldm_at_a_node_without_statistics``
holds a capacitance that scales with both shifts to its hand value at
1.21 times nominal). CI times the default paths of the library predicted
at dl = +1, dw = +1 against ngspice on the shifted netlists of that node,
within 10 %, and ``reports/predict_ci.md`` gives the predicted
capacitances there against nominal. ``check``, which CI runs whole,
compares every pin's capacitance with a direct run at the check point
within 2 % (worst 0.04 % on CI's sample, ``reports/check_dl+0.4_dw-0.7.md``).

2. Sigma spread as a ratio to delay
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The architecture spreads sigma over the table as a ratio to the mean
delay. The ratio fails where the delay passes through zero. On a2111oi_1,
D1 to Y falling at slow slew and light load, the cell switches before the
input reaches its midpoint, so the delay is near zero or negative and the
ratio is unbounded or of the wrong sign. The nominal run
(``observedsigma nominal`` at commit 4151727, side state A1 = A2 = B1 =
C1 = 0, 0.5 fF) measures this delay at +32.1 ps for 0.12 ns slew,
+23.2 ps for 0.65 ns and -36.8 ps for 1.5 ns, and it crosses zero near
1.05 ns. The case gave -250 ps at 1.5 ns, which is ten times the measured
value, but the sign change that it turns on is real.

This holds for the design. The rule is that sigma itself (or its
logarithm) is interpolated, and its ratio to the delay is not. The result
is compared with direct Monte Carlo between statistical indices, with
slow slew and light load among those points, and an index is added where
it misses.

``predict`` carries sigma itself between nodes by its ratio to the
linear sensitivity sum (``tests/test_sensitivity.py``), and then spreads
it bilinearly in slew and load (``tests/test_interpolate.py::test_spread_to_the_full_grid``
and ``tests/test_fit.py::test_predict_writes_lvf_at_the_check_point``
hold both to hand values). ``check`` compares it with direct Monte
Carlo between statistical indices in CI, where it misses on 19 of 60
entries (see *Sigma between statistical indices* above); the arcs
concerned are left out and stand on ``signoff/pending`` as ``left-out:``
rows.

3. Class sigma in the sigma gate
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The sigma figure of a class is set by the largest sigma in the class, so
a small entry passes with almost any value. For the o22ai_4 fall delay
m = 120 and z = 3.53, and the figure is 0.25 of the class sigma. With a
largest sigma of 20 ps every entry is allowed 5 ps, so an entry of 1 ps
passes whether it is written as 0 or as 6 ps.

This holds for the design. The rule is that the figure is computed for
each entry from its own sigma and kurtosis, with z kept for the class. A
test that sets a small-sigma entry to zero must fail.

``tests/test_check.py::test_small_sigma_entry_set_to_zero_fails`` does
so beside a wide entry of the same class, and CI runs the sigma gate.

4. A fixed sigma passes the sigma check
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A library that writes the sigma of the centre node (dl = 0, dw = 0) everywhere passes the sigma
check. At dl = 0.4, dw = -0.7 the true sigma is about 12 % above the
centre node's, while the allowance is 20 % for m = 12 and about 25 % on
the full grid.

This holds for the design. The rule is that the independent run stays,
and a second run at the check point uses the nodes' seeds so that most of
the sampling noise cancels. The predicted change of sigma from the centre
node is then gated tightly enough that a fixed sigma fails.

``check`` runs it. ``tests/test_check.py::test_centre_sigma_everywhere_fails_the_change_gate``
fails a library with the centre node's sigma, and
``::test_interpolated_sigma_passes_the_change_gate`` passes the
interpolated one. CI runs it; on CI's sample it misses 22 entries, most
at slow slew (see *The change of sigma between nodes* above), and the arcs
concerned are left out and stand on ``signoff/pending`` as ``left-out:``
rows.

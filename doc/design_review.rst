Design review
=============

This is the project's table of faults in the UGLI design, one row each, with its failing case, severity, fix, and the test, run or ``signoff/pending`` row that covers it. R1 to R20 were shown on the design before it was built, and R21 by running signoff on a six-cell extract of the kit Liberty. R22 to R25 come from the review of the first sg13g2_nand3_1 landing, R26 to R32 from a review of the changed pool and verdict plan, and R33 to R38 from a review of the plan's next changes (refinement to a share of the bound, onsets by interpolation, the Monte Carlo checks, reconvergent merges and budgets). The figures of R1 to R38 are quoted from those reviews and were not rerun here. C1 to C6 come from the project's issue, and N1 to N9 from a second review of the changed design, with short ngspice decks outside the repository, and C1 to C5 were measured with short ngspice decks on the kit (``mos_tt``, 1.2 V, 25 °C), written for this table outside the repository and not kept, so their figures name no project command or commit. P1 to P25 answer the findings of the review of the first landing, which showed each by a one-line change to the product after which every test still passed, or by running the case it names, except P8, which the closed-form stand-in written for P7 found. The covering tests of P1 to P16 were each run on a copy with the one-line change and failed there. Q1 to Q6 answer the findings of the review of the pool, shown by running the cases in a copy of the project. V1 to V12 come from a review of the pool as built, by a reviewer who saw only the requirements and the design and ran short ngspice decks in pipe mode. U1 to U27 come from the work on the proof of the skew tables (unseen skews, the independent bench, the sign-reversal fault and converging triples). U6 to U24 answer a review of that plan by a reviewer who saw only the requirements and the plan, and the others were found on the way, each by the run or test it names. H1 to H21 were shown on the first plan for hazard events and the glitch verdict before any of it was built, by a reviewer who saw only the requirements and that plan, and the figures in them are the reviewer's estimates, not runs. H22 to H30 come from a second reviewer who saw only the requirements and the changed plan and ran short ngspice decks of its own outside the repository, and H31 to H34 were found while building, each by the run or test it names. K1, K2 and K4 to K16 answer the findings of the review of the landings of the pool, the proof and the hazards, which showed each by running the case in a copy of the project or by a seeded probe of one-line changes, and K3 was found while building the staged outputs. The covering tests of K9 to K16 were seen to fail before their fix, those of K1 to K3 in a copy with the fix taken out again, and those of K5 to K8 with the probe's one-line change applied. The divergence of K4 was not reproduced here, so its tests passed before and after. K17 to K23 come from a reviewer who saw only the requirements and the plan for them, and ran short experiments of its own outside the repository. L1 to L15 come from a reviewer who saw only the requirements and the plan for cheaper tables (refinement to a share of the bound, a cubic table, a longer step, onsets by interpolation), whose figures are its estimates, and L9, L16 and L17 were measured while building, each by the run or test it names. M1 to M10 come from a reviewer who saw only the requirements and the plan for reconvergent merges in regions, and ran short ngspice decks of its own outside the repository, with 0 to 100 % ramps, 50 % times and a 0.6 V threshold, so its onset of the R33 case lies at 19.9 ps rather than between 25 and 30 ps. Its figures are from those decks, or its estimates where the row says so. Of that plan only the point and the boundary search between two points are built. S1 and S2 were found while building sg13g2_nor3_2 and sg13g2_o21ai_1, each by the run it names.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - A Monte Carlo ``.param`` written ahead of ``.lib cornerMOSlv.lib mos_tt`` is overridden by the section. sg13g2_nand3_1 A→Y fall stayed at 179.02 ps with ``nmos_ctl = 3`` ahead and moved to 209.17 ps with the line after, so every single-parameter run would give σ = 0.
     - serious
     - Sample parameters go after the ``.lib`` line. A kit parameter moved by 3σ must change the delay, and UGLI's σ of one arc's shift must agree with ngspice's ``mos_tt_stat`` over 200 seeds.
     - ``ugli/decks/deck.sp.j2`` writes parameters after the ``.lib`` line (``tests/test_pool.py::test_parameters_follow_the_corner_section``). The Monte Carlo stage is not built: ``spec:montecarlo``.
   * - R2
     - The kit's ``gauss(norm, rvar, n)`` is relative in ngspice. 40 seeds of ``gauss(2.0, 0.1, 1)`` gave σ = 0.191 against 0.112 for ``agauss``, so read as absolute, PMOS ``ctl`` would get half its spread and NMOS ``thesatlw`` 1.6 times too much.
     - serious
     - σ = \|norm\| × rvar / num_sigmas, checked on one parsed line against an ngspice ``gauss`` sample and by the ngspice cross-check of R1.
     - Not built: ``spec:montecarlo``.
   * - R3
     - sg13g2_nand3_1 with A rising, B falling and C = 1 reaches only 1.145 V at skew 0 (18.6 ps, 1 fF), so a crossing measure fails while ngspice exits 0. Judged per deck, 13 of 16 sweep points and every fixture batched beside them would be lost, and with them all 136 hazard events.
     - serious
     - Failures are judged per fixture, with optional measures declared per fixture. Hazard fixtures measure the output extreme, which always exists, and give typed results (no crossing, runt, full pulse).
     - ``tests/test_pool.py::test_optional_measure_may_fail``, ``test_required_measure_that_failed_is_not_cached`` and ``test_failed_measure_leaves_its_neighbours_measured``. The hazard fixture requires only the extreme and the output at the stop time (``ugli/decks/hazard.sp.j2``, ``tests/test_hazard.py::test_no_crossing_needs_no_crossing_measures``).
   * - R4
     - The pulse depth moves continuously from none to full with skew, so every hazard event has a runt window. A rule that sends every runt window to avoid would mark every arc of all six cells.
     - serious
     - Hazards get a separate glitch verdict with a glitch limit, and timing actions come from merge events only.
     - Timing actions come from merge sweeps only, and hazards get the glitch verdict (``ugli/glitch.py``, ``tests/test_hazard.py::test_glitch_flag_just_past_the_limit_on_both_sides``).
   * - R5
     - A rule that the error must settle within 1 ps at both ends can never be met. For sg13g2_nand3_1 A, B falling, S(+20 ps) = −23.2 ps and S(+40 ps) = −44.2 ps, because the composition that does not control the output keeps moving 1 ps per ps, so all 152 merges would end not settled.
     - serious
     - Settle on the error against the controlling input and judge its change between R and 2R (0.63 ps in this case), not its size. The remaining offset is reported.
     - ``ugli/mis.py`` ``Sweeper.settle``, ``end_error`` and ``controlling``, run on a closed-form output time in ``tests/test_sweep_limits.py`` (``test_controlling_input_follows_the_arrival_order``, ``test_end_error_against_the_controlling_input``, ``test_settled_sweep_keeps_its_range``, ``test_range_doubles_just_past_the_settle_limit``, ``test_range_doubles_twice_at_most``); ``tests/test_mis.py::test_settling_just_past_limit``. The run's report gives the settled count.
   * - R6
     - A sweep grid that stops at 640.8 ps and 108 fF falls short of the index that the MIS models cover (2507.4 ps, 300 fF). At 2507 ps and 1 fF, sg13g2_nand3_1 A, B falling crosses 101 ps before its input, and extrapolation in slew missed the simulated shift at 108 fF by 167 ps.
     - serious
     - Nine conditions at the first, middle and last index points of each axis, unseen (slew, load) points, and avoid where the MIS delay is not positive.
     - ``ugli/default.toml`` ``[sweep]``; ``tests/test_mis.py::test_non_positive_mis_delay_is_avoid_with_no_factor``. The unseen (slew, load) points come with the MIS Liberty: ``spec:mis_liberty``.
   * - R7
     - On the NAND3 chain with tied inputs, a fall and rise stage pair took 173.3 ps in ngspice against 196.2 ps in SIS timing (+13 %), at least 205.9 ps MIS-late (+19 %) and 146.9 ps MIS-early (−15 %). A 10 % agreement gate would fail on the chain built to show MIS.
     - serious
     - 10 % agreement on the chains without MIS. On the tied chain the gate is the bracket early ≤ ngspice ≤ late, with both gaps reported.
     - Not built: ``spec:paths``.
   * - R8
     - Unseen points at the quarter points of every final interval plus 8 draws would cost about 3 times the sweep, 394,000 points for six cells and 28 minutes on 2 cores for sg13g2_nand3_1 alone, with no line in the budget.
     - serious
     - A fixed seeded set of 6 skews per pair and 12 per triple at each condition, and 4 (slew, load) points per merge event. CI runs the bench on its fresh sample only.
     - The skews: ``tests/test_unseen.py`` and the ``unseen_*`` rows of ``signoff/ugli.toml`` (U11 to U20). The (slew, load) points: ``spec:mis_liberty``.
   * - R9
     - On a rectilinear grid a triple's 9 × 9 start takes 81 of 100 budgeted points, each refinement adds a whole row, and along the three tie lines the spacing never reaches the 4 ps needed, so a triple can take 3,500 points per condition.
     - serious
     - Store ``t_out`` and derive S and F from the analytic compositions. Triples use a triangulated grid with a 250-point cap and are reported not converged when capped.
     - ``ugli/table.py`` ``Sweep.interpolate`` and ``ugli/refine.py`` (``refine``, ``triangle_centres``), now on the sector cells of U1 and U2; ``tests/test_sectors.py::test_interpolation_in_the_last_triangle_of_a_sector`` (a surface that is not planar, values from the hand calculation in the test); ``tests/test_sweep_limits.py::test_triple_cap_just_past``. A capped triple is reported not converged, and the cap is 15,000 points (U6).
   * - R10
     - On 2 cores the sg13g2_nand3_1 sweeps with their unseen points took 28 minutes, the sign-reversal fault repeats that in its copy, and the unseen-point bench over the six-cell tables would take 5.4 hours.
     - serious
     - A small CI sample (the sg13g2_nand3_1 pairs at three conditions and one triple at one condition, widened by C6), and a fault build that re-sweeps one event at one condition.
     - CI runs pytest, a fresh sg13g2_nand3_1 Liberty, the CI sample of sweeps and signoff with the unseen-point bench and the sign-reversal fault (``tools/test``).
   * - R11
     - Monte Carlo decks at 640.8 ps and 108 fF took 4.2 to 5.4 s for 36 fixtures, so 7,400 decks would cost 9 to 11 core-hours, not 3.
     - serious
     - A 20 ps maximum step (3.0 s per deck, delays moved by 0.04 ps), checked against 5 ps at one point per cell, and a stop time from the nominal crossings.
     - Not built: ``spec:montecarlo``.
   * - R12
     - A sign-reversal fault without a ``build`` leaves the copy with clean tables, so nothing fails. Merely mirroring the pin is too weak as well, because F(s) and F(−s) of sg13g2_nand3_1 differ by only 4.4 ps against a 5.7 to 6.5 ps bound at 174 ps and 23.4 fF.
     - serious
     - The analysis keeps the intended arrivals and stores ``t_out`` from the first pin, so a reversed stimulus is off by about twice the skew. The fault's build re-sweeps one event and ``fails`` names its unseen-point item.
     - The ``[[fault]]`` of ``signoff/ugli.toml`` and ``tests/test_unseen_fault.py`` (U13). ``tests/test_second_simulation.py::test_sweep_output_time_against_hand_deck`` compares one sweep point with an independently written deck, which a reversed skew would fail.
   * - R13
     - A bound of 5 % of the delay or 2 ps passes a table of zeros where the shift is small. sg13g2_nand3_1 A, C rising at 18.6 ps and 1 fF has a worst slow-down of 2.8 ps against a 3.1 ps bound.
     - minor
     - 5 % of the simulated shift or 2 ps, whichever is larger, with the shift defined as in C3.
     - ``benches/unseen.py``; ``tests/test_unseen_bench.py`` bound cases at 10 ps and 100 ps shifts.
   * - R14
     - sg13g2_o21ai_1 pin B1 has only ``when (!A1*A2)`` in the kit. With A2 = 0 the table baseline showed an 8.6 ps slow-down with no MIS at all, and with A1 = A2 = 1 a 29.8 ps speed-up.
     - minor
     - Fall back to the plain arc and mark it. The action uses our own baseline, and the end offsets are reported beside the errors.
     - ``ugli/mis.py`` ``Sweeper.kit_arc`` marks the fallback and the report notes it; ``tests/test_mis.py::test_o21ai_fallback``.
   * - R15
     - The cache key missed the OSDI binaries that ``.spiceinit`` loads, so a rebuilt ``psp103.osdi`` would serve stale results.
     - minor
     - Hash the resolved OSDI and model files, and write entries to a temporary name before renaming.
     - ``tests/test_pool.py::test_key_follows_osdi`` and ``test_key_follows_included_model``.
   * - R16
     - OpenSTA warns that the library already exists when the ``-min`` and ``-max`` Liberty share a library name.
     - minor
     - Distinct library names for the early and late files.
     - Not built: ``spec:mis_liberty``.
   * - R17
     - ``set_timing_derate`` takes cells, not arcs, so one factor per arc collapses to the cell's extreme in the Tcl.
     - minor
     - Report the per-cell factor that the Tcl applies beside the per-arc factor.
     - Not built: ``spec:derate_tcl``.
   * - R18
     - ngspice prints 6 significant digits, which is 0.1 ps past 10 ns, so a 0.01 ps comparison can turn on rounding.
     - minor
     - Measure delays as trigger-target differences.
     - ``ugli/decks/sis_edge.sp.j2`` and ``mis.sp.j2``; ``tests/test_second_simulation.py``.
   * - R19
     - The kit's statistical file is centred on the typical models, so Monte Carlo at slow_1p08V_125C cannot reproduce ``mos_ss``.
     - minor
     - Monte Carlo at the typical corner only, stated in the report at other corners.
     - Not built: ``spec:montecarlo``.
   * - R20
     - The SIS budget was undercounted. The first midpoint round alone adds 84 points to each 49-point table, and the kit's 43 timing groups become 53 under our arc rule.
     - minor
     - Budget recounted (about 21,000 points for six cells, with the centre checks of R21).
     - The cold sg13g2_nand3_1 run of ``ugli run --jobs 8`` at commit 0e387dc (empty cache) simulated 3382 SIS fixtures for 3 timing groups (6 tables, 110 to 210 entries each after refinement) in 48.6 s with 8 workers. ``tests/test_logic.py::test_timing_group_counts`` holds the 53 groups.
   * - R21
     - signoff checks points that are off the grid in both axes at once (slew 1885 ps with 12.2 fF on sg13g2_nand3_1). Midpoint checks along each axis leave the centre of a cell unbounded, and the kit's own tables miss there by up to 10.6 %.
     - serious
     - The SIS refinement also simulates the centre of every cell and adds its slew or load where it misses.
     - ``ugli/sis.py`` ``EdgeTable.checks``; signoff's arcs check in CI.
   * - R22
     - Triple tables triangulated by Delaunay over the whole skew plane: at 96 skew pairs drawn with seed 20261220, 22 missed 5 % of the shift or 2 ps, worst by 18.5 times the bound (Af_Bf_Cf at 2507.4 ps and 300 fF), and every triple hit its 250-point cap.
     - serious
     - Triangulate each arrival-order sector between the tie lines on its own, and let the unseen-point bench in CI judge the result. Built as the sector cells of U1 and U2, with the bench of U11 to U20.
     - U1, U2 and U27; the ``unseen_*`` rows of ``signoff/ugli.toml``.
   * - R23
     - 24 fixtures side by side in one deck took 22.0 s against 6.1 s of summed analysis, because every fixture steps at every other fixture's breakpoints, while one ngspice per fixture pays 0.35 s for the model section each time.
     - serious
     - One analysis per fixture in a long-lived ngspice per worker, which reads the models once per circuit shape and runs the other fixtures of that shape with ``alterparam``, ``reset`` and ``tran``, with a cache entry per fixture. On 24 scattered skew points of Ar_Br_Cr at 18.6 ps and 300 fF, three runs of ``benches/pool_overhead.py`` at commit fec343a in a row put the wall time at 5.8 to 7.0 times the fixtures' own analysis time side by side, 2.91 to 2.93 times with one ngspice each, and 1.03, 1.30 and 1.52 times in one long-lived worker, so the goal of 1.3 was met in two of the three runs.
     - ``tests/test_second_simulation.py::test_batched_deck_and_long_lived_worker_agree`` (24 fixtures both ways within 0.05 ps); ``benches/pool_overhead.py``.
   * - R24
     - Every sg13g2_nand3_1 arc was avoid, decided by the 2507.4 ps conditions alone, and early factors of −2.105, −1.211 and −0.785 were printed where the SIS or MIS delay is not positive.
     - serious
     - Actions and factors per condition and over the conditions up to the job's largest input slew, and n/a where a delay is not positive.
     - P13 and P14.
   * - R25
     - A sweep that failed was skipped by the arc verdicts, so an arc whose worst case sat in the failed sweep was reported from the others, and ``ugli sweep`` exited 0.
     - serious
     - An arc with a failed sweep is not measured and the command exits non-zero.
     - P11.
   * - R26
     - A fixture whose ``tran`` aborts at 500 ps printed values in a long-lived worker with control-mode ``meas`` and ngspice exited 0, with the error on stderr and out of order.
     - serious
     - ``.meas`` lines stay in the netlist, each fixture must reach its stop time, stderr is merged into an unbuffered stdout with a marker after each fixture, and a cut-short result is never cached.
     - ``tests/test_pool.py::test_aborted_transient_is_not_measured``, ``test_fixture_must_reach_its_stop_time``, ``test_failed_measure_leaves_its_neighbours_measured``.
   * - R27
     - Each ``tran`` keeps its plot, so 200 runs of one fixture grew ngspice from 17 to 59 MB.
     - serious
     - ``destroy all`` after each fixture.
     - ``tests/test_pool.py::test_memory_stays_flat`` (1,000 runs).
   * - R28
     - A 30-minute guard per ngspice process kills a healthy long-lived worker and leaves a hung fixture unnoticed for 30 minutes.
     - serious
     - A deadline per fixture, 20 times its expected analysis time and at least 60 s. On expiry the worker restarts, the fixture is tried once more in the fresh ngspice (K16), and a second failure fails that fixture alone.
     - ``tests/test_pool.py::test_stopped_ngspice_is_tried_again_after_its_deadline``, ``test_stopped_ngspice_fails_at_its_second_deadline``.
   * - R29
     - A job limit of 174 ps judged on the 18.6 ps conditions alone would read derate 1.12 for Ar_Br_C1 at 1 fF, where 174 ps itself needs 1.26 (avoid).
     - serious
     - Judge every condition up to and including the first swept slew at or above the limit.
     - P14; ``tests/test_report.py::test_overall_action_up_to_the_input_slew_limit`` with a limit of 174 ps.
   * - R30
     - A glitch limit on the signed onset skew lets sg13g2_nand3_1 A↑B↓ pass (runts from +36 ps) and flags its mirror A↓B↑ (runts from −52 ps), the same dip of Y. sg13g2_xnor2_1 A↑B↑ has runts on both sides.
     - serious
     - Judge the distance from zero of the nearest runt onset on each side, and report two onsets for two-sided windows.
     - ``tests/test_hazard.py::test_glitch_flag_just_past_the_limit_on_both_sides`` and ``test_nearest_onset_over_both_sides``; in the run of the budget table A↑B↓ and A↓B↑ are judged by their spreads of 38.5 and 54.2 ps.
   * - R31
     - The last fixture's netlist ``.meas`` results are printed a second time after a ``.control`` block ends in batch mode.
     - minor
     - Results are read only up to each fixture's marker, and a measure printed twice fails its fixture. Pipe mode has no ``.control`` block whose end prints again.
     - ``tests/test_pool.py::test_result_printed_twice_fails_the_fixture``.
   * - R32
     - An ``alterparam`` that makes PWL times run backwards only warns, and ngspice returns a number (−278 ps).
     - minor
     - Ramp starts and ramp times are checked before each run, and the PWL warning is a run error.
     - ``tests/test_pool.py::test_backwards_stimulus_is_refused_before_the_run``, ``test_backwards_pwl_warning_fails_the_fixture``.
   * - R33
     - Reconvergent merges are not continuous in skew. sg13g2_o21ai_1 at 18.6 ps and 1 fF, B1 rising at 0 and A1 at 200 ps: with A2 falling at 25 ps the intermediate dip reaches 0.605 V and the first fall of Y is at 244.29 ps, with A2 at 30 ps it reaches 0.449 V and the first fall is at 28.86 ps. Cells that straddle the step miss unseen points near it by about 200 ps.
     - serious
     - The intermediate pulse is typed and its onset found like a hazard's, and the onset boundary cuts the table into regions that are refined on their own. The bench judges the region of a point first, then its crossing within the region, with seeds on both sides of every boundary.
     - The point and its boundary are built (``ugli/reconvergent.py``): ``tests/test_second_simulation.py::test_reconvergent_points_against_hand_decks`` measures this case at A2 = 25 and 30 ps against hand-written decks (one crossing at 244.29 ps with a 0.6055 V dip, and three with the first at 28.86 ps and a 0.4486 V dip), and ``tests/test_reconvergent.py::test_o21ai_boundary_between_the_points_of_the_review`` finds the boundary between them to 1 ps (about 25.2 ps). The tables cut into regions, the bench's region check and the seeds are not built, so the sweep still refuses these merges (``spec:reconvergent``).
   * - R34
     - A σ comparison of one delay between our draws and ngspice's ``mos_tt_stat`` cannot see most parameters. At sg13g2_nand3_1 pin A falling (18.6 ps, 20 fF) nmos ``dphibl`` and ``dphibo`` give 95 % of the variance and the 17 pmos parameters none, so a doubled σ of nmos ``ctl`` moves σ by 3.4 % and a parameter that never reaches the model by under 3 %, inside the 0.88 to 1.28 interval.
     - serious
     - Every parameter's value in the deck is read back and its mean and σ compared with ngspice's own draws over 200 seeds. Each parameter is moved ±3σ on an arc of its own device type, and those that move nothing are listed. σ is compared on one rise and one fall arc.
     - Not built: ``spec:montecarlo``.
   * - R35
     - The six-cell budget does not close at the nand3_1 goals. 70 pairs and 34 triples at nine conditions come to about 323,000 merge points and the hazards to 113,000 (4.0 hours on 8 cores), and the 48 reconvergent triples add about 400,000 (7.3 hours).
     - serious
     - Budget by event kind with measured counts per sweep. The main job's figure stands on ``signoff/pending`` until it is met, and the six-cell job runs on a Dask cluster.
     - The cost by event kind from measured sweeps of sg13g2_nand3_1 and a sample of sg13g2_a221oi_1 replaces this arithmetic (``doc/design.rst``, Cost of the skew sweeps): about 43 hours on 8 cores. ``spec:budget:triples``, ``spec:budget:main_job`` and ``spec:executor:dask`` on ``signoff/pending``.
   * - R36
     - The hazard goal of 10,000 points for nand3_1 is below what its start grids take alone (54 × 17 + 54 × 97 = 6,156), and the least-spread search needs six halvings at a 39 ps onset, at least 24 points per pulsing sector and threshold.
     - serious
     - The goal is restated from that floor, and the least-spread search fits the onset against direction within a sector and confirms the fit with one ray.
     - ``tests/test_hazard.py`` (least-spread fit), L8. The 108 hazard sweeps of nand3_1 took 11,665 points, under the 12,000 of the goal (``doc/design.rst``, Budgets).
   * - R37
     - The timed-path bracket needs the MIS-bounded Liberty of every nand3_1 merge at all nine conditions, which with today's CI run and a reduced Monte Carlo comes to about 75 minutes on 2 cores.
     - serious
     - CI sweeps the tied chain's triple only at the index conditions that bracket the chain's (slew, load) points. The nine-condition run stays in the main job.
     - Not built: ``spec:paths``.
   * - R38
     - A kink near a tie line gives up to twice the checked miss. sg13g2_nand3_1 with A and C rising at 18.6 ps and 300 fF bends near −10 ps against an own tie at −14.7 ps, and the interval −20 to 60 ps misses by 5.35 ps at its midpoint but by 7.11 ps at 0 ps. The bound taken at the check point alone can also be larger than at the worst point of the interval.
     - minor
     - A quarter of the bound within one input ramp of a tie line, and the least bound over the check point and its ends or corners.
     - ``tests/test_refine_bound.py`` (shares just past their limits, the quarter share, the least bound in both orders), L3 and L10.
   * - C1
     - sg13g2_o21ai_1 with B1 rising at 0, A2 falling at 1 ns and A1 rising at 2 ns crosses 0.6 V three times, at 29.5, 1060.1 and 2045.0 ps (18.6 ps, 1 fF), and at 410.7, 1592.4 and 2289.9 ps (329.4 ps, 64.8 fF, where the middle pulse is a runt peaking at 0.931 V). A2 falling can only raise this output, yet t_late and t_early as first defined include it, and 48 of the 152 merges can cross three times.
     - serious
     - Reconvergent merges become a separate kind. The first and last crossings to the final value are compared with STA early and late, and only arcs that exist for that output edge are composed.
     - ``ugli/logic.py`` ``Event.reconvergent``; ``tests/test_logic.py::test_reconvergent_merges`` (48 events). The sweep refuses them: ``spec:reconvergent``.
   * - C2
     - sg13g2_nand3_1 with all inputs falling together at 96.6 ps and 23.4 fF gave an output slew of 45.75 ps against 107.4 to 115.5 ps for single inputs (a ratio of 0.40 to 0.43). A second NAND3 driven by that waveform was 31 to 40 ps faster than when driven by the single-input waveforms (0.41 to 0.54 ps of delay per ps of slew), so an early library with SIS slews can miss a hold violation.
     - serious (the 31 to 40 ps in the next stage is many times the 2 ps or 5 % bound)
     - The early Liberty takes the fastest SIS or MIS output slew and the late Liberty the slowest, both checked at unseen points, and the bracket includes a path where a tied stage drives single-input stages.
     - Not built: ``spec:mis_liberty``.
   * - C3
     - sg13g2_o21ai_1 all rising at 2507.4 ps and 300 fF, with A1 at 0, B1 at 4 ns and A2 at 8 ns, gave t_out = 6230.7 ps, S = −3888.1 ps and F = +4101.8 ps, while the output less the SIS output time of B1 (the input that lets the output fall) is +1.1 ps. A bound of 5 % of F would allow 205 ps.
     - serious
     - The shift is t_out less the SIS output time of the controlling input in that arrival order, and the bound stays at 5 % of that shift or 2 ps.
     - ``benches/unseen.py``; ``tests/test_unseen_bench.py`` real-point tests, worked out from t_out, t_c and d_c.
   * - C4
     - sg13g2_nand3_1 with C = 1, A rising and B falling at 18.6 ps and 1 fF has no crossing up to skew 38 ps, runts from 40 to 59 ps and full pulses from 60 ps to the end of the sweep at 300 ps. A window of full pulses therefore measures the sweep range, and every hazard would be flagged.
     - serious
     - Report the onset skews of runts and full pulses, mark a window that reaches the range end as open, and apply the glitch limit to the onset skew.
     - ``tests/test_hazard.py::test_window_to_the_range_end_is_open``, ``test_window_closing_one_ps_inside_the_range_is_closed``.
   * - C5
     - sg13g2_nand3_1 A and B falling at 329.4 ps have a worst speed-up of −42.73, −62.93 and −99.83 ps at 1, 20 and 64.8 fF. The line between 1 and 64.8 fF gives −59.73 ps at 20 fF, a miss of 3.20 ps (5.08 %) against a 3.15 ps bound, and for A and B rising the worst slow-down of 37.49, 35.09 and 36.66 ps is missed by 2.15 ps (6.1 %). Both extremes sit on the kink of the compositions.
     - serious
     - Add slews and loads where the interpolated worst shift misses simulation by more than half the bound, search only near the known worst skews at added points, and budget those runs.
     - Not built: ``spec:mis_liberty``.
   * - C6
     - The CI sample (pairs at three diagonal conditions and one triple at one condition) lacks the data that the timed-path bracket needs, which takes both tied triples over the whole table.
     - serious
     - In CI, sweep all six sg13g2_nand3_1 merge pairs and both merge triples at all nine conditions. Measured with ``ugli sweep --jobs 2`` on an empty cache: 7990 fixtures in 634 s at commit 5219406, close to the 11 minutes estimated once each ngspice run was held to one thread (893 s with eight workers before that), and 8004 fixtures in 1378 s at commit 7cb84d7, after the 16-segment ramps of N2. Either fits CI's 60 minutes beside the 424 s of ``tools/test``.
     - Not built: ``spec:paths``.
   * - N1
     - The first triple settling rule (one point per arrival order, arrivals at least R/2 apart) put a second falling input R/2 after the first, before the output crossed. sg13g2_nand3_1 all falling at 18.6 ps and 300 fF changed by 190.2 ps between R and 2R, so a settled triple was doubled.
     - serious
     - Check every point of an R/2 raster on the edge of the square where the controlling input lies at least R from both others.
     - ``ugli/mis.py`` ``end_points``; ``tests/test_mis.py::test_triple_settling_points_keep_the_controlling_input_apart``.
   * - N2
     - With a single-segment ramp the result depended on the step and on the other fixtures of the deck. sg13g2_nand3_1 A and B rising at 18.6 ps into 300 fF gave 1837.59 ps alone and 1838.66 ps beside 38 other skews at a 20 ps step, against 1839.02 ps at 1 ps, which is more than the 1 ps split and settling thresholds.
     - serious
     - Every input ramp is written as 16 PWL segments, whose corners are breakpoints.
     - ``ugli/decks/ramp.sp.j2``; ``tests/test_second_simulation.py::test_sweep_point_does_not_depend_on_step``, and since each fixture runs as its own analysis no fixture shares a deck.
   * - N3
     - The action came from our own baseline only, so it did not hold for a design timed with the kit Liberty. At 2507.4 ps and 1 fF our SIS delays are 6 to 10 % longer than the kit's, and against the kit every falling-output event there shows S of about +24 to +26 ps.
     - serious
     - Each arc gets an action and derate factors against each baseline, and the report says which Liberty each one holds for.
     - ``ugli/verdicts.py`` ``arc_verdicts``; ``tests/test_report.py::test_both_baselines_get_an_action``; ``reports/typ_1p20V_25C/sg13g2_nand3_1.md``.
   * - N4
     - The 9 by 9 start, the tie-line points and the tie point come to 105 to 108 points with 171 to 177 triangles, so the 250-point cap stops the first centre round part way, and the unchecked triangles were those late in Delaunay's order.
     - serious
     - Centres are checked in order, those crossing a tie line first and then the largest. The cap still stops every triple.
     - ``ugli/refine.py`` ``triangle_centres``. The cap no longer stops the triples (U1, U6).
   * - N5
     - Delaunay does not keep the tie lines as edges: the B = C line was an edge in none of its 7 segments at three conditions. Points are also seeded on halves of tie lines where the output has no crease.
     - minor
     - Fixed by the sector cells (U1): every tie ray is a side of the cells on both sides of it, so no triangle crosses one, and no point is seeded off the cells.
     - ``tests/test_sectors.py::test_sector_cells_follow_the_creases``.
   * - N6
     - The pair's start grid cannot hold the kink of the own compositions, because the own delays run in the same first deck (18.6 ps, 1 fF, A and B rising: kit kink −9.4 ps, own kink −10.97 ps).
     - minor
     - The own kink is added in the first refinement round, as the code already did, and the design says so.
     - ``ugli/refine.py`` ``pair_round``; ``doc/design.rst``.
   * - N7
     - At a kink both compositions are equal, and the factor depended on which pin took the tie (1.121 against A, 1.096 against B, for S of about 5.2 ps at s = −10.97 ps, 18.6 ps, 1 fF).
     - minor
     - A tie counts for every tied pin. The factor is (d + S) / d, as the design states.
     - ``ugli/table.py`` ``tied``; ``tests/test_report.py::test_tie_at_the_kink_counts_for_both_pins`` and ``test_tie_at_the_kink_counts_for_both_pins_early``, where only the tie gives the pin that argmax and argmin do not pick its worst value.
   * - N8
     - The budget table counted 144 triples at 250 points as up to 320,000 (it is 324,000) and counted hazard triples among the swept ones. Only 70 pairs and 34 triples are non-reconvergent merges.
     - minor
     - Budgets restated per event kind, with the measured rate of 0.34 worker-seconds per sweep fixture.
     - ``doc/design.rst`` Budgets; ``tests/test_logic.py::test_swept_merges``.
   * - N9
     - CI swept only one pair, so triangulation, tie seeding, the cap and triple settling never ran in CI.
     - minor
     - One triple at 18.6 ps and 1 fF is swept in pytest.
     - ``tests/test_cli.py::test_sweep_one_triple_end_to_end``.
   * - P1
     - ``test_tie_at_the_kink_counts_for_both_pins`` built its tie where argmax already picks the pin it checks, so crediting only the argmax pin passed it.
     - minor
     - The tie is now the only slow-down (and, in a second test, the only speed-up) of the pin that argmax and argmin do not pick.
     - ``tests/test_report.py::test_tie_at_the_kink_counts_for_both_pins`` and ``test_tie_at_the_kink_counts_for_both_pins_early``.
   * - P2
     - ``test_triangle_interpolation_off_grid`` used a plane, which any triangle reproduces, so forcing simplex 0 in ``Sweep.interpolate`` passed it.
     - minor
     - ``s1 s2 + s1 + 2 s2`` on nine points with one Delaunay triangulation, with the weights and values of three queries worked out in the test, one of them in a corner triangle.
     - Replaced with the sector cells by ``tests/test_sectors.py::test_interpolation_in_the_last_triangle_of_a_sector``.
   * - P3
     - ``test_both_baselines_get_an_action`` checked keys only, so computing the kit-table action from the own lists passed it.
     - minor
     - Own S = 1.9 ps against 31 ps delays gives none, and kit S = 2.9 ps on the kit's 30 ps arcs gives derate 1.097.
     - ``tests/test_report.py::test_both_baselines_get_an_action``.
   * - P4
     - R5 named ``test_settling_just_past_limit`` as its cover, but that test calls ``settled()`` only. ``_settle``, ``end_error``, ``controlling`` and range doubling had no test.
     - minor
     - A sweeper whose fixtures are a closed-form ``t_out`` (``tests/test_sweep_limits.py::StandIn``) runs the whole sweep without ngspice.
     - ``tests/test_sweep_limits.py``: ``test_controlling_input_follows_the_arrival_order``, ``test_end_error_against_the_controlling_input``, ``test_settled_sweep_keeps_its_range``, ``test_range_doubles_just_past_the_settle_limit``, ``test_range_doubles_twice_at_most``.
   * - P5
     - The SIS refinement limits had no case just past them: the 2 ps floor, a miss in slew only and the 4-round limit.
     - minor
     - Cases at 0.95 and 1.05 ps on a 30 ps arc, a slew 1.2 and 1.3 ps off with an exact delay, and a characteriser whose delays wiggle too fast for any index, which stops after the grid and 4 rounds.
     - ``tests/test_sis.py::test_refinement_floor_of_two_ps``, ``test_refinement_miss_in_slew_only``, ``test_refinement_stops_after_four_rounds``.
   * - P6
     - The none bound had no case on the speed-up side, and the 2 ps floor none past it.
     - minor
     - −4.9 and −5.1 ps on 100 ps, and 2.1 and −2.1 ps on 30 ps.
     - ``tests/test_mis.py::test_none_bound_on_the_speed_up_side``, ``test_none_floor_just_past_on_both_sides``.
   * - P7
     - The sweep limits (80 points per pair, 5 pair rounds, the 1 ps split, 2 range doublings, 250 points per triple) had no case past them.
     - minor
     - Each is run on the closed-form stand-in with a ``t_out`` that is not linear (``|s|^1.5`` and ``sqrt(|s|)``), with the miss set to 0.99 and 1.01 ps where the limit is a threshold.
     - ``tests/test_sweep_limits.py``: ``test_pair_split_just_past_one_ps``, ``test_pair_stops_after_six_rounds``, ``test_pair_cap_of_120_points``, ``test_range_doubles_twice_at_most``, ``test_triple_cap_just_past`` (limits as changed by U6 and U28).
   * - P8
     - Found by the stand-in of P7: where every tie-line seed of a triple already lies on the start grid (equal own delays), the seeding round requested nothing, the refinement loop ended, and the triple was left unrefined at 81 points, not converged, with a last miss of 0 ps.
     - serious
     - The centre checks start in the seeding round when there is nothing to seed. The sg13g2_nand3_1 triples always have seeds, so their decks and results are unchanged.
     - The sector cells have no seeding round, because every corner of a sector is a cell corner from the start (U1); ``tests/test_sweep_limits.py::test_triple_bowl_stops_at_its_cap`` runs with equal delays.
   * - P9
     - ``sis.group_tables``: changing ``max`` to ``min`` for the plain group of a pin with several states passed every test.
     - minor
     - Delays of 100 and 120 ps in both orders give 120 ps.
     - ``tests/test_sis.py::test_plain_group_takes_the_largest_delay``.
   * - P10
     - The settle change ``max(changes, key=abs)`` and the worst S and F per source (``write_events``) and per arc (``arc_verdicts``) had no test with unequal values in both orders.
     - minor
     - ``table.largest_change`` with [+0.4, −1.2] and [−1.2, +0.4], and both orders of points and of sweeps.
     - ``tests/test_mis.py::test_settle_change_is_the_largest_in_both_orders``; ``tests/test_report.py::test_events_csv_worst_both_orders``, ``test_worst_slow_down_over_sweeps_both_orders``, ``test_worst_speed_up_over_sweeps_both_orders``.
   * - P11
     - A sweep with ``failed`` set was skipped by ``arc_verdicts``, so with two sweeps of which the one holding S = 50 ps failed the arc still got an action from the other, and ``ugli sweep`` exited 0. ``action([], [])`` returned none.
     - serious
     - Every arc of a failed sweep's event reads not measured with the sweep and its first failure named, the command exits non-zero after writing its outputs, and ``action`` refuses an empty input (R25).
     - ``tests/test_report.py::test_failed_sweep_leaves_its_arcs_not_measured``, ``test_failed_sweep_reads_not_measured_in_report``; ``tests/test_mis.py::test_nothing_to_judge_fails``; ``tests/test_cli_verdicts.py::test_failed_sweep_makes_sweep_exit_non_zero`` and ``test_failed_sweep_makes_run_exit_non_zero``.
   * - P12
     - The report header wrote "unknown" when git failed, and took a failed ``git status`` for a clean tree.
     - minor
     - Both are errors that name the git command. Git runs in the package's own folder, so the commit is that of the code that made the report.
     - ``tests/test_report.py::test_commit_outside_a_repository_fails``, ``test_failed_git_status_fails``.
   * - P13
     - The report printed early factors of −2.105, −1.211 and −0.785, where the SIS delay or the MIS delay d + F is not positive and (d + F) / d is no factor.
     - serious
     - Such a factor is n/a with its reason, and the action at that condition is avoid (R24).
     - ``tests/test_mis.py::test_non_positive_mis_delay_is_avoid_with_no_factor``, ``test_non_positive_sis_delay_is_avoid_with_no_factor``, ``test_mis_delay_just_past_zero``; ``tests/test_report.py::test_factor_na_is_printed_with_its_reason``, ``test_share_of_a_negative_delay_is_na``.
   * - P14
     - Every arc of sg13g2_nand3_1 was avoid, decided by the 2507.4 ps conditions alone, so a designer whose paths see 18.6 to 329.4 ps slews could not tell that a derate may do there.
     - serious
     - The action and both factors at each of the nine conditions, and the overall action up to and including the first swept slew at or above the design's largest input slew (``[verdict] max_input_slew_ps``, by default the kit's ``default_max_transition``) (R24, R29).
     - ``tests/test_mis.py::test_judged_slews``; ``tests/test_report.py::test_overall_action_up_to_the_input_slew_limit`` (limits 18.6, 174, 329.4, 329.5 and 2507.4 ps), ``test_limit_beyond_the_swept_slews_is_marked``; ``reports/typ_1p20V_25C/sg13g2_nand3_1.md``.
   * - P15
     - The plain timing group of a pin with several states took, at each point, the slew of the state with the slowest delay, though a reader without conditions needs the largest slew too.
     - minor
     - The largest delay and, apart from it, the largest slew. No sg13g2_nand3_1 pin has several states, so its Liberty is unchanged.
     - ``tests/test_sis.py::test_plain_group_takes_the_largest_slew_apart_from_the_delay``.
   * - P16
     - ``sis.time_step`` divided the output slew by a typed 0.6.
     - minor
     - The edge time comes from the library's slew thresholds and ``slew_derate_from_library``, as the input ramps do (``Thresholds.ramp_ps``). For ihp-sg13g2 the steps, and so the decks, are unchanged.
     - ``tests/test_sis.py::test_time_step_follows_the_slew_thresholds``.
   * - P17
     - ``liberty_write.py`` said that energy is the voltage unit times the capacitance unit.
     - minor
     - The comment says C·V², the capacitance unit times the voltage unit squared. The scale was right because the voltage unit is 1 V.
     - ``tests/test_second_simulation.py::test_rise_energy_of_written_liberty`` and ``test_fall_energy_of_written_liberty``.
   * - P18
     - ``pending.accuracy_rows`` needed a name before ``spec:``, so ``spec:heldout`` with a measured reason passed ``ugli pending``.
     - serious
     - signoff's arcs and reference checks never stand on the list. The project's gates (unseen points, timed paths) stand only with a reason that opens with "not built yet" and gives no measured figure. A left-out part stands under its own key with its measured error. The committed list is held to these rules.
     - ``tests/test_pending.py``: ``test_signoff_gate_never_stands``, ``test_unbuilt_gate_stands``, ``test_gate_with_a_measured_figure_fails``, ``test_left_out_part_stands_with_its_measured_error`` (each in both spellings), ``test_gate_just_past_not_built``, ``test_committed_list_holds_no_gate``; since the unseen gates were built, ``test_built_gate_never_stands``.
   * - P19
     - ``spec:executor:dask`` said that the pool takes no other executor, but ``Pool`` accepts any ``concurrent.futures.Executor``.
     - minor
     - The row now names what is missing: the ``--executor`` option, a Dask client started from it, and a test on a local cluster, and why threads are all that work today.
     - ``signoff/pending``.
   * - P20
     - ``config.load`` accepted unknown keys and typos (``pair_capp = 5``), ``pair_cap = true`` as 1, ``pair_cap = 0`` and ``pair_rounds = -3``, and ``cells = "sg13g2_nand3_1"`` as a list of letters. ``pair_cap = "eighty"`` first failed inside the sweep after the start and settle runs, and ``refine_rounds = "four"`` gave a bare ``ValueError``.
     - serious
     - One schema for every key of the job, checked when the job is read, with the file, key, value and what is allowed in one line (see Job configuration in ``doc/design.rst``).
     - ``tests/test_config.py`` (``test_unknown_key``, ``test_unknown_section``, ``test_wrong_type``, ``test_cells_as_string``, ``test_range_limit``, ``test_pair_cap_below_start_points``, ``test_triple_cap_below_start_grid``, ``test_corner_missing_key``, ``test_default_missing_key``, ``test_unknown_corner`` and others).
   * - P21
     - ``--condition 18.6``, ``abc,1`` and ``18.6,1.0,5`` ended in a traceback, ``nan,1`` reached ngspice as ``nanp``, ``--jobs 0`` ran on every core and ``--jobs -1`` on one, and ``--cell sg13g2_nosuchcell`` and the kit ``nokit`` ended in tracebacks.
     - minor
     - Each is one line naming the value and what is allowed, with exit code 2, before any deck runs. A condition must also lie inside the kit's delay index.
     - ``tests/test_cli.py``: ``test_garbled_condition``, ``test_condition_outside_index``, ``test_condition_on_index_ends``, ``test_config_condition_outside_index``, ``test_bad_jobs``, ``test_unknown_cell``, ``test_unknown_job_cell``, ``test_config_with_unknown_kit``, ``test_config_with_unknown_key``, ``test_unknown_corner_option``.
   * - P22
     - In the kit Liberty header, swapped slew thresholds passed the header check and failed later as "f0_tout is not finite", equal ones gave ``ZeroDivisionError``, and a duplicated attribute gave an ``AssertionError`` from the parser.
     - minor
     - The lower slew threshold must lie below the upper one for each edge, and a repeated top-level attribute is an error that names it. ``default_max_transition`` is read and must be positive. A repeated attribute inside a template or cell group still gives the parser's ``AssertionError`` (not handled).
     - ``tests/test_liberty_read.py``: ``test_header_slew_thresholds_swapped``, ``test_header_slew_thresholds_equal``, ``test_header_slew_thresholds_other_edge``, ``test_header_slew_thresholds_just_apart``, ``test_header_duplicated_attribute``, ``test_header_missing_default_max_transition``, ``test_header_garbled_default_max_transition``, ``test_kit_default_max_transition``.
   * - P23
     - A sweep narrowed with ``--event`` or ``--condition`` overwrote the committed report and the cell's ``points.csv`` and ``events.csv`` with only what it ran.
     - serious
     - A narrowed sweep writes under ``build/mis/CORNER/CELL/narrowed/SELECTION/``, never writes the committed report, and refuses ``--report``.
     - ``tests/test_cli.py::test_narrowed_sweep_leaves_committed_outputs``, ``test_report_with_narrowing``, ``test_committed_report_refused_when_narrowed``, ``test_selection_name_ignores_order``.
   * - P24
     - ``doc/design.rst`` said that tie-point seeding cut the last centre miss of Ar_Br_Cr at 18.6 ps and 300 fF to 7.5 ps (commit b1b2fcc), but the run that made the report ended at 152.5 ps.
     - minor
     - The document gives the figure of the run it names: 152.5 ps at 250 points in ``ugli run --jobs 6 --cache /work/ugli_cache`` at commit e95343f on an empty cache, which also reproduced every figure of the committed report.
     - ``doc/design.rst`` (Skew sweeps).
   * - P25
     - Hand-written decks were missing for an output-rise event, the skew order of a triple, the sweep's own SIS baseline against the written Liberty, an end offset, the pin capacitance on the falling edge and ``fall_power``.
     - minor
     - Six hand-written decks. Af_Bf_C1 at s = −30 ps gave t_out 1.019 ps and F 2.052 ps in the product against 1.018 and 2.052 ps. Ar_Br_Cr gave 95.26 ps at (20, 40) and 91.62 ps at (40, 20), 3.65 ps apart, both within 0.003 ps of the decks. The own SIS delay of A at 329.4 ps and 64.8 fF was 536.34 ps against 536.37 ps written. The end offsets at ±120 ps agreed within 0.002 ps, and the falling capacitance within 0.01 %. The falling-output energy of pin A at 18.6 ps and 1 fF is only about −0.064 fJ, which ngspice resolves to about 0.0025 fJ (the deck moved by that much between steps of 0.1 and 1 ps), so that test holds 0.005 fJ and not 3 %.
     - ``tests/test_second_simulation.py``: ``test_sweep_fast_error_against_hand_decks``, ``test_triple_skew_order_against_hand_decks``, ``test_sweep_baseline_against_written_liberty``, ``test_end_offsets_against_hand_decks``, ``test_pin_capacitance_of_written_liberty`` (both edges), ``test_fall_energy_of_written_liberty``.
   * - Q1
     - Every ugli process used the same ``build/run/worker0..N``. Two sweeps of different events on one cache, with ngspice's start delayed by 1 s, wrote each other's numbers into the cache with exit 0 (Ar_Br_C1 then read a speed-up of −88.0 ps where it has none).
     - serious
     - Each pool makes its own run root ``build/run/PID-XXXX/`` with a folder per worker and removes it when it closes, and a cache entry carries the key of what it holds, checked on every read.
     - ``tests/test_pool.py::test_run_folders_belong_to_one_pool``, ``test_damaged_entry_is_reported_and_missed`` (an entry holding another key).
   * - Q2
     - A cache entry with one number changed in valid JSON was used silently, a truncated one made every rerun fail until it was deleted, and one with a key removed gave not measured with nothing simulated again.
     - serious
     - An entry holds its key, measures, deck and a checksum of key and measures. One that does not check out is reported with its file name and simulated again.
     - ``tests/test_pool.py::test_damaged_entry_is_reported_and_missed`` (a changed number, half an entry, no values, another key, an empty file), ``test_damaged_entry_is_simulated_again``, ``test_racing_puts_leave_one_whole_entry``.
   * - Q3
     - A stopped ngspice (SIGSTOP) stalled the run until the 30-minute guard, SIGINT to ugli did not end it, and a killed ngspice ended the whole job.
     - serious
     - The deadline per fixture of R28. ngspice runs in a session of its own and ugli kills every worker at a Ctrl-C. A worker whose ngspice dies is restarted and the fixture tried once more, and a second death fails that fixture alone.
     - ``tests/test_pool.py::test_stopped_ngspice_fails_at_its_second_deadline``, ``test_interrupt_ends_every_ngspice_and_leaves_whole_entries``, ``test_killed_ngspice_is_restarted``, ``test_ngspice_that_dies_twice_fails_the_fixture``.
   * - Q4
     - The Liberty, ``points.csv`` and the reports were written in place, so an interrupted run left half a file.
     - minor
     - Every output file and cache entry is written to a temporary name of its own in the target's folder and renamed (``files.replacing``).
     - ``tests/test_files.py``.
   * - Q5
     - ``mis.py`` (544 lines) held verdict arithmetic, the sweep table, fixtures, deck batching and both refinement algorithms, refinement kept its state in dicts keyed by ``id(sweep)``, and tests built stages with ``__new__``.
     - minor
     - One module per job (the Modules table in ``doc/design.rst``), refinement rounds with their state on the sweep and a request type, a frozen cell view passed to every fixture builder, and a Liberty writer with one function per group. A warm run after the split simulated nothing, and its Liberty and report equalled the committed ones but for their headers.
     - ``tests/test_sis.py``, ``tests/test_sweep_limits.py`` and ``tests/test_mis.py`` build every stage through its constructor.
   * - Q6
     - The cache key was the text of a whole deck of up to 24 fixtures, so one changed fixture made its whole deck run again, and the title of a refinement round was part of every key.
     - minor
     - The key is the fixture's own deck, which ``ugli deck KEY`` writes out to run alone. Fixtures with one key are simulated once per run.
     - ``tests/test_pool.py::test_key_follows_one_byte_of_the_fixture``, ``test_key_follows_spiceinit``, ``test_key_follows_included_model``, ``test_key_follows_osdi``, ``test_key_follows_ngspice_version``, ``test_same_key_twice_is_simulated_once``, ``test_deck_runs_alone``.
   * - V1
     - A ``source`` that fails on a shape switch leaves the previous circuit loaded. In a pipe-mode run the next ``tran`` printed the old circuit's 1977.88 ps in the new fixture's output, and two more fixtures of the broken shape ran ``alterparam``, ``reset`` and ``tran`` on the old circuit and came back with its numbers, with no error line and the stop time reached.
     - serious
     - ``remcirc`` before every ``source``, and the shape's key in its title line, which ngspice repeats on every ``source`` and ``reset``. A fixture whose output does not name its own circuit fails, and the worker loads the shape afresh.
     - ``tests/test_pool.py::test_failed_source_after_a_good_shape_gives_no_numbers``, ``test_worker_that_runs_another_circuit_gets_no_numbers``.
   * - V2
     - ngspice keeps ``.param`` names in lower case and ``alterparam`` matches them exactly: ``alterparam start_B=150p`` printed ``Error: parameter 'start_B' not found, command 'alterparam' skipped``, and the run gave 1977.88 ps where the fixture alone gives 2001.46 ps. A worker that altered only changed parameters would carry old values, since ``alterparam`` edits survive ``reset``.
     - serious
     - Names are sent in lower case, every parameter is altered for every fixture, and any error line other than a failed measure fails the fixture.
     - ``tests/test_pool.py::test_skipped_alterparam_fails_the_fixture``, ``test_failed_measure_line_is_no_run_error``.
   * - V3
     - With ngspice in a session of its own, nothing but an explicit kill reaches it: a worker stand-in that ended on SIGINT left its ngspice at 100 % CPU 20 s later, a stopped ngspice stayed stopped after its parent was killed, and after a failed ``source`` a closed stdin left ngspice spinning on read().
     - serious
     - ``ugli`` kills every worker on Ctrl-C and on SIGTERM, and each ngspice gets a parent-death SIGKILL tied to the thread that started it, which is the pool's spawner thread (K9).
     - ``tests/test_pool.py::test_interrupt_ends_every_ngspice_and_leaves_whole_entries``, ``test_killed_ugli_leaves_no_ngspice``.
   * - V4
     - A numparam error (an undefined name, or a NaN from Python) makes ngspice ask ``Run Spice anyway? y/n`` on the pipe, which then reads the next commands, the marker among them, so the fixture waits out its 60 s deadline and is reported as a time-out.
     - minor
     - ``unset interactive`` at start-up, after which ngspice exits at once with its message, and every value is checked to be finite before the run.
     - ``tests/test_pool.py::test_numparam_error_fails_at_once``, ``test_backwards_stimulus_is_refused_before_the_run``.
   * - V5
     - ``.option interp`` carries over to the next circuit: a fixture after a shape that set it gave 827.482 ps on 151 points against 827.463 ps on 319 alone.
     - minor
     - A deck that sets any ``.option`` is refused. The templates set none.
     - ``tests/test_pool.py::test_option_lines_are_refused``.
   * - V6
     - A ``source`` without ``remcirc`` grew ngspice by 1.76 MB a shape switch, which a test of 1,000 runs of one shape cannot see.
     - minor
     - ``remcirc`` before every ``source`` (V1).
     - ``tests/test_pool.py::test_memory_stays_flat_across_shape_switches``.
   * - V7
     - After a ``reset``, ``run`` uses the literal ``.tran`` of the first fixture of the circuit, so a fixture whose own deck ran to 5 ns stopped at 3 ns.
     - minor
     - The worker sends ``tran`` with the fixture's own step and stop, in the digits of its own deck, and checks the end time.
     - ``tests/test_pool.py::test_deck_runs_alone``, ``test_fixture_must_reach_its_stop_time``.
   * - V8
     - In pipe mode each command is echoed on its prompt line, so a marker matched as a substring ends a fixture's output at the echo, and the real marker falls into the next fixture's output.
     - minor
     - The marker is matched only as a whole line.
     - ``tests/test_pool.py::test_failed_measure_leaves_its_neighbours_measured`` and every other test that runs several fixtures in one worker.
   * - V9
     - Each ``reset`` expands and parses the whole deck again, models included, 18 to 40 ms a fixture against a 0.12 s analysis, which the plan's cost model left out, so the 1.3 goal for the wall time against the analysis time is marginal (1.06, 1.45 and 1.72 in three runs on a shared machine).
     - minor
     - The reset cost is stated in the design. Not otherwise fixed: ``benches/pool_overhead.py`` gave 1.03, 1.30 and 1.52 in three runs at commit fec343a (R23), so the goal stays marginal at this size, where the first model load alone is about a tenth of the analysis time.
     - ``benches/pool_overhead.py``.
   * - V10
     - The key held no version of the entry layout or of the parsing, the ngspice version string is ngspice-45 for every build, and the checksum did not cover the stored deck that ``ugli deck`` writes out.
     - minor
     - The key covers an entry-format string and the ngspice binary, and the checksum covers the deck. The system ``spinit`` and the code models are still not hashed.
     - ``tests/test_pool.py::test_key_follows_ngspice_version``, ``test_key_follows_the_ngspice_binary``, ``test_damaged_entry_is_reported_and_missed`` (a changed deck among its cases).
   * - V11
     - ``ugli deck KEY`` wrote the deck alone, which then fails without the worker's ``.spiceinit`` or reads the user's own.
     - minor
     - It writes a folder with the deck and the worker's ``.spiceinit``.
     - ``tests/test_cli.py::test_deck_command_writes_a_deck_that_runs_alone``.
   * - V12
     - The architecture allows a Dask executor, which the chunks by shape, the kill at Ctrl-C and the run folders named by process cannot serve across hosts.
     - minor
     - Not built. The pending row says what is missing.
     - ``spec:executor:dask``.
   * - U1
     - Delaunay over the whole skew plane let triangles straddle the tie lines, where ``t_out`` creases, so every triple sweep of ``tools/run --jobs 8`` at commit 4e83629 hit its 250-point cap with a last centre miss of 4.45 to 535.92 ps.
     - serious
     - Each of the six arrival-order sectors is triangulated on its own, with the tie-line points shared by both sides (``ugli/sectors.py``).
     - ``tests/test_sectors.py::test_sector_cells_follow_the_creases`` (a surface linear in each sector is reproduced at 300 random points and on every tie line) and ``test_delaunay_over_the_whole_square_misses_the_creases`` (the same points as one Delaunay set miss by more than 1 ps).
   * - U2
     - Delaunay within each sector, split by inserting missed centres, refines as evenly along a tie ray as across it. For Af_Bf_Cf at 2507.4 ps and 300 fF its last centre miss was still 59 ps at 1000 points in a probe of ``Sweeper.measure`` on the working tree (not kept), because the bend beside a ray runs the whole length of the ray.
     - serious
     - Sectors are cut into rectangular cells in gap coordinates, which split across the bend (``refine.bend_estimates``), so cells stay long along a ray.
     - ``tests/test_sweep_limits.py::test_band_along_a_tie_ray_splits_across_it_only`` and the convergence figures of U27.
   * - U3
     - The triangles of a cell were stored with their corners sorted but their coordinates in Delaunay's order, so interpolation paired weights with the wrong corners (1200 ps where the triangle gives 990 ps).
     - serious
     - Corners and coordinates are stored in the same order.
     - ``tests/test_sectors.py::test_interpolation_in_the_last_triangle_of_a_sector``, worked out on the triangle's own weights; a copy with the coordinates in Delaunay's order fails it.
   * - U4
     - Cutting a missed cell into ``p`` parts with ``p²`` at least the miss, up to 16, would have turned the 56 start cells of Af_Bf_Cf at 2507.4 ps and 300 fF that missed in the first round into 14,336 cells, because a bend fills only part of a large cell.
     - moderate
     - At most 4 parts a side, and none narrower than 1 ps.
     - ``tests/test_sweep_limits.py::test_parts_just_past_each_limit``.
   * - U5
     - A split need not cut every missed triangle: a thin fan triangle beside a side with finer neighbours can lie wholly in one part, and a checked triangle is never checked again. Af_Bf_Cf at 18.6 ps and 300 fF read converged with such a triangle standing at 1.978 ps, and Ar_Br_Cr at 2507.4 ps and 300 fF at 1.515 ps (narrowed ``ugli sweep`` of both triples on the working tree, not kept).
     - moderate
     - Missed triangles still standing after a round split their cells again in both directions, up to 4 times, and a sweep converges only when none stands. The miss reported for a triple is the largest over the triangles that stand, with the number never checked.
     - ``tests/test_sweep_limits.py::test_a_missed_triangle_that_its_split_leaves_whole_is_split_again``; Af_Bf_Cf at 18.6 ps and 300 fF then converged at 0.999 ps with 134 more points.
   * - U6
     - The triple cap was to be set from the full run, so that converging within it could not fail.
     - serious
     - The cap is 15,000 points, set from the narrowed run of both triples at all nine conditions (largest 12,356 points) before the main run, and a sweep over it reads not converged.
     - ``ugli/default.toml``; the figures of the main run in U27.
   * - U7
     - A centre check never becomes a vertex, so about three quarters of a triple's points are checks.
     - moderate
     - Not changed. A check at the cell centre, which a split would reuse, lies on the cell's diagonal and is blind to a bend across it: for ``(x − y)²`` on a unit cell it misses by 0 while the triangle centres miss by 0.22. The cost is in the budget table.
     - The budget table of ``doc/design.rst``.
   * - U8
     - A bend estimate taken across a tie line would read the crease itself as a bend and split towards it.
     - moderate
     - The lines of a sector hold only points of that sector, so at a tie ray only the run inside the sector counts.
     - ``tests/test_sweep_limits.py::test_band_along_a_tie_ray_splits_across_it_only``.
   * - U9
     - A coarse cell beside a cell split four ways gets points on its side, and its fan triangles may miss and split in turn, with no 2:1 balance between neighbours.
     - moderate
     - Not changed. The cost of it is in the measured point counts of U27.
     - U27.
   * - U10
     - When the cap cuts a round short, the last miss may come from a partial round and understate the mesh that stands.
     - minor
     - The reported miss of a triple is the largest centre miss over the triangles that stand, with the count of those never checked.
     - ``tests/test_sweep_limits.py::test_band_along_a_tie_ray_splits_across_it_only`` and ``test_triple_bowl_stops_at_its_cap``.
   * - U11
     - The bench failed only when no prediction file existed, so a sweep that failed or was left out of the file would pass unjudged.
     - serious
     - Every sweep of a run is in its file with its status and expected count, and the bench refuses a sweep that was not measured or lacks points. ``tools/test`` runs the CI sweeps with ``set -e``.
     - ``tests/test_unseen.py::test_failed_sweep_is_listed_with_its_reason`` and the bench's refusal tests in ``tests/test_unseen_bench.py``.
   * - U12
     - An event whose table misses had no way to be left out, and leaving it out of the file would hide it from the gate.
     - serious
     - ``[unseen] left_out`` takes CELL:EVENT. The event is still swept and judged, its ratio printed, and it is left out of the actions, worst values and gated figures. Each entry needs its ``spec:event`` row and the other way round, and the bench fails when a left-out event passes.
     - ``tests/test_cli.py::test_left_out_event_is_swept_but_not_claimed``, ``tests/test_pending.py::test_left_out_events_and_their_rows_match`` and the bench's left-out tests.
   * - U13
     - The sign-reversal fault could be caught for the wrong reason, by a sweep or bench that fails, and its error was not sized.
     - serious
     - With the later pin at ``−s`` the stored ``t_out`` is off by about ``|s|``. The fault is run on a copy in pytest, where the sweep must be measured and the bench must exit normally with a ratio above 10, and the same sweep without the patch must pass.
     - ``tests/test_unseen_fault.py`` (worst ratio 101.8 on the faulted copy, the unpatched sweep at most 1).
   * - U14
     - A cache keyed on event, condition and skew would hand the patched sweep the unpatched results.
     - moderate
     - The key is the fixture's whole deck (with models, ``.spiceinit`` and ngspice), and the fault test runs with the cache off.
     - ``tests/test_pool.py`` key tests and ``tests/test_unseen_fault.py``.
   * - U15
     - The bench took the Liberty and the operating point from the file it judges, so a wrong unit or corner would be repeated by both sides.
     - moderate
     - The bench finds the kit Liberty of signoff's corner itself, checks vdd and corner against signoff's, and holds its own ``d_c`` to the kit's tables within a quarter and 5 ps.
     - The bench's tests in ``tests/test_unseen_bench.py``.
   * - U16
     - The file gave skews but not the arrival of each pin, so the bench had to rebuild the sweep's time origin.
     - moderate
     - Each point carries the intended arrival of every pin, and the bench checks its measured crossings against them within 0.1 ps.
     - ``tests/test_unseen_bench.py`` placement tests.
   * - U17
     - Nothing separated a disagreement of the two deck paths from an interpolation error, which at a 2 ps bound could eat half of it.
     - moderate
     - Two simulated table points per sweep are re-simulated as controls, and ``unseen_control_worst_ps`` is held to at most 1 ps.
     - The ``unseen_control_worst_ps`` row of ``signoff/ugli.toml``.
   * - U18
     - A test that no simulated point lies on an unseen one would pass if refinement steered towards the unseen points.
     - moderate
     - Two seeds must give the same simulated points and tables.
     - ``tests/test_unseen.py::test_the_draw_never_steers_the_sweep``.
   * - U19
     - Uniform draws seldom land near a crease, where the old tables failed.
     - moderate
     - Half the points lie within one input ramp of a tie line of the kit delays, drawn before any deck runs.
     - ``tests/test_unseen.py::test_half_uniform_half_near_the_tie_lines``.
   * - U20
     - Random points almost never land on the reported extremes, which the issue named as interpolations inside misses.
     - moderate
     - The skews of every worst value that an action rests on are re-simulated, and ``unseen_extreme_worst_ratio`` is held to at most 1.
     - The ``unseen_extreme_worst_ratio`` row of ``signoff/ugli.toml``.
   * - U21
     - The hardest triple, Af_Bf_Cf at 2507.4 ps and 300 fF, is never swept in CI.
     - moderate
     - Not in CI, because its 12,356 points would take about 20 minutes of two workers alone. ``tools/run`` judges it and fails through ``--require-judged`` where a table misses.
     - ``tools/run``.
   * - U22
     - The report's ratios were matched to the bench's results by skew and value, so a mismatch would read not judged without an error.
     - minor
     - Points carry an id, a result counts only where the id and the prediction agree, and ``--require-judged`` fails where a sweep was not judged.
     - ``tests/test_unseen.py::test_judged_needs_every_point_as_predicted_now``, ``tests/test_cli.py::test_require_judged_refuses_a_sweep_not_judged``.
   * - U23
     - The report said how many sweeps the bench judged, not which.
     - minor
     - The sweeps table lists every sweep with its worst ratio or not judged.
     - ``tests/test_cli.py::test_require_judged_refuses_a_sweep_not_judged``.
   * - U24
     - The draw is seeded from the formatted condition, so a narrowed sweep could format it otherwise and draw other points.
     - minor
     - Both paths build the same ``Condition`` from floats, and a test compares them.
     - ``tests/test_unseen.py::test_condition_from_the_command_line_draws_as_from_the_job``.
   * - U25
     - A triple's kinks were sampled at every distinct first skew of all its points, thousands once the cells refine, each interpolated for every report writer.
     - minor
     - The tie lines are sampled where the cells put vertices on the own tie lines.
     - ``tests/test_sectors.py::test_sector_cells_follow_the_creases`` (every kink on the creased surface).
   * - U26
     - The architecture asks for 4 (slew, load) points per merge event away from the nine conditions, and they are not built.
     - minor
     - They check the MIS-bounded Liberty, which is not built, and come with it.
     - ``spec:mis_liberty``.
   * - U27
     - The sector cells converge, but at a cost: the 18 triple sweeps of sg13g2_nand3_1 took 90,184 points, up to 12,356 for one sweep at 2507.4 ps, and the main job 54 min 26 s on 8 cores (``tools/run --jobs 8 --cache build/cache_cold`` at commit 4fdcd77, empty cache). At the same points per triple the 34 triples of the first release would take some 12 hours, against the 2-hour budget. Most points go to the slow slews, where a bend hundreds of picoseconds deep must be followed to 1 ps with linear triangles.
     - moderate
     - The triple cap is 15,000 and the cost stands in the budget table. Not fixed for the release: a target that grows with the shift at slow slews, or an interpolant of higher order within the cells, must be chosen before the other five cells are swept.
     - ``spec:budget:triples``.
   * - U28
     - With 5 rounds and 80 points per pair, 18 of the 54 pair sweeps of sg13g2_nand3_1 stopped short of the 1 ps target: 15 at 2507.4 ps at the cap with misses of 1.35 to 3.08 ps, and 3 at 18.6 ps and 300 fF out of rounds with 1.05 to 1.32 ps (``tools/run --jobs 8 --cache build/cache_cold`` at commit 4fdcd77).
     - minor
     - 6 rounds and 120 points per pair. A narrowed sweep of the six pairs at the four conditions concerned, from the same cache, converged every one with at most 96 points.
     - ``tests/test_sweep_limits.py::test_pair_stops_after_six_rounds`` and ``test_pair_cap_of_120_points``; all 72 sweeps converged in ``tools/run --jobs 8 --cache build/cache_cold`` at commit 9d003ea.
   * - H1
     - A triple's onsets searched by bisection along grid rows and columns miss a least arrival spread that lies on the diagonal. For A rising, B and C falling, runts need the shorter of the two skews past some overlap, whose least spread lies on s1 = s2; with grid lines 15 ps apart a 16 ps onset would read as 30 ps and pass the 20 ps limit.
     - serious
     - Also search the lines s1 = 0, s2 = 0 and s1 = s2 and rays in each arrival-order sector, and refine there. A closed-form stand-in with its least spread on the diagonal tests it.
     - The 12 start rays include the six corners where two arrivals coincide, and rays are added round each sector's least onset (``hazard.narrow``). ``tests/test_hazard.py::test_triple_least_spread_on_the_diagonal`` and ``test_triple_least_spread_inside_a_sector``; Ar_Br_Cf has its least on ``s1 = 0`` in the run of the budget table.
   * - H2
     - A bench that only checks that the type changes 2 ps either side of a predicted runt onset passes when the table gives the full-pulse onset in its place.
     - serious
     - Check that the point nearer zero does not cross and the point farther out does, and check full-pulse onsets against the far threshold the same way. A test moves one onset by 3 ps and swaps the two, and the bench must fail both.
     - The bench simulates 2 ps nearer the origin, which must not pass the onset's threshold, and 2 ps farther, which must, for runt and full onsets alike, then bisects its own onset. The bench's tests of a 3 ps shift and of swapped onsets (``tests/test_hazard_bench.py``), and ``tests/test_hazard_fault.py`` with the ``[[fault]]`` ``onset_shift.patch``.
   * - H3
     - Where the type jumps from no crossing to full pulse within the last 1 ps interval there is no runt onset to judge, and where pulses already occur at zero skew the flag would read distant boundaries.
     - moderate
     - Bisect the output threshold and the far threshold as separate yes or no tests, and flag at distance zero when the point at zero skew already pulses.
     - Each threshold is its own yes or no test along a ray, and a pulse at the origin is onset 0 (``tests/test_hazard.py::test_pair_onsets_bisected_to_one_ps``, ``test_pulse_at_simultaneous_arrival_has_onset_zero``).
   * - H4
     - An onset figure given as a count or ratio has no settled unit.
     - moderate
     - The bench bisects the true onset to 0.25 ps in its own decks and prints the largest onset miss in ps, held by its own row.
     - ``hazard_onset_worst_miss_ps`` with its ``[[spec]]`` row, at most 2 ps (``tests/test_hazard_bench.py``).
   * - H5
     - A width ratio read as predicted over simulated passes every underestimate, and passes with no full point judged.
     - moderate
     - The figure is the largest \|w_pred − w_sim\| / max(5 % of w_sim, 2 ps), printed with the number of points judged, and the bench fails when none was.
     - ``hazard_width_worst_ratio`` with ``hazard_full_judged`` printed beside it, and no figure when no full point was judged (``tests/test_hazard_bench.py``).
   * - H6
     - Seeds within one ramp of zero skew are all no crossing for A rising, B falling at 18.6 ps, whose runts begin near +36 ps, so CI might judge no width.
     - moderate
     - Place half the seeds at offsets from the predicted onsets, drawn before any deck runs, and require a least number of judged points of each type.
     - Half the seeds lie 2 ps to one ramp from a reported onset, and the uniform half only on rays of sides that pulse (``tests/test_hazard_predictions.py::test_points_lie_on_the_pulsing_side_or_near_an_onset``, ``test_seed_does_not_change_the_simulated_points``).
   * - H7
     - Triple widths were not to be refined, points near a triple's onsets had no prediction, and 2 ps either side has no direction in two skews, so the triple gate would pass by default.
     - moderate
     - Refine triple widths like the merge triples, predict from the refined boundary, check each onset along the ray from the origin, and fail where too many points have no prediction.
     - Partly fixed. Widths are refined along the triple's 12 start rays, not over the plane, and the bench judges seeded points on those rays, below each sector's least onset at seeded directions off the rays, and every onset along its own ray. Between rays the report claims only the least onset, so no width is predicted there. ``tests/test_hazard_predictions.py::test_below_least_points_of_a_triple``; a null prediction is counted and fails the bench above a quarter of a sweep's points.
   * - H8
     - One least spread per triple loses a second pulse region, such as C first instead of A first.
     - moderate
     - Report onsets per arrival-order sector, and define the sides and the arrival spread beside the skew definition in ``doc/design.rst``.
     - Onsets are reported per side and per arrival-order sector, and spread is defined beside the skew in ``doc/design.rst`` (``tests/test_hazard.py::test_sector_names_follow_the_arrival_order``).
   * - H9
     - An onset beyond the range reads as no pulse; A falling, B rising has runts from −52 ps, so its full pulses may begin beyond a range near 60 ps.
     - moderate
     - Print beyond the range, double a side while the depth still grows at its end, and treat a hazard with no pulse anywhere as an error.
     - The hazard range adds the kit output transition (H22). An onset beyond it reads "none within R" with R, and a hazard with no pulse at all reads no pulse and fails the sweep (``tests/test_hazard.py::test_no_pulse_in_range_is_reported``). Range doubling was not built, because with the transition every full onset of sg13g2_nand3_1 lies inside the range in the run of the budget table.
   * - H10
     - Fixed 50, 20 and 80 % thresholds would follow no change of the Liberty's, and a bench with the same constants would agree with the error.
     - moderate
     - Sweep and bench read the thresholds from the Liberty, and a test moves a threshold and sees the type change.
     - Levels come from the Liberty header for the pulse's first edge (``tests/test_hazard_predictions.py::test_levels_follow_the_liberty_thresholds`` moves the output and far thresholds and sees the type change).
   * - H11
     - A failed fixture inside a bisection or a cap reached leaves the onset undefined.
     - moderate
     - Report the onset as an unresolved interval, flag it where the interval reaches within the glitch limit, and fail CI on an unresolved onset at the fastest condition.
     - A failed fixture leaves the sweep not measured, and ``ugli sweep`` fails (``tests/test_hazard.py::test_failed_fixture_makes_the_sweep_not_measured``, ``tests/test_cli_verdicts.py::test_failed_hazard_sweep_makes_sweep_exit_non_zero``). A capped bisection leaves its onset unresolved, which ``ugli sweep`` reports and fails on (``tests/test_hazard.py::test_cap_leaves_the_onset_unresolved``).
   * - H12
     - ``.meas MIN`` gives the lowest simulated sample; near an onset a 20 mV error can move the onset by 1 ps.
     - moderate
     - A largest time step tied to the input slew, a test that halving it moves an onset by less than 0.25 ps, and a finer step in the bench.
     - ``tests/test_second_simulation.py::test_hazard_onset_does_not_depend_on_step`` (the sweep's 1 ps step against 0.25 ps near the runt onset of Ar_Bf_C1 at 18.6 ps and 1 fF). The bench uses its own finer step.
   * - H13
     - Caps of 80 and 400 points give up to 25,920 hazard fixtures for nand3_1 with no count in the budget table.
     - moderate
     - Expected counts per hazard and condition go into the budget table, and the report gives the actual counts and the capped sweeps.
     - The budget table gives the counts of the whole run.
   * - H14
     - In an open window the widest pulse sits at the range end and describes the range, not the cell.
     - minor
     - Mark it as at the range end.
     - ``tests/test_hazard.py::test_window_to_the_range_end_is_open``.
   * - H15
     - Depth as start level less extreme is negative for a bump.
     - minor
     - Depth is the size of the swing from the start level, with a unit test on a bump.
     - ``tests/test_hazard.py::test_depth_of_a_bump_is_positive``.
   * - H16
     - The fastest condition was named as 18.6 ps and 1 fF.
     - minor
     - Take it from the job's least slew and load.
     - ``glitch.fastest`` takes the job's least slew and load (``tests/test_hazard.py::test_fastest_condition_from_the_job``).
   * - H17
     - Which end of the last 1 ps interval is reported, and whether within 20 ps includes 20 ps, was open, so an onset read at 20.4 ps may truly be at 19.6 ps.
     - minor
     - Report the pulsing point nearest zero, take within as at most, and mark onsets within 2 ps of the limit as marginal.
     - The onset is reported at the pulsing end, and the flag judges the near end of the final interval, which errs towards flagging (H23); an onset up to 2 ps beyond the limit is marginal (``tests/test_hazard.py::test_glitch_flag_just_past_the_limit_on_both_sides``).
   * - H18
     - A final-value check at the output threshold passes an output still recovering, and a second dip (possible in xnor2_1) would be taken as the first pulse's width.
     - minor
     - Require the final value past the near slew threshold, and mark a point with a second crossing as multi-pulse.
     - The output at the stop time must lie past the near slew threshold, and a second crossing away fails the fixture (``tests/test_hazard.py::test_pulse_without_the_measures_its_type_needs_fails``).
   * - H19
     - Only hazard pairs were to get a plot.
     - minor
     - Each triple gets a plot of depth against arrival spread.
     - ``glitch.plot_depths`` plots depth along the least-onset ray of a triple at the fastest condition.
   * - H20
     - The tests left findings H1 to H3, H6 and H11 unguarded and did not name the hand-written deck point.
     - minor
     - Tests for each, and the deck test at A rising, B falling, C = 1, 18.6 ps and 1 fF in ``tests/test_second_simulation.py``.
     - ``tests/test_hazard.py``, ``tests/test_hazard_predictions.py``, ``tests/test_hazard_bench.py`` and the three hazard tests of ``tests/test_second_simulation.py``.
   * - H21
     - The plan left out the glitch-distance definition in ``doc/design.rst``, the comment on ``glitch_ps``, point counts in the budget, the pending rows, width refinement and both-sided onsets for triples, and the wording of no crossing (the start side of the output threshold, not the far side).
     - minor
     - Each is part of building the stage.
     - ``doc/design.rst`` (Definitions, Hazard sweeps, Glitch verdict, Budgets), the ``glitch_ps`` comment in ``ugli/default.toml``, and ``signoff/pending`` without ``spec:hazards``.
   * - H22
     - The merge range is too short for hazards at a fast slew into a real load. At 18.6 ps and 300 fF it is about 1.9 ns, while for A rising, B falling (C = 1) runts begin near 1.82 ns and full pulses near 3.11 ns, so every event would read "no full pulse" and a shallow runt as its widest pulse.
     - serious
     - The hazard range adds the largest kit output transition of the switching pins (4298 ps there), because a full pulse needs the output to reach the far slew threshold first.
     - ``tests/test_hazard_predictions.py::test_hazard_range_holds_the_output_transition``; full onsets of every event lie inside the range in the run of the budget table.
   * - H23
     - Judging the flag at the pulsing end of the final interval overstates the distance by up to 1 ps, so a true onset at 19.6 ps read as 20.4 ps would pass.
     - moderate
     - The flag judges the near end of the interval; the table gives the pulsing end.
     - ``tests/test_hazard.py::test_glitch_flag_just_past_the_limit_on_both_sides``.
   * - H24
     - Uniform seeds on any ray fall on the pulse-free side of a nand3_1 pair about half the time, so CI could judge no full pulse, and claims of "no pulse within R" were never simulated by the bench.
     - moderate
     - Uniform seeds lie on start rays of sides or sectors that pulse, and each side or sector without pulses adds a point at the range end that must read none.
     - ``tests/test_hazard_predictions.py::test_points_lie_on_the_pulsing_side_or_near_an_onset``.
   * - H25
     - The onset moves with the input waveform by more than 2 ps (39.0 ps with 18.6 ps as the 20 to 80 % time, 34.5 ps as the whole ramp), so a hand deck or bench with another ramp disagrees.
     - moderate
     - Sweep, bench and hand decks all use a straight ramp whose 20 to 80 % time is the Liberty slew (31 ps for 18.6 ps).
     - ``tests/test_second_simulation.py::test_hazard_point_against_hand_deck`` (extreme within 5 mV, width within 0.5 ps) and ``test_hazard_runt_onset_against_hand_decks``.
   * - H26
     - The report had no far end for a window that closes inside the range, one open flag for runts and full pulses together, and a triple plot of one ray only.
     - minor
     - The window column gives runts and full pulses each as open or with the spread where they end. The triple plot stays on the least-onset ray, which the verdict rests on, and ``hazards.csv`` holds every point with its depth.
     - ``tests/test_hazard.py::test_window_closing_one_ps_inside_the_range_is_closed``.
   * - H27
     - Stopping the least-spread search when neighbouring onsets lie within 1 ps in skew allows 2 ps of spread. Built that way, with half a ps in skew, it could not stop at all: every ray bisects the same lattice of distances, so neighbouring onsets differ by whole steps of 1 ps however close the rays are, and a stand-in with its least inside a sector ran to the halving limit.
     - minor
     - Stop when the neighbouring rays lie within half the tolerance of the least at its spread, which the onsets' intervals do not blur.
     - ``tests/test_hazard.py::test_triple_least_spread_inside_a_sector``.
   * - H28
     - A fixture that fails on the start grid had no rule.
     - minor
     - Any failed fixture leaves the sweep not measured, and ``ugli sweep`` fails.
     - ``tests/test_hazard.py::test_failed_fixture_makes_the_sweep_not_measured``.
   * - H29
     - The plan's budget was a range, with caps that allow 172,800 points for nand3_1.
     - minor
     - The budget table gives the counts of the whole run.
     - ``doc/design.rst`` Budgets.
   * - H30
     - The edit of ``spec:hazards`` and the closing note's figures were not planned.
     - minor
     - Both are part of the work.
     - ``signoff/pending``.
   * - H31
     - A width midpoint was never judged: once simulated it splits its interval, so the next round saw two new intervals and asked for their midpoints, and Ar_Bf_C1 at 18.6 ps and 1 fF took 109 points where 38 do.
     - moderate
     - The midpoints asked for are kept and judged against the interval they came from.
     - ``tests/test_hazard.py::test_linear_width_is_checked_once_and_not_split`` and ``test_bending_width_is_split_to_the_share_of_its_width``.
   * - H32
     - At 2507.4 ps and 300 fF a triple's onsets lie near 3.7 ns, where a 1 ps search across rays takes some 12 halvings per sector and a 1 ps width refinement splits widths of several nanoseconds down to a few ps, although only the fastest condition is judged and the bench allows 5 % of the width.
     - moderate
     - The least-spread search stops at 1 ps or 1 % of the spread (``least_share``), and widths are refined to 1 ps or 2.5 % of the width (``width_miss_pct``), half the bench's bound as the SIS refinement keeps half the arc bound. A search that runs out of halvings is reported, and fails ``ugli sweep`` at the fastest condition.
     - ``tests/test_hazard.py::test_least_tolerance_is_the_step_or_a_share``, ``test_least_search_out_of_halvings_is_reported``.
   * - H33
     - ``tests/test_cli_verdicts.py::test_failed_sweep_makes_run_exit_non_zero`` failed the merge sweeps but ran the whole hazard stage in ngspice with one worker.
     - minor
     - The test fails the hazard sweeps too and checks that they read not measured.
     - ``tests/test_cli_verdicts.py::test_failed_sweep_makes_run_exit_non_zero``.
   * - H34
     - Two sectors that share their least onset on the corner ray between them listed it twice for the bench.
     - minor
     - Onsets are listed once per ray and threshold.
     - ``tests/test_hazard_predictions.py::test_onset_shared_by_two_sectors_is_listed_once``.
   * - K1
     - Two sweeps of the same selection with different job files, started together on one build folder, left ``points.csv`` and ``predictions.json`` of one beside ``report.md`` of the other, and both exited 0.
     - serious
     - A sweep writes every output into a staging folder of its own under ``build/staging/`` and then puts the whole folder in place. A narrowed folder is named after its selection and a digest of its merged job, under ``build/mis/CORNER/narrowed/CELL/``, apart from the cell folder that a whole sweep replaces.
     - ``tests/test_outputs.py::test_two_jobs_of_one_selection_at_once_keep_their_own_folders``, ``test_publish_replaces_the_old_folder_whole`` and ``test_publish_just_past_its_attempts`` (9 and 10 runs in between).
   * - K2
     - A sweep that failed left the previous run's plots beside its new files, and a full disk left new CSV files beside an old report.
     - serious
     - The staging folder starts empty and replaces the old one whole, or not at all. A write that fails leaves the old folder and the committed report as they were and ends in one ``Error:`` line with exit 1.
     - ``tests/test_outputs.py::test_run_again_leaves_no_stale_file`` and ``test_failed_write_leaves_the_old_outputs_whole`` (a full disk while writing ``tables.csv``).
   * - K3
     - With whole folders replaced, the bench's records beside the prediction files (``unseen.json``, ``hazards_judged.json``) would be lost by the warm sweep of ``tools/run`` that reads them back, or carried beside predictions they never judged.
     - moderate
     - A record is carried into the new folder only where the new prediction file equals the old one apart from its generator line.
     - ``tests/test_outputs.py::test_bench_record_kept_where_the_predictions_are_the_same`` and ``test_bench_record_left_behind_where_the_predictions_differ_or_cannot_be_read``.
   * - K4
     - A narrowed sweep of one event and condition did not take the same points as the whole run. At cb0daff, in the review of the landings, Af_Bf_Cf took 2,767 points at 329.4 ps and 1 fF in the whole run and 2,754 alone, 3,062 and 3,050 at 329.4 ps and 64.8 fF (CI's narrowed sample also gave 3,050), and 12,356 and 12,360 at 2507.4 ps and 300 fF, so CI's sample was not the table that the report comes from.
     - serious
     - No dependence was found. A sweep's refinement reads only its own points and baselines, and a fixture gives the same digits after any other fixture and in an ngspice of its own. The divergence was not reproduced here. The whole run ``tools/run --jobs 6`` at a992a63 (the refinement code of cb0daff), with a cache of its own, took 2,767, 3,062 and 12,356 points for Af_Bf_Cf at the three conditions above, and narrowed sweeps reading that cache took exactly those tables (equal digests, no fixture simulated), alone, beside 18.6 ps and 1 fF, and with every event at 329.4 ps and 64.8 fF. At cb0daff, narrowed sweeps from an empty cache gave the same rows of ``points.csv`` as that whole run: at 329.4 ps and 1 fF alone with 4 workers and beside every other event of the condition, and at 329.4 ps and 64.8 fF alone with 3 workers, with an empty HOME, and after the SIS stage in the same cache. Every run now writes ``tables.csv`` with each sweep's point count and digest, the whole run commits it beside the report, and CI sweeps its sample with ``--expect-tables`` against it, so a narrowed table that differs fails CI and names the sweep.
     - ``tests/test_narrowed.py`` (each merge and hazard sweep alone and beside others on closed-form stand-ins, one whose range doubles, reverse order, and ``test_fixture_values_do_not_depend_on_the_fixture_before`` in ngspice); ``tests/test_outputs.py::test_tables_that_differ_fail``; CI's sample in ``tools/test``.
   * - K5
     - ``benches/unseen.py`` ``TIE_PS`` at 1.1e-6 let arrivals ``[0, 40.0, 40.00000105]`` on Ar_Br_Cr allow B and C as the controlling pin where only C may, and no test caught it, because only an exact tie was tested.
     - minor
     - Arrivals just inside and just outside the tie tolerance are tested.
     - ``tests/test_unseen_bench.py::test_tie_tolerance_of_the_controlling_pin``.
   * - K6
     - ``benches/unseen.py`` ``ONSET_RESOLUTION_PS`` at 0.275 passed, because only brackets exactly 2 ps wide were tested and the test's tolerance grew with the constant.
     - minor
     - A bracket of 2.1 ps is bisected and held to the fixed figure 0.984375 ps and its list of probes.
     - ``tests/test_hazard_bench.py::test_onset_bisected_from_an_uneven_bracket``.
   * - K7
     - The running point count of ``judge_hazards`` in ``benches/unseen.py`` decremented instead of incremented gave deck names ``hazard-2`` to ``hazard1`` for two hazard sweeps of 2 and 4 points, only 4 distinct of 6, so decks and logs overwrote each other, and no test caught it.
     - minor
     - Every deck and log name the bench gives over several sweeps must be distinct.
     - ``tests/test_hazard_bench.py::test_deck_names_distinct_over_sweeps``.
   * - K8
     - ``ugli/sectors.py`` ``in_sector`` with ``<`` for ``<=`` put a point exactly ``ON_TIE_PS`` off a tie line out of its sector, and no test caught it.
     - minor
     - A point exactly ``ON_TIE_PS`` off the tie must stay in its sector and one float step farther must leave it, for each comparison.
     - ``tests/test_sectors.py::test_point_at_the_tie_tolerance_stays_in_its_sector``.
   * - K9
     - A worker restarted after its ngspice died was started from a serving thread. setpriv's parent-death signal belongs to the thread that forked, so the new ngspice was killed when that serving thread returned (seen as a zombie), while the comment in ``Pool._simulate`` said otherwise.
     - serious
     - Every ngspice of a pool is started by one spawner thread that lives until ``Pool.close``, and a serving thread hands its start to it. A start after a stop is refused, and a stop kills every ngspice the spawner started.
     - ``tests/test_pool.py::test_restarted_ngspice_outlives_its_serving_thread``.
   * - K10
     - A read-only cache folder, a cache path that is a file, and a full disk (a 1 MB tmpfs) each ended in thread tracebacks and "N fixtures were never run", though the fixtures ran.
     - serious
     - The cache folder is checked by writing a probe file when the pool is made, so set-up fails in one line (exit 2). A failed entry write, or a failed deck that cannot be kept, stops the run with one line naming the path, the OS reason and the fixtures left without a result (exit 1).
     - ``tests/test_cli.py::test_cache_path_that_is_a_file``, ``test_cache_write_that_fails_during_the_run``; ``tests/test_pool.py::test_failed_deck_that_cannot_be_kept_stops_the_run_in_one_line``. The read-only mount and the 1 MB tmpfs were run once outside the suite, because a mount needs privileges that CI may not have.
   * - K11
     - A Ctrl-C sometimes printed ``ValueError: I/O operation on closed file`` from a serving thread. A ``Thread.join`` cut short by the interrupt marks the running thread as ended, so the pipes were closed under it.
     - moderate
     - On a stop ngspice is killed with its pipes left open, the pool waits on one event per serving thread, which reads the end of its output and returns, and only then closes the pipes.
     - ``tests/test_pool.py::test_interrupt_leaves_the_pipes_to_the_serving_threads``, ``test_interrupt_ends_every_ngspice_and_leaves_whole_entries``.
   * - K12
     - ``tests/test_pool.py::test_interrupt_ends_every_ngspice_and_leaves_whole_entries`` timed out whenever pytest itself started with SIGINT ignored, as a shell does for a job started with ``&``, because the child inherits the ignored signal.
     - minor
     - The child script sets Python's default SIGINT handler, and the test kills its child when it fails and checks the output for thread tracebacks.
     - The same test. It passes under a parent that ignores SIGINT (``python -c`` with ``SIG_IGN`` around pytest), where it had timed out before.
   * - K13
     - ngspice missing from PATH ended in a traceback after set-up.
     - moderate
     - The pool checks ngspice, setpriv and stdbuf on PATH and that ``ngspice --version`` answers when it is made, and a failure is one line before any work.
     - ``tests/test_cli.py::test_missing_tool``, ``test_ngspice_without_a_version``.
   * - K14
     - An unset ``PDK_ROOT`` was reported as ``PDK_ROOT=.`` and would take ``./ihp-sg13g2`` if one existed. The bench took ``/opt/pdk`` in the same case, and a relative ``PDK_ROOT`` would have pointed elsewhere inside the run folder where ngspice runs.
     - moderate
     - An unset or empty ``PDK_ROOT`` is an error that says it is unset, in ``ugli`` and in the bench, and a relative one is made absolute.
     - ``tests/test_kit.py::test_unset_pdk_root``, ``test_relative_pdk_root_is_made_absolute``; ``tests/test_unseen_bench.py::test_unset_pdk_root_fails``.
   * - K15
     - Every output file and cache entry was mode 0600 (``tempfile.mkstemp``), so teammates could not read a shared cache or build folder.
     - minor
     - Files written through ``files.replacing`` get 0666 less the umask, read once from ``/proc/self/status``, and staging folders 0777 less the umask. Entries written 0600 by earlier versions keep their mode, because a cache hit never writes them again.
     - ``tests/test_files.py::test_modes_follow_the_umask`` (umask 022 and 077).
   * - K16
     - A hung fixture was never retried, so one stall cost the whole sweep.
     - moderate
     - A deadline is retried once on a fresh ngspice, as a death is, and two failures of either kind fail the fixture with both reasons.
     - ``tests/test_pool.py::test_stopped_ngspice_is_tried_again_after_its_deadline``, ``test_stopped_ngspice_fails_at_its_second_deadline``.
   * - K17
     - The closed-form stand-ins of K4 have no cache, return results in request order and never meet a tie, so a table read from a warm cache that differs from a cold one, or one that depends on the order in which workers finish, would pass them.
     - moderate
     - A real sweep run again from its own warm cache must give the cold run's table line for line, and stand-ins that store each round's results in reverse order must take the same points. Exact ties at a decision are not tested: the refinement sorts its checks by whole value tuples, so a tie is broken by position, never by arrival.
     - ``tests/test_outputs.py::test_warm_run_takes_the_table_of_the_cold_one``, ``tests/test_narrowed.py::test_merge_results_stored_in_reverse_order_take_the_same_points``.
   * - K18
     - Putting a folder in place by two renames leaves a moment in which the folder is missing: the bench's glob can miss the cell, a reader that found ``predictions.json`` can fail on ``hazards.json``, and a crash at that moment leaves no folder at all.
     - moderate
     - Where the folder exists, the staged one is exchanged with it in one step (``renameat2`` with ``RENAME_EXCHANGE``), and the old outputs, now under the staging name, are removed. A plain rename serves only where no folder exists, and another run that takes the folder away in between is met by trying again, at most 10 times.
     - ``tests/test_outputs.py::test_publish_exchanges_an_existing_folder_in_one_step``, ``test_publish_just_past_its_attempts``.
   * - K19
     - A user who sweeps a cell while the bench is still judging it can lose the bench's record (written into the old folder after the copy) or find a record of the old predictions in the new folder.
     - minor
     - Not fixed, because ``tools/run`` and CI run the bench after the sweeps and never beside them, and no lock is taken. A record is matched to the predictions point by point when it is read back (``--require-judged``), so a record of other predictions reads not judged and never passes.
     - ``tests/test_cli.py::test_require_judged_refuses_a_sweep_not_judged``.
   * - K20
     - Two whole sweeps of one cell with different jobs, finishing at the same moment, can leave the committed report of one beside the build folder of the other, and a run killed by SIGKILL leaves its staging folder under ``build/staging/``.
     - minor
     - Not fixed. The committed pair is replaced together just after the folder, so the two runs must finish within the same few file operations. Nothing reads ``build/staging/``, and ``tools/run`` and CI start from an empty ``build/mis``.
     - None; named here.
   * - K21
     - CI's sample is simulated afresh, so a tables file made with another ngspice binary, kit or cache format cannot be met, and a bare count and digest mismatch would not say why. A digest of the points alone would also miss a change of the own SIS baselines, which every error of the report rests on.
     - moderate
     - The tables file carries the digest of the simulation set-up (entry format, ``.spiceinit``, model and OSDI files, ngspice version and binary), and a file of another set-up fails with that reason and a hint to make it again with ``tools/run``. A merge digest also covers its own baselines. Skews are digested as ``repr`` of Python floats and missing widths as ``-``.
     - ``tests/test_outputs.py::test_tables_of_another_setup_fail``, ``test_tables_file_needs_one_setup_line``; ``tests/test_narrowed.py::test_digest_follows_one_value``.
   * - K22
     - A second Ctrl-C while the pool waits for its serving threads to stop could still close pipes under a running thread, and click prints "Aborted!" without the serving thread's error that a stop may carry.
     - minor
     - A second Ctrl-C during the stop is held until every serving thread has ended and the pipes are closed, and is raised then. The "Aborted!" line is not changed. A start that races a stop is safe: the spawner holds its lock across a start, so a stop kills the new ngspice or the start is refused.
     - ``tests/test_pool.py::test_second_interrupt_waits_for_the_serving_threads_before_the_pipes_close``.
   * - K23
     - A narrowed selection of many events passes the 255-byte limit of a folder name and would fail at the very end of the run.
     - minor
     - A selection longer than 200 characters is named by the count of its events and conditions and 16 digits of its digest.
     - ``tests/test_cli.py::test_long_selection_named_by_its_digest`` (189 and 190 characters of event name).
   * - L1
     - Along an edge a Clough–Tocher element is the cubic Hermite curve of its two end values and their slopes along the edge, so an edge-midpoint check does not see the derivative across the edge at its midpoint, which shapes the triangle's inside. A wrong cross derivative of 0.2 on a 50 ps triangle gives roughly 1 ps inside that no check sees.
     - medium
     - Not fixed. Each corner's gradient is seen through the two edges that leave it in each triangle, which span the plane, and the cross derivative comes from the same fits, but nothing checks it directly. Checking the centroids too would add about two points per cell to three. The unseen points of the bench judge the insides of the triangles.
     - ``unseen_worst_ratio`` of the bench on every sweep of the whole run.
   * - L2
     - Edge checks cost about three points per node, against two per node for centre checks, so a cubic table that needs fewer nodes may still take as many points.
     - serious
     - Measured, not fixed: at the end of refinement a triple holds 4 to 5 points per node. The counts per sweep kind and condition are in ``doc/design.rst`` (Skew sweeps), and the budgets that are not met stand on ``signoff/pending``.
     - ``spec:budget:triples`` and ``spec:budget:main_job`` on ``signoff/pending``.
   * - L3
     - A quarter share taken from the check point alone misses the R38 interval: from the tie at −14.7 ps to 65.3 ps its midpoint lies 40 ps from the tie, outside an 18.6 ps ramp, although the hinge lies inside the interval.
     - serious
     - The quarter share applies where the check point or any end of the edge or interval lies within one input ramp of a tie line. Triangles never cross a tie line, so the ends are the nearest points.
     - ``tests/test_refine_bound.py::test_pair_check_within_one_ramp_of_the_tie_takes_a_quarter``, ``test_triple_edge_near_a_tie_takes_a_quarter``.
   * - L4
     - A check can pass against a table that later changes: the cubic reads the nodes round each vertex, so a refinement nearby moves it at checks that passed before. A fit that read its own check point would pass it by construction.
     - serious
     - Fits read nodes only, never check points. Every check is judged again in every round and once more against the final table, and a sweep that stops on its cap is reported as not converged with its last miss.
     - ``tests/test_sweep_limits.py::test_a_passed_check_is_judged_again_when_the_table_changes``, ``test_triple_cap_just_past``.
   * - L5
     - The saddle ``x² − y²`` is a quadratic, so a cubic table reproduces it and a test on it shows nothing about where checks lie. Plain regula falsi passes on a nearly linear extreme, and a quadratic stand-in for the least-spread fit is reproduced exactly.
     - medium
     - The check test uses a surface that vanishes at every node and every triangle's centre of the start grid and not at the edge midpoints. The onset tests use a flat-then-steep extreme (10 points with the Illinois step, 25 without) and a non-monotone one. The fit tests use a least between rays, three points bent the other way, and a least on a corner ray.
     - ``tests/test_refine_bound.py::test_surface_that_vanishes_at_every_node_and_centre_splits_at_the_edges``; ``tests/test_hazard.py`` (section Onsets by interpolation).
   * - L6
     - A cubic overshoots near a bend of ``t_out`` and the overshoot spreads to neighbouring cells, so worst values could be read from ringing. On the closed-form bend 6 ps off a tie line of ``tests/test_refine_bound.py`` the cubic table went past a 10,000-point cap with misses of 12.5 ps, where linear triangles converge with 958 points.
     - serious
     - A triangle whose checks the cubic misses past their limit and by more than a straight line would is read linearly, and a cubic triangle takes the chord's slope along each edge it shares with a linear one. Worst values are taken at simulated points and at the kinks, which are nodes. The bend now converges with 824 points.
     - ``tests/test_refine_bound.py::test_triple_refined_to_the_bound_beside_a_bend_near_a_tie_line``, ``tests/test_sweep_limits.py::test_band_along_a_tie_ray_splits_across_it_only``, ``tests/test_cubic.py::test_continuous_where_a_linear_triangle_meets_a_cubic_one``.
   * - L7
     - Cells refined beside a coarse neighbour give it thin fan triangles, and every split re-triangulates the neighbour, so its passed checks no longer lie on edges and new edges need checks.
     - medium
     - Not fixed: no 2:1 balance is enforced. A missed cell is only halved, which keeps fans short, and checks that still lie on edges are kept. The cost is in the measured counts of L2.
     - ``spec:budget:triples`` on ``signoff/pending``.
   * - L8
     - A least-spread fit that is confirmed only from below, a concave or flat parabola, a least ray on a tie line with one neighbour, or a least that lands on one of the fit's own rays can report a least spread that is too high.
     - medium
     - The confirming ray must lie within the tolerance of the fit on both sides, a parabola bent the other way gives its lowest point, the fit runs across the corner where the least lies on a corner ray, and the least is kept inside the sector. A fitted least on one of the fit's own rays settles the sector at once, so there the claim rests on the fit and the rays it was made from. The bench probes every reported onset 2 ps either side.
     - ``tests/test_hazard.py`` (least-spread tests), ``hazard_onset_worst_miss_ps`` of the bench.
   * - L9
     - A step checked at the slowest condition need not hold where the edge is shortest for that step: 40 ps taken wherever it fits 40 times moved Ar_Br_C1 at 2507.4 ps and 64.8 fF by 0.22 ps and Af_Bf_Cf at 18.6 ps and 300 fF by 0.30 ps. Narrow runts already miss by 0.35 ps in width at 20 ps.
     - serious
     - 40 ps only where it fits 80 times, and only for merge fixtures and their own baselines, which share one step per sweep. Hazard and SIS fixtures keep the old ladder. The evidence is nand3_1's, and another cell's internal nodes may behave otherwise.
     - ``tests/test_second_simulation.py::test_slowest_fixtures_hold_at_their_ladder_step``, ``tests/test_sis.py::test_each_rung_starts_at_its_edge``, ``test_only_merge_fixtures_take_the_longest_step``.
   * - L10
     - The bound taken over an edge's ends alone can be larger than at the third corner of its triangles: with 5 ps at the ends and 2 ps at the far corner a 2.4 ps miss would pass.
     - medium
     - The least bound over the midpoint, the edge's ends and the far corners of both triangles that hold it.
     - ``tests/test_refine_bound.py::test_triple_edge_takes_the_least_bound_of_its_triangles`` (far corner on either side).
   * - L11
     - At the 2 ps floor the quarter share is 0.5 ps, near ngspice's scatter, so refinement could chase noise, and a cache that did not key on the step would mix results of two steps.
     - medium
     - No cell is cut below 1 ps, and the step is part of the deck text and so of the cache key.
     - ``tests/test_sweep_limits.py::test_parts_just_past_the_floor``.
   * - L12
     - A thin sector, or one cut by the square, may hold too few nodes for a cubic fit, and nodes on one line cannot fit a plane.
     - medium
     - A fit falls back to a quadratic and then a plane, and a vertex with no fit makes its triangles linear.
     - ``tests/test_cubic.py::test_fit_falls_back_a_degree_with_too_few_nodes``, ``test_nodes_on_one_line_cannot_fit_a_plane``.
   * - L13
     - Regula falsi can land within rounding of a bracket end, keep one end for good on a curved extreme, or miss a non-monotone extreme.
     - medium
     - Points stay half a step inside both ends, the Illinois step halves a kept end's weight, and a point whose extreme lies outside its bracket's ends turns that bracket to bisection.
     - ``tests/test_hazard.py`` (onset tests).
   * - L14
     - The controlling input by raw arrival order and the tie of the totals differ by the difference of the SIS delays, so the bound jumps between the two ties.
     - minor
     - Kept on purpose: the refinement's bound is the bench's, which takes the controlling input by arrival order.
     - ``tests/test_refine_bound.py::test_bound_follows_the_controlling_input``.
   * - L15
     - A cubic triple table and a linear pair table differ between nodes where the third input is far away.
     - minor
     - No fix: a pair and a triple are separate events with tables of their own, and no figure composes one from the other.
     - None needed.
   * - L16
     - Marking a vertex linear when its cubic fit missed a nearby node by more than its share turned wide planes linear at 2507.4 ps and 300 fF, where the stencils of large cells reach across the bands of the ties, and made Af_Bf_Cf take 7,764 points.
     - medium
     - Triangles are made linear by their own checks (L6). The same sweep took 5,739 points, and 5,420 with fits on the 30 nearest nodes instead of 20 (7,384 with 14).
     - ``ugli sweep --event Af_Bf_Cf --condition 2507.4,300`` on the working tree of this change.
   * - L17
     - ngspice prints the hazard decks' crossing times to six significant figures, so past 10 ns hazard crossings and widths are read to 0.1 ps only, in the sweep and in the bench.
     - minor
     - No fix: the onsets are searched to 1 ps and the widths judged to 5 %, both well above 0.1 ps.
     - None needed.
   * - M1
     - Regions also lie outside the arrival-order sector in which the logic flips the output three times. sg13g2_o21ai_1 at 18.6 ps and 300 fF, B1 rising at 0, A2 falling at s and A1 rising at s + 100 ps: s = 1250 ps gives three crossings (1248.1, 1278.1 and 1414.4 ps), s = 1200 ps one at 1413.7 ps and s = 1300 ps one at 1250.1 ps, while the own SIS totals put these points in a sector that a logic test takes as monotonic. At 18.6 ps and 1 fF with A1 5 ps after A2 the single crossing jumps from 40.0 to 25.9 ps.
     - serious
     - Classify every node of every sector by its crossing pattern and extremes, and cut cells wherever the region changes, not only in the three-flip sector.
     - Not built: the region tables, the bench's region check and the seeds (``spec:reconvergent``).
   * - M2
     - One intermediate extreme cannot place the boundary between three crossings and one early crossing. With A2 at 30 ps and A1 moving from 45 to 50 ps the dip stays at 0.303 and 0.301 V, while the return goes from 0.549 to 0.629 V and the last crossing jumps from 25.95 to 62.52 ps.
     - serious
     - Measure the dip and the return after it, and search each boundary on its own quantity.
     - The point measures both (``pulse`` and ``back`` in ``ugli/decks/reconvergent.sp.j2``), and ``reconvergent.separator`` picks the one for each pair of regions (``tests/test_reconvergent.py::test_pulse_and_return_just_short_of_and_past_the_threshold``, ``test_boundary_from_the_other_side``).
   * - M3
     - ``.meas`` alone is a weak reader of the extremes. A window that starts at another measure (``from=tdip``) stops ngspice 45 with an undefined parameter. Windows fixed at input times can cut the return short (at A1 = 50 ps it peaks at 59.2 ps and crosses 0.6 V at 55.04 ps). ``min`` and ``max`` read raw time points, and a largest step of 1 against 50 ps moved the dip from 0.5978 to 0.6043 V, about 1.6 ps of onset.
     - serious
     - Read extremes on a fixed largest step that the sweep and the bench share, or from a written waveform, and keep one more crossing measure than the largest count taken as valid.
     - Partly: the return is read from the middle arrival to the stop time, and a fourth crossing measure marks more than three (``tests/test_reconvergent.py::test_more_than_three_crossings_are_their_own_region``). The windows are exact only where the dip comes before the last arrival and the first crossing before the middle one, which was checked at 18.6 ps and 1 fF only. The step is the hazard ladder's. Not built beyond that (``spec:reconvergent``).
   * - M4
     - The crossing times run with the square root of the distance from a boundary, so linear checks never pass beside it. At 2507.4 ps and 1 fF the first crossing is 323.3, 298.5, 284.9, 265.9 and 252.7 ps at A2 = 330, 335, 340, 350 and 360 ps, and a straight line from 330 to 400 ps misses by 23.6 ps at 340 ps against a bound of about 7 ps. Cells would halve to about 1 ps, the onset bracket itself (estimate).
     - serious
     - Interpolate in the square root of the distance from the boundary, or from the measured extreme, and stop halving at the bracket width.
     - Not built: the region tables, the bench's region check and the seeds (``spec:reconvergent``).
   * - M5
     - A limit of 0 on region misses makes the bench's verdict depend on where its points land. The table's boundary is a chain of straight pieces through points bracketed to 1 ps, the real one curves, another step moves it by up to 1.6 ps, and at the onset the two crossings are only 0.9 ps apart, so an unseen point that close can fall on either side of a correct table.
     - serious
     - Judge points within a guard band of the boundary against both sides, in a row of their own, and keep the limit of 0 outside the band.
     - Not built: the region tables, the bench's region check and the seeds (``spec:reconvergent``).
   * - M6
     - Seeds 2 ps to each side of a boundary found to 1 ps pass by construction with the same deck, and can fail a correct table with another step. They never probe the middle of a boundary piece, its end, or a boundary that the sweep missed.
     - serious
     - Seed the midpoints of boundary pieces, every region piece of a cut cell, every boundary end, and across the tie lines of the sectors taken as monotonic.
     - Not built: the region tables, the bench's region check and the seeds (``spec:reconvergent``).
   * - M7
     - Thin regions and boundaries that end inside the plane are lost. At 18.6 ps and 300 fF with A1 100 ps after A2 the three-crossing region spans only about 53 ps of A2 (about 1242 to 1295 ps), inside cells of about 540 ps (estimate), so one cut removes it, and a query at 1260 ps would read a last crossing near 1250 ps against 1414.4 ps. The jump between one late and one early crossing is 20.6 ps with A1 10 ps after A2, 14.1 ps at 5 ps and gone at 2.5 ps, so that boundary ends inside a cell.
     - serious
     - Halve a cell until it holds at most one boundary piece, model a boundary's end, and merge the labels where the jump is below the bound.
     - Not built: the region tables, the bench's region check and the seeds (``spec:reconvergent``).
   * - M8
     - The slew of the last transition is wrong in part of the plane: taken between the last crossings of the slew thresholds it reads 31.9, 59.6 and 90.1 ps for A1 at 31, 50 and 70 ps and drops to 28.7 ps once the return passes the far threshold, against single-input slews of 20.2 ps (B1) and 29.0 ps (A1). No bench judges the slew.
     - minor
     - Measure the slew on the final transition only, or say that it is not delivered.
     - Partly: a point whose slew starts inside the pulse is flagged (``slew_spans_pulse`` in ``ugli/reconvergent.py``). No slew of the final edge alone is measured (``spec:reconvergent``).
   * - M9
     - A pin left out of the compositions leaves its tie lines, baseline and the bench's controlling input undefined. The B1 and A2 tie of the R33 case lies at −31.1 ps with A2's opposite-edge delay and at +27.4 ps with its bare arrival, beyond the onset, and the bench's bound is about 11 ps against B1 but 2 ps against A1 there (estimate).
     - minor
     - Give the left-out pin's tie lines its opposite-edge delay, take the least delay over the valid side states for early and the largest for late, and name the controlling pin for each region and crossing.
     - Partly: ``reconvergent.baselines`` leaves the pin out and ``reconvergent.compositions`` takes early and late over the others (``tests/test_reconvergent.py::test_pin_that_cannot_reach_the_final_value_takes_no_part``). Its tie lines and the bench's controlling input are not built (``spec:reconvergent``).
   * - M10
     - Nothing but the caps bounds the cost. Each boundary piece needs about 5 to 10 runs, cells along a boundary halve towards 1 ps over lengths of 2,150 to 5,300 ps, and over 9 conditions and 4 events that is about 10⁵ to 10⁶ runs beyond today's 4,000 to 15,000 a sweep (estimate). Thin regions cannot give a cubic fit its 30 nodes.
     - serious
     - The square-root coordinate of M4, halving that stops at the bracket width, a budget for each boundary, and a cap hit reported as a failure.
     - Not built: the region tables, the bench's region check and the seeds (``spec:reconvergent``).
   * - S1
     - The bench held every controlling pin's own delay to the band of all the kit tables of its pin, but the kit's sg13g2_o21ai_1 has a B1 table for ``!A1&A2`` and a plain one that gives the same 139.6 ps at 2507.4 ps and 1 fF. B1 alone at A1 = 1, A2 = 0 took 228.3 ps at 2507.4 ps and 1 fF against the kit's 139.6 ps (+63.6 %), so the bench stopped on a correct deck (``signoff sim signoff/ugli.toml unseen_o21ai_1`` at 5222217).
     - serious
     - A pin with when groups is anchored only in a state that one of them names, and a pin and edge that no point anchors in a named state fails the bench. The unnamed states are printed as not anchored.
     - ``tests/test_unseen_bench.py::test_tables_of_a_state``, ``test_unnamed_state_is_left_to_a_named_one``, ``test_pin_never_in_a_named_state_fails`` and ``test_named_state_still_judged``. The o21ai_1 bench then passed with B1 anchored at ``!A1&A2``. A sample whose B1 sees only unnamed states (A1f_B1f_A20 alone, which CI first took) fails the bench, so CI takes A2f_B1f_A10, and a bench that simulates a pin alone in a named state of its own is not built.
   * - S2
     - A cell's whole-run bench with 2 workers, beside a sweep with 8, did not finish within the bench's 30 minutes (sg13g2_nor3_2, 540 unseen points and 108 hazard sweeps). With 8 workers alone it took about 10 minutes.
     - minor
     - ``tools/run`` runs the benches one after another, after the sweeps, with every worker; CI's benches judge only its sample.
     - ``tools/run``; the benches of this change's run (``UGLI_JOBS=8 signoff sim signoff/ugli.toml unseen_CELL``).

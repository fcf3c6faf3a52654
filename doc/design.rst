UGLI design
===========

UGLI (Unequal-arrival Gate Library Inspector) finds the timing arcs of the IHP sg13g2_stdcell library that the single-input assumption gets wrong, and by how much. The kit Liberty times every arc with one input switching and the others held. When two or three inputs of a gate switch close together, the real output can come later than static timing's late estimate (a slow-down, which is a setup risk) or earlier than its early estimate (a speed-up, which is a hold risk). Inputs switching in opposite directions can also leave a glitch that timing never sees. We characterise the cells again with ngspice 45 on the kit's transistor netlists, write our own single-input Liberty, sweep the skew between the switching inputs, and give every arc and output edge a timing action.

The first release covers sg13g2_nand3_1, sg13g2_nor3_2, sg13g2_a221oi_1, sg13g2_o21ai_1, sg13g2_xnor2_1 and sg13g2_mux2_1 at typ_1p20V_25C (``mos_tt``, 1.20 V, 25 °C) on the ihp-sg13g2 PDK. The default job in ``ugli/default.toml`` runs sg13g2_nand3_1, sg13g2_nor3_2 and sg13g2_o21ai_1, and the other three cells stand on ``signoff/pending``. The four reconvergent merges of sg13g2_o21ai_1 are not swept yet (``spec:reconvergent``), and its report names them. The later study of how the error varies with process, supply and temperature follows the de-convolution method of "De-convolving Variability in Technology/Circuit Co-Design" (sections II.A and III.B).

Flow
----

Each stage reads files and writes files under ``build/``, so a stage can be rerun alone. ``tools/run`` (``ugli run``) runs the built stages for the default job. ``ugli sis`` and ``ugli sweep`` run them one at a time, and ``ugli sweep --event NAME --condition SLEW,LOAD`` narrows a sweep. A narrowed sweep writes its outputs under ``build/mis/typ_1p20V_25C/narrowed/CELL/SELECTION+job-DIGEST/`` (for example ``Ar_Br_C1+18.6ps_1fF+job-1a2b3c4d``, where the digest is taken of the whole job after its file is laid over the default) and never the committed report, so it cannot replace the results of the whole cell, and two jobs never share a folder.

A run writes all its outputs into a staging folder of its own under ``build/staging/`` and then exchanges that folder with the old one in one step (``renameat2`` with ``RENAME_EXCHANGE``, because a plain rename cannot replace a folder that holds files), so a reader never finds the folder missing, and removes the old outputs. Outputs of two runs therefore never stand side by side. A run that fails before it is done leaves the old folder as it was, and one that fails while writing (a full disk, for example) says so in one line and exits non-zero. The bench's records (``unseen.json``, ``hazards_judged.json``) are carried into the new folder only where the new prediction file holds exactly the predictions they judged, apart from its generator line. A whole sweep also replaces ``reports/CORNER/CELL.md`` and ``reports/CORNER/CELL.tables.csv`` together.

==========================  ========================================  =======================================================
stage                       reads                                     writes
==========================  ========================================  =======================================================
kit reading                 kit Liberty, netlists, LEF                thresholds, index, functions, port order, area
own SIS                     arcs, thresholds, index                   ``build/lib/ugli_typ_1p20V_25C.lib``, ``build/sis/typ_1p20V_25C.json``
MIS events                  cell functions                            event list per cell (in memory)
skew sweeps                 merge events, nine conditions             ``build/mis/typ_1p20V_25C/CELL/points.csv``, ``predictions.json``, ``tables.csv``
hazard sweeps               hazard events, nine conditions            ``hazards.csv`` and ``hazards.json`` in the same folder
unseen-skew bench           ``predictions.json``, ``hazards.json``    ``unseen.json`` and ``hazards_judged.json`` beside them, and the figures signoff judges
baselines and verdicts      sweep tables, kit tables, own SIS         ``events.csv``, ``actions.csv``, ``report.md`` and plots in the same folder, ``reports/typ_1p20V_25C/CELL.md``
==========================  ========================================  =======================================================

Events, sweeps and verdicts all run inside ``ugli sweep``. The report names the command and the commit of the code that made it, asked of git in the package's own folder, and a report is never written when git cannot answer.

Kit reading
-----------

Thresholds and units come from the header of the corner's kit Liberty (``input_threshold_pct_*``, ``output_threshold_pct_*``, ``slew_lower_threshold_pct_*``, ``slew_upper_threshold_pct_*``, ``slew_derate_from_library``), and a missing or garbled attribute is an error that names it. For ihp-sg13g2 these are 50 % for delay and 20 to 80 % for slew. The index is the kit's 7 by 7 delay template, slews 18.6, 96.6, 174, 329.4, 640.8, 1263 and 2507.4 ps by loads 1, 23.4, 39, 64.8, 108, 180 and 300 fF. Kit tables are interpolated bilinearly inside their index, as OpenSTA does, and a point outside the index is an error. Cell functions come from the Liberty ``function`` attribute, port order from the ``.subckt`` line of the netlist, and area from the LEF ``SIZE``.

The header is checked when it is read. The lower slew threshold must lie below the upper one for each edge, an attribute set twice at the top of the header is an error that names it (the ``liberty-parser`` package would otherwise fail on it later without a name), and ``default_max_transition`` must be a positive number, because it is the default largest input slew of the verdicts.

Own single-input characterisation
---------------------------------

An arc is a related pin at one sensitising side state. A pin with one such state gets one plain timing group. A pin with several gets one group per state with ``when`` and ``sdf_cond``, plus a plain group that takes, at every point, the largest delay of its states and, apart from it, the largest slew, because a reader without conditions times late with both. The state with the slowest delay need not have the slowest edge. The six cells give 53 timing groups, where the kit has 43.

The input is a straight ramp whose 0 to 100 % time is the table slew times ``slew_derate_from_library`` divided by the share of the swing between the slew thresholds (0.6 for 20 to 80 %), and the output drives an ideal capacitor. Delay and slew are ``.meas`` trigger-target differences, so the printed digits resolve 0.01 ps even late in a window. Each fixture runs to its ramp end plus twice the kit's estimated delay and slew plus 100 ps.

The time step (``stage.time_step``) is the largest of 1, 2, 5, 10 and 20 ps that fits 40 times into the expected output edge (the kit table's output slew turned into a 0 to 100 % time the same way as the input ramp), and at least 1 ps. Merge fixtures and the sweep's own baselines may also take 40 ps where it fits 80 times, because ``t_out`` moves about as the square of the step over the edge. Against the same fixtures at 1 ps, 40 ps held every measured ``t_out`` of the nand3_1 pair and triple merges at 2507.4 ps and 300 fF within 0.16 ps and 50 ps did not (Af_Bf_Cf at simultaneous arrival moved 0.24 ps), and 40 ps that fitted only 41 times moved Ar_Br_C1 at 2507.4 ps and 64.8 fF by 0.22 ps (``benches/time_step.py``, ``tests/test_second_simulation.py``). In nand3_1 that gives 40 ps to the falling-output merges at 300 fF, and the rising-output ones keep 20 ps. SIS and hazard fixtures keep the 40-times ladder, so the own SIS Liberty does not move, and the width of a narrow runt already moves 0.35 ps at 20 ps. Every input ramp is written as 16 PWL segments (``decks/ramp.sp.j2``), whose corners are breakpoints, so the input needs no small step of its own. With a single segment the result depended on the step and on the other fixtures of the deck: sg13g2_nand3_1 with A and B rising together at 18.6 ps into 300 fF gave 1837.59 ps alone and 1838.66 ps beside 38 other skews at a 20 ps step, against 1839.02 ps at 1 ps. With 16 segments all three agree within 0.2 ps, which ``tests/test_second_simulation.py::test_sweep_point_does_not_depend_on_step`` holds for the step. Each fixture now runs as its own analysis at its own step (see Simulation and job pool).

Tables start on the kit index. Each round simulates the grid, the slew midpoints at every load, the load midpoints at every slew and the centre of every cell (``EdgeTable.checks``), because signoff also checks points that lie off the grid in both axes. Where bilinear interpolation of delay or slew misses a check by more than half the arc bound (the bound is 5 % or 2 ps, whichever is larger), the table's index grows and the round repeats, at most 4 times. A missed midpoint adds its own slew or load. A missed centre follows the midpoints beside it (``sis.additions``): it adds its load where a neighbouring load midpoint misses too, its slew where a neighbouring slew midpoint misses, and both only where neither does, so that a curve in one axis does not grow the other. The index range stays the kit's, and half the bound is kept in hand for signoff.

Pin capacitance is the charge drawn by the input source over the swing, rising and falling, at the middle of the index (329.4 ps, 64.8 fF) and the pin's first sensitising state. Leakage is the mean supply current from 500 to 1000 ps at DC for every input state. It also counts the gate current drawn from held-high inputs, which are driven from a separate source in every fixture, because that current flows into the cell. Internal energy per transition is the supply energy over the window less the leakage over it and, for a rising output, less the load's CV².

MIS events
----------

An event is a set of two or three inputs that each make one transition, with the other inputs held at a side state, in which every switching input can change the output for some arrival order (``logic.events``). A merge moves the output to a new value, and a hazard returns it to its start value. A merge in which some arrival order flips the output more than once is flagged reconvergent (``Event.reconvergent``).

=================  ======  ============  =======
cell               merges  reconvergent  hazards
=================  ======  ============  =======
sg13g2_nand3_1     8       0             12
sg13g2_nor3_2      8       0             12
sg13g2_a221oi_1    112     40            88
sg13g2_o21ai_1     12      4             8
sg13g2_xnor2_1     0       0             4
sg13g2_mux2_1      12      4             12
total              152     48            136
=================  ======  ============  =======

That is 144 pairs and 144 triples. Only merges that are not reconvergent are swept today.

Definitions
-----------

Skew is the difference of the 50 % input crossings, ``s = t(second pin) − t(first pin)``, with the pins in port order. A triple has two skews, both against its first pin. All switching inputs of an event get the same slew.

The arrival spread of a point is its latest arrival less its earliest, ``|s|`` for a pair and ``max(0, s1, s2) − min(0, s1, s2)`` for a triple. A glitch is judged by spread, never by signed skew, because the sign follows port order only: nand3_1 with A rising and B falling has its runts from ``s = +39`` ps at 18.6 ps and 1 fF, and its mirror with A falling and B rising from ``s = −55`` ps, and both are the same dip of Y. A pair has two sides, one for each pin arriving first, and a triple six sectors, one for each arrival order. An event is flagged when the runt onset nearest simultaneous arrival, over all its sides or sectors, lies within ``glitch_ps`` (20 ps) of spread at the fastest condition of the job. Where a window opens on more than one side (sg13g2_xnor2_1 with A and B rising has runts from about ``s = +20`` ps and ``s = −8`` ps), every side is reported with its own onset.

With ``t_i`` the arrival of input ``i`` (the first pin arrives at 0) and ``d_i`` its SIS delay, static timing puts the output at ``t_late(s) = max_i (t_i + d_i)`` in late analysis and ``t_early(s) = min_i (t_i + d_i)`` in early analysis. With ``t_out(s)`` the simulated output crossing, measured from the first pin's crossing:

* slow-down ``S(s) = t_out(s) − t_late(s)``, positive where STA late is optimistic
* speed-up ``F(s) = t_out(s) − t_early(s)``, negative where STA early is optimistic

The worst slow-down is the largest ``S`` and the worst speed-up the least ``F`` over skew. Each is given with its skew, slew and load, in picoseconds and as a share of the SIS delay of the arc that STA takes at that skew. A worst slow-down that is not positive, or a worst speed-up that is not negative, is reported as none.

The input that controls the output in an arrival order is the first one whose change moves the output (``mis.controlling``). That is the last arrival where every switching input is needed and the first where any one suffices. At each end of the skew range the sweep takes the error of ``t_out`` against that input's ``t_i + d_i``, with our SIS delay as ``d_i``. A sweep is settled when this error changes by less than 1 ps between the range end ``R`` and ``2R``, and the remaining error at each end is its end offset.

``d_i`` has two sources, and both are reported. The own baseline is our SIS delay of pin ``i`` at exactly the side state it sees in the event, at the sweep's slew and load, simulated in the sweep's first round beside its start grid, in the same circuit as the skew points. The side state is one in which the pin's transition moves the output to its final value, with the other switching pins at their end values where that works (``Sweeper.baselines``). The kit-table baseline takes the kit arc whose ``when`` holds in that side state. Where none holds it falls back to the pin's plain arc, and where the pin has more than one sensitising state the report marks that fallback (``Sweeper.kit_arc``). For example, sg13g2_o21ai_1 pin B1 has only ``when (!A1*A2)`` in the kit, so A1 = A2 = 1 falls back.

Skew sweeps
-----------

Each event is swept at nine conditions that span the Liberty index, slews 18.6, 329.4 and 2507.4 ps by loads 1, 64.8 and 300 fF (the first, middle and last index points of each axis). Every pin gets a straight ramp placed so that its 50 % crossing falls at the intended arrival, and the analysis uses the same arrivals.

The range must be known before the first deck runs, so it starts at plus and minus the largest kit-table delay of the switching pins for the event's output edge plus two input ramp times. The start grid runs in one round with the own SIS fixtures. The ends are then checked for settling. A pair checks ``±R``. A triple checks every point of a raster of step ``R/2`` on the edge of its square where the controlling input lies at least ``R`` from both other inputs (``mis.end_points``). The other two may be close or tied, because they no longer move the output. A point where the controlling input is near another one is left out, because the error there is a true MIS effect of those two pins (about −568 ps for sg13g2_nand3_1 with all inputs falling at 2507.4 ps and 300 fF, B and C tied, in ``build/mis`` of ``ugli run --jobs 8`` at commit 4ef83e2). For all three inputs rising, where the last arrival controls, the points include ``(−R, −R)``, ``(R, 0)`` and ``(0, R)``, and for all falling ``(R, R)`` and ``(−R, 0)``. An unsettled sweep doubles ``R`` with a fresh start grid, at most twice, and is then reported as not settled with its last change.

A pair starts on 17 uniform skews, and the kink of its own compositions is added in the first refinement round, once the own SIS delays are known. Each round simulates the midpoint of every open interval, and an interval whose midpoint misses linear interpolation of ``t_out`` by more than its share of the bound is split, for at most 6 rounds and 120 points per pair and condition.

Refinement works to the unseen-point bound of the bench, not to a fixed picosecond. The bound at a simulated point is 5 % of its shift against the controlling input (``t_out`` less ``t_c + d_c``, own SIS delay) or 2 ps, whichever is larger (``refine.shift_bound``). A check is judged against the least bound over the check point and the nodes it is checked against, and splits where it misses by more than half of that (``[sweep] share``). For example, at a shift of 100 ps a miss of 2.49 ps stands and 2.51 ps splits, and at 10 ps a miss of 0.99 ps stands and 1.01 ps splits. Within one input ramp (0 to 100 %) of an own tie line the share is a quarter (``tie_share``), because the real bend of ``t_out`` lies a little off the tie of our SIS totals (for nand3_1 with A and C rising at 18.6 ps and 300 fF it sits near −10 ps against a tie at −14.7 ps), and a kink inside an interval doubles its error (``tests/test_refine_bound.py``).

A triple is refined in the six sectors that its three tie lines cut from the skew square, one for each order of the totals ``t_i + d_i`` of its pins (own SIS delays). ``t_out`` creases along the tie lines, so no triangle may cross one (``ugli/sectors.py``). Within the sector where pin ``p`` comes first, ``q`` second and ``r`` last we work in gap coordinates, ``x`` from the total of ``p`` to that of ``q`` and ``y`` from ``q`` to ``r``, which map to the skews with a determinant of one. Near the ray ``x = 0`` (``p`` and ``q`` tied) ``t_out`` follows ``x`` and hardly ``y``, and near ``y = 0`` the other way round, because a far third input no longer moves the output. The sector is therefore cut into rectangular cells in ``(x, y)``, which start as squares of the 5 by 5 start grid's spacing, ``2R/4``, clipped to the square. Each cell is triangulated on its own over its corners and every point that a finer neighbour put on its sides, so neighbouring cells, also across a tie ray, meet along whole edges and the interpolant is continuous. The 5 by 5 grid still runs for settling, but its points are no vertices.

Each round first judges every check already simulated against the table as it stands, then simulates the cell corners not yet simulated and the midpoint of every triangle edge not yet checked, those next to a tie line first. Edges are shared by neighbouring triangles and cells, so each midpoint is simulated once. A triangle's centre would be blind to a saddle: ``x² − y²`` on the triangle (0, 0), (h, 0), (0, h) has no error of linear interpolation at its centre and ``h²/4`` at the midpoint of its first side. An edge check is judged against the least bound over its midpoint, its ends and the far corners of the triangles that hold it. A missed edge splits the cells that hold it across the edge: an edge along ``x`` in ``x``, one along ``y`` in ``y``, and a slanted one across the bend of ``t_out``. For that we take, along each side of the cell, the change of slope at the cell's edges against the points just outside it, in the same sector, scaled to the cell (``c h²/4`` for a steady curvature ``c``), and split each direction whose estimate is at least a quarter of the miss (``refine.bend_estimates``). Where no direction tells, an unknown one is split, and failing that both. A side is cut in two, and no part below 1 ps, and a cell that cannot split leaves the sweep unconverged with its miss. With up to 4 parts, as for the linear tables before, Af_Bf_Cf at 2507.4 ps and 300 fF took 9,859 points against 8,479 with 2 (``ugli sweep --event Af_Bf_Cf --condition 2507.4,300`` on the working tree of this change, with an earlier test that made a node's triangles linear when its cubic missed any node of its fit by more than the node's share of the bound). Checks that pass stay table points but not nodes. Because the cubic table below reads the nodes round each vertex, a refinement nearby moves it at checks that passed before, so every check is judged again in every round and once more against the final table. A round whose new corners would pass the triple cap is taken back, so every node has its value, and the sweep is capped. For a triple, the miss reported is the largest edge-midpoint miss against the final table, with the number of edges never checked.

Within a sector the table is cubic (``ugli/cubic.py``). Each triangle is a Clough–Tocher element: three cubic pieces meeting at its centroid with continuous slope, fixed by the values and gradients at its corners and the derivative across each edge at its midpoint. The gradient at a node comes from a weighted least-squares cubic through it on the 30 nodes of its own sector nearest to it, falling back to a quadratic or a plane where those nodes cannot carry a cubic, and the derivative across an edge is the mean of the two end nodes' fits at its midpoint. So no element reads a node across a tie line, and the table reproduces any cubic surface to rounding. Along a tie ray both sectors take the slope of a cubic fitted to the nodes on the ray, so the table is continuous across the tie and keeps its crease. Near a bend the slope of a fit cannot be trusted, and one wrong slope bends every long edge that leaves its node. On the closed-form bend 6 ps off a tie line of ``tests/test_refine_bound.py``, which linear triangles refine to 958 points, the pure cubic table went past a 10,000-point cap with misses of 12.5 ps. A triangle whose edge checks the cubic misses past their limit, and by more than the straight line between the edge's ends, is therefore read linearly, and the bend then converges with 824 points. A cubic triangle takes the chord's slope along each edge it shares with a linear one, so the table stays continuous. On Af_Bf_Cf at 2507.4 ps and 300 fF, 7,764 points with a test that made a node's triangles linear when its cubic missed one of its 6 nearest nodes by more than the node's share of the bound fell to 5,739 with the checks deciding, to 5,420 with fits on 30 nodes instead of 20 (7,384 with 14), and to 4,983 with a 5 by 5 start grid instead of 9 by 9 (``ugli sweep --event Af_Bf_Cf --condition 2507.4,300`` on the working tree of this change). The same table is read for the kinks of the compositions, the worst values, the unseen points and the plots. Pairs stay linear.

Delaunay over the whole plane had left every triple at its 250-point cap, with last centre misses of 4.45 to 535.92 ps (``tools/run --jobs 8`` at commit 4e83629). With the sector cells all 18 triple sweeps of sg13g2_nand3_1 converged, their largest standing centre miss 0.943 to 0.999 ps, with 641 to 12,356 points each and 90,184 in all (``tools/run --jobs 8 --cache build/cache_cold`` at commit 4fdcd77 on an empty cache). The most points went to Af_Bf_Cf at 2507.4 ps and 300 fF, whose range is 10,429 ps. Refined to the bound on the cubic table, the same 18 sweeps took 1,108 to 7,923 points, 68,350 in all, and the 54 pairs 3,554 against 3,228 (``tools/run --jobs 8 --cache build/cache_i16`` at commit afca6a4 on an empty cache). The most now went to Af_Bf_Cf at 2507.4 ps and 1 fF. The cap is 15,000 points, and the cost is in the budget table. A sweep that runs out of rounds or points is reported as not converged, with its last miss, and the unseen-point check then decides.

The tables store ``t_out``, which is smooth in skew, and ``S`` and ``F`` are derived from it with the analytic compositions. They are evaluated at every table point and at every kink of the compositions inside the range (``Sweep.kinks``), where ``t_out`` is interpolated linearly, along the skew for a pair and on the triangles of the cells for a triple. A pair has one kink, at ``s = d_1 − d_2``. A triple has three tie lines, sampled where the cells put vertices on the own tie lines, and the point where they meet. The extremes usually sit on a kink, so this keeps the worst values from falling between table points. Every fixture also measures a crossing back past the output threshold, and the report counts the fixtures that have one.

Reconvergent points
~~~~~~~~~~~~~~~~~~~

A reconvergent merge can cross the output threshold more than once, so one ``t_out`` cannot describe its point. The sweep of these events is not built yet (``spec:reconvergent``), but the point it will take is. ``Stage.reconvergent_fixture`` places the inputs as the merge fixture does, in a deck of its own (``ugli/decks/reconvergent.sp.j2``), and ``reconvergent.point`` reads its measures:

==========================  ================================================================================
measure                     what it holds
==========================  ================================================================================
``first``                   first crossing of the output threshold towards the final value, from the first pin's input crossing, as ``tout``
``last``                    the last such crossing (``fall=last`` or ``rise=last``)
``slew``                    from the last crossing of the near slew threshold to the last crossing of the far one
``cross1`` to ``cross4``    crossings of the output threshold in either direction, of which only ``cross1`` is required
``pulse``                   extreme towards the final value from 0 to the last input arrival
``back``                    extreme back towards the start from the middle input arrival to the stop time
``final``                   the output at the stop time, which must lie past the far slew threshold
==========================  ================================================================================

The output starts and ends on opposite sides of its threshold, so it crosses an odd number of times. ``cross4`` therefore means five or more, which is reported as a region of its own. A missing required measure, a final value short of the far slew threshold, a second crossing without a third, and a last crossing that is not after the first each fail the point. The fixture takes the hazard step ladder, because the pulse's extreme decides the count. The pulse is typed with the hazard types (none, runt, full) from ``pulse``, and its width runs from the first to the second crossing. Where the pulse passed the near slew threshold and ``back`` never came back past it, the last transition starts inside the pulse, and the point says so (``slew_spans_pulse``).

ngspice 45 cannot open or close a ``.meas`` window at another measure's result. ``from=tfirst``, ``at={tfirst}`` and ``at='tfirst'`` each stop ngspice with "Undefined parameter [tfirst]", because numparam substitutes such names when the deck is read. A ``param`` measure can do arithmetic on earlier results (``param='tlast-tfirst'`` works), but it sets no window. The interactive ``meas`` command reads earlier results, but control-mode measures also print after an aborted ``tran``, so we keep to ``.meas`` lines. ``fall=last`` and ``rise=last`` work in ``when``, ``trig`` and ``targ``. We therefore put the windows at input arrivals, which are known when the deck is written. ``pulse`` equals the intermediate dip (or bump) where the dip lies before the last arrival and the final transition passes it only after that arrival, and ``back`` equals the return where the first crossing lies before the middle arrival. Both hold at the two o21ai_1 points below, whose kit delays are all positive. Elsewhere an extreme can be off, but the regions still come from the crossing count, so an off extreme only costs the boundary search points.

A point's region is its crossing pattern, and two points lie in the same region when the names are equal:

===================  =========  ========================================  ======================
region               crossings  pulse                                     separating extreme
===================  =========  ========================================  ======================
one late             1          stays short of the output threshold       ``pulse``
three                3          passes, and ``back`` passes it again      ``pulse`` or ``back``
one early            1          passes, and ``back`` stays short of it    ``back``
more than three      5 or more                                            none
===================  =========  ========================================  ======================

Between one late and three, and between one late and one early, ``pulse`` passes the output threshold exactly where the region changes. Between three and one early ``back`` does. In arrival orders that flip the output once, one early and one late also meet where the output crosses at the last arrival, and nothing jumps there.

``reconvergent.boundary`` walks the straight segment from a start skew to an end skew in another region and returns where the start's region ends, nearest the start, to ``[hazard] onset_ps``. It places each point like the hazard onset search, by regula falsi on the separating extreme with the Illinois step, half a step inside both ends, and halves the bracket from the point where the extreme is not monotone, or where no extreme separates the two regions. A point in a third region becomes the far end. A search may take 24 simulations, its ends included (``BOUNDARY_LIMIT``), and one that reaches the limit is returned unresolved, with its last bracket and no boundary.

The compositions take only the arcs that exist for the output edge. ``reconvergent.baselines`` chooses the side states as ``Sweeper.baselines`` does, but leaves out a switching pin whose edge moves the output to its final value in no state of the other inputs. In sg13g2_o21ai_1 A1r_A2f_B1r, Y falls and A2 falling can only raise it, so only A1 and B1 take part. ``reconvergent.errors`` compares the last crossing with ``t_late`` and the first with ``t_early`` over those pins.

sg13g2_o21ai_1 A1r_A2f_B1r at 18.6 ps and 1 fF, with B1 rising at 0 and A1 at 200 ps, gives these points (``tests/test_second_simulation.py``, times from B1's crossing):

===============  =========  ==============  =============  =========
A2 falling at    region     first crossing  last crossing  ``pulse``
===============  =========  ==============  =============  =========
25 ps            one late   244.29 ps       244.29 ps      0.6055 V
30 ps            three      28.86 ps        244.21 ps      0.4486 V
===============  =========  ==============  =============  =========

The hand-written deck of the test gives 0.6054 V and 244.29 ps, and 0.4485 V and 28.87 ps. Between the two points the search found the boundary at A2 falling 25.17 ps after B1, within a 0.5 ps bracket, with one simulation beyond the ends.

Hazard sweeps
-------------

A hazard returns the output to its start value, so it has no output time to tabulate. Each point is the merge circuit with the output extreme as its one required measure (``.meas min`` for an output that starts high, ``max`` for one that starts low), which always exists, and the first crossing of the output threshold away from the start level and the first one back as optional measures (``ugli/decks/hazard.sp.j2``). The type comes from the extreme alone, against the kit Liberty's thresholds for the pulse's first edge:

=========  =====================================================================  ================================
type       extreme                                                                for sg13g2_nand3_1 (a dip of Y)
=========  =====================================================================  ================================
none       does not pass the output threshold                                     above 0.6 V
runt       passes the output threshold, not the far slew threshold                0.24 to 0.6 V
full       passes the far slew threshold                                          below 0.24 V
=========  =====================================================================  ================================

Depth is the size of the swing from the start level, and width is the time between the two crossings of the output threshold. A runt or full point without both crossings, a point whose output at the stop time has not returned past the near slew threshold (0.96 V for a dip), and a point that crosses away a second time each fail that fixture, and a failed fixture leaves its sweep not measured (``hazard.pulse``).

The search works along rays from simultaneous arrival, on which the arrival spread is the distance from the origin. A pair has two rays, its two sides. For a triple, the points of unit spread form a hexagon whose corners are the directions where two arrivals coincide (``s1 = 0``, ``s2 = 0``, ``s1 = s2``) and whose six edges are the arrival-order sectors. A triple starts with 12 rays, the six corners and the middle of each sector, so the lines where two inputs arrive together are always searched. Each start ray gets 9 points from the origin to the range ``R``, so a pair starts on the same 17 uniform skews as a merge pair. ``R`` is the largest kit delay plus the largest kit output transition of the switching pins, over both output edges, plus two input ramps. The merge range leaves out the transition, but a full pulse needs the output to reach the far slew threshold first (at 18.6 ps and 300 fF that is near 3.1 ns, against a merge range of 1.9 ns).

Every change of type along a ray is narrowed until its interval is at most 1 ps (``[hazard] onset_ps``), separately for "passes the output threshold" and "passes the far threshold", so a jump from none straight to full still has a runt onset. The onset is a boundary of a smooth quantity, the output extreme against the spread, so each new point is placed where the extreme, interpolated between the bracket's ends, meets the predicate's threshold (regula falsi). An end that is kept twice in a row counts half, and half again each further time (the Illinois step), so a curved extreme does not keep one end for good. Every point lies at least half a step inside both ends, so each point shrinks the bracket by half a step or more and an end that has crept up to the onset is followed by a point that closes it. Where a new point's extreme lies outside those of its bracket's ends, the extreme is not monotone there, and that bracket and every bracket cut from it are bisected. A ray's onset is the boundary nearest the origin, and a pulse at the origin is an onset of 0. The least onset of a triple sector is found by fitting a parabola of the onset against ray position through the least ray and its nearest neighbours on either side round the hexagon (across the corner where the least lies on a corner ray), with each ray's crossing read linearly inside its final interval, and putting one ray at the fitted least, kept inside the sector. Where that ray's onset lies within the tolerance of the fit, the sector is settled, and otherwise the fit is made again round the new least, for at most 4 fits (``least_fits``). A fitted least on one of the fit's own rays settles the sector at once, so there the claim rests on the fit and the rays it was made from. The tolerance is 1 ps, or 1 % of the spread where that is more (``least_share``), because at 2507.4 ps and 300 fF the onsets lie near 3.7 ns and only the fastest condition is judged. A search that runs out of fits is reported with the spacing it reached, and fails ``ugli sweep`` at the fastest condition. On the 12 nand3_1 hazard sweeps at 18.6 ps and 1 fF the points fell from 1,941 to 1,042, and every onset stayed inside its bracket of the bisection (``ugli sweep --jobs 2 --condition 18.6,1`` over the hazard events, on cold caches of their own, before and after commit 3fd1896). Width is refined along the start rays like ``t_out``: a midpoint that misses the straight line between two pulsing neighbours by more than 1 ps, or 2.5 % of its width where that is more (half the bench's bound), splits the interval, for at most 6 rounds. A pair may take 200 points and a triple 3000 at one condition. A capped sweep leaves the onsets it did not finish unresolved, and ``ugli sweep`` then fails.

Glitch verdict
--------------

For each hazard event and condition, every side or sector where pulses occur gets the runt onset, the full onset, the widest simulated pulse with its skews, and where each window ends. An onset is given at the pulsing point nearest the origin, which lies at most 1 ps beyond the true boundary, as spread with the skews where it lies, or as "none within R". A window that still pulses at the end of the range is open, and its widest pulse is then marked as at the range end, because it describes the range and not the cell. At the fastest condition of the job (its least slew at its least load, 18.6 ps and 1 fF), an event is flagged when the near end of its nearest runt onset interval lies below ``glitch_ps``, which errs towards flagging, and marked marginal within 2 ps beyond it. Other conditions are reported and not judged, and hazards get no timing action.

Unseen skews
------------

The tables are judged at skews they never saw, by a bench that shares no code with the sweep. Before the first deck runs, each sweep draws its points from numpy ``PCG64``, seeded with ``[unseen] seed`` of the job and the CRC-32 of the cell, event and condition, so a narrowed sweep of one event draws what the whole sweep draws (``unseen.draw``). A pair gets 6 points and a triple 12. Half are uniform over the range, kept in units of it because settling may still double it. The other half lie within one input ramp of a tie line of the kit delays, where ``t_out`` creases, and inside the start range, because uniform points seldom land near a crease. The sweep never asks for these points, and with another seed it simulates exactly the same points (``tests/test_unseen.py``).

After refinement, ``ugli sweep`` writes ``predictions.json`` beside its other outputs. Each sweep lists its event, pins, edges, side values, slew, load, range and status, and three kinds of point, each with its skews, the intended arrival of every pin and the controlling pin for that arrival order:

==========  ====================================================  ====================================
kind        points                                                t_out given
==========  ====================================================  ====================================
unseen      the drawn points                                      read from the table, as the report reads it
control     two simulated table points, near the own tie point    as the sweep measured it
            and near the first unseen point
extreme     every worst slow-down and speed-up that an action     as the report read it
            rests on, per baseline and pin at this condition
==========  ====================================================  ====================================

The bench ``benches/unseen.py`` is a signoff ``[[bench]]`` command. It writes its own decks from ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` with straight ramps of its own, measures every input and output crossing, and simulates the SIS delay ``d_c`` of the controlling input with the pins that arrived before it at their end values and those after it at their start values. It finds the kit Liberty of signoff's corner itself, reads the thresholds there, and holds its own ``d_c`` within a quarter and 5 ps of the kit's tables for that pin, which catches a load or a ramp in the wrong unit. Where the kit gives a pin ``when`` groups, it is held only in a state that one of them names, because the kit's plain group was characterised in one of those states too. sg13g2_o21ai_1 B1 has a kit table for ``!A1&A2`` only, and alone at A1 = 1, A2 = 0 its fall takes 228.3 ps at 2507.4 ps and 1 fF against the kit's 139.6 ps, which our own SIS Liberty also gives (228.39 ps in its ``A1&!A2`` group and its plain group). Such a state is printed as not anchored, and a pin and edge that no point anchors in a named state fails the bench. signoff gives a bench the netlist of its own cell only, so each cell has a bench entry of its own (``unseen_nand3_1`` and so on) that runs ``benches/unseen.py --cell CELL``. The figure judged is the shift, ``t_out`` less ``t_c + d_c``, and the bound is 5 % of the simulated shift or 2 ps, whichever is larger (``S`` and ``F`` grow with skew, so they cannot serve). Because the same ``d_c`` enters both shifts, the error is the difference of the predicted and simulated ``t_out``. For example, a point with a simulated shift of 100 ps passes with an error of 4.9 ps and fails with 5.1 ps, and one with a shift of 10 ps passes with 1.99 ps and fails with 2.01 ps.

==============================  ======================================================  ============
figure                          what it is                                              limit
==============================  ======================================================  ============
``unseen_worst_ratio``          worst error over bound at the unseen points             at most 1
``unseen_extreme_worst_ratio``  worst error over bound at the extremes                  at most 1
``unseen_control_worst_ps``     worst difference of the two deck paths at the controls  at most 1 ps
==============================  ======================================================  ============

Each is a ``[[spec]]`` row of ``signoff/ugli.toml`` and an accuracy gate, so it fails CI when missed and never stands on ``signoff/pending`` (``ugli pending`` refuses such a row). The bench fails outright when a prediction file is missing or garbled, a sweep was not measured or lacks points, its own controlling pin differs from the file's, an input crossing lands more than 0.1 ps from its intended arrival, or any simulation fails. An event whose table misses is listed in ``[unseen] left_out`` as ``CELL:EVENT``. It is still swept and simulated, and its ratio printed, but it is left out of the actions, the worst values and the gated figures, and it stands on ``signoff/pending`` as ``spec:event:CELL:EVENT`` with its measured ratio. The bench fails when a left-out event passes again, so that it is taken back.

Hazard sweeps are judged by the same bench from ``hazards.json``. Each sweep draws its seeds from the same seed, the cell, event and condition before any deck runs (``unseen.draw_hazard``), 6 for a pair and 12 for a triple, and places them once the onsets are known: half uniform along the start rays of the sides or sectors that pulse, and half 2 ps to one input ramp beyond or short of a reported onset. A triple adds two points per pulsing sector at seeded directions off its rays, 2 ps short of the sector's least runt onset, which must not pass the output threshold, and every side or sector without pulses adds its range end, which must read none. Each point carries the type read off its ray (none where its neighbours differ, inside a final onset interval) and, for a full pulse, the width interpolated along the ray. The bench simulates every point and checks its type and width, and for every reported onset it simulates 2 ps nearer the origin, which must not pass the onset's threshold, and 2 ps farther, which must, then bisects its own onset to 0.25 ps.

==============================  ====================================================================  ============
figure                          what it is                                                            limit
==============================  ====================================================================  ============
``hazard_type_misses``          seeded points whose simulated type differs from the table's           0
``hazard_width_worst_ratio``    worst \|w_pred − w_sim\| over max(5 % of w_sim, 2 ps) of full pulses  at most 1
``hazard_onset_worst_miss_ps``  largest distance of a reported onset from the bench's own             at most 2 ps
==============================  ====================================================================  ============

The deliberate bug ``tests/faults/onset_shift.patch`` places the later pin of a hazard fixture 3 ps late while the tables keep the intended skews, so the onsets of Ar_Bf_C1 read 3 ps near. Its ``[[fault]]`` sweeps that pair again at 18.6 ps and 1 fF and must fail ``hazard_onset_worst_miss_ps`` (``tests/test_hazard_fault.py``).

The deliberate bug ``tests/faults/sign_reversal.patch`` negates the skews in the sweep's stimulus writer while the tables keep the intended skews. Its ``[[fault]]`` sweeps Ar_Br_C1 again at 18.6 ps and 1 fF in signoff's copy and must fail ``unseen_worst_ratio``. The later pin then arrives at ``−s``, so for the last arrival controlling the stored ``t_out`` at skew ``s`` is about ``max(d_A, d_B − s)`` instead of ``max(d_A, s + d_B)``, which is off by about ``|s|``. Settling sees the error at both ends, doubles the range twice to 461 ps and reports the sweep not settled, and the unseen points spread over that range. In the run of ``tests/test_unseen_fault.py`` at commit e0541c8 the faulted copy read a worst ratio of 101.8, at a skew of 195 ps. ``tests/test_unseen_fault.py`` applies the patch to a copy and checks that the bench reads a ratio far above 1 there, not a failure, and that the same sweep without the patch passes.

CI sweeps its sample afresh (the six pairs at the three diagonal conditions and Af_Bf_Cf at 329.4 ps and 64.8 fF), and the bench judges exactly that sample. ``tools/run`` runs the bench on the whole sweep through ``signoff sim`` and then sweeps again from the cache, which simulates nothing and puts the bench's worst ratio per sweep into the report (``--require-judged``, which fails where a sweep was not judged or an event that is not left out misses).

Timing actions
--------------

Each related pin and output edge gets an action against each baseline. Slow-downs count for every pin that STA late takes at that skew and speed-ups for every pin that STA early takes, so a tie at a kink counts for both pins. The action against our own baseline holds for timing with our Liberty, where a mismatch of the kit tables is no MIS effect. The action against the kit tables holds for timing with the kit Liberty and includes that mismatch (for example, our SIS delays at 2507.4 ps and 1 fF are 6 to 10 % longer than the kit's). ``events.csv`` gives the end offsets, which separate a baseline mismatch from a true MIS effect.

The bound is 2 ps or 5 % of the SIS delay, whichever is larger. Here ``d`` is the SIS delay of the arc that STA takes. The late factor is the largest of 1 and every ``(d + S) / d``, and the early factor the least of 1 and every ``(d + F) / d``. Where ``d`` is not positive, or the MIS delay ``d + F`` is not positive, the ratio is no derate factor (its sense even flips when ``d < 0``), so the factor is printed as n/a with the reason. At 2507.4 ps and 1 fF the output of sg13g2_nand3_1 can cross before its input (R6 in the review table), which is where this happens. The rules are applied in this order (limits in ``ugli/default.toml [verdict]``):

========  ==================================================================
action    rule
========  ==================================================================
avoid     a factor is n/a (an SIS or MIS delay is not positive)
none      every ``S`` is at most the bound and every ``F`` at least minus the bound
derate    the late factor is at most 1.15 and the early factor at least 0.85
avoid     anything else (avoid on critical paths)
========  ==================================================================

Slow input slews dominate the verdict, and a designer's critical paths rarely see them, so every arc and edge gets its action and both factors at each of the nine conditions (``actions.csv`` and the tables of the cell report, slews as rows and loads as columns). The overall action covers every condition up to and including the first swept slew at or above the largest input slew of the design. A job sets that slew as ``[verdict] max_input_slew_ps``, and without it the kit Liberty's ``default_max_transition`` (2507.4 ps) serves. Because the factor grows with slew between the swept ones, a limit of 174 ps is judged on 18.6 and 329.4 ps, a limit of 329.4 ps on the same two, and a limit of 329.5 ps on all three (``verdicts.judged_slews``). A limit beyond the largest swept slew is refused. A sweep narrowed to fewer slews says in its report when its slews stop short of the limit.

A sweep with a failed fixture gives no verdict. Every arc of its event reads not measured, with the sweep and the first failure named, and ``ugli sweep`` and ``ugli run`` exit non-zero after writing their outputs.

Simulation and job pool
-----------------------

Decks are Jinja2 templates under ``ugli/decks/``. A fixture is one circuit and its analysis: the cell with its own supply and high source, its stimulus, its load and its ``.meas`` lines, labelled ``* stimulus``, ``* load`` and ``* measures`` in the template. The numbers that vary between the fixtures of one kind (ramp starts, ramp times and the load) are parameters, written as ``.param`` lines and referred to in braces, and everything else shapes the circuit. Every input ramp is 16 PWL segments whose corner times ngspice computes from those parameters. A fixture's own deck is the title line, ``.lib cornerMOSlv.lib mos_tt``, any sample parameters (after the ``.lib``, because the last definition wins), the cell subcircuit, ``.temp``, the fixture's ``.param`` lines, the fixture and its ``.tran``, which runs 1 % and ten steps past the fixture's window, because ngspice can fail on its final step. That deck runs the fixture alone with ``ngspice -b`` and gives the same numbers as the pool, and ``ugli deck KEY`` writes it out, with the worker's ``.spiceinit`` beside it. No deck writes waveforms.

The pool keeps one long-lived ngspice per worker (``ugli/worker.py``), N workers by default the core count, each started with ``ngspice -p`` on a pipe in a run folder of its own under ``build/run/PID-XXXX/``, with a copy of the kit's ``.spiceinit`` that ends with ``set num_threads=1`` and ``PDK=ihp-sg13g2``. Reading the model section costs about 0.35 s and a nand3_1 fixture's analysis about 0.1 to 0.2 s, so a worker reads the models once per circuit shape and runs each further fixture of that shape as ``alterparam`` of every parameter, ``reset`` and ``tran`` with the fixture's own step and stop. Each ``reset`` parses the expanded deck again, which costs about 20 to 40 ms a fixture. A new shape replaces the loaded circuit with ``remcirc`` and ``source``, in that order, because a ``source`` that fails would otherwise leave the old circuit loaded and run it. Fixtures of one shape go to the workers in chunks of 16, and a worker takes the next chunk of the shape it has loaded while any is left. The title line of a shape names its key, and ngspice repeats it on every ``source`` and ``reset``, so each fixture's output must name the circuit that it asked for. After every fixture the worker prints the end time of the transient and a marker line, and then destroys the plot, because each kept plot grew ngspice by 0.21 MB. stderr is merged into stdout and both are unbuffered (``stdbuf -o0 -e0``), so each line of output belongs to one fixture. A fixture is measured only when its circuit was the one loaded, its transient reached the stop time, its required measures printed once each, and no error line appeared other than a failed measure (an ``alterparam`` that finds no parameter only says ``Error`` and is skipped). Control-mode measures would still print after an aborted ``tran``, so the measures stay ``.meas`` lines of the netlist, which ngspice does not evaluate then. Ramp starts and ramp times are checked before each run, because an ``alterparam`` that makes PWL times run backwards only warns, and every value must be a finite number. The worker starts with ``unset interactive``, so that a numparam error ends ngspice at once instead of asking a y/n question on the pipe. Deck templates set no ``.option``, because some options outlive the circuit in a long-lived ngspice (``.option interp`` did), and a fixture that would set one is refused.

A fixture that fails is reported as not measured with ngspice's lines and its deck is kept under ``build/run/failed/``, while the worker goes on with the next one. Each fixture has a deadline of 20 times its expected analysis time (0.5 ms per largest step) and at least 60 s, and at the deadline the worker's ngspice is killed. A fixture whose ngspice dies or passes its deadline is tried once more on a fresh ngspice, and a second failure of either kind fails the fixture with both reasons. ngspice runs in a session of its own, so a Ctrl-C at the terminal reaches ``ugli`` alone, and a SIGTERM is handled the same way. ``ugli`` then kills every ngspice but leaves its pipes open, waits until each serving thread has read the end of the output and returned, and only then closes the pipes, because a thread reading a closed pipe would fail with a traceback. Each ngspice is also started with a parent-death signal, so the kernel ends it even after a SIGKILL of ``ugli``. With a closed stdin ngspice would otherwise spin on its input. The kernel sends that signal when the thread that forked ngspice ends, not the process, so every ngspice of a pool is started by one spawner thread that lives until the pool is closed. A worker restarted from a serving thread would otherwise be killed as soon as that thread returned.

Before any work, the pool checks that ``ngspice``, ``setpriv`` and ``stdbuf`` are on ``PATH``, that ``ngspice --version`` answers, and that a file can be written in the cache folder. A cache entry that cannot be written later, for example on a full disk, stops the run. Each of these ends the command in one line that names the path and the reason given by the system.

Results are cached under ``build/cache``, one entry a fixture. The key is the SHA-256 of the entry format, the fixture's own deck, the worker's ``.spiceinit``, every file the deck reads through its includes (models resolved through ``sourcepath``), the OSDI binaries that ``.spiceinit`` loads, the ngspice version and the ngspice binary itself (every build calls itself ngspice-45), so a rerun with one changed fixture simulates that fixture only. An entry holds the key, the fixture's measures, the deck and a checksum of all three, and is written to a temporary name and renamed. Entries and output files get the mode that the umask gives any new file (0644 under the usual umask 022), so a cache or build folder can be shared with the team. An entry that is not whole, holds another key or fails its checksum is reported with its file name and simulated again, never read as a result. A fixture that failed is never cached. Within one run, fixtures with the same key are simulated once. The counts that limit the work (points, rounds, fixtures) stay counts, and the deadline only catches a hung ngspice.

A sweep's table is a function of its event, condition and job alone, so a narrowed sweep must take exactly the points that the whole run took for it, and CI's sample must be the table that the report comes from. The refinement of a sweep reads only its own points and its own baselines, and a long-lived ngspice carries nothing from one fixture to the next: a fixture gives the same digits after any other fixture, at another step and stop time, as in an ngspice of its own (``tests/test_narrowed.py``). Each run writes ``tables.csv`` with the point count of every sweep and a SHA-256 digest of its table (the skews, and ``t_out`` and output slew to 1e-6 ps for a merge, or the type, extreme and width for a hazard), and a whole sweep commits it as ``reports/CORNER/CELL.tables.csv``. ``ugli sweep --expect-tables FILE`` fails where a sweep took other points than its row, or has none, and CI sweeps its sample with the committed file.

Modules
-------

Each module has one job.

=========================  ==================================================================================
module                     what it holds
=========================  ==================================================================================
``ugli/config.py``         the job: the embedded default, a user file laid over it, and the schema both must meet
``ugli/kit.py``            paths and views of the kit: netlists, LEF sizes, the ngspice set-up
``ugli/liberty_read.py``   the kit Liberty: header thresholds and units, templates, tables and their lookup
``ugli/logic.py``          cell functions, single-input arcs and timing groups, multiple-input events
``ugli/stage.py``          a flow stage with its kit, corner and pool, the frozen cell view, and every fixture builder
``ugli/pool.py``           fixtures, their decks and shapes, and the pool of workers with its queue
``ugli/worker.py``         one long-lived ngspice on a pipe, and the judgement of one fixture's output
``ugli/cache.py``          cache keys, entries with key and checksum, and writing a file by renaming
``ugli/measure.py``        reading ngspice's ``.meas`` results, failed measures and run errors
``ugli/sis.py``            the single-input characterisation and its index refinement
``ugli/liberty_write.py``  our Liberty, one function per Liberty group
``ugli/table.py``          a sweep's table: conditions, baselines, compositions, kinks, interpolation, errors
``ugli/sectors.py``        a triple's sectors, their gap coordinates, cells and the triangles of the cells
``ugli/refine.py``         pair and triple refinement rounds, edge checks against the bound and the splits of cells
``ugli/cubic.py``          the cubic table of a triple on its cell mesh
``ugli/mis.py``            the sweeper: baselines, estimates, stimulus, start grid, settling
``ugli/hazard.py``         hazard fixtures and their typed pulses, rays, the onset search and the least spread of a sector
``ugli/reconvergent.py``   reconvergent points, their regions and compositions, and the boundary search between regions
``ugli/glitch.py``         the glitch verdict of each hazard sweep, its report tables, CSV and depth plots
``ugli/verdicts.py``       actions, derate factors, worst values and the arc verdicts
``ugli/unseen.py``         the draw of unseen skews and hazard seeds, the prediction files and the bench's results read back
``benches/unseen.py``      the signoff bench that judges the merge and hazard predictions, sharing no code with ``ugli``
``ugli/report.py``         the CSV, Markdown and plot writers, and the commit that names a report
``ugli/files.py``          replacing a written file by renaming, so no reader sees half of it, and staging folders
``ugli/pending.py``        the pending list and its rules
``ugli/cli.py``            the ``ugli`` command and its checks of command-line values
=========================  ==================================================================================

Job configuration
-----------------

A job is ``ugli/default.toml``, optionally overlaid by a user file given with ``--config``. Every key is checked against one schema (``ugli/config.py``) when the job is read, before any deck runs: an unknown key, a value of the wrong type (a whole number is never a bool), a value out of its range and a missing key are each an error in one line that names the file, the key as ``[section] key``, the value and what is allowed. Keys of the user file are checked before the overlay, so the error names that file. A few rules join keys: ``corner`` must name an entry of ``[corners]``, ``pair_cap`` must hold the pair start grid and ``triple_cap`` the triple start grid. On the command line, ``--condition`` takes two finite positive numbers inside the kit's delay index, ``--jobs`` a whole number of at least 1 and ``--cell`` a cell of the kit Liberty. Each bad value, and a job that cannot be set up (a kit that is not on the machine, such as ``nokit``), ends in one line and exit code 2 with no simulation run.

Sign-off and CI
---------------

``tools/test`` runs pytest (which includes one nand3_1 pair and one triple swept end to end at 18.6 ps and 1 fF, and the sign-reversal fault on a copy), ``ugli pending``, a fresh SIS Liberty of the signed-off cells, the CI sample of sweeps afresh, and ``signoff run signoff/ugli.toml``. The sample is the six nand3_1 pairs at the three diagonal conditions, Af_Bf_Cf at 329.4 ps and 64.8 fF and the hazard pair Ar_Bf_C1 at 18.6 ps and 1 fF, and of each other cell one merge pair at 329.4 ps and 64.8 fF (nor3_2 Af_Bf_C0, o21ai_1 A2f_B1f_A10, whose B1 sees the state ``!A1&A2`` that the kit names, so the bench can anchor it) and one hazard pair at 18.6 ps and 1 fF (nor3_2 Ar_Bf_C0, o21ai_1 A1r_A2f_B11). Each sweep must take the points of its row in the cell's committed ``reports/typ_1p20V_25C/CELL.tables.csv`` (``--expect-tables``), which holds one cell, so the sample is swept one cell at a time. The signoff file adds the cell list, the comparison with the committed ``liberty/ugli_typ_1p20V_25C.lib``, one unseen-skew bench a cell (signoff gives a bench the netlist of its own cell only) with three merge rows and three hazard rows each, a deliberate edge swap (``tests/faults/swapped_edges.patch``) that the arcs check must catch, the sign reversal that nand3_1's unseen ratio must catch, and the onset shift that nand3_1's onset miss must catch. ``signoff/ugli.limits.toml`` is a locked copy of the limits.

``signoff/pending`` lists every unmet figure and every part not built yet, one row each, and ``ugli pending`` (in CI) holds it to three rules. signoff's own accuracy checks (``NAME:arcs``, ``NAME:reference``) and the project's built ones (``NAME:spec:unseen_*``, also spelled ``spec:heldout``, and ``NAME:spec:hazard_*``) never stand there, because a miss must fail CI. The project's unbuilt accuracy gates (``spec:paths`` and the same key after a name) may stand only while they are not built, with a reason that opens with "not built yet" and gives no measured figure. A part left out of the models because it misses (a cell, arc, event or condition) stands under its own key, such as ``spec:event:sg13g2_nand3_1:Af_Bf_Cf``, with its measured error, because what is listed is the part and not the gate.

Parts not built yet
-------------------

Each part below is not built, and ``signoff/pending`` lists it under the row given.

=============================================  ==============================
part                                           pending row
=============================================  ==============================
the other five cells of the first release      ``spec:cell:NAME``
reconvergent merges                            ``spec:reconvergent``
Monte Carlo                                    ``spec:montecarlo``
MIS-bounded early and late Liberty pair        ``spec:mis_liberty``
derate Tcl                                     ``spec:derate_tcl``
timed paths and the bracket                    ``spec:paths``
Verilog models and Yosys mapping               ``spec:yosys``
Dask executor for the pool                     ``spec:executor:dask``
sequential cells, slow_1p08V_125C corner       ``spec:sequential``, ``spec:corner:slow_1p08V_125C``
=============================================  ==============================

Monte Carlo will follow "De-convolving Variability in Technology/Circuit Co-Design", section II.A: one run with all parameters varied, then one run per parameter, with samples drawn from one fixed seed (numpy ``PCG64``) and one deck per sample, at the typical corner only, because the kit's statistical file is centred there. Supply has 3σ = 50 mV and temperature 3σ = 10 °C. Each kit parameter found in the ``mos_tt_stat`` section of ``cornerMOSlv.lib`` is normal with mean ``norm`` and σ = \|norm\| × rvar / num_sigmas, because ngspice's ``gauss`` takes a relative variation. UGLI draws every value itself and writes it as a ``.param`` after the ``.lib`` line. The measured quantity is the shift of the worst slow-down and worst speed-up arc of each cell, against the SIS delays of the same sample, with a 20 ps maximum step checked against 5 ps at one point per cell. The report gives σ/μ with a 95 % bootstrap interval, compares the total with the linear and the root-sum-square sum of the single-parameter results, and regresses the full run on all parameters as in "Design for Manufacturability with Regular Fabrics in Digital Integrated Circuits", section 6.1. A deck at nominal must reproduce ``mos_tt``, and UGLI's σ of one arc's shift must agree with the σ that ngspice draws itself from ``mos_tt_stat`` over 200 seeds.

The MIS-bounded Liberty pair will carry, at every point of the SIS index, our SIS value plus the worst shift, in an early and a late file with distinct library names for ``read_liberty -min`` and ``-max``. The derate Tcl will apply one factor per lib cell and edge, the extreme over that cell's arcs, because ``set_timing_derate`` takes cells, and the report will give the per-cell factor beside the per-arc one. The timed paths start with the canonical circuit of "De-convolving Variability in Technology/Circuit Co-Design", section II.B.1: six NAND3 stages with the other inputs tied to the supply, loaded by 10 fF, then by a fan-out of three. OpenSTA with our Liberty and SPEF must agree with ngspice within 10 % on these.

Rules for parts not built yet
-----------------------------

Reconvergent merges are a separate event kind. Their sweep stores the first and the last crossing to the final value, the first is compared with STA early and the last with STA late, and the compositions take only the arcs that exist for that output edge. In sg13g2_o21ai_1 with A1 rising, A2 falling and B1 rising, A2 can only raise the falling output, so it takes no part. Until then the sweep refuses these events (``spec:reconvergent``).

The early Liberty takes the fastest SIS or MIS output slew at each point and the late Liberty the slowest, and both slews are checked at the unseen (slew, load) points. The sweeps already store the output slew of every point and the own SIS slew of every pin. The timed-path bracket includes a path in which a stage with tied inputs drives single-input stages (``spec:mis_liberty``).

The MIS-bounded tables start from the nine conditions. Where the worst shift interpolated from them misses a simulated (slew, load) point by more than half the bound, that slew or load is added. At an added point the sweep searches only near the skews where the worst shift lies at the neighbouring conditions, and those runs get a separate line in the budget (``spec:mis_liberty``).

The timed-path bracket needs the nand3_1 merge pairs and both merge triples at all nine conditions in CI. With the Delaunay triples that sweep simulated 8004 fixtures in 1378 s with two workers (``ugli sweep --jobs 2`` on an empty cache at commit 7cb84d7, partly beside a CI run). With the sector cells the two triples alone took 90,184 points (U27 of the review table), and refined to the bound on the cubic table 68,350, still more than two hours of two workers, which CI's 60 minutes cannot hold, so the bracket's sample must take the triples at fewer conditions (``spec:budget:triples``). It goes into CI with the bracket that uses it. The bracket is OpenSTA early with the MIS-early Liberty ≤ ngspice ≤ OpenSTA late with the MIS-late Liberty, on a chain whose stages have all three inputs tied, and the report gives how far each bound lies from ngspice (``spec:paths``).

Budgets
-------

Budgets are counts of points, rounds, samples and resamples. A wall-clock guard only kills a hung ngspice. The per-sweep limits are given above, and the totals for the first release are below.

================  ==========================================================================
work              count
================  ==========================================================================
SIS               every timing group and both edges, grid, checks and additions: 3382 fixtures for sg13g2_nand3_1, and 7,756 for sg13g2_nor3_2 and sg13g2_o21ai_1 together in 193 s with 6 workers (``ugli sis --jobs 6 --cache build/cache_i16`` at 6937cce with the three cells in the default job)
MIS pairs         70 merge pairs at 9 conditions, at most 120 points each: up to 75,600 points
MIS triples       34 non-reconvergent merge triples at 9 conditions, at most 15,000 points each; the 18 sweeps of sg13g2_nand3_1 took 1,108 to 7,923 points, 68,350 in all, against 641 to 12,356 and 90,184 before the bound share and the cubic table (runs and table below)
hazards           at most 200 points per pair and 3000 per triple at each condition. The 108 hazard sweeps of sg13g2_nand3_1 took 11,665 points, 2,282 in the 54 pairs (30 to 53 each) and 9,383 in the 54 triples (135 to 209), in 425 s with 8 workers, against 28,430 before onsets by interpolation and the fitted least spread (``tools/run --jobs 8 --cache build/cache_i16`` at commit afca6a4, on an empty cache)
unseen points     6 skews per pair and 12 per triple at each condition, 2 controls and up to 12 extremes per sweep: for sg13g2_nand3_1 540 unseen points, 144 controls and 144 extremes in about 1.6 minutes with 8 runs at once (run below); 4 (slew, load) points per merge event come with the MIS Liberty
Monte Carlo       12 arcs, 1 + 36 runs of 200 samples (7,400 decks), 2,000 bootstrap resamples
CI                within 60 minutes on 2 cores: 1752 s with two workers and an empty HOME for three cells, whose SIS Liberty now takes about 10 minutes of it (``.ci/run`` on a clean clone at commit 583f564); 1110 s for nand3_1 alone, with the sample refined to the bound on the cubic table and checked against the committed tables file (``.ci/run`` on a clean clone at commit 0f59af0), and 1048 s before at commit fc75a8d; 1371 s at commit e1523e1 with other ngspice work on the machine for part of the time, and 826 s before the hazard stage (commit 0960254)
rates             0.20 worker-seconds per sweep fixture and 0.14 per SIS fixture with the long-lived pool (7936 sweep fixtures in 195 s and 3420 SIS fixtures in 58.6 s, ``tools/run --jobs 8`` at commit 4e83629 on an empty cache, 4 min 31 s in all), against 0.34 per sweep fixture with decks of 24 fixtures side by side (8004 fixtures in 1378 s, ``ugli sweep --jobs 2`` at commit 7cb84d7)
main job          within 2 hours on 8 cores, and Monte Carlo within 1 hour. sg13g2_nand3_1 took 72 min 35 s cold: 3420 SIS fixtures in 55 s, 72,238 merge fixtures in 2408 s (0.27 worker-seconds each), 11,665 hazard fixtures in 425 s (0.29), the bench, and 590 s for the sweep again from the cache (``tools/run --jobs 8 --cache build/cache_i16`` at commit afca6a4 on an empty cache, with up to five more ngspice runs of other work beside it from its 46th minute). Before it took 54 min 26 s, with 285 s for the sweep from the cache (commit 4fdcd77). With sg13g2_nor3_2 and sg13g2_o21ai_1 a cold run comes to about 3.5 hours on 8 workers, an estimate from the measured rates (Cost of the skew sweeps). The first release by event kind is below (``spec:budget:main_job``)
================  ==========================================================================

Cost of the skew sweeps
-----------------------

The table gives the points of the sg13g2_nand3_1 sweeps by kind and condition, before this change (the tables file of the report at commit 44c5f17, made by ``tools/run --jobs 8`` at commit 32900de) and after it (``tools/run --jobs 8 --cache build/cache_i16`` at commit afca6a4 on an empty cache). Before, merges were refined to a fixed 1 ps with triangle centres on linear tables, and hazard onsets were bisected.

=============  ==================  ======  ======  ======  ==============  =============
kind           condition           sweeps  before  after   largest before  largest after
=============  ==================  ======  ======  ======  ==============  =============
merge pair     18.6 ps, 1 fF       6       206     224     36              40
merge pair     18.6 ps, 64.8 fF    6       240     240     42              42
merge pair     18.6 ps, 300 fF     6       276     286     48              50
merge pair     329.4 ps, 1 fF      6       300     376     52              70
merge pair     329.4 ps, 64.8 fF   6       326     356     58              62
merge pair     329.4 ps, 300 fF    6       328     342     56              62
merge pair     2507.4 ps, 1 fF     6       538     572     96              106
merge pair     2507.4 ps, 64.8 fF  6       492     568     88              98
merge pair     2507.4 ps, 300 fF   6       522     590     88              100
merge pair     all nine            54      3,228   3,554
merge triple   18.6 ps, 1 fF       2       1,327   2,354   686             1,246
merge triple   18.6 ps, 64.8 fF    2       3,994   4,476   2,421           2,325
merge triple   18.6 ps, 300 fF     2       9,917   6,628   7,586           3,892
merge triple   329.4 ps, 1 fF      2       5,077   5,068   2,767           2,643
merge triple   329.4 ps, 64.8 fF   2       5,692   5,225   3,062           2,693
merge triple   329.4 ps, 300 fF    2       8,111   6,496   5,003           3,399
merge triple   2507.4 ps, 1 fF     2       17,850  14,924  9,184           7,923
merge triple   2507.4 ps, 64.8 fF  2       17,448  11,649  8,758           6,386
merge triple   2507.4 ps, 300 fF   2       20,768  11,530  12,356          6,547
merge triple   all nine            18      90,184  68,350
hazard pair    18.6 ps, 1 fF       6       219     193     39              35
hazard pair    18.6 ps, 64.8 fF    6       285     220     52              40
hazard pair    18.6 ps, 300 fF     6       316     198     53              33
hazard pair    329.4 ps, 1 fF      6       306     258     53              46
hazard pair    329.4 ps, 64.8 fF   6       347     278     60              47
hazard pair    329.4 ps, 300 fF    6       375     273     66              49
hazard pair    2507.4 ps, 1 fF     6       365     294     64              52
hazard pair    2507.4 ps, 64.8 fF  6       391     272     67              49
hazard pair    2507.4 ps, 300 fF   6       385     296     68              53
hazard pair    all nine            54      2,989   2,282
hazard triple  18.6 ps, 1 fF       6       1,722   849     301             144
hazard triple  18.6 ps, 64.8 fF    6       2,522   844     427             147
hazard triple  18.6 ps, 300 fF     6       3,089   876     519             147
hazard triple  329.4 ps, 1 fF      6       2,255   1,081   386             184
hazard triple  329.4 ps, 64.8 fF   6       2,905   1,114   488             186
hazard triple  329.4 ps, 300 fF    6       3,251   975     547             168
hazard triple  2507.4 ps, 1 fF     6       2,866   1,246   485             209
hazard triple  2507.4 ps, 64.8 fF  6       3,233   1,186   547             202
hazard triple  2507.4 ps, 300 fF   6       3,598   1,212   605             209
hazard triple  all nine            54      25,441  9,383
=============  ==================  ======  ======  ======  ==============  =============

Each lever was also tried alone on the six triple sweeps at the three diagonal conditions. The share of the bound with edge-midpoint checks on linear tables took more points than the fixed 1 ps with centre checks, because it checks three points per node instead of two and takes a quarter of the 2 ps floor, 0.5 ps, within one input ramp of a tie, which at 2507.4 ps is nearly the whole square. The cubic table more than wins that back. The middle column was swept with every triangle read linearly and is otherwise the change as built (``ugli sweep --event Af_Bf_Cf --event Ar_Br_Cr`` over the three conditions, with ``refine.linear_triangles`` replaced by a function that names every triangle, on the cache of the whole run).

============================  ==============================  ===========================  ==========================
triple sweep                  1 ps, centres, linear (before)  bound share, edges, linear   bound share, edges, cubic
============================  ==============================  ===========================  ==========================
Af_Bf_Cf, 18.6 ps, 1 fF       641                             1,497                        1,246
Af_Bf_Cf, 329.4 ps, 64.8 fF   3,062                           5,610                        2,532
Af_Bf_Cf, 2507.4 ps, 300 fF   12,356                          13,066                       4,983
Ar_Br_Cr, 18.6 ps, 1 fF       686                             1,378                        1,108
Ar_Br_Cr, 329.4 ps, 64.8 fF   2,630                           4,616                        2,693
Ar_Br_Cr, 2507.4 ps, 300 fF   8,412                           11,412                       6,547
all six                       27,787                          37,579                       19,109
============================  ==============================  ===========================  ==========================

The step lever changes few points. 40 ps is taken only by the rising-output merges at 300 fF, so Af_Bf_Cf keeps 20 ps, and Ar_Br_Cr at 2507.4 ps and 300 fF went from 8,412 to 8,168 points and from 1089 s to 749 s with two workers under the old refinement (``ugli sweep --cache off --jobs 2``). The bench's figures on the whole run were, before and after, a worst unseen ratio of 0.4931 and 0.3127, a worst extreme ratio of 0.2632 and 0.1991, a worst control difference of 0.1001 ps and 0.1001 ps, no hazard type miss, a worst width ratio of 0.129 and 0.129, and a worst onset miss of 0.875 ps and 1.125 ps. The middle column was not judged by the bench. Every worst value of the report is the same, at the same skews, but for the kit-table slow-down of Ar_Br_Cr at 2507.4 ps and 64.8 fF, 430.13 ps against 430.42 ps, which moved by less than its bound.

Refinement also costs time between rounds, while the workers wait. Sweeping the whole job again from the cache, which simulates nothing, took 590 s against 285 s before. Each judging pass of a triple then fitted its cubic table twice, once to choose the linear triangles and once to judge; the second now borrows the first one's fits, and the merges of that sweep took 454 s instead of 559 s with the same points and digests (``ugli sweep --jobs 8 --cache build/cache_i16 --no-report --expect-tables`` against the committed tables file, on the code of commit eb78007). We have not profiled the rest.

The second and third cells were swept on the same code, each from an empty cache for its own fixtures (``ugli sweep --no-report --cache build/cache_i16``, nor3_2 at 6937cce with the three cells in the default job and o21ai_1 at 5222217). The warm sweep of all three cells at b4cf72d, which wrote the committed reports (``ugli sweep --report --require-judged --jobs 8 --cache build/cache_i16``), simulated none of their fixtures again, so the code there gives the committed tables. It took 26 min 40 s: 552 s for nand3_1, 456 s for nor3_2 and 554 s for o21ai_1. Their points by kind over all nine conditions, beside nand3_1's:

=============  ==========================  ==========================  ==========================
kind           sg13g2_nand3_1              sg13g2_nor3_2               sg13g2_o21ai_1
=============  ==========================  ==========================  ==========================
merge pair     54 sweeps, 3,554 (36-106)   54 sweeps, 3,605 (34-104)   54 sweeps, 3,596 (36-104)
merge triple   18 sweeps, 68,350           18 sweeps, 66,058           18 sweeps, 83,111
               (1,108-7,923)               (754-8,312)                 (1,020-11,578)
hazard pair    54 sweeps, 2,282 (30-53)    54 sweeps, 2,319 (28-55)    54 sweeps, 2,395 (32-54)
hazard triple  54 sweeps, 9,383 (135-209)  54 sweeps, 9,303 (125-209)  18 sweeps, 5,284 (207-349)
=============  ==========================  ==========================  ==========================

The nor3_2 merges simulated 69,997 fixtures in 3270 s with 6 workers and its hazards 11,622 in 550 s (0.28 worker-seconds each), with up to four more ngspice runs of other work beside them. The o21ai_1 merges simulated 64,113 fixtures in 2290 s with 8 workers and its hazards 7,679 in 251 s, after a run of 40 minutes with 2 workers on the same cache had started them, so their time is not a cold one. At the measured 0.27 and 0.29 worker-seconds per merge and hazard fixture, the SIS stage of the two new cells (7,756 fixtures in 193 s with 6 workers) and the three benches (about 10, 10 and 8 minutes with 8 workers) and that warm sweep, a cold ``tools/run --jobs 8`` of the three cells comes to about 3.5 hours, an estimate and not a run. o21ai_1's four reconvergent merges are not swept (``spec:reconvergent``).

The first release is costed by event kind from measured points per sweep. For sg13g2_nand3_1 that is the mean over its sweeps at all nine conditions in the whole run above. sg13g2_a221oi_1 was sampled with two pair merges (A1f_A2f_B10_B20_C10, A1r_B1r_A21_B21_C10), two triple merges (A1f_A2f_B1f_B21_C10, A1r_A2r_C1r_B10_B20) and two hazard triples (A1f_A2f_C1r_B10_B20, A1r_B1f_B2f_A21_C10) at 18.6 ps and 1 fF, 329.4 ps and 64.8 fF, and 2507.4 ps and 300 fF (``ugli sweep --cell sg13g2_a221oi_1`` with those events and conditions at commit afca6a4, with 2 and then 7 workers). Its triple merges took 1,412, 7,233 and 14,099 points and 1,168, 3,008 and 4,980, its pair merges 38 to 102 and its hazard triples 220 to 332. A1f_A2f_B1f_B21_C10 did not settle at the two slower conditions, whose ranges reached 7,466 ps and 47,186 ps. The bench did not judge these sweeps. Its means at the three diagonal conditions are scaled to nine by the ratio of nand3_1's mean over all nine to its mean over the same three (1.19 for triple merges, 0.99 for hazard triples), and its pair hazards, which were not sampled, take nand3_1's rate. sg13g2_nor3_2 and sg13g2_o21ai_1 take nand3_1's rates and sg13g2_xnor2_1 and sg13g2_mux2_1 those of sg13g2_a221oi_1. Reconvergent merges are still refused, so they take the triple-merge rate of their cell. Times use the whole run's 0.267 worker-seconds per merge fixture and 0.291 per hazard fixture.

======================  ======  ==========  ======================
event kind              sweeps  points      hours on 8 workers
======================  ======  ==========  ======================
pair merge              630     42,253      0.4
triple merge            306     1,802,471   16.7
reconvergent triple     432     2,646,932   24.5
pair hazard             666     28,145      0.3
triple hazard           558     143,462     1.5
all                     2,592   4,663,263   43.4
======================  ======  ==========  ======================

This is about 22 times the 2-hour budget, and the triples carry 95 % of it. No lever measured here closes that. Checks are most of a triple's points (Af_Bf_Cf at 2507.4 ps and 300 fF holds 1,004 nodes among its 4,983 points), so even a table judged without checks would cut a triple to a fifth. A quarter share applied only near the ties at the fast conditions instead of within a whole 4.2 ns ramp at the slowest would help at 2507.4 ps: with half the bound everywhere, Af_Bf_Cf at 2507.4 ps and 300 fF took 4,793 points against 7,764 with the quarter, both with an earlier test for linear triangles. The rest needs more machines (``spec:executor:dask``).

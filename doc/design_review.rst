Design review
=============

The plan was reviewed before any design work, against the statement of work, by reading alone. Each
finding below gives the failing case, its severity, the fix and the test or run that covers it. A finding
whose part is not built yet names the step, which stands on signoff/pending until it is built. The
second review of the plan added cases S1 to S3, the review of the design flow added D1 to D5, later
work that changed the plan added C1 to C27, the review of the in-circuit pessimism change added R1
to R5, and the review of phase 2 added P1 to P5, of which P1 and P4 stand here with the constraints.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - O1
     - XOR2xp5 A to Y has four arcs in OpenSTA but one SDF IOPATH value per output edge, so a check
       against OpenSTA's per-edge delay fails on a correct file.
     - high
     - The Icarus check compares with the SDF's own values along the sensitised arcs. The read-back
       check requires the larger input edge (D1).
     - Read-back: tests/test_design_flow.py. Icarus: tests/test_icarus.py (a delay just past 0.5 ps and
       1% in both directions, the XOR2xp5 case with COND entries in both orders); the back-annotation of
       every delay file in ``ugrafit design``.
   * - O2
     - Icarus 13 ignores the SDF TIMESCALE, so a file off by 1000 annotates the same delays.
     - high
     - The read-back check in OpenSTA, which applies TIMESCALE, is the check that the fault entry
       names. The header check holds TIMESCALE to the cell models' unit.
     - tests/test_sta.py (a file whose TIMESCALE is off by 1000 fails on values); signoff's fault
       ``sdf_timescale``, caught by ``ugrafit readback`` on values; the header check holds TIMESCALE to
       the cell models' unit (tests/test_sdf.py).
   * - O3
     - With one worst-case table per arc, OpenSTA charges XOR2xp5 its slowest side state while every
       sensitising vector forces one state: 8 ps at tt and 12 ps at ss on one stage.
     - high
     - Every side state of an arc with more than one gets its own timing group with ``when`` and
       ``sdf_cond``, beside the unconditional group. The path check will time each vector under
       case analysis.
     - Groups: ``characterize.cell_view``, read by signoff's liberty check. tests/test_paths.py (the
       sum-bit path through XOR2xp5, whose unconditional delay is larger than the conditional one); the
       path check of ``ugrafit design`` (build/reports/paths.md).
   * - O4
     - Without ``default_operating_conditions`` OpenSTA writes no VOLTAGE, PROCESS or TEMPERATURE
       into the SDF.
     - medium
     - The Liberty header names its operating_conditions group as the default.
     - tests/test_liberty.py (header); tests/test_sdf.py; the header check on every delay file of
       ``ugrafit design``.
   * - O5
     - INVx8's kit grid starts at 5.76 fF while every INVx8 in the small design drives under 3 fF,
       so OpenSTA extrapolates.
     - medium
     - Every load index reaches down to 0.2 fF (D3) and the held-out domain is the whole written index.
     - ``setup.base_indices``; held-out points of INVx8 below 5.76 fF in build/reports/heldout.csv;
       the range check of ``ugrafit design`` and tests/test_sta.py (a lookup just past each end).
   * - L1
     - The trial slew form has no finite fit on the 3 by 3 design of INVx8 and misses by 2.1 B.
     - high
     - Forms are chosen by the form study. Slew got its own form, every parameter has bounds, and a
       fit that ends on a bound or at the evaluation limit fails.
     - Form study (reports/form_study.md); tests/test_study.py.
   * - L2
     - ``alterparam`` after ``alter`` loses a change, so a point runs at the wrong slew or load.
     - high
     - The ramp and load change only with ``alter`` and are read back before every run.
     - tests/test_engine.py: (5 ps, 23.04 fF) after (320 ps, 0.36 fF) equals a fresh load within 0.1%,
       and a read-back mismatch fails.
   * - L3
     - A slew taken from the slowest-delay state steps by 46% where XOR2xp5's states swap at 320 ps.
     - high
     - The unconditional table is the pointwise worst of delay and of slew, taken separately, and the
       held-out reference uses the same definition.
     - ``characterize.worst_surface`` and ``compare``; tests/test_heldout.py; the XOR2xp5 case at ff in
       tests/test_xor_swap.py.
   * - L4
     - A cell left out at one corner stops mapping, SDF and path checks for its whole flavour and corner.
     - high
     - Superseded by S3.
     - As S3.
   * - L5
     - The TIMESCALE fault was caught only by a header string check.
     - high
     - As O2.
     - signoff's fault ``sdf_timescale``, whose ``says`` is the read-back's value message.
   * - B1
     - The trial slew form misses by 1.12 to 1.22 B even fitted to all 49 points.
     - high
     - As L1, with the study's acceptance at 0.6 B.
     - Form study.
   * - B2
     - Leaving out a domain corner makes its prediction an extrapolation (26 to 48 B), so refinement
       by leave-one-out never stops.
     - high
     - Refinement is judged at interior points only, and an arc whose last interior check is above
       half the bound misses.
     - tests/test_study.py (interior check points, a synthetic surface that misses and one that
       does not).
   * - B3
     - The shares of the error added up past the bound.
     - high
     - The bound is shared out (model 0.6 B, interpolation 0.2 B at midpoints and cell centres, deck
       difference 0.1 B, margin 0.1 B), with 6 held-out points per arc and side state, 2 at cell centres.
     - build/reports/characterisation.md prints the shares; the deck difference is C2.
   * - B4
     - A 2 ps floor on 12 ps stages allows 17% on a path.
     - medium
     - Conditional groups, the extended load index and the 10% gate on the whole path.
     - The path check of ``ugrafit design``: worst error -5.50% at R ss over 126 vectors; tests/test_paths.py
       (a path just past and just within 10% in both directions).
   * - B5
     - The CI budget left out the faults, the paths and the tests.
     - medium
     - Every stage of .ci/run is timed and printed.
     - .ci/run.
   * - S1
     - Yosys maps adder4 once per corner, so abc can build a carry from MAJIxp5 at ss and from
       NAND3xp33 at ff, and no single netlist is timed at all three corners.
     - high
     - Map once per flavour with one named corner's libraries and use that netlist at every corner,
       with its checksum recorded beside each SDF.
     - ``flow.design.mapping_step``; the netlist's sha256 beside every delay file and in the manifest.
   * - S2
     - The read-back check accepts either input-edge delay of a non_unate IOPATH, so an SDF holding
       the faster XOR2xp5 delay (16 ps where the slower is 20 ps) makes Icarus 20% early.
     - high
     - Each unconditional non_unate IOPATH holds the larger input-edge delay (D1).
     - tests/test_design_flow.py (unequal input slews in both orders, a file holding the smaller fails).
   * - S3
     - One absent cell (XOR2xp5_R at ss) removes mapping, SDF and the path gate for the whole
       flavour and corner.
     - high
     - Map each flavour with the cells written at all its corners, require only those kinds in the
       netlist, and fail CI when they cannot implement the design.
     - tests/test_mapping.py (a library that cannot implement the adder fails); ``ugrafit design``.
   * - C1
     - No fit design of at most 12 runs met 0.6 B on the full-grid runs of INVx8 and NAND3xp33: the
       best, 3 slews by 4 loads, reached 1.24 B on NAND3xp33's C to Y arc at ss.
     - high
     - The cap on fit runs was 16, for the 4 by 4 design that the study chose (0.56 B). C8 raised it to
       25 on the extended indices.
     - Form study; tests/test_study.py on two committed cases of it.
   * - C2
     - The deck difference reached 0.19 B at grid points where signoff's arcs check ran the
       full-grid direct library, over its 0.1 B share.
     - medium
     - None in ugra-fit's deck. Rerun with a largest step of 0.02 ps, 2 ps and 8 to 16 ps, the same
       point moves from ugra-fit's value to signoff's, whose decks take steps of about a twentieth
       of the transient. The margin share absorbs it.
     - reports/deck_difference.md (``make deck-difference``).
   * - C3
     - XOR2xp5's path through its inner stage takes the input slew before the load, so the delay form's
       knee does not move with the load and its c0 ends on the upper bound, and the slew form's q ends
       on its bound where the slew hardly depends on the input slew. The fit failed at every corner.
     - high
     - A parameter that ends on its bound is held there and the rest are fitted again, once. The fit
       still fails if another parameter then ends on a bound.
     - tests/test_model.py (a knee that ignores the load); XOR2xp5_ASAP7_75t_R written at ff with a
       worst held-out error of 0.33 B.
   * - C4
     - ngspice starts two OpenMP threads for device loading whatever OMP_NUM_THREADS says. With two
       workers on two cores each transient took about 13 s in place of under 1 s.
     - high
     - The engine sets ``num_threads`` to 1 before the first circuit.
     - tests/test_engine.py (a worker runs one thread).
   * - C5
     - XOR2xp5's unconditional tables are the worst of two side states that swap along a line across
       the table, and bilinear interpolation still missed the model by 0.20 B at (320 ps, 1.98 fF) at R tt
       and by up to 0.24 B elsewhere with 15 points on an axis, over the 0.2 B share.
     - medium
     - Up to 25 points on an axis. A point that splits an interval where the leading state changes is
       placed on the crease, where the two states' surfaces cross on the grid line of the worst miss.
       Only the unconditional groups of multi-state arcs take such points, in their own indices.
     - tests/test_crease.py (the R tt fits at (320 ps, 1.98 fF): 0.2026 B with midpoints and 15
       points, within the share with crease points); tests/test_tables.py (a crease just past and just
       within the share, states in both orders, both axes).
   * - C6
     - At 320 ps into a light load an SLVT cell's delay can be near zero or negative, and 2% of the
       delay then asks for time points a few femtoseconds apart: one AOI22xp33_ASAP7_75t_SL run took
       25,707 time points.
     - medium
     - The delay crossing is held to 2% of the larger of the delay and the output slew, because the
       error of a linear interpolation at a crossing scales with the output edge. The slew crossings
       keep 2% of the slew.
     - ``ArcRunner.measure``; the same run takes about 0.5 s with the rule.
   * - C7
     - ngspice stopped with "Timestep too small" on the last step of a transient whose stop time was
       a rounding error past a multiple of the largest step, and the error ended the whole run.
     - high
     - The transient is run once more with the stop a little later, and an ngspice error now fails
       only its own arc, which then stands on the list with the error.
     - ``ArcRunner.transient``; ``characterize.fit_arc`` and ``direct_arc``.
   * - C8
     - In a run of ``make characterize`` with the 4 by 4 design on the extended indices (0.2 fF and 1 ps),
       before the second study, held-out points missed by up to 1.74 B (MAJIxp5_ASAP7_75t_R at ss, C to Y at 260 ps and 0.28 fF), and the fits of XOR2xp5's B
       to Y slew ended on a bound at L and SL ss, because four slews from 1 to 320 ps leave a step of
       8 between the two slowest.
     - high
     - The form study was run again on the extended indices. Its design takes 5 slews by 5 loads, the
       slews spread in log(S + 10 ps), so the cap on fit runs is 25.
     - reports/form_study.md; tests/test_study.py.
   * - C9
     - A 1 or 2 ps input couples into a lightly loaded output ahead of its edge. In a probe of the arc deck
       (not committed) XOR2xp5_ASAP7_75t_R's B to Y output at tt rose to 78 mV and fell to -49 mV before
       its edge at 2 ps and 0.25 fF, so the 10% threshold was crossed three times and the fit failed.
     - high
     - The output slew ends at the one crossing of the threshold that the edge reaches last, and starts
       at the last crossing of the other threshold before it. The 50% crossing must still be single.
     - tests/test_measure.py (a bump ahead of a rising and of a falling edge, one just short of the
       threshold, an edge that turns back).
   * - C10
     - ngspice stopped with "Timestep too small" at 14 fs into a transient of BUFx2_ASAP7_75t_R at tt
       for one largest step (0.29779 ps), and again with the stop a little later.
     - medium
     - A third try takes a largest step 10% smaller, which the spacing rule allows as well.
     - tests/test_engine.py (the stalling point runs to its end, and a run that stalls on every try
       fails its arc).
   * - C11
     - In the runs of ``make characterize`` and signoff that led to commit 4f1a299: with the 5 by 5 design,
       the median of the pin charge over every fit run moved to slower inputs, and NAND3xp33_ASAP7_75t_R
       pin A's fall capacitance (0.410 fF) loaded an INVx1 driver 11% more than the pin does. Taken at
       slews up to 20 ps alone, INVx8's value (3.11 fF at R ss) fell more than 1.35 times below signoff's
       charge over the swing (4.20 fF), which counts the whole Miller charge.
     - medium
     - The capacitance is taken at the fit point nearest 20 ps and 2 fF, the design's input transition
       and a typical net. A probe that solved ``pincap.driver_delays`` for the capacitor of equal delay
       (not committed) gave INVx8_ASAP7_75t_R an effective capacitance of 3.3 fF at tt with 1 fF on its
       output, 1.37 times below signoff's figure, so the written 4.04 fF is 22% above it there; no test
       holds INVx8 to the driver.
     - tests/test_pin_capacitance.py (NAND3xp33 pin A); tests/test_pin_capacitance_rule.py; signoff's
       arcs check (capacitance within a factor of 1.35).
   * - C12
     - OpenSTA writes a cell's COND entries ahead of its unconditional IOPATH, and its own reader then
       lets that later entry override every conditional arc of the same pins: in an OpenSTA session on
       the R tt netlist before the flow was committed, XOR2xp5's B = 1 arc carried the unconditional
       28.85 ps after read_sdf in place of its own 20.39 ps.
     - high
     - After write_sdf each unconditional entry is moved ahead of the COND entries of its pins, and the
       read-back check compares every conditional arc with the writing session.
     - tests/test_sta.py; the read-back of every delay file in ``ugrafit design``.
   * - C13
     - With ``sta_cond_default_arcs_enabled`` at 0, OpenSTA 3.1.0 also disables OAI21xp5's A1 and A2
       arcs, which have no ``when`` group because each has one side state, and finds no path through
       them (every path to cout).
     - medium
     - Those vectors are timed with the variable at 1, under the same check of the arcs of every stage,
       and the report marks them.
     - tests/test_paths.py; the column default arcs of build/reports/paths.csv.
   * - C14
     - The unconditional delay of a timed path lay below ngspice on 74 of 126 vectors, down to -4.96%
       (R ss, to cout), although every stage takes its worst side state: a stage driven by a real gate
       runs slower than its table, which a straight ramp of the same 10 to 90% slew made.
     - medium
     - Found by the input edge study (C18), which moved every run to a gate's edge. With the library of the
       one-transient method (.ci/run at 9da4336) it had been 64 of 126 vectors, down to -4.71%. The path
       check now fails any vector whose unconditional delay lies below ngspice unless the pending row of
       the property lists its path at its flavour and corner with a figure that the vector does not go
       below (R1). The figures after the change are in the user guide (Timed paths).
     - tests/test_paths.py (a vector 0.001% below fails, a miss not listed at its path, flavour and corner
       or past its listed figure fails, a miss that rounds to -0.000% fails, every miss of the build is
       listed, the worst R tt path as an ordinary test).
   * - C15
     - Each point took a coarse scout transient before its measured one, 2.15 transients a point and
       66.7 a pair with the held-out runs. A probe before this change (not committed) that guessed the
       window and step from the lighter-load neighbour cut the transients of 25 NAND3xp33 points from 50
       to 34 but raised their wall time from 3.4 to 5.0 s, because the guessed step was finer than the
       scout's. The first guesses here took the lesser of max(delay, slew) over the edges as the figure
       of the step, while the spacing rule binds at the slew thresholds, so many points ran twice.
     - medium
     - One transient a point, its window and step guessed from the pair's own runs or its prior's, the
       step from the lesser output slew. A run that its guess does not serve is made again and counted.
       The four domain corners run first.
     - tests/test_engine.py (a guess off by a factor of 2 in slew and in settling time is run again to
       within 0.1% of an exact guess); tests/test_predict.py; runs.csv of every run.
   * - C16
     - With every pair fitted on its own 5 by 5 design, the transients per pair could not come down to
       half of the 47.1 of the first release: 25 fit points and 6 held-out points at one transient each
       already make 31.
     - high
     - Side states after an arc's first, and ss and ff, map a prior pair's surface on 3 by 3 points and one
       check, and fall back to the own design where the check misses by more than half the bound (the
       shared-fit study). The fit-run budget of 12 is still not met on average (13.8 in the study), so
       it stays on signoff/pending with its figure.
     - reports/sharing_study.md; tests/test_sharing.py (a known map recovered, a check just past half
       the bound falls back, the chosen candidate on a committed XOR2xp5 case).
   * - C17
     - In a trial on a complete build at tt, a characterisation run sent SIGTERM after its ninth fit line
       had already removed the Liberty and model files of its cells (build/lib/tt fell from 16 to 10
       files) and build/reports, died with a BrokenPipeError, and left one worker running under init.
     - high
     - The run writes into build/staging/characterize and puts the files of its cells and corners in place
       only at a normal end. SIGINT and SIGTERM become a stop in the main process, which terminates and
       joins the pool; the workers take SIGTERM at once and leave SIGINT to it. The design flow sets its
       earlier outputs aside and puts them back on a failure or stop; the bench passes a stop on to its
       step.
     - tests/test_staging.py (SIGTERM after the first progress line and after the first fit line, SIGINT,
       no process left in the run's group, a finished run and a run whose cell now misses).
   * - C18
     - Inside the adder a stage ran up to 5.33 ps (13.1%) slower than its table at OpenSTA's slew and load
       (OAI21xp5_ASAP7_75t_R A2 to Y at ss). Run alone, the edge recorded in the netlist took +5.64 ps of
       it and the driven pins in place of their summed capacitance 0.00 ps: a gate's edge passes 50% sooner
       and reaches 90% later than a straight ramp of the same 10 to 90% time, and the slower tail also
       lengthens the driving stage's own output slew.
     - high
     - Every run takes the median gate edge of the study (ugrafit/spice/decks/edge.csv) at the index
       slew, the path deck drives the primary inputs with it, every Liberty file declares it as its
       normalized_driver_waveform and signoff/asap7.toml as [models] waveform. The pin capacitance is no
       longer taken over the whole edge (C19).
     - reports/waveform_study.md; tests/test_waveform.py (a gap all edge and one all load, in both
       orders); tests/test_edge.py; signoff's arcs check with the declared edge.
   * - C19
     - With the gate edge, the charge over the whole edge took in the Miller charge of its long tail, so
       the written pin capacitance loaded a driver more than the pin did (NAND3xp33_ASAP7_75t_R pin A at
       tt, +12.5% against the 10% of the second opinion), and the load part of the study turned
       negative, down to -2.12 ps on one stage (INVx1_ASAP7_75t_SL at ss).
     - high
     - The charge is taken between the input's slew thresholds, over the swing between them.
     - tests/test_engine.py (a made-up run with Miller charge past 90% gives the pin's own 1 fF);
       tests/test_pin_capacitance.py on three pins.
   * - C20
     - An unconditional table interpolated below a `when` table of its arc between the points that only
       the unconditional indices hold, by up to 2.29 ps (MAJIxp5_ASAP7_75t_R at ss), so a path timed
       without case analysis could be faster than one timed with it.
     - medium
     - The `when` tables of an arc are written on the indices of its unconditional tables, in the compact
       and the direct writers.
     - tests/test_when_bound.py over every multi-state arc of the build, on and between the points of
       both indices; tests/test_direct.py.
   * - C21
     - The written files carried no slew limit, so a net past the last slew point was timed by
       extrapolation and report_check_types found no violation.
     - medium
     - max_transition on every input pin and default_max_transition in the header, both the last slew
       index point.
     - tests/test_liberty.py (80.01 ps against a limit of 80 ps is flagged, 79.99 ps is not).
   * - C22
     - The compared paths passed through no AOI22xp33, NAND2xp33 or NAND3xp33.
     - medium
     - The selection takes the longest path, then the longest that adds a kind the paths can still
       cover, then the longest to each other output. NAND2xp33 cannot be covered, because its one
       instance feeds OAI21xp5 B, whose side input A1 follows both of its inputs, and the report says so.
     - tests/test_paths.py (the adder's selection covers every kind but NAND2xp33, the longer of two
       paths through a new kind in both orders, the budget, a kind that no path reaches).
   * - C23
     - Slew tables fell with load where ngspice rose: 40 values in 16 timing groups of SL cells at slews of
       160 ps and above (INVx8_ASAP7_75t_SL at ss held 61.03 ps at 320 ps and 0.895 fF, ngspice 62.72 ps,
       -0.54 B), at no held-out point.
     - medium
     - The slew form's correction runs in log(C + c0), a mapped fit whose surface falls with load is
       refused, and every written table is searched for a fall along the load. A fall stays only where
       direct runs at both loads fall too and lie within B of the table, and any other leaves the cell out.
     - tests/test_load_falls.py (INVx8_ASAP7_75t_SL at ss from its fit points, a fall confirmed, one
       contradicted, one just past B, the last interval, garbled input); build/reports/load_falls.csv.
   * - C24
     - 77 of the 342 pairs ran the whole 5 by 5 design, and their first points had no guess, so the fit
       runs (13.4 a pair), the transients a point (1.045, the build of 0c351ac) and the ratio of direct
       mode to the compact method (3.47) stood over their budgets.
     - medium
     - L maps R, and a kind maps its kin, on 3 by 3 levels and one check; a map within a cell takes 2
       by 3 levels and two checks. A pair with a prior keeps the prior's shape in its guesses, and a pair
       without one starts from a window and step that scale with the load. SL does not map, because
       INVx8_ASAP7_75t_SL missed by 1.36 B from R and from L.
     - reports/sharing_study.md; tests/test_sharing.py (the prior table, the waves, a map that misses
       its check); tests/test_predict.py; tests/test_engine.py (the four domain corners of NAND3xp33
       without a guess, one transient each); reports/bench.md.
   * - C25
     - Fixed adder4 paths ran 13.8% slow in OpenSTA (SL ss): charge-based pin capacitance overstated XOR2xp5 B and OAI21xp5 A2.
     - high
     - Capacitance matched on an INVx1 driver's delay; fixed path cases.
     - tests/test_pincap.py, test_pin_capacitance.py, test_paths.py.
   * - C26
     - Weak gates into INVx8 ran 15.4% fast (R ss): INVx1-matched capacitance misses a weak driver's Miller charge.
     - high
     - Matched on INVx1 and NOR2xp33, driver and driver-with-cell delay; INVx8 chain cases.
     - tests/test_pincap.py, test_pin_capacitance.py, test_paths.py.
   * - C27
     - .ci/run took 56 and 62 minutes on 2 cores (5ca8b8b, 5829ac5).
     - medium
     - Clocked and whole-design jobs start first. Runs of 8a93ffe took 28 minutes; that host ran the older code 2.3 to 2.6 times faster.
     - README, Budgets.
   * - D1
     - OpenSTA writes the last arc of a non_unate IOPATH, not the larger: 32.15 ps at tt on the sum bit
       where A rise to Y rise takes 33.63 ps.
     - high
     - Each such entry is raised to the larger of its two input-edge delays after write_sdf, and every
       raised entry is listed in build/reports/raised.csv and the manifest.
     - tests/test_design_flow.py (by hand at OpenSTA's slews for both input edges, unequal input slews in
       both orders, a file holding the smaller fails); tests/test_sta.py.
   * - D2
     - ABC stops on the assertion ``Vec_FltSize(vIndex1) == Vec_FltSize(vInd1)`` when a table's own
       index is longer than its template's, while OpenSTA reads the file without a warning.
     - high
     - One lu_table_template for every distinct pair of indices, named by the indices, in every file
       that the writer makes.
     - tests/test_own_indices.py (Yosys and ABC map with two templates, and stop on the assertion when
       the longer tables name the shorter template).
   * - D3
     - The kit's NAND2xp33 pin takes 0.33 fF and INVx8 at ff drives a slew near 3 ps, below the first
       load and slew points, so OpenSTA would look tables up below their grid.
     - high
     - Both indices reach below the kit grid, and a run fails when a written pin capacitance or output
       slew into the first load lies below the first point. With ugra-fit's own figures (0.22 fF and
       1.17 ps at their least) the floors are 0.2 fF and 1 ps.
     - tests/test_floors.py; build/reports/floors.csv; one held-out point of every arc in the first
       interval of both axes (tests/test_heldout.py); the range check of ``ugrafit design``.
   * - D4
     - OpenSTA keeps the unconditional group enabled beside the ``when`` groups unless
       ``sta_cond_default_arcs_enabled`` is 0, so case analysis still takes the worst state.
     - high
     - The per-vector sessions of the path check set it to 0, and the check reads report_edges of every
       stage and fails unless the stage was timed through the one ``when`` group of its side state. With
       every side input set by case analysis, OpenSTA 3.1.0 disabled the unconditional group whatever the
       variable said, so the finding shows only where a side input is left unset.
     - tests/test_paths.py (a stage timed through the unconditional arc fails).
   * - D5
     - With one buffer and one two-input gate, one listed miss of a mapping cell would stop its
       flavour's mapping.
     - medium
     - The mapping cells come in pairs: NAND2xp33 and NOR2xp33, BUFx2 and BUFx3, INVx1 beside INVx8.
     - tests/test_mapping.py (the adder maps with each mapping cell left out in turn).
   * - R1
     - A listed pessimism miss matched its path by name alone: fed b[0] to cout at -10% at R tt and at SL
       ff, and cin to allset at -20% at R tt, with the committed row, the check returned no problem and
       listed all three.
     - high
     - The row lists each miss as its path, flavour and corner with its least pessimism, and a miss passes
       only where its place is listed and it does not go below the listed figure. The row is parsed
       strictly before any run.
     - tests/test_paths.py (the three made-up misses fail, a miss just past its figure fails and one just
       within is listed, a corner not listed fails, a garbled row stops the check).
   * - R2
     - The pessimism was judged after rounding to three decimals, so 99.9996 ps against 100 ps read -0.000%
       and passed.
     - low
     - The check judges the unrounded delays.
     - tests/test_paths.py (that case fails when it is not listed).
   * - R3
     - The pin capacitance second opinion could not fail in two places: on INVx8_ASAP7_75t_R A and
       MAJIxp5_ASAP7_75t_SL B the whole case was a strict xfail that asserted the rise first, so a doubled
       fall capacitance counted as the expected failure, and the swapped-edge test ended in a statement
       that always held.
     - medium
     - Each edge is its own case, and each listed edge is also held to the excess that the pending row
       gives for it, so a doubled capacitance fails outright. No written pin has rise and fall values more
       than 20% apart (15.7% at most, NAND3xp33_ASAP7_75t_R A at ff), so the swapped-edge test is a plain
       skip with that reason.
     - tests/test_pin_capacitance.py (the fall cases of both pins miss and are listed with their figures; a
       planted doubled fall capacitance on NAND3xp33 A fails and is not counted as a listed miss).
   * - R4
     - The input edge could not be rebuilt: edge.csv named a commit with uncommitted changes whose study
       could not run.
     - medium
     - ``study waveform --edge`` writes every recorded gate edge, normalised, to edge_recording.csv and takes
       edge.csv as their median. Both were recorded afresh on the code of commit 62fb2ed, and their headers
       name the command, that commit and the build whose runs were recorded.
     - tests/test_waveform.py (edge.csv is the median of the committed recording; garbled recordings fail).
   * - R5
     - A cell kind on no compared path passed unlisted.
     - medium
     - An uncovered kind fails the path check unless the row ugrafit:unmet:path-coverage lists it at its
       flavour and corner. NAND2xp33 is listed at all nine.
     - tests/test_paths.py (listed, unlisted and listed at another corner; every uncovered kind of the build
       is listed).
   * - P1
     - A bisection from a guess carried from another corner cannot bracket or meet its count: the kit's hold
       at (320 ps, 320 ps) is 36.8 ps at tt and 64.4 ps at ss, so a guess from tt is half the answer, and a
       bracket doubled twice never holds it.
     - high
     - A bracketed secant (Illinois) on the measured push-out (ugrafit/search.py): the bracket grows from
       2 ps or 20% of the guess by four times, a failed capture counts as above the limit, and while the
       failing end has no delay the secant through the two least passing offsets closes on it; at most 14
       transients a point, the reference included. A point that does not converge fails its table. A
       setup or hold guess is carried from its prior by the difference, a pulse width by the ratio.
     - tests/test_search.py (a guess of half the answer converges within the cap; a cell that never
       captures fails; a bracket that needs exactly the cap and one more; a negative hold; a cliff 43 ps
       below the guess, which halves alone did not reach within the cap).
   * - P4
     - signoff's test that a constraint is disturbed 30% short of its value cannot pass at a constraint of
       zero, where both trials are the same; the kit's tables pass through zero inside the grid.
     - high
     - ugrafit:build:constraints: the constraints are built by ``make constraints``, outside CI, and signoff
       has not yet run on its files, so no declaration in [models] is made and the project's own check at 1 ps
       or 30% short of each held-out constraint is not built.
     - Not run yet.

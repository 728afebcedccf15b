# ugra-fit

ugra-fit characterises ASAP7 combinational cells from a few ngspice runs per arc. For every arc, side state and corner it fits a compact model of delay and output slew, checks the model against direct transistor-level runs at points that the fit did not use, and writes NLDM Liberty that OpenSTA and Yosys read. The tables are evaluated from the model, so every number in them comes from ugra-fit's own ngspice runs of the kit's transistor netlists.

## Set-up

You need these tools on the machine. They are not fetched by the project.

| tool | used for |
|---|---|
| ngspice 45 with libngspice | every simulation, in-process through ctypes |
| the ASAP7 kit in `$PDK_ROOT` (default /opt/pdk) | transistor netlists (.sp), device models and bsimcmg.osdi |
| OpenROAD flow scripts in `$FLOW_HOME` (default /opt/orfs/flow) | the kit Liberty headers and the LEF cell areas |
| OpenSTA (`sta`) and Yosys | the design flow, and reading the written Liberty in the tests |
| Icarus Verilog 13 (`iverilog`, `vvp`) | the back-annotation check |
| `signoff` | the project's sign-off |
| Python 3.11 with numpy and scipy, and pytest for the tests | ugra-fit itself |

Two commands do all the work on a fresh machine:

```
make          # install the Python packages, characterise every combinational cell and corner, run the design flow, write the reports
make test     # the same, then run the tests, check the manifest, run signoff on what was just built, draw the histograms
```

`make` first installs the packages that pyproject.toml names (numpy and scipy) with pip, and `make test` adds the test and plot extras (pytest and matplotlib). Each step of `make test` adds its time to build/stage-times.txt, which .ci/run prints at the end of its run.

`make test` runs `signoff run signoff/asap7.toml` after the tests. Only a last line of `SIGNOFF PASS` in signoff's output means the library is signed off. `SIGNOFF OPEN` means that every failure is on the list of unmet items in signoff/pending, which CI prints at the end of its run.

The statement of work names InSpice as one way to drive libngspice. ugra-fit uses ctypes directly, which needs no package beyond the standard library.

## Outputs

| output | path |
|---|---|
| Liberty, one library for each cell and corner | build/lib/CORNER/CELL.lib |
| fitted compact models | build/models/CORNER/CELL.json |
| held-out points, one row per arc, state, table and point | build/reports/heldout.csv |
| intrinsic delay, drive resistance and slew sensitivity | build/reports/models.csv |
| runs per arc and side state | build/reports/runs.csv |
| cells left out, with the reason | build/reports/absent.csv |
| falls of a table along the load, with the direct runs at both loads | build/reports/load_falls.csv |
| pin capacitance runs, each pin, side state and driver with its delays, slews and matched capacitors, and each driver's curve | build/reports/pin_capacitance.csv |
| smallest pin capacitance and output slew against the index floors, per corner | build/reports/floors.csv |
| summary of all of the above | build/reports/characterisation.md |
| held-out error histograms, model and table, one per corner | build/reports/heldout_CORNER.png |
| error against the kit's tables, one per corner (`make report`, after signoff) | build/reports/reference_CORNER.png and histograms.md |
| the flip-flops with their setup, hold and pulse width (`make constraints`) | build/constraints/lib, models, verilog and reports, laid out as above, with reports/constraints.csv (every constraint table's runs) and constraint_heldout.csv |

### Stopped and failed runs

A characterisation run writes its Liberty files, models, Verilog models and reports into build/staging/characterize, and puts them in place only when it ends normally and its index floors hold. It then replaces the files of exactly the cells and corners it was asked for. A cell and corner that the run leaves out loses its earlier Liberty and model files at that moment, and absent.csv gives the reason, so an earlier library never stands in for a cell that now misses. A cell's Verilog model goes once no corner of the cell has a Liberty file. The run's reports replace build/reports.

A run that fails, or that you stop with Ctrl-C (SIGINT) or SIGTERM, leaves build/lib, build/models, build/verilog and build/reports exactly as they were, and says so in its last line:

    ugrafit characterize: stopped by SIGTERM; lib, models, verilog and reports in build are left as they were

A stop terminates the worker pool and waits for every worker to end, and the command exits with 128 plus the signal number (143 for SIGTERM, 130 for SIGINT). Its partial output stays in build/staging until the next run. `ugrafit design` sets build/design, build/manifest.json and its reports aside while it runs, puts them back when it fails or is stopped, and leaves its own partial outputs in build/staging/failed. `make bench` passes a stop on to the characterisation step it is running, and writes reports/bench.md only at its end.

## Corners and cells

The corner table (corners.toml) is the only place where a corner is defined. It gives each corner's model file, OSDI file, supply and temperature. A corner that you ask for and the table lacks stops the run before any simulation, and so does a model file that does not exist.

| corner | models | vdd (V) | temperature (C) |
|---|---|---|---|
| tt | 7nm_TT.pm | 0.70 | 25 |
| ss | 7nm_SS.pm | 0.63 | 100 |
| ff | 7nm_FF.pm | 0.77 | 0 |

The cell catalogue (cells.toml) lists the six cell kinds of the first release (AOI22xp33, OAI21xp5, XOR2xp5, MAJIxp5, NAND3xp33 and INVx8) and five mapping cells (NAND2xp33, NOR2xp33, INVx1, BUFx2 and BUFx3), with their functions and the kit Liberty family that holds their header. Yosys cannot map a design with the six kinds alone, because ABC needs a buffer and a two-input gate. The mapping cells come in pairs (two buffers, two two-input gates, and INVx1 beside INVx8), so that one of them left out at a corner does not stop its flavour's mapping. Each kind comes in the R, L and SL flavours, which makes 33 cells. The catalogue also holds the flip-flops DFFHQNx1 and DFFHQNx2 of phase 2 in the three flavours, whose clock to output the main job characterises with the other cells, and whose setup, hold and pulse width `make constraints` adds apart from it (Flip-flops, below). The thresholds, units and index grid of each cell are read from the kit Liberty header of its family, flavour and corner, and a header that lacks one of them, or has another unit, stops the run.

## Method

Each arc is an input and an output, and its side states are the levels of the other inputs under which the output follows the input. One run of the arc deck (ugrafit/spice/decks/arc.sp) drives the input up and then down, so it measures both output edges at one input slew and one load.

The input edge is the shape of a gate's output, not a straight ramp. Its shape is ugrafit/spice/decks/edge.csv, scaled so that its 10 to 90% time is the index slew S, and a falling edge is its mirror image. Every written Liberty file declares it as the library's normalized_driver_waveform, and signoff/asap7.toml declares it as [models] waveform, so that signoff drives its own runs with the same edge. The edge reaches half its swing 0.388 of its 10 to 90% time after it passes 10%, where a ramp takes 0.5, and its tail from 90% to the rail takes another 0.61 S. The input edge study below chose it, and ugrafit/spice/decks/edge_recording.csv holds the recorded edges that it is the median of. The Liberty group takes its template from an lu_table_template whose variables are input_net_transition and normalized_voltage. OpenSTA 3.1.0 warned "table template driver_waveform_template not found" when the template was a normalized_driver_waveform_template group instead, and read the lu_table_template form with no warning, as did Yosys (a probe on INVx1_ASAP7_75t_R's written file, not committed; tests/test_liberty.py reads the form that is written).

The delay is taken from the input's 50% crossing to the output's, and each must cross exactly once. The output slew ends at the one crossing of the threshold that the edge reaches last, and starts at the last crossing of the other threshold before it. A fast input couples into a lightly loaded output ahead of the edge: in a probe of the arc deck (not committed), XOR2xp5_ASAP7_75t_R's B to Y output rose to 78 mV and fell back to -49 mV before its edge at a 2 ps input into 0.25 fF at tt, so its 10% threshold was crossed three times.

The delay of each edge is fitted with

    d(S, C) = d0 + R C + k S + a tau ln(1 + S / tau),   tau = n (C + c0)

where d0 is the intrinsic delay, R the drive resistance and k the slew sensitivity, which build/reports/models.csv gives for every arc and corner. The output slew is fitted with

    t(S, C) = ((t0 + R C)^q + (a S^b (C + c0)^(1 - b))^q)^(1/q)

Both forms carry a thin-plate-spline correction through their fit residuals, in log slew and log load, where the load of the slew form is C + c0 with its own fitted c0. At a slow input into a light load the output slew hardly rises with the load, while the slew form rises there by about R C, so its residuals change sign across the first load interval of the design, which is wide where the kit grid starts far above the index floor (0.2 to 5.76 fF on INVx8). A correction in log C made most of that change within the first fF, and INVx8_ASAP7_75t_SL at ss held 62.44 ps at 320 ps into 0.2 fF and 61.03 ps into 0.895 fF, where ngspice gives 62.44 and 62.72 ps (the library of `make characterize` at 0c351ac). In log(C + c0) the same fit points give 62.44 and 63.12 ps. The forms and the fit design were chosen by the form study (reports/form_study.md), which compares candidates against full-grid direct runs. The design takes 5 slews by 5 loads on the grid points of the cell's index. The loads are the set whose largest step in log load is the least, and the slews the set whose largest step in log(S + 10 ps) is the least, which gives 1, 20, 80, 160 and 320 ps. Below about 10 ps the delay hardly depends on the input slew, so the design keeps its slews where the input edge outlasts the output edge.

Most pairs of arc and side state do not take the whole design, because they share a shape with a pair fitted before them. Every side state of an arc after its first maps the first state at the same corner, and every pair at ss and ff maps the same pair at tt (when tt is in the run). The first state of an arc at tt maps a pair of another cell where one of the same shape exists: the same pair of the R flavour for the L flavour, and else the first state of its kin's arc in its own flavour. The kin table (KIN in ugrafit/sharing.py) maps INVx1 from INVx8, BUFx3 from BUFx2, NAND2xp33 from NAND3xp33 (pin for pin) and NOR2xp33 from OAI21xp5 (A from A1 and B from A2, whose pull-up is the same two-transistor stack). The column prior of runs.csv names the pair that each pair maps under these rules, and mapped_from names it only where the map held. A pair of the SL flavour that these rules leave without a prior does not map the R flavour (INVx8_ASAP7_75t_SL missed by 1.36 B in the shared-fit study), but it guesses its runs from the same pair of R, and the column guessed_from names the pair whose runs guess each pair's runs (its prior, where it has one). A mapped pair fits

    f(S, C) = a + kappa p(S / tau, C) + r C + q S

to each of its four figures, where p is the prior pair's fitted surface for the same figure, again with a thin-plate-spline correction through the residuals. A map within a cell takes 2 slews by 3 loads of the design's own levels (the first and last slew, and the first, middle and last load) and two more design points between them as checks. A map from another cell takes 3 slews by 3 loads and one check. Where the map misses a check by more than half the bound, the pair runs the rest of the design and is fitted on its own, keeping the runs already made. The shared-fit study (reports/sharing_study.md, `study share` at 2d5c79a on the runs of `study collect` at 0c351ac) chose this on the full-grid runs of INVx8, NAND3xp33, AOI22xp33 and XOR2xp5 (R) at three corners, with the L and SL flavours of INVx8 and NAND3xp33 and the kin table's cells at tt: 12.9 fit points a pair on those cells against 25 for the own design and 15.6 for the maps within a cell on 3 by 3 levels, with a worst error of 0.522 B at the points that no fit used (NAND2xp33_ASAP7_75t_R A from NAND3xp33). Its rule would take one check on a map within a cell (12.2 points a pair, the same 0.522 B). The SL flavour does not map: from R, and from L, INVx8_ASAP7_75t_SL missed by 1.36 B at 240 ps and 2.98 fF, where its slew stays flat with load at slow inputs, and NAND3xp33_ASAP7_75t_SL C by 0.63 B from R and 0.69 B from L. A 2 by 3 map across cells missed as well (NAND2xp33_ASAP7_75t_R B from NAND3xp33 B by 1.89 B), and a 2 by 3 map within a cell with one check missed by 0.65 B on XOR2xp5_ASAP7_75t_R at ff in the committed study case, so the chosen design takes two checks. The d0, R and k of a mapped pair in models.csv are those of its mapped form (for delay, a + kappa d0', kappa R' + r and kappa k' / tau + q). A map whose surface falls between neighbouring loads anywhere on a grid of 33 slews by 65 loads, spaced in log over the domain, is refused, and the pair runs the rest of the design. One stretch and one scale of the prior cannot follow a slew that stays flat at slow inputs into light loads: the map of OAI21xp5_ASAP7_75t_SL B to Y at ff fell by 0.18 ps between 0.2 and 0.36 fF at 320 ps, where ngspice rises by 0.16 ps.

Each point takes one transient. Its window after each input edge and its largest time step are guessed from the points already run. A pair with a prior takes the shape of the prior's runs (a plane in slew and load through the six nearest, scaled to pass through the nearest) and scales it by the ratio of its own runs to the prior's. The ratio is taken three ways: from a plane in log slew and log load through the log ratios once its own runs span both axes, and from the own runs nearest in load and nearest in slew; the step takes the least of them and the window the greatest, because the plane through three domain corners reaches the fourth by extrapolation (21 pairs at ff, 18 of them SL, ran 20 to 27% less output slew at 320 ps and the largest load than that plane gave, and these were 21 of the 67 runs made again for their step in .ci/run at 15e8d30). Before its first run the prior's guess is widened by a factor of 2 both ways. Once the pair's own runs span both axes, each new run also shows whether the guess from the pair's own runs (below) would have served it, and the pair takes its own guess from then on if that would have made fewer runs twice than the prior's shape, as it does where a map missed because the pair's shape is not its prior's (XOR2xp5_ASAP7_75t_SL B with A at 1 at tt, whose map from A at 0 missed, took 7 transients more than its 25 points with the prior's shape alone in .ci/run at bd388bc, and 1 more with the choice in a probe that was not kept). A pair without a prior takes, from its own runs, the finer step and the longer window of a plane and of a power law in slew and load, since between the domain corners a light load's slew rises almost linearly with the input slew while its settling time rises as a power of it. The window is 1.3 times the guessed settling time from the input's 50% crossing, and 10 ps more. The four domain corners run first, so that the later points lie inside what is known. A run whose output has not settled or crossed within its window is made again with a longer window, and a run whose time points around a crossing lie further apart than 2% of the output slew (of the larger of delay and slew at the 50% crossing) is made again with the step that its measured slews ask for. Every run is counted. The first points of a pair without a prior or a guide have no guess, so they start with a window of 60 ps and a step of 0.011 ps for each fF of load plus 1 fF (with the step no finer than the spacing rule needs for a 2 ps slew), because at tt the pairs without a prior settled within 52 ps per such fF after a 1 ps edge and drove at least 0.76 ps of slew per fF (the build of 0c351ac). The third domain corner, at the largest slew and the first load, keeps that window but takes its step from the output slew of the own run at the same load and the least slew, since a gate's output slew rises with its input slew (at 0.2 fF, from 1.7 to 24.3 ps on INVx8_ASAP7_75t_R and from 7.3 to 13.1 ps on XOR2xp5_ASAP7_75t_R between 1 and 320 ps, in the full-grid runs of the shared-fit study); it took a step of 0.032 ps before, and its 43 runs (9 of them tries that stalled) made 1.66 of the 8.54 million time points of .ci/run at 15e8d30. Held-out points are guessed from the pair's fit runs.

The tables keep every point of the kit grid, and both indices reach below it, to 0.2 fF and 1 ps, because no table may be used below its first point in a design. They were first set at 0.25 fF and 2 ps, where a trial characterisation of four cells (not kept) found NAND2xp33_ASAP7_75t_R's pin B at 0.245 fF at tt and INVx8_ASAP7_75t_SL driving 1.3 to 1.4 ps into the lightest load, so both moved lower. A run fails when the written library holds a pin capacitance, or an output slew into the first load point, below the first index point (build/reports/floors.csv).

A point is inserted into an axis where bilinear interpolation misses the model by more than 0.2 B at a midpoint or cell centre, up to 25 points on an axis. Every single-state arc takes the cell's indices, which are chosen on every side state's surfaces. The unconditional tables of an arc with more than one side state are the worst of the states, which bends where the slowest state changes (XOR2xp5 most of all). They start from the cell's indices and take their own points where they need more, placed on the crease, at the slew or load where the two states' surfaces cross on the grid line of the worst miss, rather than at the midpoint. The `when` tables of that arc are written on the same indices. On the cell's coarser indices a state's table interpolated above the unconditional one between the crease points, by up to 2.29 ps (MAJIxp5_ASAP7_75t_R at ss, B to Y rise transition at 320 ps and 9.07 fF, in the library of `make characterize` at 1567eb7). tests/test_when_bound.py holds every unconditional table at or above each `when` table of its arc, both interpolated on their own indices, on and between the points of both indices. Such timing groups carry their own index_1 and index_2, and every distinct pair of indices in a file gets its own lu_table_template, because ABC's Liberty reader stops on an assertion when a table's index is longer than its template's.

Every input pin carries max_transition, and the header default_max_transition, both the last point of the slew index (320 ps). Without them OpenSTA would time a net whose slew passes the last index point by extrapolation and report no violation. tests/test_liberty.py times a net at 80.01 ps against a limit of 80 ps, which `report_check_types -max_slew -violators` flags, and one at 79.99 ps, which it does not.

An arc with more than one side state (AOI22xp33, OAI21xp5's B, XOR2xp5 and MAJIxp5) gets one timing group per state, with `when` and `sdf_cond`, beside its unconditional group. Each entry of the unconditional table is the worst of the states (and, for XOR2xp5's non_unate arcs, of both input edges), taken for delay and for slew separately. The `sdf_cond` is written as `B == 1'b1 && A2 == 1'b0`, the form that Icarus 13 parses.

The pin capacitance is the capacitor that loads the library's own drivers as the pin does, a strong driver and the weakest. INVx1 and NOR2xp33 (A driven, B at 0) of the cell's flavour each drive the pin, their input the library edge at 20 ps (the input transition of the design's constraints), with 2 fF on the cell's output and its other inputs held at one side state of the pin's arcs (deck template ugrafit/spice/decks/pincap.sp). NOR2xp33 is the weakest driver of the written cells: at 20 ps and R tt its tables gain 10.2 ps/fF on the falling edge, the most of any cell, and 11.97 ps/fF on the rising edge, against 12.19 ps/fF for NAND2xp33 (the written tables of `make characterize JOBS=8` with the code of 622b572, between 2 and 6 fF). Each driver also drives 24 capacitors from 0.05 to 8.47 fF, 1.25 apart in log, at the same corner, which give its delay (input 50% to output 50%) and its output slew as curves of the load.

On each driver, side state and edge, two capacitors are read off that driver's curves by linear interpolation. The first delays the driver as much as the pin does. The second times the driver and the cell together as ngspice does: the driver's delay into it, plus the cell's own delay model at the driver's output slew into it and 2 fF, equals the delay from the driver's input to the cell's output with the pin as the load. The larger of the two is taken. A weak driver is still moving when a large receiver switches, so the receiver's Miller charge reaches it in the second half of its edge, lengthens and bends that edge, and slows the receiver beyond its table. The second capacitor carries all of this into the load, and the first holds a small pin, whose second capacitor lies within the error of the cell's own model, at the load that the driver's delay sees. The median over the pin's side states is taken on each driver, and the larger of the two drivers' medians is written, on each edge. A flip-flop's output does not switch in these runs, so its pins take the first capacitor alone: D is driven with CLK at 0 and at 1, and CLK with D at 0 and at 1, each after one driver cycle that sets the state to the held data. A run that fails, or a figure outside its curve, leaves the cell out at that corner. build/reports/pin_capacitance.csv lists every run with its delays, slews, pair delays and both capacitors. On INVx8_ASAP7_75t_L pin A at ff, for example, INVx1 gives 4.29 and 4.07 fF (rise and fall) on its delay and 4.50 and 4.37 fF with the cell, and NOR2xp33 gives 4.83 and 4.78 fF with the cell, which are written. In `make characterize design JOBS=6` with the code of 9c6672a, 1260 runs (432 of them into capacitors) took 1523 transients.

The deck places the cell ahead of the driver, because with the driver first ngspice 45 with KLU stopped at its first step ("Timestep too small" on the driver's drain node) on INVx1 driving INVx1_ASAP7_75t_R and NOR2xp33_ASAP7_75t_L pin B at tt, whatever the time step, node names or integration method (a probe of the deck, not kept). The operating point of NOR2xp33 driving BUFx2_ASAP7_75t_R at tt and ff fails every gmin and source step, and the transient that ngspice then runs for it by default (10 us in steps of 100 ns) did not end in 17 minutes. The deck cuts that transient to 1 ns (`.optran 1 1 1 1p 1n 0`), and a run whose operating point fails is made again with the driver's output starting at 0 V (`.ic v(driven)=0`). The initial condition is not the first try, because with it KLU stops at the first time point of NOR2xp33 driving NOR2xp33_ASAP7_75t_R pin B at tt. tests/test_pincap.py runs both cases, and the column start of pin_capacitance.csv names the start of every run. Direct mode writes the charge between the slew thresholds at its grid point nearest 20 ps and 2 fF, because its files serve the bench and the deck difference, which read the delay and slew tables alone.

tests/test_pin_capacitance.py is the second opinion. It drives NAND3xp33_ASAP7_75t_R pin A and INVx8_ASAP7_75t_R pin A at tt, and MAJIxp5_ASAP7_75t_SL pin B and XOR2xp5_ASAP7_75t_SL pin B at ss, with an INVxp33 of the same flavour, a driver that the match does not use, and times the pair of that driver and the cell in ngspice. From the library it takes INVxp33's delay into a capacitor of the written value and the cell's own table of each side state at the slew that INVxp33 gives into it. The delay that the capacitor adds to that pair, over the pair with no load on the driver, must come within 10% of the delay that the pin adds (the median over its side states), each edge a case of its own. A capacitor of twice the value must fail, and so must the swapped values of NOR2xp33_ASAP7_75t_L pin B at ff, whose rise and fall capacitances lie 20% apart, the most of any pin. On the build of `make characterize design JOBS=6` with the code of 9c6672a the written values came within -1.2 to +4.5%, twice them at +81.6 to +87.4%, and the swapped edges at -11.6% and +28.4%.

After the tables are fixed, six held-out points of each arc and side state (two cell centres, one in the last interval of each axis, one in the first interval of both axes and one drawn with the seed) are simulated directly, on the indices of the arc's unconditional tables. Both the model and the written table are compared with them. The bound B is 5% of the value or 2 ps, whichever is larger, and a cell whose worst error at a corner is over B is left out of the library at that corner.

Every delay and slew table to be written, conditional or unconditional, is then searched for an entry, as written, above the next one along the load. Both loads of each such fall are simulated directly, on the worst of the states for an unconditional table. A fall is kept only where the direct runs fall too and both table values lie within B of them, and it is listed in build/reports/load_falls.csv. Any other fall leaves the cell out at that corner, as a held-out miss does. These runs are counted in runs.csv as load_fall_transients. An audit of the build of 0c351ac found 40 slew values in 16 timing groups (11 arcs) of SL cells that fell with load, all at 160 ps and above and the worst by 1.56 ps (INVx8_ASAP7_75t_SL at ff, fall transition at 320 ps between 0.2 and 0.895 fF), while ngspice rose there.

### Input edge

The first library was made with a straight ramp, and inside the adder its stages ran slower than their tables. The input edge study (`python3 -m ugrafit study waveform`) looks for the cause. It takes every stage of every vector that the path check compared, and measures the stage in the whole-netlist ngspice run and in OpenSTA under the vector's case analysis. Each stage is then run alone four times, with its side inputs held at their levels (deck template ugrafit/spice/decks/stage.sp):

| run | input | load |
|---|---|---|
| table | the library's input edge at OpenSTA's slew | a capacitor of OpenSTA's load |
| slew | the library's input edge at the in-circuit 10 to 90% time | a capacitor of OpenSTA's load |
| edge | the input edge recorded in the netlist | a capacitor of OpenSTA's load |
| pins | the library's input edge at OpenSTA's slew | the driven cells of the netlist, each on its summed Liberty load |

The gap (in-circuit less OpenSTA) splits into a model part (table run less OpenSTA), an edge part (edge run less table run, itself the slew part and the shape part), a load part (pins run less table run) and a rest. The study ran on the straight-ramp library (reports/waveform_study.md, on the build of `make characterize design` at 1567eb7, with the code of its run, which ran the slower stages alone). The edge part explained the gap, and the load part did not:

| flavour | corner | stages slower in circuit | worst gap (ps) | mean gap (ps) | mean edge part (ps) | mean load part (ps) |
|---|---|---|---|---|---|---|
| R | tt | 36 of 50 | 2.98 | 1.06 | +1.34 | -0.17 |
| R | ss | 37 of 50 | 5.33 | 2.22 | +2.59 | -0.15 |
| R | ff | 22 of 50 | 1.49 | 0.50 | +0.62 | -0.13 |
| L | tt | 43 of 50 | 1.75 | 0.46 | +0.47 | -0.10 |
| L | ss | 44 of 50 | 2.81 | 0.89 | +0.95 | -0.16 |
| L | ff | 30 of 50 | 1.01 | 0.32 | +0.21 | -0.06 |
| SL | tt | 34 of 50 | 1.02 | 0.39 | +0.33 | -0.05 |
| SL | ss | 37 of 50 | 1.41 | 0.58 | +0.59 | -0.07 |
| SL | ff | 34 of 50 | 0.64 | 0.29 | +0.19 | +0.01 |

The edge part was the larger in 297 of the 317 slower stages. The worst stage was OAI21xp5_ASAP7_75t_R A2 to Y falling at R ss, 5.33 ps (13.1%) above OpenSTA's 40.69 ps. Of that, the recorded edge took +5.64 ps, of which +3.42 ps came from its longer 10 to 90% time and +2.22 ps from its shape, and the driven pins took 0.00 ps. The longer 10 to 90% time is the driving stage's output slew, which its ramp-made table gave too short for the same reason. The driven pins took less than the edge, a mean load part of -0.05 to -0.17 ps, so on that library the written pin capacitance loaded each driver a little more than its pins did.

The library's input edge is therefore the median of the edges that a gate drives in these runs, each normalised to its 10 to 90% time. The first edge, the median of 324 such edges recorded at 280c5ee, could not be made again, because the code of that commit could not run. The edge of edge.csv is the median of a fresh recording, made by `python3 -m ugrafit study waveform --edge ugrafit/spice/decks/edge.csv` on the code of commit 62fb2ed from the path check runs of the build of 0c351ac (`make characterize design`), which drove its inputs with the first edge. The study writes every recorded edge, normalised, to edge_recording.csv beside edge.csv (343 edges) and takes edge.csv as their median, and tests/test_waveform.py holds edge.csv to the median of the committed recording. No point of the fresh edge lies more than 0.014 of its 10 to 90% time from the first. The same study on the library of the gate edge (not committed) left 109 of 470 stages slower in circuit, the worst by 0.98 ps, and over every stage the edge part came to -0.24 to 0.00 ps on average. Its load part, though, turned to -0.26 to -1.14 ps on average per flavour and corner, because the charge over the whole of the longer edge took in the Miller charge of its tail. Taking the charge between the slew thresholds instead brought the worst path error from +9.03% to +5.84%. That charge still counts the Miller charge that reaches the driver after its 50% crossing, and a mapped pair took it at a fit point away from 20 ps and 2 fF, so the pin capacitance is now matched on the delays of its drivers (Method). On the library of 9c6672a the study at every flavour and corner (`study waveform` on the build of `make characterize design JOBS=6` with that code, not committed) puts the mean load part over every stage at -0.40 to +0.07 ps per flavour and corner. The pins of the carry nets, where a MAJIxp5 drives MAJIxp5 C and XOR2xp5 B, still load their gate a little more than the written capacitance does (+0.15 and +0.20 ps on average at _38_ and _39_, +0.55 ps at most), and those of _40_, which drives XOR2xp5 B and OAI21xp5 A2, load it less (-0.33 ps on average, -3.01 ps at most, at R ss).

### Flip-flops

DFFHQNx1 and DFFHQNx2 stand in the catalogue with their ff group (next_state "!D", clocked_on "CLK", and QN reading the state IQN). They are in CELLS, so `make` characterises their clock-to-output arc in the three flavours at three corners with the other cells, the mapping libraries of the design flow hold them, and signoff's run in CI checks them. Their setup, hold and pulse width are not written by `make`, because their searches take longer than CI's budget allows (Setup, hold and pulse width, below).

One run of the clocked deck (ugrafit/spice/decks/clocked.sp) makes three captures. The first sets the state, at the fastest clock edge of the index (1 ps) and with the least margins, and the next two capture a 1 and a 0 at the point's clock slew, so that QN falls and then rises. The data is settled 10 clock slews and 50 ps before each rising clock edge and held as long after it, and it also waits 50 ps after the clock fall, so that its charge is taken with the cell's clock stages at rest. The delay runs from the clock's 50% crossing to QN's. The four figures are fitted with the forms, designs, shared fits and held-out check of a combinational arc, with the clock slew as the input slew. DFFHQNx2 maps DFFHQNx1 of its flavour (the kin table), L maps R, SL guesses its runs from R, and ss and ff map tt, each map on 3 by 3 levels and one check, the design of a map across cells. On 2 slews by 3 loads, the design of a combinational map within a cell, every map at ss missed its checks at 995ce6c, because the flip-flop's delay grows along the clock slew in a shape that changes with the corner; replayed offline on the runs of DFFHQNx1 at three corners (R and SL, not kept), the map of ss on tt missed by up to 0.82 B on 2 by 3 and came within 0.13 B on 3 by 3, and that of SL ff within 0.33 B. The capacitance of CLK and D is matched on the drivers' delay (Method).

The kit netlist of a flip-flop holds its parasitics, so a time point costs about a millisecond of CPU (one run of DFFHQNx1_ASAP7_75t_R at tt, 20 ps and 2.88 fF, took 2.2 s of CPU for 1832 time points on one core, with other runs on the other cores), and a run at 320 ps of clock slew lasts 13 ns, most of it spent waiting out the data margins. The deck therefore holds two pulse sources, connected to nothing, whose corners are breakpoints. ngspice cuts its time step at a breakpoint to a tenth of the gap to the next one and doubles it from there, so corners 2.5 steps apart hold the time points within the step that the output edge needs. They run from 0.85 of the way to the clock's lower slew threshold to 1.3 times the guessed settling time after its 50% crossing, and the rest of the run takes steps of up to 20 ps, the input edges being PWL sources whose corners are breakpoints as well. The library edge has corners at its start and at the lower threshold, and a breakpoint a rounding error from a PWL corner stops ngspice with "Timestep too small" whatever the step, so the span starts between them, and a run that stalls that way all the same is made once more with the pulses moved by 0.37 of their gap (a setup trial of DFFHQNx1_ASAP7_75t_R at tt stalled on a pulse corner 6e-18 s from a data corner). A run made again for its step takes the breakpoints over the whole window, and a run whose step is over a quarter of 20 ps takes that step throughout. On DFFHQNx1_ASAP7_75t_R at tt into 0.2 fF this takes 6183 time points at 320 ps against 78311 with a uniform step, and 2662 at 20 ps against 8421, each moving the delay by less than 0.007 ps (tests/test_clocked.py). The step of 20 ps away from the breakpoints, where 2% of the clock slew was taken at 5fa7993, moved no delay by more than 0.046 ps, slew by 0.062 ps or pin capacitance by 0.15% at seven points from 1 to 320 ps and 0.2 to 46.08 fF on that cell, against runs at a quarter of the guessed step throughout (a probe, not kept). With it and the maps on 3 by 3, the clock-to-output runs of the 18 pairs took 382 transients and 1.09 million time points in CI (the engine logs of .ci/run at bef1363), against 502 and 2.03 million at 5fa7993.

Each cell holds `ff (IQN, IQNN)`, CLK carries `clock : true`, and the CLK to QN group has timing_type rising_edge and timing_sense non_unate, as in the kit. The Verilog model is a behavioural flip-flop with a notifier and the edge path `(posedge CLK => (QN -: D)) = (rise, fall)`, whose delays are the middle entries of the cell_rise and cell_fall tables. `make` writes no setup, hold or pulse width, and signoff notes them as left out; the files of `make constraints` hold them (below). tests/test_flip_flop.py maps a small registered netlist to DFFHQNx1 with `dfflibmap -liberty` from a merged library of made-up cells, and reads a written flip-flop in OpenSTA and Yosys with no warning.

### Setup, hold and pulse width

`make constraints` characterises DFFHQNx1 and DFFHQNx2 as `make` does and then solves their constraints, into build/constraints. It is not part of CI (Budgets). The definitions, as ugrafit/constraint.py applies them:

| constraint | Liberty group | definition |
|---|---|---|
| setup time | setup_rising on D, from CLK: rise_constraint for D rising, fall_constraint for D falling | the least data-to-clock offset (50% to 50%) at which the flip-flop captures the new value with its clock-to-output delay at most 10% above its delay at the same slews with the constraint ten times relaxed |
| hold time | hold_rising on D, from CLK: the same two tables | the least clock-to-data offset at which it keeps the old value under the same push-out limit; it may be negative |
| pulse width | min_pulse_width on CLK: rise_constraint for a high pulse, fall_constraint for a low one | the least width of a clock pulse, 50% to 50%, after which the capture holds that limit, for a 1 and a 0 captured in the same run |

Ten times relaxed means the data settled, or the pulse widened, by ten times the point's guess, or by the margin of the clock-to-output runs (10 slews of the slower edge and 50 ps) where that is longer; that reference run comes first at every point. Each trial is one transient of the clocked deck: a first capture at 1 ps sets the state, and the judged capture follows, into the first load of the clock-to-output index (0.2 fF) with a window of 130 ps and 60 ps a fF after each clock edge. A capture counts as taken when QN stands within 10% of the swing of its new level at the clock's fall (the end of the window after a pulse), having stood within 10% of the old level before the capture's first edge; QN of DFFHQNx1_ASAP7_75t_SL at tt rests 3.7 mV from the rail, outside the settling band of the arc runs. The delay runs from the clock's 50% crossing to QN's last crossing of its 50% level. A trial takes time steps within 2% of the written clock-to-output delay at its clock slew, where the arc runs hold 2% of the output slew, since the search judges the delay alone, with breakpoints from the clock edge to twice that delay past its 50% crossing; on DFFHQNx1_ASAP7_75t_R at tt at 20 ps and 20 ps, steps of 1 ps moved the solved setup by 0.007 ps and the hold by 0.06 ps from steps of 0.19 ps over the whole window (a probe, not kept).

The search (ugrafit/search.py) is a bracketed secant on the push-out, with a failed capture counting as a delay above the limit. The bracket grows outward from the guess by four times its width, from 2 ps or 20% of the guess, until it holds a pass and a fail, and then shrinks by the Illinois method while both ends have a delay. While the failing end captured nothing, it takes the secant through the two least passing offsets where that lands in the passing half of the bracket, and the middle where it does not. It stops at a bracket of 0.1 ps or 0.5% of the offset, whichever is wider, and a point takes at most 14 transients with its reference; a point that does not converge fails its table, and so its cell at that corner. The written value is the least passing offset. The first guess of a point is its prior's value carried by what the table's first point showed against the prior: by the ratio for a pulse width, and by the difference for setup and hold, which pass through zero inside the grid. A table without a prior (DFFHQNx1 at tt) guesses from the line in square-root slew through its two nearest solved points in line with the point; in L and SL the first points guess from the same table of R.

Each setup and hold table is c(Sd, Sc) = a + b Sd + g Sc with a thin-plate-spline correction in square-root slews through its points (ugrafit/constraint_model.py), on 3 by 3 levels spread in log(S + 40 ps) and one check point, and on 5 by 5 levels in log(S + 10 ps), which hold the 3 by 3, where the check misses by more than half the bound. On the setup and hold of DFFHQNx1_ASAP7_75t_R at tt with D rising, each solved on all 64 points of a 1 to 320 ps index (a probe, not kept), that plane with a correction in log slews missed points that no fit used by up to 2.6 B on 3 by 3, and in square-root slews it came within 0.41 B (hold) and 0.67 B (setup) on these 3 by 3 levels and within 0.08 and 0.25 B on these 5 by 5. DFFHQNx2 and the ss and ff corners map the same table of DFFHQNx1 at tt of their flavour, c = a + k prior + b Sd + g Sc, on its 2 by 2 corners and the check point of the own design, and run the own design where the check misses. The pulse width is a line in the clock slew with a correction in log slew through three points, checked at one more, and solved at every index point where the check misses. The tables are written on the clock-to-output slew index, the constrained pin's slew first (constrained_pin_transition, then related_pin_transition, as in the kit's templates). Three held-out points a table (the centre of the middle cell and one in the last interval of each axis) and one a pulse-width table (in its last interval) are solved by the same search and must lie within B of the written table, read as STA reads it, or the cell is left out at that corner with its figure. Every trial is counted in reports/constraints.csv and in runs.csv, whose constraint rows are keyed CELL/CORNER/TYPE/TABLE. The Verilog models gain `$setuphold` at the greater of the middle entries of the rise and fall tables and `$width` on both clock edges at the middle of the pulse-width tables.

The run of `python3 -m ugrafit -j 8 --seed 1 characterize --constraints --cells DFFHQNx1 DFFHQNx2 --corners tt ss ff --out build/constraints` (what `make constraints` runs, with 8 workers) on a copy of commit f6e8534, on 8 cores with no other run of size beside it, took 2808 s for the clock to output and 108 constraint tables: 10634 constraint transients for 1294 solved points, 8.22 a point on average and 14 at most, the reference included (build/constraints/reports/constraints.csv). 2 tables failed. The held-out error is the written table's against a solved point, in units of B. The median difference from the kit is over the kit's own tables of the written cells at the grid points that both indices hold (5 to 320 ps), of |written - kit| in ps, the worst of the kit's two `when` groups for a pulse width; it is a figure, not a gate, and the kit's tables are not read by the method.

| flavour | corner | cells written | worst held-out setup (B) | worst held-out hold (B) | worst held-out pulse width (B) | transients a point, mean / most | median difference from the kit (ps) | left out |
|---|---|---|---|---|---|---|---|---|
| R | tt | 2 of 2 | 0.38 | 0.19 | 0.37 | 8.15 / 14 | 1.79 | none |
| R | ss | 2 of 2 | 0.59 | 0.55 | 0.12 | 8.21 / 14 | 2.22 | none |
| R | ff | 2 of 2 | 0.47 | 0.51 | 0.11 | 8.57 / 14 | 2.25 | none |
| L | tt | 2 of 2 | 0.34 | 0.56 | 0.06 | 8.22 / 14 | 1.91 | none |
| L | ss | 2 of 2 | 0.42 | 0.89 | 0.19 | 8.24 / 14 | 2.04 | none |
| L | ff | 1 of 2 | 2.76 | 0.35 | 0.18 | 8.01 / 14 | 2.25 | DFFHQNx2_ASAP7_75t_L |
| SL | tt | 0 of 2 | 1.57 | 0.35 | 0.10 | 9.02 / 14 | - | DFFHQNx1_ASAP7_75t_SL, DFFHQNx2_ASAP7_75t_SL |
| SL | ss | 1 of 2 | 1.02 | 0.62 | 0.21 | 8.08 / 13 | 2.49 | DFFHQNx1_ASAP7_75t_SL |
| SL | ff | 2 of 2 | 0.60 | 0.34 | 0.29 | 7.73 / 13 | 2.12 | none |

Left out, with their figures: DFFHQNx1_ASAP7_75t_SL at tt: constraint DFFHQNx1_ASAP7_75t_SL/tt/setup_rising/rise_constraint failed: DFFHQNx1_ASAP7_75t_SL/tt/CLK/- setup_rising rise_constraint at 1 ps, 320 ps: no bracket within tolerance after 13 runs (offsets -16.4, -13.12, 0, 52.48, 26.24, 13.12, 6.56, 3.28, 4.92, 4.1, 3.735, 3.917, 4.032 ps); DFFHQNx2_ASAP7_75t_SL at tt: held-out constraint error 1.57 B at setup_rising/fall_constraint (28.28 ps, 277.1 ps); DFFHQNx1_ASAP7_75t_SL at ss: held-out constraint error 1.02 B at setup_rising/fall_constraint (14.14 ps, 277.1 ps); DFFHQNx2_ASAP7_75t_L at ff: held-out constraint error 2.76 B at setup_rising/fall_constraint (48.99 ps, 277.1 ps). In DFFHQNx1_ASAP7_75t_SL at tt, the setup with D rising at 1 ps and 320 ps and the hold with D rising at 80 ps and 320 ps did not converge within 13 trials: their first guesses, carried from R by the difference at the table's first point, lay about 20 and 11 ps from the answers, the brackets grew to 52 and 32 ps with a failing end that captured nothing, and halves from there did not close them to 0.1 ps within the cap. The cell is left out at tt, and the tables that would map it (DFFHQNx2 at tt and both cells at ss and ff in SL) ran their own designs. signoff has not run on these files yet (ugrafit:build:constraints on signoff/pending).

## Results

The library holds all 33 combinational cells (eleven kinds in three flavours) and the 6 flip-flops (DFFHQNx1 and DFFHQNx2 in three flavours, clock to output) at three corners. The figures below come from .ci/run on clean clones of commit 8a93ffe (`make test`, with `make characterize design`, `make signoff` and `make report` in it, on 2 pinned cores), the same as at 5ca8b8b and bef1363; reports/summary.md is the same table as `python3 -m ugrafit.summary` writes it. The held-out error is the worst over every arc, side state, edge and held-out point of the flavour at that corner, in units of B. The kit median error is signoff's comparison of the written tables with the kit's own, whose bound is 25% for plain netlists. signoff's arcs check, driving its runs with the declared edge, passed all 3600 of its items on the written files, the pin capacitance not compared since it is declared to differ, and its logic check all 234. Its whole run ended in SIGNOFF OPEN, every failure being one of the 36 cells and corners of the sequential cells not built yet. The deck difference of reports/deck_difference.md is 0.149 B at worst with the gate edge (`make deck-difference` on INVx8_ASAP7_75t_R and NAND3xp33_ASAP7_75t_R at 89c306d), where it was 0.191 B with the straight ramp at 9c89bdc. Both are over the deck's 0.1 B share, and the worst item moves towards signoff's value as the largest time step of ugra-fit's deck grows, so the difference comes from the size of signoff's time steps. It stands on signoff/pending as ugrafit:unmet:deck-share.

| flavour | corner | cells written | worst held-out error, model / table (B) | kit median error (%) | fit / held-out points per arc and side state (mean) | left out |
|---|---|---|---|---|---|---|
| R | tt | 13 of 13 | 0.39 / 0.39 | 3.2 | 18.0 / 6.0 | none |
| R | ss | 13 of 13 | 0.37 / 0.34 | 4.4 | 8.9 / 6.0 | none |
| R | ff | 13 of 13 | 0.60 / 0.59 | 2.7 | 8.5 / 6.0 | none |
| L | tt | 13 of 13 | 0.45 / 0.41 | 3.0 | 10.1 / 6.0 | none |
| L | ss | 13 of 13 | 0.39 / 0.33 | 3.7 | 8.9 / 6.0 | none |
| L | ff | 13 of 13 | 0.83 / 0.83 | 2.7 | 8.5 / 6.0 | none |
| SL | tt | 13 of 13 | 0.39 / 0.38 | 3.4 | 18.0 / 6.0 | none |
| SL | ss | 13 of 13 | 0.51 / 0.51 | 3.9 | 9.3 / 6.0 | none |
| SL | ff | 13 of 13 | 0.41 / 0.42 | 3.0 | 15.7 / 6.0 | none |

The worst held-out error of the run is 0.83 B (MAJIxp5_ASAP7_75t_L at ff, B to Y fall delay with A at 1 and C at 0, at 50 ps and 10.08 fF), within B but over the model's 0.6 B share, and it stands on signoff/pending as ugrafit:budget:model-share. That pair maps its tt pair on 2 by 3 levels and passed both checks. In the run of `make characterize design` at 89c306d, with every map on 3 by 3 levels and one check, the worst was 0.53 B (MAJIxp5_ASAP7_75t_L at ss). The only falls of a table along the load are the two of INVx8_ASAP7_75t_SL at ff (fall transition at 280 and 320 ps between 0.2 and 2.98 fF, by 0.16 and 0.27 ps, where ngspice falls by 0.08 and 0.10 ps), both kept (build/reports/load_falls.csv).

Of the 342 combinational pairs of arc and side state, 273 were mapped from a prior pair and 69 took the whole design of 25, as at caeb1f1: 34 with no prior to map (the first states at tt of the R and SL flavours, less the kin table's, of which the 17 of SL guess their runs from R) and 35 whose map missed a check. With the 18 pairs of the flip-flops, of which 6 took their own design, that makes 11.78 fit points and 6 held-out points a pair on average over the 360, and 1.0055 transients a point with every rerun counted (4269 fit transients for 4241 fit points, 2163 held-out transients for 2160 points and 4 of the load fall check; build/reports/runs.csv of .ci/run at bef1363). The smallest output slew into 0.2 fF is 1.201 ps (INVx8_ASAP7_75t_SL at ff), above the index floor (build/reports/floors.csv).

signoff compares the pin capacitance with the whole charge over the swing, Miller charge included, within a factor of 1.35. The matched value (Method) leaves that factor on 26 of 243 pins and corners, the farthest by 1.44 (DFFHQNx2_ASAP7_75t_R CLK at ss, 0.3067 fF written against 0.4424 fF), all of them a flip-flop CLK or the input of INVx1 or a buffer, while every other item of the arcs check passed, 3600 of 3600 (signoff's arcs check on the build of `make characterize design JOBS=6` with the code of 9c6672a, with capacitance not declared). signoff/asap7.toml therefore declares capacitance in [models] differs, and signoff notes the comparison as left out. The smallest pin capacitance of that build is 0.2247 fF (NOR2xp33_ASAP7_75t_R pin B at ss).

The flip-flops' own figures from the same run follow: the kit median error is that of their clock-to-output tables in signoff's reference tables, and the fit points are the mean over the two cells.

| flavour | corner | cells written | worst held-out error, model / table (B) | kit median error (%) | fit points per pair (mean) | left out |
|---|---|---|---|---|---|---|
| R | tt | 2 of 2 | 0.30 / 0.21 | 4.0 | 25.0 | none |
| R | ss | 2 of 2 | 0.27 / 0.24 | 6.0 | 10.0 | none |
| R | ff | 2 of 2 | 0.35 / 0.36 | 2.5 | 10.0 | none |
| L | tt | 2 of 2 | 0.28 / 0.30 | 3.2 | 10.0 | none |
| L | ss | 2 of 2 | 0.36 / 0.31 | 4.9 | 10.0 | none |
| L | ff | 2 of 2 | 0.43 / 0.42 | 1.9 | 10.0 | none |
| SL | tt | 2 of 2 | 0.21 / 0.18 | 2.4 | 25.0 | none |
| SL | ss | 2 of 2 | 0.26 / 0.24 | 3.8 | 17.5 | none |
| SL | ff | 2 of 2 | 0.28 / 0.29 | 1.8 | 17.5 | none |

signoff's logic check passed the Liberty function and the Verilog model of all 18 flip-flop cells and corners against the transistors, its arcs check passed their items, and its liberty check read them with no warning and noted the setup and hold of D as left out. The 18 pairs took 275 fit transients for 270 fit points and 108 held-out transients for 108 points (15.0 fit points a pair). Six took their own design: the first pairs of R and SL at tt, which have no prior to map, and the pairs whose map missed a check, which were DFFHQNx2 from DFFHQNx1 in R and SL at tt and DFFHQNx2_ASAP7_75t_SL at ss and ff; at 5fa7993, with maps on 2 by 3, it was 14. At 995ce6c DFFHQNx1_ASAP7_75t_SL at ff was left out, because its map from tt missed a check and the own fit of its output slew failed: the power form put b on its bound from every start, and with b fixed, c0 and q on theirs. A fit now fixes each parameter that its best fit leaves on a bound in turn (tests/test_model.py, on its runs in tests/cases/model).

## Budgets

| figure | budget | measured | run |
|---|---|---|---|
| fit runs per arc and side state | at most 12 | 11.78 on average over the 360 pairs with the flip-flops (8 on a map within a cell, 10 across cells or on a map of a flip-flop, 25 on the own design) | runs.csv of .ci/run at bef1363 |
| held-out runs per arc and side state | 6 | 6 | the same |
| transients per point | 1 (1.01 asked of the shared fits across cells) | 1.0055 with every rerun counted (1.0066 fit, 1.0014 held-out), on signoff/pending against the budget of 1 | the same |
| direct mode on the kit grid against the compact method, transients | at least 4 times | 5.56 times the compact fit transients, 3.66 times its fit and held-out transients together (the second on signoff/pending) | `make bench JOBS=2` on 2 pinned cores at 4a6e04c, reports/bench.md, with other runs on the other six cores |
| characterisation of the 342 combinational pairs and the 18 of the flip-flops | 26 minutes on 2 cores for the 342 | 923 s, 933 s and 1152 s (19.2 minutes at most) for all 360, the 1260 pin capacitance runs on two drivers included | .ci/run on two clean clones of 8a93ffe, each pinned to 2 cores of its own, both at the same time, and on one of 6215d9d alone on the machine, empty HOME |
| CI (.ci/run) | at most 45 minutes on 2 cores, against a limit of 60 | 1662 s (27.7 minutes) and 1681 s (28.0 minutes): characterise 923 and 933 s, design 271 and 282 s, tests 205 and 209 s (1714 passed), manifest 0 s, signoff 247 and 245 s, report 10 and 9 s; 1867 s (31.1 minutes) for the code of 6215d9d, the same but for a report's text: characterise 1152 s, design 268 s, tests 190 s, signoff 242 s, report 12 s | the same |
| CI (.ci/run), before the flip-flops were in CELLS | the same | 2216 s (36.9 minutes): characterise 1093 s, design 422 s, tests 315 s, manifest 0 s, signoff 366 s, report 13 s | .ci/run on a clean clone of caeb1f1, pinned to 2 cores, with other characterisation and signoff runs on the other six cores |
| one clocked transient | | 2.2 s of CPU for 1832 time points (DFFHQNx1_ASAP7_75t_R at tt, 20 ps and 2.88 fF, guessed from a first run there) | a probe on one pinned core with other runs on the other cores, not kept |
| DFFHQNx1 and DFFHQNx2 in three flavours at three corners, every table | 10 minutes on 2 cores | 2808 s on 8 cores for the clock to output and the constraints, 10634 constraint transients; on signoff/pending | the run of `make constraints`' command at f6e8534 with 8 workers (Setup, hold and pulse width) |
| constraint point | at most 14 transients, and on average the figure set once a clocked transient is timed | 8.22 on average and 14 at most, the reference included; the average is the budget now set, from this run | the same |

The CI time follows the host. The code of 622b572, which took 3375 s and 3696 s in .ci/run on clean clones of 5ca8b8b and 5829ac5 (the same code) on the day before, took 1443 s on the day of the runs above (characterise 851 s, design 206 s, tests 168 s, signoff 207 s, report 7 s; a clean clone pinned to 2 cores, with other runs on the other cores), so that host ran the same work 2.3 to 2.6 times faster. Over 622b572 the code of 8a93ffe adds about 220 s there: 1265 more pin capacitance transients (the second driver, and the pair's output that keeps some runs longer), the 36 runs of the INVx8 chains, and the second driver in the pin runs of signoff's fault rebuild. It also starts the clocked pairs and whole designs of each wave of fits first, which changes no written file (the libraries of the two runs above and of a build with 6 workers and the earlier order are the same byte for byte). At the speed of the earlier day's host the runs above would take about 65 to 80 minutes.

The transients of .ci/run at 4a6e04c hold 6.96 million time points in the engine logs, against 8.54 million at 15e8d30. The third domain corner of a pair without a prior takes the step of its own run below it in slew, where it took 0.032 ps before, the SL pairs guess their runs from R, and fewer runs are made twice. The flip-flops' clock-to-output runs add 1.09 million time points at bef1363.

## Design flow

`make` runs the design flow after the characterisation (`python3 -m ugrafit design`). It maps the small design once for each flavour, times that one netlist at every corner with OpenSTA, writes a delay file for each flavour and corner, and checks each file in its header and on its values.

| input | path |
|---|---|
| the small design, a 4-bit adder with carry in, a greater-than output and allset = !(a[3] & b[3] & cin) | designs/adder4.v |
| its constraints: a virtual clock, input and output delays, a 20 ps input transition and 2 fF on every output | designs/adder4.sdc |
| the fixed cases of the path check on adder4 | designs/adder4_cases.toml |
| two INVx8 chains of R cells, their constraints (as adder4's) and their fixed cases | designs/inv8_chains.v, designs/inv8_chains.sdc, designs/inv8_chains_cases.toml |
| the Yosys mapping script | flow/map.tcl |
| the OpenSTA timing and read-back scripts | flow/sta.tcl, flow/readback.tcl |

| output | path |
|---|---|
| mapping library, the written cells of one flavour and corner in one file | build/design/lib/ugrafit_FLAVOUR_CORNER.lib |
| mapped netlist, one for each flavour | build/design/FLAVOUR/adder4.v |
| delay file, with the netlist's sha256 beside it | build/design/FLAVOUR/CORNER/adder4.sdf and adder4.sdf.netlist.sha256 |
| setup (max) and hold (min) reports, 200 paths at most | build/design/FLAVOUR/CORNER/adder4_setup.rpt, adder4_hold.rpt |
| Verilog cell models | build/verilog/CELL.v |
| the compared Icarus transitions | build/design/FLAVOUR/CORNER/icarus_delays.csv |
| raised IOPATH entries, and the flow summary | build/reports/raised.csv, build/reports/design.md |
| timed paths against ngspice, with their histogram | build/reports/paths.md, paths.csv, paths.png, and build/design/FLAVOUR/CORNER/paths.csv |
| the INVx8 chains written with each flavour's cells, and their timed cases | build/design/FLAVOUR/inv8_chains.v, build/design/FLAVOUR/CORNER/inv8_chains/paths.csv |
| manifest | build/manifest.json |

Each flavour is mapped with the tt mapping library of its cells that are written at all three corners, so that no corner's netlist holds a cell that another corner lacks. The mapping library is written outside build/lib, so that signoff never reads a cell twice. The step fails when Yosys or ABC stops, when the netlist holds a cell outside the library, a constant driver, an undriven or doubly driven net, or when Yosys warns. Such a failure fails CI, because an absent cell may shrink the set of cells but never removes a flavour from the flow.

OpenSTA then reads the written per-cell Liberty files of the flavour and corner (not the mapping library), the netlist and the constraints, and writes the delay file with `write_sdf -divider / -no_timestamp -digits 4`. Two edits follow, and both are listed in the log.

1. OpenSTA writes an unconditional non_unate IOPATH (XOR2xp5's A to Y) from whichever input edge it lists last. Each such entry is raised to the larger of its two input-edge delays of the writing session, and every raised entry goes to build/reports/raised.csv and the manifest.
2. OpenSTA writes a cell's COND entries ahead of its unconditional IOPATH, and its own reader then lets that later entry override every conditional arc of the same pins. The unconditional entry is moved ahead of its COND entries, so that each COND entry sets its own arcs.

The checks of each delay file are the following. Any problem fails the step.

| check | fails when |
|---|---|
| range | a slew or load that OpenSTA looks up lies outside the table's index at either end (report_dcalc), or report_check_types -max_slew -max_capacitance finds a violation |
| header | SDFVERSION is missing, DESIGN is not adder4, DIVIDER is not `/`, TIMESCALE differs from the Liberty time_unit or the models' `timescale unit, VOLTAGE, PROCESS or TEMPERATURE differ from the corner, a CELL instance is not in the netlist or an instance of the netlist has no CELL (reference document on SDF, sections 3.1 and 3.5) |
| netlist checksum | the sha256 beside the file differs from the netlist's |
| back-annotation | Icarus prints an SDF message outside the expected patterns, or a transition that the delay file's values do not give within 0.5 ps or 1% |
| read-back | a fresh OpenSTA session warns when it reads the file, leaves a cell arc without an annotation, or annotates an arc with a delay that differs from the file's value converted by its TIMESCALE, or from the writing session's delay for that arc and edge (the larger input edge for an unconditional non_unate entry), by more than the file's rounding |

### Back-annotation in Icarus

Every written cell also has a Verilog model, build/verilog/CELL.v, with `timescale 1ps/1fs, its function as gate primitives and one parallel path (A => Y) for each input. Its rise and fall delays are the values of the unconditional tables at the middle point of their indices, from the tt tables where the cell is written at tt, so that they lie within the tables' range. The precision is 1 fs because Icarus rounds every annotated delay to the precision. signoff/asap7.toml names the models in [library] verilog, so signoff's logic check runs them against the transistors and its liberty check holds their delays to the tables.

For each flavour and corner the netlist, the models of its cells and a testbench made from flow/testbench.v.tmpl are compiled with `iverilog -T max -gspecify -ginterconnect` and annotated with `$sdf_annotate` from the delivered delay file. The testbench toggles one input at a time, 36 vectors in all, which switch every instance both ways, and prints the time of every output transition from its input edge in fs. vvp runs with -sdf-verbose, and every SDF message it prints must match one of the expected patterns of ugrafit/flow/icarus.py, each with its reason. The check evaluates the same vectors over the netlist with the delay file's values and fails unless every printed transition agrees with an expected one within 0.5 ps or 1%, whichever is larger.

Icarus 13 parses every COND IOPATH, warns "COND not supported" and applies none of them. It annotates the unconditional IOPATH whether that entry stands before or after the COND entries, and without an unconditional entry the model keeps its own specify delays. On one XOR2xp5_ASAP7_75t_R with made-up values (tests/cases/icarus), A to Y took the unconditional 20 and 30 ps where the COND entries held 40 to 70 ps. The check therefore sums the unconditional values along each path. Icarus also ignores TIMESCALE and applies every number in the models' unit, so the header check holds TIMESCALE to the models' `timescale unit as well as to the Liberty time_unit.

### Timed paths

The path check (ugrafit/flow/paths.py) times whole paths of each netlist in ngspice, at transistor level: every instance is its cell's .sp subcircuit rewritten for the OSDI model, every primary input is held at its level except the one that toggles, with the library's input edge at the constraints' 20 ps, and every output carries the constraints' 2 fF (deck template ugrafit/spice/decks/path.sp). It compares 5 paths at each flavour and corner, and for each path up to 4 input vectors that toggle its output through exactly its arcs and edges with every side input steady, preferring those that put the most stages in the side state of their unconditional table.

The paths are chosen so that every cell kind of the netlist lies on at least one of them. The longest sensitised path comes first, then the longest that adds a kind not yet covered (passing over one that would leave fewer kinds coverable in the paths that remain), then the longest to each output not yet reached, then the next longest. A path taken only for its kinds whose side input moves in ngspice past the steadiness band is dropped and the choice is made again, at most twice. The report names every kind left out and why. A kind on no compared path fails the check, unless the row ugrafit:unmet:path-coverage on signoff/pending lists it at that flavour and corner. NAND2xp33 is listed there at all nine, because its one instance feeds OAI21xp5 B, whose side input A1 follows both inputs of the NAND2xp33, so no vector keeps every side input steady. The check also fails unless OpenSTA's report holds exactly the netlist's paths.

OpenSTA times each vector under case analysis of its steady inputs, with `sta_cond_default_arcs_enabled` at 0, and the check reads report_edges of every stage to require that the stage was timed through the one `when` group of its side state. That delay, from the input's 50% to the output's 50%, must lie within 10% of ngspice on every path. OpenSTA 3.1.0 with the variable at 0 also disables OAI21xp5's A1 and A2 arcs, which have no `when` group because they have one side state, and then finds no path through them. The vectors whose path passes there are timed with the variable at 1, under the same check of the arcs, and the report marks them. Beside each vector the report gives the unconditional delay, timed without case analysis.

The unconditional delay of every compared vector must be at least ngspice's, because a path timed without case analysis takes the worst state at every stage. The check compares the unrounded delays. A vector whose unconditional delay lies below ngspice fails the check, unless the row ugrafit:unmet:unconditional-pessimism on signoff/pending lists its path at its flavour and corner with a least pessimism that the vector does not go below, which makes it a listed miss that the log and the report print. The reason of each of the two rows begins with its listing, whose entries are separated by semicolons. An entry is a path or a kind, the word "at" and its flavours and corners separated by commas, each with its figure in the pessimism row (as `cin to allset at R ff -0.37%, L ff -1.44%; b[0] to cout at R ss -0.27%`). A colon and the explanation follow. A row that does not read in this form stops the check before any run, and tests/test_paths.py fails when a miss or an uncovered kind of the build is not listed.

Beside the selected paths, the check times the fixed cases of designs/adder4_cases.toml at every flavour and corner. They are short paths through a net whose driving stage is most of the path delay, where a pin capacitance that is not the load of its pin shows most: b[2] and a[2] falling to sum[3] through _40_ (MAJIxp5) and _42_ (XOR2xp5), b[1] and a[1] falling to sum[3] through _39_, _40_ and _42_, and a[1] falling to sum[1] through NOR2xp33 B and XOR2xp5 A. Each case names its path by its instances and pins and gives its vector, in which x marks the toggled input. A case that is not a sensitised path of the netlist fails the check, and a case file that does not read stops it before any run. The cases are held to the same 10% and their unconditional delay to the same rule.

The check also times two chains of the written cells, each a whole path from an input to an output: INVx1, NOR2xp33 A with B at 0, INVx8 and INVx1, and INVx1, NAND3xp33 C with A and B at 1, INVx8 and INVx1 (designs/inv8_chains.v), both input edges of each at every flavour and corner (designs/inv8_chains_cases.toml). In each, a weak gate drives INVx8 A, the largest input pin of the library (3.54 to 5.36 fF), where a pin capacitance that does not load a weak driver as the pin does shows most. The netlist is written with the R cells, and the check writes it with each flavour's cells. The held pins are inputs that the case's vector holds, which OpenSTA sets by case analysis and ngspice holds with a source. The chains select no paths of their own, and their cases are held to the same 10% and their unconditional delay to the same rule.

The figures below come from the path check of `make characterize design JOBS=6` with the code of 9c6672a (build/reports/paths.md, whose histogram is build/reports/paths.png). Each flavour and corner compared 14 vectors on 5 selected paths and the 5 fixed cases of adder4, 171 vectors in all, and the 4 cases of the chains, 36 in all, from 153 whole-netlist transients.

| flavour | corner | worst error, selected paths (%) | worst error, fixed cases (%) | worst error, chains (%) | least pessimism, adder4 (%) | adder4 vectors below ngspice | least pessimism, chains (%) | chain vectors below ngspice |
|---|---|---|---|---|---|---|---|---|
| R | tt | -2.80 | +6.86 | -5.48 | -1.65 | 6 of 19 | -5.48 | 4 of 4 |
| R | ss | -2.44 | +6.68 | -5.38 | -1.90 | 7 of 19 | -5.38 | 4 of 4 |
| R | ff | -3.31 | +6.69 | -5.00 | -2.35 | 7 of 19 | -5.00 | 4 of 4 |
| L | tt | -4.05 | +6.02 | -5.08 | -2.85 | 9 of 19 | -5.08 | 4 of 4 |
| L | ss | -3.15 | +6.26 | -4.74 | -2.69 | 8 of 19 | -4.74 | 4 of 4 |
| L | ff | -4.82 | +6.37 | -4.56 | -3.49 | 9 of 19 | -4.56 | 4 of 4 |
| SL | tt | -4.10 | +5.51 | -2.12 | -3.47 | 10 of 19 | -2.12 | 3 of 4 |
| SL | ss | -3.16 | +6.68 | -2.85 | -2.70 | 7 of 19 | -2.85 | 4 of 4 |
| SL | ff | -4.46 | +5.72 | +2.37 | -3.99 | 9 of 19 | -1.53 | 2 of 4 |

The selected paths lie within -4.82 to +0.72% of ngspice, the fixed cases within +2.46 to +6.86% and the chains within -5.48 to +2.37%. OpenSTA times the carry chain (b[0] to cout and to sum[3]) up to 4.8% faster than ngspice, because on the carry nets a MAJIxp5 drives MAJIxp5 C and XOR2xp5 B, whose switching loads that gate more than it loads the INVx1 and NOR2xp33 on which their capacitance is matched (Input edge, above). The unconditional delay lies below ngspice on 72 of adder4's 171 vectors, all of them on selected paths, down to -3.99% (SL ff, b[0] to cout), and on 33 of the chains' 36, down to -5.48% (R tt, the NOR2xp33 chain with its input rising). Each arc of a chain has one side state, so its unconditional delay is its conditional one. These misses stand on signoff/pending as ugrafit:unmet:unconditional-pessimism with their figures. The fixed cases' unconditional delay lies 7.4% or more above ngspice.

On a[1] falling to sum[3] at R tt, with b[3], b[2], b[0] and cin at 1 and the other steady inputs at 0, the unconditional delay lies 2.4% above ngspice and the conditional one 0.3% below (101.39 ps conditional, 104.07 ps unconditional, 101.66 ps in ngspice). The unconditional delay takes every stage's slowest side state, so on a sum-bit path whose XOR2xp5 stages are in their faster state it lies far above ngspice, both in a timing without case analysis and in Icarus. On the fixed case a[1] falling to sum[1] it lies 9.9 to 11.7% above ngspice at the nine flavours and corners.

The manifest (reference document on three-corner delay files, section 5.3) records the command line and seed, the commit, the deck hash (the deck templates and the rewritten subcircuits of every written cell), the corner table as it was read, the versions of ngspice, OpenSTA, Yosys and Icarus, the size and sha256 of every file that the characterisation and the flow wrote, every delay file with its flavour, corner, netlist, netlist checksum and Liberty files, and every raised entry. `make test` reads it back with `python3 -m ugrafit.flow.manifest check build/manifest.json`, which fails on a missing or changed file.

### Flow results

The three netlists are the same 30 cells: AOI22xp33 2, INVx1 5, MAJIxp5 4, NAND2xp33 1, NAND3xp33 1, NOR2xp33 6, OAI21xp5 2 and XOR2xp5 9. INVx8 and the buffers are written in every flavour, so ABC takes none of them. The figures below come from `make characterize design JOBS=8` at a2cfdf0 (build/reports/design.md). Every check passed on all nine delay files, 1404 IOPATH entries in all.

| flavour | corner | IOPATH entries checked | raised | worst setup path (ps) | Icarus vectors | Icarus transitions compared | worst Icarus difference (ps) |
|---|---|---|---|---|---|---|---|
| R | tt | 156 | 8 | 118.17 to sum[3] | 36 | 81 | 0.0011 |
| R | ss | 156 | 8 | 178.67 to sum[3] | 36 | 81 | 0.0014 |
| R | ff | 156 | 8 | 83.89 to sum[3] | 36 | 81 | 0.0011 |
| L | tt | 156 | 8 | 91.15 to sum[3] | 36 | 81 | 0.0014 |
| L | ss | 156 | 8 | 132.00 to sum[3] | 36 | 81 | 0.0015 |
| L | ff | 156 | 8 | 68.28 to sum[3] | 36 | 81 | 0.0013 |
| SL | tt | 156 | 8 | 75.88 to sum[3] | 36 | 79 | 0.0011 |
| SL | ss | 156 | 8 | 106.21 to sum[3] | 36 | 79 | 0.0009 |
| SL | ff | 156 | 8 | 59.31 to sum[3] | 36 | 81 | 0.0014 |

Each raised entry is an unconditional XOR2xp5 IOPATH whose rise value OpenSTA had written from the faster input edge. The worst setup paths are 4 to 8% shorter than those of .ci/run at a206b52 (R tt 123.82 ps there), whose pin capacitance was the charge between the slew thresholds.

## Planted faults

Each fault that the statement of work names is a `[[fault]]` entry in signoff/asap7.toml, and signoff plants it in a copy of the project.

| fault | patch | caught by |
|---|---|---|
| the ss and ff model files swapped in the corner table | tests/faults/swap_ss_ff.patch, then NAND3xp33_ASAP7_75t_R is rebuilt at ss and ff | signoff's arcs check, whose runs load the SS models at ss |
| the delay file's TIMESCALE off by 1000 | tests/faults/sdf_timescale.py rewrites (TIMESCALE 1ps) as (TIMESCALE 1ns) in build/design/R/tt/adder4.sdf, leaving every number as it is | `python3 -m ugrafit readback --flavour R --corner tt`, on values ("value mismatch"), because OpenSTA applies TIMESCALE |

## Commands

| command | what it does |
|---|---|
| `python3 -m ugrafit characterize --cells CELL ... --corners tt ss ff` | the compact method |
| `python3 -m ugrafit characterize --direct --cells CELL ...` | full-grid direct mode into build/direct, every table entry a run |
| `python3 -m ugrafit characterize --direct --indices FOLDER --cells CELL ...` | direct mode on the indices of the compact build in FOLDER |
| `make constraints` | DFFHQNx1 and DFFHQNx2 in three flavours at three corners with their setup, hold and pulse width, into build/constraints |
| `python3 -m ugrafit design` | the design flow on the written library, with the manifest |
| `python3 -m ugrafit readback --flavour R --corner tt` | the read-back check of one delay file alone |
| `python3 -m ugrafit.flow.manifest check build/manifest.json` | reads the manifest back against the files |
| `python3 -m ugrafit study collect` and `study evaluate` | the form study |
| `python3 -m ugrafit study share` | the shared-fit study, on the data of `study collect` |
| `python3 -m ugrafit study waveform [--edge FILE]` | the input edge study on the build's path check, writing the median gate edge to FILE |
| `make deck-difference` | runs signoff's arcs check on the direct library and writes reports/deck_difference.md |
| `make report` | draws the histograms from build/reports/heldout.csv and signoff's reference tables (needs matplotlib) |
| `make bench` | the compact method, direct mode on the kit grid and direct mode on the compact indices, on INVx8, NAND3xp33, AOI22xp33 and XOR2xp5 (R) at three corners in one run, into reports/bench.md |

`-j N` sets the number of worker processes (default: the number of cores), each with its own libngspice, run folder and one thread. `--seed N` changes the held-out draw.

# Run-count benchmark

Made by `python3 -m ugrafit.bench -j 2` at commit 4a6e04c, on INVx8_ASAP7_75t_R, NAND3xp33_ASAP7_75t_R, AOI22xp33_ASAP7_75t_R, XOR2xp5_ASAP7_75t_R at tt, ss, ff with 2 workers. The three runs were made one after another in the same bench run on the same machine. The one-minute load average was 2.9 on 8 cores when the bench started.

A point is one slew and load of one arc and side state. Every point takes one transient, whose window and time step are guessed from the points of the same pair that ran before it. A point whose output has not settled in the window, or whose time step is too coarse at a crossing, is run again, and every such rerun is counted among the transients. The compact method fits a model to each pair. A pair at ss or ff, or of a later side state of its arc, is first mapped from the model of the same pair at tt or of the arc's first side state, and is fitted on its own only where that map misses. The mapped pairs are those whose map held. Held-out points are then run to check the tables. Direct mode runs every point of the tables that it writes, either on the kit grid, with the load index reaching down to 0.2 fF and the slew index down to 1 ps, or on the indices that the compact method chose (`--indices`), where an arc with more than one side state can have longer indices of its own, which its unconditional and its conditional (`when`) tables share.

The wall time is that of the whole `ugrafit characterize` step, kit reading and Liberty writing included. Every method runs each arc and side-state pair as one job, so no more workers are busy than there are pairs to run. The errors are taken at the compact method's held-out points against its direct runs there (direct_ps of its heldout.csv), in units of B, the larger of 5% and 2 ps.

| method | arc and side-state pairs | mapped pairs | fit points per pair | points (fit, held-out) | transients (fit, held-out) | transients per point | wall time (s) | worst model error (B) | worst table error (B) |
|---|---|---|---|---|---|---|---|---|---|
| compact | 60 | 48 | 11.4 mean, 8 to 25 | 684, 360 | 691, 360 | 1.007 | 292.2 | 0.287 | 0.271 |
| direct on the kit grid | 60 | 0 | 64 | 3840, 0 | 3843, 0 | 1.001 | 633.0 | no model | 0.542 |
| direct on the compact indices | 60 | 0 | 184.7 mean, 143 to 306 | 11081, 0 | 11083, 0 | 1.000 | 1926.0 | no model | 0.187 |

## Ratios

Each ratio is a direct run's figure divided by the compact method's. The compact method's held-out runs are part of its cost, so points and transients are divided both by its fit figure alone and by its fit and held-out figures together.

| ratio | direct on the kit grid | direct on the compact indices |
|---|---|---|
| points over the compact fit points | 5.61 | 16.20 |
| points over the compact fit and held-out points | 3.68 | 10.61 |
| transients over the compact fit transients | 5.56 | 16.04 |
| transients over the compact fit and held-out transients | 3.66 | 10.55 |
| wall time over the compact wall time | 2.17 | 6.59 |

## Table sizes

Sizes are slews by loads. Every table of an arc, unconditional and conditional (`when`), has the same indices. Where the arcs of a cell differ, each size follows the arcs whose tables have it.

| cell | corner | compact | direct on the kit grid | direct on the compact indices |
|---|---|---|---|---|
| AOI22xp33_ASAP7_75t_R | ff | 13 by 11 | 8 by 8 | 13 by 11 |
| AOI22xp33_ASAP7_75t_R | ss | 18 by 10 | 8 by 8 | 18 by 10 |
| AOI22xp33_ASAP7_75t_R | tt | 16 by 11 | 8 by 8 | 16 by 11 |
| INVx8_ASAP7_75t_R | ff | 12 by 15 | 8 by 8 | 12 by 15 |
| INVx8_ASAP7_75t_R | ss | 13 by 15 | 8 by 8 | 13 by 15 |
| INVx8_ASAP7_75t_R | tt | 18 by 15 | 8 by 8 | 18 by 15 |
| NAND3xp33_ASAP7_75t_R | ff | 12 by 12 | 8 by 8 | 12 by 12 |
| NAND3xp33_ASAP7_75t_R | ss | 15 by 10 | 8 by 8 | 15 by 10 |
| NAND3xp33_ASAP7_75t_R | tt | 14 by 11 | 8 by 8 | 14 by 11 |
| XOR2xp5_ASAP7_75t_R | ff | A 15 by 15; B 15 by 16 | 8 by 8 | A 15 by 15; B 15 by 16 |
| XOR2xp5_ASAP7_75t_R | ss | A 15 by 18; B 15 by 17 | 8 by 8 | A 15 by 18; B 15 by 17 |
| XOR2xp5_ASAP7_75t_R | tt | A 16 by 16; B 18 by 17 | 8 by 8 | A 16 by 16; B 18 by 17 |

## Errors by group

The unconditional group holds the worst rows of multi-state arcs and every row of single-state arcs. The conditional group holds the rows of one side state of a multi-state arc, judged against the `when` group of that state.

| method | group | values | worst model error (B) | worst table error (B) | where the table error is worst |
|---|---|---|---|---|---|
| compact | unconditional | 720 | 0.287 | 0.265 | INVx8_ASAP7_75t_R A->Y - rise_transition at 29.7267 ps, 38.2115 fF |
| direct on the kit grid | unconditional | 720 | no model | 0.542 | XOR2xp5_ASAP7_75t_R B->Y worst cell_fall at 19.2919 ps, 4.7959 fF |
| direct on the compact indices | unconditional | 720 | no model | 0.186 | NAND3xp33_ASAP7_75t_R A->Y B1C1 cell_rise at 220 ps, 1.08 fF |
| compact | conditional | 1152 | 0.287 | 0.271 | AOI22xp33_ASAP7_75t_R A2->Y A11B10B20 cell_rise at 314.786 ps, 8.0208 fF |
| direct on the kit grid | conditional | 1152 | no model | 0.422 | XOR2xp5_ASAP7_75t_R B->Y A1 cell_fall at 109.243 ps, 4.3345 fF |
| direct on the compact indices | conditional | 1152 | no model | 0.187 | AOI22xp33_ASAP7_75t_R A2->Y A11B11B20 cell_fall at 300 ps, 17.28 fF |

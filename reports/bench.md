# Run-count benchmark

Made by `python3 -m ugrafit.bench -j 2` at commit 76fe312, on NAND3xp33_ASAP7_75t_R, INVx8_ASAP7_75t_R at tt with 2 workers, both methods in the same run on the same machine. The one-minute load average was 1.4 on 8 cores when the run started.

A point is one slew and load of one arc and side state, and each point takes a scout transient and one or more measured transients. The wall time is that of the whole `ugrafit characterize` step, kit reading and Liberty writing included. The errors are taken at the compact method's held-out points against its direct runs there (direct_ps of its heldout.csv), in units of B, the larger of 5% and 2 ps.

| method | arc and side-state pairs | fit points per pair | held-out points per pair | transients (fit, held-out) | wall time (s) | worst model error (B) | worst table error (B) |
|---|---|---|---|---|---|---|---|
| compact | 4 | 16 | 6 | 139, 52 | 25.2 | 0.333 | 0.416 |
| direct (full grid) | 4 | 50.8 mean, 49 to 56 | 0 | 442, 0 | 42.5 | no model | 0.459 |

Direct mode takes 2.31 times the points of the compact method (203 against 88), 2.31 times its transients (442 against 191) and 1.69 times its wall time. The compact method's counts include its held-out runs.

Direct mode keeps the kit grid, with the load index reaching down to 0.36 fF, while the compact method inserts midpoints where bilinear interpolation misses its model by more than 0.2 B. The table sizes (slews by loads) are below. A direct library on the compact method's indices would take 559 points, 6.35 times the compact method's.

| cell | corner | compact tables | direct tables |
|---|---|---|---|
| INVx8_ASAP7_75t_R | tt | 11 by 14 | 7 by 8 |
| NAND3xp33_ASAP7_75t_R | tt | 15 by 9 | 7 by 7 |

## Errors by group

The unconditional group holds the worst rows of multi-state arcs and every row of single-state arcs. The conditional group holds the rows of one side state of a multi-state arc, judged against the `when` group of that state.

| method | group | values | worst model error (B) | worst table error (B) | where the table error is worst |
|---|---|---|---|---|---|
| compact | unconditional | 96 | 0.333 | 0.416 | NAND3xp33_ASAP7_75t_R B->Y A1C1 cell_rise at 272.697 ps, 7.9726 fF |
| direct (full grid) | unconditional | 96 | no model | 0.459 | NAND3xp33_ASAP7_75t_R C->Y A1B1 cell_rise at 113.136 ps, 2.1939 fF |
| both | conditional | 0 | | | no arc of these cells has more than one side state |

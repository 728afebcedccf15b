# Form study

Made by `python3 -m ugrafit study collect` and `python3 -m ugrafit study evaluate` at commit 15e7a0c with uncommitted changes, on INVx8_ASAP7_75t_R, NAND3xp33_ASAP7_75t_R at tt, ss, ff.

Every grid point of each cell's index (the kit grid with its load index reaching down to 0.36 fF) and every cell centre was simulated directly for every arc and side state. Each candidate fits its design points, runs its interior checks, and is then compared with every direct run that it did not use. The error is in units of the bound B, the larger of 5% and 2 ps, over delay and slew, rise and fall. A candidate is accepted at a worst error of 0.6 B or less.

| candidate | runs per arc and side state (most) | runs (mean) | worst error (B) | where | failed fits |
|---|---|---|---|---|---|
| delay trial, slew trial, 3x3 | 9 | 9.0 | no fit | INVx8_ASAP7_75t_R/tt/A/- | 11 |
| delay trial, slew trial + residual, 3x3 | 9 | 9.0 | no fit | INVx8_ASAP7_75t_R/tt/A/- | 11 |
| delay trial, slew power, 3x3 | 9 | 9.0 | no fit | NAND3xp33_ASAP7_75t_R/ss/A/B1C1 | 3 |
| delay trial, slew power + residual, 3x3 | 9 | 9.0 | no fit | NAND3xp33_ASAP7_75t_R/ss/A/B1C1 | 3 |
| delay log, slew power, 3x3 | 9 | 9.0 | no fit | NAND3xp33_ASAP7_75t_R/ss/B/A1C1 | 2 |
| delay log, slew power + residual, 3x3 | 9 | 9.0 | no fit | NAND3xp33_ASAP7_75t_R/ss/B/A1C1 | 2 |
| delay trial, slew trial, 3x3 + 2 checks | 11 | 11.0 | no fit | INVx8_ASAP7_75t_R/tt/A/- | 11 |
| delay trial, slew trial + residual, 3x3 + 2 checks | 13 | 13.0 | no fit | INVx8_ASAP7_75t_R/tt/A/- | 12 |
| delay trial, slew power, 3x3 + 2 checks | 11 | 11.0 | no fit | NAND3xp33_ASAP7_75t_R/ss/A/B1C1 | 3 |
| delay trial, slew power + residual, 3x3 + 2 checks | 11 | 11.0 | no fit | NAND3xp33_ASAP7_75t_R/ss/A/B1C1 | 3 |
| delay log, slew power, 3x3 + 2 checks | 11 | 11.0 | no fit | NAND3xp33_ASAP7_75t_R/ss/B/A1C1 | 2 |
| delay log, slew power + residual, 3x3 + 2 checks | 11 | 11.0 | no fit | NAND3xp33_ASAP7_75t_R/ss/B/A1C1 | 2 |
| delay trial, slew trial, 4x3 | 12 | 12.0 | no fit | INVx8_ASAP7_75t_R/ss/A/- | 9 |
| delay trial, slew trial + residual, 4x3 | 12 | 12.0 | no fit | INVx8_ASAP7_75t_R/ss/A/- | 9 |
| delay trial, slew power, 4x3 | 12 | 12.0 | 1.355 | NAND3xp33_ASAP7_75t_R/ss/A/B1C1 | 0 |
| delay trial, slew power + residual, 4x3 | 12 | 12.0 | 1.361 | NAND3xp33_ASAP7_75t_R/ss/A/B1C1 | 0 |
| delay log, slew power, 4x3 | 12 | 12.0 | 1.405 | NAND3xp33_ASAP7_75t_R/ss/A/B1C1 | 0 |
| delay log, slew power + residual, 4x3 | 12 | 12.0 | 1.411 | NAND3xp33_ASAP7_75t_R/ss/A/B1C1 | 0 |
| delay trial, slew trial, 3x4 | 12 | 12.0 | no fit | INVx8_ASAP7_75t_R/ss/A/- | 9 |
| delay trial, slew trial + residual, 3x4 | 12 | 12.0 | no fit | INVx8_ASAP7_75t_R/ss/A/- | 9 |
| delay trial, slew power, 3x4 | 12 | 12.0 | no fit | NAND3xp33_ASAP7_75t_R/ss/C/A1B1 | 1 |
| delay trial, slew power + residual, 3x4 | 12 | 12.0 | no fit | NAND3xp33_ASAP7_75t_R/ss/C/A1B1 | 1 |
| delay log, slew power, 3x4 | 12 | 12.0 | no fit | NAND3xp33_ASAP7_75t_R/ss/C/A1B1 | 1 |
| delay log, slew power + residual, 3x4 | 12 | 12.0 | no fit | NAND3xp33_ASAP7_75t_R/ss/C/A1B1 | 1 |
| delay trial, slew trial, 4x3 + 1 check | 14 | 14.0 | no fit | INVx8_ASAP7_75t_R/ss/A/- | 10 |
| delay trial, slew trial + residual, 4x3 + 1 check | 14 | 14.0 | no fit | INVx8_ASAP7_75t_R/ss/A/- | 10 |
| delay trial, slew power, 4x3 + 1 check | 13 | 13.0 | 1.364 | NAND3xp33_ASAP7_75t_R/ss/A/B1C1 | 0 |
| delay trial, slew power + residual, 4x3 + 1 check | 13 | 13.0 | 1.368 | NAND3xp33_ASAP7_75t_R/ss/A/B1C1 | 0 |
| delay log, slew power, 4x3 + 1 check | 13 | 13.0 | 1.415 | NAND3xp33_ASAP7_75t_R/ss/A/B1C1 | 0 |
| delay log, slew power + residual, 4x3 + 1 check | 14 | 13.1 | 1.419 | NAND3xp33_ASAP7_75t_R/ss/A/B1C1 | 0 |
| delay trial, slew trial, 3x4 + 1 check | 13 | 13.0 | no fit | INVx8_ASAP7_75t_R/tt/A/- | 11 |
| delay trial, slew trial + residual, 3x4 + 1 check | 14 | 14.0 | no fit | INVx8_ASAP7_75t_R/tt/A/- | 11 |
| delay trial, slew power, 3x4 + 1 check | 15 | 13.2 | no fit | NAND3xp33_ASAP7_75t_R/ss/C/A1B1 | 1 |
| delay trial, slew power + residual, 3x4 + 1 check | 14 | 13.1 | no fit | NAND3xp33_ASAP7_75t_R/ss/C/A1B1 | 1 |
| delay log, slew power, 3x4 + 1 check | 13 | 13.0 | no fit | NAND3xp33_ASAP7_75t_R/ss/C/A1B1 | 1 |
| delay log, slew power + residual, 3x4 + 1 check | 13 | 13.0 | no fit | NAND3xp33_ASAP7_75t_R/ss/C/A1B1 | 1 |
| delay trial, slew trial, 4x4 | 16 | 16.0 | no fit | INVx8_ASAP7_75t_R/ss/A/- | 7 |
| delay trial, slew trial + residual, 4x4 | 16 | 16.0 | no fit | INVx8_ASAP7_75t_R/ss/A/- | 7 |
| delay trial, slew power, 4x4 | 16 | 16.0 | 0.682 | INVx8_ASAP7_75t_R/tt/A/- | 0 |
| delay trial, slew power + residual, 4x4 | 16 | 16.0 | 0.661 | INVx8_ASAP7_75t_R/ss/A/- | 0 |
| delay log, slew power, 4x4 | 16 | 16.0 | 0.583 | INVx8_ASAP7_75t_R/ff/A/- | 0 |
| delay log, slew power + residual, 4x4 | 16 | 16.0 | 0.561 | INVx8_ASAP7_75t_R/ff/A/- | 0 |

The chosen candidate is **delay log, slew power + residual, 4x4**, the one with the fewest runs whose worst error is within 0.6 B (0.561 B, at most 16 runs).

No candidate of at most 12 runs reached 0.6 B. The best of them, delay trial, slew power, 4x3, reached 1.355 B at NAND3xp33_ASAP7_75t_R/ss/A/B1C1, so the cap on fit runs per arc and side state is 16 for the chosen design.

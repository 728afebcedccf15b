# Form study

Made by `python3 -m ugrafit study collect` and `python3 -m ugrafit study evaluate` at commit b72cffc with uncommitted changes, on INVx8_ASAP7_75t_R, NAND3xp33_ASAP7_75t_R at tt, ss, ff.

Every grid point of each cell's index (the kit grid with its load index reaching down to 0.36 fF) and every cell centre was simulated directly for every arc and side state. Each candidate fits its design points, runs its interior checks, and is then compared with every direct run that it did not use. The error is in units of the bound B, the larger of 5% and 2 ps, over delay and slew, rise and fall. A candidate is accepted at a worst error of 0.6 B or less.

| candidate | runs per arc and side state (most) | runs (mean) | worst error (B) | where | failed fits |
|---|---|---|---|---|---|
| delay trial, slew trial, 3x3 | 9 | 9.0 | 2.939 | INVx8_ASAP7_75t_R/tt/A/- | 0 |
| delay trial, slew trial + residual, 3x3 | 9 | 9.0 | 4.075 | INVx8_ASAP7_75t_R/tt/A/- | 0 |
| delay trial, slew power, 3x3 | 9 | 9.0 | 1.670 | NAND3xp33_ASAP7_75t_R/ss/B/A1C1 | 0 |
| delay trial, slew power + residual, 3x3 | 9 | 9.0 | 1.660 | NAND3xp33_ASAP7_75t_R/ss/B/A1C1 | 0 |
| delay log, slew power, 3x3 | 9 | 9.0 | 1.685 | NAND3xp33_ASAP7_75t_R/ss/B/A1C1 | 0 |
| delay log, slew power + residual, 3x3 | 9 | 9.0 | 1.675 | NAND3xp33_ASAP7_75t_R/ss/B/A1C1 | 0 |
| delay trial, slew trial, 3x3 + 2 checks | 13 | 12.2 | 2.741 | INVx8_ASAP7_75t_R/tt/A/- | 3 |
| delay trial, slew trial + residual, 3x3 + 2 checks | 13 | 11.8 | 3.676 | INVx8_ASAP7_75t_R/ss/A/- | 3 |
| delay trial, slew power, 3x3 + 2 checks | 11 | 11.0 | 1.470 | NAND3xp33_ASAP7_75t_R/ss/B/A1C1 | 0 |
| delay trial, slew power + residual, 3x3 + 2 checks | 11 | 11.0 | 1.514 | NAND3xp33_ASAP7_75t_R/ss/B/A1C1 | 0 |
| delay log, slew power, 3x3 + 2 checks | 11 | 11.0 | 1.512 | NAND3xp33_ASAP7_75t_R/ss/B/A1C1 | 0 |
| delay log, slew power + residual, 3x3 + 2 checks | 11 | 11.0 | 1.556 | NAND3xp33_ASAP7_75t_R/ss/B/A1C1 | 0 |
| delay trial, slew trial, 4x3 | 12 | 12.0 | 2.668 | INVx8_ASAP7_75t_R/ss/A/- | 0 |
| delay trial, slew trial + residual, 4x3 | 12 | 12.0 | 3.948 | INVx8_ASAP7_75t_R/ss/A/- | 0 |
| delay trial, slew power, 4x3 | 12 | 12.0 | 1.355 | NAND3xp33_ASAP7_75t_R/ss/A/B1C1 | 0 |
| delay trial, slew power + residual, 4x3 | 12 | 12.0 | 1.361 | NAND3xp33_ASAP7_75t_R/ss/A/B1C1 | 0 |
| delay log, slew power, 4x3 | 12 | 12.0 | 1.405 | NAND3xp33_ASAP7_75t_R/ss/A/B1C1 | 0 |
| delay log, slew power + residual, 4x3 | 12 | 12.0 | 1.411 | NAND3xp33_ASAP7_75t_R/ss/A/B1C1 | 0 |
| delay trial, slew trial, 3x4 | 12 | 12.0 | 1.679 | NAND3xp33_ASAP7_75t_R/ss/A/B1C1 | 0 |
| delay trial, slew trial + residual, 3x4 | 12 | 12.0 | 1.665 | INVx8_ASAP7_75t_R/ss/A/- | 0 |
| delay trial, slew power, 3x4 | 12 | 12.0 | 1.240 | NAND3xp33_ASAP7_75t_R/ss/C/A1B1 | 0 |
| delay trial, slew power + residual, 3x4 | 12 | 12.0 | 1.320 | NAND3xp33_ASAP7_75t_R/ss/C/A1B1 | 0 |
| delay log, slew power, 3x4 | 12 | 12.0 | 1.431 | NAND3xp33_ASAP7_75t_R/ss/C/A1B1 | 0 |
| delay log, slew power + residual, 3x4 | 12 | 12.0 | 1.505 | NAND3xp33_ASAP7_75t_R/ss/C/A1B1 | 0 |
| delay trial, slew trial, 4x3 + 1 check | 14 | 13.8 | 2.706 | INVx8_ASAP7_75t_R/ss/A/- | 0 |
| delay trial, slew trial + residual, 4x3 + 1 check | 14 | 13.8 | 4.385 | INVx8_ASAP7_75t_R/ss/A/- | 0 |
| delay trial, slew power, 4x3 + 1 check | 13 | 13.0 | 1.364 | NAND3xp33_ASAP7_75t_R/ss/A/B1C1 | 0 |
| delay trial, slew power + residual, 4x3 + 1 check | 13 | 13.0 | 1.368 | NAND3xp33_ASAP7_75t_R/ss/A/B1C1 | 0 |
| delay log, slew power, 4x3 + 1 check | 13 | 13.0 | 1.415 | NAND3xp33_ASAP7_75t_R/ss/A/B1C1 | 0 |
| delay log, slew power + residual, 4x3 + 1 check | 14 | 13.1 | 1.419 | NAND3xp33_ASAP7_75t_R/ss/A/B1C1 | 0 |
| delay trial, slew trial, 3x4 + 1 check | 16 | 14.8 | 1.535 | INVx8_ASAP7_75t_R/ss/A/- | 5 |
| delay trial, slew trial + residual, 3x4 + 1 check | 15 | 14.1 | 1.995 | NAND3xp33_ASAP7_75t_R/ss/A/B1C1 | 0 |
| delay trial, slew power, 3x4 + 1 check | 15 | 13.2 | 1.227 | NAND3xp33_ASAP7_75t_R/ss/C/A1B1 | 0 |
| delay trial, slew power + residual, 3x4 + 1 check | 14 | 13.1 | 1.262 | NAND3xp33_ASAP7_75t_R/ss/C/A1B1 | 0 |
| delay log, slew power, 3x4 + 1 check | 13 | 13.0 | 1.515 | NAND3xp33_ASAP7_75t_R/tt/C/A1B1 | 0 |
| delay log, slew power + residual, 3x4 + 1 check | 13 | 13.0 | 1.522 | NAND3xp33_ASAP7_75t_R/tt/C/A1B1 | 0 |
| delay trial, slew trial, 4x4 | 16 | 16.0 | 1.716 | NAND3xp33_ASAP7_75t_R/ss/A/B1C1 | 0 |
| delay trial, slew trial + residual, 4x4 | 16 | 16.0 | 1.165 | NAND3xp33_ASAP7_75t_R/ss/A/B1C1 | 0 |
| delay trial, slew power, 4x4 | 16 | 16.0 | 0.682 | INVx8_ASAP7_75t_R/tt/A/- | 0 |
| delay trial, slew power + residual, 4x4 | 16 | 16.0 | 0.661 | INVx8_ASAP7_75t_R/ss/A/- | 0 |
| delay log, slew power, 4x4 | 16 | 16.0 | 0.583 | INVx8_ASAP7_75t_R/ff/A/- | 0 |
| delay log, slew power + residual, 4x4 | 16 | 16.0 | 0.561 | INVx8_ASAP7_75t_R/ff/A/- | 0 |

The chosen candidate is **delay log, slew power + residual, 4x4**, the one with the fewest runs whose worst error is within 0.6 B (0.561 B, at most 16 runs).

No candidate of at most 12 runs reached 0.6 B. The best of them, delay trial, slew power, 3x4, reached 1.240 B at NAND3xp33_ASAP7_75t_R/ss/C/A1B1, so the cap on fit runs per arc and side state is 16 for the chosen design.

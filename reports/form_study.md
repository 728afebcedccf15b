# Form study

Made by `python3 -m ugrafit study collect` and `python3 -m ugrafit study evaluate` at commit 14afc0d with uncommitted changes, on BUFx2_ASAP7_75t_L, BUFx3_ASAP7_75t_SL, INVx8_ASAP7_75t_R, MAJIxp5_ASAP7_75t_R, NAND3xp33_ASAP7_75t_R, NOR2xp33_ASAP7_75t_R, XOR2xp5_ASAP7_75t_L at tt, ss, ff.

Every grid point of each cell's index (the kit grid with its load index reaching down to 0.2 fF and its slew index to 1 ps) and every cell centre was simulated directly for every arc and side state. Each candidate fits its design points, runs its interior checks, and is then compared with every direct run that it did not use. The error is in units of the bound B, the larger of 5% and 2 ps, over delay and slew, rise and fall. A candidate is accepted at a worst error of 0.6 B or less.

| candidate | runs per arc and side state (most) | runs (mean) | worst error (B) | where | failed fits |
|---|---|---|---|---|---|
| delay log, slew power + residual, 4x4 | 16 | 16.0 | no fit | XOR2xp5_ASAP7_75t_L/ss/B/A0 | 1 |
| delay trial, slew power + residual, 4x4 | 16 | 16.0 | no fit | XOR2xp5_ASAP7_75t_L/ss/B/A0 | 1 |
| delay ramp, slew power + residual, 4x4 | 16 | 16.0 | no fit | NAND3xp33_ASAP7_75t_R/ss/C/A1B1 | 6 |
| delay log, slew power + residual, 4x4 + 2 checks | 18 | 18.0 | no fit | XOR2xp5_ASAP7_75t_L/ss/B/A0 | 1 |
| delay trial, slew power + residual, 4x4 + 2 checks | 18 | 18.0 | no fit | XOR2xp5_ASAP7_75t_L/ss/B/A0 | 1 |
| delay ramp, slew power + residual, 4x4 + 2 checks | 18 | 18.0 | no fit | NAND3xp33_ASAP7_75t_R/ss/C/A1B1 | 6 |
| delay log, slew power + residual, 5x4 | 20 | 20.0 | 1.053 | XOR2xp5_ASAP7_75t_L/ss/B/A0 | 0 |
| delay trial, slew power + residual, 5x4 | 20 | 20.0 | 1.064 | XOR2xp5_ASAP7_75t_L/ss/B/A0 | 0 |
| delay ramp, slew power + residual, 5x4 | 20 | 20.0 | 1.028 | BUFx2_ASAP7_75t_L/ss/A/- | 0 |
| delay log, slew power + residual, 4x5 | 20 | 20.0 | 2.876 | MAJIxp5_ASAP7_75t_R/ss/C/A0B1 | 0 |
| delay trial, slew power + residual, 4x5 | 20 | 20.0 | 2.469 | MAJIxp5_ASAP7_75t_R/ss/C/A0B1 | 0 |
| delay ramp, slew power + residual, 4x5 | 20 | 20.0 | no fit | NAND3xp33_ASAP7_75t_R/ss/C/A1B1 | 3 |
| delay log, slew power + residual, 5x5 | 25 | 25.0 | 1.053 | BUFx2_ASAP7_75t_L/ss/A/- | 0 |
| delay trial, slew power + residual, 5x5 | 25 | 25.0 | 1.073 | BUFx2_ASAP7_75t_L/ss/A/- | 0 |
| delay ramp, slew power + residual, 5x5 | 25 | 25.0 | 1.044 | BUFx2_ASAP7_75t_L/ss/A/- | 0 |
| delay log, slew power + residual, 4x4, shifted slews | 16 | 16.0 | 1.024 | BUFx2_ASAP7_75t_L/ss/A/- | 0 |
| delay trial, slew power + residual, 4x4, shifted slews | 16 | 16.0 | 1.042 | BUFx2_ASAP7_75t_L/ss/A/- | 0 |
| delay ramp, slew power + residual, 4x4, shifted slews | 16 | 16.0 | 1.020 | BUFx2_ASAP7_75t_L/ss/A/- | 0 |
| delay log, slew power + residual, 5x4, shifted slews | 20 | 20.0 | 0.720 | NOR2xp33_ASAP7_75t_R/ss/B/A0 | 0 |
| delay trial, slew power + residual, 5x4, shifted slews | 20 | 20.0 | 0.611 | INVx8_ASAP7_75t_R/tt/A/- | 0 |
| delay ramp, slew power + residual, 5x4, shifted slews | 20 | 20.0 | 0.737 | NOR2xp33_ASAP7_75t_R/ss/B/A0 | 0 |
| delay log, slew power + residual, 4x5, shifted slews | 20 | 20.0 | 1.043 | BUFx2_ASAP7_75t_L/ss/A/- | 0 |
| delay trial, slew power + residual, 4x5, shifted slews | 20 | 20.0 | 1.062 | BUFx2_ASAP7_75t_L/ss/A/- | 0 |
| delay ramp, slew power + residual, 4x5, shifted slews | 20 | 20.0 | 1.037 | BUFx2_ASAP7_75t_L/ss/A/- | 0 |
| delay log, slew power + residual, 5x5, shifted slews | 25 | 25.0 | 0.587 | MAJIxp5_ASAP7_75t_R/ff/B/A0C1 | 0 |
| delay trial, slew power + residual, 5x5, shifted slews | 25 | 25.0 | 0.587 | MAJIxp5_ASAP7_75t_R/ff/B/A0C1 | 0 |
| delay ramp, slew power + residual, 5x5, shifted slews | 25 | 25.0 | 0.587 | MAJIxp5_ASAP7_75t_R/ff/B/A0C1 | 0 |

The chosen candidate is **delay log, slew power + residual, 5x5, shifted slews**, the one with the fewest runs whose worst error is within 0.6 B (0.587 B, at most 25 runs). Candidates that tie keep the order of the table, whose first delay form is the one the first study chose.

No candidate of fewer runs reached 0.6 B. The best of them, delay trial, slew power + residual, 5x4, shifted slews, reached 0.611 B at INVx8_ASAP7_75t_R/tt/A/-, so the cap on fit runs per arc and side state is 25 for the chosen design.

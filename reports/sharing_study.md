# Shared-fit study

Made by `python3 -m ugrafit study collect` and `python3 -m ugrafit study share` at commit 94f9074, on AOI22xp33_ASAP7_75t_R, INVx8_ASAP7_75t_R, NAND3xp33_ASAP7_75t_R, XOR2xp5_ASAP7_75t_R at tt, ss, ff.

The data are the full-grid direct runs of the form study: every grid point of each cell's index and every cell centre, for every arc and side state. A pair fitted on its own takes the base design (delay log, slew power + residual, 5x5, shifted slews). A mapped pair takes the surface of a prior pair and fits a + kappa * prior(S / tau, C) + r * C + q * S to its own points, with a thin-plate residual through them. Its points are a subset of the base design's levels, and its interior checks are base design points between them. A check that misses by more than half the bound sends the pair on to the rest of the base design and its own fit, and the runs already made are kept. With states, every side state of an arc after its first maps the first state at the same corner. With corners, every pair at ss and ff maps the same pair at tt.

Each candidate is judged against every direct run that it did not use, in units of the bound B (the larger of 5% and 2 ps), over delay and slew, rise and fall. A candidate is accepted at a worst error of 0.6 B or less, and the accepted one with the fewest fit points per pair is chosen.

| candidate | fit points per pair (mean) | most | mapped pairs | worst error (B) | where |
|---|---|---|---|---|---|
| own design for every pair | 25.0 | 25 | 0 of 60 | 0.474 | NAND3xp33_ASAP7_75t_R/tt/A/B1C1 |
| corners, 3x3 + 0 checks | 14.3 | 25 | 40 of 60 | 0.661 | AOI22xp33_ASAP7_75t_R/ss/B2/A10A21B11 |
| corners, 3x3 + 1 check | 15.8 | 25 | 37 of 60 | 0.566 | NAND3xp33_ASAP7_75t_R/ff/A/B1C1 |
| corners, 3x3 + 2 checks | 16.4 | 25 | 37 of 60 | 0.564 | NAND3xp33_ASAP7_75t_R/ff/A/B1C1 |
| corners, 2x3 + 0 checks | 12.3 | 25 | 40 of 60 | 0.793 | NAND3xp33_ASAP7_75t_R/ss/A/B1C1 |
| corners, 2x3 + 1 check | 13.3 | 25 | 39 of 60 | 0.705 | AOI22xp33_ASAP7_75t_R/ss/B2/A10A21B11 |
| corners, 3x2 + 0 checks | 12.3 | 25 | 40 of 60 | 1.160 | INVx8_ASAP7_75t_R/ff/A/- |
| corners, 3x2 + 1 check | 14.2 | 25 | 36 of 60 | 1.311 | XOR2xp5_ASAP7_75t_R/ff/A/B0 |
| states, 3x3 + 0 checks | 18.3 | 25 | 25 of 60 | 3.712 | XOR2xp5_ASAP7_75t_R/ss/A/B1 |
| states, 3x3 + 1 check | 19.0 | 25 | 24 of 60 | 0.474 | NAND3xp33_ASAP7_75t_R/tt/A/B1C1 |
| states, 3x3 + 2 checks | 19.4 | 25 | 24 of 60 | 0.474 | NAND3xp33_ASAP7_75t_R/tt/A/B1C1 |
| states, 2x3 + 0 checks | 17.4 | 25 | 24 of 60 | 0.554 | AOI22xp33_ASAP7_75t_R/ss/B2/A10A21B11 |
| states, 2x3 + 1 check | 17.8 | 25 | 24 of 60 | 0.525 | AOI22xp33_ASAP7_75t_R/ss/B2/A10A21B11 |
| states, 3x2 + 0 checks | 17.4 | 25 | 24 of 60 | 1.169 | AOI22xp33_ASAP7_75t_R/ff/B2/A10A21B11 |
| states, 3x2 + 1 check | 17.8 | 25 | 24 of 60 | 1.350 | AOI22xp33_ASAP7_75t_R/ff/B2/A10A21B11 |
| states and corners, 3x3 + 0 checks | 12.2 | 25 | 48 of 60 | 0.612 | AOI22xp33_ASAP7_75t_R/ss/B1/A11A20B21 |
| states and corners, 3x3 + 1 check | 13.8 | 25 | 45 of 60 | 0.566 | NAND3xp33_ASAP7_75t_R/ff/A/B1C1 |
| states and corners, 3x3 + 2 checks | 14.5 | 25 | 45 of 60 | 0.564 | NAND3xp33_ASAP7_75t_R/ff/A/B1C1 |
| states and corners, 2x3 + 0 checks | 9.8 | 25 | 48 of 60 | 0.983 | AOI22xp33_ASAP7_75t_R/ss/A2/A11B10B21 |
| states and corners, 2x3 + 1 check | 10.9 | 25 | 47 of 60 | 0.692 | XOR2xp5_ASAP7_75t_R/ff/B/A0 |
| states and corners, 3x2 + 0 checks | 9.8 | 25 | 48 of 60 | 1.172 | AOI22xp33_ASAP7_75t_R/ss/A2/A11B10B21 |
| states and corners, 3x2 + 1 check | 12.4 | 25 | 42 of 60 | 1.311 | XOR2xp5_ASAP7_75t_R/ff/A/B0 |

The chosen candidate is **states and corners, 3x3 + 1 check**: 13.8 fit points per pair on these cells against 25.0 for the own design, with a worst error of 0.566 B.

No candidate of fewer fit points reached 0.6 B. The best of them, states and corners, 3x3 + 0 checks, reached 0.612 B at AOI22xp33_ASAP7_75t_R/ss/B1/A11A20B21.

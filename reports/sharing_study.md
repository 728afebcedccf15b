# Shared-fit study

Made by `python3 -m ugrafit study share` at commit 2d5c79a, on the runs of `python3 -m ugrafit study collect` at 0c351ac, on AOI22xp33_ASAP7_75t_R, INVx8_ASAP7_75t_R, NAND3xp33_ASAP7_75t_R, XOR2xp5_ASAP7_75t_R at tt, ss, ff; BUFx2_ASAP7_75t_R, BUFx3_ASAP7_75t_R, INVx1_ASAP7_75t_R, INVx8_ASAP7_75t_L, INVx8_ASAP7_75t_SL, NAND2xp33_ASAP7_75t_R, NAND3xp33_ASAP7_75t_L, NAND3xp33_ASAP7_75t_SL, NOR2xp33_ASAP7_75t_R, OAI21xp5_ASAP7_75t_R at tt.

The data are the full-grid direct runs of the form study: every grid point of each cell's index and every cell centre, for every arc and side state. A pair fitted on its own takes the base design (delay log, slew power + residual, 5x5, shifted slews). A mapped pair takes the surface of a prior pair and fits a + kappa * prior(S / tau, C) + r * C + q * S to its own points, with a thin-plate residual through them. Its points are a subset of the base design's levels, and its interior checks are base design points between them. A check that misses by more than half the bound sends the pair on to the rest of the base design and its own fit, and the runs already made are kept. With states, every side state of an arc after its first maps the first state at the same corner. With corners, every pair at ss and ff maps the same pair at tt. The last candidates also map across cells a pair that these maps leave without a prior: a pair of the L or SL flavour maps the same pair of the flavour named (R, or L for SL in a chain); with kin, the first state of an arc maps the first state of its kin's arc in the same flavour (INVx1 from INVx8; BUFx3 from BUFx2; NAND2xp33 from NAND3xp33; NOR2xp33 from OAI21xp5); with wider kin, also NAND3xp33 from INVx8; AOI22xp33 from NAND3xp33; XOR2xp5 from AOI22xp33; with pins, the first state of every arc of a cell after its first maps the first state of the cell's first arc.

Each candidate is judged against every direct run that it did not use, in units of the bound B (the larger of 5% and 2 ps), over delay and slew, rise and fall. A candidate is accepted at a worst error of 0.6 B or less, and the accepted one with the fewest fit points per pair is chosen among those whose every map takes a check, because a map without a check never falls back to the own design. The mean fit points are those of these cells and corners, and the cells at tt alone take no map from ss or ff.

| candidate | fit points per pair (mean) | most | mapped pairs | worst error (B) | where |
|---|---|---|---|---|---|
| own design for every pair | 25.0 | 25 | 0 of 80 | 0.338 | INVx8_ASAP7_75t_SL/tt/A/- |
| corners, 3x3 + 0 checks | 17.0 | 25 | 40 of 80 | 0.368 | AOI22xp33_ASAP7_75t_R/ss/B1/A10A21B21 |
| corners, 3x3 + 1 check | 17.5 | 25 | 40 of 80 | 0.338 | INVx8_ASAP7_75t_SL/tt/A/- |
| corners, 3x3 + 2 checks | 18.0 | 25 | 40 of 80 | 0.338 | INVx8_ASAP7_75t_SL/tt/A/- |
| corners, 2x3 + 0 checks | 15.5 | 25 | 40 of 80 | 0.567 | XOR2xp5_ASAP7_75t_R/ff/B/A0 |
| corners, 2x3 + 1 check | 16.0 | 25 | 40 of 80 | 0.439 | XOR2xp5_ASAP7_75t_R/ff/B/A0 |
| corners, 3x2 + 0 checks | 15.5 | 25 | 40 of 80 | 1.893 | XOR2xp5_ASAP7_75t_R/ff/A/B0 |
| corners, 3x2 + 1 check | 16.0 | 25 | 40 of 80 | 1.115 | XOR2xp5_ASAP7_75t_R/ff/A/B0 |
| states, 3x3 + 0 checks | 19.8 | 25 | 26 of 80 | 0.354 | AOI22xp33_ASAP7_75t_R/tt/B2/A10A21B11 |
| states, 3x3 + 1 check | 20.1 | 25 | 26 of 80 | 0.338 | INVx8_ASAP7_75t_SL/tt/A/- |
| states, 3x3 + 2 checks | 20.4 | 25 | 26 of 80 | 0.338 | INVx8_ASAP7_75t_SL/tt/A/- |
| states, 2x3 + 0 checks | 18.8 | 25 | 26 of 80 | 0.457 | OAI21xp5_ASAP7_75t_R/tt/B/A11A20 |
| states, 2x3 + 1 check | 19.1 | 25 | 26 of 80 | 0.445 | OAI21xp5_ASAP7_75t_R/tt/B/A11A20 |
| states, 3x2 + 0 checks | 18.8 | 25 | 26 of 80 | 1.048 | AOI22xp33_ASAP7_75t_R/ff/B2/A10A21B11 |
| states, 3x2 + 1 check | 19.1 | 25 | 26 of 80 | 1.104 | AOI22xp33_ASAP7_75t_R/ff/B2/A10A21B11 |
| states and corners, 3x3 + 0 checks | 15.0 | 25 | 50 of 80 | 0.402 | AOI22xp33_ASAP7_75t_R/ff/B1/A10A21B21 |
| states and corners, 3x3 + 1 check | 15.6 | 25 | 50 of 80 | 0.338 | INVx8_ASAP7_75t_SL/tt/A/- |
| states and corners, 3x3 + 2 checks | 16.2 | 25 | 50 of 80 | 0.338 | INVx8_ASAP7_75t_SL/tt/A/- |
| states and corners, 2x3 + 0 checks | 13.1 | 25 | 50 of 80 | 0.575 | AOI22xp33_ASAP7_75t_R/ss/A2/A11B10B21 |
| states and corners, 2x3 + 1 check | 13.8 | 25 | 50 of 80 | 0.480 | AOI22xp33_ASAP7_75t_R/ff/B1/A10A21B21 |
| states and corners, 3x2 + 0 checks | 13.1 | 25 | 50 of 80 | 1.893 | XOR2xp5_ASAP7_75t_R/ff/A/B0 |
| states and corners, 3x2 + 1 check | 13.8 | 25 | 50 of 80 | 1.115 | XOR2xp5_ASAP7_75t_R/ff/A/B0 |
| states, corners, L and SL from R, 3x3 + 1 check | 14.1 | 25 | 58 of 80 | 1.361 | INVx8_ASAP7_75t_SL/tt/A/- |
| states, corners, L from R and SL from L, 3x3 + 1 check | 14.1 | 25 | 58 of 80 | 1.360 | INVx8_ASAP7_75t_SL/tt/A/- |
| states, corners, L from R and SL from L, 3x3 + 2 checks | 14.8 | 25 | 58 of 80 | 1.200 | INVx8_ASAP7_75t_SL/tt/A/- |
| states, corners, L from R and SL from L, kin, 3x3 + 1 check | 13.4 | 25 | 62 of 80 | 1.360 | INVx8_ASAP7_75t_SL/tt/A/- |
| states, corners, L from R, kin, 3x3 + 1 check | 14.1 | 25 | 58 of 80 | 0.522 | NAND2xp33_ASAP7_75t_R/tt/A/B1 |
| states, corners, L from R and SL from L, kin, pins, 3x3 + 1 check | 12.2 | 25 | 68 of 80 | 1.360 | INVx8_ASAP7_75t_SL/tt/A/- |
| states, corners, L from R, kin, 2x3 + 1 check | 11.7 | 25 | 59 of 80 | 1.891 | NAND2xp33_ASAP7_75t_R/tt/B/A1 |
| states, corners, L from R, kin, 2x3 + 1 check, across cells 3x3 + 1 check | 12.2 | 25 | 58 of 80 | 0.522 | NAND2xp33_ASAP7_75t_R/tt/A/B1 |
| states, corners, L from R, kin, 2x3 + 2 checks, across cells 3x3 + 1 check | 12.9 | 25 | 58 of 80 | 0.522 | NAND2xp33_ASAP7_75t_R/tt/A/B1 |
| states, corners, L from R, kin, 2x3 + 0 checks, across cells 3x3 + 1 check | 11.6 | 25 | 58 of 80 | 0.575 | AOI22xp33_ASAP7_75t_R/ss/A2/A11B10B21 |
| states, corners, L from R and SL from L, kin, 2x3 + 1 check, across cells 3x3 + 1 check | 11.5 | 25 | 62 of 80 | 1.360 | INVx8_ASAP7_75t_SL/tt/A/- |
| states, corners, L from R, kin, wider kin, 2x3 + 1 check, across cells 3x3 + 1 check | 11.7 | 25 | 61 of 80 | 0.662 | AOI22xp33_ASAP7_75t_R/ss/A2/A11B10B21 |
| states, corners, L from R, kin, pins, 2x3 + 1 check, across cells 3x3 + 1 check | 10.4 | 25 | 66 of 80 | 1.473 | AOI22xp33_ASAP7_75t_R/ss/B2/A11A20B11 |

The chosen candidate is **states, corners, L from R, kin, 2x3 + 1 check, across cells 3x3 + 1 check**: 12.2 fit points per pair on these cells against 25.0 for the own design, with a worst error of 0.522 B.

Of the candidates of fewer fit points, states, corners, L from R, kin, 2x3 + 0 checks, across cells 3x3 + 1 check (0.575 B) reached 0.6 B with a map that takes no check.

Every other candidate of fewer fit points missed 0.6 B. The best of them, states, corners, L from R, kin, wider kin, 2x3 + 1 check, across cells 3x3 + 1 check, reached 0.662 B at AOI22xp33_ASAP7_75t_R/ss/A2/A11B10B21.

Characterisation uses **states, corners, L from R, kin, 2x3 + 2 checks, across cells 3x3 + 1 check**, because a map within a cell that takes one check missed by 0.652 B on XOR2xp5_ASAP7_75t_R A at ff (B at 0) in the study case of earlier runs (tests/cases/study), and with two checks it falls back to its own design there.

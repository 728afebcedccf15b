# Summary

Made by `python3 -m ugrafit.summary` at commit 8da7887, from build/reports and signoff's reference tables.

| flavour | corner | cells written | worst held-out error, model / table (B) | kit median error (%) | fit / held-out points per arc and side state | left out |
|---|---|---|---|---|---|---|
| R | tt | 5 of 6 | 0.34 / 0.42 | 2.7 | 16 / 6 | XOR2xp5_ASAP7_75t_R |
| R | ss | 5 of 6 | 0.37 / 0.44 | 3.5 | 16 / 6 | XOR2xp5_ASAP7_75t_R |
| R | ff | 6 of 6 | 0.36 / 0.40 | 2.2 | 16 / 6 | none |
| L | tt | 5 of 6 | 0.49 / 0.51 | 2.1 | 16 / 6 | XOR2xp5_ASAP7_75t_L |
| L | ss | 5 of 6 | 0.36 / 0.48 | 2.6 | 16 / 6 | XOR2xp5_ASAP7_75t_L |
| L | ff | 5 of 6 | 0.42 / 0.42 | 1.8 | 16 / 6 | XOR2xp5_ASAP7_75t_L |
| SL | tt | 6 of 6 | 0.36 / 0.36 | 2.0 | 16 / 6 | none |
| SL | ss | 5 of 6 | 0.38 / 0.39 | 2.6 | 16 / 6 | XOR2xp5_ASAP7_75t_SL |
| SL | ff | 5 of 6 | 0.70 / 0.66 | 2.0 | 16 / 6 | XOR2xp5_ASAP7_75t_SL |

# Summary

Made by `python3 -m ugrafit.summary` at commit e74e4a0, from build/reports and signoff's reference tables.

| flavour | corner | cells written | worst held-out error, model / table (B) | kit median error (%) | fit / held-out points per arc and side state (mean) | left out |
|---|---|---|---|---|---|---|
| R | tt | 11 of 11 | 0.33 / 0.39 | 2.7 | 20.3 / 6.0 | none |
| R | ss | 11 of 11 | 0.36 / 0.38 | 3.5 | 11.6 / 6.0 | none |
| R | ff | 11 of 11 | 0.56 / 0.54 | 2.1 | 10.4 / 6.0 | none |
| L | tt | 11 of 11 | 0.34 / 0.35 | 2.1 | 20.3 / 6.0 | none |
| L | ss | 11 of 11 | 0.44 / 0.47 | 2.7 | 10.4 / 6.0 | none |
| L | ff | 11 of 11 | 0.49 / 0.48 | 1.7 | 10.0 / 6.0 | none |
| SL | tt | 11 of 11 | 0.36 / 0.35 | 2.1 | 19.9 / 6.0 | none |
| SL | ss | 11 of 11 | 0.52 / 0.51 | 2.6 | 10.4 / 6.0 | none |
| SL | ff | 11 of 11 | 0.59 / 0.52 | 2.0 | 10.8 / 6.0 | none |

# Summary

Made by `python3 -m ugrafit.summary` at commit caeb1f1 with uncommitted changes, from build/reports and signoff's reference tables.

| flavour | corner | cells written | worst held-out error, model / table (B) | kit median error (%) | fit / held-out points per arc and side state (mean) | left out |
|---|---|---|---|---|---|---|
| R | tt | 11 of 11 | 0.39 / 0.39 | 3.2 | 17.6 / 6.0 | none |
| R | ss | 11 of 11 | 0.37 / 0.34 | 4.4 | 8.9 / 6.0 | none |
| R | ff | 11 of 11 | 0.60 / 0.59 | 2.7 | 8.4 / 6.0 | none |
| L | tt | 11 of 11 | 0.45 / 0.41 | 3.0 | 10.1 / 6.0 | none |
| L | ss | 11 of 11 | 0.39 / 0.33 | 3.7 | 8.9 / 6.0 | none |
| L | ff | 11 of 11 | 0.83 / 0.83 | 2.7 | 8.4 / 6.0 | none |
| SL | tt | 11 of 11 | 0.39 / 0.38 | 3.5 | 17.6 / 6.0 | none |
| SL | ss | 11 of 11 | 0.51 / 0.51 | 3.9 | 8.9 / 6.0 | none |
| SL | ff | 11 of 11 | 0.41 / 0.42 | 3.0 | 15.6 / 6.0 | none |

# Summary

Made by `python3 -m ugrafit.summary` at commit 8a93ffe, from build/reports and signoff's reference tables.

| flavour | corner | cells written | worst held-out error, model / table (B) | kit median error (%) | fit / held-out points per arc and side state (mean) | left out |
|---|---|---|---|---|---|---|
| R | tt | 13 of 13 | 0.39 / 0.39 | 3.2 | 18.0 / 6.0 | none |
| R | ss | 13 of 13 | 0.37 / 0.34 | 4.4 | 8.9 / 6.0 | none |
| R | ff | 13 of 13 | 0.60 / 0.59 | 2.7 | 8.5 / 6.0 | none |
| L | tt | 13 of 13 | 0.45 / 0.41 | 3.0 | 10.1 / 6.0 | none |
| L | ss | 13 of 13 | 0.39 / 0.33 | 3.7 | 8.9 / 6.0 | none |
| L | ff | 13 of 13 | 0.83 / 0.83 | 2.7 | 8.5 / 6.0 | none |
| SL | tt | 13 of 13 | 0.39 / 0.38 | 3.4 | 18.0 / 6.0 | none |
| SL | ss | 13 of 13 | 0.51 / 0.51 | 3.9 | 9.3 / 6.0 | none |
| SL | ff | 13 of 13 | 0.41 / 0.42 | 3.0 | 15.7 / 6.0 | none |

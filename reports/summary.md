# Summary

Made by `python3 -m ugrafit.summary` at commit 4f1a299, from build/reports and signoff's reference tables.

| flavour | corner | cells written | worst held-out error, model / table (B) | kit median error (%) | fit / held-out points per arc and side state | left out |
|---|---|---|---|---|---|---|
| R | tt | 11 of 11 | 0.31 / 0.39 | 2.7 | 25 / 6 | none |
| R | ss | 11 of 11 | 0.34 / 0.35 | 3.5 | 25 / 6 | none |
| R | ff | 11 of 11 | 0.33 / 0.40 | 2.2 | 25 / 6 | none |
| L | tt | 11 of 11 | 0.34 / 0.35 | 2.0 | 25 / 6 | none |
| L | ss | 11 of 11 | 0.44 / 0.47 | 2.6 | 25 / 6 | none |
| L | ff | 11 of 11 | 0.45 / 0.44 | 1.8 | 25 / 6 | none |
| SL | tt | 11 of 11 | 0.36 / 0.36 | 2.0 | 25 / 6 | none |
| SL | ss | 11 of 11 | 0.33 / 0.40 | 2.5 | 25 / 6 | none |
| SL | ff | 11 of 11 | 0.37 / 0.36 | 1.8 | 25 / 6 | none |

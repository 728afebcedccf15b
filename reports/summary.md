# Summary

Made by `python3 -m ugrafit.summary` at commit 15b58d2 with uncommitted changes, from build/reports and signoff's reference tables.

| flavour | corner | cells written | worst held-out error, model / table (B) | kit median error (%) | fit / held-out points per arc and side state (mean) | left out |
|---|---|---|---|---|---|---|
| R | tt | 11 of 11 | 0.46 / 0.40 | 3.1 | 19.9 / 6.0 | none |
| R | ss | 11 of 11 | 0.26 / 0.27 | 4.6 | 10.4 / 6.0 | none |
| R | ff | 11 of 11 | 0.41 / 0.35 | 2.3 | 10.0 / 6.0 | none |
| L | tt | 11 of 11 | 0.50 / 0.40 | 2.9 | 19.9 / 6.0 | none |
| L | ss | 11 of 11 | 0.52 / 0.41 | 4.0 | 10.0 / 6.0 | none |
| L | ff | 11 of 11 | 0.27 / 0.27 | 2.8 | 10.0 / 6.0 | none |
| SL | tt | 11 of 11 | 0.23 / 0.23 | 3.4 | 19.9 / 6.0 | none |
| SL | ss | 11 of 11 | 0.27 / 0.34 | 4.0 | 10.0 / 6.0 | none |
| SL | ff | 11 of 11 | 0.58 / 0.55 | 3.2 | 10.4 / 6.0 | none |

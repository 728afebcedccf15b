# Deck difference

Made by `make deck-difference` at commit 9c89bdc with uncommitted changes.

The full-grid direct library (`ugrafit characterize --direct`) holds ugra-fit's own ngspice runs at every grid point. signoff's arcs check simulated it again at the grid points it chose, with its own decks. The difference between the two at those points is the deck difference, whose share of the bound B is 0.1 B.

| corner | grid points compared | worst (B) | median (B) | worst item |
|---|---|---|---|---|
| tt | 16 | 0.190 | 0.050 | NAND3xp33_ASAP7_75t_R/tt/slew/C-Y/rise: 31.338 ps against 31.718 ps |
| ss | 16 | 0.191 | 0.056 | NAND3xp33_ASAP7_75t_R/ss/slew/B-Y/rise: 39.174 ps against 39.556 ps |
| ff | 16 | 0.162 | 0.060 | NAND3xp33_ASAP7_75t_R/ff/slew/B-Y/fall: 45.818 ps against 46.191 ps |

The worst difference is 0.191 B, over the 0.1 B share.

## Time step

The worst item was run again in ugra-fit's arc deck at 80 ps and 0.72 fF with a fixed largest time step. signoff gives 39.556 ps there and the direct library 39.174 ps.

| largest time step (ps) | figure (ps) |
|---|---|
| 0.02 | 39.156 |
| 0.2 | 39.158 |
| 2 | 39.305 |
| 8 | 39.573 |
| 16 | 39.515 |

signoff's arcs decks of these cells set a largest step of about a twentieth of the transient (its deck is under build/deck-difference/build/signoff/asap7/models). Where the figure above moves towards signoff's value as the step grows, the difference comes from the size of signoff's time steps and not from ugra-fit's deck.

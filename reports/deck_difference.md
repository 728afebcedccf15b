# Deck difference

Made by `make deck-difference` at commit 89c306d.

The full-grid direct library (`ugrafit characterize --direct`) holds ugra-fit's own ngspice runs at every grid point. signoff's arcs check simulated it again at the grid points it chose, with its own decks. The difference between the two at those points is the deck difference, whose share of the bound B is 0.1 B.

| corner | grid points compared | worst (B) | median (B) | worst item |
|---|---|---|---|---|
| tt | 16 | 0.125 | 0.044 | INVx8_ASAP7_75t_R/tt/delay/A-Y/rise: 194.642 ps against 195.862 ps |
| ss | 16 | 0.091 | 0.040 | INVx8_ASAP7_75t_R/ss/slew/A-Y/rise: 703.850 ps against 707.054 ps |
| ff | 16 | 0.149 | 0.017 | NAND3xp33_ASAP7_75t_R/ff/slew/A-Y/rise: 42.364 ps against 42.681 ps |

The worst difference is 0.149 B, over the 0.1 B share.

## Time step

The worst item was run again in ugra-fit's arc deck at 160 ps and 1.44 fF with a fixed largest time step. signoff gives 42.681 ps there and the direct library 42.364 ps.

| largest time step (ps) | figure (ps) |
|---|---|
| 0.02 | 42.345 |
| 0.2 | 42.347 |
| 2 | 42.536 |
| 8 | 42.686 |
| 16 | 42.686 |

signoff's arcs decks of these cells set a largest step of about a twentieth of the transient (its deck is under build/deck-difference/build/signoff/asap7/models). Where the figure above moves towards signoff's value as the step grows, the difference comes from the size of signoff's time steps and not from ugra-fit's deck.

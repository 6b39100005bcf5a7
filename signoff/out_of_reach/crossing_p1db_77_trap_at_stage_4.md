# crossing_p1db_77: trap capacitor at the input of stage 4

We moved the trap capacitor and its coil from the input of stage 3 to the input of stage
4, drew it on a copy of the layout script (DRC and LVS clean) and searched the coils on
that core.

| Figure | Value | Run |
|---|---|---|
| Input P1dB at 77 GHz at ff_wcs | -25.85 dBm | `signoff sim signoff/spelna_crossings.toml p1db --corner ff_wcs` on the copy |
| S21 at slow_hot, all of the wiring counted | 15.76 dB | the search's own report, quick sweep |

Held back by the same budget row, and no better than the coils alone at the input of
stage 3.

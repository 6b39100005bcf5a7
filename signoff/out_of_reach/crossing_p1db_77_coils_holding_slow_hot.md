# crossing_p1db_77: coils searched for the drive, holding S11

We searched the coils with the 77 GHz drive at the bases of stages 3 and 4 at ff_wcs and
fast_cold in the score, with S11 held at -10 dB (-8.5 dB at the fast corners) and S22 at
the three corners where it was met.

| Figure | Value | Run |
|---|---|---|
| Input P1dB at 77 GHz at ff_wcs | -24.93 dBm | `signoff sim signoff/spelna_crossings.toml p1db --corner ff_wcs` on a copy with these coils |
| S21 at slow_hot, all of the wiring counted | 15.75 dB | the search's own report, quick sweep |

Held back by the 16 dB budget row of S21 at slow_hot with all of the wiring counted
(wiring_s21_budget_slow_hot). Both corners have wcs capacitors, so the skirt that must
pass 88 GHz at slow_hot lies as low at ff_wcs.

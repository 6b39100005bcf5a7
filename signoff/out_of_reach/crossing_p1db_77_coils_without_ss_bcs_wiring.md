# crossing_p1db_77: coils searched for the 77 GHz gain, ss_bcs on capacitance alone

The tuning search of commit 4927546 lowered the 77 GHz gain at ff_wcs and half the larger
drive at the bases of stages 3 and 4 there, holding S21 at ss_bcs at 15.2 dB on the core
extracted with capacitance alone.

| Figure | Value | Run |
|---|---|---|
| Input P1dB at 77 GHz at ff_wcs | -25.82 dBm | `bash .ci/run` in a fresh clone of commit 77b6551, signoff/spelna_crossings.toml |
| S21 at slow_hot, all of the wiring counted | 16.17 dB | the same run, signoff/spelna_wiring.toml |
| S21 at ss_bcs, all of the wiring counted | 13.48 dB | `signoff sim signoff/spelna_wiring_crossings.toml sparam --corner ss_bcs` |

Held back by crossing_wiring_s21, 15 dB at ss_bcs with all of the wiring counted. bcs
capacitors put the band at its highest, and these coils put 88 GHz on its lower skirt
there.

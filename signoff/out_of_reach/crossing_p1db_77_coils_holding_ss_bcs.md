# crossing_p1db_77: coils searched for the 77 GHz gain, ss_bcs with all of the wiring counted

`make tuning` lowered the 77 GHz gain at ff_wcs and half the larger drive at the bases of
stages 3 and 4 there, holding S21 at ss_bcs at 15.1 dB with all of the wiring counted. It
started from the coils before commit 4927546, which gave -29.98 dBm. A second run of
`make tuning` started from the first one's coils, with S22 taken on the core extracted
with capacitance alone.

| Coils | Input P1dB at 77 GHz at ff_wcs | S21 at ss_bcs, all of the wiring counted |
|---|---|---|
| First search, 10 generations of 14 | -29.09 dBm | 15.29 dB |
| Second search, 10 generations of 14 | -28.77 dBm | 15.14 dB |

Each P1dB comes from `signoff sim signoff/spelna_crossings.toml p1db --corner ff_wcs` and
each S21 from the search's own report (both coil forms, 50 and 200 pH of supply wiring).
Held back by crossing_wiring_s21: ff_wcs and ss_bcs lie at the two ends of the
capacitor corners, so the 77 GHz gain at ff_wcs falls only as far as the lower skirt at
ss_bcs leaves 88 GHz above 15 dB.

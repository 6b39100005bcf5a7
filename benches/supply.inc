* SUPPLY
* The rail is fed through the supply wiring that the port table allows
* (0.5 ohm with 50 to 200 pH). Benches set supply_l.
Vsupply supply 0 {vdd}
Rsupply supply supply_r 0.5
Lsupply supply_r vcc {supply_l}

* REFERENCE
* PTAT reference drawn out of iref, 100 uA at 27 C, with 1 Mohm beside it and the
* largest capacitance that the port table allows on the line.
Vref_sense iref iref_line 0
Bref iref_line 0 I = 100u*(temper + 273.15)/300.15
Rref iref_line 0 1meg
Cref iref_line 0 {iref_c}

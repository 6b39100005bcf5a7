SPELNA mirror bench: stage collector currents with the amplifier enabled
.include supply.inc
.include ../spice/spelna.sp
.param supply_l = 100p
.param iref_c = 50p

* DEVICE UNDER TEST
Xdut rfin rfout vcc 0 en iref spelna
Rsource rfin 0 50
Rload rfout 0 50

* ENABLE
Ven en_source 0 {vdd}
Ren en_source en 50

* TEMPERATURE
* The simulator's temperature as a node voltage, for the PTAT targets below.
Btemperature temperature 0 V = temper

.control
save i(l.xdut.xlc1.l1) i(l.xdut.xlc2.l1) i(l.xdut.xlc3.l1) i(l.xdut.xlc4.l1) v(temperature)
tran 0.1n 200n
let ic1 = i(l.xdut.xlc1.l1)
let ic2 = i(l.xdut.xlc2.l1)
let ic3 = i(l.xdut.xlc3.l1)
let ic4 = i(l.xdut.xlc4.l1)
meas tran ic1_a avg ic1 from=150n to=200n
meas tran ic2_a avg ic2 from=150n to=200n
meas tran ic3_a avg ic3 from=150n to=200n
meas tran ic4_a avg ic4 from=150n to=200n
let ic1_ma = ic1_a*1e3
let ic2_ma = ic2_a*1e3
let ic3_ma = ic3_a*1e3
let ic4_ma = ic4_a*1e3
print ic1_ma ic2_ma ic3_ma ic4_ma

* PTAT RATIOS
* Each current over 3, 3, 4 or 4 mA scaled by (T + 273.15)/300.15.
meas tran temperature_c avg v(temperature) from=150n to=200n
let ptat = (temperature_c + 273.15)/300.15
let ic1_ptat = ic1_a/(3e-3*ptat)
let ic2_ptat = ic2_a/(3e-3*ptat)
let ic3_ptat = ic3_a/(4e-3*ptat)
let ic4_ptat = ic4_a/(4e-3*ptat)
print ic1_ptat ic2_ptat ic3_ptat ic4_ptat
.endc
.end

SPELNA Touchstone view, 1 to 200 GHz, series coil model, 100 pH of supply wiring
.include supply.inc
.include ../spice/spelna.sp
.param supply_l = 100p
.param iref_c = 50p

* ENABLE
Ven en_source 0 {vdd}
Ren en_source en 50

* PORTS
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

Xdut rfin rfout vcc 0 en iref spelna

* wrs2p stops with an error unless Rbase gives it the reference impedance.
.csparam Rbase = 50

.control
alterparam coil_parallel = 0
reset
sp lin 399 1G 200G
wrs2p spelna.s2p
* 94 GHz is point 186 of the 0.5 GHz grid
let s21_94 = db(S_2_1[186])
echo "s21_94_db = $&s21_94"
.endc
.end

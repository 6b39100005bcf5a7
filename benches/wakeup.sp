SPELNA wakeup bench: collector currents after a long and a short power-down
.include supply.inc
.include ../spice/spelna.sp
.param supply_l = 100p
.param iref_c = 50p

* DEVICE UNDER TEST
Xdut rfin rfout vcc 0 en iref spelna
Rsource rfin 0 50
Rload rfout 0 50

* ENABLE
* Low from the operating point, high at 100 ns for 800 ns, low for 50 ns, then high for
* 800 ns more. settle.py takes each current's settled value at the end of its window and
* fails the run when the current still moves there, so the windows only need to outlast
* the tail of the bias filter.
Ven en_source 0 pwl(0 0 100n 0 100.05n {vdd} 900n {vdd} 900.05n 0 950n 0 950.05n {vdd})
Ren en_source en 50

.control
save v(en) v(supply) i(vsupply) i(l.xdut.xlc1.l1) i(l.xdut.xlc2.l1) i(l.xdut.xlc3.l1) i(l.xdut.xlc4.l1)
tran 0.1n 1.75u
let en = v(en)
let ic1 = i(l.xdut.xlc1.l1)
let ic2 = i(l.xdut.xlc2.l1)
let ic3 = i(l.xdut.xlc3.l1)
let ic4 = i(l.xdut.xlc4.l1)
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt en ic1 ic2 ic3 ic4

* POWER
let supply_current = -i(vsupply)
meas tran supply_a avg supply_current from=1.45u to=1.75u
meas tran supply_v avg v(supply) from=1.45u to=1.75u
let power_mw = supply_a*supply_v*1e3
print power_mw
.endc
.end

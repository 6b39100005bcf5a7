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
* Low from the operating point, high at 100 ns for 3 us, low for 50 ns, then high for 3 us
* more. settle.py takes each current's settled value from an exponential fitted to the last
* 400 ns of its window. The gate line creeps back through the filter resistor with a time
* constant near 2 us at slow_cold, and the 3 us windows end where that creep is one
* exponential of less than 0.5%.
Ven en_source 0 pwl(0 0 100n 0 100.05n {vdd} 3.1u {vdd} 3.10005u 0 3.15u 0 3.15005u {vdd})
Ren en_source en 50

.control
save v(en) v(supply) i(vsupply) i(l.xdut.xlc1.l1) i(l.xdut.xlc2.l1) i(l.xdut.xlc3.l1) i(l.xdut.xlc4.l1)
* Steps of at most 0.5 ns keep a run at slow_cold near 4 CPU-minutes with the resistance
* extracted. The truncation error control still takes short steps at the edges.
tran 0.1n 6.25u 0 0.5n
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
meas tran supply_a avg supply_current from=5.95u to=6.25u
meas tran supply_v avg v(supply) from=5.95u to=6.25u
let power_mw = supply_a*supply_v*1e3
print power_mw
.endc
.end

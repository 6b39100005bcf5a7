SPELNA idle bench: powered-down supply current, quiet input
.include supply.inc
.include ../spice/spelna.sp
.param supply_l = 100p
.param iref_c = 50p

* DEVICE UNDER TEST
Xdut rfin rfout vcc 0 en iref spelna
Rsource rfin 0 50
Rload rfout 0 50

* ENABLE
Ven en_source 0 0
Ren en_source en 50

* The current is taken from a transient, because a failed operating point would pass
* silently into a transient one. With nothing moving, a 1 ns step takes the microsecond
* in seconds.
.control
save i(vsupply) i(vref_sense)
tran 1n 1u 0 1n
let idle = -i(vsupply) - i(vref_sense)
meas tran idle_quiet avg idle from=0.8u to=1u
let idle_ua = idle_quiet*1e6
print idle_ua
.endc
.end

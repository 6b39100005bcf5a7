SPELNA model bench: stage and supply currents of the extracted amplifier around one enable pulse
.include header.spice
.include cells.spice
.include spelna_top.sp
.include supply.inc
.param supply_l = 100p
.param iref_c = 50p

Xdut rfin rfout vcc 0 en iref spelna
Rsource rfin 0 50
Rload rfout 0 50

* ENABLE
* Low from the operating point, high at 20 ns for 400 ns, then low for 50 ns.
Ven en_source 0 pwl(0 0 20n 0 20.05n {vdd} 420n {vdd} 420.05n 0)
Ren en_source en 50

.control
save v(en) i(vsupply) i(l.xdut.xlc1.l1) i(l.xdut.xlc2.l1) i(l.xdut.xlc3.l1) i(l.xdut.xlc4.l1)
tran 0.1n 470n
let en = v(en)
let supply = -i(vsupply)
let ic1 = i(l.xdut.xlc1.l1)
let ic2 = i(l.xdut.xlc2.l1)
let ic3 = i(l.xdut.xlc3.l1)
let ic4 = i(l.xdut.xlc4.l1)
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt en supply ic1 ic2 ic3 ic4
.endc
.end

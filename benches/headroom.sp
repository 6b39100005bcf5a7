SPELNA headroom bench: bias cell operating point with the amplifier enabled
.include header.spice
.include cells.spice
.include spelna_top.sp
.include supply.inc
.param supply_l = 100p
.param iref_c = 50p

* DEVICE UNDER TEST
Xdut rfin rfout vcc 0 en iref spelna
Rsource rfin 0 50
Rload rfout 0 50

* ENABLE
Ven en_source 0 {vdd}
Ren en_source en 50

.control
* PROBES
* scripts/mirror_headroom.py puts the node voltages and device values here, as it finds
* the devices in the extracted core.
save probes
tran 0.1n 200n 150n
set wr_singlescale
set wr_vecnames
wrdata headroom.txt probes
.endc
.end

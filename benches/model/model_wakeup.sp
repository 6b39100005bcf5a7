SPELNA model bench: supply current of the Verilog-A model after a long and a short power-down
.include header.spice
.include spelna_model.mod
.param supply_l = 100p

Nmodel rfin rfout vcc 0 en spelna_model
Vsupply supply 0 {vdd}
Rsupply supply supply_r 0.5
Lsupply supply_r vcc {supply_l}
Rsource rfin 0 50
Rload rfout 0 50

* ENABLE
* As the wakeup bench: high at 100 ns for 800 ns, low for 50 ns, then high for 800 ns more.
Ven en_source 0 pwl(0 0 100n 0 100.05n {vdd} 900n {vdd} 900.05n 0 950n 0 950.05n {vdd})
Ren en_source en 50

.control
pre_osdi spelna.osdi
save v(en) i(vsupply)
tran 0.1n 1.75u
let en = v(en)
let supply = -i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata model_wakeup.txt en supply
.endc
.end

SPELNA model bench: noise of the Verilog-A model, 88 to 100 GHz
.include header.spice
.include spelna_model.mod
.param supply_l = 100p

Nmodel rfin rfout vcc 0 en spelna_model
Vsupply supply 0 {vdd}
Rsupply supply supply_r 0.5
Lsupply supply_r vcc {supply_l}
Vsource rf_source 0 dc 0 ac 1
Rsource rf_source rfin 50 noisy=0
Rload rfout 0 50 noisy=0
Ven en_source 0 {vdd}
Ren en_source en 50

.control
pre_osdi spelna.osdi
noise v(rfout) Vsource lin 25 88G 100G
setplot noise1
let input_density = inoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata model_noise.txt input_density
.endc
.end

SPELNA model bench: noise figure of the Verilog-A model at 94 GHz against a 290 K source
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
noise v(rfout) Vsource lin 1 94G 94G
let input_density = inoise_spectrum
let nf_94 = 10*log10(1 + input_density^2/(4*1.380649e-23*290*50))
echo "model noise figure $&nf_94 dB"
set wr_singlescale
set wr_vecnames
wrdata model_noise.txt input_density
.endc
.end

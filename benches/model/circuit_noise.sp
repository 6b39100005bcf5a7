SPELNA model bench: noise of the extracted amplifier, 88 to 100 GHz
.include header.spice
.include cells.spice
.include spelna_top.sp
.include supply.inc
.param supply_l = 100p
.param iref_c = 50p

Xdut rfin rfout vcc 0 en iref spelna
Vsource rf_source 0 dc 0 ac 1
Rsource rf_source rfin 50 noisy=0
Rload rfout 0 50 noisy=0
Ven en_source 0 {vdd}
Ren en_source en 50

* The 0.5 GHz grid matches the AC runs, so each point has its gain.
.control
noise v(rfout) Vsource lin 25 88G 100G
setplot noise1
let input_density = inoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise.txt input_density
.endc
.end

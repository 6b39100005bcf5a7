SPELNA model bench: the Verilog-A model with one tone, over input power
.include header.spice
.include spelna_model.mod
.param supply_l = 100p
.param tone = 94e9
.param pin_dbm = -40

* The model's 94 GHz tone at fast_cold stalled at -35 dBm at the configuration's reltol of
* 1e-4, its timestep stuck at one point for as long as the bench ran, so this deck runs at
* 1e-3, which moves the model's tone by 0.02 dB.
.option reltol=1e-3

Nmodel rfin rfout vcc 0 en spelna_model
Vsupply supply 0 {vdd}
Rsupply supply supply_r 0.5
Lsupply supply_r vcc {supply_l}
Vsource rf_source 0 dc 0 sin(0 {sqrt(8*50*1e-3*pwr(10, pin_dbm/10))} {tone})
Rsource rf_source rfin 50
Rload rfout 0 50
Ven en_source 0 {vdd}
Ren en_source en 50

* Same source, load, record and step as the transistor runs.
.control
pre_osdi spelna.osdi
set wr_singlescale
set wr_vecnames
save rfout
foreach power 40 30 20
  alterparam pin_dbm = -$power
  reset
  tran 0.266p 3n 1.9n 0.266p
  set file = "model_tone_m{$power}.txt"
  wrdata $file rfout
end
.endc
.end

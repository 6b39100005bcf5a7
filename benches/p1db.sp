SPELNA input P1dB at 77 GHz, four transients from -35 to -20 dBm
.include supply.inc
.include ../spice/spelna.sp
.param supply_l = 100p
.param iref_c = 50p
.param pin_dbm = -35

* DEVICE UNDER TEST
Xdut rfin rfout vcc 0 en iref spelna

* SOURCE AND LOAD
* An EMF amplitude of sqrt(8 R P) delivers the available power P into a matched 50 ohm input.
Vsource rf_source 0 dc 0 sin(0 {sqrt(8*50*1e-3*pwr(10, pin_dbm/10))} 77e9)
Rsource rf_source rfin 50
Rload rfout 0 50

* ENABLE
Ven en_source 0 {vdd}
Ren en_source en 50

* TRANSIENTS
* The three low powers stop at 1.5 ns and keep 1.2 to 1.5 ns, the -20 dBm run stops at
* 6.3 ns and keeps 5.9 to 6.3 ns. A slow drift follows the tone in proportion to its power,
* and at fast_cold the -20 dBm output still rises about 0.01 dB a nanosecond at 6 ns.
* Fitted at 1.5 ns, the -35 to -25 dBm tones are within 0.02 dB of their 6.3 ns fits at
* slow_cold and fast_cold, and the drift only lowers the P1dB read early. The maximum step
* of 0.32 ps gives 40 points a period of the 77 GHz tone, and a 0.5 ps step moves the
* fitted tone by 0.06 to 0.23 dB.
.control
set wr_singlescale
set wr_vecnames
save rfout
let run = 0
foreach power 35 30 25
  alterparam pin_dbm = -$power
  reset
  tran 0.32p 1.5n 1.2n 0.32p
  set file = "p1db_m{$power}.txt"
  wrdata $file rfout
  let run = run + 1
end
alterparam pin_dbm = -20
reset
tran 0.32p 6.3n 5.9n 0.32p
wrdata p1db_m20.txt rfout
let run = run + 1
if run = 4
  echo "p1db: four powers written"
end
.endc
.end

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
* Each run keeps only 5.9 to 6.3 ns, which holds the last 20 periods after 6 ns. On the
* extracted core at tt, the -20 dBm output tone fitted over windows ending at 6.3 and
* 10.3 ns differs by 0.004 dB. The maximum step of 0.32 ps gives 40 points a period of
* the 77 GHz tone.
.control
set wr_singlescale
set wr_vecnames
save rfout
let run = 0
foreach power 35 30 25 20
  alterparam pin_dbm = -$power
  reset
  tran 0.32p 6.3n 5.9n 0.32p
  set file = "p1db_m{$power}.txt"
  wrdata $file rfout
  let run = run + 1
end
if run = 4
  echo "p1db: four powers written"
end
.endc
.end

SPELNA input P1dB at 77 GHz, four short transients from -35 to -20 dBm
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
* Every run stops at 1.5 ns and keeps 1.2 to 1.5 ns, because with the resistance extracted
* the transients are 5 to 10 times slower. At slow_cold, the row's corner, each power's
* output tone fitted at 1.5 ns is within 0.003 dB of its fit at 6.3 ns. At fast_cold the
* high powers have not settled by 1.5 ns, so that corner is left to benches/p1db.sp on the
* core extracted with capacitance. The maximum step of 0.32 ps gives 40 points a period.
.control
set wr_singlescale
set wr_vecnames
save rfout
let run = 0
foreach power 35 30 25 20
  alterparam pin_dbm = -$power
  reset
  tran 0.32p 1.5n 1.2n 0.32p
  set file = "p1db_m{$power}.txt"
  wrdata $file rfout
  let run = run + 1
end
if run = 4
  echo "p1db: four powers written"
end
.endc
.end

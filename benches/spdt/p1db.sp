SPELNA Dicke switch input P1dB at 77 GHz in the antenna state, -10 to +10 dBm
.include ../../spice/spelna.sp
.include ../../spice/spelna_spdt.sp
.param pin_dbm = -10

* SUPPLY
Vsupply supply 0 {vdd}
Rsupply supply supply_r 0.5
Lsupply supply_r vcc 100p

* DICKE
Vdicke dicke_source 0 0
Rdicke dicke_source dicke 50

* PORTS
Vsource ant_source 0 dc 0 sin(0 {sqrt(8*50*1e-3*pwr(10, pin_dbm/10))} 77e9)
Rsource ant_source ant 50
Rload com 0 50

Xdut ant com dicke vcc 0 spelna_spdt

.control
* At reltol 1e-4 and a 0.32 ps step the saturated shunt devices stalled the first time
* point at the cold corners, and at fast_cold the step collapsed on the last point when the
* run ended at 1.5 ns, so the deck runs at 1e-3 and stops at 1.51 ns.
option reltol=1e-3
set wr_singlescale
set wr_vecnames
save com
let run = 0
alterparam pin_dbm = -10
reset
tran 0.5p 1.51n 1.2n 0.32p
wrdata p1db_m10.txt com
let run = run + 1
foreach power 0 5 10
  alterparam pin_dbm = $power
  reset
  tran 0.5p 1.51n 1.2n 0.32p
  set file = "p1db_p{$power}.txt"
  wrdata $file com
  let run = run + 1
end
if run = 4
  echo "p1db: four powers written"
end
.endc
.end

SPELNA Dicke switch, 94 GHz envelope at com through both dicke edges
.include ../../spice/spelna.sp
.include ../../spice/spelna_spdt.sp

* SUPPLY
Vsupply supply 0 {vdd}
Rsupply supply supply_r 0.5
Lsupply supply_r vcc 100p

* DICKE
* Into the reference state at 1 ns and back to the antenna state at 21 ns, 50 ps edges.
Vdicke dicke_source 0 pulse(0 {vdd} 1n 50p 50p 19.95n 100n)
Rdicke dicke_source dicke 50

* PORTS
* A -30 dBm tone at 94 GHz from a 50 ohm source, and 50 ohm at com.
Vsource ant_source 0 sin(0 {2*sqrt(2*50*1e-6)} 94G)
Rsource ant_source ant 50
Rload com 0 50

Xdut ant com dicke vcc 0 spelna_spdt

.control
save v(com) v(dicke)
* At slow_hot the step at the second edge fell to 3e-25 s at reltol 1e-4, where the antenna
* arm's devices leave saturation, so this deck runs at 1e-3. A print step under 1 ps also
* stalled the first time point at the cold corners.
option reltol=1e-3
tran 1p 41n 0 0.25p
set wr_singlescale
set wr_vecnames
let com = v(com)
let dicke = v(dicke)
wrdata switching.txt com dicke
.endc
.end

SPELNA Dicke switch noise at com in both states, 88 to 100 GHz
* Written into its run folder by scripts/spdt_noise.py, which sets the die temperature and
* names the reference load's noise vector in the two lines marked below.
.include header.spice
.include cells.spice
.include spelna_top.sp
.include spelna_spdt_top.sp
.param dicke_high = 0

* SUPPLY
Vsupply supply 0 {vdd}
Rsupply supply supply_r 0.5
Lsupply supply_r vcc 100p

* DICKE
Vdicke dicke_source 0 {dicke_high*vdd}
Rdicke dicke_source dicke 50

* PORTS
* The antenna is a 50 ohm source at die temperature. The load at com is noiseless, so the
* noise at com is what the switch delivers to the amplifier.
Vsource ant_source 0 dc 0 ac 1
Rsource ant_source ant 50
Rload com 0 50 noisy=0

Xdut ant com dicke vcc 0 spelna_spdt

.control
let kelvin = 300.15
set wr_singlescale
set wr_vecnames

* ANTENNA STATE
alterparam dicke_high = 0
reset
noise v(com) Vsource lin 25 88G 100G 1
setplot noise1
let reference_load = onoise_load
let total = onoise_spectrum^2
let antenna = onoise_rsource^2
let reference = reference_load^2
let gain_antenna = antenna/(50*1.380649e-23*kelvin)
let share_antenna = 100*reference/total
wrdata noise_antenna.txt gain_antenna share_antenna

* REFERENCE STATE
alterparam dicke_high = 1
reset
noise v(com) Vsource lin 25 88G 100G 1
setplot noise3
let reference_load = onoise_load
let reference = reference_load^2
let gain_reference = reference/(50*1.380649e-23*kelvin)
wrdata noise_reference.txt gain_reference
.endc
.end

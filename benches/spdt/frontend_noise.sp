SPELNA front end noise at 94 GHz in both states, and the amplifier alone
* Written into its run folder by scripts/spdt_noise.py, which sets the die temperature and
* names the reference load's noise vector in the two lines marked below.
.include header.spice
.include cells.spice
.include spelna_top.sp
.include spelna_spdt_top.sp
.param dicke_high = 0
.param iref_c = 50p
.param supply_l = 100p

* SUPPLY AND REFERENCE
.include supply.inc

* ENABLE AND DICKE
Ven en_source 0 {vdd}
Ren en_source en 50
Vdicke dicke_source 0 {dicke_high*vdd}
Rdicke dicke_source dicke 50

* FRONT END
* The antenna is a 50 ohm source at die temperature. The load at rfout is noiseless.
Vsource ant_source 0 dc 0 ac 1
Rsource ant_source ant 50
Rload rfout 0 50 noisy=0
Xdut ant rfout dicke vcc 0 en iref spelna_frontend

* AMPLIFIER ALONE
* Beside the front end, with a supply and reference of its own, from its own 50 ohm source
* at die temperature.
Vsupply_amplifier supply_amplifier 0 {vdd}
Rsupply_amplifier supply_amplifier supply_amplifier_r 0.5
Lsupply_amplifier supply_amplifier_r vcc_amplifier {supply_l}
Vsource_amplifier rfin_source 0 dc 0 ac 0
Rsource_amplifier rfin_source rfin 50
Rload_amplifier rfout_amplifier 0 50 noisy=0
Xamplifier rfin rfout_amplifier vcc_amplifier 0 en iref_amplifier spelna
Vref_amplifier iref_amplifier iref_amplifier_line 0
Bref_amplifier iref_amplifier_line 0 I = 100u*(temper + 273.15)/300.15
Rref_amplifier iref_amplifier_line 0 1meg
Cref_amplifier iref_amplifier_line 0 {iref_c}

.control
let kelvin = 300.15

* ANTENNA STATE
alterparam dicke_high = 0
reset
noise v(rfout) Vsource lin 1 94G 94G 1
let reference_load = onoise_load
let total_antenna = onoise_spectrum^2
let source_antenna = onoise_rsource^2
let load_antenna = reference_load^2
set antenna_plot = $curplot

* REFERENCE STATE
alterparam dicke_high = 1
reset
noise v(rfout) Vsource lin 1 94G 94G 1
let reference_load = onoise_load
let total_reference = onoise_spectrum^2
let load_reference = reference_load^2
set reference_plot = $curplot

* AMPLIFIER ALONE
noise v(rfout_amplifier) Vsource_amplifier lin 1 94G 94G 1
let total_amplifier = onoise_spectrum^2
let source_amplifier = onoise_rsource_amplifier^2

let total_antenna = {$antenna_plot}.total_antenna
let source_antenna = {$antenna_plot}.source_antenna
let load_antenna = {$antenna_plot}.load_antenna
let total_reference = {$reference_plot}.total_reference
let load_reference = {$reference_plot}.load_reference
echo "kelvin = $&kelvin"
echo "total_antenna = $&total_antenna"
echo "source_antenna = $&source_antenna"
echo "load_antenna = $&load_antenna"
echo "total_reference = $&total_reference"
echo "load_reference = $&load_reference"
echo "total_amplifier = $&total_amplifier"
echo "source_amplifier = $&source_amplifier"
.endc
.end

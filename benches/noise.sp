SPELNA noise figure at 94 GHz against a 290 K source
.include supply.inc
.include ../spice/spelna.sp
.param supply_l = 100p
.param iref_c = 50p

* ENABLE
Ven en_source 0 {vdd}
Ren en_source en 50

* PORTS
* Source and load resistors are noiseless, so the output noise is the amplifier's
* own and the figure is referred to 4kT0R at 290 K whatever the bench temperature.
Vsource rfin_source 0 dc 0 ac 1
Rsource rfin_source rfin 50 noisy=0
Rload rfout 0 50 noisy=0

Xdut rfin rfout vcc 0 en iref spelna

.control
noise v(rfout) Vsource lin 1 94G 94G
let input_density = inoise_spectrum
let nf_94 = 10*log10(1 + input_density^2/(4*1.380649e-23*290*50))
echo "nf_94_db = $&nf_94"
.endc
.end

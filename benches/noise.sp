SPELNA noise figure from 80 to 110 GHz against a 290 K source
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
* 94 GHz is point 28 of the 0.5 GHz grid, and is printed only if the grid puts it there.
noise v(rfout) Vsource lin 61 80G 110G
* A sweep leaves its integrated noise plot current, so go back to the spectra.
setplot noise1
let input_density = inoise_spectrum
let nf_db = 10*log10(1 + input_density^2/(4*1.380649e-23*290*50))
set wr_singlescale
set wr_vecnames
wrdata noise.txt nf_db
let f94 = frequency[28]
let nf_94 = nf_db[28]
if abs(f94 - 94e9) < 1
  echo "nf_94_db = $&nf_94"
end
.endc
.end

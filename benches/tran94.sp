SPELNA transient gain of a -40 dBm 94 GHz tone, amplifier enabled
.include supply.inc
.include ../spice/spelna.sp
.param supply_l = 100p
.param iref_c = 50p
.param pin_dbm = -40

* DEVICE UNDER TEST
Xdut rfin rfout vcc 0 en iref spelna

* SOURCE AND LOAD
* An EMF amplitude of sqrt(8 R P) delivers the available power P into a matched 50 ohm input.
Vsource rf_source 0 dc 0 sin(0 {sqrt(8*50*1e-3*pwr(10, pin_dbm/10))} 94e9)
Rsource rf_source rfin 50
Rload rfout 0 50

* ENABLE
Ven en_source 0 {vdd}
Ren en_source en 50

* TRANSIENT
* The fundamental of v(rfout) comes from its cosine and sine integrals over the last
* nanosecond, 94 whole periods. The maximum step gives 40 points a period.
.control
save rfout
tran 0.266p 3n 1.9n 0.266p
let source = @vsource[sin]
let emf = source[1]
let angle = 2*pi*94e9*time
let in_phase = v(rfout)*cos(angle)
let quadrature = v(rfout)*sin(angle)
meas tran cosine_integral integ in_phase from=2n to=3n
meas tran sine_integral integ quadrature from=2n to=3n
let output = 2*sqrt(cosine_integral^2 + sine_integral^2)/1n
let gain = 20*log10(2*output/emf)
echo "output amplitude $&output V, source EMF amplitude $&emf V"
echo "gain_db = $&gain"
.endc
.end

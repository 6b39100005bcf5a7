SPELNA idle bench with a 77 GHz tone: powered-down supply current under radar leakage
.include supply.inc
.include ../spice/spelna.sp
.param supply_l = 100p
.param iref_c = 50p

* DEVICE UNDER TEST
Xdut rfin rfout vcc 0 en iref spelna
Rload rfout 0 50

* TONE
* -20 dBm available from 50 ohm is 63.2 mV peak open circuit, starting at 1 us.
Vtone tone 0 sin(0 63.25m 77G 1u)
Rsource tone rfin 50

* ENABLE
Ven en_source 0 0
Ren en_source en 50

.control
save i(vsupply) i(vref_sense)
* Cap the step at 1 ns rather than the 0.5 ps print step, so the quiet microsecond takes
* seconds. Once the tone starts, its truncation error holds the step near 0.4 ps.
* At fast_cold and 85 C the current settles 4 ns into the tone, where the averages over
* each 2 ns up to 20 ns agree within 0.001 uA, so the run ends after 6 ns of tone.
tran 0.5p 1.006u 0 1n
let idle = -i(vsupply) - i(vref_sense)
meas tran idle_tone avg idle from=1.004u to=1.006u
let idle_tone_ua = idle_tone*1e6
print idle_tone_ua
.endc
.end

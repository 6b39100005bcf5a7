SPELNA reference temperature bench: stage currents with each bias reference 5 K warmer and 5 K cooler
.include supply.inc
.include ../spice/spelna.sp
.param supply_l = 100p
.param iref_c = 50p

* DEVICE UNDER TEST
Xdut rfin rfout vcc 0 en iref spelna
Rsource rfin 0 50
Rload rfout 0 50

* ENABLE
Ven en_source 0 {vdd}
Ren en_source en 50

* TEMPERATURE
* The simulator's temperature as a node voltage, for the PTAT targets below.
Btemperature temperature 0 V = temper

.control
* PTAT TARGETS
* Stages 1 to 4 at 3, 3, 4 and 4 mA at 27 C, as in the mirror bench.
compose targets values 3e-3 3e-3 4e-3 4e-3

* The thermal node t of each npn13G2 holds its self-heating rise in kelvin.
save i(l.xdut.xlc1.l1) i(l.xdut.xlc2.l1) i(l.xdut.xlc3.l1) i(l.xdut.xlc4.l1) v(temperature)
save v(xdut.xcore.xbias_base1) v(xdut.xcore.xbias_base2) v(xdut.xcore.xbias_base3) v(xdut.xcore.xbias_base4)
save v(xdut.xcore.xbias_emitter1) v(xdut.xcore.xbias_emitter2) v(xdut.xcore.xbias_emitter3) v(xdut.xcore.xbias_emitter4)
save v(xdut.xcore.xbias_xqref1.t) v(xdut.xcore.xbias_xqref2.t) v(xdut.xcore.xbias_xqref3.t) v(xdut.xcore.xbias_xqref4.t)
save v(xdut.xcore.xstage1_xq1.t) v(xdut.xcore.xstage2_xq1.t) v(xdut.xcore.xstage3_xq1.t) v(xdut.xcore.xstage4_xq1.t)

* MODELLED TEMPERATURES
tran 0.1n 200n
meas tran temperature_c avg v(temperature) from=150n to=200n
let ptat = (temperature_c + 273.15)/300.15
foreach stage 1 2 3 4
  meas tran ic{$stage}_a avg i(l.xdut.xlc{$stage}.l1) from=150n to=200n
  let ic{$stage}_ptat = ic{$stage}_a/(targets[$stage - 1]*ptat)
  let vbe = v(xdut.xcore.xbias_base{$stage}) - v(xdut.xcore.xbias_emitter{$stage})
  meas tran ref{$stage}_vbe avg vbe from=150n to=200n
  meas tran ref{$stage}_rise avg v(xdut.xcore.xbias_xqref{$stage}.t) from=150n to=200n
  meas tran stage{$stage}_rise avg v(xdut.xcore.xstage{$stage}_xq1.t) from=150n to=200n
  let ref{$stage}_vbe_mv = ref{$stage}_vbe*1e3
  let ref{$stage}_temperature_c = @q.xdut.xcore.xbias_xqref{$stage}.qnpn13g2[temp] + ref{$stage}_rise
  let stage{$stage}_temperature_c = @q.xdut.xcore.xstage{$stage}_xq1.qnpn13g2[temp] + stage{$stage}_rise
  print ic{$stage}_ptat ref{$stage}_vbe_mv ref{$stage}_temperature_c stage{$stage}_temperature_c
end

* OFFSET REFERENCES
* Each reference is offset alone, in its own run, and only its own stage is read.
* ngspice keeps an altered dtemp across runs and reset reloads the circuit without it,
* so dtemp is altered right before each run and set back to zero after it. ngspice
* cannot read dtemp back (show gives NaN), so the reference's temperature is its temp,
* which includes dtemp, plus its self-heating rise.
foreach offset 5 -5
  if $offset > 0
    set case = warm
  else
    set case = cool
  end
  foreach stage 1 2 3 4
    alter @q.xdut.xcore.xbias_xqref{$stage}.qnpn13g2[dtemp] = $offset
    tran 0.1n 200n
    meas tran temperature_c avg v(temperature) from=150n to=200n
    let ptat = (temperature_c + 273.15)/300.15
    meas tran ic{$stage}_{$case}_a avg i(l.xdut.xlc{$stage}.l1) from=150n to=200n
    let ic{$stage}_ptat_{$case} = ic{$stage}_{$case}_a/(targets[$stage - 1]*ptat)
    let vbe = v(xdut.xcore.xbias_base{$stage}) - v(xdut.xcore.xbias_emitter{$stage})
    meas tran ref{$stage}_vbe_{$case} avg vbe from=150n to=200n
    meas tran ref{$stage}_rise_{$case} avg v(xdut.xcore.xbias_xqref{$stage}.t) from=150n to=200n
    let ref{$stage}_vbe_{$case}_mv = ref{$stage}_vbe_{$case}*1e3
    let ref{$stage}_temperature_{$case}_c = @q.xdut.xcore.xbias_xqref{$stage}.qnpn13g2[temp] + ref{$stage}_rise_{$case}
    print ic{$stage}_ptat_{$case} ref{$stage}_vbe_{$case}_mv ref{$stage}_temperature_{$case}_c
    alter @q.xdut.xcore.xbias_xqref{$stage}.qnpn13g2[dtemp] = 0
  end
end
.endc
.end

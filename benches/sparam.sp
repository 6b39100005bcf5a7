SPELNA S-parameters, 1 to 200 GHz, both coil models at both ends of the supply wiring
.include supply.inc
.include ../spice/spelna.sp
.param supply_l = 50p
.param iref_c = 50p

* ENABLE
Ven en_source 0 {vdd}
Ren en_source en 50

* PORTS
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

Xdut rfin rfout vcc 0 en iref spelna

.control
let s21_min = 1e3
let s11_max = -1e3
let s22_max = -1e3
let k_min = 1e6
let b1_min = 1e6
let run = 0
set wr_singlescale
set wr_vecnames
foreach coil 0 1
  foreach wiring 50p 200p
    alterparam coil_parallel = $coil
    alterparam supply_l = $wiring
    reset
    sp lin 399 1G 200G
    let delta = S_1_1*S_2_2 - S_1_2*S_2_1
    let k = real((1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(delta)^2)/(2*mag(S_1_2*S_2_1)))
    let b1 = real(1 + mag(S_1_1)^2 - mag(S_2_2)^2 - mag(delta)^2)
    * 88 to 100 GHz are points 174 to 198 of the 0.5 GHz grid
    let s21_band = db(S_2_1[174,198])
    let s11_band = db(S_1_1[174,198])
    let s22_band = db(S_2_2[174,198])
    let s21_min = min(s21_min, vecmin(s21_band))
    let s11_max = max(s11_max, vecmax(s11_band))
    let s22_max = max(s22_max, vecmax(s22_band))
    let k_min = min(k_min, vecmin(k))
    let b1_min = min(b1_min, vecmin(b1))
    let s21_run = vecmin(s21_band)
    let k_run = vecmin(k)
    let b1_run = vecmin(b1)
    * Datasheet curves, first run only
    if run = 0
      let s11_db = db(S_1_1)
      let s21_db = db(S_2_1)
      let s22_db = db(S_2_2)
      wrdata sparam.txt s11_db s21_db s22_db k
    end
    echo "coil_parallel $coil supply_l $wiring: s21 $&s21_run dB, K $&k_run, B1 $&b1_run"
    let run = run + 1
  end
end
if run = 4
  echo "s21_min_db = $&s21_min"
  echo "s11_max_db = $&s11_max"
  echo "s22_max_db = $&s22_max"
  echo "k_min = $&k_min"
  echo "b1_min = $&b1_min"
end
.endc
.end

SPELNA front end S-parameters, 1 to 200 GHz, both states and both coil models
.include ../supply.inc
.include ../../spice/spelna_frontend.sp
.param supply_l = 100p
.param iref_c = 50p
.param dicke_high = 0

* ENABLE AND DICKE
Ven en_source 0 {vdd}
Ren en_source en 50
Vdicke dicke_source 0 {dicke_high*vdd}
Rdicke dicke_source dicke 50

* PORTS
Vport1 ant 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

Xdut ant rfout dicke vcc 0 en iref spelna_frontend

.control
let k_min = 1e6
let b1_min = 1e6
let run = 0
let gain_antenna = 0
let gain_reference = 0
let f94 = 0
set wr_singlescale
set wr_vecnames
foreach state 0 1
  foreach coil 0 1
    alterparam dicke_high = $state
    alterparam coil_parallel = $coil
    reset
    sp lin 399 1G 200G
    let delta = S_1_1*S_2_2 - S_1_2*S_2_1
    let k = real((1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(delta)^2)/(2*mag(S_1_2*S_2_1)))
    let b1 = real(1 + mag(S_1_1)^2 - mag(S_2_2)^2 - mag(delta)^2)
    let k_min = min(k_min, vecmin(k))
    let b1_min = min(b1_min, vecmin(b1))
    let k_run = vecmin(k)
    let b1_run = vecmin(b1)
    * 94 GHz is point 186 of the 0.5 GHz grid
    let s21_94 = db(S_2_1[186])
    let f94 = frequency[186]
    * Datasheet curves, series coil model
    if $coil = 0
      let s21_db = db(S_2_1)
      let s11_db = db(S_1_1)
      let s22_db = db(S_2_2)
      if $state = 0
        let gain_antenna = s21_94
        wrdata frontend_antenna.txt s11_db s21_db s22_db
      else
        let gain_reference = s21_94
        wrdata frontend_reference.txt s11_db s21_db s22_db
      end
    end
    echo "dicke_high $state coil_parallel $coil: s21 at 94 GHz $&s21_94 dB, K $&k_run, B1 $&b1_run"
    let run = run + 1
  end
end
if run = 4
  if abs(f94 - 94e9) < 1
    echo "s21_antenna_94_db = $&gain_antenna"
    echo "s21_reference_94_db = $&gain_reference"
  end
  echo "k_min = $&k_min"
  echo "b1_min = $&b1_min"
end
.endc
.end

SPELNA S21 from 88 to 100 GHz, both coil models at both ends of the supply wiring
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
let run = 0
foreach coil 0 1
  foreach wiring 50p 200p
    alterparam coil_parallel = $coil
    alterparam supply_l = $wiring
    reset
    * The band points of the 0.5 GHz grid of benches/sparam.sp
    sp lin 25 88G 100G
    let s21_run = vecmin(db(S_2_1))
    let s21_min = min(s21_min, s21_run)
    echo "coil_parallel $coil supply_l $wiring: s21 $&s21_run dB"
    let run = run + 1
  end
end
if run = 4
  echo "s21_min_db = $&s21_min"
end
.endc
.end

SPELNA Dicke switch S-parameters in both states, 88 to 100 GHz and at 77 GHz
.include ../../spice/spelna.sp
.include ../../spice/spelna_spdt.sp
.param dicke_high = 0

* SUPPLY
Vsupply supply 0 {vdd}
Rsupply supply supply_r 0.5
Lsupply supply_r vcc 100p

* DICKE
Vdicke dicke_source 0 {dicke_high*vdd}
Rdicke dicke_source dicke 50

* PORTS
Vport1 ant 0 dc 0 ac 1 portnum 1 z0 50
Vport2 com 0 dc 0 ac 0 portnum 2 z0 50

Xdut ant com dicke vcc 0 spelna_spdt

.control
set wr_singlescale
set wr_vecnames

* ANTENNA STATE
alterparam dicke_high = 0
reset
op
let supply = -i(vsupply)*1000
set antenna_point = $curplot
* 94 GHz is point 12 of the 0.5 GHz grid from 88 GHz.
sp lin 25 88G 100G
let s22_antenna = S_2_2
let loss_band = -db(S_2_1)
let loss_94 = loss_band[12]
let loss_max = vecmax(loss_band)
let s11_antenna = vecmax(db(S_1_1))
let s22_antenna_db = vecmax(db(S_2_2))
let frequency_94 = frequency[12]
set antenna_plot = $curplot
* Datasheet curves
sp lin 141 60G 130G
let s11_db = db(S_1_1)
let s21_db = db(S_2_1)
let s22_db = db(S_2_2)
wrdata spdt_antenna.txt s11_db s21_db s22_db

* REFERENCE STATE
alterparam dicke_high = 1
reset
op
let supply = -i(vsupply)*1000
set reference_point = $curplot
sp lin 25 88G 100G
let isolation_band = vecmin(-db(S_2_1))
let s22_reference_db = vecmax(db(S_2_2))
let balance = vecmax(mag(S_2_2 - {$antenna_plot}.s22_antenna))
set reference_plot = $curplot
sp lin 141 60G 130G
let s11_db = db(S_1_1)
let s21_db = db(S_2_1)
let s22_db = db(S_2_2)
wrdata spdt_reference.txt s11_db s21_db s22_db
sp lin 1 77G 77G
let isolation_77 = -db(S_2_1)

* Gather the figures of the earlier plots into this one.
let isolation_band = {$reference_plot}.isolation_band
let s22_reference_db = {$reference_plot}.s22_reference_db
let balance = {$reference_plot}.balance
let loss_94 = {$antenna_plot}.loss_94
let loss_max = {$antenna_plot}.loss_max
let s11_antenna = {$antenna_plot}.s11_antenna
let s22_antenna_db = {$antenna_plot}.s22_antenna_db
let frequency_94 = {$antenna_plot}.frequency_94
let supply_antenna = {$antenna_point}.supply
let supply_reference = {$reference_point}.supply
let isolation = min(isolation_band, isolation_77)
let supply_worst = max(supply_antenna, supply_reference)
if abs(frequency_94 - 94e9) < 1
  echo "loss_94_db = $&loss_94"
end
echo "loss_max_db = $&loss_max"
echo "isolation_band_db = $&isolation_band"
echo "isolation_77_db = $&isolation_77"
echo "isolation_min_db = $&isolation"
echo "s11_antenna_db = $&s11_antenna"
echo "s22_antenna_db = $&s22_antenna_db"
echo "s22_reference_db = $&s22_reference_db"
echo "balance_reflection = $&balance"
echo "supply_antenna_ma = $&supply_antenna"
echo "supply_reference_ma = $&supply_reference"
echo "supply_ma = $&supply_worst"
.endc
.end

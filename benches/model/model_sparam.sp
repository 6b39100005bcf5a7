SPELNA model bench: S-parameters of the Verilog-A model, 60 to 130 GHz
.include header.spice
.include spelna_model.mod
.param supply_l = 100p

Nmodel rfin rfout vcc 0 en spelna_model
Vsupply supply 0 {vdd}
Rsupply supply supply_r 0.5
Lsupply supply_r vcc {supply_l}
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50
Ven en_source 0 {vdd}
Ren en_source en 50

.control
pre_osdi spelna.osdi
sp lin 141 60G 130G
let s11_db = db(S_1_1)
let s21_db = db(S_2_1)
let s22_db = db(S_2_2)
set wr_singlescale
set wr_vecnames
wrdata model_sparam.txt s11_db s21_db s22_db
.endc
.end

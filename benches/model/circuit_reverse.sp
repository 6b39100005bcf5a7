SPELNA model bench: the extracted amplifier driven at rfout, 60 to 130 GHz
.include header.spice
.include cells.spice
.include spelna_top.sp
.include supply.inc
.param supply_l = 100p
.param iref_c = 50p

Xdut rfin rfout vcc 0 en iref spelna
Rsource rfin 0 50
Vload load_source 0 dc 0 ac 1
Rload load_source rfout 50
Ven en_source 0 {vdd}
Ren en_source en 50

.control
save rfout
ac lin 141 60G 130G
let output_real = real(v(rfout))
let output_imag = imag(v(rfout))
set wr_singlescale
set wr_vecnames
wrdata reverse.txt output_real output_imag
.endc
.end

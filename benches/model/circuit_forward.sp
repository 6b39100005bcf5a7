SPELNA model bench: the extracted amplifier driven at rfin, 60 to 130 GHz
.include header.spice
.include cells.spice
.include spelna_top.sp
.include supply.inc
.param supply_l = 100p
.param iref_c = 50p

Xdut rfin rfout vcc 0 en iref spelna
Vsource rf_source 0 dc 0 ac 1
Rsource rf_source rfin 50
Rload rfout 0 50
Ven en_source 0 {vdd}
Ren en_source en 50

* The stage 2 collector splits the model into its front and back sections.
.control
save rfin rfout xdut.c2
ac lin 141 60G 130G
let input_real = real(v(rfin))
let input_imag = imag(v(rfin))
let output_real = real(v(rfout))
let output_imag = imag(v(rfout))
let collector_real = real(v(xdut.c2))
let collector_imag = imag(v(xdut.c2))
set wr_singlescale
set wr_vecnames
wrdata forward.txt input_real input_imag output_real output_imag collector_real collector_imag
.endc
.end

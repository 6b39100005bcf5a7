* SPELNA front end: Dicke switch in front of the amplifier, each with its coils
.include spelna.sp
.include spelna_spdt.sp

.subckt spelna_frontend ant rfout dicke vcc gnd en iref
Xswitch ant com dicke vcc gnd spelna_spdt
Xamplifier com rfout vcc gnd en iref spelna
.ends spelna_frontend

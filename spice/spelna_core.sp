* SPELNA drawn core: four stages, bias cell, trap and output DC block
* Coil terminals are core pins named after their nodes. Each collector and the DC block
* that follows it have pins of their own, joined outside the core where the collector
* coil lands. Each stage's decoupling returns through a ground pin of its own (gnd1 to
* gnd4), joined to gnd at the coils' ground. Ports run input to output, stage by stage,
* then the trap.

.subckt spelna_core rfin rfout vcc gnd en iref
+ b1in b1 e1 c1 vc1 gnd1
+ in2 b2in b2 e2 c2 vc2 gnd2
+ in3 b3in b3 e3 c3 vc3 gnd3
+ in4 b4in b4 e4 c4 vc4 gnd4
+ cout trap

* STAGES
Xstage1 rfin b1in b1 e1 c1 vc1 vb1 vcc gnd1 gnd lna_stage_nm
Xstage2 in2 b2in b2 e2 c2 vc2 vb2 vcc gnd2 gnd lna_stage_nm
Xstage3 in3 b3in b3 e3 c3 vc3 vb3 vcc gnd3 gnd lna_stage_gain
Xstage4 in4 b4in b4 e4 c4 vc4 vb4 vcc gnd4 gnd lna_stage_gain

* BIAS
Xbias iref en vb1 vb2 vb3 vb4 vcc gnd lna_bias

* TRAP AND OUTPUT
Xctrap b3in trap cap_cmim w=3.56e-6 l=3.56e-6 m=1
Xcout cout rfout cap_cmim w=5.02e-6 l=5.02e-6 m=1

.ends spelna_core

* SPELNA top: drawn core and its coils
.include spelna_core.sp

* COIL MODELS
* Each coil has Q = 15 at 94 GHz. Its DC resistance is that of a drawn TopMetal2
* line, 2.2 mohm for each pH, and the rest of its 94 GHz loss sits in Rskin, which
* Lskin bypasses at DC and below the band like skin effect. The series form still
* over-damps the coil below the band, so the stability rows also run the parallel
* form (coil_parallel = 1) with the same DC resistance.
.param coil_parallel = 0
.subckt coil a b inductance = 100p
.param reactance = {2*3.14159265*94e9*inductance}
.param resistance = {2.2e9*inductance}
.param loss = {reactance/15 - resistance}
L1 a mid {inductance}
Rdc mid skin {resistance}
Rskin skin b {(1 - coil_parallel)*loss + coil_parallel*1e-6}
Lskin skin b {10*loss/(2*3.14159265*94e9)}
Rparallel a b {coil_parallel*15*reactance + (1 - coil_parallel)*1e12}
.ends coil

* COIL VALUES
.param lb1 = 109.5p le1 = 18.3p lc1 = 80.4p
.param lb2 = 48.4p le2 = 38.5p lc2 = 62.7p
.param ltrap = 512.6p
.param lb3 = 94.6p lc3 = 56.1p
.param lb4 = 97.1p lc4 = 67.9p
.param lreturn = 5p

.subckt spelna rfin rfout vcc gnd en iref
Xcore rfin rfout vcc gnd en iref
+ b1in b1 e1 c1 vc1
+ b2in b2 e2 c2 vc2
+ b3in b3 e3 c3 vc3
+ b4in b4 e4 c4 vc4
+ trap spelna_core

* STAGE 1
Xlb1 b1in b1 coil inductance = {lb1}
Xle1 e1 gnd coil inductance = {le1}
Xlc1 vc1 c1 coil inductance = {lc1}

* STAGE 2
Xlb2 b2in b2 coil inductance = {lb2}
Xle2 e2 gnd coil inductance = {le2}
Xlc2 vc2 c2 coil inductance = {lc2}

* TRAP
Xltrap trap gnd coil inductance = {ltrap}

* STAGE 3
Xlb3 b3in b3 coil inductance = {lb3}
Xle3 e3 gnd coil inductance = {lreturn}
Xlc3 vc3 c3 coil inductance = {lc3}

* STAGE 4
Xlb4 b4in b4 coil inductance = {lb4}
Xle4 e4 gnd coil inductance = {lreturn}
Xlc4 vc4 c4 coil inductance = {lc4}
.ends spelna
